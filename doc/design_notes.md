# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix. The runs named are block benches under `benches/blocks/`, run with `python3 -m readout.spice`.

## Baseline restorer

**Integrator leaked through its capacitor.** The first cut held the integrator on a 400 µm² sg13_lv NMOS capacitor. The loop then behaved as a proportional loop, and a 1 µA preamplifier imbalance left an 11 mV baseline error (`blr_block.sp`, tt). The gate of that capacitor leaks 3.8 nA at 0.6 V, a quarter of the first stage's 15 nA. The hold capacitor is now cap_cmim, which does not leak.

**The first stage had too little gain to integrate.** With the leak gone, the mirror-loaded first stage still gave a DC gain of only 31 (a DC sweep of the restorer alone). The lv NMOS pair has gm/gds near 35 in weak inversion, even at L = 4 µm. The stage is now folded: a PMOS mirror sources one half into the hold node and a cascoded NMOS mirror sinks the other, so the hold node sees only the high output resistance of long PMOS and cascoded NMOS devices. The hold node now swings 1 V for 1 mV at the input.

**The NMOS mirror left a 10 mV offset at ff_hot.** An NMOS diode of W/L 0.2 at 13 nA sits at only 60 mV at 85 C on the fast corner, below 4 kT/q, so it is not saturated and the mirror gained 1.1 to 1.3 against its output. The same mirror with a wide-swing cascode bias was no better, because the diode sat below the cascode's source. The mirror is now a stacked-diode cascode of W/L 1/200 devices (0.5 µm by 100 µm), which keep about 0.2 V across them at every corner. The transition of the DC sweep now lies within 0.5 mV of zero at tt, ss_cold and ff_hot.

## Preamplifier

**Booster output resistance near 1 kΩ.** The 0.8 mA booster's gds was 0.6 to 1.3 mS even at L = 1 µm, so the regulation loop had too little gain. An NMOS cascode now sits on the booster's drain.

**Cascode bias starved the cascode.** A stacked bias put the booster's drain at the input's level at ff_hot, which left the cascode 0.15 V. The cascode gate now comes from its own leg with a resistor shift, and the booster's drain sits at 0.19 to 0.23 V.

**Bias gates moved with the signal.** The drain-gate capacitance of the 80:1 load and of the cascode moved their bias nodes, so above 100 kHz the mid-band input impedance doubled. The 80:1 copy also multiplies the replica's noise by 80. The load and cascode gates now carry 25 pF and 5 pF of MOS capacitance, and the load bias has a filter resistor.

**Margin collapsed at small detector capacitance.** The loop's margin was 23 to 27 degrees at 2 to 10 pF and 30 to 37 degrees at 0 pF, where the input pole meets the booster's output pole (`preamp_loop.sp`). A 0.6 pF cap_cmim from the common-gate device's gate to the input restores 66 degrees at 5 pF and 71 degrees at 0 pF. It costs input impedance at 50 MHz, which went from 25 Ω to 40 Ω at tt.

**Booster current 10 to 15% high.** The 80:1 mirror's error came from the degeneration's ratio. The load's rppd was narrowed to 70 µm from 80 µm.

**Slope fell at 15 µA on ss_cold.** A 0.15 µm booster put the input at 0.49 V against 0.70 V at the output, and the gain at 15 µA fell to 0.91 of its small-signal value. A 0.25 µm booster lowers the input, and the slope is now 0.996.

## Channel

**Output buffer wired backwards.** The first hit runs showed the buffered output at 0.67 V with its input low. The kit's sg13g2_buf_1 takes its output first (X A VDD VSS), and the test board had them the other way round.
