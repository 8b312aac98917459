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
    output logic       clk_cmp,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_TRACK = 4'd4;
    localparam logic [3:0] LAST_TRIAL = 4'd14;
    localparam logic [9:0] PRESET = 10'b10_0000_0000;

    logic       pd_meta;
    logic       pd_sync;
    logic       awake;
    logic [3:0] cycle;
    logic [9:0] trial;
    logic [9:0] result;
    logic       compare;
    logic [1:0] discard_left;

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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd0;
            trial <= PRESET;
            result <= 10'd0;
            compare <= 1'b0;
        end else if (!awake || pd_sync) begin
            cycle <= 4'd0;
            trial <= PRESET;
            compare <= 1'b0;
        end else begin
            cycle <= cycle + 4'd1;
            compare <= (cycle >= LAST_TRACK) && (cycle < LAST_TRIAL);

            // keep or drop the bit under trial, then try the next one
            if (cycle > LAST_TRACK && cycle <= LAST_TRIAL) begin
                result[LAST_TRIAL - cycle] <= cmp;
                trial[LAST_TRIAL - cycle] <= !cmp;
                if (cycle < LAST_TRIAL)
                    trial[LAST_TRIAL - 4'd1 - cycle] <= 1'b1;
            end

            // return to preset for the next track
            if (cycle >= LAST_TRIAL)
                trial <= PRESET;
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
    assign track = !pd_sync && (cycle <= LAST_TRACK);
    assign track_b = !track;
    assign clk_cmp = compare & !clk;

    // The bottom-plate drivers invert, and the N array takes the complement
    // code, so the P drivers get the inverted trial and the N drivers get it as is.
    assign dp = ~trial;
    assign dn = trial;

endmodule
