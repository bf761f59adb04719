// Sequencer behind d_cosim
`timescale 1ps/1ps

// d_cosim passes one input and one output vector, with the first bridge port as the most
// significant bit.
module ola_sequencer_cosim #(
    parameter int FINE_BITS = 15
) (
    input  logic [16+FINE_BITS:0] din,
    output logic [16:0]           dout
);

    // Map the bridge bits to the sequencer ports
    ola_sequencer #(.FINE_BITS(FINE_BITS)) sequencer (
        .clk        (din[16+FINE_BITS]),
        .rst_n      (din[15+FINE_BITS]),
        .start      (din[14+FINE_BITS]),
        .mode       (din[13+FINE_BITS]),
        .phase_test (din[12+FINE_BITS:8+FINE_BITS]),
        .word       (din[7+FINE_BITS:FINE_BITS]),
        .fine       (din[FINE_BITS-1:0]),
        .drive      (dout[16]),
        .up         (dout[15]),
        .en         (dout[14]),
        .sat        (dout[13]),
        .cnt_rst_n  (dout[12]),
        .strobe     (dout[11]),
        .skip       (dout[10]),
        .window     (dout[9]),
        .idac       (dout[8:3]),
        .half       (dout[2]),
        .trim_error (dout[1]),
        .busy       (dout[0])
    );

endmodule
