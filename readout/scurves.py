"""Threshold scans on the channel model."""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, nnls
from scipy.special import erfc

from .measure import rising_edges
from .model_bench import HIT as MODEL_HIT
from .model_fit import pulse_peak
from .ratescan import detector_cards, train_current, write_source
from .records import CORNERS, ROOT, fitted_model, model_session, note, read_csv, simulate, write_csv
from .waveform import MeasurementError, figure, read_figures

SCRIPT = "readout/scurves.py"
DETECTOR = 56e-12
CHARGES_FC = [5.0, 10.0, 20.0]
SPACING = 2e-6
HITS = 200
FIRST_HIT = 20e-6
WINDOW = 50e-9
NOISE_STEP = 1e-9
ZERO_LENGTH = 1e-3
ZERO_START = 20e-6
SIGMAS = np.arange(1.0, 5.01, 0.25)
SCURVE_SIGMAS = np.arange(-3.0, 3.01, 0.5)
SEEDS = {"tt": 11, "ss_cold": 12, "ff_hot": 13}
ELECTRON = 1.602177e-19


def log(line):
    print(f"scurves: {line}", flush=True)


def _finite(values, what):
    """An array of finite numbers, refused if empty."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"the {what} is not a list of numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"the {what} is empty or holds a value that is not a number")
    return values


def _positive(value, what):
    value = float(_finite([value], what)[0])
    if not value > 0:
        raise MeasurementError(f"the {what} is {value:.4g}, not positive")
    return value


def _spectrum(frequency, power, what="spectrum"):
    frequency, power = _finite(frequency, f"{what}'s frequency"), _finite(power, what)
    if frequency.shape != power.shape or len(frequency) < 2:
        raise MeasurementError(f"the {what} and its frequencies differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"the frequencies of the {what} do not rise")
    if np.any(power < 0):
        raise MeasurementError(f"the {what} holds a negative power")
    return frequency, power


# Noise spectrum and its Rice estimate

def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from the noise bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; the noise bench writes it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] < 2 or len(data) < 10:
        raise MeasurementError(f"{path} holds too few points")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError(f"{path} holds a garbled spectrum")
    return frequency, density


def rice(frequency, power):
    """rms and Rice frequency f0 of a one-sided power spectrum (V^2/Hz)."""
    frequency, power = _spectrum(frequency, power)
    variance = np.trapezoid(power, frequency)
    if not variance > 0:
        raise MeasurementError("the noise spectrum holds no power")
    return float(np.sqrt(variance)), float(np.sqrt(np.trapezoid(frequency ** 2 * power, frequency) / variance))


def rice_rate(threshold, rms, f0):
    """Up-crossings per second of Gaussian noise at a threshold."""
    rms, f0 = _positive(rms, "noise rms"), _positive(f0, "Rice frequency")
    threshold = _finite(threshold, "threshold") if np.ndim(threshold) else float(_finite([threshold], "threshold")[0])
    return f0 * np.exp(-np.asarray(threshold) ** 2 / (2 * rms ** 2))


def fit_sources(frequency, power, parallel, series):
    """Densities of a parallel current and a series voltage that best give the output spectrum.

    parallel and series are |H|^2 of the model from each source to the output. The fit weighs
    each frequency by its share of the variance, then both densities are scaled together so
    that the rms is the spectrum's exactly. Returns (current A^2/Hz, voltage V^2/Hz, scale).
    """
    frequency, power = _spectrum(frequency, power)
    parallel = _spectrum(frequency, parallel, "parallel response")[1]
    series = _spectrum(frequency, series, "series response")[1]
    if not np.all(power > 0):
        raise MeasurementError("the spectrum is zero at some frequency")
    weight = np.sqrt(power * frequency / (power * frequency).max())
    matrix = np.column_stack([parallel, series]) / power[:, None] * weight[:, None]
    densities, _ = nnls(matrix, weight)
    if not densities.any():
        raise MeasurementError("neither noise source fits the spectrum")
    modelled = densities[0] * parallel + densities[1] * series
    scale = np.trapezoid(power, frequency) / np.trapezoid(modelled, frequency)
    return float(densities[0] * scale), float(densities[1] * scale), float(scale)


# Counting

def fired(edges, hits, window):
    """Which hits have a rising edge within the window after them."""
    edges = np.sort(np.asarray(edges, dtype=float))
    hits = _finite(hits, "hit times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not a number")
    first = np.searchsorted(edges, hits, side="left")
    after = np.append(edges, np.inf)[first]
    return after <= hits + window


def fit_scurve(thresholds, efficiency, hits):
    """50% point and width of an S-curve, from 0.5 erfc((V - mu)/(sqrt(2) s))."""
    thresholds, efficiency = _finite(thresholds, "S-curve's thresholds"), _finite(efficiency, "S-curve")
    hits = _positive(hits, "number of hits")
    if thresholds.shape != efficiency.shape or len(thresholds) < 4:
        raise MeasurementError("an S-curve needs at least four points")
    if np.any((efficiency < 0) | (efficiency > 1)):
        raise MeasurementError("an efficiency lies outside 0 to 1")
    if not (efficiency.max() > 0.5 > efficiency.min()):
        raise MeasurementError("the S-curve does not cross 50%")
    order = np.argsort(thresholds)
    if efficiency[order][0] <= efficiency[order][-1]:
        raise MeasurementError("the efficiency does not fall as the threshold rises")
    error = np.sqrt(np.clip(efficiency * (1 - efficiency), 0.25 / hits, None) / hits)
    middle = thresholds[np.argmin(np.abs(efficiency - 0.5))]
    width = (thresholds.max() - thresholds.min()) / 6
    parameters, _ = curve_fit(lambda v, mu, s: 0.5 * erfc((v - mu) / (np.sqrt(2) * s)), thresholds, efficiency,
                              p0=[middle, width], sigma=error, bounds=([-np.inf, 1e-12], [np.inf, np.inf]))
    return float(parameters[0]), float(parameters[1])


def rate_fit(thresholds, rates, counts, least=10):
    """f0 and rms of rate = f0 exp(-V^2/(2 rms^2)), fitted where at least `least` counts fell."""
    thresholds, rates, counts = (_finite(values, what) for values, what in
                                 ((thresholds, "thresholds"), (rates, "noise rates"), (counts, "noise counts")))
    if not thresholds.shape == rates.shape == counts.shape:
        raise MeasurementError("thresholds, rates and counts differ in length")
    used = counts >= least
    if np.any(rates[used] <= 0):
        raise MeasurementError("a threshold that counted noise pulses has no positive rate")
    if used.sum() < 3:
        raise MeasurementError(f"only {used.sum()} thresholds counted {least} or more noise pulses")
    slope, intercept = np.polyfit(thresholds[used] ** 2, np.log(rates[used]), 1, w=np.sqrt(counts[used]))
    if slope >= 0:
        raise MeasurementError("the noise rate does not fall with the threshold")
    return float(np.exp(intercept)), float(np.sqrt(-1 / (2 * slope)))


def threshold_for(rate, rms, f0):
    """Threshold at which the Rice rate falls to a given rate."""
    rate, rms, f0 = _positive(rate, "rate"), _positive(rms, "noise rms"), _positive(f0, "Rice frequency")
    if not rate < f0:
        raise MeasurementError(f"a rate of {rate:.3g} Hz is not below f0 {f0:.3g} Hz")
    return float(rms * np.sqrt(2 * np.log(f0 / rate)))


# Model runs

@dataclass
class Corner:
    name: str
    cards: Path
    folder: Path
    gain: float          # volts at the discriminator input per fC of chamber charge
    rms: float           # noise at the discriminator input, volts
    f0: float            # Rice frequency of the transistors' spectrum
    current: float       # parallel noise density, A^2/Hz
    voltage: float       # series noise density, V^2/Hz
    seed: int


def model_deck(corner, body, title):
    lines = [title, f".include {corner.cards}", f".param cdet={DETECTOR:.6g}", f".options seed={corner.seed}",
             "cdetector in 0 {cdet}", "nfront in noise shaped front", *body, ".options method=gear reltol=1e-4 vntol=1e-9", ".end"]
    return "\n".join(lines) + "\n"


def noise_sources(corner):
    """trrandom sources held for NOISE_STEP, whose low-frequency densities are 2 sigma^2 step.

    ngspice 45 holds a current source's trrandom at its first value, so the parallel current
    comes from a trrandom voltage (one volt a microampere) through a transconductance.
    """
    sigma_current = np.sqrt(corner.current / (2 * NOISE_STEP))
    sigma_voltage = np.sqrt(corner.voltage / (2 * NOISE_STEP))
    return [f"vparallel parallel 0 dc 0 trrandom(2 {NOISE_STEP:.3g} 0 {1e6 * sigma_current:.6g} 0)",
            "gparallel in 0 parallel 0 1e-6",
            f"vseries noise 0 dc 0 trrandom(2 {NOISE_STEP:.3g} 0 {sigma_voltage:.6g} 0)"]


def comparators(thresholds):
    lines = []
    for index, level in enumerate(thresholds):
        lines += [f"vthreshold{index} threshold{index} 0 {level:.6g}", f"ncomparator{index} shaped threshold{index} out{index} comparator"]
    return lines


def run_model(session, corner, name, deck, stop, count):
    """Run a model deck, keeping only the comparators' outputs and the shaped signal."""
    path = corner.folder / name
    path.write_text(deck)
    # Free the last run's plots and circuit, since a 1 ms run holds millions of points
    session.command("destroy all")
    session.command("remcirc")
    session.load(path)
    session.command("save shaped " + " ".join(f"out{index}" for index in range(count)))
    lines = session.command(f"tran {NOISE_STEP:.3g} {stop:.6g} 0 {NOISE_STEP:.3g}")
    if any("transient op" in line.lower() for line in lines):
        raise MeasurementError(f"{name}: the operating point came from a pseudo-transient")
    time_points = session.vector("time")
    if time_points[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{name} stopped at {time_points[-1]:.4g} s")
    return time_points


def responses(session, corner, frequency):
    """|H|^2 of the model from a parallel current and from a series voltage to the output."""
    squared = []
    for current, voltage in ((1, 0), (0, 1)):
        deck = model_deck(corner, [f"vparallel parallel 0 dc 0 ac {current}", "gparallel in 0 parallel 0 1",
                                   f"vseries noise 0 dc 0 ac {voltage}"], "Model response")
        path = corner.folder / "response.cir"
        path.write_text(deck)
        session.load(path)
        session.command("ac dec 20 100 1g")
        response = session.complex_vector("shaped")
        model_frequency = session.complex_vector("frequency").real
        if len(model_frequency) != len(frequency) or np.abs(model_frequency / frequency - 1).max() > 1e-6:
            raise MeasurementError("the model's frequencies are not the noise bench's")
        squared.append(np.abs(response) ** 2)
    return squared


def prepare(name, root):
    """Fit the model and size its noise at one corner."""
    folder = Path(root) / f"scan-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    cards, fitted = fitted_model(name, root, log=log)
    model_run = cards.parent
    pulse = np.loadtxt(model_run / "model_pulse.txt")
    gain = pulse_peak(pulse[:, 0], pulse[:, 1], MODEL_HIT)[0] / 50.0

    noise_run = simulate("noise", name, Path(root) / f"noise-{name}", log=log)[0]
    values = read_figures(noise_run / "run.log")
    frequency, density = read_spectrum(noise_run / "noise_spectrum.txt")
    rms, f0 = rice(frequency, density ** 2)
    total = figure(values, "output_noise_v")
    if abs(rms / total - 1) > 0.02:
        raise MeasurementError(f"the spectrum's rms {rms:.4g} V is not the bench's {total:.4g} V")

    session = model_session()
    corner = Corner(name, cards, folder, gain, rms, f0, 0.0, 0.0, SEEDS[name])
    parallel, series = responses(session, corner, frequency)
    corner.current, corner.voltage, scale = fit_sources(frequency, density ** 2, parallel, series)
    _, model_f0 = rice(frequency, corner.current * parallel + corner.voltage * series)
    log(f"{name}: gain {1000 * gain:.3f} mV/fC, noise {1000 * rms:.3f} mV ({rms / gain:.2f} fC), f0 {f0 / 1e6:.1f} MHz, "
        f"model f0 {model_f0 / 1e6:.1f} MHz, sources {np.sqrt(corner.current) * 1e12:.3f} pA/rtHz and "
        f"{np.sqrt(corner.voltage) * 1e9:.3f} nV/rtHz (scale {scale:.3f})")
    summary = dict(corner=name, enc_e=figure(values, "enc_e"), noise_mv=1000 * rms, gain_mv_per_fc=1000 * gain,
                   noise_fc=rms / gain, f0_mhz=f0 / 1e6, model_f0_mhz=model_f0 / 1e6,
                   parallel_pa_rthz=np.sqrt(corner.current) * 1e12, series_nv_rthz=np.sqrt(corner.voltage) * 1e9,
                   tau_restorer_us=1e6 * fitted["parameters"]["tau_restorer"])
    return session, corner, summary


def zero_scan(session, corner):
    """Noise pulses against threshold, with no charge."""
    thresholds = list(SIGMAS * corner.rms) + [5.0 * corner.gain]
    deck = model_deck(corner, [*noise_sources(corner), *comparators(thresholds)], "Model noise scan")
    began = time.monotonic()
    time_points = run_model(session, corner, "zero.cir", deck, ZERO_START + ZERO_LENGTH, len(thresholds))
    rows = []
    for index, level in enumerate(thresholds):
        edges = rising_edges(time_points, session.vector(f"out{index}"), 0.6)
        counts = int(np.sum(edges > ZERO_START))
        rows.append(dict(corner=corner.name, threshold_mv=1000 * level, threshold_fc=level / corner.gain,
                         threshold_sigma=level / corner.rms, counts=counts, time_s=ZERO_LENGTH,
                         rate_hz=counts / ZERO_LENGTH, rice_hz=float(rice_rate(level, corner.rms, corner.f0))))
    shaped = session.vector("shaped")[time_points > ZERO_START]
    weights = np.diff(time_points[time_points > ZERO_START], append=time_points[-1])
    measured = float(np.sqrt(np.sum(weights * shaped ** 2) / np.sum(weights)))
    log(f"{corner.name}: zero-charge scan in {time.monotonic() - began:.0f} s, rms {1000 * measured:.3f} mV "
        f"against {1000 * corner.rms:.3f} mV")
    return rows, measured


def hit_cards(path, hits, charge, stop):
    """Write the chamber current of hits of charge fC to path; the cards that draw it from node in.

    Every hit's current runs on to the end of the run under the later ones, so the train is a pwl
    chain as in the rate scan.
    """
    charge = _positive(charge, "charge")
    points, current = train_current(hits, 1e-15 * charge, stop)
    return detector_cards(path, write_source(path, points, current))


def scurve(session, corner, charge):
    """Efficiency against threshold for a train of hits of one charge."""
    thresholds = np.clip(charge * corner.gain + SCURVE_SIGMAS * corner.rms, 0.5 * corner.rms, None)
    thresholds = np.unique(np.round(thresholds, 7))
    hits = FIRST_HIT + SPACING * np.arange(HITS)
    stop = hits[-1] + SPACING
    body = [*hit_cards(corner.folder / f"scurve_{charge:g}fc.pwl", hits, charge, stop),
            *noise_sources(corner), *comparators(thresholds)]
    deck = model_deck(corner, body, f"Model S-curve at {charge:g} fC")
    time_points = run_model(session, corner, f"scurve_{charge:g}fc.cir", deck, stop, len(thresholds))
    rows = []
    for index, level in enumerate(thresholds):
        edges = rising_edges(time_points, session.vector(f"out{index}"), 0.6)
        count = int(fired(edges, hits, WINDOW).sum())
        rows.append(dict(corner=corner.name, charge_fc=charge, threshold_mv=1000 * level,
                         threshold_fc=level / corner.gain, hits=HITS, fired=count, efficiency=count / HITS))
    return rows


def scan_corner(name, root):
    began = time.monotonic()
    session, corner, summary = prepare(name, root)
    zero_rows, measured = zero_scan(session, corner)
    summary["model_noise_mv"] = 1000 * measured
    scurve_rows, fits = [], []
    for charge in CHARGES_FC:
        rows = scurve(session, corner, charge)
        scurve_rows += rows
        mu, width = fit_scurve([row["threshold_fc"] for row in rows], [row["efficiency"] for row in rows], HITS)
        fits.append(dict(corner=name, charge_fc=charge, half_fc=mu, width_fc=width))
        log(f"{name}: {charge:g} fC S-curve, 50% at {mu:.2f} fC, width {width:.2f} fC")
    log(f"{name}: done in {time.monotonic() - began:.0f} s")
    return summary, zero_rows, scurve_rows, fits


def finish(summary, zero_rows):
    """Figures of D4 at one corner from the zero-charge scan."""
    thresholds = np.array([row["threshold_mv"] for row in zero_rows[:-1]]) / 1000
    rates = np.array([row["rate_hz"] for row in zero_rows[:-1]])
    counts = np.array([row["counts"] for row in zero_rows[:-1]])
    f0, rms = rate_fit(thresholds, np.where(counts > 0, rates, 1.0), counts)
    gain = summary["gain_mv_per_fc"] / 1000
    at_five = zero_rows[-1]
    compared = [row["rate_hz"] / row["rice_hz"] for row in zero_rows[:-1] if row["counts"] >= 30]
    summary.update(threshold_5fc_mv=at_five["threshold_mv"], threshold_to_noise=at_five["threshold_mv"] / summary["noise_mv"],
                   rate_5fc_hz=at_five["rate_hz"], rate_5fc_counts=at_five["counts"], rice_5fc_hz=at_five["rice_hz"],
                   fitted_f0_mhz=f0 / 1e6, fitted_noise_mv=1000 * rms,
                   threshold_1khz_fc=threshold_for(1e3, rms, f0) / gain, threshold_100khz_fc=threshold_for(1e5, rms, f0) / gain,
                   rice_threshold_1khz_fc=threshold_for(1e3, summary["noise_mv"] / 1000, summary["f0_mhz"] * 1e6) / gain,
                   rice_threshold_100khz_fc=threshold_for(1e5, summary["noise_mv"] / 1000, summary["f0_mhz"] * 1e6) / gain,
                   worst_rice_ratio=max(compared, key=lambda ratio: abs(np.log(ratio))) if compared else float("nan"))
    return summary


def plot(doc):
    """S-curves and noise rates from the records."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    scurves, zero = read_csv(doc / "scurves.csv"), read_csv(doc / "noise_rate.csv")
    colours = dict(tt="tab:blue", ss_cold="tab:green", ff_hot="tab:red")
    figure_, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for charge, style in zip(CHARGES_FC, ("-", "--", ":")):
            rows = [row for row in scurves if row["corner"] == corner and row["charge_fc"] == charge]
            axis.plot([row["threshold_fc"] for row in rows], [row["efficiency"] for row in rows], style,
                      marker=".", color=colours[corner], label=f"{corner}, {charge:g} fC")
    axis.set_xlabel("threshold (fC of chamber charge)")
    axis.set_ylabel("efficiency")
    axis.set_title("S-curves on the model, 56 pF")
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(doc / "scurves.png", metadata={"Description": f"{note(SCRIPT)}; from doc/scurves.csv"})
    plt.close(figure_)

    figure_, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = [row for row in zero if row["corner"] == corner][:-1]
        axis.semilogy([row["threshold_fc"] for row in rows], [max(row["rate_hz"], 1e-9) for row in rows], "o",
                      color=colours[corner], label=f"{corner}, model")
        axis.semilogy([row["threshold_fc"] for row in rows], [row["rice_hz"] for row in rows], "-",
                      color=colours[corner], label=f"{corner}, Rice")
    axis.axvline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e2, 1e8)
    axis.set_xlabel("threshold (fC of chamber charge)")
    axis.set_ylabel("noise count rate (Hz)")
    axis.set_title("Noise counts with no charge, 56 pF")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(doc / "noise_rate.png", metadata={"Description": f"{note(SCRIPT)}; from doc/noise_rate.csv"})
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold scans on the channel model")
    parser.add_argument("--root", default="build/records/scurves", help="folder of the runs")
    parser.add_argument("--doc", default="doc", help="folder of the records")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners (default: all)")
    parser.add_argument("--plot-only", action="store_true", help="draw the plots from the records")
    args = parser.parse_args(argv)
    doc = ROOT / args.doc
    if args.plot_only:
        plot(doc)
        return
    corners = args.corner or CORNERS
    log(f"{note(SCRIPT)}; corners {', '.join(corners)}")
    with ProcessPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(scan_corner, corners, [ROOT / args.root] * len(corners)))

    summaries, zero_rows, scurve_rows, fits = [], [], [], []
    for summary, zero, scurve_part, fit_part in results:
        summaries.append(finish(summary, zero))
        zero_rows += zero
        scurve_rows += scurve_part
        fits += fit_part
    comments = [f"model {DETECTOR * 1e12:g} pF, noise held for {NOISE_STEP * 1e9:g} ns, seeds {SEEDS}"]
    write_csv(doc / "scurves.csv", SCRIPT, list(scurve_rows[0]), [list(row.values()) for row in scurve_rows], comments)
    write_csv(doc / "scurve_fits.csv", SCRIPT, list(fits[0]), [list(row.values()) for row in fits], comments)
    write_csv(doc / "noise_rate.csv", SCRIPT, list(zero_rows[0]), [list(row.values()) for row in zero_rows],
              comments + ["the last row of each corner is the 5 fC threshold"])
    write_csv(doc / "noise_summary.csv", SCRIPT, list(summaries[0]), [list(row.values()) for row in summaries], comments)
    plot(doc)
    for summary in summaries:
        log(", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in summary.items()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"scurves: {error}")
