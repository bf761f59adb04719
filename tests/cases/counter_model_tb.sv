// Counter model testbench
`timescale 1ps/1ps

module counter_model_tb;

    logic clk = 0, up = 1, en = 0, sat = 0, skip = 0, rst_n = 0, strobe = 0;
    logic [7:0] count, word;
    logic up_first;
    integer checks = 0, failures = 0;
    integer edges = 0;

    ola_counter_model dut (.clk, .up, .en, .sat, .skip, .rst_n, .strobe, .count, .word, .up_first);

    // 240 MHz, period 4166 ps
    localparam integer PERIOD = 4166;
    always #(PERIOD/2) clk = ~clk;
    always @(posedge clk) edges = edges + 1;

    task automatic check(input logic ok, input string label);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s: count %0d word %0d", label, count, word);
        end
    endtask

    // Raise the strobe for 27 ns and return the index of the first edge after it
    task automatic pulse_strobe(output integer first_edge);
        strobe = 1;
        first_edge = edges + 1;
        #26667 strobe = 0;
    endtask

    integer start_edge, stop_edge, strobe_edge, expected, i, k;
    logic [7:0] count_at_take;

    // Record the count at every falling edge on which the word is taken
    always @(negedge clk) if (dut.tail.latch) count_at_take = count;

    initial begin
        // first count, so that the word holds something other than zero
        #3000 rst_n = 1;
        @(negedge clk) en = 1;
        #20000 pulse_strobe(start_edge);
        #100000 en = 0;
        #20000 pulse_strobe(stop_edge);
        #40000;
        check(count == stop_edge - start_edge, "first count");
        check(word == count, "stop word equals final count");
        check(up_first === 1'b1, "up_first");

        // reset, start again, first word must be zero
        rst_n = 0;
        #5000 rst_n = 1;
        check(count == 0, "asynchronous clear");
        check(word != 0, "word survives reset");
        en = 1;
        #20000 pulse_strobe(start_edge);
        #20000;
        check(word === 8'd0, "first word is zero");

        // coherent words at strobes asynchronous to the clock
        for (i = 0; i < 8; i = i + 1) begin
            #(13333 + 1777 * i) pulse_strobe(strobe_edge);
            #15000;
            check(word == count_at_take, "word equals count at the taking edge");
            check(word == strobe_edge - start_edge, "word equals edges since the start");
        end

        // six skip toggles, both levels, spaced by two 75 MHz clocks or more
        for (k = 0; k < 6; k = k + 1) begin
            #(26667 + 3001 * k) skip = ~skip;
        end
        #30000 en = 0;
        #20000 pulse_strobe(stop_edge);
        #40000;
        expected = stop_edge - start_edge - 6;
        check(count == expected[7:0], "six toggles mask six edges");
        check(word == count, "stop word after skips");

        // one toggle masks exactly one edge, also with no strobe or run change nearby
        rst_n = 0;
        #5000 rst_n = 1;
        en = 1;
        #20000 pulse_strobe(start_edge);
        #50000 skip = ~skip;
        #50000 en = 0;
        #10000 pulse_strobe(stop_edge);
        #40000;
        expected = stop_edge - start_edge - 1;
        check(count == expected[7:0], "one toggle masks one edge");

        // count down from 50 to 30, and saturate at 64
        rst_n = 0;
        #5000 rst_n = 1;
        up = 1; en = 1;
        #20000 pulse_strobe(start_edge);
        wait (count == 8'd50);
        en = 0;
        #1000 pulse_strobe(stop_edge);
        #40000;
        k = count;
        up = 0; en = 1;
        #20000 pulse_strobe(start_edge);
        wait (count == 8'd30);
        #20000;
        check(count < 30, "counts down past 30");
        en = 0;
        #1000 pulse_strobe(stop_edge);
        #40000;
        check(word == count, "down stop word");
        rst_n = 0;
        #5000 rst_n = 1;
        up = 1; en = 1; sat = 1;
        #20000 pulse_strobe(start_edge);
        #(100 * PERIOD);
        check(count == 8'd64, "saturates at 64");
        en = 0;
        #1000 pulse_strobe(stop_edge);
        #40000;
        check(word == 8'd64 && word[6], "saturated word and its w6");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
