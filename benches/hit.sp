Hit bench
.include benches/board.inc
.include benches/chamber.inc
.param cdet=56e-12 qin=20e-15 trimcode=16 vt=0.016 calibrate=0
.options method=gear reltol=1e-4

* Power the board
vsupply vdd 0 {vdd}

* Inject the hit
xdetector in 0 chamber charge={calibrate*50e-15+(1-calibrate)*qin} capacitance={cdet} start=200n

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
print gain_mv_per_fc threshold_mv

* Run the hit
alterparam calibrate=0
reset
alter vthp dc = 0.7 + threshold/2
alter vthn dc = 0.7 - threshold/2
tran 0.2n 1.2u 0 1n
wrdata hit_out.txt v(out_buffered)
.endc
.end
