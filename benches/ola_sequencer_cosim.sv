// Sequencer behind d_cosim
`timescale 1ps/1ps

// d_cosim fills the input ports in their order from the bridge's bits, each port's most
// significant bit first. Its Icarus shim passes at most 32 bits a port, so the capture's code
// has a port of its own.
module ola_sequencer_cosim #(
    parameter int FINE_BITS = 15
) (
    input  logic [23:0]           din,
    input  logic [FINE_BITS-1:0]  fine,
    output logic [16:0]           dout
);

    // Map the bridge bits to the sequencer ports
    ola_sequencer #(.FINE_BITS(FINE_BITS)) sequencer (
        .clk        (din[23]),
        .rst_n      (din[22]),
        .start      (din[21]),
        .mode       (din[20]),
        .phase_test (din[19:15]),
        .trim_load  (din[14]),
        .trim_code  (din[13:8]),
        .word       (din[7:0]),
        .fine       (fine),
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
