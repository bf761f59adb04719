// Counter model testbench
`timescale 1ps/1ps

module counter_model_tb;

    logic clk = 0, up = 0, en = 0, sat = 0, rst_n = 0, strobe = 0;
    logic [6:0] count;
    logic msb;
    integer checks = 0, failures = 0;

    ola_counter_model dut (.clk, .up, .en, .sat, .rst_n, .strobe, .count, .msb);

    always #2500 clk = ~clk;

    task automatic expect_count(input integer value, input string label);
        checks = checks + 1;
        if ($signed(count) !== value) begin
            failures = failures + 1;
            $display("FAIL %s: count %0d, expected %0d", label, $signed(count), value);
        end
    endtask

    task automatic edges(input integer n);
        repeat (n) @(posedge clk);
        #100;
    endtask

    initial begin
        // release while held, then count 30 up
        edges(2);
        rst_n = 1;
        @(negedge clk) begin up = 1; en = 1; end
        edges(2);
        expect_count(0, "two-edge synchroniser latency");
        edges(30);
        expect_count(30, "30 up");

        // direction change reaches the count two edges later
        @(negedge clk) up = 0;
        edges(2);
        expect_count(32, "direction after two edges");
        edges(40);
        expect_count(-8, "40 down");

        // enable off holds the count
        @(negedge clk) en = 0;
        edges(2);
        expect_count(-10, "enable after two edges");
        edges(10);
        expect_count(-10, "held");

        // clear, then saturate at 64 with sat high
        rst_n = 0;
        #100;
        expect_count(0, "asynchronous clear");
        @(negedge clk) begin rst_n = 1; up = 1; en = 1; sat = 1; end
        edges(100);
        checks = checks + 1;
        if (count !== 7'd64) begin
            failures = failures + 1;
            $display("FAIL saturation: count %0d, expected 64", count);
        end

        // MSB latch on the strobe
        strobe = 1;
        #100;
        checks = checks + 1;
        if (msb !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL msb latch: %b", msb);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
