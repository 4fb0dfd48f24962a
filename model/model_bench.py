#!/usr/bin/env python3
# Khaviq model parameters and agreement

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import khaviq_figures as figures  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
IREF = 1e-6
FULL_SCALE = 255
CAP_LEVELS = np.round(np.arange(0.2, 1.75, 0.1), 3)
OUTPUT_LEVELS = np.round(np.arange(0.0, 1.25, 0.1), 3)
SWITCH_FIRST = 1e-6
SWITCH_SLOT = 4e-6
SWITCH_ON = 2.5e-6
SWITCH_WINDOW = 0.2e-6
SWITCH_SAMPLE = 20e-9
NGSPICE_MINUTES = 10
REPLICA_UNITS = 8

# Sweep lattices of the OTA's held output and the replica's gbus, and how far each reaches past the
# estimate of the solution
OTA_LEVEL_START = 0.25
OTA_LEVEL_STEP = 0.05
OTA_LEVEL_STOP = 1.7
OTA_WINDOW = 0.1
REPLICA_GBUS_START = 0.1
REPLICA_GBUS_STEP = 0.01
REPLICA_WINDOW = 0.05
ESTIMATE_PASSES = 6


# Simulation

def corner_settings():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise FigureError(f"environment variable {missing} is not set") from None


