Model fit: restorer step
* The model bench adds the corner's header and the cells. At 20 us a current at the shaper's
* output, where the restorer returns its correction, either steps by a small imbalance (the
* recovery gives the loop's time constant) or bursts for 2 us well beyond the first stage's clip
* (the baseline shift that it leaves gives the clip level).
.param imbalance=0.25u burst=0

* Power and bias
vsupply vdd 0 {vdd}
ishaper vdd ib_shaper 5u
idiffamp vdd ib_diffamp 5u
iblr vdd ib_blr 5u

* Preamplifier stand-ins
isink_p shaper_p 0 25u
isink_n shaper_n 0 25u

* Step or burst at the shaper's output
istep shaped_n 0 pwl(0 0 20u 0 20.1u {imbalance})
iburst shaped_n 0 pwl(0 0 20u 0 20.02u {burst} 22u {burst} 22.02u 0)

* Chain under test
xshaper shaper_p shaper_n shaped_p shaped_n ib_shaper vdd 0 shaper
xdiffamp shaped_p shaped_n amplified_p amplified_n ib_diffamp vdd 0 diffamp
xblr amplified_p amplified_n shaped_p shaped_n ib_blr vdd 0 blr

* Discriminator input load
cload_p amplified_p 0 100f
cload_n amplified_n 0 100f

.options method=gear reltol=1e-4
.end
