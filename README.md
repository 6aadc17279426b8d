# umbrawire_readout

One readout channel for a multiwire proportional chamber on IHP SG13G2 at 1.2 V. A regulated
common-gate preamplifier takes the anode-wire current at low impedance, a second one on a dummy
input gives the reference side, and a pseudo-differential shaper and differential amplifier form
the pulse. The shaper's pole-zero pair cancels the fast part of the chamber's ion tail and the
differential amplifier's pair its slow part, so the pulse is unipolar. A non-linear baseline
restorer of three differential stages integrates small drifts away: a first stage that clips on
real pulses, a differential integrator on two hold nodes whose mean a common-mode loop holds, and
a degenerated transconductor that returns a correction current for the hold nodes' difference to
the shaper's outputs. A discriminator with input,
threshold and cross-coupled pairs gives a CMOS pulse, and a 5-bit current-steering DAC trims its
offset once in production. The channel is designed for 5000 e rms at 56 pF of detector capacitance.

```
  in ──► preamp ──┐                        ┌──────────── blr ◄────────────┐
 (cdet)           ├──► shaper ──► (fb) ────┴──► diffamp ──┬───────────────┘
 in_ref ─► preamp ┘    pole/zero                R-RC      │
 (cref)                                                    ▼
                               vth_p, vth_n ──► discriminator ──► out
                               trim0..trim4 ──► trimdac ──┘
```

Every block is a hand-written SPICE subcircuit on sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim,
one a file under `circuits/`. `circuits/channel.spice` wires them together and holds nothing else.
The discriminator and the trim DAC are drawn by `layout/core.py`; the other four blocks are
schematics with estimated wire loads. A Verilog-A model of the channel (`model/channel.va`) is
fitted at each corner from block runs on transistors, and carries the threshold and rate scans.

The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum, its
source and its run, and the plots of the pulse, the noise, the scans and the trim.

## Results

