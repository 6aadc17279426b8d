* Shaper
.subckt shaper inp inn outp outn ibias vdd vss

* Convert preamplifier currents
xrconvp vdd inp vss rppd w=2u l=124.3u b=0 $ 16 kOhm converter, 0.4 V at 25 uA
xrconvn vdd inn vss rppd w=2u l=124.3u b=0 $ 16 kOhm converter, 0.4 V at 25 uA
xcinp inp vdd cap_cmim w=27.85u l=27.85u $ slow input pole, 23 ns with the converter and the gates
xcinn inn vdd cap_cmim w=27.85u l=27.85u $ slow input pole, 23 ns with the converter and the gates

* Mirror the bias pin
xmrefcas ibias vcas nref vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the tail drain voltage
xmref nref ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit of the 1:20 tail mirrors
xmlegcas pbias vcas nleg vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the tail drain voltage
xmleg nleg ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit leg, 5 uA to the load mirror
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ unit of the 1:20 load mirrors

* Bias the tail cascodes
xmpcascode vcas pbias vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ unit, 5 uA into the cascode diode
xmcasdiode vcas vcas ncas vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same density as the cascodes
xrcas ncas vss vss rppd w=1u l=116.5u b=0 $ sets the sinks 0.15 V, enough for saturation

* Bias the pair cascodes
* The gate sits a fixed drop below vdd, as the inputs do, so the pair keeps its drain voltage over the supply range.
xmcasleg casgate ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit leg, 5 uA
xrcasgate vdd casgate vss rppd w=1u l=120u b=0 $ 0.23 V below vdd, splits the headroom between pair and cascode

* Start the cascode bias
* With vcas low the reference cascode and the leg cascode are both off, so the pin takes no
* current and nothing turns them on; this held a mismatch sample at ss_cold for 900 us. The
* follower lifts vcas while the pin is pulled high, and is reverse-biased once the pin sits at
* its diode voltage below vcas.
xmstart vdd ibias vcas vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak; off by 0.15 V in operation

* Sink the tails
xmcascodep sp vcas tailp vss sg13_lv_nmos w=160u l=1u ng=20 ad=27.2p as=29.92p pd=173.6u ps=190.96u $ raises the tail resistance above the network
xmtailp tailp ibias vss vss sg13_lv_nmos w=160u l=2u ng=20 ad=27.2p as=29.92p pd=173.6u ps=190.96u $ 100 uA, wide for a low saturation voltage at ss_cold
xmcascoden sn vcas tailn vss sg13_lv_nmos w=160u l=1u ng=20 ad=27.2p as=29.92p pd=173.6u ps=190.96u $ raises the tail resistance above the network
xmtailn tailn ibias vss vss sg13_lv_nmos w=160u l=2u ng=20 ad=27.2p as=29.92p pd=173.6u ps=190.96u $ 100 uA, wide for a low saturation voltage at ss_cold

* Input pair
xm1 dp inp sp vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u $ 1.9 mS; its 2/gm with c1 sets the short pole
xm2 dn inn sn vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u $ as xm1

* Cascode the pair
* A bare pair's output resistance is near the load's, which halves its transconductance and so
* the tail-cancelling capacitor that a short pole allows.
xmcasp outp casgate dp vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u $ wide, so pair and cascode both saturate at ff_hot
xmcasn outn casgate dn vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u $ as xmcasp

* Cancel the ion tail
* The short pair of the two: it cancels the tail's fast part, and the differential amplifier's pair the slow part.
* Both pairs are placed against the chamber current as it runs on past 1 us, because twenty hits at
* 5 MHz sum each hit's residual over 4 us; the shift at ff_hot trades against the undershoot.
xr1 sp sn vss rppd w=1u l=94.2u b=0 $ 24 kOhm DC degeneration, zero at 66 ns with c1
xr2 sp zero vss rppd w=4u l=1u b=0 $ 0.08 kOhm, so the pole is c1 times 2/gm, 3.5 ns
xc1 zero sn cap_cmim w=42.3u l=42.3u $ 2.6 pF, sets the pair's gain in band

* Load the outputs
xmloadp outp pbias vdd vdd sg13_lv_pmos w=50u l=2u ng=20 ad=8.5p as=9.35p pd=56.8u ps=67.5u $ supplies the tail current; small, for a fast output
xmloadn outn pbias vdd vdd sg13_lv_pmos w=50u l=2u ng=20 ad=8.5p as=9.35p pd=56.8u ps=67.5u $ as xmloadp
xrtopp vdd outp vss rppd w=0.5u l=48.4u b=0 $ divider sets the common mode at 0.71 vdd, 18 kOhm
xrbotp outp vss vss rppd w=0.5u l=130.7u b=0 $ divider sets the common mode at 0.71 vdd, 18 kOhm
xrtopn vdd outn vss rppd w=0.5u l=48.4u b=0 $ as xrtopp
xrbotn outn vss vss rppd w=0.5u l=130.7u b=0 $ as xrbotp
xcoutp outp vss cap_cmim w=3u l=3u $ output pole near 2 ns, mostly the loads' own capacitance
xcoutn outn vss cap_cmim w=3u l=3u $ as xcoutp

* Estimate wire loads
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_sp sp vss 5f
Cwire_sn sn vss 5f
Cwire_zero zero vss 5f
Cwire_pbias pbias vss 5f
Cwire_vcas vcas vss 5f
Cwire_casgate casgate vss 5f
Cwire_dp dp vss 5f
Cwire_dn dn vss 5f
.ends shaper
