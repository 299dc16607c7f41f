`timescale 1ps / 1ps

// d_cosim connects the first node of each vector to its leftmost bit, so the vectors count up
module search_cosim (
    input  logic [0:3] pins_in,
    output logic [0:7] pins_out
);

    search core (
        .clk(pins_in[0]),
        .en(pins_in[1]),
        .last(pins_in[2]),
        .refd(pins_in[3]),
        .hold(pins_out[0]),
        .pfd_rst(pins_out[1]),
        .run(pins_out[2]),
        .launch(pins_out[3]),
        .bank(pins_out[4:6]),
        .lock(pins_out[7])
    );

endmodule
