* Chamber signal
* The detector current flows out of the pad, as the chamber collects negative charge. The shape
* 1/(t + 1.5 ns) rises in 0.5 ns and then runs on to the end of the run, as an ion tail does;
* it is normalised so that its first 1 us holds exactly the charge.
.subckt chamber pad ref params: charge=20f capacitance=56p start=1u
.param ramp=0.5n tzero=1.5n length=1u
.param norm={1 - tzero/ramp*ln((ramp + tzero)/tzero) + ln((length + tzero)/(ramp + tzero))}

* Shape the rise
* The pulse source gives the rise exact breakpoints.
vshape envelope 0 pulse(0 1 {start} {ramp} {ramp} 1 2)

* Draw the current from the pad
bdetector pad ref i = {charge/norm} * v(envelope) / (max(time - {start}, 0) + {tzero})

* Load the pad
cdetector pad ref {max(capacitance, 1f)}
.ends chamber
