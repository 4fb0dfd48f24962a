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
    localparam int  CODES      = 8;
    localparam int  MAX_STEPS  = 65536;
    localparam int  MAX_TRACE  = 5000;

    real        vdda, iref, iout, lsb, final_current, last_outside, released, error;
    real        ready_at, deviation;
    logic       clk, pd, ready;
    logic [7:0] code;
    int         rows;
    string      mode, path;
    logic [7:0] sequence_codes [0:CODES-1] = '{8'd255, 8'd0, 8'd255, 8'd127, 8'd128, 8'd127, 8'd64, 8'd191};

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
                while ($realtime < FIRST_NS + (CODES - 1) * HOLD_NS + PERIOD_NS) begin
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

    // Static solution alone, for parameter files without the loop and switching entries
    task automatic static_solution;
        #1;
        $display("model_fs_a = %.9g", dut.settled_current(8'd255));
        $display("model_gbus_v = %.9g", dut.gbus_static);
    endtask

    // Gain from gbus to iout at a code, at the loop's solution, in LSB per volt
    function automatic real lsb_per_volt(input logic [7:0] value);
        return (dut.units_current(value, dut.gbus_static - 1e-3, 0.5)
                - dut.units_current(value, dut.gbus_static + 1e-3, 0.5)) / 2e-3 / lsb;
    endfunction

    // Trace iout until the switches have finished turning, the loop is within settled_lsb of the
    // code's settled current and the output node's charging current is below settled_lsb, then
    // settle both
    // Once the switches stop, the loop's distance from its solution, with its rate over its natural
    // frequency, and the output node's charging current can only shrink, so iout never again strays
    // further than the check found. The check runs every 100 ns, which only lengthens a hold.
    real gain, settled_lsb;
    real trace [0:MAX_TRACE-1];
    task automatic hold_settled(output int held, output bit settled);
        settled = 0;
        trace[0] = iout;
        held = 1;
        while (held < MAX_TRACE && !settled) begin
            #10;
            trace[held] = iout;
            held++;
            if (held % 10 == 0)
                settled = dut.moving == 0 && dut.en && dut.sw === code
                          && gain * dut.loop_distance() < settled_lsb
                          && dut.output_imbalance() < settled_lsb * lsb;
        end
        dut.settle_loop();
    endtask

    // Step from each code of a list to the next, each step from the settled state of the one before
    // Each record gives the time from the switch edge to the last entry into 1 LSB of the new code's
    // settled iout, the highest iout over the settled full scale, and the area of iout above the
    // higher and below the lower of the two settled currents.
    task automatic code_steps;
        int         fd, count, value, steps, held, last_outside, failures;
        int         list [0:MAX_STEPS];
        bit         settled;
        real        full, start_current, higher, lower, peak, area, edge_time;
        logic [7:0] from_code, to_code, changed;
        string      list_path;
        if (!$value$plusargs("codes=%s", list_path)) begin
            $display("search_error: no +codes=FILE given");
            return;
        end
        fd = $fopen(list_path, "r");
        if (fd == 0) begin
            $display("search_error: code list '%s' can't be opened", list_path);
            return;
        end
        steps = 0;
        while ($fscanf(fd, "%d", value) == 1) begin
            if (value < 0 || value > 255 || steps > MAX_STEPS) begin
                $display("search_error: entry %0d of '%s' is not a code or is one too many", steps, list_path);
                return;
            end
            list[steps] = value;
            steps++;
        end
        $fclose(fd);
        if (steps < 2) begin
            $display("search_error: '%s' holds %0d codes, and a step needs two", list_path, steps);
            return;
        end

        // Take full scale from the loop's solution once the model has loaded
        #1;
        full = dut.settled_current(8'd255);
        lsb = full / 255.0;
        $fwrite(rows, "from to settle_us peak_ratio glitch_lsb_us\n");

        // Wake up at the first code
        code = list[0];
        gain = lsb_per_volt(code);
        // The sequencer passes the code at the end of its hold, so wait for ready before judging
        #(PERIOD_NS * 2.5 - 1.0) pd = 0;
        count = 0;
        while (!ready && count < MAX_TRACE) begin
            #10;
            count++;
        end
        hold_settled(held, settled);
        if (!ready || !settled || dut.sw !== code) begin
            $display("search_error: no settled wake-up at code %0d", list[0]);
            return;
        end
        start_current = iout;

        failures = 0;
        for (int index = 1; index < steps; index++) begin
            from_code = list[index - 1];
            to_code = list[index];
            changed = from_code ^ to_code;
            if (changed == 0) begin
                $display("search_error: step %0d repeats code %0d", index, to_code);
                return;
            end

            // Change the code between edges and wait for the switches to take it
            // Samples fall 5 ns after each step of the model, so the first one after the edge is 5 ns
            // after it.
            code = to_code;
            gain = lsb_per_volt(code);
            count = 0;
            while (dut.sw !== to_code && count < 100) begin
                #10;
                count++;
            end
            for (int k = 0; k < 8; k++) if (changed[k]) edge_time = dut.edge_at[k];
            if (dut.sw !== to_code || $realtime != edge_time + 5.0) begin
                $display("search_error: the switches took code %0d at %g ns, not as expected", to_code,
                         edge_time);
                return;
            end

            hold_settled(held, settled);
            if (!settled) begin
                $display("search_error: step %0d to %0d not settled after %0d ns", from_code, to_code,
                         held * 10);
                failures++;
            end

            // Measure against the settled currents of both codes
            higher = (iout > start_current) ? iout : start_current;
            lower = (iout > start_current) ? start_current : iout;
            peak = 0.0;
            area = 0.0;
            last_outside = -1;
            for (int sample = 0; sample < held; sample++) begin
                if (trace[sample] > peak) peak = trace[sample];
                if (trace[sample] > higher) area += trace[sample] - higher;
                if (trace[sample] < lower) area += lower - trace[sample];
                if (trace[sample] > iout + lsb || trace[sample] < iout - lsb) last_outside = sample;
            end
            $fwrite(rows, "%0d %0d %.2f %.6f %.6g\n", from_code, to_code, (last_outside + 1) * 0.01,
                    peak / full, area / lsb * 0.01);
            start_current = iout;
        end
        $display("search_steps = %0d", steps - 1);
        $display("search_unsettled = %0d", failures);
    endtask

    // Set the supply, reference and clock, then run the mode asked for
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 1e-6;
        if (!$value$plusargs("mode=%s", mode)) mode = "fullscale";
        if (!$value$plusargs("out=%s", path)) path = "model_out.txt";
        if (!$value$plusargs("settled_lsb=%f", settled_lsb)) settled_lsb = 0.05;
        clk = 1;
        pd = 1;
        code = (mode == "fullscale" || mode == "dac") ? 8'd255 : 8'd0;
        if (mode != "fullscale" && mode != "static") rows = $fopen(path, "w");

        if (mode == "fullscale") fullscale();
        else if (mode == "static") static_solution();
        else if (mode == "steps") code_steps();
        else if (mode == "dac") code_sequence();
        else if (mode == "transfer") begin
            #(PERIOD_NS * 2.5);
            transfer();
        end else if (mode == "wakeup") begin
            #(PERIOD_NS * 2.5);
            wakeup();
        end else $display("model_error: unknown mode '%s'", mode);

        if (mode != "fullscale" && mode != "static") $fclose(rows);
        $finish;
    end

endmodule
