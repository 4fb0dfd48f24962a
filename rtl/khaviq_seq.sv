// Khaviq wake-up sequencer

`timescale 1ns / 1ps

module khaviq_seq #(
    parameter int HOLD   = 40,
    parameter int SETTLE = 19  // 3.46 us release recovery at ss_cold, plus room for the resistor factor
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] code,
    output logic       en,
    output logic [7:0] sw,
    output logic       ready
);

    localparam int LAST  = HOLD + SETTLE;
    localparam int WIDTH = (LAST > 0) ? $clog2(LAST + 1) : 1;

    logic             sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             hold_done;
    logic             settle_done;

    // Advance the count while en is high, up to the last cycle
    always_comb begin
        count_next = count;
        if (en && count != WIDTH'(LAST))
            count_next = count + 1'b1;
    end

    // Decode the state after this edge
    assign hold_done   = sync && count_next >= WIDTH'(HOLD);
    assign settle_done = sync && count_next >= WIDTH'(LAST);

    // Synchronise the release of pd
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync <= 1'b0;
            en   <= 1'b0;
        end else begin
            sync <= 1'b1;
            en   <= sync;
        end
    end

    // Store the count
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            count <= '0;
        else
            count <= count_next;
    end

    // Register the switch enables
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            sw <= '0;
        else
            sw <= hold_done ? code : '0;
    end

    // Raise ready after the settle count
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            ready <= 1'b0;
        else if (settle_done)
            ready <= 1'b1;
    end

endmodule
