Start-up bench
.include benches/board.inc
.include benches/chamber.inc
.param cdet=56e-12 trimcode=16 vt=0.016 calibrate=1 rampup=0
* Shunt every node with 1 TOhm
* Without it ngspice stopped with a time step too small in some samples, where the output fell
* as the settling baseline drifted back through the threshold. In sample 3 at ff_hot the shunt
* moved the settled baseline by 0.4 uV.
.options method=gear reltol=1e-4 rshunt=1e12

* Power the board
* With rampup=1 the supply rises from 0 V in 1 us.
vsupply vdd 0 pwl(0 {vdd*(1 - rampup)} 1u {vdd})

* Inject the hit
xdetector in 0 chamber charge={calibrate*50e-15 + (1 - calibrate)*20e-15} capacitance={cdet} start={calibrate*200n + (1 - calibrate)*1050u}

.control
save v(out_buffered) v(xchannel.amplifiedp) v(xchannel.amplifiedn) v(xchannel.xblr.xstages.holdp) v(xchannel.xblr.xstages.holdn) v(xchannel.xblr.xstages.target)

* Find the closed-loop operating point of this sample
op
let final_baseline_mv = 1000*(v(xchannel.amplifiedp) - v(xchannel.amplifiedn))
let final_holdp_v = v(xchannel.xblr.xstages.holdp)
let final_holdn_v = v(xchannel.xblr.xstages.holdn)
let final_hold_difference_v = final_holdp_v - final_holdn_v
let final_hold_mean_v = (final_holdp_v + final_holdn_v)/2
let final_hold_target_v = v(xchannel.xblr.xstages.target)
print final_baseline_mv final_holdp_v final_holdn_v final_hold_difference_v final_hold_mean_v final_hold_target_v

* Calibrate gain and threshold at 50 fC
tran 0.2n 1.2u 0 1n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
meas tran calibration_base avg difference from=150n to=200n
meas tran calibration_top max difference from=200n to=400n
let calibration_gain = (calibration_top - calibration_base)/50
let threshold = calibration_gain*5
let gain_mv_per_fc = calibration_gain*1000
let threshold_mv = threshold*1000
print gain_mv_per_fc threshold_mv

* Ramp the supply from a zero state, then hit with 20 fC
alterparam calibrate=0
alterparam rampup=1
reset
alter vthp dc = 0.7 + threshold/2
alter vthn dc = 0.7 - threshold/2
tran 10n 1100u 0 2u uic
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
wrdata startup_out.txt v(out_buffered) difference
.endc
.end
