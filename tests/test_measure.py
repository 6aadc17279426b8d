"""Pulse, baseline and settling measurements"""
import numpy as np
import pytest

from readout.measure import FAULT_WEIGHT, baseline, count_pulses, crossings, peaking_time, settle_time, trip_state, undershoot
from readout.waveform import MeasurementError

VDD = 1.2
TIME = np.linspace(0, 1e-6, 10001)


def logic(edges):
    """A logic waveform with 1 ns edges; edges is a list of (rise, fall) times."""
    output = np.zeros_like(TIME)
    for rise, fall in edges:
        output += VDD * (np.clip((TIME - rise) / 1e-9, 0, 1) - np.clip((TIME - fall) / 1e-9, 0, 1))
    return output


# Find crossings in both directions
def test_crossings_of_a_triangle():
    signal = np.interp(TIME, [0, 0.5e-6, 1e-6], [0, 1, 0])
    ups, downs = crossings(TIME, signal, 0.25)
    assert ups == pytest.approx([0.125e-6], rel=1e-6)
    assert downs == pytest.approx([0.875e-6], rel=1e-6)
    ups, downs = crossings(TIME, -signal, -0.25)
    assert ups == pytest.approx([0.875e-6], rel=1e-6)
    assert downs == pytest.approx([0.125e-6], rel=1e-6)


# Count clean pulses and their widths
def test_one_clean_pulse():
    result = count_pulses(TIME, logic([(200e-9, 240e-9)]), VDD)
    assert result.complete == 1 and not result.faults
    assert result.widths[0] == pytest.approx(40e-9, abs=0.2e-9)
    assert result.rises[0] == pytest.approx(200.5e-9, abs=0.2e-9)
    assert result.figure == 1


def test_two_pulses():
    result = count_pulses(TIME, logic([(200e-9, 240e-9), (400e-9, 460e-9)]), VDD)
    assert result.complete == 2
    assert result.widths == pytest.approx([40e-9, 60e-9], abs=0.2e-9)
    result = count_pulses(TIME, logic([(200e-9, 260e-9), (400e-9, 440e-9)]), VDD)
    assert result.widths == pytest.approx([60e-9, 40e-9], abs=0.2e-9)


def test_quiet_output():
    assert count_pulses(TIME, np.zeros_like(TIME), VDD).figure == 0


# Flag faulty outputs
def test_runt_is_a_fault():
    output = 0.7 * logic([(200e-9, 240e-9)])
    result = count_pulses(TIME, output, VDD)
    assert result.complete == 0 and len(result.faults) == 1
    assert result.figure == FAULT_WEIGHT


def test_stuck_high_is_a_fault():
    result = count_pulses(TIME, np.full_like(TIME, VDD), VDD)
    assert result.faults and result.figure >= FAULT_WEIGHT


def test_rise_without_fall_is_a_fault():
    result = count_pulses(TIME, logic([(900e-9, 2e-6)]), VDD)
    assert result.complete == 0 and any("never fell" in fault for fault in result.faults)


def test_window_limits_the_count():
    output = logic([(200e-9, 240e-9), (600e-9, 640e-9)])
    assert count_pulses(TIME, output, VDD, start=500e-9).complete == 1


# Refuse bad inputs
def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        count_pulses(TIME, np.zeros(5), VDD)
    with pytest.raises(MeasurementError):
        count_pulses(TIME, np.zeros_like(TIME), 0)
    with pytest.raises(MeasurementError):
        count_pulses(TIME, np.zeros_like(TIME), VDD, start=2e-6)


# Average a baseline over its window
def test_baseline_mean():
    signal = np.where(TIME < 500e-9, 0.010, 0.030)
    assert baseline(TIME, signal, 400e-9, 100e-9) == pytest.approx(0.010, rel=1e-6)
    assert baseline(TIME, signal, 900e-9, 100e-9) == pytest.approx(0.030, rel=1e-6)
    with pytest.raises(MeasurementError):
        baseline(TIME, signal, 2e-6, 10e-9)


# Time the peak of a shaped pulse
def test_peaking_time_of_cr_rc():
    start, tau = 200e-9, 7e-9
    elapsed = np.clip(TIME - start, 0, None)
    signal = 0.05 + 0.2 * (elapsed / tau) * np.exp(1 - elapsed / tau)
    peaking, swing = peaking_time(TIME, signal, start, start + 300e-9)
    assert peaking == pytest.approx(tau, abs=0.2e-9)
    assert swing == pytest.approx(0.2, rel=1e-3)


