#!/usr/bin/env python3
# Khaviq model code-step search

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import khaviq_figures as figures  # noqa: E402
import model_bench  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402

SOURCES = [ROOT / "rtl" / "khaviq_seq.sv", ROOT / "model" / "khaviq_dac_model.sv",
           ROOT / "model" / "khaviq_model_tb.sv"]
IREF = 0.99206e-6
COLUMNS = ("from", "to", "settle_us", "peak_ratio", "glitch_lsb_us")
RANKED = (("settle_us", "Slowest settling to 1 LSB", "Settling (us)"),
          ("peak_ratio", "Highest iout over settled full scale", "Peak / full scale"),
          ("glitch_lsb_us", "Largest glitch impulse", "Glitch (LSB us)"))
LISTED = 10
SECTION_START = "<!-- step search: written by make model-search -->"
SECTION_END = "<!-- end of step search -->"
TITLE = "# Khaviq model records"
CHUNK_MINUTES = 120
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


def log(message):
    print(f"step_search: {message}", file=sys.stderr, flush=True)


# Code order

def step_tour(codes):
    # Every ordered pair once, each step leaving from the code the last one reached
    # (an Euler circuit of the complete directed graph on the codes)
    remaining = {code: sorted((other for other in codes if other != code), reverse=True) for code in codes}
    stack, circuit = [codes[0]], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit


def split_tour(tour, count):
    # Consecutive pieces that share their end codes, each started by its own wake-up
    steps = len(tour) - 1
    count = max(1, min(count, steps))
    bounds = [round(index * steps / count) for index in range(count + 1)]
    return [tour[start:stop + 1] for start, stop in zip(bounds, bounds[1:])]


# Parameter files

def parameter_corner(path):
    for number, tokens in figures.read_lines(path):
        if tokens[:1] == ["corner"] and len(tokens) == 2:
            return tokens[1]
    raise FigureError(f"{path}: no corner line")


def default_parameters():
    # The corners in the specification's order, then any others by name
    found = sorted((ROOT / "model" / "params").glob("khaviq_*.txt"),
                   key=lambda path: (CORNER_ORDER.index(path.stem[7:]) if path.stem[7:] in CORNER_ORDER
                                     else len(CORNER_ORDER), path.name))
    if not found:
        raise FigureError(f"no parameter files in {ROOT / 'model' / 'params'}")
    return found


# Model runs

def compile_bench(folder):
    binary = folder / "steps.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "khaviq_model_tb", "-o", str(binary)]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise FigureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def printed_count(stdout, name, where):
    values = [line.split("=", 1)[1].strip() for line in stdout.splitlines()
              if line.startswith(f"{name} =")]
    if len(values) != 1:
        raise FigureError(f"{where}: '{name}' printed {len(values)} times")
    return int(figures.parse_number(values[0], where))


def read_records(path, codes):
    table = figures.read_table(path, required=COLUMNS)
    steps = len(codes) - 1
    if len(table["from"]) != steps:
        raise FigureError(f"{path}: {len(table['from'])} records for {steps} steps")
    if (list(table["from"].astype(int)) != codes[:-1] or list(table["to"].astype(int)) != codes[1:]
            or not np.array_equal(table["from"], np.round(table["from"]))):
        raise FigureError(f"{path}: records do not follow the code list")
    if np.any(table["settle_us"] < 0) or np.any(table["peak_ratio"] <= 0) or np.any(table["glitch_lsb_us"] < 0):
        raise FigureError(f"{path}: negative settling or glitch, or a peak that is not positive")
    return table


