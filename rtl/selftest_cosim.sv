`timescale 1ns / 1ps

module selftest_cosim (
    input  logic [4:0] in,
    output logic [5:0] out
);

    selftest sequencer (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .test_en (in[2]),
        .strobe  (in[3]),
        .win_ok  (in[4]),
        .sel     (out[1:0]),
        .hold    (out[2]),
        .tone_req(out[3]),
        .pass    (out[4]),
        .done    (out[5])
    );

endmodule
