// Sequencer behind d_cosim
`timescale 1ps/1ps

// d_cosim passes one input and one output vector, with the first bridge port as the most
// significant bit.
module ola_sequencer_cosim (
    input  logic [9:0]  din,
    output logic [14:0] dout
);

    // Map the bridge bits to the sequencer ports
    ola_sequencer sequencer (
        .clk        (din[9]),
        .rst_n      (din[8]),
        .start      (din[7]),
        .mode       (din[6]),
        .phase_test (din[5:1]),
        .msb        (din[0]),
        .drive      (dout[14]),
        .up         (dout[13]),
        .en         (dout[12]),
        .sat        (dout[11]),
        .cnt_rst_n  (dout[10]),
        .strobe     (dout[9]),
        .idac       (dout[8:3]),
        .half       (dout[2]),
        .trim_error (dout[1]),
        .busy       (dout[0])
    );

endmodule
