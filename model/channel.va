// Readout channel model
//
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay but
// gives wrong results with them. Each internal state holds a voltage of the order of the
// shaper's output, so ngspice's voltage tolerance is small against it. The pad itself swings
// only some 70 uV for 50 fC, so the model's decks tighten vntol.
`include "disciplines.vams"
`include "constants.vams"

// Preamplifier, shaper, differential amplifier and restorer
module front_end(in, noise, shaped);
    inout in;          // detector pad
    input noise;       // series noise voltage at the preamplifier input
    output shaped;     // differential signal at the discriminator input
    electrical in, noise, shaped;
    electrical drawn, preamp, shaper1, shaper2, shaper3, diffamp1, correction;

    // Preamplifier: input impedance r_in + s l_in, current gain, output pole
    parameter real r_in = 23 from (0:inf);
    parameter real l_in = 28e-9 from [0:inf);
    parameter real gain = -0.99;
    parameter real tau_preamp = 0.9e-9 from (0:inf);

    // Shaper: transresistance, three poles, tail-cancelling zero
    parameter real r_shaper = -16e3;
    parameter real tau_shaper1 = 21e-9 from (0:inf);
    parameter real tau_shaper2 = 3.5e-9 from (0:inf);
    parameter real tau_shaper3 = 1.8e-9 from (0:inf);
    parameter real tau_tail = 66e-9 from (0:inf);

    // Differential amplifier: gain, two poles, zero
    parameter real gain_diffamp = 2.2;
    parameter real tau_diffamp1 = 360e-9 from (0:inf);
    parameter real tau_diffamp2 = 4.7e-9 from (0:inf);
    parameter real tau_zero = 620e-9 from (0:inf);

    // Restorer: loop time constant and the first stage's clip level
    parameter real tau_restorer = 120e-6 from (0:inf);
    parameter real v_clip = 0.045 from (0:inf);

    real signal_current, tail_out, zero_out;

    analog begin
        // Take the detector current through r_in + s l_in, with the series noise
        // The node drawn holds 1000 r_in times the current: X + (l_in/r_in) X' = 1000 (noise - pad).
        I(drawn) <+ V(drawn) - 1000 * (V(noise) - V(in));
        I(drawn) <+ ddt(l_in / r_in * V(drawn));
        signal_current = V(drawn) / (1000 * r_in);
        I(in) <+ -signal_current;

        // Amplify and convert: P + tau_preamp P' = gain r_shaper i
        I(preamp) <+ V(preamp) - gain * r_shaper * signal_current;
        I(preamp) <+ ddt(tau_preamp * V(preamp));

        // Shape: first pole
        I(shaper1) <+ V(shaper1) - V(preamp);
        I(shaper1) <+ ddt(tau_shaper1 * V(shaper1));

        // Shape: pole and tail-cancelling zero, (1 + s tau_tail)/(1 + s tau_shaper2)
        I(shaper2) <+ V(shaper2) - V(shaper1);
        I(shaper2) <+ ddt(tau_shaper2 * V(shaper2));
        tail_out = V(shaper2) + tau_tail * ddt(V(shaper2));

        // Shape: output pole, less the restorer's correction
        I(shaper3) <+ V(shaper3) - (tail_out - V(correction));
        I(shaper3) <+ ddt(tau_shaper3 * V(shaper3));

        // Amplify: pole and zero, (1 + s tau_zero)/(1 + s tau_diffamp1)
        I(diffamp1) <+ V(diffamp1) - V(shaper3);
        I(diffamp1) <+ ddt(tau_diffamp1 * V(diffamp1));
        zero_out = V(diffamp1) + tau_zero * ddt(V(diffamp1));

        // Amplify: output pole
        I(shaped) <+ V(shaped) - gain_diffamp * zero_out;
        I(shaped) <+ ddt(tau_diffamp2 * V(shaped));

        // Restore: gain_diffamp tau_restorer C' = v_clip tanh(A / v_clip)
        I(correction) <+ ddt(gain_diffamp * tau_restorer * V(correction));
        I(correction) <+ -v_clip * tanh(V(shaped) / v_clip);
    end
endmodule

// Discriminator: a smooth high-gain comparator
module discriminator(shaped, threshold, out);
    input shaped, threshold;
    output out;
    electrical shaped, threshold, out;

    // Output swing and input step of the tanh
    parameter real vdd = 1.2 from (0:inf);
    parameter real v_step = 0.5e-3 from (0:inf);

    analog begin
        V(out) <+ 0.5 * vdd * (1 + tanh((V(shaped) - V(threshold)) / v_step));
    end
endmodule
