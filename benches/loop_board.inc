* Loop bench board
* The deck that includes it places the restorer between the amplified and shaped nodes and opens
* the loop that it measures.
.include circuits/channel.spice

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

* Load the pads
cdetector in 0 {max(cdet, 1f)}
cref in_ref 0 10p

* Wire the channel around the restorer
xpre in in signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
xshaper signal dummy shapedp shapedn ib_shaper vdd 0 shaper
xdiffamp shapedp shapedn amplifiedp amplifiedn ib_diffamp vdd 0 diffamp
xdisc amplifiedp amplifiedn vthp vthn trimp trimn ib_disc ib_hyst out vdd 0 discriminator
xdac 0 0 0 0 vdd trimp trimn ib_dac vdd 0 trimdac
vthp vthp 0 0.708
vthn vthn 0 0.692
