// occam_row__split_1: single-to-dual splitter, drive 1. X = A, X_N = !A,
// their edges matched. Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__split_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X,
    output wire X_N
);
    assign X = A;
    assign X_N = ~A;
endmodule
`default_nettype wire
