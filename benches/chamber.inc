* Chamber signal
* The detector current flows out of the pad, as the chamber collects negative charge. The pulse
* source gives exact breakpoints for the 0.5 ns rise and the 10 ns fall at 1 us, and the shape
* 1/(t + 1.5 ns) is normalised so that its first 1 us holds exactly the charge.
.subckt chamber pad ref params: charge=20f capacitance=56p start=1u
.param ramp=0.5n tzero=1.5n length=1u fall=10n
.param norm={1 - tzero/ramp*ln((ramp + tzero)/tzero) + ln((length + tzero)/(ramp + tzero))}

* Shape the envelope
vshape envelope 0 pulse(0 1 {start} {ramp} {fall} {length - ramp} 1)

* Draw the current from the pad
bdetector pad ref i = {charge/norm} * v(envelope) / (max(time - {start}, 0) + {tzero})

* Load the pad
cdetector pad ref {max(capacitance, 1f)}
.ends chamber
