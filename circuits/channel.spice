* Readout channel top
.subckt channel in in_ref out trim0 trim1 trim2 trim3 trim4 vth_p vth_n
+ ib_pre ib_pre_cg ib_ref ib_ref_cg ib_shaper ib_diffamp ib_blr ib_disc ib_hyst ib_dac vdd vss

* Amplify the chamber and dummy currents
xpre in in signal ib_pre ib_pre_cg vdd vss preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd vss preamp

* Shape and amplify
xshaper signal dummy shapedp shapedn ib_shaper vdd vss shaper
xdiffamp shapedp shapedn amplifiedp amplifiedn ib_diffamp vdd vss diffamp

* Restore the baseline
xblr amplifiedp amplifiedn shapedp shapedn ib_blr vdd vss blr

* Discriminate
xdisc amplifiedp amplifiedn vth_p vth_n trimp trimn ib_disc ib_hyst out vdd vss discriminator
xdac trim0 trim1 trim2 trim3 trim4 trimp trimn ib_dac vdd vss trimdac
.ends channel
