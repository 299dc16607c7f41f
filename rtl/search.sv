`timescale 1ps / 1ps

module search #(
    parameter int SYNC_CYCLES = 3,
    parameter int PRECHARGE_CYCLES = 20,
    parameter int FLUSH_CYCLES = 6,
    parameter int TRIAL_CYCLES = 11,
    parameter int RUN_CYCLES = 3,
    parameter int SETTLE_CYCLES = 24
) (
    input  logic       clk,
    input  logic       en,
    input  logic       last,
    input  logic       refd,
    output logic       hold,
    output logic       pfd_rst,
    output logic       run,
    output logic       launch,
    output logic [2:0] bank,
    output logic       lock
);

    typedef enum logic [2:0] {SYNC, PRECHARGE, TRIAL, FILL, SETTLE, LOCKED} phase_t;

    // trial cycle on which the reference edge is launched, and the one on which fbk is read back
    localparam int LAUNCH_CYCLE = FLUSH_CYCLES;
    localparam int DECIDE_CYCLE = FLUSH_CYCLES + 3;

    phase_t     phase;
    logic [5:0] count;
    logic [1:0] bit_index;
    logic [2:0] kept;
    logic [SYNC_CYCLES-1:0] enable_sync;
    logic       enabled;
    logic       gclk, grefd;
    logic       sample_open;
    logic       first_sample, second_sample;
    logic       run_next, hold_next;

    // root clock gates
    // Both clocks stop at their roots after lock, so no tree buffer behind them toggles. The clear opens the
    // clock's gate in its next low phase, so a new enable is always seen.
    search_clock_gate clock_gate (.clk(clk), .enable(!en || phase != LOCKED), .gclk(gclk));
    search_clock_gate sample_gate (.clk(refd), .enable(sample_open), .gclk(grefd));

    // enable synchronizer
    always_ff @(posedge gclk or negedge en) begin
        if (!en) enable_sync <= '0;
        else enable_sync <= {enable_sync[SYNC_CYCLES-2:0], 1'b1};
    end
    assign enabled = enable_sync[SYNC_CYCLES-1];

    // trial sample: fbk against the next refd edge, then a second flop for metastability
    always_ff @(posedge grefd or negedge en) begin
        if (!en) begin
            first_sample <= 1'b0;
            second_sample <= 1'b0;
        end else begin
            first_sample <= last;
            second_sample <= first_sample;
        end
    end

    // sequence
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            phase <= SYNC;
            count <= '0;
            bit_index <= 2'd2;
            kept <= '0;
            bank <= '0;
            launch <= 1'b0;
            run_next <= 1'b0;
            hold_next <= 1'b1;
            lock <= 1'b0;
        end else begin
            count <= count + 1'b1;
            case (phase)
                SYNC: begin
                    count <= '0;
                    if (enabled) phase <= PRECHARGE;
                end

                PRECHARGE: if (count == PRECHARGE_CYCLES - 1) begin
                    phase <= TRIAL;
                    count <= '0;
                    bank <= 3'b100;
                end

                TRIAL: begin
                    if (count == LAUNCH_CYCLE - 1) run_next <= 1'b1;
                    if (count == LAUNCH_CYCLE) begin
                        launch <= 1'b1;
                        run_next <= 1'b0;
                    end
                    if (count == DECIDE_CYCLE) begin
                        kept[bit_index] <= second_sample;
                        bank[bit_index] <= second_sample;
                        launch <= 1'b0;
                    end
                    if (count == TRIAL_CYCLES - 1) begin
                        count <= '0;
                        if (bit_index == 2'd0) begin
                            phase <= FILL;
                            run_next <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            bank[bit_index - 1'b1] <= 1'b1;
                        end
                    end
                end

                FILL: if (count == RUN_CYCLES - 1) begin
                    phase <= SETTLE;
                    count <= '0;
                    hold_next <= 1'b0;
                end

                SETTLE: if (count == SETTLE_CYCLES - 1) begin
                    phase <= LOCKED;
                    lock <= 1'b1;
                end

                default: count <= count;
            endcase
        end
    end

    // run, hold and the detector reset move on the falling edge, half a period away from any reference edge
    always_ff @(negedge gclk or negedge en) begin
        if (!en) begin
            run <= 1'b0;
            hold <= 1'b1;
            sample_open <= 1'b0;
        end else begin
            run <= run_next;
            hold <= hold_next;
            sample_open <= (phase == TRIAL);
        end
    end
    assign pfd_rst = hold;

endmodule

// The trial gate's enable moves on the falling reference edge, about half a period from refd's rising edge, on
// which the gate's latch closes.
module search_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch_and (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic open;
    always_latch if (!clk) open = enable;
    assign gclk = clk & open;
`endif
endmodule
