// Khaviq model at full scale

`timescale 1ns / 1ps

module khaviq_model_fs_tb;

    localparam real PERIOD_NS  = 250.0;
    localparam real RELEASE_NS = 3062.5;
    localparam real STOP_NS    = 60000.0;

    real        vdda, vccd, iref, iout;
    logic       clk, pd, ready;
    logic [7:0] code;
    real        final_current, lsb, last_outside;

    khaviq_dac_model dut (
        .vdda (vdda), .vssa (0.0), .vccd (vccd), .vssd (0.0), .iref (iref), .iout (iout),
        .clk (clk), .pd (pd), .code (code), .ready (ready)
    );

    // Supplies, reference and clock
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 1e-6;
        vccd = 1.8;
        clk = 1;
        pd = 1;
        code = 8'd255;
    end
    // Rising edges at whole periods, so that inputs changed at half periods never race them
    always #(PERIOD_NS / 2) clk = ~clk;

    // Release pd and track the last time iout was outside 1 LSB of the end value
    initial begin
        #(RELEASE_NS) pd = 0;
        #(STOP_NS - RELEASE_NS);
        final_current = iout;
        $display("model_fs_a = %.9g", final_current);
        $display("model_gbus_v = %.9g", dut.gbus_static);
        $finish;
    end

    real trace_time [0:9999];
    real trace_current [0:9999];
    int  samples = 0;
    always #10 if (!pd && samples < 10000 && $realtime > RELEASE_NS) begin
        trace_time[samples] = $realtime;
        trace_current[samples] = iout;
        samples++;
    end

    final begin
        lsb = final_current / 255.0;
        last_outside = RELEASE_NS;
        for (int i = 0; i < samples; i++)
            if (trace_current[i] > final_current + lsb || trace_current[i] < final_current - lsb)
                last_outside = trace_time[i];
        $display("model_wakeup_us = %.6g", (last_outside - RELEASE_NS) / 1000.0);
    end

endmodule
