// sar_cal testbench

`timescale 1ns / 1ps

module sar_cal_tb;

    localparam realtime PERIOD = 5000.0;
    localparam int QUALIFY_EDGES = 2;
    localparam int DONE_EDGES = 7;
    localparam int LATE_EDGES = QUALIFY_EDGES + 6;
    localparam logic [10:0] RESET_STATE = {6'b100000, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
    localparam logic [10:0] ABANDONED_STATE = {6'b100000, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1};

    logic       clk;
    logic       rst_n;
    logic       core_ok;
    logic       cmp_hi;
    logic [5:0] trim;
    logic       half_step;
    logic       pad_en;
    logic       cmp_en;
    logic       done;
    logic       cal_err;

    logic [5:0] target;
    logic       cmp_flip;
    logic       cmp_stuck;
    logic       cmp_stuck_level;

    logic       hot_rst_n;
    logic       hot_core_ok;
    logic       hot_cmp_hi;
    logic [5:0] hot_trim;
    logic       hot_half_step;
    logic       hot_pad_en;
    logic       hot_cmp_en;
    logic       hot_done;
    logic       hot_cal_err;
    logic [5:0] hot_target;
    logic       hot_finished;

    logic       wake_rst_n [2];
    logic       wake_cmp_hi [2];
    logic [5:0] wake_trim [2];
    logic       wake_half_step [2];
    logic       wake_pad_en [2];
    logic       wake_cmp_en [2];
    logic       wake_done [2];
    logic       wake_cal_err [2];
    logic [5:0] wake_target [2];
    logic [1:0] wake_finished;

    logic [10:0] outputs;
    logic [10:0] hot_outputs;
    logic [10:0] wake_outputs [2];

    int failures;
    int unknown_outputs;
    bit check_unknown;
    bit hot_check_unknown;

    int      cal_err_rises;
    int      cal_err_falls;
    realtime cal_err_rise_time;
    realtime done_rise_time;

    // Compare the trial code with the target like the pad against vref
    // A stuck comparator stands for an open pad (high) or a shorted one (low).
    assign cmp_hi     = cmp_stuck ? cmp_stuck_level : (trim > target) ^ cmp_flip;
    assign hot_cmp_hi = hot_trim > hot_target;

    assign outputs     = {trim, half_step, pad_en, cmp_en, done, cal_err};
    assign hot_outputs = {hot_trim, hot_half_step, hot_pad_en, hot_cmp_en, hot_done, hot_cal_err};

    // These instances see core_ok high from the first edge, so their core_ok
    // samples stay unknown until shifted out. The first is released ahead of
    // the first edge, the second one edge later.
    for (genvar index = 0; index < 2; index++) begin : wake
        assign wake_cmp_hi[index]  = wake_trim[index] > wake_target[index];
        assign wake_outputs[index] = {wake_trim[index], wake_half_step[index], wake_pad_en[index],
                                      wake_cmp_en[index], wake_done[index], wake_cal_err[index]};

        sar_cal dut (
            .clk       (clk),
            .rst_n     (wake_rst_n[index]),
            .core_ok   (1'b1),
            .cmp_hi    (wake_cmp_hi[index]),
            .trim      (wake_trim[index]),
            .half_step (wake_half_step[index]),
            .pad_en    (wake_pad_en[index]),
            .cmp_en    (wake_cmp_en[index]),
            .done      (wake_done[index]),
            .cal_err   (wake_cal_err[index])
        );
    end

    sar_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .core_ok   (core_ok),
        .cmp_hi    (cmp_hi),
        .trim      (trim),
        .half_step (half_step),
        .pad_en    (pad_en),
        .cmp_en    (cmp_en),
        .done      (done),
        .cal_err   (cal_err)
    );

    // This instance sees rst_n high from power-up and must recover by a pulse of rst_n
    sar_cal hot_dut (
        .clk       (clk),
        .rst_n     (hot_rst_n),
        .core_ok   (hot_core_ok),
        .cmp_hi    (hot_cmp_hi),
        .trim      (hot_trim),
        .half_step (hot_half_step),
        .pad_en    (hot_pad_en),
        .cmp_en    (hot_cmp_en),
        .done      (hot_done),
        .cal_err   (hot_cal_err)
    );

    // A held code at either end of the range raises cal_err
    function automatic logic range_error(logic [5:0] code);
        return code == 6'd0 || code == 6'd63;
    endfunction

    function automatic logic [10:0] done_state(logic [5:0] code);
        return {code, 1'b1, 1'b0, 1'b0, 1'b1, range_error(code)};
    endfunction

    function automatic logic [10:0] flagged_done_state(logic [5:0] code);
        return {code, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1};
    endfunction

    // Decided bits of the target, the next trial bit set
    function automatic logic [10:0] trial_state(logic [5:0] code, int decisions);
        logic [5:0] decided;
        decided = code & ~(6'b111111 >> decisions);
        return {decided | (6'b100000 >> decisions), 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.0f ns: %s", $realtime, message);
    endtask

    task automatic expect_outputs(string where, logic [10:0] actual, logic [10:0] expected);
        if (actual !== expected)
            fail($sformatf("%s: outputs %b, expected %b", where, actual, expected));
    endtask

    // Step to just after the next rising edge
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    // Step to a phase of the period after the next rising edge
    task automatic at_phase(real phase);
        @(posedge clk);
        #(phase * PERIOD);
    endtask

    // Count rising edges until done, at most limit
    task automatic edges_to_done(int limit, output int edges);
        edges = 0;
        while (done !== 1'b1 && edges < limit) begin
            next_edge();
            edges++;
        end
    endtask

    task automatic enter_reset(logic [5:0] code);
        at_phase(0.25);
        rst_n  = 1'b0;
        target = code;
        #1;
        expect_outputs($sformatf("reset for code %0d", code), outputs, RESET_STATE);
        repeat (2) next_edge();
    endtask

    // Release rst_n and check the search edge by edge
    task automatic search(logic [5:0] code, real phase);
        int edges;

        enter_reset(code);
        at_phase(phase);
        rst_n = 1'b1;

        next_edge();
        expect_outputs($sformatf("edge 1, code %0d", code), outputs, RESET_STATE);

        for (int decision = 1; decision < 6; decision++) begin
            next_edge();
            expect_outputs($sformatf("edge %0d, code %0d", decision + 1, code), outputs,
                           trial_state(code, decision));
        end

        edges_to_done(20, edges);
        edges += 6;
        if (edges != DONE_EDGES)
            fail($sformatf("code %0d at phase %.2f: done after %0d edges, expected %0d",
                           code, phase, edges, DONE_EDGES));
        expect_outputs($sformatf("done, code %0d", code), outputs, done_state(code));

        // Check that the code holds whatever the comparator says
        cmp_flip = 1'b1;
        repeat (3) next_edge();
        expect_outputs($sformatf("held, code %0d", code), outputs, done_state(code));
        cmp_flip = 1'b0;
    endtask

    // Count edges from a core_ok rise until done, with reset held until release_edge
    task automatic qualify_and_search(string where, logic [5:0] code, int release_edge);
        int edges;
        int expected;

        // The later of the full sample register and the release sets the first decision
        expected = (release_edge + DONE_EDGES > LATE_EDGES) ? release_edge + DONE_EDGES : LATE_EDGES;

        at_phase(0.3);
        core_ok = 1'b1;
        edges   = 0;
        while (done !== 1'b1 && edges < 30) begin
            if (edges == release_edge) begin
                #(0.2 * PERIOD);
                rst_n = 1'b1;
            end
            next_edge();
            edges++;
            if (edges < expected - 5)
                expect_outputs($sformatf("%s, waiting at edge %0d", where, edges), outputs, RESET_STATE);
        end
        if (edges != expected)
            fail($sformatf("%s: done %0d edges after core_ok, expected %0d", where, edges, expected));
        expect_outputs($sformatf("%s, done", where), outputs, done_state(code));
    endtask

    // Hold the outputs through a long low and a new rise of core_ok
    task automatic expect_no_restart(string where, logic [10:0] expected);
        repeat (12) next_edge();
        expect_outputs($sformatf("%s, core_ok low", where), outputs, expected);
        at_phase(0.3);
        core_ok = 1'b1;
        repeat (15) begin
            next_edge();
            expect_outputs($sformatf("%s, core_ok back", where), outputs, expected);
        end
    endtask

    // Release with core_ok qualified and drop it 0.3 of a period after edge
    // fall_edge, counted from the release. The decision taken at the next
    // edge still sees the earlier samples. The edge that takes the release
    // sees core_ok qualified and arms the abandon, so a fall before it is
    // abandoned at the first decision's edge.
    task automatic drop_in_search(string where, logic [5:0] code, int fall_edge);
        enter_reset(code);
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (fall_edge) next_edge();
        #(0.3 * PERIOD);
        core_ok = 1'b0;

        next_edge();
        if (fall_edge < 1) begin
            expect_outputs($sformatf("%s, first qualified edge", where), outputs, RESET_STATE);
            next_edge();
            expect_outputs($sformatf("%s, abandoned", where), outputs, ABANDONED_STATE);
            expect_no_restart(where, ABANDONED_STATE);
        end else if (fall_edge < DONE_EDGES - 1) begin
            expect_outputs($sformatf("%s, first edge after the fall", where), outputs,
                           trial_state(code, fall_edge));
            next_edge();
            expect_outputs($sformatf("%s, abandoned", where), outputs, ABANDONED_STATE);
            expect_no_restart(where, ABANDONED_STATE);
        end else if (fall_edge == DONE_EDGES - 1) begin
            expect_outputs($sformatf("%s, done", where), outputs, done_state(code));
            next_edge();
            expect_outputs($sformatf("%s, edge after done", where), outputs, flagged_done_state(code));
            expect_no_restart(where, flagged_done_state(code));
        end else begin
            expect_outputs($sformatf("%s, first edge after the fall", where), outputs, done_state(code));
            expect_no_restart(where, done_state(code));
        end
    endtask

    // Release with core_ok low, then raise it for exactly the two samples
    // that qualify it. The edge that first sees it qualified takes the first
    // decision and arms the abandon, and already samples core_ok low.
    task automatic drop_at_late_qualification(string where, logic [5:0] code);
        at_phase(0.25);
        rst_n   = 1'b0;
        core_ok = 1'b0;
        target  = code;
        repeat (3) next_edge();
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (3) next_edge();
        expect_outputs($sformatf("%s, released, core_ok low", where), outputs, RESET_STATE);

        at_phase(0.3);
        core_ok = 1'b1;
        next_edge();
        expect_outputs($sformatf("%s, first sample high", where), outputs, RESET_STATE);
        at_phase(0.3);
        core_ok = 1'b0;
        next_edge();
        expect_outputs($sformatf("%s, first qualified edge", where), outputs, trial_state(code, 1));
        next_edge();
        expect_outputs($sformatf("%s, abandoned", where), outputs, ABANDONED_STATE);
        expect_no_restart(where, ABANDONED_STATE);
    endtask

    // Drop core_ok while rst_n is low, an edge before the release, so the
    // edge that takes the release does not see it qualified. The abandon is
    // not armed, and the search waits for core_ok to qualify again, with the
    // timing of a late core_ok.
    task automatic drop_before_release(string where, logic [5:0] code);
        enter_reset(code);
        at_phase(0.3);
        core_ok = 1'b0;
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (8) begin
            next_edge();
            expect_outputs($sformatf("%s, waiting", where), outputs, RESET_STATE);
        end
        qualify_and_search(where, code, -1);
    endtask

    // Search to a code at or next to an end of the range
    // cal_err must rise once, in the time step of done, at codes 0 and 63,
    // and must not move at all at codes 1 and 62.
    task automatic range_search(logic [5:0] code);
        cal_err_rises = 0;
        cal_err_falls = 0;
        search(code, 0.5);
        if (cal_err_rises != int'(range_error(code)) || cal_err_falls != 0)
            fail($sformatf("code %0d: cal_err rose %0d and fell %0d times, expected %0d and 0",
                           code, cal_err_rises, cal_err_falls, range_error(code)));
        else if (range_error(code) && cal_err_rise_time != done_rise_time)
            fail($sformatf("code %0d: cal_err rose at %0.3f ns and done at %0.3f ns",
                           code, cal_err_rise_time, done_rise_time));
    endtask

    function automatic int unknown_bits(logic [10:0] value);
        int count;
        count = 0;
        foreach (value[bit_index])
            if ($isunknown(value[bit_index]))
                count++;
        return count;
    endfunction

    // Count unknown output bits at every clock edge
    always @(clk) begin
        #1;
        if (check_unknown && $isunknown(outputs)) begin
            unknown_outputs += unknown_bits(outputs);
            $display("UNKNOWN at %0.0f ns: outputs %b", $realtime, outputs);
        end
        if (hot_check_unknown && $isunknown(hot_outputs)) begin
            unknown_outputs += unknown_bits(hot_outputs);
            $display("UNKNOWN at %0.0f ns: second instance %b", $realtime, hot_outputs);
        end
        foreach (wake_outputs[index])
            if ($isunknown(wake_outputs[index])) begin
                unknown_outputs += unknown_bits(wake_outputs[index]);
                $display("UNKNOWN at %0.0f ns: wake instance %0d %b", $realtime, index, wake_outputs[index]);
            end
    end

    // Check cal_err at every held end code
    always @(posedge clk) begin
        #1;
        if (check_unknown && done === 1'b1 && range_error(trim) && cal_err !== 1'b1)
            fail($sformatf("done at code %0d with cal_err %b", trim, cal_err));
    end

    // Count every change of cal_err while rst_n is high, zero-width pulses included
    always @(posedge cal_err)
        if (rst_n === 1'b1) begin
            cal_err_rises++;
            cal_err_rise_time = $realtime;
        end
    always @(negedge cal_err)
        if (rst_n === 1'b1)
            cal_err_falls++;
    always @(posedge done)
        done_rise_time = $realtime;

    always #(PERIOD / 2) clk = !clk;

    // Power up with rst_n high, as in a supply ramp that breaks the port rule
    // core_ok cannot reset the search, so the state is unknown until rst_n is
    // pulsed, and unknowns are counted from the pulse on.
    initial begin
        int edges;

        hot_rst_n    = 1'b1;
        hot_core_ok  = 1'b0;
        hot_target   = 6'd45;
        hot_finished = 1'b0;
        repeat (2) next_edge();

        at_phase(0.25);
        hot_rst_n = 1'b0;
        #1;
        hot_check_unknown = 1'b1;
        expect_outputs("rst_n pulsed after power-up, core_ok low", hot_outputs, RESET_STATE);
        at_phase(0.5);
        hot_rst_n = 1'b1;
        repeat (2) next_edge();
        expect_outputs("rst_n released after power-up, core_ok low", hot_outputs, RESET_STATE);

        at_phase(0.6);
        hot_core_ok = 1'b1;
        edges = 0;
        while (hot_done !== 1'b1 && edges < 30) begin
            next_edge();
            edges++;
        end
        if (edges != LATE_EDGES)
            fail($sformatf("rst_n pulsed after power-up: done %0d edges after core_ok, expected %0d",
                           edges, LATE_EDGES));
        expect_outputs("rst_n pulsed after power-up, done", hot_outputs, done_state(hot_target));
        hot_finished = 1'b1;
    end

    // Wake with core_ok high and the sample register unknown
    for (genvar index = 0; index < 2; index++) begin : wake_run
        initial begin
            int edges;

            wake_rst_n[index]    = 1'b0;
            wake_target[index]   = index ? 6'd58 : 6'd27;
            wake_finished[index] = 1'b0;
            #1;
            expect_outputs($sformatf("wake instance %0d, reset at power-up", index), wake_outputs[index], RESET_STATE);

            // release before the first edge, or just after it
            repeat (index) next_edge();
            #(0.4 * PERIOD);
            wake_rst_n[index] = 1'b1;

            edges = 0;
            while (wake_done[index] !== 1'b1 && edges < 30) begin
                next_edge();
                edges++;
                if (edges < (index ? DONE_EDGES : LATE_EDGES) - 5)
                    expect_outputs($sformatf("wake instance %0d, waiting at edge %0d", index, edges),
                                   wake_outputs[index], RESET_STATE);
            end
            if (edges != (index ? DONE_EDGES : LATE_EDGES))
                fail($sformatf("wake instance %0d: done %0d edges after release, expected %0d", index, edges,
                               index ? DONE_EDGES : LATE_EDGES));
            expect_outputs($sformatf("wake instance %0d, done", index), wake_outputs[index],
                           done_state(wake_target[index]));
            wake_finished[index] = 1'b1;
        end
    end

    initial begin
        clk       = 1'b0;
        rst_n     = 1'b0;
        core_ok   = 1'b0;
        target    = 6'd0;
        cmp_flip  = 1'b0;
        cmp_stuck = 1'b0;
        cmp_stuck_level = 1'b0;
        failures  = 0;
        unknown_outputs = 0;

        $display("checking the reset state at power-up");
        $display("checking a wake with core_ok high and unknown samples, release before and after the first edge");
        $display("checking a wake with rst_n high, recovered by a pulse of rst_n");
        #1;
        check_unknown = 1'b1;
        expect_outputs("power-up with rst_n low", outputs, RESET_STATE);
        repeat (3) next_edge();
        expect_outputs("rst_n and core_ok low", outputs, RESET_STATE);

        $display("checking that rst_n low holds the reset state with core_ok qualified");
        at_phase(0.5);
        core_ok = 1'b1;
        repeat (15) next_edge();
        expect_outputs("rst_n low, core_ok qualified", outputs, RESET_STATE);

        $display("searching every code, release phase swept, cal_err at codes 0 and 63 only");
        for (int code = 0; code < 64; code++)
            search(code[5:0], 0.05 + 0.1 * (code % 10));

        // Steps of a twentieth of the period, kept clear of the edge itself,
        // where a release races the synchroniser in hardware
        $display("sweeping the rst_n release over one period, one code");
        for (int step = 0; step < 20; step++)
            search(6'd37, 0.025 + 0.05 * step);

        $display("checking that cal_err rises with done at codes 0 and 63 only, and never moves at 1 and 62");
        range_search(6'd0);
        range_search(6'd1);
        range_search(6'd62);
        range_search(6'd63);
        range_search(6'd1);
        range_search(6'd0);
        range_search(6'd63);
        range_search(6'd62);

        $display("checking cal_err with the comparator stuck high and stuck low");
        cmp_stuck       = 1'b1;
        cmp_stuck_level = 1'b1;
        range_search(6'd0);
        cmp_stuck_level = 1'b0;
        range_search(6'd63);
        cmp_stuck = 1'b0;

        $display("checking that a new release clears cal_err and ends low at a mid code");
        search(6'd22, 0.5);

        $display("checking rst_n low mid-search");
        enter_reset(6'd37);
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (3) next_edge();
        #(0.4 * PERIOD);
        rst_n = 1'b0;
        #1;
        expect_outputs("rst_n low mid-search", outputs, RESET_STATE);

        $display("checking a late core_ok after release");
        at_phase(0.25);
        core_ok = 1'b0;
        target  = 6'd21;
        repeat (3) next_edge();
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (5) next_edge();
        expect_outputs("released, core_ok low", outputs, RESET_STATE);
        qualify_and_search("late core_ok after release", 6'd21, -1);

        $display("checking core_ok rising four edges before release");
        at_phase(0.25);
        rst_n   = 1'b0;
        core_ok = 1'b0;
        target  = 6'd52;
        repeat (3) next_edge();
        qualify_and_search("core_ok before release", 6'd52, 4);

        $display("checking core_ok rising one edge before release");
        at_phase(0.25);
        rst_n   = 1'b0;
        core_ok = 1'b0;
        target  = 6'd33;
        repeat (3) next_edge();
        qualify_and_search("core_ok one edge before release", 6'd33, 1);

        $display("checking core_ok rising nine edges before release");
        at_phase(0.25);
        rst_n   = 1'b0;
        core_ok = 1'b0;
        target  = 6'd9;
        repeat (3) next_edge();
        qualify_and_search("core_ok nine edges before release", 6'd9, 9);

        $display("checking a core_ok pulse of one edge after release, before qualification");
        at_phase(0.25);
        rst_n   = 1'b0;
        core_ok = 1'b0;
        target  = 6'd40;
        repeat (3) next_edge();
        at_phase(0.5);
        rst_n = 1'b1;
        repeat (3) next_edge();
        at_phase(0.3);
        core_ok = 1'b1;
        at_phase(0.3);
        core_ok = 1'b0;
        repeat (6) begin
            next_edge();
            expect_outputs("core_ok fell before qualification", outputs, RESET_STATE);
        end
        qualify_and_search("core_ok back after an unqualified pulse", 6'd40, -1);

        $display("checking core_ok falling an edge before the release: not armed, the search waits");
        search(6'd48, 0.5);
        drop_before_release("core_ok fell an edge before the release", 6'd48);

        $display("checking core_ok falling after the release, seen low at the first qualified edge: abandoned");
        drop_in_search("core_ok fell after the release, before the first qualified edge", 6'd17, 0);
        search(6'd17, 0.5);

        $display("checking core_ok falling between the first qualified edge and the first decision: abandoned");
        drop_in_search("core_ok fell between the first qualified edge and the first decision", 6'd44, 1);
        search(6'd44, 0.5);

        $display("checking a late core_ok that falls at its first qualified edge: abandoned");
        drop_at_late_qualification("late core_ok fell at its first qualified edge", 6'd30);
        search(6'd30, 0.5);

        $display("checking core_ok falling mid-search, no restart on its return");
        drop_in_search("core_ok fell between the third and fourth decisions", 6'd11, 4);
        search(6'd11, 0.5);
        drop_in_search("core_ok fell before the sixth decision", 6'd61, 5);
        search(6'd61, 0.5);

        $display("checking core_ok falling at the edge that sets done");
        drop_in_search("core_ok seen low at the edge after done", 6'd26, 6);
        search(6'd26, 0.5);

        $display("checking core_ok falling after done, code held");
        drop_in_search("core_ok fell just after done", 6'd35, 7);
        search(6'd50, 0.5);
        at_phase(0.3);
        core_ok = 1'b0;
        expect_no_restart("core_ok fell long after done", done_state(6'd50));
        search(6'd13, 0.5);

        wait (hot_finished && &wake_finished);
        repeat (2) next_edge();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // Finish normally either way, so sign-off judges the printed counts
        if (failures != 0 || unknown_outputs != 0)
            $display("sar_cal testbench failed");
        $finish;
    end

endmodule
