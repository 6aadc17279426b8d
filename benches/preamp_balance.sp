Preamplifier balance bench
.include circuits/preamp.spice
.include circuits/shaper.spice
.param cdet=56e-12
.options reltol=1e-4

* Power the preamplifiers and shaper
vsupply vdd 0 {vdd}
ipre vdd ib_pre 10u
iprecg vdd ib_pre_cg 5u
iref vdd ib_ref 2.5u
irefcg vdd ib_ref_cg 5u
ishaper vdd ib_shaper 5u

* Load the pads
cdetector in 0 {max(cdet, 1f)}
cref in_ref 0 10p

* Measure both outputs into the shaper
* The dummy's booster runs at a quarter of the signal's, so its output current must still match;
* the restorer's range is budgeted for random mismatch alone.
xpre in in signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
vsignal signal shaper_p 0
vdummy dummy shaper_n 0
xshaper shaper_p shaper_n shaped_p shaped_n ib_shaper vdd 0 shaper

.control
op
let balance_ua = 1e6*(i(vsignal) - i(vdummy))
let signal_ua = 1e6*i(vsignal)
print balance_ua signal_ua
.endc
.end
