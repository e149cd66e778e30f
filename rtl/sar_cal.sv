// ==========================================================================
// sar_cal.sv  6-bit SAR for the f0 calibration
// ==========================================================================

`timescale 1ns / 1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       done
);

  // Every flop works on the falling strobe edge, half a period after the
  // comparator fires, so cmp is sampled while the SR latch holds it.
  //
  // The code is 63 in reset, so every trim plate is switched to VSS while
  // the filter is held. The search loads 32 on the edge that releases it,
  // eight falling edges before the first decision. Turning bits off from
  // 63 moves no charge, while a plate never switched floats up near vcm.

  logic [1:0] release_sync;
  logic       running;
  logic [2:0] period_count;
  logic [5:0] trial;

  // reset release
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // search
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      code         <= 6'b111111;
      trial        <= 6'b100000;
      period_count <= 3'd0;
      done         <= 1'b0;
    end else if (!running) begin
      if (release_sync[0])
        code <= 6'b100000;
    end else if (!done) begin
      period_count <= period_count + 3'd1;
      if (period_count == 3'd7) begin
        code  <= (cmp ? code : code & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
      end
    end

endmodule
