// ============================================================================
// chevlo.va : behavioural model of the Chevlo regulator
// ============================================================================
// The parameters belong to one corner and come from model/bench.py, which
// fits them to block runs at that corner. The thermal voltage is a
// parameter of that corner too, so the simulator's temperature is not used.
// RANGE and TRIM4 to TRIM0 are static pins: RANGE selects the parameter set
// of a range and TRIM the divider's tap, and neither is meant to switch
// during a run faster than the loop settles. READY has no start-up of its
// own: it follows VIN once VIN passes vready.

`include "constants.vams"
`include "disciplines.vams"

module chevlo(VIN, VSS, VREF, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, READY);
    inout VIN, VSS, VREF, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, READY;
    electrical VIN, VSS, VREF, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, READY;
    electrical GATE, FB, TAP, SDN, SUP, DDN, DUP, YDN, YUP, HDN, HUP, SNK;

    // --- Corner -------------------------------------------------------------------
    parameter real ut = 0.025852 from (0:inf);

    // --- Pass array, high and low range -----------------------------------------------
    parameter real hi_p0 = 0.0, hi_p1 = 0.0, hi_p2 = 0.0, hi_p3 = 0.0;
    parameter real hi_p4 = 0.0, hi_p5 = 0.0, hi_p6 = -7.0;
    parameter real hi_k0 = 0.4, hi_k1 = 0.0, hi_a = 0.6, hi_b = 0.09, hi_vt = 0.6;
    parameter real lo_p0 = 0.0, lo_p1 = 0.0, lo_p2 = 0.0, lo_p3 = 0.0;
    parameter real lo_p4 = 0.0, lo_p5 = 0.0, lo_p6 = -9.0;
    parameter real lo_k0 = 0.4, lo_k1 = 0.0, lo_a = 0.6, lo_b = 0.09, lo_vt = 0.6;
    parameter real hi_cg0 = 4e-12, hi_cg1 = 1e-12, hi_cgv = 0.8, hi_cgw = 0.2;
    parameter real lo_cg0 = 0.5e-12, lo_cg1 = 0.1e-12, lo_cgv = 0.8, lo_cgw = 0.2;
    parameter real hi_cgd = 0.1e-12, lo_cgd = 0.02e-12, cdb = 0.7e-12;

    // --- Amplifier: ln gm, ln Isrc and ln Isnk quadratic in ln(Ip / 1 mA) -------------------
    parameter real hi_gm0 = -8.5, hi_gm1 = 0.5, hi_gm2 = 0.0;
    parameter real hi_isrc0 = -12.8, hi_isrc1 = 0.3, hi_isrc2 = 0.0;
    parameter real hi_isnk0 = -12.8, hi_isnk1 = 0.3, hi_isnk2 = 0.0;
    parameter real lo_gm0 = -10.0, lo_gm1 = 0.3, lo_gm2 = 0.0;
    parameter real lo_isrc0 = -14.0, lo_isrc1 = 0.2, lo_isrc2 = 0.0;
    parameter real lo_isnk0 = -14.0, lo_isnk1 = 0.2, lo_isnk2 = 0.0;
    parameter real hi_vos = 0.0, lo_vos = 0.0, amp_lmin = -9.0, amp_lmax = 3.5;
    parameter real hi_go0 = 1e-8, hi_go1 = 1e-5, lo_go0 = 1e-8, lo_go1 = 1e-5;
    parameter real hi_vg0 = 0.9, lo_vg0 = 0.9;
    parameter real cin = 1e-12, cout = 0.2e-12;

    // --- Booster, pull-down half (d) and pull-up half (u), high and low range ------------------
    parameter real hi_d_cs = 2.4e-12, hi_d_cx = 0.3e-12, hi_d_ks = 5e-6, hi_d_i0 = 4e-6, hi_d_idz = 10e-6;
    parameter real hi_d_cy = 0.2e-12, hi_d_ko = 150e-6, hi_d_vto = 0.45, hi_d_m = 15.0;
    parameter real hi_d_a = 4.0, hi_d_cd = 0.2e-12, hi_d_vst = 0.3;
    parameter real hi_u_cs = 4.3e-12, hi_u_cx = 0.3e-12, hi_u_ks = 5e-6, hi_u_i0 = 4e-6, hi_u_idz = 10e-6;
    parameter real hi_u_cy = 0.2e-12, hi_u_ko = 150e-6, hi_u_vto = 0.45, hi_u_m = 4.0;
    parameter real hi_u_a = 4.0, hi_u_cd = 0.2e-12, hi_u_vst = 0.3;
    parameter real lo_d_cs = 2.4e-12, lo_d_cx = 0.3e-12, lo_d_ks = 5e-6, lo_d_i0 = 0.8e-6, lo_d_idz = 2.8e-6;
    parameter real lo_d_cy = 0.2e-12, lo_d_ko = 150e-6, lo_d_vto = 0.45, lo_d_m = 15.0;
    parameter real lo_d_a = 4.0, lo_d_cd = 0.2e-12, lo_d_vst = 0.3;
    parameter real lo_u_cs = 4.3e-12, lo_u_cx = 0.3e-12, lo_u_ks = 5e-6, lo_u_i0 = 0.8e-6, lo_u_idz = 2e-6;
    parameter real lo_u_cy = 0.2e-12, lo_u_ko = 150e-6, lo_u_vto = 0.45, lo_u_m = 4.0;
    parameter real lo_u_a = 4.0, lo_u_cd = 0.2e-12, lo_u_vst = 0.3;

    // --- Hold-off, both ranges: each half's hold node, discharged by the other half --------------
    parameter real d_ch = 40e-15, d_kh = 5e-6, d_kc = 0.1e-6, d_vh = 0.45, d_rh = 1.0, d_irec = 0.4e-6;
    parameter real u_ch = 40e-15, u_kh = 5e-6, u_kc = 0.1e-6, u_vh = 0.45, u_rh = 1.0, u_irec = 0.4e-6;

    // --- Output sink, high and low range ----------------------------------------------------------
    parameter real hi_sink_c = 0.3e-12, hi_sink_kd = 2e-6, hi_sink_vt = 0.5, hi_sink_ib = 20e-6;
    parameter real hi_sink_iz = 1e-6, hi_sink_n = 60.0, hi_sink_rd = 1.0, hi_sink_rk = 2.0;
    parameter real lo_sink_c = 0.3e-12, lo_sink_kd = 2e-6, lo_sink_vt = 0.5, lo_sink_ib = 4e-6;
    parameter real lo_sink_iz = 1e-6, lo_sink_n = 60.0, lo_sink_rd = 1.0, lo_sink_rk = 2.0;

    // --- Bound of the pull-up half: array current at which the replica trips -------------------
    parameter real hi_ibound = 264e-6 from (0:inf), lo_ibound = 33e-6 from (0:inf);

    // --- Miller capacitor, wiring and divider ------------------------------------------------
    // ru is a unit of the outer strings and rtrim a trim unit; rsw is the tap
    // tree's path to FB, and ctap the string's capacitance at the tap
    parameter real cmiller = 3.9e-12, cgate = 0.4e-12, cvout = 0.6e-12;
    parameter real ru = 25e3 from (0:inf), rtrim = 314 from (0:inf), rsw = 10e3 from (0:inf);
    parameter real cdiv = 1e-12, ctap = 0.15e-12, cfb = 0.05e-12;

    // --- Ready, not fitted ---------------------------------------------------------------------
    parameter real vready = 1.2 from (0:inf), rready = 2e3 from (0:inf);

    // --- Quiescent current, Iq0 + kq Ip ---------------------------------------------------------
    parameter real hi_iq0 = 35e-6, hi_kq = 0.013, lo_iq0 = 5e-6, lo_kq = 0.013;

    // --- Fixed shapes, as in model/fit.py ----------------------------------------------------
    localparam real pass_vc = 0.9, pass_vw = 0.4, pass_vsd0 = 0.6, pass_n = 1.35;
    localparam real pass_xlo = (0.45 - 0.9) / 0.4, pass_xhi = (1.3 - 0.9) / 0.4;
    localparam real boost_n = 1.3, boost_vsat = 0.1, bound_w = 0.1;
    localparam real amp_iref = 1e-3, amp_ifloor = 1e-7, gleak = 1e-12, gmirror = 1e-9, hold_g = 1e-9;
    localparam real pin_w = 0.02;

    // An inner node that leaves its rails meets rail_g, as a junction would
    // hold it. Where every current on a node saturates, Newton's steps from a
    // cold start would otherwise throw it kilovolts away.
    localparam real rail_g = 1e-3, rail_w = 0.015, rail_margin = 0.3, move_margin = 1.0;

    real vsg, vsd, x, xk, vsdk, vdsat, ip_hi, ip_lo, ip;
    real sel, level, gm, isrc, isnk, drive, vos, go, vg0, ia, toward_vin, toward_vss, share, amp;
    real us_d, us_u, ic_d, ic_u, id_d, id_u, out_d, out_u, vg, qg_hi, qg_lo, ibound, bound;
    real out_ub, hold_d, hold_u, swing, id_sk;
    real sink_c, sink_kd, sink_vt, sink_ib, sink_iz, sink_n, sink_rd, sink_rk;
    real d_cs, d_cx, d_ks, d_i0, d_idz, d_cy, d_ko, d_vto, d_m, d_a, d_cd, d_vst;
    real u_cs, u_cx, u_ks, u_i0, u_idz, u_cy, u_ko, u_vto, u_m, u_a, u_cd, u_vst;
    real iq, code, rabove, rbelow, ready;

    // ln(1 + exp(z)), taken as z itself where exp would overflow
    analog function real softplus;
        input z;
        real z;
        softplus = (z > 40.0) ? z : ln(1.0 + exp(z));
    endfunction

    // current that holds v inside [low, high], rail_g beyond either edge
    analog function real rail;
        input v, low, high;
        real v, low, high;
        rail = rail_g * rail_w * (softplus((v - high) / rail_w) - softplus((low - v) / rail_w));
    endfunction

    // EKV interpolation, weak to strong inversion
    analog function real ekv;
        input v, vt2;
        real v, vt2;
        ekv = pow(softplus(v / vt2), 2);
    endfunction

    // ln cosh(z), in a form that cannot overflow
    analog function real lncosh;
        input z;
        real z;
        lncosh = abs(z) + ln(1.0 + exp(-2.0 * abs(z))) - ln(2.0);
    endfunction

    // ln I of the pass array: sixth-order polynomial inside its span, its tangent
    // in ln I below it (weak inversion) and in ln I against ln x above it
    analog function real pass_ln;
        input x, xlo, xhi, p0, p1, p2, p3, p4, p5, p6;
        real x, xlo, xhi, p0, p1, p2, p3, p4, p5, p6, xc, poly, dpoly;
        begin
            xc = x;
            if (xc < xlo) xc = xlo;
            if (xc > xhi) xc = xhi;
            poly = ((((((p0 * xc + p1) * xc + p2) * xc + p3) * xc + p4) * xc + p5) * xc + p6);
            dpoly = (((((6 * p0 * xc + 5 * p1) * xc + 4 * p2) * xc + 3 * p3) * xc + 2 * p4) * xc + p5);
            if (x > xhi)
                pass_ln = poly + dpoly * ln(1.0 + (x - xhi));
            else
                pass_ln = poly + dpoly * (x - xc);
        end
    endfunction

    // 0 to 1 as a logic pin passes half its supply
    analog function real pin_high;
        input v, supply, w;
        real v, supply, w;
        pin_high = 0.5 * (1.0 + tanh((v - 0.5 * supply) / w));
    endfunction

    // v held inside [low, high] by a clamp smooth over a width w
    analog function real clamp;
        input v, low, high, w;
        real v, low, high, w;
        clamp = low + w * (softplus((v - low) / w) - softplus((v - high) / w));
    endfunction

    analog begin
        // --- Range select, a smooth step at mid-supply ---------------------------------------
        sel = pin_high(V(RANGE, VSS), V(VIN, VSS), pin_w);

        // --- Pass array ------------------------------------------------------------------------
        vsg = V(VIN, GATE);
        vsd = V(VIN, VOUT);
        x = (vsg - pass_vc) / pass_vw;

        // the drain term is held to the fitted span of x and of V_SD, so that
        // a wild Newton iterate cannot turn the array off
        xk = clamp(x, pass_xlo, pass_xhi, 0.02);
        vsdk = clamp(vsd, 0.1, 1.1, 0.01);
        vdsat = hi_a * 2 * pass_n * ut * softplus((vsg - hi_vt) / (2 * pass_n * ut)) + hi_b;
        ip_hi = limexp(pass_ln(x, pass_xlo, pass_xhi, hi_p0, hi_p1, hi_p2, hi_p3, hi_p4, hi_p5, hi_p6)
                    + (hi_k0 + hi_k1 * xk) * (vsdk - pass_vsd0)) * tanh(vsd / vdsat);
        vdsat = lo_a * 2 * pass_n * ut * softplus((vsg - lo_vt) / (2 * pass_n * ut)) + lo_b;
        ip_lo = limexp(pass_ln(x, pass_xlo, pass_xhi, lo_p0, lo_p1, lo_p2, lo_p3, lo_p4, lo_p5, lo_p6)
                    + (lo_k0 + lo_k1 * xk) * (vsdk - pass_vsd0)) * tanh(vsd / vdsat);
        ip = sel * ip_hi + (1 - sel) * ip_lo;
        I(VIN, VOUT) <+ ip;

        // gate charge c0 vsg + c1 w ln cosh((vsg - vc) / w), drain and Miller overlap
        qg_hi = hi_cg0 * vsg + hi_cg1 * hi_cgw * lncosh((vsg - hi_cgv) / hi_cgw);
        qg_lo = lo_cg0 * vsg + lo_cg1 * lo_cgw * lncosh((vsg - lo_cgv) / lo_cgw);
        I(VIN, GATE) <+ ddt(sel * qg_hi + (1 - sel) * qg_lo);
        I(GATE, VOUT) <+ ddt((sel * hi_cgd + (1 - sel) * lo_cgd) * V(GATE, VOUT));
        I(VIN, VOUT) <+ ddt(cdb * V(VIN, VOUT));

        // --- Amplifier, load-tracking bias ---------------------------------------------------
        level = clamp(ln(sqrt(ip * ip + amp_ifloor * amp_ifloor) / amp_iref), amp_lmin, amp_lmax, 0.1);
        gm = sel * exp(hi_gm0 + hi_gm1 * level + hi_gm2 * level * level)
             + (1 - sel) * exp(lo_gm0 + lo_gm1 * level + lo_gm2 * level * level);
        isrc = sel * exp(hi_isrc0 + hi_isrc1 * level + hi_isrc2 * level * level)
               + (1 - sel) * exp(lo_isrc0 + lo_isrc1 * level + lo_isrc2 * level * level);
        isnk = sel * exp(hi_isnk0 + hi_isnk1 * level + hi_isnk2 * level * level)
               + (1 - sel) * exp(lo_isnk0 + lo_isnk1 * level + lo_isnk2 * level * level);
        vos = sel * hi_vos + (1 - sel) * lo_vos;
        go = sel * (hi_go0 + hi_go1 * ip) + (1 - sel) * (lo_go0 + lo_go1 * ip);
        vg0 = sel * hi_vg0 + (1 - sel) * lo_vg0;
        drive = gm * (V(FB, VREF) - vos);
        ia = (drive > 0) ? isrc * tanh(drive / isrc) : isnk * tanh(drive / isnk);

        // output current fades within 0.1 V of the rail it drives toward, and
        // turns back beyond it, which keeps Newton's iterates off the rails
        vg = V(GATE, VSS);
        toward_vin = tanh(V(VIN, GATE) / 0.1);
        toward_vss = tanh(vg / 0.1);
        share = 0.5 * (1 + tanh(ia / 1e-9));
        amp = ia * (share * toward_vin + (1 - share) * toward_vss);
        I(VIN, GATE) <+ amp - go * (vg - vg0);
        I(GATE, VSS) <+ ddt(cout * vg);
        I(FB, VSS) <+ ddt(cin * V(FB, VSS));

        // --- Booster, both ranges -------------------------------------------------------------------
        // SDN and SUP hold the sense nodes' moves from idle, DDN and DUP the
        // diode nodes' moves; YDN and YUP the output mirror gates above VSS
        // and below VIN; HDN and HUP the hold nodes' moves from their rest
        // rails, VSS and VIN; SNK the sink's drive above VSS.

        // parameter set of the range
        d_cs = sel * hi_d_cs + (1 - sel) * lo_d_cs;
        d_cx = sel * hi_d_cx + (1 - sel) * lo_d_cx;
        d_ks = sel * hi_d_ks + (1 - sel) * lo_d_ks;
        d_i0 = sel * hi_d_i0 + (1 - sel) * lo_d_i0;
        d_idz = sel * hi_d_idz + (1 - sel) * lo_d_idz;
        d_cy = sel * hi_d_cy + (1 - sel) * lo_d_cy;
        d_ko = sel * hi_d_ko + (1 - sel) * lo_d_ko;
        d_vto = sel * hi_d_vto + (1 - sel) * lo_d_vto;
        d_m = sel * hi_d_m + (1 - sel) * lo_d_m;
        d_a = sel * hi_d_a + (1 - sel) * lo_d_a;
        d_cd = sel * hi_d_cd + (1 - sel) * lo_d_cd;
        d_vst = sel * hi_d_vst + (1 - sel) * lo_d_vst;
        u_cs = sel * hi_u_cs + (1 - sel) * lo_u_cs;
        u_cx = sel * hi_u_cx + (1 - sel) * lo_u_cx;
        u_ks = sel * hi_u_ks + (1 - sel) * lo_u_ks;
        u_i0 = sel * hi_u_i0 + (1 - sel) * lo_u_i0;
        u_idz = sel * hi_u_idz + (1 - sel) * lo_u_idz;
        u_cy = sel * hi_u_cy + (1 - sel) * lo_u_cy;
        u_ko = sel * hi_u_ko + (1 - sel) * lo_u_ko;
        u_vto = sel * hi_u_vto + (1 - sel) * lo_u_vto;
        u_m = sel * hi_u_m + (1 - sel) * lo_u_m;
        u_a = sel * hi_u_a + (1 - sel) * lo_u_a;
        u_cd = sel * hi_u_cd + (1 - sel) * lo_u_cd;
        u_vst = sel * hi_u_vst + (1 - sel) * lo_u_vst;

        us_d = 2 * boost_n * ut * ln(exp(sqrt(d_i0 / d_ks)) - 1);
        us_u = 2 * boost_n * ut * ln(exp(sqrt(u_i0 / u_ks)) - 1);

        // sense nodes held by the stage's gain up to its swing, each feeding
        // its diode node
        ic_d = d_ks * ekv(V(SDN) + d_vst * tanh(d_a * V(SDN) / d_vst) + us_d, 2 * boost_n * ut);
        ic_u = u_ks * ekv(V(SUP) + u_vst * tanh(u_a * V(SUP) / u_vst) + us_u, 2 * boost_n * ut);
        id_d = d_ks * ekv(V(DDN) + us_d, 2 * boost_n * ut);
        id_u = u_ks * ekv(V(DUP) + us_u, 2 * boost_n * ut);
        I(SDN) <+ ddt((d_cs + d_cx) * V(SDN)) + d_cs * ddt(V(VOUT, VSS)) + (ic_d - d_i0);
        I(SUP) <+ ddt((u_cs + u_cx) * V(SUP)) - u_cs * ddt(V(VOUT, VSS)) + (ic_u - u_i0);
        I(DDN) <+ ddt(d_cd * V(DDN)) - ic_d + id_d;
        I(DUP) <+ ddt(u_cd * V(DUP)) - ic_u + id_u;
        I(VOUT, VSS) <+ d_cs * ddt(V(VOUT, VSS) + V(SDN)) + u_cs * ddt(V(VOUT, VSS) - V(SUP));

        // the hold device of a half swamps its mirror gate beside the dead zone
        out_d = d_ko * ekv(V(YDN) - d_vto, 2 * boost_n * ut);
        out_u = u_ko * ekv(V(YUP) - u_vto, 2 * boost_n * ut);
        hold_d = d_kh * softplus((V(HDN) - d_vh) / (2 * boost_n * ut));
        hold_u = u_kh * softplus((V(HUP) - u_vh) / (2 * boost_n * ut));
        I(YDN) <+ ddt(d_cy * V(YDN)) - 2 * id_d + (d_idz + hold_d) * tanh(V(YDN) / boost_vsat) + out_d / d_m;
        I(YUP) <+ ddt(u_cy * V(YUP)) - 2 * id_u + (u_idz + hold_u) * tanh(V(YUP) / boost_vsat) + out_u / u_m;

        // the pull-up mirror fades as the array current falls through the
        // bound, and with it everything that it drives
        ibound = sel * hi_ibound + (1 - sel) * lo_ibound;
        bound = 0.5 * (1 + tanh(ln(sqrt(ip * ip + amp_ifloor * amp_ifloor) / ibound) / (2 * bound_w)));
        out_ub = bound * out_u;
        I(GATE, VSS) <+ out_d * toward_vss;
        I(VIN, GATE) <+ out_ub * toward_vin;

        // hold nodes, each discharged by a unit of the other half's mirror and
        // clamped by a diode; hold_g keeps a node that sits between the rails
        // from floating
        swing = V(VIN, VSS);
        I(HDN) <+ ddt(d_ch * V(HDN)) - d_rh * out_ub / u_m * tanh((swing - V(HDN)) / boost_vsat)
                  + d_irec * tanh(V(HDN) / boost_vsat) + d_kc * ekv(V(HDN) - d_vh, 2 * boost_n * ut)
                  + hold_g * V(HDN);
        I(HUP) <+ ddt(u_ch * V(HUP)) - u_rh * out_d / d_m * tanh((swing - V(HUP)) / boost_vsat)
                  + u_irec * tanh(V(HUP) / boost_vsat) + u_kc * ekv(V(HUP) - u_vh, 2 * boost_n * ut)
                  + hold_g * V(HUP);

        // --- Output sink --------------------------------------------------------------------------
        sink_c = sel * hi_sink_c + (1 - sel) * lo_sink_c;
        sink_kd = sel * hi_sink_kd + (1 - sel) * lo_sink_kd;
        sink_vt = sel * hi_sink_vt + (1 - sel) * lo_sink_vt;
        sink_ib = sel * hi_sink_ib + (1 - sel) * lo_sink_ib;
        sink_iz = sel * hi_sink_iz + (1 - sel) * lo_sink_iz;
        sink_n = sel * hi_sink_n + (1 - sel) * lo_sink_n;
        sink_rd = sel * hi_sink_rd + (1 - sel) * lo_sink_rd;
        sink_rk = sel * hi_sink_rk + (1 - sel) * lo_sink_rk;

        id_sk = sink_kd * ekv(V(SNK) - sink_vt, 2 * boost_n * ut);
        I(SNK) <+ ddt(sink_c * V(SNK)) - sink_ib * tanh(sink_rd * out_ub / u_m / sink_ib)
                  + (sink_iz + sink_rk * out_d / d_m) * tanh(V(SNK) / boost_vsat) + id_sk;
        I(VOUT, VSS) <+ sink_n * id_sk * tanh(V(VOUT, VSS) / boost_vsat);

        // --- Miller capacitor, wiring, divider ------------------------------------------------------
        I(GATE, VOUT) <+ ddt(cmiller * V(GATE, VOUT));
        I(GATE, VSS) <+ ddt(cgate * vg);
        I(VOUT, VSS) <+ ddt(cvout * V(VOUT, VSS));

        // divider tapped at the code on TRIM
        code = 16 * pin_high(V(TRIM4, VSS), V(VIN, VSS), pin_w) + 8 * pin_high(V(TRIM3, VSS), V(VIN, VSS), pin_w)
               + 4 * pin_high(V(TRIM2, VSS), V(VIN, VSS), pin_w) + 2 * pin_high(V(TRIM1, VSS), V(VIN, VSS), pin_w)
               + pin_high(V(TRIM0, VSS), V(VIN, VSS), pin_w);
        rabove = 6 * ru + code * rtrim;
        rbelow = 6 * ru + (32 - code) * rtrim;
        I(VOUT, TAP) <+ V(VOUT, TAP) / rabove;
        I(TAP, VSS) <+ V(TAP, VSS) / rbelow + ddt(ctap * V(TAP, VSS));
        I(TAP, FB) <+ V(TAP, FB) / rsw;
        I(VOUT, FB) <+ ddt(cdiv * V(VOUT, FB));
        I(FB, VSS) <+ ddt(cfb * V(FB, VSS));

        // --- Leak on the inner nodes, 1 pS, so that none floats in an operating point --------------
        I(GATE, VSS) <+ gleak * vg;
        I(FB, VSS) <+ gleak * V(FB, VSS);
        I(SDN) <+ gleak * V(SDN);
        I(SUP) <+ gleak * V(SUP);
        I(DDN) <+ gleak * V(DDN);
        I(DUP) <+ gleak * V(DUP);
        I(SNK) <+ gleak * V(SNK);

        // the trim pins are gates and take the same leak, so an open pin reads low
        I(TRIM4, VSS) <+ gleak * V(TRIM4, VSS);
        I(TRIM3, VSS) <+ gleak * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ gleak * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ gleak * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ gleak * V(TRIM0, VSS);

        // A held mirror gate can sit where neither its dead zone nor its
        // output conducts, so the mirror gates take 1 nS, a hundred
        // thousandth of the dead zone's conductance.
        I(YDN) <+ gmirror * V(YDN);
        I(YUP) <+ gmirror * V(YUP);

        // --- Rails of the inner nodes -------------------------------------------------------------
        // The rest rails of the gate line, the mirror gates, the hold nodes
        // and the sink's drive, and a volt either way for the moves of the
        // sense and diode nodes; inside them each term stays under 1 pA.
        I(GATE, VSS) <+ rail(vg, -rail_margin, swing + rail_margin);
        I(YDN) <+ rail(V(YDN), -rail_margin, swing + rail_margin);
        I(YUP) <+ rail(V(YUP), -rail_margin, swing + rail_margin);
        I(HDN) <+ rail(V(HDN), -rail_margin, swing + rail_margin);
        I(HUP) <+ rail(V(HUP), -rail_margin, swing + rail_margin);
        I(SNK) <+ rail(V(SNK), -rail_margin, swing + rail_margin);
        I(SDN) <+ rail(V(SDN), -move_margin, move_margin);
        I(SUP) <+ rail(V(SUP), -move_margin, move_margin);
        I(DDN) <+ rail(V(DDN), -move_margin, move_margin);
        I(DUP) <+ rail(V(DUP), -move_margin, move_margin);

        // --- Quiescent current ----------------------------------------------------------------------
        iq = sel * (hi_iq0 + hi_kq * ip) + (1 - sel) * (lo_iq0 + lo_kq * ip);
        I(VIN, VSS) <+ iq;

        // --- Ready, VIN through rready once VIN passes vready ------------------------------------------
        ready = V(VIN, VSS) * 0.5 * (1.0 + tanh((V(VIN, VSS) - vready) / pin_w));
        I(READY, VSS) <+ (V(READY, VSS) - ready) / rready;
    end
endmodule
