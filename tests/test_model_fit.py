"""Channel model fitting"""
import math

import numpy as np
import pytest

from readout.model_fit import (Response, at_frequency, clip_level, fit_decay, fit_response, input_impedance,
                               peak_error_pct, pulse_peak, tail_residual_pct)
from readout.waveform import MeasurementError

FREQUENCY = np.logspace(4, math.log10(2e9), 214)


def omega(frequency):
    return 2j * np.pi * np.asarray(frequency)


# Evaluate a response by hand
def test_response_matches_its_formula():
    corner = 1 / (2 * np.pi * 1e-6)
    response = Response(-4.0, [1e-8], [1e-6])
    assert response([0.0])[0] == pytest.approx(-4.0)
    assert response([corner])[0] == pytest.approx(-4.0 * (1 + 0.01j) / (1 + 1j))
    assert np.angle(Response(1.0, [], [1e-6])([corner])[0]) == pytest.approx(-np.pi / 4)
    assert np.angle(Response(1.0, [1e-6], [])([corner])[0]) == pytest.approx(np.pi / 4)


def test_response_without_zeros_or_poles_is_flat():
    assert Response(2.5)(FREQUENCY) == pytest.approx(np.full(len(FREQUENCY), 2.5))


# Fit gains, zeros and poles
def test_fit_returns_a_shaper_with_negative_gain():
    s = omega(FREQUENCY)
    data = -7000 * (1 + s * 220e-9) / ((1 + s * 15e-9) * (1 + s * 6e-9) * (1 + s * 2.5e-9))
    fitted, error = fit_response(FREQUENCY, data, [150e-9], [12e-9, 7e-9, 4e-9], (10e3, 300e6))
    assert fitted.gain == pytest.approx(-7000, rel=0.01)
    assert fitted.zeros == pytest.approx([220e-9], rel=0.01)
    assert sorted(fitted.poles) == pytest.approx([2.5e-9, 6e-9, 15e-9], rel=0.01)
    assert error < 1e-4


def test_fit_returns_a_single_pole_from_a_poor_guess():
    s = omega(FREQUENCY)
    data = 0.98 / (1 + s * 1.2e-9)
    fitted, error = fit_response(FREQUENCY, data, [], [4e-9], (100e3, 300e6))
    assert fitted.gain == pytest.approx(0.98, rel=0.01)
    assert fitted.poles == pytest.approx([1.2e-9], rel=0.01)
    assert fitted.zeros == []
    assert error < 1e-4


def test_fit_ignores_points_outside_the_band():
    s = omega(FREQUENCY)
    data = 1.5 * (1 + s * 40e-9) / ((1 + s * 10e-9) * (1 + s * 4e-9))
    spoiled = np.where(FREQUENCY > 400e6, 10 * data, data)
    fitted, error = fit_response(FREQUENCY, spoiled, [30e-9], [12e-9, 3e-9], (10e3, 300e6))
    assert fitted.gain == pytest.approx(1.5, rel=0.01)
    assert fitted.zeros == pytest.approx([40e-9], rel=0.01)
    assert sorted(fitted.poles) == pytest.approx([4e-9, 10e-9], rel=0.01)
    assert error < 1e-4


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_fit_error_is_the_worst_point(first, second):
    s = omega(FREQUENCY)
    data = 3.0 / (1 + s * 5e-9)
    data[60] *= 1 + first
    data[140] *= 1 + second
    _, error = fit_response(FREQUENCY, data, [], [5e-9], (10e3, 300e6))
    assert error == pytest.approx(0.05, abs=0.005)


def test_fit_needs_points_in_the_band():
    data = Response(1.0, [], [1e-8])(FREQUENCY)
    with pytest.raises(MeasurementError, match="too few points"):
        fit_response(FREQUENCY, data, [], [1e-8], (1e6, 1.05e6))


def test_fit_refuses_a_zero_response():
    data = Response(1.0, [], [1e-8])(FREQUENCY)
    data[10] = 0
    with pytest.raises(MeasurementError, match="zero"):
        fit_response(FREQUENCY, data, [], [1e-8], (10e3, 300e6))


# Read the input impedance
def test_input_impedance_of_a_resistor_and_an_inductor():
    resistance, inductance, detector = 22.8, 24e-9, 56e-12
    s = omega(FREQUENCY)
    impedance = resistance + s * inductance
    # The test current of 1 A leaves the pad, so the pad falls by that current times the load
    pad = -1 / (s * detector + 1 / impedance)
    found = input_impedance(FREQUENCY, pad, detector)
    assert found == pytest.approx(impedance, rel=1e-9)
    assert found[0].real == pytest.approx(resistance, rel=1e-6)


