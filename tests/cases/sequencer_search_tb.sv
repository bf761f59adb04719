// Sequencer search and fixed-phase testbench
`timescale 1ps/1ps

module sequencer_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mode = 1'b1;
    logic [4:0] phase_test = 5'd4;
    logic       msb;
    logic       drive, up, en, sat, cnt_rst_n, strobe, half, trim_error, busy;
    logic [5:0] idac;

    integer checks = 0;
    integer failures = 0;

    // CCO frequency in MHz against code, set per case
    real base_mhz = 90.0;
    real step_mhz = 2.3;
    real cco_mhz = 100.0;

    ola_sequencer dut (.*);

    always #6667 clk = ~clk;

    // Behavioural CCO and counter, counting edges as the transistors do
    logic       cco = 1'b0;
    logic       up_s1, up_s2, en_s1, en_s2;
    logic [6:0] count;
    logic       latched;

    always @(*) cco_mhz = base_mhz + step_mhz * (idac + 0.5 * half);

    initial forever #(500000.0 / (cco_mhz > 1.0 ? cco_mhz : 1.0)) cco = ~cco;

    always @(posedge cco or negedge cnt_rst_n) begin
        if (!cnt_rst_n) begin
            {up_s1, up_s2, en_s1, en_s2} <= '0;
            count <= '0;
        end else begin
            up_s1 <= up;
            up_s2 <= up_s1;
            en_s1 <= en;
            en_s2 <= en_s1;
            if (en_s2 && !(sat && count[6])) count <= up_s2 ? count + 7'd1 : count - 7'd1;
        end
    end

    always @(posedge strobe) latched <= count[6];
    assign msb = latched;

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
    integer up_clocks, down_clocks, frame_clocks;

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

    initial begin
        latched = 1'b0;

        // Search lands on the largest code below 150 MHz
        run_search(90.0, 2.3, code);
        best = 0;
        for (int c = 0; c < 64; c++) if (90.0 + 2.3 * c < 150.0) best = c;
        check(code == best || code == best + 1, $sformatf("search code %0d against %0d", code, best));
        check(!trim_error, "no trim error in range");
        check(half, "half cell on after search");
        check(!sat, "saturation off after search");

        // Fixed phase: 32 up and 32 down clocks in every counting frame
        @(posedge en);
        up_clocks = 0;
        down_clocks = 0;
        for (int i = 0; i < 256; i++) begin
            @(negedge clk);
            if (!en) begin
                check(0, "en fell inside the four frames");
                break;
            end
            if (up) up_clocks++; else down_clocks++;
        end
        @(negedge clk);
        check(!en, "en low after 256 clocks");
        check(up_clocks == 128 && down_clocks == 128,
              $sformatf("balanced reference, up %0d down %0d", up_clocks, down_clocks));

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

    // Saturation check during the fast search
    always @(posedge cco) if (sat && count > 7'd64) begin
        failures = failures + 1;
        $display("FAIL counter passed 64 with saturation on");
    end

    initial begin
        #40000000000;
        $display("FAIL time-out");
        $display("failures = 1");
        $finish;
    end

endmodule
