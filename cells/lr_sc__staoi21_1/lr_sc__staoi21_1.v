// lr_sc__staoi21_1: functional model; the hysteresis of the Schmitt trigger on A1 and A2 is not modelled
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

endmodule

`default_nettype wire
