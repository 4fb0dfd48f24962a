"""Khaviq logic bench and reset test."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "run_logic.py"
RTL = ROOT / "rtl" / "khaviq_seq.sv"
TT = ROOT / "model" / "params" / "khaviq_tt.txt"
SS_COLD = ROOT / "model" / "params" / "khaviq_ss_cold.txt"
FAULT = ROOT / "tests" / "faults" / "ready_from_stored_quiet.patch"

FIGURE = re.compile(r"^(\w+) = (\d+)$")
LARGEST = re.compile(r"iout furthest from settled while ready, ([0-9.]+) LSB")


def run_script(folder, *arguments):
    """Run the script in its own folder; return the exit code, its figures and its progress."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(SCRIPT), *[str(argument) for argument in arguments]]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=900)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout holds a line that is not a figure: {line!r}"
        figures[match.group(1)] = int(match.group(2))
    print(f"exit {result.returncode}, figures {figures}")
    return result.returncode, figures, result.stderr


def patched_rtl(folder, old, new):
    """Copy the sequencer with one change, which must match exactly once."""
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in the sequencer"
    path = folder / "khaviq_seq.sv"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new))
    return path


PATCHES = {
    "hold_one_short": ("parameter int HOLD   = 40", "parameter int HOLD   = 39"),
    "one_stage_synchroniser": ("            en   <= sync;", "            en   <= 1'b1;"),
    "ready_not_falling_on_a_change": (
        "ready <= settle_done && quiet_next == QUIET_WIDTH'(STEP);",
        "ready <= settle_done && (ready || quiet_next == QUIET_WIDTH'(STEP));",
    ),
    "flag_ignored": ("if (en && (regulated || !cold) && count != WIDTH'(LAST))",
                     "if (en && count != WIDTH'(LAST))"),
    "cold_cleared_by_clock": (
        "    always_ff @(negedge pd or posedge por) begin\n"
        "        if (por)\n"
        "            cold <= 1'b1;\n"
        "        else\n"
        "            cold <= 1'b0;\n",
        "    always_ff @(posedge clk or posedge por) begin\n"
        "        if (por)\n"
        "            cold <= 1'b1;\n"
        "        else if (pd)\n"
        "            cold <= 1'b0;\n",
    ),
    "por_not_in_reset": ("assign reset = pd | por;", "assign reset = pd;"),
    "step_12": ("parameter int STEP   = 20", "parameter int STEP   = 12"),
    "step_8": ("parameter int STEP   = 20", "parameter int STEP   = 8"),
    "quiet_outside_reset": (
        "    always_ff @(posedge clk or posedge reset) begin\n"
        "        if (reset)\n"
        "            quiet <= QUIET_WIDTH'(STEP);\n"
        "        else\n"
        "            quiet <= quiet_next;\n",
        "    always_ff @(posedge clk) begin\n"
        "        quiet <= quiet_next;\n",
    ),
}


def garbled(folder, damage):
    lines = TT.read_text().splitlines()
    if damage == "truncated":
        lines = lines[: len(lines) // 2]
    else:
        index = next(number for number, line in enumerate(lines) if line.startswith("table ")) + 5
        lines[index] = lines[index].split()[0] + " garbled"
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "khaviq_garbled.txt"
    params.write_text("\n".join(lines) + "\n")
    return params


def faulted(folder):
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / RTL.name).write_text(RTL.read_text())
    print("applying", FAULT.name)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, check=True)
    return folder / "rtl" / RTL.name


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Every run is independent, so they share the machine four at a time
    top = tmp_path_factory.mktemp("logic")
    cases = {"clean": []}
    for name in ("hold_one_short", "one_stage_synchroniser", "ready_not_falling_on_a_change", "flag_ignored",
                 "cold_cleared_by_clock"):
        cases[name] = ["--rtl", patched_rtl(top / name, *PATCHES[name]), "--params", TT, "--part", "logic"]
    cases["planted_fault"] = ["--rtl", faulted(top / "fault"), "--params", TT, "--part", "logic"]
    # The bench is told STEP = 12, so only the iout checks can fail
    for count in (12, 8):
        name = f"step_{count}"
        cases[name] = ["--rtl", patched_rtl(top / name, *PATCHES[name]), "--params", SS_COLD,
                       "--part", "logic", "--plusarg", f"step={count}"]
    cases["quiet_outside_reset"] = ["--rtl", patched_rtl(top / "quiet", *PATCHES["quiet_outside_reset"]),
                                    "--params", TT, "--part", "reset"]
    cases["por_not_in_reset"] = ["--rtl", patched_rtl(top / "por", *PATCHES["por_not_in_reset"]),
                                 "--params", TT, "--part", "reset"]
    cases["missing_params"] = ["--params", top / "absent.txt"]
    for damage in ("truncated", "word_in_a_table"):
        cases[damage] = ["--params", garbled(top / damage, damage)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(run_script, top / "run" / name, *arguments)
                   for name, arguments in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_bench_passes_on_the_rtl(runs):
    code, figures, _ = runs["clean"]
    assert code == 0
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    # With pd low from power-up, the power-on reset alone must leave no unknown
    assert figures["pd_low_unknowns"] == 0


@pytest.mark.parametrize("name", ["hold_one_short", "one_stage_synchroniser",
                                  "ready_not_falling_on_a_change", "flag_ignored",
                                  "cold_cleared_by_clock", "planted_fault"])
def test_bench_fails_on_a_slip(runs, name):
    code, figures, _ = runs[name]
    assert code == 0
    assert figures["failures"] > 0


def short_step_fails(runs, count):
    code, figures, progress = runs[f"step_{count}"]
    assert code == 0
    largest = LARGEST.search(progress)
    assert largest, "no iout distance in the bench's progress"
    print(f"iout furthest from settled while ready at STEP = {count}, ss_cold: {largest.group(1)} LSB")
    assert figures["failures"] > 0


@pytest.mark.xfail(strict=False, reason="listed miss: with the stiff gate bus the model settles every "
                   "step of the bench within 3 us at ss_cold, so STEP = 12 is no longer short there")
def test_short_step_shows_in_iout_at_ss_cold(runs):
    short_step_fails(runs, 12)


def test_shorter_step_shows_in_iout_at_ss_cold(runs):
    # STEP = 8 (2 us) is shorter than the slowest step of the bench on the model at ss_cold
    short_step_fails(runs, 8)


def test_reset_test_counts_quiet_left_out_of_reset(runs):
    code, figures, _ = runs["quiet_outside_reset"]
    assert code == 0
    assert figures["reset_unknowns"] > 0


def test_reset_test_counts_pd_low_without_the_power_on_reset(runs):
    # Flops that only pd resets power up unknown while pd stays low
    code, figures, _ = runs["por_not_in_reset"]
    assert code == 0
    assert figures["pd_low_unknowns"] > 0


def test_missing_parameter_file_fails(runs):
    code, figures, progress = runs["missing_params"]
    assert code != 0
    assert figures == {}
    assert "missing" in progress


@pytest.mark.parametrize("damage", ["truncated", "word_in_a_table"])
def test_garbled_parameter_file_fails(runs, damage):
    code, figures, progress = runs[damage]
    assert code != 0
    assert figures == {}
    assert "rejected" in progress
