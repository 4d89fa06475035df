`include "constants.vams"
`include "disciplines.vams"

module regulator(vin, vout, gnd);
inout vin, vout, gnd;
electrical vin, vout, gnd;
electrical gate, casc, gb, gd;
electrical lag, slow, ring, swing, held, slow_g, ring_g, swing_g;

// reference from the rail: vref at 27 C and vrail0, its temperature terms and line sensitivity
parameter real vref0 = 0.8;
parameter real vref_t1 = 0.0;
parameter real vref_t2 = 0.0;
parameter real vref_line = 0.0;
parameter real vrail0 = 1.2;
// reference and divider current from the rail at vrail0
parameter real i_rail = 100e-9;

// divider
parameter real ratio = 0.6667;

// amplifier at the pass device's source-gate voltage of no load (low) and full load (high):
// offset as a quartic in vin about vin0, transconductance and supply current
parameter real vin0 = 2.0;
parameter real vsg_low = 0.45;
parameter real vsg_high = 0.6;
parameter real vos0_low = 0.0;
parameter real vos1_low = 0.0;
parameter real vos2_low = 0.0;
parameter real vos3_low = 0.0;
parameter real vos4_low = 0.0;
parameter real vos0_high = 0.0;
parameter real vos1_high = 0.0;
parameter real vos2_high = 0.0;
parameter real vos3_high = 0.0;
parameter real vos4_high = 0.0;
parameter real gm_low = 100e-9;
parameter real gm_high = 500e-9;
parameter real iq_low = 100e-9;
parameter real iq_high = 300e-9;
parameter real imax_low = 10e-9;
parameter real imax_high = 50e-9;
// output cascode's source conductance, and the output and cascode nodes' capacitances
parameter real tau_gm = 100e-9;
parameter real gmc = 10e-6;
parameter real c_og = 10e-15;
parameter real c_ov = 10e-15;
parameter real c_casc = 10e-15;
// the bias's response to the pass current through the replica, in volts of source-gate voltage
// at the full load (i_high, gm_p_high) and bent to a limit of a volt: a pole at 1/tau_h into a
// resonance at w_h of quality q_h, weighted into the cascode's source (kc) and into the output (kd)
parameter real i_high = 8e-6;
parameter real gm_p_high = 100e-6;
parameter real tau_h = 1e-6;
parameter real w_h = 6e6;
parameter real q_h = 1.0;
parameter real kc_ring = 0.0;
parameter real kc_swing = 0.0;
parameter real kc_slow = 0.0;
parameter real kc_now = 0.0;
parameter real kd_ring = 0.0;
parameter real kd_swing = 0.0;
parameter real kd_slow = 0.0;
parameter real kd_now = 0.0;
// the same response to the gate's own swing, into the cascode's source (kcg) and into the output
// (kdg); the swing is taken above 1/(2 pi tau_held), since the DC law holds the response to vin,
// and without DC these linear terms cannot hold the gate in a state of their own
parameter real tau_held = 1e-3;
parameter real kcg_ring = 0.0;
parameter real kcg_swing = 0.0;
parameter real kcg_slow = 0.0;
parameter real kcg_now = 0.0;
parameter real kdg_ring = 0.0;
parameter real kdg_swing = 0.0;
parameter real kdg_slow = 0.0;
parameter real kdg_now = 0.0;

// pass device, EKV law with its source and bulk on vin
parameter real is_p = 1e-6;
parameter real vt_p = 0.5;
parameter real n_p = 1.4;
parameter real lambda_p = 0.1;
// gate to vin, damping resistor (its body capacitance at its middle) and capacitor to vin, gate to vout and to ground
parameter real c_gv = 1e-12;
parameter real r_d = 1e6;
parameter real c_b = 0.1e-12;
parameter real c_d = 1e-12;
parameter real c_gd = 10e-15;
parameter real c_gg = 10e-15;
// compensation capacitor into the cascode's source, and the output capacitor
parameter real c_c = 5e-12;
parameter real c_out = 50e-12;

// limiter sink, and its leakage below the onset
parameter real is_l = 1e-6;
parameter real v0_l = 2.5;
parameter real m_l = 4.0;
parameter real il_l = 1e-15;
parameter real vl_l = 0.1;

real celsius, thermal, vref, fb, vsg, vsd, share, gm, iq, imax, offset, rise, error_in, ipass, ilimit, bias, swing_in;

analog function real ekv;
    input x;
    real x, half;
    begin
        half = x / 2;
        if (half > 40)
            ekv = half * half;
        else
            ekv = pow(ln(1 + exp(half)), 2);
    end
endfunction

analog function real forward;
    input x;
    real x;
    begin
        if (x > 2)
            forward = x;
        else
            forward = 0.05 * ln(1 + exp(x / 0.05));
    end
endfunction

