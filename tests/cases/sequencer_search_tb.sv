// Sequencer search and fixed-phase testbench
`timescale 1ps/1ps

module sequencer_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mode = 1'b1;
    logic [4:0] phase_test = 5'd4;
    logic       trim_load = 1'b0;
    logic [5:0] trim_code = 6'd0;
    logic [7:0] word;
    logic       drive, up, en, sat, skip, window, cnt_rst_n, strobe, half, trim_error, busy;
    logic [5:0] idac;
    logic [14:0] fine = '0;

    integer checks = 0;
    integer failures = 0;

    // CCO frequency in MHz against code, set per case
    real base_mhz = 90.0;
    real step_mhz = 2.3;
    real cco_mhz = 100.0;

    ola_sequencer dut (.*);

    always #6667 clk = ~clk;

    // Run a behavioural CCO into the counter's cycle-true model
    logic       cco = 1'b0;
    logic [7:0] count;

    always @(*) cco_mhz = base_mhz + step_mhz * (idac + 0.5 * half);

    initial forever #(500000.0 / (cco_mhz > 1.0 ? cco_mhz : 1.0)) cco = ~cco;

    ola_counter_model counter (
        .clk      (cco),
        .up       (up),
        .en       (en),
        .sat      (sat),
        .skip     (skip),
        .rst_n    (cnt_rst_n),
        .strobe   (strobe),
        .count    (count),
        .word     (word),
        .up_first ()
    );

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end else begin
            $display("ok   %s", what);
        end
    endtask

    // Count clocks of each reference level during a counting frame
    integer up_clocks, down_clocks, frame_clocks, window_misses, fine_reads, since_change;
    logic [14:0] fine_code;
    logic   last_up = 1'b0;
    logic   last_strobe;

    task automatic run_search(input real base, input real step, output logic [5:0] code);
        base_mhz = base;
        step_mhz = step;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        start = 1'b1;
        @(posedge half);
        code = idac;
    endtask

    logic [5:0] code;
    real        expected;
    integer     best;
    integer     lowest;
    integer     stored_clocks;
    bit         searched = 0;

    initial begin
        // Search lands on the largest code below 150 MHz, within a count of the threshold
        // A trial that counts 64 edges in 32 clocks reads fast, and edge counting is exact only
        // to one count, so codes from 63 counts (147.7 MHz) to one above 150 MHz may be found.
        run_search(90.0, 2.3, code);
        best = 0;
        lowest = 0;
        for (int c = 0; c < 64; c++) begin
            if (90.0 + 2.3 * c < 150.0) best = c;
            if ((90.0 + 2.3 * c) * 32.0 / 75.0 < 63.0) lowest = c;
        end
        check(code >= lowest && code <= best + 1,
              $sformatf("search code %0d within %0d to %0d", code, lowest, best + 1));
        check(!trim_error, "no trim error in range");
        check(half, "half cell on after search");
        check(!sat, "saturation off after search");

        // Fixed phase: 32 up and 32 down clocks between the strobes that start and stop the count
        @(posedge en);
        @(posedge strobe);
        up_clocks = 0;
        down_clocks = 0;
        window_misses = 0;
        fine_reads = 0;
        since_change = 100;
        last_strobe = 1'b1;
        for (int i = 0; i < 256; i++) begin
            @(negedge clk);
            if (up) up_clocks++; else down_clocks++;
            if (up != last_up && !window) window_misses++;

            // Settle a new capture code two clocks after each change, and read it back
            if (up != last_up) since_change = 0; else since_change++;
            if (since_change == 0) fine = ~fine;
            if (since_change == 2) begin
                fine_code = $urandom;
                fine = fine_code;
            end
            if (since_change == 6 && dut.fine_held == fine_code && window) fine_reads++;

            last_up = up;
            if (strobe && !last_strobe && i % 64 != 0) check(0, $sformatf("strobe rose at clock %0d of the count", i));
            last_strobe = strobe;
        end
        @(negedge clk);
        check(strobe && !en, "count stopped by a strobe with en low after 256 clocks");
        check(up_clocks == 128 && down_clocks == 128,
              $sformatf("balanced reference, up %0d down %0d", up_clocks, down_clocks));
        check(window_misses == 0, $sformatf("%0d direction changes outside the window", window_misses));
        check(fine_reads == 8, $sformatf("capture code registered after %0d of 8 changes", fine_reads));
        check(!skip, "skip held low in the fixed-phase test");

        // Word registered after the stopping strobe equals the counter's total
        repeat (14) @(posedge clk);
        check(dut.word_held == count && word == count,
              $sformatf("registered word %0d, counter %0d", dut.word_held, count));

        // Reset released while held
        @(posedge cnt_rst_n);
        check(!en, "counter released while held");

        // Fast CCO at every code: ends at code 0 with trim_error, counter saturated
        run_search(400.0, 2.0, code);
        check(code == 0, $sformatf("fast search ends at code %0d", code));
        check(trim_error, "trim error on fast CCO");

        // Slow CCO at every code: ends at code 63 with trim_error
        run_search(20.0, 1.0, code);
        check(code == 63, $sformatf("slow search ends at code %0d", code));
        check(trim_error, "trim error on slow CCO");

        // Stored code: no search, the code and half cell at once, the test after one frame
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(posedge clk);
        trim_code = 6'd37;
        trim_load = 1'b1;
        rst_n = 1'b1;
        start = 1'b1;
        @(posedge busy);
        @(negedge clk);
        check(idac == 6'd37 && half && !trim_error, $sformatf("stored code %0d and half cell at start", idac));
        stored_clocks = 0;
        while (!en) begin
            @(negedge clk);
            stored_clocks++;
            if (sat || dut.state == 3'd2) searched = 1;
        end
        check(!searched, "no search with a stored code");
        check(stored_clocks == 64, $sformatf("test starts %0d clocks after a stored code, not 64", stored_clocks));
        check(idac == 6'd37, "stored code held in the test");
        trim_load = 1'b0;

        // Trim only: sequencer goes idle after the settle frames
        mode = 1'b0;
        start = 1'b0;
        run_search(90.0, 2.3, code);
        start = 1'b0;
        repeat (200) @(posedge clk);
        check(!busy && !en, "trim-only conversion ends idle");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Check saturation during the fast search, and the window's absence in the search
    always @(posedge cco) if (sat && count > 8'd64) begin
        failures = failures + 1;
        $display("FAIL counter passed 64 with saturation on");
    end

    always @(posedge clk) if (dut.state == 3'd2 && (window || skip)) begin
        failures = failures + 1;
        $display("FAIL window or skip raised in the search");
    end

    initial begin
        #40000000000;
        $display("FAIL time-out");
        $display("failures = 1");
        $finish;
    end

endmodule
