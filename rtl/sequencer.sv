//------------------------------------------------------------------------------
// sequencer.sv  calibration, acquisition, lock and standby sequencer
//------------------------------------------------------------------------------

module sequencer
    import letdiv_plan_pkg::*;
#(
    parameter int TAP_SETTLE_CYCLES  = 3072,
    parameter int BAND_SETTLE_CYCLES = 32,
    parameter int DIV_RESET_CYCLES   = 4,
    parameter int RELOCK_CYCLES      = 3200,
    parameter int DAC_BIT_CYCLES     = 196,
    parameter int VCO_START_CYCLES   = 12,
    parameter int FLL_SETTLE_CYCLES  = 96,
    parameter int COUNT_WIDTH        = 13
) (
    input  logic                   ref_clk,
    input  logic                   reset_n,

    output logic                   count_start,
    output logic [1:0]             count_length,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count_value,

    output logic                   lock_restart,
    input  logic                   outer_flag,
    input  logic                   inner_settled,
    input  logic                   outer_settled,
    input  logic                   loss_detected,

    input  logic                   standby_request,
    input  logic                   compare,

    output logic [3:0]             band,
    output logic [3:0]             gm_code,
    output logic                   enable,
    output logic                   rf_enable,
    output logic                   div_reset,
    output logic                   gm_enable,
    output logic                   fll_enable,
    output logic                   pfd_reset,
    output logic                   hold,
    output logic                   preset,
    output logic [2:0]             tap_select,
    output logic [7:0]             dac_code,
    output logic                   dac_enable,
    output logic                   dac_zero,

    output logic                   lock,
    output logic                   loss_event,
    output logic                   cal_fail,
    output logic                   ready,
    output logic                   in_standby,
    output logic                   strobe_allow,
    output logic [7:0]             held_code,
    output logic [7:0]             kvco_count
);

    //--------------------------------------------------------------------------
    // constants
    //--------------------------------------------------------------------------

    typedef enum logic [5:0] {
        POWER_UP,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        KEEP_LOW_SETTLE,
        KEEP_LOW_COUNT,
        KEEP_HIGH_SETTLE,
        KEEP_HIGH_COUNT,
        KEEP_MEASURE,
        KEEP_COMBINE,
        KEEP_DIRECTION,
        KEEP_DECIDE,
        MIDDLE_SETTLE,
        MIDDLE_COUNT,
        HALF_MEASURE,
        HALF_COMBINE,
        HALF_DIVIDE,
        INTERPOLATE,
        TAP_CHOOSE,
        KVCO_LOW_SETTLE,
        KVCO_LOW_COUNT,
        KVCO_HIGH_SETTLE,
        KVCO_HIGH_COUNT,
        KVCO_MEASURE,
        KVCO_COMBINE,
        KVCO_CHECK,
        KVCO_DECIDE,
        PRESET,
        DIVIDER_RESET,
        DIVIDER_RELEASE,
        FLL,
        FLL_SETTLE,
        TRACK,
        LOCKED,
        STORE,
        ISOLATE,
        STANDBY,
        WAKE,
        LOCK_COUNT,
        STANDBY_COLD,
        CAL_FAILED
    } state_t;

    // ladder taps: code c selects 0.3 + 0.1 c volts
    localparam logic [2:0] TAP_LOW       = 3'(KEEP_TAP_LOW);
    localparam logic [2:0] TAP_MID       = 3'(KEEP_TAP_MIDDLE);
    localparam logic [2:0] TAP_HIGH      = 3'(KEEP_TAP_HIGH);
    localparam logic [2:0] TAP_DAC_CODE  = 3'(TAP_DAC);
    localparam logic [2:0] KVCO_TAP_LOW  = 3'(KVCO_LOCK_TAP_LOW);
    localparam logic [2:0] KVCO_TAP_HIGH = 3'(KVCO_LOCK_TAP_HIGH);
    localparam logic [2:0] KVCO_OFFSET   = 3'(KVCO_TAP_OFFSET);

    // band search from the middle of the bank
    localparam logic [3:0] FIRST_BAND    = 4'(SEARCH_FIRST_BAND);
    localparam logic [3:0] TOP_BAND      = 4'(BAND_COUNT - 1);

    // count lengths of count_window
    localparam logic [1:0] LENGTH_SEARCH = 2'd0;
    localparam logic [1:0] LENGTH_KEEP   = 2'd1;
    localparam logic [1:0] LENGTH_KVCO   = 2'd2;
    localparam logic [1:0] LENGTH_LOCK   = 2'd3;

    localparam int WAIT_LONGEST = TAP_SETTLE_CYCLES > VCO_START_CYCLES ?
                                  TAP_SETTLE_CYCLES : VCO_START_CYCLES;
    localparam int WAIT_WIDTH   = $clog2(WAIT_LONGEST + 1);
    localparam int RELOCK_WIDTH = $clog2(RELOCK_CYCLES + 1);
    localparam int REPEAT_WIDTH = $clog2(LOCK_REPEAT + 1);
    localparam int PHASE_WIDTH  = $clog2(DAC_BIT_CYCLES + 1);
    localparam int LOW_BITS     = 7;
    localparam int HIGH_BITS    = COUNT_WIDTH - LOW_BITS;
    localparam int DIVIDE_WIDTH = 10;
    localparam int SCALE_SHIFT  = COUNT_WIDTH - DIVIDE_WIDTH;

    localparam logic [COUNT_WIDTH-1:0] SEARCH_TARGET = COUNT_WIDTH'(SEARCH_WINDOW);
    localparam logic [COUNT_WIDTH-1:0] LOW_LIMIT     = COUNT_WIDTH'(KEEP_WINDOW - KEEP_MARGIN_COUNTS);
    localparam logic [COUNT_WIDTH-1:0] HIGH_LIMIT    = COUNT_WIDTH'(KEEP_WINDOW + KEEP_MARGIN_COUNTS);
    localparam logic [COUNT_WIDTH-1:0] WINDOW_COUNT  = COUNT_WIDTH'(KEEP_WINDOW);
    localparam logic [COUNT_WIDTH-1:0] LOCK_LOW      = COUNT_WIDTH'(LOCK_WINDOW - LOCK_TOLERANCE);
    localparam logic [COUNT_WIDTH-1:0] LOCK_HIGH     = COUNT_WIDTH'(LOCK_WINDOW + LOCK_TOLERANCE);

    //--------------------------------------------------------------------------
    // registers
    //--------------------------------------------------------------------------

    state_t                  state,        state_next;
    logic [WAIT_WIDTH-1:0]   timer,        timer_next;
    logic                    timer_done,   timer_done_next;
    logic                    timer_load;
    logic [WAIT_WIDTH-1:0]   timer_value;
    logic [RELOCK_WIDTH-1:0] relock_timer, relock_timer_next;
    logic                    relock_done,  relock_done_next;
    logic                    relock_load;
    logic                    relock_count;
    logic [3:0]              band_next;
    logic [3:0]              search_bit,   search_bit_next;
    logic [15:0]             tried,        tried_next;
    logic [COUNT_WIDTH-1:0]  count_low,    count_low_next;
    logic [COUNT_WIDTH-1:0]  count_high,   count_high_next;
    logic                    low_ok,       low_ok_next;
    logic                    high_ok,      high_ok_next;
    logic [COUNT_WIDTH:0]    count_sum,    count_sum_next;
    logic [COUNT_WIDTH-1:0]  below,        below_next;
    logic [COUNT_WIDTH-1:0]  span,         span_next;
    logic                    sum_carry,    sum_carry_next;
    logic                    below_borrow, below_borrow_next;
    logic                    span_borrow,  span_borrow_next;
    logic [3:0]              band_target,  band_target_next;
    logic                    band_blocked, band_blocked_next;
    logic [DIVIDE_WIDTH-1:0] remainder,    remainder_next;
    logic [DIVIDE_WIDTH-1:0] divisor,      divisor_next;
    logic [1:0]              step,         step_next;
    logic [2:0]              quotient,     quotient_next;
    logic [2:0]              lock_tap,     lock_tap_next;
    logic                    lower_half,   lower_half_next;
    logic signed [COUNT_WIDTH:0] kvco_difference, kvco_difference_next;
    logic                        kvco_in_table,   kvco_in_table_next;
    logic [3:0]                  pump_code,       pump_code_next;
    logic [3:0]              gm_code_next;
    logic [7:0]              kvco_count_next;
    logic [7:0]              dac_result,   dac_result_next;
    logic [7:0]              dac_bit,      dac_bit_next;
    logic [PHASE_WIDTH-1:0]  dac_phase,    dac_phase_next;
    logic                    from_standby, from_standby_next;
    logic [REPEAT_WIDTH-1:0] repeat_timer, repeat_timer_next;
    logic                    repeat_done,  repeat_done_next;
    logic                    repeat_load;
    logic                    compare_sampled;
    logic                    lock_count_ok;
    logic                    in_standby_next;
    logic                    count_start_next;
    logic [1:0]              count_length_next;
    logic                    ready_next;
    logic                    strobe_allow_next;

    logic                    rf_enable_next;
    logic                    div_reset_next;
    logic                    gm_enable_next;
    logic                    fll_enable_next;
    logic                    pfd_request,  pfd_request_next;
    logic                    hold_next;
    logic                    preset_next;
    logic [2:0]              tap_select_next;
    logic [2:0]              tap_rounded;
    logic [7:0]              dac_code_next;
    logic                    dac_enable_next;
    logic                    dac_zero_next;
    logic                    lock_next;
    logic                    cal_fail_next;

    //--------------------------------------------------------------------------
    // keep rule, lock tap and pump code
    //--------------------------------------------------------------------------

    logic                    move_down;
    logic [LOW_BITS:0]       sum_low;
    logic [LOW_BITS:0]       below_low;
    logic [LOW_BITS:0]       span_low;
    logic [HIGH_BITS:0]      sum_high;
    logic [HIGH_BITS-1:0]    below_high;
    logic [HIGH_BITS:0]      span_high;
    logic                    scale_down;
    logic [DIVIDE_WIDTH:0]   doubled;
    logic [DIVIDE_WIDTH+1:0] trial_difference;
    logic [6:0]              kvco_low_bits;
    logic [7:0]              kvco_saturated;
    logic [3:0]              kvco_code;

    // Both counts failing moves the band the way their sum points.
    assign move_down = !low_ok && (high_ok || count_sum > (COUNT_WIDTH + 1)'(2 * KEEP_WINDOW));

    // Sums and differences of the counts take two cycles, low bits first,
    // to keep each carry chain short.
    assign sum_low    = {1'b0, count_low[LOW_BITS-1:0]} + {1'b0, count_high[LOW_BITS-1:0]};
    assign below_low  = {1'b0, WINDOW_COUNT[LOW_BITS-1:0]} - {1'b0, count_low[LOW_BITS-1:0]};
    assign span_low   = {1'b0, count_high[LOW_BITS-1:0]} - {1'b0, count_low[LOW_BITS-1:0]};
    assign sum_high   = {1'b0, count_low[COUNT_WIDTH-1:LOW_BITS]} +
                        {1'b0, count_high[COUNT_WIDTH-1:LOW_BITS]} + (HIGH_BITS + 1)'(sum_carry);
    assign below_high = WINDOW_COUNT[COUNT_WIDTH-1:LOW_BITS] - count_low[COUNT_WIDTH-1:LOW_BITS] -
                        HIGH_BITS'(below_borrow);
    assign span_high  = {1'b0, count_high[COUNT_WIDTH-1:LOW_BITS]} -
                        {1'b0, count_low[COUNT_WIDTH-1:LOW_BITS]} - (HIGH_BITS + 1)'(span_borrow);

    // A span too wide to divide is scaled down with below; such a K_VCO
    // fails the pump table anyway.
    assign scale_down = span[COUNT_WIDTH-1:DIVIDE_WIDTH] != '0;

    // one quotient bit of 8 x below / span a cycle
    assign doubled          = {remainder, 1'b0};
    assign trial_difference = {1'b0, doubled} - {2'b0, divisor};

    // lock count within the tolerance
    assign lock_count_ok = count_value >= LOCK_LOW && count_value <= LOCK_HIGH;

    // nearest tap, kept where both K_VCO taps lie inside 0.4 to 0.8 V
    assign tap_rounded = lock_tap + 3'((3'(quotient[2:1]) + 3'd1) >> 1);

    // thresholds fall with the code, so the last one met is the code
    assign kvco_low_bits  = kvco_difference[6:0];
    assign kvco_saturated = kvco_difference < 0   ? 8'd0 :
                            kvco_difference > 255 ? 8'd255 : kvco_difference[7:0];

    always_comb begin
        kvco_code = '0;
        for (int c = 1; c < 16; c++)
            if (kvco_low_bits <= 7'(pump_limit(c)))
                kvco_code = 4'(c);
    end

    //--------------------------------------------------------------------------
    // next state
    //--------------------------------------------------------------------------

    always_comb begin
        state_next           = state;
        timer_load           = 1'b0;
        timer_value          = '0;
        relock_load          = 1'b0;
        relock_count         = 1'b0;
        band_next            = band;
        search_bit_next      = search_bit;
        tried_next           = tried;
        count_low_next       = count_low;
        count_high_next      = count_high;
        low_ok_next          = low_ok;
        high_ok_next         = high_ok;
        count_sum_next       = count_sum;
        below_next           = below;
        span_next            = span;
        sum_carry_next       = sum_carry;
        below_borrow_next    = below_borrow;
        span_borrow_next     = span_borrow;
        band_target_next     = band_target;
        band_blocked_next    = band_blocked;
        remainder_next       = remainder;
        divisor_next         = divisor;
        step_next            = step;
        quotient_next        = quotient;
        lock_tap_next        = lock_tap;
        kvco_difference_next = kvco_difference;
        kvco_in_table_next   = kvco_in_table;
        pump_code_next       = pump_code;
        gm_code_next         = gm_code;
        kvco_count_next      = kvco_count;
        dac_result_next      = dac_result;
        dac_bit_next         = dac_bit;
        dac_phase_next       = dac_phase;
        from_standby_next    = from_standby;
        lower_half_next      = lower_half;
        repeat_load          = 1'b0;
        count_start_next     = 1'b0;
        lock_restart         = 1'b0;
        count_length_next    = LENGTH_SEARCH;
        loss_event           = 1'b0;

        case (state)
            // bias, VCO and the 0.6 V preset settle
            POWER_UP: begin
                tried_next = '0;
                if (timer_done) begin
                    state_next      = SEARCH_SETTLE;
                    band_next       = FIRST_BAND;
                    search_bit_next = 4'b1000;
                    timer_load      = 1'b1;
                    timer_value     = WAIT_WIDTH'(BAND_SETTLE_CYCLES - 1);
                end
            end

            // binary band search, MSB first
            SEARCH_SETTLE: begin
                if (timer_done) begin
                    state_next       = SEARCH_COUNT;
                    count_start_next = 1'b1;
                end
            end

            // a count below SEARCH_WINDOW means the band is too low
            SEARCH_COUNT: begin
                if (count_done) begin
                    if (count_value >= SEARCH_TARGET)
                        band_next = band & ~search_bit;
                    if (search_bit == 4'b0001) begin
                        state_next  = KEEP_LOW_SETTLE;
                        timer_load  = 1'b1;
                        timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                    end else begin
                        state_next      = SEARCH_SETTLE;
                        search_bit_next = search_bit >> 1;
                        band_next       = band_next | (search_bit >> 1);
                        timer_load      = 1'b1;
                        timer_value     = WAIT_WIDTH'(BAND_SETTLE_CYCLES - 1);
                    end
                end
            end

            // keep rule counts at 0.4 and 0.8 V
            KEEP_LOW_SETTLE: begin
                if (timer_done) begin
                    state_next        = KEEP_LOW_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_KEEP;
                end
            end

            KEEP_LOW_COUNT: begin
                if (count_done) begin
                    state_next     = KEEP_HIGH_SETTLE;
                    count_low_next = count_value;
                    timer_load     = 1'b1;
                    timer_value    = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end
            end

            KEEP_HIGH_SETTLE: begin
                if (timer_done) begin
                    state_next        = KEEP_HIGH_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_KEEP;
                end
            end

            KEEP_HIGH_COUNT: begin
                if (count_done) begin
                    state_next      = KEEP_MEASURE;
                    count_high_next = count_value;
                end
            end

            // keep rule on the 0.4 and 0.8 V counts
            KEEP_MEASURE: begin
                state_next     = KEEP_COMBINE;
                low_ok_next    = count_low <= LOW_LIMIT;
                high_ok_next   = count_high >= HIGH_LIMIT;
                count_sum_next = (COUNT_WIDTH + 1)'(sum_low[LOW_BITS-1:0]);
                sum_carry_next = sum_low[LOW_BITS];
            end

            KEEP_COMBINE: begin
                state_next     = KEEP_DIRECTION;
                count_sum_next = {sum_high, count_sum[LOW_BITS-1:0]};
            end

            // the next band the counts point to, unless it is off the end or tried
            KEEP_DIRECTION: begin
                state_next        = KEEP_DECIDE;
                band_target_next  = move_down ? band - 1'b1 : band + 1'b1;
                band_blocked_next = (move_down && band == 4'd0) ||
                                    (!move_down && band == TOP_BAND) ||
                                    tried[band_target_next];
            end

            // keep, move one band, or give up
            KEEP_DECIDE: begin
                tried_next = tried | (16'd1 << band);
                if (low_ok && high_ok) begin
                    state_next  = MIDDLE_SETTLE;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (band_blocked) begin
                    state_next = CAL_FAILED;
                end else begin
                    state_next  = KEEP_LOW_SETTLE;
                    band_next   = band_target;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end
            end

            // The tuning curve is S-shaped, so a line through the 0.4 and
            // 0.8 V counts misplaces the lock by up to 0.1 V. A third count at
            // 0.6 V picks the half that holds the target, and the lock is
            // interpolated on that half alone, from base tap lock_tap.
            MIDDLE_SETTLE: begin
                if (timer_done) begin
                    state_next        = MIDDLE_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_KEEP;
                end
            end

            MIDDLE_COUNT: begin
                if (count_done) begin
                    state_next = HALF_MEASURE;
                    lower_half_next = count_value >= WINDOW_COUNT;
                    if (count_value >= WINDOW_COUNT) begin
                        count_high_next = count_value;
                        lock_tap_next   = TAP_LOW;
                    end else begin
                        count_low_next = count_value;
                        lock_tap_next  = TAP_MID;
                    end
                end
            end

            // lock voltage at the base tap + 0.2 V x below / span
            HALF_MEASURE: begin
                state_next        = HALF_COMBINE;
                below_next        = COUNT_WIDTH'(below_low[LOW_BITS-1:0]);
                span_next         = COUNT_WIDTH'(span_low[LOW_BITS-1:0]);
                below_borrow_next = below_low[LOW_BITS];
                span_borrow_next  = span_low[LOW_BITS];
            end

            HALF_COMBINE: begin
                state_next = HALF_DIVIDE;
                below_next = {below_high, below[LOW_BITS-1:0]};
                span_next  = {span_high[HIGH_BITS-1:0], span[LOW_BITS-1:0]};
            end

            HALF_DIVIDE: begin
                state_next     = INTERPOLATE;
                remainder_next = DIVIDE_WIDTH'(scale_down ? below >> SCALE_SHIFT : below);
                divisor_next   = DIVIDE_WIDTH'(scale_down ? span >> SCALE_SHIFT : span);
                step_next      = 2'd2;
                quotient_next  = '0;
            end

            // The nearest tap rounds 2 x below / span half up, which is
            // (q / 2 + 1) / 2 for q = floor(8 x below / span).
            INTERPOLATE: begin
                quotient_next = {quotient[1:0], !trial_difference[DIVIDE_WIDTH+1]};
                if (trial_difference[DIVIDE_WIDTH+1])
                    remainder_next = doubled[DIVIDE_WIDTH-1:0];
                else
                    remainder_next = trial_difference[DIVIDE_WIDTH-1:0];
                step_next = step - 1'b1;
                if (step == '0)
                    state_next = TAP_CHOOSE;
            end

            TAP_CHOOSE: begin
                state_next  = KVCO_LOW_SETTLE;
                timer_load  = 1'b1;
                timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                if (tap_rounded < KVCO_TAP_LOW)
                    lock_tap_next = KVCO_TAP_LOW;
                else if (tap_rounded > KVCO_TAP_HIGH)
                    lock_tap_next = KVCO_TAP_HIGH;
                else
                    lock_tap_next = tap_rounded;
            end

            // K_VCO counts one tap either side of the lock tap
            KVCO_LOW_SETTLE: begin
                if (timer_done) begin
                    state_next        = KVCO_LOW_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_KVCO;
                end
            end

            KVCO_LOW_COUNT: begin
                if (count_done) begin
                    state_next     = KVCO_HIGH_SETTLE;
                    count_low_next = count_value;
                    timer_load     = 1'b1;
                    timer_value    = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end
            end

            KVCO_HIGH_SETTLE: begin
                if (timer_done) begin
                    state_next        = KVCO_HIGH_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_KVCO;
                end
            end

            KVCO_HIGH_COUNT: begin
                if (count_done) begin
                    state_next      = KVCO_MEASURE;
                    count_high_next = count_value;
                end
            end

            KVCO_MEASURE: begin
                state_next       = KVCO_COMBINE;
                span_next        = COUNT_WIDTH'(span_low[LOW_BITS-1:0]);
                span_borrow_next = span_low[LOW_BITS];
            end

            KVCO_COMBINE: begin
                state_next           = KVCO_CHECK;
                kvco_difference_next = signed'({span_high, span[LOW_BITS-1:0]});
            end

            // A lock in the upper half of the band means the next band up
            // locks lower on its curve, and the reverse.
            KVCO_CHECK: begin
                state_next         = KVCO_DECIDE;
                band_target_next   = lower_half ? band - 1'b1 : band + 1'b1;
                band_blocked_next  = (lower_half && band == 4'd0) || (!lower_half && band == TOP_BAND) ||
                                     tried[lower_half ? band - 1'b1 : band + 1'b1];
                kvco_count_next    = kvco_saturated;
                pump_code_next     = kvco_code;
                kvco_in_table_next = kvco_difference > (COUNT_WIDTH + 1)'(pump_limit(16)) &&
                                     kvco_difference <= (COUNT_WIDTH + 1)'(pump_limit(0));
            end

            // a K_VCO outside the pump table refuses the band
            KVCO_DECIDE: begin
                if (kvco_in_table) begin
                    state_next   = PRESET;
                    gm_code_next = pump_code;
                    timer_load   = 1'b1;
                    timer_value  = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (band_blocked) begin
                    state_next = CAL_FAILED;
                end else begin
                    state_next  = KEEP_LOW_SETTLE;
                    band_next   = band_target;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end
            end

            // preset on the lock tap, then reset and release the dividers
            PRESET: begin
                if (timer_done) begin
                    state_next  = DIVIDER_RESET;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(DIV_RESET_CYCLES - 1);
                end
            end

            DIVIDER_RESET: begin
                if (timer_done)
                    state_next = DIVIDER_RELEASE;
            end

            DIVIDER_RELEASE: begin
                state_next        = FLL;
                lock_restart      = 1'b1;
                from_standby_next = 1'b0;
                relock_load       = 1'b1;
            end

            // FLL until the inner window has held, then the gm pump alone
            FLL: begin
                relock_count = 1'b1;
                if (relock_done) begin
                    state_next  = POWER_UP;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (inner_settled) begin
                    state_next  = FLL_SETTLE;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(FLL_SETTLE_CYCLES - 1);
                end
            end

            // The FLL's last pulses leave C1 short of the lock voltage by about
            // R x I_fll x (phase error) / T_ref, two to three times the largest
            // correction of the gm pump, and the shortfall decays only with
            // R C1. The FLL therefore stays on FLL_SETTLE_CYCLES more with the
            // inner window still clear, and a flag in that time restarts the hold.
            FLL_SETTLE: begin
                relock_count = 1'b1;
                if (relock_done) begin
                    state_next  = POWER_UP;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (!inner_settled) begin
                    state_next = FLL;
                end else if (timer_done) begin
                    state_next   = TRACK;
                    lock_restart = 1'b1;
                end
            end

            TRACK: begin
                relock_count = 1'b1;
                if (relock_done) begin
                    state_next  = POWER_UP;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (outer_flag) begin
                    state_next   = FLL;
                    lock_restart = 1'b1;
                end else if (outer_settled) begin
                    state_next        = LOCK_COUNT;
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_LOCK;
                end
            end

            // a count of the divided clock confirms the flags
            LOCK_COUNT: begin
                relock_count = 1'b1;
                if (relock_done) begin
                    state_next  = POWER_UP;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end else if (outer_flag || (count_done && !lock_count_ok)) begin
                    state_next   = FLL;
                    lock_restart = 1'b1;
                end else if (count_done) begin
                    state_next  = LOCKED;
                    repeat_load = 1'b1;
                end
            end

            // The PFD raises no flag without divided edges, so the count is
            // repeated while locked, and a wrong one is loss of lock.
            LOCKED: begin
                if (repeat_done) begin
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_LOCK;
                    repeat_load       = 1'b1;
                end
                if (loss_detected || (count_done && !lock_count_ok)) begin
                    state_next   = FLL;
                    lock_restart = 1'b1;
                    loss_event   = 1'b1;
                    relock_load  = 1'b1;
                end else if (standby_request) begin
                    state_next      = STORE;
                    dac_result_next = '0;
                    dac_bit_next    = 8'h80;
                    dac_phase_next  = '0;
                end
            end

            // Successive approximation of the vtune code with the loop still
            // locked. The comparator auto-zeroes while the ladder settles to
            // the trial code (about 180 cycles at the slow corner), and is
            // sampled on the edge after the auto-zero ends.
            STORE: begin
                if (repeat_done) begin
                    count_start_next  = 1'b1;
                    count_length_next = LENGTH_LOCK;
                    repeat_load       = 1'b1;
                end
                if (loss_detected || (count_done && !lock_count_ok)) begin
                    state_next      = FLL;
                    lock_restart    = 1'b1;
                    loss_event      = 1'b1;
                    relock_load     = 1'b1;
                    dac_result_next = '0;
                    dac_bit_next    = '0;
                end else if (!standby_request) begin
                    state_next      = LOCKED;
                    dac_result_next = '0;
                    dac_bit_next    = '0;
                end else if (dac_phase == PHASE_WIDTH'(DAC_BIT_CYCLES - 1)) begin
                    if (compare_sampled)
                        dac_result_next = dac_result | dac_bit;
                    dac_bit_next   = dac_bit >> 1;
                    dac_phase_next = '0;
                    if (dac_bit == 8'h01) begin
                        state_next        = ISOLATE;
                        from_standby_next = 1'b1;
                    end
                end else begin
                    dac_phase_next = dac_phase + 1'b1;
                end
            end

            // pump isolated and the DAC on the preset switch, then power down
            ISOLATE: state_next = STANDBY;

            STANDBY: begin
                if (!standby_request) begin
                    state_next  = WAKE;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(VCO_START_CYCLES - 1);
                end
            end

            // VCO starts at the held band and vtune
            WAKE: begin
                if (timer_done) begin
                    state_next  = DIVIDER_RESET;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(DIV_RESET_CYCLES - 1);
                end
            end

            // nothing held, so the wake calibrates from the start
            STANDBY_COLD: begin
                if (!standby_request) begin
                    state_next  = POWER_UP;
                    timer_load  = 1'b1;
                    timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
                end
            end

            CAL_FAILED: ;

            default: begin
                state_next  = POWER_UP;
                timer_load  = 1'b1;
                timer_value = WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
            end
        endcase

        // Standby outside lock stores nothing and drops what was held.
        if (standby_request && !(state == LOCKED || state == STORE || state == ISOLATE ||
                                 state == STANDBY || state == STANDBY_COLD)) begin
            state_next        = STANDBY_COLD;
            from_standby_next = 1'b0;
            dac_result_next   = '0;
            dac_bit_next      = '0;
            count_start_next  = 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // wait and relock timers
    //--------------------------------------------------------------------------

    // Each timer's end is a flop of its own, to keep the zero test out of the
    // state decision.
    always_comb begin
        if (timer_load) begin
            timer_next      = timer_value;
            timer_done_next = timer_value == '0;
        end else begin
            timer_next      = timer_done ? timer : timer - 1'b1;
            timer_done_next = timer_done || timer == WAIT_WIDTH'(1);
        end

        if (repeat_load) begin
            repeat_timer_next = REPEAT_WIDTH'(LOCK_REPEAT - 1);
            repeat_done_next  = 1'b0;
        end else begin
            repeat_timer_next = repeat_done ? repeat_timer : repeat_timer - 1'b1;
            repeat_done_next  = repeat_done || repeat_timer == REPEAT_WIDTH'(1);
        end

        if (relock_load) begin
            relock_timer_next = RELOCK_WIDTH'(RELOCK_CYCLES - 1);
            relock_done_next  = RELOCK_CYCLES == 1;
        end else if (relock_count) begin
            relock_timer_next = relock_done ? relock_timer : relock_timer - 1'b1;
            relock_done_next  = relock_done || relock_timer == RELOCK_WIDTH'(1);
        end else begin
            relock_timer_next = relock_timer;
            relock_done_next  = relock_done;
        end
    end

    //--------------------------------------------------------------------------
    // outputs, decoded from the next state so that each comes from a flop
    //--------------------------------------------------------------------------

    always_comb begin
        rf_enable_next   = !(state_next == STANDBY || state_next == STANDBY_COLD);
        div_reset_next   = state_next == DIVIDER_RESET || state_next == STANDBY ||
                           state_next == STANDBY_COLD || state_next == WAKE;
        fll_enable_next  = state_next == FLL || state_next == FLL_SETTLE;
        gm_enable_next   = state_next == TRACK || state_next == LOCK_COUNT ||
                           state_next == LOCKED || state_next == STORE;
        pfd_request_next = !(state_next == DIVIDER_RELEASE || state_next == FLL ||
                             state_next == FLL_SETTLE || state_next == TRACK ||
                             state_next == LOCK_COUNT || state_next == LOCKED || state_next == STORE);
        preset_next      = !(state_next == FLL || state_next == FLL_SETTLE || state_next == TRACK ||
                             state_next == LOCK_COUNT || state_next == LOCKED || state_next == STORE);
        hold_next        = from_standby_next;
        lock_next        = state_next == LOCKED || state_next == STORE;
        cal_fail_next    = state_next == CAL_FAILED;
        in_standby_next  = state_next == ISOLATE || state_next == STANDBY || state_next == STANDBY_COLD;

        // The tap follows the state one cycle later, well inside every settling wait.
        case (state)
            KEEP_LOW_SETTLE,
            KEEP_LOW_COUNT:   tap_select_next = TAP_LOW;
            KEEP_HIGH_SETTLE,
            KEEP_HIGH_COUNT,
            KEEP_MEASURE,
            KEEP_COMBINE,
            KEEP_DIRECTION,
            KEEP_DECIDE:      tap_select_next = TAP_HIGH;
            MIDDLE_SETTLE,
            MIDDLE_COUNT:     tap_select_next = TAP_MID;
            KVCO_LOW_SETTLE,
            KVCO_LOW_COUNT:   tap_select_next = lock_tap - KVCO_OFFSET;
            KVCO_HIGH_SETTLE,
            KVCO_HIGH_COUNT,
            KVCO_MEASURE,
            KVCO_COMBINE,
            KVCO_CHECK,
            KVCO_DECIDE:      tap_select_next = lock_tap + KVCO_OFFSET;
            PRESET,
            DIVIDER_RESET,
            DIVIDER_RELEASE,
            FLL,
            FLL_SETTLE,
            TRACK,
            LOCK_COUNT,
            LOCKED,
            STORE,
            ISOLATE,
            STANDBY,
            WAKE:             tap_select_next = lock_tap;
            default:          tap_select_next = TAP_MID;
        endcase

        // The DAC's level goes on the preset switch with the pump isolated,
        // in the same cycle, so that vtune never sees a ladder tap in standby.
        if (from_standby_next)
            tap_select_next = TAP_DAC_CODE;

        // The ladder always runs; dac_enable powers the comparator for the search.
        dac_code_next   = dac_result_next | dac_bit_next;
        dac_enable_next = state_next == STORE;
        // The comparator's output is registered once, so auto-zero ends two
        // cycles before each bit is taken.
        dac_zero_next   = state_next == STORE && dac_phase_next <= PHASE_WIDTH'(DAC_BIT_CYCLES - 3);

        ready_next = ready;
        if (state_next == LOCKED)
            ready_next = 1'b1;
        else if (state_next == POWER_UP || state_next == CAL_FAILED || state_next == STANDBY_COLD)
            ready_next = 1'b0;

        strobe_allow_next = strobe_allow;
        if (state_next == LOCKED)
            strobe_allow_next = 1'b1;
        else if (state_next == POWER_UP || state_next == DIVIDER_RESET || state_next == ISOLATE ||
                 state_next == STANDBY_COLD || state_next == CAL_FAILED)
            strobe_allow_next = 1'b0;
    end

    //--------------------------------------------------------------------------
    // flops
    //--------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= POWER_UP;
            timer           <= WAIT_WIDTH'(TAP_SETTLE_CYCLES - 1);
            timer_done      <= TAP_SETTLE_CYCLES == 1;
            relock_timer    <= '0;
            relock_done     <= 1'b1;
            band            <= FIRST_BAND;
            search_bit      <= 4'b1000;
            tried           <= '0;
            count_low       <= '0;
            count_high      <= '0;
            low_ok          <= 1'b0;
            high_ok         <= 1'b0;
            count_sum       <= '0;
            below           <= '0;
            span            <= '0;
            sum_carry       <= 1'b0;
            below_borrow    <= 1'b0;
            span_borrow     <= 1'b0;
            band_target     <= '0;
            band_blocked    <= 1'b0;
            remainder       <= '0;
            divisor         <= '0;
            step            <= '0;
            quotient        <= '0;
            lock_tap        <= TAP_MID;
            kvco_difference <= '0;
            kvco_in_table   <= 1'b0;
            pump_code       <= '0;
            gm_code         <= 4'd7;
            kvco_count      <= '0;
            dac_result      <= '0;
            dac_bit         <= '0;
            dac_phase       <= '0;
            from_standby    <= 1'b0;
            lower_half      <= 1'b0;
            repeat_timer    <= '0;
            repeat_done     <= 1'b0;
            compare_sampled <= 1'b0;
            in_standby      <= 1'b0;
            ready           <= 1'b0;
            strobe_allow    <= 1'b0;
            count_start     <= 1'b0;
            count_length    <= LENGTH_SEARCH;

            enable          <= 1'b0;
            rf_enable       <= 1'b0;
            div_reset       <= 1'b1;
            gm_enable       <= 1'b0;
            fll_enable      <= 1'b0;
            pfd_request     <= 1'b1;
            hold            <= 1'b0;
            preset          <= 1'b1;
            tap_select      <= TAP_MID;
            dac_code        <= '0;
            dac_enable      <= 1'b0;
            dac_zero        <= 1'b0;
            lock            <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            state           <= state_next;
            timer           <= timer_next;
            timer_done      <= timer_done_next;
            relock_timer    <= relock_timer_next;
            relock_done     <= relock_done_next;
            band            <= band_next;
            search_bit      <= search_bit_next;
            tried           <= tried_next;
            count_low       <= count_low_next;
            count_high      <= count_high_next;
            low_ok          <= low_ok_next;
            high_ok         <= high_ok_next;
            count_sum       <= count_sum_next;
            below           <= below_next;
            span            <= span_next;
            sum_carry       <= sum_carry_next;
            below_borrow    <= below_borrow_next;
            span_borrow     <= span_borrow_next;
            band_target     <= band_target_next;
            band_blocked    <= band_blocked_next;
            remainder       <= remainder_next;
            divisor         <= divisor_next;
            step            <= step_next;
            quotient        <= quotient_next;
            lock_tap        <= lock_tap_next;
            kvco_difference <= kvco_difference_next;
            kvco_in_table   <= kvco_in_table_next;
            pump_code       <= pump_code_next;
            gm_code         <= gm_code_next;
            kvco_count      <= kvco_count_next;
            dac_result      <= dac_result_next;
            dac_bit         <= dac_bit_next;
            dac_phase       <= dac_phase_next;
            from_standby    <= from_standby_next;
            lower_half      <= lower_half_next;
            repeat_timer    <= repeat_timer_next;
            repeat_done     <= repeat_done_next;
            compare_sampled <= compare;
            in_standby      <= in_standby_next;
            ready           <= ready_next;
            strobe_allow    <= strobe_allow_next;
            count_start     <= count_start_next;
            count_length    <= count_length_next;

            enable          <= 1'b1;
            rf_enable       <= rf_enable_next;
            div_reset       <= div_reset_next;
            gm_enable       <= gm_enable_next;
            fll_enable      <= fll_enable_next;
            pfd_request     <= pfd_request_next;
            hold            <= hold_next;
            preset          <= preset_next;
            tap_select      <= tap_select_next;
            dac_code        <= dac_code_next;
            dac_enable      <= dac_enable_next;
            dac_zero        <= dac_zero_next;
            lock            <= lock_next;
            cal_fail        <= cal_fail_next;
        end
    end

    // The PFD's reset follows its request on the falling reference edge, so it
    // lets go half a cycle after the dividers, midway between reference edges.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            pfd_reset <= 1'b1;
        else
            pfd_reset <= pfd_request;
    end

    assign held_code = dac_result;

endmodule
