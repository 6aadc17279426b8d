* Channel test board
* Each deck defines the supply vsupply on node vdd, the chamber on node in, and the parameters
* trimcode (0 to 31) and vt (differential threshold, volts).
.include circuits/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Feed the bias references from the supply
.include benches/reference.inc
bpre vdd ib_pre i = 10u * reference_share(v(vdd), v(ib_pre))
bprecg vdd ib_pre_cg i = 5u * reference_share(v(vdd), v(ib_pre_cg))
bref vdd ib_ref i = 2.5u * reference_share(v(vdd), v(ib_ref))
brefcg vdd ib_ref_cg i = 5u * reference_share(v(vdd), v(ib_ref_cg))
bshaper vdd ib_shaper i = 5u * reference_share(v(vdd), v(ib_shaper))
bdiffamp vdd ib_diffamp i = 5u * reference_share(v(vdd), v(ib_diffamp))
bblr vdd ib_blr i = 5u * reference_share(v(vdd), v(ib_blr))
bdisc vdd ib_disc i = 10u * reference_share(v(vdd), v(ib_disc))
bhyst vdd ib_hyst i = 5u * reference_share(v(vdd), v(ib_hyst))
bdac vdd ib_dac i = 5u * reference_share(v(vdd), v(ib_dac))

* Hold the dummy input
cref in_ref 0 10p

* Drive the threshold through its source resistance
vthp threshold_p 0 {0.7 + vt/2}
vthn threshold_n 0 {0.7 - vt/2}
rthp threshold_p vth_p 200
rthn threshold_n vth_n 200

* Drive the trim pins
* The pins follow the supply, so a ramped supply never sees a pin above it.
btrim0 code0 0 v = v(vdd) * {(trimcode - 2*floor(trimcode/2))}
btrim1 code1 0 v = v(vdd) * {(floor(trimcode/2) - 2*floor(trimcode/4))}
btrim2 code2 0 v = v(vdd) * {(floor(trimcode/4) - 2*floor(trimcode/8))}
btrim3 code3 0 v = v(vdd) * {(floor(trimcode/8) - 2*floor(trimcode/16))}
btrim4 code4 0 v = v(vdd) * {floor(trimcode/16)}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k

* Build the channel
xchannel in in_ref out trim0 trim1 trim2 trim3 trim4 vth_p vth_n
+ ib_pre ib_pre_cg ib_ref ib_ref_cg ib_shaper ib_diffamp ib_blr ib_disc ib_hyst ib_dac vdd 0 channel

* Load the output
xbuffer out_buffered out vdd 0 sg13g2_buf_1
cwire out_buffered 0 50f
