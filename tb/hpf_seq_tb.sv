`timescale 1ns/1ps

// Self-checking bench for hpf_seq; cycle k runs from clock edge k to k + 1
module hpf_seq_tb;

    localparam realtime PERIOD = 1000.0;
    localparam int LAST_CYCLE = 110;
    localparam int MAX_REPORTS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] ctrl = '0;
    logic       fr = 1'b0;
    logic       outw = 1'b0;
    logic       boost;
    logic       boost_bias;
    logic [4:1] br;
    logic       ready;
    logic       clk_req;

    // Clock gate as in hpf_logic: with FR high a latch passes clk_req while CLK
    // is low; with FR low it stays open.
    logic       gate_open;
    logic       gclk;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    realtime boost_rise, boost_fall, bias_rise, bias_fall, ready_rise;

    hpf_seq dut (
        .clk(gclk),
        .rst_n(rst_n),
        .ctrl(ctrl),
        .fr(fr),
        .outw(outw),
        .boost(boost),
        .boost_bias(boost_bias),
        .br(br),
        .ready(ready),
        .clk_req(clk_req)
    );

    always #(PERIOD / 2) clk = ~clk;

    always_latch
        if (!(clk && fr))
            gate_open = clk_req;
    assign gclk = clk & rst_n & gate_open;

    // Gated clock edges
    // A gated edge away from a CLK edge would be a runt that the flops may half see.
    int      gated_edges = 0;
    int      runts = 0;
    realtime clk_offset;
    always @(posedge gclk) begin
        gated_edges++;
        clk_offset = $realtime - PERIOD * $floor($realtime / PERIOD) - PERIOD / 2;
        if (clk_offset != 0) begin
            runts++;
            report($sformatf("gated clock edge %0t after CLK", clk_offset));
        end
    end

    always @(posedge boost) boost_rise = $realtime;
    always @(negedge boost) boost_fall = $realtime;
    always @(posedge boost_bias) bias_rise = $realtime;
    always @(negedge boost_bias) bias_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    function automatic logic [4:1] thermometer(input logic [2:0] value);
        case (value)
            3'd0:    return 4'b0000;
            3'd1:    return 4'b0001;
            3'd2:    return 4'b0011;
            3'd3:    return 4'b0111;
            default: return 4'b1111;
        endcase
    endfunction

    // Expected {boost, boost_bias, br, ready}; a negative cycle means no edge yet
    function automatic logic [6:0] expected(input int cycle, input logic [2:0] value);
        if (cycle < 0)
            return 7'b0;
        if (cycle < 32)
            return {1'b1, 1'b0, 4'b1111, 1'b0};
        if (cycle < 64)
            return {1'b1, 1'b1, 4'b1111, 1'b0};
        if (cycle < 96)
            return {1'b0, 1'b0, thermometer(value), 1'b0};
        return {1'b0, 1'b0, thermometer(value), 1'b1};
    endfunction

    task automatic report(input string message);
        failed++;
        if (failed <= MAX_REPORTS)
            $display("FAIL at %0t: %s", $realtime, message);
    endtask

    task automatic check_outputs(input string label, input logic [6:0] want);
        logic [6:0] got;
        got = {boost, boost_bias, br, ready};
        if ($isunknown(got)) begin
            unknown_outputs++;
            report($sformatf("%s: unknown outputs %b", label, got));
        end else if (got !== want) begin
            report($sformatf("%s: got %b, want %b", label, got, want));
        end else begin
            passed++;
        end
    endtask

    task automatic check_cycle(input string label, input int cycle);
        check_outputs($sformatf("%s cycle %0d ctrl %0d", label, cycle, ctrl),
                      expected(cycle, ctrl));
    endtask

    task automatic check_time(input string label, input realtime got, input realtime want);
        if (got != want)
            report($sformatf("%s: %0t, want %0t", label, got, want));
        else
            passed++;
    endtask

    // Reset release
    // We release between edges so the next rising edge is cycle 0.
    task automatic release_reset(input string label);
        @(negedge clk);
        #(PERIOD / 5) rst_n = 1'b1;
        #(PERIOD / 10) check_cycle(label, -1);
    endtask

    task automatic run_cycles(input string label, input int first, input int last);
        for (int cycle = first; cycle <= last; cycle++) begin
            @(negedge clk);
            check_cycle(label, cycle);
        end
    endtask

    // Mid-cycle power-down
    // Drop reset away from the edges, confirm the outputs clear at once and
    // stay clear while the clock keeps running.
    task automatic drop_reset(input string label);
        #(PERIOD / 5) rst_n = 1'b0;
        #1 check_outputs($sformatf("%s reset entry", label), 7'b0);
        repeat (5) begin
            @(negedge clk);
            check_outputs($sformatf("%s in reset", label), 7'b0);
        end
    endtask

    task automatic check_edges(input string label);
        check_time({label, " boost high"}, boost_fall - boost_rise, 64 * PERIOD);
        check_time({label, " bias rise"}, bias_rise - boost_rise, 32 * PERIOD);
        check_time({label, " bias fall"}, bias_fall - boost_rise, 64 * PERIOD);
        check_time({label, " ready rise"}, ready_rise - boost_rise, 96 * PERIOD);
    endtask


    // Restore cases
    task automatic wake(input string label, input logic [2:0] value, input logic mode);
        rst_n = 1'b0;
        fr = mode;
        outw = 1'b0;
        ctrl = value;
        repeat (2) @(negedge clk);
        release_reset(label);
        run_cycles(label, 0, 96);
    endtask

    // No gated edge and Run outputs for a number of cycles
    task automatic quiet(input string label, input int cycles);
        int edges_before;
        edges_before = gated_edges;
        repeat (cycles) @(negedge clk);
        check_outputs({label, " run"}, {2'b00, thermometer(ctrl), 1'b1});
        if (gated_edges != edges_before)
            report($sformatf("%s: %0d gated edges in Run", label, gated_edges - edges_before));
        else
            passed++;
    endtask

    // Flag changes land in the low phase, after the negative edge
    task automatic set_flag(input logic value);
        #(PERIOD / 5) outw = value;
    endtask

    // Falling edges from the flag's rise until BOOST, which must come with the
    // sixth: four samples through the two-flop synchroniser.
    task automatic detect(input string label);
        int edges;
        edges = 0;
        while (!boost && edges < 20) begin
            @(negedge clk);
            edges++;
        end
        if (edges != 6)
            report($sformatf("%s: restore after %0d edges, want 6", label, edges));
        else
            passed++;
    endtask

    // Pull and Settle from restore cycle 0, then Run
    task automatic restore_slot(input string label, input int drop_flag_at = -1,
                                input int drop_fr_at = -1);
        for (int cycle = 0; cycle < 64; cycle++) begin
            if (cycle > 0)
                @(negedge clk);
            check_outputs($sformatf("%s restore cycle %0d", label, cycle),
                          cycle < 32 ? {2'b11, thermometer(ctrl), 1'b0}
                                     : {2'b00, thermometer(ctrl), 1'b0});
            if (cycle == drop_flag_at)
                set_flag(1'b0);
            if (cycle == drop_fr_at)
                #(PERIOD / 5) fr = 1'b0;
        end
        @(negedge clk);
        check_outputs({label, " end of restore"}, {2'b00, thermometer(ctrl), 1'b1});
    endtask

    // The flag high for some edges, then low
    task automatic excursion(input int edges);
        set_flag(1'b1);
        repeat (edges) @(negedge clk);
        set_flag(1'b0);
    endtask

    task automatic no_restore(input string label, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            check_outputs({label, " no restore"}, {2'b00, thermometer(ctrl), 1'b1});
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // The flops' reset acts on its falling edge, and the gated clock is off in reset
        #1 rst_n = 1'b0;
        // Every code through a full wake-up
        for (int value = 0; value < 8; value++) begin
            rst_n = 1'b0;
            ctrl = value[2:0];
            repeat (2) @(negedge clk);
            check_outputs($sformatf("reset ctrl %0d", value), 7'b0);
            release_reset("wake-up");
            run_cycles("wake-up", 0, LAST_CYCLE);
            check_edges($sformatf("wake-up ctrl %0d", value));
        end

        // Code changes after ready, all inside one low clock phase
        @(negedge clk);
        for (int value = 0; value < 8; value++) begin
            #(PERIOD / 20) ctrl = value[2:0];
            #1 check_outputs($sformatf("run code change to %0d", value),
                             {1'b0, 1'b0, thermometer(ctrl), 1'b1});
        end
        run_cycles("run after code change", LAST_CYCLE + 2, LAST_CYCLE + 4);

        // Code changes during boost are ignored, during settle they follow
        rst_n = 1'b0;
        ctrl = 3'd2;
        release_reset("code change");
        run_cycles("code change", 0, 10);
        ctrl = 3'd5;
        #1 check_cycle("boost code change", 10);
        run_cycles("code change", 11, 70);
        ctrl = 3'd1;
        #1 check_cycle("settle code change", 70);
        run_cycles("code change", 71, 100);

        // Power-down in the middle of boost, then a clean wake-up
        rst_n = 1'b0;
        ctrl = 3'd3;
        release_reset("mid-boost");
        run_cycles("mid-boost", 0, 40);
        drop_reset("mid-boost");
        release_reset("after mid-boost");
        run_cycles("after mid-boost", 0, LAST_CYCLE);
        check_edges("after mid-boost");

        // Power-down in the middle of run, then a clean wake-up
        ctrl = 3'd6;
        run_cycles("mid-run", LAST_CYCLE + 1, LAST_CYCLE + 3);
        drop_reset("mid-run");
        release_reset("after mid-run");
        run_cycles("after mid-run", 0, LAST_CYCLE);
        check_edges("after mid-run");


        // Entry: the clock stops after READY, four samples start a restore, and
        // the clock stops again once it ends with the flag low
        wake("entry", 3'd0, 1'b1);
        quiet("entry", 20);
        set_flag(1'b1);
        detect("entry");
        restore_slot("entry", 10);
        quiet("after restore", 20);

        // A low sample clears the count: three high, one low, three high
        excursion(3);
        @(negedge clk);
        excursion(3);
        no_restore("low sample", 20);
        quiet("low sample", 5);

        // Two short excursions far apart never add up
        // The clock runs three edges more to clear the synchroniser and the count.
        excursion(2);
        no_restore("first excursion", 5);
        quiet("first excursion", 50);
        excursion(2);
        no_restore("second excursion", 20);
        quiet("second excursion", 5);

        // A held flag repeats the restore, READY low in each
        ctrl = 3'd5;
        set_flag(1'b1);
        detect("repeat 1");
        restore_slot("repeat 1");
        detect("repeat 2");
        restore_slot("repeat 2");
        detect("repeat 3");
        restore_slot("repeat 3", 40);
        quiet("after repeats", 20);

        // A flag held through the wake-up waits for READY
        rst_n = 1'b0;
        ctrl = 3'd0;
        repeat (2) @(negedge clk);
        outw = 1'b1;
        release_reset("flag in wake-up");
        run_cycles("flag in wake-up", 0, 96);
        detect("flag in wake-up");
        restore_slot("flag in wake-up", 5);
        quiet("flag in wake-up", 10);

        // FR low: the flag does nothing and no clock runs
        wake("fr low", 3'd2, 1'b0);
        quiet("fr low", 10);
        set_flag(1'b1);
        no_restore("fr low", 30);
        quiet("fr low with flag", 10);
        set_flag(1'b0);

        // FR falling mid-restore: the restore runs to its end, then nothing
        wake("fr falls", 3'd0, 1'b1);
        set_flag(1'b1);
        detect("fr falls");
        restore_slot("fr falls", -1, 12);
        no_restore("fr falls", 20);
        quiet("fr falls", 10);
        set_flag(1'b0);

        // EN falling mid-restore clears everything; the next wake-up is clean
        wake("en falls", 3'd4, 1'b1);
        set_flag(1'b1);
        detect("en falls");
        repeat (20) @(negedge clk);
        set_flag(1'b0);
        drop_reset("en falls");
        release_reset("after en falls");
        run_cycles("after en falls", 0, LAST_CYCLE);
        check_edges("after en falls");
        quiet("after en falls", 10);

        // Runts
        $display("gated_edges = %0d", gated_edges);
        $display("runts = %0d", runts);

        // Totals
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
