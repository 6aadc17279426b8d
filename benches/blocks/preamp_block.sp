Preamplifier block bench
.include circuits/preamp.spice
.include circuits/shaper.spice
.param cdet=56e-12
.csparam cdet_bench={max(cdet, 1f)}
.options reltol=1e-4

* Power and bias
vsupply vdd 0 {vdd}
ipre vdd ib_pre 10u
iprecg vdd ib_pre_cg 5u
iref vdd ib_ref 2.5u
irefcg vdd ib_ref_cg 5u
ishaper vdd ibsh 5u

* Load the pads
cdetector in 0 {max(cdet, 1f)}
cref in_ref 0 10p

* Draw the detector current out of the input
idetector in 0 dc 0 ac 1

* Preamplifiers into the shaper, with ammeters on their outputs
xpre in in signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
vsignal signal shaper_p 0
vdummy dummy shaper_n 0
xshaper shaper_p shaper_n shp shn ibsh vdd 0 shaper

.control
* Read the standing point
op
let out_signal_ua = 1e6*i(vsignal)
let out_dummy_ua = 1e6*i(vdummy)
let out_mismatch_ua = out_signal_ua - out_dummy_ua
let supply_ma = -1e3*i(vsupply)
let booster_ma = 1e3*@n.xpre.xmboost.nsg13_lv_nmos[ids]
let ref_booster_ma = 1e3*@n.xref.xmboost.nsg13_lv_nmos[ids]
let in_v = v(in)
let in_ref_v = v(in_ref)
let gate_v = v(xpre.gate)
let drain_v = v(xpre.drain)
let out_v = v(signal)
let load_v = v(xpre.load)
let sink_v = v(xpre.sinksource)
let ref_sink_v = v(xref.sinksource)
let ref_gate_v = v(xref.gate)
print out_signal_ua out_dummy_ua out_mismatch_ua supply_ma booster_ma ref_booster_ma
print in_v in_ref_v gate_v drain_v out_v load_v sink_v ref_sink_v ref_gate_v

* Sweep the input impedance and current gain
ac dec 20 1k 1g
let zin = -1/(1/v(in) + j(2*pi*frequency*cdet_bench))
let zin_mag = mag(zin)
let gain = mag(i(vsignal))
meas ac zin_low_ohm find zin_mag at=10k
meas ac zin_50m_ohm find zin_mag at=50meg
meas ac zin_max_ohm max zin_mag from=1k to=50meg
meas ac gain_low find gain at=10k
meas ac gain_50m find gain at=50meg
print zin_low_ohm zin_50m_ohm zin_max_ohm gain_low gain_50m

* Step the input current to 15 uA
dc idetector 0 15u 0.5u
let out_delta = i(vsignal) - i(vsignal)[0]
let slope = deriv(i(vsignal))
meas dc delta_15u find out_delta at=15u
let gain_15u = -delta_15u/15u
meas dc slope_0 find slope at=0.5u
meas dc slope_15u find slope at=15u
let slope_ratio = slope_15u/slope_0
print gain_15u slope_ratio
.endc
.end
