Restorer block bench
.include circuits/shaper.spice
.include circuits/diffamp.spice
.include circuits/blr.spice

* Pass offset (amperes, a preamplifier imbalance) and step (1 steps it at 20 us) with --param
.param offset=0 step=0
.csparam stepping={step}

* Supply and bias references
vsupply vdd 0 {vdd}
ibshaper vdd ibsh 5u
ibdiffamp vdd ibda 5u
ibblr vdd ibblr 5u

* Preamplifier stand-ins with an imbalance
isinkp inp 0 25u
isinkn inn 0 {25u + offset*(1 - step)}
istep inn 0 pwl(0 0 20u 0 20.01u {offset*step})

* Chain under test
xshaper inp inn shp shn ibsh vdd 0 shaper
xdiffamp shp shn outp outn ibda vdd 0 diffamp
xblr outp outn shp shn ibblr vdd 0 blr

* Discriminator loads
cdiscp outp 0 100f
cdiscn outn 0 100f

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xblr.xstages.holdp) v(xblr.xstages.holdn) v(xblr.xstages.target) v(shp) v(shn)
op
let base_mv = 1000*(v(outp) - v(outn))
let hold_difference_mv = 1000*(v(xblr.xstages.holdp) - v(xblr.xstages.holdn))
let hold_mean_v = (v(xblr.xstages.holdp) + v(xblr.xstages.holdn))/2
let hold_target_v = v(xblr.xstages.target)
let correction_ua = 1e6*(@n.xblr.xstages.xin3n.nsg13_lv_nmos[ids] - @n.xblr.xstages.xin3p.nsg13_lv_nmos[ids])
let out_cm_v = (v(outp) + v(outn))/2
print base_mv hold_difference_mv hold_mean_v hold_target_v correction_ua out_cm_v
if stepping = 1
  tran 50n 600u 0 50n
  let difference = 1000*(v(outp) - v(outn))
  meas tran final_mv find difference at=599u
  let deviation = abs(difference - final_mv)
  meas tran early_mv find deviation at=30u
  meas tran late_mv find deviation at=130u
  let tau_us = 100/ln(early_mv/late_mv)
  print early_mv late_mv final_mv tau_us
end
.endc
.end
