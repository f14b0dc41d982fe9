// occam_row__ssaspl_2: SSASPL pulsed latch, 7T core, drive 2 (buffered Q, Q_N).
// While CKP is high, Q follows D (D_N must be its complement); while CKP
// is low, Q and Q_N hold. D = D_N while CKP is high leaves the state
// unknown. Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__ssaspl_2 (
    input  wire CKP,
    input  wire D,
    input  wire D_N,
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
            if (D === 1'b1 && D_N === 1'b0)      q = 1'b1;
            else if (D === 1'b0 && D_N === 1'b1) q = 1'b0;
            else                                 q = 1'bx;
        end
    end
    assign Q = q;
    assign Q_N = ~q;
endmodule
`default_nettype wire
