Rate bench
.include benches/board.inc
.include benches/chamber.inc
.param cdet=56e-12 trimcode=16 vt=0.016 calibrate=0
.param first=500n spacing=200n
.options method=gear reltol=1e-4

* Power the board
vsupply vdd 0 {vdd}

* Inject twenty 50 fC hits at 5 MHz
* The first instance carries the detector capacitance, so the others add only 1 fF each.
xhit1 in 0 chamber charge=50f capacitance={cdet} start={first}
xhit2 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 1*spacing}
xhit3 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 2*spacing}
xhit4 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 3*spacing}
xhit5 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 4*spacing}
xhit6 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 5*spacing}
xhit7 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 6*spacing}
xhit8 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 7*spacing}
xhit9 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 8*spacing}
xhit10 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 9*spacing}
xhit11 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 10*spacing}
xhit12 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 11*spacing}
xhit13 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 12*spacing}
xhit14 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 13*spacing}
xhit15 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 14*spacing}
xhit16 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 15*spacing}
xhit17 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 16*spacing}
xhit18 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 17*spacing}
xhit19 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 18*spacing}
xhit20 in 0 chamber charge={(1 - calibrate)*50f} capacitance=0 start={first + 19*spacing}

.control
save v(out_buffered) v(xchannel.amplifiedp) v(xchannel.amplifiedn)

* Calibrate gain and threshold on the first hit alone
alterparam calibrate=1
reset
tran 0.2n 1.2u 0 1n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
meas tran calibration_base avg difference from=400n to=500n
meas tran calibration_top max difference from=500n to=700n
let calibration_gain = (calibration_top - calibration_base)/50
let threshold = calibration_gain*5
let gain_mv_per_fc = calibration_gain*1000
let threshold_mv = threshold*1000
print gain_mv_per_fc threshold_mv

* Run the burst
* The 21st slot starts at 4.5 us; its baseline is read 200 to 220 ns after the last hit.
alterparam calibrate=0
reset
alter vthp dc = 0.7 + threshold/2
alter vthn dc = 0.7 - threshold/2
tran 0.2n 5u 0 1n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
meas tran baseline_before avg difference from=400n to=500n
meas tran baseline_after avg difference from=4.5u to=4.52u
let baseline_shift_fc = abs(baseline_after - baseline_before)/tran1.calibration_gain
print baseline_shift_fc
wrdata rate_out.txt v(out_buffered)
.endc
.end
