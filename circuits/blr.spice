* Baseline restorer
.subckt blr sensep sensen fbp fbn ibias vdd vss

* Take the reference
xref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 5 uA pin, moderate inversion

* Derive the first stage tail
* A 1:400 ratio gives about 24 nA, so the first stage works in weak inversion and clips near 4 n Ut.
xtail1 tail1 ibias vss vss sg13_lv_nmos w=0.5u l=100u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ W/L 1/200 against 2/1, sets gm1 and so tau

* Clip the sensed signal
xin1p d1p sensep tail1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 16 um2, its offset reaches the discriminator
xin1n d1n sensen tail1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ 16 um2, matched to xin1p
xload1p d1p d1p vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 32 um2 diode, low offset
xload1n d1n d1n vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched diode

* Fold both halves onto the hold node
* The lv NMOS gives only about 35 of intrinsic gain in weak inversion, so a plain mirror-loaded
* pair integrates poorly. The output is taken from a PMOS mirror and a cascoded NMOS mirror.
* The NMOS mirror is a stacked-diode cascode of very long devices, because a diode of ordinary
* size sits at 60 mV at 15 nA and ff_hot, out of saturation, and its gain error became a 10 mV offset.
xsource1 hold d1p vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ copies the sensep half into hold
xfold1 nfold d1n vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ copies the sensen half to the NMOS mirror
xfoldcas nfold nfold foldsource vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ diode stack, so the mirror's two halves see the same drain voltage
xsinkdiode foldsource foldsource vss vss sg13_lv_nmos w=0.5u l=100u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ W/L 1/200 keeps 0.2 V across it at ff_hot; 50 um2 for matching
xsink1 sinkcas foldsource vss vss sg13_lv_nmos w=0.5u l=100u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ matched to the diode
xsinkcas hold nfold sinkcas vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched to xfoldcas

* Integrate on the hold node
xhold hold vss cap_cmim w=108u l=108u  $ 17.5 pF sets tau; a MOS capacitor leaks nanoamperes through its gate, as much as the first stage gives

* Pull the hold node up at power-up
* The hold node starts at 0 V and would slew for hundreds of microseconds at the first stage's
* 24 nA. The follower lifts it until the sense device, gated by hold itself, pulls the kick node to
* ground; in operation the follower's gate then sits far below its source. A follower gated from
* vref was never off: it leaked 0.5 nA at ff_hot, and the first stage's offset carried it as a
* baseline that moved after trim. The sense device's gate current, with its channel near 0 V, is
* some 70 pA per square micrometre at 27 C, so it is kept small.
xkicksource kick pgate vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06  $ about 150 nA, easily sunk by the sense device
xkicksense kick hold vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98e-06 pd=0.98e-06  $ W/L 1/10 turns on below the lowest operating point; small, because its gate current loads hold
xclamp vdd kick hold vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06  $ microamperes at power-up

* Set the transconductor reference
xrefstack1 vref vref mid vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ two stacked diodes put vref mid-range of hold
xrefstack2 mid mid vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ lower diode of the stack
xrefload vref pgate refloadsource vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into the stack
xrrefload vdd refloadsource vss rppd w=0.5u l=10u b=0  $ same degeneration as the diode
xrefcap vss vref vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ quiets vref

* Mirror the reference to the PMOS side
xpfeed pgate ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA, half the pin
xpdiode pgate pgate pdiodesource vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ PMOS reference diode
xrpdiode vdd pdiodesource vss rppd w=0.5u l=10u b=0  $ 5 kOhm, matched to the return sources

* Convert the held voltage to a correction current
* Degeneration by rppd fixes the third stage's transconductance at about 1/R, so tau follows the first stage alone.
xin3p fbp hold src3p vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ sinks from fbp as hold rises
xin3n fbn vref src3n vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06  $ matched to xin3p
xdegen3 src3p src3n vss rppd w=0.5u l=192u b=0  $ about 100 kOhm: a low gm3 keeps the hold node's slew short against tau
xtail3p src3p ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA per side, the correction range
xtail3n src3n ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ matched tail

* Return the standing current
* These sources give back the third stage's standing current, so the shaper's outputs carry only the correction.
xbackp fbp pgate backsp vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into fbp
xbackn fbn pgate backsn vdd sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06  $ 2.5 uA into fbn
xrbackp vdd backsp vss rppd w=0.5u l=10u b=0  $ degeneration lowers the noise current
xrbackn vdd backsn vss rppd w=0.5u l=10u b=0  $ matched degeneration

* Estimate wire loads
Cwire_hold hold vss 5f  $ wire-load estimate
Cwire_d1p d1p vss 3f  $ wire-load estimate
Cwire_d1n d1n vss 3f  $ wire-load estimate
Cwire_nfold nfold vss 3f  $ wire-load estimate
Cwire_foldsource foldsource vss 2f  $ wire-load estimate
Cwire_sinkcas sinkcas vss 2f  $ wire-load estimate
Cwire_tail1 tail1 vss 3f  $ wire-load estimate
Cwire_src3p src3p vss 3f  $ wire-load estimate
Cwire_src3n src3n vss 3f  $ wire-load estimate
Cwire_vref vref vss 3f  $ wire-load estimate
Cwire_pgate pgate vss 3f  $ wire-load estimate
Cwire_kick kick vss 3f  $ wire-load estimate
.ends blr
