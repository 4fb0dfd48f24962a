"""Khaviq real-number model: its loop solution, parameters and agreement."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

SOURCES = [ROOT / "rtl" / "khaviq_seq.sv", ROOT / "model" / "khaviq_dac_model.sv",
           ROOT / "model" / "khaviq_model_tb.sv"]
TT_PARAMS = ROOT / "model" / "params" / "khaviq_tt.txt"

# Whole core at tt with the extracted array, from the model bench run that wrote khaviq_tt.txt:
# core_fs_a and core_iref_a.
CORE_FS_TT = 31.6137e-6
CORE_IREF_TT = 0.992048e-6

UNIT = 125e-9
SLOPE = 0.1
DIODE_START = 0.5
DIODE_GAIN = 1e-5
DRIVER_GAIN = 1e-4
OUTPUT_GAIN = 0.01


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_fs.vvp"
    print("compiling the model")
    subprocess.run(["iverilog", "-g2012", "-s", "khaviq_model_tb", "-o", str(path)]
                   + [str(source) for source in SOURCES], check=True)
    return path


def run_model(binary, params, iref=1e-6):
    print("running the model on", Path(params).name)
    result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", f"+iref={iref}"],
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def synthetic(path, replica_units=8, offset=0.0, static=False, output_cap=1.2e-12, driver_cap=0.3e-12):
    # Diodes linear from 0.5 V, 10 uA/V; replica and unit exponential in gbus with 0.1 V a decade of e;
    # the unit's current rises by 1% a volt of V(iout); the driver's diode is 10 kohm.
    # A static set holds only what the loop's solution and the settled currents need.
    gbus = np.round(np.arange(0.2, 1.8001, 0.01), 4)
    outputs = np.round(np.arange(0.0, 1.2001, 0.1), 4)
    volts = np.round(np.arange(0.3, 1.2001, 0.002), 4)
    unit = UNIT * np.exp(-(gbus - 0.8) / SLOPE)
    tables = {
        "diode_rep": (volts, (volts - DIODE_START) * DIODE_GAIN),
        "diode_ref": (volts, (volts - DIODE_START) * DIODE_GAIN),
        "ota_offset": (np.array([0.3, 1.7]), np.array([offset, offset])),
        "driver_diode": (np.round(np.arange(0.0, 1.2001, 0.002), 4),
                         np.round(np.arange(0.0, 1.2001, 0.002), 4) * DRIVER_GAIN),
        "gbus_cap_on": (np.array([0.2, 1.8]), np.array([10e-12, 10e-12])),
        "gbus_cap_off": (np.array([0.2, 1.8]), np.array([20e-12, 20e-12])),
        "output_cap": (np.array([0.0, 1.2]), np.array([output_cap, output_cap])),
        "driver_cap": (np.array([0.0, 1.2]), np.array([driver_cap, driver_cap])),
    }
    grids = {
        "replica": (gbus, np.array([0.6, 0.7]), np.array([replica_units * unit] * 2)),
        "unit": (gbus, outputs, np.array([unit * (1 + OUTPUT_GAIN * level) for level in outputs])),
    }
    scalars = {"vdda": 1.8, "ota_tail_a": 3e-6, "ota_supply_a": 4e-6, "ota_cout_f": 0.0,
               "unit_leak_a": 0.0, "pd_supply_a": 2e-9, "loop_pm0_deg": 80.0, "loop_pm255_deg": 65.0,
               "loop_fc0_hz": 200e3, "loop_fc255_hz": 400e3}
    if static:
        scalars = {name: scalars[name] for name in ("vdda", "unit_leak_a")}
        tables = {name: value for name, value in tables.items()
                  if name not in ("gbus_cap_on", "gbus_cap_off", "output_cap", "driver_cap")}
    model_bench.write_parameters(path, {"corner": "synthetic"}, scalars, tables, grids)
    return path


def expected_full_scale(iref, replica_units=8, offset=0.0):
    # Dr carries the current of V(ref) + offset; each unit carries that over the replica's count,
    # raised by the output term at V(iout) = iout / DRIVER_GAIN
    replica = iref + offset * DIODE_GAIN
    unit = replica / replica_units
    return 255 * unit / (1 - 255 * unit * OUTPUT_GAIN / DRIVER_GAIN)


def test_synthetic_known_answer(binary, tmp_path):
    result, printed = run_model(binary, synthetic(tmp_path / "params.txt"))
    assert "model_error" not in result.stdout, result.stdout
    assert printed["model_fs_a"] == pytest.approx(expected_full_scale(1e-6), rel=1e-4)
    assert printed["model_gbus_v"] == pytest.approx(0.8, abs=1e-4)
    # The OTA's 4 uA and the replica's iref while the loop runs, the core's 2 nA in power-down
    assert printed["model_iq_a"] == pytest.approx(5e-6, rel=1e-4)
    assert printed["model_ipd_a"] == pytest.approx(2e-9, rel=1e-6)


def test_synthetic_offset_moves_full_scale(binary, tmp_path):
    # A 1 mV offset puts 10 nA more through Dr, 1% of iref
    params = synthetic(tmp_path / "params.txt", offset=1e-3)
    _, printed = run_model(binary, params)
    assert printed["model_fs_a"] == pytest.approx(expected_full_scale(1e-6, offset=1e-3), rel=1e-4)
    assert printed["model_fs_a"] / expected_full_scale(1e-6) == pytest.approx(1.01, rel=1e-3)


@pytest.mark.parametrize("iref", [0.992e-6, 1.3e-6])
def test_synthetic_follows_iref(binary, tmp_path, iref):
    _, printed = run_model(binary, synthetic(tmp_path / "params.txt"), iref=iref)
    assert printed["model_fs_a"] == pytest.approx(expected_full_scale(iref), rel=1e-4)
    assert printed["model_gbus_v"] == pytest.approx(0.8 - SLOPE * math.log(iref / 1e-6), abs=1e-4)


def test_synthetic_seven_unit_replica(binary, tmp_path):
    _, printed = run_model(binary, synthetic(tmp_path / "params.txt", replica_units=7))
    assert printed["model_fs_a"] == pytest.approx(expected_full_scale(1e-6, replica_units=7), rel=1e-4)


def test_output_tail_known_answer(binary, tmp_path):
    # With every unit off the node decays through the 10 kohm diode with R (Ca + Cd) = 1 us, and the
    # pin carries the array's share Ca / (Ca + Cd) = 0.8 of the diode's current
    params = synthetic(tmp_path / "params.txt", output_cap=80e-12, driver_cap=20e-12)
    wave = tmp_path / "wave.txt"
    print("running the model through the dac sequence")
    result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", "+mode=dac", f"+out={wave}"],
                            capture_output=True, text=True, timeout=300)
    assert "model_error" not in result.stdout, result.stdout
    table = model_bench.figures.read_table(wave, required=("time", "sw7", "iout"))
    time, current = table["time"], table["iout"]
    # The sample that shows the switches off may still hold the step before, so start one later
    edge = int(np.flatnonzero((table["sw7"][:-1] > 0.9) & (table["sw7"][1:] < 0.9))[0]) + 1
    start = edge + 1
    later = start + int(round(1e-6 / (time[start + 1] - time[start])))
    assert current[start] / current[edge - 1] == pytest.approx(0.8, rel=0.03)
    assert current[start] / current[later] == pytest.approx(math.e, rel=0.01)


def run_static(folder, params, iref=1e-6):
    print("running the model's static mode on", Path(params).name)
    return model_bench.run_model(folder, params, iref, 1.8, "static", static=True)


def test_static_known_answer(tmp_path):
    # The bench's own compile and run of the static mode, on a set without loop or switching entries
    printed = run_static(tmp_path, synthetic(tmp_path / "static.txt", static=True))
    assert printed["model_fs_a"] == pytest.approx(expected_full_scale(1e-6), rel=1e-4)
    assert printed["model_gbus_v"] == pytest.approx(0.8, abs=1e-4)
    assert "model_wakeup_us" not in printed


def test_static_matches_full_model(binary, tmp_path):
    # Both modes solve the same loop, so the loop's entries must not move the full scale
    static = run_static(tmp_path, synthetic(tmp_path / "static.txt", static=True, offset=1e-3))
    _, full = run_model(binary, synthetic(tmp_path / "full.txt", offset=1e-3))
    assert static["model_fs_a"] == pytest.approx(full["model_fs_a"], rel=1e-6)


def test_static_offset_fails_error_row(tmp_path):
    # A 40 mV OTA offset puts 40% more current through Dr, far outside the row's 3%
    printed = run_static(tmp_path, synthetic(tmp_path / "static.txt", static=True, offset=40e-3))
    core = {"core_fs_a": expected_full_scale(1e-6), "core_gbus_v": 0.8, "core_iref_a": 1e-6}
    figures = model_bench.agreement(printed, core, 1e-6)
    print(f"fs_error_pct = {figures['fs_error_pct']:.3f}")
    assert figures["fs_error_pct"] > 3.0
    assert "model_wakeup_us" not in figures


@pytest.mark.parametrize("drop", ["grid replica", "table ota_offset", "scalar unit_leak_a"])
def test_static_refuses_incomplete_set(tmp_path, drop):
    lines = synthetic(tmp_path / "static.txt", static=True).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(drop))
    stop = start + 1
    while stop < len(lines) and lines[stop].split()[0] not in ("table", "grid", "scalar", "end"):
        stop += 1
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:start] + lines[stop:]) + "\n")
    with pytest.raises(model_bench.FigureError, match="model run failed"):
        run_static(tmp_path, path)
    assert "model_error" in (tmp_path / "static.log").read_text()


def test_full_mode_refuses_static_set(binary, tmp_path):
    result, printed = run_model(binary, synthetic(tmp_path / "static.txt", static=True))
    assert "model_error: table 4 missing" in result.stdout
    assert "model_fs_a" not in printed


def scaled_replica(source, target, factor):
    lines = source.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("grid replica"))
    rows = int(lines[start].split()[3])
    for row in range(start + 3, start + 3 + rows):
        lines[row] = " ".join(f"{float(value) * factor:.9g}" for value in lines[row].split())
    target.write_text("\n".join(lines) + "\n")
    return target


def test_tt_parameters_agree_with_core(binary):
    _, printed = run_model(binary, TT_PARAMS, iref=CORE_IREF_TT)
    agreement = abs(printed["model_fs_a"] / CORE_FS_TT - 1) * 100
    print(f"fs_agree_pct = {agreement:.4f}")
    assert agreement < 1.0


def test_seven_unit_replica_fails_agreement(binary, tmp_path):
    # A replica of seven units gives seven eighths of the current at every gbus
    params = scaled_replica(TT_PARAMS, tmp_path / "seven.txt", 7 / 8)
    _, nominal = run_model(binary, TT_PARAMS, iref=CORE_IREF_TT)
    _, seven = run_model(binary, params, iref=CORE_IREF_TT)
    agreement = abs(seven["model_fs_a"] / CORE_FS_TT - 1) * 100
    print(f"seven-unit replica: fs_agree_pct = {agreement:.3f}")
    assert seven["model_fs_a"] / nominal["model_fs_a"] == pytest.approx(8 / 7, rel=2e-3)
    assert agreement > 1.0


def test_iref_past_source_resistance(binary):
    # The bench source's 100 Mohm takes 0.8% of iref, which the agreement must not count
    _, full = run_model(binary, TT_PARAMS, iref=1e-6)
    _, past = run_model(binary, TT_PARAMS, iref=CORE_IREF_TT)
    assert full["model_fs_a"] / past["model_fs_a"] == pytest.approx(1e-6 / CORE_IREF_TT, rel=1e-3)
    assert abs(full["model_fs_a"] / CORE_FS_TT - 1) * 100 > 0.5


@pytest.mark.parametrize("edit", ["missing", "truncated", "unknown", "scalar", "empty_table"])
def test_bad_parameters_fail(binary, tmp_path, edit):
    text = synthetic(tmp_path / "good.txt").read_text()
    path = tmp_path / "bad.txt"
    if edit == "truncated":
        path.write_text(text[: len(text) // 2])
    elif edit == "unknown":
        path.write_text(text.replace("grid unit", "grid units"))
    elif edit == "scalar":
        path.write_text(text.replace("scalar ota_tail_a", "scalar ota_tail"))
    elif edit == "empty_table":
        path.write_text(re.sub(r"table diode_ref \d+\n(.*\n)*?(?=table)", "", text))
    result, printed = run_model(binary, path)
    assert "model_error" in result.stdout
    assert "model_fs_a" not in printed


def test_bench_agreement_figures():
    model = {"model_fs_a": 32.0e-6, "model_gbus_v": 0.8, "model_wakeup_us": 12.0, "model_iq_a": 5e-6,
             "model_ipd_a": 2e-9}
    core = {"core_fs_a": 31.68e-6, "core_gbus_v": 0.81, "core_iref_a": 1e-6}
    result = model_bench.agreement(model, core, 1e-6)
    assert result["fs_agree_pct"] == pytest.approx(1.0101, rel=1e-4)
    assert result["fs_signed_pct"] == pytest.approx(1.0101, rel=1e-4)
    assert result["fs_error_pct"] == pytest.approx(100 * (32.0 / 31.875 - 1), rel=1e-6)
    flipped = model_bench.agreement({**model, "model_fs_a": 31.36e-6}, core, 1e-6)
    assert flipped["fs_agree_pct"] == pytest.approx(1.0101, rel=1e-4)
    assert flipped["fs_signed_pct"] < 0


def test_block_deck_runs_at_the_corner_supply(tmp_path):
    # Every block deck sets vdd=1.8 for its own runs, which must not override the corner's header
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = ("Supply check\n.param vdd=1.8\nvdda vdda 0 {vdd}\nrload vdda 0 1k\n"
            ".control\nop\nlet supply = v(vdda)\necho \"supply = $&supply\"\n.endc\n.end\n")
    settings = {"header": header, "netlist": netlist, "folder": tmp_path}
    stdout = model_bench.run_deck(settings, "supply", deck)
    assert model_bench.echoed(stdout, "supply", "supply check") == [pytest.approx(1.62)]


def test_block_deck_needs_the_header_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vccd=1.8\n")
    with pytest.raises(model_bench.FigureError, match="no .param vdd"):
        model_bench.corner_supply(header, ".param vdd=1.8\n")


def test_crossing_needs_one_crossing():
    x = np.linspace(0, 1, 11)
    assert model_bench.crossing(x, x - 0.35, 0.0, "line") == pytest.approx(0.35)
    with pytest.raises(model_bench.FigureError):
        model_bench.crossing(x, x + 1, 0.0, "no crossing")
    with pytest.raises(model_bench.FigureError):
        model_bench.crossing(x, np.cos(6 * x), 0.0, "two crossings")


def write_switching(path, weights=None, charge=-1e-15):
    # Each bit's current ramps over 100 ns after a 300 ns delay; gbus takes a charge pulse at each edge
    weights = weights or [1 << bit for bit in range(8)]
    time = np.round(np.arange(0.0, 33e-6 + 1e-12, 5e-9), 12)
    current = np.full(time.size, 1e-12)
    gbus = np.zeros(time.size)
    for bit, weight in enumerate(weights):
        edge = model_bench.SWITCH_FIRST + bit * model_bench.SWITCH_SLOT
        fall = edge + model_bench.SWITCH_ON
        rise = np.clip((time - edge - 300e-9) / 100e-9, 0, 1) - np.clip((time - fall - 300e-9) / 100e-9, 0, 1)
        current += weight * UNIT * rise
        for start, sign in ((edge, 1), (fall, -1)):
            pulse = (time >= start + 300e-9) & (time < start + 400e-9)
            gbus[pulse] += sign * weight * charge / 100e-9
    lines = ["time iout igbus"] + [f"{t:.12e} {i:.9e} {g:.9e}" for t, i, g in zip(time, current, gbus)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_switching_shapes_known_answer(tmp_path):
    tables = model_bench.switching_tables(write_switching(tmp_path / "switching.txt"))
    for bit in range(8):
        since, share = tables[f"on_shape_{bit}"]
        assert np.interp(0.25e-6, since, share) == pytest.approx(0.0, abs=1e-6)
        assert np.interp(0.35e-6, since, share) == pytest.approx(0.5, abs=1e-3)
        assert share[-1] == pytest.approx(1.0, abs=1e-6)
        since, share = tables[f"off_shape_{bit}"]
        assert share[0] == pytest.approx(1.0, abs=1e-6) and share[-1] == pytest.approx(0.0, abs=1e-6)
        _, taken = tables[f"on_charge_{bit}"]
        assert taken[-1] == pytest.approx(-(1 << bit) * 1e-15, rel=1e-3)
        _, taken = tables[f"off_charge_{bit}"]
        assert taken[-1] == pytest.approx((1 << bit) * 1e-15, rel=1e-3)


def test_switching_rejects_wrong_weight(tmp_path):
    weights = [1 << bit for bit in range(8)]
    weights[5] = 16
    with pytest.raises(model_bench.FigureError, match="bit 5"):
        model_bench.switching_tables(write_switching(tmp_path / "switching.txt", weights))


def test_switching_rejects_garbled_file(tmp_path):
    path = write_switching(tmp_path / "switching.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.FigureError):
        model_bench.switching_tables(path)


def test_supply_must_match_block_runs(binary, tmp_path):
    # The tables hold at the supply they were measured at
    params = synthetic(tmp_path / "params.txt")
    result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", "+vdda=1.62"],
                            capture_output=True, text=True, timeout=300)
    assert "model_error: vdda is 1.62 V" in result.stdout
