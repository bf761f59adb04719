// Cycle-true model of ola_counter
`timescale 1ps/1ps

module ola_counter_model (
    input  logic       clk,
    input  logic       up,
    input  logic       en,
    input  logic       sat,
    input  logic       rst_n,
    input  logic       strobe,
    output logic [6:0] count,
    output logic       msb
);

    logic up_first, up_sync, en_first, en_sync;
    logic count_enable;

    // Synchronise direction and enable, cleared with the counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_first <= 1'b0;
            up_sync  <= 1'b0;
            en_first <= 1'b0;
            en_sync  <= 1'b0;
        end else begin
            up_first <= up;
            up_sync  <= up_first;
            en_first <= en;
            en_sync  <= en_first;
        end
    end

    // Count, stopping at 64 while sat is high
    assign count_enable = en_sync && !(sat && count[6]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (count_enable)
            count <= up_sync ? count + 7'd1 : count - 7'd1;
    end

    // Latch the MSB on the strobe, with no reset
    always_ff @(posedge strobe) msb <= count[6];

endmodule
