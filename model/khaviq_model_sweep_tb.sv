// Khaviq model over every code

`timescale 1ns / 1ps

module khaviq_model_sweep_tb;

    localparam real PERIOD_NS = 250.0;
    localparam real AFTER_NS  = 1000.0;
    localparam real WAKE_NS   = 40000.0;

    real        vdda, iref, iout, lsb, final_current, last_outside, released, error;
    real        ready_at, deviation;
    logic       clk, pd, ready;
    logic [7:0] code;
    int         rows;
    string      mode, path;

    khaviq_dac_model dut (
        .vdda (vdda), .vssa (0.0), .vccd (1.8), .vssd (0.0), .iref (iref), .iout (iout),
        .clk (clk), .pd (pd), .code (code), .ready (ready)
    );

    // Supply, reference and clock
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 1e-6;
        if (!$value$plusargs("mode=%s", mode)) mode = "transfer";
        if (!$value$plusargs("out=%s", path)) path = "sweep.txt";
        clk = 1;
        pd = 1;
        code = 8'd0;
    end

    // Rising edges at whole periods, inputs changed at half periods
    always #(PERIOD_NS / 2) clk = ~clk;

    // Wait for ready, with a bound
    task automatic wait_ready(output bit found);
        found = 0;
        for (int cycle = 0; cycle < 200 && !found; cycle++) begin
            #(PERIOD_NS);
            found = ready;
        end
    endtask

    // Step through the codes, or wake up at each
    initial begin
        bit found;
        rows = $fopen(path, "w");
        #(PERIOD_NS * 2.5);
        if (mode == "transfer") begin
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
        end else begin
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
        end
        $fclose(rows);
        $finish;
    end

endmodule
