Model fit: channel pulse on transistors
* The model bench adds the corner's header, the cells and cdet.
.include benches/board.inc
.include benches/chamber.inc
.param qin=50e-15 trimcode=16 vt=0.016

* Power the board
vsupply vdd 0 {vdd}

* Inject the hit
xdetector in 0 chamber charge={qin} capacitance={cdet} start=200n

.options method=gear reltol=1e-4
.end
