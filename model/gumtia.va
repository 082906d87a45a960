// ==============================================================================
// gumtia.va  Behavioural model of the GUMTIA receiver
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

// The loop is that of the small-signal plan. From the input difference to the
// feedback followers' open-circuit swing
//
//     A(s) = T0 (1 + s/zA) / ((1 + s/pA) (1 + s/ph))
//
// with zA the lead zero of the resistors in series with the o1 capacitor.
// The followers' output resistance R_out and R_F parallel C_F return the
// swing to the inputs, whose capacitance with the photodiode's and C_F makes
// C_T. The feedback factor is then, with C_side = C_T - C_F,
//
//     (1 + s R_F C_F) / (1 + s (R_F C_T + R_out C_side) + s^2 R_out R_F C_side C_F),
//
// whose low root is the input pole p_in and whose high one is R_out with C_F
// in series with C_side. The outputs carry the follower ratio A_out/A_fb of
// the open-circuit swing, so that at mid band
//
//     Zt = 2 (R_F + R_out) (A_out/A_fb) T0 / (1 + T0).
//
// The inputs draw no current at DC, so T0 = A1 A2 A_fb takes the feedback
// followers' open-circuit gain, and so does the ratio. o2, the output
// followers, the fold nodes and the fb node's own capacitance are lumped
// into ph. The photodiode capacitance stays outside the model, as in the
// benches.

module gumtia_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical amplifier, lead, higher, followerp, followern, fbp, fbn;
    electrical rise_noise, loop_noise, integrator, gate;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Main loop
    parameter real loop_gain        = 22       from (0:inf);  // T0 = A1 A2 A_fb, fb unloaded
    parameter real pole_amplifier   = 17.7e6   from (0:inf);  // pA, Hz
    parameter real zero_amplifier   = 1.4e9    from (0:inf);  // zA, Hz
    parameter real pole_higher      = 1.4e9    from (0:inf);  // ph, Hz
    parameter real follower_ratio   = 1.05     from (0:inf);  // A_out / A_fb, fb unloaded
    parameter real r_follower       = 180      from (0:inf);  // R_out of a feedback follower, ohm
    parameter real r_feedback       = 650      from (0:inf);  // R_F, ohm
    parameter real c_feedback       = 0.4e-12  from [0:inf);  // C_F, F
    parameter real c_input          = 0.35e-12 from [0:inf);  // per input, C_F and photodiode excluded
    parameter real level_input      = 0.6;                    // input common mode, V
    parameter real level_output     = 0.8;                    // output common mode, V

    // Ambient-light loop
    parameter real integrator_unity = 160e3    from (0:inf);  // Hz
    parameter real integrator_gain  = 1e4      from (0:inf);  // DC
    parameter real alc_gm           = 200e-6   from [0:inf);  // difference current per volt, S
    parameter real alc_range        = 100e-6   from (0:inf);  // largest difference current, A
    parameter real alc_pole         = 190e3    from (0:inf);  // sink gate filter, Hz

    // Input noise as the photocurrent's,
    // i_n^2 = noise_flat + noise_rise f^2 + noise_flicker / f
    parameter real noise_flat       = 0        from [0:inf);  // A^2/Hz
    parameter real noise_rise       = 0        from [0:inf);  // A^2/Hz^3
    parameter real noise_flicker    = 0        from [0:inf);  // A^2

    // Noise inside the loop, as a voltage on the feedback swing before ph.
    // The loop holds it down in its band and passes it above, where o2, the
    // followers and their sinks set the output noise.
    parameter real noise_loop       = 0        from [0:inf);  // V^2/Hz

    // The f^2 part is a white voltage through a 1 pF plate
    localparam real plate = 1e-12;

    real current;

    analog begin
        // ---------------------------------------------------------------------
        // Amplifier, pA, zA then ph
        // ---------------------------------------------------------------------
        I(amplifier) <+ V(amplifier) - loop_gain * V(inp, inn)
                        + ddt(V(amplifier)) / (`M_TWO_PI * pole_amplifier);
        V(loop_noise) <+ white_noise(noise_loop, "loop");
        // The zero has a node of its own. Written into the higher node's
        // equation, which also reads the loop noise, it gave a wrong
        // response at every frequency under OpenVAF and ngspice.
        I(lead)      <+ V(lead) - V(amplifier)
                        - ddt(V(amplifier)) / (`M_TWO_PI * zero_amplifier);
        I(higher)    <+ V(higher) - V(lead) - V(loop_noise)
                        + ddt(V(higher)) / (`M_TWO_PI * pole_higher);

        // ---------------------------------------------------------------------
        // Feedback followers and the crossed R_F parallel C_F
        // ---------------------------------------------------------------------
        V(followerp) <+ level_input + V(higher) / 2;
        V(followern) <+ level_input - V(higher) / 2;
        I(followerp, fbp) <+ V(followerp, fbp) / r_follower;
        I(followern, fbn) <+ V(followern, fbn) / r_follower;
        I(fbp, inn) <+ V(fbp, inn) / r_feedback + c_feedback * ddt(V(fbp, inn));
        I(fbn, inp) <+ V(fbn, inp) / r_feedback + c_feedback * ddt(V(fbn, inp));

        // ---------------------------------------------------------------------
        // Inputs
        // ---------------------------------------------------------------------
        I(inp) <+ c_input * ddt(V(inp));
        I(inn) <+ c_input * ddt(V(inn));
        I(inn, inp) <+ white_noise(noise_flat, "input_flat");
        I(inn, inp) <+ flicker_noise(noise_flicker, 1, "input_flicker");
        V(rise_noise) <+ white_noise(noise_rise / (`M_TWO_PI * plate) ** 2, "input_rise");
        I(inn, inp) <+ ddt(plate * V(rise_noise));

        // ---------------------------------------------------------------------
        // Output followers
        // ---------------------------------------------------------------------
        V(outp) <+ level_output + follower_ratio * V(higher) / 2;
        V(outn) <+ level_output - follower_ratio * V(higher) / 2;

        // ---------------------------------------------------------------------
        // Ambient-light loop
        // ---------------------------------------------------------------------
        // Integrator of the output difference
        I(integrator) <+ V(integrator) / integrator_gain - V(outp, outn)
                         + ddt(V(integrator)) / (`M_TWO_PI * integrator_unity);
        // Degenerated pair, linear near balance and limited by its tail, then
        // the filter on the sink gates. The gate node holds the difference
        // current at one volt per milliampere.
        I(gate)       <+ V(gate)
                         - 1e3 * alc_range * tanh(alc_gm * V(integrator) / alc_range)
                         + ddt(V(gate)) / (`M_TWO_PI * alc_pole);
        current = 1e-3 * V(gate);
        I(inp) <+  current / 2;
        I(inn) <+ -current / 2;
    end
endmodule
