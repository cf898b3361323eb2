// Self-checking testbench of rb_ctrl with the PA model rb_pa.
`timescale 1ns / 1ps

module rb_ctrl_tb;

  // The wait is checked against the load bank's need rather than rb_ctrl's WAIT. It counts from the
  // last pd release, band change, bank change or reset release.
  localparam int REQ_CLOCKS = 100;  // 2 us at 50 MHz
  localparam real REQ_NS = 2000.0;  // bank terminals, also covers the bias
  localparam int SYNC_EDGES = 3;  // two synchroniser flops and ready
  localparam int RISE_EDGES = REQ_CLOCKS + 8;  // longest legal wait for drv_en

  // model operating point
  localparam real VPA = 1.5, VDRV = 1.8, TEMP_C = 27.0;

  logic clk = 1'b0, rst_n = 1'b1, band = 1'b0, pd = 1'b0;
  logic drv_en, bank;
  real  tclk = 20.0;  // ns, set per pass

  always #(tclk / 2.0) clk = ~clk;

  rb_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .band(band),
      .pd(pd),
      .drv_en(drv_en),
      .bank(bank)
  );

  // BOOKKEEPING
  int    failures = 0;
  int    case_failures = 0;
  int    cases = 0;
  string case_name = "start";
  string failed_cases = "";
  bit    started = 0;  // monitors start at the first reset

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (case_failures <= 5) $display("FAIL [%s] %s (at %0.3f ns)", case_name, what, $realtime);
    if (case_failures == 5) $display("FAIL [%s] further failed checks of this case are counted, not printed", case_name);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case;
    if (case_failures == 0) $display("case %-44s passed", case_name);
    else begin
      $display("case %-44s FAILED (%0d checks)", case_name, case_failures);
      failed_cases = {failed_cases, " ", case_name};
    end
  endtask

  // EVENTS THE WAIT COUNTS FROM
  int      edges_since_event = 0;
  realtime t_event = 0;
  int      band_edges = 1000;  // edges since the band pin moved
  int      still_edges = 0;  // same, or since reset release
  realtime t_drv_fall = -1;
  bit      drv_low_at_edge = 1;  // drv_en low at the previous edge
  int      rises = 0;

  always @(posedge clk) begin
    edges_since_event++;
    band_edges++;
    still_edges++;
  end
  always @(negedge pd or posedge rst_n or bank) begin
    edges_since_event = 0;
    t_event = $realtime;
  end
  always @(band) begin
    edges_since_event = 0;
    t_event = $realtime;
    band_edges = 0;
    still_edges = 0;
  end
  always @(posedge rst_n) still_edges = 0;

  // MONITORS

  // drv_en low under pd or reset
  // The check waits 1 ps, because the path is combinational and drv_en must fall in the same time step.
  always @(pd or rst_n or drv_en) begin
    #0.001;
    if (started && pd === 1'b1 && drv_en !== 1'b0) fail("drv_en not low while pd is high");
    if (started && rst_n === 1'b0 && drv_en !== 1'b0) fail("drv_en not low while rst_n is low");
  end

  // outputs never unknown
  // Reduction XOR is used, because $isunknown on a concatenation misbehaves in Icarus 13.
  always @(drv_en or bank or posedge clk) begin
    #0.001;
    if (started && (^{drv_en, bank}) === 1'bx) fail($sformatf("unknown output: drv_en %b bank %b", drv_en, bank));
  end

  // drv_en never on the wrong bank
  // The bank is compared with the band pin, so drv_en may stay high on the old bank for SYNC_EDGES
  // edges while the change passes the synchroniser and ready. The model's detuned flag has the same bound.
  always @(drv_en or bank or band or band_edges) begin
    #0.001;
    if (started && drv_en === 1'b1 && bank !== band && band_edges >= SYNC_EDGES)
      fail($sformatf("drv_en high with bank %b != band %b, %0d clocks after the band pin changed", bank, band,
                     band_edges));
  end

  // bank moves only after drv_en fell
  // Reset clears both in the same time step and is left to the rst_n check above.
  always @(bank) begin
    if (started && rst_n === 1'b1 && (drv_en !== 1'b0 || t_drv_fall == $realtime))
      fail($sformatf("bank changed to %b while drv_en was high", bank));
  end
  always @(negedge drv_en) t_drv_fall = $realtime;

  // bank follows band with drv_en low
  always @(posedge clk) begin
    #0.001;
    if (started && rst_n && drv_low_at_edge && drv_en === 1'b0 && still_edges > SYNC_EDGES && bank !== band)
      fail($sformatf("bank %b does not follow band %b with drv_en low", bank, band));
    drv_low_at_edge = (drv_en === 1'b0);
  end

  // drv_en rises only after the wait
  always @(posedge drv_en) begin
    rises++;
    if (started && edges_since_event < REQ_CLOCKS)
      fail($sformatf("drv_en rose %0d clocks after the last event (needs %0d)", edges_since_event, REQ_CLOCKS));
    if (started && $realtime - t_event < REQ_NS)
      fail($sformatf("drv_en rose %0.1f ns after the last event (needs %0.1f)", $realtime - t_event, REQ_NS));
  end

  // PA MODEL
  real  pout_dbm, eff_pct;
  logic detuned;
  rb_pa pa (
      .drv_en(drv_en),
      .bank(bank),
      .band(band),
      .vpa(VPA),
      .vdrv(VDRV),
      .temp_c(TEMP_C),
      .pout_dbm(pout_dbm),
      .eff_pct(eff_pct),
      .detuned(detuned)
  );

  // MODEL CHECKS
  realtime t_detuned = -1;
  realtime detuned_max_ns = 0;
  always @(detuned or band_edges) begin
    #0.001;
    if (started && detuned === 1'b1 && band_edges >= SYNC_EDGES)
      fail($sformatf("model detuned %0d clocks after the band pin changed", band_edges));
    if (started && detuned !== 1'b0 && detuned !== 1'b1) fail("model detuned unknown");
  end
  always @(posedge detuned) t_detuned = $realtime;
  always @(negedge detuned)
    if (t_detuned >= 0 && $realtime - t_detuned > detuned_max_ns) detuned_max_ns = $realtime - t_detuned;
  always @(pout_dbm or drv_en or detuned) begin
    #0.001;
    if (started && pout_dbm > 0.0 && drv_en !== 1'b1)
      fail($sformatf("model gives %0.2f dBm with drv_en low", pout_dbm));
    if (started && drv_en === 1'b1 && detuned === 1'b0 && !(pout_dbm > 0.0))
      fail($sformatf("model gives %0.2f dBm with drv_en high on the right bank", pout_dbm));
  end

  // STIMULUS HELPERS

  // n clocks, then a quarter period
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #(tclk / 4.0);
  endtask

  task automatic expect_rise(input string after);
    int n = 0;
    while (drv_en !== 1'b1 && n < RISE_EDGES) begin
      @(posedge clk);
      #0.001;
      n++;
    end
    if (drv_en !== 1'b1) fail($sformatf("drv_en did not rise within %0d clocks after %s", RISE_EDGES, after));
    else if (bank !== band) fail($sformatf("drv_en rose with bank %b for band %b", bank, band));
    #(tclk / 4.0);
  endtask

  task automatic expect_low(input int n, input string why);
    repeat (n) begin
      @(posedge clk);
      #0.001;
      if (drv_en !== 1'b0) begin
        fail($sformatf("drv_en high %s", why));
        break;
      end
    end
    #(tclk / 4.0);
  endtask

  // drv_en low within SYNC_EDGES
  task automatic expect_drop(input string after);
    int n = 0;
    while (drv_en !== 1'b0 && n <= SYNC_EDGES) begin
      @(posedge clk);
      #0.001;
      n++;
    end
    if (drv_en !== 1'b0) fail($sformatf("drv_en still high %0d clocks after %s", n, after));
    #(tclk / 4.0);
  endtask

  // transmit in band b
  task automatic to_ready(input logic b);
    pd = 1'b1;
    band = b;
    clocks(4);
    pd = 1'b0;
    expect_rise("pd release (set-up)");
  endtask

  task automatic reset_pulse;
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
  endtask

  // CASES AT ONE CLOCK
  task automatic run_cases(input string mhz);
    // reset with pd low
    begin_case({mhz, "/reset_pd_low_band0"});
    pd = 1'b0;
    band = 1'b0;
    reset_pulse();
    expect_rise("reset release");
    end_case();

    begin_case({mhz, "/reset_pd_low_band1"});
    band = 1'b1;
    reset_pulse();
    expect_rise("reset release");
    end_case();

    // reset while transmitting
    begin_case({mhz, "/reset_while_ready"});
    #(tclk * 0.37);
    rst_n = 1'b0;
    #(tclk * 0.2);
    clocks(2);
    rst_n = 1'b1;
    expect_rise("reset release");
    end_case();

    // reset with pd high
    begin_case({mhz, "/reset_pd_high_release_after"});
    pd = 1'b1;
    reset_pulse();
    expect_low(2 * REQ_CLOCKS, "after reset with pd held high");
    pd = 1'b0;
    expect_rise("pd release");
    end_case();

    begin_case({mhz, "/reset_pd_high_release_during"});
    pd = 1'b1;
    rst_n = 1'b0;
    clocks(3);
    pd = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    expect_rise("reset release");
    end_case();

    // band toggles under pd
    begin_case({mhz, "/band_toggles_under_pd"});
    pd = 1'b1;
    clocks(2);
    for (int i = 0; i < 6; i++) begin
      band = ~band;
      expect_low(i + 4, "with pd high during band toggles");
    end
    band = ~band;  // held one clock
    clocks(1);
    band = ~band;
    expect_low(2 * REQ_CLOCKS, "with pd high after band toggles");
    pd = 1'b0;
    expect_rise("pd release after band toggles");
    end_case();

    // pd in idle, waiting and ready
    begin_case({mhz, "/pd_in_idle"});
    pd = 1'b1;
    clocks(4);
    pd = 1'b0;
    clocks(1);  // release still in the synchroniser
    pd = 1'b1;
    clocks(3);
    pd = 1'b0;
    expect_rise("pd release from idle");
    end_case();

    begin_case({mhz, "/pd_in_waiting"});
    pd = 1'b1;
    clocks(4);
    pd = 1'b0;
    clocks(REQ_CLOCKS / 2);
    pd = 1'b1;
    clocks(3);
    pd = 1'b0;
    expect_rise("pd release while waiting");
    end_case();

    begin_case({mhz, "/pd_in_ready"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    #(tclk * 0.1);
    pd = 1'b1;
    clocks(5);
    pd = 1'b0;
    expect_rise("pd release from ready");
    end_case();

    // band change while transmitting
    begin_case({mhz, "/band_change_transmitting"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    band = ~band;
    expect_drop("a band change while transmitting");
    expect_rise("band change while transmitting");
    band = ~band;
    expect_drop("a second band change while transmitting");
    expect_rise("second band change while transmitting");
    end_case();

    // band pulses while transmitting
    // The bank never changes, but drv_en has dropped and the wait must run again.
    begin_case({mhz, "/band_pulse_one_clock_transmitting"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    band = ~band;
    clocks(1);
    band = ~band;
    expect_drop("a band pulse of one clock while transmitting");
    expect_rise("band pulse of one clock while transmitting");
    end_case();

    begin_case({mhz, "/band_pulse_two_clocks_transmitting"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    band = ~band;
    clocks(2);
    band = ~band;
    expect_drop("a band pulse of two clocks while transmitting");
    expect_rise("band pulse of two clocks while transmitting");
    end_case();

    // band change while waiting
    begin_case({mhz, "/band_change_waiting"});
    to_ready(band);
    pd = 1'b1;
    clocks(2);
    pd = 1'b0;
    clocks(REQ_CLOCKS / 2);
    band = ~band;
    expect_rise("band change while waiting");
    end_case();

    // pd release with band change
    begin_case({mhz, "/pd_release_with_band_change"});
    pd = 1'b1;
    clocks(6);
    pd = 1'b0;
    band = ~band;
    expect_rise("pd release with band change");
    end_case();

    // pd pulses shorter than a clock
    begin_case({mhz, "/pd_pulse_5ns_ready"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    @(posedge clk);
    #(tclk / 2.0 - 2.5);
    pd = 1'b1;
    #5.0;
    pd = 1'b0;
    expect_rise("a 5 ns pd pulse");
    end_case();

    begin_case({mhz, "/pd_pulse_straddling_edge_ready"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    @(posedge clk);
    #(tclk - 2.0);
    pd = 1'b1;
    #4.0;  // across the next edge
    pd = 1'b0;
    expect_rise("a 4 ns pd pulse across a clock edge");
    end_case();

    begin_case({mhz, "/pd_pulse_5ns_waiting"});
    pd = 1'b1;
    clocks(2);
    pd = 1'b0;
    clocks(REQ_CLOCKS / 2);
    #(tclk / 8.0);
    pd = 1'b1;
    #5.0;
    pd = 1'b0;
    expect_rise("a 5 ns pd pulse while waiting");
    end_case();

    begin_case({mhz, "/pd_pulse_1ns_ready"});
    if (drv_en !== 1'b1) fail("not transmitting at the start of the case");
    pd = 1'b1;
    #1.0;
    pd = 1'b0;
    expect_rise("a 1 ns pd pulse");
    end_case();

    // pd and band change during reset
    begin_case({mhz, "/pd_band_change_during_reset"});
    pd = 1'b1;
    rst_n = 1'b0;
    clocks(2);
    band = ~band;
    clocks(2);
    rst_n = 1'b1;
    expect_low(10, "with pd held after reset");
    pd = 1'b0;
    expect_rise("pd release after reset");
    end_case();
  endtask

  // ONE PASS A CLOCK
  // 10 MHz is taken as the slowest clock, because only the fastest (50 MHz) is set. There the band pin
  // takes 300 ns to drop drv_en, and a 5 ns pd pulse is a twentieth of a clock.
  initial begin
    $display("logic bench: rb_ctrl with rb_pa, wait needed %0d clocks and %0.0f ns", REQ_CLOCKS, REQ_NS);
    tclk = 100.0;

    // Reset is asserted at 0.5 ns rather than held from time 0, because Icarus never acts on an
    // asynchronous reset that is low from the start.
    #0.5;
    rst_n = 1'b0;
    #0.5;
    started = 1;
    run_cases("10MHz");

    rst_n = 1'b0;
    clocks(2);
    tclk = 20.0;
    clocks(2);
    run_cases("50MHz");

    clocks(4);
    if (rises == 0) fail("drv_en never rose");
    $display("logic bench: %0d cases, %0d drv_en rises, longest model detuned window %0.1f ns", cases, rises,
             detuned_max_ns);
    if (failures) $display("failed cases:%s", failed_cases);
    $display("logic bench completed");
    $display("failures = %0d", failures);
    $finish;
  end

  // time-out
  initial begin
    #50ms;
    $display("logic bench: time-out");
    $fatal(1, "time-out");
  end

endmodule
