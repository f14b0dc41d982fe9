// occam_row__ssaspl9t_1: SSASPL pulsed latch, 9T (7T plus the input
// inverter that makes D_N from D): single-ended D.
// While CKP is high, Q follows D; while CKP is low, Q and Q_N hold.
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__ssaspl9t_1 (
    input  wire CKP,
    input  wire D,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Q,
    output wire Q_N
);
    reg q;
    always @* begin
        if (CKP === 1'b1) begin
            if (D === 1'b1)      q = 1'b1;
            else if (D === 1'b0) q = 1'b0;
            else                 q = 1'bx;
        end
    end
    assign Q = q;
    assign Q_N = ~q;
endmodule
`default_nettype wire
