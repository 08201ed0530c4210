`timescale 1ns / 1ps

// behavioural stand-in for the kit's latch-based clock gate, whose Verilog view Icarus reads only in part
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK && enable;

endmodule
