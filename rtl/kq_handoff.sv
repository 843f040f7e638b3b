module kq_handoff #(
    parameter logic [1:0] GEAR = 2'd2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] gear,
    input  logic [9:0] ki_start,
    input  logic [3:0] stretch_log2,
    input  logic [9:0] ki_final,

    output logic [9:0] ki_applied,
    output logic       settled,
    output logic       ended
);

    localparam logic [1:0] TRACKING = 2'd2;

    // The gear starts at ki_start and halves it every 2^stretch_log2 cycles down to ki_final. In tracking
    // this takes up the code error that the intermediate gear leaves before the phase walks far. On a relock
    // the acquisition ramp takes up the drift of the outage, and the intermediate ramp trims the code that
    // tracking will start from.
    logic active;
    logic [3:0] stage;
    logic [15:0] count;
    logic [9:0] ki_stage;
    logic at_end, step;

    assign active = enable && (GEAR == TRACKING ? gear >= TRACKING : gear == GEAR);
    assign ki_stage = ki_start >> stage;
    assign at_end = !active || ki_stage <= ki_final;
    assign settled = active && at_end;
    assign ki_applied = at_end ? ki_final : ki_stage;
    assign step = !at_end && count == 16'((17'd1 << stretch_log2) - 1'b1);
    assign ended = step && (ki_start >> (stage + 1'b1)) <= ki_final;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= '0;
            count <= '0;
        end else if (!active) begin
            stage <= '0;
            count <= '0;
        end else if (!at_end) begin
            count <= step ? '0 : count + 1'b1;
            if (step)
                stage <= stage + 1'b1;
        end
    end

endmodule
