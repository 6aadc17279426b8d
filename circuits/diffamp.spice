* Differential amplifier
.subckt diffamp inp inn outp outn ibias vdd vss

* Mirror the bias pin
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit of the 1:16 tail mirrors
xmleg pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit leg, 5 uA to the load mirror
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ unit of the 1:14 load mirrors

* Sink the tails
xmtailp sp ibias vss vss sg13_lv_nmos w=64u l=2u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u $ 80 uA, low saturation voltage
xmtailn sn ibias vss vss sg13_lv_nmos w=64u l=2u ng=16 ad=10.88p as=12.24p pd=69.44u ps=78.12u $ 80 uA, low saturation voltage

* Input pair
xm1 outn inp sp vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ narrow, so a high Vgs keeps the drains saturated at ff_hot
xm2 outp inn sn vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ narrow, so a high Vgs keeps the drains saturated at ff_hot

* Set the second pole and zero
* The long pair of the two. Its zero cancels the chamber tail's slow part, so its DC gain is high
* and sets the restorer's loop gain.
xr1 sp sn vss rppd w=1u l=56.1u b=0 $ 14.5 kOhm DC degeneration, about 2.9 times 2/gm with the pair's output resistance
xr2 sp zero vss rppd w=1u l=33.2u b=0 $ 8.6 kOhm, sets the zero-to-pole ratio near 1.7
xc1 zero sn cap_cmim w=141.8u l=141.8u $ 30 pF, zero near 620 ns and pole near 360 ns

* Load the outputs
xmloadp outp pbias vdd vdd sg13_lv_pmos w=140u l=1u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u $ 70 uA, most of the tail current
xmloadn outn pbias vdd vdd sg13_lv_pmos w=140u l=1u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u $ 70 uA, most of the tail current
xrtopp vdd outp vss rppd w=1u l=137.5u b=0 $ divider sets the common mode at 0.71 vdd, 25 kOhm
xrbotp outp vss vss rppd w=1u l=333.8u b=0 $ divider sets the common mode at 0.71 vdd, 25 kOhm
xrtopn vdd outn vss rppd w=1u l=137.5u b=0 $ as xrtopp
xrbotn outn vss vss rppd w=1u l=333.8u b=0 $ as xrbotp
xcoutp outp vss cap_cmim w=5u l=5u $ output pole, 4.7 ns with the discriminator's input
xcoutn outn vss cap_cmim w=5u l=5u $ as xcoutp

* Estimate wire loads
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_sp sp vss 5f
Cwire_sn sn vss 5f
Cwire_zero zero vss 5f
Cwire_pbias pbias vss 5f
.ends diffamp
