// Khaviq wake-up sequencer

`timescale 1ns / 1ps

module khaviq_seq #(
    parameter int HOLD   = 40,
    parameter int SETTLE = 19, // 3.46 us release recovery at ss_cold, plus room for the resistor factor
    parameter int STEP   = 20  // 3.89 us slowest code step at ss_cold, plus 25%
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       por,
    input  logic       flag,
    input  logic [7:0] code,
    output logic       en,
    output logic [7:0] sw,
    output logic       ready
);

    localparam int LAST        = HOLD + SETTLE;
    localparam int WIDTH       = (LAST > 0) ? $clog2(LAST + 1) : 1;
    localparam int QUIET_WIDTH = (STEP > 0) ? $clog2(STEP + 1) : 1;

    logic             reset;
    logic             cold;
    logic             flag_meta;
    logic             flag_sync;
    logic             regulated;
    logic             sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             hold_done;
    logic             settle_done;
    logic [7:0]       sw_next;
    logic [QUIET_WIDTH-1:0] quiet;
    logic [QUIET_WIDTH-1:0] quiet_next;

    // Reset on pd and on the power-on reset, both asynchronous
    assign reset = pd | por;

    // Mark a power-up until pd next falls
    // A wake-up after the power-on reset with pd already low has no pd edge to order iref before it,
    // so its count waits for the loop's regulation flag. A wake-up from pd keeps the fixed count,
    // with or without a clock while pd is high, because the release itself clears the mark.
    always_ff @(negedge pd or posedge por) begin
        if (por)
            cold <= 1'b1;
        else
            cold <= 1'b0;
    end

    // Synchronise the regulation flag and hold its first rise
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
            regulated <= 1'b0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
            regulated <= regulated | flag_sync;
        end
    end

    // Advance the count while en is high, up to the last cycle
    always_comb begin
        count_next = count;
        if (en && (regulated || !cold) && count != WIDTH'(LAST))
            count_next = count + 1'b1;
    end

    // Decode the state after this edge
    assign hold_done   = sync && count_next >= WIDTH'(HOLD);
    assign settle_done = sync && count_next >= WIDTH'(LAST);
    assign sw_next     = hold_done ? code : '0;

    // Count the edges since the switches last took a new code
    // quiet leaves reset at STEP and stays there until a change, so that its D input holds its reset
    // value for the first edges after the reset releases, as the flow's untimed release requires.
    always_comb begin
        if (sw_next != sw)
            quiet_next = '0;
        else if (quiet != QUIET_WIDTH'(STEP))
            quiet_next = quiet + 1'b1;
        else
            quiet_next = quiet;
    end

    // Synchronise the release of the reset
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sync <= 1'b0;
            en   <= 1'b0;
        end else begin
            sync <= 1'b1;
            en   <= sync;
        end
    end

    // Store the count
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            count <= '0;
        else
            count <= count_next;
    end

    // Register the switch enables
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            sw <= '0;
        else
            sw <= sw_next;
    end

    // Store the quiet count
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            quiet <= QUIET_WIDTH'(STEP);
        else
            quiet <= quiet_next;
    end

    // Raise ready after the settle count, and STEP edges after each new code
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            ready <= 1'b0;
        else
            ready <= settle_done && quiet_next == QUIET_WIDTH'(STEP);
    end

endmodule
