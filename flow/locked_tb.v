`timescale 1ps / 1ps

module locked_tb;
    localparam integer PERIOD = 10000;
    localparam integer LOCK_LIMIT = 200;
    localparam integer SETTLE = 4;
    localparam integer WINDOW = 20;

    reg clk = 1'b0;
    reg refd = 1'b0;
    reg last = 1'b0;
    reg en = 1'b0;
    wire hold, pfd_rst, run, launch, lock;
    wire [2:0] bank;
    integer cycle;

    search dut (
        .clk(clk), .en(en), .last(last), .refd(refd),
        .hold(hold), .pfd_rst(pfd_rst), .run(run), .launch(launch), .bank(bank), .lock(lock)
    );

    // refd lags the reference by the line's input stage, and fbk (last) lags refd by a locked phase error
    always #(PERIOD / 2) clk = ~clk;
    always @(clk) refd <= #700 clk;
    always @(clk) last <= #800 clk;

    initial begin
        #(3 * PERIOD + 2500) en = 1'b1;

        cycle = 0;
        while (lock !== 1'b1 && cycle < LOCK_LIMIT) begin
            @(posedge clk);
            cycle = cycle + 1;
        end
        if (lock !== 1'b1) begin
            $display("error: lock did not rise within %0d cycles", LOCK_LIMIT);
            $fatal(1);
        end
        $display("lock_cycle = %0d", cycle);

        // the gate closes on the low phase after lock, so the window starts a few cycles later
        repeat (SETTLE) @(posedge clk);
        if ({run, hold, pfd_rst, launch} !== 4'b1000 || ^bank === 1'bx) begin
            $display("error: locked outputs run %b hold %b pfd_rst %b launch %b bank %b", run, hold, pfd_rst, launch,
                     bank);
            $fatal(1);
        end
        #(PERIOD / 4);
        $dumpfile(`VCD);
        $dumpvars(0, dut);
        #(WINDOW * PERIOD);
        $display("window_ns = %0d", WINDOW * PERIOD / 1000);
        $finish;
    end
endmodule
