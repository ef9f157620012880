// jortia: Verilog-A macro-model of the capacitive-feedback TIA (OpenVAF, continuous time only).
// Small-signal about the operating point of one corner: benches/model_run.py takes every parameter
// from block simulations of the transistors at that corner and writes them as a .model card
// (model/cards/jortia_CORNER.mod, `make cards`). The defaults below are the tt card's values, written
// into this file by `make cards` (benches/model_run.py --va-defaults); tests/test_model.py checks that
// they agree. Ports as the top cell `jortia`, so that the model sits in the bench fixture in place of
// the transistors and the same .ac, .noise and .tran run on it. Every element (an R, C or G between
// two nodes) is >= 0, so that a transient cannot diverge (R20); only the controlled sources' terms
// (gains, the transcapacitances c_t2 and c_t6) carry a sign of their own.
//
// Gain. The loop: IN -> M1 (gm1 into X: r_x, C_X + R_CX, the cascode pole) -> M2 follows X onto VS2
// -> C2 back to IN, C1 (through R_z) to VSS; M2 carries the current of C1 and C2 into R2 at OUT1;
// the follower gives A_f = gm6/g_of at OUT. In band the structure gives
//     Z_T = A_f * (1 + C1/C2) * R2 = A_f * R2 * (32 + k + (1 - alpha)*code)/8,
// its closed-loop poles come from the loop (beta = C2/(C2 + C_in + C_PD)), and the DC path
// (Rbias1 to VB1, VB1 driven by the PI servo from VS2) gives the low-frequency zero.
// Noise (input-referred terms of "On Noise Modeling of Capacitive Feedback Transimpedance Amplifiers
// in CMOS", section 2, each placed where its device sits so that the loop shapes it):
//     Rbias1 thermal 4kT/Rbias1 at IN (directly input-referred);
//     R2 thermal 4kT/R2 at OUT1, referred through Z_T (4kT*R2/|Z_T|^2);
//     M1 thermal and flicker as a gate voltage, referred through Z_IN,eff (C_T,eff = C_in + C2 + C_PD);
//     M5 flicker and thermal at VS2, referred through G_M5 = R2/Z_T = 1/(1 + C1/C2);
// and the terms this design shows are not negligible: the follower at OUT, R_z and the C1 switches,
// M2, and the DC path (the servo's current noise at VB1).
`include "constants.vams"
`include "disciplines.vams"

