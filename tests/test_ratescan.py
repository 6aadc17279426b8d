"""Rate scan measurements"""
import numpy as np
import pytest
from scipy.integrate import quad

from readout import ratescan
from readout.chamber import NORM
from readout.ratescan import (baseline, bench_peak, chamber_pulse, count_window, detector_cards, efficiency,
                              lone_pulse, poisson_hits, pulse_times, quiet_samples, rising_edges, tail_terms,
                              train_current, write_source)
from readout.waveform import MeasurementError

CHARGE = 50e-15
TIME = np.linspace(0, 2e-6, 20001)


def charge_between(first, last):
    value, _ = quad(lambda delay: float(chamber_pulse(delay, CHARGE)), first, last, points=[0.5e-9, 1e-6], limit=400)
    return value


def triangle(start, rise, fall, height):
    """A pulse rising linearly from start to height, then falling back."""
    up = np.clip((TIME - start) / rise, 0, 1)
    down = np.clip((TIME - start - rise) / fall, 0, 1)
    return height * (up - down)


def read_chain(path):
    """The pwl sources of a written chain, as (times, values) pairs."""
    sources, rows = [], None
    for line in path.read_text().splitlines():
        if line.startswith("vchunk"):
            rows = []
        elif line.startswith("+ )"):
            sources.append(np.array(rows).T)
        elif line.startswith("+"):
            rows.append([float(word) for word in line[1:].split()])
    return sources


# Draw the chamber pulse
def test_pulse_holds_its_charge_in_the_first_microsecond():
    assert charge_between(0, 1e-6) == pytest.approx(CHARGE, rel=1e-6)
    assert chamber_pulse(-1e-9, CHARGE) == 0
    assert chamber_pulse(0.25e-9, CHARGE) == pytest.approx(0.5 * CHARGE / NORM / 1.75e-9)
    assert chamber_pulse(0.5e-9, CHARGE) == pytest.approx(CHARGE / NORM / 2e-9)


def test_pulse_runs_on_after_the_first_microsecond():
    assert chamber_pulse(1.005e-6, CHARGE) == pytest.approx(CHARGE / NORM / (1.005e-6 + 1.5e-9))
    assert chamber_pulse(1.02e-6, CHARGE) == pytest.approx(CHARGE / NORM / (1.02e-6 + 1.5e-9))
    assert chamber_pulse(1e-3, CHARGE) == pytest.approx(CHARGE / NORM / (1e-3 + 1.5e-9))
    assert charge_between(1e-6, 10e-6) == pytest.approx(CHARGE / NORM * np.log(10.0015 / 1.0015), rel=1e-6)


def test_pulse_grid_steps_10_percent_up_to_its_length():
    delays = pulse_times(1e-6)
    assert delays[0] == 0 and delays[-1] < 1e-6 <= 1.1 * (delays[-1] + 1.5e-9) - 1.5e-9
    assert np.count_nonzero(delays <= 0.5e-9) == 5
    assert np.diff(delays[:5]) == pytest.approx(np.full(4, 0.125e-9))
    assert np.diff(np.log(delays[4:] + 1.5e-9)) == pytest.approx(np.full(len(delays) - 5, np.log(1.1)))
    assert len(pulse_times(10e-6)) == len(delays) + 24
    sampled = np.trapezoid(chamber_pulse(delays, CHARGE), delays)
    assert sampled == pytest.approx(charge_between(0, delays[-1]), rel=3e-3)


def test_pulse_grid_refuses_a_length_that_is_not_positive():
    for length in (0, -1e-6, np.nan):
        with pytest.raises(MeasurementError):
            pulse_times(length)


# Carry the tails as exponentials
def test_tail_terms_hold_1_over_x_within_their_error():
    rates, weights = tail_terms(20e-3)
    spans = np.exp(np.random.default_rng(3).uniform(np.log(2e-9), np.log(20e-3), 5000))
    assert ratescan.TAIL_ERROR == 1e-6
    assert np.abs(spans * (np.exp(-np.outer(spans, rates)) @ weights) - 1).max() < 1e-6
    assert (np.exp(-1e-6 * rates) @ weights) == pytest.approx(1e6, rel=1e-6)
    assert np.all(rates > 0) and np.all(weights > 0)


