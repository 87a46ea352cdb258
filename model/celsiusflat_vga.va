// celsiusflat_vga: behavioural model of the whole VGA, Av = (RL/(RE + re))(IE/IB) with the
// kit's terms. Parameters come from model/fit.tcl at each corner; the defaults only make
// the module compile and run.

`include "constants.vams"
`include "disciplines.vams"

`define TC(p, tc1, tc2) ((p)*(1 + (tc1)*dt + (tc2)*dt*dt))
`define MIX(b, x, y) ((1 - (b))*(x) + (b)*(y))

module celsiusflat_vga(inp, inn, outp, outn, g0, g1, g2, g3, ld, iref, vcc, dvdd, gnd);
    inout inp, inn, outp, outn, g0, g1, g2, g3, ld, iref, vcc, dvdd, gnd;
    electrical inp, inn, outp, outn, g0, g1, g2, g3, ld, iref, vcc, dvdd, gnd;
    electrical e, d, op, on, ep, en;
    electrical m0, m1, m2, m3, s0, s1, s2, s3;

    // unit table: steered units on IE at each code, and the units on IE and IB at k = 0
    parameter real k0 = 0, k1 = 0, k2 = 0, k3 = 0, k4 = 0, k5 = 0, k6 = 0, k7 = 0;
    parameter real k8 = 0, k9 = 0, k10 = 0, k11 = 0, k12 = 0, k13 = 0, k14 = 0, k15 = 0;
    parameter real ne = 1 from (0:inf);
    parameter real nb = 1 from (0:inf);
    parameter real vsharp = 0.01 from (0:inf);

    // code register: tracking time constant of its two states, the reset's DVDD trip
    parameter real tld = 10e-12 from (0:inf);
    parameter real vpor = 0.8 from (0:inf);

    // units and reference
    parameter real iue = 50e-6 from (0:inf);
    parameter real iue_tc1 = 0, iue_tc2 = 0;
    parameter real iub = 50e-6 from (0:inf);
    parameter real iub_tc1 = 0, iub_tc2 = 0;
    parameter real iref0 = 100e-6 from (0:inf);
    parameter real riref = 5e3 from (0:inf);

    // resistors
    parameter real rl = 221 from (0:inf);
    parameter real rl_tc1 = 0, rl_tc2 = 0;
    parameter real rdeg = 208 from (0:inf);
    parameter real rdeg_tc1 = 0, rdeg_tc2 = 0;

    // input pair: re multiplier, excess emitter resistance, beta, pin capacitance
    parameter real eta = 1 from (0:inf);
    parameter real eta_tc1 = 0, eta_tc2 = 0;
    parameter real rex = 5 from [0:inf);
    parameter real rex_tc1 = 0, rex_tc2 = 0;
    parameter real beta = 800 from (0:inf);
    parameter real beta_tc1 = 0, beta_tc2 = 0;
    parameter real cin = 30e-15 from [0:inf);
    parameter real cin_tc1 = 0, cin_tc2 = 0;

    // diode-signal loop: ohmic emitter resistance per side of D and QS (design review DR1)
    parameter real rdl = 2 from [0:inf);
    parameter real rdl_tc1 = 0, rdl_tc2 = 0;
    parameter real rsl = 2 from [0:inf);
    parameter real rsl_tc1 = 0, rsl_tc2 = 0;

    // poles and the zero: degeneration capacitance, diode node, output node
    parameter real ce = 175e-15 from [0:inf);
    parameter real ce_tc1 = 0, ce_tc2 = 0;
    parameter real cd = 330e-15 from [0:inf);
    parameter real cd_tc1 = 0, cd_tc2 = 0;
    // neutralisation: the dummies' junctions from the in-phase output into the diode node,
    // net of the signal pair's own collector-base capacitance, so of either sign
    parameter real cn = 8e-15;
    parameter real cn_tc1 = 0, cn_tc2 = 0;
    parameter real cout = 105e-15 from [0:inf);
    parameter real cout_tc1 = 0, cout_tc2 = 0;
    parameter real gout = 0;
    parameter real gout_tc1 = 0, gout_tc2 = 0;

    // followers
    parameter real itail = 2e-3 from (0:inf);
    parameter real itail_tc1 = 0, itail_tc2 = 0;
    parameter real vbef = 0.88 from (0:inf);
    parameter real vbef_tc1 = 0, vbef_tc2 = 0;
    parameter real ref = 19 from [0:inf);
    parameter real ref_tc1 = 0, ref_tc2 = 0;
    parameter real gt = 1e-4 from [0:inf);
    parameter real gt_tc1 = 0, gt_tc2 = 0;
    parameter real vout0 = 0.91;
    parameter real vout0_tc1 = 0, vout0_tc2 = 0;
    parameter real cof = 60e-15 from [0:inf);
    parameter real cof_tc1 = 0, cof_tc2 = 0;

    parameter real tnom = 300.15 from (0:inf);

    // the register's states are volts from 0 to 1 on 1 kS, so that a simulator's shunt
    // from every node (sign-off's rshunt, 1 nS) leaves a held code for seconds
    localparam real gstate = 1e3;

    real dt, vt, b0, b1, b2, b3, master_open, slave_open, reset, rest, k;
    real scale, ie, ib, ix, rs, ir, gd, gs, is, vbe, iep, ien;
    real r_l, r_deg, i_f, v_bef, r_ef, bf, vcrit, vbep, vben;

    analog begin
        dt = $temperature - tnom;
        vt = `P_K*$temperature/`P_Q;

        // code: each G pin against half of DVDD
        b0 = 0.5*(1 + tanh((V(g0, gnd) - 0.5*V(dvdd, gnd))/vsharp));
        b1 = 0.5*(1 + tanh((V(g1, gnd) - 0.5*V(dvdd, gnd))/vsharp));
        b2 = 0.5*(1 + tanh((V(g2, gnd) - 0.5*V(dvdd, gnd))/vsharp));
        b3 = 0.5*(1 + tanh((V(g3, gnd) - 0.5*V(dvdd, gnd))/vsharp));

        // LD opens the master below 40 % of DVDD and the slave above 60 %, so that the two
        // are never open together and the master cannot move while the slave closes
        master_open = 0.5*(1 - tanh((V(ld, gnd) - 0.4*V(dvdd, gnd))/vsharp));
        slave_open = 0.5*(1 + tanh((V(ld, gnd) - 0.6*V(dvdd, gnd))/vsharp));
        reset = 0.5*(1 - tanh((V(dvdd, gnd) - vpor)/vsharp));

        // the operating point (time 0) is the register at rest: the code on G with LD high,
        // code 0 with LD low, as after the power-on reset
        rest = $abstime > 0 ? 0 : 1;

        // master: V(m) tracks G while LD is low and holds while it is high
        I(m0) <+ gstate*(ddt(tld*V(m0)) + (master_open + rest)*(V(m0) - b0));
        I(m1) <+ gstate*(ddt(tld*V(m1)) + (master_open + rest)*(V(m1) - b1));
        I(m2) <+ gstate*(ddt(tld*V(m2)) + (master_open + rest)*(V(m2) - b2));
        I(m3) <+ gstate*(ddt(tld*V(m3)) + (master_open + rest)*(V(m3) - b3));

        // slave: V(s) tracks the master while LD is high and holds while it is low, so the
        // code is taken on LD's rising edge; the reset clears it while DVDD is low
        I(s0) <+ gstate*(ddt(tld*V(s0)) + (1 - reset)*slave_open*(V(s0) - V(m0))
            + (reset + rest*(1 - slave_open))*V(s0));
        I(s1) <+ gstate*(ddt(tld*V(s1)) + (1 - reset)*slave_open*(V(s1) - V(m1))
            + (reset + rest*(1 - slave_open))*V(s1));
        I(s2) <+ gstate*(ddt(tld*V(s2)) + (1 - reset)*slave_open*(V(s2) - V(m2))
            + (reset + rest*(1 - slave_open))*V(s2));
        I(s3) <+ gstate*(ddt(tld*V(s3)) + (1 - reset)*slave_open*(V(s3) - V(m3))
            + (reset + rest*(1 - slave_open))*V(s3));

        // units steered at the register's code, the table interpolated between its entries
        k = `MIX(V(s3),
                `MIX(V(s2), `MIX(V(s1), `MIX(V(s0), k0, k1), `MIX(V(s0), k2, k3)),
                            `MIX(V(s1), `MIX(V(s0), k4, k5), `MIX(V(s0), k6, k7))),
                `MIX(V(s2), `MIX(V(s1), `MIX(V(s0), k8, k9), `MIX(V(s0), k10, k11)),
                            `MIX(V(s1), `MIX(V(s0), k12, k13), `MIX(V(s0), k14, k15))));

        // tail currents: units of the converter, scaled by IREF; the floor keeps re finite
        // while the solver starts from zero volts
        I(iref, gnd) <+ V(iref, gnd)/riref;
        scale = max(V(iref, gnd)/(riref*iref0), 0.01);
        ie = (ne + k)*`TC(iue, iue_tc1, iue_tc2)*scale;
        ib = (nb - k)*`TC(iub, iub_tc1, iub_tc2)*scale;
        ix = ib;
        bf = `TC(beta, beta_tc1, beta_tc2);

        // input pair: V(e) is the emitter difference across rdeg || ce, re = 2 VT/IB per
        // side, and each side's current stays within its IB/2 tail (tanh)
        r_deg = `TC(rdeg, rdeg_tc1, rdeg_tc2);
        rs = `TC(eta, eta_tc1, eta_tc2)*2*vt/ib + `TC(rex, rex_tc1, rex_tc2);
        ir = 0.5*ib*tanh((V(inp, inn) - V(e))/(rs*ib));
        I(e) <+ V(e)/r_deg + ddt(`TC(ce, ce_tc1, ce_tc2)*V(e)) - ir;
        I(inp, gnd) <+ (0.5*ib + ir)/(bf + 1) + ddt(`TC(cin, cin_tc1, cin_tc2)*V(inp, gnd));
        I(inn, gnd) <+ (0.5*ib - ir)/(bf + 1) + ddt(`TC(cin, cin_tc1, cin_tc2)*V(inn, gnd));

        // diode pair and signal pair: V(d) is the diode-node difference; the current gain is
        // (VT/ID + rD)/(VT/IS + rS) with ID = IB/2 and IS = IE/2 per side
        gd = 1/(2*vt/ib + `TC(rdl, rdl_tc1, rdl_tc2));
        gs = 1/(2*vt/ie + `TC(rsl, rsl_tc1, rsl_tc2));
        I(d) <+ gd*V(d) + ddt(`TC(cd, cd_tc1, cd_tc2)*V(d)) - 2*ir;
        I(d) <+ -ddt((cn + cn_tc1*dt + cn_tc2*dt*dt)*V(op, on));
        is = gs*V(d);

        // loads, quad and balance pair (IE + IX at every code), output nodes
        r_l = `TC(rl, rl_tc1, rl_tc2);
        I(vcc, op) <+ V(vcc, op)/r_l;
        I(vcc, on) <+ V(vcc, on)/r_l;
        I(op, gnd) <+ 0.5*(ie + ix - is) + ddt(`TC(cout, cout_tc1, cout_tc2)*V(op, gnd));
        I(on, gnd) <+ 0.5*(ie + ix + is) + ddt(`TC(cout, cout_tc1, cout_tc2)*V(on, gnd));
        I(op, on) <+ 0.5*(gout + gout_tc1*dt + gout_tc2*dt*dt)*V(op, on);

        // differential clamps K1 and K2 (Nx=1, half a follower's Is)
        i_f = `TC(itail, itail_tc1, itail_tc2);
        v_bef = `TC(vbef, vbef_tc1, vbef_tc2);
        I(op, on) <+ 0.5*i_f*(limexp((V(op, on) - v_bef)/vt) - limexp((V(on, op) - v_bef)/vt));

        // followers: VBE behind the emitter resistance, tails with their output conductance;
        // the junctions are limited as the solver steps (pnjlim), since from zero volts the
        // exponential left the first Newton steps singular
        r_ef = `TC(ref, ref_tc1, ref_tc2);
        vbe = v_bef - i_f*r_ef;
        vcrit = vbe + vt*ln(vt/(sqrt(2)*i_f));
        vbep = $limit(V(op, ep), "pnjlim", vt, vcrit);
        vben = $limit(V(on, en), "pnjlim", vt, vcrit);
        iep = i_f*exp((vbep - vbe)/vt);
        ien = i_f*exp((vben - vbe)/vt);
        I(vcc, ep) <+ iep*bf/(bf + 1);
        I(op, ep) <+ iep/(bf + 1);
        I(vcc, en) <+ ien*bf/(bf + 1);
        I(on, en) <+ ien/(bf + 1);
        I(ep, outp) <+ V(ep, outp)/r_ef;
        I(en, outn) <+ V(en, outn)/r_ef;
        I(outp, gnd) <+ i_f + `TC(gt, gt_tc1, gt_tc2)*(V(outp, gnd) - `TC(vout0, vout0_tc1, vout0_tc2))
            + ddt(`TC(cof, cof_tc1, cof_tc2)*V(outp, gnd));
        I(outn, gnd) <+ i_f + `TC(gt, gt_tc1, gt_tc2)*(V(outn, gnd) - `TC(vout0, vout0_tc1, vout0_tc2))
            + ddt(`TC(cof, cof_tc1, cof_tc2)*V(outn, gnd));
    end
endmodule
