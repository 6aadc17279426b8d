"""Rate scan on the channel model."""
import argparse
import multiprocessing
import sys
import time
from pathlib import Path

import numpy as np

from .chamber import NORM, RAMP, TZERO, chamber_pulse
from .measure import rising_edges
from .ngspice import SpiceError
from .records import CORNERS, ROOT, fitted_model, model_session, note, write_csv
from .waveform import MeasurementError, figure, read_figures

SCRIPT = "readout/ratescan.py"
CHARGE = 50e-15
DETECTOR = 56e-12
THRESHOLD_SHARE = 5.0 / 50.0
RATES = [100e3, 300e3, 1e6, 3e6, 10e6]
SEED_BASE = {"tt": 100, "ss_cold": 200, "ff_hot": 300}

# Size the train
SETTLE_TAUS = 6
LEAST_HITS = 1000
LEAST_TIME = 1e-3
TAIL = 2e-6

# Sample the baseline
SAMPLE_STEP = 50e-9
QUIET_BEFORE = 400e-9
QUIET_AFTER = 50e-9

# Sample one hit at five points on its rise, then in steps of 10% in t + 1.5 ns until the next
# hit starts, whose finer points then serve the older tails as well. Linear interpolation errs by
# 0.23% of the current at most on the tails, and by about 1% of one hit's peak on a rise.
HEAD_POINTS = 5
TAIL_RATIO = 1.1
MERGE = 10e-12

# Carry the settled tails as a sum of exponentials, 1/x = integral of exp(u - x e^u) du by the
# trapezoid rule in steps of 0.5 in u. The sum is checked to stay within 1e-6 of 1/x from 2 ns to
# the end of the train, so the current of a train errs by at most 1e-6 of itself.
TAIL_ERROR = 1e-6
TAIL_STEP = 0.5
TAIL_CHECKS = 20000
TAIL_BLOCK = 50000

# Set up the runs
CHUNK = 4000
MAX_STEP = 50e-9
LONE_HIT = 200e-9
LONE_STOP = 3e-6
BENCH_PEAK_TOLERANCE = 0.02


def log(line):
    print(f"ratescan: {line}", flush=True)


def check_times(values, name):
    """Times as an array, refused unless finite and strictly rising."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} must be a row of finite numbers")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return values


# Build the detector current

def pulse_times(length):
    """Delays shorter than length at which one hit's current is sampled for the pwl source."""
    if not length > 0:
        raise MeasurementError("a hit needs a positive length to sample")
    head = np.linspace(0, RAMP, HEAD_POINTS)
    steps = int(np.ceil(np.log((length + TZERO) / (RAMP + TZERO)) / np.log(TAIL_RATIO)))
    tail = (RAMP + TZERO) * TAIL_RATIO ** np.arange(1, steps + 1) - TZERO
    delays = np.concatenate([head, tail])
    return delays[delays < length]


def tail_terms(longest):
    """Rates (1/s) and weights of exponentials that sum to 1/x for x from 2 ns up to longest."""
    shortest = RAMP + TZERO
    if not longest > shortest:
        raise MeasurementError(f"the tails must run longer than {1e9 * shortest:g} ns")

    # Place the nodes so that each cut end adds at most a tenth of the error
    low = np.log(0.1 * TAIL_ERROR / longest)
    high = np.log(np.log(10 / TAIL_ERROR) / shortest)
    rates = np.exp(np.arange(low, high + TAIL_STEP, TAIL_STEP))
    weights = TAIL_STEP * rates

    # Check the sum over the whole range
    spans = np.geomspace(shortest, longest, TAIL_CHECKS)
    error = np.abs(spans * (np.exp(-np.outer(spans, rates)) @ weights) - 1).max()
    if not error <= TAIL_ERROR:
        raise MeasurementError(f"the exponentials miss 1/x by {error:.3g}, more than {TAIL_ERROR:g}")
    return rates, weights