def test_tail_terms_refuse_a_short_range_or_a_coarse_rule(monkeypatch):
    for longest in (1.9e-9, -1e-6, np.nan):
        with pytest.raises(MeasurementError):
            tail_terms(longest)
    monkeypatch.setattr(ratescan, "TAIL_STEP", 1.0)
    with pytest.raises(MeasurementError, match="miss 1/x"):
        tail_terms(1e-3)


# Sum the hits of a train
def direct_sum(points, hits):
    return sum(chamber_pulse(points - hit, CHARGE) for hit in hits)


def test_train_is_the_sum_of_its_running_hits():
    hits = np.array([1e-6, 1.3e-6, 5e-6])
    points, current = train_current(hits, CHARGE, 8e-6)
    assert current == pytest.approx(direct_sum(points, hits), rel=1e-6, abs=1e-15)
    assert points[0] == 0 and points[-1] == 8e-6
    assert np.all(np.diff(points) > ratescan.MERGE)
    assert current[-1] == pytest.approx(CHARGE / NORM * sum(1 / (8e-6 - hit + 1.5e-9) for hit in hits), rel=1e-6)
    assert current[points < 1e-6] == pytest.approx(0, abs=0)
    charge = sum(charge_between(0, 8e-6 - hit) for hit in hits)
    assert np.trapezoid(current, points) == pytest.approx(charge, rel=3e-3)


def test_lone_tail_runs_to_the_end_of_the_train():
    points, current = train_current(np.array([1e-6]), CHARGE, 100e-6)
    late = points > 3e-6
    assert current[late] == pytest.approx(CHARGE / NORM / (points[late] - 1e-6 + 1.5e-9), rel=1e-6)
    assert np.count_nonzero(late) == pytest.approx(np.log(99 / 2) / np.log(1.1), abs=2)
    assert train_current(np.array([]), CHARGE, 1e-6)[1] == pytest.approx([0, 0], abs=0)
    points, current = train_current(np.array([0.1e-9]), CHARGE, 0.3e-9)
    assert current == pytest.approx(chamber_pulse(points - 0.1e-9, CHARGE), rel=1e-12)


def test_dense_train_matches_the_direct_sum():
    hits = poisson_hits(10e6, 100e-6, 4)
    points, current = train_current(hits, CHARGE, 101e-6)
    expected = np.zeros_like(points)
    for hit in hits:
        first = np.searchsorted(points, hit)
        expected[first:] += chamber_pulse(points[first:] - hit, CHARGE)
    assert current == pytest.approx(expected, rel=1e-6, abs=1e-15)
    assert len(points) < 50 * len(hits)


def test_train_points_follow_the_newest_hit():
    hits = np.array([1e-6, 1.3e-6, 5e-6])
    points, current = train_current(hits, CHARGE, 8e-6)
    newest = hits[np.searchsorted(hits, points[:-1], side="right") - 1]
    since = points[:-1] - newest
    tail = since >= 0.5e-9
    assert np.all(np.diff(points)[tail] <= 0.1 * (since[tail] + 1.5e-9) * (1 + 1e-9))

    # Interpolate between the points as ngspice does
    middle = 0.5 * (points[1:] + points[:-1])
    error = np.interp(middle, points, current) - direct_sum(middle, hits)
    inside = middle > hits[0]
    tail = (middle - hits[np.searchsorted(hits, middle) - 1] > 0.5e-9) & inside
    assert np.abs(error[tail] / direct_sum(middle[tail], hits)).max() == pytest.approx(0.00227, abs=2e-5)
    assert np.abs(error[inside & ~tail]).max() < 0.0062 * CHARGE / NORM / 2e-9


