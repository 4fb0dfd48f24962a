#!/usr/bin/env python3
"""Khaviq logic bench and reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

RTL = ROOT / "rtl" / "khaviq_seq.sv"
MODEL = ROOT / "model" / "khaviq_dac_model.sv"
LOGIC_TB = ROOT / "tb" / "khaviq_logic_tb.sv"
RESET_TB = ROOT / "tb" / "khaviq_reset_tb.sv"
PARAMS = [ROOT / "model" / "params" / "khaviq_tt.txt", ROOT / "model" / "params" / "khaviq_ss_cold.txt"]

# Current that the core gets past the fixture's 100 Mohm source resistance
IREF_A = 0.99206e-6
RUN_TIMEOUT_S = 600

FAILURES = re.compile(r"^failures = (\d+)$", re.M)
RESET = re.compile(r"^reset_unknowns = (\d+)$", re.M)
PD_LOW = re.compile(r"^pd_low_unknowns = (\d+)$", re.M)


class BenchError(Exception):
    pass


def progress(text):
    print(f"run_logic: {text}", file=sys.stderr, flush=True)


def compile_bench(top, bench, rtl, folder):
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), str(rtl), str(MODEL), str(bench)]
    progress("compiling " + " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return binary


def supply(params):
    """The vdda at which the parameter file's block runs were made."""
    try:
        return model_bench.parameter_supply(params)
    except model_bench.FigureError as error:
        raise BenchError(f"the model rejected {params.name}: {error}") from None


def run_bench(binary, params, plusargs, log):
    """Run one bench and return its output; a model error or a crash raises."""
    if not params.is_file():
        raise BenchError(f"parameter file {params} is missing")
    command = ["vvp", "-n", str(binary), f"+khaviq_params={params}", f"+iref={IREF_A:.6g}",
               f"+vdda={supply(params):.6g}"]
    command += [f"+{argument}" for argument in plusargs]
    progress("running " + " ".join(command[2:]))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{binary.name} still running after {RUN_TIMEOUT_S} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    for line in output.splitlines():
        if line.startswith(("FAIL", "bench:", "reset:", "model:", "model_error")):
            progress(f"{params.stem}: {line}")
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {params.name}")
    if "model_error" in output:
        raise BenchError(f"the model rejected {params.name}")
    return output


def figure(pattern, output, name):
    match = pattern.search(output)
    if match is None:
        raise BenchError(f"no {name} line in the run's output")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source")
    parser.add_argument("--params", type=Path, action="append", help="model parameter file (repeat)")
    parser.add_argument("--plusarg", action="append", default=[],
                        help="extra plusarg for the logic bench, such as step=12")
    parser.add_argument("--part", choices=["both", "logic", "reset"], default="both",
                        help="run the logic bench or the reset test alone")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = options.params or PARAMS
    progress(f"working in {folder}")

    figures = []
    try:
        # Logic bench, once per parameter set
        if options.part != "reset":
            logic = compile_bench("khaviq_logic_tb", LOGIC_TB, options.rtl, folder)
            failures = 0
            for path in params:
                output = run_bench(logic, path.resolve(), options.plusarg, folder / f"logic_{path.stem}.log")
                count = figure(FAILURES, output, "failures")
                progress(f"{path.stem}: {count} failed checks")
                failures += count
            figures.append(("failures", failures))

        # Reset test with the first parameter set
        if options.part != "logic":
            reset = compile_bench("khaviq_reset_tb", RESET_TB, options.rtl, folder)
            output = run_bench(reset, params[0].resolve(), [], folder / "reset.log")
            figures.append(("reset_unknowns", figure(RESET, output, "reset_unknowns")))
            figures.append(("pd_low_unknowns", figure(PD_LOW, output, "pd_low_unknowns")))
    except BenchError as error:
        progress(f"error: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