def test_input_impedance_without_a_detector_is_minus_the_pad():
    pad = -(50 + omega(FREQUENCY) * 1e-9)
    assert input_impedance(FREQUENCY, pad, 0.0) == pytest.approx(-pad)


# Read a response at one frequency
def test_at_frequency_interpolates_on_a_log_scale():
    values = (2 + 1j) + (0.5 - 3j) * np.log10(FREQUENCY)
    assert at_frequency(FREQUENCY, values, 1e6) == pytest.approx((2 + 1j) + (0.5 - 3j) * 6)
    assert at_frequency(FREQUENCY, values, 3.3e7) == pytest.approx((2 + 1j) + (0.5 - 3j) * math.log10(3.3e7))
    assert at_frequency(FREQUENCY, values, FREQUENCY[0]) == pytest.approx(values[0])
    assert at_frequency(FREQUENCY, values, FREQUENCY[-1]) == pytest.approx(values[-1])


@pytest.mark.parametrize("point", [1e3, 3e9])
def test_at_frequency_outside_the_run_fails(point):
    with pytest.raises(MeasurementError, match="outside"):
        at_frequency(FREQUENCY, np.ones(len(FREQUENCY)), point)


# Fit the restorer's recovery
STEP = 20e-6


def recovery(tau=90e-6, start=5e-3, base=1e-3, end=820e-6, points=4101):
    time = np.linspace(0, end, points)
    signal = np.where(time >= STEP, base + start * np.exp(-(time - STEP) / tau), base)
    return time, signal


def test_fit_decay_returns_a_known_recovery():
    time, signal = recovery()
    tau, start, base, error = fit_decay(time, signal, STEP)
    assert tau == pytest.approx(90e-6, rel=0.01)
    assert start == pytest.approx(5e-3, rel=0.01)
    assert base == pytest.approx(1e-3, abs=1e-6)
    assert error < 1e-6