def test_train_refuses_garbled_hits():
    for hits in ([2e-6, 1e-6], [1e-6, np.nan], [-1e-6, 1e-6], [1e-6, 9e-6], None):
        with pytest.raises(MeasurementError):
            train_current(hits, CHARGE, 8e-6)


def test_train_refuses_a_garbled_charge_or_length():
    for charge, stop in ((0, 8e-6), (-CHARGE, 8e-6), (np.nan, 8e-6), (np.inf, 8e-6), (CHARGE, np.nan)):
        with pytest.raises(MeasurementError):
            train_current([1e-6, 2e-6], charge, stop)


# Draw seeded trains
def test_poisson_hits_follow_their_seed_and_rate():
    first = poisson_hits(1e6, 10e-3, 7)
    assert np.array_equal(first, poisson_hits(1e6, 10e-3, 7))
    assert not np.array_equal(first[:10], poisson_hits(1e6, 10e-3, 8)[:10])
    assert len(first) == pytest.approx(10000, rel=0.05)
    assert np.all(np.diff(first) > 0) and 0 < first[0] and first[-1] < 10e-3


def test_poisson_hits_refuse_a_train_without_rate_or_length():
    for rate, stop in ((0, 1e-3), (1e6, 0), (-1e6, 1e-3), (np.nan, 1e-3)):
        with pytest.raises(MeasurementError):
            poisson_hits(rate, stop, 1)


# Choose the counting window
def test_count_window_takes_1000_hits_when_they_last_longer_than_1_ms():
    slow = np.arange(1, 3001) * 10e-6
    start, end = count_window(slow, 100e-6)
    assert start == 100e-6
    assert end == pytest.approx(10.095e-3)
    assert np.count_nonzero((slow >= start) & (slow < end)) == 1000


def test_count_window_takes_1_ms_when_it_holds_more_hits():
    fast = np.arange(1, 30001) * 0.1e-6
    start, end = count_window(fast, 100e-6)
    assert end == pytest.approx(1.1e-3)
    assert np.count_nonzero((fast >= start) & (fast < end)) == 10000


def test_count_window_refuses_a_short_train():
    with pytest.raises(MeasurementError, match="fewer than"):
        count_window(np.arange(1, 1001) * 10e-6, 100e-6)
    with pytest.raises(MeasurementError):
        count_window([3e-6, 1e-6], 0)


# Write the detector current as a chain of sources
def test_source_chain_adds_up_to_the_current(tmp_path, monkeypatch):
    monkeypatch.setattr(ratescan, "CHUNK", 1000)
    points = np.linspace(0, 1e-6, 9001)
    current = 3e-6 * np.sin(2 * np.pi * points / 0.3e-6) ** 2
    path = tmp_path / "train.pwl"
    assert write_source(path, points, current) == 9
    sources = read_chain(path)
    assert len(sources) == 9
    total = sum(np.interp(points, times, values) for times, values in sources)
    assert total == pytest.approx(1e6 * current, abs=1e-8)
    half = 0.5 * (points[1:] + points[:-1])
    total = sum(np.interp(half, times, values) for times, values in sources)
    assert total == pytest.approx(1e6 * np.interp(half, points, current), abs=1e-8)


def test_source_chain_refuses_garbled_currents(tmp_path):
    path = tmp_path / "train.pwl"
    points = np.linspace(0, 1e-6, 11)
    for time, current in ((points[::-1], np.zeros(11)), (points, np.full(11, np.nan)), (points, np.ones(11)),
                          (points, np.zeros(10)), (points + 1e-9, np.zeros(11)), (None, np.zeros(11))):
        with pytest.raises(MeasurementError):
            write_source(path, time, current)