def poisson_hits(rate, stop, seed):
    """Seeded Poisson arrival times from 0 up to stop."""
    if not rate > 0 or not stop > 0:
        raise MeasurementError("a train needs a positive rate and length")
    generator = np.random.default_rng(seed)
    expected = rate * stop
    gaps = generator.exponential(1 / rate, int(expected + 10 * np.sqrt(expected) + 100))
    hits = np.cumsum(gaps)
    if hits[-1] < stop:
        raise MeasurementError(f"the draw of gaps fell short of {stop:.4g} s")
    return hits[hits < stop]


def count_window(hits, start):
    """Counting window from start: 1 ms, or longer if that holds fewer than 1000 hits."""
    hits = check_times(hits, "hit times")
    later = hits[hits >= start]
    if len(later) <= LEAST_HITS:
        raise MeasurementError(f"the train holds {len(later)} hits after {start:.4g} s, fewer than {LEAST_HITS + 1}")
    # End between the 1000th hit and the next, so the window holds exactly 1000 when hits set it
    by_hits = 0.5 * (later[LEAST_HITS - 1] + later[LEAST_HITS])
    return start, max(start + LEAST_TIME, by_hits)


def train_current(hits, charge, stop):
    """Time points and detector current of a train of hits up to stop, every hit's tail running on."""
    hits = check_times(hits, "hit times")
    if len(hits) and (hits[0] < 0 or hits[-1] >= stop):
        raise MeasurementError("every hit must fall between 0 and the end of the train")
    if not charge > 0 or not np.isfinite(charge):
        raise MeasurementError("the charge of a hit must be positive")

    # Sample each hit up to the next
    delays = pulse_times(stop)
    room = np.diff(np.append(hits, stop))
    counts = np.maximum(np.searchsorted(delays, room), HEAD_POINTS)
    counts = np.minimum(counts, len(delays))
    order = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    points = np.repeat(hits, counts) + delays[order]
    points = np.unique(np.concatenate([[0.0, stop], points[points < stop]]))

    # Drop points within 10 ps of the one before, which ngspice cannot step between
    keep = np.concatenate([[True], np.diff(points) > MERGE])
    keep[-1] = True
    points = points[keep]
    if len(points) > 2 and points[-1] - points[-2] <= MERGE:
        points = np.delete(points, -2)

    # Add the hits still rising one by one
    settled = np.searchsorted(hits, points - RAMP, side="right")
    started = np.searchsorted(hits, points, side="right")
    current = np.zeros_like(points)
    for offset in range(int((started - settled).max(initial=0))):
        rising = settled + offset < started
        current[rising] += chamber_pulse(points[rising] - hits[settled[rising] + offset], charge)
    if not settled.any():
        return points, current

    # Carry the settled tails from hit to hit
    rates, weights = tail_terms(stop + TZERO)
    decays = np.exp(-np.outer(np.diff(hits), rates))
    carried = np.ones((len(hits), len(rates)))
    for index in range(1, len(hits)):
        carried[index] += carried[index - 1] * decays[index - 1]

    # Decay them from the last settled hit to each point
    for first in range(0, len(points), TAIL_BLOCK):
        part = slice(first, first + TAIL_BLOCK)
        latest = settled[part] - 1
        used = latest >= 0
        since = points[part][used] - hits[latest[used]] + TZERO
        tails = (carried[latest[used]] * np.exp(-np.outer(since, rates))) @ weights
        current[part][used] += charge / NORM * tails
    return points, current


def write_source(path, points, current):
    """Write a detector current as pwl voltage sources in series, in uA, from chain0 up; their count.

    One pwl source of a million points slows ngspice down quadratically, because every
    evaluation searches it from its start. Each source of the chain carries the change of the
    current over its own span of points and keeps its last value after it, so the voltage at the
    top of the chain is the current at every point.
    """
    points = check_times(points, "pwl times")
    current = np.asarray(current, dtype=float)
    if current.shape != points.shape or len(points) < 2 or not np.all(np.isfinite(current)):
        raise MeasurementError("a pwl source needs a finite current at each of at least two times")
    if points[0] != 0 or current[0] != 0:
        raise MeasurementError("the detector current must start at 0 A at time 0")
    microamps = 1e6 * current
    count = 0
    with Path(path).open("w") as handle:
        handle.write("* Detector current, uA, one pwl source a span of points\n")
        for first in range(0, len(points) - 1, CHUNK):
            last = min(first + CHUNK, len(points) - 1)
            handle.write(f"vchunk{count} chain{count + 1} chain{count} pwl(\n")
            table = np.column_stack([points[first:last + 1], microamps[first:last + 1] - microamps[first]])
            np.savetxt(handle, table, fmt="+ %.13g %.10g")
            handle.write("+ )\n")
            count += 1
    return count


