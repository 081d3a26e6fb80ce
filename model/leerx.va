// -----------------------------------------------------------------------------
// leerx.va    behavioural model of the leerx front-end
// -----------------------------------------------------------------------------

// The symbols follow the interferer-reflecting loop analysis of "Field-
// Programmable LNAs With Interferer-Reflecting Loop for Input Linearity
// Enhancement" (IEEE JSSC 2015), Section III. Each path of the LNA core has
// the memoryless third-order characteristic of Section III-D-1, written as
// f(x) = x - k3 x^3 (so alpha3 = -k3 alpha1), ahead of its linear poles. The
// feedback buffer is the transconductor gm of Section III-D-2 with its own
// third-order term, beside an output conductance go = 1/Ro with one. The
// notch is the board coil with the bank, and R_S is Rser.
//
// Frequency-dependent admittances are written as
//     Y(s) = g + s c + a1/(1 + s t1) + a2/(1 + s t2),
// each first-order term on an internal node that holds the driving voltage
// through its pole. Static pins (lp, loop_en, bank) are read against vdd/2.

`include "disciplines.vams"
`include "constants.vams"

// =============================================================================
// LNA core
// =============================================================================

// rfin sees Yin(s), plus Yrev(s) v(outn) where loading outn moves the input
// admittance. Each output is a Norton source gm H(s) f(v(rfin)) with
//     H(s) = (1 + s tz) / ((1 + s tp)(1 + s tq)(1 + s a1 + s^2 a2))
// and its own output admittance. gm is the value at DC, which can lie well
// below the in-band one where the fit places a pole and zero below 50 MHz.
// The CS path drives outp and the CG path, with gain g towards outn, is
// inverting. ga_scale scales the CG transconductance, and gin_scale adds a
// flat conductance so that the real part of Yin at 915 MHz (gin) is scaled.
// cg_pole_scale moves every pole and the zero of the CG path up in
// frequency by its value, so H(s) becomes H(s/cg_pole_scale). The CG gm is
// rescaled so that |gm H| at 915 MHz, and with it g a, stays as fitted.

