// Sequencer and counter model of the mixed whole-circuit bench, behind d_cosim
`timescale 1ps/1ps

// d_cosim fills the input ports in their order from the bridge's bits, each port's most
// significant bit first, and passes at most 32 bits a port. The counter's clock path and first
// direction flop stay on transistors, so the model takes the counter clock and that flop's output.
module ola_whole_cosim #(
    parameter int FINE_BITS = 15
) (
    input  logic [15:0]          din,
    input  logic [FINE_BITS-1:0] fine,
    input  logic [1:0]           counter_in,
    output logic [26:0]          dout
);

    logic [7:0]  word;
    logic [16:0] sequencer_out;
    logic        count_enable, up_sync;

    // Feed the sequencer its bridged inputs and the model's word
    ola_sequencer_cosim #(.FINE_BITS(FINE_BITS)) sequencer (
        .din  ({din, word}),
        .fine (fine),
        .dout (sequencer_out)
    );

    // Send out the sequencer's outputs, then the word, the count enable and the synchronised direction
    assign dout = {sequencer_out, word, count_enable, up_sync};

    // Count on the transistor clock path's leaf
    ola_counter_model_tail counter (
        .clk          (counter_in[1]),
        .up_first     (counter_in[0]),
        .en           (sequencer_out[14]),
        .sat          (sequencer_out[13]),
        .skip         (sequencer_out[10]),
        .rst_n        (sequencer_out[12]),
        .strobe       (sequencer_out[11]),
        .count        (),
        .word         (word),
        .count_enable (count_enable),
        .up_sync      (up_sync)
    );

endmodule
