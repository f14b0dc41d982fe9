// occam_row__tie_1: tie cell. HI = 1, LO = 0.
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__tie_1 (
    output wire HI,
    output wire LO
`ifdef USE_POWER_PINS
    ,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`default_nettype wire
