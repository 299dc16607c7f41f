`timescale 1ps / 1fs

module logic_tb;

    localparam int TAPS = 32;
    localparam int CODES = 8;
    localparam real PERIOD_PS = 10000.0;
    localparam real GAIN = 0.34;
    localparam real MARGIN_PS = 50.0;
    localparam real EN_LEAD_PS = 2300.0;
    localparam int SETTLED_CYCLES = 8;

    logic        reference, hit, en;
    logic        lock, strobe_r, strobe_f;
    logic [31:0] snap_r, snap_f;

    int  failures, checks, files;
    real code_delay [0:CODES-1];
    bit  decision [0:2];
    int  expected_code;

    // progress of the search under way, in reference rises since en rose
    bit  watching;
    int  edges;
    int  launched_at_start, launched_in_trials;
    real delay_at_release, en_rise_time, lock_rise_time;
    int  lock_rise_edge;
    int  strobes_r, strobes_f;
    logic [31:0] latest_r, latest_f;

    lector_model #(.READ_AT_START(1'b0)) dut (
        .reference(reference),
        .hit(hit),
        .en(en),
        .lock(lock),
        .snap_r(snap_r),
        .snap_f(snap_f),
        .strobe_r(strobe_r),
        .strobe_f(strobe_f)
    );

    initial begin
        reference = 1'b0;
        forever #(PERIOD_PS / 2) reference = ~reference;
    end

    task automatic verify(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("fail at %.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    // the parameter file holds delays to 1 fs
    function automatic bit near(input real value, input real wanted);
        return value - wanted < 0.01 && wanted - value < 0.01;
    endfunction

    // schedule of the search, from its own parameters
    function automatic int precharge_edge();
        return dut.core.SYNC_CYCLES + 1;
    endfunction

    function automatic int trial_edge(input int trial);
        return precharge_edge() + dut.core.PRECHARGE_CYCLES + trial * dut.core.TRIAL_CYCLES;
    endfunction

    function automatic int launch_edge(input int trial);
        return trial_edge(trial) + 1 + dut.core.FLUSH_CYCLES;
    endfunction

    function automatic int decide_edge(input int trial);
        return launch_edge(trial) + 3;
    endfunction

    function automatic int fill_edge();
        return trial_edge(3);
    endfunction

    function automatic int release_edge();
        return fill_edge() + dut.core.RUN_CYCLES;
    endfunction

    function automatic int lock_edge();
        return release_edge() + dut.core.SETTLE_CYCLES;
    endfunction

    // outputs expected after a given reference rise, or after the fall that follows it
    function automatic logic run_after_fall(input int rises);
        if (rises < 1) return 1'b0;
        if (rises >= fill_edge()) return 1'b1;
        for (int trial = 0; trial < 3; trial++) if (rises == launch_edge(trial) - 1) return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic [2:0] expected_bank(input int rises);
        logic [2:0] bits;
        bits = '0;
        for (int trial = 0; trial < 3; trial++) begin
            if (rises >= trial_edge(trial)) bits[2 - trial] = 1'b1;
            if (rises >= decide_edge(trial)) bits[2 - trial] = decision[trial];
        end
        return bits;
    endfunction

    function automatic logic expected_launch(input int rises);
        for (int trial = 0; trial < 3; trial++)
            if (rises >= launch_edge(trial) && rises < decide_edge(trial)) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check_outputs(input bit after_fall);
        logic hold_now, run_now;
        string where;
        if (after_fall) where = $sformatf("after the fall following rise %0d", edges);
        else where = $sformatf("after rise %0d", edges);
        hold_now = after_fall ? edges < release_edge() : edges <= release_edge();
        run_now = run_after_fall(after_fall ? edges : edges - 1);
        verify(dut.core.hold === hold_now, {"hold ", where});
        verify(dut.core.pfd_rst === hold_now, {"pfd_rst ", where});
        verify(dut.core.run === run_now, {"run ", where});
        verify(dut.core.launch === expected_launch(edges), {"launch ", where});
        verify(dut.core.bank === expected_bank(edges), $sformatf("bank %b, not %b, %s", dut.core.bank,
                                                                  expected_bank(edges), where));
        verify(dut.core.lock === (edges >= lock_edge()), {"lock ", where});
        verify(lock === dut.core.lock, {"lock pin ", where});
    endtask

    // every half period of a search
    always @(posedge reference) if (watching) begin
        edges++;
        #1;
        check_outputs(1'b0);
        if (edges == fill_edge()) launched_in_trials = dut.launched - launched_at_start;
    end

    always @(negedge reference) if (watching) begin
        #1;
        check_outputs(1'b1);
        if (edges == release_edge()) delay_at_release = dut.delay;
    end

    always @(posedge lock) if (watching) begin
        lock_rise_time = $realtime;
        lock_rise_edge = edges;
    end

    always @(negedge dut.core.hold) if (watching) verify(reference === 1'b0, "hold falls while ref is low");

    always @(posedge strobe_r) begin
        strobes_r++;
        latest_r = snap_r;
    end

    always @(posedge strobe_f) begin
        strobes_f++;
        latest_f = snap_f;
    end

    // a table with delays just under one period up to the given code and just over it beyond
    task automatic split_table(input int under_to);
        for (int code = 0; code < CODES; code++)
            code_delay[code] = code <= under_to ? PERIOD_PS - MARGIN_PS : PERIOD_PS + MARGIN_PS;
    endtask

    // a table that grows by a fixed step per code, as a corner's does
    task automatic stepped_table(input real first, input real step);
        for (int code = 0; code < CODES; code++) code_delay[code] = first * PERIOD_PS * step ** code;
    endtask

    // the binary search done here from the table, and the parameter file handed to the model
    task automatic load_table();
        int file, code;
        string path;
        code = 0;
        for (int trial = 0; trial < 3; trial++) begin
            decision[trial] = code_delay[code | 1 << (2 - trial)] < PERIOD_PS;
            if (decision[trial]) code |= 1 << (2 - trial);
        end
        expected_code = code;

        files++;
        path = $sformatf("logic_%0d.params", files);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "logic_tb: cannot write %s", path);
        $fdisplay(file, "period_ps %.3f", PERIOD_PS);
        $fdisplay(file, "gain %.3f", GAIN);
        $fdisplay(file, "phase_error_ps 0");
        for (int k = 0; k < CODES; k++) $fdisplay(file, "code_delay %0d %.3f", k, code_delay[k]);
        for (int k = 1; k <= TAPS; k++)
            $fdisplay(file, "tap %0d %.4f %.4f 3 3", k, k * PERIOD_PS / TAPS, k * PERIOD_PS / TAPS + PERIOD_PS / 2);
        for (int k = 1; k <= TAPS; k++) $fdisplay(file, "register leading %0d 0 0", k);
        for (int k = 1; k <= TAPS; k++) $fdisplay(file, "register trailing %0d 0 0", k);
        $fclose(file);
        dut.read_parameters(path);
    endtask

    task automatic raise_en();
        @(posedge reference);
        #(EN_LEAD_PS);
        edges = 0;
        launched_at_start = dut.launched;
        launched_in_trials = -1;
        delay_at_release = -1.0;
        lock_rise_edge = -1;
        en = 1'b1;
        en_rise_time = $realtime;
        watching = 1'b1;
        #1;
        check_outputs(1'b1);
    endtask

    task automatic drop_en(input string phase_name, input int phase_value, input int after_edge, input real offset);
        wait (edges == after_edge);
        #(offset);
        verify(dut.core.phase == phase_value, $sformatf("search in %s (phase %0d) as en falls, found %0d", phase_name,
                                                        phase_value, dut.core.phase));
        watching = 1'b0;
        en = 1'b0;
        #1;
        check_cleared({"at once after en falls in ", phase_name});
        @(posedge reference);
        #1;
        check_cleared({"on the next rise after en falls in ", phase_name});
        repeat (4) @(posedge reference);
        #1;
        check_cleared({"four rises after en falls in ", phase_name});
        verify(near(dut.delay, code_delay[0]), {"line parked at code 0 after en falls in ", phase_name});
    endtask

    task automatic check_cleared(input string where);
        verify(dut.core.hold === 1'b1 && dut.core.pfd_rst === 1'b1, {"hold and pfd_rst high ", where});
        verify(dut.core.run === 1'b0 && dut.core.launch === 1'b0, {"run and launch low ", where});
        verify(dut.core.bank === 3'd0, {"bank cleared ", where});
        verify(dut.core.lock === 1'b0 && lock === 1'b0, {"lock low ", where});
    endtask

    // a whole search from en to lock, then the loop and four hits on the locked line
    task automatic calibrate(input string name);
        real settled, flag;
        raise_en();
        wait (edges == lock_edge() + SETTLED_CYCLES);
        #1;
        verify(launched_in_trials == 3, $sformatf("%s: %0d edges launched in the trials, not 3", name,
                                                  launched_in_trials));
        verify(dut.core.bank === expected_code, $sformatf("%s: code %0d kept, not %0d", name, dut.core.bank,
                                                          expected_code));
        verify(lock_rise_edge == lock_edge(), $sformatf("%s: lock rose on reference rise %0d, not %0d", name,
                                                        lock_rise_edge, lock_edge()));
        flag = lock_rise_time - en_rise_time - (lock_edge() * PERIOD_PS - EN_LEAD_PS);
        verify(lock_rise_edge > 0 && flag < 0.01 && flag > -0.01, $sformatf("%s: lock %.1f ps after en", name,
                                                                           lock_rise_time - en_rise_time));
        verify(near(delay_at_release, code_delay[expected_code]), $sformatf("%s: line released at %.1f ps, not %.1f",
               name, delay_at_release, code_delay[expected_code]));
        settled = dut.delay - PERIOD_PS;
        verify(settled < 0.5 && settled > -0.5, $sformatf("%s: line %.3f ps from one period after the settle count",
                                                         name, settled));
        snapshot_pair(name, 5, 20);
        snapshot_pair(name, 20, 5);
        snapshot_pair(name, 31, 0);
        snapshot_pair(name, 0, 17);
    endtask

    // a hit whose edges sit in the middle of the given bins after refd
    task automatic snapshot_pair(input string name, input int leading_code, input int trailing_code);
        int before_r, before_f;
        before_r = strobes_r;
        before_f = strobes_f;
        @(posedge dut.refd);
        #((leading_code + 0.5) * PERIOD_PS / TAPS) hit = 1'b1;
        repeat (2) @(posedge dut.refd);
        #((trailing_code + 0.5) * PERIOD_PS / TAPS) hit = 1'b0;
        repeat (2) @(posedge dut.refd);
        verify(strobes_r == before_r + 1 && strobes_f == before_f + 1, $sformatf("%s: %0d and %0d strobes for one hit",
               name, strobes_r - before_r, strobes_f - before_f));
        verify(decode(latest_r) == leading_code, $sformatf("%s: leading snapshot %b reads %0d, not %0d", name,
                                                            latest_r, decode(latest_r), leading_code));
        verify(decode(latest_f) == trailing_code, $sformatf("%s: trailing snapshot %b reads %0d, not %0d", name,
                                                             latest_f, decode(latest_f), trailing_code));
    endtask

    // the tap that the 1-to-0 transition leaves behind, or -1 for a bubble
    function automatic int decode(input logic [31:0] bits);
        logic [31:0] following;
        following = {bits[0], bits[31:1]};
        if ($isunknown(bits) || $countones(bits ^ following) != 2) return -1;
        return ($clog2(bits & ~following) + 1) % TAPS;
    endfunction

    // hits while the search runs: precharge, a trial's launched edge in flight, the run phase, the settle count
    task automatic hits_during_search();
        int before_r, before_f;
        int at [0:3];
        at[0] = precharge_edge() + 5;
        at[1] = launch_edge(1);
        at[2] = fill_edge() + 1;
        at[3] = release_edge() + 6;
        before_r = strobes_r;
        before_f = strobes_f;
        foreach (at[i]) begin
            wait (edges == at[i]);
            #(2600) hit = 1'b1;
            #(3100) hit = 1'b0;
        end
        #(2 * PERIOD_PS);
        verify(strobes_r == before_r + 4 && strobes_f == before_f + 4, $sformatf(
               "%0d and %0d strobes for 4 hits during the search", strobes_r - before_r, strobes_f - before_f));
    endtask

    initial begin
        hit = 1'b0;
        en = 1'b0;
        watching = 1'b0;
        failures = 0;
        checks = 0;
        files = 0;
        strobes_r = 0;
        strobes_f = 0;
        #(3 * PERIOD_PS);

        // every bank bit decided both ways
        for (int code = 0; code < CODES; code++) begin
            split_table(code);
            load_table();
            verify(expected_code == code, $sformatf("table for code %0d searches to %0d", code, expected_code));
            calibrate($sformatf("delays under one period to code %0d", code));
            en = 1'b0;
            watching = 1'b0;
            #(3 * PERIOD_PS);
        end

        // every code too slow, with hits while the search runs
        split_table(-1);
        load_table();
        fork
            calibrate("every code over one period, hits during the search");
            hits_during_search();
        join

        // en falls in each phase, then a whole search
        en = 1'b0;
        watching = 1'b0;
        #(3 * PERIOD_PS);
        stepped_table(0.34, 1.17);
        load_table();
        verify(expected_code == 6, $sformatf("fast table searches to %0d, not 6", expected_code));
        raise_en();
        drop_en("SYNC", 0, 1, 4000.0);
        raise_en();
        drop_en("PRECHARGE", 1, precharge_edge() + 8, 3000.0);
        raise_en();
        drop_en("TRIAL", 2, launch_edge(1), 1000.0);
        calibrate("fast table after en fell in a trial");

        en = 1'b0;
        watching = 1'b0;
        #(3 * PERIOD_PS);
        stepped_table(0.55, 1.2);
        load_table();
        verify(expected_code == 3, $sformatf("typical table searches to %0d, not 3", expected_code));
        raise_en();
        drop_en("FILL", 3, fill_edge() + 1, 6000.0);
        raise_en();
        drop_en("SETTLE", 4, release_edge() + 10, 6000.0);
        calibrate("typical table after en fell in the settle count");
        drop_en("LOCKED", 5, edges, 2000.0);
        calibrate("typical table after en fell while locked");

        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
