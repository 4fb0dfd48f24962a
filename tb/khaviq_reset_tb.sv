// Khaviq sequencer reset test

`timescale 1ns / 1ps

module khaviq_reset_tb;

    localparam real PERIOD_NS   = 250.0;
    localparam real PD_HIGH_NS  = 1060.0;
    localparam real CLOCK_ON_NS = 3700.0;
    localparam real RELEASE_NS  = 6125.0;
    localparam int  HOLD = 40, SETTLE = 19, STEP = 20;
    localparam int  CHANGE_EDGE = 2 + HOLD + SETTLE + STEP;
    localparam int  LAST_EDGE   = CHANGE_EDGE + STEP + 10;
    localparam int  RUN = 0, STOPPED = 1, LOW = 2, CASES = 3;

    real        vdda, vccd, iref;
    real        iout [0:CASES-1];
    logic       ready [0:CASES-1];
    logic       pd [0:CASES-1];
    logic [7:0] code;
    logic       clk, clock_on;
    wire        clk_stopped = clk & clock_on;

    // One model powered up each way
    khaviq_dac_model run_dut (
        .vdda (vdda), .vssa (0.0), .vccd (vccd), .vssd (0.0), .iref (iref), .iout (iout[RUN]),
        .clk (clk), .pd (pd[RUN]), .code (code), .ready (ready[RUN])
    );

    khaviq_dac_model stopped_dut (
        .vdda (vdda), .vssa (0.0), .vccd (vccd), .vssd (0.0), .iref (iref), .iout (iout[STOPPED]),
        .clk (clk_stopped), .pd (pd[STOPPED]), .code (code), .ready (ready[STOPPED])
    );

    khaviq_dac_model low_dut (
        .vdda (vdda), .vssa (0.0), .vccd (vccd), .vssd (0.0), .iref (iref), .iout (iout[LOW]),
        .clk (clk), .pd (pd[LOW]), .code (code), .ready (ready[LOW])
    );

    // Supply, reference and clock
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 0.99206e-6;
        clk = 1;
        clock_on = 0;
    end
    always #(PERIOD_NS / 2) clk = ~clk;

    // Ramp vccd from 0 V over the supply ramp, so that the power-on reset holds every model
    // The model's analog side is solved at one vdda, so vdda stands at its value from the start.
    initial begin
        vccd = 0.0;
        for (int point = 1; point <= 100; point++) begin
            #(PD_HIGH_NS / 100);
            vccd = 1.8 * point / 100;
        end
    end

    // Unknowns seen on each model
    int    unknowns [0:CASES-1];
    int    samples [0:CASES-1];
    string first_unknown [0:CASES-1];
    string case_name [0:CASES-1];
    string phase;
    bit    counting;
    bit    finished;
    int    edges;

    task automatic tally(input int which, input string where, input logic en, input logic [7:0] sw,
                         input logic sequencer_ready, input logic port_ready, input real current);
        int found;
        found = 0;
        if ($isunknown(en)) found++;
        if ($isunknown(sw)) found++;
        if ($isunknown(sequencer_ready)) found++;
        if ($isunknown(port_ready)) found++;
        if (current != current) found++;
        if (found > 0 && unknowns[which] == 0)
            first_unknown[which] = $sformatf("first at %.1f ns (%s, %s): en %b sw %b ready %b %b iout %g",
                                             $realtime, phase, where, en, sw, sequencer_ready, port_ready,
                                             current);
        unknowns[which] += found;
        samples[which]++;
    endtask

    task automatic tally_all(input string where);
        tally(RUN, where, run_dut.sequencer.en, run_dut.sequencer.sw, run_dut.sequencer.ready,
              ready[RUN], iout[RUN]);
        tally(STOPPED, where, stopped_dut.sequencer.en, stopped_dut.sequencer.sw,
              stopped_dut.sequencer.ready, ready[STOPPED], iout[STOPPED]);
        tally(LOW, where, low_dut.sequencer.en, low_dut.sequencer.sw, low_dut.sequencer.ready,
              ready[LOW], iout[LOW]);
    endtask

    // Count at every rising edge of each clock, once the supply ramp is over
    always @(posedge clk) begin
        #1;
        if (counting) begin
            tally(RUN, "edge", run_dut.sequencer.en, run_dut.sequencer.sw, run_dut.sequencer.ready,
                  ready[RUN], iout[RUN]);
            tally(LOW, "edge", low_dut.sequencer.en, low_dut.sequencer.sw, low_dut.sequencer.ready,
                  ready[LOW], iout[LOW]);
        end
    end

    always @(posedge clk_stopped) begin
        #1;
        if (counting)
            tally(STOPPED, "edge", stopped_dut.sequencer.en, stopped_dut.sequencer.sw,
                  stopped_dut.sequencer.ready, ready[STOPPED], iout[STOPPED]);
    end

    // Count edges after the release for the stimulus
    always @(posedge clk) if (pd[RUN] === 1'b0) edges++;

    task automatic end_phase;
        tally_all("end of phase");
        $display("reset: end of %s at %.0f ns: unknowns %0d, %0d, %0d (clock running, clock stopped, pd low)",
                 phase, $realtime, unknowns[RUN], unknowns[STOPPED], unknowns[LOW]);
    endtask

    // Ramp with pd and code unknown, then power-down, release at code 0 and one change
    initial begin
        case_name = '{"clock running", "clock stopped", "pd low"};
        for (int which = 0; which < CASES; which++) begin
            unknowns[which] = 0;
            samples[which] = 0;
            first_unknown[which] = "";
            pd[which] = 1'bx;
        end
        code = 8'bx;
        counting = 0;
        finished = 0;
        edges = 0;
        phase = "supply ramp";
        $display("reset: supply ramp with pd and code unknown");

        #(PD_HIGH_NS);
        pd[RUN] = 1;
        pd[STOPPED] = 1;
        pd[LOW] = 0;
        code = 8'd0;
        counting = 1;
        phase = "power-down, second clock stopped";
        #(CLOCK_ON_NS - PD_HIGH_NS - 10.0);
        end_phase();

        #10.0;
        clock_on = 1;
        phase = "power-down, both clocks running";
        #(RELEASE_NS - CLOCK_ON_NS - 10.0);
        end_phase();

        #10.0;
        pd[RUN] = 0;
        pd[STOPPED] = 0;
        phase = "wake-up at code 0";
        wait (edges == CHANGE_EDGE - 1);
        #(PERIOD_NS / 2 - 10.0);
        end_phase();

        #10.0;
        code = 8'd128;
        phase = "one change to code 128";
        wait (edges == LAST_EDGE);
        #(PERIOD_NS / 2);
        end_phase();

        for (int which = 0; which < CASES; which++)
            if (unknowns[which] > 0)
                $display("reset: %s: %0d unknowns in %0d samples, %s", case_name[which], unknowns[which],
                         samples[which], first_unknown[which]);
            else
                $display("reset: %s: no unknowns in %0d samples", case_name[which], samples[which]);
        finished = 1;
        $display("reset_unknowns = %0d", unknowns[RUN] + unknowns[STOPPED]);
        $display("pd_low_unknowns = %0d", unknowns[LOW]);
        $finish;
    end

    // Name a run that ended early, which leaves its figures out
    final if (!finished) $display("FAIL reset: stopped before its end");

endmodule
