// Sequencer and counter model behind d_cosim
`timescale 1ps/1ps

// d_cosim passes one input and one output vector, with the first bridge port as the most
// significant bit.
module ola_search_cosim (
    input  logic [9:0] din,
    output logic [9:0] dout
);

    localparam int FINE_BITS = 15;

    logic [7:0]  word;
    logic [16:0] sequencer_out;

    // Feed the sequencer the counter model's word in place of bridged inputs
    // The search deck has no capture and loads no stored code, so those inputs are held at zero.
    ola_sequencer_cosim #(.FINE_BITS(FINE_BITS)) sequencer (
        .din  ({din[9:1], 1'b0, 6'd0, word}),
        .fine ({FINE_BITS{1'b0}}),
        .dout (sequencer_out)
    );

    // Send out drive, idac[5:0], half, trim_error and busy
    // The counter's controls stay inside the model.
    assign dout = {sequencer_out[16], sequencer_out[8:0]};

    // Clock the counter from the CCO through its clock buffer
    ola_counter_model counter (
        .clk          (din[0]),
        .up           (sequencer_out[15]),
        .en           (sequencer_out[14]),
        .sat          (sequencer_out[13]),
        .skip         (sequencer_out[10]),
        .rst_n        (sequencer_out[12]),
        .strobe       (sequencer_out[11]),
        .count        (),
        .word         (word),
        .up_first     (),
        .count_enable (),
        .up_sync      ()
    );

endmodule