# Measure the runs

def lone_pulse(time, shaped, hit, share):
    """Peak of one hit's pulse after the hit, and the delay from the hit to share of that peak."""
    time = check_times(time, "time")
    shaped = np.asarray(shaped, dtype=float)
    if shaped.shape != time.shape or not np.all(np.isfinite(shaped)):
        raise MeasurementError("the pulse needs a finite value at each time")
    after = time >= hit
    if after.sum() < 3:
        raise MeasurementError(f"the record holds too few points after the hit at {hit:.3g} s")
    peak = float(shaped[after].max())
    if not peak > 0:
        raise MeasurementError("the pulse never rises above the baseline")
    edges = rising_edges(time[after], shaped[after], share * peak)
    if not len(edges):
        raise MeasurementError("the pulse never crosses its threshold")
    return peak, float(edges[0] - hit)


def efficiency(edges, hits, start, stop, delay):
    """Hits in a window, output pulses that they gave, and the ratio.

    Edges count over the same window moved later by the delay from a hit to its crossing.
    """
    edges = check_times(edges, "edge times")
    hits = check_times(hits, "hit times")
    if not stop > start:
        raise MeasurementError("the counting window is empty")
    counted_hits = int(np.count_nonzero((hits >= start) & (hits < stop)))
    if counted_hits == 0:
        raise MeasurementError("no hit came in the counting window")
    counts = int(np.count_nonzero((edges >= start + delay) & (edges < stop + delay)))
    return counted_hits, counts, counts / counted_hits


def quiet_samples(hits, start, stop):
    """Sample times in a window with no hit in the 400 ns before and none in the 50 ns after."""
    hits = check_times(hits, "hit times")
    if not stop > start:
        raise MeasurementError("the sampling window is empty")
    samples = np.arange(start, stop, SAMPLE_STEP)
    if not len(hits):
        return samples
    following = np.searchsorted(hits, samples - QUIET_BEFORE, side="left")
    quiet = following == len(hits)
    quiet[~quiet] = hits[following[~quiet]] > samples[~quiet] + QUIET_AFTER
    return samples[quiet]


