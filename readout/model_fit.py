"""Channel model fitting."""
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from .waveform import MeasurementError


@dataclass
class Response:
    """A gain with real zeros and poles: gain (1 + s tz)... / (1 + s tp)..."""
    gain: float
    zeros: list = field(default_factory=list)
    poles: list = field(default_factory=list)

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for tau in self.zeros:
            value *= 1 + s * tau
        for tau in self.poles:
            value /= 1 + s * tau
        return value


def _record(axis, values, what, least, kind=float):
    """A record as arrays, refused unless both are finite, equally long and the axis rises."""
    if axis is None or values is None:
        raise MeasurementError(f"the {what} is missing")
    axis, values = np.asarray(axis, dtype=float), np.asarray(values, dtype=kind)
    if axis.ndim != 1 or axis.shape != values.shape or len(axis) < least:
        raise MeasurementError(f"the {what} needs at least {least} points, as many values as steps")
    if not np.all(np.isfinite(axis)) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"the {what} holds a value that is not a number")
    if np.any(np.diff(axis) <= 0):
        raise MeasurementError(f"the steps of the {what} do not rise")
    return axis, values


def _checked(frequency, response):
    frequency, response = _record(frequency, response, "response", 8, complex)
    if np.any(np.abs(response) == 0):
        raise MeasurementError("a response is zero at some frequency")
    return frequency, response


def fit_response(frequency, response, zeros, poles, band):
    """Fit a gain and real time constants to a complex response within a band.

    zeros and poles are first guesses in seconds. The fit minimises the complex logarithm of the
    ratio of model to data, so each decade weighs the same and the phase counts as much as the
    magnitude. The gain keeps the sign of the data's gain at the band's lowest frequency.
    """
    frequency, response = _checked(frequency, response)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2 * (1 + len(zeros) + len(poles)):
        raise MeasurementError(f"too few points between {band[0]:.3g} and {band[1]:.3g} Hz to fit")
    frequency, response = frequency[inside], response[inside]
    count = len(zeros)

    def model(parameters):
        taus = np.exp(parameters[1:])
        return Response(parameters[0], list(taus[:count]), list(taus[count:]))

    def residual(parameters):
        ratio = model(parameters)(frequency) / response
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    first = Response(1.0, list(zeros), list(poles))(frequency[0])
    start_gain = (response[0] / first).real
    start = np.concatenate([[start_gain], np.log(np.concatenate([zeros, poles]))])
    result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
    if not result.success:
        raise MeasurementError(f"the response fit did not converge: {result.message}")
    fitted = model(result.x)
    error = np.abs(fitted(frequency) / response - 1)
    return fitted, float(error.max())


def input_impedance(frequency, v_in, cdet):
    """The preamplifier's input impedance from the pad voltage under 1 A drawn out of the pad.

    The pad capacitance takes part of the test current, so the preamplifier's share is 1 + jωC·v.
    """
    frequency, v_in = _checked(frequency, v_in)
    return -v_in / (1 + 2j * np.pi * frequency * cdet * v_in)


