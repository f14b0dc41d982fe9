// occam_row__or2_1: dual-rail DCVS OR2, drive 1. X = A | B, X_N = !X.
// A_N and B_N must be the complements of A and B; otherwise both trees
// fight (A = A_N = 1 with B_N = 1 pulls both outputs) and the state
// is unknown. Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__or2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X,
    output wire X_N
);
    wire ok = ((A ^ A_N) === 1'b1) && ((B ^ B_N) === 1'b1);
    assign X   = ok ? (A | B) : 1'bx;
    assign X_N = ok ? ~(A | B) : 1'bx;
endmodule
`default_nettype wire
