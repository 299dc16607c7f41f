`timescale 1ps / 1ps

// The conversion phase of the tdc bench starts from the control voltage and code that the lock phase found. This
// wrapper holds the search's outputs in the locked state until en falls, and from then on passes the real search.
module search_locked_cosim (
    input  logic [0:3] pins_in,
    output logic [0:7] pins_out
);

    localparam int RELEASE_CYCLES = 3;

    logic       clk, en;
    logic       hold, pfd_rst, run, launch, lock;
    logic [2:0] bank;
    logic [2:0] code;
    logic       preset;
    logic       enabled_once;
    logic [3:0] cycles;
    logic       detector_reset;

    assign clk = pins_in[0];
    assign en = pins_in[1];

    search core (
        .clk(clk),
        .en(en),
        .last(pins_in[2]),
        .refd(pins_in[3]),
        .hold(hold),
        .pfd_rst(pfd_rst),
        .run(run),
        .launch(launch),
        .bank(bank),
        .lock(lock)
    );

    initial begin
        if (!$value$plusargs("code=%d", code)) begin
            $display("search_locked_cosim: no +code=N given");
            $finish(1);
        end
        preset = 1'b1;
        enabled_once = 1'b0;
        cycles = '0;
        detector_reset = 1'b1;
    end

    // a simulator starts en unknown, and that first step to 0 is no fall
    always @(posedge en) enabled_once <= 1'b1;
    always @(negedge en) if (enabled_once) preset <= 1'b0;

    // the detector leaves reset on a falling edge once the line has filled
    always @(negedge clk) begin
        if (cycles != RELEASE_CYCLES) cycles <= cycles + 1'b1;
        else detector_reset <= 1'b0;
    end

    assign pins_out = preset ? {1'b0, detector_reset, 1'b1, 1'b0, code, 1'b1}
                             : {hold, pfd_rst, run, launch, bank, lock};

endmodule
