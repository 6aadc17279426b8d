"""ENC against detector capacitance."""
import argparse
import sys
from pathlib import Path

from .records import CORNERS, ROOT, note, read_csv, shown, simulate, write_csv
from .waveform import MeasurementError, figure, read_figures

SCRIPT = "readout/enc_curve.py"
DETECTORS_PF = [0, 25, 56, 75, 100, 125, 150]
LIMIT_E = 5000
LIMIT_AT_PF = 56


def log(line):
    print(f"enc curve: {line}", flush=True)


def read_enc(path):
    """ENC in electrons from a noise run's log."""
    value = figure(read_figures(path), "enc_e")
    if not value > 0:
        raise MeasurementError(f"{path}: enc_e = {value:g} is not positive")
    return value


def run_detector(path):
    """The detector capacitance in pF that signoff wrote into a run folder's name (tt_cdet_5.6e-11)."""
    _, separator, value = Path(path).name.partition("_cdet_")
    try:
        if not separator:
            raise ValueError
        return 1e12 * float(value)
    except ValueError:
        raise MeasurementError(f"{path} does not name its detector capacitance") from None


def measure(corner, detector_pf, root):
    """One noise run at a corner and detector capacitance; its ENC in electrons."""
    folder = Path(root) / f"{corner}-{detector_pf:g}pF"
    # Take a missed row as a result, because the curve runs past the specified 56 pF
    runs = simulate("noise", corner, folder, extra=("--at", f"cdet={detector_pf * 1e-12:.6g}"), log=log, judged=False)
    if len(runs) != 1:
        raise MeasurementError(f"noise at {corner}, {detector_pf:g} pF left {len(runs)} run folders in {folder}")

    # Check the folder's capacitance, because the deck's own default of 56 pF would hide a lost --at
    if abs(run_detector(runs[0]) - detector_pf) > 1e-3:
        raise MeasurementError(f"{runs[0]} ran at {run_detector(runs[0]):g} pF, not {detector_pf:g} pF")
    return read_enc(runs[0] / "run.log")


def plot(csv_path, png_path):
    """ENC against detector capacitance, one line a corner, from the record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_csv(csv_path)
    if not rows:
        raise MeasurementError(f"{csv_path} holds no rows")
    colours = dict(tt="tab:blue", ss_cold="tab:green", ff_hot="tab:red")
    figure_, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        points = sorted((row["cdet_pf"], row["enc_e"]) for row in rows if row["corner"] == corner)
        if points:
            axis.plot(*zip(*points), marker="o", markersize=4, color=colours[corner], label=corner)
    axis.plot([LIMIT_AT_PF], [LIMIT_E], marker="v", markersize=9, color="black", linestyle="none",
              label=f"specification, at most {LIMIT_E} e at {LIMIT_AT_PF} pF")
    axis.axvline(LIMIT_AT_PF, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (electrons rms)")
    axis.set_title("Equivalent noise charge of the channel")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(png_path, metadata={"Description": f"{note(SCRIPT)}; from {shown(csv_path)}"})
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC against detector capacitance at three corners")
    parser.add_argument("--root", default="build/records/enc", help="folder of the noise runs")
    parser.add_argument("--doc", default="doc", help="folder of the record and the plot")
    parser.add_argument("--plot-only", action="store_true", help="draw the plot from the record")
    args = parser.parse_args(argv)
    doc, root = ROOT / args.doc, ROOT / args.root
    csv_path, png_path = doc / "enc_cdet.csv", doc / "enc_cdet.png"

    # Run the noise bench at every point
    if not args.plot_only:
        log(f"{note(SCRIPT)}; {len(CORNERS) * len(DETECTORS_PF)} noise runs under {shown(root)}")
        rows = []
        for corner in CORNERS:
            for detector_pf in DETECTORS_PF:
                enc = measure(corner, detector_pf, root)
                log(f"{corner}, {detector_pf:g} pF: {enc:.1f} e")
                rows.append([corner, detector_pf, enc])
        write_csv(csv_path, SCRIPT, ["corner", "cdet_pf", "enc_e"], rows,
                  [f"enc_e of benches/noise.sp by signoff sim, runs under {shown(root)}"])
        log(f"wrote {shown(csv_path)}")

    # Draw the curve
    plot(csv_path, png_path)
    log(f"wrote {shown(png_path)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"enc curve: {error}")
