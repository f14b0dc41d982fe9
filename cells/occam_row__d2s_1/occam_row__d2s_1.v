// occam_row__d2s_1: differential-to-single-ended buffer, drive 1.
// X = Q for a complementary pair (Q_N = !Q). Q = Q_N = 0 turns both of
// X's drivers off: X holds its charge. Q = Q_N = 1 turns both on against
// each other: X unknown (and unknown after it until a complementary pair
// writes again). Port order follows the CDL.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__d2s_1 (
    input  wire Q,
    input  wire Q_N,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
    reg x;
    always @* begin
        if (Q === 1'b1 && Q_N === 1'b0)      x = 1'b1;
        else if (Q === 1'b0 && Q_N === 1'b1) x = 1'b0;
        else if (Q === 1'b0 && Q_N === 1'b0) x = x;
        else                                 x = 1'bx;
    end
    assign X = x;
endmodule
`default_nettype wire
