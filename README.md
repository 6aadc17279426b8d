# umbrawire_readout

One readout channel for a multiwire proportional chamber on IHP SG13G2 at 1.2 V. A regulated
common-gate preamplifier takes the anode-wire current at low impedance, a second one on a dummy
input gives the reference side, and a pseudo-differential shaper and differential amplifier form
the pulse. A non-linear baseline restorer integrates small drifts away while its first stage clips
on real pulses, so they stay unipolar. A discriminator with hysteresis gives a CMOS pulse, and a
5-bit current-steering DAC trims its offset once in production. The channel is designed for
5000 e rms at 56 pF of detector capacitance.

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

## Results

All figures are from the schematic (transistors with junction areas and estimated wire loads),
made by `.ci/run` on a clean clone of commit fd5f540 on 2026-12-22, which ran the tests and
`signoff run signoff/channel.toml` in 6 minutes 8 seconds on 8 cores. A range is over the detector
capacitances or mismatch samples that the row names. The slow and fast columns are ss_cold (ss,
1.14 V, −20 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, pulses for 20 fC at 56 pF | exactly 1 | 1 | | | hit |
| function_corners, pulses for 20 fC at 0, 56, 100 pF | exactly 1 | 1 | 1 | 1 | hit |
| enc, ENC at 56 pF | ≤ 5000 e | 3756 e | 3334 e | 4380 e | noise |
| enc_stretch | ≤ 3500 e (stretch) | 3756 e, missed | 3334 e | 4380 e, missed | noise |
| peaking_time, 50 fC at 56 pF | 8 to 20 ns | 14.5 ns | 15.4 ns | 13.6 ns | pulse |
| pulse_width, 150 fC at 0, 56, 100 pF | ≤ 80 ns | 26.5 to 26.9 ns | 29.2 to 29.9 ns | 24.9 to 25.6 ns | pulse |
| power, references included | ≤ 3 mW at tt | 2.62 mW | | | power |
| baseline_shift, twenty 50 fC at 5 MHz | ≤ 0.5 fC | 0.024 to 0.051 fC | 0.027 to 0.062 fC | 0.069 to 0.105 fC | rate |
| rate_pulses | exactly 20 | 20 | 20 | 20 | rate |
| preamp_phase_margin at 100 pF | ≥ 55° | 65.6° | 71.0° | 70.9° | preamp_loop |
| preamp_stability at 0 and 56 pF | ≥ 45° | 61.6° to 104.0° | 65.7° to 104.6° | 66.3° to 106.0° | preamp_loop |
| blr_phase_margin, differential mode | ≥ 60° | 88.2° | 88.1° | 88.5° | blr_loop |
| startup_settle, 5 samples | ≤ 1000 µs | 505 to 642 µs | 349 to 542 µs | 666 to 787 µs | startup |
| startup_hit, 5 samples | exactly 1 | 1 | 1 | 1 | startup |
| trimmed_offset, 40 samples | ≤ 0.5 fC | 0.15 fC | 0.29 fC | 0.45 fC | trim |
| trim_range, 3σ share of the range, 40 samples | −1 to 1 | −0.76 to 0.67 | −0.74 to 0.56 | −0.79 to 0.79 | trim |
| untrimmed_offset, σ, 40 samples | reported | 1.09 fC | 0.98 fC | 1.24 fC | trim |
| model_agreement | ≤ 10% | not built | | | model |
| dummy_balance, signal less dummy output current (the project's row) | −1 to 1 µA | −0.43 µA | −0.32 µA | −0.72 µA | preamp_balance |

An empty cell is a corner that the row does not name. The trimmed offset is the threshold's
distance from 5 fC at the corner, with the code found once at 27 C and 1.2 V. Rows still open are
in `signoff/pending`, which CI prints.

## Getting started

You need ngspice 45 with its shared library, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
numpy, scipy and pytest (`requirements.txt`), and the sign-off command `signoff`. The project
cannot sign off without `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, one 20 fC hit at the typical corner:

    signoff sim signoff/channel.toml hit --corner tt

Run the tests of the measurements and the tester procedure:

    python3 -m pytest

`make bench BENCH=pulse CORNER=ss_cold` runs any one bench at one corner, and `make signoff` runs
the whole sign-off. `.ci/run` installs what it needs, runs the tests and then `signoff run` on each
configuration in `signoff/`.

## Pins

| Pin | Direction | Use |
|---|---|---|
| in | input | chamber anode wire; the detector current flows out of it |
| in_ref | input | dummy input, 10 pF to ground on the bench |
| out | output | CMOS discriminator pulse, drives a kit buffer and 50 fF |
| vth_p, vth_n | input | differential threshold around 0.7 V, 16 mV for 5 fC at tt |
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
same sample, driven by that pulse scaled to the test charge, is then searched: codes 0 and 31 must
bracket the 5 fC threshold, the range ends are measured at 12 fC, and a binary search finds the
code. The code is held and the threshold is measured again at the corner's temperature and supply.
In the CI run above, with eight samples at once, the printed `cpu_s` was 15.6 to 26.0 s, and an
earlier CI run of commit 1427c29 printed up to 35.2 s. Run alone, one sample (tt, seed 40) took
16.2, 20.3 and 28.7 s in three runs on the same machine. A sample is meant to take under 30 s, so
this stays open in `signoff/pending` as `trim_cpu`.

## Layout

```
circuits/     one subcircuit a block, and the channel top
benches/      sign-off decks; benches/blocks/ holds the block benches
readout/      measurements, the tester procedure and the trim bench
tests/        pytest tests; tests/cases/ holds inputs that the project wrote
signoff/      sign-off configuration, locked limits and the pending list
doc/          design review and design notes
```
