module kq_sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              lor,
    input  logic              bb_early,

    input  logic              open_loop,
    input  logic              restart,
    input  logic [7:0]        check_min,

    input  logic [1:0]        gear,
    input  logic [8:0]        code,
    input  logic [7:0]        rail_distance,
    input  logic              upper_half,
    input  logic              settled,
    input  logic              window_first,
    input  logic              window_last,
    input  logic [6:0]        window_early_before,
    input  logic [8:0]        window_span,
    input  logic signed [9:0] count_error,
    input  logic              count_within_one,
    input  logic              count_void,
    input  logic [3:0]        count_position,
    input  logic              count_johnson,

    output logic              count_first,
    output logic              count_last,
    output logic              count_discard,
    output logic              count_ok,

    // load, load_code, set_gear and set_gear_value come for each decision, indexed by bb_early
    output logic [1:0]        load,
    output logic [1:0][8:0]   load_code,
    output logic [1:0]        set_gear,
    output logic [1:0][1:0]   set_gear_value,
    output logic              hold,
    output logic              slewing,
    output logic              far_rail,
    output logic              approach,
    output logic              relocking,

    output logic [3:0]        coarse,
    output logic [4:0]        trim,
    output logic              osc_en,
    output logic              bias_en,

    output logic [3:0]        state,
    output logic              lock,
    output logic              lol,
    output logic              cal_done,
    output logic              cal_fail,
    output logic              valid
);

    localparam logic [3:0] WAIT_REFERENCE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] TRIM = 4'd2;
    localparam logic [3:0] START = 4'd3;
    localparam logic [3:0] COARSE = 4'd4;
    localparam logic [3:0] CHECK_LOW = 4'd5;
    localparam logic [3:0] CHECK_HIGH = 4'd6;
    localparam logic [3:0] ACQUIRE = 4'd7;
    localparam logic [3:0] SLEW = 4'd8;
    localparam logic [3:0] TRACK = 4'd9;
    localparam logic [3:0] LOCKED = 4'd10;
    localparam logic [3:0] FAIL = 4'd11;

    localparam logic [1:0] ACQUISITION = 2'd0;
    localparam logic [1:0] TRACKING = 2'd2;

    // lengths in reference cycles
    localparam int WAIT_CYCLES = 64;
    localparam int BIAS_CYCLES = 125;
    localparam int START_CYCLES = 38;
    localparam int SETTLE_CYCLES = 8;
    localparam int TRIM_STEP = 40;
    localparam int COARSE_STEP = 72;
    localparam int RELOCK_LIMIT = 1000;
    localparam int TURN_CYCLES = 8;
    localparam logic [7:0] TURN_DISTANCE = 8'd192;

    // A window reads one count either side of a divider exactly on target, so an end code within one count
    // has reached the target.
    localparam logic signed [9:0] REACHED = 10'sd1;

    localparam logic [8:0] MID_CODE = 9'd256;
    localparam logic [8:0] CHECK_LOW_CODE = 9'd64;
    localparam logic [8:0] CHECK_HIGH_CODE = 9'd448;
    localparam logic [4:0] TRIM_RESET = 5'd1;
    localparam logic [3:0] COARSE_RESET = 4'd8;

    // open_loop freezes the sequence where it stands
    logic advance;

    assign advance = !open_loop || restart;

    // loss of reference, set asynchronously
    logic lor_event, lor_event_chosen;

    always_ff @(posedge clk or posedge lor) begin
        if (lor)
            lor_event <= 1'b1;
        else
            lor_event <= lor_event_chosen;
    end

    // lock is cleared by lor at once, so the pin can't pulse before the first gated edge
    logic lock_chosen;

    always_ff @(posedge clk or posedge lor) begin
        if (lor)
            lock <= 1'b0;
        else
            lock <= lock_chosen;
    end

    // registered state
    logic [9:0] timer, relock_timer;
    logic [2:0] bit_index;
    logic [4:0] result;
    logic signed [9:0] error_low, error_high, error_check;
    logic kept_any, zero_step, climbing, decision_last;
    logic [1:0] passes, bad_windows;

    // next state of the search
    logic [4:0] result_next;
    logic signed [9:0] error_low_next, error_high_next;
    logic kept_any_next, climbing_next;

    // measurement windows
    logic calibrating, step_end, measure_first;
    logic [9:0] step_length;

    assign calibrating = state == TRIM || state == COARSE || state == CHECK_LOW || state == CHECK_HIGH;
    assign step_length = state == TRIM ? 10'(TRIM_STEP) : 10'(COARSE_STEP);
    assign step_end = timer == step_length - 1'b1;
    assign measure_first = timer == 10'(SETTLE_CYCLES);

    assign count_first = calibrating ? measure_first : window_first;
    assign count_last = calibrating ? step_end : window_last;
    assign count_discard = lor_event;
    assign count_ok = !count_void && count_within_one;
    assign hold = open_loop || !(state == ACQUIRE || state == SLEW || state == TRACK || state == LOCKED);

    // lock test, on the 32-cycle windows of a relock
    logic [6:0] early_low, early_high;

    assign early_low = relocking ? 7'd10 : 7'd20;
    assign early_high = relocking ? 7'd22 : 7'd44;

    // bb_early comes from the detector's retime flop half a cycle after the reference edge, so the tests that it
    // steers are formed for both decisions here, and the sequence below for both too, and bb_early chooses last.
    logic [1:0] in_range_after, one_sided_after, turn_after;

    for (genvar early = 0; early < 2; early++) begin : decision
        logic [6:0] window_early;
        logic clipped;

        assign window_early = window_early_before + 7'(early);
        assign in_range_after[early] = window_early >= early_low && window_early <= early_high;
        assign one_sided_after[early] = window_early >= 7'd56 || window_early <= 7'd8;

        // slew turned away from a near rail
        // The detector's sign repeats every reference period, so a slew may also end a cycle slipped the other way.
        // Clipped at a rail, the slew moves the phase at as little as its level's distance from the rail less the
        // 64 LSB of drift, over up to half a period. Driven to the far rail it moves at least 511 - 64 LSB less
        // that distance, over up to a whole period, and the two worst cases meet at a distance of 192 LSB. A slew
        // still clipped within that distance after TURN_CYCLES therefore drives the far rail until it ends, while a
        // shorter one keeps its direction.
        assign clipped = early ? code == 9'd0 : code == 9'd511;
        assign turn_after[early] = state == SLEW && !far_rail && timer == 10'(TURN_CYCLES) && clipped
                                   && rail_distance < TURN_DISTANCE;
    end

    // lock point of a slew
    // bb_early also changes where fb_clk falls at the reference edge, half a period from lock. A slew that
    // starts near there, or that loses against the drift, crosses that point first, and ending the slew there
    // leaves acquisition up to 4 ns to pull in at its small step. The count sampled at the same edges tells the
    // two apart (fb_clk is count[7], rising at position 8), so only a change within 4 counts (2 ns) of position 8
    // ends the slew. A change at the half period is passed, and the slew follows the new sign toward the nearer
    // lock point. A sample that is no Johnson state is passed too.
    // The count is a cycle older than the decision, at most 0.3 counts in a slew, and is fresh from the third
    // gated edge after an outage, the first at which the slew can end.
    logic at_rise;

    assign at_rise = count_johnson && count_position >= 4'd4 && count_position <= 4'd11;

    // A turned slew meets the lock point from below with the integrator in the lower half, where the far rail is
    // the fast one, and from above otherwise. Positions 7 and 8 are the counts (0.5 ns each) on either side of
    // fb_clk's rise.
    logic approaching;

    assign approaching = count_johnson && (upper_half ? count_position == 4'd8 : count_position == 4'd7);

    // search step, keeping the trial when it runs at or below the target
    // The trim search climbs through codes 1, 2, 4, 8 and 16 before it bisects, so it never tries a code
    // above the first one found over the target. A fast corner's divider then stays below 2.8 GHz, where the
    // count and the fb_clk toggle don't alias.
    logic [4:0] search_top, trial, search_choice, trial_next;
    logic [2:0] bit_next;
    logic keep, search_done, search_fail, search_zero;

    assign search_top = state == TRIM ? 5'd31 : 5'd15;
    assign trial = state == TRIM ? trim : 5'(coarse);
    assign keep = count_error <= 10'sd0;

    // The tests on the last code kept are formed both for this count and for the one held, and the decision to keep
    // chooses between them, because the count comes late in the cycle.
    logic low_short, low_above, low_over, above_nearer, this_kept;

    assign this_kept = zero_step || keep;
    assign low_short = this_kept ? count_error < -REACHED : error_low < -REACHED;
    assign low_above = this_kept ? count_error > 10'sd0 : error_low > 10'sd0;
    assign low_over = this_kept ? count_error > REACHED : error_low > REACHED;

    // -count_error wraps at -512, where it is no larger than any error_high
    assign above_nearer = this_kept ? count_error != -10'sd512
                                      && (error_high == -10'sd512 || count_error < -error_high)
                                    : count_error < -error_low;

    // The band check's rise falls short of check_min where the count lies under the low count plus check_min. The
    // rise wraps at 10 bits like the count, so it reads as short when it is 512 or more, and when it is under
    // -512 only as far as check_min less 1024. The bounds come from registers, so the count is compared last.
    logic signed [11:0] check_low, check_top, check_short_top, check_wrapped;
    logic check_short;

    assign check_low = 12'(error_check) - 12'sd512;
    assign check_top = 12'(error_check) + 12'sd512;
    assign check_short_top = 12'(error_check) + $signed({4'd0, check_min});
    assign check_wrapped = check_short_top - 12'sd1024;
    assign check_short = 12'(count_error) >= check_top
                      || (12'(count_error) >= check_low && 12'(count_error) < check_short_top)
                      || 12'(count_error) < check_wrapped;

    always_comb begin
        result_next = result;
        error_low_next = error_low;
        error_high_next = error_high;
        kept_any_next = kept_any;
        search_done = 1'b0;
        search_zero = 1'b0;
        search_fail = 1'b0;
        search_choice = result;

        if (zero_step) begin
            kept_any_next = 1'b1;
            error_low_next = count_error;
            search_done = 1'b1;
        end else begin
            if (keep) begin
                result_next = trial;
                error_low_next = count_error;
                kept_any_next = 1'b1;
            end else begin
                error_high_next = count_error;
            end
            if (climbing)
                search_done = !keep && bit_index <= 3'd1;
            else
                search_done = bit_index == 3'd0;
            search_zero = search_done && !kept_any_next;
        end

        // next trial
        climbing_next = 1'b0;
        if (climbing && keep && bit_index != 3'd4) begin
            climbing_next = 1'b1;
            bit_next = bit_index + 1'b1;
            trial_next = trial << 1;
        end else begin
            bit_next = climbing && !keep ? bit_index - 3'd2 : bit_index - 1'b1;
            trial_next = result_next | (5'd1 << bit_next);
        end

        // An end code still short of the target fails. Otherwise the pick is the nearer of the last code kept
        // and the one above it, which the search has always measured.
        if (search_done && !search_zero) begin
            if (result_next == search_top) begin
                search_choice = search_top;
                search_fail = low_short;
            end else if (low_above) begin
                search_choice = 5'd0;
                search_fail = low_over;
            end else begin
                search_choice = above_nearer ? result_next + 1'b1 : result_next;
            end
        end
    end

    // sequence
    assign slewing = state == SLEW;

    localparam int SEQUENCE_BITS = 75;

    function automatic logic [SEQUENCE_BITS-1:0] sequenced(input logic bb_early);
        logic [3:0] state_next, coarse_next;
        logic [4:0] trim_next;
        logic [9:0] timer_next, relock_timer_next;
        logic [2:0] bit_index_next;
        logic signed [9:0] error_check_next;
        logic zero_step_next, relocking_next, osc_en_next, far_rail_next, approach_next;
        logic lol_next, cal_done_next, cal_fail_next, valid_next;
        logic [1:0] passes_next, bad_windows_next, set_gear_value;
        logic [8:0] load_code;
        logic lor_handled, lock_set, lock_clear, load, set_gear, in_range, one_sided, turn;

        in_range = in_range_after[bb_early];
        one_sided = one_sided_after[bb_early];
        turn = turn_after[bb_early];
        state_next = state;
        timer_next = timer + 1'b1;
        relock_timer_next = relocking ? relock_timer + 1'b1 : relock_timer;
        bit_index_next = bit_index;
        trim_next = trim;
        coarse_next = coarse;
        error_check_next = error_check;
        zero_step_next = zero_step;
        relocking_next = relocking;
        far_rail_next = far_rail;
        approach_next = approach;
        osc_en_next = osc_en;
        lol_next = lol;
        cal_done_next = cal_done;
        cal_fail_next = cal_fail;
        valid_next = valid;
        passes_next = passes;
        bad_windows_next = bad_windows;
        lor_handled = 1'b0;
        lock_set = 1'b0;
        lock_clear = 1'b0;
        load = 1'b0;
        load_code = MID_CODE;
        set_gear = 1'b0;
        set_gear_value = ACQUISITION;

        if (restart) begin
            state_next = BIAS;
        end else if (lor_event && state != FAIL) begin
            lor_handled = 1'b1;
            far_rail_next = 1'b0;
            approach_next = 1'b0;
            if (valid) begin
                state_next = SLEW;
                relocking_next = 1'b1;
                relock_timer_next = '0;
                // an outage within the slew restarts its turn count
                timer_next = '0;
            end else begin
                state_next = WAIT_REFERENCE;
            end
        end else begin
            case (state)
                WAIT_REFERENCE:
                    if (timer == 10'(WAIT_CYCLES - 1))
                        state_next = BIAS;

                BIAS:
                    if (timer == 10'(BIAS_CYCLES - 1))
                        state_next = TRIM;

                START:
                    if (timer == 10'(START_CYCLES - 1))
                        state_next = COARSE;

                TRIM, COARSE:
                    if (step_end) begin
                        timer_next = '0;
                        if (count_void) begin
                            state_next = FAIL;
                        end else if (search_zero) begin
                            zero_step_next = 1'b1;
                            if (state == TRIM)
                                trim_next = 5'd0;
                            else
                                coarse_next = 4'd0;
                        end else if (search_done) begin
                            if (search_fail) begin
                                state_next = FAIL;
                            end else if (state == TRIM) begin
                                trim_next = search_choice;
                                state_next = START;
                            end else begin
                                coarse_next = 4'(search_choice);
                                state_next = CHECK_LOW;
                            end
                        end else begin
                            bit_index_next = bit_next;
                            if (state == TRIM)
                                trim_next = trial_next;
                            else
                                coarse_next = 4'(trial_next);
                        end
                    end

                // the divider must follow the fine code
                CHECK_LOW:
                    if (step_end) begin
                        error_check_next = count_error;
                        state_next = count_void ? FAIL : CHECK_HIGH;
                    end

                CHECK_HIGH:
                    if (step_end) begin
                        if (count_void || check_short)
                            state_next = FAIL;
                        else begin
                            cal_done_next = 1'b1;
                            state_next = ACQUIRE;
                        end
                    end

                ACQUIRE:
                    if (gear >= TRACKING)
                        state_next = TRACK;

                // relock ends its slew at a change of decision at the lock point, and takes up the drift in
                // acquisition
                SLEW:
                    if (timer != '0 && bb_early != decision_last && at_rise) begin
                        set_gear = 1'b1;
                        set_gear_value = ACQUISITION;
                        state_next = ACQUIRE;
                    end else if (turn) begin
                        far_rail_next = 1'b1;
                    // the turned slew ends its drive to the far rail one count from the lock point
                    end else if (far_rail && approaching) begin
                        far_rail_next = 1'b0;
                        approach_next = 1'b1;
                    end

                // the lock windows run alongside the handoff, and lock waits for its end
                TRACK:
                    if (window_last) begin
                        if (count_ok && in_range && window_span <= 9'd16) begin
                            passes_next = passes == 2'd0 ? 2'd1 : 2'd2;
                            if (passes != 2'd0 && settled) begin
                                lock_set = 1'b1;
                                valid_next = 1'b1;
                                lol_next = 1'b0;
                                relocking_next = 1'b0;
                                state_next = LOCKED;
                            end
                        end else begin
                            passes_next = '0;
                        end
                    end

                LOCKED:
                    if (code == 9'd0 || code == 9'd511) begin
                        lock_clear = 1'b1;
                        lol_next = 1'b1;
                        state_next = COARSE;
                    end else if (window_last) begin
                        if (!count_ok) begin
                            bad_windows_next = bad_windows + 1'b1;
                            if (bad_windows == 2'd1) begin
                                lock_clear = 1'b1;
                                lol_next = 1'b1;
                                state_next = COARSE;
                            end
                        end else begin
                            bad_windows_next = '0;
                            // a small frequency step gives runs of equal decisions, relock from the held codes
                            if (one_sided) begin
                                lock_clear = 1'b1;
                                lol_next = 1'b1;
                                state_next = SLEW;
                                relocking_next = 1'b1;
                                relock_timer_next = '0;
                            end
                        end
                    end

                default: ;
            endcase

            if (relocking && (state == SLEW || state == ACQUIRE) && relock_timer == 10'(RELOCK_LIMIT - 1))
                state_next = COARSE;
        end

        // entry actions
        if (state_next != state || restart) begin
            timer_next = '0;
            far_rail_next = 1'b0;
            approach_next = 1'b0;
            passes_next = '0;
            bad_windows_next = '0;
            case (state_next)
                BIAS: begin
                    trim_next = TRIM_RESET;
                    coarse_next = COARSE_RESET;
                    osc_en_next = 1'b0;
                    load = 1'b1;
                    cal_done_next = 1'b0;
                    cal_fail_next = 1'b0;
                    valid_next = 1'b0;
                    relocking_next = 1'b0;
                end
                TRIM: begin
                    bit_index_next = 3'd0;
                    trim_next = 5'd1;
                    zero_step_next = 1'b0;
                end
                START: begin
                    osc_en_next = 1'b1;
                    coarse_next = COARSE_RESET;
                end
                COARSE: begin
                    bit_index_next = 3'd3;
                    coarse_next = 4'd8;
                    zero_step_next = 1'b0;
                    osc_en_next = 1'b1;
                    load = 1'b1;
                    valid_next = 1'b0;
                    cal_done_next = 1'b0;
                    relocking_next = 1'b0;
                end
                CHECK_LOW: begin
                    load = 1'b1;
                    load_code = CHECK_LOW_CODE;
                end
                CHECK_HIGH: begin
                    load = 1'b1;
                    load_code = CHECK_HIGH_CODE;
                end
                ACQUIRE:
                    if (state == CHECK_HIGH)
                        load = 1'b1;
                SLEW: begin
                    set_gear = 1'b1;
                    set_gear_value = ACQUISITION;
                    lock_clear = 1'b1;
                end
                WAIT_REFERENCE:
                    cal_done_next = 1'b0;
                FAIL:
                    cal_fail_next = 1'b1;
                default: ;
            endcase
        end

        return {state_next, timer_next, relock_timer_next, bit_index_next, trim_next, coarse_next,
                error_check_next, zero_step_next, relocking_next, far_rail_next, approach_next, osc_en_next, lol_next,
                cal_done_next, cal_fail_next, valid_next, passes_next, bad_windows_next, lor_handled, lock_set,
                lock_clear, load, load_code, set_gear, set_gear_value};
    endfunction

    // The search registers restart with each search, which the next state decides, so they are formed with the
    // others for each decision, and every register holds while the sequence is frozen.
    logic search_step;

    assign search_step = (state == TRIM || state == COARSE) && step_end && !lor_event && !restart;

    localparam int CONTROL_BITS = 13;
    localparam int REGISTER_BITS = 89;

    function automatic logic [REGISTER_BITS-1:0] registered(input logic bb_early,
                                                            input logic [SEQUENCE_BITS-1:0] sequence_next);
        logic [3:0] state_next, coarse_next;
        logic [4:0] trim_next;
        logic [9:0] timer_next, relock_timer_next;
        logic [2:0] bit_index_next;
        logic signed [9:0] error_check_next;
        logic zero_step_next, relocking_next, osc_en_next, far_rail_next, approach_next;
        logic lol_next, cal_done_next, cal_fail_next, valid_next;
        logic [1:0] passes_next, bad_windows_next;
        logic [CONTROL_BITS-1:0] controls;
        logic lor_handled, lock_set, lock_clear, lor_event_next, lock_next;
        logic [4:0] result_search;
        logic signed [9:0] error_low_search, error_high_search;
        logic kept_any_search, climbing_search;

        {state_next, timer_next, relock_timer_next, bit_index_next, trim_next, coarse_next, error_check_next,
         zero_step_next, relocking_next, far_rail_next, approach_next, osc_en_next, lol_next, cal_done_next,
         cal_fail_next, valid_next, passes_next, bad_windows_next, lor_handled, lock_set, lock_clear,
         controls} = sequence_next;

        {result_search, kept_any_search, climbing_search, error_low_search, error_high_search}
            = {result, kept_any, climbing, error_low, error_high};
        if (state_next != state && (state_next == TRIM || state_next == COARSE)) begin
            result_search = '0;
            kept_any_search = 1'b0;
            climbing_search = state_next == TRIM;
        end else if (search_step) begin
            climbing_search = climbing_next;
            result_search = result_next;
            error_low_search = error_low_next;
            error_high_search = error_high_next;
            kept_any_search = kept_any_next;
        end

        lor_event_next = lor_handled ? 1'b0 : lor_event;
        lock_next = lock_clear ? 1'b0 : lock_set ? 1'b1 : lock;

        if (advance)
            registered = {state_next, timer_next, relock_timer_next, bit_index_next, trim_next, coarse_next,
                          error_check_next, zero_step_next, relocking_next, bb_early, far_rail_next, approach_next,
                          passes_next, bad_windows_next, osc_en_next, lol_next, cal_done_next, cal_fail_next,
                          valid_next, result_search, kept_any_search, climbing_search, error_low_search,
                          error_high_search, lor_event_next, lock_next};
        else
            registered = {state, timer, relock_timer, bit_index, trim, coarse, error_check, zero_step, relocking,
                          decision_last, far_rail, approach, passes, bad_windows, osc_en, lol, cal_done, cal_fail,
                          valid, result, kept_any, climbing, error_low, error_high, lor_event, lock};
    endfunction

    logic [REGISTER_BITS-1:0] registers_after[2], registers_chosen;

    for (genvar early = 0; early < 2; early++) begin : decision_next
        logic [SEQUENCE_BITS-1:0] sequence_next;
        logic [REGISTER_BITS-1:0] registers_next;

        always_comb begin
            sequence_next = sequenced(1'(early));
            registers_next = registered(1'(early), sequence_next);
        end

        assign registers_after[early] = registers_next;
        assign {load[early], load_code[early], set_gear[early], set_gear_value[early]}
            = sequence_next[CONTROL_BITS-1:0];
    end

    kq_choice #(.WIDTH(REGISTER_BITS)) choice (
        .bb_early, .late(registers_after[0]), .early(registers_after[1]), .chosen(registers_chosen)
    );

    assign {lor_event_chosen, lock_chosen} = registers_chosen[1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            relock_timer <= '0;
            bit_index <= 3'd4;
            result <= '0;
            error_low <= '0;
            error_high <= '0;
            error_check <= '0;
            kept_any <= 1'b0;
            zero_step <= 1'b0;
            climbing <= 1'b0;
            relocking <= 1'b0;
            decision_last <= 1'b0;
            far_rail <= 1'b0;
            approach <= 1'b0;
            passes <= '0;
            bad_windows <= '0;
            trim <= TRIM_RESET;
            coarse <= COARSE_RESET;
            osc_en <= 1'b0;
            bias_en <= 1'b1;
            lol <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            valid <= 1'b0;
        end else begin
            {state, timer, relock_timer, bit_index, trim, coarse, error_check, zero_step, relocking, decision_last,
             far_rail, approach, passes, bad_windows, osc_en, lol, cal_done, cal_fail, valid, result, kept_any,
             climbing, error_low, error_high} <= registers_chosen[REGISTER_BITS-1:2];
            if (advance)
                bias_en <= 1'b1;
        end
    end

endmodule
