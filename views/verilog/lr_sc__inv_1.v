// Written by `lucidrows verilog` from the Liberty file lr_sc__tt_025C_1v80.lib and cells/lr_sc__inv_1/lr_sc__inv_1.v; do not edit.
// Path delays (ns) are cell_rise and cell_fall at input slew 0.08 ns and load 0.004 pF.
`timescale 1ns / 1ps
`default_nettype none

module lr_sc__inv_1 (
    output wire Y,
    input  wire A,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);

  assign Y = ~A;

  specify
    (A => Y) = (0.150743, 0.0654902);
  endspecify

endmodule

`default_nettype wire
