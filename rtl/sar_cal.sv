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
    output logic       done,
    output logic       cal_err
);

    // Two 5 us edges cover the settling of the core and pad to 0.1% after
    // core_ok rises, which takes up to 6.4 us at ss and -20 C.
    localparam int QUALIFY_EDGES = 2;

    logic                     rst_sync;
    logic [QUALIFY_EDGES-1:0] core_samples;
    logic                     core_sync;
    logic                     qualified;
    logic [5:0]               trial;
    logic [5:0]               decided;
    logic                     confirming;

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

    // Take the trial bit as the lowest set bit of trim
    // Every lower bit stays clear until it becomes the trial bit.
    assign trial = trim & -trim;

    // Clear the trial bit if the pad is above vref, then set the next one
    assign decided = (cmp_hi ? trim & ~trial : trim) | (trial >> 1);

    // Search trim from the top bit down
    // Only a release of rst_n starts a search. cal_err without done marks
    // an abandoned search, which waits for the next release.
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            trim       <= 6'b100000;
            done       <= 1'b0;
            cal_err    <= 1'b0;
            confirming <= 1'b0;
        end else if (done) begin
            // The last decision was taken at the edge that sampled this
            // core_sync, so a low sample means the pad may have been collapsing.
            if (confirming && !core_sync)
                cal_err <= 1'b1;
            confirming <= 1'b0;
        end else if (!cal_err) begin
            if (qualified) begin
                trim       <= decided;
                done       <= trial[0];
                cal_err    <= trial[0] && (decided == 6'd0 || decided == 6'd63);
                confirming <= trial[0];
            end else if (!trial[5]) begin
                // Abandon a begun search once core_ok falls
                trim    <= 6'b100000;
                cal_err <= 1'b1;
            end
        end

    // Hand over to the held code
    assign pad_en    = !done;
    assign cmp_en    = !done;
    assign half_step = done;

endmodule
