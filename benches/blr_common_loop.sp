Restorer common-mode loop bench
.include benches/loop_board.inc
.include circuits/blr.spice
.param cdet=56e-12 mode=0
.options reltol=1e-4

* Place the restorer with its outer loop closed
xblr amplifiedp amplifiedn shapedp shapedn ib_blr controlout controlin vdd 0 blr_stages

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
