"""Datasheet tables."""
import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import ROOT, read_csv
from .waveform import MeasurementError, figure, read_figures

SCRIPT = "readout/datasheet.py"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- Begin of the generated table: {} -->"
END = "<!-- End of the generated table: {} -->"


def corner_of(text):
    """The corner that a condition or a run folder's name begins with."""
    for corner in CORNERS:
        if text == corner or text.startswith((corner + " ", corner + "_", corner + ",")):
            return corner
    raise MeasurementError(f"no corner in {text!r}")


@dataclass
class Value:
    corner: str
    value: float


def finite(text, where):
    """A number read from a table or a log, refused unless finite."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not a finite number")
    return value


class Sources:
    """Figures of one sign-off run folder and of the records under doc/."""

    def __init__(self, signoff, doc, run):
        self.signoff, self.doc, self.run = Path(signoff), Path(doc), run
        self.tables = {}

    def values(self, config, row, where=""):
        """A row's values from a configuration's values.csv, filtered by text in its condition."""
        if config not in self.tables:
            path = self.signoff / config / "spec" / "values.csv"
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
            with path.open() as handle:
                self.tables[config] = list(csv.DictReader(handle))
        found = [Value(corner_of(entry["where"]), finite(entry["value"], f"{config} {row} at {entry['where']}"))
                 for entry in self.tables[config] if entry["row"] == row and where in entry["where"]]
        if not found:
            raise MeasurementError(f"{config} holds no row {row} at {where or 'any condition'}")
        return found

    def logged(self, config, bench, name, folder=""):
        """A figure printed in the logs of a bench's runs whose folder names hold some text."""
        found = []
        for run in sorted((self.signoff / config / "spec" / bench).glob("*")):
            if not run.is_dir() or folder not in run.name:
                continue
            for log in sorted(run.glob("*.log")):
                figures = read_figures(log)
                if name in figures:
                    try:
                        found.append(Value(corner_of(run.name), figure(figures, name)))
                    except MeasurementError as error:
                        raise MeasurementError(f"{log}: {error}") from None
        if not found:
            raise MeasurementError(f"no run of {config} {bench} printed {name}")
        return found

    def reported(self, config, name):
        path = self.signoff / config / "report.json"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        try:
            figures = json.loads(path.read_text()).get("figures") or {}
        except (json.JSONDecodeError, AttributeError):
            raise MeasurementError(f"{path} is not a report") from None
        if name not in figures:
            raise MeasurementError(f"{path} has no figure {name}")
        return [Value("tt", finite(figures[name], f"{path} {name}"))]

    def record(self, name, column, **match):
        """A column of a record under doc/, with its rows chosen by other columns."""
        path = self.doc / name
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        rows = [row for row in read_csv(path) if all(row.get(key) == value for key, value in match.items())]
        if not rows or column not in rows[0] or "corner" not in rows[0]:
            raise MeasurementError(f"{path} has no {column} by corner for {match}")
        return [Value(corner_of(str(row["corner"])), finite(row[column], f"{path} {column}")) for row in rows]

    def made_by(self, name):
        """The commit named in a record's first line."""
        path = self.doc / name
        lines = path.read_text().splitlines() if path.is_file() else []
        match = re.search(r"from commit (\S+)", lines[0]) if lines else None
        if not match:
            raise MeasurementError(f"{name} does not say which commit made it")
        return match[1]


def spread(values, typical="median"):
    """Minimum, typical (at tt) and maximum."""
    everything = np.array([entry.value for entry in values], dtype=float)
    if not np.all(np.isfinite(everything)):
        raise MeasurementError("a value is not a finite number")
    at_tt = np.array([entry.value for entry in values if entry.corner == "tt"])
    if len(at_tt) == 0:
        raise MeasurementError("no value at tt")
    if typical == "none":
        return everything.min(), None, everything.max()
    middle = {"median": np.median, "max": np.max, "min": np.min}[typical](at_tt)
    return everything.min(), middle, everything.max()


def number(value, digits):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if not np.isfinite(value):
        raise MeasurementError(f"{value!r} is not a finite number")
    if abs(value) >= 1e5:
        return f"{value:.2e}".replace("e+0", "e").replace("e+", "e")
    return f"{value:.{digits}f}"