def test_fit_decay_returns_a_falling_step():
    time, signal = recovery(tau=120e-6, start=-8e-3, base=-2e-3)
    tau, start, base, _ = fit_decay(time, signal, STEP)
    assert tau == pytest.approx(120e-6, rel=0.01)
    assert start == pytest.approx(-8e-3, rel=0.01)
    assert base == pytest.approx(-2e-3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_fit_decay_error_is_the_worst_point(first, second):
    time, signal = recovery()
    signal[1500] += first
    signal[3000] -= second
    *_, error = fit_decay(time, signal, STEP)
    assert error == pytest.approx(0.3e-3, abs=0.02e-3)


def test_fit_decay_refuses_a_tiny_step():
    time, signal = recovery(start=0.5e-3)
    with pytest.raises(MeasurementError, match="only"):
        fit_decay(time, signal, STEP)


def test_fit_decay_refuses_a_run_that_never_recovers():
    time, signal = recovery(tau=10)
    with pytest.raises(MeasurementError, match="did not recover"):
        fit_decay(time, signal, STEP)


def test_fit_decay_refuses_a_run_without_the_step():
    time, signal = recovery()
    with pytest.raises(MeasurementError, match="does not cover"):
        fit_decay(time, signal, 900e-6)


# Read the clip level from a burst
def burst(v_clip=0.066, tau=90e-6, height=0.33, base=0.5e-3, start=20e-6, stop=22e-6, end=700e-6):
    """A restorer with tau B' = v_clip tanh(A/v_clip) on the signal A = x - B, with a square burst x.

    Both pieces have the closed form sinh(A/v_clip) ~ exp(-t/tau).
    """
    time = np.unique(np.concatenate([np.linspace(0, start, 201), np.linspace(start, stop, 2001),
                                     np.linspace(stop, end, 6001)]))
    during = v_clip * np.arcsinh(np.sinh(height / v_clip) * np.exp(-(time - start) / tau))
    at_stop = v_clip * np.arcsinh(np.sinh(height / v_clip) * np.exp(-(stop - start) / tau)) - height
    after = v_clip * np.arcsinh(np.sinh(at_stop / v_clip) * np.exp(-(time - stop) / tau))
    signal = np.select([time < start, time <= stop], [0.0, during], after)
    return time, base + signal, at_stop


def test_clip_level_returns_the_clip():
    time, signal, at_stop = burst()
    v_clip, shift = clip_level(time, signal, 20e-6, 22e-6, 90e-6)
    assert v_clip == pytest.approx(0.066, rel=0.01)
    assert shift == pytest.approx(at_stop, rel=0.01)
    assert shift < 0


def test_clip_level_shift_counts_a_small_baseline_step():
    time, signal, at_stop = burst()
    step = -0.1 * at_stop
    signal = signal + np.where(time > 22e-6, step, 0.0)
    _, shift = clip_level(time, signal, 20e-6, 22e-6, 90e-6)
    assert shift == pytest.approx(at_stop + step, rel=0.01)


def test_clip_level_follows_the_clip():
    time, signal, _ = burst(v_clip=0.03, height=0.15, tau=70e-6)
    v_clip, _ = clip_level(time, signal, 20e-6, 22e-6, 70e-6)
    assert v_clip == pytest.approx(0.03, rel=0.01)


def linear_burst(height=0.1, tau=90e-6, base=0.5e-3, start=20e-6, stop=22e-6):
    """The same burst on a restorer that never clips."""
    time, _, _ = burst()
    at_stop = height * np.exp(-(stop - start) / tau) - height
    during = height * np.exp(-(time - start) / tau)
    after = at_stop * np.exp(-(time - stop) / tau)
    return time, base + np.select([time < start, time <= stop], [0.0, during], after)


def test_clip_level_refuses_a_shift_beyond_the_linear_one():
    time, signal = linear_burst()
    signal = np.where(time > 22e-6, 0.5e-3 + 2 * (signal - 0.5e-3), signal)
    with pytest.raises(MeasurementError, match="does not show a clip"):
        clip_level(time, signal, 20e-6, 22e-6, 90e-6)


def test_clip_level_refuses_a_burst_that_does_not_clip():
    time, signal = linear_burst()
    with pytest.raises(MeasurementError):
        clip_level(time, signal, 20e-6, 22e-6, 90e-6)


def test_clip_level_refuses_a_negative_burst():
    time, signal, _ = burst(height=-0.33)
    with pytest.raises(MeasurementError, match="does not show a clip"):
        clip_level(time, signal, 20e-6, 22e-6, 90e-6)


def test_clip_level_refuses_a_baseline_that_moves():
    time, signal, _ = burst()
    signal = signal + np.where(time > 22e-6, 0.5e-3, 0.0)
    with pytest.raises(MeasurementError, match="recovers to"):
        clip_level(time, signal, 20e-6, 22e-6, 90e-6)


# Measure the pulse and its tail
HIT = 200e-9
PULSE_TIME = np.linspace(0, 1.4e-6, 14001)


def shaped(height, peak_at, width=15e-9):
    elapsed = np.clip(PULSE_TIME - peak_at + width, 0, None)
    return height * (elapsed / width) * np.exp(1 - elapsed / width)


@pytest.mark.parametrize("first, second", [(0.1, 0.06), (0.06, 0.1)])
def test_pulse_peak_is_the_highest_above_the_baseline(first, second):
    signal = 2e-3 + shaped(first, 220e-9) + shaped(second, 600e-9)
    peak, base = pulse_peak(PULSE_TIME, signal, HIT)
    assert peak == pytest.approx(0.1, rel=1e-3)
    assert base == pytest.approx(2e-3, rel=1e-6)


def test_pulse_peak_ignores_a_deeper_dip():
    signal = -1e-3 + shaped(0.05, 220e-9) - shaped(0.2, 600e-9)
    peak, base = pulse_peak(PULSE_TIME, signal, HIT)
    assert peak == pytest.approx(0.05, rel=1e-3)
    assert base == pytest.approx(-1e-3, rel=1e-6)


def test_pulse_peak_ignores_what_came_before_the_hit():
    signal = shaped(0.5, 100e-9, width=5e-9) + shaped(0.1, 220e-9)
    peak, _ = pulse_peak(PULSE_TIME, signal, HIT)
    assert peak == pytest.approx(0.1, rel=1e-3)


def test_pulse_peak_refuses_a_quiet_run():
    with pytest.raises(MeasurementError, match="no positive pulse"):
        pulse_peak(PULSE_TIME, np.full(len(PULSE_TIME), 1e-3), HIT)


def tail(signal, moment, size):
    return signal + size * np.exp(-(((PULSE_TIME - moment) / 5e-9) ** 2))


@pytest.mark.parametrize("early, late", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_tail_residual_is_the_largest_deviation(early, late):
    signal = 1e-3 + shaped(0.1, 220e-9)
    signal = tail(tail(signal, 600e-9, early), 1000e-9, late)
    assert tail_residual_pct(PULSE_TIME, signal, HIT) == pytest.approx(3.0, rel=0.01)


def test_tail_residual_ignores_what_lies_outside_its_window():
    signal = 1e-3 + shaped(0.1, 220e-9)
    signal = tail(tail(tail(signal, 350e-9, 5e-3), 1300e-9, -8e-3), 800e-9, 1e-4)
    assert tail_residual_pct(PULSE_TIME, signal, HIT) == pytest.approx(0.1, rel=0.01)


def test_tail_residual_needs_the_whole_window():
    signal = shaped(0.1, 220e-9)
    short = PULSE_TIME < 1.1e-6
    with pytest.raises(MeasurementError, match="ends before"):
        tail_residual_pct(PULSE_TIME[short], signal[short], HIT)


# Compare the peaks
@pytest.mark.parametrize("model, transistors, expected", [(105.0, 100.0, 5.0), (95.0, 100.0, 5.0),
                                                          (100.0, 105.0, 100 * 5 / 105), (0.1, 0.2, 50.0)])
def test_peak_error_in_both_directions(model, transistors, expected):
    assert peak_error_pct(model, transistors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -2.0)])
