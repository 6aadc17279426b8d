Noise bench
.include benches/board.inc
.param cdet=56e-12 trimcode=16 vt=0.016 qdelta=10e-15
.csparam delta_charge={qdelta}
.options reltol=1e-4

* Power the board
vsupply vdd 0 {vdd}

* Load the pad and drive it
* The test source draws current out of the pad, as a chamber hit does. Its 1 ns pulse carries
* qdelta for the gain, and its AC value drives the noise analysis.
cdetector in 0 {max(cdet, 1f)}
idelta in 0 dc 0 ac 1 pulse(0 {qdelta/1n} 200n 0.1n 0.1n 0.9n 1)

.control
* Integrate the output noise
noise v(xchannel.amplifiedp, xchannel.amplifiedn) idelta dec 20 100 1g 1

* Keep the spectrum for the model's noise
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_devices.txt
let output_noise_v = onoise_total
print output_noise_v

* Measure the gain for a delta charge
save v(xchannel.amplifiedp) v(xchannel.amplifiedn)
tran 0.1n 600n 0 0.5n
let difference = v(xchannel.amplifiedp) - v(xchannel.amplifiedn)
meas tran delta_base avg difference from=150n to=200n
meas tran delta_top max difference from=200n to=400n
let volts_per_electron = (delta_top - delta_base)/(delta_charge/1.602177e-19)
let enc_e = noise2.output_noise_v/volts_per_electron
let gain_delta_mv_per_fc = (delta_top - delta_base)/delta_charge*1e-12
print volts_per_electron gain_delta_mv_per_fc enc_e
.endc
.end
