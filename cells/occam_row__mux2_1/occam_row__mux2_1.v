// occam_row__mux2_1: dual-rail DCVS MUX2, drive 1. X = S ? A1 : A0,
// X_N = !X. A0_N, A1_N and S_N must be the complements of A0, A1 and S;
// otherwise both trees may fight and the state is unknown. Port order
// follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__mux2_1 (
    input  wire A0,
    input  wire A0_N,
    input  wire A1,
    input  wire A1_N,
    input  wire S,
    input  wire S_N,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X,
    output wire X_N
);
    wire ok = ((A0 ^ A0_N) === 1'b1) && ((A1 ^ A1_N) === 1'b1) && ((S ^ S_N) === 1'b1);
    assign X   = ok ? (S ? A1 : A0) : 1'bx;
    assign X_N = ok ? ~(S ? A1 : A0) : 1'bx;
endmodule
`default_nettype wire
