# Range crossings

The channel is signed off at three corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.14 V, −20 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs). Each of them moves process, supply, temperature and passives the same way, but the specification allows any supply from 1.14 to 1.26 V at any temperature from −20 to 85 C, with the passives at either end. Four crossings that no sign-off corner covers are run here: slow and cold with fast passives, fast and hot at the low supply with either passive corner, and slow and hot at the low supply. Each block's shortest bench is run once at each of them, outside CI.

| Crossing | MOS | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | −20 C | bcs |
| ff_low_hot_bcs | ff | 1.14 V | 85 C | bcs |
| ff_low_hot_wcs | ff | 1.14 V | 85 C | wcs |
| ss_low_hot_wcs | ss | 1.14 V | 85 C | wcs |

## Running the crossings

The crossings are defined in `crossings/channel.toml`, which includes `signoff/channel.toml` and adds the four corners and the block benches. CI runs only the configurations in `signoff/`, so it never runs this one. You run every bench at every crossing with

    make crossings

which calls `python3 -m readout.crossings`. For each bench and crossing it runs `signoff sim crossings/channel.toml BENCH --corner CROSSING --out build/crossings/BENCH-CROSSING -j 3`, prints what signoff prints, collects every figure that the run logs hold, and ends with one table a bench. It finishes every run before it exits non-zero for a run that failed or printed no figure. `--bench` and `--corner` take names with commas, so that after a change to the discriminator you re-run its two benches with

    python3 -m readout.crossings --bench startup,discriminator_trip

