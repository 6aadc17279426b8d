* Bias reference roll-off
* A reference follows the supply below 0.9 V, so a ramped supply starts the channel as a bias
* generator on the same rail would. Like a PMOS mirror output, it cannot lift its pin above vdd, and
* it rolls off smoothly there: a kinked roll-off stalled one start-up run on a time step too small.
.func reference_share(supply, pin) {min(max(supply/0.9, 0), 1) * 0.5*(1 + tanh((supply - pin - 0.05)/0.015))}