All figures below come from `.ci/run` on a clean clone of commit a409ff0 on 2026-12-24, with an
empty HOME, which built the model and the layouts, ran the 488 tests and `signoff run` on the
three configurations in 16 min 16 s on 8 cores. All three ended in SIGNOFF PASS. The channel's
benches simulate the discriminator and the DAC as extracted from their layouts (capacitance only)
and the other blocks as schematics, so the Source column says "extraction" where a row depends on
those two cells and "schematic" where it does not. signoff prints every channel row as "on the
schematic", because the channel is a configuration of kind models; the netlists it simulated hold
the extracted subcircuits. A range is over the detector capacitances or mismatch samples that the
row names. The slow and fast columns are ss_cold (ss, 1.14 V, −20 C, passives wcs) and ff_hot (ff,
1.26 V, 85 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| function_typical, pulses for 20 fC at 56 pF | exactly 1 | 1 | | | hit | extraction |
| function_corners, pulses for 20 fC at 0, 56, 100 pF | exactly 1 | 1 | 1 | 1 | hit | extraction |
| enc, ENC at 56 pF | ≤ 5000 e | 3593 e | 3179 e | 4148 e | noise | extraction |
| enc_stretch | ≤ 3500 e (stretch) | 3593 e, missed | 3179 e | 4148 e, missed | noise | extraction |
| peaking_time, 50 fC at 56 pF | 8 to 20 ns | 12.5 ns | 12.3 ns | 12.9 ns | pulse | extraction |
| pulse_width, 150 fC at 0, 56, 100 pF | ≤ 80 ns | 35.4 to 35.8 ns | 37.7 to 38.6 ns | 34.6 to 35.3 ns | pulse | extraction |
| power, references included | ≤ 3 mW at tt | 2.67 mW | | | power | extraction |
| baseline_shift, twenty 50 fC at 5 MHz | ≤ 0.5 fC | 0.264 to 0.286 fC | 0.132 to 0.144 fC | 0.425 to 0.449 fC | rate | extraction |
| rate_pulses | exactly 20 | 20 | 20 | 20 | rate | extraction |
| preamp_phase_margin at 100 pF | ≥ 55° | 60.7° | 65.0° | 67.2° | preamp_loop | schematic |
| preamp_stability at 0 and 56 pF | ≥ 45° | 57.7° to 103.9° | 61.1° to 104.6° | 63.1° to 105.9° | preamp_loop | schematic |
| blr_phase_margin, differential mode | ≥ 60° | 88.9° | 89.0° | 89.0° | blr_loop | schematic |
| startup_settle, 5 samples | ≤ 1000 µs | 46 to 477 µs | 115 to 479 µs | 248 to 460 µs | startup | extraction |
| startup_hit, 5 samples | exactly 1 | 1 | 1 | 1 | startup | extraction |
| trimmed_offset, 40 samples | ≤ 0.5 fC | 0.15 fC | 0.15 fC | 0.31 fC | trim | extraction |
| trim_range, 3σ share of the range, 40 samples | −1 to 1 | −0.71 to 0.83 | −0.66 to 0.74 | −0.76 to 0.94 | trim | extraction |
| untrimmed_offset, σ, 40 samples | reported | 1.22 fC | 1.11 fC | 1.37 fC | trim | extraction |
| model_agreement, model against transistors, 50 fC peak at 56 pF | ≤ 10% | 0.21% | 1.35% | 1.10% | model | model and extraction |
| dummy_balance, signal less dummy output current (project row) | −1 to 1 µA | −0.43 µA | −0.32 µA | −0.72 µA | preamp_balance | schematic |
| unipolar_pulse, undershoot after 150 fC at 0, 56, 100 pF (project row) | ≤ 10% | 6.06 to 6.80% | 6.08 to 6.92% | 6.13 to 6.74% | pulse | extraction |
| double_pulse, 20 fC 80 ns after 150 fC at 0, 56, 100 pF (project row) | exactly 2 | 2 | 2 | 2 | double_pulse | extraction |
| double_pulse_60, the same 60 ns after (project row) | exactly 2 | 2 | 2 | 2 | double_pulse | extraction |
| double_pulse_50, the same 50 ns after (project row, stretch) | exactly 2 | 2 | 2 | 2 | double_pulse | extraction |
| blr_common_margin, restorer's common-mode loop (project row) | ≥ 60° | 84.1° | 84.9° | 84.9° | blr_common_loop | schematic |
| startup_clean, output rises while the baseline settles, 5 samples (project row) | ≤ 1 | 0 | 0 | 0 to 1 | startup | extraction |
| tail_residual, model's deviation 200 ns to 1 µs after 50 fC, share of the peak (project row) | ≤ 0.1% | 0.085% | 0.087% | 0.076% | model | model |
| power_corners, power at every corner (project row, reported) | none | 2.67 mW | 2.32 mW | 3.02 mW | power | extraction |

An empty cell is a corner that the row does not name. The trimmed offset is the threshold's
distance from 5 fC at the corner, with the code found once at 27 C and 1.2 V. The restorer's loop
time constant is 124, 122 and 116 µs at tt, ss_cold and ff_hot (blr_loop, schematic), and the
differential amplifier's DC gain, which sets it, is 2.18, 2.22 and 2.09 (the model bench's fit to the
schematic), both in that run. Three faults
are planted (`tests/faults/`), and all three were caught in that run: a decimal slip in the
preamplifier's sink degeneration fails enc, the shaper's tail-cancelling capacitor drawn at twice
its length moves the model's tail residual and fails tail_residual, and every DAC switch wired to
the other output fails lvs. The specification bounds power at tt only; at ff_hot (1.26 V) the
channel takes 3.02 mW. One start-up sample's output, at ff_hot, rose once while its baseline settled in that run, which startup_clean allows; ignore the output until the start-up time has passed (datasheet, Start-up).
Items still open are in `signoff/pending`, which CI prints.

The drawn cells are signed off on their own, with their extracted netlists, in the same run:

| Cell | Size | Area | Wiring | Row | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| discriminator | 59.46 × 94.01 µm | 5590 µm² | 364 fF | trip pulses (delay, width) | 1 (9.7 ns, 43.8 ns) | 1 (9.8 ns, 43.9 ns) | 1 (9.8 ns, 44.1 ns) | SIGNOFF PASS |
| trimdac | 48.76 × 77.46 µm | 3777 µm² | 360 fF | smallest step, 40 samples | 0.88 LSB | 0.86 LSB | 0.89 LSB | SIGNOFF PASS |

The DAC's mean step is 289 to 302 nA, 0.29 fC at the threshold (dac bench, extraction, same run). The block benches were also run at
four crossings of the supply, temperature and passive ranges that no sign-off corner covers;
`doc/crossings.md` gives every figure and the run that made it (run E for the shaper, rate, start-up
and trim of this design, run D for its preamplifier and restorer, run C for its discriminator).

