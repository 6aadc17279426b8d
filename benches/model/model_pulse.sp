Model fit: channel pulse on the model
* The model bench adds cdet and the fitted model cards, front and comparator.
.include benches/chamber.inc
.param qin=50e-15 vt=0.016

* Inject the hit
xdetector in 0 chamber charge={qin} capacitance={cdet} start=200n

* Channel model, noiseless
vnoise noise 0 0
nfront in noise shaped front
vthreshold threshold 0 {vt}
ncomparator shaped threshold out comparator

* Integrate tightly, since the model costs little and its peak reads 0.3% high at reltol=1e-4
.options method=gear reltol=1e-6 vntol=1e-9
.end
