* Regulated common-gate preamplifier
.subckt preamp in sense out ibias ibias_cg vdd vss

* Booster and its cascode
xmboost drain sense vss vss sg13_lv_nmos w=400u l=0.25u ng=40 ad=76p as=79p pd=415.2u ps=435.8u $ about 13 mS at 85 C in weak inversion
xmcascode gate casdiode drain vss sg13_lv_nmos w=120u l=0.2u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u $ lifts the booster's low output resistance

* Common-gate device
xmcg out gate in vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ weak inversion for low gate-source drop

* Booster load
xmload gate pbias load vdd sg13_lv_pmos w=400u l=0.3u ng=80 ad=76p as=77.5p pd=430.4u ps=441u $ 80 times the diode
xrload vdd load vss rppd w=70u l=38.5u b=0 $ narrower than 80 times the replica's, trimmed for 0.8 mA at tt

* Mirror the booster bias pin
xmbiasdiode ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ reference diode
xmbiasleg pdiodegate ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copy of the diode
xmpdiode pdiodegate pdiodegate pdiode vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ load replica
xrpdiode vdd pdiode vss rppd w=1u l=38.5u b=0 $ 0.1 V at 10 uA

* Filter the load bias
* The 80:1 copy multiplies the replica's noise current by 80, so filter it below the signal band.
xrpfilter pdiodegate pbias vss rppd w=0.5u l=38.5u b=0 $ pole near 200 kHz with the gate capacitor
xmpfilter vdd pbias vdd vdd sg13_lv_pmos w=220u l=10u ng=22 ad=41.8p as=44.8p pd=228.4u ps=249u $ 25 pF, so the load's drain-gate capacitance cannot move pbias

* Mirror the common-gate bias pin
xmsinkdiode ibias_cg ibias_cg sinkdiode vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ sink replica
xrsinkdiode sinkdiode vss vss rppd w=1u l=62u b=0 $ 5 times the sink degeneration
xrsinkfilter ibias_cg sinkgate vss rppd w=0.5u l=192u b=0 $ pole near 160 kHz with the gate capacitor
xmsinkfilter vss sinkgate vss vss sg13_lv_nmos w=88u l=10u ng=8 ad=16.72p as=20.02p pd=91.04u ps=113.6u $ 10 pF, filters the replica's noise before the 5:1 copy

* Bias the booster cascode
xmcasleg caspdiode ibias_cg casleg vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copy of the sink replica
xrcasleg casleg vss vss rppd w=1u l=62u b=0 $ same as the replica
xmcaspdiode caspdiode caspdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ turns the leg around
xmcassource casdiode caspdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the diode
xmcasdiode casdiode casdiode casshift vss sg13_lv_nmos w=0.75u l=0.2u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ cascode at the same density
xrcasshift casshift vss vss rppd w=1u l=120u b=0 $ booster drain-source voltage
xmcasfilter vss casdiode vss vss sg13_lv_nmos w=44u l=10u ng=4 ad=8.36p as=11.66p pd=45.52u ps=68.12u $ holds the cascode gate

* Input bias sink
xmsink in sinkgate sinksource vss sg13_lv_nmos w=50u l=1u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u $ 5 times the replica
xrsink sinksource vss vss rppd w=5u l=62u b=0 $ degeneration

* Compensate
* Feeding the gate forward to the input keeps the margin at 0 to 10 pF, where the input pole
* would otherwise meet the booster's output pole.
xccomp gate in cap_cmim w=20u l=20u $ 0.6 pF, trades Zin at 50 MHz for margin

* Wire-load estimates
Cwire_gate gate vss 20f
Cwire_drain drain vss 10f
Cwire_pbias pbias vss 10f
Cwire_load load vss 10f
Cwire_sinkgate sinkgate vss 5f
Cwire_sinksource sinksource vss 5f
Cwire_casdiode casdiode vss 5f
Cwire_pdiodegate pdiodegate vss 5f
.ends preamp