| Bench | Block | What it shows at a crossing |
|---|---|---|
| preamp_block | preamplifier | standing currents and voltages, input impedance to 50 MHz, current gain to 15 µA |
| preamp_balance | preamplifier | signal less dummy output current (the project's dummy_balance row) |
| shaper_pulse | shaper and differential amplifier | gain, peaking time, width and tail residual of a 50 fC chamber pulse |
| blr_block | baseline restorer | standing baseline, and τ from a 1 µA imbalance stepped in at 20 µs (`--at offset=1e-6 --at step=1`) |
| discriminator_trip | discriminator and trim DAC | static and ramp trips, hysteresis, code sweep, 20 and 150 fC shaped pulses |
| startup | whole channel | start-up from a zero state and one 20 fC hit, five mismatch samples (the startup_settle and startup_hit rows) |

## Runs

| Run | Commit | Date | Command | Result |
|---|---|---|---|---|
| A | 2a7ab14 | 2026-12-22 | `python3 -m readout.crossings` | 23 of 24 runs gave their figures. Startup at ff_low_hot_bcs failed (sample 1). |
| B | 608f14d | 2026-12-23 | `python3 -m readout.crossings` | 20 of 24 runs gave their figures. Startup failed at every crossing (2, 4, 4 and 2 of 5 samples). |
| C | 69b41cc, 35afc85 | 2026-12-23 | `python3 -m readout.crossings --bench discriminator_trip` at 69b41cc, `--bench startup` at 35afc85 | 8 of 8 runs gave their figures. Every startup sample settles and gives one pulse, with no chatter. |
| D | 3babe3b | 2026-12-23 | `python3 -m readout.crossings --bench shaper_pulse,blr_block,startup` and `--bench preamp_block`; `signoff sim crossings/channel.toml trim --corner CROSSING --samples 40 --seed 1` at the three hot crossings; `signoff sim crossings/channel.toml rate` at ss_cold_bcs and ss_low_hot_wcs; `blr_block --at offset=-3e-6,3e-6 --at step=0` at ff_low_hot_wcs, ss_low_hot_wcs and ff_hot | 16 of 16 block runs, 3 trim runs, 2 rate runs and 3 restorer operating points gave their figures. Every startup sample settles, within 886.7 µs, and gives one pulse. |
| E | afacc26 | 2026-12-24 | `signoff sim crossings/channel.toml BENCH --corner CROSSING` with BENCH rate, shaper_pulse and startup at the four crossings, and trim with `--samples 40 --seed 1` at the three hot crossings | 12 bench runs and 3 trim runs gave their figures. Every startup sample settles, within 846.4 µs, and gives one pulse. |

Run E was made on afacc26, whose shaper and differential amplifier pairs are placed against the chamber current as it runs on past 1 µs, with no other edits of the circuits in the work tree. Run D was made in a clean worktree of 3babe3b, which has the unipolar pulse shape, the three-stage restorer and the discriminator with 8 kΩ loads (E9 of the design review). Runs A and B were made in a clean export of the commit with the work tree's `crossings/channel.toml` and `readout/crossings.py`, because the work tree held uncommitted edits of other blocks at the time. Run A has the first discriminator, whose hysteresis is steered from the output. Run B has the discriminator with the cross-coupled hysteresis pair on the input stage's loads and the trim DAC with its centring units split. The preamplifier, shaper, restorer and balance benches printed the same figures in both runs.

## Results by block

| Block | Works at every crossing | Notes |
|---|---|---|
| Preamplifier | yes | current gain 0.9997 to 0.9998 up to 15 µA. The input impedance at 50 MHz is 31.3 to 32.1 Ω at the three hot crossings, above the plan's 20 to 30 Ω (listed as preamp_input_impedance). dummy_balance holds (−0.36 to −0.82 µA). |
| Shaper and differential amplifier | yes | peaking 10.9 to 14.5 ns, width above a thirtieth of the peak 20.9 to 29.3 ns. The tail residual is 0.13% at ff_low_hot_wcs and 0.16% at ss_low_hot_wcs, above the plan's 0.1% (listed as tail_residual_crossings). The gain is 2.53 mV/fC at ff_low_hot_bcs. |
| Baseline restorer | yes | τ is 60 µs at ss_cold_bcs and 120 to 141 µs at the hot crossings, above the 118 µs of ff_hot. |
| Discriminator and trim DAC, run A | yes | one pulse for each shaped pulse, two ramp edges, hysteresis 2.8 to 3.7 mV, monotonic code sweep. |
| Discriminator and trim DAC, run B | no | one pulse for each shaped pulse and two ramp edges, but the hysteresis falls to 0.44 to 0.92 mV at the three hot crossings (3.28 mV at ss_cold_bcs), and at ss_cold_bcs the code sweep is not monotonic between codes 24 and 26 (dnl −2.47 to 1.59 LSB). Whether the DAC or the DC sweep of the new latch causes this was not examined. |
| Whole channel start-up, run A | no | ff_low_hot_bcs sample 1 stops at 575 µs (below). Every other sample settles within 932.5 µs and gives one pulse. |
| Whole channel start-up, run B | no | 12 of 20 samples fail (below). |
| Discriminator and trim DAC, run C | yes | one pulse for each shaped pulse, two ramp edges, monotonic code sweep (DNL within ±0.06 LSB). The cross-coupled pair runs below latching, so the hysteresis is 0.02 to 0.06 mV. |
| Whole channel start-up, run C | yes | all 20 samples settle in 326 to 934 µs, give one pulse for the 20 fC hit, and their output does not rise while the baseline settles. |
| Preamplifier, run D | yes | current gain 0.9997 to 0.9998 up to 15 µA. The input impedance at 50 MHz is 29.7 to 30.7 Ω at the three hot crossings, still above the plan's 30 Ω at ff_low_hot_wcs and ss_low_hot_wcs (listed as preamp_input_impedance). The mismatch of signal and dummy outputs is −0.36 to −0.82 µA. |
| Shaper and differential amplifier, run D | yes | peaking 10.5 to 13.5 ns, width 29.0 to 38.4 ns, undershoot 5.9 to 6.7% of the peak (the plan's 6% is passed at three crossings; this bench's chamber-pulse stand-in is not the pulse bench's). The tail residual is 0.076 to 0.102%, above the plan's 0.1% at ff_low_hot_bcs (listed as tail_residual_crossings). The differential amplifier's DC gain is 2.07 to 2.19. |
| Baseline restorer, run D | yes | τ is 109.5 µs at ss_cold_bcs, 130.0 µs at ff_low_hot_bcs, 150.2 µs at ff_low_hot_wcs and 201.2 µs at ss_low_hot_wcs, against 60 to 130 µs at the sign-off corners. For ±3 µA of imbalance at the preamplifier outputs the restorer returns 3.7 to 4.0 µA and the baseline stays within 0.40 mV, with the hold nodes 0.29 to 0.38 V apart. |
| Whole channel start-up, run D | yes | all 20 samples settle in 12 to 887 µs, give one pulse for the 20 fC hit, and do not rise while the baseline settles. The hold nodes end 0.15 V apart at most (0.1475 V, ff_low_hot_wcs), and their mean within 20 mV of its target. |
| Trim, seed 1, run D | yes | worst trimmed offset 0.491 fC at ff_low_hot_wcs, 0.495 fC at ss_low_hot_wcs and 0.416 fC at ff_low_hot_bcs (40 samples each); E9's sample 10030 reads 0.042 fC. The plan's aim of 0.4 fC is missed at all three (listed as trim_crossings). |
| Rate, run D | yes | baseline_shift 0.144 to 0.169 fC at ss_cold_bcs and 0.400 to 0.426 fC at ss_low_hot_wcs at 0, 56 and 100 pF, 20 pulses each. |
| Shaper and differential amplifier, run E | yes | peaking 9.9 to 12.7 ns, width 27.0 to 35.7 ns, undershoot 6.9 to 7.5% of the peak (above the plan's 6%, listed as undershoot_budget). The tail residual is 0.073 to 0.089%, inside the plan's 0.1%. The gain is 2.32 mV/fC at ff_low_hot_bcs. |
| Rate, run E | yes | baseline_shift 0.454 to 0.476 fC at ff_low_hot_bcs, 0.366 to 0.384 fC at ss_cold_bcs, 0.223 to 0.243 fC at ss_low_hot_wcs and 0.169 to 0.187 fC at ff_low_hot_wcs, at 0, 56 and 100 pF, 20 pulses each. Above the plan's 0.4 fC at ff_low_hot_bcs (listed as baseline_shift_budget). |
| Whole channel start-up, run E | yes | all 20 samples settle in 76 to 846 µs and give one pulse for the 20 fC hit; one sample at ff_low_hot_wcs rises once while the baseline settles, which startup_clean allows. |
| Trim, seed 1, run E | yes | worst trimmed offset 0.411 fC at ff_low_hot_wcs and ss_low_hot_wcs and 0.407 fC at ff_low_hot_bcs (40 samples each), inside 0.5 fC and above the plan's 0.4 fC (listed as trim_crossings). |

## Locked rows at the crossings

Only the startup bench measures locked rows directly. In run A startup_settle and startup_hit are met at ss_cold_bcs, ff_low_hot_wcs and ss_low_hot_wcs (settle at most 932.5 µs, ff_low_hot_wcs sample 4, against 1000 µs), and at ff_low_hot_bcs they cannot be shown, because sample 1 stops. In run B neither row can be shown at any crossing. Note that the margin of startup_settle at ff_low_hot_wcs is 67 µs, against 213 µs at ff_hot (787 µs at most).

The block figures bear on some rows without measuring them. The shaper's peaking time and width lie well inside peaking_time (8 to 20 ns) and pulse_width (80 ns), and the discriminator gives one clean pulse at 20 and 150 fC in both runs. The rows of the whole-channel benches (hit, pulse, noise, rate, preamp_loop, blr_loop and trim) were not run at the crossings, so function_corners, enc, peaking_time, pulse_width, baseline_shift, rate_pulses, the phase margins, trimmed_offset and trim_range are not shown there.

Run C was made on the final discriminator (326ac6d and later, schematics) in the work tree, with no other edits pending in the circuits. In it startup_settle, startup_hit and the project's startup_clean row are met at every crossing. The settle time at ff_low_hot_wcs reaches 933.7 µs (sample 4), 66 µs from the 1 ms limit, which is the smallest margin of the start-up rows anywhere.

In run D the startup rows and startup_clean are met at every crossing, with the longest settle 886.7 µs at ss_low_hot_wcs (sample 4), where τ is longest; at ff_low_hot_wcs it is 702.7 µs, inside the 800 µs aimed at there (E5 of the design review). baseline_shift is met at ss_cold_bcs and ss_low_hot_wcs (at most 0.426 fC), and trimmed_offset and trim_range are met at the three hot crossings on the seed 1 draw, the trimmed offset with a margin of 5 to 17%.

The trimmed offset drifts upwards at the low supply when it is hot: the mean drift from the 27 C trim is +0.22 fC at ff_low_hot_wcs and ss_low_hot_wcs and +0.11 fC at ff_low_hot_bcs, against −0.06 fC at ff_hot (trim bench, clean-clone CI run of 1934778). For the worst sample at ff_low_hot_wcs (10028, +0.36 fC of drift) the search was re-run at 85 C with the pulse and the discriminator each at 1.14 V or 1.26 V: with the discriminator at 1.26 V the pulse recorded at 1.14 V gives +0.38 fC against +0.19 fC for the pulse recorded at 1.26 V, and the discriminator at 1.14 V adds another 0.11 fC. The channel's gain falls from 2.76 to 2.51 mV/fC between 1.26 and 1.14 V at 85 C in that sample. An AC run of the same sample puts most of that in the shaper: at 10 MHz its transimpedance is 41.3 kΩ at 1.14 V against 44.4 kΩ at 1.26 V (−7%), the differential amplifier adds −2.4% and the preamplifier nothing. The shaper's PMOS loads sit only 0.05 V above their saturation voltage at 1.14 V (0.08 V at 1.26 V), and their output conductance rises from 14.1 to 18.6 µS, which accounts for about half of the shaper's fall; no other device of the preamplifier, shaper or differential amplifier changes its saturation state between the two supplies (operating points and AC of that sample, scratch decks that were not kept). Giving those loads more headroom moves the shaper's output common mode, which the pulse shape and the differential amplifier's headroom rest on, so it was not done here.

In run E, on the pairs placed against the running chamber current, the startup rows and startup_clean are met at every crossing, with the longest settle 846.4 µs at ss_low_hot_wcs (sample 4) and 673.2 µs at ff_low_hot_wcs. baseline_shift is met at every crossing, with its smallest margin at ff_low_hot_bcs (0.476 fC at 0 pF), where the passives' RC is shortest against the chamber's fixed 1.5 ns. trimmed_offset and trim_range are met at the three hot crossings on the seed 1 draw, with the worst trimmed offset at 0.411 fC.

The restorer's τ spreads from 110 to 201 µs over the crossings. A first-stage tail current that rises with temperature would narrow it; it was not tried, because τ is inside 60 to 130 µs at the sign-off corners and every start-up sample at the crossings settles within 887 µs.

## Start-up failures

In run A the only failure is the stall listed as D1 in the Design review of the channel plan, Review of the first cut. Sample 1 at ff_low_hot_bcs stops at 575.148 µs with "Timestep too small ... trouble with node ib_shaper", as the baseline decays through the discriminator's falling trip (3.98 mV at the stop). The output had been high since 1.22 µs. The other four samples settle in 681 to 806.5 µs.

The cause lies in the discriminator and not in the bench or the shaper. The evidence follows.

- The named node is not where the step collapses. ngspice names the first node in its node order that misses its convergence test, and the bias pins of `benches/board.inc` are the first nodes of every deck (ib_shaper is the sixth). ib_shaper stays within 2 µV of 0.276538 V from 5 µs to the stop, and the reference's roll-off is flat there (its tanh argument is about 54).
- At the stop the discriminator's third stage is passing through its linear range. It fell from 0.84 to 0.66 V over the last 10 µs, and the first output inverter had risen to 91 mV.
- Moving the bshaper line below bdac, which changes only the node order, lets the same sample run through, as do the reference without roll-off, the shaper's start-up follower with its gate on vss, 1 pF on ib_shaper and the keeper disconnected. Single runs therefore show nothing, and each change below was tested on many seeded runs. With 100 Newton iterations a step (itl4=100) the sample stops at the same time.
- The discriminator alone stops the same way. A deck of the discriminator, its DAC and output buffer, fed by the bench's references and driven through 4 kΩ by a differential input that decays from 125 mV with a 110 µs time constant, was run at ff_low_hot_bcs on mismatch seeds 1 to 40 with maximum steps of 1 to 8 µs. It stops at the falling trip in 13 of 1160 runs, naming its own first pin, ib_disc. No preamplifier, shaper or restorer is needed.

| Change in the discriminator-alone deck (one at a time) | Runs that stop | Same runs without the change |
|---|---|---|
| references without roll-off | 6 of 1160 | 13 of 1160 |
| 1 pF on each bias pin | 7 of 580 | 10 of 580 |
| keeper disconnected | 3 of 580 | 10 of 580 |
| hysteresis current off | 4 of 290 | 5 of 290 |
| keeper 0.5/2 µm in place of 0.15/10 µm | 4 of 580 | 10 of 580 |
| keeper disconnected and hysteresis current off | 113 of 580 | 10 of 580 |
| the output inverters and buffer alone, on a slow ramp | 0 of 580 | |

The stops come at the discriminator's falling trip, and they are far more frequent when neither the keeper nor the hysteresis acts, so that the second and third stages pass through their high-gain range slowly. Each of the other changes stays within the scatter of these counts, so the bench's references and the shaper's start-up do not cause it. The keeper acts only on the third stage and the hysteresis only after the output has switched, so a slowly decaying baseline carries the stages through their linear range over tens of microseconds, and ngspice does not converge on the step where the output snaps. A shorter maximum step makes a stop rarer but does not prevent it (stops were seen at 1.25 µs). The discriminator must therefore pass a slow input through its trip without such a linear stretch before the startup rows can be shown at this crossing.

In run B the discriminator with the cross-coupled pair fails more often. In eight of the fifteen samples at the three hot crossings its output toggles 43 to 1299 times between 5 µs and 1 ms as the baseline decays through the trip, and four runs stop during the toggling. Four samples fail before the transient, in the closed-loop operating point ("Transient op failed"). At ss_cold_bcs the output does not toggle, and two samples stop at 268 and 325 µs, near the time at which the other samples' outputs fall (262 to 314 µs). The hysteresis of 0.44 to 0.92 mV at the hot crossings (discriminator_trip) is far less than before. The same failures appear at the sign-off corners (startup at tt, ss_cold and ff_hot on 608f14d: 1, 1 and 4 of 5 samples fail), so the locked startup rows fail there too.

| Run | Crossing | Sample | Failure |
|---|---|---|---|
| A | ff_low_hot_bcs | 1 | time step too small at 575.148 µs (ib_shaper) |
| B | ss_cold_bcs | 3, 5 | time step too small at 268.2 and 325.1 µs |
| B | ff_low_hot_bcs | 1, 2, 3 | time step too small at 491.8, 465.9 and 480.1 µs |
| B | ff_low_hot_bcs | 4 | closed-loop operating point failed |
| B | ff_low_hot_wcs | 1 | time step too small at 531.3 µs |
| B | ff_low_hot_wcs | 2, 3, 4 | closed-loop operating point failed (sample 2 also stopped at 517.1 µs) |
| B | ss_low_hot_wcs | 2, 4 | time step too small at 416.8 and 514.3 µs |

Note that the startup bench counted pulses only after 1 ms, so output toggling during the settle was not caught by startup_hit. Sample 3 at ss_low_hot_wcs in run B toggled 339 times and still gave its figures. The bench now also prints rises_before_hit, the output's rises between 10 µs and 1 ms, which the project's row startup_clean holds to one at the sign-off corners.

In run C none of the 20 samples fails. The final discriminator's cross-coupled pair multiplies the first stage's gain near the trip, so the output snaps as soon as the baseline reaches it. The same pass through the trip was also run on the discriminator alone, on a baseline decaying from 125 mV with a 110 µs time constant at ff, 1.14 V, 85 C, bcs: 0 of 100 mismatch samples stopped or toggled more than once, against 3 of 100 with an odd edge count for the first cut.

## Figures

Every figure that a run printed is given below, rounded to four significant digits (the run logs under `build/crossings/` hold the full values). A range is over the values printed under one name: the code sweep, the two shaped pulses, or the mismatch samples. In the startup tables settle_us and pulses come from the samples that ran through, and the other figures include what the failed samples printed before they stopped.

### Preamplifier (preamp_block, runs A and B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| booster_ma | 1.013 | 1.164 | 1.143 | 1.058 |
| delta_15u | -1.5e-05 | -1.5e-05 | -1.5e-05 | -1.5e-05 |
| drain_v | 0.201 | 0.1885 | 0.2171 | 0.2327 |
| gain_15u | 0.9998 | 0.9998 | 0.9998 | 0.9997 |
| gain_50m | 0.8871 | 0.8785 | 0.8838 | 0.8714 |
| gain_low | 0.9998 | 0.9997 | 0.9997 | 0.9998 |
| gate_v | 0.7998 | 0.4263 | 0.4254 | 0.6403 |
| in_ref_v | 0.3718 | 0.188 | 0.1855 | 0.2861 |
| in_v | 0.4188 | 0.2502 | 0.2468 | 0.347 |
| load_v | 1.045 | 1.029 | 1.007 | 1.017 |
| out_dummy_ua | -24.54 | -23.99 | -23.7 | -24.24 |
| out_mismatch_ua | -0.3591 | -0.7367 | -0.8243 | -0.4876 |
| out_signal_ua | -24.9 | -24.73 | -24.53 | -24.73 |
| out_v | 0.7817 | 0.7777 | 0.701 | 0.6974 |
| ref_booster_ma | 0.3099 | 0.3761 | 0.3705 | 0.3349 |
| ref_gate_v | 0.7451 | 0.3525 | 0.3519 | 0.5675 |
| ref_sink_v | 0.07089 | 0.07054 | 0.08511 | 0.08703 |
| sink_v | 0.07193 | 0.07271 | 0.08807 | 0.08878 |
| slope_0 | -0.9998 | -0.9997 | -0.9997 | -0.9998 |
| slope_15u | -0.9998 | -0.9998 | -0.9998 | -0.9995 |
| slope_ratio | 1 | 1 | 1 | 0.9998 |
| supply_ma | 1.663 | 1.888 | 1.854 | 1.73 |
| zin_50m_ohm | 23.76 | 31.27 | 31.38 | 32.06 |
| zin_low_ohm | 24.39 | 27.62 | 29.76 | 32.02 |
| zin_max_ohm | 26.37 | 30.43 | 31.58 | 33.94 |

### Preamplifier balance (preamp_balance, runs A and B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| balance_ua | -0.3591 | -0.7367 | -0.8243 | -0.4876 |
| signal_ua | -24.9 | -24.73 | -24.53 | -24.73 |

### Shaper and differential amplifier (shaper_pulse, runs A and B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| base | -8.075e-12 | -3.414e-11 | -5.119e-11 | -2.38e-11 |
| diffamp_dc_gain | 1.526 | 1.4 | 1.465 | 1.641 |
| diffamp_ua | 183.8 | 200.4 | 195.3 | 183.9 |
| gain_mv_per_fc | 3.034 | 2.529 | 3.029 | 3.18 |
| input_v | 0.7802 | 0.7737 | 0.6925 | 0.6925 |
| out_cm_v | 0.7621 | 0.714 | 0.724 | 0.7396 |
| peak | 0.1517 | 0.1264 | 0.1515 | 0.159 |
| peak_mv | 151.7 | 126.4 | 151.5 | 159 |
| peaking_ns | 10.94 | 11.34 | 14.34 | 14.54 |
| residual_pct | 0.07609 | 0.09721 | 0.1321 | 0.1605 |
| shaper_cm_v | 0.7088 | 0.7313 | 0.7284 | 0.7275 |
| shaper_kohm | 21.78 | 21.77 | 25.81 | 25.7 |
| shaper_ua | 234.1 | 238.2 | 233.1 | 230.4 |
| tailmax | 0.0001154 | 0.0001229 | 0.0002 | 0.0002552 |
| tdown | 1.23e-07 | 1.243e-07 | 1.311e-07 | 1.318e-07 |
| tpeak | 1.109e-07 | 1.113e-07 | 1.143e-07 | 1.145e-07 |
| tup | 1.021e-07 | 1.022e-07 | 1.026e-07 | 1.026e-07 |
| width_ns | 20.92 | 22.14 | 28.51 | 29.25 |

### Baseline restorer (blr_block, runs A and B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| base_mv | 0.1304 | 0.06598 | 0.06543 | 0.1677 |
| early_mv | 8.673 | 9.049 | 10.71 | 16.26 |
| final_mv | 0.1138 | -0.07609 | -0.1845 | -0.01115 |
| hold_minus_vref_mv | -0.2669 | -0.1601 | -0.146 | -0.3445 |
| late_mv | 1.619 | 4.101 | 5.275 | 7.088 |
| out_cm_v | 0.7624 | 0.7129 | 0.7226 | 0.7402 |
| tau_us | 59.58 | 126.4 | 141.2 | 120.4 |

### Discriminator and trim DAC (discriminator_trip, run A)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| dac_current_ua | 15.17 | 15.23 | 15.23 | 15.18 |
| dac_idle | -1.517e-05 | -1.523e-05 | -1.523e-05 | -1.518e-05 |
| delay_150fc_ns | 3.923 | 4.073 | 4.017 | 4.362 |
| delay_20fc_ns | 4.634 | 4.946 | 4.874 | 5.303 |
| disc_current_ua | 142.2 | 154.3 | 152.9 | 144.8 |
| disc_idle | -0.0001422 | -0.0001543 | -0.0001529 | -0.0001448 |
| dnl_max_lsb | 0.05682 | 0.03564 | 0.03334 | 0.03911 |
| dnl_min_lsb | -0.01366 | -0.03341 | -0.02407 | -0.01863 |
| excess_150fc_ns | 7.355 | 9.111 | 11.25 | 10.56 |
| excess_20fc_ns | 8.047 | 9.674 | 12.01 | 11.23 |
| hysteresis_mv | 2.8 | 3.1 | 3.66 | 3.54 |
| in_down | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 |
| in_up | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 |
| lsb_mv | 0.7097 | 0.7242 | 0.871 | 0.8661 |
| monotonic | 1 | 1 | 1 | 1 |
| offset_mv | -3.574 | -3.624 | -4.449 | -4.349 |
| out_down | 1.346e-07 to 1.456e-07 | 1.366e-07 to 1.476e-07 | 1.388e-07 to 1.496e-07 | 1.385e-07 to 1.493e-07 |
| out_up | 9.92e-08 to 1.016e-07 | 9.935e-08 to 1.019e-07 | 9.929e-08 to 1.019e-07 | 9.964e-08 to 1.023e-07 |
| over_threshold_150fc_ns | 39.1 | 39.1 | 39.1 | 39.1 |
| over_threshold_20fc_ns | 24.95 | 24.95 | 24.95 | 24.95 |
| pulses_150fc | 1 | 1 | 1 | 1 |
| pulses_20fc | 1 | 1 | 1 | 1 |
| ramp_down | 0.009627 | 0.009228 | 0.007929 | 0.008131 |
| ramp_edges | 2 | 2 | 2 | 2 |
| ramp_trip_fall_mv | 9.627 | 9.228 | 7.929 | 8.131 |
| ramp_trip_rise_mv | 13.1 | 13.09 | 12.37 | 12.46 |
| ramp_up | 0.0131 | 0.01309 | 0.01237 | 0.01246 |
| range_down_mv | 11 | 11.25 | 13.47 | 13.42 |
| range_up_mv | 11 | 11.2 | 13.53 | 13.43 |
| static_down | 0.009971 | 0.009611 | 0.008331 | 0.008531 |
| static_up | 0.01277 | 0.01271 | 0.01199 | 0.01207 |
| sweep_up | 0.001426 to 0.02343 | 0.001126 to 0.02358 | -0.001924 to 0.02508 | -0.001774 to 0.02508 |
| trip_fall_mv | 9.971 | 9.611 | 8.331 | 8.531 |
| trip_rise_code0_mv | 1.426 | 1.126 | -1.924 | -1.774 |
| trip_rise_code15_mv | 12.08 | 12.03 | 11.13 | 11.23 |
| trip_rise_code16_mv | 12.78 | 12.73 | 11.98 | 12.08 |
| trip_rise_code31_mv | 23.43 | 23.58 | 25.08 | 25.08 |
| trip_rise_mv | 12.77 | 12.71 | 11.99 | 12.07 |

### Discriminator and trim DAC (discriminator_trip, run B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| dac_current_ua | 15.17 | 15.23 | 15.23 | 15.18 |
| dac_idle | -1.517e-05 | -1.523e-05 | -1.523e-05 | -1.518e-05 |
| delay_150fc_ns | 3.421 | 3.497 | 3.405 | 3.724 |
| delay_20fc_ns | 4.017 | 4.158 | 4.012 | 4.403 |
| disc_current_ua | 170 | 184.8 | 182.5 | 173 |
| disc_idle | -0.00017 | -0.0001848 | -0.0001825 | -0.000173 |
| dnl_max_lsb | 1.589 | 0.03564 | 0.2056 | 0.21 |
| dnl_min_lsb | -2.47 | -0.03341 | -0.1963 | -0.1933 |
| excess_150fc_ns | 13.29 | 12.89 | 13.43 | 15.4 |
| excess_20fc_ns | 15.33 | 14.29 | 13.37 | 17.58 |
| hysteresis_mv | 3.28 | 0.54 | 0.44 | 0.92 |
| in_down | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 |
| in_up | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 |
| lsb_mv | 0.7145 | 0.7242 | 0.871 | 0.8677 |
| monotonic | 0 | 1 | 1 | 1 |
| offset_mv | -3.374 | -3.399 | -4.349 | -4.149 |
| out_down | 1.413e-07 to 1.511e-07 | 1.404e-07 to 1.508e-07 | 1.393e-07 to 1.512e-07 | 1.439e-07 to 1.535e-07 |
| out_up | 9.87e-08 to 1.01e-07 | 9.877e-08 to 1.011e-07 | 9.868e-08 to 1.01e-07 | 9.9e-08 to 1.014e-07 |
| over_threshold_150fc_ns | 39.1 | 39.1 | 39.1 | 39.1 |
| over_threshold_20fc_ns | 24.95 | 24.95 | 24.95 | 24.95 |
| pulses_150fc | 1 | 1 | 1 | 1 |
| pulses_20fc | 1 | 1 | 1 | 1 |
| ramp_down | 0.008714 | 0.01169 | 0.01047 | 0.01005 |
| ramp_edges | 2 | 2 | 2 | 2 |
| ramp_trip_fall_mv | 8.714 | 11.69 | 10.47 | 10.05 |
| ramp_trip_rise_mv | 13.22 | 13.22 | 12.32 | 12.55 |
| ramp_up | 0.01322 | 0.01322 | 0.01232 | 0.01255 |
| range_down_mv | 11 | 11.22 | 13.52 | 13.42 |
| range_up_mv | 11.15 | 11.22 | 13.47 | 13.47 |
| static_down | 0.009711 | 0.01241 | 0.01163 | 0.01135 |
| static_up | 0.01299 | 0.01295 | 0.01207 | 0.01227 |
| sweep_up | 0.001626 to 0.02378 | 0.001376 to 0.02383 | -0.001874 to 0.02513 | -0.001574 to 0.02533 |
| trip_fall_mv | 9.711 | 12.41 | 11.63 | 11.35 |
| trip_rise_code0_mv | 1.626 | 1.376 | -1.874 | -1.574 |
| trip_rise_code15_mv | 12.28 | 12.23 | 11.23 | 11.43 |
| trip_rise_code16_mv | 12.98 | 12.98 | 12.08 | 12.28 |
| trip_rise_code31_mv | 23.78 | 23.83 | 25.13 | 25.33 |
| trip_rise_mv | 12.99 | 12.95 | 12.07 | 12.27 |

### Start-up (startup, run A)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| calibration_base | -0.002357 to 0.001717 | -0.002389 to 0.001665 | -0.002369 to 0.001658 | -0.002311 to 0.001865 |
| calibration_top | 0.1397 to 0.152 | 0.1102 to 0.1202 | 0.1276 to 0.1412 | 0.1385 to 0.1546 |
| final_baseline_mv | -2.357 to 1.717 | -2.389 to 1.665 | -2.369 to 1.658 | -2.311 to 1.865 |
| final_hold_v | 0.7563 to 0.9238 | 0.5472 to 0.6866 | 0.5308 to 0.7011 | 0.6946 to 0.8474 |
| final_vref_v | 0.8193 to 0.8241 | 0.5828 to 0.5876 | 0.5827 to 0.5875 | 0.7402 to 0.7451 |
| gain_mv_per_fc | 2.841 to 3.016 | 2.253 to 2.385 | 2.599 to 2.832 | 2.816 to 3.066 |
| pulses | 1 | 1 | 1 | 1 |
| settle_us | 326.3 to 459.1 | 681 to 806.5 | 756.4 to 932.5 | 565.1 to 795.4 |
| threshold_mv | 14.21 to 15.08 | 11.26 to 11.92 | 13 to 14.16 | 14.08 to 15.33 |

### Start-up (startup, run B)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| calibration_base | -0.002357 to 0.001717 | -0.002389 to 0.001665 | -0.002369 to 0.001657 | -0.002311 to 0.001865 |
| calibration_top | 0.1372 to 0.147 | 0.1057 to 0.1147 | 0.1231 to 0.1369 | 0.1341 to 0.149 |
| final_baseline_mv | -2.357 to 1.717 | -1.541 to 1.665 | -1.506 to 0.9786 | -2.311 to 1.865 |
| final_hold_v | 0.7563 to 0.9238 | 0.5472 to 0.6866 | 0.5695 to 0.7011 | 0.6946 to 0.8474 |
| final_vref_v | 0.8193 to 0.8241 | 0.5828 to 0.5876 | 0.5852 to 0.5875 | 0.7402 to 0.7451 |
| gain_mv_per_fc | 2.792 to 2.922 | 2.161 to 2.308 | 2.51 to 2.743 | 2.729 to 2.958 |
| pulses | 1 | 1 | 1 | 1 |
| settle_us | 329.1 to 433.4 | 815.2 | 932.7 | 568.1 to 763.6 |
| threshold_mv | 13.96 to 14.61 | 10.8 to 11.54 | 12.55 to 13.71 | 13.65 to 14.79 |

### Discriminator and trim DAC (discriminator_trip, run C)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| dac_current_ua | 13.84 | 13.89 | 13.89 | 13.85 |
| dac_idle | -1.384e-05 | -1.389e-05 | -1.389e-05 | -1.385e-05 |
| delay_150fc_ns | 3.497 | 3.566 | 3.554 | 3.852 |
| delay_20fc_ns | 4.136 | 4.264 | 4.271 | 4.639 |
| disc_current_ua | 172.7 | 187.7 | 185.3 | 175.6 |
| disc_idle | -0.0001727 | -0.0001877 | -0.0001853 | -0.0001756 |
| dnl_max_lsb | 0.04329 | 0.02118 | 0.02132 | 0.02729 |
| dnl_min_lsb | -0.03126 | -0.05176 | -0.03876 | -0.03314 |
| excess_150fc_ns | 5.459 | 5.819 | 6.637 | 6.218 |
| excess_20fc_ns | 5.645 | 5.754 | 6.439 | 6.007 |
| hysteresis_mv | 0.05997 | 0.05997 | 0.03997 | 0.01997 |
| in_down | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 | 1.219e-07 to 1.344e-07 |
| in_up | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 | 9.528e-08 to 9.699e-08 |
| lsb_mv | 0.671 | 0.6855 | 0.8323 | 0.8274 |
| monotonic | 1 | 1 | 1 | 1 |
| offset_mv | -4.399 | -4.299 | -4.174 | -4.074 |
| out_down | 1.317e-07 to 1.433e-07 | 1.32e-07 to 1.438e-07 | 1.326e-07 to 1.446e-07 | 1.326e-07 to 1.444e-07 |
| out_up | 9.877e-08 to 1.011e-07 | 9.884e-08 to 1.012e-07 | 9.883e-08 to 1.013e-07 | 9.913e-08 to 1.016e-07 |
| over_threshold_150fc_ns | 39.1 | 39.1 | 39.1 | 39.1 |
| over_threshold_20fc_ns | 24.95 | 24.95 | 24.95 | 24.95 |
| pulses_150fc | 1 | 1 | 1 | 1 |
| pulses_20fc | 1 | 1 | 1 | 1 |
| ramp_down | 0.01165 | 0.01173 | 0.01193 | 0.01205 |
| ramp_edges | 2 | 2 | 2 | 2 |
| ramp_trip_fall_mv | 11.65 | 11.73 | 11.93 | 12.05 |
| ramp_trip_rise_mv | 12.18 | 12.3 | 12.48 | 12.61 |
| ramp_up | 0.01218 | 0.0123 | 0.01248 | 0.01261 |
| range_down_mv | 10.37 | 10.62 | 12.9 | 12.8 |
| range_up_mv | 10.43 | 10.62 | 12.9 | 12.85 |
| static_down | 0.01189 | 0.01199 | 0.01219 | 0.01231 |
| static_up | 0.01195 | 0.01205 | 0.01223 | 0.01233 |
| sweep_up | 0.001226 to 0.02203 | 0.001076 to 0.02233 | -0.001074 to 0.02473 | -0.0008737 to 0.02478 |
| trip_fall_mv | 11.89 | 11.99 | 12.19 | 12.31 |
| trip_rise_code0_mv | 1.226 | 1.076 | -1.074 | -0.8737 |
| trip_rise_code15_mv | 11.28 | 11.38 | 11.43 | 11.53 |
| trip_rise_code16_mv | 11.93 | 12.03 | 12.23 | 12.33 |
| trip_rise_code31_mv | 22.03 | 22.33 | 24.73 | 24.78 |
| trip_rise_mv | 11.95 | 12.05 | 12.23 | 12.33 |

### Whole channel start-up (startup, run C)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| calibration_base | -0.002357 to 0.001717 | -0.002389 to 0.001665 | -0.002369 to 0.001658 | -0.002311 to 0.001865 |
| calibration_top | 0.1392 to 0.1512 | 0.1098 to 0.1189 | 0.1263 to 0.1397 | 0.1378 to 0.1531 |
| final_baseline_mv | -2.357 to 1.717 | -2.389 to 1.665 | -2.369 to 1.658 | -2.311 to 1.865 |
| final_hold_v | 0.7563 to 0.9238 | 0.5472 to 0.6866 | 0.5308 to 0.7011 | 0.6946 to 0.8474 |
| final_vref_v | 0.8193 to 0.8241 | 0.5828 to 0.5876 | 0.5827 to 0.5875 | 0.7402 to 0.7451 |
| gain_mv_per_fc | 2.83 to 3 | 2.244 to 2.375 | 2.573 to 2.809 | 2.802 to 3.036 |
| pulses | 1 | 1 | 1 | 1 |
| rises_before_hit | 0 | 0 | 0 | 0 |
| settle_us | 326.2 to 460.4 | 682.6 to 808.7 | 756.6 to 933.7 | 565.4 to 796.5 |
| threshold_mv | 14.15 to 15 | 11.22 to 11.88 | 12.87 to 14.05 | 14.01 to 15.18 |

### Shaper and differential amplifier (shaper_pulse, run D)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| diffamp_dc_gain | 2.188 | 2.075 | 2.127 | 2.173 |
| diffamp_ua | 180.4 | 195.8 | 191.9 | 180.7 |
| gain_mv_per_fc | 3.1 | 2.326 | 2.736 | 2.768 |
| input_v | 0.7802 | 0.7737 | 0.6925 | 0.6925 |
| out_cm_v | 0.8218 | 0.7971 | 0.7972 | 0.8091 |
| peak_mv | 155 | 116.3 | 136.8 | 138.4 |
| peaking_ns | 10.54 | 11.54 | 13.34 | 13.54 |
| residual_pct | 0.09765 | 0.1019 | 0.08874 | 0.07612 |
| shaper_cm_v | 0.7991 | 0.7984 | 0.7953 | 0.7911 |
| shaper_kohm | 13 | 11.72 | 13.66 | 13.76 |
| shaper_ua | 249.4 | 253.5 | 247.6 | 243.7 |
| tdown | 1.31e-07 | 1.336e-07 | 1.405e-07 | 1.407e-07 |
| tup | 1.02e-07 | 1.021e-07 | 1.024e-07 | 1.024e-07 |
| undershoot_pct | 6.049 | 5.914 | 6.717 | 6.566 |
| width_ns | 28.97 | 31.43 | 38.09 | 38.37 |

### Baseline restorer (blr_block, run D)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| base_mv | 6.069e-07 | -9.994e-06 | 4.101e-05 | -8.977e-06 |
| correction_ua | 2.373e-08 | -4.035e-07 | 1.391e-06 | -2.949e-07 |
| early_mv | 35.06 | 29.09 | 35.43 | 35.81 |
| final_mv | -0.2268 | -0.4857 | -0.9693 | -2.843 |
| hold_difference_mv | -1.602e-06 | 2.968e-05 | -0.0001169 | 2.54e-05 |
| hold_mean_v | 0.7965 | 0.5435 | 0.5435 | 0.7097 |
| hold_target_v | 0.7963 | 0.5612 | 0.561 | 0.7136 |
| late_mv | 14.07 | 13.48 | 18.21 | 21.78 |
| out_cm_v | 0.822 | 0.7966 | 0.7965 | 0.8094 |
| tau_us | 109.5 | 130 | 150.2 | 201.2 |

### Baseline restorer, correction range (blr_block operating point, run D)

The imbalance is put on one preamplifier stand-in. 4σ of the standing offset, taken from the hold nodes' difference in the start-up samples (mean +0.084 V and σ 0.039 V over the five samples at ff_low_hot_wcs), reaches about 0.24 V, inside the 0.35 V that ±3 µA needs there.

| Crossing or corner | Imbalance | Correction | Baseline | Hold difference | Hold mean less target |
|---|---|---|---|---|---|
| ff_hot | −3 µA | −3.703 µA | +0.297 mV | +290.3 mV | −41.2 mV |
| ff_hot | +3 µA | +3.834 µA | −0.312 mV | −303.6 mV | −43.6 mV |
| ff_low_hot_wcs | −3 µA | −3.868 µA | +0.389 mV | +349.0 mV | −39.7 mV |
| ff_low_hot_wcs | +3 µA | +3.914 µA | −0.396 mV | −354.4 mV | −40.7 mV |
| ss_low_hot_wcs | −3 µA | −3.897 µA | +0.331 mV | +368.7 mV | −32.1 mV |
| ss_low_hot_wcs | +3 µA | +3.980 µA | −0.341 mV | −380.7 mV | −35.1 mV |

### Whole channel start-up (startup, run D)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| final_baseline_mv | -2.516 to 2.305 | -2.42 to 2.37 | -2.416 to 2.397 | -2.713 to 2.326 |
| final_hold_difference_v | -0.009569 to 0.08233 | 0.03407 to 0.1206 | 0.05229 to 0.1475 | 0.01802 to 0.1107 |
| final_hold_mean_v | 0.7883 to 0.8058 | 0.535 to 0.5545 | 0.5348 to 0.5546 | 0.7017 to 0.7204 |
| final_hold_target_v | 0.7829 to 0.8022 | 0.5474 to 0.5667 | 0.5473 to 0.5665 | 0.7002 to 0.7189 |
| final_holdn_v | 0.7557 to 0.8106 | 0.4832 to 0.5337 | 0.4693 to 0.5285 | 0.6546 to 0.7098 |
| final_holdp_v | 0.7896 to 0.838 | 0.552 to 0.6038 | 0.5647 to 0.6168 | 0.7107 to 0.7653 |
| gain_mv_per_fc | 2.759 to 3.244 | 1.967 to 2.377 | 2.163 to 2.787 | 2.285 to 2.918 |
| pulses | 1 | 1 | 1 | 1 |
| rises_before_hit | 0 | 0 | 0 | 0 |
| settle_us | 12.33 to 430.4 | 314 to 568.4 | 384 to 702.7 | 357 to 886.7 |
| threshold_mv | 13.79 to 16.22 | 9.834 to 11.88 | 10.81 to 13.94 | 11.42 to 14.59 |

### Trim, seed 1 (trim, run D)

Forty samples a crossing, extracted discriminator and DAC, `--seed 1`.

| Figure | ff_low_hot_wcs | ss_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| offset_trimmed_fc, worst | 0.4908 (sample 10028) | 0.4952 (sample 10017) | 0.4158 (sample 10008) |
| offset_trimmed_signed_fc | −0.1641 to 0.4908 | −0.0455 to 0.4952 | −0.2732 to 0.4158 |
| mean drift from the 27 C trim | +0.217 fC (σ 0.079) | +0.225 fC (σ 0.062) | +0.107 fC (σ 0.074) |
| trim_range, 3σ share | −0.704 to 0.515 | −0.703 to 0.536 | −0.792 to 0.702 |
| offset_untrimmed_fc, σ | 0.958 | 0.939 | 1.136 |
| trim_code | 10 to 22 | 9 to 22 | 7 to 23 |
| cpu_s | 37.6 to 45.5 | 37.1 to 47.8 | 39.9 to 50.5 |

### Rate (rate, run D)

| Figure | ss_cold_bcs | ss_low_hot_wcs |
|---|---|---|
| baseline_shift_fc at 0 / 56 / 100 pF | 0.169 / 0.149 / 0.144 | 0.426 / 0.400 / 0.402 |
| gain_mv_per_fc at 0 / 56 / 100 pF | 2.981 / 3.087 / 2.991 | 2.574 / 2.680 / 2.627 |
| pulses | 20 | 20 |

### Shaper and differential amplifier (shaper_pulse, run E)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| diffamp_dc_gain | 2.188 | 2.075 | 2.127 | 2.173 |
| diffamp_ua | 180.4 | 195.8 | 191.9 | 180.7 |
| gain_mv_per_fc | 3.089 | 2.315 | 2.751 | 2.782 |
| input_v | 0.7802 | 0.7737 | 0.6925 | 0.6925 |
| out_cm_v | 0.8218 | 0.7971 | 0.7972 | 0.8091 |
| peak_mv | 154.4 | 115.8 | 137.6 | 139.1 |
| peaking_ns | 9.938 | 10.94 | 12.54 | 12.74 |
| residual_pct | 0.08488 | 0.07324 | 0.08854 | 0.07915 |
| shaper_cm_v | 0.7991 | 0.7984 | 0.7953 | 0.7911 |
| shaper_kohm | 13 | 11.74 | 13.67 | 13.77 |
| shaper_ua | 249.3 | 253.5 | 247.6 | 243.7 |
| tdown | 1.289e-07 | 1.313e-07 | 1.376e-07 | 1.379e-07 |
| tup | 1.019e-07 | 1.021e-07 | 1.023e-07 | 1.023e-07 |
| undershoot_pct | 6.931 | 6.933 | 7.484 | 7.324 |
| width_ns | 27.03 | 29.29 | 35.39 | 35.67 |

### Rate (rate, run E)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| baseline_shift_fc at 0 / 56 / 100 pF | 0.384 / 0.366 / 0.378 | 0.476 / 0.454 / 0.474 | 0.187 / 0.171 / 0.169 | 0.243 / 0.223 / 0.224 |
| gain_mv_per_fc at 0 / 56 / 100 pF | 2.959 / 3.081 / 2.977 | 2.130 / 2.217 / 2.116 | 2.473 / 2.575 / 2.517 | 2.579 / 2.701 / 2.628 |
| pulses | 20 | 20 | 20 | 20 |

### Whole channel start-up (startup, run E)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| settle_us | 75.57 to 412.1 | 290.1 to 544.5 | 344.1 to 673.2 | 279.1 to 846.4 |
| pulses | 1 | 1 | 1 | 1 |
| rises_before_hit | 0 | 0 | 0 to 1 | 0 |

### Trim, seed 1 (trim, run E)

Forty samples a crossing, extracted discriminator and DAC, `--seed 1`.

| Figure | ff_low_hot_wcs | ss_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| offset_trimmed_fc, worst | 0.4109 | 0.4114 | 0.4069 |
| offset_trimmed_signed_fc | −0.0716 to 0.4109 | −0.0332 to 0.4114 | −0.2658 to 0.4069 |
| trim_range, 3σ share | −0.680 to 0.544 | −0.677 to 0.567 | −0.761 to 0.728 |
| offset_untrimmed_fc, σ | 0.969 | 0.946 | 1.154 |
| trim_code | 9 to 22 | 9 to 22 | 7 to 22 |
| cpu_s | 46.2 to 66.1 | 41.0 to 62.2 | 42.1 to 58.6 |

### Preamplifier (preamp_block, run D)

| Figure | ss_cold_bcs | ff_low_hot_bcs | ff_low_hot_wcs | ss_low_hot_wcs |
|---|---|---|---|---|
| booster_ma | 1.013 | 1.164 | 1.143 | 1.058 |
| delta_15u | -1.5e-05 | -1.5e-05 | -1.5e-05 | -1.5e-05 |
| drain_v | 0.201 | 0.1885 | 0.2171 | 0.2327 |
| gain_15u | 0.9998 | 0.9998 | 0.9998 | 0.9997 |
| gain_50m | 0.9692 | 0.9584 | 0.9738 | 0.9775 |
| gain_low | 0.9998 | 0.9997 | 0.9997 | 0.9998 |
| gate_v | 0.7998 | 0.4263 | 0.4254 | 0.6403 |
| in_ref_v | 0.3718 | 0.188 | 0.1855 | 0.2861 |
| in_v | 0.4188 | 0.2502 | 0.2468 | 0.347 |
| load_v | 1.045 | 1.029 | 1.007 | 1.017 |
| out_dummy_ua | -24.54 | -23.99 | -23.7 | -24.24 |
| out_mismatch_ua | -0.3591 | -0.7367 | -0.8243 | -0.4876 |
| out_signal_ua | -24.9 | -24.73 | -24.53 | -24.73 |
| out_v | 0.7817 | 0.7777 | 0.701 | 0.6974 |
| ref_booster_ma | 0.3099 | 0.3761 | 0.3705 | 0.3349 |
| ref_gate_v | 0.7451 | 0.3525 | 0.3519 | 0.5675 |
| ref_sink_v | 0.07089 | 0.07054 | 0.08511 | 0.08703 |
| sink_v | 0.07193 | 0.07271 | 0.08807 | 0.08878 |
| slope_0 | -0.9998 | -0.9997 | -0.9997 | -0.9998 |
| slope_15u | -0.9998 | -0.9998 | -0.9998 | -0.9995 |
| slope_ratio | 1 | 1 | 1 | 0.9998 |
| supply_ma | 1.678 | 1.903 | 1.869 | 1.743 |
| zin_50m_ohm | 22 | 29.7 | 30.22 | 30.73 |
| zin_low_ohm | 24.39 | 27.62 | 29.76 | 32.02 |
| zin_max_ohm | 26.16 | 30.14 | 31.24 | 33.57 |
