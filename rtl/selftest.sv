module selftest #(
    parameter int unsigned SETTLE_CYCLES  = 4,
    parameter int unsigned HOLD_CYCLES    = 2,
    parameter int unsigned TONE_CYCLES    = 6,
    parameter int unsigned TIMEOUT_CYCLES = 2048
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       strobe,
    input  logic       win_ok,
    output logic [1:0] sel,
    output logic       hold,
    output logic       tone_req,
    output logic       pass,
    output logic       done
);

    // reads wait two extra cycles for the win_ok synchroniser, which keeps the full
    // settling time for the analog side
    localparam int unsigned SYNC_STAGES = 2;
    localparam int unsigned SETTLE_READ = SETTLE_CYCLES + SYNC_STAGES;
    localparam int unsigned TONE_READ   = TONE_CYCLES + SYNC_STAGES;

    function automatic int unsigned longer(int unsigned a, int unsigned b);
        return a > b ? a : b;
    endfunction

    localparam int unsigned LONGEST_WAIT =
        longer(longer(TIMEOUT_CYCLES, HOLD_CYCLES), longer(SETTLE_READ, TONE_READ));
    localparam int unsigned COUNT_WIDTH = LONGEST_WAIT > 1 ? $clog2(LONGEST_WAIT) : 1;

    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST      = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_READ_LAST = COUNT_WIDTH'(SETTLE_READ - 1);
    localparam logic [COUNT_WIDTH-1:0] HOLD_LAST        = COUNT_WIDTH'(HOLD_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] TONE_READ_LAST   = COUNT_WIDTH'(TONE_READ - 1);
    localparam logic [COUNT_WIDTH-1:0] TIMEOUT_LAST     = COUNT_WIDTH'(TIMEOUT_CYCLES - 1);

    localparam logic [1:0] LAST_SENSE = 2'd2;

    typedef enum logic [2:0] {
        IDLE,
        SENSE,
        TRACK,
        HOLD,
        TONE_WAIT,
        TONE
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic all_in_window;

    // reset: asserted at once, released on the clock
    logic clear_n;
    logic [1:0] reset_sync;
    logic run_n;

    assign clear_n = rst_n & test_en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // input synchronisers
    logic [2:0] strobe_sync;
    logic [1:0] window_sync;
    logic strobe_rise;
    logic in_window;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            strobe_sync <= '0;
            window_sync <= '0;
        end else begin
            strobe_sync <= {strobe_sync[1:0], strobe};
            window_sync <= {window_sync[0], win_ok};
        end
    end

    assign strobe_rise = strobe_sync[1] & ~strobe_sync[2];
    assign in_window = window_sync[1];

    // sequence
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= IDLE;
            count <= '0;
            all_in_window <= 1'b0;
            sel <= '0;
            hold <= 1'b0;
            tone_req <= 1'b0;
            pass <= 1'b0;
            done <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (state)
                IDLE: begin
                    count <= '0;
                    if (strobe_rise) begin
                        state <= SENSE;
                        all_in_window <= 1'b1;
                        sel <= '0;
                        pass <= 1'b0;
                        done <= 1'b0;
                    end
                end

                SENSE: begin
                    if (count == SETTLE_READ_LAST) begin
                        all_in_window <= all_in_window & in_window;
                        count <= '0;
                        sel <= sel + 1'b1;
                        if (sel == LAST_SENSE) state <= TRACK;
                    end
                end

                TRACK: begin
                    if (count == SETTLE_LAST) begin
                        state <= HOLD;
                        count <= '0;
                        hold <= 1'b1;
                    end
                end

                HOLD: begin
                    if (count == HOLD_LAST) begin
                        state <= TONE_WAIT;
                        count <= '0;
                        tone_req <= 1'b1;
                    end
                end

                TONE_WAIT: begin
                    if (strobe_rise) begin
                        state <= TONE;
                        count <= '0;
                    end else if (count == TIMEOUT_LAST) begin
                        state <= IDLE;
                        sel <= '0;
                        hold <= 1'b0;
                        tone_req <= 1'b0;
                        pass <= 1'b0;
                        done <= 1'b1;
                    end
                end

                TONE: begin
                    if (count == TONE_READ_LAST) begin
                        state <= IDLE;
                        sel <= '0;
                        hold <= 1'b0;
                        tone_req <= 1'b0;
                        pass <= all_in_window & in_window;
                        done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
