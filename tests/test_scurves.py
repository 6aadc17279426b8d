"""Threshold scans"""
import math

import numpy as np
import pytest
from scipy.special import erfc

from readout.chamber import NORM
from readout.scurves import (fired, fit_scurve, fit_sources, hit_cards, rate_fit, read_spectrum, rice, rice_rate,
                             rising_edges, threshold_for)
from readout.waveform import MeasurementError

WHITE = np.linspace(0.0, 1e6, 1001)
FREQUENCY = np.logspace(3, 8, 101)
PARALLEL = 1 / (1 + (FREQUENCY / 1e6) ** 2) ** 2
SERIES = (FREQUENCY / 3e6) ** 2 / (1 + (FREQUENCY / 3e6) ** 2) ** 3
SINE_TIME = np.linspace(0.0, 10e-6, 10001)
SINE = np.sin(2 * np.pi * 1e6 * SINE_TIME)


def write_table(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


# Read the noise spectrum
def test_read_spectrum_returns_its_columns(tmp_path):
    density = np.full(len(WHITE), 1e-6)
    path = write_table(tmp_path / "noise_spectrum.txt", zip(WHITE, density, 2 * density))
    frequency, read = read_spectrum(path)
    assert frequency == pytest.approx(WHITE)
    assert read == pytest.approx(density)
    rms, f0 = rice(frequency, read ** 2)
    assert rms == pytest.approx(1e-3, rel=1e-6)
    assert f0 == pytest.approx(1e6 / math.sqrt(3), rel=1e-5)


def spectrum_case(tmp_path, garble):
    """A white spectrum file spoiled as garble says."""
    rows = [[f"{frequency:.6e}", "1e-6"] for frequency in WHITE[:50]]
    if garble == "nan":
        rows[20][1] = "nan"
    if garble == "nan frequency":
        rows[20][0] = "nan"
    if garble == "falling":
        rows[20], rows[21] = rows[21], rows[20]
    if garble == "negative":
        rows[20][1] = "-1e-6"
    if garble == "text":
        rows[20] = ["frequency", "density"]
    if garble == "one column":
        rows = [row[:1] for row in rows]
    if garble == "few points":
        rows = rows[:5]
    if garble == "empty":
        rows = []
    path = tmp_path / "noise_spectrum.txt"
    if garble != "missing":
        write_table(path, rows)
    return path


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("garble", ["missing", "empty", "nan", "nan frequency", "falling", "negative", "text",
                                    "one column", "few points"])
def test_read_spectrum_refuses_a_garbled_file(tmp_path, garble):
    with pytest.raises(MeasurementError):
        read_spectrum(spectrum_case(tmp_path, garble))


# Estimate rms and f0 by Rice
@pytest.mark.parametrize("low, high", [(0.0, 1e6), (2e5, 3e6)])
def test_rice_of_a_white_band(low, high):
    frequency = np.linspace(low, high, 2001)
    rms, f0 = rice(frequency, np.full(len(frequency), 4e-13))
    assert rms == pytest.approx(math.sqrt(4e-13 * (high - low)), rel=1e-9)
    assert f0 == pytest.approx(math.sqrt((high ** 3 - low ** 3) / (3 * (high - low))), rel=1e-5)


def test_rice_rms_follows_the_root_of_the_power():
    rms, f0 = rice(WHITE, np.full(len(WHITE), 1e-12))
    louder, same = rice(WHITE, np.full(len(WHITE), 4e-12))
    assert louder == pytest.approx(2 * rms, rel=1e-12)
    assert same == pytest.approx(f0, rel=1e-12)


def rice_case(garble):
    frequency, power = WHITE.copy(), np.full(len(WHITE), 1e-12)
    if garble == "empty":
        return np.array([]), np.array([])
    if garble == "nan":
        power[100] = np.nan
    if garble == "nan frequency":
        frequency[100] = np.nan
    if garble == "zero":
        power[:] = 0.0
    if garble == "falling":
        frequency[[100, 101]] = frequency[[101, 100]]
    if garble == "negative":
        power[100] = -1e-10
    return frequency, power


@pytest.mark.parametrize("garble", [
    "empty", "nan", "nan frequency", "zero",
    "falling",
    "negative",
])
def test_rice_refuses_a_garbled_spectrum(garble):
    with pytest.raises(MeasurementError):
        rice(*rice_case(garble))


# Count noise pulses by Rice
def test_rice_rate_at_known_thresholds():
    rms, f0 = 2e-3, 3e6
    tenth = rms * math.sqrt(2 * math.log(10))
    rates = rice_rate(np.array([0.0, tenth, -tenth, 2 * rms]), rms, f0)
    assert rates == pytest.approx([f0, f0 / 10, f0 / 10, f0 * math.exp(-2)], rel=1e-12)


@pytest.mark.parametrize("threshold, rms, f0", [
    (1e-3, float("nan"), 1e6),
    (0.0, 0.0, 1e6),
    (1e-3, 1e-3, -1e6),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_rice_rate_refuses_garbled_noise(threshold, rms, f0):
    with pytest.raises(MeasurementError):
        rice_rate(threshold, rms, f0)


# Fit the two noise sources
@pytest.mark.parametrize("current, voltage", [(2e-20, 5e-18), (5e-18, 2e-20)])
def test_fit_sources_returns_the_densities(current, voltage):
    power = current * PARALLEL + voltage * SERIES
    fitted_current, fitted_voltage, scale = fit_sources(FREQUENCY, power, PARALLEL, SERIES)
    assert fitted_current == pytest.approx(current, rel=1e-6)
    assert fitted_voltage == pytest.approx(voltage, rel=1e-6)
    assert scale == pytest.approx(1.0, rel=1e-6)


def test_fit_sources_keeps_the_spectrum_rms():
    bump = 1 + 0.5 * np.exp(-np.log(FREQUENCY / 2e6) ** 2)
    power = (2e-20 * PARALLEL + 5e-18 * SERIES) * bump
    current, voltage, scale = fit_sources(FREQUENCY, power, PARALLEL, SERIES)
    modelled = np.trapezoid(current * PARALLEL + voltage * SERIES, FREQUENCY)
    assert modelled == pytest.approx(np.trapezoid(power, FREQUENCY), rel=1e-9)
    assert scale != pytest.approx(1.0, rel=1e-3)
    assert current == pytest.approx(2e-20, rel=0.5)
    assert voltage == pytest.approx(5e-18, rel=0.5)


def sources_case(garble):
    frequency, parallel, series = FREQUENCY.copy(), PARALLEL.copy(), SERIES.copy()
    power = 2e-20 * parallel + 5e-18 * series
    if garble == "empty":
        return np.array([]), np.array([]), np.array([]), np.array([])
    if garble == "nan":
        power[10] = np.nan
    if garble == "nan response":
        parallel[10] = np.nan
    if garble == "falling":
        frequency[[10, 11]] = frequency[[11, 10]]
    if garble == "negative responses":
        parallel, series = -parallel, -series
    return frequency, power, parallel, series


@pytest.mark.parametrize("garble", [
    "negative responses",
    "empty",
    "nan",
    "nan response",
    "falling",
])
def test_fit_sources_refuses_a_garbled_spectrum(garble):
    with pytest.raises(MeasurementError):
        fit_sources(*sources_case(garble))


# Find rising edges
def test_rising_edges_of_a_sine():
    edges = rising_edges(SINE_TIME, SINE, 0.5)
    assert len(edges) == 10
    assert edges == pytest.approx((np.arange(10) + 1 / 12) * 1e-6, abs=1e-11)


def test_rising_edges_below_zero_of_a_sine():
    edges = rising_edges(SINE_TIME, SINE, -0.5)
    assert len(edges) == 10
    assert edges == pytest.approx((np.arange(1, 11) - 1 / 12) * 1e-6, abs=1e-11)


def test_rising_edges_interpolate_between_samples():
    edges = rising_edges([0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.2, 1.2, 0.0], 0.6)
    assert edges == pytest.approx([1.4e-9], rel=1e-12)


def test_rising_edges_of_a_flat_output():
    assert len(rising_edges(SINE_TIME, np.full(len(SINE_TIME), 1.2), 0.6)) == 0


def edges_case(garble):
    time, output, level = SINE_TIME.copy(), SINE.copy(), 0.5
    if garble == "empty":
        return np.array([]), np.array([]), level
    if garble == "one sample":
        return time[:1], output[:1], level
    if garble == "short":
        output = output[:-1]
    if garble == "nan":
        output[500] = np.nan
    if garble == "nan time":
        time[500] = np.nan
    if garble == "falling":
        time[[500, 501]] = time[[501, 500]]
    if garble == "nan level":
        level = np.nan
    return time, output, level


@pytest.mark.parametrize("garble", [
    "empty", "one sample", "short", "nan",
    "nan time",
    "falling",
    "nan level",
])
def test_rising_edges_refuse_a_garbled_record(garble):
    with pytest.raises(MeasurementError):
        rising_edges(*edges_case(garble))


# Match edges to hits
def test_fired_needs_an_edge_inside_the_window():
    result = fired([21.0, 5.0, 19.0, 2.0], [0.0, 10.0, 20.0, 30.0], 8.0)
    assert result.tolist() == [True, False, True, False]


def test_fired_counts_an_edge_on_either_end_of_the_window():
    assert fired([10.0, 28.0], [10.0, 20.0], 8.0).tolist() == [True, True]
    assert fired([9.999], [10.0], 8.0).tolist() == [False]


def test_fired_without_edges():
    assert fired([], [0.0, 10.0], 8.0).tolist() == [False, False]


@pytest.mark.parametrize("edges, hits", [
    ([5.0, np.nan], [0.0, 10.0]),
    ([5.0], [np.nan, 0.0]),
])
def test_fired_refuses_nan(edges, hits):
    with pytest.raises(MeasurementError):
        fired(edges, hits, 8.0)


# Draw the S-curve's hits
HITS = 20e-6 + 2e-6 * np.arange(5)


def chain_current(path, time):
    """Current in amperes that a written pwl chain draws at a time."""
    total, rows = 0.0, None
    for line in path.read_text().splitlines():
        if line.startswith("vchunk"):
            rows = []
        elif line.startswith("+ )"):
            times, values = np.array(rows).T
            total += np.interp(time, times, values)
        elif line.startswith("+"):
            rows.append([float(word) for word in line[1:].split()])
    return 1e-6 * total


def test_hit_cards_draw_every_tail_to_the_end(tmp_path):
    path = tmp_path / "scurve.pwl"
    cards = hit_cards(path, HITS, 5.0, HITS[-1] + 2e-6)
    assert cards == [f".include {path}", "vchain chain0 0 0", "gdetector in 0 chain1 0 1e-6"]
    tails = 5e-15 / NORM / (1e-6 + 2e-6 * np.arange(5) + 1.5e-9)
    assert chain_current(path, HITS[-1] + 1e-6) == pytest.approx(tails.sum(), rel=3e-3)
    assert chain_current(path, HITS[2] - 1e-9) == pytest.approx(5e-15 / NORM * (1 / 4.0005e-6 + 1 / 2.0005e-6), rel=3e-3)
    assert chain_current(path, HITS[0] - 1e-9) == 0


def test_hit_cards_follow_the_charge(tmp_path):
    hit_cards(tmp_path / "five.pwl", HITS, 5.0, HITS[-1] + 2e-6)
    hit_cards(tmp_path / "twenty.pwl", HITS, 20.0, HITS[-1] + 2e-6)
    for time in (HITS[1] + 0.5e-9, HITS[3] + 1.7e-6):
        assert chain_current(tmp_path / "twenty.pwl", time) == pytest.approx(
            4 * chain_current(tmp_path / "five.pwl", time), rel=1e-9)


@pytest.mark.parametrize("hits, charge, stop", [
    (HITS, float("nan"), 30e-6), (HITS, 0.0, 30e-6), (HITS, -5.0, 30e-6), (HITS, "five", 30e-6),
    (HITS[::-1], 5.0, 30e-6), (HITS, 5.0, 25e-6), (None, 5.0, 30e-6), (HITS, 5.0, float("nan")),
])
def test_hit_cards_refuse_a_garbled_train(tmp_path, hits, charge, stop):
    with pytest.raises(MeasurementError):
        hit_cards(tmp_path / "scurve.pwl", hits, charge, stop)


# Fit the S-curve
def erfc_curve(thresholds, mu, width):
    return 0.5 * erfc((thresholds - mu) / (math.sqrt(2) * width))


@pytest.mark.parametrize("mu, width", [(10.0, 1.5), (5.0, 0.8), (20.0, 2.5)])
def test_fit_scurve_returns_mu_and_width(mu, width):
    thresholds = np.linspace(mu - 4 * width, mu + 4 * width, 17)
    fitted_mu, fitted_width = fit_scurve(thresholds, erfc_curve(thresholds, mu, width), 200)
    assert fitted_mu == pytest.approx(mu, rel=1e-6)
    assert fitted_width == pytest.approx(width, rel=1e-6)


def test_fit_scurve_of_counted_hits():
    thresholds = np.linspace(4.0, 16.0, 13)
    efficiency = np.round(200 * erfc_curve(thresholds, 10.0, 1.5)) / 200
    mu, width = fit_scurve(thresholds, efficiency, 200)
    assert mu == pytest.approx(10.0, abs=0.05)
    assert width == pytest.approx(1.5, rel=0.05)


def scurve_case(garble):
    thresholds = np.linspace(4.0, 16.0, 13)
    efficiency, hits = erfc_curve(thresholds, 10.0, 1.5), 200
    if garble == "empty":
        return np.array([]), np.array([]), hits
    if garble == "three points":
        return thresholds[5:8], efficiency[5:8], hits
    if garble == "short":
        efficiency = efficiency[:-1]
    if garble == "nan":
        efficiency[6] = np.nan
    if garble == "above one":
        efficiency[0] = 1.2
    if garble == "negative":
        efficiency[-1] = -0.1
    if garble == "no crossing":
        efficiency = 0.6 + 0.4 * efficiency
    if garble == "nan threshold":
        thresholds[6] = np.nan
    if garble == "rising":
        efficiency = 1 - efficiency
    if garble == "no hits":
        hits = 0
    return thresholds, efficiency, hits


@pytest.mark.parametrize("garble", [
    "empty", "three points", "short", "nan", "above one", "negative", "no crossing",
    "nan threshold",
    "rising",
    "no hits",
])
def test_fit_scurve_refuses_a_garbled_curve(garble):
    with pytest.raises(MeasurementError):
        fit_scurve(*scurve_case(garble))


# Fit the noise rate
RMS, F0 = 1e-3, 2e6
THRESHOLDS = np.arange(1.0, 5.01, 0.25) * RMS


def counted(length=1e-3):
    rates = rice_rate(THRESHOLDS, RMS, F0)
    return rates, np.round(rates * length)


def test_rate_fit_returns_f0_and_rms():
    rates, counts = counted()
    f0, rms = rate_fit(THRESHOLDS, rates, counts)
    assert f0 == pytest.approx(F0, rel=1e-9)
    assert rms == pytest.approx(RMS, rel=1e-9)


def test_rate_fit_ignores_thresholds_with_few_counts():
    rates, counts = counted()
    spoiled = np.where(counts < 10, 1e5, rates)
    assert np.sum(counts < 10) >= 3
    f0, rms = rate_fit(THRESHOLDS, spoiled, counts)
    assert f0 == pytest.approx(F0, rel=1e-9)
    assert rms == pytest.approx(RMS, rel=1e-9)


def test_rate_fit_follows_its_least_count():
    rates, counts = counted()
    with pytest.raises(MeasurementError, match="only 2 thresholds"):
        rate_fit(THRESHOLDS, rates, counts, least=np.sort(counts)[-2])


def rate_case(garble):
    thresholds, (rates, counts) = THRESHOLDS.copy(), counted()
    if garble == "empty":
        return np.array([]), np.array([]), np.array([])
    if garble == "few counts":
        counts = np.minimum(counts, 9)
    if garble == "rising":
        rates = rates[::-1]
    if garble == "nan":
        rates[2] = np.nan
    if garble == "zero rate":
        rates[2] = 0.0
    return thresholds, rates, counts


@pytest.mark.parametrize("garble", [
    "empty", "few counts", "rising",
    "nan",
    "zero rate",
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_rate_fit_refuses_garbled_counts(garble):
    with pytest.raises(MeasurementError):
        rate_fit(*rate_case(garble))


# Pick the threshold for a rate
def test_threshold_for_a_known_rate():
    assert threshold_for(1e3, 1e-3, 1e6) == pytest.approx(1e-3 * math.sqrt(2 * math.log(1e3)), rel=1e-12)
    assert threshold_for(1e6 / math.e ** 2, 2e-3, 1e6) == pytest.approx(4e-3, rel=1e-12)


@pytest.mark.parametrize("rate", [1e2, 1e4, 5e5])
def test_threshold_for_inverts_rice_rate(rate):
    assert rice_rate(threshold_for(rate, 1.5e-3, 3e6), 1.5e-3, 3e6) == pytest.approx(rate, rel=1e-12)


@pytest.mark.parametrize("rate, rms, f0", [
    (2e6, 1e-3, 1e6), (1e6, 1e-3, 1e6), (0.0, 1e-3, 1e6), (-1e3, 1e-3, 1e6), (float("nan"), 1e-3, 1e6),
    (1e3, 1e-3, float("nan")),
    (1e3, float("nan"), 1e6),
    (1e3, -1e-3, 1e6),
])
def test_threshold_for_refuses_garbled_noise(rate, rms, f0):
    with pytest.raises(MeasurementError):
        threshold_for(rate, rms, f0)
