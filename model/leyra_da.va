`include "constants.vams"
`include "disciplines.vams"

// line inductor of cells/line_inductors.sp, with series and parallel loss that each give q = 20 at f_q
`define INDUCTOR(a, m, b, l) \
    I(a, m) <+ V(a, m)/(w_q*(l)/20); \
    V(m, b) <+ (l)*ddt(I(m, b)); \
    I(a, b) <+ V(a, b)/(20*w_q*(l));

// gain cell between its base-line and collector-line nodes
// the cubic acts on the base-node voltage, and a first-order lag carries it to the collector
`define CELL(b, c, p, gm, tau, k3, gb, cb, gc, cc, gf, cf) \
    I(p, vss) <+ V(p, vss) - (V(b, vss) - (k3)*pow(V(b, vss), 3)) + ddt((tau)*V(p, vss)); \
    I(c, vss) <+ (gm)*V(p, vss); \
    I(b, vss) <+ (gb)*V(b, vss) + ddt((cb)*V(b, vss)); \
    I(c, vss) <+ (gc)*V(c, vss) + ddt((cc)*V(c, vss)); \
    I(b, c) <+ (gf)*V(b, c) + ddt((cf)*V(b, c));

`define SHUNT(n, g, c) \
    I(n, vss) <+ (g)*V(n, vss) + ddt((c)*V(n, vss));

`define CAPACITOR(a, b, c) \
    I(a, b) <+ ddt((c)*V(a, b));