analog begin
    celsius = $temperature - 273.15;
    thermal = `P_K * $temperature / `P_Q;

    // reference and divider
    vref = vref0 + vref_t1 * (celsius - 27) + vref_t2 * (celsius - 27) * (celsius - 27)
           + vref_line * (V(vout, gnd) - vrail0);
    fb = ratio * V(vout, gnd);

    // load share: 0 at full load, 1 at no load, from the pass gate's level
    vsg = V(vin, gate);
    vsd = V(vin, vout);
    share = (vsg - vsg_high) / (vsg_low - vsg_high);
    share = min(max(share, -0.5), 1.5);
    gm = gm_high * pow(gm_low / gm_high, share);
    iq = iq_high * pow(iq_low / iq_high, share);
    imax = imax_high * pow(imax_low / imax_high, share);
    rise = V(vin, gnd) - vin0;
    offset = (vos0_high + rise * (vos1_high + rise * (vos2_high + rise * (vos3_high + rise * vos4_high))))
             * (1 - share)
             + (vos0_low + rise * (vos1_low + rise * (vos2_low + rise * (vos3_low + rise * vos4_low)))) * share;
    error_in = fb - vref - offset;

    // channel-length modulation on the forward drop only, so that it never turns the reverse current
    ipass = is_p * (ekv((vsg - vt_p) / (n_p * thermal)) - ekv((vsg - vt_p - n_p * vsd) / (n_p * thermal)))
            * (1 + lambda_p * forward(vsd));
    bias = tanh((ipass - i_high) / gm_p_high);

    // amplifier: the pair's pole, then half its signal through the mirror, half through the output cascode
    I(lag, gnd) <+ V(lag, gnd) - error_in + tau_gm * ddt(V(lag, gnd));
    I(vin, gate) <+ 0.5 * imax * tanh(gm * V(lag, gnd) / imax);
    I(casc, gnd) <+ -0.5 * imax * tanh(gm * V(lag, gnd) / imax);
    I(gate, casc) <+ -gmc * V(casc, gnd);
    I(gate, gnd) <+ c_og * ddt(V(gate, gnd));
    I(gate, vin) <+ c_ov * ddt(V(gate, vin));
    I(casc, gnd) <+ c_casc * ddt(V(casc, gnd));
    I(vin, gnd) <+ iq;

    // the amplifier's bias following the pass gate, through the replica
    I(slow, gnd) <+ V(slow, gnd) - bias + tau_h * ddt(V(slow, gnd));
    I(ring, gnd) <+ ddt(V(ring, gnd)) / w_h - V(swing, gnd);
    I(swing, gnd) <+ ddt(V(swing, gnd)) / w_h - (V(slow, gnd) - V(ring, gnd) - V(swing, gnd) / q_h);
    I(gnd, casc) <+ kc_ring * V(ring, gnd) + kc_swing * V(swing, gnd) + kc_slow * V(slow, gnd) + kc_now * bias;
    I(vin, gate) <+ kd_ring * V(ring, gnd) + kd_swing * V(swing, gnd) + kd_slow * V(slow, gnd) + kd_now * bias;
    I(held, gnd) <+ V(held, gnd) - V(gate, gnd) + tau_held * ddt(V(held, gnd));
    swing_in = V(gate, held);
    I(slow_g, gnd) <+ V(slow_g, gnd) - swing_in + tau_h * ddt(V(slow_g, gnd));
    I(ring_g, gnd) <+ ddt(V(ring_g, gnd)) / w_h - V(swing_g, gnd);
    I(swing_g, gnd) <+ ddt(V(swing_g, gnd)) / w_h - (V(slow_g, gnd) - V(ring_g, gnd) - V(swing_g, gnd) / q_h);
    I(gnd, casc) <+ kcg_ring * V(ring_g, gnd) + kcg_swing * V(swing_g, gnd) + kcg_slow * V(slow_g, gnd) + kcg_now * swing_in;
    I(gnd, gate) <+ kdg_ring * V(ring_g, gnd) + kdg_swing * V(swing_g, gnd) + kdg_slow * V(slow_g, gnd) + kdg_now * swing_in;

    // pass device and its network
    I(vin, vout) <+ ipass;
    I(gate, vin) <+ c_gv * ddt(V(gate, vin));
    I(gate, gb) <+ V(gate, gb) / (r_d / 2);
    I(gb, vin) <+ c_b * ddt(V(gb, vin));
    I(gb, gd) <+ V(gb, gd) / (r_d / 2);
    I(gd, vin) <+ c_d * ddt(V(gd, vin));
    I(gate, vout) <+ c_gd * ddt(V(gate, vout));
    I(gate, gnd) <+ c_gg * ddt(V(gate, gnd));
    I(vout, casc) <+ c_c * ddt(V(vout, casc));
    I(vout, gnd) <+ c_out * ddt(V(vout, gnd));

    // reference and divider on the rail, limiter on the input
    I(vout, gnd) <+ i_rail * V(vout, gnd) / vrail0;
    ilimit = is_l * ekv((V(vin, gnd) - v0_l) / (m_l * thermal)) + il_l * limexp(V(vin, gnd) / vl_l);
    I(vin, gnd) <+ ilimit;
end

endmodule
