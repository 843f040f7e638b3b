module kq_thermometer (
    input  logic [8:0]  code,
    output logic [45:0] fine_t
);

    logic [4:0] coarse_part;
    logic [3:0] fine_part;

    assign coarse_part = code[8:4];
    assign fine_part = code[3:0];

    for (genvar k = 0; k < 31; k++) begin : sixteen
        assign fine_t[k] = coarse_part > 5'(k);
    end

    for (genvar k = 0; k < 15; k++) begin : one
        assign fine_t[31 + k] = fine_part > 4'(k);
    end

endmodule
