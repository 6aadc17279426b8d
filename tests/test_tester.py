"""Tester procedure on a synthetic channel"""
import itertools

import pytest

from readout import tester as procedure
from readout.tester import CODES, THRESHOLD_FC, Step, TrimError

LSB_FC = 0.27
STOP = 150e-9


class Synthetic:
    """A channel whose threshold is 5 fC plus an offset, moved by the code in steps of LSB_FC.

    Code 0 gives the lowest threshold. A threshold below `stuck_fc` leaves the output high at idle.
    """

    def __init__(self, offset_fc, stuck_fc=0.3):
        self.offset_fc = offset_fc
        self.stuck_fc = stuck_fc
        self.level_fc = THRESHOLD_FC
        self.names = (f"tran{index}" for index in itertools.count(1))
        self.calls = 0

    def set_threshold(self, charge_fc):
        self.level_fc = charge_fc

    def threshold(self, code):
        return self.level_fc + self.offset_fc + (code - 15.5) * LSB_FC

    def step(self, code, charge_fc):
        self.calls += 1
        level = self.threshold(code)
        stuck = level < self.stuck_fc
        pulses = 0 if stuck else int(charge_fc > level)
        return Step(run=next(self.names), stop_time=STOP, code=code, charge_fc=charge_fc,
                    pulses=pulses, high_before=stuck, high_after=stuck)


def run(channel):
    return procedure.Tester(channel, STOP, log=lambda line: None).trim()


# Trim offsets of both signs
@pytest.mark.parametrize("offset", [-3.9, -2.0, -0.4, 0.0, 0.4, 2.0, 3.9])
def test_trims_within_a_step(offset):
    channel = Synthetic(offset)
    result = run(channel)
    print(f"offset {offset:+.2f} fC -> code {result.code}, residual {result.offset_trimmed_fc:+.3f} fC")
    assert abs(result.offset_trimmed_fc) <= 0.2
    assert abs(channel.threshold(result.code) - THRESHOLD_FC) <= LSB_FC / 2 + 0.03
    assert result.offset_untrimmed_fc == pytest.approx(offset, abs=0.1)
    assert result.offset_untrimmed_fc * offset >= 0 or abs(offset) < 0.1


# Report the range share with its sign
def test_range_share_has_the_offset_sign():
    half = 15.5 * LSB_FC
    high = run(Synthetic(2.0)).untrimmed_over_range
    low = run(Synthetic(-2.0)).untrimmed_over_range
    assert high == pytest.approx(2.0 / half, abs=0.05)
    assert low == pytest.approx(-2.0 / half, abs=0.05)


class Raised(Synthetic):
    """A synthetic channel whose offset falls by `slope` for each fC that the threshold is raised."""

    def __init__(self, offset_fc, slope):
        super().__init__(offset_fc)
        self.slope = slope

    def threshold(self, code):
        return super().threshold(code) - self.slope * (self.level_fc - THRESHOLD_FC)


# Take the offset at the nominal level, not at the raised range level
@pytest.mark.parametrize("offset", [-1.5, 1.5])
def test_offset_taken_at_nominal_level(offset):
    result = run(Raised(offset, slope=0.1))
    assert result.offset_untrimmed_fc == pytest.approx(offset, abs=0.1)
    assert abs(result.offset_trimmed_fc) <= 0.2


# Refuse offsets outside the range
@pytest.mark.parametrize("offset", [-5.0, 5.0])
def test_offset_outside_range_fails(offset):
    with pytest.raises(TrimError, match="outside the trim range"):
        run(Synthetic(offset, stuck_fc=-100))


# Read a stuck-high output as a low threshold
def test_stuck_high_reads_as_firing():
    channel = Synthetic(-1.6, stuck_fc=1.0)
    assert channel.step(0, THRESHOLD_FC).pulses == 0
    result = run(channel)
    assert abs(result.offset_trimmed_fc) <= 0.2


class Metastable(Synthetic):
    """A synthetic channel that gives a runt for charges within `window_fc` of its threshold."""

    def __init__(self, offset_fc, window_fc):
        super().__init__(offset_fc)
        self.window_fc = window_fc

    def step(self, code, charge_fc):
        result = super().step(code, charge_fc)
        if abs(charge_fc - self.threshold(code)) < self.window_fc:
            result.pulses, result.runt = 0, True
        return result


# Step past a runt on the trip
def test_runt_on_the_trip_is_stepped_past():
    channel = Metastable(0.77, window_fc=0.004)
    tester = procedure.Tester(channel, STOP, log=lambda line: None)
    # Put a bisection point on code 15's trip: 5.635 fC is its threshold to within the window.
    assert tester.fires(15, channel.threshold(15) - 0.002)
    result = tester.trim()
    assert abs(result.offset_trimmed_fc) <= 0.2


# Refuse a runt that persists
def test_runt_twice_fails():
    channel = Metastable(0.77, window_fc=0.5)
    tester = procedure.Tester(channel, STOP, log=lambda line: None)
    with pytest.raises(TrimError, match="runt again"):
        tester.fires(15, channel.threshold(15))


class Faulty(Synthetic):
    """A synthetic channel that spoils one step."""

    def __init__(self, offset_fc, spoil, at_call=3):
        super().__init__(offset_fc)
        self.spoil = spoil
        self.at_call = at_call

    def step(self, code, charge_fc):
        result = super().step(code, charge_fc)
        if self.calls == self.at_call:
            self.spoil(self, result)
        return result


def truncate(channel, result):
    result.stop_time = 0.6 * STOP


def repeat_name(channel, result):
    result.run = "tran1"


def count_two(channel, result):
    result.pulses = 2


def other_code(channel, result):
    result.code = (result.code + 1) % CODES


def other_charge(channel, result):
    result.charge_fc += 0.5


def garble(channel, result):
    result.pulses = -1


# Reject every misread step
@pytest.mark.parametrize("spoil, message", [(truncate, "stopped at"), (repeat_name, "stale"),
                                            (count_two, "counted 2"), (other_code, "ran code"),
                                            (other_charge, "not"), (garble, "counted -1")])
@pytest.mark.parametrize("at_call", [2, 6, 9])
def test_spoilt_step_fails(spoil, message, at_call):
    with pytest.raises(TrimError, match=message):
        run(Faulty(1.0, spoil, at_call))


# Hold a code and measure its residual
def test_residual_at_held_code():
    channel = Synthetic(0.8)
    tester = procedure.Tester(channel, STOP, log=lambda line: None)
    assert tester.residual(15) == pytest.approx(channel.threshold(15) - THRESHOLD_FC, abs=0.03)
    assert tester.residual(20) == pytest.approx(channel.threshold(20) - THRESHOLD_FC, abs=0.03)


# Widen the held-code search when the threshold drifted out of the window
def test_residual_beyond_window():
    channel = Synthetic(0.8)
    tester = procedure.Tester(channel, STOP, log=lambda line: None)
    expected = channel.threshold(15) - THRESHOLD_FC
    assert tester.residual(15, centre_fc=expected + 1.5) == pytest.approx(expected, abs=0.03)
