"""Model bench: block runs, fitted model, model against transistors."""
import json
import os
import sys
from pathlib import Path

import numpy as np

from .model_fit import (at_frequency, clip_level, fit_decay, fit_response, input_impedance, peak_error_pct,
                        pulse_peak, tail_residual_pct)
from .ngspice import started
from .spice import ROOT, channel_model, kit_osdi
from .trim_bench import environment, project_text
from .waveform import MeasurementError

HIT = 200e-9
STEP = 20e-6

# Bands of the fits: the preamplifier's up to where the shaper has cut the signal by 20 dB, the
# others to 150 MHz, above which the cascoded shaper's own parasitic poles leave the fitted form
PREAMP_BAND = (100e3, 60e6)
SHAPER_BAND = (10e3, 150e6)
DIFFAMP_BAND = (10e3, 150e6)
IMPEDANCE_AT = 1e6
INDUCTANCE_AT = 30e6

# Restorer runs: the deck's step current, and a 2 us burst to some five clip levels
STEP_CURRENT = 0.25e-6
BURST = 2e-6
BURST_CLIPS = 5.0
CLIP_GUESS = 0.07

# Discriminator of the model: the tanh's input step, a design choice and not a fit
V_STEP = 0.5e-3


def log(line):
    print(f"model bench: {line}", file=sys.stderr)


class Bench:
    """One ngspice session for the block runs, the model and the transistor channel."""

    def __init__(self, folder, header, netlist, detector):
        try:
            model = channel_model()
        except FileNotFoundError as error:
            raise MeasurementError(str(error)) from None
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.detector = detector
        self.session = started(kit_osdi() + [model], ROOT)

    def load(self, name, lines):
        """Write a deck into the run's folder and load it."""
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        self.session.load(path)

    def transistor_deck(self, name, bench):
        title, _, body = project_text(f"benches/model/{bench}").partition("\n")
        self.load(name, [title, f".include {self.header}", f".include {self.netlist}", f".param cdet={self.detector:.6g}", body])

    def transient(self, command):
        lines = self.session.command(command)
        if any("transient op" in line.lower() for line in lines):
            raise MeasurementError(f"'{command}': the operating point came from a pseudo-transient")


def fit_chain(bench):
    """Preamplifier, shaper and differential amplifier from the chain's response at 56 pF."""
    bench.transistor_deck("chain.cir", "chain.sp")
    bench.session.command("ac dec 40 10k 2g")
    vector = bench.session.complex_vector
    frequency = vector("frequency").real
    pad = vector("in")
    preamp = vector("vsignal#branch")
    shaper = vector("shaped_p") - vector("shaped_n")
    diffamp = vector("amplified_p") - vector("amplified_n")

    # Read the input resistance, then fit the rest of the preamplifier's response
    impedance = input_impedance(frequency, pad, bench.detector)
    r_in = float(at_frequency(frequency, impedance, IMPEDANCE_AT).real)
    l_in = float(at_frequency(frequency, impedance, INDUCTANCE_AT).imag / (2 * np.pi * INDUCTANCE_AT))
    if not 1 < r_in < 1000 or not 0 <= l_in < 1e-6:
        raise MeasurementError(f"input impedance {r_in:.4g} Ohm and {1e9 * l_in:.4g} nH is not plausible")
    s = 2j * np.pi * frequency
    input_pole = 1 / (1 + s * r_in * bench.detector + s * s * l_in * bench.detector)
    preamp_fit, preamp_error = fit_response(frequency, preamp / input_pole, [], [1e-9], PREAMP_BAND)
    shaper_fit, shaper_error = fit_response(frequency, shaper / preamp, [66e-9], [21e-9, 3.5e-9, 1.8e-9], SHAPER_BAND)
    diffamp_fit, diffamp_error = fit_response(frequency, diffamp / shaper, [620e-9], [360e-9, 4.7e-9], DIFFAMP_BAND)
    log(f"input {r_in:.2f} Ohm, {1e9 * l_in:.2f} nH; fit errors preamplifier {100 * preamp_error:.1f}%, "
        f"shaper {100 * shaper_error:.1f}%, differential amplifier {100 * diffamp_error:.1f}%")

    poles = sorted(shaper_fit.poles, reverse=True)
    return dict(r_in=r_in, l_in=l_in, gain=preamp_fit.gain, tau_preamp=preamp_fit.poles[0],
                r_shaper=shaper_fit.gain, tau_shaper1=poles[0], tau_shaper2=poles[1], tau_shaper3=poles[2],
                tau_tail=shaper_fit.zeros[0],
                gain_diffamp=diffamp_fit.gain, tau_diffamp1=max(diffamp_fit.poles), tau_diffamp2=min(diffamp_fit.poles),
                tau_zero=diffamp_fit.zeros[0]), dict(preamp=preamp_error, shaper=shaper_error, diffamp=diffamp_error)


