* Shaper
.subckt shaper inp inn outp outn ibias vdd vss

* Convert preamplifier currents
xrconvp vdd inp vss rppd w=2u l=124.3u b=0 $ 16 kOhm converter, 0.4 V at 25 uA
xrconvn vdd inn vss rppd w=2u l=124.3u b=0 $ 16 kOhm converter, 0.4 V at 25 uA
xcinp inp vdd cap_cmim w=17.18u l=17.18u $ input pole with the gate, 8.6 ns
xcinn inn vdd cap_cmim w=17.18u l=17.18u $ input pole with the gate, 8.6 ns

* Mirror the bias pin
xmrefcas ibias vcas nref vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the tail drain voltage
xmref nref ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit of the 1:20 tail mirrors
xmlegcas pbias vcas nleg vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the tail drain voltage
xmleg nleg ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit leg, 5 uA to the load mirror
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ unit of the 1:20 load mirrors

* Bias the tail cascodes
xmpcascode vcas pbias vdd vdd sg13_lv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ unit, 5 uA into the cascode diode
xmcasdiode vcas vcas ncas vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same density as the cascodes
xrcas ncas vss vss rppd w=1u l=116.5u b=0 $ sets the sinks 0.15 V, enough for saturation

* Start the cascode bias
* With vcas low the reference cascode and the leg cascode are both off, so the pin takes no
* current and nothing turns them on; this held a mismatch sample at ss_cold for 900 us. The
* follower lifts vcas while the pin is pulled high, and is reverse-biased once the pin sits at
* its diode voltage below vcas.
xmstart vdd ibias vcas vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak; off by 0.15 V in operation

* Sink the tails
xmcascodep sp vcas tailp vss sg13_lv_nmos w=80u l=1u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u $ raises the tail resistance above the network
xmtailp tailp ibias vss vss sg13_lv_nmos w=80u l=2u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u $ 100 uA, low saturation voltage for ss_cold
xmcascoden sn vcas tailn vss sg13_lv_nmos w=80u l=1u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u $ raises the tail resistance above the network
xmtailn tailn ibias vss vss sg13_lv_nmos w=80u l=2u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u $ 100 uA, low saturation voltage for ss_cold

* Input pair
xm1 outp inp sp vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u $ gm well above the network conductance
xm2 outn inn sn vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u $ gm well above the network conductance

* Cancel the ion tail
xr1 sp sn vss rppd w=1u l=439.6u b=0 $ DC degeneration, zero at 220 ns with c1
xr2 sp zero vss rppd w=1u l=10.24u b=0 $ pole at 7 ns with c1 and 2/gm
xc1 zero sn cap_cmim w=38.24u l=38.24u $ zero at 220 ns

* Load the outputs
xmloadp outp pbias vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u $ supplies the tail current
xmloadn outn pbias vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u $ supplies the tail current
xrtopp vdd outp vss rppd w=1u l=185.1u b=0 $ divider sets the common mode
xrbotp outp vss vss rppd w=1u l=315.3u b=0 $ divider sets the common mode
xrtopn vdd outn vss rppd w=1u l=185.1u b=0 $ divider sets the common mode
xrbotn outn vss vss rppd w=1u l=315.3u b=0 $ divider sets the common mode
xcoutp outp vss cap_cmim w=9.947u l=9.947u $ output pole, 8.6 ns
xcoutn outn vss cap_cmim w=9.947u l=9.947u $ output pole, 8.6 ns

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
.ends shaper
