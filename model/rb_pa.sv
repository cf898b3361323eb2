// Real-number model of Rose Band: Pout and overall efficiency of the class-E stage from its block figures.
`timescale 1ns / 1ps

// The model integrates the amplifier from power-down over the periods of bench pa and takes bench pa's
// figures from the last 10 (meas/pa_post.tcl's window). Its state and equations, nodes first:
//
//   drain v: (C_d(v) + C_dm + C0) v' - C0 x' - C_dm m' - C_ov c' = i_c - i_2 - i_b - G_a v
//   x:       (C_x + C0) x' - C0 v'                               = i_b - i_0 - G_b x
//   mid m:   (C_m + C_gs + C_dm) m' - C_dm v' - C_gs c'          = i_2 - i_1
//   vcas c:  (C_div + C_ov + C_gs) c' - C_ov v' - C_gs m'        = (V_div - c)/R_div
//   choke:   L_c i_c' = VPA - v - R_c i_c                    L_c = L0/H, the finite DC feed
//   bank:    C_bs v_bs' = i_b,  i_b = (v - x - v_bs)/R_bs     rb_lbank's series branch across C0
//   L0:      L0 i_0' = x - o - R_0 i_0,   C_o o' = i_0 - i_m
//   match:   L_m i_m' = o - v_dc - v_rf - R_m i_m,  C_dc v_dc' = i_m,  C_m v_rf' = i_m - v_rf/R_L
// Each inductor's series resistance is w L / Q_u at the carrier (Q_u 20, spice/rb_network.spice), so L0's
// loaded Q is w L0/(R_0 + R_m + R_match) with R_match = R_L/(1 + (w C_m R_L)^2), the match's series
// resistance at the carrier: 4.9 at 2.4 GHz.
//
// THE SWITCH, rb_core: M1 (thin oxide, gate g = u VDRV) from the middle node m to ground, M2 (thick oxide,
// gate vcas) from the drain to m. Each is a channel of slope 1/R at the origin that saturates at I:
//   i_1 = I_1 tanh(m/(R_1 I_1)),   R_1 = R_1s + K_1/(g - V_th1),   I_1 = I_1s ((g - V_th1)/(V_ref - V_th1))^alpha_1
//   i_2 = I_2 tanh((v - m)/(R_2 I_2)) (1 + lambda (v - m)),  I_2 ~ (vcas - m - V_th2)^alpha_2,  R_2 ~ 1/(vcas - m - V_th2)
// (M2 conducts either way; its source is the lower of d and m.) From the block run of rb_core, which reads
// the middle node: R_1 and R_2 at 0.1 V on the drain with M1's gate at 1, 0.85 and 0.7 VDRV give R_1s, K_1,
// V_th1; the saturated points at 1.5 V give I_1s and alpha_1 (M1) and, with vcas lowered by 0.1 V, I_2 and
// alpha_2 (M2); 3.0 V gives lambda. V_th2 is where M2 stops charging the middle node after a conduction
// (the block run's pulse on M1's gate). Temperature: R ~ T^k_r and I ~ T^k_i (absolute T), with k_r and k_i
// from the block run 30 K above the corner. VDRV acts through M1's gate and through vcas = 63/64 VDRV.
// Below -0.6 V the drain's junction to the substrate conducts.
//
// THE CAPACITANCES, from the block run (switch off, bank of its state):
//   C_d(v) = C_f + C_j0/(1 + v/V_bi)^m       the drain junction, and what does not vary with v (the drain
//                                            bank's MIMs, metal, overlaps) as C_f: three measured points at
//                                            2.0, 3.25 and 4.5 V give C_f, C_j0 and m at the kit's V_bi
//   C_ov = C_dg(4.5 V)                       drain to vcas (M2's overlap)
//   C_gs = C_dg(0) - C_ov                    M2's channel, from the middle node to vcas
//   C_m  = C_d(0) - C_f - C_j0 - C_gs        the middle node to ground: below vcas - V_th2 M2 joins it
//                                            to the drain, which is the measured step of C_d below 1 V
//   C_dm = k (C_m + C_gs)/(1 - k)            drain to middle node (the extraction's strap coupling and
//                                            M2's), k the middle node's share of a drain step, both off
// C_a, G_a, C_x = C_pad + C_b, G_b, R_bs, C_bs: rb_lbank's block run at the carrier (below).
// band sets the carrier (and each R = w L/Q_u); bank sets the drain bank and rb_lbank, so bank != band is
// the detuned case.
// The charge left on the drain when the switch turns on is lost in the switch: f times the integral of
// v C_d(v) from 0 to v_on (printed with +rb_pa_verbose), and the middle node's charge, which M1 dumps; the
// integration counts both in the switch's power.
//
// vcas comes from rb_bias's divider (V_div, R_div, C_div from the block run). R_div C_div (0.2 us) is far
// longer than the run, so the charge M2's gate takes would stay on vcas; bench pa holds vcas at its DC
// value through the first periods, and VCAS_SETTLED = 1 likewise starts vcas where its mean is V_div.
// VCAS_SETTLED = 0 starts it at its DC value with the middle node at its DC level, as from power-down.
//
// The gate: the driver block run's edges as exponentials (RC) of time constant (10-90% time)/ln 9, 50%
// points duty x T apart, up to the block run's top between its 90% points (M1's drain lifts the gate
// a little over VDRV). The driver's power: the block run's supply power at the carrier, x (VDRV/V_ref)^2
// (C V^2 f). Overall efficiency: Pout/(VPA i_c + P_driver) over the window, as meas/pa_post.tcl.
module rb_pa (
    input  logic drv_en,
    input  logic bank,
    input  logic band,
    input  real  vpa,
    input  real  vdrv,
    input  real  temp_c,
    output real  pout_dbm,
    output real  eff_pct,
    output logic detuned
);

    // NETWORK (typed from the spice files named; they do not vary with the corner)
    parameter real L0      = 3.49e-9;   // spice/rb_network.spice rb_l0
    parameter real H       = 7.0;       // spice/rb_banks.spice rb_h: L_c = L0/H
    parameter real C0      = 0.85e-12;  // spice/rb_banks.spice rb_c0
    parameter real LMS     = 1.373e-9;  // spice/rb_network.spice rb_lms, series L of the L-match
    parameter real CMS     = 3.28e-12;  // spice/rb_network.spice rb_cms, shunt C at rf
    parameter real CDC     = 20e-12;    // spice/rb_network.spice rb_cdc, DC block
    parameter real QU      = 20.0;      // spice/rb_network.spice: each inductor's R = w L / 20
    parameter real RLOAD   = 50.0;      // benches/pa.sp rload
    parameter real C_PAD_D = 100e-15;   // spice/rb_top.spice cw_drain
    parameter real C_PAD_X = 120e-15;   // spice/rb_top.spice cw_x
    parameter real C_PAD_O = 120e-15;   // spice/rb_top.spice cw_o
    parameter real F_BAND0 = 2.4e9;     // benches/pa.sp, band 0 carrier
    parameter real F_BAND1 = 1.95e9;    // benches/pa.sp, band 1 carrier

    // DEVICE CONSTANTS (stated laws)
    parameter real V_BI    = 0.8;       // built-in potential of the n+ drain junction (V)
    parameter real V_W1    = 0.03;      // M1's overdrive rounded over this at threshold (V)
    parameter real V_W2    = 0.05;      // M2's overdrive rounded over this at threshold (V)
    parameter real V_DIODE = 0.6;       // drain-substrate junction turns on (V)
    parameter real R_DIODE = 1.0;       // and conducts through about 1 ohm
    parameter real V_ON    = 0.4;       // turn-on level of the gate, as meas/pa_post.tcl (V)

    // INTEGRATION (RK4)
    parameter integer STEPS   = 800;    // time steps per carrier period
    parameter integer PERIODS = 60;     // periods from power-down, as bench pa
    parameter integer WINDOW  = 10;     // last periods measured, as meas/pa_post.tcl
    parameter bit     VCAS_SETTLED = 1; // vcas starts where its mean is the divider's value, as bench pa

    // ------------------------------------------------------------------------------------------------
    // THE PARAMETER FILE: "name value" a line, '#' starts a comment line
    localparam integer MAXP = 256;
    string pname[0:MAXP-1];
    real   pval[0:MAXP-1];
    integer np = 0;
    string param_file;
    bit loaded = 0;
    bit verbose = 0;
    integer dump_fd = 0;   // +rb_pa_dump=FILE: the last period of each evaluation, for comparison

    task automatic read_params();
        string line, name;
        integer fd, n, lineno;
        real value;
        if (!$value$plusargs("rb_pa_params=%s", param_file))
            $fatal(1, "rb_pa: no parameter file: give +rb_pa_params=FILE");
        fd = $fopen(param_file, "r");
        if (fd == 0)
            $fatal(1, "rb_pa: can't open the parameter file %s", param_file);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n == 0) break;
            lineno++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            n = $sscanf(line, "%s %f", name, value);
            if (n != 2)
                $fatal(1, "rb_pa: %s line %0d is not \"name value\": %s", param_file, lineno, line);
            if (np >= MAXP)
                $fatal(1, "rb_pa: %s holds more than %0d parameters", param_file, MAXP);
            pname[np] = name;
            pval[np] = value;
            np++;
        end
        $fclose(fd);
    endtask

    // a parameter of the file; a missing one stops the simulation
    function automatic real p(input string name);
        for (int k = 0; k < np; k++)
            if (pname[k] == name) return pval[k];
        $fatal(1, "rb_pa: %s lacks the parameter %s", param_file, name);
        return 0.0;
    endfunction

    function automatic real pb(input string stem, input integer b, input string unit);
        return p($sformatf("%s_b%0d_%s", stem, b, unit));
    endfunction

    // ------------------------------------------------------------------------------------------------
    // LAWS FROM THE BLOCK FIGURES
    real ref_vdd, ref_temp;
    real r1s, k1, vth1, i1s, alpha1;             // M1
    real vth2, alpha2, i2_0, ov_i2, r2_0, ov_r2, lambda; // M2
    real k_r, k_i;                               // temperature
    real c_f[0:1], c_j0[0:1], m_j[0:1], c_m[0:1];
    real c_ov, c_gs, c_dm, vdiv_ref, r_div, c_div, mid_dc;
    real pdrv_ref[0:1], rise[0:1], fall[0:1], duty[0:1], gtop[0:1];
    real lb_rs[0:1], lb_cs[0:1], lb_ga[0:1], lb_ca[0:1], lb_gb[0:1], lb_cb[0:1];

    function automatic real kelvin(input real t);
        return t + 273.15;
    endfunction

    // overdrive rounded at threshold (softplus), so that a channel turns off smoothly
    function automatic real overdrive(input real x, input real w);
        if (x > 20.0 * w) return x;
        return w * $ln(1.0 + $exp(x / w));
    endfunction

    // the saturation current I of a channel I tanh(x/(R I)) that carries i at x with slope 1/R
    function automatic real saturation_for(input real i, input real x, input real r, input string what);
        real lo, hi, s;
        if (!(i > 0.0 && x > 0.0 && i < x / r))
            $fatal(1, "rb_pa: %s: %g A at %g V is not under the linear law's %g A", what, i, x, x / r);
        lo = i;
        hi = 100.0 * x / r;
        for (int it = 0; it < 100; it++) begin
            s = 0.5 * (lo + hi);
            if (s * $tanh(x / (r * s)) < i) lo = s; else hi = s;
        end
        return s;
    endfunction

    function automatic real r1_ratio(input real vt, input real v1, input real v2, input real v3);
        return (1.0 / (v3 - vt) - 1.0 / (v2 - vt)) / (1.0 / (v2 - vt) - 1.0 / (v1 - vt));
    endfunction

    task automatic fit_switch();
        real g1, g2, g3, i_a, r1_a, r1_b, r1_c, r2_a, target, lo, hi, vt, i1_a, i1_c, m, r, ov_a, ov_c;
        real va, vb, ia, ib;
        ref_vdd = p("ref_vdd");
        ref_temp = p("ref_temp_c");
        // M1 and M2 in the linear region: 0.1 V on the drain, the middle node splits it
        g1 = ref_vdd;
        g2 = p("g85_share") * ref_vdd;
        g3 = p("g70_share") * ref_vdd;
        i_a = 0.1 / p("ron_ohm");
        r1_a = p("mid_0v1_v") / i_a;
        r2_a = (0.1 - p("mid_0v1_v")) / i_a;
        r1_b = p("mid_g85_0v1_v") / (0.1 / p("ron_g85_ohm"));
        r1_c = p("mid_g70_0v1_v") / (0.1 / p("ron_g70_ohm"));
        if (!(r1_c > r1_b && r1_b > r1_a && r1_a > 0.0 && r2_a > 0.0))
            $fatal(1, "rb_pa: M1's resistance does not fall as its gate rises (%g, %g, %g ohm)", r1_c, r1_b, r1_a);
        // R_1 = R_1s + K_1/(g - V_th1) through the three gates: V_th1 from the ratio of the steps
        target = (r1_c - r1_b) / (r1_b - r1_a);
        lo = -2.0;
        hi = g3 - 1e-6;
        if (!(r1_ratio(lo, g1, g2, g3) < target && r1_ratio(hi, g1, g2, g3) > target))
            $fatal(1, "rb_pa: no threshold fits M1's %g, %g, %g ohm", r1_a, r1_b, r1_c);
        for (int it = 0; it < 100; it++) begin
            vt = 0.5 * (lo + hi);
            if (r1_ratio(vt, g1, g2, g3) < target) lo = vt; else hi = vt;
        end
        vth1 = vt;
        k1 = (r1_b - r1_a) / (1.0 / (g2 - vth1) - 1.0 / (g1 - vth1));
        r1s = r1_a - k1 / (g1 - vth1);
        // M1 saturated: at 1.5 V on the drain it carries the whole current at the middle node's voltage
        i1_a = saturation_for(p("id_1v5_ma") * 1e-3, p("mid_1v5_v"), r1_a, "M1 at VDRV");
        i1_c = saturation_for(p("id_g70_1v5_ma") * 1e-3, p("mid_g70_1v5_v"), r1_c, "M1 at 0.7 VDRV");
        ov_a = overdrive(g1 - vth1, V_W1);
        ov_c = overdrive(g3 - vth1, V_W1);
        alpha1 = $ln(i1_a / i1_c) / $ln(ov_a / ov_c);
        i1s = i1_a;
        // M2: after a conduction it charges the middle node until it stops conducting, at V_th2 under its
        // gate (block run: vcas after the first pulse less the middle node's level); its saturated current
        // at 1.5 V with vcas and vcas - 0.1 V gives the power of its overdrive, alpha_2
        vth2 = p("vcas_v") + p("dvcas_first_mv") * 1e-3 - p("mid_off_v");
        va = p("vcas_v") - p("mid_1v5_v");
        vb = p("vcas_vc_v") - p("mid_vc_1v5_v");
        ia = p("id_1v5_ma");
        ib = p("id_vc_1v5_ma");
        if (!(vth2 > 0.0 && vth2 < vb && vb < va && ib < ia))
            $fatal(1, "rb_pa: M2's threshold %g V against %g mA at %g V and %g mA at %g V over its source",
                   vth2, ia, va, ib, vb);
        alpha2 = $ln(ia / ib) / $ln(overdrive(va - vth2, V_W2) / overdrive(vb - vth2, V_W2));
        // channel-length modulation from 1.5 and 3.0 V
        r = p("id_3v0_ma") / ia;
        m = p("mid_1v5_v");
        lambda = (r - 1.0) / ((3.0 - m) - r * (1.5 - m));
        ov_i2 = overdrive(va - vth2, V_W2);
        i2_0 = ia * 1e-3 / (1.0 + lambda * (1.5 - m));
        ov_r2 = overdrive(p("vcas_v") - p("mid_0v1_v") - vth2, V_W2);
        r2_0 = r2_a;
        // temperature exponents of the whole switch
        k_r = $ln(p("ron_hot_ohm") / p("ron_ohm")) / $ln(kelvin(p("hot_temp_c")) / kelvin(ref_temp));
        k_i = $ln(p("id_hot_1v5_ma") / ia) / $ln(kelvin(p("hot_temp_c")) / kelvin(ref_temp));
    endtask

    // drain junction: C_f, C_j0, m from three points; the middle node from the step below the knee
    task automatic fit_capacitance(input integer b);
        real va, vb, vc, ca, cb, cc, ua, ub, uc, target, lo, hi, m, cj, cf;
        va = p("cd_a_v");
        vb = p("cd_b_v");
        vc = p("cd_c_v");
        ca = pb("cd_a", b, "pf") * 1e-12;
        cb = pb("cd_b", b, "pf") * 1e-12;
        cc = pb("cd_c", b, "pf") * 1e-12;
        if (!(ca > cb && cb > cc))
            $fatal(1, "rb_pa: drain capacitance of bank state %0d does not fall with voltage (%g, %g, %g F)",
                   b, ca, cb, cc);
        // (C_a - C_b)/(C_b - C_c) = (u_a - u_b)/(u_b - u_c), u = (1 + v/V_bi)^-m, rises with m
        target = (ca - cb) / (cb - cc);
        lo = 1e-3;
        hi = 4.0;
        for (int it = 0; it < 80; it++) begin
            m = 0.5 * (lo + hi);
            ua = (1.0 + va / V_BI) ** (-m);
            ub = (1.0 + vb / V_BI) ** (-m);
            uc = (1.0 + vc / V_BI) ** (-m);
            if ((ua - ub) / (ub - uc) < target) lo = m; else hi = m;
        end
        cj = (ca - cc) / (ua - uc);
        cf = cc - cj * uc;
        m_j[b] = m;
        c_j0[b] = cj;
        c_f[b] = cf;
        c_m[b] = pb("cd_0v", b, "pf") * 1e-12 - cf - cj - c_gs;
        // the drain to middle node coupling from the middle node's share k of a drain step, both off
        if (b == 0) c_dm = p("mid_ac_ratio") / (1.0 - p("mid_ac_ratio")) * (c_m[0] + c_gs);
        // the measured C_d holds C_dm in series with the middle node; the model holds it whole
        c_f[b] -= c_dm * (1.0 - p("mid_ac_ratio"));
        if (!(c_m[b] > 0.0))
            $fatal(1, "rb_pa: no middle-node capacitance left in bank state %0d (C_d(0) %g F)", b,
                   pb("cd_0v", b, "pf") * 1e-12);
    endtask

    task automatic fit_all();
        c_ov = p("cg_c_pf") * 1e-12;
        c_gs = p("cg_0v_pf") * 1e-12 - c_ov;
        if (!(c_ov > 0.0 && c_gs > 0.0))
            $fatal(1, "rb_pa: drain-to-vcas capacitance %g pF at 0 V and %g pF high has no channel step",
                   p("cg_0v_pf"), p("cg_c_pf"));
        vdiv_ref = p("vcas_v");
        r_div = p("vcas_r_kohm") * 1e3;
        c_div = p("vcas_c_pf") * 1e-12;
        mid_dc = p("mid_dc_v");
        fit_switch();
        for (int b = 0; b < 2; b++) begin
            fit_capacitance(b);
            pdrv_ref[b] = pb("pdrv", b, "mw");
            rise[b] = pb("rise", b, "ps") * 1e-12;
            fall[b] = pb("fall", b, "ps") * 1e-12;
            duty[b] = pb("duty", b, "pct") / 100.0;
            gtop[b] = pb("gtop", b, "v") / ref_vdd;
            lb_rs[b] = pb("lb_rs", b, "ohm");
            lb_cs[b] = pb("lb_cs", b, "pf") * 1e-12;
            lb_ga[b] = pb("lb_ga", b, "ms") * 1e-3;
            lb_ca[b] = pb("lb_ca", b, "pf") * 1e-12;
            lb_gb[b] = pb("lb_gb", b, "ms") * 1e-3;
            lb_cb[b] = pb("lb_cb", b, "pf") * 1e-12;
        end
    endtask

    // ------------------------------------------------------------------------------------------------
    // THE CLASS-E STAGE AT ONE OPERATING POINT
    real w, f, tp, dt, v_supply, v_gate, t_scale_r, t_scale_i, v_div;
    real t_rise, t_fall, t_fall0, u_low;
    real cdf, cdj, cdm, cmid, c_la, g_la, c_xb, g_lb, r_bs, c_bs, c0_eff;
    real lc, r_c, r_0, r_m;
    bit bank_branch;

    // state: v, x, i_c, v_bs, i_0, o, i_m, v_dc, v_rf, vcas, m; derivs reads x_in at t_in, writes dx
    localparam integer NS = 11;
    real x_in[0:NS-1], dx[0:NS-1], t_in, i_sw_out;
    real s[0:NS-1], k1v[0:NS-1], k2v[0:NS-1], k3v[0:NS-1], k4v[0:NS-1];

    // M1's gate as a share u of VDRV: the driver's last stage charges and discharges it as an RC
    function automatic real gate_share(input real t);
        real ph, u1;
        ph = t - tp * $floor(t / tp);
        u1 = 1.0 - $exp(-t_fall0 / t_rise);
        if (ph < t_fall0) return 1.0 - $exp(-ph / t_rise) * (1.0 - u_low);
        return u1 * $exp(-(ph - t_fall0) / t_fall);
    endfunction

    // M1, middle node to ground
    function automatic real m1_current(input real m, input real u);
        real ov, r1, i1;
        ov = overdrive(u * v_gate - vth1, V_W1);
        r1 = (r1s + k1 / ov) * t_scale_r;
        i1 = i1s * (ov / overdrive(ref_vdd - vth1, V_W1)) ** alpha1 * t_scale_i;
        return i1 * $tanh(m / (r1 * i1));
    endfunction

    // M2, drain to middle node; its source is the lower of the two
    function automatic real m2_current(input real v, input real m, input real vc);
        real lo, vds, ov, i2, r2, sg;
        sg = v >= m ? 1.0 : -1.0;
        lo = v >= m ? m : v;
        vds = sg * (v - m);
        ov = overdrive(vc - lo - vth2, V_W2);
        i2 = i2_0 * (ov / ov_i2) ** alpha2 * t_scale_i;
        r2 = r2_0 * (ov_r2 / ov) * t_scale_r;
        return sg * i2 * $tanh(vds / (r2 * i2)) * (1.0 + lambda * vds);
    endfunction

    function automatic real drain_cap(input real v);
        real vj;
        vj = v > -0.5 * V_BI ? v : -0.5 * V_BI;
        return cdf + cdj * (1.0 + vj / V_BI) ** (-cdm);
    endfunction

    task automatic derivs();
        real v, xx, ic, vbs, i0, oo, im, vdc, vrf, vc, m, u, i2, i1, ib, cd, cx, rd, rx, rm, rc;
        real ex, a, mm, cc, rd2, det;
        v = x_in[0]; xx = x_in[1]; ic = x_in[2]; vbs = x_in[3]; i0 = x_in[4];
        oo = x_in[5]; im = x_in[6]; vdc = x_in[7]; vrf = x_in[8]; vc = x_in[9]; m = x_in[10];
        u = gate_share(t_in);
        i2 = m2_current(v, m, vc);
        i1 = m1_current(m, u);
        i_sw_out = i2 + (v < -V_DIODE ? (v + V_DIODE) / R_DIODE : 0.0);
        ib = bank_branch ? (v - xx - vbs) / r_bs : 0.0;
        // nodal currents
        rd = ic - i_sw_out - ib - g_la * v;
        rx = ib - i0 - g_lb * xx;
        rm = i2 - i1;
        rc = (v_div - vc) / r_div;
        cd = drain_cap(v) + C_PAD_D + c_la;
        cx = C_PAD_X + c_xb;
        // eliminate x', then solve drain, middle node and vcas together (Cramer):
        //   [ a     -C_dm  -C_ov ] [v']   [rd + ex rx]
        //   [-C_dm   mm    -C_gs ] [m'] = [rm        ]
        //   [-C_ov  -C_gs   cc   ] [c']   [rc        ]
        ex = c0_eff / (cx + c0_eff);
        a = cd + c_dm + c0_eff - ex * c0_eff;
        mm = cmid + c_gs + c_dm;
        cc = c_div + c_ov + c_gs;
        rd2 = rd + ex * rx;
        det = a * (mm * cc - c_gs * c_gs) + c_dm * (-c_dm * cc - c_gs * c_ov) - c_ov * (c_dm * c_gs + mm * c_ov);
        dx[0] = (rd2 * (mm * cc - c_gs * c_gs) + c_dm * (rm * cc + c_gs * rc) + c_ov * (rm * c_gs + mm * rc)) / det;
        dx[10] = (a * (rm * cc + c_gs * rc) + rd2 * (c_dm * cc + c_gs * c_ov) + c_ov * (c_dm * rc - c_ov * rm)) / det;
        dx[9] = (rc + c_ov * dx[0] + c_gs * dx[10]) / cc;
        dx[1] = (rx + c0_eff * dx[0]) / (cx + c0_eff);
        dx[2] = (v_supply - v - r_c * ic) / lc;
        dx[3] = bank_branch ? ib / c_bs : 0.0;
        dx[4] = (xx - oo - r_0 * i0) / L0;
        dx[5] = (i0 - im) / C_PAD_O;
        dx[6] = (oo - vdc - vrf - r_m * im) / LMS;
        dx[7] = im / CDC;
        dx[8] = (im - vrf / RLOAD) / CMS;
    endtask

    // energy left on the drain's own capacitance at v_on, lost when the switch closes
    function automatic real turn_on_energy(input real von);
        real e, v, dv;
        e = 0.0;
        if (von <= 0.0) return 0.0;
        dv = von / 200;
        for (int i = 0; i <= 200; i++) begin
            v = i * dv;
            e += ((i == 0 || i == 200) ? 1.0 : ((i % 2) ? 4.0 : 2.0)) * dv / 3.0 * v * drain_cap(v);
        end
        return e;
    endfunction

    // FIGURES OF THE LAST EVALUATION (read by benches through the hierarchy)
    real pdc_mw, pvpa_mw, pdrv_now_mw, von_pct, vpeak_v, ql_loaded, r_match_ohm;
    real p_sw_mw, p_on_mw, p_net_mw, v_on_v, vcas_mean, vcas_offset;

    task automatic evaluate(input integer b, input integer k, input real v_pa, input real v_drv, input real t_c,
                            output real p_dbm, output real e_pct);
        real t, isw, a1, b1, sum_ic, sum_psw, sum_pnet, sum_vc, tw, vmax, von_max, v1sq, p1, ib, vd_on, t_on;
        integer j, total, start;
        f = b ? F_BAND1 : F_BAND0;
        w = 2.0 * 3.14159265358979 * f;
        tp = 1.0 / f;
        dt = tp / STEPS;
        v_supply = v_pa;
        v_gate = v_drv * gtop[b];                    // the gate's top, over VDRV as the block run saw it
        v_div = vdiv_ref * v_drv / ref_vdd;          // 63/64 of VDRV, the ratio of equal units
        t_scale_r = (kelvin(t_c) / kelvin(ref_temp)) ** k_r;
        t_scale_i = (kelvin(t_c) / kelvin(ref_temp)) ** k_i;
        // gate: exponential edges, 50% points duty x T apart; u_low is where the fall has got to when the
        // next rise starts (periodic)
        t_rise = rise[b] / $ln(9.0);
        t_fall = fall[b] / $ln(9.0);
        t_fall0 = t_rise * $ln(2.0) + duty[b] * tp - t_fall * $ln(2.0);
        u_low = (1.0 - $exp(-t_fall0 / t_rise)) * $exp(-(tp - t_fall0) / t_fall);
        // drain and middle node, and the load bank, of the bank state k
        cdf = c_f[k]; cdj = c_j0[k]; cdm = m_j[k]; cmid = c_m[k];
        // (rb_lbank's two-port at the carrier as a pi: its series branch R_bs + C_bs across C0 and its
        // shunts G, C at either side. Off, the bank is a few fF through junctions whose loss the pi can
        // put as a negative R or G, within the measurement's error: such a branch is taken lossless.)
        c_la = lb_ca[k];  g_la = lb_ga[k] > 0.0 ? lb_ga[k] : 0.0;
        c_xb = lb_cb[k];  g_lb = lb_gb[k] > 0.0 ? lb_gb[k] : 0.0;
        r_bs = lb_rs[k];  c_bs = lb_cs[k];
        bank_branch = r_bs > 0.0;
        c0_eff = bank_branch ? C0 : C0 + c_bs;
        // inductors: finite DC feed L0/H, and each R = w L / Q_u at the carrier
        lc = L0 / H;
        r_c = w * lc / QU;
        r_0 = w * L0 / QU;
        r_m = w * LMS / QU;
        r_match_ohm = RLOAD / (1.0 + (w * CMS * RLOAD) ** 2);
        ql_loaded = w * L0 / (r_0 + r_m + r_match_ohm);

        for (int i = 0; i < NS; i++) s[i] = 0.0;
        s[0] = v_pa;
        s[9] = v_div + vcas_offset;
        s[10] = mid_dc;
        total = STEPS * PERIODS;
        start = STEPS * (PERIODS - WINDOW);
        a1 = 0; b1 = 0; sum_ic = 0; sum_psw = 0; sum_pnet = 0; sum_vc = 0; vmax = -1e9; von_max = 0;
        // the gate rises through V_ON
        t_on = -t_rise * $ln((1.0 - V_ON / v_gate) / (1.0 - u_low));
        for (int n = 0; n < total; n++) begin
            t = n * dt;
            for (int i = 0; i < NS; i++) x_in[i] = s[i];
            t_in = t;
            derivs();
            isw = i_sw_out;
            for (int i = 0; i < NS; i++) begin k1v[i] = dx[i]; x_in[i] = s[i] + 0.5 * dt * k1v[i]; end
            t_in = t + 0.5 * dt;
            derivs();
            for (int i = 0; i < NS; i++) begin k2v[i] = dx[i]; x_in[i] = s[i] + 0.5 * dt * k2v[i]; end
            derivs();
            for (int i = 0; i < NS; i++) begin k3v[i] = dx[i]; x_in[i] = s[i] + dt * k3v[i]; end
            t_in = t + dt;
            derivs();
            for (int i = 0; i < NS; i++) k4v[i] = dx[i];
            if (n >= start) begin
                // rectangle sums over whole periods
                a1 += s[8] * $cos(w * t) * dt;
                b1 += s[8] * $sin(w * t) * dt;
                sum_ic += s[2] * dt;
                sum_vc += s[9] * dt;
                sum_psw += s[0] * isw * dt;
                ib = bank_branch ? (s[0] - s[1] - s[3]) / r_bs : 0.0;
                sum_pnet += (r_c * s[2] ** 2 + r_0 * s[4] ** 2 + r_m * s[6] ** 2 + (bank_branch ? r_bs * ib ** 2 : 0.0)
                             + g_la * s[0] ** 2 + g_lb * s[1] ** 2) * dt;
                if (s[0] > vmax) vmax = s[0];
                j = n % STEPS;
                if (j * dt <= t_on && (j + 1) * dt > t_on) begin
                    vd_on = s[0] + (t_on - j * dt) * k1v[0];
                    if (vd_on > von_max) von_max = vd_on;
                end
            end
            if (dump_fd != 0 && n >= total - STEPS)
                $fdisplay(dump_fd, "%0d %0d %.4e %.5f %.5f %.5f %.5f %.5f %.4f %.5f %.5f", b, k,
                          (n - (total - STEPS)) * dt, s[0], s[1], s[2], isw, s[8], gate_share(t), s[9], s[10]);
            for (int i = 0; i < NS; i++) s[i] += dt / 6.0 * (k1v[i] + 2.0 * k2v[i] + 2.0 * k3v[i] + k4v[i]);
        end
        tw = WINDOW * tp;
        v1sq = (2.0 * a1 / tw) ** 2 + (2.0 * b1 / tw) ** 2;
        p1 = v1sq / (2.0 * RLOAD);
        vcas_mean = sum_vc / tw;
        pvpa_mw = 1e3 * v_pa * sum_ic / tw;
        pdrv_now_mw = pdrv_ref[b] * (v_drv / ref_vdd) ** 2;
        pdc_mw = pvpa_mw + pdrv_now_mw;
        p_dbm = 10.0 * $log10(p1 / 1e-3);
        e_pct = 100.0 * p1 * 1e3 / pdc_mw;
        vpeak_v = vmax;
        v_on_v = von_max;
        von_pct = 100.0 * von_max / vmax;
        p_sw_mw = 1e3 * sum_psw / tw;
        p_on_mw = 1e3 * f * turn_on_energy(von_max);
        p_net_mw = 1e3 * sum_pnet / tw;
    endtask

    // ------------------------------------------------------------------------------------------------
    // EVALUATION ON EVERY INPUT CHANGE, remembered per band and bank for the last supply, drive and
    // temperature
    real memo_vpa, memo_vdrv, memo_temp;
    real memo_p[0:3], memo_e[0:3];
    bit memo_ok[0:3];

    initial begin
        string dump_file;
        pout_dbm = -200.0;
        eff_pct = 0.0;
        detuned = 0;
        verbose = $test$plusargs("rb_pa_verbose");
        if ($value$plusargs("rb_pa_dump=%s", dump_file)) dump_fd = $fopen(dump_file, "w");
        read_params();
        fit_all();
        for (int i = 0; i < 4; i++) memo_ok[i] = 0;
        if (verbose) begin
            $display("rb_pa: M1 R_1s %.3f ohm, K_1 %.3f ohm V, V_th1 %.3f V, I_1s %.1f mA, alpha_1 %.2f; M2 V_th2 %.3f V, I_2 %.1f mA at %.3f V, alpha_2 %.2f, R_2 %.3f ohm at %.3f V, lambda %.4f /V; k_r %.3f, k_i %.3f",
                     r1s, k1, vth1, i1s * 1e3, alpha1, vth2, i2_0 * 1e3, ov_i2, alpha2, r2_0, ov_r2, lambda, k_r, k_i);
            for (int b = 0; b < 2; b++)
                $display("rb_pa: bank %0d: C_f %.3f pF, C_j0 %.3f pF, m %.3f, C_m %.3f pF; C_ov %.3f pF, C_gs %.3f pF; vcas %.4f V, %.2f kohm, %.1f pF",
                         b, c_f[b] * 1e12, c_j0[b] * 1e12, m_j[b], c_m[b] * 1e12, c_ov * 1e12, c_gs * 1e12,
                         vdiv_ref, r_div * 1e-3, c_div * 1e12);
        end
        loaded = 1;
    end

    always @(drv_en, bank, band, vpa, vdrv, temp_c, loaded) begin
        detuned = drv_en & (bank != band);
        if (!loaded || drv_en !== 1'b1) begin
            pout_dbm = -200.0;
            eff_pct = 0.0;
        end else if (!(vpa > 0.0) || !(vdrv > 0.0) || (band !== 1'b0 && band !== 1'b1)
                     || (bank !== 1'b0 && bank !== 1'b1)) begin
            // no supply or an unknown band or bank: nothing to transmit
            pout_dbm = -200.0;
            eff_pct = 0.0;
        end else begin
            integer slot;
            real pw, ef;
            if (vpa != memo_vpa || vdrv != memo_vdrv || temp_c != memo_temp) begin
                for (int i = 0; i < 4; i++) memo_ok[i] = 0;
                memo_vpa = vpa;
                memo_vdrv = vdrv;
                memo_temp = temp_c;
            end
            slot = 2 * band + bank;
            if (!memo_ok[slot]) begin
                vcas_offset = 0.0;
                evaluate(band, bank, vpa, vdrv, temp_c, pw, ef);
                if (VCAS_SETTLED) begin
                    // start vcas where its mean returns to the divider's value, as after a long run
                    vcas_offset = v_div - vcas_mean;
                    evaluate(band, bank, vpa, vdrv, temp_c, pw, ef);
                end
                memo_p[slot] = pw;
                memo_e[slot] = ef;
                memo_ok[slot] = 1;
                if (verbose)
                    $display("rb_pa: band %0d bank %0d vpa %.3f vdrv %.3f temp %.1f: Pout %.3f dBm, eff %.2f%%, Pdc %.2f mW (VPA %.2f, driver %.2f), drain peak %.3f V, turn-on %.3f V (%.1f%%), switch %.2f mW (drain charge at turn-on %.2f mW), network %.2f mW, vcas mean %.4f V, R_match %.2f ohm, QL %.2f",
                             band, bank, vpa, vdrv, temp_c, pw, ef, pdc_mw, pvpa_mw, pdrv_now_mw, vpeak_v, v_on_v,
                             von_pct, p_sw_mw, p_on_mw, p_net_mw, vcas_mean, r_match_ohm, ql_loaded);
            end
            pout_dbm = memo_p[slot];
            eff_pct = memo_e[slot];
        end
    end

endmodule