def test_peak_error_refuses_peaks_that_are_not_positive(model, transistors):
    with pytest.raises(MeasurementError, match="positive"):
        peak_error_pct(model, transistors)


# Refuse missing, empty and garbled runs
def response_case(garble):
    """Frequency and response of a one-pole chain, spoiled as garble says."""
    frequency = FREQUENCY.copy()
    response = Response(2.0, [], [5e-9])(frequency)
    if garble == "missing":
        return None, None
    if garble == "empty":
        return np.array([]), np.array([], dtype=complex)
    if garble == "nan":
        response[100] = np.nan
    if garble == "nan frequency":
        frequency[100] = np.nan
    if garble == "falling":
        frequency[[100, 101]] = frequency[[101, 100]]
    if garble == "short":
        response = response[:-1]
    return frequency, response


def decay_case(garble):
    time, signal = recovery()
    return time_case(time, signal, garble, 2000)


def burst_case(garble):
    time, signal, _ = burst()
    return time_case(time, signal, garble, 4000)


def pulse_case(garble):
    return time_case(PULSE_TIME.copy(), 1e-3 + shaped(0.1, 220e-9), garble, 3000)


def time_case(time, signal, garble, index):
    """A good run spoiled as garble says, around the sample at index."""
    if garble == "missing":
        return None, None
    if garble == "empty":
        return np.array([]), np.array([])
    if garble == "nan":
        signal[index] = np.nan
    if garble == "nan time":
        time[index] = np.nan
    if garble == "falling":
        time[[index, index + 1]] = time[[index + 1, index]]
    if garble == "short":
        signal = signal[:-1]
    return time, signal


MEASUREMENTS = {
    "fit_response": lambda garble: fit_response(*response_case(garble), [], [4e-9], (10e3, 300e6)),
    "input_impedance": lambda garble: input_impedance(*response_case(garble), 56e-12),
    "at_frequency": lambda garble: at_frequency(*response_case(garble), 1e6),
    "fit_decay": lambda garble: fit_decay(*decay_case(garble), STEP),
    "clip_level": lambda garble: clip_level(*burst_case(garble), 20e-6, 22e-6, 90e-6),
    "pulse_peak": lambda garble: pulse_peak(*pulse_case(garble), HIT),
    "tail_residual_pct": lambda garble: tail_residual_pct(*pulse_case(garble), HIT),
}
GARBLES = ["missing", "empty", "nan", "nan frequency", "falling", "short"]
TIME_GARBLES = ["missing", "empty", "nan", "nan time", "falling", "short"]

def garbled_cases():
    for name in MEASUREMENTS:
        for garble in (GARBLES if name in ("fit_response", "input_impedance", "at_frequency") else TIME_GARBLES):
            yield pytest.param(name, garble, id=f"{name}-{garble.replace(' ', '_')}")


@pytest.mark.parametrize("name, garble", list(garbled_cases()))
def test_garbled_run_fails(name, garble):
    with pytest.raises(MeasurementError):
        MEASUREMENTS[name](garble)


@pytest.mark.parametrize("name", list(MEASUREMENTS))
def test_good_run_passes(name):
    MEASUREMENTS[name]("none")


@pytest.mark.parametrize("garble, model, transistors", [
    ("missing", None, 1.0),
    ("nan", float("nan"), 1.0),
    ("nan", 1.0, float("nan")),
    ("infinite", float("inf"), 1.0),
    ("infinite", 1.0, float("inf")),
])
def test_peak_error_refuses_garbled_peaks(garble, model, transistors):
    with pytest.raises(MeasurementError):
        peak_error_pct(model, transistors)
