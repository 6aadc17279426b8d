"""Figures that the decks leave to Python."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import count_pulses, crossings, peaking_time, settle_time, undershoot
from .waveform import MeasurementError, figure, read_figures, read_wrdata

HIT = 200e-9
STARTUP_LIMIT = 1000e-6

# The output follows the rising supply for the first microseconds, so rises are counted from here
STARTUP_READY = 10e-6
SETTLE_BAND_FC = 0.5

# Restorer third stage: linear while the hold nodes stay this close to each other
HOLD_LINEAR_V = 0.15

# Restorer common-mode loop: locked while the hold nodes' mean stays this close to its target
HOLD_COMMON_V = 0.1


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(value)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")


def counted(time, output):
    """Count the output's pulses, note each fault and report the count."""
    pulses = count_pulses(time, output, supply())
    for fault in pulses.faults:
        print(f"note: {fault}", file=sys.stderr)
    report("pulses", pulses.figure)
    return pulses


def hit(place):
    time, (output,) = read_wrdata(place / "hit_out.txt", 1)
    counted(time, output)


def pulse(place):
    time, (output, difference) = read_wrdata(place / "pulse_out.txt", 2)
    pulses = count_pulses(time, output, supply())
    if pulses.faults or pulses.complete != 1:
        raise MeasurementError(f"{pulses.complete} complete pulses with faults {pulses.faults}, so no width")
    peaking, swing = peaking_time(time, difference, HIT, HIT + 300e-9)
    report("pulses", pulses.figure)
    report("peaking_ns", peaking * 1e9)
    report("width_ns", pulses.widths[0] * 1e9)
    report("peak_difference_v", swing)
    report("undershoot_pct", 100 * undershoot(time, difference, HIT, HIT + 900e-9))


def double_pulse(place):
    time, (output, difference) = read_wrdata(place / "double_pulse_out.txt", 2)
    pulses = counted(time, output)
    # Give the second pulse's delay after its hit beside the count
    if pulses.complete == 2 and not pulses.faults:
        spacing = figure(read_figures(place / "run.log"), "spacing_ns") * 1e-9
        report("second_delay_ns", (pulses.rises[1] - HIT - spacing) * 1e9)


def trip(place):
    time, (output,) = read_wrdata(place / "trip_out.txt", 1)
    start = figure(read_figures(place / "run.log"), "start_ns") * 1e-9
    pulses = counted(time, output)
    # Give the delay and width beside the count, so that mismatch and corners show
    if pulses.complete == 1 and not pulses.faults:
        report("delay_ns", (pulses.rises[0] - start) * 1e9)
        report("width_ns", pulses.widths[0] * 1e9)


def rate(place):
    time, (output,) = read_wrdata(place / "rate_out.txt", 1)
    counted(time, output)


def startup(place):
    values = read_figures(place / "run.log")
    final = figure(values, "final_baseline_mv")
    gain = figure(values, "gain_mv_per_fc")
    hold_difference = figure(values, "final_hold_difference_v")
    hold_mean, hold_target = figure(values, "final_hold_mean_v"), figure(values, "final_hold_target_v")
    # Take the final value only from a restorer in its linear range
    if abs(hold_difference) > HOLD_LINEAR_V:
        raise MeasurementError("the restorer's operating point is out of its linear range "
                               f"(holdp - holdn = {hold_difference:+.3f} V)")
    if abs(hold_mean - hold_target) > HOLD_COMMON_V:
        raise MeasurementError("the restorer's common-mode loop is not locked "
                               f"(hold mean - target = {hold_mean - hold_target:+.3f} V)")
    if gain <= 0:
        raise MeasurementError(f"the gain {gain} mV/fC is not positive")
    time, (output, difference) = read_wrdata(place / "startup_out.txt", 2)
    settle = settle_time(time, difference * 1000, final, SETTLE_BAND_FC * gain, STARTUP_LIMIT)
    hit_window = time > STARTUP_LIMIT
    report("settle_us", settle * 1e6)
    counted(time[hit_window], output[hit_window])

    # Count the output's rises while the baseline settles; more than one is chatter
    settling = (time > STARTUP_READY) & ~hit_window
    rises, _ = crossings(time[settling], output[settling], supply() / 2)
    report("rises_before_hit", len(rises))


CLASSES = (("nmos", re.compile(r"^nsg13_lv_nmos")), ("pmos", re.compile(r"^nsg13_lv_pmos")),
           ("resistor", re.compile(r"^n?r")))
LINE = re.compile(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$")


def noise_groups(lines):
    """Squared output noise by block and device class, from `print all` of the noise2 plot.

    Only the parts of each device count (thermal, flicker, gate and so on). The line of a device's
    own total is left out, because ngspice 45 prints it with a value that belongs to another line.
    Devices outside the channel's blocks (source resistors of the board) go to "bench".
    """
    entries = []
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            entries.append((match[1].lower(), float(match[2])))
        except ValueError:
            raise MeasurementError(f"noise line not understood: {line.strip()[:80]!r}") from None
    names = {name for name, _ in entries}
    groups = {}
    for name, value in entries:
        # Skip totals that have parts
        if any(other.startswith(name + "_") for other in names):
            continue
        parts = name.split(".")
        block = next((BLOCKS[part] for part in parts[:-1] if part in BLOCKS), "bench")
        kind = next((label for label, rule in CLASSES if rule.search(parts[-1])), None)
        if kind is None:
            raise MeasurementError(f"noise source {name} is of no known class")
        key = f"{block}_{kind}"
        groups[key] = groups.get(key, 0.0) + value ** 2
    if not groups:
        raise MeasurementError("the noise report holds no device parts")
    return groups


BLOCKS = {"xpre": "preamp", "xref": "dummy", "xshaper": "shaper", "xdiffamp": "diffamp", "xblr": "blr",
          "xdisc": "discriminator", "xdac": "trimdac"}


def noise(place):
    values = read_figures(place / "run.log")
    per_electron = figure(values, "volts_per_electron")
    total = figure(values, "output_noise_v")
    lines = (place / "noise_devices.txt").read_text().splitlines() if (place / "noise_devices.txt").is_file() else None
    if lines is None:
        raise MeasurementError("noise_devices.txt is missing")
    groups = noise_groups(lines)
    summed = np.sqrt(sum(groups.values()))
    if abs(summed - total) > 0.05 * total:
        raise MeasurementError(f"the device totals add to {summed:.4g} V, not the run's {total:.4g} V")
    for key, square in sorted(groups.items(), key=lambda item: -item[1]):
        report(f"enc_{key}_e", np.sqrt(square) / per_electron)


BENCHES = {"double_pulse": double_pulse, "hit": hit, "pulse": pulse, "rate": rate, "startup": startup, "noise": noise, "trip": trip}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m readout.post {{{','.join(BENCHES)}}}")
    place = folder()
    print(f"post: {argv[0]} in {place}", file=sys.stderr)
    BENCHES[argv[0]](place)


if __name__ == "__main__":
    main()
