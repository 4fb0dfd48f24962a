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
MODEL_COLUMNS = ("from", "to", "settle_us", "peak_ratio", "glitch_lsb_us")
PROBE_COLUMNS = ("from", "to", "start_a", "lowest_a", "end_a", "lsb_a")
COLUMNS = MODEL_COLUMNS + ("dip_lsb",)
RANKED = (("settle_us", "Slowest settling to 1 LSB", "Settling (us)"),
          ("peak_ratio", "Highest iout over settled full scale", "Peak / full scale"),
          ("glitch_lsb_us", "Largest glitch impulse", "Glitch (LSB us)"),
          ("dip_lsb", "Deepest dip below the lower settled current", "Dip (LSB)"))
LISTED = 10
SECTION_START = "<!-- step search: written by make model-search -->"
SECTION_END = "<!-- end of step search -->"
TITLE = "# Khaviq model records"
CHUNK_MINUTES = 120
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


# The testbench writes no lowest current, so a second top-level module watches its code and iout.
# It opens a step 1 ns after each code change, once the wake-up has raised ready, which is after the
# testbench has put the model at its solution and before the switches move at the next clock edge.
PROBE = """`timescale 1ns / 1ps

module khaviq_step_probe;

    string      path, trace_path;
    int         rows, traces, number;
    bit         woke, open;
    logic [7:0] settled_code, step_from, step_to;
    real        start_current, lowest;

    initial begin
        rows = 0;
        traces = 0;
        if ($value$plusargs("probe=%s", path)) begin
            rows = $fopen(path, "w");
            $fwrite(rows, "from to start_a lowest_a end_a lsb_a\\n");
        end
        if ($value$plusargs("probe_trace=%s", trace_path)) begin
            traces = $fopen(trace_path, "w");
            $fwrite(traces, "step time iout\\n");
        end
    end

    always @(posedge khaviq_model_tb.ready) woke = 1;

    // Close the step in force and open the next
    always @(khaviq_model_tb.code) begin
        if (woke && rows != 0) begin
            #1;
            if (open) close_step();
            step_from = settled_code;
            step_to = khaviq_model_tb.code;
            settled_code = step_to;
            start_current = khaviq_model_tb.iout;
            lowest = start_current;
            open = 1;
            number++;
            if (traces != 0) $fwrite(traces, "%0d %.6f %.12e\\n", number, $realtime, start_current);
        end else begin
            settled_code = khaviq_model_tb.code;
        end
    end

    // Track the lowest iout of the step
    always @(khaviq_model_tb.iout) begin
        if (open) begin
            if (khaviq_model_tb.iout < lowest) lowest = khaviq_model_tb.iout;
            if (traces != 0) $fwrite(traces, "%0d %.6f %.12e\\n", number, $realtime, khaviq_model_tb.iout);
        end
    end

    function automatic void close_step;
        if (khaviq_model_tb.iout < lowest) lowest = khaviq_model_tb.iout;
        if (traces != 0) $fwrite(traces, "%0d %.6f %.12e\\n", number, $realtime, khaviq_model_tb.iout);
        $fwrite(rows, "%0d %0d %.12e %.12e %.12e %.12e\\n", step_from, step_to, start_current, lowest,
                khaviq_model_tb.iout, khaviq_model_tb.lsb);
    endfunction

    final begin
        if (open) close_step();
        if (rows != 0) $fclose(rows);
        if (traces != 0) $fclose(traces);
    end

endmodule
"""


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
    probe = folder / "khaviq_step_probe.sv"
    probe.write_text(PROBE)
    result = subprocess.run(["iverilog", "-g2012", "-s", "khaviq_model_tb", "-s", "khaviq_step_probe",
                             "-o", str(binary)] + [str(source) for source in SOURCES + [probe]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FigureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def printed_count(stdout, name, where):
    values = [line.split("=", 1)[1].strip() for line in stdout.splitlines()
              if line.startswith(f"{name} =")]
    if len(values) != 1:
        raise FigureError(f"{where}: '{name}' printed {len(values)} times")
    return int(figures.parse_number(values[0], where))


def follows(table, path, codes):
    steps = len(codes) - 1
    if len(table["from"]) != steps:
        raise FigureError(f"{path}: {len(table['from'])} records for {steps} steps")
    if (list(table["from"].astype(int)) != codes[:-1] or list(table["to"].astype(int)) != codes[1:]
            or not np.array_equal(table["from"], np.round(table["from"]))):
        raise FigureError(f"{path}: records do not follow the code list")


def dip_lsb(start, lowest, end, lsb):
    # Depth of iout below the lower of the two settled currents
    return np.maximum(np.minimum(start, end) - lowest, 0.0) / lsb


def read_records(path, probe_path, codes):
    table = figures.read_table(path, required=MODEL_COLUMNS)
    follows(table, path, codes)
    if np.any(table["settle_us"] < 0) or np.any(table["peak_ratio"] <= 0) or np.any(table["glitch_lsb_us"] < 0):
        raise FigureError(f"{path}: negative settling or glitch, or a peak that is not positive")

    # Add the probe's dip, checking that it saw the same steps and peak
    probe = figures.read_table(probe_path, required=PROBE_COLUMNS)
    follows(probe, probe_path, codes)
    if np.any(probe["lowest_a"] > np.minimum(probe["start_a"], probe["end_a"])):
        raise FigureError(f"{probe_path}: a lowest current above both settled currents")
    table = {name: table[name] for name in MODEL_COLUMNS}
    if np.any(probe["lsb_a"] <= 0):
        raise FigureError(f"{probe_path}: an LSB that is not positive")
    table["dip_lsb"] = dip_lsb(probe["start_a"], probe["lowest_a"], probe["end_a"], probe["lsb_a"])
    return table


def run_piece(binary, params, vdda, codes, folder, reuse, trace=False):
    # One vvp run over one piece of the tour
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "codes.txt"
    output = folder / "steps.txt"
    probe = folder / "probe.txt"
    traces = folder / "trace.txt"
    stamp = folder / "run.txt"
    source = f"{params} {vdda:.6g} {len(codes)} probe"
    if reuse and stamp.exists() and listing.exists() and output.exists() and probe.exists():
        kept = stamp.read_text().split("\n")
        if kept[0] == source and listing.read_text() == "".join(f"{code}\n" for code in codes):
            return read_records(output, probe, codes), figures.parse_number(kept[1], str(stamp)), True
    stamp.unlink(missing_ok=True)
    listing.write_text("".join(f"{code}\n" for code in codes))
    output.unlink(missing_ok=True)
    probe.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+khaviq_params={params}", "+mode=steps",
                                 f"+codes={listing}", f"+out={output}", f"+iref={IREF}", f"+vdda={vdda:.6g}",
                                 f"+probe={probe}"] + ([f"+probe_trace={traces}"] if trace else []),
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
    table = read_records(output, probe, codes)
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


# Listed steps, with the impulse recomputed from the traced iout

def trace_impulses(path, probe_path):
    # The model holds iout between its 10 ns steps, and the testbench samples it 5 ns after each
    trace = figures.read_table(path, required=("step", "time", "iout"))
    probe = figures.read_table(probe_path, required=PROBE_COLUMNS)
    impulses = []
    for number in range(1, len(probe["from"]) + 1):
        rows = trace["step"] == number
        if np.count_nonzero(rows) < 2:
            raise FigureError(f"{path}: step {number} has no trace")
        changes, values = trace["time"][rows], trace["iout"][rows]
        grid = np.arange(changes[0], changes[-1], 10.0)
        held = values[np.searchsorted(changes, grid, side="right") - 1]
        wave = {"time": np.append(grid, changes[-1]) * 1e-9, "iout": np.append(held, values[-1])}
        impulse = figures.glitch_impulse(wave, wave["time"][0], wave["time"][-1], probe["start_a"][number - 1],
                                         probe["end_a"][number - 1])
        impulses.append(impulse / probe["lsb_a"][number - 1] * 1e6)
    return np.array(impulses)


def run_sequence(params_files, codes, build):
    build.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(build)
    for params in params_files:
        corner = parameter_corner(params)
        folder = build / corner
        table, seconds, _ = run_piece(binary, params, model_bench.parameter_supply(params), codes, folder,
                                      reuse=False, trace=True)
        impulses = trace_impulses(folder / "trace.txt", folder / "probe.txt")
        log(f"{corner}: {len(codes) - 1} steps in {seconds:.0f} s")
        print(f"{corner}: from to settle_us peak_ratio glitch_lsb_us trace_glitch_lsb_us dip_lsb")
        for row in range(len(table["from"])):
            print(f"{corner}: {int(table['from'][row])} {int(table['to'][row])} {table['settle_us'][row]:.2f} "
                  f"{table['peak_ratio'][row]:.4f} {table['glitch_lsb_us'][row]:.4g} {impulses[row]:.4g} "
                  f"{table['dip_lsb'][row]:.4g}")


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
             "below the lower of the two settled currents, as the transistor benches take it. The dip is the "
             "distance of the lowest iout below the lower of the two settled currents, and 0 where iout never "
             "falls below it.", "",
             "| Corner | Slowest settling | Highest peak | Largest glitch impulse | Deepest dip |",
             "|---|---|---|---|---|"]
    for corner, table in results.items():
        cells = []
        for column, _, _ in RANKED:
            top = ranked(table, column, 1)[0]
            cells.append((f"{top[column]:.4g}", f"{int(top['from'])} to {int(top['to'])}"))
        lines.append(f"| {corner} | {cells[0][0]} us, {cells[0][1]} | {cells[1][0]}, {cells[1][1]} | "
                     f"{cells[2][0]} LSB us, {cells[2][1]} | {cells[3][0]} LSB, {cells[3][1]} |")

    for corner, table in results.items():
        lines += ["", f"### {corner}"]
        for column, heading, _ in RANKED:
            lines += ["", f"{heading} at {corner}:", "",
                      "| From | To | Settling (us) | Peak / full scale | Glitch (LSB us) | Dip (LSB) |",
                      "|---|---|---|---|---|---|"]
            lines += [f"| {int(row['from'])} | {int(row['to'])} | {row['settle_us']:.2f} | {row['peak_ratio']:.4f} | "
                      f"{row['glitch_lsb_us']:.4g} | {row['dip_lsb']:.4g} |" for row in ranked(table, column)]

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


def parse_sequence(text):
    try:
        codes = [int(token) for token in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of codes") from None
    if len(codes) < 2 or min(codes) < 0 or max(codes) > 255 or any(a == b for a, b in zip(codes, codes[1:])):
        raise argparse.ArgumentTypeError("give at least two codes from 0 to 255, none repeated at once")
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
    parser.add_argument("--sequence", type=parse_sequence,
                        help="comma-separated codes stepped in this order, printed with the impulse "
                             "recomputed from the traced iout, and no records written")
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
        if arguments.sequence:
            run_sequence(params_files, arguments.sequence, (ROOT / arguments.build / "sequence").resolve())
            return 0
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
