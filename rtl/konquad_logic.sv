module konquad_logic (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        lock,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lor,

    output logic [3:0]  coarse,
    output logic [45:0] fine_t,
    output logic [4:0]  trim,
    output logic        osc_en,
    output logic        bias_en,

    input  logic        bb_early,
    input  logic [7:0]  count,
    input  logic        fb_clk
);

    // reference watchdog and clock gate
    logic clk;

    kq_watchdog watchdog (.ref_clk, .fb_clk, .rst_n, .lor);
    kq_clock_gate gate (.ref_clk, .lor, .gated_clk(clk));

    // registers
    logic open_loop, force_codes, force_gear, gear_write, restart;
    logic [1:0] forced_gear;
    logic [7:0] kp_acquisition, kp_intermediate, kp_slew, kp_handoff, kp_tracking_applied, check_min;
    logic [9:0] ki_acquisition, ki_intermediate, ki_tracking, ki_handoff;
    logic [3:0] handoff_log2, relock_log2, forced_coarse;
    logic [1:0] relock_kp_shift;
    logic [9:0] ki_relock;
    logic [4:0] ki_relock_intermediate;
    logic [2:0] relock_intermediate_log2;
    logic [4:0] forced_trim;
    logic [8:0] forced_fine;

    // loop filter and count window
    logic hold, slewing, far_rail, approach, relocking, settled;
    logic relock_ended, acquisition_ramp_ended, intermediate_ramp_ended;
    logic window_first, window_last;
    logic [9:0] ki_tracking_applied, ki_acquisition_applied, ki_intermediate_applied;
    // halvings of the gains near a rail (below)
    logic [2:0] rail_shift, rail_shift_next;
    logic [9:0] ki_relock_halved, ki_relock_intermediate_halved, ki_acquisition_halved, ki_intermediate_halved;
    logic [7:0] kp_intermediate_applied;

    // a gain halved to nothing keeps 1, so that neither step vanishes at a rail
    function automatic logic [9:0] halved(input logic [9:0] gain, input logic [2:0] shift);
        halved = gain != '0 && (gain >> shift) == '0 ? 10'd1 : gain >> shift;
    endfunction
    logic [1:0] gear;
    logic [8:0] code, window_span;
    logic [13:0] integrator;
    logic [6:0] window_early_before;
    // the sequencer's loads and gear settings and the window's early count, for each decision
    logic [1:0] load, set_gear, sequencer_set_gear;
    logic [1:0][8:0] load_code;
    logic [1:0][1:0] set_gear_value, sequencer_gear_value;
    logic [1:0][6:0] window_early;
    logic [45:0] loop_fine_t, forced_fine_t;
    logic count_first, count_last, count_discard, count_ok, count_void, count_johnson, count_within_one;
    logic [3:0] count_position;
    logic signed [9:0] count_error;

    // sequencer
    logic [3:0] state, sequencer_coarse;
    logic [4:0] sequencer_trim;
    logic lock_held, valid;

    kq_registers registers (
        .clk, .rst_n, .lor, .bb_early,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .open_loop, .force_codes, .force_gear, .forced_gear, .gear_write, .restart,
        .kp_acquisition, .kp_intermediate, .kp_slew, .ki_acquisition, .ki_intermediate, .ki_tracking,
        .kp_handoff, .ki_handoff, .handoff_log2, .ki_relock, .ki_relock_intermediate, .relock_intermediate_log2, .relock_log2,
        .relock_kp_shift,
        .forced_coarse, .forced_trim, .forced_fine, .check_min,
        .lock(lock_held), .lol, .cal_done, .cal_fail, .valid, .gear, .state,
        .coarse, .trim, .osc_en, .bias_en, .code, .integrator,
        .window_last(count_last), .count_error, .count_void, .window_early
    );

    kq_count_window count_window (
        .clk, .rst_n, .fb_clk, .count,
        .first(count_first), .discard(count_discard),
        .error_total(count_error), .within_one(count_within_one), .void_total(count_void),
        .position(count_position), .johnson(count_johnson)
    );

    // a register write of the gear comes first, the end of a relock ramp restarts the window
    assign relock_ended = acquisition_ramp_ended || intermediate_ramp_ended;

    for (genvar early = 0; early < 2; early++) begin : decision
        assign set_gear[early] = sequencer_set_gear[early] || gear_write || relock_ended;
        assign set_gear_value[early] = gear_write ? forced_gear
                                     : sequencer_set_gear[early] ? sequencer_gear_value[early] : gear;
    end

    // One ramp serves the handoff to tracking and both relock ramps, because each acts in a gear of its own. A gear
    // whose ramp is idle sees its final gains.
    logic acquisition_ramp, intermediate_ramp, tracking_ramp, ramp_settled, ramp_ended;
    logic [7:0] ramp_kp;
    logic [9:0] ramp_ki, ramp_ki_start, ramp_ki_final;
    logic [3:0] ramp_stretch_log2;

    assign acquisition_ramp = gear == 2'd0 && relocking && !slewing;
    assign intermediate_ramp = gear == 2'd1 && relocking;
    assign tracking_ramp = gear >= 2'd2;

    always_comb begin
        case (gear)
            2'd0: {ramp_ki_start, ramp_stretch_log2, ramp_ki_final} = {ki_relock_halved, relock_log2,
                                                                        ki_acquisition_halved};
            2'd1: {ramp_ki_start, ramp_stretch_log2, ramp_ki_final} = {ki_relock_intermediate_halved,
                                                                        {1'b0, relock_intermediate_log2},
                                                                        ki_intermediate_halved};
            default: {ramp_ki_start, ramp_stretch_log2, ramp_ki_final} = {ki_handoff, handoff_log2, ki_tracking};
        endcase
    end

    kq_handoff #(.SHARED(1'b1)) ramp (
        .clk, .rst_n, .enable(acquisition_ramp || intermediate_ramp || tracking_ramp), .gear,
        .kp_start(tracking_ramp ? kp_handoff : 8'd0), .ki_start(ramp_ki_start), .stretch_log2(ramp_stretch_log2),
        .ki_final(ramp_ki_final),
        .kp_applied(ramp_kp), .ki_applied(ramp_ki), .settled(ramp_settled), .ended(ramp_ended)
    );

    assign kp_tracking_applied = tracking_ramp ? ramp_kp : 8'd0;
    assign ki_tracking_applied = tracking_ramp ? ramp_ki : ki_tracking;
    assign ki_acquisition_applied = acquisition_ramp ? ramp_ki : ki_acquisition_halved;
    assign ki_intermediate_applied = intermediate_ramp ? ramp_ki : ki_intermediate_halved;
    assign settled = tracking_ramp && ramp_settled;
    assign acquisition_ramp_ended = acquisition_ramp && ramp_ended;
    assign intermediate_ramp_ended = intermediate_ramp && ramp_ended;

    // The relock slew steps by more than the largest drift in an outage (64 LSB), because a step equal to the
    // drift cancels it and the phase stops moving, and a turned slew that nears the lock point steps by half
    // as much, so that it passes the lock point by less before acquisition takes over.
    // After the slew the acquisition step is smaller, and near a rail it shrinks to the integrator's distance
    // from the rail. Within the intermediate step of a rail, the proportional steps of acquisition and of the
    // intermediate gear halve until they fit, down to 1 LSB, and their integral steps halve with them. A step
    // clipped at the rail pulls the integrator's mean away from the code that the loop needs and can hold it at
    // the rail, and halving both steps keeps their ratio.
    // The halving count and the halved gains are registered, a cycle behind the integrator, because the ramp's
    // integral step starts the path that the integrator's sum and the code's step follow. The integrator moves by
    // at most its integral step in that cycle.
    logic [7:0] kp_acquisition_applied, kp_relock, rail_distance;

    always_comb begin
        rail_shift_next = 3'd7;
        for (int halvings = 6; halvings >= 0; halvings--)
            if ((kp_intermediate >> halvings) <= rail_distance)
                rail_shift_next = 3'(halvings);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rail_shift <= '0;
            {ki_relock_halved, ki_relock_intermediate_halved, ki_acquisition_halved, ki_intermediate_halved} <= '0;
            kp_intermediate_applied <= '0;
        end else begin
            rail_shift <= rail_shift_next;
            ki_relock_halved <= halved(ki_relock, rail_shift_next);
            ki_relock_intermediate_halved <= halved({5'd0, ki_relock_intermediate}, rail_shift_next);
            ki_acquisition_halved <= halved(ki_acquisition, rail_shift_next);
            ki_intermediate_halved <= halved(ki_intermediate, rail_shift_next);
            kp_intermediate_applied <= 8'(halved({2'd0, kp_intermediate}, rail_shift_next));
        end
    end

    assign rail_distance = integrator[13] ? 8'(~integrator[12:5]) : integrator[12:5];
    assign kp_relock = kp_acquisition >> relock_kp_shift;
    assign kp_acquisition_applied = slewing ? (approach ? kp_slew >> 1 : kp_slew)
                                  : rail_shift != '0 ? kp_intermediate_applied
                                  : !relocking ? kp_acquisition
                                  : rail_distance >= kp_relock ? kp_relock
                                  : rail_distance;

    // The lock windows of a relock are 32 cycles long, because a failed window would otherwise cost 128 cycles
    // of the 4 us relock budget. The count window follows them.
    logic [3:0] window_log2;

    assign window_log2 = relocking && gear >= 2'd2 ? 4'd5 : 4'd6;

    // a window across the half-period point of a turned slew can be balanced, so the gear never shifts in a slew
    kq_loop_filter #(.WINDOW_LOG2_MAX(6)) filter (
        .clk, .rst_n, .bb_early,
        .window_log2,
        .kp_acquisition(kp_acquisition_applied), .kp_intermediate(kp_intermediate_applied),
        .kp_tracking(kp_tracking_applied),
        .ki_acquisition(slewing ? 10'd0 : ki_acquisition_applied), .ki_intermediate(ki_intermediate_applied),
        .ki_tracking(ki_tracking_applied),
        .load, .load_code, .load_gear(2'd0), .set_gear, .set_gear_value,
        .hold(hold || force_codes), .shift_hold(force_gear || !count_ok || slewing),
        .fine_t(loop_fine_t), .code, .gear, .integrator,
        .window_first, .window_last, .window_early, .window_early_before, .window_span
    );

    kq_sequencer sequencer (
        .clk, .rst_n, .lor, .bb_early,
        .open_loop(open_loop || force_codes), .restart, .check_min,
        .gear, .code, .rail_distance, .upper_half(integrator[13]), .settled, .window_first, .window_last,
        .window_early_before, .window_span,
        .count_error, .count_within_one, .count_void, .count_position, .count_johnson,
        .count_first, .count_last, .count_discard, .count_ok,
        .load, .load_code, .set_gear(sequencer_set_gear), .set_gear_value(sequencer_gear_value),
        .hold, .slewing, .far_rail, .approach, .relocking,
        .coarse(sequencer_coarse), .trim(sequencer_trim), .osc_en, .bias_en,
        .state, .lock(lock_held), .lol, .cal_done, .cal_fail, .valid
    );

    // overrides
    kq_thermometer forced_thermometer (.code(forced_fine), .fine_t(forced_fine_t));

    assign coarse = force_codes ? forced_coarse : sequencer_coarse;
    assign trim = force_codes ? forced_trim : sequencer_trim;
    // a turned slew drives the far rail, the top one from a level in the lower half
    assign fine_t = force_codes ? forced_fine_t : far_rail ? {46{!integrator[13]}} : loop_fine_t;

    assign lock = lock_held && !lor;

endmodule
