`timescale 1ps/1ps

module tb_watchdog;

    logic ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1;
    logic lor;

    kq_watchdog dut (.*);

    int passed = 0, failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("FAIL %s (lor %b at %0t)", what, lor, $time);
        end
    endtask

    // clocks with their own enables and periods
    bit reference_on = 1'b0, feedback_on = 1'b0;
    int fb_half = 4000;

    always begin
        #4000;
        if (reference_on)
            ref_clk = !ref_clk;
    end

    always begin
        #(fb_half);
        if (feedback_on)
            fb_clk = !fb_clk;
    end

    task automatic reference_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // cycles of the reference from its return to lor falling
    task automatic time_recovery(output int cycles);
        cycles = 0;
        while (lor && cycles < 100) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    int cycles, rises;
    realtime stopped;

    always @(posedge lor)
        rises++;

    initial begin
        // asserted by reset with no clock at all
        #100 rst_n = 1'b0;
        #100;
        check(lor == 1'b1, "lor asserted in reset without clocks");
        rst_n = 1'b1;
        #100;
        check(lor == 1'b1, "lor held after reset without clocks");

        // both clocks at 125 MHz
        feedback_on = 1'b1;
        #1300 reference_on = 1'b1;
        time_recovery(cycles);
        check(cycles >= 8 && cycles <= 12, $sformatf("lor falls 8 to 12 cycles after the reference starts (%0d)", cycles));

        // reference stops low
        rises = 0;
        reference_cycles(20);
        check(lor == 1'b0, "lor low with both clocks running");
        @(negedge ref_clk);
        reference_on = 1'b0;
        stopped = $realtime;
        @(posedge lor);
        // two synchroniser cycles, then four without a change
        check($realtime - stopped <= 7 * 2 * fb_half, $sformatf("lor within 7 fb cycles of the stop (%0t)", $realtime - stopped));

        // runts while away are not a reference
        repeat (5) begin
            #20000 ref_clk = 1'b1;
            #150 ref_clk = 1'b0;
        end
        #50000;
        check(lor == 1'b1, "runts leave lor asserted");

        // return, then fb_clk at 72 and 175 MHz
        reference_on = 1'b1;
        time_recovery(cycles);
        check(cycles >= 8 && cycles <= 12, $sformatf("lor falls 8 to 12 cycles after the return (%0d)", cycles));
        rises = 0;
        fb_half = 6944;
        reference_cycles(500);
        check(rises == 0 && lor == 1'b0, "no lor with fb_clk at 72 MHz");
        fb_half = 2857;
        reference_cycles(500);
        check(rises == 0 && lor == 1'b0, "no lor with fb_clk at 175 MHz");

        // reference stops high at 175 MHz feedback
        @(posedge ref_clk);
        reference_on = 1'b0;
        stopped = $realtime;
        @(posedge lor);
        check($realtime - stopped <= 7 * 2 * fb_half, "lor with the reference stopped high");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
