// Range alarm registered from the decided code

module registered_alarm (
    input  logic       clk,
    input  logic       start,
    input  logic [1:0] start_code,
    input  logic       cmp_hi,
    input  logic       last,
    output logic [1:0] code,
    output logic       alarm
);

    logic [1:0] decided;

    // Decide the low bit on the comparator
    assign decided = {code[1], cmp_hi ? 1'b0 : code[0]};

    // Register the code and an alarm taken from the same decision
    always_ff @(posedge clk)
        if (start) begin
            code  <= start_code;
            alarm <= 1'b0;
        end else begin
            code  <= decided;
            alarm <= last && decided == 2'd0;
        end

endmodule
