# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix. The runs named are block benches under `benches/blocks/`, run with `python3 -m readout.spice`.

## Pulse shape

**The pulse undershot by a third.** The first cut put a 40 ns zero in the differential amplifier, which differentiated the pulse: after 150 fC it undershot by 35.0 to 38.5% of its peak, and a 20 fC hit 40 to 60 ns later gave no pulse (pulse and double_pulse benches, clean-clone CI run of b6adb99). The shaper's pair now cancels the fast part of the chamber's ion tail (zero near 66 ns, pole near 3.5 ns) and the differential amplifier's pair its slow part (zero near 620 ns, pole near 360 ns). The long pair sits in the differential amplifier because there its high DC gain sets the restorer's loop gain; in the shaper the same pair raised the shaper's DC transresistance some ninefold, and the dummy imbalance alone would have used most of the restorer's range (F1 of the design review).

**No pair set met both plan budgets.** The plan asks for at most 6% undershoot from 40 to 120 ns and a tail residual of 0.07% at tt. A linear fit of the chain at ss_cold and ff_hot with Zin·cdet of 0 to 3.2 ns (scratch scripts, not kept) found no set that met both at every corner, as the plan's own table had warned. The placement against the running chamber current below moved both further off: the undershoot after 150 fC is now 6.1 to 6.9% and the model's tail residual 0.085% at tt (pulse and model benches, clean-clone CI run of a17a18e). Both misses are listed.

**The cut chamber tail hid a pile-up.** The benches' chamber current first ended 1 µs after each hit, with a 10 ns fall, although the specification's 1/(t + 1.5 ns) current has no end. Each cut added a negative step to the baseline, and with the first unipolar set twenty hits at 5 MHz shifted it by 0.50 to 0.53 fC at ss_cold (rate bench, work tree of 436417b), which a re-balanced set brought to 0.424 to 0.449 fC. With the current left running, as it is now in every deck and script, the same burst read 0.61 to 0.65 fC at ff_hot and 0.45 to 0.48 fC at tt (rate bench on d66abce with the running chamber). The pairs cancelled the tail over its first microsecond only: beyond it each 50 fC hit left about 0.1% of its peak, falling as the current does, and the burst sums twenty such residuals within 4 µs, long before the restorer (τ near 120 µs) acts. The pairs are now placed against the running current on the chain that the model bench fits from the transistors at all three corners. The shaper's zero is 66 ns (R1 of 24 kΩ) and its pole 3.5 ns (a 0.08 kΩ series resistor instead of 0.33 kΩ), and the differential amplifier's pair 620 and 360 ns (30 pF instead of 25 pF), all at tt. The burst now shifts the baseline by 0.26 to 0.29, 0.13 to 0.14 and 0.42 to 0.45 fC at tt, ss_cold and ff_hot (rate bench, clean-clone CI run of a17a18e).

**The burst's margin at ff_hot is thin.** Both zeros are RC products of rppd and cap_cmim, so they move by ×0.82 to ×1.19 over the corners against the chamber's fixed 1.5 ns, and the shaper's pole also follows the pair's gm, which falls when hot. At ff_hot alone a linear fit reaches about a third less shift with the shaper's zero a quarter longer and its pole shorter, but the same zero over-cancels at tt and ss_cold. Three attempts, each on the chain fitted at the three corners (scratch scripts, not kept): a search over six sizes (the shaper's R1, series resistor, capacitor and input capacitor, the differential amplifier's capacitor and R2) with the tail residual below 0.09% and the undershoot below 6.5% found no set below 0.46 fC at ff_hot in the linear model, and its best sets read 0.40 to 0.45 fC there on transistors, the lower ones with the model's tail residual at 0.098%; a shaper pair 1.5 times as wide at 130 µA a side (0.07 mW more) gave the same; a series resistor near 0.4 kΩ, so that the pole follows the passives more than gm, gave the same with less gain. The built set reads 0.45 to 0.48 fC at ff, 1.14 V, 85 C, bcs (crossings, run E), so the plan's 0.4 fC at every corner and crossing is missed and listed.

**Halving the shaper's capacitor halved the gain.** A first try shortened the shaper's pole by cutting c1 to 1.2 pF, with R1 at 58 kΩ to keep the zero, and the 50 fC peak at tt fell from 156 to 78 mV (model bench at tt, work tree). Between its zero and its pole the pair's gain follows c1's admittance, not gm, so the pole can only be shortened by more gm or a smaller series resistor. c1 stays near 2.6 pF, and the series resistor was cut to 0.08 kΩ.

