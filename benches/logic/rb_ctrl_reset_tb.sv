// Reset test of rb_ctrl from unknown flops, in eight copies.
`timescale 1ns / 1ps

module rb_ctrl_reset_tb;

  localparam real TCLK = 20.0;  // 50 MHz
  localparam int N = 8;

  int unknown = 0;
  int checks = 0;

  // OUTPUT CHECK
  task automatic check(input int copy, input logic drv_en, input logic bank, input string when);
    checks += 2;
    if (drv_en !== 1'b0 && drv_en !== 1'b1) begin
      unknown++;
      $display("UNKNOWN copy %0d: drv_en is %b %s", copy, drv_en, when);
    end
    if (bank !== 1'b0 && bank !== 1'b1) begin
      unknown++;
      $display("UNKNOWN copy %0d: bank is %b %s", copy, bank, when);
    end
  endtask

  // ONE COPY PER INPUT STATE
  for (genvar i = 0; i < N; i++) begin : g
    localparam logic BAND0 = i[0];
    localparam logic PD0 = i[1];
    localparam bit CLOCKED = i[2];  // clock runs during reset

    logic clk = 1'b0, rst_n = 1'b1, band = BAND0, pd = PD0;
    logic drv_en, bank;
    bit run = CLOCKED;

    always #(TCLK / 2.0) if (run) clk = ~clk;

    rb_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .band(band),
        .pd(pd),
        .drv_en(drv_en),
        .bank(bank)
    );

    // Reset is asserted at 0.5 ns rather than held from time 0, because Icarus never acts on an
    // asynchronous reset that is low from the start.
    initial begin
      #0.5;
      rst_n = 1'b0;
      #0.5;
      check(i, drv_en, bank, "with reset held, before any clock edge");
      #(5 * TCLK);
      check(i, drv_en, bank, "with reset held, 5 clock periods in");

      // release
      #(TCLK * 0.3);
      rst_n = 1'b1;
      #0.001;
      check(i, drv_en, bank, "at reset release");

      run = 1'b1;
      repeat (4) begin
        @(posedge clk);
        #1.0;
        check(i, drv_en, bank, "in the first clocks after reset");
      end

      // inputs held past the wait
      for (int k = 0; k < 6; k++) begin
        band = (k == 1 || k == 2 || k == 5) ? ~BAND0 : BAND0;
        pd = (k == 2 || k == 3) ? ~PD0 : PD0;
        repeat (130) begin
          @(posedge clk);
          #1.0;
          check(i, drv_en, bank, $sformatf("with band %b pd %b after reset", band, pd));
        end
      end
    end
  end

  // SUMMARY
  initial begin
    #(1000 * TCLK);
    $display("logic_reset: %0d copies, %0d output checks", N, checks);
    if (checks != N * 2 * (3 + 4 + 6 * 130)) begin
      $display("logic_reset: expected %0d output checks", N * 2 * (3 + 4 + 6 * 130));
      $fatal(1, "the checks did not all run");
    end
    $display("logic_reset completed");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
