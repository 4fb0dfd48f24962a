// Khaviq real-number model

`timescale 1ns / 1ps

module khaviq_dac_model (
    input  real        vdda,
    input  real        vssa,
    input  real        vccd,
    input  real        vssd,
    input  real        iref,
    output real        iout,
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] code,
    output logic       ready
);

    localparam int    BITS     = 8;
    localparam int    UNITS    = 255;
    localparam real   STEP_NS  = 10.0;
    localparam int    MAXPOINT = 2048;
    localparam int    MAXGRID  = 16;

    // Tables and grids from the block runs
    localparam int DIODE_REP = 0, DIODE_REF = 1, OTA_OFFSET = 2, DRIVER_DIODE = 3,
                   GBUS_CAP_ON = 4, GBUS_CAP_OFF = 5, ON_SHAPE = 6, OFF_SHAPE = 14,
                   ON_CHARGE = 22, OFF_CHARGE = 30, TABLES = 38;
    localparam int REPLICA = 0, UNIT = 1, GRIDS = 2;

    real table_x [0:TABLES-1][0:MAXPOINT-1];
    real table_y [0:TABLES-1][0:MAXPOINT-1];
    int  table_size [0:TABLES-1];
    real grid_x [0:GRIDS-1][0:MAXPOINT-1];
    real grid_y [0:GRIDS-1][0:MAXGRID-1];
    real grid_z [0:GRIDS-1][0:MAXGRID-1][0:MAXPOINT-1];
    int  grid_nx [0:GRIDS-1];
    int  grid_ny [0:GRIDS-1];

    real ota_tail, ota_supply, ota_cout, unit_leak, pd_supply, table_vdda;
    real loop_pm [0:1];
    real loop_fc [0:1];

    // Sequencer, the same RTL as in the transistor runs
    logic       en;
    logic [7:0] sw;

    khaviq_seq sequencer (
        .clk   (clk),
        .pd    (pd),
        .code  (code),
        .en    (en),
        .sw    (sw),
        .ready (ready)
    );

    // Analog state
    real supply;
    real gbus;
    real gbus_rate;
    real gbus_static;
    real vref;
    real vrep;
    real vout;
    bit  on [0:BITS-1];
    real edge_at [0:BITS-1];
    real share [0:BITS-1];
    real charge_taken [0:BITS-1];
    bit  loaded;

    // Find the point below a value, on x or on a rising y
    function automatic int below(input int id, input real value, input bit on_y);
        int low, high, middle;
        low = 0;
        high = table_size[id] - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if ((on_y ? table_y[id][middle] : table_x[id][middle]) <= value) low = middle;
            else high = middle;
        end
        return low;
    endfunction

    // Interpolate a table, clamped at its ends
    function automatic real lookup(input int id, input real x);
        int low;
        if (x <= table_x[id][0]) return table_y[id][0];
        if (x >= table_x[id][table_size[id] - 1]) return table_y[id][table_size[id] - 1];
        low = below(id, x, 0);
        return table_y[id][low] + (x - table_x[id][low])
               * (table_y[id][low + 1] - table_y[id][low]) / (table_x[id][low + 1] - table_x[id][low]);
    endfunction

    // Invert a rising table
    function automatic real inverse(input int id, input real y);
        int low;
        if (y <= table_y[id][0] || y >= table_y[id][table_size[id] - 1]) begin
            $display("model_error: %0d-th table has no point at %g", id, y);
            $finish;
        end
        low = below(id, y, 1);
        return table_x[id][low] + (y - table_y[id][low])
               * (table_x[id][low + 1] - table_x[id][low]) / (table_y[id][low + 1] - table_y[id][low]);
    endfunction

    // Interpolate between two currents on the logarithm where both are positive
    function automatic real between(input real low, input real high, input real fraction);
        if (low > 0.0 && high > 0.0) return low * (high / low) ** fraction;
        return low + fraction * (high - low);
    endfunction

    // Interpolate a grid on its uniform x and y steps
    function automatic real grid(input int id, input real x, input real y);
        real fx, fy, low, high;
        int  i, j;
        fx = (x - grid_x[id][0]) / (grid_x[id][1] - grid_x[id][0]);
        fy = (grid_ny[id] > 1) ? (y - grid_y[id][0]) / (grid_y[id][1] - grid_y[id][0]) : 0.0;
        fx = (fx < 0.0) ? 0.0 : (fx > grid_nx[id] - 1) ? grid_nx[id] - 1 : fx;
        fy = (fy < 0.0) ? 0.0 : (fy > grid_ny[id] - 1) ? grid_ny[id] - 1 : fy;
        i = (fx >= grid_nx[id] - 1) ? grid_nx[id] - 2 : $rtoi(fx);
        j = (grid_ny[id] < 2) ? 0 : (fy >= grid_ny[id] - 1) ? grid_ny[id] - 2 : $rtoi(fy);
        fx = fx - i;
        fy = fy - j;
        low = between(grid_z[id][j][i], grid_z[id][j][i + 1], fx);
        if (grid_ny[id] < 2) return low;
        high = between(grid_z[id][j + 1][i], grid_z[id][j + 1][i + 1], fx);
        return low + fy * (high - low);
    endfunction

    // Read the parameter file
    task automatic load(input string path);
        string kind, name;
        real   value, x, y;
        int    fd, count, nx, ny, id, index;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("model_error: parameter file '%s' can't be opened", path);
            $finish;
        end
        for (int t = 0; t < TABLES; t++) table_size[t] = 0;
        for (int g = 0; g < GRIDS; g++) grid_nx[g] = 0;
        ota_tail = 0.0;
        table_vdda = 0.0;
        loop_fc[0] = 0.0;
        loop_fc[1] = 0.0;
        forever begin
            if ($fscanf(fd, "%s", kind) != 1) begin
                $display("model_error: '%s' ends before 'end'", path);
                $finish;
            end
            if (kind == "end") break;
            if (kind.substr(0, 0) == "#") begin
                count = $fgets(name, fd);
            end else if (kind == "corner") begin
                count = $fscanf(fd, "%s", name);
            end else if (kind == "scalar") begin
                count = $fscanf(fd, "%s %f", name, value);
                if (name == "vdda") table_vdda = value;
                else if (name == "ota_supply_a") ota_supply = value;
                else if (name == "ota_tail_a") ota_tail = value;
                else if (name == "ota_cout_f") ota_cout = value;
                else if (name == "unit_leak_a") unit_leak = value;
                else if (name == "pd_supply_a") pd_supply = value;
                else if (name == "loop_pm0_deg") loop_pm[0] = value;
                else if (name == "loop_pm255_deg") loop_pm[1] = value;
                else if (name == "loop_fc0_hz") loop_fc[0] = value;
                else if (name == "loop_fc255_hz") loop_fc[1] = value;
                else begin
                    $display("model_error: unknown scalar '%s' in '%s'", name, path);
                    $finish;
                end
            end else if (kind == "table") begin
                count = $fscanf(fd, "%s %d", name, nx);
                id = (name == "diode_rep") ? DIODE_REP : (name == "diode_ref") ? DIODE_REF
                   : (name == "ota_offset") ? OTA_OFFSET : (name == "driver_diode") ? DRIVER_DIODE
                   : (name == "gbus_cap_on") ? GBUS_CAP_ON : (name == "gbus_cap_off") ? GBUS_CAP_OFF : -1;
                if ($sscanf(name, "on_shape_%d", index) == 1) id = ON_SHAPE + index;
                else if ($sscanf(name, "off_shape_%d", index) == 1) id = OFF_SHAPE + index;
                else if ($sscanf(name, "on_charge_%d", index) == 1) id = ON_CHARGE + index;
                else if ($sscanf(name, "off_charge_%d", index) == 1) id = OFF_CHARGE + index;
                if (id < 0 || nx < 2 || nx > MAXPOINT) begin
                    $display("model_error: table '%s' of %0d points not known", name, nx);
                    $finish;
                end
                for (int i = 0; i < nx; i++) begin
                    count = $fscanf(fd, "%f %f", x, y);
                    table_x[id][i] = x;
                    table_y[id][i] = y;
                end
                table_size[id] = nx;
            end else if (kind == "grid") begin
                count = $fscanf(fd, "%s %d %d", name, nx, ny);
                id = (name == "replica") ? REPLICA : (name == "unit") ? UNIT : -1;
                if (id < 0 || nx < 2 || nx > MAXPOINT || ny < 1 || ny > MAXGRID) begin
                    $display("model_error: grid '%s' of %0d by %0d not known", name, nx, ny);
                    $finish;
                end
                for (int i = 0; i < nx; i++) begin
                    count = $fscanf(fd, "%f", value);
                    grid_x[id][i] = value;
                end
                for (int j = 0; j < ny; j++) begin
                    count = $fscanf(fd, "%f", value);
                    grid_y[id][j] = value;
                end
                for (int j = 0; j < ny; j++)
                    for (int i = 0; i < nx; i++) begin
                        count = $fscanf(fd, "%f", value);
                        grid_z[id][j][i] = value;
                    end
                grid_nx[id] = nx;
                grid_ny[id] = ny;
            end else begin
                $display("model_error: unknown entry '%s' in '%s'", kind, path);
                $finish;
            end
        end
        $fclose(fd);
        // The switching tables may be absent while the bench finds the static solution
        for (int t = 0; t < ON_SHAPE; t++)
            if (table_size[t] == 0) begin
                $display("model_error: table %0d missing from '%s'", t, path);
                $finish;
            end
        for (int g = 0; g < GRIDS; g++)
            if (grid_nx[g] == 0) begin
                $display("model_error: grid %0d missing from '%s'", g, path);
                $finish;
            end
        if (ota_tail <= 0.0 || loop_fc[0] <= 0.0 || loop_fc[1] <= 0.0 || table_vdda <= 0.0) begin
            $display("model_error: OTA tail, loop crossover or supply missing from '%s'", path);
            $finish;
        end
    endtask

    // Replica current that the loop needs against what the replica gives at gbus
    function automatic real replica_excess(input real level);
        real rep;
        rep = vref + lookup(OTA_OFFSET, level);
        return grid(REPLICA, level, rep) - lookup(DIODE_REP, rep);
    endfunction

    // Solve the loop: V(rep) = V(ref) + offset, Dr's current = the replica's
    task automatic solve_loop;
        real low, high, middle;
        if (vdda > table_vdda + 0.01 || vdda < table_vdda - 0.01) begin
            $display("model_error: vdda is %g V, and the block runs were made at %g V", vdda, table_vdda);
            $finish;
        end
        vref = inverse(DIODE_REF, iref);
        low  = grid_x[REPLICA][0];
        high = grid_x[REPLICA][grid_nx[REPLICA] - 1];
        if (replica_excess(low) <= 0.0 || replica_excess(high) >= 0.0) begin
            $display("model_error: the replica can't meet iref within its gbus sweep");
            $finish;
        end
        for (int i = 0; i < 60; i++) begin
            middle = 0.5 * (low + high);
            if (replica_excess(middle) > 0.0) low = middle;
            else high = middle;
        end
        gbus_static = 0.5 * (low + high);
        vrep = vref + lookup(OTA_OFFSET, gbus_static);
    endtask

    // Sum the conducting units at the driver's V(iout)
    // The driver's voltage found on the last call is left in solved_vout
    real solved_vout;
    function automatic real units_current(input real conducting, input real level, input real start);
        real current, voltage;
        voltage = start;
        for (int pass = 0; pass < 4; pass++) begin
            current = conducting * grid(UNIT, level, voltage) + (UNITS - conducting) * unit_leak;
            voltage = (current > table_y[DRIVER_DIODE][1]) ? inverse(DRIVER_DIODE, current) : 0.0;
        end
        solved_vout = voltage;
        return current;
    endfunction

    function automatic real output_current(input real level);
        real current;
        current = units_current(units_on(), level, vout);
        vout = solved_vout;
        return current;
    endfunction

    // Settled current of a code, at the loop's solution
    function automatic real settled_current(input logic [7:0] value);
        return units_current(value, gbus_static, 0.5);
    endfunction

    // Loop dynamics at the present count of conducting units
    function automatic real units_on;
        real conducting;
        conducting = 0.0;
        for (int k = 0; k < BITS; k++) conducting += share[k] * (1 << k);
        return conducting;
    endfunction

    function automatic real gbus_capacitance(input real level);
        real fraction;
        fraction = units_on() / UNITS;
        return lookup(GBUS_CAP_OFF, level) + fraction * (lookup(GBUS_CAP_ON, level)
               - lookup(GBUS_CAP_OFF, level)) + ota_cout;
    endfunction

    // Damping of a two-pole loop from its phase margin
    function automatic real damping(input real margin_deg);
        real low, high, middle, ratio, margin;
        low = 0.01;
        high = 5.0;
        for (int i = 0; i < 50; i++) begin
            middle = 0.5 * (low + high);
            ratio = $sqrt($sqrt(1.0 + 4.0 * middle ** 4) - 2.0 * middle ** 2);
            margin = $atan2(2.0 * middle, ratio) * 180.0 / 3.14159265358979;
            if (margin < margin_deg) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Crossover at the present share of conducting units
    // The gbus capacitance sets the dominant pole and moves linearly with the units that conduct,
    // so 1/fc is interpolated between codes 0 and 255.
    function automatic real crossover(input real fraction);
        return 1.0 / ((1.0 - fraction) / loop_fc[0] + fraction / loop_fc[1]);
    endfunction

    // Load and solve at time zero
    string params_path;
    initial begin
        loaded = 0;
        if (!$value$plusargs("khaviq_params=%s", params_path)) begin
            $display("model_error: no +khaviq_params=FILE given");
            $finish;
        end
        load(params_path);
        #0.001;
        solve_loop();
        gbus = vdda;
        gbus_rate = 0.0;
        vout = 0.0;
        for (int k = 0; k < BITS; k++) begin
            on[k] = 0;
            share[k] = 0.0;
            edge_at[k] = -1.0;
            charge_taken[k] = 0.0;
        end
        loaded = 1;
    end

    // Re-solve when the reference or supply moves
    always @(iref or vdda) if (loaded) solve_loop();

    // Start each bit's measured turn-on or turn-off at its switch edge
    always @(sw) begin
        if (loaded) begin
            for (int k = 0; k < BITS; k++) begin
                if (sw[k] !== on[k]) begin
                    on[k] = sw[k];
                    edge_at[k] = $realtime;
                    charge_taken[k] = 0.0;
                end
            end
        end
    end

    // Advance the bits, gbus and iout
    real zeta, omega, acceleration, slew, fraction, since, charge;
    always #(STEP_NS) begin
        if (loaded) begin
            for (int k = 0; k < BITS; k++) begin
                if (edge_at[k] >= 0.0) begin
                    since = ($realtime - edge_at[k]) * 1e-9;
                    if (table_size[ON_SHAPE + k] == 0 || table_size[OFF_SHAPE + k] == 0) begin
                        share[k] = on[k];
                        charge = 0.0;
                    end else begin
                        share[k] = lookup((on[k] ? ON_SHAPE : OFF_SHAPE) + k, since);
                        charge = lookup((on[k] ? ON_CHARGE : OFF_CHARGE) + k, since);
                    end
                    if (en) gbus += (charge - charge_taken[k]) / gbus_capacitance(gbus);
                    charge_taken[k] = charge;
                end
            end

            // Draw the OTA's current and the replica's from vdda, or the core's power-down current
            supply = en ? ota_supply + lookup(DIODE_REP, vrep) : pd_supply;

            if (!en) begin
                gbus = vdda;
                gbus_rate = 0.0;
            end else begin
                fraction = units_on() / UNITS;
                // Settle with the crossover's time constant and the overshoot of the phase margin
                // The slowest closed-loop pole sits at the crossover, as in a loop with one
                // dominant pole, and the damping of the pair follows the phase margin.
                zeta = damping(loop_pm[0] + fraction * (loop_pm[1] - loop_pm[0]));
                omega = 2.0 * 3.14159265358979 * crossover(fraction) * 1e-9
                        / ((zeta < 1.0) ? zeta : zeta - $sqrt(zeta * zeta - 1.0));
                acceleration = -2.0 * zeta * omega * gbus_rate - omega * omega * (gbus - gbus_static);
                gbus_rate += acceleration * STEP_NS;
                slew = ota_tail / gbus_capacitance(gbus) * 1e-9;
                if (gbus_rate > slew) gbus_rate = slew;
                if (gbus_rate < -slew) gbus_rate = -slew;
                gbus += gbus_rate * STEP_NS;
            end
            iout = output_current(gbus);
        end
    end

endmodule
