Restorer loop bench
.include benches/loop_board.inc
.include benches/chamber.inc
.param cdet=56e-12 mode=0 common=0
.options reltol=1e-4

* Place the restorer with the feedback open
xblr amplifiedp amplifiedn returnp returnn ib_blr vdd 0 blr

* Break both feedback wires
* Antiphase probes give the differential-mode loop; with common=1 they run in phase for the
* common-mode loop. mode=0 injects voltage, mode=1 injects current.
vprobep returnp shapedp dc 0 ac {1 - mode}
vproben returnn shapedn dc 0 ac {(1 - mode)*(2*common - 1)}
iprobep 0 shapedp dc 0 ac {mode}
iproben 0 shapedn dc 0 ac {mode*(2*common - 1)}

.control
* Inject voltage, differential mode
alterparam mode=0
alterparam common=0
reset
ac dec 20 1 1g
let forward = (v(shapedp) - v(shapedn))/2
let back = (v(returnp) - v(returnn))/2
let voltage_ratio = -back/forward

* Inject current, differential mode
alterparam mode=1
reset
ac dec 20 1 1g
let through = (i(vprobep) - i(vproben))/2
let current_ratio = -through/(through + 1)

* Combine the two injections
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossover_hz
meas ac loop_gain_db find loop_db at=10
let phase_margin_deg = 180 + crossing_phase
let tau_us = 1e6/(2*pi*crossover_hz)
print phase_margin_deg crossover_hz tau_us loop_gain_db

* Repeat in common mode
alterparam mode=0
alterparam common=1
reset
ac dec 20 1 1g
let forward = (v(shapedp) + v(shapedn))/2
let back = (v(returnp) + v(returnn))/2
let common_voltage_ratio = -back/forward
alterparam mode=1
reset
ac dec 20 1 1g
let through = (i(vprobep) + i(vproben))/2
let common_current_ratio = -through/(through + 1)
let common_loop = (ac3.common_voltage_ratio*common_current_ratio - 1)/(ac3.common_voltage_ratio + common_current_ratio + 2)
let common_loop_max_db = vecmax(db(common_loop))
print common_loop_max_db
.endc
.end
