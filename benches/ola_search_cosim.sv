// Sequencer and counter model behind d_cosim
`timescale 1ps/1ps

// One input and one output vector, first bridge port as the most significant bit
module ola_search_cosim (
    input  logic [9:0] din,
    output logic [9:0] dout
);

    logic up, en, sat, cnt_rst_n, strobe, msb;

    ola_sequencer sequencer (
        .clk        (din[9]),
        .rst_n      (din[8]),
        .start      (din[7]),
        .mode       (din[6]),
        .phase_test (din[5:1]),
        .msb        (msb),
        .drive      (dout[9]),
        .up         (up),
        .en         (en),
        .sat        (sat),
        .cnt_rst_n  (cnt_rst_n),
        .strobe     (strobe),
        .idac       (dout[8:3]),
        .half       (dout[2]),
        .trim_error (dout[1]),
        .busy       (dout[0])
    );

    // counter clocked by the CCO through its clock buffer
    ola_counter_model counter (
        .clk    (din[0]),
        .up     (up),
        .en     (en),
        .sat    (sat),
        .rst_n  (cnt_rst_n),
        .strobe (strobe),
        .count  (),
        .msb    (msb)
    );

endmodule
