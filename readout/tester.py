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
    runt: bool = False    # an output edge that crossed half the supply but missed a rail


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

    def __init__(self, channel, stop_time, log=print, resolution_fc=0.04):
        self.channel = channel
        self.stop_time = stop_time
        self.log = log
        self.resolution_fc = resolution_fc
        self.steps = 0
        self.seen = set()

    # Classify one step
    def fires(self, code, charge_fc):
        """True where the threshold lies below the charge, False where above; anything else raises.

        A runt means that the charge sits on the trip, within the discriminator's metastable
        window. The step is then taken again a quarter of the resolution higher, once.
        """
        result = self._step(code, charge_fc)
        if result.runt:
            nudged = charge_fc + self.resolution_fc / 4
            self.log(f"  step {self.steps:2d}: code {code:2d}, {charge_fc:7.3f} fC -> runt, again at {nudged:.3f} fC")
            result = self._step(code, nudged)
            if result.runt:
                raise TrimError(f"step {self.steps} gave a runt again at code {code}, {nudged:.3f} fC")
        # A high output before or after the pulse means a threshold below the test charge.
        fired = result.pulses == 1 or result.high_before or result.high_after
        self.log(f"  step {self.steps:2d}: code {code:2d}, {result.charge_fc:7.3f} fC -> {'fires' if fired else 'quiet'}")
        return fired

    # Take one step and check what came back
    def _step(self, code, charge_fc):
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
        return result

    # Find a code's threshold by bisection
    def threshold(self, code, low_fc, high_fc, resolution_fc=None, low_known=False, high_known=False):
        """Charge where the code starts to fire, between a quiet low_fc and a firing high_fc.

        A bound is stepped only when the bisection never left it, so that an ordinary search costs
        no steps for its bounds; a bound that turns out wrong raises.
        """
        resolution_fc = resolution_fc or self.resolution_fc
        low, high = low_fc, high_fc
        for _ in range(16):
            if high - low <= resolution_fc:
                break
            middle = (low + high) / 2
            if self.fires(code, middle):
                high = middle
            else:
                low = middle
        if low == low_fc and not low_known and self.fires(code, low_fc):
            raise TrimError(f"code {code} already fires at {low_fc:.3f} fC")
        if high == high_fc and not high_known and not self.fires(code, high_fc):
            raise TrimError(f"code {code} does not fire at {high_fc:.3f} fC")
        return (low + high) / 2

    # Run the whole procedure
    def trim(self, span_fc=10.0, range_resolution_fc=0.2):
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
        step_fc = (high_end - low_end) / (CODES - 1)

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

        # Search each neighbour within two steps of the nominal threshold
        window = max(2 * step_fc, 4 * self.resolution_fc)
        self.log(f"measuring the residual at codes {firing} and {quiet}, step {step_fc:.3f} fC")
        below = self.threshold(firing, nominal - window, nominal, high_known=True) - nominal
        above = self.threshold(quiet, nominal, nominal + window, low_known=True) - nominal
        code, offset = (firing, below) if abs(below) <= abs(above) else (quiet, above)

        # Place the nominal threshold between the two codes
        # The offset before trim is the distance of that point from mid-code, in steps of the range.
        # It is taken at the nominal level, since the range ends, measured higher, miss the part of
        # the offset that depends on the pulse's height.
        exact = firing + (quiet - firing) * (-below) / (above - below) if above > below else (firing + quiet) / 2
        middle = (CODES - 1) / 2
        direction = 1 if lowest == 0 else -1
        share = direction * (middle - exact) / middle
        return Result(code=code, offset_trimmed_fc=offset, offset_untrimmed_fc=share * middle * step_fc,
                      untrimmed_over_range=share, range_low_fc=low_end, range_high_fc=high_end,
                      steps=self.steps)

    # Measure a held code
    def residual(self, code, centre_fc=0.0, window_fc=0.6, wide_fc=3.0):
        """Threshold offset at a fixed code, searched within window_fc of centre_fc.

        A threshold outside that window is searched again within wide_fc.
        """
        for width in (window_fc, wide_fc):
            low = THRESHOLD_FC + centre_fc - width
            try:
                return self.threshold(code, low, low + 2 * width) - THRESHOLD_FC
            except TrimError as error:
                if width == wide_fc or "fire" not in str(error):
                    raise
                self.log(f"  {error}; searching within {wide_fc:g} fC")
