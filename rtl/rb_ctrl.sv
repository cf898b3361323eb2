// Power-down, band and driver-enable sequencing of Rose Band.
`timescale 1ns / 1ps

module rb_ctrl #(
    parameter int WAIT = 100  // 2 us at 50 MHz (x relaxes over about 1 us, so is still settling at drv_en)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic band,
    input  logic pd,
    output logic drv_en,
    output logic bank
);

  localparam int CW = $clog2(WAIT + 1);

  logic          band_meta, band_sync;
  logic          pd_meta, pd_sync;
  logic          ready;
  logic [CW-1:0] count;

  // pd and reset clear ready at once; a pd pulse shorter than a clock still restarts the wait,
  // because it presets the pd synchroniser and clears the counter with no clock edge.
  logic clear;
  assign clear = pd | ~rst_n;

  // BAND SYNCHRONISER AND BANK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_meta <= 1'b0;
      band_sync <= 1'b0;
      bank      <= 1'b0;
    end else begin
      band_meta <= band;
      band_sync <= band_meta;
      if (!ready) bank <= band_sync;
    end
  end

  // PD SYNCHRONISER, WAIT AND READY
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
      count   <= '0;
      ready   <= 1'b0;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
      if (pd_sync) begin
        count <= '0;
      end else if (ready) begin
        if (band_sync != bank) begin  // band change restarts the wait
          ready <= 1'b0;
          count <= '0;
        end
      end else if (band_sync != bank) begin
        count <= '0;
      end else if (count == CW'(WAIT)) begin
        ready <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  assign drv_en = ready & ~pd;

endmodule
