"""Trim bench on transistors."""
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import trip_state
from .ngspice import started
from .spice import ROOT, kit_osdi
from .tester import CODES, Step, Tester, TrimError

CALIBRATION_FC = 50.0
HIT = 100e-9
BEFORE, AFTER = 10e-9, 45e-9
RECORD = HIT + AFTER + 10e-9
DETECTOR_PF = 56.0
TRIM_TEMP, TRIM_VDD = 27.0, 1.2

# The diffamp's output resistance at 1 MHz, seen by the search instance's inputs: 15.5 kOhm
# at ff_hot to 17.4 kOhm at ss_cold, 16.6 kOhm at tt (diffamp alone, inputs at 0.71 of vdd)
DRIVE_OHM = 16500.0


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise TrimError(f"SIGNOFF_{name} is not set; run this through the sign-off tool or set it by hand")
    return value


def project_text(relative):
    """A project file with its includes of project files made absolute."""
    text = os.path.expandvars((ROOT / relative).read_text())
    return re.sub(r"(?im)^(\.include\s+)(circuits/\S+|benches/\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", text)


def channel_deck(header, netlist):
    return "\n".join([
        "Trim bench channel",
        f".include {header}",
        f".include {netlist}",
        project_text("benches/chamber.inc"),
        project_text("benches/board.inc"),
        ".param trimcode=16 vt=0.016",
        f"vsupply vdd 0 {TRIM_VDD}",
        f"xdetector in 0 chamber charge={CALIBRATION_FC}f capacitance={DETECTOR_PF}p start={HIT}",
        ".options method=gear reltol=1e-4",
        ".end", ""])


def pwl_points(time, sides, tolerance=150e-6):
    """Indices of a pwl list that follows every side within tolerance volts.

    The tolerance applies to the 50 fC record; at the 5 fC threshold it is ten times smaller,
    about 0.005 fC.

    Both sides share the points, since each point of a pwl source is a breakpoint of the run.
    """
    kept, start = [0], 0
    while start < len(time) - 1:
        end = start + 1
        while end + 1 < len(time):
            span = slice(start, end + 2)
            error = max(np.abs(np.interp(time[span], [time[start], time[end + 1]], [values[start], values[end + 1]])
                               - values[span]).max() for values in sides)
            if error > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return kept


@dataclass
class Pulse:
    """The 50 fC pulse at the discriminator inputs, as deviations from their baselines."""
    time: np.ndarray
    positive: np.ndarray
    negative: np.ndarray
    base_positive: float
    base_negative: float

    @property
    def swing(self):
        return (self.positive - self.negative).max()


def search_deck(header, netlist, pulse):
    """The discriminator and DAC, driven by a recorded pulse scaled to a charge.

    A step changes only a gain and DC values, because ngspice garbled long pwl lists given by alter.
    """
    stdcell = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = ["Trim bench search instance", f".include {header}", f".include {netlist}", f".include {stdcell}",
             project_text("benches/reference.inc"), f"vsupply vdd 0 {TRIM_VDD}"]
    for pin, current in (("ib_disc", "10u"), ("ib_hyst", "5u"), ("ib_dac", "5u")):
        lines.append(f"b{pin} vdd {pin} i = {current} * reference_share(v(vdd), v({pin}))")
    lines += ["vthp threshold_p 0 0.708", "vthn threshold_n 0 0.692",
              "rthp threshold_p vth_p 200", "rthn threshold_n vth_n 200"]
    for bit in range(5):
        lines += [f"vtrim{bit} code{bit} 0 0", f"rtrim{bit} code{bit} trim{bit} 1k"]

    # Drive the pulse on its baselines
    kept = pwl_points(pulse.time, (pulse.positive, pulse.negative))
    for side, node in (("positive", "rawp"), ("negative", "rawn")):
        values = getattr(pulse, side)
        points = "\n".join(f"+ {pulse.time[index]:.6e} {values[index]:.8f}" for index in kept)
        lines += [f"vdeviation{side} deviation{side} 0 pwl(", points, "+ )",
                  f"escale{side} {node} base{side} deviation{side} 0 0",
                  f"vbase{side} base{side} 0 {getattr(pulse, 'base_' + side):.9f}"]
    lines += [f"rdrivep rawp inp {DRIVE_OHM}", f"rdriven rawn inn {DRIVE_OHM}",
              "csensep inp 0 20f", "csensen inn 0 20f",
              "xdisc inp inn vth_p vth_n trimp trimn ib_disc ib_hyst out vdd 0 discriminator",
              "xdac trim0 trim1 trim2 trim3 trim4 trimp trimn ib_dac vdd 0 trimdac",
              "xbuffer out_buffered out vdd 0 sg13g2_buf_1", "cwire out_buffered 0 50f",
              # The default reltol gives the same trips to 0.01 fC in a fifth less time.
              ".options method=gear", ".end", ""]
    return "\n".join(lines)


