// Khaviq sequencer bench around the model

`timescale 1ns / 1ps

module khaviq_logic_tb;

    localparam real PERIOD_NS  = 250.0;
    localparam real HALF_NS    = 125.0;
    localparam real SAMPLE_NS  = 10.0;
    localparam real OFFSET_NS  = 7.0;
    localparam real LEAK_NS    = 50.0;
    localparam real LEAK_LSB   = 0.1;
    localparam real GAP_NS     = 2000.0;
    localparam real LIMIT_NS   = 4.0e6;
    localparam int  MAXEVENT   = 64;

    // Counts of the port table, overridden only to isolate the iout checks
    int hold, settle, step;

    real        vdda, vccd, iref, iout;
    logic       clk, pd, ready, running;
    logic [7:0] code;

    khaviq_dac_model dut (
        .vdda (vdda), .vssa (0.0), .vccd (vccd), .vssd (0.0), .iref (iref), .iout (iout),
        .clk (clk), .pd (pd), .code (code), .ready (ready)
    );

    wire       en = dut.sequencer.en;
    wire [7:0] sw = dut.sequencer.sw;

    // Supply, reference and counts
    initial begin
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.8;
        vccd = 1.8;
        if (!$value$plusargs("iref=%f", iref)) iref = 0.99206e-6;
        if (!$value$plusargs("hold=%d", hold)) hold = 40;
        if (!$value$plusargs("settle=%d", settle)) settle = 19;
        if (!$value$plusargs("step=%d", step)) step = 20;
        pd = 1;
        code = 8'd0;
        running = 1;
    end

    // Clock with rising edges at whole periods only, held low while stopped
    initial begin
        clk = 1;
        forever begin
            #(HALF_NS) clk = 0;
            #(HALF_NS) clk = running;
        end
    end

    // Reference sequencer, counted in rising edges since pd or the power-on reset fell
    // After a power-on reset with pd low (cold), the count starts two edges after the edge that
    // first sees the regulation flag, where the sequencer's synchroniser and latch hold it.
    int         edges;
    bit         expect_cold;
    int         flag_edge;
    logic       expect_en;
    logic [7:0] expect_sw;
    logic       expect_ready;
    logic [7:0] next_sw;
    bit         changed;
    int         last_change;
    real        pd_rise_at;

    initial begin
        edges = 0;
        expect_en = 0;
        expect_sw = 0;
        expect_ready = 0;
        changed = 0;
        pd_rise_at = 0.0;
        expect_cold = 1;
        flag_edge = -1;
    end

    always @(negedge pd) if (dut.por === 1'b0) expect_cold = 0;

    always @(posedge pd or posedge dut.por) begin
        edges = 0;
        expect_en = 0;
        expect_sw = 0;
        expect_ready = 0;
        changed = 0;
        pd_rise_at = $realtime;
        flag_edge = -1;
        if (dut.por === 1'b1) expect_cold = 1;
    end

    function automatic int count_start;
        if (!expect_cold) return 2;
        return (flag_edge < 0) ? 1 << 30 : flag_edge + 2;
    endfunction

    always @(posedge clk) begin
        if (pd === 1'b0 && dut.por === 1'b0) begin
            edges++;
            if (expect_cold && flag_edge < 0 && expect_en && dut.flag === 1'b1) flag_edge = edges;
            expect_en = edges >= 2;
            next_sw = (edges >= count_start() + hold) ? code : 8'd0;
            if (next_sw !== expect_sw) begin
                changed = 1;
                last_change = edges;
            end
            expect_sw = next_sw;
            expect_ready = edges >= count_start() + hold + settle && (!changed || edges - last_change >= step);
        end
    end

    // Settled current of every code, and one LSB
    real settled [0:255];
    real lsb;

    // Failure counts
    int    failures;
    int    checks;
    string case_name;
    bit    case_open;
    bit    finished;

    localparam int EN = 0, SW = 1, READY = 2, IOUT = 3, LEAK = 4, GROUPS = 5;
    int    misses [0:GROUPS-1];
    string first_miss [0:GROUPS-1];
    string group_name [0:GROUPS-1];

    // Transitions seen since pd last rose, as edge numbers
    int rise_edge [0:MAXEVENT-1];
    int fall_edge [0:MAXEVENT-1];
    int rises, falls;
    int en_edge, release_edge;
    logic ready_before;

    task automatic clear_record;
        rises = 0;
        falls = 0;
        en_edge = -1;
        release_edge = -1;
        ready_before = 0;
    endtask

    initial clear_record();
    always @(posedge pd or posedge dut.por) clear_record();

    task automatic miss(input int group, input string detail);
        if (misses[group] == 0)
            first_miss[group] = $sformatf("first at %.1f ns, edge %0d: %s", $realtime, edges, detail);
        misses[group]++;
    endtask

    // Largest iout error while ready is high
    real   worst = 0.0;
    string worst_where = "nowhere";

    // Compare every sample with the reference, and iout with the settled current
    task automatic sample;
        real error;
        if (en !== expect_en)
            miss(EN, $sformatf("en %b, expected %b", en, expect_en));
        if (sw !== expect_sw)
            miss(SW, $sformatf("sw %h, expected %h", sw, expect_sw));
        if (ready !== expect_ready)
            miss(READY, $sformatf("ready %b, expected %b", ready, expect_ready));
        if (iout != iout)
            miss(IOUT, "iout is NaN");
        else if (ready === 1'b1) begin
            if ($isunknown(sw))
                miss(IOUT, $sformatf("sw %h has no value", sw));
            else begin
                error = (iout - settled[sw]) / lsb;
                if ($abs(error) > worst) begin
                    worst = $abs(error);
                    worst_where = $sformatf("%s, edge %0d, code %0d", case_name, edges, sw);
                end
                if (error > 1.0 || error < -1.0)
                    miss(IOUT, $sformatf("code %0d, iout %.4g A, %.3f LSB from settled", sw, iout, error));
            end
        end
        // The units' own current: iout itself decays for microseconds as the output node discharges
        if (expect_en === 1'b0 && $realtime - pd_rise_at >= LEAK_NS && dut.sourced > LEAK_LSB * lsb)
            miss(LEAK, $sformatf("units source %.4g A, %.3f LSB", dut.sourced, dut.sourced / lsb));

        // Record transitions
        if (ready_before === 1'b0 && ready === 1'b1 && rises < MAXEVENT) begin
            rise_edge[rises] = edges;
            rises++;
        end
        if (ready_before === 1'b1 && ready === 1'b0 && falls < MAXEVENT) begin
            fall_edge[falls] = edges;
            falls++;
        end
        ready_before = ready;
        if (en_edge < 0 && en === 1'b1) en_edge = edges;
        if (release_edge < 0 && sw !== 8'd0) release_edge = edges;
    endtask

    initial begin
        #(OFFSET_NS);
        forever begin
            if (case_open) sample();
            #(SAMPLE_NS);
        end
    end

    // Open and close a case
    task automatic open_case(input string name);
        case_name = name;
        for (int group = 0; group < GROUPS; group++) misses[group] = 0;
        case_open = 1;
        $display("case %s", name);
    endtask

    task automatic close_case;
        for (int group = 0; group < GROUPS; group++) begin
            checks++;
            if (misses[group] > 0) begin
                failures++;
                $display("FAIL %s: %s wrong on %0d samples, %s", case_name, group_name[group],
                         misses[group], first_miss[group]);
            end
        end
        case_open = 0;
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // Wait for a phase of the clock period, strictly later than now
    task automatic to_phase(input real phase);
        real now, into, wait_ns;
        now = $realtime;
        into = now - PERIOD_NS * $floor(now / PERIOD_NS);
        wait_ns = phase - into;
        if (wait_ns <= 0.0) wait_ns += PERIOD_NS;
        #(wait_ns);
    endtask

    // Go to the middle of the period after edge n since pd fell
    task automatic after_edge(input int n);
        wait (edges >= n);
        to_phase(HALF_NS);
    endtask

    // Release pd between edges with a code in place
    task automatic release_pd(input logic [7:0] value);
        to_phase(HALF_NS);
        code = value;
        to_phase(HALF_NS);
        pd = 0;
    endtask

    // Raise pd between edges, hold it, and close the case
    task automatic power_down;
        to_phase(HALF_NS);
        pd = 1;
        #(GAP_NS);
        close_case();
    endtask

    // Edge on which ready must first rise
    function automatic int first_ready(input int last_sw_change);
        int settle_edge, quiet_edge;
        settle_edge = 2 + hold + settle;
        quiet_edge = last_sw_change + step;
        return (last_sw_change < 0 || settle_edge > quiet_edge) ? settle_edge : quiet_edge;
    endfunction

    // Check the wake-up edges: en, release, first rise of ready
    task automatic check_wakeup(input logic [7:0] released, input int last_sw_change);
        check(en_edge == 2, $sformatf("en rose on edge %0d, expected 2", en_edge));
        if (released == 0)
            check(release_edge == -1, $sformatf("sw left 0 on edge %0d with code 0", release_edge));
        else
            check(release_edge == 2 + hold,
                  $sformatf("code released on edge %0d, expected %0d", release_edge, 2 + hold));
        check(rises > 0 && rise_edge[0] == first_ready(last_sw_change),
              $sformatf("ready first rose on edge %0d, expected %0d", rises > 0 ? rise_edge[0] : -1,
                        first_ready(last_sw_change)));
    endtask

    // Wake up with one code and hold it
    task automatic wake_case(input logic [7:0] value);
        open_case($sformatf("wake-up at code %0d", value));
        release_pd(value);
        after_edge(first_ready(-1) + step + 10);
        check_wakeup(value, value == 0 ? -1 : 2 + hold);
        check(falls == 0, $sformatf("ready fell %0d times with the code held", falls));
        power_down();
    endtask

    // Raise pd at a phase of the period, for a given time, in a given state
    task automatic pulse_case(input string state, input int at_edge, input real phase, input real width);
        real rise;
        open_case($sformatf("pd for %.0f ns at %.0f ns into the period, %s", width, phase, state));
        release_pd(8'd200);
        after_edge(at_edge);
        to_phase(phase);
        pd = 1;
        rise = $realtime;
        #1;
        check(en === 1'b0 && sw === 8'd0 && ready === 1'b0,
              $sformatf("1 ns after pd rose en %b sw %h ready %b", en, sw, ready));
        if (width > 1.0) #(width - 1.0);
        pd = 0;
        if ($realtime < rise + LEAK_NS) #(rise + LEAK_NS - $realtime);
        check(dut.sourced <= LEAK_LSB * lsb, $sformatf("units source %.4g A 50 ns after pd rose", dut.sourced));

        // Next wake-up
        after_edge(first_ready(2 + hold) + 10);
        check_wakeup(8'd200, 2 + hold);
        power_down();
    endtask

    // Stop the clock in power-down, then wake up after it restarts or before
    task automatic stopped_clock_case(input bit release_while_stopped);
        open_case(release_while_stopped ? "pd released with the clock stopped"
                                        : "clock stopped in power-down");
        release_pd(8'd255);
        after_edge(first_ready(2 + hold) + 5);
        to_phase(HALF_NS);
        pd = 1;
        to_phase(60.0);
        running = 0;
        for (int index = 0; index < 8; index++) begin
            #(PERIOD_NS * 2.5);
            code = 8'(37 * index + 11);
        end
        check(clk === 1'b0 && en === 1'b0 && sw === 8'd0 && ready === 1'b0 && dut.sourced <= LEAK_LSB * lsb,
              $sformatf("with the clock stopped en %b sw %h ready %b units %.4g A", en, sw, ready, dut.sourced));
        code = 8'd255;
        if (release_while_stopped) begin
            to_phase(HALF_NS);
            pd = 0;
            #(PERIOD_NS * 8);
            check(en === 1'b0 && sw === 8'd0 && ready === 1'b0,
                  $sformatf("pd released, clock stopped: en %b sw %h ready %b", en, sw, ready));
            to_phase(60.0);
            running = 1;
        end else begin
            to_phase(60.0);
            running = 1;
            #(PERIOD_NS * 4);
            check(en === 1'b0 && sw === 8'd0 && ready === 1'b0,
                  $sformatf("clock restarted in power-down: en %b sw %h ready %b", en, sw, ready));
            release_pd(8'd255);
        end
        after_edge(first_ready(2 + hold) + 10);
        check_wakeup(8'd255, 2 + hold);
        power_down();
    endtask

    // Change the code during HOLD; the code present at the release edge is released
    task automatic hold_case(input logic [7:0] released);
        open_case($sformatf("code changes during HOLD, %0d at release", released));
        release_pd(8'd10);
        after_edge(3);
        code = 8'd77;
        after_edge(17);
        code = 8'd127;
        after_edge(hold - 2);
        code = 8'd128;
        after_edge(hold + 1);
        code = released;
        after_edge(first_ready(2 + hold) + 10);
        check_wakeup(released, released == 0 ? -1 : 2 + hold);
        power_down();
    endtask

    // Change the code in cycle k of SETTLE
    task automatic settle_case(input int cycle, input logic [7:0] old_code, input logic [7:0] new_code);
        int change;
        change = 2 + hold + 1 + cycle;
        open_case($sformatf("change %0d to %0d in cycle %0d of SETTLE", old_code, new_code, cycle));
        release_pd(old_code);
        after_edge(change - 1);
        code = new_code;
        after_edge(first_ready(change) + 10);
        check_wakeup(old_code, change);
        check(falls == 0, $sformatf("ready fell %0d times before its first rise", falls));
        power_down();
    endtask

    // Write the same code after ready, also as a glitch between edges
    task automatic same_code_case;
        int at;
        open_case("same code written after ready");
        release_pd(8'd128);
        at = first_ready(2 + hold) + 5;
        after_edge(at);
        code = 8'd128;
        after_edge(at + 3);
        to_phase(40.0);
        code = 8'd0;
        to_phase(200.0);
        code = 8'd128;
        after_edge(at + step + 5);
        check_wakeup(8'd128, 2 + hold);
        check(falls == 0 && rises == 1, $sformatf("ready rose %0d and fell %0d times", rises, falls));
        power_down();
    endtask

    // Codes for the every-cycle and after-ready cases, each unlike the one before
    logic [7:0] cycle_codes [0:7];
    logic [7:0] step_codes [0:6];

    initial begin
        cycle_codes = '{8'd127, 8'd128, 8'd63, 8'd192, 8'd0, 8'd255, 8'd1, 8'd170};
        step_codes = '{8'd128, 8'd127, 8'd63, 8'd192, 8'd0, 8'd255, 8'd127};
        group_name = '{"en", "sw", "ready", "iout within 1 LSB while ready", "iout at leakage in power-down"};
    end

    // Change the code every cycle, after ready or from HOLD into SETTLE
    task automatic every_cycle_case(input int first, input int count);
        int last;
        last = first + count - 1;
        open_case($sformatf("code changed on every edge from %0d to %0d", first, last));
        release_pd(8'd85);
        for (int change = first; change <= last; change++) begin
            after_edge(change - 1);
            code = cycle_codes[(change - first) % 8];
        end
        after_edge(last + step + 10);
        if (first > 2 + hold + settle) begin
            check_wakeup(8'd85, 2 + hold);
            check(falls == 1 && fall_edge[0] == first,
                  $sformatf("ready fell %0d times, first on edge %0d, expected once on %0d", falls,
                            falls > 0 ? fall_edge[0] : -1, first));
            check(rises == 2 && rise_edge[1] == last + step,
                  $sformatf("ready rose again on edge %0d, expected %0d",
                            rises > 1 ? rise_edge[1] : -1, last + step));
        end else begin
            check_wakeup(cycle_codes[(2 + hold - first) % 8], last);
            check(falls == 0, $sformatf("ready fell %0d times", falls));
        end
        power_down();
    endtask

    // Change the code after ready, several times
    task automatic after_ready_case;
        int change [0:6];
        open_case("code changes after ready");
        release_pd(8'd127);
        for (int index = 0; index < 7; index++) begin
            change[index] = first_ready(2 + hold) + 8 + index * (step + 10);
            after_edge(change[index] - 1);
            code = step_codes[index];
        end
        after_edge(change[6] + step + 10);
        check_wakeup(8'd127, 2 + hold);
        check(falls == 7 && rises == 8, $sformatf("ready rose %0d and fell %0d times, expected 8 and 7",
                                                  rises, falls));
        for (int index = 0; index < 7 && index < falls && index + 1 < rises; index++) begin
            check(fall_edge[index] == change[index],
                  $sformatf("ready fell on edge %0d, expected %0d", fall_edge[index], change[index]));
            check(rise_edge[index + 1] == change[index] + step,
                  $sformatf("ready rose on edge %0d, expected %0d", rise_edge[index + 1],
                            change[index] + step));
        end
        power_down();
    endtask

    // Dip vccd while the macro runs with pd low, then wake up from the power-on reset
    // The dip to 0.5 V stands below the reset's falling threshold for 10 us. The wake-up that follows must
    // wait for the regulation flag before it counts HOLD.
    task automatic supply_dip_case;
        int start;
        open_case("vccd dip with pd low, then a wake-up on the regulation flag");
        release_pd(8'd200);
        after_edge(first_ready(2 + hold) + 5);
        to_phase(60.0);
        vccd = 0.5;
        #(LEAK_NS + 20.0);
        check(dut.por === 1'b1 && en === 1'b0 && sw === 8'd0 && ready === 1'b0,
              $sformatf("in the dip por %b en %b sw %h ready %b", dut.por, en, sw, ready));
        #(10000.0 - LEAK_NS - 20.0);
        vccd = 1.8;
        wait (dut.por === 1'b0);
        after_edge(3);
        check(en === 1'b1 && sw === 8'd0, $sformatf("after the dip en %b sw %h", en, sw));
        wait (flag_edge > 0 || edges > 400);
        check(flag_edge > 0, "the regulation flag never rose after the dip");
        start = flag_edge + 2;
        $display("bench: regulation flag first seen on edge %0d after the power-on reset", flag_edge);
        after_edge(start + hold + settle + step + 10);
        check(en_edge == 2, $sformatf("en rose on edge %0d, expected 2", en_edge));
        check(release_edge == start + hold,
              $sformatf("code released on edge %0d, expected %0d", release_edge, start + hold));
        check(rises == 1 && rise_edge[0] == start + hold + (settle > step ? settle : step),
              $sformatf("ready rose %0d times, first on edge %0d, expected once on %0d", rises,
                        rises > 0 ? rise_edge[0] : -1, start + hold + (settle > step ? settle : step)));
        power_down();
    endtask

    // Dip vccd in power-down with the clock stopped, then release pd before the clock restarts
    // The power-on reset marks a power-up, and the fall of pd must clear the mark without a clock
    // edge, so this wake-up keeps the fixed count.
    task automatic stopped_dip_case;
        open_case("vccd dip in power-down with the clock stopped, then a wake-up from pd");
        to_phase(HALF_NS);
        pd = 1;
        code = 8'd255;
        to_phase(60.0);
        running = 0;
        vccd = 0.5;
        #(10000.0);
        vccd = 1.8;
        wait (dut.por === 1'b0);
        #(PERIOD_NS * 4);
        to_phase(HALF_NS);
        pd = 0;
        #(PERIOD_NS * 4);
        to_phase(60.0);
        running = 1;
        after_edge(first_ready(2 + hold) + 10);
        check_wakeup(8'd255, 2 + hold);
        power_down();
    endtask

    // Give up on a bench that never ends
    initial begin
        #(LIMIT_NS);
        failures++;
        $display("FAIL bench: still running at %.0f us", LIMIT_NS / 1000.0);
        $finish;
    end

    // Report, also when the model stopped the run
    final begin
        if (!finished) begin
            failures++;
            $display("FAIL bench: stopped before its last case");
        end
        $display("failures = %0d", failures);
    end

    // Cases
    initial begin
        failures = 0;
        checks = 0;
        case_open = 0;
        finished = 0;
        #1;
        for (int value = 0; value < 256; value++)
            settled[value] = dut.settled_current(value);
        lsb = settled[255] / 255.0;
        case_name = "model";
        check(lsb > 0.0 && lsb == lsb, $sformatf("settled full scale %.4g A", settled[255]));
        for (int value = 1; value < 256; value++)
            check(settled[value] > settled[value - 1] && settled[value] == settled[value],
                  $sformatf("settled current of code %0d %.4g A not above code %0d", value,
                            settled[value], value - 1));
        $display("model: LSB %.5g A, counts %0d %0d %0d", lsb, hold, settle, step);
        #(GAP_NS);

        wake_case(8'd255);
        wake_case(8'd0);
        wake_case(8'd1);
        wake_case(8'd128);

        pulse_case("in HOLD", 20, 60.0, 30.0);
        pulse_case("in SETTLE", 2 + hold + 8, 190.0, 100.0);
        pulse_case("after ready", first_ready(2 + hold) + 5, 10.0, 230.0);
        pulse_case("after ready", first_ready(2 + hold) + 5, 125.0, 180.0);
        pulse_case("at the release edge", 2 + hold - 1, 240.0, 20.0);
        pulse_case("in SETTLE", 2 + hold + 3, 240.0, 1000.0);

        stopped_clock_case(0);
        stopped_clock_case(1);

        hold_case(8'd192);
        hold_case(8'd0);

        for (int cycle = 0; cycle < settle; cycle++)
            case (cycle % 4)
                0: settle_case(cycle, 8'd127, 8'd128);
                1: settle_case(cycle, 8'd63, 8'd192);
                2: settle_case(cycle, 8'd128, 8'd127);
                3: settle_case(cycle, 8'd192, 8'd63);
            endcase

        same_code_case();
        every_cycle_case(first_ready(2 + hold) + 5, 12);
        every_cycle_case(hold - 3, 12);
        after_ready_case();
        supply_dip_case();
        wake_case(8'd255);
        stopped_dip_case();

        $display("bench: iout furthest from settled while ready, %.3f LSB (%s)", worst, worst_where);
        $display("bench: %0d checks, %0d failed", checks, failures);
        finished = 1;
        $finish;
    end

endmodule
