module kq_handoff #(
    parameter logic [1:0] GEAR = 2'd2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] gear,
    input  logic [7:0] kp_start,
    input  logic [9:0] ki_start,
    input  logic [3:0] stretch_log2,
    input  logic [9:0] ki_final,

    output logic [7:0] kp_applied,
    output logic [9:0] ki_applied,
    output logic       settled,
    output logic       ended
);

    localparam logic [1:0] TRACKING = 2'd2;

    // The gear starts at kp_start on the code and ki_start, and halves both every 2^stretch_log2 cycles until the
    // step on the code is gone and the integral gain is down to ki_final. In tracking the step on the code pulls in
    // the phase error left at the shift while the integral takes up the code error: dco_prop alone holds the phase
    // only within kp^2/ki times 0.27 ps, about 2 ps, so each stage hands the next a phase and code error that the
    // next can hold. On a relock kp_start is 0: the acquisition ramp takes up the drift of the outage, and the
    // intermediate ramp trims the code that tracking will start from.
    logic active;
    logic [3:0] stage;
    logic [15:0] count;
    logic [7:0] kp_stage, kp_following;
    logic [9:0] ki_stage;
    logic at_end, step;

    assign active = enable && (GEAR == TRACKING ? gear >= TRACKING : gear == GEAR);
    assign ki_stage = ki_start >> stage;
    assign kp_stage = kp_start >> stage;
    assign kp_following = kp_start >> (stage + 1'b1);
    assign at_end = !active || (ki_stage <= ki_final && kp_stage == '0);
    assign settled = active && at_end;
    assign ki_applied = at_end || ki_stage <= ki_final ? ki_final : ki_stage;
    assign kp_applied = at_end ? '0 : kp_stage;
    assign step = !at_end && count == 16'((17'd1 << stretch_log2) - 1'b1);
    assign ended = step && (ki_start >> (stage + 1'b1)) <= ki_final && kp_following == '0;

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
