// Co-simulation wrapper
`timescale 1ns / 1ps

// Scalar ports only: the Icarus shim of d_cosim stalls when a bit between 4 and 31
// of an output vector wider than 32 bits changes.
module sar_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic cmp,
    output logic pd_a,
    output logic track,
    output logic track_b,
    output logic preset,
    output logic preset_b,
    output logic mid_reset,
    output logic mid_reset_b,
    output logic clk_cmp,
    output logic dp9,
    output logic dp8,
    output logic dp7,
    output logic dp6,
    output logic dp5,
    output logic dp4,
    output logic dp3,
    output logic dp2,
    output logic dp1,
    output logic dp0,
    output logic dn9,
    output logic dn8,
    output logic dn7,
    output logic dn6,
    output logic dn5,
    output logic dn4,
    output logic dn3,
    output logic dn2,
    output logic dn1,
    output logic dn0,
    output logic code9,
    output logic code8,
    output logic code7,
    output logic code6,
    output logic code5,
    output logic code4,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic valid
);

    sar_ctrl #(.DISCARD(0)) controller (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .cmp(cmp),
        .pd_a(pd_a),
        .track(track),
        .track_b(track_b),
        .preset(preset),
        .preset_b(preset_b),
        .mid_reset(mid_reset),
        .mid_reset_b(mid_reset_b),
        .clk_cmp(clk_cmp),
        .dp({dp9, dp8, dp7, dp6, dp5, dp4, dp3, dp2, dp1, dp0}),
        .dn({dn9, dn8, dn7, dn6, dn5, dn4, dn3, dn2, dn1, dn0}),
        .code({code9, code8, code7, code6, code5, code4, code3, code2, code1, code0}),
        .valid(valid)
    );

endmodule