def baseline(time, shaped, samples, peak, charge):
    """Shift and spread of the signal at the samples, in charge through the peak of one hit."""
    time = check_times(time, "time")
    shaped = np.asarray(shaped, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if shaped.shape != time.shape or not np.all(np.isfinite(shaped)):
        raise MeasurementError("the signal needs a finite value at each time")
    if not peak > 0:
        raise MeasurementError("the peak of one hit must be positive")
    if len(samples) < 2:
        raise MeasurementError(f"{len(samples)} baseline samples are too few")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasurementError("a baseline sample lies outside the record")
    values = np.interp(samples, time, shaped) * charge / peak
    return float(values.mean()), float(values.std()), len(samples)


# Run the model

def detector_cards(source, sources):
    """Cards that draw the current of a written pwl chain out of node in."""
    if not sources >= 1:
        raise MeasurementError("the pwl chain holds no source")
    return [f".include {source}", "vchain chain0 0 0", f"gdetector in 0 chain{sources} 0 1e-6"]


def deck(path, cards, source, sources, threshold):
    Path(path).write_text("\n".join([
        "Rate scan: chamber hits on the channel model",
        f".include {cards}",
        *detector_cards(source, sources),
        f"cdetector in 0 {DETECTOR:.6g}",
        "vnoise noise 0 0",
        "nfront in noise shaped front",
        f"vthreshold threshold 0 {threshold:.6g}",
        "ncomparator shaped threshold out comparator",
        ".options method=gear reltol=1e-4 vntol=1e-9",
        ".save shaped out",
        ".end",
    ]) + "\n")


def simulate(session, folder, name, cards, hits, stop, threshold):
    """Drive the model with a train of hits; time, shaped and out."""
    points, current = train_current(hits, CHARGE, stop)
    sources = write_source(folder / f"{name}.pwl", points, current)
    deck(folder / f"{name}.cir", cards, folder / f"{name}.pwl", sources, threshold)
    session.load(folder / f"{name}.cir")
    lines = session.command(f"tran 1n {stop:.12g} 0 {MAX_STEP:.3g}")
    if any("transient op" in line.lower() for line in lines):
        raise MeasurementError(f"{name}: the operating point came from a pseudo-transient")
    result = session.vector("time"), session.vector("shaped"), session.vector("out")
    session.command("destroy all")
    session.command("remcirc")
    if result[0][-1] < stop - 1e-12:
        raise MeasurementError(f"{name}: the run stopped at {result[0][-1]:.6g} s of {stop:.6g} s")
    return result, len(points), sources


def bench_peak(cards):
    """The model bench's own peak of one hit, from its run log."""
    logs = sorted(Path(cards).parent.glob("*.log"))
    for path in logs:
        figures = read_figures(path)
        if "model_peak_mv" in figures:
            return 1e-3 * figure(figures, "model_peak_mv")
    raise MeasurementError(f"the model bench printed no model_peak_mv in {Path(cards).parent}")


def scan_corner(corner, root):
    """Fit the model at a corner, set its threshold, then run every rate."""
    def say(line):
        log(f"{corner}: {line}")

    root = Path(root)
    folder = root / corner
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # Fit the model
    cards, fitted = fitted_model(corner, root, log=say)
    tau = float(fitted["parameters"]["tau_restorer"])
    vdd = float(fitted["vdd"])
    say(f"model fitted in {time.monotonic() - began:.0f} s, tau_restorer {1e6 * tau:.1f} us")
    session = model_session()

    # Set the threshold from one hit
    (lone_time, lone_shaped, _), _, _ = simulate(session, folder, "lone", cards, np.array([LONE_HIT]), LONE_STOP, 1.0)
    peak, delay = lone_pulse(lone_time, lone_shaped, LONE_HIT, THRESHOLD_SHARE)
    reference = bench_peak(cards)
    if abs(peak / reference - 1) > BENCH_PEAK_TOLERANCE:
        raise MeasurementError(f"the pwl hit peaks at {1e3 * peak:.2f} mV, the model bench's at {1e3 * reference:.2f} mV")
    threshold = THRESHOLD_SHARE * peak
    say(f"one hit peaks at {1e3 * peak:.2f} mV (model bench {1e3 * reference:.2f} mV); "
        f"threshold {1e3 * threshold:.3f} mV, crossed {1e9 * delay:.2f} ns after the hit")

    rows = []
    for index, rate in enumerate(RATES):
        seed = SEED_BASE[corner] + index
        started = time.monotonic()

        # Draw the train
        start = SETTLE_TAUS * tau
        reserve = start + 2 * max(LEAST_TIME, 2 * LEAST_HITS / rate)
        hits = poisson_hits(rate, reserve, seed)
        start, end = count_window(hits, start)
        stop = np.ceil((end + delay + TAIL) / 1e-9) * 1e-9
        hits = hits[hits < stop]
        say(f"{rate:.3g} Hz: seed {seed}, {len(hits)} hits over {1e3 * stop:.3f} ms, "
            f"counting from {1e6 * start:.1f} us to {1e6 * end:.1f} us")

        # Run and measure
        (trace, shaped, out), points, sources = simulate(session, folder, f"rate_{rate:.0f}", cards, hits, stop, threshold)
        edges = rising_edges(trace, out, vdd / 2)
        counted, counts, ratio = efficiency(edges, hits, start, end, delay)
        samples = quiet_samples(hits, start, end)
        shift, spread, number = baseline(trace, shaped, samples, peak, 1e15 * CHARGE)
        halves = [baseline(trace, shaped, part, peak, 1e15 * CHARGE)[0] for part in np.array_split(samples, 2)]
        rows.append([corner, rate, seed, counted, counts, ratio, shift, spread, number])
        say(f"{rate:.3g} Hz: {counts} of {counted} hits counted, efficiency {ratio:.4f}; baseline {shift:+.3f} fC "
            f"(halves {halves[0]:+.3f}, {halves[1]:+.3f}), spread {spread:.3f} fC from {number} samples; "
            f"{points} pwl points in {sources} sources, {len(trace)} time points, {time.monotonic() - started:.0f} s")
    say(f"done in {time.monotonic() - began:.0f} s")
    return dict(corner=corner, peak=peak, reference=reference, threshold=threshold, delay=delay, tau=tau, rows=rows)


# Write the records

def plot(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for corner in CORNERS:
        mine = [row for row in rows if row[0] == corner]
        if not mine:
            continue
        rates = [row[1] for row in mine]
        top.semilogx(rates, [row[5] for row in mine], marker="o", label=corner)
        bottom.semilogx(rates, [row[6] for row in mine], marker="o", label=corner)
    top.set_ylabel("efficiency")
    top.set_title("Rate scan on the channel model, 50 fC hits at 56 pF, 5 fC threshold", fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("baseline shift (fC)")
    bottom.set_xlabel("hit rate (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(path, metadata={"Description": f"{note(SCRIPT)}; from doc/ratescan.csv"})
    plt.close(figure_)


def table(results):
    lines = ["| Corner | Rate (Hz) | Seed | Hits | Counts | Efficiency | Baseline shift (fC) | Baseline spread (fC) | Samples |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for corner, rate, seed, hits, counts, ratio, shift, spread, samples in result["rows"]:
            lines.append(f"| {corner} | {rate:.3g} | {seed} | {hits} | {counts} | {ratio:.4f} | {shift:+.3f} | "
                         f"{spread:.3f} | {samples} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan the hit rate on the channel model")
    parser.add_argument("--root", default="build/records/ratescan", help="folder of the runs")
    parser.add_argument("--doc", default="doc", help="folder of the records")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners (default: all)")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS
    root, doc = ROOT / args.root, ROOT / args.doc
    log(f"{note(SCRIPT)}; corners {', '.join(corners)}, one process a corner")
    began = time.monotonic()

    # Scan the corners in parallel; a failure ends the others
    results = {}
    with multiprocessing.get_context("spawn").Pool(len(corners)) as pool:
        for result in pool.imap_unordered(scan_corner_checked, [(corner, root) for corner in corners]):
            if isinstance(result, str):
                pool.terminate()
                raise MeasurementError(result)
            results[result["corner"]] = result
    results = [results[corner] for corner in corners]

    # Write the records
    rows = [row for result in results for row in result["rows"]]
    comments = [f"{1e15 * CHARGE:g} fC chamber hits at {1e12 * DETECTOR:g} pF, Poisson trains from numpy "
                f"default_rng(seed); threshold {THRESHOLD_SHARE * 1e15 * CHARGE:g} fC",
                f"counting starts after {SETTLE_TAUS} tau_restorer and lasts {1e3 * LEAST_TIME:g} ms or "
                f"{LEAST_HITS} hits, whichever is longer",
                f"baseline sampled every {1e9 * SAMPLE_STEP:g} ns with no hit {1e9 * QUIET_BEFORE:g} ns before "
                f"or {1e9 * QUIET_AFTER:g} ns after"]
    comments += [f"{result['corner']}: one hit peaks at {1e3 * result['peak']:.3f} mV, threshold "
                 f"{1e3 * result['threshold']:.3f} mV, tau_restorer {1e6 * result['tau']:.1f} us" for result in results]
    columns = ["corner", "rate_hz", "seed", "hits", "counts", "efficiency", "baseline_shift_fc",
               "baseline_spread_fc", "samples"]
    write_csv(doc / "ratescan.csv", SCRIPT, columns, rows, comments)
    plot(doc / "ratescan.png", rows)
    print(table(results), flush=True)
    log(f"wrote {args.doc}/ratescan.csv and {args.doc}/ratescan.png in {time.monotonic() - began:.0f} s")


def scan_corner_checked(arguments):
    """One corner in a worker; the reason as text if it failed."""
    corner, root = arguments
    try:
        return scan_corner(corner, root)
    except (MeasurementError, SpiceError) as error:
        return f"{corner}: {error}"


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SpiceError) as error:
        sys.exit(f"ratescan: {error}")
