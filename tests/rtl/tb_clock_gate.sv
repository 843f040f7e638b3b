`timescale 1ps/1ps

module tb_clock_gate;

    logic ref_clk = 1'b0, lor = 1'b0;
    logic gated_clk;

    kq_clock_gate dut (.*);

    int passed = 0, failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("FAIL %s (gated %b at %0t)", what, gated_clk, $time);
        end
    endtask

    // reference edges and runts by hand
    task automatic cycle();
        #4000 ref_clk = 1'b1;
        #4000 ref_clk = 1'b0;
    endtask

    task automatic runt(input int width);
        ref_clk = 1'b1;
        #(width) ref_clk = 1'b0;
    endtask

    // a gated high pulse is a whole reference high phase, except where lor cuts it short
    int edges = 0, short_pulses = 0;
    realtime rose;

    always @(posedge gated_clk) begin
        edges++;
        rose = $realtime;
    end

    always @(negedge gated_clk)
        if ($realtime - rose < 3999)
            short_pulses++;

    int first_edge;

    initial begin
        // closed while lor is asserted, as from reset
        #10 lor = 1'b1;
        repeat (10) cycle();
        check(edges == 0, "closed while lor is asserted");

        // opens on the third reference edge after lor falls
        #1000 lor = 1'b0;
        first_edge = 0;
        for (int i = 1; i <= 5 && first_edge == 0; i++) begin
            cycle();
            if (edges > 0)
                first_edge = i;
        end
        check(first_edge == 3, $sformatf("first gated edge on reference edge 3 (%0d)", first_edge));
        repeat (10) cycle();

        // lor while the reference is high closes at once
        #4000 ref_clk = 1'b1;
        #1000 lor = 1'b1;
        #1;
        check(gated_clk == 1'b0 && dut.enable_first == 1'b0 && dut.enable_second == 1'b0,
              "lor clears the gate and both enable flops at once");
        #3000 ref_clk = 1'b0;
        check(short_pulses == 1, "the closing cuts one pulse short");
        short_pulses = 0;

        // runts while the reference is away
        edges = 0;
        repeat (3) begin
            #3000 runt(100);
        end
        check(edges == 0, "runts with lor asserted do not reach the gated clock");

        // a runt just after lor falls reaches only the enable flops
        #2000 lor = 1'b0;
        #200 runt(150);
        check(edges == 0, "runt after lor falls does not reach the gated clock");
        cycle();
        #1000 lor = 1'b1;
        repeat (3) cycle();
        check(edges == 0, "lor before the gate opened keeps it closed");

        // lor in the low phase, then reopening
        lor = 1'b0;
        repeat (5) cycle();
        check(edges == 3, $sformatf("reopens on the third edge (%0d edges in 5)", edges));
        #1000 lor = 1'b1;
        repeat (2) cycle();
        check(short_pulses == 0, "no short gated pulse");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
