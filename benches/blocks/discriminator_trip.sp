Discriminator trip points
.include circuits/discriminator.spice
.include circuits/trimdac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vt=16m cm=0.70 span=30m ramp=4u code=16 sweep=1 pulses=1 window=25m resolution=20u
.param mode=0 amplitude=65m peak_time=100n rise_sigma=1.8n fall_sigma=13.1n

* Split the code into bits
.param t0={code - 2*floor(code/2)}
.param t1={floor(code/2) - 2*floor(code/4)}
.param t2={floor(code/4) - 2*floor(code/8)}
.param t3={floor(code/8) - 2*floor(code/16)}
.param t4={floor(code/16) - 2*floor(code/32)}

* Supplies
vsupply vdd 0 {vdd}
vsupply_dac vdd_dac 0 {vdd}
vsupply_buffer vdd_buffer 0 {vdd}

* Bias references
ibias vdd bias_disc 10u
ihyst vdd bias_hyst 5u
ibias_dac vdd_dac bias_dac 5u

* Threshold, 200 Ohm sources
vthp thp_source 0 {0.70+vt/2}
vthn thn_source 0 {0.70-vt/2}
rthp thp_source thp 200
rthn thn_source thn 200

* Trim code, CMOS levels through 1 kOhm
vt0 t0_source 0 {t0*vdd}
vt1 t1_source 0 {t1*vdd}
vt2 t2_source 0 {t2*vdd}
vt3 t3_source 0 {t3*vdd}
vt4 t4_source 0 {t4*vdd}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k

* Drive: a slow ramp up and down (mode 0) or a shaped pulse (mode 1)
* The pulse is a Gaussian with a 3 ns rise and a slow fall, the shape of the restored signal.
vramp ramp 0 pwl(0 {vt-span} 0.2u {vt-span} {0.2u+ramp} {vt+span} {0.4u+ramp} {vt+span} {0.4u+2*ramp} {vt-span})
bdrive drive 0 v = {mode} < 0.5 ? v(ramp) : {amplitude}*exp(-pow(time-{peak_time}, 2)/(2*pow(time < {peak_time} ? {rise_sigma} : {fall_sigma}, 2)))
einp inp_source 0 value={cm+v(drive)/2}
einn inn_source 0 value={cm-v(drive)/2}
rinp inp_source inp 4k
rinn inn_source inn 4k

* Device under test
xdisc inp inn thp thn trimp trimn bias_disc bias_hyst out vdd 0 discriminator
xdac t0 t1 t2 t3 t4 trimp trimn bias_dac vdd_dac 0 trimdac

* Output load
cout out 0 50f
xbuffer outbuf out vdd_buffer 0 sg13g2_buf_1
coutbuf outbuf 0 10f

.options method=gear reltol=1e-4
.csparam tstop={0.4u+2*ramp+0.1u}
.csparam turn={0.3u+ramp}
.csparam vtc={vt}
.csparam codec={code}
.csparam sweepc={sweep}
.csparam pulsesc={pulses}
.csparam low={vt-window}
.csparam high={vt+window}
.csparam fine={resolution}
.csparam coarse={2.5*resolution}
.control
set noaskquit
save v(drive) v(outbuf) i(vsupply) i(vsupply_dac)

* Keep the given code, since alterparam re-evaluates every csparam
set given_code = "$&codec"

* Find the static trips at the given code
echo "static trips at code $given_code"
dc vramp $&low $&high $&fine
meas dc static_up when v(outbuf)=0.6 rise=1
let static_up_mv = static_up*1e3
set static_up_text = "$&static_up_mv"
dc vramp $&high $&low -$&fine
meas dc static_down when v(outbuf)=0.6 fall=1
let trip_rise_mv = $static_up_text
let trip_fall_mv = static_down*1e3
let hysteresis_mv = trip_rise_mv - trip_fall_mv
print trip_rise_mv trip_fall_mv hysteresis_mv

* Ramp up and down at the given code
echo "ramp at code $given_code"
tran 2n $&tstop
let above = v(outbuf) gt 0.6
let points = length(above)
let ups = 0
let downs = 0
let up_time = -1
let down_time = -1
let index = 1
while index lt points
  if above[index] gt above[index - 1]
    let ups = ups + 1
    if up_time lt 0
      let up_time = time[index]
    end
  end
  if above[index] lt above[index - 1]
    let downs = downs + 1
    if time[index] gt turn
      if down_time lt 0
        let down_time = time[index]
      end
    end
  end
  let index = index + 1