module jortia(IN, OUT, IREF, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS);
    inout IN, OUT, IREF, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS;
    electrical IN, OUT, IREF, TRIM0, TRIM1, TRIM2, TRIM3, VDD, VSS;
    // x: M1's drain; cx: C_X's lead node; g1: gm1's cascode pole; ng: M1's gate-referred noise;
    // vs2, out1, c1t, vsl: the second stage, C1's node behind R_z, M5C's gate line seen at VS2;
    // vb1, sf, ni, np: the DC path; bx, bs, bo: the bias lines' noise at X, VS2 and OUT.
    electrical x, cx, g1, ng, vs2, out1, c1t, vsl, vb1, sf, ni, np, bx, bs, bo;

    // Operating point of the top at the corner (DC levels; the model is linear about them).
    parameter real v_in0 = 0.792852;      // V, DC of IN
    parameter real v_out0 = 1.53876;      // V, DC of OUT
    parameter real r_iref = 32449.9;      // Ohm, IREF pin: V(IREF)/50 uA
    parameter real i_vdd = 0.00377213;    // A, VDD pin current besides IREF's
    // Input stage (tia_input, with the clamp on IN).
    parameter real gm1 = 0.00974737;      // S, M1 at low frequency
    parameter real f_gm1 = 2.81518e+09;   // Hz, pole of gm1 (M1C's source node)
    parameter real r_x = 13336.2;         // Ohm, X to AC ground: A0 = gm1*r_x
    parameter real c_x = 3.30197e-12;     // F, C_X (dominant pole)
    parameter real r_cx = 141.534;        // Ohm, R_CX in series with C_X (lead zero)
    parameter real c_xp = 2.53253e-13;    // F, other capacitance at X
    parameter real c_f = 7.3548e-15;      // F, IN to X
    parameter real c_in = 5.26578e-13;    // F, IN to AC ground (M1, clamp, wiring, C2's top plate)
    parameter real rbias1 = 19595.7;      // Ohm, Rbias1 (IN to VB1)
    // Second stage (tia_gain2).
    parameter real gm2 = 0.0107309;       // S, M2
    parameter real gds2 = 6.90014e-05;    // S, M2 drain to source
    parameter real cgs2 = 7.2144e-13;     // F, X to VS2
    parameter real cgd2 = 6.57534e-14;    // F, X to OUT1
    parameter real c_t2 = -2.20041e-13;   // F, M2's transcapacitance: a term of its VCCS, no element
                                          // (C_dg != C_gd), so its sign is the transistors' own
    parameter real c_so2 = 1.56633e-13;   // F, VS2 to OUT1
    parameter real g_kp = 1.57859e-07;    // S, the keeper MKP (tia_keep), VS2 into OUT1
    parameter real gm5 = 0.0059112;       // S, M5 (for its noise)
    parameter real go5 = 9.63245e-07;     // S, M5 + M5C output conductance at VS2
    parameter real c_vs2 = 4.5284e-13;    // F, VS2 to AC ground outside C1 (junctions,
                                          // C2's bottom plate); its negative conductance near
                                          // 100 MHz is left out (R20)
    parameter real c_vsl = 1.79372e-11;   // F, M5C's RC-filtered gate line seen at VS2 below 0.1 MHz ...
    parameter real r_vsl = 136261;        // Ohm, ... through r_vsl
    parameter real r2 = 995.623;          // Ohm, R2
    parameter real c_o1 = 1.9602e-13;     // F, OUT1 to AC ground (M2's drain, R2, M6's gate-drain)
    // Feedback network (tia_cfb): C1 = Cu*(24 + k1 + (1 - alpha)*code), Cu = C2/8, behind R_z.
    parameter real c2 = 1.02017e-12;      // F, C2 (8 Cu)
    parameter real k1 = 0.263439;         // units, the array's own C1 beyond 24 Cu at code 0
    parameter real alpha = 0.0315218;     // the off-state residual of a switched unit
    parameter real r_z = 64.3329;         // Ohm, R_z and the switches
    // Follower (tia_follower), loaded by the fixture's 1 pF at OUT.
    parameter real gm6 = 0.00887265;      // S, M6 (OUT1 to OUT transadmittance)
    parameter real g_of = 0.00891234;     // S, output conductance at OUT: A_f = gm6/g_of
    parameter real cgs6 = 9.69838e-13;    // F, OUT1 to OUT
    parameter real c_t6 = 1.83166e-13;    // F, M6's transcapacitance (gm6's excess phase; VCCS term)
    parameter real c_of = 2.24927e-13;    // F, OUT to AC ground (M7C, the isolated well)
    // DC path (tia_servo): VS2 sensed through r_sense and c_sense; VB1 = v_in0 + H(s)*V(sense)
    // behind g_vb1 and C_VB1, H(s) = (kp + ki/(s + w0))*(1 + s/(2 pi f_piz))/(1 + s/(2 pi f_pi)).
    parameter real r_sense = 222309;      // Ohm, sense resistor from VS2
    parameter real c_sense = 4.6074e-13;  // F, sense capacitor (to VDD, an AC ground)
    parameter real g_vb1 = 0.000154835;   // S, the follower MBF at VB1
    parameter real c_vb1 = 8.61073e-12;   // F, C_VB1
    parameter real kp = 0.0334889;        // V/V, proportional term
    parameter real ki = 7094.5;           // V/V/s, integral term
    parameter real w0 = 33.0936;          // rad/s, the integrator's leak (finite DC gain)
    parameter real f_pi = 890595;         // Hz, the PI's own pole (the follower's gate node) ...
    parameter real f_piz = 2.83274e+06;   // Hz, ... and zero
    // Noise: factors against 4kT (from the blocks' .noise at 50 MHz) and flicker coefficients.
    parameter real nf_rb1 = 1;            // Rbias1's noise against 4kT/Rbias1
    parameter real gamma1 = 0.946479;     // M1 and its load at X, gate-referred: 4kT*gamma1/gm1
    parameter real kf1 = 3.94375e-12;     // V^2, M1 flicker: kf1/f at the gate
    parameter real gamma5 = 0.858919;     // M5, M5C and their gate lines at VS2: 4kT*gamma5*gm5
    parameter real kf5 = 3.49554e-18;     // A^2, M5 flicker at VS2: kf5/f
    parameter real gamma2 = 0.949941;     // M2: 4kT*gamma2*gm2
    parameter real nf_r2 = 2.92998;       // OUT1's current noise (R2, its sink MK) against 4kT/R2
    parameter real nf_rz = 1.48445;       // R_z and the on switches against 4kT/R_z
    parameter real gamma6 = 2.35535;      // follower at OUT: 4kT*gamma6*gm6
    parameter real kf6 = 1.23979e-16;     // A^2, follower flicker at OUT: kf6/f
    parameter real in_vb1 = 5.86765e-24;  // A^2/Hz, the servo's noise at VB1 (white, its 50 MHz level)
    // The RC-filtered bias lines, as current noise (nb_w + nb_kf/f)/(1 + (f/nb_f)^2) at X, VS2, OUT.
    parameter real nb_w_x = 9.63243e-21;  // A^2/Hz, white, at X
    parameter real nb_kf_x = 1.29531e-14; // A^2, flicker, at X
    parameter real nb_f_x = 136841;       // Hz, the lines' filter corner, at X
    parameter real nb_w_vs2 = 1.30211e-19; // A^2/Hz, at VS2
    parameter real nb_kf_vs2 = 1.71116e-14; // A^2, at VS2
    parameter real nb_f_vs2 = 59847.3;    // Hz, at VS2
    parameter real nb_w_out = 1.45281e-19; // A^2/Hz, at OUT
    parameter real nb_kf_out = 1.86833e-14; // A^2, at OUT
    parameter real nb_f_out = 27945.9;    // Hz, at OUT

    real kt4, code, cu, c1;

    analog begin
        kt4 = 4.0 * `P_K * $temperature;
        // Trim code from the pins: 1 = above VDD/2.
        code = (V(TRIM0, VSS) > 0.5 * V(VDD, VSS) ? 1 : 0) + (V(TRIM1, VSS) > 0.5 * V(VDD, VSS) ? 2 : 0)
             + (V(TRIM2, VSS) > 0.5 * V(VDD, VSS) ? 4 : 0) + (V(TRIM3, VSS) > 0.5 * V(VDD, VSS) ? 8 : 0);
        cu = c2 / 8.0;
        // 1 + C1/C2 = (32 + k + (1 - alpha)*code)/8, with k = k1 + c_vs2/Cu.
        c1 = cu * (24.0 + k1 + (1.0 - alpha) * code);

        // Pins: supply current and the IREF diode stack as seen from the pin.
        I(VDD, VSS) <+ i_vdd;
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;

        // IN: C_in; Rbias1 to VB1 with its thermal noise 4kT/Rbias1 (term 1).
        I(IN, VSS) <+ c_in * ddt(V(IN, VSS));
        I(IN, vb1) <+ V(IN, vb1) / rbias1;
        I(IN, vb1) <+ white_noise(nf_rb1 * kt4 / rbias1, "rbias1");

        // DC path: the sense RC on VS2 (r_sense, c_sense); integrator V(ni) = ki*V(sf)/(s + w0);
        // the PI's pole and zero V(np) = (kp*V(sf) + V(ni))*(1 + s/wz)/(1 + s/wp); VB1 follows v_in0 + V(np)
        // through g_vb1, loaded by C_VB1; the servo's noise at VB1.
        I(vs2, sf) <+ V(vs2, sf) / r_sense;
        I(sf, VSS) <+ c_sense * ddt(V(sf, VSS));
        I(ni, VSS) <+ ddt(V(ni, VSS)) + w0 * V(ni, VSS) - ki * V(sf, VSS);
        I(np, VSS) <+ V(np, VSS) + ddt(V(np, VSS)) / (2.0 * `M_PI * f_pi)
                     - (kp * V(sf, VSS) + V(ni, VSS))
                     - ddt(kp * V(sf, VSS) + V(ni, VSS)) / (2.0 * `M_PI * f_piz);
        I(vb1, VSS) <+ g_vb1 * (V(vb1, VSS) - v_in0 - V(np, VSS));
        I(vb1, VSS) <+ c_vb1 * ddt(V(vb1, VSS));
        I(vb1, VSS) <+ white_noise(in_vb1, "dc_path");

        // M1's gate-referred noise V(ng): thermal 4kT*gamma1/gm1 and flicker kf1/f (terms 3 and 4).
        I(ng, VSS) <+ V(ng, VSS);
        I(ng, VSS) <+ white_noise(kt4 * gamma1 / gm1, "m1_thermal");
        I(ng, VSS) <+ flicker_noise(kf1, 1.0, "m1_flicker");
        // gm1 with the cascode pole: V(g1) = (V(IN) - v_in0 + V(ng))/(1 + s/(2 pi f_gm1)).
        I(g1, VSS) <+ V(g1, VSS) - (V(IN, VSS) - v_in0 + V(ng, VSS))
                     + ddt(V(g1, VSS)) / (2.0 * `M_PI * f_gm1);
        // X: M1 draws gm1*v_gs; r_x (A0 = gm1*r_x); C_X through R_CX; c_xp; IN to X.
        I(x, VSS) <+ gm1 * V(g1, VSS);
        I(x, VSS) <+ V(x, VSS) / r_x + c_xp * ddt(V(x, VSS));
        I(x, cx) <+ V(x, cx) / r_cx;
        I(cx, VSS) <+ c_x * ddt(V(cx, VSS));
        I(IN, x) <+ c_f * ddt(V(IN, x));

        // M2: PMOS follower, source VS2, gate X, drain OUT1; its channel noise 4kT*gamma2*gm2.
        I(vs2, out1) <+ gm2 * V(vs2, x) + c_t2 * ddt(V(vs2, x)) + gds2 * V(vs2, out1);
        I(vs2, out1) <+ c_so2 * ddt(V(vs2, out1));
        // The keeper MKP, where it conducts at rest: its current leaves VS2 into OUT1 (R2), as M2's.
        I(vs2, out1) <+ white_noise(kt4 * gamma2 * gm2, "m2");
        I(x, vs2) <+ cgs2 * ddt(V(x, vs2));
        I(x, out1) <+ cgd2 * ddt(V(x, out1));
        // VS2: M5 + M5C (go5) and their noise, 4kT*gamma5*gm5 + kf5/f (term 5, and M5's thermal).
        I(vs2, VSS) <+ go5 * V(vs2, VSS) + c_vs2 * ddt(V(vs2, VSS));
        I(vs2, vsl) <+ V(vs2, vsl) / r_vsl;
        // (1 pS from vsl to VSS, as the project's rshunt: without it this node upset the
        // operating point in ngspice 45, and Z_T came out wrong.)
        I(vsl, VSS) <+ c_vsl * ddt(V(vsl, VSS)) + 1e-12 * V(vsl, VSS);
        I(vs2, VSS) <+ white_noise(kt4 * gamma5 * gm5, "m5_thermal");
        I(vs2, VSS) <+ flicker_noise(kf5, 1.0, "m5_flicker");
        // C2 from VS2 to IN; C1 through R_z (with the switches' noise) to VSS.
        I(IN, vs2) <+ c2 * ddt(V(IN, vs2));
        I(vs2, c1t) <+ V(vs2, c1t) / r_z;
        I(vs2, c1t) <+ white_noise(nf_rz * kt4 / r_z, "rz_switch");
        I(c1t, VSS) <+ c1 * ddt(V(c1t, VSS));
        // OUT1: R2 and its thermal noise 4kT/R2 (term 2), c_o1.
        I(out1, VSS) <+ V(out1, VSS) / r2 + c_o1 * ddt(V(out1, VSS));
        I(out1, VSS) <+ white_noise(nf_r2 * kt4 / r2, "r2");
        // The keeper MKP where it conducts at rest: a current from VS2 into OUT1, as M2's. (Beside M2's
        // lines, this line made OpenVAF drop the r2 and follower_flicker noise; the bench checks them.)
        I(vs2, out1) <+ g_kp * V(vs2, VSS);

        // Follower: OUT = v_out0 + A_f*V(out1) behind g_of (A_f = gm6/g_of); its noise at OUT.
        I(out1, OUT) <+ cgs6 * ddt(V(out1, OUT));
        I(OUT, VSS) <+ g_of * (V(OUT, VSS) - v_out0) - gm6 * V(out1, VSS) + c_t6 * ddt(V(out1, VSS));
        I(OUT, VSS) <+ c_of * ddt(V(OUT, VSS));
        I(OUT, VSS) <+ white_noise(kt4 * gamma6 * gm6, "follower");
        I(OUT, VSS) <+ flicker_noise(kf6, 1.0, "follower_flicker");

        // Bias lines: their noise currents, (nb_w + nb_kf/f) on a 1 Ohm node low-passed at nb_f by the
        // lines' RC filters, injected 1 S into X (VBPX, VBNC1), VS2 (VBP, VBPC) and OUT (VBN, VBNC).
        I(bx, VSS) <+ V(bx, VSS) + ddt(V(bx, VSS)) / (2.0 * `M_PI * nb_f_x);
        I(bx, VSS) <+ white_noise(nb_w_x, "bias_x") + flicker_noise(nb_kf_x, 1.0, "bias_x_flicker");
        I(bs, VSS) <+ V(bs, VSS) + ddt(V(bs, VSS)) / (2.0 * `M_PI * nb_f_vs2);
        I(bs, VSS) <+ white_noise(nb_w_vs2, "bias_vs2") + flicker_noise(nb_kf_vs2, 1.0, "bias_vs2_flicker");
        I(bo, VSS) <+ V(bo, VSS) + ddt(V(bo, VSS)) / (2.0 * `M_PI * nb_f_out);
        I(bo, VSS) <+ white_noise(nb_w_out, "bias_out") + flicker_noise(nb_kf_out, 1.0, "bias_out_flicker");
        I(x, VSS) <+ V(bx, VSS);
        I(vs2, VSS) <+ V(bs, VSS);
        I(OUT, VSS) <+ V(bo, VSS);
    end
endmodule
