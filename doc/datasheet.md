# umbrawire_readout datasheet

umbrawire_readout is one readout channel for an anode wire of a multiwire proportional chamber, on
IHP SG13G2 at 1.2 V. A regulated common-gate preamplifier takes the chamber current at 23 to 28 Ω
(the model's fit at 1 MHz, CI a409ff0),
and a second preamplifier on a dummy input gives the reference side of a pseudo-differential
chain. The shaper converts both currents to a differential voltage and cancels the fast part of
the chamber's ion tail with one pole and zero, and the differential amplifier adds gain and a
second pole and zero that cancel the slow part, so the pulse is unipolar. A non-linear baseline
restorer of three differential stages senses the differential amplifier's output and returns a
correction current to the shaper's outputs: a first stage that clips, a differential integrator on
two hold nodes whose mean a common-mode loop holds, and a degenerated transconductor on the hold
nodes' difference. Because the first stage clips, a real pulse feeds the integrator only its
clipped area, and the baseline stays put at high rates (the clip level is in the model table below).A
discriminator with input, threshold and cross-coupled pairs gives a CMOS pulse, and a 5-bit DAC
trims its offset once in production.

```
  in ──► preamp ──┐                        ┌──────────── blr ◄────────────┐
 (cdet)           ├──► shaper ──► (fb) ────┴──► diffamp ──┬───────────────┘
 in_ref ─► preamp ┘    pole/zero                R-RC      │
 (cref)                                                    ▼
                               vth_p, vth_n ──► discriminator ──► out
                               trim0..trim4 ──► trimdac ──┘
```

The channel has no logic. You hold the trim code on five pins and the threshold on two, and the
channel needs no clock, reset or configuration.

## Using the channel

Feed each bias pin its reference current, set the differential threshold around 0.7 V on vth_p
and vth_n, and hold the trim code that the tester found. The threshold for 5 fC of chamber charge
is 5/50 of the differential peak that a 50 fC chamber pulse gives at the discriminator input
(15.7 mV at tt and 56 pF, pulse bench in CI a409ff0, schematic and extraction). Charges in this datasheet are chamber charges: the charge of a
1/(t + 1.5 ns) current over its first 1 µs. The current runs on after that, as a chamber's ion tail does. Only about a third of it arrives within the peaking
time, so the noise quoted as ENC for a delta charge (0.51 to 0.66 fC, noise bench in CI a409ff0, schematic and extraction) is
some four times smaller than the same noise in chamber charge (2.0 to 2.8 fC for the earlier
bipolar design, `make scurves` on 53b62ce).

## Pins

| Pin | Direction | Use |
|---|---|---|
| in | input | anode wire; the detector current flows out of it |
| in_ref | input | dummy input, 10 pF to ground |
| out | output | CMOS discriminator pulse, for a kit buffer and 50 fF |
| vth_p, vth_n | input | differential threshold around 0.7 V, through 200 Ω or less |
| trim0 to trim4 | input | trim code, CMOS levels, trim0 the least significant |
| vdd, vss | supply | 1.14 to 1.26 V |

## Bias currents

Each bias pin takes its reference current into a diode-connected transistor, and every current
source in the channel is a mirror of one of them. The supply power below includes these currents.

| Pin | Current | Block |
|---|---|---|
| ib_pre | 10 µA | signal preamplifier, booster load |
| ib_pre_cg | 5 µA | signal preamplifier, common-gate branch and input sink |
| ib_ref | 2.5 µA | dummy preamplifier, booster load |
| ib_ref_cg | 5 µA | dummy preamplifier, common-gate branch and input sink |
| ib_shaper | 5 µA | shaper |
| ib_diffamp | 5 µA | differential amplifier |
| ib_blr | 5 µA | baseline restorer |
| ib_disc | 10 µA | discriminator |
| ib_hyst | 5 µA | discriminator, cross-coupled pair |
| ib_dac | 5 µA | trim DAC |

## Electrical characteristics

Min and max are over the corners tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.14 V, −20 C, passives wcs)
and ff_hot (ff, 1.26 V, 85 C, passives bcs), and over the detector capacitances or mismatch
samples that the conditions name. Typ is the tt value (the median where tt has several). A
single value in the Typ column holds at every corner. The Source column says what was simulated:

- schematic and extraction: the whole channel on transistors, with the discriminator and the
  trim DAC as extracted from their layouts (capacitance only) and the other four blocks as
  schematics with estimated wire loads;
- schematic: the blocks as schematics;
- extraction or layout: the drawn cell alone;
- model: the Verilog-A model of the channel, with parameters fitted at the same corner.