**A three times wider shaper pair left saturation at ff_hot.** At 192 µm the pair's Vgs fell by about 45 mV and left it 0.10 V from drain to source at ff_hot, and that run's 50 fC peak at ff_hot fell by 10% (model bench and an operating point of the shaper, work tree). The pair stays at 64 µm.

**Unipolar pulses pull the baseline down at high rate.** With the bipolar first cut the baseline moved by at most 0.15 fC up to 1 MHz in the model's rate scan (`make ratescan` on 53b62ce, chamber current cut at 1 µs); with the unipolar set and the running chamber current it falls by 0.05 to 0.32 fC at 1 MHz and 0.8 to 3.6 fC at 10 MHz (`make ratescan` on afacc26). The restorer holds the mean of its clipped input at zero, and the first cut's negative lobe had balanced most of each pulse's clipped area. The burst row is met (twenty hits are short against τ), and no change was made; the datasheet gives the shift.

**150 fC compresses by more than 5% at ss_cold.** The differential amplifier's outputs sit at 0.71 of vdd for its pair's headroom, and at 1.14 V and −20 C, where the gain is highest, a 150 fC pulse at 56 pF loses 7.6% of its linear height against 4.2% at tt and 3.1% at ff_hot (pulse bench, clean-clone CI run of 1934778, 150 fC against three times 50 fC). The plan lists the linear range when it passes 5%, so it is listed.

## Baseline restorer

**Integrator leaked through its capacitor.** The first cut held the integrator on a 400 µm² sg13_lv NMOS capacitor. The loop then behaved as a proportional loop, and a 1 µA preamplifier imbalance left an 11 mV baseline error (`blr_block.sp`, tt). The gate of that capacitor leaks 3.8 nA at 0.6 V, a quarter of the first stage's 15 nA. The hold capacitor is now cap_cmim, which does not leak.

**The first stage had too little gain to integrate.** With the leak gone, the mirror-loaded first stage still gave a DC gain of only 31 (a DC sweep of the restorer alone). The lv NMOS pair has gm/gds near 35 in weak inversion, even at L = 4 µm. The stage is now folded: a PMOS mirror sources one half into the hold node and a cascoded NMOS mirror sinks the other, so the hold node sees only the high output resistance of long PMOS and cascoded NMOS devices. The hold node now swings 1 V for 1 mV at the input.

**The NMOS mirror left a 10 mV offset at ff_hot.** An NMOS diode of W/L 0.2 at 13 nA sits at only 60 mV at 85 C on the fast corner, below 4 kT/q, so it is not saturated and the mirror gained 1.1 to 1.3 against its output. The same mirror with a wide-swing cascode bias was no better, because the diode sat below the cascode's source. The mirror is now a stacked-diode cascode of W/L 1/200 devices (0.5 µm by 100 µm), which keep about 0.2 V across them at every corner. The transition of the DC sweep now lies within 0.5 mV of zero at tt, ss_cold and ff_hot.

**Start-up crept at the first stage's current.** From a zero state the hold node slewed up at the first stage's 24 nA, and settling took 852 µs at ff_hot (startup bench, seed 3) against the 1 ms limit. A stacked source follower from vref now lifts the hold node at power-up and is off, leaking picoamperes, once the loop is in its linear range. The same sample settles in 611 µs.

**The start-up follower was never off, so the baseline moved after trim.** The follower from vref sat only 0.3 to 0.4 V below the hold node, and at ff_hot its subthreshold current reached 0.5 nA, growing e-fold every 38 mV as hold fell. The first stage carried that current as an offset, so the baseline moved by up to 1.3 mV between 27 C and ff_hot, and one of 40 trimmed samples read 0.64 fC at ff_hot against 0.05 fC at 27 C (trim bench, seed 14). The follower's gate is now a kick node that a sense device, gated by hold, pulls to ground once hold passes a threshold below its operating point, so in operation the follower has its gate 0.5 V below its source. The first sense device of 2 µm² added 0.3 mV of baseline through its gate current, which at 0 V on its channel is about 70 pA/µm² at 27 C, so it is now 0.15 µm by 1.5 µm (restorer op with an injected offset current, ff, no mismatch). The hold node is now lifted less far at ff_hot, and start-up there takes 665 to 787 µs against 559 to 659 µs before (startup bench, five samples).