class SpiceChannel:
    """The channel and a second discriminator with DAC in one ngspice session, for one sample.

    The channel is recorded at each condition first. The search instance is then loaded with one
    condition's pulse at a time; each load draws the same mismatch from the sample's seed, and a
    check of its operating point at a fixed state makes sure of that.
    """

    # Nodes whose operating point shows the search instance's mismatch
    SIGNATURE = ("xdisc.sum_a", "xdisc.sum_b", "xdisc.second", "xdac.bias_p", "xdac.cell4", "xdac.cell0")

    def __init__(self, folder, header, netlist, log=print):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.log = log
        self.session = started(kit_osdi(), ROOT)
        self.pulses = []
        self.pulse = None
        self.searching = False
        self.signature = None
        (self.folder / "channel.cir").write_text(channel_deck(header, netlist))
        self.session.load(self.folder / "channel.cir")
        self.vdd = TRIM_VDD
        self.stop_time = BEFORE + AFTER

    # Set temperature and supply of the current circuit
    def _condition(self, temp, vdd):
        self.session.command(f"option temp={temp}")
        self.session.command(f"alter vsupply dc={vdd}")

    # Record the shaped pulse at the discriminator input
    def record(self, temp, vdd):
        """Record the channel's 50 fC pulse at a condition; returns its index."""
        if self.searching:
            raise TrimError("the channel must be recorded before the search instance is loaded")
        self._condition(temp, vdd)
        lines = self.session.command(f"tran 0.2n {RECORD} 0 1n")
        if any("transient op" in line.lower() for line in lines):
            raise TrimError("the channel's operating point came from a pseudo-transient, so the restorer may not have settled")
        time = self.session.vector("time")
        positive = self.session.vector("xchannel.amplifiedp")
        negative = self.session.vector("xchannel.amplifiedn")
        if time[-1] < RECORD * (1 - 1e-6):
            raise TrimError(f"the channel run stopped at {time[-1]:.4g} s")
        before = (time > HIT - 50e-9) & (time < HIT)
        base_positive, base_negative = positive[before].mean(), negative[before].mean()
        window = (time >= HIT - BEFORE) & (time <= HIT + AFTER)
        pulse = Pulse(time=time[window] - (HIT - BEFORE), positive=positive[window] - base_positive,
                      negative=negative[window] - base_negative, base_positive=float(base_positive),
                      base_negative=float(base_negative))
        if pulse.swing <= 0:
            raise TrimError("the channel gave no positive pulse at the discriminator input")
        self.log(f"channel at {temp:g} C, {vdd:g} V: baseline {1000 * (base_positive - base_negative):+.3f} mV, "
                 f"gain {1000 * pulse.swing / CALIBRATION_FC:.3f} mV/fC")
        self.pulses.append(pulse)
        return len(self.pulses) - 1

    # Load the search instance with one recorded pulse
    def _load_search(self, pulse):
        if self.searching:
            self.session.command("remcirc")
        (self.folder / "search.cir").write_text(search_deck(self.header, self.netlist, pulse))
        self.session.load(self.folder / "search.cir")
        self.searching = True

        # Check the mismatch at a fixed state: 27 C, 1.2 V, code 16, inputs at 0.78 V
        self._condition(TRIM_TEMP, TRIM_VDD)
        for bit in range(5):
            self.session.command(f"alter vtrim{bit} dc={TRIM_VDD * ((16 >> bit) & 1)}")
        for side in ("positive", "negative"):
            self.session.command(f"alter vbase{side} dc=0.78")
        self.session.command("op")
        signature = np.array([self.session.vector(name)[0] for name in self.SIGNATURE])
        if self.signature is None:
            self.signature = signature
        elif np.abs(signature - self.signature).max() > 1e-7:
            raise TrimError("the reloaded search instance drew other mismatch: "
                            f"{np.abs(signature - self.signature).max():.3g} V apart")
        for side in ("positive", "negative"):
            self.session.command(f"alter vbase{side} dc={getattr(pulse, 'base_' + side):.9f}")

    # Drive one recorded pulse at its condition
    def use(self, index, temp, vdd):
        if self.pulse is not self.pulses[index]:
            self.pulse = self.pulses[index]
            self._load_search(self.pulse)
        self.vdd = vdd
        self._condition(temp, vdd)

    # Set the threshold level from the pulse's gain
    def set_threshold(self, charge_fc):
        threshold = charge_fc * self.pulse.swing / CALIBRATION_FC
        self.session.command(f"alter vthp dc={0.7 + threshold / 2}")
        self.session.command(f"alter vthn dc={0.7 - threshold / 2}")

    def step(self, code, charge_fc):
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} is out of range")
        session = self.session
        for bit in range(5):
            session.command(f"alter vtrim{bit} dc={self.vdd * ((code >> bit) & 1)}")
        for side in ("positive", "negative"):
            session.command(f"alter escale{side} gain={charge_fc / CALIBRATION_FC:.9f}")
        session.command(f"tran 0.5n {self.stop_time} 0 1n")
        time = session.vector("time")
        output = session.vector("out_buffered")
        drive = session.vector("rawp") - session.vector("rawn")
        levels = [session.vector(f"code{bit}")[-1] for bit in range(5)]
        code_read = sum((1 << bit) for bit, level in enumerate(levels) if level > self.vdd / 2)
        base = self.pulse.base_positive - self.pulse.base_negative
        charge_read = (drive.max() - base) / self.pulse.swing * CALIBRATION_FC
        trip = trip_state(time, output, self.vdd, quiet_until=BEFORE - 5e-9)
        return Step(run=session.plot(), stop_time=float(time[-1]), code=code_read, charge_fc=float(charge_read),
                    pulses=trip.pulses, high_before=trip.high_before, high_after=trip.high_after, runt=trip.runt)


