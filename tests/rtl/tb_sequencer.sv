`timescale 1ns/1ps

module tb_sequencer;

    logic clk = 1'b0, rst_n = 1'b0, lor = 1'b1, bb_early = 1'b0;
    logic open_loop = 1'b0, restart = 1'b0;
    logic [7:0] check_min = 8'd0;
    logic [1:0] gear = 2'd2;
    logic [8:0] code = 9'd100;
    logic [7:0] rail_distance = 8'd100;
    logic upper_half = 1'b0;
    logic settled = 1'b1, window_first = 1'b0, window_last = 1'b0;
    logic [6:0] window_early = 7'd32, window_early_before;
    logic [8:0] window_span = 9'd0;
    logic signed [9:0] count_error = 10'sd0;
    logic count_void = 1'b0, count_within_one;
    logic [3:0] count_position = 4'd8;
    logic count_johnson = 1'b1;

    logic count_first, count_last, count_discard, count_ok;
    logic hold, slewing, far_rail, approach, relocking;
    logic [1:0] load, set_gear;
    logic [1:0][8:0] load_code;
    logic [1:0][1:0] set_gear_value;
    logic [3:0] coarse, state;
    logic [4:0] trim;
    logic osc_en, bias_en, lock, lol, cal_done, cal_fail, valid;

    // the window's early count is set with this cycle's decision in it, as the filter counts it
    assign window_early_before = window_early - 7'(bb_early);
    assign count_within_one = count_error >= -10'sd1 && count_error <= 10'sd1;

    kq_sequencer dut (.*);

    localparam logic [3:0] ACQUIRE = 4'd7, SLEW = 4'd8, TRACK = 4'd9, LOCKED = 4'd10;

    always #4 clk = !clk;

    int passed = 0, failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("FAIL %s (state %0d, bb_early %b, far_rail %b, at %0t)", what, state, bb_early, far_rail,
                     $time);
        end
    endtask

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    // lock windows every 8 cycles, balanced for a relock and for a first lock
    always @(posedge clk) begin
        #1;
        window_last <= ($time / 8) % 8 == 7;
    end

    task automatic until_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (state != wanted && cycles < limit) begin
            tick();
            cycles++;
        end
    endtask

    // from lock, a window of equal decisions starts a relock from the held codes
    task automatic enter_slew();
        int cycles;
        code = 9'd100;
        window_early = 7'd60;
        until_state(SLEW, 16, cycles);
        window_early = 7'd16;
    endtask

    task automatic lock_again(input string what);
        int cycles;
        bb_early = 1'b0;
        code = 9'd100;
        tick();
        bb_early = 1'b1;
        until_state(LOCKED, 200, cycles);
        check(state == LOCKED, what);
    endtask

    // cycles spent in the slew with its decision held, and the first one that drives the far rail
    int slew_cycles, turned_at;

    task automatic hold_decision(input int cycles);
        slew_cycles = 0;
        turned_at = -1;
        repeat (cycles) begin
            if (turned_at < 0 && far_rail)
                turned_at = slew_cycles;
            tick();
            slew_cycles++;
        end
    endtask

    // a slew toward a rail, clipped there from its second cycle
    task automatic start_slew(input logic early, input logic [7:0] distance, input logic [8:0] applied);
        enter_slew();
        rail_distance = distance;
        bb_early = early;
        tick();
        code = applied;
    endtask

    // a change of decision with the count sampled at this position
    task automatic change_at(input logic [3:0] position);
        count_position = position;
        bb_early = !bb_early;
        tick();
        count_position = 4'd8;
    endtask

    int cycles;
    logic [3:0] edges [6] = '{4'd3, 4'd4, 4'd11, 4'd12, 4'd15, 4'd0};

    initial begin
        // lor is asserted in reset, as the watchdog drives it
        #10 rst_n = 1'b1;
        #20 lor = 1'b0;

        // calibration on target, then the first lock
        until_state(LOCKED, 2000, cycles);
        check(state == LOCKED && valid, "first lock after the calibration");

        // clipped at the bottom rail with the level 84 from it: the slew turns after 8 cycles
        start_slew(1'b1, 8'd84, 9'd0);
        check(state == SLEW && slewing && relocking && !far_rail, "equal decisions start a relock");
        hold_decision(40);
        check(turned_at == 8, $sformatf("turned after 8 clipped cycles, not %0d", turned_at));
        check(far_rail && state == SLEW, "the turned slew drives the far rail");
        count_position = 4'd9;
        tick();
        check(far_rail && !approach, "the far rail holds one count past the lock point, going away from it");
        count_position = 4'd8;

        // half-period point: passed with the far rail kept
        bb_early = 1'b0;
        code = 9'd339;
        count_position = 4'd0;
        #1;
        check(!set_gear[bb_early], "the half-period point does not end the slew");
        tick();
        count_position = 4'd8;
        check(state == SLEW && far_rail, "the slew goes on past the half-period point");
        hold_decision(20);
        check(state == SLEW && far_rail, "the far rail holds after the half-period point");

        // one count below the lock point the slew from the bottom rail leaves the far rail
        count_position = 4'd7;
        tick();
        count_position = 4'd8;
        check(state == SLEW && approach && !far_rail, "one count from the lock point the turned slew approaches it");
        hold_decision(4);
        check(state == SLEW && approach && !far_rail, "the approach holds until the change of decision");

        // zero phase ends the slew
        bb_early = 1'b1;
        #1;
        check(set_gear[1] && set_gear_value[1] == 2'd0, "the next change of decision restarts acquisition");
        check(!set_gear[0], "the same decision again does not end the slew");
        tick();
        check(state == ACQUIRE && !far_rail && !approach, "the slew ends at the next change and releases the rail");
        lock_again("relock after the turned slew");

        // far from the rail the clipped slew is still fast and never turns
        start_slew(1'b1, 8'd200, 9'd0);
        hold_decision(60);
        check(turned_at < 0, "no turn with the level 200 from the rail");
        bb_early = 1'b0;
        tick();
        check(state == ACQUIRE, "the first change ends a slew that never turned");
        lock_again("relock after the slew far from the rail");

        // the turn distance is 192 LSB
        start_slew(1'b1, 8'd191, 9'd0);
        hold_decision(20);
        check(turned_at == 8, "turn with the level 191 from the rail");
        change_at(4'd15);
        change_at(4'd7);
        check(state == ACQUIRE, "the slew 191 from the rail ends at its second change");
        lock_again("relock after the slew 191 from the rail");

        start_slew(1'b1, 8'd192, 9'd0);
        hold_decision(20);
        check(turned_at < 0, "no turn with the level 192 from the rail");
        bb_early = 1'b0;
        tick();
        lock_again("relock after the slew 192 from the rail");

        // a slew that is not clipped never turns
        start_slew(1'b1, 8'd84, 9'd20);
        hold_decision(40);
        check(turned_at < 0, "no turn with the code off the rail");
        bb_early = 1'b0;
        tick();
        lock_again("relock after the unclipped slew");

        // a slew that ends within 8 cycles never turns
        start_slew(1'b1, 8'd84, 9'd0);
        hold_decision(6);
        bb_early = 1'b0;
        tick();
        check(state == ACQUIRE && turned_at < 0, "a short slew ends at its first change");
        lock_again("relock after the short slew");

        // the top rail, slewing up, with the count going away from the lock point from position 8 down
        upper_half = 1'b1;
        count_position = 4'd5;
        start_slew(1'b0, 8'd83, 9'd511);
        hold_decision(20);
        check(turned_at == 8 && far_rail && !approach, "clipped at the top rail the slew turns");
        count_position = 4'd7;
        tick();
        check(far_rail && !approach, "from the top rail the far rail holds one count below the lock point");
        count_position = 4'd8;
        tick();
        check(approach && !far_rail, "from the top rail the turned slew approaches one count above the lock point");
        change_at(4'd1);
        change_at(4'd8);
        check(state == ACQUIRE && !approach, "the top-rail slew ends at its second change");
        upper_half = 1'b0;
        lock_again("relock after the top-rail slew");

        // an outage in a turned slew releases the rail and restarts the count
        start_slew(1'b1, 8'd84, 9'd0);
        hold_decision(20);
        check(far_rail, "turned before the outage");
        lor = 1'b1;
        #20;
        lor = 1'b0;
        tick();
        tick();
        check(state == SLEW && !far_rail, "the outage releases the rail");
        hold_decision(20);
        check(turned_at >= 6 && turned_at <= 8, $sformatf("turned again 8 cycles after the return, not %0d",
                                                          turned_at));
        change_at(4'd8);
        check(state == ACQUIRE, "a turned slew ends at a change at the lock point");
        lock_again("relock after the outage in the slew");

        // the count tells the lock point from the half period
        start_slew(1'b0, 8'd200, 9'd300);
        hold_decision(3);
        change_at(4'd0);
        check(state == SLEW && slewing, "a change at the half period is passed");
        hold_decision(3);
        change_at(4'd8);
        check(state == ACQUIRE, "the change at the lock point after the half period ends the slew");
        lock_again("relock after passing the half period");

        start_slew(1'b0, 8'd200, 9'd300);
        hold_decision(3);
        change_at(4'd7);
        check(state == ACQUIRE, "a change at the lock point ends the slew at once");
        lock_again("relock after a change at the lock point");

        // 2 ns either side of the rising edge
        foreach (edges[index]) begin
            start_slew(1'b0, 8'd200, 9'd300);
            hold_decision(3);
            change_at(edges[index]);
            check((state == ACQUIRE) == (edges[index] >= 4'd4 && edges[index] <= 4'd11),
                  $sformatf("change at position %0d", edges[index]));
            if (state == SLEW)
                change_at(4'd8);
            lock_again($sformatf("relock after position %0d", edges[index]));
        end

        // an unreadable count never ends the slew
        start_slew(1'b0, 8'd200, 9'd300);
        hold_decision(3);
        count_johnson = 1'b0;
        change_at(4'd8);
        check(state == SLEW, "a change with a count that is no Johnson state is passed");
        count_johnson = 1'b1;
        change_at(4'd8);
        check(state == ACQUIRE, "the next change with a Johnson state ends the slew");
        lock_again("relock after an unreadable count");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
