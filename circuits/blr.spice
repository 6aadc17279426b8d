* Baseline restorer
.subckt blr sensep sensen fbp fbn ibias vdd vss

* Close the common-mode loop
* The loop's port is wired here and not inside the stages, so that a testbench can open it at
* the same place with blr_stages.
xstages sensep sensen fbp fbn ibias control control vdd vss blr_stages
.ends blr


* Three stages, common-mode loop open at controlout and controlin
.subckt blr_stages sensep sensen fbp fbn ibias controlout controlin vdd vss

* Take the reference
xref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 5 uA pin, moderate inversion

* Mirror the reference to the PMOS side
xpfeed pgate ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA, half the pin
xpdiode pgate pgate pdiodesource vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ PMOS reference diode
xrpdiode vdd pdiodesource vss rppd w=0.5u l=10u b=0  $ 5 kOhm, matched to the return sources

* Derive the low bias
* One stacked diode of unit devices sets the first stage's tail and the fixed sinks, so that the
* sinks track the tail at every corner.
xlowfeed lowcas pgate vdd vdd sg13_lv_pmos w=0.5u l=208u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ about I_B1/2, 1:416 of the PMOS diode
xlowcas lowcas lowcas lowgate vss sg13_lv_nmos w=1u l=16u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06  $ cascode diode, W/L 1/16 so the mirrors' drains sit some 80 mV above the diode
xlowdiode1 lowgate lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the low-bias mirrors
xlowdiode2 lowgate lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit
xlowdiode3 lowgate lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit
xlowdiode4 lowgate lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit

* Clip the sensed signal
* The first stage saturates at its tail current, so a pulse feeds the integrator a clipped charge.
xtail1a tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ I_B1 is eight units; it sets gm1 and so tau
xtail1b tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1c tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1d tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1e tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1f tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1g tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtail1h tailsink lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit of the tail
xtailcas tail1 lowcas tailsink vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ cascode at the sinks' drain voltage, so the tail tracks the fixed sinks
xin1p d1p sensep tail1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 16 um2, its offset reaches the discriminator
xin1n d1n sensen tail1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 16 um2, matched to xin1p
xload1p d1p d1p vdd vdd sg13_lv_pmos w=2u l=32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ diode, copied into holdp
xload1n d1n d1n vdd vdd sg13_lv_pmos w=2u l=32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ diode, copied into holdn

* Integrate the difference
xintegrator d1p d1n holdp holdn lowgate lowcas controlin vdd vss blr_integrator

* Hold the mean of the hold nodes
xcommon holdp holdn middle targetmid pgate controlout vdd vss blr_common

* Set the common-mode target
* The upper device is a copy of a third-stage input at the same current, so the loop that holds
* middle at targetmid holds the hold nodes' mean at target.
xtargetstack1 target target targetmid vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ matched to xin3p
xtargetstack2 targetmid targetmid vss vss sg13_lv_nmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ sets the third stage's tails' drains, above their own gate voltage for headroom at ff_hot
xtargetload target pgate targetloadsource vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into the stack
xrtargetload vdd targetloadsource vss rppd w=0.5u l=10u b=0  $ same degeneration as the diode
xtargetcap vss targetmid vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ quiets the common-mode reference

* Convert the held difference to a correction current
* Degeneration by rppd fixes the third stage's transconductance at about 1/R, so tau follows the first stage alone.
xin3p fbp holdp src3p vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ sinks from fbp as holdp rises
xin3n fbn holdn src3n vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ matched to xin3p, so its gate current on holdn equals that on holdp
xdegen3p src3p middle vss rppd w=0.5u l=96u b=0  $ half of about 100 kOhm: a low gm3 keeps the hold nodes' slew short against tau
xdegen3n middle src3n vss rppd w=0.5u l=96u b=0  $ other half; middle follows the hold nodes' mean
xtail3p src3p ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA per side, the correction range
xtail3n src3n ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched tail

* Return the standing current
* These sources give back the third stage's standing current, so the shaper's outputs carry only the correction.
xbackp fbp pgate backsp vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into fbp
xbackn fbn pgate backsn vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into fbn
xrbackp vdd backsp vss rppd w=0.5u l=10u b=0  $ degeneration lowers the noise current
xrbackn vdd backsn vss rppd w=0.5u l=10u b=0  $ matched degeneration