module leyra_da(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    electrical pb0, b1, b2, b3, b4, pb5, ab0, ab5, vb1;
    electrical pc0, c1, c2, c3, c4, pc5, ac0, ac5, tc;
    electrical p1, p2, p3, p4;
    electrical mbe0, mb1, mb2, mb3, mbe5, mba0, mba5;
    electrical mce0, mc1, mc2, mc3, mce5, mca0, mca5, mchoke;

    // lumped lines and choke
    parameter real f_q = 5.73e9 from (0:inf);
    parameter real l_base = 0.53e-9 from (0:inf);
    parameter real l_base_end = 0.424e-9 from (0:inf);
    parameter real l_base_arm = 0.283e-9 from (0:inf);
    parameter real l_collector = 0.53e-9 from (0:inf);
    parameter real l_collector_end = 0.424e-9 from (0:inf);
    parameter real l_collector_arm = 0.283e-9 from (0:inf);
    parameter real l_choke = 30e-9 from (0:inf);
    parameter real r_choke_series = 2 from (0:inf);
    parameter real r_choke_parallel = 3e3 from (0:inf);

    // terminations, bypasses, dc blocks and m-derived arms
    parameter real r_base_term = 50 from (0:inf);
    parameter real r_collector_term = 50 from (0:inf);
    parameter real c_base_bypass = 10e-12 from (0:inf);
    parameter real c_collector_bypass = 10e-12 from (0:inf);
    parameter real c_block_in = 5e-12 from (0:inf);
    parameter real c_block_out = 5e-12 from (0:inf);
    parameter real c_arm_b0 = 64e-15 from (0:inf);
    parameter real c_arm_b5 = 64e-15 from (0:inf);
    parameter real c_arm_c0 = 64e-15 from (0:inf);
    parameter real c_arm_c5 = 64e-15 from (0:inf);

    // cells: transconductance, its lag and cubic, node admittances and feedback
    parameter real gm1 = 45e-3, tau1 = 0, k3_1 = 0, gb1 = 0, cb1 = 212e-15, gc1 = 0, cc1 = 212e-15, gf1 = 0, cf1 = 0;
    parameter real gm2 = 45e-3, tau2 = 0, k3_2 = 0, gb2 = 0, cb2 = 212e-15, gc2 = 0, cc2 = 212e-15, gf2 = 0, cf2 = 0;
    parameter real gm3 = 45e-3, tau3 = 0, k3_3 = 0, gb3 = 0, cb3 = 212e-15, gc3 = 0, cc3 = 212e-15, gf3 = 0, cf3 = 0;
    parameter real gm4 = 45e-3, tau4 = 0, k3_4 = 0, gb4 = 0, cb4 = 212e-15, gc4 = 0, cc4 = 212e-15, gf4 = 0, cf4 = 0;

    // wiring left on the end nodes once the named devices are taken out
    parameter real g_rfin = 0, c_rfin = 0, g_pb0 = 0, c_pb0 = 0, g_ab0 = 0, c_ab0 = 0;
    parameter real g_pb5 = 0, c_pb5 = 0, g_ab5 = 0, c_ab5 = 0, g_vb1 = 0, c_vb1 = 0;
    parameter real g_pc0 = 0, c_pc0 = 0, g_ac0 = 0, c_ac0 = 0;
    parameter real g_pc5 = 0, c_pc5 = 0, g_ac5 = 0, c_ac5 = 0, g_rfout = 0, c_rfout = 0;

    real w_q;

    analog begin
        w_q = 2*`M_PI*f_q;

        // base line
        `CAPACITOR(rfin, pb0, c_block_in)
        `INDUCTOR(pb0, mbe0, b1, l_base_end)
        `INDUCTOR(b1, mb1, b2, l_base)
        `INDUCTOR(b2, mb2, b3, l_base)
        `INDUCTOR(b3, mb3, b4, l_base)
        `INDUCTOR(b4, mbe5, pb5, l_base_end)
        `CAPACITOR(pb0, ab0, c_arm_b0)
        `INDUCTOR(ab0, mba0, vss, l_base_arm)
        `CAPACITOR(pb5, ab5, c_arm_b5)
        `INDUCTOR(ab5, mba5, vss, l_base_arm)
        I(pb5, vb1) <+ V(pb5, vb1)/r_base_term;
        `CAPACITOR(vb1, vss, c_base_bypass)

        // collector line
        I(pc0, tc) <+ V(pc0, tc)/r_collector_term;
        `CAPACITOR(tc, vss, c_collector_bypass)
        I(pc0, mchoke) <+ V(pc0, mchoke)/r_choke_series;
        V(mchoke, vss) <+ l_choke*ddt(I(mchoke, vss));
        I(pc0, vss) <+ V(pc0, vss)/r_choke_parallel;
        `CAPACITOR(pc0, ac0, c_arm_c0)
        `INDUCTOR(ac0, mca0, vss, l_collector_arm)
        `INDUCTOR(pc0, mce0, c1, l_collector_end)
        `INDUCTOR(c1, mc1, c2, l_collector)
        `INDUCTOR(c2, mc2, c3, l_collector)
        `INDUCTOR(c3, mc3, c4, l_collector)
        `INDUCTOR(c4, mce5, pc5, l_collector_end)
        `CAPACITOR(pc5, ac5, c_arm_c5)
        `INDUCTOR(ac5, mca5, vss, l_collector_arm)
        `CAPACITOR(pc5, rfout, c_block_out)

        // cells
        `CELL(b1, c1, p1, gm1, tau1, k3_1, gb1, cb1, gc1, cc1, gf1, cf1)
        `CELL(b2, c2, p2, gm2, tau2, k3_2, gb2, cb2, gc2, cc2, gf2, cf2)
        `CELL(b3, c3, p3, gm3, tau3, k3_3, gb3, cb3, gc3, cc3, gf3, cf3)
        `CELL(b4, c4, p4, gm4, tau4, k3_4, gb4, cb4, gc4, cc4, gf4, cf4)

        // end-node wiring
        `SHUNT(rfin, g_rfin, c_rfin)
        `SHUNT(pb0, g_pb0, c_pb0)
        `SHUNT(ab0, g_ab0, c_ab0)
        `SHUNT(pb5, g_pb5, c_pb5)
        `SHUNT(ab5, g_ab5, c_ab5)
        `SHUNT(vb1, g_vb1, c_vb1)
        `SHUNT(pc0, g_pc0, c_pc0)
        `SHUNT(ac0, g_ac0, c_ac0)
        `SHUNT(pc5, g_pc5, c_pc5)
        `SHUNT(ac5, g_ac5, c_ac5)
        `SHUNT(rfout, g_rfout, c_rfout)
    end
endmodule
