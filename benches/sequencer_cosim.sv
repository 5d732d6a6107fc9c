`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
module sequencer_cosim (
    input  logic [2:0]  pins,
    output logic [11:0] tsel
);

  tolvex_sequencer sequencer (.tclk(pins[2]), .trst_n(pins[1]), .ten(pins[0]), .tsel);

endmodule