* Estimate wire loads
Cwire_d1p d1p vss 3f  $ wire-load estimate
Cwire_d1n d1n vss 3f  $ wire-load estimate
Cwire_tail1 tail1 vss 3f  $ wire-load estimate
Cwire_tailsink tailsink vss 2f  $ wire-load estimate
Cwire_lowgate lowgate vss 3f  $ wire-load estimate
Cwire_lowcas lowcas vss 3f  $ wire-load estimate
Cwire_src3p src3p vss 3f  $ wire-load estimate
Cwire_src3n src3n vss 3f  $ wire-load estimate
Cwire_target target vss 3f  $ wire-load estimate
Cwire_targetmid targetmid vss 3f  $ wire-load estimate
Cwire_middle middle vss 3f  $ wire-load estimate
Cwire_pgate pgate vss 3f  $ wire-load estimate
.ends blr_stages


* Differential integrator
* Each hold node takes a copy of one first-stage output current and gives back a fixed sink of
* most of I_B1/2 and a trimmed sink of the rest, which the common-mode amplifier sets through
* control. Every device on holdp has its equal on holdn, so leaks cancel to first order.
.subckt blr_integrator d1p d1n holdp holdn lowgate lowcas control vdd vss

* Copy the first stage's currents
* Long PMOS in moderate inversion keep the copy error referred to the input near 0.15 mV a side.
xsourcep holdp d1p vdd vdd sg13_lv_pmos w=2u l=32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to xload1p
xsourcen holdn d1n vdd vdd sg13_lv_pmos w=2u l=32u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to xload1n

* Sink the fixed share
* Three of the tail's eight units a side leave a quarter of each half to the trimmed sinks.
xfixedp1 sinkp lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit, matched to the tail
xfixedp2 sinkp lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit
xfixedp3 sinkp lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit
xfixedn1 sinkn lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit, matched to xfixedp1
xfixedn2 sinkn lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit
xfixedn3 sinkn lowgate vss vss sg13_lv_nmos w=2u l=50u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ unit

* Sink the trimmed share
xtrimdiode1 control control vss vss sg13_lv_nmos w=2u l=40u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ two units take the control current
xtrimdiode2 control control vss vss sg13_lv_nmos w=2u l=40u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ second unit of the diode
xtrimp sinkp control vss vss sg13_lv_nmos w=2u l=40u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ half the control current; 80 um2, since its mismatch reaches the input
xtrimn sinkn control vss vss sg13_lv_nmos w=2u l=40u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to xtrimp

* Cascode both sinks
xcascodep holdp lowcas sinkp vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to the cascode diode
xcascoden holdn lowcas sinkn vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to xcascodep

* Integrate between the hold nodes
* The floating capacitor is drawn as two halves with opposite plates on each node, so that the
* bottom plates' parasitics load both nodes alike.
xfloat1 holdp holdn cap_cmim w=57u l=57u  $ half of 9.7 pF
xfloat2 holdn holdp cap_cmim w=57u l=57u  $ other half, plates swapped
xgroundp holdp vss cap_cmim w=32u l=32u  $ 1.5 pF, the common-mode loop's dominant pole
xgroundn holdn vss cap_cmim w=32u l=32u  $ matched to xgroundp

* Estimate wire loads
Cwire_holdp holdp vss 15f  $ wire and bottom-plate estimate
Cwire_holdn holdn vss 15f  $ wire and bottom-plate estimate
Cwire_sinkp sinkp vss 2f  $ wire-load estimate
Cwire_sinkn sinkn vss 2f  $ wire-load estimate
Cwire_control control vss 3f  $ wire-load estimate
.ends blr_integrator


* Common-mode amplifier and start-up lift
* The amplifier senses the middle of the third stage's degeneration, which follows the hold nodes'
* mean linearly over the whole correction range. A pair with its gates on the hold nodes sensed
* their larger one in weak inversion instead, and lost the mean for large corrections.
.subckt blr_common holdp holdn middle targetmid pgate control vdd vss

* Compare the middle with its reference
xcommontail common pgate vdd vdd sg13_lv_pmos w=0.5u l=208u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ matched to xlowfeed, I_B1/2
xsensemiddle vss middle common vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ gives way to xsensetarget as the mean rises
xsensetarget control targetmid common vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ drives the trim diode

* Lift both hold nodes at power-up
* While middle is well below targetmid, xkickdown is off, xkickup raises kick and two matched
* followers lift the hold nodes together. Once the mean nears its target, xkickdown sinks far more
* than xkickup gives, kick sits near vss and the followers have their gates 0.4 V or more below
* their sources.
xkickup kick pgate vdd vdd sg13_lv_pmos w=0.5u l=208u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ matched to xcommontail
xkickdown kick middle vss vss sg13_lv_nmos w=0.5u l=20u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ its gate current on middle splits evenly between the halves
xliftp vdd kick holdp vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06  $ lifts holdp
xliftn vdd kick holdn vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06  $ matched to xliftp

* Estimate wire loads
Cwire_common common vss 2f  $ wire-load estimate
Cwire_kick kick vss 3f  $ wire-load estimate
.ends blr_common
