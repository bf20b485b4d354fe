// Written by `lucidrows verilog` from the Liberty file lr_sc__tt_025C_1v80.lib and cells/lr_sc__staoi21_1/lr_sc__staoi21_1.v; do not edit.
// Path delays (ns) are cell_rise and cell_fall at input slew 0.08 ns and load 0.004 pF.
`timescale 1ns / 1ps
`default_nettype none

module lr_sc__staoi21_1 (
    output wire Y,
    input  wire A1,
    input  wire A2,
    input  wire B,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);

  assign Y = ~((A1 & A2) | B);

  specify
    (A1 => Y) = (1.27382, 0.511061);
    (A2 => Y) = (1.23292, 0.451866);
    (B => Y) = (1.12728, 0.109785);
  endspecify

endmodule

`default_nettype wire
