Preamplifier loop bench
.include circuits/preamp.spice
.include circuits/shaper.spice
.param cdet=100e-12 mode=0
.options reltol=1e-4

* Power and bias
vsupply vdd 0 {vdd}
ipre vdd ib_pre 10u
iprecg vdd ib_pre_cg 5u
iref vdd ib_ref 2.5u
irefcg vdd ib_ref_cg 5u
ishaper vdd ibsh 5u

* Load the pads
cdetector in 0 {max(cdet, 1f)}
cref in_ref 0 10p

* Preamplifiers into the shaper
xpre in sense signal ib_pre ib_pre_cg vdd 0 preamp
xref in_ref in_ref dummy ib_ref ib_ref_cg vdd 0 preamp
xshaper signal dummy shp shn ibsh vdd 0 shaper

* Break the loop at the booster gate
* mode=0 injects voltage, mode=1 injects current
vprobe in sense dc 0 ac {1 - mode}
iprobe 0 sense dc 0 ac {mode}

.control
* Inject voltage
alterparam mode=0
reset
ac dec 40 10k 10g
let voltage_ratio = -v(in)/v(sense)

* Inject current
alterparam mode=1
reset
ac dec 40 10k 10g
let current_ratio = -i(vprobe)/(i(vprobe) + 1)

* Combine the two injections
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
* Preset the figures, since a failed meas keeps its old value
let loop_gain_db = -1000
let crossover_hz = -1
meas ac loop_gain_db find loop_db at=100k
if loop_gain_db < 0
  echo "error: loop gain below 0 dB at 100 kHz"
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
