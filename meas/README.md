# Efficiency measurement

`pa_post.tcl` measures bench `pa`. It reads the raw file of the whole-circuit transient and prints
the output power, second harmonic, supply power, efficiency, turn-on voltage, gate edge and device
stress of one run. The library under it is `rbmeas.tcl` (package `rbmeas 1.0`, plain Tcl 8.6).

## Running it

After bench `pa`, signoff runs `tclsh meas/pa_post.tcl` from the project root with two variables set:

| variable | value |
|---|---|
| `SIGNOFF_DIR` | run folder, which holds `pa.raw` |
| `SIGNOFF_BAND` | `0.0` for the 2.4 GHz carrier, `1.0` for 1.95 GHz |

By hand, options take the place of the variables:

    tclsh meas/pa_post.tcl ?-raw FILE? ?-freq HZ? ?-periods N? ?-drift 0|1?

The script prints one figure a line as `name = number` and nothing else on stdout. On any error it
prints no figure at all, writes `pa_post: error: ...` on stderr and exits with status 1.

## Window

Figures are taken over the last N whole carrier periods of the run (N = 10 unless `-periods` is
given), ending at its last time point. The window start is interpolated so that the window spans
exactly N periods, and the run must hold 2 more periods before it (with `-drift 1`, 2 more before two
windows). Stress figures are the exception,
as they are maxima over the whole run with start-up included.

## Figures

In print order:

| figure | definition |
|---|---|
| pout_dbm | V1 = 2/Tw * integral(v_rf * exp(-j w t) dt), P1 = abs(V1)^2 / (2 * 50), 10 log10(P1 / 1 mW) |
| h2_dbc | 20 log10(abs(V2) / abs(V1)), V2 the same integral at 2w |
| pdc_mw | mean of p = -vs * is over the window, vpa plus vdrv |
| pdrv_mw | the same for vdrv alone |
| eff_pct | 100 * P1 / (P_vpa + P_vdrv) |
| von_pct | 100 * v_drain(t_on) / max(v_drain), t_on where v_gsw rises through 0.4 V, largest over the window |
| vds_thin_v | maximum of every `st_thin_*` vector |
| vdg_thick_v | maximum of every `st_thick_*` vector |
| vmim_max_v | maximum of every `st_mim_*` vector, printed only if the deck writes one |
| lbank_vgs_max_v | maximum of every `st_lbvgs_*` vector, printed only if the deck writes one |
| pw_dnw_max_v | maximum of every `st_pwdn_*` vector, printed only if the deck writes one |
| gsw_rise_ps | mean over rising edges of t(90 %) - t(last 10 % before it), levels of the window's swing |
| gsw_duty_pct | 100 * time with v_gsw above half swing / window length |
| vcas_ripple_mv | max - min of v_vcas in the window |
| periods | N |
| drift_pout_db | with `-drift 1` (bench pa): pout_dbm of the window less that of the N periods before it |
| drift_eff_pts | with `-drift 1`: eff_pct of the window less that of the N periods before it |
| drift_stress_v | with `-drift 1`: of every stress group, the change of its maximum from the N periods before the window to the window, the largest in size |

ngspice gives a source's current into its + terminal, so a supply that delivers power has a positive
p = -vs * is. A negative mean is taken as a reversed current sign and is an error.

ngspice writes a `let` vector `x` as `v(x)` or `i(x)`. The reader strips that wrapper, and the deck's
own names are used.

Integrals are trapezoids on the simulator's uneven grid (the Fourier integrand too), so the bench's
maximum step sets the accuracy. With steps of at most 1 ps in `tests/cases/sine.sp`, a 10 mW tone at
2.4 GHz reads 9.99999 dBm.

## Library

`readraw` reads binary (`Flags: real` doubles) and ASCII (`Values:`) raw files. A missing, empty,
truncated or garbled file is an error, and so is a NaN or an infinity. The other procedures work on a
waveform held as a time list and a value list, linear between samples:

- `slice`, `window`, `at` for the window and values at an instant
- `integral`, `mean`, `fourier`, `harmonic`
- `crossings`, `timeabove`, `risetimes`
- `extremes`, `worst`, `group` for the stress groups

## Tests and speed

`tclsh tests/all.tcl` (also `make unit`) runs `tests/meas.test`. It runs ngspice on
`tests/cases/sine.sp`, whose sources and resistors have known answers, and it writes synthetic raw
files for cases that need exact control. Every file it writes in `tests/cases/` is named `*.raw`.
A missing ngspice fails the tests.

Test case meas-9.1 times `pa_post.tcl` as a process on a synthetic binary raw file of 30,000 points
and 15 vectors and prints the time as `pa_post on big.raw: N ms`. It records the figure and does not
check it. Six runs of `tclsh tests/all.tcl` on the development host printed 476 to 852 ms, tclsh
start-up included.
