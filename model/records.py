#!/usr/bin/env python3
# Khaviq model records at every corner

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import khaviq_figures as figures  # noqa: E402
import model_bench  # noqa: E402
import step_search  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = [ROOT / "rtl" / "khaviq_seq.sv", ROOT / "model" / "khaviq_dac_model.sv",
           ROOT / "model" / "khaviq_model_tb.sv"]
IREF = 0.99206e-6


def log(message):
    print(f"records: {message}", file=sys.stderr, flush=True)


def parameters(corner, folder):
    path = folder / "spec" / "model" / corner / "khaviq_model_params.txt"
    if path.exists():
        log(f"{corner}: parameters from {path}")
        return path
    log(f"{corner}: running the model bench")
    result = subprocess.run(["signoff", "sim", "signoff/khaviq.toml", "model", "--corner", corner,
                             "--samples", "0", "--out", str(folder)], cwd=ROOT, capture_output=True,
                            text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not path.exists():
        raise FigureError(f"{corner}: the model bench failed, see {folder / 'signoff.log'}")
    return path


def sweep(params, mode, output, binary, reuse):
    noted = output.with_suffix(".errors")
    if reuse and output.exists() and noted.exists():
        log(f"{output}: kept from an earlier run")
        return figures.read_table(output), noted.read_text().splitlines()
    log(f"{output.name}: model sweep ({mode})")
    result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", f"+mode={mode}",
                             f"+out={output}", f"+iref={IREF}", f"+vdda={model_bench.parameter_supply(params)}"],
                            capture_output=True, text=True, timeout=3600)
    problems = [line for line in result.stdout.splitlines()
                if line.startswith(("sweep_error", "model_error"))]
    if result.returncode != 0 or any(line.startswith("model_error") for line in problems):
        raise FigureError(f"{output.name}: model run failed: {result.stdout[-500:]}")
    noted.write_text("".join(f"{line}\n" for line in problems))
    return figures.read_table(output), problems


def linearity(table):
    if list(table["code"]) != list(range(256)):
        raise FigureError("transfer sweep does not hold codes 0 to 255 in order")
    current = table["settled_a"]
    lsb = (current[-1] - current[0]) / 255
    if lsb <= 0:
        raise FigureError(f"transfer sweep has LSB {lsb:.4g} A")
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(256)
    return dnl, inl


def corner_row(corner, transfer, wakeup, problems):
    dnl, inl = linearity(transfer)
    worst_dnl = int(np.argmax(np.abs(dnl))) + 1
    worst_inl = int(np.argmax(np.abs(inl)))
    worst_wake = int(np.argmax(wakeup["wakeup_us"]))
    wake_misses = [int(code) for code, error in zip(wakeup["code"], wakeup["ready_error_lsb"])
                   if abs(error) > 1.0]
    step_misses = [int(code) for code, error in zip(transfer["code"], transfer["ready_error_lsb"])
                   if abs(error) > 1.0]
    return {
        "corner": corner,
        "fs_ua": transfer["iout_a"][-1] * 1e6,
        "dnl": f"{dnl[worst_dnl - 1]:+.2g} at {worst_dnl}",
        "inl": f"{inl[worst_inl]:+.2g} at {worst_inl}",
        "wakeup": f"{wakeup['wakeup_us'][worst_wake]:.2f} us at {worst_wake}",
        "ready": f"{np.max(wakeup['ready_us']):.2f} us",
        "ready_error": f"{np.max(np.abs(np.concatenate((wakeup['ready_error_lsb'], transfer['ready_error_lsb'])))):.3f}",
        "wake_misses": wake_misses,
        "step_misses": step_misses,
        "problems": problems,
    }


def write_record(rows, path):
    lines = ["# Khaviq model records", "",
             "Written by `make model-records` (model/records.py) from the model with its parameters from "
             "the block runs of `signoff sim signoff/khaviq.toml model --corner CORNER`, array extracted. "
             f"iref is {IREF * 1e6:.5f} uA, the current the core gets past the bench source's 100 Mohm. "
             "DNL and INL are from the model's settled current of each of the 256 codes (its static solution), "
             "endpoint line, in its LSB. "
             "The wake-up is the time from the fall of pd to the last exit of iout from 1 LSB of the "
             "code's settled current, over a wake-up at each of the 256 codes. The ready error is the "
             "largest distance of iout from the code's settled current from the rise of ready on, over the "
             "wake-ups and over the sweep, which samples iout at the rise of ready after each code.", "",
             "| Corner | Full scale | Largest DNL | Largest INL | Slowest wake-up | Latest ready | "
             "Largest ready error (LSB) | Wake-ups more than 1 LSB off at ready | Steps more than 1 LSB off at ready |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        wake = ", ".join(str(code) for code in row["wake_misses"]) or "none"
        step = ", ".join(str(code) for code in row["step_misses"]) or "none"
        lines.append(f"| {row['corner']} | {row['fs_ua']:.3f} uA | {row['dnl']} | {row['inl']} | "
                     f"{row['wakeup']} | {row['ready']} | {row['ready_error']} | {wake} | {step} |")
    problems = [f"- {row['corner']}: {problem}" for row in rows for problem in row["problems"]]
    lines += ["", "Sweep errors reported by the model runs:", ""] + (problems or ["- none"])

    # Keep the code-step search's section, which make model-search writes
    text = "\n".join(lines) + "\n"
    old = path.read_text() if path.exists() else ""
    if step_search.SECTION_START in old:
        kept = old[old.index(step_search.SECTION_START):]
        if step_search.SECTION_END not in kept:
            raise FigureError(f"{path}: step-search section has no end marker")
        text += "\n" + kept[:kept.index(step_search.SECTION_END) + len(step_search.SECTION_END)] + "\n"
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Sweep every code and wake up at every code on the model.")
    parser.add_argument("--build", default="build/model_records")
    parser.add_argument("--out", default="doc/model_records.md")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--reuse", action="store_true",
                        help="read the sweeps of an earlier run where they exist (their sweep errors are not kept)")
    arguments = parser.parse_args()
    build = (ROOT / arguments.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        binary = build / "sweep.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", "khaviq_model_tb", "-o", str(binary)]
                                + [str(source) for source in SOURCES], capture_output=True, text=True)
        if result.returncode != 0:
            raise FigureError(f"iverilog failed: {result.stderr.strip()}")
        rows = []
        for corner in arguments.corners:
            folder = build / corner
            params = parameters(corner, folder)
            transfer, problems = sweep(params, "transfer", folder / "transfer.txt", binary, arguments.reuse)
            wakeup, more = sweep(params, "wakeup", folder / "wakeup.txt", binary, arguments.reuse)
            rows.append(corner_row(corner, transfer, wakeup, problems + more))
        write_record(rows, ROOT / arguments.out)
    except FigureError as error:
        log(str(error))
        return 1
    log(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