The Run column names the run: CI is `.ci/run` on a clean clone of the commit given, and the other
names are the make targets that write the records under `doc/`, with the commit that they ran on.
The limits are the specification's, except those marked as the plan's or the project's.

<!-- Begin of the generated table: characteristics -->
<!-- Written by readout/datasheet.py from the sign-off run of CI a409ff0 and the records in doc/; edit the script, not the table -->

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Output pulses for one 20 fC hit | 0, 56 and 100 pF |  | 1 |  |  | 1 | schematic and extraction | CI a409ff0 |
| Output pulses for one 150 fC hit | 0, 56 and 100 pF; a 1 pC hit gives 2 (Pulse shape) |  | 1 |  |  |  | schematic and extraction | CI a409ff0 |
| Peaking time at the discriminator input | 50 fC, 56 pF | 12.3 | 12.5 | 12.9 | ns | 8 to 20 | schematic and extraction | CI a409ff0 |
| Gain at the discriminator input, differential | 50 fC, 0 to 100 pF | 2.30 | 3.11 | 3.56 | mV/fC |  | schematic and extraction | CI a409ff0 |
| Output pulse width | 150 fC, 0 to 100 pF | 34.6 | 35.7 | 38.6 | ns | at most 80 | schematic and extraction | CI a409ff0 |
| Undershoot after the pulse, share of its peak | 150 fC, 0 to 100 pF | 6.1 | 6.2 | 6.9 | % | at most 10 (project) | schematic and extraction | CI a409ff0 |
| Output pulses for 150 fC, then 20 fC 80 ns later | 0, 56 and 100 pF |  | 2 |  |  | 2 (project) | schematic and extraction | CI a409ff0 |
| Output pulses for 150 fC, then 20 fC 60 ns later | 0, 56 and 100 pF |  | 2 |  |  | 2 (project) | schematic and extraction | CI a409ff0 |
| Output pulses for 150 fC, then 20 fC 50 ns later | 0, 56 and 100 pF |  | 2 |  |  | 2 (project, stretch) | schematic and extraction | CI a409ff0 |
| ENC, delta charge | 56 pF | 3179 | 3593 | 4148 | e rms | at most 5000 (stretch 3500) | schematic and extraction | CI a409ff0 |
| ENC, delta charge | 0 pF | 2151 | 2306 | 2484 | e rms |  | schematic | enccurve 53b62ce |
| ENC, delta charge | 150 pF | 6979 | 8171 | 9638 | e rms |  | schematic | enccurve 53b62ce |
| Noise at the discriminator input | 56 pF | 6.67 | 7.04 | 7.04 | mV rms |  | schematic | scurves 53b62ce |
| Noise in chamber charge | 56 pF | 2.00 | 2.36 | 2.81 | fC rms |  | schematic | scurves 53b62ce |
| Threshold-to-noise ratio at 5 fC | 56 pF | 1.78 | 2.11 | 2.50 |  |  | schematic | scurves 53b62ce |
| Noise count rate at 5 fC | 56 pF, no charge | 1.61e6 | 4.61e6 | 9.40e6 | Hz |  | model | scurves 53b62ce |
| Noise count rate at 5 fC, Rice estimate | 56 pF, from the noise spectrum | 1.91e6 | 5.18e6 | 1.07e7 | Hz |  | schematic | scurves 53b62ce |
| Threshold for a noise rate of 100 kHz | 56 pF | 6.8 | 8.3 | 9.8 | fC |  | model | scurves 53b62ce |
| Threshold for a noise rate of 1 kHz | 56 pF, extrapolated | 9.1 | 11.0 | 12.9 | fC |  | model | scurves 53b62ce |
| S-curve 50% point, 5 fC | 56 pF, threshold in chamber charge | 5.94 | 6.57 | 7.12 | fC |  | model | scurves 53b62ce |
| S-curve width, 5 fC | 56 pF, erf sigma | 1.87 | 1.97 | 2.24 | fC |  | model | scurves 53b62ce |
| S-curve 50% point, 10 fC | 56 pF, threshold in chamber charge | 10.50 | 11.03 | 11.44 | fC |  | model | scurves 53b62ce |
| S-curve width, 10 fC | 56 pF, erf sigma | 1.94 | 2.09 | 2.49 | fC |  | model | scurves 53b62ce |
| S-curve 50% point, 20 fC | 56 pF, threshold in chamber charge | 20.19 | 20.59 | 21.01 | fC |  | model | scurves 53b62ce |
| S-curve width, 20 fC | 56 pF, erf sigma | 2.10 | 2.20 | 2.59 | fC |  | model | scurves 53b62ce |
| Baseline shift after twenty 50 fC hits at 5 MHz | 0 to 100 pF | 0.132 | 0.264 | 0.449 | fC | at most 0.5 | schematic and extraction | CI a409ff0 |
| Output pulses for twenty 50 fC hits at 5 MHz | 0 to 100 pF |  | 20 |  |  | 20 | schematic and extraction | CI a409ff0 |
| Counting efficiency, Poisson 50 fC hits | 1 MHz, 56 pF | 0.969 | 0.969 | 0.977 |  |  | model | ratescan afacc26 |
| Baseline shift, Poisson 50 fC hits | 1 MHz, 56 pF | -0.321 | -0.154 | -0.053 | fC |  | model | ratescan afacc26 |
| Baseline spread, Poisson 50 fC hits | 1 MHz, 56 pF | 0.057 | 0.057 | 0.061 | fC rms |  | model | ratescan afacc26 |
| Counting efficiency, Poisson 50 fC hits | 10 MHz, 56 pF | 0.749 | 0.767 | 0.785 |  |  | model | ratescan afacc26 |
| Baseline shift, Poisson 50 fC hits | 10 MHz, 56 pF | -3.598 | -1.873 | -0.841 | fC |  | model | ratescan afacc26 |
| Baseline spread, Poisson 50 fC hits | 10 MHz, 56 pF | 0.185 | 0.187 | 0.216 | fC rms |  | model | ratescan afacc26 |
| Supply power, bias references included | idle | 2.32 | 2.67 | 3.02 | mW | at most 3 at tt | schematic and extraction | CI a409ff0 |
| Preamplifier loop phase margin | 100 pF | 60.7 | 60.7 | 67.2 | degree | at least 55 | schematic | CI a409ff0 |
| Preamplifier loop phase margin | 0 pF | 103.8 | 103.8 | 105.9 | degree | at least 45 | schematic | CI a409ff0 |
| Preamplifier loop phase margin | 56 pF | 57.7 | 57.7 | 63.1 | degree | at least 45 | schematic | CI a409ff0 |
| Restorer loop phase margin, differential mode | 56 pF | 88.9 | 88.9 | 89.0 | degree | at least 60 | schematic | CI a409ff0 |
| Restorer common-mode loop phase margin | 56 pF | 84.1 | 84.1 | 84.9 | degree | at least 60 (project) | schematic | CI a409ff0 |
| Start-up, baseline within 0.5 fC of its final value | 5 mismatch samples | 46 | 177 | 479 | µs | at most 1000 | schematic and extraction | CI a409ff0 |
| Output pulses for 20 fC after start-up | 5 mismatch samples |  | 1 |  |  | 1 | schematic and extraction | CI a409ff0 |
| Output rises while the baseline settles | 5 mismatch samples | 0 | 0 | 1 |  | at most 1 (project) | schematic and extraction | CI a409ff0 |
| Dummy preamplifier balance | quarter booster current | -0.72 | -0.43 | -0.32 | µA | -1 to 1 | schematic | CI a409ff0 |
| Threshold offset before trim, sigma | 40 mismatch samples | 1.11 | 1.22 | 1.37 | fC |  | schematic and extraction | CI a409ff0 |
| Offset before trim, mean less and plus 3 sigma, share of the trim range | 40 mismatch samples | -0.76 |  | 0.94 |  | -1 to 1 | schematic and extraction | CI a409ff0 |
| Threshold offset after trim, worst sample | 40 mismatch samples | 0.15 | 0.15 | 0.31 | fC | at most 0.5 | schematic and extraction | CI a409ff0 |
| Trim DAC mean step | 40 mismatch samples | 289 | 296 | 302 | nA |  | extraction | CI a409ff0 |
| Trim DAC smallest step, share of the mean | 40 mismatch samples | 0.88 | 0.88 | 0.99 | LSB | at least 0.5 | extraction | CI a409ff0 |
| Discriminator delay, 20 fC-sized pulse over 5 fC |  | 9.7 | 9.7 | 9.8 | ns |  | extraction | CI a409ff0 |
| Discriminator area | drawn |  | 5590 |  | µm² |  | layout | CI a409ff0 |
| Trim DAC area | drawn |  | 3777 |  | µm² |  | layout | CI a409ff0 |
| Model against transistors, peak at 50 fC | 56 pF | 0.21 | 0.21 | 1.35 | % | at most 10 | model against schematic and extraction | CI a409ff0 |
| Tail residual, 200 ns to 1 µs after 50 fC | 56 pF | 0.076 | 0.085 | 0.087 | % of peak | at most 0.1 (plan) | model | CI a409ff0 |

