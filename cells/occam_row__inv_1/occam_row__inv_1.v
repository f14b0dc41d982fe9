// occam_row__inv_1: inverter, drive 1. Y = !A.
// Port order follows the CDL's .subckt line.
`timescale 1ns / 1ps
`default_nettype none
module occam_row__inv_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);
    assign Y = ~A;
endmodule
`default_nettype wire
