// Reset test of the controller
`timescale 1ns / 1ps

module reset_case #(
    parameter NAME = "running",
    parameter real CLOCK_START_NS = 0.0,
    parameter logic IDLE_LEVEL = 1'b0
) ();

    localparam real CLOCK_NS = 125.0;
    localparam int WIDTH = 39;

    // Count in a loop: Icarus 13 miscounts $countones of an expression.
    function automatic int ones(input logic [WIDTH-1:0] value);
        int n;
        n = 0;
        for (int b = 0; b < WIDTH; b++)
            n += value[b] === 1'b1;
        return n;
    endfunction

    logic clk = IDLE_LEVEL;
    logic rst_n;
    logic pd;
    logic cmp;
    logic pd_a;
    logic track;
    logic track_b;
    logic preset;
    logic preset_b;
    logic mid_reset;
    logic mid_reset_b;
    logic clk_cmp;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] code;
    logic valid;

    sar_ctrl controller (
        .clk, .rst_n, .pd, .cmp, .pd_a, .track, .track_b, .preset, .preset_b, .mid_reset, .mid_reset_b,
        .clk_cmp, .dp, .dn, .code, .valid
    );

    wire [WIDTH-1:0] outputs = {pd_a, track, track_b, preset, preset_b, mid_reset, mid_reset_b, clk_cmp, dp, dn, code, valid};

    logic [WIDTH-1:0] ever_unknown = '0;
    int checks = 0;
    bit armed = 1'b0;
    bit done = 1'b0;
    bit strobed = 1'b0;

    function automatic string bit_name(input int b);
        if (b == 0)
            return "valid";
        if (b <= 10)
            return $sformatf("code[%0d]", b - 1);
        if (b <= 20)
            return $sformatf("dn[%0d]", b - 11);
        if (b <= 30)
            return $sformatf("dp[%0d]", b - 21);
        case (b)
            31: return "clk_cmp";
            32: return "mid_reset_b";
            33: return "mid_reset";
            34: return "preset_b";
            35: return "preset";
            36: return "track_b";
            37: return "track";
            default: return "pd_a";
        endcase
    endfunction

    function automatic void sample(input string when);
        logic [WIDTH-1:0] unknown;
        string names;
        checks++;
        names = "";
        for (int b = 0; b < WIDTH; b++)
            unknown[b] = outputs[b] !== 1'b0 && outputs[b] !== 1'b1;
        if (unknown != '0) begin
            for (int b = WIDTH - 1; b >= 0; b--)
                if (unknown[b])
                    names = {names, " ", bit_name(b), "=", $sformatf("%b", outputs[b])};
            ever_unknown |= unknown;
            $display("UNKNOWN %0.3f ns %s, %s:%s", $realtime, NAME, when, names);
        end
    endfunction

    task automatic settle_and_sample(input string when);
        #0.001;
        sample(when);
    endtask

    // start the clock
    initial begin
        #(CLOCK_START_NS);
        forever #(CLOCK_NS / 2) clk = !clk;
    end

    // Drive the comparator only at its strobes and leave it unknown in between, as a latch
    // output is only defined after a decision.
    always @(posedge clk_cmp) begin
        if (strobed)
            cmp = 1'($urandom);
    end

    always @(posedge clk) begin
        if (strobed) begin
            #1;
            cmp = 1'bx;
        end
    end

    // sample on a grid that no clock edge meets
    initial begin
        #1;
        forever begin
            if (armed && !done)
                sample("grid");
            #5;
        end
    end

    initial begin
        // power up with every input unknown
        #2;
        if ((^code) !== 1'bx)
            $fatal(1, "reset_tb: %s: code known before reset, so unknowns cannot be seen", NAME);
        pd = 1'b1;
        #1 rst_n = 1'b0;
        armed = 1'b1;
        settle_and_sample("reset asserted with pd high");

        // set pd and the comparator each way in reset
        for (int p = 1; p >= 0; p--) begin
            for (int c = 0; c < 3; c++) begin
                #7;
                pd = 1'(p);
                cmp = c == 0 ? 1'bx : 1'(c - 1);
                settle_and_sample($sformatf("in reset, pd %b cmp %b", pd, cmp));
            end
        end

        // wait in reset for a clock that has not started
        if ($realtime < CLOCK_START_NS)
            #(CLOCK_START_NS - $realtime);

        // change pd and the comparator every half cycle in reset
        for (int k = 0; k < 12; k++) begin
            @(clk);
            #3;
            pd = k % 4 < 2;
            cmp = k % 3 == 0 ? 1'bx : 1'(k % 3 - 1);
            settle_and_sample($sformatf("in reset with the clock running, pd %b cmp %b", pd, cmp));
        end

        // release with pd high
        pd = 1'b1;
        cmp = 1'bx;
        @(posedge clk);
        #30 rst_n = 1'b1;
        settle_and_sample("released with pd high");
        repeat (6) begin
            @(posedge clk);
            settle_and_sample("pd high after release");
            @(negedge clk);
            settle_and_sample("pd high after release");
        end

        // convert, with the comparator known only at its strobes
        strobed = 1'b1;
        @(posedge clk);
        #20 pd = 1'b0;
        settle_and_sample("pd released");
        repeat (40) begin
            @(posedge clk);
            settle_and_sample("converting");
        end

        // reset in a strobe, comparator unknown
        @(posedge clk_cmp);
        #10;
        strobed = 1'b0;
        cmp = 1'bx;
        rst_n = 1'b0;
        settle_and_sample("reset in a strobe");
        repeat (4) begin
            @(posedge clk);
            settle_and_sample("in reset after a strobe");
            @(negedge clk);
            settle_and_sample("in reset after a strobe");
        end

        // release with pd low
        @(posedge clk);
        #30 rst_n = 1'b1;
        strobed = 1'b1;
        settle_and_sample("released with pd low");
        repeat (40) begin
            @(posedge clk);
            settle_and_sample("converting after reset");
        end

        // reset during valid
        @(posedge valid);
        #40;
        strobed = 1'b0;
        cmp = 1'bx;
        rst_n = 1'b0;
        settle_and_sample("reset during valid");
        repeat (3) begin
            @(posedge clk);
            settle_and_sample("in reset after valid");
        end

        done = 1'b1;
        $display("reset_tb: %s: %0d samples, %0d output bits unknown", NAME, checks, ones(ever_unknown));
    end

endmodule

module reset_tb;

    localparam real TIME_LIMIT_NS = 1.0e5;

    reset_case #(.NAME("clock running"), .CLOCK_START_NS(0.0)) running ();
    reset_case #(.NAME("clock not started (low)"), .CLOCK_START_NS(1000.0), .IDLE_LEVEL(1'b0)) still_low ();
    reset_case #(.NAME("clock not started (high)"), .CLOCK_START_NS(1000.0), .IDLE_LEVEL(1'b1)) still_high ();

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "reset_tb: time-out at %0.1f ns", $realtime);
    end

    logic [34:0] unknown;

    initial begin
        wait (running.done && still_low.done && still_high.done);
        unknown = running.ever_unknown | still_low.ever_unknown | still_high.ever_unknown;
        $display("reset_tb: done, %0d checks, %0d unknown output bits",
                 running.checks + still_low.checks + still_high.checks, running.ones(unknown));
        $finish;
    end

endmodule
