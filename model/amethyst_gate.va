`include "constants.vams"
`include "disciplines.vams"

module amethyst_gate_va(rfin, out, lg, vss);
    inout rfin, out, lg, vss;
    electrical rfin, out, lg, vss;
    electrical loop, vg, drn;
    branch (drn, vss) tank_coil;

    // loop resonance: frequency, series q, real part, and the share of the
    // loop's series capacitance that sits across vg and source
    parameter real f_in_hg = 2.44e9 from (0:inf);
    parameter real f_in_lg = 2.44e9 from (0:inf);
    parameter real q_in_hg = 2.5 from (0:inf);
    parameter real q_in_lg = 2.5 from (0:inf);
    parameter real r_in_hg = 40 from (0:inf);
    parameter real r_in_lg = 40 from (0:inf);
    parameter real share_hg = 0.7 from (0:1);
    parameter real share_lg = 0.7 from (0:1);
    parameter real r_att_lg = 1e9 from (0:inf);

    // transconductance referred to the vg voltage, and its cubic term
    parameter real gm_hg = 0.04 from (0:inf);
    parameter real gm_lg = 0.04 from (0:inf);
    parameter real c3_hg = 0;
    parameter real c3_lg = 0;

    // drain tank, and its transfer to the mixer vg
    parameter real f_tank_hg = 2.44e9 from (0:inf);
    parameter real f_tank_lg = 2.44e9 from (0:inf);
    parameter real q_tank_hg = 5 from (0:inf);
    parameter real q_tank_lg = 5 from (0:inf);
    parameter real r_tank_hg = 250 from (0:inf);
    parameter real r_tank_lg = 100 from (0:inf);
    parameter real coupling_hg = 0.9 from (0:inf);
    parameter real coupling_lg = 0.9 from (0:inf);

    // noise figure at f_ref behind r_source
    parameter real nf_hg = 2 from [0:inf);
    parameter real nf_lg = 3 from [0:inf);
    parameter real f_ref = 2.44e9 from (0:inf);
    parameter real r_source = 50 from (0:inf);

    // lg pin
    parameter real lg_threshold = 0.6;
    parameter real lg_width = 0.02 from (0:inf);

    real low, f_in, q_in, r_in, share, gm, c3, f_tank, q_tank, r_tank, coupling, nf;
    real w_in, c_in, l_in, c_gate, c_rest;
    real w_tank, c_tank, l_tank;
    real w_ref, reactance, gate_gain, v_knee, id, drain_psd;

    analog begin
        low = 1 / (1 + exp(-(V(lg, vss) - lg_threshold) / lg_width));
        f_in = f_in_hg + low * (f_in_lg - f_in_hg);
        q_in = q_in_hg + low * (q_in_lg - q_in_hg);
        r_in = r_in_hg + low * (r_in_lg - r_in_hg);
        share = share_hg + low * (share_lg - share_hg);
        gm = gm_hg + low * (gm_lg - gm_hg);
        c3 = c3_hg + low * (c3_lg - c3_hg);
        f_tank = f_tank_hg + low * (f_tank_lg - f_tank_hg);
        q_tank = q_tank_hg + low * (q_tank_lg - q_tank_hg);
        r_tank = r_tank_hg + low * (r_tank_lg - r_tank_hg);
        coupling = coupling_hg + low * (coupling_lg - coupling_hg);
        nf = nf_hg + low * (nf_lg - nf_hg);

        // series loop: l = q r / w0, c = 1 / (w0 q r)
        w_in = 2 * `M_PI * f_in;
        l_in = q_in * r_in / w_in;
        c_in = 1 / (w_in * q_in * r_in);
        c_gate = c_in / share;
        c_rest = c_in / (1 - share);

        // parallel tank: c = q / (w0 r), l = r / (w0 q)
        w_tank = 2 * `M_PI * f_tank;
        c_tank = q_tank / (w_tank * r_tank);
        l_tank = r_tank / (w_tank * q_tank);

        V(rfin, loop) <+ r_in * I(rfin, loop) + ddt(l_in * I(rfin, loop));
        I(loop, vg) <+ ddt(c_rest * V(loop, vg));
        I(vg, vss) <+ ddt(c_gate * V(vg, vss));

        // input attenuator of the low-gain mode across the loop
        I(loop, vss) <+ low * V(loop, vss) / r_att_lg;

        // the gate node has no dc path of its own
        I(vg, vss) <+ 1e-12 * V(vg, vss);

        // gm v (1 + c3 v^2) to third order, with a tanh knee when compressive
        if (c3 < 0) begin
            v_knee = sqrt(-1 / (3 * c3));
            id = gm * v_knee * tanh(V(vg, vss) / v_knee);
        end else
            id = gm * (V(vg, vss) + c3 * pow(V(vg, vss), 3));
        I(drn, vss) <+ id;

        I(drn, vss) <+ V(drn, vss) / r_tank + ddt(c_tank * V(drn, vss));
        V(tank_coil) <+ ddt(l_tank * I(tank_coil));
        V(out, vss) <+ coupling * V(drn, vss);

        // drain noise that gives nf at f_ref: (F - 1) 4 k T0 Rs |gm H|^2,
        // with H = v_gate / emf = share / (w c |Rs + r + j (w l - 1 / (w c))|)
        w_ref = 2 * `M_PI * f_ref;
        reactance = w_ref * l_in - 1 / (w_ref * c_in);
        gate_gain = share / (w_ref * c_in * sqrt(pow(r_source + r_in, 2) + pow(reactance, 2)));
        drain_psd = (pow(10, nf / 10) - 1) * 4 * `P_K * 290 * r_source * pow(gm * gate_gain, 2);
        I(drn, vss) <+ white_noise(drain_psd, "drain");
    end
endmodule
