// occam_row__pgen_1: pulse generator. X = A & !B: with B a delayed copy
// of A, X is a pulse from A's rising edge to B's.
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__pgen_1 (
    input  wire A,
    input  wire B,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
    assign X = A & ~B;
endmodule
`default_nettype wire
