* Threshold discriminator
.subckt discriminator inp inn thp thn trimp trimn ibias ihyst out vdd vss

* Bias references
xbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA reference, two 4u/2u fingers; every tail below is a whole number of these fingers
xhystbias ihyst ihyst vss vss sg13_lv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u $ 5 uA reference, nine 1u/4u fingers

* Tail currents
xtailin tail_input ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA; 2 um long so the input common mode moves the current little
xtailth tail_threshold ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA, same as the input tail so both pairs match
xtailhy tail_hysteresis ihyst vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 1.11 uA, two of the nine reference fingers

* Input pair
xinp sum_a inp tail_input vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for matching; wide for weak inversion at 0.55 V
xinn sum_b inn tail_input vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xinp

* Threshold pair, crossed onto the same loads
xthp sum_b trimp tail_threshold vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of the input pair, so the trip is taken at unit gain
xthn sum_a trimn tail_threshold vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xthp

* Trim resistors
* The DAC and the hysteresis currents move the threshold by I*R in these resistors, so the
* trim step and the hysteresis both follow the resistor and never the pairs' gm.
xrthp thp trimp vss rppd w=2u l=18.8u b=0 $ about 2.5 kOhm; sets LSB and hysteresis with the DAC and tail currents
xrthn thn trimn vss rppd w=2u l=18.8u b=0 $ as xrthp

* Resistive loads
xloada vdd sum_a vss rppd w=2u l=77u b=0 $ 10 kOhm: 0.4 V drop at 40 uA, wide for matching
xloadb vdd sum_b vss rppd w=2u l=77u b=0 $ as xloada

* Second stage
xsecondtail tail_second ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA, for stage-two bandwidth
xseconda mirror sum_a tail_second vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 16 um2 so its offset, divided by the first gain, stays small; long for gain
xsecondb second sum_b tail_second vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as xseconda
xmirrord mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ short for a small load on the second stage
xmirroro second mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as xmirrord

* Third stage
xthird third second vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ copy of a mirror device at its current, so it trips with stage two balanced
xthirdsink third ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 20 uA, the current of one mirror device

* Output inverters
xinvan active_n third vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output inverter, keeper and hysteresis driver
xinvap active_n third vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xinvan
xinvon out active_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a kit buffer and 50 fF of wire
xinvop out active_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xinvon
xinvbn active active_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the hysteresis driver only
xinvbp active active_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xinvbn

* Keeper on the third stage
* A weak inverter back onto the third stage snaps it once it crosses, so the output
* gets clean edges from a slow input ramp.
xkeepn third active_n vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, a tenth of the 20 uA sink
xkeepp third active_n vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, a tenth of the 20 uA sink

* Hysteresis levels
* The steering pair needs a fixed gate for the shift device and a driven gate about
* 0.2 V above it for the dump device. A diode gives the first, a resistor the step.
xlevelsink level_pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA, one finger
xlevelpdiode level_pbias level_pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA PMOS reference
xlevelsource level_high level_pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA into the level stack
xlevelstep level_high level_shift vss rppd w=1u l=154u b=0 $ 40 kOhm, 0.2 V step at 5 uA
xleveldiode level_shift level_shift vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so the fixed gate sits near 0.6 V and tracks the NMOS threshold
xleveldecouple vss level_high vss vss sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ MOS capacitor; holds the driver supply during an edge

* Hysteresis pair
* The shift device has a fixed gate and only the dump device's gate moves, so no gate edge
* couples into the threshold node. Once the output is high the dump gate falls to vss and
* the shift device sinks its tail current from trimp, which lowers the falling trip by I*R.
xhystshift trimp level_shift tail_hysteresis vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16 um2; saturated with its source near 0.35 V
xhystdump vdd hold tail_hysteresis vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16 um2, same as xhystshift
xholdn hold active vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the dump gate down fast, so the shift turns on fast
xholdp hold active level_high vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ driver supply is the upper level, not vdd

* Wire-load estimates
Cwire_sum_a sum_a vss 15f
Cwire_sum_b sum_b vss 15f
Cwire_tail_input tail_input vss 5f
Cwire_tail_threshold tail_threshold vss 5f
Cwire_tail_hysteresis tail_hysteresis vss 3f
Cwire_tail_second tail_second vss 3f
Cwire_mirror mirror vss 5f
Cwire_second second vss 5f
Cwire_third third vss 3f
Cwire_active_n active_n vss 5f
Cwire_active active vss 3f
Cwire_hold hold vss 3f
Cwire_level_high level_high vss 3f
Cwire_level_shift level_shift vss 3f
Cwire_level_pbias level_pbias vss 3f
Cwire_trimp trimp vss 5f
Cwire_trimn trimn vss 5f
.ends discriminator
