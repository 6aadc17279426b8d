"""Pulse, baseline and settling measurements."""
from dataclasses import dataclass, field

import numpy as np

from .waveform import MeasurementError

# A stuck, runt or unfinished pulse adds this to the count, so it never reads as one clean pulse.
FAULT_WEIGHT = 10


@dataclass
class Pulses:
    complete: int = 0
    widths: list = field(default_factory=list)
    rises: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def figure(self):
        return self.complete + FAULT_WEIGHT * len(self.faults)


def crossings(time, signal, level):
    """Times where signal crosses level upwards and downwards, by linear interpolation."""
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    ups, downs = [], []
    for index in change:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (ups if above[index + 1] else downs).append(moment)
    return ups, downs


def rising_edges(time, signal, level):
    """Times at which a record rises through a level, refused unless the record is clean."""
    if time is None or signal is None:
        raise MeasurementError("a record is missing")
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasurementError("a record is empty or its time and values differ in length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)) or not np.isfinite(level):
        raise MeasurementError("a record or its level holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time of a record does not rise")
    ups, _ = crossings(time, signal, level)
    return np.array(ups)


def count_pulses(time, output, vdd, start=None, stop=None):
    """Complete logic pulses of `output` in a window, with every fault found.

    A complete pulse rises through 10%, 50% and 90% of vdd and falls back through all three.
    Faults: output high at the window's start or end, and a runt (a 50% crossing that misses 10% or 90%).
    """
    if vdd <= 0:
        raise MeasurementError("vdd must be positive")
    time, output = np.asarray(time, float), np.asarray(output, float)
    if len(time) != len(output) or len(time) < 3:
        raise MeasurementError("time and output differ in length or are too short")
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    time, output = time[keep], output[keep]
    if len(time) < 3:
        raise MeasurementError("the window holds too few points")
    result = Pulses()
    low, middle, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    if output[0] > middle:
        result.faults.append(f"high at the start ({time[0]:.3e} s)")
    ups, downs = crossings(time, output, middle)
    for rise in ups:
        falls = [moment for moment in downs if moment > rise]
        if not falls:
            result.faults.append(f"rose at {rise:.3e} s and never fell")
            continue
        fall = falls[0]
        inside = (time > rise) & (time < fall)
        before = time <= rise
        peak = output[inside].max() if inside.any() else max(output[np.searchsorted(time, rise)], middle)
        earlier = output[before][-50:].min() if before.any() else output[0]
        after = output[time >= fall]
        later = after[:50].min() if len(after) else output[-1]
        if peak < high or earlier > low or later > low:
            result.faults.append(f"runt between {rise:.3e} s and {fall:.3e} s")
            continue
        result.complete += 1
        result.rises.append(rise)
        result.widths.append(fall - rise)
    return result


@dataclass
class Trip:
    """How a discriminator answered one test pulse."""
    pulses: int           # complete pulses
    high_before: bool     # output high before the pulse
    high_after: bool      # output not back low at the end
    runt: bool            # a crossing that never reached the high rail


def trip_state(time, output, vdd, quiet_until):
    """The tester's reading of one short transient.

    A pulse that rose to the rail and is still falling when the run stops has fired: at the
    lowest codes the pulse is long, and its fall can outlast the run. Only a crossing that never
    reached 90% of vdd is a runt.
    """
    time, output = np.asarray(time, float), np.asarray(output, float)
    pulses = count_pulses(time, output, vdd)
    quiet = time < quiet_until
    if not quiet.any():
        raise MeasurementError(f"no samples before {quiet_until:.3g} s")
    high_before = bool(output[quiet].mean() > vdd / 2)
    cut = bool(output.max() > 0.9 * vdd and output[-1] > 0.1 * vdd)
    runt = any(fault.startswith("runt") for fault in pulses.faults) and not cut
    return Trip(pulses=pulses.complete, high_before=high_before, high_after=bool(output[-1] > vdd / 2) or cut,
                runt=runt)


def baseline(time, signal, moment, span):
    """Mean of a signal over the span that ends at moment."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    window = (time >= moment - span) & (time <= moment)
    if window.sum() < 2:
        raise MeasurementError(f"no samples in the {span:.3g} s before {moment:.3g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def peaking_time(time, signal, start, stop):
    """Time from the hit's start to the largest excursion above the baseline at the start."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise MeasurementError("the peaking window holds too few points")
    level = np.interp(start, time, signal)
    rise = signal[window] - level
    index = int(np.argmax(rise))
    if rise[index] <= 0:
        raise MeasurementError("the signal never rises above its level at the start")
    if index == len(rise) - 1:
        raise MeasurementError("the signal still rises at the end of the window")
    return float(time[window][index] - start), float(rise[index])


def undershoot(time, signal, start, stop):
    """Deepest excursion below the level at start after the peak, as a share of the peak rise."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    peaking, rise = peaking_time(time, signal, start, stop)
    level = np.interp(start, time, signal)
    after = (time > start + peaking) & (time <= stop)
    if after.sum() < 3:
        raise MeasurementError("the record after the peak holds too few points")
    return float(max(0.0, level - signal[after].min()) / rise)


def settle_time(time, signal, final, band, limit):
    """Time after which the signal stays within band of final, up to limit.

    Returns the last moment outside the band. A signal still outside it at the limit raises.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if band <= 0:
        raise MeasurementError("the band must be positive")
    window = time <= limit
    if window.sum() < 3:
        raise MeasurementError("the record ends before it shows settling")
    outside = np.abs(signal[window] - final) > band
    if outside[-1]:
        raise MeasurementError(f"the signal is still {signal[window][-1] - final:+.3g} from its final value at {limit:.3g} s")
    if not outside.any():
        return float(time[0])
    return float(time[window][np.nonzero(outside)[0][-1] + 1])