end
if up_time lt 0
  echo "error: no rising trip on the ramp"
  quit 1
end
if down_time lt 0
  echo "error: no falling trip on the ramp"
  quit 1
end
meas tran ramp_up find v(drive) at=up_time
meas tran ramp_down find v(drive) at=down_time
meas tran disc_idle avg i(vsupply) from=50n to=190n
meas tran dac_idle avg i(vsupply_dac) from=50n to=190n
let ramp_trip_rise_mv = ramp_up*1e3
let ramp_trip_fall_mv = ramp_down*1e3
let ramp_edges = ups + downs
let disc_current_ua = -disc_idle*1e6
let dac_current_ua = -dac_idle*1e6
print ramp_trip_rise_mv ramp_trip_fall_mv ramp_edges disc_current_ua dac_current_ua
if ramp_edges gt 2
  echo "error: the output chattered on the ramp"
  quit 1
end

* Sweep the trim code, rising trip only
if sweepc gt 0.5
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
else
  set codes = ( 15 16 )
end
set trips = ( )
foreach this_code $codes
  alterparam code = $this_code
  reset
  echo "static rising trip at code $this_code"
  dc vramp $&low $&high $&coarse
  meas dc sweep_up when v(outbuf)=0.6 rise=1
  let sweep_mv = sweep_up*1e3
  set trips = ( $trips $&sweep_mv )
end
let count = 0
foreach value $trips
  let count = count + 1
end
let rises = vector(count)
let index = 0
foreach value $trips
  let rises[index] = $value
  let index = index + 1
end

* Report offset, step, range and linearity
if sweepc gt 0.5
  let trip_rise_code0_mv = rises[0]
  let trip_rise_code15_mv = rises[15]
  let trip_rise_code16_mv = rises[16]
  let trip_rise_code31_mv = rises[31]
  let lsb_mv = (rises[31] - rises[0])/31
  let dnl_min_lsb = 100
  let dnl_max_lsb = -100
  let index = 1
  while index lt 32
    let dnl = (rises[index] - rises[index - 1])/lsb_mv - 1
    if dnl lt dnl_min_lsb
      let dnl_min_lsb = dnl
    end
    if dnl gt dnl_max_lsb
      let dnl_max_lsb = dnl
    end
    let index = index + 1
  end
  let monotonic = dnl_min_lsb gt -1
  let mid_mv = (rises[15] + rises[16])/2
  let offset_mv = mid_mv - vtc*1e3
  let range_down_mv = mid_mv - rises[0]
  let range_up_mv = rises[31] - mid_mv
  print trip_rise_code0_mv trip_rise_code15_mv trip_rise_code16_mv trip_rise_code31_mv
  print offset_mv lsb_mv dnl_min_lsb dnl_max_lsb monotonic range_down_mv range_up_mv
else
  let offset_mv = (rises[0] + rises[1])/2 - vtc*1e3
  print offset_mv
end

* Drive shaped pulses at the given code
if pulsesc gt 0.5
  alterparam code = $given_code
  alterparam mode = 1
  foreach this_charge 20 150
    if $this_charge eq 20
      alterparam amplitude = 0.065
    else
      alterparam amplitude = 0.5
    end
    reset
    echo "pulse of $this_charge fC"
    tran 0.1n 300n
    let above = v(outbuf) gt 0.6
    let points = length(above)
    let ups = 0
    let index = 1
    while index lt points
      if above[index] gt above[index - 1]
        let ups = ups + 1
      end
      let index = index + 1
    end
    meas tran in_up when v(drive)=vtc rise=1
    meas tran in_down when v(drive)=vtc fall=1
    meas tran out_up when v(outbuf)=0.6 rise=1
    meas tran out_down when v(outbuf)=0.6 fall=1
    let pulses_{$this_charge}fc = ups
    let over_threshold_{$this_charge}fc_ns = (in_down - in_up)*1e9
    let excess_{$this_charge}fc_ns = (out_down - out_up - in_down + in_up)*1e9
    let delay_{$this_charge}fc_ns = (out_up - in_up)*1e9
    print pulses_{$this_charge}fc over_threshold_{$this_charge}fc_ns excess_{$this_charge}fc_ns delay_{$this_charge}fc_ns
    if ups ne 1
      echo "error: $this_charge fC gave other than one output pulse"
      quit 1
    end
  end
end
quit 0
.endc
.end
