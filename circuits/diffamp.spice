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
xr1 sp sn vss rppd w=1u l=104u b=0 $ DC degeneration, zero at 40 ns with c1
xr2 sp zero vss rppd w=1u l=7.513u b=0 $ pole at 8 ns with c1 and 2/gm
xc1 zero sn cap_cmim w=36.46u l=36.46u $ zero at 40 ns

* Load the outputs
xmloadp outp pbias vdd vdd sg13_lv_pmos w=140u l=1u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u $ 70 uA, most of the tail current
xmloadn outn pbias vdd vdd sg13_lv_pmos w=140u l=1u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u $ 70 uA, most of the tail current
xrtopp vdd outp vss rppd w=1u l=149.4u b=0 $ divider sets the common mode
xrbotp outp vss vss rppd w=1u l=210.8u b=0 $ divider sets the common mode
xrtopn vdd outn vss rppd w=1u l=149.4u b=0 $ divider sets the common mode
xrbotn outn vss vss rppd w=1u l=210.8u b=0 $ divider sets the common mode
xcoutp outp vss cap_cmim w=8.105u l=8.105u $ output pole, 8.6 ns with the loads
xcoutn outn vss cap_cmim w=8.105u l=8.105u $ output pole, 8.6 ns with the loads

* Estimate wire loads
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_sp sp vss 5f
Cwire_sn sn vss 5f
Cwire_zero zero vss 5f
Cwire_pbias pbias vss 5f
.ends diffamp