def line(parameter, conditions, values, unit, limit, source, run, digits=2, typical="median", scale=1.0):
    low, middle, high = (None if item is None else scale * item for item in spread(values, typical))
    low, high = min(low, high), max(low, high)
    if np.isclose(low, high, rtol=1e-9, atol=0) and middle is not None:
        cells = ["", number(middle, digits), ""]
    else:
        cells = [number(low, digits), number(middle, digits), number(high, digits)]
    return f"| {parameter} | {conditions} | {' | '.join(cells)} | {unit} | {limit} | {source} | {run} |"


def per_corner(values):
    found = {}
    for entry in values:
        if entry.corner in found:
            raise MeasurementError(f"two values at {entry.corner}")
        found[entry.corner] = entry.value
    return [found.get(corner) for corner in CORNERS]


def tables(sources):
    run = sources.run
    channel = "schematic and extraction"
    rows = []
    add = rows.append

    # Main function and shape
    add(line("Output pulses for one 20 fC hit", "0, 56 and 100 pF", sources.values("channel", "function_corners"),
             "", "1", channel, run, 0))
    add(line("Output pulses for one 150 fC hit", "0, 56 and 100 pF; a 1 pC hit gives 2 (Pulse shape)",
             sources.logged("channel", "pulse", "pulses", "qin_1.5e-13"), "", "", channel, run, 0))
    add(line("Peaking time at the discriminator input", "50 fC, 56 pF", sources.values("channel", "peaking_time"),
             "ns", "8 to 20", channel, run, 1))
    add(line("Gain at the discriminator input, differential", "50 fC, 0 to 100 pF",
             sources.logged("channel", "pulse", "gain_mv_per_fc", "qin_1.5e-13"), "mV/fC", "", channel, run))
    add(line("Output pulse width", "150 fC, 0 to 100 pF", sources.values("channel", "pulse_width"),
             "ns", "at most 80", channel, run, 1))
    add(line("Undershoot after the pulse, share of its peak", "150 fC, 0 to 100 pF",
             sources.values("channel", "unipolar_pulse"), "%", "at most 10 (project)", channel, run, 1))
    for spacing, row, limit in ((80, "double_pulse", "2 (project)"), (60, "double_pulse_60", "2 (project)"),
                                (50, "double_pulse_50", "2 (project, stretch)")):
        add(line(f"Output pulses for 150 fC, then 20 fC {spacing} ns later", "0, 56 and 100 pF",
                 sources.values("channel", row), "", limit, channel, run, 0))

    # Noise
    add(line("ENC, delta charge", "56 pF", sources.values("channel", "enc"), "e rms", "at most 5000 (stretch 3500)",
             channel, run, 0))
    enc_run = f"enccurve {sources.made_by('enc_cdet.csv')}"
    for pf in (0.0, 150.0):
        add(line("ENC, delta charge", f"{pf:g} pF", sources.record("enc_cdet.csv", "enc_e", cdet_pf=pf), "e rms", "",
                 "schematic", enc_run, 0))
    scan_run = f"scurves {sources.made_by('noise_summary.csv')}"
    add(line("Noise at the discriminator input", "56 pF", sources.record("noise_summary.csv", "noise_mv"), "mV rms", "",
             "schematic", scan_run))
    add(line("Noise in chamber charge", "56 pF", sources.record("noise_summary.csv", "noise_fc"), "fC rms", "",
             "schematic", scan_run))
    add(line("Threshold-to-noise ratio at 5 fC", "56 pF", sources.record("noise_summary.csv", "threshold_to_noise"),
             "", "", "schematic", scan_run))
    add(line("Noise count rate at 5 fC", "56 pF, no charge", sources.record("noise_summary.csv", "rate_5fc_hz"),
             "Hz", "", "model", scan_run, 0))
    add(line("Noise count rate at 5 fC, Rice estimate", "56 pF, from the noise spectrum",
             sources.record("noise_summary.csv", "rice_5fc_hz"), "Hz", "", "schematic", scan_run, 0))
    add(line("Threshold for a noise rate of 100 kHz", "56 pF", sources.record("noise_summary.csv", "threshold_100khz_fc"),
             "fC", "", "model", scan_run, 1))
    add(line("Threshold for a noise rate of 1 kHz", "56 pF, extrapolated",
             sources.record("noise_summary.csv", "threshold_1khz_fc"), "fC", "", "model", scan_run, 1))
    for charge in (5.0, 10.0, 20.0):
        add(line(f"S-curve 50% point, {charge:g} fC", "56 pF, threshold in chamber charge",
                 sources.record("scurve_fits.csv", "half_fc", charge_fc=charge), "fC", "", "model", scan_run))
        add(line(f"S-curve width, {charge:g} fC", "56 pF, erf sigma",
                 sources.record("scurve_fits.csv", "width_fc", charge_fc=charge), "fC", "", "model", scan_run))

    # Rate
    add(line("Baseline shift after twenty 50 fC hits at 5 MHz", "0 to 100 pF", sources.values("channel", "baseline_shift"),
             "fC", "at most 0.5", channel, run, 3))
    add(line("Output pulses for twenty 50 fC hits at 5 MHz", "0 to 100 pF", sources.values("channel", "rate_pulses"),
             "", "20", channel, run, 0))
    rate_run = f"ratescan {sources.made_by('ratescan.csv')}"
    for rate in (1e6, 1e7):
        add(line("Counting efficiency, Poisson 50 fC hits", f"{rate / 1e6:g} MHz, 56 pF",
                 sources.record("ratescan.csv", "efficiency", rate_hz=rate), "", "", "model", rate_run, 3))
        add(line("Baseline shift, Poisson 50 fC hits", f"{rate / 1e6:g} MHz, 56 pF",
                 sources.record("ratescan.csv", "baseline_shift_fc", rate_hz=rate), "fC", "", "model", rate_run, 3))
        add(line("Baseline spread, Poisson 50 fC hits", f"{rate / 1e6:g} MHz, 56 pF",
                 sources.record("ratescan.csv", "baseline_spread_fc", rate_hz=rate), "fC rms", "", "model", rate_run, 3))

    # Power, stability and start-up
    add(line("Supply power, bias references included", "idle", sources.values("channel", "power_corners"),
             "mW", "at most 3 at tt", channel, run))
    add(line("Preamplifier loop phase margin", "100 pF", sources.values("channel", "preamp_phase_margin"),
             "degree", "at least 55", "schematic", run, 1))
    for pf, where in ((0, "cdet=0.0"), (56, "cdet=5.6e-11")):
        add(line("Preamplifier loop phase margin", f"{pf} pF", sources.values("channel", "preamp_stability", where),
                 "degree", "at least 45", "schematic", run, 1))
    add(line("Restorer loop phase margin, differential mode", "56 pF", sources.values("channel", "blr_phase_margin"),
             "degree", "at least 60", "schematic", run, 1))
    add(line("Restorer common-mode loop phase margin", "56 pF", sources.values("channel", "blr_common_margin"),
             "degree", "at least 60 (project)", "schematic", run, 1))
    add(line("Start-up, baseline within 0.5 fC of its final value", "5 mismatch samples",
             sources.values("channel", "startup_settle"), "µs", "at most 1000", channel, run, 0))
    add(line("Output pulses for 20 fC after start-up", "5 mismatch samples", sources.values("channel", "startup_hit"),
             "", "1", channel, run, 0))
    add(line("Output rises while the baseline settles", "5 mismatch samples", sources.values("channel", "startup_clean"),
             "", "at most 1 (project)", channel, run, 0))
    add(line("Dummy preamplifier balance", "quarter booster current", sources.values("channel", "dummy_balance"),
             "µA", "-1 to 1", "schematic", run))

    # Offset and trim
    add(line("Threshold offset before trim, sigma", "40 mismatch samples", sources.values("channel", "untrimmed_offset"),
             "fC", "", channel, run))
    add(line("Offset before trim, mean less and plus 3 sigma, share of the trim range", "40 mismatch samples",
             sources.values("channel", "trim_range"), "", "-1 to 1", channel, run, typical="none"))
    add(line("Threshold offset after trim, worst sample", "40 mismatch samples",
             [Value(corner, max(entry.value for entry in sources.values("channel", "trimmed_offset", corner + " ")))
              for corner in CORNERS], "fC", "at most 0.5", channel, run))
    add(line("Trim DAC mean step", "40 mismatch samples", sources.logged("trimdac", "dac", "mean_step_na"), "nA", "",
             "extraction", run, 0))
    add(line("Trim DAC smallest step, share of the mean", "40 mismatch samples", sources.values("trimdac", "function"),
             "LSB", "at least 0.5", "extraction", run, typical="min"))

    # Discriminator and layout
    add(line("Discriminator delay, 20 fC-sized pulse over 5 fC", "", sources.logged("discriminator", "trip", "delay_ns"),
             "ns", "", "extraction", run, 1))
    add(line("Discriminator area", "drawn", sources.reported("discriminator", "discriminator.area_um2"), "µm²", "",
             "layout", run, 0))
    add(line("Trim DAC area", "drawn", sources.reported("trimdac", "trimdac.area_um2"), "µm²", "", "layout", run, 0))

    # Model
    add(line("Model against transistors, peak at 50 fC", "56 pF", sources.values("channel", "model_agreement"),
             "%", "at most 10", "model against schematic and extraction", run))
    add(line("Tail residual, 200 ns to 1 µs after 50 fC", "56 pF", sources.values("channel", "tail_residual"),
             "% of peak", "at most 0.1 (plan)", "model", run, 3))

    header = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |",
              "|---|---|---|---|---|---|---|---|---|"]
    characteristics = header + rows

    # Model parameters by corner
    names = ["r_in", "l_in", "gain", "tau_preamp", "r_shaper", "tau_shaper1", "tau_shaper2", "tau_shaper3", "tau_tail",
             "gain_diffamp", "tau_diffamp1", "tau_diffamp2", "tau_zero", "tau_restorer", "v_clip"]
    units = dict(r_in=("Ω", 1), l_in=("nH", 1e9), gain=("", 1), tau_preamp=("ns", 1e9), r_shaper=("kΩ", 1e-3),
                 tau_shaper1=("ns", 1e9), tau_shaper2=("ns", 1e9), tau_shaper3=("ns", 1e9), tau_tail=("ns", 1e9),
                 gain_diffamp=("", 1), tau_diffamp1=("ns", 1e9), tau_diffamp2=("ns", 1e9), tau_zero=("ns", 1e9),
                 tau_restorer=("µs", 1e6), v_clip=("mV", 1e3))
    model = ["| Parameter | Unit | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for name in names:
        unit, scale = units[name]
        values = per_corner(sources.logged("channel", "model", f"fit_{name}"))
        model.append(f"| {name} | {unit} | " + " | ".join(number(scale * value, 3) if value is not None else "" for value in values) + " |")
    return dict(characteristics=characteristics, model=model)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's generated tables")
    parser.add_argument("--signoff", default="build/signoff", help="the output folder of a whole signoff run")
    parser.add_argument("--run", required=True, help="how the datasheet names that run, for example 'CI abc1234'")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    sources = Sources(ROOT / args.signoff, ROOT / "doc", args.run)
    print(f"datasheet: reading {sources.signoff} and the records in doc/", flush=True)
    path = ROOT / args.datasheet
    if not path.is_file():
        raise MeasurementError(f"{args.datasheet} is missing")
    document = path.read_text()
    note = f"<!-- Written by {SCRIPT} from the sign-off run of {args.run} and the records in doc/; edit the script, not the table -->"
    for name, text in tables(sources).items():
        begin, end = BEGIN.format(name), END.format(name)
        if begin not in document or end not in document or document.index(begin) > document.index(end):
            raise MeasurementError(f"{args.datasheet} has no markers for the table {name}, or has them out of order")
        head, _, rest = document.partition(begin)
        _, _, tail = rest.partition(end)
        document = head + begin + "\n" + note + "\n\n" + "\n".join(text) + "\n\n" + end + tail
        print(f"datasheet: table {name}, {len(text) - 2} rows", flush=True)
    path.write_text(document)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet: {error}")