def run_piece(binary, params, vdda, codes, folder, reuse):
    # One vvp run over one piece of the tour
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "codes.txt"
    output = folder / "steps.txt"
    stamp = folder / "run.txt"
    source = f"{params} {vdda:.6g} {len(codes)}"
    if reuse and stamp.exists() and listing.exists() and output.exists():
        kept = stamp.read_text().split("\n")
        if kept[0] == source and listing.read_text() == "".join(f"{code}\n" for code in codes):
            return read_records(output, codes), figures.parse_number(kept[1], str(stamp)), True
    stamp.unlink(missing_ok=True)
    listing.write_text("".join(f"{code}\n" for code in codes))
    output.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", "+mode=steps",
                                 f"+codes={listing}", f"+out={output}", f"+iref={IREF}", f"+vdda={vdda:.6g}"],
                                capture_output=True, text=True, timeout=CHUNK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FigureError(f"{folder}: the model ran past {CHUNK_MINUTES} minutes") from None
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    problems = [line for line in result.stdout.splitlines() if line.startswith(("model_error", "search_error"))]
    if result.returncode != 0 or problems:
        raise FigureError(f"{folder}: {problems[0] if problems else 'vvp failed'}, see {folder / 'vvp.log'}")
    if printed_count(result.stdout, "search_steps", str(folder)) != len(codes) - 1:
        raise FigureError(f"{folder}: the model ran fewer steps than listed")
    unsettled = printed_count(result.stdout, "search_unsettled", str(folder))
    if unsettled:
        raise FigureError(f"{folder}: {unsettled} steps never settled")
    table = read_records(output, codes)
    seconds = time.monotonic() - start
    stamp.write_text(f"{source}\n{seconds:.1f}\n")
    return table, seconds, False


def merge(tables, codes):
    table = {name: np.concatenate([piece[name] for piece in tables]) for name in COLUMNS}
    pairs = set(zip(table["from"].astype(int), table["to"].astype(int)))
    expected = len(codes) * (len(codes) - 1)
    if len(pairs) != expected or len(table["from"]) != expected:
        raise FigureError(f"{len(table['from'])} records hold {len(pairs)} of the {expected} ordered pairs")
    return table


def search(params_files, codes, jobs, pieces, build, reuse=False):
    build.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(build)
    tour = step_tour(codes)
    parts = split_tour(tour, pieces)

    # Queue every piece of every corner, then run a few at a time
    work = []
    for params in params_files:
        corner = parameter_corner(params)
        vdda = model_bench.parameter_supply(params)
        for number, piece in enumerate(parts):
            work.append((corner, params, vdda, piece, build / corner / f"piece{number:02d}"))
    log(f"{len(tour) - 1} steps at each of {len(params_files)} corners in {len(work)} runs, {jobs} at a time")

    done, reused = [], []

    def run(item):
        corner, params, vdda, piece, folder = item
        table, seconds, kept = run_piece(binary, params, vdda, piece, folder, reuse)
        done.append(seconds)
        reused.append(kept)
        source = "read from an earlier search" if kept else f"in {seconds:.0f} s"
        log(f"{corner} {folder.name}: {len(piece) - 1} steps {source} ({len(done)} of {len(work)} runs)")
        return table

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tables = list(pool.map(run, work))

    results = {}
    for params in params_files:
        corner = parameter_corner(params)
        results[corner] = merge([table for item, table in zip(work, tables) if item[1] == params], codes)
    return results, {"cpu_s": sum(done), "runs": len(work), "reused": sum(reused)}


# Ranking

def ranked(table, column, count=LISTED):
    # Largest first, ties in code order
    order = sorted(range(len(table[column])),
                   key=lambda row: (-table[column][row], table["from"][row], table["to"][row]))
    return [{name: table[name][row] for name in COLUMNS} for row in order[:count]]


