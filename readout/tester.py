"""Tester procedure: threshold offset and trim."""
from dataclasses import dataclass

CODES = 32
THRESHOLD_FC = 5.0

# The range ends are measured with the threshold raised to this level, because at 5 fC the lowest
# code can put the threshold below zero, where the output stays high at idle.
RANGE_LEVEL_FC = 12.0


class TrimError(RuntimeError):
    """The procedure cannot give a trustworthy result for this die."""


@dataclass
class Step:
    """What one short transient of the discriminator gave back."""
    run: str              # name of the simulation result, new for every step
    stop_time: float      # last time point reached
    code: int             # trim code read back from the pins
    charge_fc: float      # test charge read back from the drive
    pulses: int           # complete discriminator pulses
    high_before: bool     # output high before the pulse
    high_after: bool      # output high at the end


@dataclass
class Result:
    code: int
    offset_trimmed_fc: float
    offset_untrimmed_fc: float
    untrimmed_over_range: float
    range_low_fc: float
    range_high_fc: float
    steps: int


class Tester:
    """Binary searches on a channel that answers `step(code, charge_fc) -> Step`.

    `set_threshold(charge_fc)` sets the channel's threshold level. A code moves the threshold
    monotonically and by the same amount at every level.
    """

    def __init__(self, channel, stop_time, log=print, resolution_fc=0.03):
        self.channel = channel
        self.stop_time = stop_time
        self.log = log
        self.resolution_fc = resolution_fc
        self.steps = 0
        self.seen = set()

    # Classify one step
    def fires(self, code, charge_fc):
        """True where the threshold lies below the charge, False where above; anything else raises."""
        result = self.channel.step(code, charge_fc)
        self.steps += 1
        if result.run in self.seen:
            raise TrimError(f"step {self.steps} returned the stale result {result.run}")
        self.seen.add(result.run)
        if result.stop_time < self.stop_time * (1 - 1e-6):
            raise TrimError(f"step {self.steps} stopped at {result.stop_time:.4g} s of {self.stop_time:.4g} s")
        if result.code != code:
            raise TrimError(f"step {self.steps} ran code {result.code}, not {code}")
        if abs(result.charge_fc - charge_fc) > max(0.01, 0.001 * abs(charge_fc)):
            raise TrimError(f"step {self.steps} ran {result.charge_fc:.4g} fC, not {charge_fc:.4g} fC")
        if result.pulses not in (0, 1):
            raise TrimError(f"step {self.steps} counted {result.pulses} pulses at code {code}, {charge_fc:.3f} fC")
        # A high output before or after the pulse means a threshold below the test charge.
        fired = result.pulses == 1 or result.high_before or result.high_after
        self.log(f"  step {self.steps:2d}: code {code:2d}, {charge_fc:7.3f} fC -> {'fires' if fired else 'quiet'}")
        return fired

    # Find a code's threshold by bisection
    def threshold(self, code, low_fc, high_fc, resolution_fc=None, low_known=False, high_known=False):
        """Charge where the code starts to fire, given a quiet low_fc and a firing high_fc.

        Each bound is checked by a step unless an earlier step already showed it.
        """
        resolution_fc = resolution_fc or self.resolution_fc
        if not low_known and self.fires(code, low_fc):
            raise TrimError(f"code {code} already fires at {low_fc:.3f} fC")
        if not high_known and not self.fires(code, high_fc):
            raise TrimError(f"code {code} does not fire at {high_fc:.3f} fC")
        for _ in range(16):
            if high_fc - low_fc <= resolution_fc:
                break
            middle = (low_fc + high_fc) / 2
            if self.fires(code, middle):
                high_fc = middle
            else:
                low_fc = middle
        return (low_fc + high_fc) / 2

    # Run the whole procedure
    def trim(self, span_fc=10.0, range_resolution_fc=0.1):
        """Bracket, measure the range, search the code and keep the better of it and its neighbour."""
        nominal = THRESHOLD_FC
        self.log(f"checking that codes 0 and {CODES - 1} bracket the threshold")
        low_fires = self.fires(0, nominal)
        high_fires = self.fires(CODES - 1, nominal)
        if low_fires == high_fires:
            raise TrimError(f"codes 0 and {CODES - 1} both {'fire' if low_fires else 'stay quiet'} at {nominal} fC, "
                            "so the offset lies outside the trim range")

        # Name the codes of the lowest and highest threshold
        lowest, highest = (0, CODES - 1) if low_fires else (CODES - 1, 0)

        self.log(f"measuring the trim range at {RANGE_LEVEL_FC:g} fC")
        self.channel.set_threshold(RANGE_LEVEL_FC)
        raised = RANGE_LEVEL_FC
        low_end = self.threshold(lowest, raised - span_fc, raised, range_resolution_fc)
        high_end = self.threshold(highest, raised, raised + span_fc, range_resolution_fc)
        self.channel.set_threshold(nominal)
        low_end, high_end = low_end - (raised - nominal), high_end - (raised - nominal)
        centre, half = (low_end + high_end) / 2, (high_end - low_end) / 2

        self.log("searching the code")
        firing, quiet = lowest, highest
        for _ in range(8):
            if abs(firing - quiet) <= 1:
                break
            middle = (firing + quiet) // 2
            if self.fires(middle, nominal):
                firing = middle
            else:
                quiet = middle

        self.log(f"measuring the residual at codes {firing} and {quiet}")
        below = self.threshold(firing, nominal - 2.0, nominal, high_known=True) - nominal
        above = self.threshold(quiet, nominal, nominal + 2.0, low_known=True) - nominal
        code, offset = (firing, below) if abs(below) <= abs(above) else (quiet, above)
        return Result(code=code, offset_trimmed_fc=offset, offset_untrimmed_fc=centre - nominal,
                      untrimmed_over_range=(centre - nominal) / half, range_low_fc=low_end,
                      range_high_fc=high_end, steps=self.steps)

    # Measure a held code
    def residual(self, code, window_fc=3.0):
        """Threshold offset at a fixed code, searched within window_fc of the nominal threshold."""
        return self.threshold(code, THRESHOLD_FC - window_fc, THRESHOLD_FC + window_fc) - THRESHOLD_FC
