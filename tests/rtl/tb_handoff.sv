`timescale 1ns/1ps

module tb_handoff;

    logic clk = 1'b0, rst_n = 1'b0, enable = 1'b1;
    logic [1:0] gear = 2'd1;
    logic [7:0] kp_start = 8'd4;
    logic [9:0] ki_start = 10'd16, ki_final = 10'd1;
    logic [3:0] stretch_log2 = 4'd2;

    logic [7:0] kp_applied;
    logic [9:0] ki_applied;
    logic settled, ended;

    kq_handoff dut (.*);

    always #4 clk = !clk;

    int passed = 0, failed = 0;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("FAIL %s (kp %0d, ki %0d, settled %0b, ended %0b)", what, kp_applied, ki_applied, settled, ended);
        end
    endtask

    task automatic tick();
        @(posedge clk);
        #1;
    endtask

    // kp and ki seen on each cycle of a schedule, and the cycle on which ended pulsed
    int kp_seen[$], ki_seen[$], ended_at;

    task automatic record(input int cycles);
        kp_seen = {};
        ki_seen = {};
        ended_at = -1;
        for (int i = 0; i < cycles; i++) begin
            kp_seen.push_back(kp_applied);
            ki_seen.push_back(ki_applied);
            if (ended)
                ended_at = i;
            tick();
        end
    endtask

    initial begin
        #10 rst_n = 1'b1;
        tick();
        check(kp_applied == 0 && ki_applied == 1 && !settled, "outside tracking the final gains and not settled");

        // 4 LSB and 16/32 halved every 4 cycles: (4, 16) (2, 8) (1, 4) (0, 2) then (0, 1) from cycle 16
        gear = 2'd2;
        #1;
        check(kp_applied == 4 && ki_applied == 16 && !settled, "tracking starts at kp_start and ki_start");
        record(20);
        check(kp_seen[0] == 4 && kp_seen[3] == 4 && kp_seen[4] == 2 && kp_seen[8] == 1 && kp_seen[12] == 0,
              "the step on the code halves every stretch");
        check(ki_seen[0] == 16 && ki_seen[4] == 8 && ki_seen[8] == 4 && ki_seen[12] == 2 && ki_seen[16] == 1,
              "the integral gain halves every stretch");
        check(ended_at == 15, "ended on the last cycle of the schedule");
        check(settled && kp_applied == 0 && ki_applied == 1, "settled at the end with the final gains");

        // a schedule that ends on its proportional step: ki already final, kp 2 then 1
        gear = 2'd1;
        tick();
        kp_start = 8'd2;
        ki_start = 10'd1;
        gear = 2'd2;
        #1;
        record(10);
        check(kp_seen[0] == 2 && kp_seen[4] == 1 && kp_seen[8] == 0 && ki_seen[0] == 1 && ki_seen[5] == 1,
              "a step on the code alone halves to 0 with the final integral gain");
        check(ended_at == 7, "ended when the step on the code reaches 0");

        // kp_start 0 gives the integral ramp alone, as on a relock
        gear = 2'd1;
        tick();
        kp_start = 8'd0;
        ki_start = 10'd4;
        gear = 2'd2;
        #1;
        record(10);
        check(kp_seen[0] == 0 && ki_seen[0] == 4 && ki_seen[4] == 2 && ki_seen[8] == 1 && ended_at == 7,
              "without a step on the code the integral ramp runs alone");

        // leaving the gear restarts the schedule
        kp_start = 8'd4;
        ki_start = 10'd16;
        gear = 2'd1;
        tick();
        gear = 2'd2;
        #1;
        record(5);
        check(kp_seen[0] == 4 && kp_seen[4] == 2, "the schedule restarts on a new shift to tracking");
        enable = 1'b0;
        #1;
        check(kp_applied == 0 && ki_applied == 1 && !settled, "disabled gives the final gains and not settled");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
