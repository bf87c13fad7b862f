`timescale 1ns / 1ps

module selftest_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test_en = 1'b1;
    logic [1:0] sel[2];
    logic hold[2];
    logic tone_req[2];
    logic pass[2];
    logic done[2];

    int unknown = 0;

    always #0.5 clk = ~clk;

    selftest by_reset (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (1'b1),
        .strobe  (1'b0),
        .win_ok  (1'b0),
        .sel     (sel[0]),
        .hold    (hold[0]),
        .tone_req(tone_req[0]),
        .pass    (pass[0]),
        .done    (done[0])
    );

    selftest by_enable (
        .clk     (clk),
        .rst_n   (1'b1),
        .test_en (test_en),
        .strobe  (1'b0),
        .win_ok  (1'b0),
        .sel     (sel[1]),
        .hold    (hold[1]),
        .tone_req(tone_req[1]),
        .pass    (pass[1]),
        .done    (done[1])
    );

    function automatic int unknown_bits(int copy);
        logic [5:0] outputs;
        int bits;

        outputs = {sel[copy], hold[copy], tone_req[copy], pass[copy], done[copy]};
        bits = 0;
        for (int index = 0; index < 6; index++) bits += outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return bits;
    endfunction

    task automatic count(string when);
        string names[2] = '{"by_reset", "by_enable"};

        for (int copy = 0; copy < 2; copy++)
            if (unknown_bits(copy) > 0) begin
                unknown += unknown_bits(copy);
                $display("unknown: %s has %0d output bits x or z %s", names[copy], unknown_bits(copy), when);
            end
    endtask

    initial begin
        // unknown state, clock running
        // every copy must start unknown, or the count below proves nothing
        repeat (3) @(negedge clk);
        if (unknown_bits(0) == 0 || unknown_bits(1) == 0)
            $fatal(1, "selftest_reset_tb: outputs known before the clear");

        // one copy cleared by rst_n, the other by test_en
        #0.2;
        rst_n = 1'b0;
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        count("with the clear held");

        // released, strobe low
        rst_n = 1'b1;
        test_en = 1'b1;
        repeat (4) @(negedge clk);
        count("after release");

        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
