// Khaviq wake-up sequencer

`timescale 1ns / 1ps

module khaviq_seq #(
    parameter int HOLD   = 40,
    parameter int SETTLE = 19, // 3.46 us release recovery at ss_cold, plus room for the resistor factor
    parameter int STEP   = 20  // 3.89 us slowest code step at ss_cold, plus 25%
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] code,
    output logic       en,
    output logic [7:0] sw,
    output logic       ready
);

    localparam int LAST        = HOLD + SETTLE;
    localparam int WIDTH       = (LAST > 0) ? $clog2(LAST + 1) : 1;
    localparam int QUIET_WIDTH = (STEP > 0) ? $clog2(STEP + 1) : 1;

    logic             sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             hold_done;
    logic             settle_done;
    logic [7:0]       sw_next;
    logic [QUIET_WIDTH-1:0] quiet;
    logic [QUIET_WIDTH-1:0] quiet_next;

    // Advance the count while en is high, up to the last cycle
    always_comb begin
        count_next = count;
        if (en && count != WIDTH'(LAST))
            count_next = count + 1'b1;
    end

    // Decode the state after this edge
    assign hold_done   = sync && count_next >= WIDTH'(HOLD);
    assign settle_done = sync && count_next >= WIDTH'(LAST);
    assign sw_next     = hold_done ? code : '0;

    // Count the edges since the switches last took a new code
    // quiet leaves pd at STEP and stays there until a change, so that its D input holds its reset
    // value for the first edges after pd falls, as the flow's untimed pd release requires.
    always_comb begin
        if (sw_next != sw)
            quiet_next = '0;
        else if (quiet != QUIET_WIDTH'(STEP))
            quiet_next = quiet + 1'b1;
        else
            quiet_next = quiet;
    end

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
            sw <= sw_next;
    end

    // Store the quiet count
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            quiet <= QUIET_WIDTH'(STEP);
        else
            quiet <= quiet_next;
    end

    // Raise ready after the settle count, and STEP edges after each new code
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            ready <= 1'b0;
        else
            ready <= settle_done && quiet_next == QUIET_WIDTH'(STEP);
    end

endmodule
