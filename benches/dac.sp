Trim DAC steps
.include circuits/trimdac.spice
.include benches/reference.inc

* Power the DAC and feed its reference from the supply
vsupply vdd 0 {vdd}
bdac vdd ibias i = 5u * reference_share(v(vdd), v(ibias))

* Hold both outputs near the trim nodes
voutp outp 0 0.70
voutn outn 0 0.70

* Drive the code bits through 1 kOhm
* The code is a swept voltage, rounded so that each sweep point is exactly one code.
vcode code 0 0
btrim0 code0 0 v = {vdd} * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
btrim1 code1 0 v = {vdd} * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
btrim2 code2 0 v = {vdd} * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
btrim3 code3 0 v = {vdd} * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
btrim4 code4 0 v = {vdd} * floor((v(code) + 0.5)/16)
rtrim0 code0 t0 1k
rtrim1 code1 t1 1k
rtrim2 code2 t2 1k
rtrim3 code3 t3 1k
rtrim4 code4 t4 1k

* Build the DAC
xdac t0 t1 t2 t3 t4 outp outn ibias vdd 0 trimdac

.control
set num_threads=1
save i(voutp) i(voutn) i(vsupply)

* Step the code from 0 to 31
dc vcode 0 31 1

* Take the differential output current
let into_outp = i(voutp)
let into_outn = i(voutn)
let difference = into_outp - into_outn

* Refuse a sweep that stopped early
if length(difference) ne 32
  echo "error: the code sweep stopped early"
  quit 1
end

* Take the steps
let steps = difference[1,31] - difference[0,30]
let mean_step = (difference[31] - difference[0])/31

* Refuse a DAC that does not rise with the code
if mean_step le 0
  echo "error: the differential current does not rise with the code"
  quit 1
end

* Print the figures
let smallest_step_lsb = vecmin(steps)/mean_step
let largest_step_lsb = vecmax(steps)/mean_step
let mean_step_na = mean_step*1e9
let full_scale_ua = (difference[31] - difference[0])*1e6
let output_total_ua = (into_outp[0] + into_outn[0])*1e6
let supply_ua = -i(vsupply)[0]*1e6
print smallest_step_lsb largest_step_lsb mean_step_na full_scale_ua output_total_ua supply_ua
.endc
.end
