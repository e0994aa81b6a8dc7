// sar_cal calibration SAR

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       core_ok,
    input  logic       cmp_hi,
    output logic [5:0] trim,
    output logic       half_step,
    output logic       pad_en,
    output logic       cmp_en,
    output logic       done
);

    localparam logic [3:0] QUALIFY_EDGES = 4'd10;

    logic       rst_sync;
    logic       core_sync;
    logic [3:0] qualify_count;
    logic       qualified;
    logic [5:0] trial;

    // One synchronising stage each. A 5 us period leaves ample time to
    // resolve, so a second stage would only cost a cycle of calibration.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 1'b0;
        else        rst_sync <= 1'b1;

    always_ff @(posedge clk)
        core_sync <= core_ok;

    // Qualify core_ok
    // The count has no reset on purpose. It runs while rst_n is low, and it
    // is cleared (and leaves the unknown state) at any edge with core_ok low.
    assign qualified = qualify_count == QUALIFY_EDGES;

    always_ff @(posedge clk)
        if (!core_sync)      qualify_count <= '0;
        else if (!qualified) qualify_count <= qualify_count + 4'd1;

    // Search trim from the top bit down
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            trim  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (!core_sync) begin
            trim  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (qualified && !done) begin
            trim  <= (cmp_hi ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end

    // Hand over to the held code
    assign pad_en    = !done;
    assign cmp_en    = !done;
    assign half_step = done;

endmodule