def main():
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    corner_temp, corner_vdd = float(environment("TEMP")), float(environment("VDD"))
    print(f"trim bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '-')}", file=sys.stderr)
    channel = SpiceChannel(folder, header, netlist, log=lambda line: print(line, file=sys.stderr))
    tester = Tester(channel, channel.stop_time, log=lambda line: print(line, file=sys.stderr))

    # Record the channel at the trim condition and at the corner
    at_trim = channel.record(TRIM_TEMP, TRIM_VDD)
    at_corner = at_trim if (corner_temp, corner_vdd) == (TRIM_TEMP, TRIM_VDD) else channel.record(corner_temp, corner_vdd)

    # Trim once at 27 C and 1.2 V
    channel.use(at_trim, TRIM_TEMP, TRIM_VDD)
    channel.set_threshold(5.0)
    result = tester.trim()
    print(f"trim bench: code {result.code}, residual {result.offset_trimmed_fc:+.3f} fC at {TRIM_TEMP:g} C", file=sys.stderr)

    # Hold the code and measure at the corner
    channel.use(at_corner, corner_temp, corner_vdd)
    channel.set_threshold(5.0)
    offset = tester.residual(result.code, centre_fc=result.offset_trimmed_fc)
    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_stime

    print(f"trim_code = {result.code}")
    print(f"offset_at_trim_fc = {result.offset_trimmed_fc:.4f}")
    print(f"offset_trimmed_fc = {abs(offset):.4f}")
    print(f"offset_trimmed_signed_fc = {offset:.4f}")
    print(f"offset_untrimmed_fc = {result.offset_untrimmed_fc:.4f}")
    print(f"untrimmed_over_range = {result.untrimmed_over_range:.4f}")
    print(f"range_low_fc = {result.range_low_fc:.4f}")
    print(f"range_high_fc = {result.range_high_fc:.4f}")
    print(f"search_steps = {tester.steps}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