![Discriminator layout](doc/discriminator_layout.png) ![Trim DAC layout](doc/trimdac_layout.png)

The pictures are written from the GDS by `layout/picture.py` (`make pictures`).

The sign-off's DRC runs the kit's KLayout deck, which does not report the Metal space beside wide
lines (M1.e, M1.f and the same rules of Metal2 and Metal3) on these cells (design notes, Layout).
`layout/spacing.py` measures those rules, and the tests run it on both cells.

## Model and records

`make model` compiles `model/channel.va` with OpenVAF. The `model` bench (`readout/model_bench.py`)
runs the chain's AC response, a small step and a clipping burst of the restorer on transistors at
each corner, fits the model's gain, poles, zeros, loop time constant and clip level to them, and
compares the model's 50 fC pulse at 56 pF with the transistor channel's. The fitted parameters
stay in the run's own folder (`model.json`, `model.inc`).

The records below are too long for CI. Each writes small CSV and PNG files under `doc/` whose
first line or metadata names the script and the commit that made them: afacc26 for the rate scan
and 53b62ce, the earlier design with a bipolar pulse, for the S-curves and the ENC curve, which
come again with the noise work.

| Target | Record | Run time on this machine |
|---|---|---|
| `make scurves` | S-curves at 5, 10 and 20 fC and noise counts with no charge, on the model with the noise bench's rms at its input (D4 of the design review) | 14 min, 3 cores |
| `make ratescan` | Poisson trains of 50 fC hits from 100 kHz to 10 MHz on the model: efficiency, baseline shift and spread | 4 min, 3 cores |
| `make enccurve` | ENC against detector capacitance, 0 to 150 pF, noise bench | 10 min, 1 core |
| `make plots TRIM=...` | shaped pulse at three corners, offset before and after trim, from a sign-off run | 1 min |
| `make datasheet SIGNOFF_OUT=... RUN=...` | the datasheet's tables, from a whole sign-off run and the records | seconds |

At the specified 5 fC threshold the channel counts noise: the threshold is 2.1 times the noise at
the discriminator input at tt (15.7 mV against 7.55 mV rms, pulse and noise benches in CI a409ff0, schematic and
extraction).
On the earlier design the model counted 1.6 to 9.4 MHz of noise pulses with no charge, within a
factor of 0.64 to 0.89 of the Rice estimate (`make scurves` on 53b62ce, model; datasheet, Noise and
threshold).

## Getting started

You need ngspice 45 with its shared library, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with numpy, scipy, pytest, matplotlib and klayout (`requirements.txt`), KLayout's Python module
in `$PYTHON_EXE`, Magic, Netgen, and the sign-off command `signoff`. The project cannot sign off without `signoff`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

Compile the model and draw the discriminator and the trim DAC into `build/` before any bench
that uses them:

    make model layout

Run the main job, one 20 fC hit at the typical corner:

    signoff sim signoff/channel.toml hit --corner tt

Run the tests of the measurements, the tester procedure and the drawn cells' wide-line spacing
(after `make layout`):

    python3 -m pytest

`make bench BENCH=pulse CORNER=ss_cold` runs any one bench at one corner, `make crossings` runs the
block benches at the range crossings, and `make signoff` runs the whole sign-off. `.ci/run` installs
what it needs, draws the layouts, runs the tests and then `signoff run` on each configuration in
`signoff/`: `channel.toml` (the whole channel and its model, kind models), `discriminator.toml`
and `trimdac.toml` (the drawn cells alone, kind analog).

## Pins

| Pin | Direction | Use |
|---|---|---|
| in | input | chamber anode wire; the detector current flows out of it |
| in_ref | input | dummy input, 10 pF to ground on the bench |
| out | output | CMOS discriminator pulse, drives a kit buffer and 50 fF |
| vth_p, vth_n | input | differential threshold around 0.7 V, 15.7 mV for 5 fC at tt and 56 pF (pulse bench, CI a409ff0) |
| trim0 to trim4 | input | trim code, CMOS levels, held by the tester |
| vdd, vss | supply | 1.14 to 1.26 V |

Each bias pin takes a reference current into a diode-connected transistor. The bench feeds them
from the vdd source, so the power figure counts them.

