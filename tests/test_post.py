"""Figures left to Python"""
import math
from pathlib import Path

import numpy as np
import pytest

from readout import post
from readout.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


# Group the noise by block and class
def test_noise_groups_sum_parts_only():
    groups = post.noise_groups((CASES / "noise_report.txt").read_text().splitlines())
    assert groups["preamp_nmos"] == pytest.approx(1e-8 + 9e-8)
    assert groups["preamp_resistor"] == pytest.approx(4e-8)
    assert groups["shaper_pmos"] == pytest.approx(4e-8)
    assert groups["bench_resistor"] == pytest.approx(1e-8)
    assert math.sqrt(sum(groups.values())) == pytest.approx(math.sqrt(1.9e-7))


def test_noise_groups_refuse_empty_and_garbled():
    with pytest.raises(MeasurementError, match="no device"):
        post.noise_groups(["onoise_total = 1e-3", "something else"])
    with pytest.raises(MeasurementError, match="not understood"):
        post.noise_groups(["onoise_total_n.xchannel.xpre.xm1.nsg13_lv_nmos_idid = abc"])
    with pytest.raises(MeasurementError, match="no known class"):
        post.noise_groups(["onoise_total_n.xchannel.xpre.q1 = 1e-3"])


def write(path, time, *signals):
    rows = [" ".join(f"{value:.9e}" for pair in zip([moment] * len(signals), values) for value in pair)
            for moment, values in zip(time, zip(*signals))]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def logic(time, edges):
    output = np.zeros_like(time)
    for rise, fall in edges:
        output += 1.2 * (np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1))
    return output


# Count the hit's pulses
@pytest.mark.parametrize("edges, expected", [([(300e-9, 330e-9)], 1), ([], 0),
                                             ([(300e-9, 330e-9), (400e-9, 420e-9)], 2)])
def test_hit_counts(place, capsys, edges, expected):
    time = np.linspace(0, 1.2e-6, 2401)
    write(place / "hit_out.txt", time, logic(time, edges))
    post.hit(place)
    assert f"pulses = {expected}" in capsys.readouterr().out