def test_peaking_time_refuses_falling_and_unfinished():
    start = 200e-9
    with pytest.raises(MeasurementError):
        peaking_time(TIME, -np.clip(TIME - start, 0, None), start, start + 300e-9)
    with pytest.raises(MeasurementError):
        peaking_time(TIME, np.clip(TIME - start, 0, None), start, start + 300e-9)


# Time the settling into a band
def test_settle_time_of_an_exponential():
    tau = 100e-9
    signal = 1.0 - np.exp(-TIME / tau)
    moment = settle_time(TIME, signal, 1.0, 0.01, 1e-6)
    assert moment == pytest.approx(tau * np.log(100), abs=1e-9)
    falling = 1.0 + np.exp(-TIME / tau)
    assert settle_time(TIME, falling, 1.0, 0.01, 1e-6) == pytest.approx(tau * np.log(100), abs=1e-9)


def test_settle_time_fails_when_never_settled():
    signal = 1.0 - np.exp(-TIME / 400e-9)
    with pytest.raises(MeasurementError, match="still"):
        settle_time(TIME, signal, 1.0, 0.01, 1e-6)
    with pytest.raises(MeasurementError):
        settle_time(TIME, signal, 1.0, 0.0, 1e-6)


# Read one tester step
def test_trip_of_a_clean_pulse():
    trip = trip_state(TIME, logic([(200e-9, 240e-9)]), VDD, quiet_until=150e-9)
    print(f"clean pulse: {trip}")
    assert (trip.pulses, trip.high_before, trip.high_after, trip.runt) == (1, False, False, False)


def test_trip_of_a_fall_cut_by_the_end():
    output = logic([(200e-9, 999.4e-9)])
    trip = trip_state(TIME, output, VDD, quiet_until=150e-9)
    print(f"fall cut at {output[-1]:.2f} V: {trip}")
    assert output[-1] < VDD / 2 and trip.high_after and not trip.runt and trip.pulses == 0


def test_trip_of_a_metastable_output():
    output = 0.6 * logic([(200e-9, 240e-9)])
    trip = trip_state(TIME, output, VDD, quiet_until=150e-9)
    print(f"runt: {trip}")
    assert trip.runt and trip.pulses == 0 and not trip.high_after


def test_trip_of_an_output_stuck_high():
    trip = trip_state(TIME, np.full_like(TIME, VDD), VDD, quiet_until=150e-9)
    print(f"stuck high: {trip}")
    assert trip.high_before and trip.high_after and not trip.runt


def test_trip_needs_a_quiet_span():
    with pytest.raises(MeasurementError):
        trip_state(TIME, logic([(200e-9, 240e-9)]), VDD, quiet_until=0)


# Measure the undershoot after a peak
def bipolar(share):
    """A 14 ns CR-RC pulse of 0.5 V on a 10 mV level, then a dip of share times its peak at 500 ns."""
    elapsed = np.clip(TIME - 200e-9, 0, None)
    pulse = 0.5 * (elapsed / 14e-9) * np.exp(1 - elapsed / 14e-9)
    dip = share * 0.5 * np.exp(-((TIME - 500e-9) / 30e-9) ** 2)
    return 0.01 + pulse - dip


def test_undershoot_of_a_known_dip():
    assert undershoot(TIME, bipolar(0.2), 200e-9, 900e-9) == pytest.approx(0.2, abs=0.005)
    assert undershoot(TIME, bipolar(0.05), 200e-9, 900e-9) == pytest.approx(0.05, abs=0.005)


def test_undershoot_of_a_unipolar_pulse_is_zero():
    assert undershoot(TIME, bipolar(0.0), 200e-9, 900e-9) == 0.0


def test_undershoot_refuses_an_inverted_pulse_and_a_short_record():
    with pytest.raises(MeasurementError):
        undershoot(TIME, 0.02 - bipolar(0.0), 200e-9, 900e-9)
    with pytest.raises(MeasurementError):
        undershoot(TIME[:3], bipolar(0.2)[:3], 200e-9, 900e-9)
