// occam_row__dly_1: delay stage. X = A (delayed; the model has no delay).
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__dly_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
    assign X = A;
endmodule
`default_nettype wire