# Settle the start-up baseline
def startup_case(place, tau, difference=0.02, mean=0.69, final_mv=2.0, early=(), leave_out=None):
    time = np.linspace(0, 1.1e-3, 11001)
    shaped = (final_mv - 100.0 * np.exp(-time / tau)) / 1000
    output = logic(time, list(early) + [(1.0501e-3, 1.0502e-3 + 25e-9)])
    write(place / "startup_out.txt", time, output, shaped)
    figures = {"final_baseline_mv": final_mv, "gain_mv_per_fc": 3.2,
               "final_holdp_v": mean + difference / 2, "final_holdn_v": mean - difference / 2,
               "final_hold_difference_v": difference, "final_hold_mean_v": mean, "final_hold_target_v": 0.70}
    figures.pop(leave_out, None)
    (place / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_startup_settles(place, capsys):
    startup_case(place, 100e-6)
    post.startup(place)
    out = capsys.readouterr().out
    settle = float(out.split("settle_us = ")[1].split()[0])
    assert settle == pytest.approx(100 * math.log(100 / 1.6), rel=0.01)
    assert "pulses = 1" in out
    assert "rises_before_hit = 0" in out


def test_startup_counts_chatter_before_the_hit(place, capsys):
    startup_case(place, 100e-6, early=[(0.5e-6, 0.8e-6), (20e-6, 200e-6), (300e-6, 310e-6), (400e-6, 420e-6)])
    post.startup(place)
    out = capsys.readouterr().out
    assert "rises_before_hit = 3" in out
    assert "pulses = 1" in out


def test_startup_slow_restorer_fails(place):
    startup_case(place, 400e-6)
    with pytest.raises(MeasurementError, match="still"):
        post.startup(place)


# Judge the restorer's final state
@pytest.mark.parametrize("difference, mean", [(0.14, 0.70), (-0.14, 0.70), (0.0, 0.79), (0.0, 0.61)])
def test_startup_inside_the_hold_ranges_passes(place, capsys, difference, mean):
    startup_case(place, 100e-6, difference=difference, mean=mean)
    post.startup(place)
    assert "pulses = 1" in capsys.readouterr().out


@pytest.mark.parametrize("difference", [0.16, -0.16, 0.3, -0.3])
def test_startup_hold_difference_out_of_range_fails(place, difference):
    startup_case(place, 100e-6, difference=difference)
    with pytest.raises(MeasurementError, match="linear range"):
        post.startup(place)


@pytest.mark.parametrize("mean", [0.81, 0.59, 1.1, 0.0])
def test_startup_hold_mean_off_target_fails(place, mean):
    startup_case(place, 100e-6, mean=mean)
    with pytest.raises(MeasurementError, match="not locked"):
        post.startup(place)


@pytest.mark.parametrize("name", ["final_baseline_mv", "gain_mv_per_fc", "final_hold_difference_v",
                                  "final_hold_mean_v", "final_hold_target_v"])
def test_startup_missing_figure_fails(place, name):
    startup_case(place, 100e-6, leave_out=name)
    with pytest.raises(MeasurementError):
        post.startup(place)


def test_startup_garbled_figure_fails(place):
    startup_case(place, 100e-6)
    text = (place / "run.log").read_text().replace("final_hold_difference_v = 0.02", "final_hold_difference_v = nan")
    (place / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        post.startup(place)


# Time the shaped pulse and the output
def test_pulse_peaking_and_width(place, capsys):
    time = np.linspace(0, 1.2e-6, 12001)
    elapsed = np.clip(time - 200e-9, 0, None)
    difference = 0.01 + 0.5 * (elapsed / 14e-9) * np.exp(1 - elapsed / 14e-9)
    output = logic(time, [(205e-9, 255e-9)])
    write(place / "pulse_out.txt", time, output, difference)
    post.pulse(place)
    out = capsys.readouterr().out
    assert float(out.split("peaking_ns = ")[1].split()[0]) == pytest.approx(14.0, abs=0.2)
    assert float(out.split("width_ns = ")[1].split()[0]) == pytest.approx(50.0, abs=0.3)
    assert float(out.split("undershoot_pct = ")[1].split()[0]) == pytest.approx(0.0, abs=0.01)


# Count the double pulse
@pytest.mark.parametrize("edges, expected", [([(205e-9, 255e-9), (290e-9, 310e-9)], 2), ([(205e-9, 300e-9)], 1)])
def test_double_pulse_counts(place, capsys, edges, expected):
    time = np.linspace(0, 1.2e-6, 12001)
    write(place / "double_pulse_out.txt", time, logic(time, edges), np.zeros_like(time))
    (place / "run.log").write_text("spacing_ns = 80\n")
    post.double_pulse(place)
    out = capsys.readouterr().out
    assert f"pulses = {expected}" in out
    if expected == 2:
        assert float(out.split("second_delay_ns = ")[1].split()[0]) == pytest.approx(10.5, abs=0.3)


def test_double_pulse_without_spacing_fails(place):
    time = np.linspace(0, 1.2e-6, 12001)
    write(place / "double_pulse_out.txt", time, logic(time, [(205e-9, 255e-9), (290e-9, 310e-9)]), np.zeros_like(time))
    (place / "run.log").write_text("gain_mv_per_fc = 3.2\n")
    with pytest.raises(MeasurementError):
        post.double_pulse(place)


def test_pulse_without_output_fails(place):
    time = np.linspace(0, 1.2e-6, 1201)
    write(place / "pulse_out.txt", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(MeasurementError):
        post.pulse(place)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        post.folder()


# Read the discriminator's trip
def test_trip_delay_and_width(place, capsys):
    time = np.linspace(0, 400e-9, 4001)
    write(place / "trip_out.txt", time, logic(time, [(118e-9, 148e-9)]))
    (place / "run.log").write_text("start_ns = 100\n")
    post.trip(place)
    out = capsys.readouterr().out
    assert "pulses = 1" in out
    assert float(out.split("delay_ns = ")[1].split()[0]) == pytest.approx(18.5, abs=0.2)
    assert float(out.split("width_ns = ")[1].split()[0]) == pytest.approx(30.0, abs=0.2)


def test_trip_without_start_fails(place):
    time = np.linspace(0, 400e-9, 4001)
    write(place / "trip_out.txt", time, logic(time, [(118e-9, 148e-9)]))
    (place / "run.log").write_text("")
    with pytest.raises(MeasurementError):
        post.trip(place)