module leerx_core(rfin, outp, outn, lp, vdd, vss);
    inout rfin, outp, outn, lp, vdd, vss;
    electrical rfin, outp, outn, lp, vdd, vss;
    electrical yin1, yin2, rev1, rev2, ycs1, ycs2, ycg1, ycg2;
    electrical cs_p, cs_r, cs_q1, cs_q2, cg_p, cg_r, cg_q1, cg_q2;

    // derivative state scale, s
    parameter real tscale = 1e-9 from (0:inf);

    // knobs
    parameter real ga_scale      = 1.0 from [0:inf);
    parameter real gin_scale     = 1.0 from [0:inf);
    parameter real cg_pole_scale = 1.0 from (0:inf);

    // input admittance and reverse term
    parameter real yin_g_fr  = 0.0, yin_c_fr  = 0.0, yin_a1_fr  = 0.0, yin_a2_fr  = 0.0;
    parameter real yin_t1_fr = 1e-12 from [0:inf), yin_t2_fr = 1e-12 from [0:inf);
    parameter real yin_g_lp  = 0.0, yin_c_lp  = 0.0, yin_a1_lp  = 0.0, yin_a2_lp  = 0.0;
    parameter real yin_t1_lp = 1e-12 from [0:inf), yin_t2_lp = 1e-12 from [0:inf);
    parameter real gin_fr    = 0.0, gin_lp    = 0.0;
    parameter real yrev_g_fr  = 0.0, yrev_c_fr  = 0.0, yrev_a1_fr  = 0.0, yrev_a2_fr  = 0.0;
    parameter real yrev_t1_fr = 1e-12 from [0:inf), yrev_t2_fr = 1e-12 from [0:inf);
    parameter real yrev_g_lp  = 0.0, yrev_c_lp  = 0.0, yrev_a1_lp  = 0.0, yrev_a2_lp  = 0.0;
    parameter real yrev_t1_lp = 1e-12 from [0:inf), yrev_t2_lp = 1e-12 from [0:inf);

    // CS path to outp
    parameter real cs_gm_fr = 0.0, cs_k3_fr = 0.0;
    parameter real cs_tz_fr = 0.0, cs_tp_fr = 0.0 from [0:inf), cs_tq_fr = 0.0 from [0:inf);
    parameter real cs_a1_fr = 0.0 from [0:inf), cs_a2_fr = 0.0 from [0:inf);
    parameter real cs_gm_lp = 0.0, cs_k3_lp = 0.0;
    parameter real cs_tz_lp = 0.0, cs_tp_lp = 0.0 from [0:inf), cs_tq_lp = 0.0 from [0:inf);
    parameter real cs_a1_lp = 0.0 from [0:inf), cs_a2_lp = 0.0 from [0:inf);
    parameter real ycs_g_fr  = 0.0, ycs_c_fr  = 0.0, ycs_a1_fr  = 0.0, ycs_a2_fr  = 0.0;
    parameter real ycs_t1_fr = 1e-12 from [0:inf), ycs_t2_fr = 1e-12 from [0:inf);
    parameter real ycs_g_lp  = 0.0, ycs_c_lp  = 0.0, ycs_a1_lp  = 0.0, ycs_a2_lp  = 0.0;
    parameter real ycs_t1_lp = 1e-12 from [0:inf), ycs_t2_lp = 1e-12 from [0:inf);

    // CG path to outn
    parameter real cg_gm_fr = 0.0, cg_k3_fr = 0.0;
    parameter real cg_tz_fr = 0.0, cg_tp_fr = 0.0 from [0:inf), cg_tq_fr = 0.0 from [0:inf);
    parameter real cg_a1_fr = 0.0 from [0:inf), cg_a2_fr = 0.0 from [0:inf);
    parameter real cg_gm_lp = 0.0, cg_k3_lp = 0.0;
    parameter real cg_tz_lp = 0.0, cg_tp_lp = 0.0 from [0:inf), cg_tq_lp = 0.0 from [0:inf);
    parameter real cg_a1_lp = 0.0 from [0:inf), cg_a2_lp = 0.0 from [0:inf);
    parameter real ycg_g_fr  = 0.0, ycg_c_fr  = 0.0, ycg_a1_fr  = 0.0, ycg_a2_fr  = 0.0;
    parameter real ycg_t1_fr = 1e-12 from [0:inf), ycg_t2_fr = 1e-12 from [0:inf);
    parameter real ycg_g_lp  = 0.0, ycg_c_lp  = 0.0, ycg_a1_lp  = 0.0, ycg_a2_lp  = 0.0;
    parameter real ycg_t1_lp = 1e-12 from [0:inf), ycg_t2_lp = 1e-12 from [0:inf);

    real lowpower, x, vp, vn;
    real yin_g, yin_c, yin_a1, yin_a2, yin_t1, yin_t2, gin;
    real yrev_g, yrev_c, yrev_a1, yrev_a2, yrev_t1, yrev_t2;
    real cs_gm, cs_k3, cs_tz, cs_tp, cs_tq, cs_a1, cs_a2;
    real ycs_g, ycs_c, ycs_a1, ycs_a2, ycs_t1, ycs_t2;
    real cg_gm, cg_k3, cg_tz, cg_tp, cg_tq, cg_a1, cg_a2;
    real ycg_g, ycg_c, ycg_a1, ycg_a2, ycg_t1, ycg_t2;
    real f_cs, f_cg;
    real w_channel, cg_kept;

    // |H(j w)| of the path cascade
    analog function real cascade_gain;
        input tz, tp, tq, a1, a2, w;
        real tz, tp, tq, a1, a2, w;
        begin
            cascade_gain = sqrt((1.0 + (w * tz) * (w * tz))
                                / ((1.0 + (w * tp) * (w * tp)) * (1.0 + (w * tq) * (w * tq))
                                   * ((1.0 - w * w * a2) * (1.0 - w * w * a2) + (w * a1) * (w * a1))));
        end
    endfunction

    analog begin
        // range
        lowpower = V(lp, vss) > 0.5 * V(vdd, vss);

        yin_g  = lowpower ? yin_g_lp  : yin_g_fr;
        yin_c  = lowpower ? yin_c_lp  : yin_c_fr;
        yin_a1 = lowpower ? yin_a1_lp : yin_a1_fr;
        yin_a2 = lowpower ? yin_a2_lp : yin_a2_fr;
        yin_t1 = lowpower ? yin_t1_lp : yin_t1_fr;
        yin_t2 = lowpower ? yin_t2_lp : yin_t2_fr;
        gin    = lowpower ? gin_lp    : gin_fr;

        yrev_g  = lowpower ? yrev_g_lp  : yrev_g_fr;
        yrev_c  = lowpower ? yrev_c_lp  : yrev_c_fr;
        yrev_a1 = lowpower ? yrev_a1_lp : yrev_a1_fr;
        yrev_a2 = lowpower ? yrev_a2_lp : yrev_a2_fr;
        yrev_t1 = lowpower ? yrev_t1_lp : yrev_t1_fr;
        yrev_t2 = lowpower ? yrev_t2_lp : yrev_t2_fr;

        cs_gm = lowpower ? cs_gm_lp : cs_gm_fr;
        cs_k3 = lowpower ? cs_k3_lp : cs_k3_fr;
        cs_tz = lowpower ? cs_tz_lp : cs_tz_fr;
        cs_tp = lowpower ? cs_tp_lp : cs_tp_fr;
        cs_tq = lowpower ? cs_tq_lp : cs_tq_fr;
        cs_a1 = lowpower ? cs_a1_lp : cs_a1_fr;
        cs_a2 = lowpower ? cs_a2_lp : cs_a2_fr;
        ycs_g  = lowpower ? ycs_g_lp  : ycs_g_fr;
        ycs_c  = lowpower ? ycs_c_lp  : ycs_c_fr;
        ycs_a1 = lowpower ? ycs_a1_lp : ycs_a1_fr;
        ycs_a2 = lowpower ? ycs_a2_lp : ycs_a2_fr;
        ycs_t1 = lowpower ? ycs_t1_lp : ycs_t1_fr;
        ycs_t2 = lowpower ? ycs_t2_lp : ycs_t2_fr;

        cg_gm = ga_scale * (lowpower ? cg_gm_lp : cg_gm_fr);
        cg_k3 = lowpower ? cg_k3_lp : cg_k3_fr;
        cg_tz = lowpower ? cg_tz_lp : cg_tz_fr;
        cg_tp = lowpower ? cg_tp_lp : cg_tp_fr;
        cg_tq = lowpower ? cg_tq_lp : cg_tq_fr;
        cg_a1 = lowpower ? cg_a1_lp : cg_a1_fr;
        cg_a2 = lowpower ? cg_a2_lp : cg_a2_fr;

        // CG path sped up at its 915 MHz gain
        if (cg_pole_scale != 1.0) begin
            w_channel = 2.0 * `M_PI * 915e6;
            cg_kept   = cascade_gain(cg_tz, cg_tp, cg_tq, cg_a1, cg_a2, w_channel);
            cg_tz = cg_tz / cg_pole_scale;
            cg_tp = cg_tp / cg_pole_scale;
            cg_tq = cg_tq / cg_pole_scale;
            cg_a1 = cg_a1 / cg_pole_scale;
            cg_a2 = cg_a2 / (cg_pole_scale * cg_pole_scale);
            cg_gm = cg_gm * cg_kept / cascade_gain(cg_tz, cg_tp, cg_tq, cg_a1, cg_a2, w_channel);
        end

        ycg_g  = lowpower ? ycg_g_lp  : ycg_g_fr;
        ycg_c  = lowpower ? ycg_c_lp  : ycg_c_fr;
        ycg_a1 = lowpower ? ycg_a1_lp : ycg_a1_fr;
        ycg_a2 = lowpower ? ycg_a2_lp : ycg_a2_fr;
        ycg_t1 = lowpower ? ycg_t1_lp : ycg_t1_fr;
        ycg_t2 = lowpower ? ycg_t2_lp : ycg_t2_fr;

        x  = V(rfin, vss);
        vp = V(outp, vss);
        vn = V(outn, vss);

        // input admittance, with the knob as a flat conductance
        I(yin1, vss) <+ V(yin1, vss) - x + ddt(yin_t1 * V(yin1, vss));
        I(yin2, vss) <+ V(yin2, vss) - x + ddt(yin_t2 * V(yin2, vss));
        I(rfin, vss) <+ yin_g * x + ddt(yin_c * x) + yin_a1 * V(yin1, vss) + yin_a2 * V(yin2, vss);
        I(rfin, vss) <+ (gin_scale - 1.0) * gin * x;

        // reverse term from outn
        I(rev1, vss) <+ V(rev1, vss) - vn + ddt(yrev_t1 * V(rev1, vss));
        I(rev2, vss) <+ V(rev2, vss) - vn + ddt(yrev_t2 * V(rev2, vss));
        I(rfin, vss) <+ yrev_g * vn + ddt(yrev_c * vn) + yrev_a1 * V(rev1, vss) + yrev_a2 * V(rev2, vss);

        // memoryless cubic of each path
        f_cs = x - cs_k3 * x * x * x;
        f_cg = x - cg_k3 * x * x * x;

        // CS path poles and zero
        I(cs_p, vss)  <+ V(cs_p, vss) - f_cs + ddt(cs_tp * V(cs_p, vss));
        I(cs_r, vss)  <+ V(cs_r, vss) - V(cs_p, vss) + ddt(cs_tq * V(cs_r, vss));
        I(cs_q1, vss) <+ ddt(tscale * V(cs_q1, vss)) - V(cs_q2, vss);
        I(cs_q2, vss) <+ ddt(cs_a2 / tscale * V(cs_q2, vss)) + cs_a1 / tscale * V(cs_q2, vss)
                         + V(cs_q1, vss) - V(cs_r, vss);
        I(outp, vss)  <+ -cs_gm * (V(cs_q1, vss) + cs_tz / tscale * V(cs_q2, vss));

        // CS output admittance
        I(ycs1, vss) <+ V(ycs1, vss) - vp + ddt(ycs_t1 * V(ycs1, vss));
        I(ycs2, vss) <+ V(ycs2, vss) - vp + ddt(ycs_t2 * V(ycs2, vss));
        I(outp, vss) <+ ycs_g * vp + ddt(ycs_c * vp) + ycs_a1 * V(ycs1, vss) + ycs_a2 * V(ycs2, vss);

        // CG path poles and zero, inverting
        I(cg_p, vss)  <+ V(cg_p, vss) - f_cg + ddt(cg_tp * V(cg_p, vss));
        I(cg_r, vss)  <+ V(cg_r, vss) - V(cg_p, vss) + ddt(cg_tq * V(cg_r, vss));
        I(cg_q1, vss) <+ ddt(tscale * V(cg_q1, vss)) - V(cg_q2, vss);
        I(cg_q2, vss) <+ ddt(cg_a2 / tscale * V(cg_q2, vss)) + cg_a1 / tscale * V(cg_q2, vss)
                         + V(cg_q1, vss) - V(cg_r, vss);
        I(outn, vss)  <+ cg_gm * (V(cg_q1, vss) + cg_tz / tscale * V(cg_q2, vss));

        // CG output admittance
        I(ycg1, vss) <+ V(ycg1, vss) - vn + ddt(ycg_t1 * V(ycg1, vss));
        I(ycg2, vss) <+ V(ycg2, vss) - vn + ddt(ycg_t2 * V(ycg2, vss));
        I(outn, vss) <+ ycg_g * vn + ddt(ycg_c * vn) + ycg_a1 * V(ycg1, vss) + ycg_a2 * V(ycg2, vss);
    end
endmodule

// =============================================================================
// Feedback buffer
// =============================================================================

// A two-port in admittance form for each loop_en state. With the loop on,
// the fitted two-port carries gm and go = 1/Ro (the 915 MHz values of -Y21
// and Y22), and the followers add one cubic current on their gate-source
// voltage u = v_in - beta v_out:
//     i_out = gm v_in - go v_out - gm c_gm u^3.
// It reduces to gm (v_in - c_gm v_in^3) with the output shorted and to
// -go (v_out + c_ro v_out^3) with the input shorted, where
// beta^3 = go c_ro / (-gm c_gm). Two separate cubic terms would count the
// distortion of v_in and v_out that cancels in a follower. With the loop
// off the input is the coupling capacitors held at the rails.
// ro_scale scales Ro at a fixed voltage gain gm/go, as the Thevenin buffer
// of the analysis, and loopoff_repaired takes the input off outn with the
// loop off, as a series switch would.

module leerx_buffer(in, out, en, vdd, vss);
    inout in, out, en, vdd, vss;
    electrical in, out, en, vdd, vss;
    electrical in1, in2, out1, out2;

    // knobs
    parameter real ro_scale         = 1.0 from (0:inf);
    parameter real loopoff_repaired = 0.0 from [0:1];

    parameter real gm = 0.0, go = 0.0, c_gm = 0.0, c_ro = 0.0;

    parameter real y11_g_on = 0.0, y11_c_on = 0.0, y11_a1_on = 0.0, y11_a2_on = 0.0;
    parameter real y21_g_on = 0.0, y21_c_on = 0.0, y21_a1_on = 0.0, y21_a2_on = 0.0;
    parameter real y12_g_on = 0.0, y12_c_on = 0.0, y12_a1_on = 0.0, y12_a2_on = 0.0;
    parameter real y22_g_on = 0.0, y22_c_on = 0.0, y22_a1_on = 0.0, y22_a2_on = 0.0;
    parameter real tin1_on  = 1e-12 from [0:inf), tin2_on  = 1e-12 from [0:inf);
    parameter real tout1_on = 1e-12 from [0:inf), tout2_on = 1e-12 from [0:inf);

    parameter real y11_g_off = 0.0, y11_c_off = 0.0, y11_a1_off = 0.0, y11_a2_off = 0.0;
    parameter real y21_g_off = 0.0, y21_c_off = 0.0, y21_a1_off = 0.0, y21_a2_off = 0.0;
    parameter real y12_g_off = 0.0, y12_c_off = 0.0, y12_a1_off = 0.0, y12_a2_off = 0.0;
    parameter real y22_g_off = 0.0, y22_c_off = 0.0, y22_a1_off = 0.0, y22_a2_off = 0.0;
    parameter real tin1_off  = 1e-12 from [0:inf), tin2_off  = 1e-12 from [0:inf);
    parameter real tout1_off = 1e-12 from [0:inf), tout2_off = 1e-12 from [0:inf);

    real on, joined, vi, vo, ratio, beta, u;
    real y11_g, y11_c, y11_a1, y11_a2, y21_g, y21_c, y21_a1, y21_a2;
    real y12_g, y12_c, y12_a1, y12_a2, y22_g, y22_c, y22_a1, y22_a2;
    real tin1, tin2, tout1, tout2;

    analog begin
        on = V(en, vss) > 0.5 * V(vdd, vss);
        joined = (on || loopoff_repaired < 0.5) ? 1.0 : 0.0;

        y11_g  = joined * (on ? y11_g_on  : y11_g_off);
        y11_c  = joined * (on ? y11_c_on  : y11_c_off);
        y11_a1 = joined * (on ? y11_a1_on : y11_a1_off);
        y11_a2 = joined * (on ? y11_a2_on : y11_a2_off);
        y21_g  = joined * (on ? y21_g_on  / ro_scale : y21_g_off);
        y21_c  = joined * (on ? y21_c_on             : y21_c_off);
        y21_a1 = joined * (on ? y21_a1_on / ro_scale : y21_a1_off);
        y21_a2 = joined * (on ? y21_a2_on / ro_scale : y21_a2_off);
        y12_g  = joined * (on ? y12_g_on  : y12_g_off);
        y12_c  = joined * (on ? y12_c_on  : y12_c_off);
        y12_a1 = joined * (on ? y12_a1_on : y12_a1_off);
        y12_a2 = joined * (on ? y12_a2_on : y12_a2_off);
        // output conductance
        y22_g  = (on ? y22_g_on  / ro_scale : y22_g_off);
        y22_c  = (on ? y22_c_on             : y22_c_off);
        y22_a1 = (on ? y22_a1_on / ro_scale : y22_a1_off);
        y22_a2 = (on ? y22_a2_on / ro_scale : y22_a2_off);
        tin1  = on ? tin1_on  : tin1_off;
        tin2  = on ? tin2_on  : tin2_off;
        tout1 = on ? tout1_on : tout1_off;
        tout2 = on ? tout2_on : tout2_off;

        vi = V(in, vss);
        vo = V(out, vss);

        // follower control voltage
        ratio = (gm * c_gm != 0.0) ? go * c_ro / (-gm * c_gm) : 0.0;
        beta  = (ratio > 0.0) ? pow(ratio, 1.0 / 3.0) : go / max(gm, 1e-12);
        u     = vi - beta * vo;

        // poles of the driving voltages
        I(in1, vss)  <+ V(in1, vss)  - vi + ddt(tin1  * V(in1, vss));
        I(in2, vss)  <+ V(in2, vss)  - vi + ddt(tin2  * V(in2, vss));
        I(out1, vss) <+ V(out1, vss) - vo + ddt(tout1 * V(out1, vss));
        I(out2, vss) <+ V(out2, vss) - vo + ddt(tout2 * V(out2, vss));

        // two-port
        I(in, vss)  <+ y11_g * vi + ddt(y11_c * vi) + y11_a1 * V(in1, vss) + y11_a2 * V(in2, vss);
        I(in, vss)  <+ y12_g * vo + ddt(y12_c * vo) + y12_a1 * V(out1, vss) + y12_a2 * V(out2, vss);
        I(out, vss) <+ y21_g * vi + ddt(y21_c * vi) + y21_a1 * V(in1, vss) + y21_a2 * V(in2, vss);
        I(out, vss) <+ y22_g * vo + ddt(y22_c * vo) + y22_a1 * V(out1, vss) + y22_a2 * V(out2, vss);

        // cubic term of the followers, loop on only
        if (on)
            I(out, vss) <+ gm / ro_scale * c_gm * u * u * u;
    end
endmodule

// =============================================================================
// Notch bank
// =============================================================================

// A pi of three elements, series (tka to rfin), tka shunt and rfin shunt,
// each C in series with R. C and the loss R C^2 are a value at code 0 plus
// one step for each bit set. The element current is s C v_C, where v_C is
// the element voltage through the pole R C.

module leerx_bank(tka, rfin, b3, b2, b1, b0, vdd, vss);
    inout tka, rfin, b3, b2, b1, b0, vdd, vss;
    electrical tka, rfin, b3, b2, b1, b0, vdd, vss;
    electrical ns, nt, nr;

    parameter real cs_0 = 0.0, cs_b3 = 0.0, cs_b2 = 0.0, cs_b1 = 0.0, cs_b0 = 0.0;
    parameter real ks_0 = 0.0, ks_b3 = 0.0, ks_b2 = 0.0, ks_b1 = 0.0, ks_b0 = 0.0;
    parameter real ct_0 = 0.0, ct_b3 = 0.0, ct_b2 = 0.0, ct_b1 = 0.0, ct_b0 = 0.0;
    parameter real kt_0 = 0.0, kt_b3 = 0.0, kt_b2 = 0.0, kt_b1 = 0.0, kt_b0 = 0.0;
    parameter real cr_0 = 0.0, cr_b3 = 0.0, cr_b2 = 0.0, cr_b1 = 0.0, cr_b0 = 0.0;
    parameter real kr_0 = 0.0, kr_b3 = 0.0, kr_b2 = 0.0, kr_b1 = 0.0, kr_b0 = 0.0;

    real half, d3, d2, d1, d0;
    real c_s, c_t, c_r, tau_s, tau_t, tau_r;

    analog begin
        half = 0.5 * V(vdd, vss);
        d3 = V(b3, vss) > half;
        d2 = V(b2, vss) > half;
        d1 = V(b1, vss) > half;
        d0 = V(b0, vss) > half;

        c_s = cs_0 + d3 * cs_b3 + d2 * cs_b2 + d1 * cs_b1 + d0 * cs_b0;
        c_t = ct_0 + d3 * ct_b3 + d2 * ct_b2 + d1 * ct_b1 + d0 * ct_b0;
        c_r = cr_0 + d3 * cr_b3 + d2 * cr_b2 + d1 * cr_b1 + d0 * cr_b0;

        // R C = (R C^2) / C
        tau_s = max(ks_0 + d3 * ks_b3 + d2 * ks_b2 + d1 * ks_b1 + d0 * ks_b0, 0.0) / max(c_s, 1e-18);
        tau_t = max(kt_0 + d3 * kt_b3 + d2 * kt_b2 + d1 * kt_b1 + d0 * kt_b0, 0.0) / max(c_t, 1e-18);
        tau_r = max(kr_0 + d3 * kr_b3 + d2 * kr_b2 + d1 * kr_b1 + d0 * kr_b0, 0.0) / max(c_r, 1e-18);

        // series element
        I(ns, vss)   <+ V(ns, vss) - V(tka, rfin) + ddt(tau_s * V(ns, vss));
        I(tka, rfin) <+ ddt(c_s * V(ns, vss));

        // tka shunt
        I(nt, vss)   <+ V(nt, vss) - V(tka, vss) + ddt(tau_t * V(nt, vss));
        I(tka, vss)  <+ ddt(c_t * V(nt, vss));

        // rfin shunt
        I(nr, vss)   <+ V(nr, vss) - V(rfin, vss) + ddt(tau_r * V(nr, vss));
        I(rfin, vss) <+ ddt(c_r * V(nr, vss));
    end
endmodule
