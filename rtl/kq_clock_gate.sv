module kq_clock_gate (
    input  logic ref_clk,
    input  logic lor,
    output logic gated_clk
);

    // lor is asserted from reset until the watchdog has seen the reference, so it also serves as the reset
    logic enable_first, enable_second, enable_low;

    always_ff @(posedge ref_clk or posedge lor) begin
        if (lor) begin
            enable_first <= 1'b0;
            enable_second <= 1'b0;
        end else begin
            enable_first <= 1'b1;
            enable_second <= enable_first;
        end
    end

    // the enable changes only while ref_clk is low, so the gated clock has no runt of its own
    always_ff @(negedge ref_clk or posedge lor) begin
        if (lor)
            enable_low <= 1'b0;
        else
            enable_low <= enable_second;
    end

    assign gated_clk = ref_clk & enable_low;

endmodule
