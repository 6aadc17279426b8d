Restorer common-mode loop bench
.include circuits/channel.spice
.include circuits/blr.spice
.param cdet=56e-12 mode=0
.options reltol=1e-4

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

* Wire the channel with the restorer's outer loop closed
xpre in in signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
xshaper signal dummy shapedp shapedn ib_shaper vdd 0 shaper
xdiffamp shapedp shapedn amplifiedp amplifiedn ib_diffamp vdd 0 diffamp
xblr amplifiedp amplifiedn shapedp shapedn ib_blr controlout controlin vdd 0 blr_stages
xdisc amplifiedp amplifiedn vthp vthn trimp trimn ib_disc ib_hyst out vdd 0 discriminator
xdac 0 0 0 0 vdd trimp trimn ib_dac vdd 0 trimdac
vthp vthp 0 0.708
vthn vthn 0 0.692

* Break the common-mode loop between its amplifier and the trimmed sinks
* mode=0 injects voltage, mode=1 injects current
vprobe controlout controlin dc 0 ac {1 - mode}
iprobe 0 controlin dc 0 ac {mode}

.control
* Inject voltage
alterparam mode=0
reset
ac dec 20 1 100meg
let voltage_ratio = -v(controlout)/v(controlin)

* Inject current
alterparam mode=1
reset
ac dec 20 1 100meg
let current_ratio = -i(vprobe)/(i(vprobe) + 1)

* Combine the two injections
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* Preset the figures, since a failed meas keeps its old value
let loop_gain_db = -1000
let crossover_hz = -1
meas ac loop_gain_db find loop_db at=10
if loop_gain_db < 0
  echo "error: common-mode loop gain below 0 dB at 10 Hz"
  quit 1
end
meas ac crossover_hz when loop_db=0 fall=1
if crossover_hz < 0
  echo "error: no 0 dB crossing"
  quit 1
end
meas ac crossing_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossing_phase
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
