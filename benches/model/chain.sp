Model fit: chain response
* The model bench adds the corner's header, the cells and cdet. The restorer loop is opened above DC
* by two 1 GH chokes, so the operating point is the closed loop's and the response is the chain's.

* Power and bias
vsupply vdd 0 {vdd}
ipre vdd ib_pre 10u
iprecg vdd ib_pre_cg 5u
iref vdd ib_ref 2.5u
irefcg vdd ib_ref_cg 5u
ishaper vdd ib_shaper 5u
idiffamp vdd ib_diffamp 5u
iblr vdd ib_blr 5u
idisc vdd ib_disc 10u
ihyst vdd ib_hyst 5u
idac vdd ib_dac 5u

* Load the pads and draw the detector current out of the input
cdetector in 0 {max(cdet, 1f)}
cref in_ref 0 10p
idetector in 0 dc 0 ac 1

* Preamplifiers with ammeters on their outputs
xpre in in signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
vsignal signal shaper_p 0
vdummy dummy shaper_n 0

* Shaper and differential amplifier
xshaper shaper_p shaper_n shaped_p shaped_n ib_shaper vdd 0 shaper
xdiffamp shaped_p shaped_n amplified_p amplified_n ib_diffamp vdd 0 diffamp

* Restorer behind the chokes
xblr amplified_p amplified_n feedback_p feedback_n ib_blr vdd 0 blr
lopen_p feedback_p shaped_p 1e9
lopen_n feedback_n shaped_n 1e9

* Discriminator and trim DAC as the load
vthp vth_p 0 0.708
vthn vth_n 0 0.692
vtrim trim_high 0 {vdd}
xdisc amplified_p amplified_n vth_p vth_n trim_p trim_n ib_disc ib_hyst out vdd 0 discriminator
xdac 0 0 0 0 trim_high trim_p trim_n ib_dac vdd 0 trimdac
cwire out 0 50f

.options reltol=1e-4
.end
