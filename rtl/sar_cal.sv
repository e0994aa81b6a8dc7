// sar_cal calibration SAR

`timescale 1ns / 1ns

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

    // Two 5 us edges cover the settling of the core and pad to 0.1% after
    // core_ok rises, which takes up to 6.4 us at ss and -20 C.
    localparam int QUALIFY_EDGES = 2;

    logic                     rst_sync;
    logic [QUALIFY_EDGES-1:0] core_samples;
    logic                     core_sync;
    logic                     qualified;
    logic [5:0]               trial;

    // One synchronising stage each. A 5 us period leaves ample time to
    // resolve, so a second stage would only cost a cycle of calibration.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 1'b0;
        else        rst_sync <= 1'b1;

    // Keep the last synchronised core_ok samples
    // The register has no reset on purpose. It runs while rst_n is low, and
    // whatever it wakes with, unknowns included, is shifted out in
    // QUALIFY_EDGES edges.
    always_ff @(posedge clk)
        core_samples <= {core_samples[QUALIFY_EDGES-2:0], core_ok};

    assign core_sync = core_samples[0];
    assign qualified = &core_samples;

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