def core_copy(folder):
    # Keep the core's own levels and drop its include of the array schematic,
    # which the sign-off netlist replaces.
    text = (ROOT / "spice" / "khaviq_core.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = folder / "khaviq_core_levels.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def render(template, values):
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise FigureError(f"deck placeholders left unset: {sorted(set(left))}")
    return text


def corner_supply(header, body):
    # Drop the deck's own supply, because a later .param wins in ngspice and the corner's header sets vdd
    if not re.search(r"^[ \t]*\.param[ \t]+vdd[ \t]*=", Path(header).read_text(), re.M | re.I):
        raise FigureError(f"{header}: no .param vdd")
    return re.sub(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[^\n]*\n", "", body, flags=re.M | re.I)


def run_deck(settings, name, text, includes=()):
    folder = settings["folder"]
    title, _, body = text.partition("\n")
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {path}" for path in includes]

    # Solve with KLU on one thread, a few times faster than SPARSE on the extracted array
    lines.append(".option klu reltol=1e-4")

    body = corner_supply(settings["header"], body)
    if ".control" not in body:
        raise FigureError(f"{name}: deck has no control section")
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    print(f"model_bench: running {name}", file=sys.stderr, flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FigureError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    print(f"model_bench: {name} took {time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           result.stdout + result.stderr, re.M | re.I):
        raise FigureError(f"{name}: ngspice failed, see {log}")
    return result.stdout


def block(name):
    return (BLOCKS / f"{name}.sp").read_text()


# Readers

def read_pairs(path, scale, value):
    table = figures.read_table(path, required=(scale, value))
    return table[scale], table[value]


def read_keyed(path):
    values = {}
    for number, tokens in figures.read_lines(path):
        if len(tokens) != 2:
            raise FigureError(f"{path}:{number}: expected 'name value'")
        values[tokens[0]] = figures.parse_number(tokens[1], f"{path}:{number}")
    return values


def split_sweep(inner, values, count):
    # A nested dc sweep writes its inner sweep once for each outer value
    size = len(inner)
    if size % count:
        raise FigureError(f"sweep of {size} points does not split into {count} runs")
    step = size // count
    inner = inner.reshape(count, step)
    if not np.allclose(inner, inner[0]):
        raise FigureError("inner sweep differs between outer values")
    return inner[0], values.reshape(count, step)


def crossing(x, y, level, where):
    found = np.concatenate([figures.crossings(x, y, level, rising) for rising in (True, False)])
    if len(found) != 1:
        raise FigureError(f"{where}: {len(found)} crossings of {level:.4g}, expected one")
    return float(found[0])


def echoed(stdout, name, where):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
    if len(found) == 0:
        raise FigureError(f"{where}: '{name}' not printed")
    return [figures.parse_number(value, where) for value in found]


# Block runs

def diodes(settings):
    run_deck(settings, "diodes", block("diodes"))
    folder = settings["folder"]
    vrep, irep = read_pairs(folder / "diode_rep.txt", "v-sweep", "idr")
    vref, iref = read_pairs(folder / "diode_ref.txt", "v-sweep", "idref")
    # The outer sweep of the other diode has two points; keep the first
    vrep, irep = split_sweep(vrep, irep, 2)
    vref, iref = split_sweep(vref, iref, 2)
    return {"diode_rep": (vrep, irep[0]), "diode_ref": (vref, iref[0])}


def levels_text(levels):
    return " ".join(f"{level:g}" for level in levels)


def driver(settings):
    run_deck(settings, "driver", render(block("driver"), {"IOUT_LEVELS": levels_text(OUTPUT_LEVELS)}))
    voltage, current = read_pairs(settings["folder"] / "driver_diode.txt", "v-sweep", "idrv")
    table = figures.read_table(settings["folder"] / "driver_cap.txt", required=("drv_v", "driver_f"))
    return {"driver_diode": (voltage, current), "driver_cap": (table["drv_v"], table["driver_f"])}


def lattice_window(center, start, step, stop, window):
    # The points of a sweep lattice within a window about a centre, clipped to the lattice's ends
    low = max(start, start + np.floor((center - window - start) / step + 1e-9) * step)
    high = min(stop, start + np.ceil((center + window - start) / step - 1e-9) * step)
    if high - low < 2 * step - 1e-9:
        raise FigureError(f"window about {center:.4g} V leaves the sweep from {start} to {stop} V")
    return np.round(np.arange(low, high + step / 2, step), 6)


def ota(settings, vref, gbus):
    # Only the output levels about the estimate of gbus, since the loop's solution is all that the
    # model takes from the offset
    levels = lattice_window(gbus, OTA_LEVEL_START, OTA_LEVEL_STEP, OTA_LEVEL_STOP, OTA_WINDOW)
    values = {"VREF": f"{vref:.6f}", "INP_START": f"{vref - 0.08:.6f}",
              "INP_STOP": f"{vref + 0.08:.6f}", "OUT_START": f"{levels[0]:.6g}", "OUT_STOP": f"{levels[-1]:.6g}"}
    run_deck(settings, "ota", render(block("ota"), values))
    folder = settings["folder"]
    inp, current = read_pairs(folder / "ota_offset.txt", "v-sweep", "iota")
    inp, current = split_sweep(inp, current, len(levels))

    # Keep the output levels where the OTA can balance: below its floor it can't sink enough
    kept, offsets = [], []
    for level, row in zip(levels, current):
        if np.any(row > 0) and np.any(row < 0):
            kept.append(level)
            offsets.append(crossing(inp, row, 0.0, f"OTA output held at {level} V") - vref)
    if len(kept) < 3 or np.any(np.diff(kept) > OTA_LEVEL_STEP + 1e-3):
        raise FigureError(f"OTA balances at output levels {kept} only")
    bias = read_keyed(folder / "ota_bias.txt")
    return {"ota_offset": (np.array(kept), np.array(offsets)), "ota_tail_a": bias["tail_a"],
            "ota_supply_a": bias["supply_a"], "ota_cout_f": bias["cout_f"]}


def replica(settings, vrep, gbus):
    # gbus about the estimate of the solution, on the lattice of a sweep from 0.1 V
    levels = lattice_window(gbus, REPLICA_GBUS_START, REPLICA_GBUS_STEP, settings["vdd"], REPLICA_WINDOW)
    start, stop, step = vrep - 0.03, vrep + 0.03, 0.03
    values = {"VREP": f"{vrep:.6f}", "VDD": settings["vdd"], "REP_START": f"{start:.6f}",
              "REP_STOP": f"{stop + 1e-6:.6f}", "REP_STEP": step, "GBUS_START": f"{levels[0]:.6g}",
              "GBUS_STOP": f"{levels[-1] + 1e-6:.6f}"}
    run_deck(settings, "replica", render(block("replica"), values))
    swept, current = read_pairs(settings["folder"] / "replica.txt", "v-sweep", "irep")
    swept, current = split_sweep(swept, current, 3)
    if len(swept) != len(levels) or not np.allclose(swept, levels, atol=1e-6):
        raise FigureError(f"replica swept gbus over {len(swept)} points, expected {len(levels)}")
    return {"replica": (swept, np.array([start, vrep, stop]), current)}


def replica_estimate(unit_grid, diode_rep, vrep):
    # gbus at which eight units with their outputs at V(rep) carry Dr's current there
    gbus, outputs, current = unit_grid
    at_rep = np.array([np.interp(vrep, outputs, current[:, column]) for column in range(len(gbus))])
    needed = float(np.interp(vrep, *diode_rep))
    if needed <= 0:
        raise FigureError(f"Dr carries {needed:.4g} A at {vrep:.4g} V")
    return crossing(gbus, np.log(np.maximum(REPLICA_UNITS * at_rep, 1e-30) / needed), 0.0,
                    "unit estimate of the replica's gbus")


def unit(settings):
    run_deck(settings, "unit", render(block("unit"), {"VDD": settings["vdd"]}))
    folder = settings["folder"]
    gbus, current = read_pairs(folder / "unit.txt", "v-sweep", "iunit")
    outputs = np.round(np.arange(0.1, 1.3 + 1e-9, 0.1), 3)
    gbus, current = split_sweep(gbus, current, len(outputs))
    leak = read_keyed(folder / "unit_leak.txt")["leak_a"]
    return {"unit": (gbus, outputs, current), "unit_leak_a": leak}


def capacitance(settings, gbus, vrep, viout):
    values = {"VREP": f"{vrep:.6f}", "VIOUT": f"{viout:.6f}", "VDD": settings["vdd"], "GBUS": f"{gbus:.6f}",
              "GBUS_LEVELS": levels_text(CAP_LEVELS), "IOUT_LEVELS": levels_text(OUTPUT_LEVELS)}
    run_deck(settings, "gbuscap", render(block("gbuscap"), values))
    table = figures.read_table(settings["folder"] / "gbus_cap.txt",
                               required=("gbus_v", "switch_on_f", "switch_off_f"))
    output = figures.read_table(settings["folder"] / "output_cap.txt", required=("iout_v", "output_f"))
    return {"gbus_cap_on": (table["gbus_v"], table["switch_on_f"]),
            "gbus_cap_off": (table["gbus_v"], table["switch_off_f"]),
            "output_cap": (output["iout_v"], output["output_f"])}


def switching(settings, gbus, vrep, viout):
    values = {"GBUS": f"{gbus:.6f}", "VREP": f"{vrep:.6f}", "VIOUT": f"{viout:.6f}"}
    run_deck(settings, "switching", render(block("switching"), values))
    return switching_tables(settings["folder"] / "switching.txt")


def switching_tables(path):
    table = figures.read_table(path, required=("time", "iout", "igbus"))
    time, current, gbus_current = table["time"], table["iout"], table["igbus"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (gbus_current[1:] + gbus_current[:-1]) / 2)))

    # Each bit's current over its switch edges, as a share of its settled current
    tables = {}
    for bit in range(8):
        edge = SWITCH_FIRST + bit * SWITCH_SLOT
        fall = edge + SWITCH_ON
        base = figures.window_mean(time, current, edge - SWITCH_WINDOW, edge)
        final = figures.window_mean(time, current, fall - SWITCH_WINDOW, fall) - base
        if bit == 0:
            if final <= 0:
                raise FigureError(f"switching: bit 0 settles at {final:.4g} A")
            unit = final
        if not 0.8 < final / ((1 << bit) * unit) < 1.2:
            raise FigureError(f"switching: bit {bit} settles at {final:.4g} A, not {1 << bit} times "
                              f"bit 0's {unit:.4g} A")
        for name, start, length in (("on", edge, SWITCH_ON), ("off", fall, SWITCH_SLOT - SWITCH_ON)):
            since = np.arange(0.0, length - SWITCH_WINDOW / 2, SWITCH_SAMPLE)
            share = (np.interp(start + since, time, current) - base) / final
            taken = np.interp(start + since, time, charge) - np.interp(start, time, charge)
            tables[f"{name}_shape_{bit}"] = (since, share)
            tables[f"{name}_charge_{bit}"] = (since, taken)
    return tables


def bench_deck(name):
    # A project bench with the core and fixture taken from the sign-off netlist and the project
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace(".include ../spice/khaviq_core.spice", "")
    return text.replace(".include khaviq_fixture.spice", f".include {ROOT / 'benches' / 'khaviq_fixture.spice'}")


def powerdown(settings, core):
    stdout = run_deck(settings, "powerdown", bench_deck("powerdown"), includes=[core])
    return {"pd_supply_a": echoed(stdout, "ipd_core_na", "powerdown")[0] * 1e-9}


def loop(settings, core):
    stdout = run_deck(settings, "loop", bench_deck("loop"), includes=[core])
    pm = echoed(stdout, "pm_deg", "loop")
    crossover = echoed(stdout, "crossover_khz", "loop")
    if len(pm) != 2 or len(crossover) != 2:
        raise FigureError("loop: expected figures at codes 0 and 255")
    return {"loop_pm_deg": pm, "loop_crossover_hz": [value * 1e3 for value in crossover]}


def whole_core(settings, core):
    text = (ROOT / "model" / "blocks" / "core.sp").read_text()
    text = text.replace("@FIXTURE@", str(ROOT / "benches" / "khaviq_fixture.spice"))
    stdout = run_deck(settings, "core", text, includes=[core])
    return {name: echoed(stdout, name, "core")[0] for name in ("core_fs_a", "core_gbus_v", "core_iref_a")}


# Parameter file

def parameter_supply(path):
    # The vdda at which a parameter file's block runs were made
    for number, tokens in figures.read_lines(path):
        if tokens[:2] == ["scalar", "vdda"] and len(tokens) == 3:
            return figures.parse_number(tokens[2], f"{path}:{number}")
    raise FigureError(f"{path}: no vdda")


def write_parameters(path, settings, scalars, tables, grids):
    lines = [f"# Khaviq model parameters at {settings['corner']}, written by model/model_bench.py "
             "from the block runs", f"corner {settings['corner']}"]
    for name, value in scalars.items():
        lines.append(f"scalar {name} {value:.9g}")
    for name, (x, y) in tables.items():
        lines.append(f"table {name} {len(x)}")
        lines += [f"{a:.9g} {b:.9g}" for a, b in zip(x, y)]
    for name, (x, y, z) in grids.items():
        # Rows of z follow y, columns follow x
        lines.append(f"grid {name} {len(x)} {len(y)}")
        lines.append(" ".join(f"{a:.9g}" for a in x))
        lines.append(" ".join(f"{b:.9g}" for b in y))
        lines += [" ".join(f"{c:.9g}" for c in row) for row in z]
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def static_parameters(settings):
    # What the model's static solution needs: the diodes, the driver's diode, one unit, the OTA's
    # offset and the replica, the last two about an estimate of gbus from the unit
    scalars, tables, grids = {"vdda": settings["vdd"]}, {}, {}

    found = diodes(settings)
    tables.update(found)
    vref = crossing(*found["diode_ref"], IREF, "Dref at iref")

    found = driver(settings)
    tables["driver_diode"] = found["driver_diode"]
    driver_cap = found["driver_cap"]
    viout = crossing(*found["driver_diode"], FULL_SCALE * IREF / 8, "driver diode at full scale")

    found = unit(settings)
    grids["unit"] = found["unit"]
    scalars["unit_leak_a"] = found["unit_leak_a"]
    guess = replica_estimate(grids["unit"], tables["diode_rep"], vref)
    print(f"model_bench: gbus estimate {guess:.4f} V at V(ref) {vref:.4f} V", file=sys.stderr, flush=True)

    # Estimate gbus again at V(rep) until it stands still, moving the OTA's levels with it so that
    # they span the replica's window, where the model's bisection reads the offset
    def spanned(center, levels):
        window = lattice_window(center, REPLICA_GBUS_START, REPLICA_GBUS_STEP, settings["vdd"], REPLICA_WINDOW)
        return levels[0] <= window[0] and window[-1] <= levels[-1]

    estimate, found = guess, None
    for _ in range(ESTIMATE_PASSES):
        if found is None or not spanned(estimate, found["ota_offset"][0]):
            found = ota(settings, vref, estimate)
        levels, offsets = found["ota_offset"]
        vrep = vref + float(np.interp(estimate, levels, offsets))
        previous, estimate = estimate, replica_estimate(grids["unit"], tables["diode_rep"], vrep)
        print(f"model_bench: gbus estimate {estimate:.4f} V at V(rep) {vrep:.4f} V", file=sys.stderr, flush=True)
        if abs(estimate - previous) < 1e-3 and spanned(estimate, levels):
            break
    else:
        raise FigureError(f"gbus estimate still moves after {ESTIMATE_PASSES} passes")
    tables["ota_offset"] = found["ota_offset"]
    carried = {"bias": {name: found[name] for name in ("ota_tail_a", "ota_supply_a", "ota_cout_f")},
               "driver_cap": driver_cap, "vrep": vrep, "viout": viout}

    grids.update(replica(settings, vrep, estimate))
    return scalars, tables, grids, carried


def dynamic_parameters(settings, core, carried, gbus):
    # What the loop, power-down, wake-up and the output's tail need beyond the static solution
    scalars = dict(carried["bias"])
    tables = capacitance(settings, gbus, carried["vrep"], carried["viout"])
    tables["driver_cap"] = carried["driver_cap"]
    scalars.update(powerdown(settings, core))
    found = loop(settings, core)
    scalars["loop_pm0_deg"], scalars["loop_pm255_deg"] = found["loop_pm_deg"]
    scalars["loop_fc0_hz"], scalars["loop_fc255_hz"] = found["loop_crossover_hz"]
    return scalars, tables


# Model run

STATIC_FIGURES = ("model_fs_a", "model_gbus_v")


def run_model(folder, params, iref, vdda, name="model_fs", static=False):
    binary = folder / f"{name}.vvp"
    sources = [ROOT / "rtl" / "khaviq_seq.sv", ROOT / "model" / "khaviq_dac_model.sv",
               ROOT / "model" / "khaviq_model_tb.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "khaviq_model_tb", "-o", str(binary)]
                                 + [str(source) for source in sources], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise FigureError(f"iverilog failed: {compile_run.stderr.strip()}")
    print(f"model_bench: running the model ({name})", file=sys.stderr)
    mode = ["+mode=static", "+khaviq_static"] if static else []
    result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", f"+iref={iref:.9g}",
                             f"+vdda={vdda:.6g}"] + mode,
                            capture_output=True, text=True, timeout=600)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model_error" in result.stdout:
        raise FigureError(f"model run failed, see {log}")
    values = {}
    names = STATIC_FIGURES if static else STATIC_FIGURES + ("model_wakeup_us", "model_iq_a", "model_ipd_a")
    for name in names:
        values[name] = echoed(result.stdout, name, "model run")[0]
    return values


def agreement(model, core, iref):
    figures = {
        "fs_agree_pct": abs(model["model_fs_a"] / core["core_fs_a"] - 1) * 100,
        "fs_signed_pct": (model["model_fs_a"] / core["core_fs_a"] - 1) * 100,
        "fs_error_pct": (model["model_fs_a"] / (FULL_SCALE * iref / 8) - 1) * 100,
        "fs_model_ua": model["model_fs_a"] * 1e6,
        "fs_core_ua": core["core_fs_a"] * 1e6,
        "gbus_model_v": model["model_gbus_v"],
        "gbus_core_v": core["core_gbus_v"],
    }
    if "model_wakeup_us" in model:
        figures.update(model_wakeup_us=model["model_wakeup_us"], model_iq_ua=model["model_iq_a"] * 1e6,
                       model_ipd_na=model["model_ipd_a"] * 1e9)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Make the model's parameters from block runs at the "
                                                 "sign-off corner and compare its full scale with the core.")
    parser.add_argument("--static", action="store_true",
                        help="only the static solution's block runs, the model's static mode and the core")
    arguments = parser.parse_args()
    try:
        settings = corner_settings()
        folder = settings["folder"]
        core = core_copy(folder)
        scalars, tables, grids, carried = static_parameters(settings)

        # Feed the model the reference current that reaches the core past the source's resistance
        whole = whole_core(settings, core)
        iref = whole["core_iref_a"]
        path = write_parameters(folder / "khaviq_model_static.txt", settings, scalars, tables, grids)
        static = run_model(folder, path, iref, settings["vdd"], "model_static", static=True)
        if arguments.static:
            text = figures.format_figures(agreement(static, whole, iref))
        else:
            # Switch each bit at the model's own gbus, then run the model with its kicks
            more, found = dynamic_parameters(settings, core, carried, static["model_gbus_v"])
            scalars.update(more)
            tables.update(found)
            tables.update(switching(settings, static["model_gbus_v"], carried["vrep"], carried["viout"]))
            path = write_parameters(folder / "khaviq_model_params.txt", settings, scalars, tables, grids)
            model = run_model(folder, path, iref, settings["vdd"])
            text = figures.format_figures(agreement(model, whole, iref))
    except FigureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
