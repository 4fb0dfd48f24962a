// Khaviq model through the dac bench's sequence

`timescale 1ns / 1ps

module khaviq_model_dac_tb;

    localparam real PERIOD_NS = 250.0;
    localparam real WAKE_NS   = 3062.5;
    localparam real FIRST_NS  = 20625.0;
    localparam real HOLD_NS   = 7000.0;
    localparam int  CODES     = 6;

    real        vdda, iref, iout;
    logic       clk, pd, ready;
    logic [7:0] code;
    int         wave;
    string      wave_path;
    logic [7:0] sequence_codes [0:CODES-1] = '{8'd255, 8'd0, 8'd127, 8'd128, 8'd63, 8'd192};

    khaviq_dac_model dut (
        .vdda (vdda), .vssa (0.0), .vccd (1.8), .vssd (0.0), .iref (iref), .iout (iout),
        .clk (clk), .pd (pd), .code (code), .ready (ready)
    );

    // Supply, reference and clock
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 1e-6;
        if (!$value$plusargs("wave=%s", wave_path)) wave_path = "model_wave.txt";
        clk = 1;
        pd = 1;
        code = sequence_codes[0];
    end
    // Rising edges at whole periods, so that inputs changed at half periods never race them
    always #(PERIOD_NS / 2) clk = ~clk;

    // Release pd, then step through the codes
    initial begin
        #(WAKE_NS) pd = 0;
        #(FIRST_NS - WAKE_NS);
        for (int index = 1; index < CODES; index++) begin
            code = sequence_codes[index];
            #(HOLD_NS);
        end
        $fclose(wave);
        $finish;
    end

    // Write the columns the dac bench writes
    // The model has no supply current, so isupply repeats iout and the supply figures mean nothing.
    initial begin
        wave = $fopen(wave_path, "w");
        $fwrite(wave, "time pd ready sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 iout gbus isupply vsupply\n");
        #1;
        forever begin
            $fwrite(wave, "%.9e %g %g", $realtime * 1e-9, pd * vdda, ready * vdda);
            for (int bit_index = 0; bit_index < 8; bit_index++)
                $fwrite(wave, " %g", dut.sw[bit_index] * vdda);
            $fwrite(wave, " %.9e %.6f %.9e %g\n", iout, dut.gbus, iout, vdda);
            #10;
        end
    end

endmodule
