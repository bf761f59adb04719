// Cycle-true model of ola_counter
`timescale 1ps/1ps

module ola_counter_model (
    input  logic       clk,
    input  logic       up,
    input  logic       en,
    input  logic       sat,
    input  logic       skip,
    input  logic       rst_n,
    input  logic       strobe,
    output logic [7:0] count,
    output logic [7:0] word,
    output logic       up_first,
    output logic       count_enable,
    output logic       up_sync
);

    // Take the direction in the first synchroniser flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) up_first <= 1'b0;
        else        up_first <= up;
    end

    ola_counter_model_tail tail (.*);

endmodule

// Counter model behind the first direction flop
// The whole-circuit bench keeps that flop on transistors and feeds its output here.
module ola_counter_model_tail (
    input  logic       clk,
    input  logic       up_first,
    input  logic       en,
    input  logic       sat,
    input  logic       skip,
    input  logic       rst_n,
    input  logic       strobe,
    output logic [7:0] count,
    output logic [7:0] word,
    output logic       count_enable,
    output logic       up_sync
);

    logic up_held;
    logic strobe_first, strobe_sync, strobe_delayed;
    logic skip_first, skip_sync, skip_delayed;
    logic take, mask, run, latch;

    // Hold the first flop's output from the falling edge
    // Behind bridges, the transistor flop's output changes a clock-to-Q after the same rising
    // edge that the second flop samples on, and d_cosim can deliver the two events in either
    // order. Half a cycle later the output is settled, and the second flop gets the same value.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) up_held <= 1'b0;
        else        up_held <= up_first;
    end

    // Synchronise the controls, cleared with the counter
    // The enable is read only at take, and the sequencer holds it steady around the strobe.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sync        <= 1'b0;
            strobe_first   <= 1'b0;
            strobe_sync    <= 1'b0;
            strobe_delayed <= 1'b0;
            skip_first     <= 1'b0;
            skip_sync      <= 1'b0;
            skip_delayed   <= 1'b0;
        end else begin
            up_sync        <= up_held;
            strobe_first   <= strobe;
            strobe_sync    <= strobe_first;
            strobe_delayed <= strobe_sync;
            skip_first     <= skip;
            skip_sync      <= skip_first;
            skip_delayed   <= skip_sync;
        end
    end

    // Take one cycle after the strobe rises and mask one edge after each skip change
    assign take = strobe_sync && !strobe_delayed;
    assign mask = skip_sync ^ skip_delayed;

    // Load run from the enable and open the word latch at the edge that ends take
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run   <= 1'b0;
            latch <= 1'b0;
        end else begin
            if (take) run <= en;
            latch <= take;
        end
    end

    // Count, stopping at 64 while sat is high
    assign count_enable = run && !(sat && count[6]) && !mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (count_enable)
            count <= up_sync ? count + 8'd1 : count - 8'd1;
    end

    // Take the word on the falling edge, with no reset
    always_ff @(negedge clk) begin
        if (latch) word <= count;
    end

endmodule