**A pair on the hold nodes lost their mean.** The first common-mode amplifier had its gates on the two hold nodes. In weak inversion such a pair follows the larger of its gates, not the mean, so for a large correction the loop held the wrong level and the third stage ran out of range on one side. The amplifier now senses the middle of the third stage's degeneration resistors, which follows the mean linearly over the whole correction range.

**The start-up check read nodes that were gone.** The startup bench judged the restorer's linear range from `hold` and `vref`, which the three-stage restorer removes. It now reads the hold nodes' difference (within 0.15 V, the third stage's linear range) and their mean against the common-mode target (within 0.1 V). At ff, 1.14 V, 85 C with wcs passives the difference reached 0.1475 V in one sample (crossings, work tree of 436417b), so that check has little margin at that crossing.

## Preamplifier

**Booster output resistance near 1 kΩ.** The 0.8 mA booster's gds was 0.6 to 1.3 mS even at L = 1 µm, so the regulation loop had too little gain. An NMOS cascode now sits on the booster's drain.

**Cascode bias starved the cascode.** A stacked bias put the booster's drain at the input's level at ff_hot, which left the cascode 0.15 V. The cascode gate now comes from its own leg with a resistor shift, and the booster's drain sits at 0.19 to 0.23 V.

**Bias gates moved with the signal.** The drain-gate capacitance of the 80:1 load and of the cascode moved their bias nodes, so above 100 kHz the mid-band input impedance doubled. The 80:1 copy also multiplies the replica's noise by 80. The load and cascode gates now carry 25 pF and 5 pF of MOS capacitance, and the load bias has a filter resistor.

**Margin collapsed at small detector capacitance.** The loop's margin was 23 to 27 degrees at 2 to 10 pF and 30 to 37 degrees at 0 pF, where the input pole meets the booster's output pole (`preamp_loop.sp`). A 0.6 pF cap_cmim from the common-gate device's gate to the input restores 66 degrees at 5 pF and 71 degrees at 0 pF. It costs input impedance at 50 MHz, which went from 25 Ω to 40 Ω at tt.

**Booster current 10 to 15% high.** The 80:1 mirror's error came from the degeneration's ratio. The load's rppd was narrowed to 70 µm from 80 µm.

**Slope fell at 15 µA on ss_cold.** A 0.15 µm booster put the input at 0.49 V against 0.70 V at the output, and the gain at 15 µA fell to 0.91 of its small-signal value. A 0.25 µm booster lowers the input, and the slope is now 0.996.

**ENC above the limit.** The first cut gave 5278 e at tt (noise bench), over the specification's 5000 e. The signal booster and its PMOS load were the largest contributors, and the long-finger MOS filter capacitors added series noise through their channel resistance. The booster now runs at 1.1 mA, the load's gate is coupled to the input through 19 pF above about 70 kHz so that the load adds its transconductance to the booster's, and every filter capacitor is built of 1 µm fingers. ENC is now 3753 e at tt, 3333 e at ss_cold and 4381 e at ff_hot, and the compensation capacitor was halved to 0.3 pF, which brings Zin at 50 MHz to 24 Ω at tt.

## Shaper and differential amplifier

**Mirror errors set the common mode.** The output common mode follows the ratio of the load mirror to the tail mirrors, and a few percent of mirror error moved it by tens of millivolts. Identical fingers, 2 µm mirrors, a cascoded reference and leg, 14 load units against 16 tail units and a 0.585 divider now hold it.

**Tail output conductance moved the tail-cancelling zero.** The gds of the shaper's tails put the zero at 73 ns and left an 18% undershoot (shaper_pulse bench). The tails are cascoded, and the differential amplifier's R1 is sized together with the tail resistance.

**Two DC-coupled NMOS stages ran out of headroom at ff_hot.** 150 fC compressed by 10%. The differential amplifier's pair is narrow (6/0.5), the shaper's output common mode sits at 0.63·vdd and the differential amplifier's at about 0.78 V.

**The shaper's bias could not start.** Its reference and leg cascodes take their gate from a diode fed by the leg, so with that gate low the pin takes no current and nothing turns them on. Two of five mismatch samples at ss_cold sat in that state for 400 to 900 µs after power-up (startup bench), one with the pin's current source at 4.6 V and one with a time step too small. A weak follower from the pin now lifts the cascode gate while the pin is pulled high and is reverse-biased in operation. The bench's reference sources now also roll off within 0.1 V of vdd, as a PMOS mirror would. Their first roll-off had kinks, and one start-up sample at ss_cold then stopped at 294 µs on a time step too small at the shaper's bias pin, with the bias steady; a tanh roll-off runs through (startup bench, seed 2).

## Discriminator and trim

**The trim range sat off centre.** A 5 fC pulse has a short top, so the discriminator needs several millivolts of overdrive within it, and mid-code tripped 1.1 to 1.8 fC above 5 fC (trim bench, no mismatch, 27 C). With mismatch, 3σ of the offset before trim reached 1.12 of the range at tt on eight samples. An 11-unit fixed current into the DAC's outn side lowers the threshold by 4.3 mV, and the 3σ share is now 0.62.

**Start-up stalled where the baseline crossed the trip.** At ff, 1.14 V, 85 C with bcs passives one start-up sample stopped at 575 µs on a time step too small, naming the shaper's bias pin (crossings, run A). The pin was steady; the first cut's discriminator alone stopped the same way in 13 of 1160 seeded runs on a slowly decaying input, because its second and third stages crossed their high-gain range over tens of microseconds and ngspice failed on the step where the output snapped. With the cross-coupled pair below latching the first stage's gain near the trip is higher, and the same deck runs through on 100 of 100 mismatch samples; every start-up sample at the crossings settles (crossings, run C).

**A high-gain first stage was too slow for a short pulse.** The plan for the cross-coupled pair put PMOS loads, cascodes and 100 kΩ common-mode sense resistors on the first stage, for a gain near 30 and a latch with a loop gain near 3. At idle the 16 mV threshold saturated it (0.34 V between the loads at tt), so the 20 fC pulse tripped 14 to 18 ns late and the output outlasted the input by 30 to 54 ns at 150 fC (discriminator block bench, tt and both process corners). The first stage keeps the first cut's 10 kΩ loads, whose gain of about 2.5 never saturates it.

**A latching pair moved the trimmed threshold with temperature.** A latch's half-width follows its loop gain, which falls as 1/T, and the input pair's gm. With loop gains of 1.5 to 3 the static rising trip moved by −0.74 to −0.92 mV between 27 C and 85 C at ff (discriminator block bench, PMOS loads), and on the 10 kΩ loads the hysteresis ran from 8.7 mV at ss_cold to nothing at ff_hot, with the rising trip moving by up to 1.5 mV. The pair now runs at a loop gain near a third and does not latch.

**A tail switched on by the output chattered.** Switching the pair's tail on only while the output is high kept the rising trip clean (it moved by 0.04 mV), but the 14 µA tail stepped the loads' common mode by 0.14 V each time it switched. On a slowly decaying baseline the output then toggled hundreds of times in 35 of 100 mismatch samples (discriminator alone, ff, 1.14 V, 85 C, bcs), and the start-up rows failed at every corner and crossing. Gmin and source stepping also failed at ss_cold in six of eight trim samples. Nodesets on the output only moved the failures to other samples.

**A pair near latching made the drift worse.** At a loop gain near 0.8 (7 µA tail) the pair multiplies the first stage's gain by about five, but that factor follows T, and the nominal drift after trim at ff_hot was −0.39 fC (trim bench, no mismatch). At a third (3 µA) it is −0.06 fC.

**The trimmed threshold drifted because the overdrive scales with the pulse.** A 5 fC pulse has a short top, so it trips the discriminator only with an overdrive of about a fifth of its height (with the search drive at 5 kΩ). The trim cancelled that as a fixed voltage, but the channel's gain at ff falls by 11% from 27 C to 85 C, so at 85 C the cancellation was 11% too large (−0.10 fC on average). Splitting the nominal drift at ff_hot between the discriminator and the recorded pulse gave +0.20 fC from the discriminator's own speed and −0.29 fC from the pulse. A resistor between the trim nodes now scales the threshold by 1 − κ with κ = 0.32, so the cancellation follows the gain. On 16 mismatch samples at ff_hot the drift is −0.07 fC with a σ of 0.09 fC (trim bench, seeds 1 to 16), against −0.10 and 0.12 fC for the first cut on 40 samples.

**Stage two slewed from its rail.** At idle the first stage holds the second stage at its upper rail, and near the threshold only a few millivolts move it back, so the 14 ns pulse needed 2.2 mV of overdrive. At 80 µA with a 16 µm by 1 µm pair the overdrive is 1.25 mV and its change from 27 C to 85 C fell from +0.31 to +0.12 mV (discriminator alone, ff). More current or a resistive clamp on the stage two output made it no better.

**The search drive was too stiff.** The trim search drove the discriminator through 5 kΩ, but the differential amplifier's output resistance is 16.9 to 18.4 kΩ (review run of the changed plan). The search and the trip bench now drive through 18 kΩ, which raised the overdrive that the threshold scaling takes up from a fifth to a third of the pulse's height.

**The input pair left saturation on the new common mode.** The unipolar set moved the differential amplifier's outputs to 0.71 of vdd, 0.81 V at 1.14 V. At ff, 85 C with wcs passives the discriminator's 10 kΩ loads dropped so far that its input pair left saturation at a common mode of 0.80 V, and one trim sample (seed 1, sample 10030) read 0.91 fC after trim at that crossing (E9 of the design review). The loads are 8 kΩ and the PMOS mirror is twice as wide, so the pair stays saturated up to 0.90 V there (discriminator alone, op at ff, 1.14 V, 85 C, wcs, 0.78 to 0.90 V). The trim search and the trip bench now drive through 16.5 kΩ, the differential amplifier's measured output resistance (15.5 kΩ at ff_hot to 17.4 kΩ at ss_cold, at 1 MHz), on its common mode. The threshold scaling and the DAC's centring needed no change for the new pulse: at 3babe3b the 3σ share of the range is −0.62 to 0.48 at tt and −0.67 to 0.55 at ff_hot, and the worst trimmed offset 0.15 and 0.32 fC (trim bench, 40 samples a corner).

**The trimmed threshold drifts at the low supply when hot.** On the seed 1 draw at the hot crossings the worst trimmed offset is 0.49 fC at ff, 1.14 V, 85 C, wcs and at ss, 1.14 V, 85 C, wcs, with a mean drift of +0.22 fC from the 27 C trim (crossings, run D). The channel's gain falls by 9% from 1.26 V to 1.14 V at 85 C, most of it in the shaper, whose PMOS loads sit only 0.05 V above saturation at 1.14 V; the discriminator at the low supply adds about 0.1 fC. Not mended: more headroom for those loads moves the shaper's output common mode, which the pulse shape rests on. The row's 0.5 fC holds, and the miss of the 0.4 fC aim is listed as trim_crossings.

**The split trim resistors simulate high.** The layout draws each rppd as series segments with dummies at the ends, and each extra pair of heads adds about 35 Ω in the extracted netlist. The trim resistors read 1.4% high after extraction, which scales the DAC step by the same amount.

## Channel

**Output buffer wired backwards.** The first hit runs showed the buffered output at 0.67 V with its input low. The kit's sg13g2_buf_1 takes its output first (X A VDD VSS), and the test board had them the other way round.

**A start-up sample stopped with a time step too small.** After the Metal1 spacing change of the drawn cells, one start-up run of fifteen (ff_hot, sample 4) stopped at 174 µs, where the output, high since the supply ramp, fell as the settling baseline drifted back through the threshold; ngspice named the bias pin ib_disc. A 0.5 µs step limit instead of 2 µs moved the stop to sample 2 at 30 µs, at the same kind of fall. The bench now shunts every node with 1 TΩ (rshunt), with which both samples run through and all five samples at ff_hot pass (`signoff sim signoff/channel.toml startup --corner ff_hot`, work tree); in sample 3 it moved the settled baseline by 0.4 µV.

## Trim bench

**A recoverable warning failed a sample.** The session first counted every "singular matrix" and failed gmin stepping as an error. ngspice prints both on the way to a good operating point, when source stepping then succeeds, and one sample of 40 at ff_hot failed so (trim bench, seed 14). Only error lines, aborted runs and time steps too small now fail a command. The channel's record fails instead if its operating point came from a pseudo-transient, because the restorer's hold node would then not have settled.

**A long pulse read as a runt.** At code 0 the threshold is lowest and the hysteresis holds the output high far into the pulse's tail, so at ss_cold the output was still falling, at half the supply, when the 55 ns step ended. The pulse counter calls a fall that misses the low rail a runt, the retry gave the same, and the sample failed (trim bench, ss_cold, seed 7). The tester now reads an output that reached the high rail and is not back low at the end as firing, and keeps runts for crossings that never reached 90% of vdd.

**Long pwl lists were cut short.** The search first loaded each step's drive with `alter` of a pwl list. ngspice cut lists of more than about 2000 characters without an error, which gave a pulse a third of its height, and a shorter list still failed now and then with a parse error. The tester's check of the charge read back caught both. The search instance is now written with the recorded pulse in its netlist and reloaded for each condition, and a step changes only a gain. A check of the operating point at a fixed state shows that each reload draws the same mismatch.

## Layout

**A PCell placed at integer coordinates came out rotated.** In klayout.db, `DTrans(int, int)` is a rotation and mirror code, not a position. Every placement now passes a `DVector`.

**Substrate taps 0.3 µm apart broke pSD.b.** Ring sides and rails made of ptap1 leave 0.24 µm pSD gaps where they stop short of each other. The gaps are covered with drawn pSD, and overlapping ptap1 cells (which break CntB.b) were replaced by one longer tap.

**A gate line stopped short of its last finger.** The shared gate line of two DAC bias devices ended 0.11 µm before the last drain strip, so one finger floated and LVS counted 10 devices against 9. The line now runs over the strip.

**Metal1 ran 0.21 µm beside wide lines.** Each row's gate line (0.31 µm wide, ending 0.49 µm above the diffusion) and each dummy's tie ran 0.21 µm below the next substrate rail (1.0 µm wide) in the discriminator, 21 places, and every dummy unit's tie (0.64 µm) ran 0.195 µm above its drain stub (0.31 µm) in the trim DAC, 60 places, against the 0.22 µm of M1.e. The sign-off passed both cells, since the kit's KLayout deck reported none of them. That deck checks the metal against the metal's own wide part, whose edges lie on the metal's edges and shield every pair: the same KLayout check with shielding off found the trim DAC's pairs. The rails now sit 0.71 µm above a row's diffusion instead of 0.7 µm, and the DAC's dummy ties start 0.125 µm below the diffusion's top instead of 0.15 µm. `layout/spacing.py` makes the deck's check of the wide-line spacing rules of the three metals without shielding, and a test runs it on both cells.

**The IHP PCells load outside KLayout's own path.** The script adds the kit's `python/` and `pycell4klayout-api/source/python` folders to sys.path before it imports the library `SG13_dev`, whose MOS cells are `nmos` and `pmos`.

## Channel model

**One input pole missed the preamplifier by half.** The first fit took the input as r_in times the pad capacitance and one more pole, and missed the measured current transfer by 52% near 200 MHz (model bench, tt). The regulated input is inductive above some 10 MHz, 22.2 + 0.2j Ω at 10 MHz and 28.9 + 15.6j Ω at 100 MHz at tt, so with 56 pF the input is a second-order section. The model takes r_in + s·l_in, with l_in read at 30 MHz (24 nH at tt), and the fit ends at 60 MHz, where the shaper has cut the signal by 20 dB. The worst error in the band is now 4.3 to 6.6%.

**A step at the shaper's input left the restorer's range.** The first restorer run stepped the preamplifier's current by the 26 µA that should put 4 clip levels on the discriminator input. That moved the shaper's input by 0.4 V and asked for ten times the third stage's 2.5 µA, so the loop saturated at 384 mV (model bench, tt). The step now goes into the shaper's output, where the restorer returns its correction, at 0.25 µA.

**A step inside the correction range cannot show the clip.** The whole 2.5 µA range gives at most about 90 mV on the discriminator input, under 1.5 clip levels. The clip level is now read from a 2 µs burst of 350 mV, as a chamber pulse is seen, through the baseline shift that it leaves: the integral of v_clip·tanh(A/v_clip) over the burst equals τ times the shift.

**The first stage's mirrors lag.** At tens of nanoamperes the mirrors on the first stage's outputs pass on their charge over some 2 µs, so the baseline kept moving for 10 µs after the burst. Both restorer fits start 10 µs after the step or burst, which costs nothing at τ of 68 to 123 µs.

**alterparam takes one parameter.** `alterparam imbalance=0 burst=9.5u` set only the first, and the burst run repeated the step. Each parameter now has its own command.

**trrandom on a current source holds still.** In ngspice 45 an `i` source with trrandom keeps its first value for the whole run, so the parallel noise current of the S-curves gave 0.8 mV where 3.9 mV was due (scurves, tt, 120 µs run). The current now comes from a trrandom voltage through a transconductance, and the two sources give 3.86 and 5.74 mV against 3.90 and 5.86 mV from the model's noise response.

**Held noise falls off above 100 MHz.** With the noise held for 2 ns the model's noise was 6.91 mV against the noise bench's 7.04 mV at tt. It is held for 1 ns, which gives 7.09 mV.

**The model's peak read 0.3% high.** The pad swings some 70 µV for 50 fC, and the input state held the same few microvolts, against ngspice's 1 µV voltage tolerance; with reltol at 1e-4 the model's 50 fC peak read 149.35 mV against 148.92 mV converged (rate scan's side run, tt). The input state is scaled by 1000, the model's decks set vntol to 1 nV, and the model bench's pulse deck runs at reltol 1e-6, which costs under a second.

