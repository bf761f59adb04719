// Sequencer reset test
`timescale 1ps/1ps

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start;
    logic       mode;
    logic [4:0] phase_test;
    logic       trim_load;
    logic [5:0] trim_code;
    logic [7:0] word;
    logic [14:0] fine;
    logic       drive, up, en, sat, cnt_rst_n, strobe, skip, window, half, trim_error, busy;
    logic [5:0] idac;

    ola_sequencer dut (.*);

    // Run the 75 MHz clock
    always #6667 clk = ~clk;

    // Count every output bit that is unknown
    function automatic integer unknown_bits();
        logic [17:0] outputs;
        integer count;
        outputs = {drive, up, en, sat, cnt_rst_n, strobe, skip, window, idac, half, trim_error, busy};
        count = 0;
        for (int i = 0; i < 18; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    integer worst = 0;

    initial begin
        // Hold the inputs unknown in reset, then drive them
        start = 1'bx;
        mode = 1'bx;
        phase_test = 'x;
        trim_load = 1'bx;
        trim_code = 'x;
        word = 'x;
        fine = 'x;
        repeat (3) @(posedge clk);
        #1000;
        worst = unknown_bits();
        $display("unknown outputs in reset: %0d", worst);
        start = 1'b1;
        mode = 1'b1;
        phase_test = 5'd4;
        trim_load = 1'b0;
        trim_code = 6'd0;
        word = 8'd0;
        fine = 15'd0;
        rst_n = 1'b1;

        // Run a whole search and part of the test, checking every clock
        repeat (1200) begin
            @(negedge clk);
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
