// ==========================================================================
// sar_cosim.sv  sar_cal packed for d_cosim
// ==========================================================================

`timescale 1ns / 1ps

// vlnggen reorders ports, so all signals travel in one vector each way:
// in = {clk, rst_n, cmp}, out = {done, code[5:0]}.
module sar_cosim (
  input  logic [2:0] in,
  output logic [6:0] out
);

  sar_cal sar (
    .clk   (in[2]),
    .rst_n (in[1]),
    .cmp   (in[0]),
    .code  (out[5:0]),
    .done  (out[6])
  );

endmodule
