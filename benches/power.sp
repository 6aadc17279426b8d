Power bench
.include benches/board.inc
.param trimcode=16 vt=0.016
.options method=gear reltol=1e-4

* Power the board
vsupply vdd 0 {vdd}

* Hold the pad
cdetector in 0 56p

.control
save i(vsupply) v(vdd)

* Idle for two microseconds
* The current is taken from a transient, because a failed operating point turns silently into one.
tran 1n 2u
meas tran supply_current avg i(vsupply) from=1u to=2u
meas tran supply_voltage avg v(vdd) from=1u to=2u
let power_mw = -supply_current*supply_voltage*1e3
print power_mw
.endc
.end
