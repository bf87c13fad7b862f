module selftest #(
    parameter int unsigned SETTLE_CYCLES  = 8,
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

    // The fixed part of the sequence, from the strobe to the tone request, is a one-hot
    // shift chain, and the tone timeout is a Galois LFSR. Every decision that can be
    // taken a cycle early is registered, and busy registers are repeated, so that no
    // register sees more than two gates or a long net, which the slow corner needs at a
    // 1 ns clock.
    localparam int unsigned SENSE_COUNT  = 3;
    localparam int unsigned SENSE_LENGTH = SETTLE_READ;
    localparam int unsigned SENSE_STEPS  = SENSE_COUNT * SENSE_LENGTH;
    localparam int unsigned TRACK_STEPS  = SENSE_STEPS + SETTLE_CYCLES;
    localparam int unsigned STEPS        = TRACK_STEPS + HOLD_CYCLES;
    localparam int unsigned HALF_STEPS   = STEPS / 2;

    localparam int unsigned TIMER_WIDTH = TIMEOUT_CYCLES > 4 ? $clog2(TIMEOUT_CYCLES) : 2;

    // maximal-length feedback masks, for a period of 2**width - 1
    function automatic logic [TIMER_WIDTH-1:0] feedback(int unsigned width);
        case (width)
            2:  return TIMER_WIDTH'(20'h00003);
            3:  return TIMER_WIDTH'(20'h00006);
            4:  return TIMER_WIDTH'(20'h0000c);
            5:  return TIMER_WIDTH'(20'h00014);
            6:  return TIMER_WIDTH'(20'h00030);
            7:  return TIMER_WIDTH'(20'h00060);
            8:  return TIMER_WIDTH'(20'h000b8);
            9:  return TIMER_WIDTH'(20'h00110);
            10: return TIMER_WIDTH'(20'h00240);
            11: return TIMER_WIDTH'(20'h00500);
            12: return TIMER_WIDTH'(20'h00829);
            13: return TIMER_WIDTH'(20'h0100d);
            14: return TIMER_WIDTH'(20'h02015);
            15: return TIMER_WIDTH'(20'h06000);
            16: return TIMER_WIDTH'(20'h0d008);
            17: return TIMER_WIDTH'(20'h12000);
            18: return TIMER_WIDTH'(20'h20400);
            19: return TIMER_WIDTH'(20'h40023);
            default: return TIMER_WIDTH'(20'h90000);
        endcase
    endfunction

    localparam logic [TIMER_WIDTH-1:0] TIMER_TAPS  = feedback(TIMER_WIDTH);
    localparam logic [TIMER_WIDTH-1:0] TIMER_START = TIMER_WIDTH'(1);

    function automatic logic [TIMER_WIDTH-1:0] advance(logic [TIMER_WIDTH-1:0] value);
        return (value >> 1) ^ (value[0] ? TIMER_TAPS : '0);
    endfunction

    function automatic logic [TIMER_WIDTH-1:0] timer_after(int unsigned cycles);
        logic [TIMER_WIDTH-1:0] value;
        value = TIMER_START;
        for (int unsigned i = 0; i < cycles; i++) value = advance(value);
        return value;
    endfunction

    // The timer is matched two cycles before the timeout. Bits that only shift down
    // (SHIFT_ONCE) are matched a cycle earlier on the bit above, and those that shift
    // down twice (SHIFT_TWICE) two cycles earlier.
    localparam logic [TIMER_WIDTH-1:0] TIMER_NEAR  = timer_after(TIMEOUT_CYCLES > 2 ? TIMEOUT_CYCLES - 3 : 0);
    localparam logic [TIMER_WIDTH-1:0] SHIFT_ONCE  = ~TIMER_TAPS & (TIMER_WIDTH'(1) << (TIMER_WIDTH - 1)) - 1'b1;
    localparam logic [TIMER_WIDTH-1:0] SHIFT_TWICE = SHIFT_ONCE & (SHIFT_ONCE >> 1);
    localparam logic [TIMER_WIDTH-1:0] SHIFT_LAST  = SHIFT_ONCE & ~SHIFT_TWICE;

    // the bits matched two cycles early are split in three by their index, to keep each
    // match to three inputs
    function automatic logic [TIMER_WIDTH-1:0] every_third(int unsigned first);
        logic [TIMER_WIDTH-1:0] bits;
        for (int unsigned i = 0; i < TIMER_WIDTH; i++) bits[i] = i % 3 == first;
        return bits & SHIFT_TWICE;
    endfunction

    function automatic logic agrees(logic [TIMER_WIDTH-1:0] value, logic [TIMER_WIDTH-1:0] bits);
        return ((value ^ TIMER_NEAR) & bits) == '0;
    endfunction

    localparam logic EARLY_AT_START   = agrees(TIMER_START, SHIFT_ONCE);
    localparam logic [2:0] EARLIER_AT_START = {agrees(TIMER_START >> 1, every_third(2)),
        agrees(TIMER_START >> 1, every_third(1)), agrees(TIMER_START >> 1, every_third(0))};

    if (TIMEOUT_CYCLES > 2 ** 20) begin : timeout_limit
        $fatal(1, "selftest: TIMEOUT_CYCLES above 2**20 needs a longer timer");
    end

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

    // The release must reach every register within a cycle, so the last stage is
    // repeated for each group of about twelve. Keep stops synthesis merging the copies.
    localparam int unsigned GROUPS = 6;
    localparam int unsigned FLAGS = 0, FIRST_STEPS = 1, LAST_STEPS = 2, TONE = 3, WAIT = 4, TIMER = 5;

    logic [GROUPS-1:0] group_run_n;

    for (genvar g = 0; g < GROUPS; g++) begin : release_copy
        (* keep *)
        always_ff @(posedge clk or negedge clear_n) begin
            if (!clear_n) group_run_n[g] <= 1'b0;
            else group_run_n[g] <= reset_sync[0];
        end
    end

    // input synchronisers
    logic strobe_first;
    logic [1:0] window_sync;
    logic in_window;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            strobe_first <= 1'b1;
            window_sync <= '0;
        end else begin
            strobe_first <= strobe;
            window_sync <= {window_sync[0], win_ok};
        end
    end

    assign in_window = window_sync[1];

    // The strobe's second stage, which a rise is decided on, reaches a dozen registers
    // in the same cycle, so it is repeated, as is the edge detector's stage behind it.
    // Every copy samples the first stage directly, so they can only differ where a single
    // second stage would itself fail.
    localparam int unsigned STROBE_COPIES = 7;
    localparam int unsigned AT_START = 0, AT_STATUS = 1, AT_WAIT = 2, AT_EXPIRE = 3;
    localparam int unsigned AT_SEL = 4, AT_HOLD = 5, AT_REQUEST = 6;

    logic [STROBE_COPIES-1:0] strobe_now;
    logic strobe_idle;
    logic strobe_wait;

    for (genvar c = 0; c < STROBE_COPIES; c++) begin : strobe_copy
        (* keep *)
        always_ff @(posedge clk or negedge run_n) begin
            if (!run_n) strobe_now[c] <= 1'b1;
            else strobe_now[c] <= strobe_first;
        end
    end

    (* keep *)
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) strobe_idle <= 1'b1;
        else strobe_idle <= strobe_now[AT_START];
    end

    (* keep *)
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) strobe_wait <= 1'b1;
        else strobe_wait <= strobe_now[AT_START];
    end

    // sequence state
    logic active;
    logic [STEPS-1:0] step;
    logic tone_wait;
    logic [TONE_READ-1:0] tone_step;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0] timer_load;
    logic [2:0] earlier;
    logic early;
    logic near;
    logic expire;
    logic all_in_window;

    // the end of a sense and the setting of sel[0], registered a cycle ahead
    logic sense_read;
    logic sel_set;

    // The timeout takes effect unless the strobe rises in the same cycle. Also registered
    // a cycle ahead are ends (the tone read ends, or the timeout comes while the strobe
    // is already high), ending (the tone read ends or the timeout is due) and sel_stop
    // (ending, or sel[0] clears in the sense).
    logic [1:0] ends;
    logic [1:0] ending;
    logic sel_stop;

    logic start;
    logic wait_rise;
    logic [TIMER_WIDTH-1:0] timer_next;
    logic expire_next;
    logic ends_next;
    logic ending_next;
    logic sense_read_next;

    assign start = ~active & strobe_now[AT_START] & ~strobe_idle;
    assign wait_rise = strobe_now[AT_WAIT] & ~strobe_wait;

    always_comb begin
        timer_next = advance(timer);

        sense_read_next = 1'b0;
        for (int unsigned i = 1; i <= SENSE_COUNT; i++) sense_read_next |= step[i * SENSE_LENGTH - 2];

        if (TIMEOUT_CYCLES == 1) begin
            expire_next = step[STEPS-1];
            ends_next = tone_step[TONE_READ-2] | (step[STEPS-1] & strobe_now[AT_EXPIRE]);
        end else begin
            expire_next = tone_wait & near & ~(strobe_now[AT_EXPIRE] & ~strobe_wait);
            ends_next = tone_step[TONE_READ-2] | (tone_wait & near & strobe_now[AT_EXPIRE] & strobe_wait);
        end
        ending_next = tone_step[TONE_READ-2] | expire_next;
    end

    // step chain
    always_ff @(posedge clk or negedge group_run_n[FIRST_STEPS]) begin
        if (!group_run_n[FIRST_STEPS]) step[HALF_STEPS-1:0] <= '0;
        else step[HALF_STEPS-1:0] <= {step[HALF_STEPS-2:0], start};
    end

    always_ff @(posedge clk or negedge group_run_n[LAST_STEPS]) begin
        if (!group_run_n[LAST_STEPS]) step[STEPS-1:HALF_STEPS] <= '0;
        else step[STEPS-1:HALF_STEPS] <= step[STEPS-2:HALF_STEPS-1];
    end

    // tone wait
    always_ff @(posedge clk or negedge group_run_n[TONE]) begin
        if (!group_run_n[TONE]) begin
            tone_wait <= 1'b0;
            tone_step <= '0;
        end else begin
            tone_wait <= step[STEPS-1] | (tone_wait & ~wait_rise & ~expire);
            tone_step <= {tone_step[TONE_READ-2:0], tone_wait & wait_rise};
        end
    end

    always_ff @(posedge clk or negedge group_run_n[WAIT]) begin
        if (!group_run_n[WAIT]) begin
            near <= 1'b0;
            expire <= 1'b0;
        end else begin
            if (TIMEOUT_CYCLES == 2) near <= step[STEPS-1];
            else near <= tone_wait & early & agrees(timer, ~SHIFT_ONCE);
            expire <= expire_next;
        end
    end

    for (genvar c = 0; c < 3; c++) begin : load_copy
        (* keep *)
        always_ff @(posedge clk or negedge group_run_n[WAIT]) begin
            if (!group_run_n[WAIT]) timer_load[c] <= 1'b0;
            else timer_load[c] <= step[STEPS-2];
        end
    end

    // two copies of each, to share the load
    for (genvar c = 0; c < 2; c++) begin : end_copy
        (* keep *)
        always_ff @(posedge clk or negedge group_run_n[WAIT]) begin
            if (!group_run_n[WAIT]) begin
                ends[c] <= 1'b0;
                ending[c] <= 1'b0;
            end else begin
                ends[c] <= ends_next;
                ending[c] <= ending_next;
            end
        end
    end

    // timeout: loaded as the wait begins, free running otherwise
    always_ff @(posedge clk or negedge group_run_n[TIMER]) begin
        if (!group_run_n[TIMER]) begin
            timer <= TIMER_START;
            earlier <= '0;
            early <= 1'b0;
        end else begin
            for (int unsigned i = 0; i < TIMER_WIDTH; i++)
                timer[i] <= timer_load[i % 2] ? TIMER_START[i] : timer_next[i];
            earlier <= timer_load[2] ? EARLIER_AT_START
                : {agrees(timer >> 2, every_third(2)), agrees(timer >> 2, every_third(1)),
                   agrees(timer >> 2, every_third(0))};
            early <= timer_load[2] ? EARLY_AT_START : &earlier & agrees(timer >> 1, SHIFT_LAST);
        end
    end

    // outputs
    always_ff @(posedge clk or negedge group_run_n[FLAGS]) begin
        if (!group_run_n[FLAGS]) begin
            active <= 1'b0;
            all_in_window <= 1'b0;
            sense_read <= 1'b0;
            sel_set <= 1'b0;
            sel_stop <= 1'b0;
            sel <= '0;
            hold <= 1'b0;
            tone_req <= 1'b0;
            pass <= 1'b0;
            done <= 1'b0;
        end else begin
            active <= start | (active & ~ending[0]) | (active & ~ends[0] & strobe_now[AT_START]);

            // all_in_window is read only after a sense, so it is set in the first step
            sense_read <= sense_read_next;
            if (step[0]) all_in_window <= 1'b1;
            else if (sense_read) all_in_window <= all_in_window & in_window;

            sel_set <= step[SENSE_LENGTH-2] | step[SENSE_STEPS-2];
            sel_stop <= step[2 * SENSE_LENGTH - 2] | ending_next;
            sel[0] <= sel_set | (sel[0] & ~sel_stop) | (tone_req & ~ends[0] & strobe_now[AT_STATUS]);
            sel[1] <= step[2 * SENSE_LENGTH - 1] | (sel[1] & ~ending[0]) | (sel[1] & ~ends[1] & strobe_now[AT_SEL]);
            hold <= step[TRACK_STEPS-1] | (hold & ~ending[1]) | (hold & ~ends[1] & strobe_now[AT_HOLD]);
            tone_req <= step[STEPS-1] | (tone_req & ~ending[1]) | (tone_req & ~ends[1] & strobe_now[AT_REQUEST]);

            // pass and done are only set while idle, where a rise is a start
            pass <= (tone_step[TONE_READ-1] & all_in_window & in_window)
                | (pass & ~strobe_now[AT_STATUS]) | (pass & strobe_idle);
            done <= ends[0] | (~strobe_now[AT_STATUS] & (expire | done)) | (done & strobe_idle);
        end
    end

endmodule