| Bias pin | Current | Block |
|---|---|---|
| ib_pre | 10 µA | signal preamplifier, booster load (1.1 mA booster) |
| ib_pre_cg | 5 µA | signal preamplifier, common-gate branch and input sink |
| ib_ref | 2.5 µA | dummy preamplifier, booster load (a quarter of the signal's) |
| ib_ref_cg | 5 µA | dummy preamplifier, common-gate branch and input sink |
| ib_shaper | 5 µA | shaper |
| ib_diffamp | 5 µA | differential amplifier |
| ib_blr | 5 µA | baseline restorer |
| ib_disc | 10 µA | discriminator |
| ib_hyst | 5 µA | hysteresis current |
| ib_dac | 5 µA | trim DAC |

## Trim

The tester procedure is `readout/tester.py`, and `readout/trim_bench.py` runs it on transistors as
the `trim` bench. For each mismatch sample it records the channel's 50 fC pulse at the discriminator
input, with its baseline, at 27 C and 1.2 V and at the corner. A second discriminator and DAC of the
same sample, driven through 16.5 kΩ (the differential amplifier's output resistance) by that pulse
scaled to the test charge, is then searched: codes 0 and 31 must bracket the 5 fC threshold, the
range ends are measured at 12 fC, and a binary search finds the code. The code is held and the
threshold is measured again at the corner's temperature and supply.

A 5 fC pulse trips the discriminator only with an overdrive of about a third of its height, and
that overdrive scales with the channel's gain, which falls by 12 to 19% from 27 C to 85 C at ff_hot
(trim bench on 3babe3b, extraction). A
resistor between the trim nodes therefore scales the threshold by 0.68, so the cancellation
follows the gain instead of holding a fixed voltage (see the design notes).

Every run below simulates the extracted discriminator and DAC with the schematic chain.

| Corner | Worst trimmed offset, 40 samples | 3σ share of the range | Untrimmed σ | Seed draw |
|---|---|---|---|---|
| tt | 0.15 fC | −0.71 to 0.83 | 1.22 fC | CI a409ff0, default seeds |
| ss_cold | 0.15 fC | −0.66 to 0.74 | 1.11 fC | CI a409ff0, default seeds |
| ff_hot | 0.31 fC | −0.76 to 0.94 | 1.37 fC | CI a409ff0, default seeds |
| tt | 0.15 fC | −0.73 to 0.64 | 1.11 fC | `signoff sim signoff/channel.toml trim --samples 40 --seed 2` on a17a18e |
| ss_cold | 0.19 fC | −0.69 to 0.57 | 1.01 fC | same |
| ff_hot | 0.34 fC | −0.78 to 0.73 | 1.23 fC | same |

The CI draw is not the earlier CI runs' draw of the same seeds. ngspice hands out mismatch values
in netlist order, and since the Metal1 spacing change of the layout Magic lists the discriminator's
devices in another order. On this draw the 3σ share reaches 0.83 at tt and 0.94 at ff_hot, beyond
the ±0.8 that this design aims at and, at ff_hot, the plan's ±0.9, inside the row's ±1
(`trim_range_budget` in the pending list). On the second draw the worst trimmed offset at ff_hot
(0.34 fC) and the 3σ share there (−0.78) meet the 0.4 fC and ±0.8, as well as the rows' 0.5 fC
and ±1. The trim at the hot crossings, on the seed 1 draw of an earlier layout, is in
`doc/crossings.md` (run E).

In the CI run of a409ff0 the printed `cpu_s` of a sample was 38.9 to 60.3 s, with eight samples at once on
the extracted netlists. That is above the plan's 15 to 35 s, and it is listed as `trim_cpu`: a
search step of the extracted cells costs 1.2 to 1.5 s, and three recorded attempts to cut it are
in the design notes.

## Layout

```
circuits/     one subcircuit a block, and the channel top
model/        the Verilog-A model of the channel
benches/      sign-off decks; benches/blocks/ holds the block benches, benches/model/ the model bench's
readout/      measurements, the tester procedure, the trim and model benches and the record scripts
tests/        pytest tests; tests/cases/ holds inputs that the project wrote
layout/       the layout script of the discriminator and the trim DAC, its picture writer and the
              wide-line spacing check
crossings/    the configuration of the range crossings, outside CI
signoff/      sign-off configurations, locked limits and the pending list
doc/          datasheet, design review, design notes, crossings, records and plots
```
