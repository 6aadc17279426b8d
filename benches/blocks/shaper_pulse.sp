* Shaper and differential amplifier, chamber pulse
.include circuits/shaper.spice
.include circuits/diffamp.spice

* Set the hit; pass qin and tau_in with --param
.param qin=50e-15 tau_in=1n
.param tstart=100n rise=0.5n tail=1.5n length=1u
.param norm={1 - tail/rise*ln(1 + rise/tail) + ln((length + tail)/(rise + tail))}
.csparam charge={qin}

* Power each block from its own source
vsupply_shaper vdd_shaper 0 {vdd}
vsupply_diffamp vdd_diffamp 0 {vdd}

* Feed the bias references
ibias_shaper vdd_shaper bias_shaper 5u
ibias_diffamp vdd_diffamp bias_diffamp 5u

* Sink the standing preamplifier currents
isinkp inp 0 25u
isinkn inn 0 25u

* Shape the chamber current in microamperes, then the preamplifier input pole
* The current runs on to the end of the run; its first 1 us holds the charge.
bchamber chamber 0 v={1e6*qin/norm*min(max((time - tstart)/rise, 0), 1)/(max(time - tstart, 0) + tail)}
rpole chamber pole 1k
cpole pole 0 {max(tau_in, 1e-14)/1k}
gdetector inp 0 pole 0 1u

* Build the chain
xshaper inp inn shp shn bias_shaper vdd_shaper 0 shaper
xdiffamp shp shn outp outn bias_diffamp vdd_diffamp 0 diffamp

* Stand in for the restorer correction, off during the pulse
iinjectp 0 shp 0
iinjectn 0 shn 0

* Load with the discriminator and restorer sense pairs
cdiscp outp 0 100f
cdiscn outn 0 100f
csensep outp 0 20f
csensen outn 0 20f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(shp) v(shn) v(inp) v(inn) i(vsupply_shaper) i(vsupply_diffamp)

.control
* Read the operating point
op
let input_v = v(inp)
let shaper_cm_v = (v(shp) + v(shn))/2
let out_cm_v = (v(outp) + v(outn))/2
let shaper_ua = -i(vsupply_shaper)*1e6 - 50
let diffamp_ua = -i(vsupply_diffamp)*1e6
let shp_quiet = v(shp)
let shaper_diff_quiet = v(shp) - v(shn)
let out_diff_quiet = v(outp) - v(outn)
echo "input_v = $&input_v"
echo "shaper_cm_v = $&shaper_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "shaper_ua = $&shaper_ua"
echo "diffamp_ua = $&diffamp_ua"

* Inject a differential 1 uA into the shaper outputs
alter iinjectp dc = 1u
alter iinjectn dc = -1u
op
let shaper_kohm = (v(shp) - op1.shp_quiet)*1e-3/1e-6
let diffamp_dc_gain = (v(outp) - v(outn) - op1.out_diff_quiet)/(v(shp) - v(shn) - op1.shaper_diff_quiet)
echo "shaper_kohm = $&shaper_kohm"
echo "diffamp_dc_gain = $&diffamp_dc_gain"
alter iinjectp dc = 0
alter iinjectn dc = 0

* Run the hit
tran 0.05n 1.25u 0 0.2n
let signal = v(outp) - v(outn)
let base = -1
meas tran base avg signal from=50n to=95n
let signal = signal - base

* Measure peak and peaking time
let peak = -1
let tpeak = -1
meas tran peak max signal from=100n to=400n
meas tran tpeak max_at signal from=100n to=400n
let peak_mv = peak*1000
let gain_mv_per_fc = peak_mv/(charge*1e15)
let peaking_ns = (tpeak - 100n)*1e9

* Measure width above peak/30
let level = peak/30
let tup = -1
let tdown = -1
meas tran tup when signal=level rise=1 from=100n
meas tran tdown when signal=level fall=last
let width_ns = (tdown - tup)*1e9

* Measure tail residual 200 ns to 1 us after the start
let tailmax = -1
let tailabs = abs(signal)
meas tran tailmax max tailabs from=300n to=1.1u
let residual_pct = 100*tailmax/peak

* Measure the undershoot 40 to 120 ns after the start
let dip = 1
meas tran dip min signal from=140n to=220n
let undershoot_pct = 50*(abs(dip) - dip)/peak

* Fail on a measure that found no event
if peak < 1e-3 or tpeak < 100e-9 or tpeak > 300e-9 or tup < 100e-9 or tdown <= tup or tailmax < 0 or dip >= 1
  echo "error: a measure found no event"
  quit 1
end

echo "peak_mv = $&peak_mv"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peaking_ns = $&peaking_ns"
echo "width_ns = $&width_ns"
echo "residual_pct = $&residual_pct"
echo "undershoot_pct = $&undershoot_pct"
.endc
.end
