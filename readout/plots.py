"""Datasheet plots of the pulse and the trim."""
import argparse
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

from .records import CORNERS, ROOT, fitted_model, note, shown
from .waveform import MeasurementError, figure, read_figures

SCRIPT = "readout/plots.py"
COLOURS = dict(tt="tab:blue", ss_cold="tab:green", ff_hot="tab:red")
OFFSETS = ("offset_untrimmed_fc", "offset_trimmed_signed_fc")
BIN_FC = 0.2


def log(line):
    print(f"plots: {line}", flush=True)


def tree_commit(folder):
    """The commit of the git work tree that holds a folder, or None outside one."""
    process = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=folder, capture_output=True, text=True)
    if process.returncode != 0:
        return None
    return process.stdout.strip() or None


def run_corner(folder):
    """The corner in a signoff run folder's name (ss_cold_cdet_5.6e-11, ff_hot_sample_3)."""
    name = Path(folder).name
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise MeasurementError(f"{folder} does not name a corner of {', '.join(CORNERS)}")


def read_pulse(path):
    """Time and signal of a pulse file of the model bench, two columns under a comment line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        with warnings.catch_warnings(action="ignore"):
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1:] != (2,) or len(table) < 3:
        raise MeasurementError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not a pulse")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table[:, 0], table[:, 1]


def read_offsets(path):
    """Untrimmed and trimmed signed offsets in fC from one trim bench log."""
    figures = read_figures(path)
    try:
        return tuple(figure(figures, name) for name in OFFSETS)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def collect_offsets(folder):
    """Offsets by corner from every <corner>_sample_<n>/command.log under a trim output folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("*_sample_*/command.log"))
    if not logs:
        raise MeasurementError(f"{folder} holds no <corner>_sample_<n>/command.log")
    offsets = {}
    for path in logs:
        untrimmed, trimmed = read_offsets(path)
        pair = offsets.setdefault(run_corner(path.parent), ([], []))
        pair[0].append(untrimmed)
        pair[1].append(trimmed)
    return {corner: offsets[corner] for corner in CORNERS if corner in offsets}


def model_runs(root):
    """Run the model bench at every corner; its run folders."""
    folders = []
    for corner in CORNERS:
        cards, _ = fitted_model(corner, root, log=log)
        folders.append(cards.parent)
    return folders


def plot_pulses(folders, png_path):
    """Transistor and model pulses at the discriminator input, one colour a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for folder in folders:
        corner = run_corner(folder)
        for name, style, source in (("pulses.txt", "-", "transistors"), ("model_pulse.txt", "--", "model")):
            time, signal = read_pulse(Path(folder) / name)
            axis.plot(1e9 * time, 1000 * signal, style, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, {source}")
    axis.set_xlim(180, 400)
    axis.set_xlabel("time (ns), hit at 200 ns")
    axis.set_ylabel("discriminator input (mV)")
    axis.set_title("Shaped pulse of 50 fC at 56 pF")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure_.tight_layout()
    source = "pulses.txt and model_pulse.txt in " + ", ".join(shown(folder) for folder in folders)
    figure_.savefig(png_path, metadata={"Description": f"{note(SCRIPT)}; from {source}"})
    plt.close(figure_)


def plot_offsets(offsets, folder, png_path):
    """Histograms of the offset before and after trim, one panel a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    reach = max(abs(value) for pair in offsets.values() for values in pair for value in values)
    edge = BIN_FC * (np.ceil(reach / BIN_FC) + 1)
    bins = np.arange(-edge, edge + BIN_FC / 2, BIN_FC)
    figure_, axes = plt.subplots(1, len(offsets), figsize=(6, 4), dpi=100, sharey=True, squeeze=False)
    for axis, (corner, (untrimmed, trimmed)) in zip(axes[0], offsets.items()):
        axis.hist(untrimmed, bins=bins, color=COLOURS[corner], alpha=0.35,
                  label=f"untrimmed\nσ {np.std(untrimmed):.2f} fC")
        axis.hist(trimmed, bins=bins, color=COLOURS[corner], histtype="step", linewidth=1.5,
                  label=f"trimmed\nσ {np.std(trimmed):.2f} fC")
        axis.set_title(f"{corner}, {len(untrimmed)} samples", fontsize=9)
        axis.set_xlabel("offset (fC)")
        axis.legend(fontsize=7, loc="upper left")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("samples")
    axes[0][0].yaxis.set_major_locator(MaxNLocator(integer=True))
    figure_.tight_layout()
    source = f"the command.log files in {shown(folder)}"
    if commit := tree_commit(folder):
        source += f", whose work tree is at commit {commit}"
    figure_.savefig(png_path, metadata={"Description": f"{note(SCRIPT)}; from {source}"})
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pulse and trim plots of the datasheet")
    parser.add_argument("--trim", required=True, help="trim bench output folder that holds <corner>_sample_<n>")
    parser.add_argument("--pulses", nargs="+", metavar="FOLDER",
                        help="model bench run folders with pulses.txt and model_pulse.txt (default: run the bench)")
    parser.add_argument("--root", default="build/records/plots", help="folder of the model bench runs")
    parser.add_argument("--doc", default="doc", help="folder of the plots")
    args = parser.parse_args(argv)
    doc = ROOT / args.doc

    # Draw the pulses
    log(note(SCRIPT))
    folders = [Path(folder).resolve() for folder in args.pulses] if args.pulses else model_runs(ROOT / args.root)
    plot_pulses(folders, doc / "pulse_corners.png")
    log(f"wrote {shown(doc / 'pulse_corners.png')} from {len(folders)} model bench runs")

    # Draw the trim offsets
    offsets = collect_offsets(args.trim)
    for corner, (untrimmed, trimmed) in offsets.items():
        log(f"{corner}: {len(untrimmed)} samples, standard deviation of the offset {np.std(untrimmed):.3f} fC "
            f"untrimmed, {np.std(trimmed):.3f} fC trimmed")
    plot_offsets(offsets, args.trim, doc / "trim_offset.png")
    log(f"wrote {shown(doc / 'trim_offset.png')} from {shown(args.trim)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
