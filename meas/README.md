# meas: the efficiency measurement of bench pa

`pa_post.tcl` is the post script of bench `pa`. After the whole-circuit transient, signoff runs it from
the project root as `tclsh meas/pa_post.tcl` with `SIGNOFF_DIR` (the run folder, which holds `pa.raw`)
and `SIGNOFF_BAND` (`0.0`: 2.4 GHz carrier, `1.0`: 1.95 GHz). By hand:

    tclsh meas/pa_post.tcl ?-raw FILE? ?-freq HZ? ?-periods N?

It prints one figure a line as `name = number`: `pout_dbm h2_dbc pdc_mw pdrv_mw eff_pct von_pct
vds_thin_v vdg_thick_v [vmim_max_v] [lbank_vgs_max_v] [pw_dnw_max_v] gsw_rise_ps gsw_duty_pct
vcas_ripple_mv periods` (the bracketed ones only when the deck writes `st_mim_*`, `st_lbvgs_*`,
`st_pwdn_*`). On any error it prints no figure, writes `pa_post: error: ...` on stderr and exits 1.

What it computes, over the window of the last N whole carrier periods (N = 10), whose start is
interpolated so that it spans exactly N periods; the run must hold N + 2 periods:

| figure | equation |
|---|---|
| pout_dbm | V1 = 2/Tw * integral(v_rf * exp(-j w t) dt); P1 = abs(V1)^2 / (2 * 50); 10 log10(P1 / 1 mW) |
| h2_dbc | 20 log10(abs(V2) / abs(V1)), V2 the same integral at 2w |
| pdc_mw, pdrv_mw | mean of p = -vs * is over the window, vpa + vdrv and vdrv alone (an error if negative) |
| eff_pct | 100 * P1 / (P_vpa + P_vdrv) |
| von_pct | 100 * v_drain(t_on) / max(v_drain), t_on where v_gsw rises through 0.4 V; largest over the window |
| stress | maximum over the whole run, start-up included, of every vector of the group |
| gsw_rise_ps | mean over rising edges of t(90 %) - t(last 10 % before it), levels of the window's swing |
| gsw_duty_pct | 100 * time with v_gsw above half swing / window length |
| vcas_ripple_mv | max - min of v_vcas in the window |

Integrals are trapezoids on the simulator's uneven grid (the Fourier integrand v(t) exp(-jkwt) too), so
the bench's maximum step sets the accuracy: in the test run of `tests/cases/sine.sp` (ngspice, steps
of at most 1 ps) a 10 mW tone at 2.4 GHz reads 9.99999 dBm. ngspice writes a `let` vector `x` as `v(x)` (voltage) or `i(x)` (current); the reader strips
that wrapper, so the deck's names are used as they are.

`rbmeas.tcl` (package `rbmeas 1.0`) is the library under it: `readraw` (binary `Flags: real` doubles or
ASCII `Values:`; a missing, empty, truncated or garbled file, a NaN or infinity is an error), `slice`,
`at`, `integral`, `mean`, `fourier`, `harmonic`, `crossings`, `timeabove`, `risetimes`, `extremes`,
`worst`. Plain Tcl 8.6. A 30,000-point, 15-vector binary raw file takes about 0.4 s in all (an ASCII one about 1 s).

Tests: `tclsh tests/all.tcl` (the lead's `make unit`). `tests/meas.test` runs ngspice on
`tests/cases/sine.sp` (sources and resistors with known answers) and writes synthetic raw files; every
file it writes in `tests/cases/` is named `*.raw`.
