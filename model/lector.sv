`timescale 1ps / 1fs

module lector_model #(
    parameter bit  READ_AT_START = 1'b1,
    parameter bit  START_LOCKED = 1'b0,
    // ref pin to refd, about where the tdc bench puts the start of code 0 at tt
    parameter real REFD_DELAY_PS = 150.0,
    parameter real RESOLVE_PS = 1000.0,
    parameter real STROBE_PS = 500.0
) (
    input  logic        reference,
    input  logic        hit,
    input  logic        en,
    output logic        lock,
    output logic [31:0] snap_r,
    output logic [31:0] snap_f,
    output logic        strobe_r,
    output logic        strobe_f
);

    localparam int TAPS = 32;
    localparam int CODES = 8;
    localparam int HISTORY = 16;
    localparam int LEADING = 0;
    localparam int TRAILING = 1;
    localparam real NEVER = 1.0e30;

    // parameter file
    real period, gain, phase_error;
    real code_delay [0:CODES-1];
    real rise [1:TAPS], fall [1:TAPS], rise_slew [1:TAPS], fall_slew [1:TAPS];
    real skew [0:1][1:TAPS], offset [0:1][1:TAPS];
    real sorted_time [0:1][0:1][0:TAPS-1], table_delay [0:1];
    logic [31:0] sorted_mask [0:1][0:1][0:TAPS-1];
    bit  loaded;

    // search and its outputs
    logic       refd, last, line_in;
    logic       search_hold, search_pfd_rst, search_run, search_launch, search_lock;
    logic [2:0] search_bank;
    logic       hold, pfd_rst, run, launch;
    logic [2:0] bank;
    logic       preset, enabled_once;

    // line: the refd-to-fbk delay of the next wave, and the waves in flight
    real delay;
    real wave_rise [0:HISTORY-1], wave_fall [0:HISTORY-1], wave_delay [0:HISTORY-1];
    int  newest, waves, launched;
    logic hit_before;

    search core (
        .clk(reference),
        .en(en),
        .last(last),
        .refd(refd),
        .hold(search_hold),
        .pfd_rst(search_pfd_rst),
        .run(search_run),
        .launch(search_launch),
        .bank(search_bank),
        .lock(search_lock)
    );

    // With START_LOCKED the line starts at its locked delay and the search's outputs are held in the locked state
    // until en falls, as the tdc bench's co-simulation wrapper does, so a code-density run needs no search first.
    initial begin
        preset = START_LOCKED;
        enabled_once = 1'b0;
        newest = 0;
        waves = 0;
        launched = 0;
        last = 1'b0;
        hit_before = 1'b0;
        snap_r = '0;
        snap_f = '0;
        strobe_r = 1'b0;
        strobe_f = 1'b0;
        loaded = 1'b0;
        if (READ_AT_START) begin
            string path;
            if (!$value$plusargs("params=%s", path)) $fatal(1, "lector_model: no +params=PATH given");
            read_parameters(path);
        end
    end

    always @(posedge en) begin
        if (!loaded) $fatal(1, "lector_model: en rose before the parameters were read");
        enabled_once <= 1'b1;
    end
    always @(negedge en) if (enabled_once) preset <= 1'b0;

    assign hold = preset ? 1'b0 : search_hold;
    assign pfd_rst = preset ? 1'b0 : search_pfd_rst;
    assign run = preset ? 1'b1 : search_run;
    assign launch = preset ? 1'b0 : search_launch;
    assign bank = preset ? 3'd0 : search_bank;
    assign lock = preset ? 1'b1 : search_lock;

    // dummy mux and cell 0', and the line input through the run mux
    always @(reference) refd <= #(REFD_DELAY_PS) reference;
    assign line_in = (run & reference) | launch;

    // control: parked at the mid tap under hold, else D(n+1) = D(n) + gain * (target - D(n)) once a period, where the
    // target holds the loop's static phase error
    function automatic real target();
        return period + phase_error;
    endfunction

    always @(hold or bank) park();

    task automatic park();
        if (!loaded) return;
        if (preset) delay = target();
        else if (hold === 1'b1 && !$isunknown(bank)) delay = code_delay[bank];
    endtask

    always @(posedge refd) if (loaded && hold === 1'b0 && pfd_rst === 1'b0) delay = delay + gain * (target() - delay);

    // waves
    always @(line_in) begin
        if (line_in === 1'b1) begin
            newest = (newest + 1) % HISTORY;
            wave_rise[newest] = $realtime + REFD_DELAY_PS;
            wave_fall[newest] = NEVER;
            wave_delay[newest] = delay;
            if (waves < HISTORY) waves++;
            launched++;
            last <= #(tap_rise(newest, TAPS) - $realtime) 1'b1;
        end else if (line_in === 1'b0 && waves > 0 && wave_fall[newest] == NEVER) begin
            // kept less half a period, because FALL_K counts from the refd rise
            wave_fall[newest] = $realtime + REFD_DELAY_PS - period / 2;
            last <= #(tap_fall(newest, TAPS) - $realtime) 1'b0;
        end
    end

    // A tap's fall keeps the locked line's high time scaled with the wave's delay. A pulse cut short by en can place
    // a fall ahead of its rise. The registers then see no high window, and fbk's fall waits for its rise.
    function automatic real tap_rise(input int wave, input int k);
        return wave_rise[wave] + rise[k] * wave_delay[wave] / rise[TAPS];
    endfunction

    function automatic real tap_fall(input int wave, input int k);
        real placed;
        placed = wave_fall[wave] + fall[k] * wave_delay[wave] / rise[TAPS];
        return placed > tap_rise(wave, k) ? placed : tap_rise(wave, k);
    endfunction

    // tap k's rise after the refd rise of a wave launched now
    function automatic real tap_rise_after_refd(input int k);
        return rise[k] * delay / rise[TAPS];
    endfunction

    // registers: the newest wave whose rise has passed a register decides it
    function logic [31:0] snapshot(input int edge_bank, input real clock);
        logic [31:0] bits, undecided, risen, fallen;
        int  wave;
        bits = '0;
        undecided = '1;
        wave = newest;
        for (int age = 0; age < waves && undecided != 0; age++) begin
            if (wave_delay[wave] != table_delay[edge_bank]) tabulate(edge_bank, wave_delay[wave]);
            risen = passed(edge_bank, 0, clock - wave_rise[wave]);
            fallen = passed(edge_bank, 1, clock - wave_fall[wave]);
            bits |= undecided & risen & ~fallen;
            undecided &= ~risen;
            wave = wave == 0 ? HISTORY - 1 : wave - 1;
        end
        return bits;
    endfunction

    // The thresholds are kept sorted, each with the set of registers reached by then, so one search per wave finds
    // the registers it has passed. A plain loop over the taps took more than twice as long for 2^16 hits in Icarus.
    function logic [31:0] passed(input int edge_bank, input int side, input real since);
        int low, high, middle;
        if (since < sorted_time[edge_bank][side][0]) return '0;
        low = 0;
        high = TAPS;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (sorted_time[edge_bank][side][middle] <= since) low = middle;
            else high = middle;
        end
        return sorted_mask[edge_bank][side][low];
    endfunction

    // thresholds of a bank at one line delay, after the wave's rise and after its fall less half a period
    function void tabulate(input int edge_bank, input real line_delay);
        real scale, times [0:1][0:TAPS-1], swap_time;
        int  order [0:1][0:TAPS-1], swap_index, j;
        scale = line_delay / rise[TAPS];
        for (int k = 1; k <= TAPS; k++) begin
            times[0][k-1] = rise[k] * scale + offset[edge_bank][k] / rise_slew[k] - skew[edge_bank][k];
            times[1][k-1] = fall[k] * scale - offset[edge_bank][k] / fall_slew[k] - skew[edge_bank][k];
            order[0][k-1] = k - 1;
            order[1][k-1] = k - 1;
        end
        for (int side = 0; side < 2; side++) begin
            for (int i = 1; i < TAPS; i++) begin
                j = i;
                while (j > 0 && times[side][j-1] > times[side][j]) begin
                    swap_time = times[side][j];
                    times[side][j] = times[side][j-1];
                    times[side][j-1] = swap_time;
                    swap_index = order[side][j];
                    order[side][j] = order[side][j-1];
                    order[side][j-1] = swap_index;
                    j--;
                end
            end
            for (int i = 0; i < TAPS; i++) begin
                sorted_time[edge_bank][side][i] = times[side][i];
                sorted_mask[edge_bank][side][i] = 32'd1 << order[side][i];
                if (i > 0) sorted_mask[edge_bank][side][i] |= sorted_mask[edge_bank][side][i-1];
            end
        end
        table_delay[edge_bank] = line_delay;
    endfunction

    always @(hit) begin
        if (hit === 1'b1 && hit_before === 1'b0) begin
            snap_r <= #(RESOLVE_PS) snapshot(LEADING, $realtime);
            strobe_r <= #(RESOLVE_PS) 1'b1;
            strobe_r <= #(RESOLVE_PS + STROBE_PS) 1'b0;
        end else if (hit === 1'b0 && hit_before === 1'b1) begin
            snap_f <= #(RESOLVE_PS) snapshot(TRAILING, $realtime);
            strobe_f <= #(RESOLVE_PS) 1'b1;
            strobe_f <= #(RESOLVE_PS + STROBE_PS) 1'b0;
        end
        hit_before = hit;
    end

    // parameter file
    task automatic read_parameters(input string path);
        int  file, line_number, fields, k, side;
        int  seen_period, seen_gain, seen_phase;
        int  seen_code [0:CODES-1];
        int  seen_tap [1:TAPS];
        int  seen_register [0:1][1:TAPS];
        string line, key, name, extra;
        real a, b, c, d;

        seen_period = 0;
        seen_gain = 0;
        seen_phase = 0;
        foreach (seen_code[i]) seen_code[i] = 0;
        foreach (seen_tap[i]) seen_tap[i] = 0;
        foreach (seen_register[i, j]) seen_register[i][j] = 0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lector_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
            k = -1;
            extra = "";
            if (key == "period_ps") begin
                fields = $sscanf(line, "%s %f %s", key, a, extra);
                check(fields == 2 && a > 0.0 && a < NEVER, path, line_number, line);
                period = a;
                seen_period++;
            end else if (key == "gain") begin
                fields = $sscanf(line, "%s %f %s", key, a, extra);
                check(fields == 2 && a > 0.0 && a < 2.0, path, line_number, line);
                gain = a;
                seen_gain++;
            end else if (key == "phase_error_ps") begin
                fields = $sscanf(line, "%s %f %s", key, a, extra);
                check(fields == 2 && a == a && a > -NEVER && a < NEVER, path, line_number, line);
                phase_error = a;
                seen_phase++;
            end else if (key == "code_delay") begin
                fields = $sscanf(line, "%s %d %f %s", key, k, a, extra);
                check(fields == 3 && k >= 0 && k < CODES && a > 0.0 && a < NEVER, path, line_number, line);
                code_delay[k] = a;
                seen_code[k]++;
            end else if (key == "tap") begin
                fields = $sscanf(line, "%s %d %f %f %f %f %s", key, k, a, b, c, d, extra);
                check(fields == 6 && k >= 1 && k <= TAPS && a > -NEVER && b > a && b < NEVER
                      && c > 0.0 && c < NEVER && d > 0.0 && d < NEVER, path, line_number, line);
                rise[k] = a;
                fall[k] = b;
                rise_slew[k] = c;
                fall_slew[k] = d;
                seen_tap[k]++;
            end else if (key == "register") begin
                name = "";
                fields = $sscanf(line, "%s %s %d %f %f %s", key, name, k, a, b, extra);
                side = name == "leading" ? LEADING : name == "trailing" ? TRAILING : -1;
                check(fields == 5 && side >= 0 && k >= 1 && k <= TAPS && a == a && a > -NEVER && a < NEVER
                      && b == b && b > -NEVER && b < NEVER, path, line_number, line);
                skew[side][k] = a;
                offset[side][k] = b;
                seen_register[side][k]++;
            end else begin
                check(0, path, line_number, line);
            end
        end
        $fclose(file);

        // every key exactly once per index
        check_count("period_ps", -1, seen_period, path);
        check_count("gain", -1, seen_gain, path);
        check_count("phase_error_ps", -1, seen_phase, path);
        foreach (seen_code[i]) check_count("code_delay", i, seen_code[i], path);
        foreach (seen_tap[i]) check_count("tap", i, seen_tap[i], path);
        foreach (seen_register[i, j]) check_count(i == LEADING ? "register leading" : "register trailing", j,
                                                  seen_register[i][j], path);

        if (rise[TAPS] <= 0.0) $fatal(1, "lector_model: %s places tap %0d at %g ps", path, TAPS, rise[TAPS]);

        table_delay[LEADING] = -1.0;
        table_delay[TRAILING] = -1.0;
        loaded = 1'b1;
        waves = 0;
        if (preset) delay = target();
        else if (!$isunknown(bank)) delay = code_delay[bank];
        else delay = code_delay[0];
    endtask

    task automatic check(input bit good, input string path, input int line_number, input string line);
        if (!good) $fatal(1, "lector_model: %s line %0d is not readable: %s", path, line_number, line);
    endtask

    task automatic check_count(input string key, input int index, input int count, input string path);
        if (count != 1) $fatal(1, "lector_model: %s holds %0d lines of %s %0d, not one", path, count, key, index);
    endtask

endmodule
