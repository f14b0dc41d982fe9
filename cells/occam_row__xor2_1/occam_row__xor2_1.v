// occam_row__xor2_1: dual-rail DCVS XOR2, drive 1. X = A ^ B, X_N = !X.
// The inputs come in complementary pairs (A_N = !A, B_N = !B); a pair
// that is not complementary leaves the outputs unknown.
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__xor2_1 (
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
    wire ok = (A === ~A_N) && (B === ~B_N) && (A !== 1'bx) && (B !== 1'bx);
    assign X   = ok ? (A ^ B) : 1'bx;
    assign X_N = ok ? ~(A ^ B) : 1'bx;
endmodule
`default_nettype wire
