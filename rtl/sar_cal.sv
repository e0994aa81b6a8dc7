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
    logic                     armed;
    logic                     core_err;
    logic [5:0]               trial;
    logic [5:0]               decided;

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

    // Arm the abandon once core_ok is qualified
    // armed follows qualified while rst_sync is low and holds after the
    // release, so the edge that takes the release arms it when core_ok was
    // already qualified, and a fall sampled at that edge is abandoned. Like
    // the sample register it has no reset. It clears at the edge after done.
    always_ff @(posedge clk)
        armed <= ((rst_sync && armed) || qualified) && !done;

    // Take the trial bit as the lowest set bit of trim
    // Every lower bit stays clear until it becomes the trial bit.
    assign trial = trim & -trim;

    // Clear the trial bit if the pad is above vref, then set the next one
    assign decided = (cmp_hi ? trim & ~trial : trim) | (trial >> 1);

    // Search trim from the top bit down
    // Only a release of rst_n starts a search. core_err without done marks
    // an abandoned search, which waits for the next release.
    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            trim     <= 6'b100000;
            done     <= 1'b0;
            core_err <= 1'b0;
        end else if (done) begin
            // The last decision was taken at the edge that sampled this
            // core_sync, so a low sample means the pad may have been collapsing.
            if (armed && !core_sync)
                core_err <= 1'b1;
        end else if (!core_err) begin
            if (qualified) begin
                // Assign trim ahead of done
                // Icarus then updates the code first, and the decoded alarm
                // shows no zero-width pulse at code 62.
                trim <= decided;
                done <= trial[0];
            end else if (armed) begin
                // Abandon an armed search once core_ok falls
                trim     <= 6'b100000;
                core_err <= 1'b1;
            end
        end

    // Decode the range alarm from the held code
    // At the sixth decision cmp_hi reaches trim[0] alone, and the alarm rises
    // with done and always agrees with the held code. A registered alarm
    // would have to take cmp_hi too, because codes 0 and 1, and 62 and 63,
    // differ only in that decision. The decode has one hazard instead. A
    // search ending at 62 takes trim[0] low at the edge that sets done, and
    // in gates cal_err can pulse there for the skew between the two flops.
    // It is read at a clock edge, like done.
    assign cal_err = core_err || (done && (trim == 6'd0 || trim == 6'd63));

    // Hand over to the held code
    assign pad_en    = !done;
    assign cmp_en    = !done;
    assign half_step = done;

endmodule
