Double-pulse bench
.include benches/board.inc
.include benches/chamber.inc
.param cdet=56e-12 trimcode=16 vt=0.016 calibrate=0 spacing=80n
.csparam spacing_s={spacing}
.options method=gear reltol=1e-4

* Power the board
vsupply vdd 0 {vdd}

* Inject 150 fC, then 20 fC a spacing later
* The second instance adds only 1 fF, since the first carries the detector capacitance.
xlarge in 0 chamber charge={calibrate*50e-15 + (1 - calibrate)*150e-15} capacitance={cdet} start=200n
xsmall in 0 chamber charge={(1 - calibrate)*20e-15} capacitance=0 start={200n + spacing}

.control
save v(out_buffered) v(xchannel.amplifiedp) v(xchannel.amplifiedn)

* Calibrate the threshold at 50 fC
alterparam calibrate=1
reset
tran 0.2n 1.2u 0 1n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
meas tran calibration_base avg difference from=150n to=200n
meas tran calibration_top max difference from=200n to=400n
let calibration_gain = (calibration_top - calibration_base)/50
let threshold = calibration_gain*5
let gain_mv_per_fc = calibration_gain*1000
let threshold_mv = threshold*1000
let spacing_ns = spacing_s*1e9
print gain_mv_per_fc threshold_mv spacing_ns

* Run the pair of hits
alterparam calibrate=0
reset
alter vthp dc = 0.7 + threshold/2
alter vthn dc = 0.7 - threshold/2
tran 0.2n 1.2u 0 1n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
wrdata double_pulse_out.txt v(out_buffered) difference
.endc
.end
