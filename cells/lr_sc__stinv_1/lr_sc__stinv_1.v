// lr_sc__stinv_1: functional model; the hysteresis of the Schmitt trigger is not modelled
`timescale 1ns / 1ps
`default_nettype none

module lr_sc__stinv_1 (
    output wire Y,
    input  wire A,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);

  assign Y = ~A;

endmodule

`default_nettype wire
