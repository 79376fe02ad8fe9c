// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [2:0] inputs,
    output wire [7:0] outputs
);

    // d_cosim connects the first bridge net to the most significant bit of each vector.
    sequencer unit (
        .test_en(inputs[2]),
        .strobe (inputs[1]),
        .rstn   (inputs[0]),
        .arm    (outputs[7:3]),
        .state  (outputs[2:0])
    );

endmodule