def at_frequency(frequency, values, point):
    """A response read at one frequency, interpolated on a log scale."""
    frequency, values = _record(frequency, values, "response", 2, complex)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError(f"{point:.3g} Hz lies outside the run's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    log = np.log(frequency)
    return np.interp(np.log(point), log, values.real) + 1j * np.interp(np.log(point), log, values.imag)


def fit_decay(time, signal, step_time, settle=10e-6):
    """Fit base + start exp(-t/tau) to the discriminator input after a step at step_time.

    Returns (tau, start, base, worst error in volts). The first stage's mirrors lag by a few
    microseconds at their tens of nanoamperes, so the fit starts settle after the step.
    """
    time, signal = _record(time, signal, "restorer run", 3)
    before = (time > step_time - 10e-6) & (time < step_time)
    after = time > step_time + settle
    if before.sum() < 3 or after.sum() < 20:
        raise MeasurementError("the restorer run does not cover the step and its recovery")
    base = signal[before].mean()
    t, v = time[after] - step_time, signal[after]
    start = v[0] - base
    if abs(start) < 1e-3:
        raise MeasurementError(f"the step moved the discriminator input by only {1000 * start:.3f} mV")

    return _exponential(t, v, base)


def _exponential(t, v, base):
    """Fit level + first exp(-t/tau) to a recovery towards about base; first is the value at t = 0."""
    start = v[0] - base
    late = np.nonzero(np.abs(v - base) < abs(start) / 10)[0]
    if len(late) == 0:
        raise MeasurementError("the discriminator input did not recover to a tenth of its step")

    def residual(parameters):
        tau, first, level = parameters
        return (level + first * np.exp(-(t - t[0]) / tau) - v) * 1000

    result = least_squares(residual, [t[late[0]] / np.log(10), start, base], x_scale="jac")
    if not result.success:
        raise MeasurementError(f"the restorer fit did not converge: {result.message}")
    tau, first, level = result.x
    if not tau > 0:
        raise MeasurementError(f"the restorer fit gave a time constant of {tau:.3g} s")
    return float(tau), float(first * np.exp(t[0] / tau)), float(level), float(np.abs(result.fun).max() / 1000)


def clip_level(time, signal, start, stop, tau, settle=10e-6):
    """The first stage's clip level from the baseline shift that a burst from start to stop leaves.

    With tau A' = v_clip tanh(A/v_clip), the integral of v_clip tanh(A/v_clip) over the burst is
    -tau times the shift of the baseline at its end, which is read by fitting the recovery from
    settle after it, once the first stage's mirrors have passed on all of their charge.
    Returns (v_clip, shift in volts).
    """
    time, signal = _record(time, signal, "burst run", 3)
    before = (time > start - 10e-6) & (time < start)
    after = time > stop + settle
    if before.sum() < 3 or after.sum() < 20:
        raise MeasurementError("the burst run does not cover the burst and its recovery")
    base = signal[before].mean()
    _, shift, base_after, _ = _exponential(time[after] - stop, signal[after], base)
    if abs(base_after - base) > 0.2 * abs(shift):
        raise MeasurementError(f"the baseline recovers to {1000 * base_after:.3f} mV, not to {1000 * base:.3f} mV")
    shift = shift + base_after - base
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError("the burst holds too few points")
    t, relative = time[inside], signal[inside] - base
    target = -shift * tau

    def area(v_clip):
        return np.trapezoid(v_clip * np.tanh(relative / v_clip), t)

    linear = np.trapezoid(relative, t)
    if not 0 < target < linear:
        raise MeasurementError(f"the burst's shift {1000 * shift:.3f} mV does not show a clip: "
                               f"{1e9 * target:.3f} nV s against {1e9 * linear:.3f} nV s unclipped")
    low, high = 1e-4, 10.0
    if not (area(low) - target) * (area(high) - target) < 0:
        raise MeasurementError(f"no clip level between {1000 * low:g} mV and {high:g} V gives the burst's shift")
    return float(brentq(lambda v_clip: area(v_clip) - target, low, high)), float(shift)


def pulse_peak(time, signal, start):
    """Peak above the baseline of the 50 ns before start."""
    time, signal = _record(time, signal, "pulse run", 3)
    before = (time > start - 50e-9) & (time < start)
    after = time > start
    if before.sum() < 3 or after.sum() < 3:
        raise MeasurementError("the pulse run does not cover its baseline and its hit")
    base = signal[before].mean()
    peak = signal[after].max() - base
    if peak <= 0:
        raise MeasurementError("the pulse run gave no positive pulse")
    return float(peak), float(base)


def tail_residual_pct(time, signal, start, first=200e-9, last=1e-6):
    """Largest deviation from the baseline between first and last after start, in % of the peak."""
    peak, base = pulse_peak(time, signal, start)
    time, signal = _record(time, signal, "pulse run", 3)
    window = (time >= start + first) & (time <= start + last)
    if window.sum() < 3 or time[-1] < start + last:
        raise MeasurementError(f"the pulse run ends before {1e9 * (start + last):.0f} ns")
    return float(100 * np.abs(signal[window] - base).max() / peak)


def peak_error_pct(model, transistors):
    """Model peak against the transistors', in % of the transistors'."""
    try:
        model, transistors = float(model), float(transistors)
    except (TypeError, ValueError):
        raise MeasurementError(f"peaks must be numbers: model {model!r}, transistors {transistors!r}") from None
    if not (np.isfinite(model) and np.isfinite(transistors) and transistors > 0 and model > 0):
        raise MeasurementError(f"peaks must be positive: model {model!r}, transistors {transistors!r}")
    return 100 * abs(model - transistors) / transistors
