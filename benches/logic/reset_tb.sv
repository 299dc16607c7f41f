`timescale 1ps / 1ps

module reset_tb;

    localparam int PERIOD_PS = 10000;
    localparam int REFD_DELAY_PS = 150;
    localparam int LINE_DELAY_PS = 9400;
    localparam int OUTPUTS = 8;
    localparam int CHECKED_RISES = 3;

    logic       clk, en, last, refd;
    logic       hold, pfd_rst, run, launch, lock;
    logic [2:0] bank;

    int unknown_outputs;
    int rises;

    search core (
        .clk(clk),
        .en(en),
        .last(last),
        .refd(refd),
        .hold(hold),
        .pfd_rst(pfd_rst),
        .run(run),
        .launch(launch),
        .bank(bank),
        .lock(lock)
    );

    // refd and a line just under one period long, which keeps every trial bit
    initial begin
        clk = 1'b0;
        forever #(PERIOD_PS / 2) clk = ~clk;
    end

    always @(clk) refd <= #(REFD_DELAY_PS) clk;
    always @(refd) last <= #(LINE_DELAY_PS) refd;

    always @(posedge clk) rises++;

    // each output bit that is unknown on any of the rises after en falls counts once
    task automatic check_known(input string case_name);
        logic [OUTPUTS-1:0] unknown, outputs;
        unknown = '0;
        repeat (CHECKED_RISES) begin
            @(posedge clk);
            #1;
            outputs = {lock, bank, launch, run, pfd_rst, hold};
            for (int i = 0; i < OUTPUTS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end
        if (unknown != 0) $display("unknown outputs after en falls in %s: %b (lock bank launch run pfd_rst hold)",
                                   case_name, unknown);
        unknown_outputs += $countones(unknown);
    endtask

    // en rises, and falls after the given number of clock rises, in the clock's high or low half
    task automatic fall_in(input string case_name, input int phase_value, input int bit_value, input int after,
                           input int offset);
        @(posedge clk);
        #2300;
        rises = 0;
        en = 1'b1;
        wait (rises == after);
        #(offset);
        if (core.phase != phase_value || (bit_value >= 0 && core.bit_index != bit_value)) begin
            $display("%s not reached: phase %0d, bit %0d", case_name, core.phase, core.bit_index);
            unknown_outputs += OUTPUTS;
        end
        en = 1'b0;
        check_known(case_name);
        repeat (2) @(posedge clk);
    endtask

    initial begin
        int precharge, trial, fill, settle, locked;
        unknown_outputs = 0;
        rises = 0;
        en = 1'bx;
        last = 1'bx;
        precharge = core.SYNC_CYCLES + 1;
        trial = precharge + core.PRECHARGE_CYCLES;
        fill = trial + 3 * core.TRIAL_CYCLES;
        settle = fill + core.RUN_CYCLES;
        locked = settle + core.SETTLE_CYCLES;

        // power-up: every flop unknown until en is driven low
        #1000 en = 1'b0;
        check_known("power-up with en low");

        for (int offset = 1000; offset <= 6000; offset += 5000) begin
            fall_in($sformatf("SYNC, %0d ps after a rise", offset), 0, -1, 1, offset);
            fall_in($sformatf("PRECHARGE, %0d ps after a rise", offset), 1, -1, precharge + 10, offset);
            for (int bit_index = 2; bit_index >= 0; bit_index--) begin
                int start;
                start = trial + (2 - bit_index) * core.TRIAL_CYCLES;
                fall_in($sformatf("TRIAL of bit %0d at its launch, %0d ps after a rise", bit_index, offset), 2,
                        bit_index, start + 1 + core.FLUSH_CYCLES, offset);
                fall_in($sformatf("TRIAL of bit %0d at its decision, %0d ps after a rise", bit_index, offset), 2,
                        bit_index, start + 1 + core.FLUSH_CYCLES + 3, offset);
            end
            fall_in($sformatf("FILL, %0d ps after a rise", offset), 3, -1, fill + 1, offset);
            fall_in($sformatf("SETTLE, %0d ps after a rise", offset), 4, -1, settle + 5, offset);
            fall_in($sformatf("LOCKED, %0d ps after a rise", offset), 5, -1, locked + 5, offset);
        end

        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