<!-- End of the generated table: characteristics -->

## Noise and threshold

![ENC against detector capacitance](enc_cdet.png)

The noise bench gives the noise at the discriminator input from ngspice's .noise analysis. The
model's threshold scans add noise of that rms at the model's input, as a parallel current and a
series voltage whose densities are fitted to the spectrum, from seeded trrandom sources (the
transistors are silent in a transient run).

The ENC is 3180 to 4150 e at 56 pF (noise bench in CI a409ff0, schematic and extraction). The records of this section, the ENC curve, the
S-curves and the noise counts, were made on 53b62ce, the earlier design with the bipolar pulse,
whose ENC at 56 pF was 3350 to 4390 e; they are made again with the noise work that follows. On
that design the ENC rises by 38 to 56 e/pF above 56 pF (figure above, `make enccurve`; noise
bench, schematic).
In chamber charge this is 2.0 to 2.8 fC rms, because a chamber pulse delivers only about a third
of its charge within the peaking time. The specified 5 fC threshold is therefore only 1.8 (ff_hot)
to 2.5 (ss_cold) times the noise at the discriminator input, and the channel counts noise at
megahertz rates there: 1.6 to 9.4 MHz in the model's scan with no charge (`make scurves` on
53b62ce, as every figure of this section that follows). For fewer than 1 kHz
of noise pulses at every corner, set the threshold to 13 fC or more; the table gives each
corner's thresholds for 100 kHz and 1 kHz. The scan with no charge lies within 0.64 to 0.89 of
the Rice estimate f0·exp(−V²/2σ²) from the noise bench's spectrum, at every threshold that
counted at least 30 pulses, and the 1 kHz thresholds are extrapolated from the scan by the same
form.

