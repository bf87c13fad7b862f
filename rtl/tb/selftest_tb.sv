`timescale 1ns / 1ps

module selftest_tb;

    localparam int SETTLE_CYCLES  = 4;
    localparam int HOLD_CYCLES    = 2;
    localparam int TONE_CYCLES    = 6;
    localparam int TIMEOUT_CYCLES = 2048;

    localparam int SEQUENCE_LIMIT = TIMEOUT_CYCLES + 256;
    localparam int STROBE_CYCLES  = 3;
    localparam int ANSWER_DELAY   = 1;
    localparam int LATE_DELAY     = TIMEOUT_CYCLES - 8;
    localparam int CLEAR_CYCLES   = 5;
    localparam int QUIET_CYCLES   = 40;

    // tester's answer to TONE_REQ
    typedef enum {TONE, QUIET, SILENT} answer_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b1;
    logic strobe = 1'b0;
    logic tone = 1'b0;
    logic [3:0] good = 4'b1111;
    logic win_ok;
    logic [1:0] sel;
    logic hold;
    logic tone_req;
    logic pass;
    logic done;

    int failures = 0;
    string case_name = "reset";
    int reference_length;

    always #0.5 clk = ~clk;

    selftest #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .TONE_CYCLES   (TONE_CYCLES),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .strobe  (strobe),
        .win_ok  (win_ok),
        .sel     (sel),
        .hold    (hold),
        .tone_req(tone_req),
        .pass    (pass),
        .done    (done)
    );

    channel_window channel (
        .sel   (sel),
        .hold  (hold),
        .tone  (tone),
        .good  (good),
        .win_ok(win_ok)
    );

    function automatic void check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (%0.1f ns)", case_name, what, $realtime);
        end
    endfunction

    // $isunknown of a concatenation reads 1 in Icarus 13, so the bits are reduced instead
    function automatic bit has_unknown(logic [5:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic bit cleared();
        return {sel, hold, tone_req, pass, done} === 6'b0;
    endfunction

    // one sequence from the start strobe to DONE, checked cycle by cycle
    task automatic run_sequence(string name, logic [3:0] sense_good, answer_t answer, int delay,
                                bit stray, bit expect_pass, output int length);
        int cycle;
        int strobe_left;
        int hold_cycle;
        int tone_req_cycle;
        int answer_cycle;
        int dwell[4];
        logic [1:0] last_sel;
        logic verdict;
        logic [1:0] visits[4];
        int steps;
        int strays;
        bit unknown;
        bit early_pass;
        bit early_done;
        bit stray_hold;
        bit stray_tone_req;
        bit dropped;
        bit finished;

        case_name = name;
        good = sense_good;
        tone = 1'b0;
        hold_cycle = -1;
        tone_req_cycle = -1;
        answer_cycle = -1;
        dwell = '{0, 0, 0, 0};
        steps = 0;
        strays = 0;
        unknown = 1'b0;
        early_pass = 1'b0;
        early_done = 1'b0;
        stray_hold = 1'b0;
        stray_tone_req = 1'b0;
        dropped = 1'b0;
        finished = 1'b0;
        length = -1;

        // start strobe
        @(negedge clk);
        check({sel, hold, tone_req} === 4'b0 && !has_unknown({pass, done}),
              "outputs not idle before the start strobe");
        last_sel = sel;
        strobe = 1'b1;
        strobe_left = STROBE_CYCLES;

        for (cycle = 1; cycle <= SEQUENCE_LIMIT; cycle++) begin
            @(negedge clk);

            // observe
            if (has_unknown({sel, hold, tone_req, pass, done})) unknown = 1'b1;
            if (cycle >= 4 && done === 1'b1) begin
                finished = 1'b1;
                break;
            end
            if (cycle >= 4 && pass !== 1'b0) early_pass = 1'b1;
            if (cycle == 4 && done !== 1'b0) early_done = 1'b1;
            if (sel !== last_sel) begin
                if (steps < 4) visits[steps] = sel;
                steps++;
                last_sel = sel;
            end
            if (!has_unknown(sel)) dwell[sel]++;
            if (hold === 1'b1 && hold_cycle < 0) begin
                hold_cycle = cycle;
                if (sel !== 2'd3 || dwell[3] <= SETTLE_CYCLES) stray_hold = 1'b1;
            end
            if (hold_cycle >= 0 && hold !== 1'b1) dropped = 1'b1;
            if (tone_req === 1'b1 && tone_req_cycle < 0) begin
                tone_req_cycle = cycle;
                if (hold !== 1'b1) stray_tone_req = 1'b1;
                answer_cycle = cycle + delay;
            end
            if (tone_req_cycle >= 0 && tone_req !== 1'b1) dropped = 1'b1;

            // tester
            if (strobe_left > 0) begin
                strobe_left--;
                if (strobe_left == 0) strobe = 1'b0;
            end
            if (cycle == answer_cycle && answer != SILENT) begin
                strobe = 1'b1;
                strobe_left = STROBE_CYCLES;
                tone = answer == TONE;
            end
            if (stray && strobe_left == 0
                && ((sel === 2'd1 && dwell[1] == 1) || (sel === 2'd3 && dwell[3] == 1)
                    || (answer_cycle >= 0 && cycle == answer_cycle + STROBE_CYCLES + 2))) begin
                strobe = 1'b1;
                strobe_left = STROBE_CYCLES;
                strays++;
            end
        end

        strobe = 1'b0;
        strobe_left = 0;
        check(finished, "no DONE within the sequence limit");
        if (stray) check(strays == 3, $sformatf("%0d strobes given during the sequence, not 3", strays));
        check(!unknown, "an output was x or z during the sequence");
        check(!early_done, "DONE did not fall after the start strobe");
        check(!early_pass, "PASS rose before DONE");
        check(steps == 3 && visits[0] === 2'd1 && visits[1] === 2'd2 && visits[2] === 2'd3,
              "SEL did not step 0, 1, 2, 3");
        check(dwell[1] == dwell[2] && dwell[1] >= SETTLE_CYCLES,
              $sformatf("uneven or short waits on channels 1 and 2 (%0d, %0d cycles)", dwell[1], dwell[2]));
        check(hold_cycle >= 0 && !stray_hold, "HOLD not raised after tracking on channel 3");
        check(tone_req_cycle > hold_cycle && !stray_tone_req, "TONE_REQ not raised after HOLD");
        check(!dropped, "HOLD or TONE_REQ fell before DONE");

        if (finished) begin
            length = cycle;
            verdict = pass;
            check(pass === expect_pass, $sformatf("PASS %b, expected %b", pass, expect_pass));
            check({sel, hold, tone_req} === 4'b0, "SEL, HOLD or TONE_REQ not back to idle at DONE");
            if (answer == SILENT)
                check(cycle - tone_req_cycle >= TIMEOUT_CYCLES - 1
                      && cycle - tone_req_cycle <= TIMEOUT_CYCLES + 1,
                      $sformatf("timeout after %0d cycles", cycle - tone_req_cycle));
            else
                check(answer_cycle >= 0 && cycle - answer_cycle >= TONE_CYCLES,
                      "DONE too soon after the tone strobe");

            // result latched
            repeat (3) @(negedge clk);
            check(done === 1'b1 && pass === verdict && {sel, hold, tone_req} === 4'b0,
                  "result not held after DONE");
        end
        tone = 1'b0;
    endtask

    task automatic start_sequence(string name);
        case_name = name;
        good = 4'b1111;
        tone = 1'b0;
        @(negedge clk);
        strobe = 1'b1;
        repeat (STROBE_CYCLES) @(negedge clk);
        strobe = 1'b0;
    endtask

    // RST_N or TEST_EN low between clock edges, with a strobe while low
    task automatic clear(bit by_reset);
        bit held;

        #0.1;
        if (by_reset) rst_n = 1'b0;
        else test_en = 1'b0;
        #0.1;
        check(cleared(), $sformatf("outputs not cleared at once (%b)", {sel, hold, tone_req, pass, done}));

        held = 1'b1;
        for (int cycle = 0; cycle < CLEAR_CYCLES; cycle++) begin
            @(negedge clk);
            held &= cleared();
            strobe = cycle == 1;
        end
        strobe = 1'b0;
        rst_n = 1'b1;
        test_en = 1'b1;
        repeat (4) begin
            @(negedge clk);
            held &= cleared();
        end
        check(held, "outputs not idle while cleared or after release");
    endtask

    // STROBE held high across the release must not start a sequence, only a rise after it
    task automatic held_strobe(string name, bit by_reset);
        bit held;

        case_name = name;
        good = 4'b1111;
        tone = 1'b0;
        @(negedge clk);
        strobe = 1'b1;
        if (by_reset) rst_n = 1'b0;
        else test_en = 1'b0;
        repeat (CLEAR_CYCLES) @(negedge clk);
        check(cleared(), "outputs not cleared with the strobe high");

        rst_n = 1'b1;
        test_en = 1'b1;
        held = 1'b1;
        repeat (QUIET_CYCLES) begin
            @(negedge clk);
            held &= cleared();
        end
        check(held, "a strobe high through the release started a sequence");

        strobe = 1'b0;
        repeat (STROBE_CYCLES) begin
            @(negedge clk);
            held &= cleared();
        end
        check(held, "outputs not idle after the held strobe fell");
    endtask

    initial begin
        #200us;
        $display("FAIL %s: simulation limit reached", case_name);
        $fatal(1, "selftest_tb: simulation limit");
    end

    initial begin
        int length;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(cleared(), "outputs not idle after reset");

        // one channel out at a time, so each differs from its neighbours
        run_sequence("good part", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1, reference_length);
        run_sequence("channel 0 out", 4'b1110, TONE, ANSWER_DELAY, 1'b0, 1'b0, length);
        run_sequence("channel 1 out", 4'b1101, TONE, ANSWER_DELAY, 1'b0, 1'b0, length);
        run_sequence("channel 2 out", 4'b1011, TONE, ANSWER_DELAY, 1'b0, 1'b0, length);
        run_sequence("channel 3 out", 4'b0111, TONE, ANSWER_DELAY, 1'b0, 1'b0, length);
        run_sequence("no tone", 4'b1111, QUIET, ANSWER_DELAY, 1'b0, 1'b0, length);
        check(length == reference_length, "sequence length differs from the good part");

        // tester timing
        run_sequence("late tone", 4'b1111, TONE, LATE_DELAY, 1'b0, 1'b1, length);
        check(length == reference_length + LATE_DELAY - ANSWER_DELAY, "late tone sequence length");
        run_sequence("no second strobe", 4'b1111, SILENT, ANSWER_DELAY, 1'b0, 1'b0, length);
        run_sequence("good part after timeout", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1, length);

        // strobes during a sequence
        run_sequence("strobes during good part", 4'b1111, TONE, ANSWER_DELAY, 1'b1, 1'b1, length);
        check(length == reference_length, "sequence length changed by strobes");
        run_sequence("strobes during channel 2 out", 4'b1011, TONE, ANSWER_DELAY, 1'b1, 1'b0, length);
        check(length == reference_length, "sequence length changed by strobes");

        // clears
        start_sequence("test_en low on channel 2");
        for (int cycle = 0; cycle < 64 && sel !== 2'd2; cycle++) @(negedge clk);
        check(sel === 2'd2, "SEL never reached 2");
        clear(1'b0);
        run_sequence("good part after test_en", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1, length);
        check(length == reference_length, "sequence length after test_en");

        start_sequence("rst_n pulse at tone_req");
        for (int cycle = 0; cycle < 64 && tone_req !== 1'b1; cycle++) @(negedge clk);
        check(tone_req === 1'b1, "TONE_REQ never rose");
        clear(1'b1);
        run_sequence("good part after rst_n", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1, length);
        check(length == reference_length, "sequence length after rst_n");

        held_strobe("strobe high as test_en rises", 1'b0);
        run_sequence("good part after a held strobe", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1, length);
        check(length == reference_length, "sequence length after a held strobe");
        held_strobe("strobe high as rst_n rises", 1'b1);
        run_sequence("good part after a held strobe at reset", 4'b1111, TONE, ANSWER_DELAY, 1'b0, 1'b1,
                     length);
        check(length == reference_length, "sequence length after a held strobe at reset");

        case_name = "test_en low after pass";
        check(pass === 1'b1 && done === 1'b1, "no PASS and DONE to clear");
        clear(1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
