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

    // Power-on reset thresholds and regulation flag limits
    // They are those of the power-on reset block's bench at tt, rounded (README, Power-up).
    localparam real POR_RISE_V    = 1.3;
    localparam real POR_FALL_V    = 0.8;
    localparam real FLAG_IREF_A   = 0.65e-6;
    localparam real FLAG_WINDOW_V = 0.05;
    localparam real FLAG_FLOOR_V  = 0.5;

    // Tables and grids from the block runs
    localparam int DIODE_REP = 0, DIODE_REF = 1, OTA_OFFSET = 2, DRIVER_DIODE = 3,
                   GBUS_CAP_ON = 4, GBUS_CAP_OFF = 5, OUTPUT_CAP = 6, DRIVER_CAP = 7, ON_SHAPE = 8,
                   OFF_SHAPE = 16, ON_CHARGE = 24, OFF_CHARGE = 32, TABLES = 40;
    localparam int REPLICA = 0, UNIT = 1, GRIDS = 2;
    localparam int VDDA = 0, OTA_TAIL = 1, OTA_SUPPLY = 2, OTA_COUT = 3, UNIT_LEAK = 4, PD_SUPPLY = 5,
                   LOOP_PM0 = 6, LOOP_PM255 = 7, LOOP_FC0 = 8, LOOP_FC255 = 9, SCALARS = 10;

    real table_x [0:TABLES-1][0:MAXPOINT-1];
    real table_y [0:TABLES-1][0:MAXPOINT-1];
    int  table_size [0:TABLES-1];
    real grid_x [0:GRIDS-1][0:MAXPOINT-1];
    real grid_y [0:GRIDS-1][0:MAXGRID-1];
    real grid_z [0:GRIDS-1][0:MAXGRID-1][0:MAXPOINT-1];
    int  grid_nx [0:GRIDS-1];
    int  grid_ny [0:GRIDS-1];

    real scalar_value [0:SCALARS-1];
    bit  scalar_seen [0:SCALARS-1];
    real ota_tail, ota_supply, ota_cout, unit_leak, pd_supply, table_vdda;
    real loop_pm [0:1];
    real loop_fc [0:1];

    // A static parameter file holds only what the loop's solution and the settled currents need
    bit  static_only;

    // Sequencer, the same RTL as in the transistor runs
    logic       en;
    logic [7:0] sw;

    logic       por;
    logic       flag;

    khaviq_seq sequencer (
        .clk   (clk),
        .pd    (pd),
        .por   (por),
        .flag  (flag),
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
    bit  done [0:BITS-1];
    int  moving;
    real conducting_now;
    real supply_on;
    real zeta, omega, acceleration, slew, fraction, since, charge;
    bit  loaded;

    // Find the point below a value, on x or on a rising y
    // The last bracket found is tried first, because successive steps rarely leave it.
    int last_below [0:TABLES-1][0:1];
    function automatic int below(input int id, input real value, input bit on_y);
        int low, high, middle;
        low = last_below[id][on_y];
        if (low < table_size[id] - 1 && (on_y ? table_y[id][low] : table_x[id][low]) <= value
            && (on_y ? table_y[id][low + 1] : table_x[id][low + 1]) > value)
            return low;
        low = 0;
        high = table_size[id] - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if ((on_y ? table_y[id][middle] : table_x[id][middle]) <= value) low = middle;
            else high = middle;
        end
        last_below[id][on_y] = low;
        return low;
    endfunction

    function automatic real table_end(input int id);
        return table_x[id][table_size[id] - 1];
    endfunction

    // Switching tables sampled at every step of the model from the edge on
    // A switch edge falls on a clock edge, which is a whole number of steps from time zero, so the
    // steps of a bit read these samples, which are the interpolated values at exactly those times.
    real on_step [0:TABLES-1][0:MAXPOINT-1];
    int  step_count [0:TABLES-1];
    real table_stop [0:TABLES-1];

    task automatic sample_switching;
        for (int id = ON_SHAPE; id < TABLES; id++) begin
            step_count[id] = 0;
            if (table_size[id] > 0) begin
                table_stop[id] = table_end(id);
                while (step_count[id] < MAXPOINT
                       && (STEP_NS * (step_count[id] - 1)) * 1e-9 < table_stop[id]) begin
                    on_step[id][step_count[id]] = lookup(id, (STEP_NS * step_count[id]) * 1e-9);
                    step_count[id]++;
                end
            end
        end
    endtask

    // Interpolate a switching table at the time since its edge, from the point the last step reached
    int cursor [0:TABLES-1];
    function automatic real follow(input int id, input real x);
        int i;
        i = cursor[id];
        while (i < table_size[id] - 2 && table_x[id][i + 1] <= x) i++;
        cursor[id] = i;
        if (x <= table_x[id][0]) return table_y[id][0];
        if (x >= table_x[id][table_size[id] - 1]) return table_y[id][table_size[id] - 1];
        return table_y[id][i] + (x - table_x[id][i])
               * (table_y[id][i + 1] - table_y[id][i]) / (table_x[id][i + 1] - table_x[id][i]);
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
    // The two rows' values at x are kept for the next call, since the output iteration asks again
    // at the same x and mostly between the same rows.
    int  kept_id, kept_j;
    real kept_x, kept_low, kept_high;
    function automatic real grid(input int id, input real x, input real y);
        real fx, fy, low, high;
        int  i, j;
        fy = (grid_ny[id] > 1) ? (y - grid_y[id][0]) / (grid_y[id][1] - grid_y[id][0]) : 0.0;
        fy = (fy < 0.0) ? 0.0 : (fy > grid_ny[id] - 1) ? grid_ny[id] - 1 : fy;
        j = (grid_ny[id] < 2) ? 0 : (fy >= grid_ny[id] - 1) ? grid_ny[id] - 2 : $rtoi(fy);
        fy = fy - j;
        if (id == kept_id && x == kept_x && j == kept_j) begin
            low = kept_low;
            high = kept_high;
        end else begin
            fx = (x - grid_x[id][0]) / (grid_x[id][1] - grid_x[id][0]);
            fx = (fx < 0.0) ? 0.0 : (fx > grid_nx[id] - 1) ? grid_nx[id] - 1 : fx;
            i = (fx >= grid_nx[id] - 1) ? grid_nx[id] - 2 : $rtoi(fx);
            fx = fx - i;
            low = between(grid_z[id][j][i], grid_z[id][j][i + 1], fx);
            high = (grid_ny[id] < 2) ? low : between(grid_z[id][j + 1][i], grid_z[id][j + 1][i + 1], fx);
            kept_id = id;
            kept_x = x;
            kept_j = j;
            kept_low = low;
            kept_high = high;
        end
        if (grid_ny[id] < 2) return low;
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
        for (int s = 0; s < SCALARS; s++) scalar_seen[s] = 0;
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
                id = (name == "vdda") ? VDDA : (name == "ota_tail_a") ? OTA_TAIL
                   : (name == "ota_supply_a") ? OTA_SUPPLY : (name == "ota_cout_f") ? OTA_COUT
                   : (name == "unit_leak_a") ? UNIT_LEAK : (name == "pd_supply_a") ? PD_SUPPLY
                   : (name == "loop_pm0_deg") ? LOOP_PM0 : (name == "loop_pm255_deg") ? LOOP_PM255
                   : (name == "loop_fc0_hz") ? LOOP_FC0 : (name == "loop_fc255_hz") ? LOOP_FC255 : -1;
                if (id < 0 || count != 2) begin
                    $display("model_error: unknown scalar '%s' in '%s'", name, path);
                    $finish;
                end
                scalar_value[id] = value;
                scalar_seen[id] = 1;
            end else if (kind == "table") begin
                count = $fscanf(fd, "%s %d", name, nx);
                id = (name == "diode_rep") ? DIODE_REP : (name == "diode_ref") ? DIODE_REF
                   : (name == "ota_offset") ? OTA_OFFSET : (name == "driver_diode") ? DRIVER_DIODE
                   : (name == "gbus_cap_on") ? GBUS_CAP_ON : (name == "gbus_cap_off") ? GBUS_CAP_OFF
                   : (name == "output_cap") ? OUTPUT_CAP : (name == "driver_cap") ? DRIVER_CAP : -1;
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
        check_loaded(path);
        table_vdda = scalar_value[VDDA];
        unit_leak  = scalar_value[UNIT_LEAK];
        if (!static_only) begin
            ota_tail   = scalar_value[OTA_TAIL];
            ota_supply = scalar_value[OTA_SUPPLY];
            ota_cout   = scalar_value[OTA_COUT];
            pd_supply  = scalar_value[PD_SUPPLY];
            loop_pm[0] = scalar_value[LOOP_PM0];
            loop_pm[1] = scalar_value[LOOP_PM255];
            loop_fc[0] = scalar_value[LOOP_FC0];
            loop_fc[1] = scalar_value[LOOP_FC255];
        end
    endtask

    // Refuse a file that lacks an entry the run needs
    // The static solution needs the diodes, the OTA's offset, the replica and the unit. The loop,
    // the output node and power-down need the rest, and the switching tables come for every bit or
    // for none, in which case each bit switches at once.
    task automatic check_loaded(input string path);
        int last_table, switching;
        last_table  = static_only ? DRIVER_DIODE : DRIVER_CAP;
        for (int t = 0; t <= last_table; t++)
            if (table_size[t] == 0) begin
                $display("model_error: table %0d missing from '%s'", t, path);
                $finish;
            end
        for (int g = 0; g < GRIDS; g++)
            if (grid_nx[g] == 0) begin
                $display("model_error: grid %0d missing from '%s'", g, path);
                $finish;
            end
        for (int s = 0; s < SCALARS; s++)
            if (!scalar_seen[s] && (!static_only || s == VDDA || s == UNIT_LEAK)) begin
                $display("model_error: scalar %0d missing from '%s'", s, path);
                $finish;
            end
        if (scalar_value[VDDA] <= 0.0 || (!static_only && (scalar_value[OTA_TAIL] <= 0.0
            || scalar_value[LOOP_FC0] <= 0.0 || scalar_value[LOOP_FC255] <= 0.0))) begin
            $display("model_error: supply, OTA tail or loop crossover not positive in '%s'", path);
            $finish;
        end
        switching = 0;
        for (int t = ON_SHAPE; t < TABLES; t++) if (table_size[t] > 0) switching++;
        if (switching != 0 && switching != TABLES - ON_SHAPE) begin
            $display("model_error: %0d of %0d switching tables in '%s'", switching, TABLES - ON_SHAPE, path);
            $finish;
        end
    endtask

    // Replica current that the loop needs against what the replica gives at gbus
    function automatic real replica_excess(input real level);
        real rep;
        rep = vref + lookup(OTA_OFFSET, level);
        return grid(REPLICA, level, rep) - lookup(DIODE_REP, rep);
    endfunction

    function automatic bit within_window(input real drain);
        return drain - vref < FLAG_WINDOW_V && vref - drain < FLAG_WINDOW_V;
    endfunction

    // Replica drain on Dr at a given gbus, or -1 V outside the replica grid's span
    // The grid spans V(ref) +-30 mV, so the model's flag rises a little later than the circuit's.
    function automatic real replica_drain(input real level);
        real low, high, middle;
        low  = grid_y[REPLICA][0];
        high = grid_y[REPLICA][grid_ny[REPLICA] - 1];
        if (level < grid_x[REPLICA][0] || level > grid_x[REPLICA][grid_nx[REPLICA] - 1]) return -1.0;
        if (grid(REPLICA, level, low) <= lookup(DIODE_REP, low)) return -1.0;
        if (grid(REPLICA, level, high) >= lookup(DIODE_REP, high)) return -1.0;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if (grid(REPLICA, level, middle) > lookup(DIODE_REP, middle)) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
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
        supply_on = ota_supply + lookup(DIODE_REP, vrep);
    endtask

    // Sum the conducting units at the driver's V(iout)
    // The driver's voltage found on the last call is left in solved_vout. The iteration stops once a
    // pass moves the voltage by less than a picovolt, which moves iout by far less than a femtoampere.
    real solved_vout;

    // Current that the units source into the output node, before the node's own capacitance
    real sourced;

    function automatic real units_current(input real conducting, input real level, input real start);
        real current, voltage, previous;
        voltage = start;
        for (int pass = 0; pass < 4; pass++) begin
            previous = voltage;
            current = conducting * grid(UNIT, level, voltage) + (UNITS - conducting) * unit_leak;
            voltage = (current > table_y[DRIVER_DIODE][1]) ? inverse(DRIVER_DIODE, current) : 0.0;
            if (voltage - previous < 1e-12 && previous - voltage < 1e-12) break;
        end
        solved_vout = voltage;
        return current;
    endfunction

    // Advance V(iout) by one step on the capacitance of the array's output and the driver's diode
    // With few units on, the node discharges through the diode in weak inversion, which sets the
    // tail of iout after a turn-off. A step follows the diode's slope at the present voltage and
    // stops at the balance, so that a time constant far below the step can't ring.
    function automatic real output_current(input real level);
        real current, units, diode, slope, array_part, total, balance, next, seconds;
        int  low;
        if (static_only) begin
            current = units_current(conducting_now, level, vout);
            vout = solved_vout;
            sourced = current;
            return current;
        end
        seconds = STEP_NS * 1e-9;
        units = conducting_now * grid(UNIT, level, vout) + (UNITS - conducting_now) * unit_leak;
        sourced = units;
        diode = lookup(DRIVER_DIODE, vout);
        low = (vout <= table_x[DRIVER_DIODE][0]) ? 0
            : (vout >= table_end(DRIVER_DIODE)) ? table_size[DRIVER_DIODE] - 2 : below(DRIVER_DIODE, vout, 0);
        slope = (table_y[DRIVER_DIODE][low + 1] - table_y[DRIVER_DIODE][low])
                / (table_x[DRIVER_DIODE][low + 1] - table_x[DRIVER_DIODE][low]);
        array_part = lookup(OUTPUT_CAP, vout);
        total = array_part + lookup(DRIVER_CAP, vout);
        balance = (units > table_y[DRIVER_DIODE][1]) ? inverse(DRIVER_DIODE, units) : 0.0;
        if (slope > 0.0) next = vout + (units - diode) / slope * (1.0 - $exp(-slope * seconds / total));
        else next = vout + (units - diode) * seconds / total;
        if ((next - balance) * (vout - balance) < 0.0) next = balance;

        // The pin carries what the units give less what charges the array's own side of the node
        current = units - array_part * (next - vout) / seconds;
        vout = next;
        return current;
    endfunction

    // Current still charging the output node, which falls to zero at the balance
    function automatic real output_imbalance;
        real charging;
        charging = conducting_now * grid(UNIT, gbus, vout) + (UNITS - conducting_now) * unit_leak
                   - lookup(DRIVER_DIODE, vout);
        return (charging < 0.0) ? -charging : charging;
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

    // Largest gbus capacitance that any level can have with every switch between off and on
    real capacitance_ceiling;
    task automatic find_capacitance_ceiling;
        capacitance_ceiling = 0.0;
        for (int id = GBUS_CAP_ON; id <= GBUS_CAP_OFF; id++)
            for (int i = 0; i < table_size[id]; i++)
                if (table_y[id][i] > capacitance_ceiling) capacitance_ceiling = table_y[id][i];
        capacitance_ceiling += ota_cout;
    endtask

    function automatic real capacitance_at(input real level, input real fraction);
        real switches_off;
        switches_off = lookup(GBUS_CAP_OFF, level);
        return switches_off + fraction * (lookup(GBUS_CAP_ON, level) - switches_off) + ota_cout;
    endfunction

    // Damping of a two-pole loop from its phase margin
    // This inverts PM = atan2(2 zeta, sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), held to 0.01 to 5.
    function automatic real damping(input real margin_deg);
        real margin, zeta_found;
        margin = margin_deg * 3.14159265358979 / 180.0;
        if (margin <= 0.0) return 0.01;
        if (margin >= 3.14159265358979 / 2.0) return 5.0;
        zeta_found = $sin(margin) / (2.0 * $sqrt($cos(margin)));
        return (zeta_found < 0.01) ? 0.01 : (zeta_found > 5.0) ? 5.0 : zeta_found;
    endfunction

    // Crossover at the present share of conducting units
    // The gbus capacitance sets the dominant pole and moves linearly with the units that conduct,
    // so 1/fc is interpolated between codes 0 and 255.
    function automatic real crossover(input real fraction);
        return 1.0 / ((1.0 - fraction) / loop_fc[0] + fraction / loop_fc[1]);
    endfunction

    // Distance of gbus from its solution, with its rate scaled by the loop's natural frequency
    function automatic real loop_distance;
        return $sqrt((gbus - gbus_static) ** 2 + (omega > 0.0 ? gbus_rate / omega : 0.0) ** 2);
    endfunction

    // Put the loop and the output node at their solution under the switches as they stand
    // The step search calls this once iout has come within a small fraction of an LSB, so that every
    // step starts from the same settled state whatever came before it.
    task automatic settle_loop;
        gbus = gbus_static;
        gbus_rate = 0.0;
        iout = units_current(conducting_now, gbus, vout);
        vout = solved_vout;
    endtask

    // Load and solve at time zero
    string params_path;
    initial begin
        loaded = 0;
        static_only = $test$plusargs("khaviq_static");
        if (!$value$plusargs("khaviq_params=%s", params_path)) begin
            $display("model_error: no +khaviq_params=FILE given");
            $finish;
        end
        load(params_path);
        kept_id = -1;
        sample_switching();
        if (!static_only) find_capacitance_ceiling();
        #0.001;
        solve_loop();
        gbus = vdda;
        gbus_rate = 0.0;
        vout = 0.0;
        conducting_now = 0.0;
        moving = 0;
        for (int k = 0; k < BITS; k++) begin
            on[k] = 0;
            share[k] = 0.0;
            edge_at[k] = -1.0;
            charge_taken[k] = 0.0;
            done[k] = 1;
        end
        loaded = 1;
    end

    // Power-on reset and regulation flag
    // por is raised at time zero and then follows the supplies every step, so that a model whose supplies
    // start valid still sees one reset. The flag compares the replica's drain at the present gbus
    // with the reference diode, so it rises as the loop reaches regulation. It is evaluated only while
    // the sequencer waits for it, because the search for the drain costs more than the rest of a step.
    initial begin
        por = 1'b0;
        flag = 1'b0;
        #0.001 por = 1'b1;
        forever begin
            #(STEP_NS);
            if (vdda < POR_FALL_V || vccd < POR_FALL_V)
                por = 1'b1;
            else if (vdda > POR_RISE_V && vccd > POR_RISE_V)
                por = 1'b0;
            if (!en || !loaded || static_only)
                flag = 1'b0;
            else if (sequencer.cold && !sequencer.regulated)
                flag = iref > FLAG_IREF_A && vref > FLAG_FLOOR_V && within_window(replica_drain(gbus));
        end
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
                    for (int id = ON_SHAPE + k; id < TABLES; id += BITS) cursor[id] = 0;
                    if (done[k]) moving++;
                    done[k] = 0;
                end
            end
        end
    end

    // Advance the bits, gbus and iout
    // A bit past the end of its tables keeps its last share and charge, so it is passed over until
    // its next edge. The charge that the moving bits take in one step lands on gbus at once, over
    // the capacitance of the step's new shares.
    int  shape_id, charge_id, index;
    real kick, elapsed;
    always #(STEP_NS) begin
        if (loaded) begin
            if (static_only && en) begin
                $display("model_error: the loop can't run on the static parameters");
                $finish;
            end
            if (moving > 0) begin
                kick = 0.0;
                for (int k = 0; k < BITS; k++) begin
                    if (!done[k]) begin
                        since = ($realtime - edge_at[k]) * 1e-9;
                        if (table_size[ON_SHAPE + k] == 0) begin
                            share[k] = on[k];
                            charge = 0.0;
                            done[k] = 1;
                        end else begin
                            shape_id = (on[k] ? ON_SHAPE : OFF_SHAPE) + k;
                            charge_id = (on[k] ? ON_CHARGE : OFF_CHARGE) + k;
                            elapsed = $realtime - edge_at[k];
                            index = $rtoi(elapsed / STEP_NS);
                            if (STEP_NS * index == elapsed && index < step_count[shape_id]
                                && index < step_count[charge_id]) begin
                                share[k] = on_step[shape_id][index];
                                charge = on_step[charge_id][index];
                            end else begin
                                share[k] = follow(shape_id, since);
                                charge = follow(charge_id, since);
                            end
                            done[k] = since >= table_stop[shape_id] && since >= table_stop[charge_id];
                        end
                        kick += charge - charge_taken[k];
                        charge_taken[k] = charge;
                        if (done[k]) moving--;
                    end
                end
                conducting_now = units_on();
                if (en && kick != 0.0) gbus += kick / capacitance_at(gbus, conducting_now / UNITS);
            end

            // Draw the OTA's current and the replica's from vdda, or the core's power-down current
            supply = en ? supply_on : pd_supply;

            if (!en) begin
                gbus = vdda;
                gbus_rate = 0.0;
            end else begin
                fraction = conducting_now / UNITS;
                // Settle as the two-pole loop that has this crossover and phase margin
                // Its natural frequency is the crossover over sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2).
                zeta = damping(loop_pm[0] + fraction * (loop_pm[1] - loop_pm[0]));
                omega = 2.0 * 3.14159265358979 * crossover(fraction) * 1e-9
                        / $sqrt($sqrt(1.0 + 4.0 * zeta ** 4) - 2.0 * zeta * zeta);
                acceleration = -2.0 * zeta * omega * gbus_rate - omega * omega * (gbus - gbus_static);
                gbus_rate += acceleration * STEP_NS;
                // A rate below the slew of the largest capacitance needs no look-up
                if (fraction < 0.0 || fraction > 1.0 || capacitance_ceiling <= 0.0
                    || gbus_rate * capacitance_ceiling > ota_tail * 1e-9
                    || -gbus_rate * capacitance_ceiling > ota_tail * 1e-9) begin
                    slew = ota_tail / capacitance_at(gbus, fraction) * 1e-9;
                    if (gbus_rate > slew) gbus_rate = slew;
                    if (gbus_rate < -slew) gbus_rate = -slew;
                end
                gbus += gbus_rate * STEP_NS;
            end
            iout = output_current(gbus);
        end
    end

endmodule