**The model's fits left their form above 150 MHz.** After the unipolar placement the shaper's and differential amplifier's fits started from the first cut's zeros (220 and 40 ns), far from the built pairs, and they now start from the built pairs (zeros near 60 and 550 ns). The cascoded shaper also has parasitic poles of its own above some 150 MHz that the fitted form leaves out, so the shaper's and differential amplifier's fits end at 150 MHz instead of 300 MHz (model_agreement in the clean-clone CI run of 1934778 is 0.30 to 1.22%).

**Garbled figures read as missing.** The project's log reader skipped a line such as `enc_e = nan`, so a garbled figure was reported as never printed, and two scripts (the datasheet's tables and the trim plot) each grew their own parser to catch it (found on reading the change). The reader now keeps such a value as not a number, which `figure` refuses by name, and both scripts use it.

**The fits took garbled records.** The tests of readout/model_fit.py found that NaN times, falling times, unequal lengths, a missing record and an unclipped burst went through or raised other errors than MeasurementError. Every fit and measurement now checks its record first.

**A 1 ms scan ran out of memory.** The zero-charge scan kept every vector of a 1 ms run at 1 ns steps, and of the runs before it, and one process grew to 8.3 GB before the kernel stopped it (scurves, first run). Each scan run now saves only the comparators' outputs and the shaped signal, and frees the last run's plots and circuit first.

