Rose Band: design review findings
=================================

The plan was reviewed before any design work: each finding of the first two tables is a failing case worked through the
plan by hand (no simulation), with its severity, the fix or the reason for none, and the test or run that
covers it now. A second review of the plan added cases S1-S4. "Exists" says whether that test or run is
in the project today; what is not built yet stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - R1
     - The cascode cannot carry the class-E peak current: M2 at 1300 um saturates at 80-115 mA against a
       170-220 mA peak; widening alone runs into M2's Idsat/Coss.
     - serious
     - M1 and M2 sized on saturation current (M2 4800 um, M1 1500 um); finite DC feed; vcas 0.969 VDRV.
     - ``make iv`` (runs/iv.txt: Id at 0.2-3 V and Coss at tt, ss_hot, ss_cold); rows pout_typ,
       pout_min, eff_overall of bench pa
     - yes (ss rows: pending)
   * - R2
     - The power budget left Ron out of the DC current (88 mW, 15.6 dBm, not 16).
     - serious
     - Budget with Ron in the DC current; the match now presents 10 ohm (R_tot 13.3 ohm) at 2.4 GHz.
     - row pout_typ (bench pa)
     - yes
   * - R3
     - The load-bank switch, off in the 2.4 GHz band at ff_cold_lowdrv, sees a 5.9-7 V drain-gate crest
       and its floating gate turns it on every cycle.
     - serious
     - Two switches in series; every switch terminal biased to VDRV and the gates to 0 V when off
       (Vgs = -VDRV), the gates floating at RF behind 10 kohm; every load-bank device in vdg_thick; pa
       prints the load-bank gate-source maximum. The plan's gate-to-source hold MIM was tried and
       dropped: it let the gate rise above the drain and cut the bank's change (doc/failures.md, 16).
     - row vdg_thick at every corner, band 0; figure lbank_vgs_max_v
     - yes (met at every corner, worst 4.90 V at ff_hot in band 0)
   * - R4
     - The high-pass L-match is capacitive at 1.95 GHz, so C0 must grow by far more than 50% and the
       optimum A lies below the planned range.
     - serious
     - A swept over 0.70-1.10; the load bank sized from the real change found by the sweep.
     - ``make sweep`` (runs/ab_sweep_1g95.csv); bench pa rows in band 1
     - yes
   * - R5
     - Start-up from power-down overshoots: the first drain peak can reach about 7.7 V.
     - serious
     - Bench pa starts in power-down and its stress figures are maxima over the whole run.
     - row vdg_thick (maximum over the whole run, start-up included)
     - yes
   * - R6
     - Carrier stuck high with en high: the choke current heads for 0.3 A and the release rings the drain
       to 8.5-10.5 V.
     - serious
     - Stuck-high guard in rb_driver (RC average of the carrier into a high-threshold gate).
     - ``make robust`` case 1 (carrier held high 5 ns, then pd; runs/robust.txt, schematic core)
     - yes
   * - R7
     - A band change restarts the amplifier mistuned while the load-bank gate behind a large resistor
       still settles.
     - serious
     - The controller waits 5 x the slowest settling, counted in clocks. Departure: the load-bank gates
       sit behind 10 kohm (R*Cg 0.1-0.25 us, gates settled in 174-255 ns and terminals in 716-822 ns at tt in benches/lbank.sp), not 5-20 ns:
       1 kohm cost about 4.5 mW of RF loss in the gate resistors; the wait is set to match.
     - row logic_bench: bench logic waits at least 100 clocks and 2 us after every band change, at 10 and
       50 MHz; ``make robust`` case 2 (band change while transmitting, runs/robust.txt)
     - yes
   * - R8
     - Controller sequences: pd held high with a band toggle ends with drv_en = 1; reset with pd low
       never raises drv_en.
     - serious
     - drv_en = ready AND NOT pd, pd clearing it at once; reset runs the sequence as a pd release.
     - row logic_bench: band toggles under pd, pd in each state, reset with pd low and high; row
       logic_reset
     - yes
   * - R9
     - The driver's taper gives 85-ps edges, not 40 ps; 40 ps costs about 25 mW.
     - serious
     - Fan-out about 2 at the last stage; driver power in the efficiency budget.
     - rows eff_overall and pdc_total; pa prints gsw_rise_ps and pdrv_mw
     - yes
   * - R10
     - CI time assumed 8 cores and left out fault reruns.
     - serious
     - A pa run well under 30 s; faults aimed at tt-only rows.
     - CI log's time, quoted in README.md
     - yes
   * - m1
     - vcas decap of 40 pF gives 86-100 mV of ripple.
     - minor
     - 100 pF of MIM in rb_bias.
     - figure vcas_ripple_mv of bench pa
     - yes
   * - m2
     - vcas settles in 68-324 ns after power-up.
     - minor
     - rb_bias settles in about 0.2 us; the controller's wait of 100 clocks (2 us at 50 MHz) after reset
       covers it.
     - row logic_bench (wait after reset release)
     - yes
   * - m3
     - Choke loss at H = 1 is about 13 mW, not 4.
     - minor
     - The choke's series resistance is in the network model at DC and RF; H chosen by a recorded
       comparison.
     - runs/ab_sweep_h*.csv; bench pa
     - yes
   * - m4
     - The drain-bank switch is saturation-limited at ss too.
     - minor
     - Sized on current (12 units of 100 um in rb_core).
     - bench pa band 1 rows at the ss corners
     - pending
   * - m5
     - A NAND input stage needs an odd number of inversions after it, or en low holds the switch on.
     - minor
     - rb_driver: NAND then an odd number of inversions.
     - bench pa starts in power-down (gsw must stay low); ``make robust`` case 3 (gsw_pd_max_v)
     - yes
   * - m6
     - pw2dn has about 0.3 V of reverse margin at ff_cold_lowdrv.
     - minor
     - The load bank's wells and diodes are in the netlist; pa prints the p-well to deep-n-well maximum.
     - figure pw_dnw_max_v of bench pa
     - yes
   * - m7
     - The off load-bank node pumps o's DC level; a 100-kohm bias of o settles in microseconds.
     - minor
     - o goes through about 5 kohm (res_high_po) to the bank's own bias level in rb_lbank: 0 V in the
       1.95 GHz band and VDRV in the 2.4 GHz band, where every off switch terminal sits at VDRV and its
       gate at 0 V (a departure from the plan's 0 V: with o at 0 V the lower off switch's gate rose
       0.7 V above its source).
     - bench pa (the window is steady: o's level)
     - yes
   * - m8
     - von sampled at VDRV/2 reads 10-25 ps after M1 starts to conduct.
     - minor
     - The trigger is gsw rising through 0.4 V.
     - meas/pa_post.tcl (von_pct), its tests
     - yes
   * - m9
     - H2 is about -17 dBc by estimate: the stretch row likely misses.
     - minor
     - None in this step: a stretch row; printed.
     - stretch row h2
     - yes
   * - m10
     - The A/B sweep is over an hour of runs.
     - minor
     - A recorded make target, never in CI.
     - ``make sweep``, runs/ab_sweep_*.csv
     - yes
   * - m11
     - ss, -40 C, VDRV 1.62 V, VPA 1.65 V demands the most current of the least drive.
     - minor
     - The ss_cold corner sits there.
     - every row at ss_cold
     - yes
   * - m12
     - A fixed resonator cannot put the 1.95 GHz band on a class-E solution.
     - minor
     - The load bank across C0 stays.
     - bench pa band 1
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - S1
     - A load bank with k of 0.25 or less cannot retune C0 from 2.4 to 1.95 GHz: the off bank still adds
       (1-k)*Cb; one switch at k about 0.4 rectifies into a 5.8-9 V crest.
     - serious
     - Two switches in series with every node biased through resistors; fixed C0 and Cb solved together
       from both bands' picks, counting the off bank, then trimmed with the real banks
       in the whole circuit. The bank's wells load x to ground (doc/failures.md, 17): its switches are
       2000 um and its k about 0.75, so each off switch takes more of the x-o voltage than planned.
     - ``make sweep`` (spice/rb_banks.spice, generated); bench pa both bands, rows vdg_thick, pout_typ
     - yes
   * - S2
     - Bank MIMs see up to about 13 V against the kit's 5 V, and nothing checks them.
     - serious
     - Cb a stack of three MIMs, the drain bank two, each with balancing resistors; the deep-n-well and
       vhi MIMs return to VDRV; bench pa and bench robust print the largest MIM voltage.
     - project row vmim (pa.vmim_max_v at most 5 V), every corner, both bands; ``make robust`` fails a
       MIM over 5 V
     - yes
   * - S3
     - The stuck-high guard trips late and its fast turn-off overstresses M2.
     - serious
     - The guard ramps gsw down over nanoseconds.
     - ``make robust`` case 1, failing above 5.5 V drain-gate (runs/robust.txt, at most 4.34 V)
     - yes
   * - S4
     - Releasing pd turns the driver on before the controller clears ready: a burst in the wrong band.
     - serious
     - pd high clears ready asynchronously and holds it; ready is set only after the synchronised
       release, the bank change and both waits (rule for rb_ctrl).
     - row logic_bench: drv_en is checked low within 1 ps of pd, and never high on the wrong bank past
       the synchroniser's three clocks
     - yes

Review of the first whole circuit
---------------------------------

The first landing was read from bench pa's power flow, waveforms and impedances, then three studies of
whole-circuit transients gave B1-B8 and the revised operating point, and a further read gave B9-B12.
"Exists" says what is in the project now; what is not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - B1
     - The x pad and rb_lbank's inner nodes and wells sat on the 9-V node between L0 and C0 and divided
       the match's 10 ohm down to 5.7 ohm, so L0 lost 37% of its input.
     - serious
     - C0 and rb_lbank (MIMs toward the drain, switches toward x) now sit ahead of L0; match to 7 ohm
       (low-pass since B11); L0 3.49 nH, a loaded Q of 4.9 with the match's loss counted.
     - rows eff_overall, pout_typ of bench pa; figure ql_loaded
     - yes
   * - B2
     - The cascode gives 80 mA/pF (tt) and 46 mA/pF (ss_hot) against 106-183 mA/pF for zero-voltage
       class E; the turn-on share stays at 40-85%.
     - serious
     - M2 9600 um; the efficiency-first pick; von_ratio and von_mismatch listed.
     - ``make iv``, ``make iv-drawn``, ``make bound``; doc/analysis.md; runs/attempts/von_ratio_a-c and
       von_mismatch_a-c
     - yes (rows pending)
   * - B3
     - The driver took 35 mW at tt and about 30 mW at ss_hot.
     - serious
     - Inv2 and the last stage at 0.6x, the last pfet trimmed for duty: 24.7 mW at tt, 19 mW at
       ss_hot, duty 48.2-52.3% at four corners (benches/driver.sp).
     - figures pdrv_mw, gsw_duty_pct of bench pa; benches/driver.sp
     - yes
   * - B4
     - The first pick put power first without a record of the trade.
     - serious
     - The pick rule is written at the head of each sweep record and in sweep/ab_sweep.tcl.
     - ``make sweep`` on the extracted core (runs/ab_sweep_2g4.csv, runs/ab_sweep_1g95.csv,
       runs/ab_sweep_joint.csv), which picks H, C0 and the load bank for both bands together
     - yes
   * - B5
     - Runs stop with "timestep too small" at ff_cold_lowdrv and ss_cold band 1.
     - serious
     - The deep n-wells of rb_lbank are fed from a peak detector on the drain (2.7-4.2 V while the
       amplifier runs) instead of VDRV, so they stay above the p-wells and the substrate; no tolerance
       was changed (doc/failures.md, 28).
     - every corner of bench pa (runs/corners.txt) and bench core, CI's signoff run
     - yes
   * - B6
     - x swings about 6 V with the bank between the drain and x; its well junctions can forward-bias;
       x had two bias definitions.
     - serious
     - x has one bias, the bank's own 50k from glb; pa prints each p-well over its terminals and its
       deep n-well (pw_dnw_max_v).
     - figures pw_dnw_max_v, lbank_vgs_max_v, rows vmim, vdg_thick
     - partly: the well junctions are reverse-biased and every MIM stays under 4.05 V in bench robust
       (its MIMs return to VDRV, doc/failures.md, 34), but the terminal junctions touch 0.58-0.79 V
       forward (doc/failures.md, 29; pending row crossings)
   * - B7
     - Test meas-9.1 bounded a run in seconds.
     - minor
     - The bound is gone; the case prints its time.
     - tests/meas.test
     - yes
   * - B8
     - Blocks opened with port summaries and long defensive comments.
     - minor
     - spice/, benches/pa.sp, meas/ and tests/ rewritten in the house style.
     - read at review
     - yes
   * - B9
     - With rb_ctrl in bench pa the idle time would run at the RF step.
     - serious
     - The carrier rests low until 1 ns before drv_en and the run takes 4-ns steps with a charge floor
       of 1e-12 until 2 ns before it; the RF part runs on error control. At tt: 67.8 s a run against
       74.7 s for the deck without the controller, figures within 0.005 dB and 0.03 point.
     - runs/pa_idle_step.txt; CI time in runs/ci_time.txt
     - yes
   * - B10
     - A pd pulse shorter than a clock is never seen by the synchroniser.
     - serious
     - pd presets both pd synchroniser flops and clears the wait counter asynchronously.
     - row logic_bench: pd pulses of 1, 4 and 5 ns, one straddling a clock edge, at 10 and 50 MHz; the
       planted fault tests/faults/pd_only_synchronised.patch
     - yes
   * - B11
     - The high-pass match presents 5.45 - j7.0 ohm at 1.95 GHz, so band 1 loses more in the network.
     - serious
     - The match is now a low-pass L-section with a DC block (9.9 - j5.8 ohm at 1.95 GHz): band 1 at tt
       went from 15.3 dBm and 16% to 16.1 dBm and 28%. A larger on-state bank was tried and dropped.
     - rows eff_overall, pout_min in band 1; runs/attempts/band1_network, eff_overall_b to eff_overall_d;
       ``make sweep``
     - yes (Pout met at every corner; band 1 efficiency at ss_hot and ss_cold pending)
   * - B12
     - Under a layout fault only labelled nets can be probed.
     - serious
     - mid, db and dbm are labelled on metal in rb_core's top cell; the layout fault is caught by lvs.
     - the [[fault]] of signoff/rb_core.toml
     - yes

Review of the drawn core at every corner
----------------------------------------

The landed point on the extracted core was read at every corner, with long runs of bench pa, runs into a
2:1 load and probes of the slow corners (F1-F5), a review of the plan that followed added C1-C5, and a
read of the documents against the runs added F6.
Their work comes after the model, the controller and the datasheet; until it lands each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - F1
     - Bench pa's window opens before vhi, x and dbm settle: at 90 periods band 1 at ss_hot reads
       0.45 point higher and tt vmim 0.27 V higher.
     - serious
     - Measure the settling, start the slow nodes settled, print the drift between the last two windows.
     - bench pa prints drift_pout_db, drift_eff_pts and drift_stress_v (meas/pa_post.tcl -drift 1,
       tests meas-10.1 to 10.4), 0.12 dB and 0.56 point at tt in band 0 in CI; ``make settling``
       (runs/settling_1us.txt) ran 1 us at tt and ss_hot: Pout settles after 500-1300 periods, 0.11-0.34 dB
       higher. Bench pa now starts vcas settled and measures 60 periods (doc/analysis.md); against a
       run ten times as long (runs/settling.txt) it reads up to 0.034 dB, 0.15 point and 0.16 V low,
       over the aims: vhi settles in 80-140 periods
     - partly (pending)
   * - F2
     - Into a 2:1 load at 315 degrees the thick drain-gate reaches 5.52 V at ff_hot, and at tt the run
       stops (timestep too small in rb_bankdrv; on the settled bench, at the load bank's p-well).
     - serious
     - ``make vswr``, the stop mended, the rating stated.
     - ``make vswr`` (runs/vswr.txt): 48 runs of 2:1 at eight phases, tt, ff_hot and ss_cold, both
       bands, all finished, thick drain-gate at most 5.22 V; the stop was the deep n-well dragged under
       the substrate at burst start, mended by feeding the wells through 5k (doc/failures.md, 43;
       runs/vswr_10k.txt before); 2.5:1 reaches 5.55 V at ff_hot (runs/vswr_2p5.txt). Rating 2:1 at
       tt, ff_hot and ss_cold in the README and the datasheet
     - yes
   * - F3
     - Capacitance-only extraction leaves the straps' resistance out of a 1.1-ohm switch path.
     - serious
     - Hand estimate with current densities; a trunk resistor in every bench.
     - doc/analysis.md: 0.19 ohm once the drain bus and M1's strips were mended for electromigration
       (doc/failures.md, 39); rtd and rts in spice/rb_top.spice, so in every bench, and in bench
       model's core runs; ``make sweep`` picked again with them
     - yes
   * - F4
     - The finite choke returns +313 / -161 mA at the carrier to an ideal VPA.
     - serious
     - A VPA supply with its decoupling in the network, sized and stated.
     - trials in doc/analysis.md ("VPA supply and its decoupling"): no decoupling tried keeps
       efficiency within 0.5 point; the best (rb_vpadc) is in spice/rb_network.spice, so in every bench
     - partly (pending)
   * - F5
     - The drain bank's size was never swept.
     - minor
     - The sweep writes the drain bank's unit count for band 1.
     - ``make sweep`` writes db_units and db_rows (runs/ab_sweep_1g95_d2x6.csv, runs/ab_sweep_joint.csv)
     - yes
   * - F6
     - The 2:1 rating missed ff_cold_lowdrv; the wait's text omitted the 20-pF DC block.
     - serious
     - Narrow the rating; correct the text.
     - README, datasheet: 2:1 fails at ff_cold_lowdrv band 0, 300-330 degrees; x settles in about 1 us
       (doc/failures.md, 44, 45)
     - yes
   * - C1
     - A match bank at the 2.8-pF target costs band 0 about 0.6 point at ss_hot, where it has none to
       give.
     - serious
     - A recorded attempt, adopted only where the sweep's rule picks it.
     - runs/attempts/eff_overall_f: dropped, band 1's Pout at tt falls 0.35 dB
     - yes
   * - C2
     - A pick that spends all of tt band-1 Pout's headroom fails pout_mismatch.
     - serious
     - The pick holds tt Pout at least 0.05 dB over 16 dBm.
     - ``make sweep``'s rule (sweep/ab_sweep.tcl); no point holds it, so pout_typ is pending
     - partly (pending)
   * - C3
     - Strap resistance and VPA decoupling added after the pick take band 0 at ss_hot under 25%.
     - serious
     - Both enter every bench before the sweep.
     - bench pa and ``make sweep`` with both in place (runs/ab_sweep_joint.csv)
     - yes
   * - C4
     - If x relaxes through the bank's bias, settling to 0.1 point takes 570-900 periods.
     - serious
     - Measure the settling once, start slow nodes settled, budget CI on the measured run.
     - runs/settling_1us.txt (1 us, before the settled start); bench pa's settled start and its drift
       figure; runs/settling.txt (60 against 600 periods: up to 0.034 dB, 0.15 point, 0.16 V); CI's
       time in runs/ci_time.txt (2773 s, over the 30-minute aim)
     - partly (pending)
   * - C5
     - The kit's generator draws cap_mim_m3_1 at most 30 um a side, so a sweep that writes 35 um gets
       an LVS mismatch.
     - minor
     - The sweep writes a count of identical units of at most 30 um.
     - the drain bank as 25-um units (layout/dbank.tcl, LVS in signoff run at three sizes) and the
       load bank's side at most 30 um; rb_bias's 100-um MIMs remain
     - partly (pending)
