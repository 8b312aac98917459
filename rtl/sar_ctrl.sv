// SAR controller
`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int DISCARD = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       pd_a,
    output logic       track,
    output logic       track_b,
    output logic       preset,
    output logic       preset_b,
    output logic       mid_reset,
    output logic       mid_reset_b,
    output logic       clk_cmp,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_TRACK = 4'd4;
    localparam logic [3:0] LAST_TRIAL = 4'd14;
    localparam logic [3:0] RETURN = 4'd15;
    localparam logic [3:0] MID_RESET = 4'd3;
    localparam logic [9:0] PRESET = 10'b10_0000_0000;

    logic       pd_meta;
    logic       pd_sync;
    logic       awake;
    logic [3:0] cycle;
    logic [9:0] trial;
    logic [9:0] result;
    logic       compare;
    logic       parked;
    logic       asleep;
    logic [3:0] next;
    logic [9:0] decided;
    logic [1:0] discard_left;

    // Bits that return to the preset as the frame enters each cycle. Returned all at once with
    // the array floating, the bits would move every array node by the conductance-weighted step,
    // up to 0.9 V past the rails. Each group moves the array by well under 0.1 V: the LSB half
    // returns first with mid floating, the MSB half once the switches hold the top nodes, and the
    // larger drivers ramp slowly while preset is high.
    function automatic logic [9:0] return_group(input logic [3:0] entered);
        case (entered)
            RETURN:  return 10'b00_0001_0000;
            4'd0:    return 10'b00_0000_1000;
            4'd1:    return 10'b10_0000_0100;
            4'd2:    return 10'b01_0000_0011;
            4'd3:    return 10'b00_1110_0000;
            default: return 10'b00_0000_0000;
        endcase
    endfunction

    function automatic logic [9:0] returned(input logic [9:0] bits, input logic [3:0] entered);
        logic [9:0] group;
        group = return_group(entered);
        return (bits & ~group) | (PRESET & group);
    endfunction

    // synchronise pd
    // Both stages reset to 1 so that the analog stays down after reset until
    // a clocked release, even with no clock at power-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // Release is immediate, so the bias starts while the synchroniser runs.
    // Assertion waits for the edge at which the frame below is aborted.
    assign pd_a = pd & pd_sync;
    assign awake = !pd_meta;

    // step the frame
    assign asleep = !awake || pd_sync;
    assign next = cycle + 4'd1;

    // keep or drop the bit under trial, then try the next one
    always_comb begin
        decided = trial;
        if (cycle > LAST_TRACK && cycle <= LAST_TRIAL) begin
            decided[LAST_TRIAL - cycle] = !cmp;
            if (cycle < LAST_TRIAL)
                decided[LAST_TRIAL - 4'd1 - cycle] = 1'b1;
        end
    end

    // A power-down aborts a conversion into the return, which then runs to its end on the clock,
    // so the DAC is parked at the preset with the same steps as at the end of a frame.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd0;
            parked <= 1'b1;
            trial <= PRESET;
            result <= 10'd0;
            compare <= 1'b0;
        end else if (parked) begin
            if (!asleep) begin
                parked <= 1'b0;
                cycle <= next;
            end
        end else if (asleep && cycle > LAST_TRACK && cycle <= LAST_TRIAL) begin
            cycle <= RETURN;
            trial <= returned(trial, RETURN);
            compare <= 1'b0;
        end else if (asleep && (cycle == MID_RESET || cycle == LAST_TRACK)) begin
            parked <= 1'b1;
            cycle <= 4'd0;
            compare <= 1'b0;
        end else begin
            cycle <= next;
            compare <= (cycle >= LAST_TRACK) && (cycle < LAST_TRIAL);
            trial <= returned(decided, next);
            if (cycle > LAST_TRACK && cycle <= LAST_TRIAL)
                result[LAST_TRIAL - cycle] <= cmp;
        end
    end

    // publish the result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 10'd0;
            valid <= 1'b0;
            discard_left <= 2'(DISCARD);
        end else begin
            valid <= 1'b0;
            if (!awake || pd_sync) begin
                discard_left <= 2'(DISCARD);
            end else if (cycle == LAST_TRIAL) begin
                if (discard_left == 2'd0) begin
                    code <= {result[9:1], cmp};
                    valid <= 1'b1;
                end else begin
                    discard_left <= discard_left - 2'd1;
                end
            end
        end
    end

    // drive the analog
    // Parked, the switches stay open and the pre-track switches hold the top nodes at the input.
    // They close for the return and open a cycle before the sample, and the mid gates close once
    // the LSB half is back, so that mid is left within vref/32 of its rail by charge alone.
    assign track = !(parked && pd_sync) && (cycle <= LAST_TRACK);
    assign track_b = !track;
    assign preset = parked || cycle == RETURN || cycle <= MID_RESET;
    assign preset_b = !preset;
    assign mid_reset = parked || cycle == MID_RESET || cycle == LAST_TRACK;
    assign mid_reset_b = !mid_reset;
    assign clk_cmp = compare & !clk;

    // The bottom-plate drivers invert, and the N array takes the complement
    // code, so the P drivers get the inverted trial and the N drivers get it as is.
    assign dp = ~trial;
    assign dn = trial;

endmodule
