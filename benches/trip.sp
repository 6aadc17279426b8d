Discriminator trip bench
.include benches/reference.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param charge=20 threshold_charge=5 gain=3.0m peaking=13.7n start=100n
.csparam start_s={start}
.options method=gear reltol=1e-4

* Supply and bias references
vsupply vdd 0 {vdd}
bib_disc vdd ib_disc i = 10u * reference_share(v(vdd), v(ib_disc))
bib_hyst vdd ib_hyst i = 5u * reference_share(v(vdd), v(ib_hyst))

* Threshold for 5 fC, 200 Ohm sources
vthp threshold_p 0 {0.7 + threshold_charge*gain/2}
vthn threshold_n 0 {0.7 - threshold_charge*gain/2}
rthp threshold_p vth_p 200
rthn threshold_n vth_n 200

* Drive a shaped pulse through the differential amplifier's output resistance
* The shape is a CR-RC2 pulse that peaks 13.7 ns after its start, as the channel's does at 56 pF and tt,
* on the differential amplifier's common mode of 0.71 of vdd.
bshape shape 0 v = time > {start} ? pow((time - {start})/{peaking}, 2)*exp(2*(1 - (time - {start})/{peaking})) : 0
bsourcep rawp 0 v = {0.71*vdd} + {charge*gain/2}*v(shape)
bsourcen rawn 0 v = {0.71*vdd} - {charge*gain/2}*v(shape)
rdrivep rawp inp 16.5k
rdriven rawn inn 16.5k
csensep inp 0 20f
csensen inn 0 20f

* Discriminator under test, trim nodes open
xdisc inp inn vth_p vth_n trimp trimn ib_disc ib_hyst out vdd 0 discriminator

* Output load, a kit buffer and 50 fF
xbuffer out_buffered out vdd 0 sg13g2_buf_1
cwire out_buffered 0 50f

.control
save v(out_buffered) v(rawp) v(rawn)
tran 0.1n 400n 0 0.5n
let start_ns = start_s*1e9
print start_ns
wrdata trip_out.txt v(out_buffered)
.endc
.end