**A long pwl source slows down with the square of its points.** ngspice searches a pwl list from its start at each evaluation, so 40 thousand points took 13 s and the 1.1 million of a 10 MHz train would not finish; `alter` on a pwl list keeps only about 100 values (rate scan, first tries). The rate scan's current is the sum of pwl voltage sources of 4000 points each in series, driving a current source. Since the chamber current runs on, the older hits' tails are carried from hit to hit as a sum of exponentials held within 1e-6 of 1/(t + 1.5 ns), and a 10 MHz train of 17,000 hits has 0.69 million points in 173 sources.

**Records named a commit that did not hold their script.** `git describe --dirty` ignores new files, so the first records called their tree clean while their script was not committed yet. The records' note now counts any change outside doc/.

## Trim bench run time

**The search steps cost the trim bench's time.** One sample at ff_hot took 51.6 s of CPU on a loaded machine: 42.5 s in its 34 search transients of 55 ns, 5.4 s in the two channel records and 2.4 s in loading decks. A search step of the extracted discriminator and DAC takes 287 time points and 1.2 to 1.5 s. The plan's 15 to 35 s a sample was set for schematic netlists. Three attempts, each on the same sample (ff_hot, seed 1, the trim bench as it is since 9a2c2fc) and measured by its printed `cpu_s`:

- Drive tolerance four times looser (600 µV on the 50 fC record): 200 time points and 1.22 s a step, some 16% less, but the trimmed offset moved by 0.02 fC. Dropped, since the locked row's margin matters more than CI time.
- Trapezoidal integration in the search instance: 272 points but 1.39 s a step, no gain. Dropped.
- Range ends to 0.6 fC instead of 0.2 fC: 32 steps instead of 34, about 6% less. Dropped as too small to matter.

The best figure is the clean-clone CI run of b6adb99: 35.7 to 52.1 s a sample with eight samples at once, and the whole CI run took 14 min 45 s.
