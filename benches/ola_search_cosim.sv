// Sequencer and counter model behind d_cosim
`timescale 1ps/1ps

// d_cosim passes one input and one output vector, with the first bridge port as the most
// significant bit.
module ola_search_cosim (
    input  logic [9:0] din,
    output logic [9:0] dout
);

    logic        msb;
    logic [14:0] sequencer_out;

    // Feed the sequencer the counter's MSB in place of the bridged one
    ola_sequencer_cosim sequencer (
        .din  ({din[9:1], msb}),
        .dout (sequencer_out)
    );

    // Send out drive, idac[5:0], half, trim_error and busy
    // The counter's controls stay inside the model.
    assign dout = {sequencer_out[14], sequencer_out[8:0]};

    // Clock the counter from the CCO through its clock buffer
    ola_counter_model counter (
        .clk    (din[0]),
        .up     (sequencer_out[13]),
        .en     (sequencer_out[12]),
        .sat    (sequencer_out[11]),
        .rst_n  (sequencer_out[10]),
        .strobe (sequencer_out[9]),
        .count  (),
        .msb    (msb)
    );

endmodule