def test_source_chain_of_a_train_draws_its_current(tmp_path):
    hits = np.array([1e-6, 1.3e-6, 5e-6])
    points, current = train_current(hits, CHARGE, 8e-6)
    path = tmp_path / "train.pwl"
    sources = write_source(path, points, current)
    assert detector_cards(path, sources) == [f".include {path}", "vchain chain0 0 0", "gdetector in 0 chain1 0 1e-6"]
    total = sum(np.interp(7e-6, times, values) for times, values in read_chain(path))
    assert 1e-6 * total == pytest.approx(CHARGE / NORM * sum(1 / (7e-6 - hit + 1.5e-9) for hit in hits), rel=3e-3)
    with pytest.raises(MeasurementError):
        detector_cards(path, 0)


# Find rising edges
def test_rising_edges_of_a_known_train():
    output = sum(triangle(start, 1e-9, 1e-9, 1.2) for start in (0.2e-6, 0.7e-6, 1.4e-6))
    edges = rising_edges(TIME, output, 0.6)
    assert edges == pytest.approx([0.2005e-6, 0.7005e-6, 1.4005e-6], abs=1e-12)
    assert len(rising_edges(TIME, -output, -0.6)) == 3
    assert rising_edges(TIME, -output, -0.6) == pytest.approx([0.2015e-6, 0.7015e-6, 1.4015e-6], abs=1e-12)
    assert len(rising_edges(TIME, np.zeros_like(TIME), 0.6)) == 0


def test_rising_edges_refuse_garbled_waveforms():
    output = triangle(0.2e-6, 1e-9, 1e-9, 1.2)
    broken = output.copy()
    broken[100] = np.nan
    for time, signal in ((TIME, output[:-1]), (TIME, broken), (TIME[::-1], output), ([], []), (None, output)):
        with pytest.raises(MeasurementError):
            rising_edges(time, signal, 0.6)


# Read one hit's pulse
def test_lone_pulse_picks_the_larger_peak_in_either_order():
    small, large = triangle(0.2e-6, 20e-9, 40e-9, 0.05), triangle(0.8e-6, 20e-9, 40e-9, 0.15)
    assert lone_pulse(TIME, small + large, 0.1e-6, 0.1)[0] == pytest.approx(0.15)
    small, large = triangle(0.8e-6, 20e-9, 40e-9, 0.05), triangle(0.2e-6, 20e-9, 40e-9, 0.15)
    assert lone_pulse(TIME, small + large, 0.1e-6, 0.1)[0] == pytest.approx(0.15)


def test_lone_pulse_delay_to_its_threshold():
    peak, delay = lone_pulse(TIME, triangle(0.2e-6, 20e-9, 40e-9, 0.15), 0.2e-6, 0.1)
    assert peak == pytest.approx(0.15)
    assert delay == pytest.approx(2e-9, abs=1e-12)
    assert lone_pulse(TIME, triangle(0.2e-6, 20e-9, 40e-9, 0.15), 0.2e-6, 0.5)[1] == pytest.approx(10e-9, abs=1e-12)


def test_lone_pulse_refuses_a_missing_or_negative_pulse():
    with pytest.raises(MeasurementError, match="never rises"):
        lone_pulse(TIME, -triangle(0.2e-6, 20e-9, 40e-9, 0.15), 0.1e-6, 0.1)
    with pytest.raises(MeasurementError, match="too few"):
        lone_pulse(TIME, triangle(0.2e-6, 20e-9, 40e-9, 0.15), 3e-6, 0.1)
    with pytest.raises(MeasurementError):
        lone_pulse(TIME, None, 0.1e-6, 0.1)


# Count efficiency
def test_efficiency_of_a_known_train():
    hits = np.arange(10) * 1e-6 + 0.5e-6
    edges = hits[[0, 1, 2, 4, 5, 7, 8, 9]] + 5e-9
    assert efficiency(edges, hits, 0, 10e-6, 5e-9) == (10, 8, 0.8)
    assert efficiency(edges, hits, 2e-6, 6e-6, 5e-9) == (4, 3, 0.75)


def test_efficiency_counts_edges_one_delay_later():
    hits = np.array([1.5e-6, 2e-6])
    edges = hits + 5e-9
    assert efficiency(edges, hits, 1.501e-6, 2.501e-6, 5e-9) == (1, 1, 1.0)
    assert efficiency(edges, hits, 1.501e-6, 2.501e-6, 0) == (1, 2, 2.0)


