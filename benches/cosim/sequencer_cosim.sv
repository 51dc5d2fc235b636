`timescale 1ns/1ps

// d_cosim takes one input and one output vector, most significant bit first
module sequencer_cosim (
    input  logic [2:0] controls,
    output logic [9:0] drives
);

    logic       busy, cath, anod, short_out;
    logic [5:0] amp;

    // the whole-circuit pulse at 10 MHz
    sequencer phases (
        .clk(controls[2]),
        .rst_n(controls[1]),
        .start(controls[0]),
        .amplitude(6'd63),
        .lead(8'd20),
        .cath_width(10'd500),
        .gap_width(8'd100),
        .anod_width(10'd500),
        .dead_width(8'd50),
        .short_width(10'd200),
        .busy(busy),
        .amp(amp),
        .cath(cath),
        .anod(anod),
        .short_out(short_out)
    );

    assign drives = {amp, cath, anod, short_out, busy};

endmodule
