* Regulated common-gate preamplifier
.subckt preamp in sense out ibias ibias_cg vdd vss

* Booster and its cascode
xmboost drain sense vss vss sg13_lv_nmos w=600u l=0.25u ng=60 ad=114p as=117p pd=622.8u ps=643.4u $ about 21 mS at 85 C near weak inversion
xmcascode gate casgate drain vss sg13_lv_nmos w=165u l=0.2u ng=16 ad=31.35p as=34.44p pd=171.08u ps=192.3u $ lifts the booster's low output resistance

* Common-gate device
xmcg out gate in vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ weak inversion for low gate-source drop

* Booster load
xmload gate pgate load vdd sg13_lv_pmos w=550u l=0.3u ng=110 ad=104.5p as=106p pd=591.8u ps=602.4u $ 110 times the diode
xrload vdd load vss rppd w=96.25u l=38.5u b=0 $ narrower than 110 times the replica's, trimmed for 1.1 mA at tt

* Couple the load gate to the input
* Above about 70 kHz the load's gate follows the booster's gate, so the load adds its
* transconductance to the booster's and its own noise is divided by the sum.
xrcouple pbias pgate vss rppd w=0.5u l=192.5u b=0 $ 100 kOhm, corner well below the signal band
xccouple1 sense pgate cap_cmim w=65u l=65u $ 6.3 pF, three together about 5 times the load's gate
xccouple2 sense pgate cap_cmim w=65u l=65u $ 6.3 pF
xccouple3 sense pgate cap_cmim w=65u l=65u $ 6.3 pF

* Mirror the booster bias pin
xmbiasdiode ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ reference diode
xmbiasleg pdiodegate ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copy of the diode
xmpdiode pdiodegate pdiodegate pdiode vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ load replica
xrpdiode vdd pdiode vss rppd w=1u l=38.5u b=0 $ 0.1 V at 10 uA

* Filter the load bias
* The 110:1 copy multiplies the replica's noise current by 110, so filter it below the signal band.
* Every filter capacitor is a MOS capacitor of 1 um fingers, because the channel resistance of long
* fingers puts series noise on the gate that the filter cannot remove.
xrpfilter pdiodegate pbias vss rppd w=0.5u l=38.5u b=0 $ pole near 200 kHz with the gate capacitor
xmpfilter vdd pbias vdd vdd sg13_lv_pmos w=2200u l=1u ng=220 ad=418p as=421p pd=2283.6u ps=2304.2u $ 25 pF, so the load's drain-gate capacitance cannot move pbias

* Mirror the common-gate bias pin
xmsinkdiode ibias_cg ibias_cg sinkdiode vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ sink replica
xrsinkdiode sinkdiode vss vss rppd w=1u l=62u b=0 $ 5 times the sink degeneration
xrsinkfilter ibias_cg sinkgate vss rppd w=0.5u l=192u b=0 $ pole near 160 kHz with the gate capacitor
xmsinkfilter vss sinkgate vss vss sg13_lv_nmos w=880u l=1u ng=88 ad=167.2p as=170.2p pd=913.44u ps=934.04u $ 10 pF, filters the replica's noise before the 5:1 copy

* Bias the booster cascode
xmcasleg caspdiode ibias_cg casleg vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ copy of the sink replica
xrcasleg casleg vss vss rppd w=1u l=62u b=0 $ same as the replica
xmcaspdiode caspdiode caspdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ turns the leg around
xmcassource casdiode caspdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the diode
xmcasdiode casdiode casdiode casshift vss sg13_lv_nmos w=0.75u l=0.2u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ cascode at the same density
xrcasshift casshift vss vss rppd w=1u l=120u b=0 $ booster drain-source voltage
xrcasfilter casdiode casgate vss rppd w=0.5u l=38.5u b=0 $ 20 kOhm, filters the leg's noise
xmcasfilter vss casgate vss vss sg13_lv_nmos w=440u l=1u ng=44 ad=83.6p as=86.6p pd=456.72u ps=477.32u $ 11 pF, holds the cascode gate

* Input bias sink
xmsink in sinkgate sinksource vss sg13_lv_nmos w=50u l=1u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u $ 5 times the replica
xrsink sinksource vss vss rppd w=5u l=62u b=0 $ degeneration

* Compensate
* Feeding the gate forward to the input keeps the margin at 0 to 10 pF, where the input pole
* would otherwise meet the booster's output pole.
xccomp gate in cap_cmim w=14.14u l=14.14u $ 0.3 pF, trades Zin at 50 MHz for margin

* Wire-load estimates
Cwire_gate gate vss 20f
Cwire_drain drain vss 10f
Cwire_pbias pbias vss 10f
Cwire_pgate pgate vss 20f
Cwire_load load vss 10f
Cwire_sinkgate sinkgate vss 5f
Cwire_sinksource sinksource vss 5f
Cwire_casdiode casdiode vss 5f
Cwire_casgate casgate vss 5f
Cwire_pdiodegate pdiodegate vss 5f
.ends preamp