def record_lines(results, run):
    lines = [SECTION_START, "", "## Code steps", "",
             "Every ordered pair of codes is stepped on the model, each from the settled state of its first "
             "code. A wake-up or step counts as settled once the switches have finished turning, the loop "
             "is within 0.05 LSB of its solution, at the code's own gain from gbus to iout, and the current "
             "still charging the output node is below 0.05 LSB. The model then puts the loop and the output "
             "node exactly at their solution, so that no step depends on the one before it. Once the "
             "switches stop, both distances can only shrink, so iout can't leave its 1 LSB band after that "
             "point. Cutting a step there leaves a few hundredths of an LSB us of its glitch impulse "
             "uncounted. Sixty random steps at ss_cold cut at 0.001 LSB in place of 0.05 LSB gave the same "
             "settling and peak, and impulses within 0.031 LSB us.", "",
             "Settling is the time from the switch edge until iout is within 1 LSB of the new code's settled "
             "iout for good, to 10 ns. The peak is the highest iout over the model's settled full scale, and "
             "a step from 255 reads 1 at least. The glitch impulse is the area of iout above the higher and "
             "below the lower of the two settled currents.", "",
             "| Corner | Slowest settling | Highest peak | Largest glitch impulse |", "|---|---|---|---|"]
    for corner, table in results.items():
        cells = []
        for column, _, _ in RANKED:
            top = ranked(table, column, 1)[0]
            cells.append((f"{top[column]:.4g}", f"{int(top['from'])} to {int(top['to'])}"))
        lines.append(f"| {corner} | {cells[0][0]} us, {cells[0][1]} | {cells[1][0]}, {cells[1][1]} | "
                     f"{cells[2][0]} LSB us, {cells[2][1]} |")

    for corner, table in results.items():
        lines += ["", f"### {corner}"]
        for column, heading, _ in RANKED:
            lines += ["", f"{heading} at {corner}:", "",
                      "| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) |", "|---|---|---|---|---|"]
            lines += [f"| {int(row['from'])} | {int(row['to'])} | {row['settle_us']:.2f} | {row['peak_ratio']:.4f} | "
                      f"{row['glitch_lsb_us']:.4g} |" for row in ranked(table, column)]

    lines += ["", "### Run", "",
              f"`{run['command']}`, with iref = {IREF * 1e6:.5f} uA and each file's own vdda:", "",
              "| Corner | Parameter file |", "|---|---|"]
    lines += [f"| {corner} | `{path}` |" for corner, path in run["files"]]
    simulated = f"{run['cpu_s'] / 60:.1f} minutes of simulation in {run['runs']} runs of Icarus"
    if run["reused"]:
        lines += ["", f"The search's pieces took {simulated}, {run['reused']} of them read from an earlier search."]
    else:
        lines += ["", f"The search took {run['wall_s'] / 60:.1f} minutes on {run['jobs']} processes ({simulated})."]
    lines += ["", SECTION_END]
    return lines


def write_section(path, lines):
    text = path.read_text() if path.exists() else TITLE + "\n"
    if SECTION_START in text:
        if text.count(SECTION_START) != 1 or text.count(SECTION_END) != 1 or text.index(SECTION_END) < text.index(SECTION_START):
            raise FigureError(f"{path}: step-search markers are not a single pair")
        head, rest = text.split(SECTION_START)
        tail = rest.split(SECTION_END, 1)[1]
        text = head + "\n".join(lines) + tail
    else:
        text = text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    path.write_text(text)


def parse_codes(text):
    try:
        codes = sorted({int(token) for token in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of codes") from None
    if len(codes) < 2 or codes[0] < 0 or codes[-1] > 255:
        raise argparse.ArgumentTypeError("give at least two codes from 0 to 255")
    return codes


def main():
    parser = argparse.ArgumentParser(description="Step the model between every pair of codes at each "
                                                 "parameter file and record the slowest, highest and largest steps.")
    parser.add_argument("--params", nargs="+", type=Path, help="parameter files (default model/params/khaviq_*.txt)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="vvp runs at a time")
    parser.add_argument("--pieces", type=int, default=8, help="runs that share each corner's steps")
    parser.add_argument("--codes", type=parse_codes, default=list(range(256)),
                        help="comma-separated codes, for a shorter search (default every code)")
    parser.add_argument("--build", type=Path, default=Path("build/model_search"))
    parser.add_argument("--out", type=Path, default=Path("doc/model_records.md"))
    parser.add_argument("--reuse", action="store_true",
                        help="read the pieces of an earlier search with the same codes and parameter files")
    arguments = parser.parse_args()
    if arguments.jobs < 1 or arguments.pieces < 1:
        parser.error("-j and --pieces must be at least 1")

    start = time.monotonic()
    try:
        params_files = [path.resolve() for path in (arguments.params or default_parameters())]
        for path in params_files:
            if not path.is_file():
                raise FigureError(f"{path}: missing")
        results, run = search(params_files, arguments.codes, arguments.jobs, arguments.pieces,
                              (ROOT / arguments.build).resolve(), arguments.reuse)
        files = [(parameter_corner(path), os.path.relpath(path, ROOT)) for path in params_files]
        command = "python3 model/step_search.py " + " ".join(sys.argv[1:])
        run.update(command=command.strip(), files=files, wall_s=time.monotonic() - start, jobs=arguments.jobs)
        write_section(ROOT / arguments.out, record_lines(results, run))
        for corner, table in results.items():
            for column, heading, _ in RANKED:
                top = ranked(table, column, 1)[0]
                print(f"{corner}: {heading.lower()} {top[column]:.4g}, {int(top['from'])} to {int(top['to'])}")
    except FigureError as error:
        log(str(error))
        return 1
    log(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
