module kq_watchdog (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic rst_n,
    output logic lor
);

    localparam int STALL_LIMIT = 4;
    localparam int GOOD_LIMIT = 8;

    // gray counter on the ungated reference
    logic [1:0] gray;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            gray <= 2'b00;
        else
            gray <= {gray[0], ~gray[1]};
    end

    // reference steps seen in the feedback domain
    logic [1:0] gray_seen, position, position_last, step;

    kq_sync #(.WIDTH(2)) gray_sync (.clk(fb_clk), .rst_n, .d(gray), .q(gray_seen));

    assign position = {gray_seen[1], gray_seen[1] ^ gray_seen[0]};
    assign step = position - position_last;

    // stall and recovery counters
    logic [2:0] stall;
    logic [3:0] good, good_next;

    assign good_next = good + 4'(step);

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            position_last <= 2'b00;
            stall <= '0;
            good <= '0;
            lor <= 1'b1;
        end else begin
            position_last <= position;

            if (step != 2'd0)
                stall <= '0;
            else if (stall != 3'(STALL_LIMIT))
                stall <= stall + 1'b1;

            if (step == 2'd0 && stall == 3'(STALL_LIMIT - 1)) begin
                lor <= 1'b1;
                good <= '0;
            end else if (lor) begin
                good <= good_next;
                if (good_next >= 4'(GOOD_LIMIT))
                    lor <= 1'b0;
            end
        end
    end

endmodule
