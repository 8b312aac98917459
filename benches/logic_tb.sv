// Self-checking bench of the controller in the model
`timescale 1ns / 1fs

module logic_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real FRAME_NS = 16 * CLOCK_NS;
    localparam real VREF = 1.2;
    localparam real LSB = 2.0 * VREF / 1023.0;
    localparam real COMMON_MODE = 0.6;
    localparam real TIME_LIMIT_NS = 2.0e6;
    localparam logic [9:0] PRESET = 10'b10_0000_0000;

    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    real vin = 0.0;
    logic phase = 1'b0;
    logic running = 1'b1;
    logic gate = 1'b1;
    logic clk;
    logic rst_n;
    logic pd = 1'b0;
    logic [9:0] code;
    logic valid;
    logic [9:0] late_code;
    logic late_valid;

    adc_model dut (.vinp, .vinn, .clk, .rst_n, .pd, .code, .valid);
    adc_model #(.DISCARD(1)) late (.vinp, .vinn, .clk, .rst_n, .pd, .code(late_code), .valid(late_valid));

    // gate the clock while it is low, so that it stops and restarts on its grid
    always #(CLOCK_NS / 2) phase = !phase;
    always @(negedge phase) gate <= running;
    assign clk = phase & gate;

    int edges = 0;
    always @(posedge clk) edges++;

    // bookkeeping
    int checks = 0;
    int failures = 0;
    bit armed = 1'b0;

    function automatic void check(input bit ok, input string reason);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, reason);
        end
    endfunction

    // Reduce with XOR instead of calling $isunknown, whose result Icarus 13 misreads in a condition.
    function automatic bit known(input logic [63:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic bit same_time(input real a, input real b);
        return a - b < 0.001 && b - a < 0.001;
    endfunction

    function automatic int expected_code(input real v);
        int k;
        k = int'($floor(v / LSB)) + 512;
        return k < 0 ? 0 : k > 1023 ? 1023 : k;
    endfunction

    function automatic real centre(input int k);
        return (k - 511.5) * LSB;
    endfunction

    task automatic apply(input real v);
        vin = v;
        vinp = COMMON_MODE + v / 2;
        vinn = COMMON_MODE - v / 2;
    endtask

    // frame monitor
    real track_rose = -1.0;
    real track_fell = -1.0;
    real valid_rose = -1.0;
    real last_valid = -1.0;
    real late_rose = -1.0;
    real sampled = 0.0;
    int strobes = 0;
    bit frame_open = 1'b0;
    bit in_stream = 1'b0;
    int valids = 0;
    int codes_checked = 0;

    always @(posedge dut.controller.track) begin
        track_rose = $realtime;
        frame_open = 1'b0;
    end

    always @(negedge dut.controller.track) begin
        track_fell = $realtime;
        sampled = vin;
        strobes = 0;
        frame_open = 1'b1;
    end

    always @(posedge dut.controller.clk_cmp) begin
        if (armed) begin
            check(clk === 1'b0, "latch strobed while the clock is high");
            check(rst_n === 1'b1 && dut.controller.pd_a === 1'b0, "latch strobed in reset or power-down");
            check(frame_open && dut.controller.track === 1'b0 && valid === 1'b0,
                  $sformatf("latch strobed outside the decisions (track %b, valid %b)",
                            dut.controller.track, valid));
            strobes++;
        end
    end

    // discard monitor state
    bit fresh = 1'b1;
    int wakeups = 0;
    int dropped = 0;
    int kept = 0;

    always @(posedge pd or negedge rst_n) begin
        fresh = 1'b1;
        in_stream = 1'b0;
    end

    // check each frame at its strobe
    // Read code 1 ps after valid rises, since both registers change at the same edge.
    always @(posedge valid) begin
        real rose;
        rose = $realtime;
        valid_rose = rose;
        valids++;
        #0.001;
        if (armed) begin
            check(frame_open && same_time(rose - track_fell, 10 * CLOCK_NS),
                  $sformatf("valid %0.3f ns after track fell, expected %0.1f", rose - track_fell, 10 * CLOCK_NS));
            check(same_time(track_fell - track_rose, 5 * CLOCK_NS),
                  $sformatf("track high for %0.3f ns, expected %0.1f", track_fell - track_rose, 5 * CLOCK_NS));
            check(strobes == 10, $sformatf("%0d latch strobes between track falling and valid, expected 10", strobes));
            if (in_stream)
                check(same_time(rose - last_valid, FRAME_NS),
                      $sformatf("valid %0.3f ns after the one prior, expected %0.1f", rose - last_valid, FRAME_NS));
            check(code === expected_code(sampled),
                  $sformatf("code %0d for %0.6f V, expected %0d", code, sampled, expected_code(sampled)));
            codes_checked++;

            // Drop the first code after a wake-up, pass the rest
            if (fresh) begin
                check(late_valid === 1'b0, "DISCARD = 1 delivered the first code after a wake-up");
                dropped++;
                fresh = 1'b0;
            end else begin
                check(late_valid === 1'b1 && late_code === expected_code(sampled),
                      $sformatf("DISCARD = 1 gave valid %b code %0d, expected valid 1 code %0d",
                                late_valid, late_code, expected_code(sampled)));
                kept++;
            end
        end
        last_valid = rose;
        in_stream = 1'b1;
        frame_open = 1'b0;
    end

    always @(negedge valid) begin
        if (armed && rst_n === 1'b1)
            check(same_time($realtime - valid_rose, CLOCK_NS),
                  $sformatf("valid high for %0.3f ns, expected %0.1f", $realtime - valid_rose, CLOCK_NS));
    end

    always @(posedge late_valid) begin
        late_rose = $realtime;
        #0.001;
        if (armed)
            check(valid === 1'b1, "DISCARD = 1 strobed valid in a frame that the other instance did not");
    end

    always @(negedge late_valid) begin
        if (armed && rst_n === 1'b1)
            check(same_time($realtime - late_rose, CLOCK_NS),
                  $sformatf("DISCARD = 1 valid high for %0.3f ns, expected %0.1f", $realtime - late_rose, CLOCK_NS));
    end

    // watch for unknowns
    always @(code, valid, late_code, late_valid, dut.controller.pd_a, dut.controller.track,
             dut.controller.clk_cmp, dut.controller.dp, dut.controller.dn) begin
        if (armed)
            check(known({code, valid, late_code, late_valid, dut.controller.pd_a, dut.controller.track,
                               dut.controller.clk_cmp, dut.controller.dp, dut.controller.dn}),
                  $sformatf("unknown output: code %b valid %b, DISCARD = 1 code %b valid %b, pd_a %b track %b clk_cmp %b dp %b dn %b",
                            code, valid, late_code, late_valid, dut.controller.pd_a, dut.controller.track,
                            dut.controller.clk_cmp, dut.controller.dp, dut.controller.dn));
    end

    // return monitor
    // The bits that must be back at the preset in each cycle of the return, and the switch
    // and gate states of each cycle, checked after every edge of a running frame.
    int return_checks = 0;

    function automatic logic [9:0] back_by(input logic [3:0] c);
        case (c)
            4'd15:   return 10'b00_0001_0000;
            4'd0:    return 10'b00_0001_1000;
            4'd1:    return 10'b10_0001_1100;
            4'd2:    return 10'b11_0001_1111;
            default: return 10'b11_1111_1111;
        endcase
    endfunction

    always @(posedge clk) begin
        logic [3:0] c;
        #0.002;
        c = dut.controller.cycle;
        if (armed && rst_n === 1'b1 && dut.controller.parked === 1'b0 && (c >= 4'd15 || c <= 4'd4)) begin
            return_checks++;
            check(((dut.controller.dn ^ PRESET) & back_by(c)) == 10'd0 && dut.controller.dp === ~dut.controller.dn,
                  $sformatf("cycle %0d: dn %b dp %b, expected bits %b at the preset", c,
                            dut.controller.dn, dut.controller.dp, back_by(c)));
            check(dut.controller.track === (c <= 4'd4) && dut.controller.preset === (c >= 4'd15 || c <= 4'd3)
                  && dut.controller.mid_reset === (c == 4'd3 || c == 4'd4) && dut.controller.clk_cmp === 1'b0,
                  $sformatf("cycle %0d: track %b preset %b mid_reset %b clk_cmp %b", c, dut.controller.track,
                            dut.controller.preset, dut.controller.mid_reset, dut.controller.clk_cmp));
            check(dut.controller.track_b === !dut.controller.track && dut.controller.preset_b === !dut.controller.preset
                  && dut.controller.mid_reset_b === !dut.controller.mid_reset,
                  $sformatf("cycle %0d: a complement output disagrees", c));
        end
    end

    // hold-down monitor
    bit held_down = 1'b0;
    string down_reason = "";

    task automatic check_down(input string what);
        check(dut.controller.pd_a === 1'b1 && dut.controller.track === 1'b0 && dut.controller.clk_cmp === 1'b0
              && valid === 1'b0 && late_valid === 1'b0 && dut.controller.preset === 1'b1
              && dut.controller.mid_reset === 1'b1 && dut.controller.dn === PRESET,
              $sformatf("%s: analog not held down (pd_a %b, track %b, clk_cmp %b, valid %b, preset %b, mid_reset %b, dn %b)",
                        what, dut.controller.pd_a, dut.controller.track, dut.controller.clk_cmp, valid,
                        dut.controller.preset, dut.controller.mid_reset, dut.controller.dn));
    endtask

    always @(dut.controller.pd_a, dut.controller.track, dut.controller.clk_cmp, valid, late_valid) begin
        if (held_down)
            check_down(down_reason);
    end

    // reset monitor
    bit held_reset = 1'b0;

    task automatic check_reset_values(input string what);
        check(code === 10'd0 && valid === 1'b0 && late_code === 10'd0 && late_valid === 1'b0,
              $sformatf("%s: code %0d valid %b, DISCARD = 1 code %0d valid %b, expected 0 and 0",
                        what, code, valid, late_code, late_valid));
        check(dut.controller.track === 1'b0 && dut.controller.track_b === 1'b1 && dut.controller.clk_cmp === 1'b0,
              $sformatf("%s: track %b track_b %b clk_cmp %b, expected 0 1 0", what,
                        dut.controller.track, dut.controller.track_b, dut.controller.clk_cmp));
        check(dut.controller.dp === ~PRESET && dut.controller.dn === PRESET,
              $sformatf("%s: dp %b dn %b, expected the preset", what, dut.controller.dp, dut.controller.dn));
        check(dut.controller.preset === 1'b1 && dut.controller.mid_reset === 1'b1,
              $sformatf("%s: preset %b mid_reset %b, expected the pre-track switches and mid gates closed", what,
                        dut.controller.preset, dut.controller.mid_reset));
        check(dut.controller.pd_a === pd,
              $sformatf("%s: pd_a %b with pd %b", what, dut.controller.pd_a, pd));
    endtask

    always @(code, valid, late_code, late_valid, dut.controller.track, dut.controller.clk_cmp,
             dut.controller.dp, dut.controller.dn, dut.controller.pd_a) begin
        if (held_reset)
            check_reset_values("in reset");
    end

    // waits, bounded so that a broken frame fails a check instead of hanging
    task automatic await_valid(input string what);
        int n;
        n = 0;
        do begin
            @(posedge clk);
            #0.001;
            n++;
        end while (valid !== 1'b1 && n < 40);
        check(valid === 1'b1, $sformatf("%s: no valid within 40 cycles", what));
    endtask

    task automatic await_cycle(input int number, input string what);
        int n;
        n = 0;
        do begin
            @(posedge clk);
            #0.001;
            n++;
        end while (dut.controller.cycle !== 4'(number) && n < 40);
        check(dut.controller.cycle === 4'(number), $sformatf("%s: cycle %0d not reached", what, number));
    endtask

    // Follow a release of pd or reset edge by edge: track must wait for the synchroniser,
    // the frame must deliver at the seventeenth edge, and nothing must come earlier.
    task automatic expect_wake(input string what, output real to_fall, output real to_valid);
        real released, edge_at;
        int prior;
        released = $realtime;
        prior = valids;
        wakeups++;
        #0.001;
        check(dut.controller.pd_a === 1'b0, $sformatf("%s: pd_a still high after release", what));

        @(posedge clk);
        #0.001;
        check(dut.controller.track === 1'b0, $sformatf("%s: track high at the first edge after release", what));
        @(posedge clk);
        edge_at = $realtime;
        #0.001;
        check(dut.controller.track === 1'b1 && same_time(track_rose, edge_at),
              $sformatf("%s: track did not rise at the second edge after release", what));

        repeat (5) @(posedge clk);
        edge_at = $realtime;
        #0.001;
        check(dut.controller.track === 1'b0 && same_time(track_fell, edge_at),
              $sformatf("%s: track did not fall at the seventh edge after release", what));

        repeat (10) @(posedge clk);
        edge_at = $realtime;
        #0.001;
        check(valid === 1'b1 && same_time(valid_rose, edge_at) && valids == prior + 1,
              $sformatf("%s: %0d valid strobes up to the seventeenth edge after release, expected 1 at it",
                        what, valids - prior));
        to_fall = track_fell - released;
        to_valid = valid_rose - released;
    endtask

    // After a power-down the return runs on the clock: the frame steps to cycle 15 from a
    // decision, returns the preset with the switches closed, and parks after cycle 3 or 4.
    task automatic await_park(input string what, input int most);
        int n;
        n = 0;
        while (dut.controller.parked !== 1'b1 && n < most) begin
            @(posedge clk);
            #0.001;
            n++;
        end
        check(dut.controller.parked === 1'b1, $sformatf("%s: not parked within %0d edges", what, most));
    endtask

    // report a group
    int group_checks = 0;
    int group_failures = 0;

    function automatic void start_group();
        group_checks = checks;
        group_failures = failures;
    endfunction

    function automatic void end_group(input string line);
        $display("logic_tb: %s; %0d checks, %0d failed", line, checks - group_checks, failures - group_failures);
    endfunction

    // inputs at code centres over the whole range, the end codes and each bit alone
    real inputs [$];

    function automatic void make_inputs();
        for (int k = 0; k < 4; k++)
            inputs.push_back(centre(k));
        for (int j = 0; j < 64; j++)
            inputs.push_back(centre(16 * j + j % 16));
        for (int b = 0; b < 10; b++) begin
            inputs.push_back(centre(1 << b));
            inputs.push_back(centre(1023 - (1 << b)));
        end
        for (int k = 510; k < 514; k++)
            inputs.push_back(centre(k));
        for (int k = 1020; k < 1024; k++)
            inputs.push_back(centre(k));
        inputs.push_back(-VREF);
        inputs.push_back(VREF);
        inputs.push_back(-VREF - 0.05);
        inputs.push_back(VREF + 0.05);
    endfunction

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "logic_tb: time-out at %0.1f ns", $realtime);
    end

    initial begin
        real to_fall, to_valid, strobe_at, down_at;
        int prior, first_code, codes_before, edges_before;

        make_inputs();
        apply(inputs[0]);

        // power up in reset
        #1 rst_n = 1'b0;
        #0.001 armed = 1'b1;
        check_reset_values("power-up reset");
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        expect_wake("power-up", to_fall, to_valid);

        // a. DC codes
        start_group();
        codes_before = codes_checked - 1;
        for (int i = 1; i < inputs.size(); i++) begin
            #(40 - 0.001) apply(inputs[i]);
            await_valid("a");
        end
        end_group($sformatf("a. %0d DC codes from %0d to %0d", codes_checked - codes_before,
                            expected_code(-VREF), expected_code(VREF)));

        // b. frame timing
        start_group();
        prior = valids;
        for (int k = 100; k < 1000; k += 225) begin
            #(40 - 0.001) apply(centre(k));
            await_valid("b");
        end
        end_group($sformatf("b. frames: 5 track cycles, 10 strobes, valid one cycle, 16 cycles apart; %0d frames checked in all",
                            valids));

        // c. pd 10 ns after valid rises
        start_group();
        apply(centre(200));
        await_valid("c");
        strobe_at = valid_rose;
        #(10 - 0.001) pd = 1'b1;
        @(negedge valid);
        check(same_time($realtime - strobe_at, CLOCK_NS),
              $sformatf("c: valid high for %0.3f ns with pd rising 10 ns into it", $realtime - strobe_at));
        #0.001;
        check(dut.controller.pd_a === 1'b0, "c: pd_a high at the first edge after pd");
        @(posedge clk);
        down_at = $realtime;
        #0.001;
        check(same_time(down_at - strobe_at, 2 * CLOCK_NS) && dut.controller.pd_a === 1'b1,
              "c: pd_a not high at the second edge after pd");
        prior = valids;
        await_park("c", 4);
        down_reason = "c";
        held_down = 1'b1;
        check_down("c");
        #(3 * FRAME_NS);
        check_down("c");
        check(valids == prior, $sformatf("c: %0d valid strobes while down", valids - prior));
        held_down = 1'b0;
        apply(centre(900));
        @(posedge clk);
        #20 pd = 1'b0;
        expect_wake("c", to_fall, to_valid);
        end_group("c. pd 10 ns into valid: full strobe, return completed, none while down, wake-up on time");

        // d. pd in cycle 13
        start_group();
        apply(centre(77));
        await_cycle(13, "d");
        prior = valids;
        #30 pd = 1'b1;
        @(posedge clk);
        #0.001;
        check(dut.controller.pd_a === 1'b0 && dut.controller.cycle === 4'd14,
              "d: frame did not step to cycle 14 at the first edge after pd");
        @(posedge clk);
        #0.001;
        check(dut.controller.pd_a === 1'b1 && dut.controller.track === 1'b0 && dut.controller.cycle === 4'd15
              && dut.controller.clk_cmp === 1'b0, "d: frame not aborted into the return at the second edge after pd");
        await_park("d", 5);
        down_reason = "d";
        check_down("d: parked");
        held_down = 1'b1;
        #(3 * FRAME_NS);
        check_down("d");
        held_down = 1'b0;
        check(valids == prior, $sformatf("d: %0d valid strobes from the aborted frame or while down", valids - prior));
        apply(centre(951));
        @(posedge clk);
        #50 pd = 1'b0;
        expect_wake("d", to_fall, to_valid);
        end_group("d. pd in cycle 13: no valid from the aborted frame, return to preset on the clock, then held down");

        // e. clock stopped seven cycles after pd
        start_group();
        apply(centre(640));
        await_cycle(8, "e");
        prior = valids;
        #20 pd = 1'b1;
        repeat (7) @(posedge clk);
        running = 1'b0;
        #0.001;
        down_reason = "e: clock stopped";
        check_down(down_reason);
        held_down = 1'b1;
        #(CLOCK_NS);
        edges_before = edges;
        #(5 * FRAME_NS);
        check(clk === 1'b0 && edges == edges_before, "e: clock not stopped");
        check_down(down_reason);
        apply(centre(333));
        running = 1'b1;
        repeat (4) @(posedge clk);
        check_down("e: clock restarted");
        held_down = 1'b0;
        check(valids == prior, $sformatf("e: %0d valid strobes while down", valids - prior));
        #1 pd = 1'b0;
        expect_wake("e", to_fall, to_valid);

        // The release comes 1 ns after an edge, so the frame arithmetic puts track's fall
        // at 7 cycles less 1 ns and valid at 17 cycles less 1 ns.
        check(same_time(to_fall, 7 * CLOCK_NS - 1.0) && same_time(to_valid, 17 * CLOCK_NS - 1.0),
              $sformatf("e: release to track fall %0.3f ns and to valid %0.3f ns, expected %0.1f and %0.1f",
                        to_fall, to_valid, 7 * CLOCK_NS - 1.0, 17 * CLOCK_NS - 1.0));
        first_code = code;
        @(negedge valid);
        end_group($sformatf("e. clock stopped in power-down; release to track fall %0.3f us, to valid %0.3f us, strobe ends at %0.3f us, code %0d",
                            to_fall / 1e3, to_valid / 1e3, (to_valid + CLOCK_NS) / 1e3, first_code));

        // f. reset in mid-frame
        start_group();
        apply(centre(700));
        await_cycle(9, "f");
        @(negedge clk);
        #10;
        check(dut.controller.clk_cmp === 1'b1 && code !== 10'd0,
              "f: reset not placed in a strobe with a code held");
        rst_n = 1'b0;
        #0.001;
        check_reset_values("f: reset in cycle 9");
        held_reset = 1'b1;
        repeat (2) @(posedge clk);
        #0.001;
        check_reset_values("f: reset held");

        // Raise pd inside reset: the synchroniser is held at 1, so pd_a follows pd with no edge.
        #20 pd = 1'b1;
        #0.001;
        check(dut.controller.pd_a === 1'b1, "f: pd_a low with pd high in reset");
        #20 pd = 1'b0;
        repeat (2) @(posedge clk);
        #0.001;
        check_reset_values("f: reset held");
        held_reset = 1'b0;
        prior = valids;
        #30 rst_n = 1'b1;
        expect_wake("f", to_fall, to_valid);

        // reset while valid is high
        apply(centre(444));
        await_valid("f");
        #(40 - 0.001) rst_n = 1'b0;
        #0.001;
        check_reset_values("f: reset during valid");
        held_reset = 1'b1;
        repeat (3) @(posedge clk);
        held_reset = 1'b0;
        #30 rst_n = 1'b1;
        expect_wake("f", to_fall, to_valid);
        end_group("f. reset in a strobe and in valid: reset values at once, no valid, frame after two edges");

        // g. DISCARD = 1
        start_group();
        apply(centre(555));
        await_cycle(3, "g");
        #20 pd = 1'b1;
        #(FRAME_NS);
        apply(centre(123));
        @(posedge clk);
        #20 pd = 1'b0;
        expect_wake("g", to_fall, to_valid);
        for (int k = 800; k < 1000; k += 77) begin
            #(40 - 0.001) apply(centre(k));
            await_valid("g");
        end
        check(!fresh && dropped == wakeups,
              $sformatf("g: %0d codes dropped after %0d wake-ups", dropped, wakeups));
        end_group($sformatf("g. DISCARD = 1: %0d first codes dropped after %0d wake-ups, %0d later codes delivered; return to preset checked at %0d edges in all",
                            dropped, wakeups, kept, return_checks));

        $display("logic_tb: done, %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
