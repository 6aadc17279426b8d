* Threshold discriminator
.subckt discriminator inp inn thp thn trimp trimn ibias ihyst out vdd vss

* Bias references
xbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA reference, two 4u/2u fingers; every tail below is a whole number of these fingers
xhystbias ihyst ihyst vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 5 uA reference, ten 1u/4u fingers of 0.5 uA

* Tail currents
xtailin tail_input ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA; 2 um long so the input common mode moves the current little
xtailth tail_threshold ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA, same as the input tail so both pairs match
xtailhy tail_hysteresis ihyst vss vss sg13_lv_nmos w=6u l=4u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ 3 uA, six reference fingers; the pair's loop gain is about a third

* Input pair
xinp sum_a inp tail_input vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for matching; wide for weak inversion at 0.55 V
xinn sum_b inn tail_input vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xinp

* Threshold pair, crossed onto the same loads
xthp sum_b trimp tail_threshold vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of the input pair, so the trip is taken at unit gain
xthn sum_a trimn tail_threshold vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xthp

* Trim resistors
* The DAC moves the threshold by I*R in these resistors, so the trim step follows the
* resistor and never the pairs' gm.
xrthp thp trimp vss rppd w=2u l=27.6u b=0 $ about 3.6 kOhm; with xrscale sets the LSB at the first cut's 0.74 mV
xrthn thn trimn vss rppd w=2u l=27.6u b=0 $ as xrthp

* Scale the threshold
* A 5 fC pulse has a short top, so it trips the discriminator only with an overdrive of about
* 19% of its height. This resistor passes the same share of the threshold, so the pulse trips at
* the bench's threshold whatever the channel's gain. A fixed offset in its place held the
* overdrive in millivolts, and the gain's 11% fall from 27 C to 85 C moved the trimmed
* threshold by -0.1 fC.
xrscale trimp trimn vss rppd w=1u l=58.7u b=0 $ about 15.2 kOhm: 2*R/(2*R + Rscale) = 0.32

* Resistive loads
* The input pair's source follows the differential amplifier's common mode, 0.71 of vdd, so at
* 1.14 V the pair's drain-source voltage is smallest. At ff, 85 C with wcs passives the pair
* stays saturated up to a common mode of 0.90 V on these loads; on 10 kOhm it left saturation at
* 0.80 V, and one trim sample's threshold moved by 0.9 fC from its 27 C trim.
xloada vdd sum_a vss rppd w=2u l=61.6u b=0 $ 8 kOhm, wide for matching
xloadb vdd sum_b vss rppd w=2u l=61.6u b=0 $ as xloada

* Second stage
xsecondtail tail_second ibias vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 80 uA; stage two slews from its idle rail to the trip, which sets the overdrive a short pulse needs
xseconda mirror sum_a tail_second vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 so its offset, divided by the first gain, stays small; short for speed
xsecondb second sum_b tail_second vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xseconda
xmirrord mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide, so the mirror node sits high enough for the pair below it at ff with the loads' smaller drop
xmirroro second mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xmirrord

* Third stage
xthird third second vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of a mirror device at its current, so it trips with stage two balanced
xthirdsink third ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA, the current of one mirror device

* Output inverters
xinvan active_n third vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the output inverter and the keeper
xinvap active_n third vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xinvan
xinvon out active_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a kit buffer and 50 fF of wire
xinvop out active_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xinvon

* Keeper on the third stage
* A weak inverter back onto the third stage snaps it once it crosses, so the output
* gets clean edges from a slow input ramp.
xkeepn third active_n vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, a twentieth of the 40 uA sink
xkeepp third active_n vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, a twentieth of the 40 uA sink

* Hysteresis pair, cross-coupled on the loads
* Its loop gain gm*R at the trip is 0.30 at ff_hot to 0.46 at ss_cold, or 0.25 to 0.37 with the
* pairs' output conductance beside the loads, so it raises the first stage's gain near the trip
* 1.3 to 1.6 times and the output snaps cleanly on a slow input, with no latching. A latching
* pair moved the rising trip by up to 0.9 mV between the 27 C trim and 85 C, and a latch
* switched on by the output chattered on a slowly decaying baseline.
xhysta sum_a sum_b tail_hysteresis vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for matching; short and wide for gm at 1.5 uA
xhystb sum_b sum_a tail_hysteresis vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xhysta
.ends discriminator