def fit_restorer(bench):
    """Restorer time constant from a small step, clip level from a burst well beyond the clip."""
    bench.transistor_deck("restorer_step.cir", "restorer_step.sp")
    bench.transient(f"tran 0.2u {STEP + 800e-6:.6g} 0 0.5u")
    time = bench.session.vector("time")
    signal = bench.session.vector("amplified_p") - bench.session.vector("amplified_n")
    tau, start, _, error = fit_decay(time, signal, STEP)
    transresistance = start / STEP_CURRENT
    log(f"restorer: step {1000 * start:.2f} mV, tau {1e6 * tau:.1f} us, worst error {1000 * error:.3f} mV")

    # Burst to about five clip levels
    burst = BURST_CLIPS * CLIP_GUESS / transresistance
    # One alterparam a parameter: ngspice takes only the first of a list
    bench.session.command("alterparam imbalance=0")
    bench.session.command(f"alterparam burst={burst:.6g}")
    bench.session.command("reset")
    bench.transient(f"tran 0.02u {STEP + BURST + 6 * tau:.6g} 0 0.2u")
    time = bench.session.vector("time")
    signal = bench.session.vector("amplified_p") - bench.session.vector("amplified_n")
    v_clip, shift = clip_level(time, signal, STEP, STEP + BURST, tau)
    log(f"restorer: burst {1e6 * burst:.2f} uA, {1000 * transresistance * burst:.0f} mV, shift {1000 * shift:.3f} mV, "
        f"clip {1000 * v_clip:.1f} mV")
    return dict(tau_restorer=tau, v_clip=v_clip), dict(restorer_mv=1000 * error, restorer_burst_shift_mv=1000 * shift)


def model_cards(parameters, vdd):
    front = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return [f".model front front_end {front}", f".model comparator discriminator vdd={vdd:.6g} v_step={V_STEP:.6g}"]


def run_model(bench, cards):
    """The model's 50 fC pulse at 56 pF."""
    title, _, body = project_text("benches/model/model_pulse.sp").partition("\n")
    (bench.folder / "model.inc").write_text("* Fitted model of this run\n" + "\n".join(cards) + "\n")
    bench.load("model_pulse.cir", [title, f".include {bench.folder / 'model.inc'}", f".param cdet={bench.detector:.6g}", body])
    bench.transient("tran 0.1n 1.4u 0 0.5n")
    return bench.session.vector("time"), bench.session.vector("shaped")


def run_transistors(bench):
    """The transistor channel's 50 fC pulse at 56 pF."""
    bench.transistor_deck("channel_pulse.cir", "channel_pulse.sp")
    bench.transient("tran 0.2n 1.4u 0 1n")
    time = bench.session.vector("time")
    return time, bench.session.vector("xchannel.amplifiedp") - bench.session.vector("xchannel.amplifiedn")


def main():
    folder = Path(environment("DIR"))
    header, netlist = environment("HEADER"), environment("NETLIST")
    vdd = float(environment("VDD"))
    detector = float(environment("CDET"))
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {1e12 * detector:g} pF")
    bench = Bench(folder, header, netlist, detector)

    # Fit the blocks
    parameters, errors = fit_chain(bench)
    restorer, restorer_errors = fit_restorer(bench)
    parameters.update(restorer)
    errors.update(restorer_errors)
    cards = model_cards(parameters, vdd)
    (folder / "model.json").write_text(json.dumps(dict(parameters=parameters, fit=errors, vdd=vdd, v_step=V_STEP), indent=2) + "\n")

    # Compare the model with the transistors
    model_time, model_signal = run_model(bench, cards)
    model_peak, _ = pulse_peak(model_time, model_signal, HIT)
    model_tail = tail_residual_pct(model_time, model_signal, HIT)
    log(f"model: peak {1000 * model_peak:.2f} mV, tail residual {model_tail:.3f}%")
    channel_time, channel_signal = run_transistors(bench)
    channel_peak, _ = pulse_peak(channel_time, channel_signal, HIT)
    channel_tail = tail_residual_pct(channel_time, channel_signal, HIT)
    log(f"transistors: peak {1000 * channel_peak:.2f} mV, tail residual {channel_tail:.3f}%")
    np.savetxt(folder / "pulses.txt", np.column_stack([channel_time, channel_signal]), header="time transistors")
    np.savetxt(folder / "model_pulse.txt", np.column_stack([model_time, model_signal]), header="time model")

    print(f"peak_error_pct = {peak_error_pct(model_peak, channel_peak):.4f}")
    print(f"model_peak_mv = {1000 * model_peak:.4f}")
    print(f"transistor_peak_mv = {1000 * channel_peak:.4f}")
    print(f"model_tail_residual_pct = {model_tail:.4f}")
    print(f"transistor_tail_residual_pct = {channel_tail:.4f}")
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    for name, value in errors.items():
        print(f"fit_error_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"model bench: {error}")