def test_efficiency_refuses_an_empty_or_garbled_count():
    hits = np.arange(10) * 1e-6 + 0.5e-6
    with pytest.raises(MeasurementError, match="no hit"):
        efficiency(hits, hits, 20e-6, 30e-6, 0)
    with pytest.raises(MeasurementError, match="empty"):
        efficiency(hits, hits, 5e-6, 5e-6, 0)
    with pytest.raises(MeasurementError):
        efficiency(hits[::-1], hits, 0, 10e-6, 0)
    with pytest.raises(MeasurementError):
        efficiency(None, hits, 0, 10e-6, 0)


# Choose baseline samples
def test_quiet_samples_skip_400_ns_before_and_50_ns_after_a_hit():
    grid = np.arange(40) * 50e-9
    samples = quiet_samples(np.array([1.01e-6]), 0, 2e-6)
    assert samples == pytest.approx(grid[(grid < 0.96e-6) | (grid > 1.41e-6)])
    assert len(samples) == 31
    assert len(quiet_samples(np.array([]), 0, 2e-6)) == 40


def test_quiet_samples_refuse_an_empty_window_or_garbled_hits():
    with pytest.raises(MeasurementError):
        quiet_samples(np.array([1e-6]), 2e-6, 2e-6)
    with pytest.raises(MeasurementError):
        quiet_samples(np.array([1e-6, 0.5e-6]), 0, 2e-6)
    with pytest.raises(MeasurementError):
        quiet_samples(None, 0, 2e-6)


# Read the baseline
def test_baseline_reads_a_known_offset_and_spread():
    time = np.linspace(0, 10e-6, 10001)
    samples = np.arange(200) * 50e-9
    for offset, shift in ((0.01, 5.0), (-0.01, -5.0)):
        shaped = offset + 0.002 * np.cos(np.pi * time / 50e-9)
        assert baseline(time, shaped, samples, 0.1, 50) == pytest.approx((shift, 1.0, 200), abs=1e-6)


def test_baseline_refuses_too_few_or_outside_samples():
    time = np.linspace(0, 10e-6, 10001)
    shaped = np.full_like(time, 0.01)
    with pytest.raises(MeasurementError, match="too few"):
        baseline(time, shaped, [1e-6], 0.1, 50)
    with pytest.raises(MeasurementError, match="outside"):
        baseline(time, shaped, [1e-6, 11e-6], 0.1, 50)
    with pytest.raises(MeasurementError, match="positive"):
        baseline(time, shaped, [1e-6, 2e-6], 0, 50)
    shaped[5] = np.nan
    with pytest.raises(MeasurementError):
        baseline(time, shaped, [1e-6, 2e-6], 0.1, 50)
    with pytest.raises(MeasurementError):
        baseline(time, None, [1e-6, 2e-6], 0.1, 50)


# Read the model bench's own peak
def test_bench_peak_reads_the_run_log(tmp_path):
    (tmp_path / "model.inc").write_text("* cards\n")
    (tmp_path / "command.log").write_text("model bench: corner tt\nmodel_peak_mv = 149.3533\npeak_error_pct = 1.07\n")
    assert bench_peak(tmp_path / "model.inc") == pytest.approx(0.1493533)


def test_bench_peak_refuses_a_missing_or_garbled_log(tmp_path):
    (tmp_path / "model.inc").write_text("* cards\n")
    with pytest.raises(MeasurementError, match="no model_peak_mv"):
        bench_peak(tmp_path / "model.inc")
    (tmp_path / "command.log").write_text("model_peak_mv = abc\n")
    with pytest.raises(MeasurementError, match="model_peak_mv"):
        bench_peak(tmp_path / "model.inc")
    (tmp_path / "command.log").write_text("model_peak_mv = nan\n")
    with pytest.raises(MeasurementError):
        bench_peak(tmp_path / "model.inc")
