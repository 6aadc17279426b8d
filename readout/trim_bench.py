"""Trim bench on transistors."""
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from .measure import count_pulses
from .ngspice import Session
from .tester import CODES, Step, Tester, TrimError

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION_FC = 50.0
HIT = 200e-9
BEFORE, AFTER = 20e-9, 130e-9
DETECTOR_PF = 56.0
TRIM_TEMP, TRIM_VDD = 27.0, 1.2

# The diffamp's output resistance, seen by the search instance's inputs
DRIVE_OHM = 5000.0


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


def search_deck(header, netlist):
    stdcell = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = ["Trim bench search instance", f".include {header}", f".include {netlist}", f".include {stdcell}",
             f"vsupply vdd 0 {TRIM_VDD}"]
    for pin, current in (("ib_disc", "10u"), ("ib_hyst", "5u"), ("ib_dac", "5u")):
        lines.append(f"b{pin} vdd {pin} i = {current} * min(max(v(vdd)/0.9, 0), 1)")
    lines += ["vthp threshold_p 0 0.708", "vthn threshold_n 0 0.692",
              "rthp threshold_p vth_p 200", "rthn threshold_n vth_n 200"]
    for bit in range(5):
        lines += [f"vtrim{bit} code{bit} 0 0", f"rtrim{bit} code{bit} trim{bit} 1k"]
    lines += ["vdrivep rawp 0 pwl(0 0.7 1u 0.7)", "vdriven rawn 0 pwl(0 0.7 1u 0.7)",
              f"rdrivep rawp inp {DRIVE_OHM}", f"rdriven rawn inn {DRIVE_OHM}",
              "csensep inp 0 20f", "csensen inn 0 20f",
              "xdisc inp inn vth_p vth_n trimp trimn ib_disc ib_hyst out vdd 0 discriminator",
              "xdac trim0 trim1 trim2 trim3 trim4 trimp trimn ib_dac vdd 0 trimdac",
              "xbuffer out_buffered out vdd 0 sg13g2_buf_1", "cwire out_buffered 0 50f",
              ".options method=gear reltol=1e-4", ".end", ""]
    return "\n".join(lines)


class SpiceChannel:
    """The channel and a second discriminator with DAC in one ngspice session, for one sample."""

    def __init__(self, folder, header, netlist, log=print):
        self.folder = Path(folder)
        self.log = log
        self.session = Session()
        self.session.command(f"setcs sourcepath = ( $sourcepath {ROOT} )")
        for name, text in (("channel.cir", channel_deck(header, netlist)), ("search.cir", search_deck(header, netlist))):
            (self.folder / name).write_text(text)
            self.session.load(self.folder / name)
        self.vdd = TRIM_VDD
        self.stop_time = BEFORE + AFTER

    # Set temperature and supply on both circuits
    def condition(self, temp, vdd):
        self.vdd = vdd
        for circuit in (1, 2):
            self.session.command(f"setcirc {circuit}")
            self.session.command(f"option temp={temp}")
            self.session.command(f"alter vsupply dc={vdd}")

    # Record the shaped pulse at the discriminator input
    def record(self):
        self.session.command("setcirc 1")
        self.session.command("tran 0.2n 600n 0 1n")
        time = self.session.vector("time")
        positive = self.session.vector("xchannel.amplifiedp")
        negative = self.session.vector("xchannel.amplifiedn")
        if time[-1] < 600e-9 * (1 - 1e-6):
            raise TrimError(f"the channel run stopped at {time[-1]:.4g} s")
        before = (time > HIT - 50e-9) & (time < HIT)
        self.base_positive, self.base_negative = positive[before].mean(), negative[before].mean()
        window = (time >= HIT - BEFORE) & (time <= HIT + AFTER)
        self.time = time[window] - (HIT - BEFORE)
        self.positive, self.negative = positive[window], negative[window]
        difference = (self.positive - self.base_positive) - (self.negative - self.base_negative)
        self.swing = difference.max()
        if self.swing <= 0:
            raise TrimError("the channel gave no positive pulse at the discriminator input")
        self.gain_v_per_fc = self.swing / CALIBRATION_FC
        self.log(f"channel: baseline {1000 * (self.base_positive - self.base_negative):+.3f} mV, "
                 f"gain {1000 * self.gain_v_per_fc:.3f} mV/fC")

    # Set the 5 fC threshold from the recorded gain
    def set_threshold(self, charge_fc):
        self.session.command("setcirc 2")
        threshold = charge_fc * self.gain_v_per_fc
        self.session.command(f"alter vthp dc={0.7 + threshold / 2}")
        self.session.command(f"alter vthn dc={0.7 - threshold / 2}")

    @staticmethod
    def _points(time, values):
        return "[ " + " ".join(f"{moment:.6e} {value:.6e}" for moment, value in zip(time, values)) + " ]"

    def step(self, code, charge_fc):
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} is out of range")
        session = self.session
        session.command("setcirc 2")
        for bit in range(5):
            session.command(f"alter vtrim{bit} dc={self.vdd * ((code >> bit) & 1)}")
        scale = charge_fc / CALIBRATION_FC
        positive = self.base_positive + scale * (self.positive - self.base_positive)
        negative = self.base_negative + scale * (self.negative - self.base_negative)
        session.command(f"alter @vdrivep[pwl] = {self._points(self.time, positive)}")
        session.command(f"alter @vdriven[pwl] = {self._points(self.time, negative)}")
        session.command(f"tran 0.1n {self.stop_time} 0 0.5n")
        time = session.vector("time")
        output = session.vector("out_buffered")
        drive = session.vector("rawp") - session.vector("rawn")
        levels = [session.vector(f"code{bit}")[-1] for bit in range(5)]
        code_read = sum((1 << bit) for bit, level in enumerate(levels) if level > self.vdd / 2)
        base = self.base_positive - self.base_negative
        charge_read = (drive.max() - base) / self.swing * CALIBRATION_FC
        pulses = count_pulses(time, output, self.vdd)
        runts = [fault for fault in pulses.faults if fault.startswith("runt")]
        quiet = time < BEFORE - 5e-9
        return Step(run=session.plot(), stop_time=float(time[-1]), code=code_read, charge_fc=float(charge_read),
                    pulses=-1 if runts else pulses.complete, high_before=bool(output[quiet].mean() > self.vdd / 2),
                    high_after=bool(output[-1] > self.vdd / 2))


def main():
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    corner_temp, corner_vdd = float(environment("TEMP")), float(environment("VDD"))
    print(f"trim bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '-')}", file=sys.stderr)
    channel = SpiceChannel(folder, header, netlist, log=lambda line: print(line, file=sys.stderr))
    tester = Tester(channel, channel.stop_time, log=lambda line: print(line, file=sys.stderr))

    # Trim once at 27 C and 1.2 V
    channel.condition(TRIM_TEMP, TRIM_VDD)
    channel.record()
    channel.set_threshold(5.0)
    result = tester.trim()
    print(f"trim bench: code {result.code}, residual {result.offset_trimmed_fc:+.3f} fC at {TRIM_TEMP:g} C", file=sys.stderr)

    # Hold the code and measure at the corner
    channel.condition(corner_temp, corner_vdd)
    channel.record()
    channel.set_threshold(5.0)
    offset = tester.residual(result.code)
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
