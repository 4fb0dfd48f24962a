// Khaviq model testbench

`timescale 1ns / 1ps

module khaviq_model_tb;

    localparam real PERIOD_NS  = 250.0;
    localparam real RELEASE_NS = 3062.5;
    localparam real FIRST_NS   = 20625.0;
    localparam real HOLD_NS    = 7000.0;
    localparam real STOP_NS    = 60000.0;
    localparam real AFTER_NS   = 1000.0;
    localparam real WAKE_NS    = 40000.0;
    localparam int  CODES      = 6;

    real        vdda, iref, iout, lsb, final_current, last_outside, released, error;
    real        ready_at, deviation;
    logic       clk, pd, ready;
    logic [7:0] code;
    int         rows;
    string      mode, path;
    logic [7:0] sequence_codes [0:CODES-1] = '{8'd255, 8'd0, 8'd127, 8'd128, 8'd63, 8'd192};

    khaviq_dac_model dut (
        .vdda (vdda), .vssa (0.0), .vccd (1.8), .vssd (0.0), .iref (iref), .iout (iout),
        .clk (clk), .pd (pd), .code (code), .ready (ready)
    );

    // Rising edges at whole periods, so that inputs changed at half periods never race them
    always #(PERIOD_NS / 2) clk = ~clk;

    // Wait for ready, with a bound
    task automatic wait_ready(output bit found);
        found = 0;
        for (int cycle = 0; cycle < 200 && !found; cycle++) begin
            #(PERIOD_NS);
            found = ready;
        end
    endtask

    // Wake up at code 255 and track the last exit of iout from 1 LSB of its end value
    task automatic fullscale;
        real trace_time [0:9999];
        real trace_current [0:9999];
        int  samples;
        samples = 0;
        #(RELEASE_NS - 10.0);
        $display("model_ipd_a = %.6g", dut.supply);
        #10 pd = 0;
        while ($realtime < STOP_NS) begin
            #10;
            if (samples < 10000) begin
                trace_time[samples] = $realtime;
                trace_current[samples] = iout;
                samples++;
            end
        end
        final_current = iout;
        lsb = final_current / 255.0;
        last_outside = RELEASE_NS;
        for (int i = 0; i < samples; i++)
            if (trace_current[i] > final_current + lsb || trace_current[i] < final_current - lsb)
                last_outside = trace_time[i];
        $display("model_fs_a = %.9g", final_current);
        $display("model_gbus_v = %.9g", dut.gbus_static);
        $display("model_iq_a = %.6g", dut.supply);
        $display("model_wakeup_us = %.6g", (last_outside - RELEASE_NS) / 1000.0);
    endtask

    // Run the dac bench's sequence and write its columns
    task automatic code_sequence;
        $fwrite(rows, "time pd ready sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 iout gbus isupply vsupply\n");
        fork
            begin
                #(RELEASE_NS) pd = 0;
                #(FIRST_NS - RELEASE_NS);
                for (int index = 1; index < CODES; index++) begin
                    code = sequence_codes[index];
                    #(HOLD_NS);
                end
            end
            begin
                #1;
                while ($realtime < FIRST_NS + (CODES - 1) * HOLD_NS) begin
                    $fwrite(rows, "%.9e %g %g", $realtime * 1e-9, pd * vdda, ready * vdda);
                    for (int bit_index = 0; bit_index < 8; bit_index++)
                        $fwrite(rows, " %g", dut.sw[bit_index] * vdda);
                    $fwrite(rows, " %.9e %.6f %.9e %g\n", iout, dut.gbus, iout + dut.supply, vdda);
                    #10;
                end
            end
        join
    endtask

    // Step through every code, sampling iout 1 us after ready
    task automatic transfer;
        bit found;
        $fwrite(rows, "code iout_a settled_a ready_error_lsb\n");
        pd = 0;
        wait_ready(found);
        lsb = dut.settled_current(8'd255) / 255.0;
        for (int value = 0; value < 256; value++) begin
            code = value[7:0];
            #(PERIOD_NS);
            if (value > 0 && ready) $display("sweep_error: ready high one cycle after code %0d", value);
            wait_ready(found);
            if (!found) $display("sweep_error: no ready after code %0d", value);
            error = (iout - dut.settled_current(code)) / lsb;
            #(AFTER_NS);
            $fwrite(rows, "%0d %.9e %.9e %.6f\n", value, iout, dut.settled_current(code), error);
        end
    endtask

    // Wake up at every code
    task automatic wakeup;
        $fwrite(rows, "code wakeup_us ready_us ready_error_lsb\n");
        lsb = dut.settled_current(8'd255) / 255.0;
        for (int value = 0; value < 256; value++) begin
            code = value[7:0];
            pd = 1;
            #(PERIOD_NS * 8);
            pd = 0;
            released = $realtime;
            final_current = dut.settled_current(code);
            last_outside = released;
            ready_at = -1.0;
            error = 0.0;
            for (int step = 0; step < WAKE_NS / 10; step++) begin
                #10;
                deviation = (iout - final_current) / lsb;
                if (deviation > 1.0 || deviation < -1.0) last_outside = $realtime;
                if (ready && ready_at < 0.0) ready_at = $realtime;
                if (ready_at >= 0.0 && deviation * deviation > error * error) error = deviation;
            end
            if (ready_at < 0.0) $display("sweep_error: no ready in the wake-up at code %0d", value);
            $fwrite(rows, "%0d %.6f %.6f %.6f\n", value, (last_outside - released) / 1000.0,
                    (ready_at - released) / 1000.0, error);
        end
    endtask

    // Set the supply, reference and clock, then run the mode asked for
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 1e-6;
        if (!$value$plusargs("mode=%s", mode)) mode = "fullscale";
        if (!$value$plusargs("out=%s", path)) path = "model_out.txt";
        clk = 1;
        pd = 1;
        code = (mode == "fullscale" || mode == "dac") ? 8'd255 : 8'd0;
        if (mode != "fullscale") rows = $fopen(path, "w");

        if (mode == "fullscale") fullscale();
        else if (mode == "dac") code_sequence();
        else if (mode == "transfer") begin
            #(PERIOD_NS * 2.5);
            transfer();
        end else if (mode == "wakeup") begin
            #(PERIOD_NS * 2.5);
            wakeup();
        end else $display("model_error: unknown mode '%s'", mode);

        if (mode != "fullscale") $fclose(rows);
        $finish;
    end

endmodule
