// Continuous-time model of the Capsiro I channel, built from block sweeps at one corner.
`include "constants.vams"
`include "disciplines.vams"

module capsiro_model(rf, lop, lon, ifp, ifn, vdd);
    inout rf, lop, lon, ifp, ifn, vdd;
    electrical rf, lop, lon, ifp, ifn, vdd;

    // internal states: three resonators and the quad's two source nodes
    electrical gate, gate_l, lna, lna_l, tc, tc_l, sp, sn;

    // INPUT AND LNA
    parameter real input_resistance = 50 from (0:inf);
    parameter real input_gain = 1 from (0:inf);        // M1 vgs over source EMF at the peak
    parameter real input_f0 = 2.14e9 from (0:inf);
    parameter real input_q = 1 from (0:inf);
    parameter real lna_g2 = 0;                          // a2/a1 of M1's drain current, 1/V
    parameter real lna_g3 = 0;                          // a3/a1, 1/V^2

    // BALUN
    parameter real lna_gain = 1 from (0:inf);          // LNA output over M1 vgs at the peak
    parameter real lna_f0 = 2.14e9 from (0:inf);
    parameter real lna_q = 1 from (0:inf);
    parameter real balun_g2 = 0;
    parameter real balun_g3 = 0;
    parameter real balun_gain = 1 from (0:inf);        // transconductor gates over LNA output
    parameter real balun_f0 = 2.14e9 from (0:inf);
    parameter real balun_q = 1 from (0:inf);

    // TRANSCONDUCTOR, A SIDE EACH
    parameter real tc_g1_p = 4e-3;                      // A/V
    parameter real tc_g2_p = 0;                         // A/V^2
    parameter real tc_g3_p = 0;                         // A/V^3
    parameter real tc_g1_n = 4e-3;
    parameter real tc_g2_n = 0;
    parameter real tc_g3_n = 0;
    parameter real quad_p = 0.55e-3 from (0:inf);      // transconductor less injection at bias
    parameter real quad_n = 0.55e-3 from (0:inf);

    // SOURCE NODES AND QUAD
    parameter real clip_width = 20e-6 from (0:inf);
    parameter real source_c_p = 120e-15 from [0:inf);
    parameter real source_c_n = 120e-15 from [0:inf);
    parameter real source_g_p = 10e-3 from (0:inf);
    parameter real source_g_n = 10e-3 from (0:inf);
    parameter real quad_vk_12 = 30e-3 from (0:inf);
    parameter real quad_vk_34 = 30e-3 from (0:inf);
    parameter real quad_offset_12 = 0;
    parameter real quad_offset_34 = 0;
    parameter real quad_vk_sub = 30e-3 from (0:inf);   // Vk as the side current falls to zero
    parameter real quad_vk_power = 1 from [0.25:4];     // Vk less quad_vk_sub goes as the side current to this

    // LOADS
    parameter real load_p = 900 from (0:inf);
    parameter real load_n = 900 from (0:inf);
    parameter real out_c_p = 50e-15 from [0:inf);
    parameter real out_c_n = 50e-15 from [0:inf);

    // smooth clip at zero, w ln(1 + exp(x / w)) written so that exp never overflows
    analog function real softplus;
        input x, w;
        real x, w;
        softplus = w * (max(x / w, 0) + ln(1 + exp(-abs(x / w))));
    endfunction

    real w0, x, y, vp, vn, itc_p, itc_n, vcm, up, un, iq_p, iq_n, vk12, vk34, k12, k34;

    analog begin
        // input match and M1 gate-source voltage, referred to the source EMF
        I(rf) <+ V(rf) / input_resistance;
        w0 = 2 * `M_PI * input_f0;
        I(gate) <+ -input_gain * 2 * V(rf) + V(gate) + input_q / w0 * ddt(V(gate)) + V(gate_l);
        I(gate_l) <+ ddt(V(gate_l)) / (w0 * input_q) - V(gate);

        // LNA gm law, then its output network
        x = V(gate);
        y = x + lna_g2 * x * x + lna_g3 * x * x * x;
        w0 = 2 * `M_PI * lna_f0;
        I(lna) <+ -lna_gain * y + V(lna) + lna_q / w0 * ddt(V(lna)) + V(lna_l);
        I(lna_l) <+ ddt(V(lna_l)) / (w0 * lna_q) - V(lna);

        // balun gm law, then the coupling to the transconductor gates
        x = V(lna);
        y = x + balun_g2 * x * x + balun_g3 * x * x * x;
        w0 = 2 * `M_PI * balun_f0;
        I(tc) <+ -balun_gain * y + V(tc) + balun_q / w0 * ddt(V(tc)) + V(tc_l);
        I(tc_l) <+ ddt(V(tc_l)) / (w0 * balun_q) - V(tc);

        // transconductor a side, signal current about its bias
        vp = V(tc) / 2;
        vn = -V(tc) / 2;
        itc_p = tc_g1_p * vp + tc_g2_p * vp * vp + tc_g3_p * vp * vp * vp;
        itc_n = tc_g1_n * vn + tc_g2_n * vn * vn + tc_g3_n * vn * vn * vn;

        // source nodes: u is the quad's gate-source excess, the node follows the LO common mode
        vcm = (V(lop) + V(lon)) / 2;
        up = V(sp);
        un = V(sn);
        iq_p = softplus(source_g_p * up, clip_width);
        iq_n = softplus(source_g_n * un, clip_width);
        I(sp) <+ source_c_p * ddt(V(sp)) + iq_p - quad_p - itc_p - source_c_p * ddt(vcm);
        I(sn) <+ source_c_n * ddt(V(sn)) + iq_n - quad_n - itc_n - source_c_n * ddt(vcm);

        // quad: q1 lop to ifn and q2 lon to ifp on sp, q3 lop to ifp and q4 lon to ifn on sn
        // A pair out of weak inversion splits its current more softly as the current grows, and in
        // weak inversion Vk settles at 2 n Vt. Vk therefore runs from quad_vk_sub at no current through
        // the fitted Vk at the bias. The ratio is held off zero so that a power under one keeps a finite slope.
        vk12 = quad_vk_sub + (quad_vk_12 - quad_vk_sub) * pow(max(iq_p / quad_p, 1e-9), quad_vk_power);
        vk34 = quad_vk_sub + (quad_vk_34 - quad_vk_sub) * pow(max(iq_n / quad_n, 1e-9), quad_vk_power);
        k12 = tanh((V(lop, lon) - quad_offset_12) / vk12);
        k34 = tanh((V(lop, lon) - quad_offset_34) / vk34);
        I(ifp) <+ iq_p * (1 - k12) / 2 + iq_n * (1 + k34) / 2;
        I(ifn) <+ iq_p * (1 + k12) / 2 + iq_n * (1 - k34) / 2;

        // loads
        I(vdd, ifp) <+ V(vdd, ifp) / load_p;
        I(vdd, ifn) <+ V(vdd, ifn) / load_n;
        I(ifp) <+ out_c_p * ddt(V(ifp));
        I(ifn) <+ out_c_n * ddt(V(ifn));
    end
endmodule
