// Calibration and lock sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int          K_TRIM = 576,
    parameter int          REACH_BELOW = 1,
    parameter int          REACH_ABOVE = 1,
    parameter int          START_CYCLES = 32,
    parameter int          SEARCH_SETTLE = 16,
    parameter int          EXTREME_SETTLE = 32,
    parameter int          TRIM_SETTLE = 32,
    parameter int          WINDOW = 64,
    parameter int          TRIM_WINDOW = 256,
    parameter int          CLOSE_CYCLES = 16,
    parameter int          LOCK_WINDOWS = 4,
    parameter int          LOCK_TIMEOUT = 16,
    parameter int          CLEAN_CYCLES = 64,
    parameter int          COUNT_BITS = 10
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,

    input  logic                  enable,
    input  logic                  manual,
    input  logic                  recal,
    input  logic [9:0]            word_upper,
    input  logic                  word_write,
    input  logic [3:0]            manual_band,
    input  logic [5:0]            manual_icp,
    input  logic                  ref_lost,

    output logic                  boundary,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,

    output logic                  word_take,
    input  logic [11:0]           active_upper,
    output logic [3:0]            band,
    output logic [5:0]            icp,
    output logic                  pfd_en,
    output logic                  force_en,
    output logic [4:0]            force_sel,
    output logic                  div_restart,
    output logic                  lock,
    output logic                  busy,
    output logic                  no_band,
    output logic                  trim_fail,
    output logic                  no_lock
);

    localparam logic [5:0] NOMINAL_ICP = 6'd14;
    localparam int         WAIT_LIMIT = 32;

    // Forcing taps
    localparam logic [4:0] TAP_0V55 = 5'b00001;
    localparam logic [4:0] TAP_0V75 = 5'b00010;
    localparam logic [4:0] TAP_0V85 = 5'b00100;
    localparam logic [4:0] TAP_0V95 = 5'b01000;
    localparam logic [4:0] TAP_1V15 = 5'b10000;

    // Sizes
    // The reach is kept in words of LIMIT_BITS - 4 fraction bits, far finer
    // than the reach itself.
    function automatic int largest(input int a, input int b);
        return a > b ? a : b;
    endfunction

    localparam int TIMER_MAX = largest(largest(largest(START_CYCLES, CLEAN_CYCLES),
                                               largest(TRIM_WINDOW, TRIM_SETTLE)),
                                       largest(largest(WINDOW, WAIT_LIMIT),
                                               largest(largest(SEARCH_SETTLE, EXTREME_SETTLE), CLOSE_CYCLES)));
    localparam int TIMER_BITS = $clog2(TIMER_MAX);
    localparam int WINDOW_BITS = $clog2(LOCK_TIMEOUT);
    localparam int GOOD_BITS = $clog2(LOCK_WINDOWS);
    localparam int LIMIT_BITS = $bits(word_upper);
    localparam int MULT_BITS = $bits(active_upper);
    localparam int ACC_BITS = largest(MULT_BITS, COUNT_BITS + 2);
    localparam int ROUNDS_MAX = largest(MULT_BITS - 1, largest(REACH_BELOW, 4 + REACH_ABOVE + REACH_BELOW));
    localparam int ROUND_BITS = $clog2(ROUNDS_MAX + 1);
    localparam int LOWEST_WORD = 6 << (LIMIT_BITS - 4);

    // Centre check limits in quarter counts
    // The reach must hold the word plus and minus 2 %, so its ends are
    // TRIM_WINDOW / 1.02 rounded down and TRIM_WINDOW x 1.02 rounded up.
    localparam int CENTRE_LOW = 4 * (TRIM_WINDOW * 100 / 102);
    localparam int CENTRE_HIGH = 4 * ((TRIM_WINDOW * 102 + 99) / 100);

    typedef enum logic [3:0] {
        IDLE,
        STOP,
        HOLD,
        START,
        SEARCH,
        NEAREST,
        RECOUNT_FAST,
        RECOUNT_SLOW,
        TRIM_LOW,
        TRIM_HIGH,
        ARITH,
        CLOSE,
        LOCK
    } state_t;

    typedef enum logic [1:0] {
        SETTLE,
        COUNT,
        WAIT
    } phase_t;

    typedef enum logic [3:0] {
        SLOPE,
        FACTOR_LOW,
        PRODUCT_LOW,
        FACTOR_HIGH,
        PRODUCT_HIGH,
        SCALE_PRODUCT,
        SCALE_QUOTIENT,
        ROUND,
        CODE,
        DONE
    } step_t;

    state_t                  state;
    state_t                  state_next;
    phase_t                  phase;
    step_t                   step;
    logic                    enter;
    logic                    calibrate;
    logic                    user_restart;
    logic [TIMER_BITS-1:0]   timer;
    logic                    timer_done;

    logic [3:0]              band_reg;
    logic [5:0]              icp_reg;
    logic                    manual_mode;
    logic [1:0]              bit_index;
    logic                    near_upper;
    logic                    want_result;
    logic                    pending;
    logic                    failed;
    logic                    reach_valid;
    logic                    moved;
    logic                    skip_window;
    logic [LIMIT_BITS-1:0]   limit_low;
    logic [LIMIT_BITS-1:0]   limit_high;
    logic [LIMIT_BITS-1:0]   calibrated_word;

    logic [MULT_BITS-1:0]    c1;
    logic [COUNT_BITS-1:0]   slope;
    logic [ACC_BITS-1:0]     acc;
    logic [ROUND_BITS-1:0]   rounds;
    logic                    clamped;

    logic [WINDOW_BITS-1:0]  windows;
    logic [GOOD_BITS-1:0]    good;
    logic signed [2:0]       slip;

    // Measurement result
    // A result that never returns (clk_div stopped) reads as zero counts.
    logic                    measuring;
    logic                    result_ready;
    logic                    measure_end;
    logic [COUNT_BITS-1:0]   result;
    logic                    fast;
    logic                    slow;

    assign measuring    = state == SEARCH || state == NEAREST || state == RECOUNT_FAST || state == RECOUNT_SLOW
                          || state == TRIM_LOW || state == TRIM_HIGH;
    assign result_ready = count_valid && want_result;
    assign measure_end  = measuring && phase == WAIT && (result_ready || timer_done);
    assign result       = result_ready ? count : '0;
    assign fast         = result > COUNT_BITS'(WINDOW);
    assign slow         = result < COUNT_BITS'(WINDOW);
    assign timer_done   = timer == '0;

    // Pick the nearer of two bands
    // With the lower band above the target and the upper one below, the
    // lower is nearer when the two counts add up to 2 WINDOW or less. The
    // same rule picks the nearer one when both lie on one side.
    logic [COUNT_BITS:0]     count_sum;
    logic                    keep_lower;
    logic [3:0]              lower_band;
    logic [3:0]              chosen_band;
    logic                    chosen_fast;
    logic                    chosen_slow;
    logic                    recount_fast;
    logic                    recount_slow;

    always_comb begin
        count_sum    = {1'b0, c1[COUNT_BITS-1:0]} + {1'b0, result};
        keep_lower   = count_sum <= (COUNT_BITS + 1)'(2 * WINDOW);
        lower_band   = near_upper ? band_reg - 4'd1 : band_reg;
        chosen_band  = keep_lower ? lower_band : lower_band + 4'd1;
        chosen_fast  = keep_lower == near_upper ? c1[COUNT_BITS-1:0] > COUNT_BITS'(WINDOW) : fast;
        chosen_slow  = keep_lower == near_upper ? c1[COUNT_BITS-1:0] < COUNT_BITS'(WINDOW) : slow;
        recount_fast = chosen_band == 4'd0 && chosen_slow;
        recount_slow = chosen_band == 4'd15 && chosen_fast;
    end

    // Check the arithmetic's ranges
    // The serial multiply counts each factor down from zero, so neither may
    // be negative. Words lie in 6.0 to 12.0, so 2 K_TRIM x word / calibrated
    // word stays under 4 K_TRIM, and the code's dividend, that plus the
    // slope, must fit in c1.
    if (REACH_BELOW < 0 || 4 + REACH_ABOVE + REACH_BELOW < 0) begin : reach_check
        $error("reach factors %0d and %0d give a negative step count", REACH_BELOW, REACH_ABOVE);
    end

    if (4 * K_TRIM + 2 ** COUNT_BITS > 2 ** MULT_BITS
        || 2 * K_TRIM * (2 ** LIMIT_BITS - 1) / 2 ** MULT_BITS >= LOWEST_WORD) begin : code_check
        $error("K_TRIM %0d overflows the code arithmetic", K_TRIM);
    end

    // Share one adder
    // The slope is c2 - c1. The reach factors, in quarter counts, are
    // 4 c1 - REACH_BELOW slope and that plus (4 + REACH_ABOVE + REACH_BELOW)
    // slope. Each is multiplied by the word in c1, which rotates back to the
    // factor as the product shifts into acc. A lower factor under zero
    // leaves the reach unknown, so every new word then recalibrates, and an
    // upper one over 4095 saturates.
    //
    // The code is round(K_TRIM x word / (calibrated word x slope)). With
    // U = floor(2 K_TRIM x word / calibrated word) it is exactly
    // floor((U + slope) / (2 slope)), so a calibration, where U is 2 K_TRIM,
    // divides once. A direct change first multiplies 2 K_TRIM by the new
    // word into {acc, c1} and divides that by the calibrated word. Each
    // division shifts {acc, c1} left and takes one quotient bit into c1 a
    // cycle.
    logic [ACC_BITS-1:0]     operand;
    logic [ACC_BITS-1:0]     alu_in;
    logic                    multiply_bit;
    logic                    subtract;
    logic                    divide;
    logic [ACC_BITS:0]       alu;
    logic                    borrow;
    logic                    slope_zero;
    logic                    rounds_done;
    logic                    arith_done;
    logic [ACC_BITS-1:0]     acc_shifted;
    logic [MULT_BITS-1:0]    c1_rotated;
    logic [MULT_BITS-1:0]    c1_product;
    logic [MULT_BITS-1:0]    quotient;
    logic [LIMIT_BITS-1:0]   limit;
    logic [MULT_BITS-1:0]    factor;
    logic [ACC_BITS-1:0]     four_c1;
    logic [5:0]              code;

    always_comb begin
        subtract = step == SLOPE || step == FACTOR_LOW || step == SCALE_QUOTIENT || step == CODE;
        divide   = step == SCALE_QUOTIENT || step == CODE;
        case (step)
            SLOPE:                      operand = ACC_BITS'(c1[COUNT_BITS-1:0]);
            PRODUCT_LOW, PRODUCT_HIGH:  operand = multiply_bit ? ACC_BITS'(active_upper) : '0;
            SCALE_PRODUCT:              operand = multiply_bit ? ACC_BITS'(word_upper) : '0;
            SCALE_QUOTIENT:             operand = ACC_BITS'(calibrated_word);
            CODE:                       operand = ACC_BITS'({slope, 1'b0});
            default:                    operand = ACC_BITS'(slope);
        endcase
        alu_in = divide ? {acc[ACC_BITS-2:0], c1[MULT_BITS-1]} : acc;
        alu    = {1'b0, alu_in} + {1'b0, operand ^ {ACC_BITS{subtract}}} + (ACC_BITS + 1)'(subtract);
    end

    assign multiply_bit = c1[0];
    assign borrow       = alu[ACC_BITS] ^ subtract;
    assign slope_zero   = alu[COUNT_BITS-1:0] == '0;
    assign rounds_done  = rounds == '0;
    assign acc_shifted  = alu[ACC_BITS:1];
    assign c1_rotated   = {c1[0], c1[MULT_BITS-1:1]};
    assign c1_product   = {alu[0], c1[MULT_BITS-1:1]};
    assign quotient     = {c1[MULT_BITS-2:0], ~borrow};
    assign limit        = acc_shifted[ACC_BITS-1:LIMIT_BITS] != '0 ? '1 : acc_shifted[LIMIT_BITS-1:0];
    assign factor       = clamped ? '1 : MULT_BITS'(acc);
    assign four_c1      = ACC_BITS'({c1[COUNT_BITS-1:0], 2'b00});
    assign code         = quotient == '0 ? 6'd1 : quotient > MULT_BITS'(63) ? 6'd63 : quotient[5:0];

    always_comb begin
        case (step)
            SLOPE:   arith_done = borrow || slope_zero;
            CODE:    arith_done = rounds_done;
            default: arith_done = 1'b0;
        endcase
    end

    // Check the centre after the trim
    // A reach that misses the word's low side moves to the next slower band,
    // one that misses its high side to the next faster one, and the trim
    // runs again. Each move costs a whole trim of 5.9 us, so a calibration
    // moves once and keeps the band after a move whatever its own check says.
    logic low_short;
    logic high_short;
    logic retrim;

    assign low_short  = step == FACTOR_LOW && rounds_done && !clamped && acc > ACC_BITS'(CENTRE_LOW);
    assign high_short = step == FACTOR_HIGH && rounds_done && !clamped && acc < ACC_BITS'(CENTRE_HIGH);
    assign retrim     = state == ARITH && !moved
                        && ((low_short && band_reg != 4'd15) || (high_short && band_reg != 4'd0));

    // Judge a new word against the calibration
    // In Lock a word inside the reach is taken at once, with LOCK set or
    // not, and LOCK is qualified again as after Close from the first window
    // that opens after the change, since a change across the reach slips
    // the loop for a few windows.
    logic in_reach;
    logic take_direct;
    logic direct;

    assign in_reach    = reach_valid && word_upper >= limit_low && word_upper <= limit_high;
    assign take_direct = word_write && state == LOCK && in_reach;
    assign direct      = take_direct && state_next == LOCK;

    // Qualify lock windows
    // The deviation from WINDOW is clipped to +/-4, which is all that the
    // lock and slip rules can tell apart.
    logic                    lock_result;
    logic signed [3:0]       deviation;
    logic signed [3:0]       slip_total;
    logic                    window_ok;
    logic                    lock_reached;
    logic                    lock_timeout;
    logic                    slipped;
    logic                    lock_proven;
    logic                    lock_failed;

    always_comb begin
        if (result > COUNT_BITS'(WINDOW + 3))      deviation = 4'sd4;
        else if (result < COUNT_BITS'(WINDOW - 3)) deviation = -4'sd4;
        else                                       deviation = 4'(result - COUNT_BITS'(WINDOW));
    end

    assign lock_result  = state == LOCK && !take_direct && (result_ready || (timer_done && want_result));
    assign slip_total   = deviation + 4'(slip);
    assign window_ok    = deviation >= -1 && deviation <= 1 && slip_total >= -2 && slip_total <= 2;
    assign lock_reached = lock_result && !lock && window_ok && good == GOOD_BITS'(LOCK_WINDOWS - 1);
    assign lock_timeout = lock_result && !lock && !lock_reached && windows == WINDOW_BITS'(LOCK_TIMEOUT - 1);
    assign slipped      = lock_result && lock && (slip_total >= 3 || slip_total <= -3);

    // Judge a calibration by its LOCK
    // A LOCK that a slip ends within LOCK_TIMEOUT - 1 windows counts as a
    // calibration without LOCK. A ring just short of the word can pass four
    // windows and then slip, and would otherwise blink LOCK for ever.
    assign lock_proven  = lock && windows == WINDOW_BITS'(LOCK_TIMEOUT - 1);
    assign lock_failed  = lock_timeout || (slipped && !lock_proven);

    // Requests from the registers
    assign user_restart = recal || manual != manual_mode || (word_write && state == STOP)
                          || (word_write && state == LOCK && lock && !in_reach);

    // Choose the next state
    always_comb begin
        state_next = state;
        enter      = 1'b0;
        calibrate  = 1'b0;

        if (!enable) begin
            state_next = IDLE;
        end else if (ref_lost) begin
            state_next = HOLD;
            enter      = 1'b1;
        end else if (state == HOLD) begin
            calibrate = timer_done;
        end else if (state == IDLE || user_restart) begin
            calibrate = 1'b1;
        end else begin
            case (state)
                START: if (timer_done) begin
                    state_next = SEARCH;
                    if (manual_mode) state_next = CLOSE;
                    enter      = 1'b1;
                end
                SEARCH: if (measure_end) begin
                    enter = 1'b1;
                    if (bit_index != 2'd0)              state_next = SEARCH;
                    else if (fast && band_reg == 4'd15) state_next = RECOUNT_SLOW;
                    else                                state_next = NEAREST;
                end
                NEAREST: if (measure_end) begin
                    enter = 1'b1;
                    if (recount_fast)      state_next = RECOUNT_FAST;
                    else if (recount_slow) state_next = RECOUNT_SLOW;
                    else                   state_next = TRIM_LOW;
                end
                RECOUNT_FAST, RECOUNT_SLOW: if (measure_end) begin
                    enter = 1'b1;
                    if (state == RECOUNT_FAST ? slow : fast) begin
                        if (pending) calibrate = 1'b1;
                        else         state_next = STOP;
                    end else begin
                        state_next = TRIM_LOW;
                    end
                end
                TRIM_LOW: if (measure_end) begin
                    state_next = TRIM_HIGH;
                    enter      = 1'b1;
                end
                TRIM_HIGH: if (measure_end) begin
                    state_next = ARITH;
                    enter      = 1'b1;
                end
                ARITH: if (arith_done) begin
                    state_next = CLOSE;
                    enter      = 1'b1;
                end else if (retrim) begin
                    state_next = TRIM_LOW;
                    enter      = 1'b1;
                end
                CLOSE: if (timer_done) begin
                    state_next = LOCK;
                    enter      = 1'b1;
                end
                LOCK: begin
                    if ((lock_reached && pending) || (slipped && lock_proven)) begin
                        calibrate = 1'b1;
                    end else if (lock_failed) begin
                        if (failed && !pending) begin
                            state_next = STOP;
                            enter      = 1'b1;
                        end else begin
                            calibrate = 1'b1;
                        end
                    end
                end
                default: ;
            endcase
        end

        if (calibrate) begin
            state_next = START;
            enter      = 1'b1;
        end
    end

    // Step the state and the timer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= SETTLE;
            timer       <= '0;
            want_result <= 1'b0;
            skip_window <= 1'b0;
        end else begin
            state <= state_next;

            // Drop the windows open at a direct change
            if (count_valid || enter || direct) want_result <= 1'b0;
            if (boundary && (phase == COUNT || state == LOCK) && !skip_window && !direct) want_result <= 1'b1;
            if (direct && !boundary) skip_window <= 1'b1;
            else if (boundary || enter) skip_window <= 1'b0;

            if (enter) begin
                phase <= SETTLE;
                case (state_next)
                    HOLD:                timer <= TIMER_BITS'(CLEAN_CYCLES - 1);
                    START:               timer <= TIMER_BITS'(START_CYCLES - 1);
                    SEARCH, NEAREST:     timer <= TIMER_BITS'(SEARCH_SETTLE - 1);
                    RECOUNT_FAST,
                    RECOUNT_SLOW:        timer <= TIMER_BITS'(EXTREME_SETTLE - 1);
                    TRIM_LOW, TRIM_HIGH: timer <= TIMER_BITS'(TRIM_SETTLE - 1);
                    CLOSE:               timer <= TIMER_BITS'(CLOSE_CYCLES - 1);
                    LOCK:                timer <= TIMER_BITS'(WINDOW - 1);
                    default:             timer <= '0;
                endcase
            end else if (measuring && timer_done && phase == SETTLE) begin
                phase <= COUNT;
                timer <= TIMER_BITS'((state == TRIM_LOW || state == TRIM_HIGH ? TRIM_WINDOW : WINDOW) - 1);
            end else if (measuring && timer_done && phase == COUNT) begin
                phase <= WAIT;
                timer <= TIMER_BITS'(WAIT_LIMIT - 1);
            end else if (state == LOCK && timer_done) begin
                timer <= TIMER_BITS'(WINDOW - 1);
            end else if (!timer_done) begin
                timer <= timer - 1'b1;
            end
        end
    end

    // Open and close counting windows
    assign boundary = (measuring && timer_done && phase != WAIT && !enter)
                      || (state == CLOSE && state_next == LOCK)
                      || (state == LOCK && state_next == LOCK && timer_done);

    // Calibrate
    logic arith_step;

    assign arith_step = state == ARITH || (state == LOCK && step != DONE);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            word_take   <= 1'b0;
            band_reg    <= 4'd8;
            icp_reg     <= NOMINAL_ICP;
            manual_mode <= 1'b0;
            bit_index   <= 2'd3;
            near_upper  <= 1'b0;
            clamped     <= 1'b0;
            step        <= DONE;
            reach_valid <= 1'b0;
            moved       <= 1'b0;
            pending     <= 1'b0;
            failed      <= 1'b0;
            trim_fail   <= 1'b0;
            no_band     <= 1'b0;
            no_lock     <= 1'b0;
        end else begin
            trim_fail <= 1'b0;
            no_band   <= 1'b0;
            no_lock   <= 1'b0;

            // Hold a word written while busy
            // Start counts nothing, so a word written there is taken at once
            // and the calibration that follows runs at it. A word taken
            // directly replaces any held one.
            if (word_write && busy && state != START && !take_direct) pending <= 1'b1;
            if (direct) pending <= 1'b0;

            // Pass a word inside the reach straight on
            word_take <= calibrate || (word_write && state == START) || direct;

            // Count calibrations that end without lock
            if (lock_proven) failed <= 1'b0;
            if (lock_failed) failed <= 1'b1;
            if (lock_failed && failed && !pending) no_lock <= 1'b1;
            if (calibrate && !(lock_failed && !pending)) failed <= 1'b0;

            // Start
            if (calibrate) begin
                pending     <= 1'b0;
                manual_mode <= manual;
                band_reg    <= 4'd8;
                bit_index   <= 2'd3;
                reach_valid <= 1'b0;
                moved       <= 1'b0;
                clamped     <= 1'b0;
            end

            // Search, MSB first
            if (state == SEARCH && measure_end) begin
                if (bit_index != 2'd0) begin
                    band_reg[bit_index]        <= fast;
                    band_reg[bit_index - 2'd1] <= 1'b1;
                    bit_index                  <= bit_index - 2'd1;
                end else begin
                    near_upper <= fast;
                    if (!fast)                  band_reg[0] <= 1'b0;
                    else if (band_reg != 4'd15) band_reg <= band_reg + 4'd1;
                end
            end

            // Keep the nearer band
            if (state == NEAREST && measure_end) band_reg <= chosen_band;

            // Give up on a band out of reach
            if (((state == RECOUNT_FAST && slow) || (state == RECOUNT_SLOW && fast)) && measure_end)
                no_band <= 1'b1;

            // Move once to the band whose reach is centred better
            if (retrim) begin
                moved    <= 1'b1;
                band_reg <= low_short ? band_reg + 4'd1 : band_reg - 4'd1;
            end

            // Step the arithmetic
            if (state == TRIM_HIGH && measure_end) step <= SLOPE;
            if (arith_step) begin
                case (step)
                    SLOPE: begin
                        step <= FACTOR_LOW;
                        if (arith_done) begin
                            icp_reg   <= NOMINAL_ICP;
                            trim_fail <= 1'b1;
                            step      <= DONE;
                        end
                    end
                    FACTOR_LOW, FACTOR_HIGH: begin
                        if (!rounds_done && borrow) clamped <= 1'b1;
                        if (rounds_done) begin
                            clamped <= 1'b0;
                            if (step == FACTOR_HIGH) step <= PRODUCT_HIGH;
                            else if (clamped)        step <= ROUND;
                            else                     step <= PRODUCT_LOW;
                        end
                    end
                    PRODUCT_LOW: if (rounds_done) step <= FACTOR_HIGH;
                    PRODUCT_HIGH: if (rounds_done) begin
                        step        <= ROUND;
                        reach_valid <= 1'b1;
                    end
                    SCALE_PRODUCT: if (rounds_done) step <= SCALE_QUOTIENT;
                    SCALE_QUOTIENT: if (rounds_done) step <= ROUND;
                    ROUND: step <= CODE;
                    CODE: if (rounds_done) begin
                        icp_reg <= code;
                        step    <= DONE;
                    end
                    default: ;
                endcase
            end

            // Scale the code for a word taken directly
            // A word written in Lock that is not taken leaves the code as it is.
            if (direct) step <= SCALE_PRODUCT;
            else if (word_write && state == LOCK) step <= DONE;
            if (calibrate) step <= DONE;
        end
    end

    // Hold the counts, the slope, the word and the reach
    // These registers are written before they are read in every
    // calibration, so they need no reset.
    always_ff @(posedge clk_ref) begin
        // Keep the last search count for the nearest-band step
        if (state == SEARCH && measure_end && bit_index == 2'd0) c1 <= MULT_BITS'(result);

        // Count the trim points
        if (state == TRIM_LOW && measure_end) c1 <= MULT_BITS'(result);
        if (state == TRIM_HIGH && measure_end) acc <= ACC_BITS'(result);

        // Keep the word of the trim counts
        if (state == ARITH && step == SLOPE) calibrated_word <= active_upper[MULT_BITS-1 -: LIMIT_BITS];

        // Work out the reach and the code
        if (direct) begin
            acc    <= '0;
            c1     <= MULT_BITS'(2 * K_TRIM);
            rounds <= ROUND_BITS'(MULT_BITS - 1);
        end else if (arith_step) begin
            if (!rounds_done) rounds <= rounds - 1'b1;
            case (step)
                SLOPE: begin
                    slope  <= alu[COUNT_BITS-1:0];
                    acc    <= four_c1;
                    rounds <= ROUND_BITS'(REACH_BELOW);
                end
                FACTOR_LOW, FACTOR_HIGH: begin
                    if (!rounds_done) begin
                        acc <= alu[ACC_BITS-1:0];
                    end else if (step == FACTOR_LOW && clamped) begin
                        acc <= ACC_BITS'(2 * K_TRIM);
                    end else begin
                        acc    <= '0;
                        c1     <= factor;
                        rounds <= ROUND_BITS'(MULT_BITS - 1);
                    end
                end
                PRODUCT_LOW, PRODUCT_HIGH: begin
                    acc <= acc_shifted;
                    c1  <= c1_rotated;
                    if (rounds_done && step == PRODUCT_LOW) begin
                        limit_low <= limit;
                        acc       <= ACC_BITS'(c1_rotated);
                        rounds    <= ROUND_BITS'(4 + REACH_ABOVE + REACH_BELOW);
                    end
                    if (rounds_done && step == PRODUCT_HIGH) begin
                        limit_high <= limit;
                        acc        <= ACC_BITS'(2 * K_TRIM);
                    end
                end
                SCALE_PRODUCT: begin
                    acc <= acc_shifted;
                    c1  <= c1_product;
                    if (rounds_done) rounds <= ROUND_BITS'(MULT_BITS - 1);
                end
                SCALE_QUOTIENT, CODE: begin
                    acc <= borrow ? alu_in : alu[ACC_BITS-1:0];
                    c1  <= quotient;
                    if (rounds_done && step == SCALE_QUOTIENT) acc <= ACC_BITS'(quotient);
                end
                ROUND: begin
                    acc    <= '0;
                    c1     <= alu[MULT_BITS-1:0];
                    rounds <= ROUND_BITS'(MULT_BITS - 1);
                end
                default: ;
            endcase
        end
    end

    // Watch lock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock    <= 1'b0;
            windows <= '0;
            good    <= '0;
            slip    <= 3'sd0;
        end else if (state_next != LOCK || (enter && state_next == LOCK) || direct) begin
            lock    <= 1'b0;
            windows <= '0;
            good    <= '0;
            slip    <= 3'sd0;
        end else if (lock_result) begin
            // Count windows up to the time-out before LOCK, and again after it
            if (windows != WINDOW_BITS'(LOCK_TIMEOUT - 1)) windows <= windows + 1'b1;
            if (lock) begin
                slip <= 3'(slip_total);
            end else begin
                if (window_ok) begin
                    slip <= 3'(slip_total);
                    good <= good + 1'b1;
                    if (lock_reached) begin
                        lock    <= 1'b1;
                        windows <= '0;
                    end
                end else begin
                    slip <= 3'sd0;
                    good <= '0;
                end
            end
        end
    end

    // Drive the analog controls
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            pfd_en      <= 1'b0;
            force_en    <= 1'b1;
            force_sel   <= TAP_0V85;
            div_restart <= 1'b0;
        end else begin
            pfd_en      <= state_next == LOCK;
            force_en    <= state_next != LOCK;
            div_restart <= state == CLOSE && state_next == LOCK;
            case (state_next)
                RECOUNT_FAST: force_sel <= TAP_1V15;
                RECOUNT_SLOW: force_sel <= TAP_0V55;
                TRIM_LOW:     force_sel <= TAP_0V75;
                TRIM_HIGH:    force_sel <= TAP_0V95;
                default:      force_sel <= TAP_0V85;
            endcase
        end
    end

    assign busy = state != IDLE && state != STOP && !(state == LOCK && lock);
    assign band = manual_mode ? manual_band : band_reg;
    assign icp  = manual_mode ? manual_icp : icp_reg;

endmodule
