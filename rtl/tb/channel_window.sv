`timescale 1ns / 1ps

module channel_window #(
    parameter real SETTLE_NS = 2.5,
    parameter real TONE_NS   = 7.0
) (
    input  logic [1:0] sel,
    input  logic       hold,
    input  logic       tone,
    input  logic [3:0] good,
    output logic       win_ok
);

    logic [1:0] settled_sel;
    logic heard;
    logic detector;

    // WIN_OK keeps the previous channel's verdict for SETTLE_NS after SEL changes
    assign #(SETTLE_NS) settled_sel = sel;

    // the detector enters the window TONE_NS after a tone that arrives while HOLD
    // is high, and leaves it at once when the tone or HOLD goes
    always @(posedge tone or negedge hold) heard <= hold & tone;

    assign #(TONE_NS, 0) detector = heard & tone & good[3];

    assign win_ok = settled_sel == 2'd3 ? detector : good[settled_sel];

endmodule
