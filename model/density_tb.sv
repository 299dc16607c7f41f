`timescale 1ps / 1fs

module density_tb;

    localparam int TAPS = 32;
    localparam int HITS = 1 << 16;
    localparam real MIN_WIDTH_PS = 2000.0;
    localparam int LEAD_CYCLES = 4;
    localparam int LEADING = 0;
    localparam int TRAILING = 1;

    logic        reference, hit, en;
    logic        lock, strobe_r, strobe_f;
    logic [31:0] snap_r, snap_f;

    real   period, first_rise;
    int    seed, file;
    string out_path;
    longint unsigned state;
    int    codes [0:1][0:TAPS-1];
    int    bubbles [0:1], snapshots [0:1];

    // the model starts locked at its own loop's delay, so no search runs ahead of the hits
    lector_model #(.START_LOCKED(1'b1)) dut (
        .reference(reference),
        .hit(hit),
        .en(en),
        .lock(lock),
        .snap_r(snap_r),
        .snap_f(snap_f),
        .strobe_r(strobe_r),
        .strobe_f(strobe_f)
    );

    // splitmix64, so the hits repeat on any simulator
    function automatic real uniform();
        longint unsigned mixed;
        state += 64'h9E3779B97F4A7C15;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return real'(mixed >> 11) / 9007199254740992.0;
    endfunction

    // the first time at or after earliest that lies the given share of a period after a reference rise
    function automatic real next_at_phase(input real earliest, input real share);
        real cycles;
        cycles = $ceil((earliest - first_rise - share * period) / period);
        return first_rise + (cycles + share) * period;
    endfunction

    // the code is the tap that the 1-to-0 transition leaves behind, read circularly
    task automatic tally(input int edge_bank, input logic [31:0] bits);
        logic [31:0] following, falls;
        if ($isunknown(bits)) $fatal(1, "density_tb: snapshot %b holds unknown bits", bits);
        following = {bits[0], bits[31:1]};
        falls = bits & ~following;
        snapshots[edge_bank]++;
        if ($countones(bits ^ following) != 2) bubbles[edge_bank]++;
        else codes[edge_bank][($clog2(falls) + 1) % TAPS]++;
    endtask

    always @(posedge strobe_r) tally(LEADING, snap_r);
    always @(posedge strobe_f) tally(TRAILING, snap_f);

    initial begin
        reference = 1'b0;
        hit = 1'b0;
        en = 1'b0;
        foreach (codes[i, j]) codes[i][j] = 0;
        foreach (bubbles[i]) begin
            bubbles[i] = 0;
            snapshots[i] = 0;
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "density_tb: no +out=PATH given");
        state = seed;

        // the model reads its parameters at time zero
        #1;
        en = 1'b1;
        period = dut.period;
        first_rise = $realtime + period / 2;
        fork
            forever begin
                #(period / 2) reference = 1'b1;
                #(period / 2) reference = 1'b0;
            end
        join_none

        // hits
        begin
            real leading, trailing;
            trailing = first_rise + LEAD_CYCLES * period - MIN_WIDTH_PS;
            for (int n = 0; n < HITS; n++) begin
                leading = next_at_phase(trailing + MIN_WIDTH_PS, uniform());
                trailing = next_at_phase(leading + MIN_WIDTH_PS, uniform());
                #(leading - $realtime) hit = 1'b1;
                #(trailing - $realtime) hit = 1'b0;
            end
        end
        #(2 * MIN_WIDTH_PS);

        if (snapshots[LEADING] != HITS || snapshots[TRAILING] != HITS)
            $fatal(1, "density_tb: %0d leading and %0d trailing snapshots for %0d hits", snapshots[LEADING],
                   snapshots[TRAILING], HITS);

        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "density_tb: cannot write %s", out_path);
        $fdisplay(file, "hits %0d", HITS);
        $fdisplay(file, "bubbles leading %0d", bubbles[LEADING]);
        $fdisplay(file, "bubbles trailing %0d", bubbles[TRAILING]);
        for (int k = 0; k < TAPS; k++) $fdisplay(file, "code leading %0d %0d", k, codes[LEADING][k]);
        for (int k = 0; k < TAPS; k++) $fdisplay(file, "code trailing %0d %0d", k, codes[TRAILING][k]);
        $fdisplay(file, "mid_tap_ps %.6f", dut.tap_rise_after_refd(TAPS / 2));
        $fclose(file);
        $finish;
    end

endmodule