Each S-curve drives 200 hits of one charge, 2 µs apart, with the noise on. The 50% points lie 0.2
to 2.1 fC above the charge, since noise on the pulse's top raises its highest point, and the
widths (the erf's sigma) are 1.9 to 2.6 fC, close to the noise in chamber charge. At thresholds
far below the charge the efficiency falls a little, because noise already holds the output high
when the hit arrives.

![S-curves](scurves.png) ![Noise count rate](noise_rate.png)

## Pulse shape

![Shaped pulse at the three corners](pulse_corners.png)

The shaper's pole and zero (zero near 66 ns, pole near 3.5 ns) cancel the fast part of the chamber's
ion tail and the differential amplifier's (zero near 620 ns, pole near 360 ns) its slow part. These
are the netlists' design values; the model bench's fits in CI a409ff0 (model against schematic and
extraction) give zeros of 54 to 79 ns and 523 to 728 ns over the corners. The pairs are placed
against the chamber current as it runs on past 1 µs, over the 4 µs of twenty hits at 5 MHz. The
plot shows the model's and the transistors' 50 fC pulses from the model bench of the same run.

Up to 150 fC a hit gives one output pulse that returns to the baseline with a small undershoot:
the table gives the pulse count and the undershoot after 150 fC, and the double-pulse resolution
at 80 and 60 ns, with 50 ns as a stretch (CI a409ff0). Neither is shown above 150 fC, and a 1 pC
hit at tt and 56 pF gives a second output pulse: after the clipped peak the difference at the
discriminator input undershoots by 169 mV, then rises back in a slow lobe of 14 mV, within 2 mV of
the 5 fC threshold, and the output fires again 164 ns after its first rise, for 97 ns (pulse bench
with the charge set to 1 pC, `signoff sim signoff/channel.toml pulse --corner tt --at qin=1e-12
--at cdet=56e-12` on 5713f05, schematic and extraction). Charges between 150 fC and 1 pC were not
run.

## Rate

The rate scan drives seeded Poisson trains of 50 fC hits at 56 pF on the model, with the
threshold at 5 fC, and counts over at least 1000 hits once the restorer has settled
(`make ratescan` on afacc26, model, as every figure of this section). The efficiency is output
pulses over hits. It is 0.999 at 100 kHz, 0.97 to 0.98 at 1 MHz and 0.75 to 0.79 at 10 MHz,
because hits closer than the output pulse's width merge into one pulse.

The baseline, sampled where no hit came in the 400 ns before, falls as the rate rises: by 0.05 to
0.32 fC at 1 MHz and by 0.8, 1.9 and 3.6 fC at 10 MHz at ss_cold, tt and ff_hot, with a spread of
0.19 to 0.22 fC rms there. The restorer holds the mean of its clipped input at zero, and a
unipolar pulse has no negative lobe to balance its clipped area, so the baseline settles below
zero by about the rate times that area, and the charge that reaches the threshold rises by the
same amount. The specification's burst of twenty hits at 5 MHz is far shorter than τ, so the
restorer barely acts within it. The burst moves the baseline by what the earlier hits' running
tails leave after the pole-zero pairs, at most 0.45 fC at ff_hot (the table above, CI a409ff0,
schematic and extraction).

![Rate scan](ratescan.png)

## Offset and trim

![Offset before and after trim](trim_offset.png)

The tester finds the trim code once, at 27 C and 1.2 V, with the channel's own recorded 50 fC pulse
scaled to 5 fC, and the code is then held at the corner's temperature and supply. The histograms
show the threshold's distance from 5 fC for 40 mismatch samples at each corner, before trim (at
code 16) and after, from the trim bench in CI a409ff0 (schematic and extraction).

## Start-up

The restorer starts from a zero state when the supply ramps up: both hold nodes start at 0 V, two
matched followers lift them together until their mean nears its target, and the loop then slews in
clip and settles. The followers are off in operation.
The baseline is within 0.5 fC of its final value within the start-up time in the table. After a
fast supply ramp (0 V to the supply in 1 µs, every node at 0 V) the output can fire once while the
baseline settles, so ignore the output until the start-up time has passed. The project's row
allows one such rise; the table gives the count in its five mismatch samples at each corner, and
one of the twenty samples at the crossings fired once (Range crossings, run E, at
ff_low_hot_wcs). The samples' mismatch gives the restorer a standing offset to pull in.

## Layout

| Cell | Size | Wiring capacitance |
|---|---|---|
| discriminator | 59.46 × 94.01 µm | 364 fF |
| trimdac | 48.76 × 77.46 µm | 360 fF |

`layout/core.py` draws both cells (`make layout`); the sizes are its output, and the wiring
capacitance is the extraction's figure in CI a409ff0. Both cells pass the
sign-off's DRC and meet the kit's Metal space beside wide lines (M1.e, M1.f and the same rules of
Metal2 and Metal3), which the sign-off's deck does not report and `layout/spacing.py` measures in
the tests.

![Discriminator layout](discriminator_layout.png) ![Trim DAC layout](trimdac_layout.png)

The preamplifiers, shaper, differential amplifier and restorer are not drawn yet.

## Model

`model/channel.va` holds two modules, compiled by OpenVAF (`make model`). `front_end` takes the
detector current through an input impedance r_in + s·l_in, multiplies it by the preamplifier's
current gain and output pole, and converts it through the shaper's transresistance, its three poles
and its tail-cancelling zero τ_tail. The differential amplifier adds its gain, two poles and its
zero τ_zero. The restorer integrates v_clip·tanh(A/v_clip) of the output A, with the loop time
constant τ_restorer, and subtracts the result at the shaper's output. `discriminator` is a tanh of
0.5 mV input step. The model is continuous in time and uses no events.

The model bench fits every parameter at each corner from block runs on transistors: the chain's
response from 10 kHz to 2 GHz with the restorer loop opened above DC, a small step of the
restorer loop for τ_restorer, and a 2 µs burst far beyond the clip for v_clip. It then compares the
model's 50 fC pulse at 56 pF with the transistors'. The gain and r_shaper carry the sign of the
bench's ammeter between the preamplifier and the shaper, so only their product, which is positive,
has a meaning.

<!-- Begin of the generated table: model -->
<!-- Written by readout/datasheet.py from the sign-off run of CI a409ff0 and the records in doc/; edit the script, not the table -->

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| r_in | Ω | 22.742 | 27.949 | 27.581 |
| l_in | nH | 27.969 | 19.383 | 29.703 |
| gain |  | -0.986 | -0.985 | -0.989 |
| tau_preamp | ns | 0.899 | 0.611 | 1.070 |
| r_shaper | kΩ | -16.038 | -17.848 | -13.933 |
| tau_shaper1 | ns | 20.926 | 24.842 | 17.465 |
| tau_shaper2 | ns | 3.530 | 3.435 | 3.961 |
| tau_shaper3 | ns | 1.848 | 1.933 | 1.705 |
| tau_tail | ns | 65.839 | 78.514 | 53.951 |
| gain_diffamp |  | 2.184 | 2.225 | 2.093 |
| tau_diffamp1 | ns | 362.304 | 422.195 | 307.908 |
| tau_diffamp2 | ns | 4.827 | 5.107 | 4.498 |
| tau_zero | ns | 623.165 | 727.746 | 523.456 |
| tau_restorer | µs | 120.992 | 119.351 | 112.581 |
| v_clip | mV | 41.350 | 29.218 | 55.827 |

<!-- End of the generated table: model -->
