"""Khaviq sequencer smoke test."""

import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "khaviq_seq.sv", ROOT / "rtl" / "khaviq_seq_cosim.sv"]
DECK = ROOT / "benches" / "seq_smoke.sp"
VVP = Path("build") / "rtl" / "khaviq_seq_cosim.vvp"

CLOCK_US = 0.25
CODE_FIRST = 45
CODE_SECOND = 210
RUN_TIMEOUT_S = 120
BAD_RUN_TIMEOUT_S = 20

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
COUNTS = re.compile(r"khaviq_seq_cosim: HOLD (\d+), SETTLE (\d+), STEP (\d+) cycles")


def build_vvp(output):
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "khaviq_seq_cosim", "-o", str(output)]
    command += [str(path) for path in RTL]
    print("building", output.name)
    subprocess.run(command, check=True)


def stage(folder):
    """Copy the deck into a tree laid out like the repository."""
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    deck = folder / "benches" / DECK.name
    shutil.copyfile(DECK, deck)
    return deck


def run_deck(deck, timeout):
    """Return the exit code (None after a timeout) and the whole log."""
    print("running", deck.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=deck.parent.parent,
            capture_output=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        log = (expired.stdout or b"") + (expired.stderr or b"")
        print(f"ngspice stopped after {timeout} s")
        return None, log.decode(errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"ngspice exited with {result.returncode} after {cpu:.2f} s of CPU time")
    log = (result.stdout + result.stderr).decode(errors="replace")
    return result.returncode, log


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = None
    return figures


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seq_smoke")
    build_vvp(folder / VVP)
    deck = stage(folder)
    code, log = run_deck(deck, RUN_TIMEOUT_S)
    assert code == 0, f"ngspice failed ({code}):\n{log}"

    counts = COUNTS.search(log)
    assert counts, "the sequencer's start-up message is missing"
    figures = parse_figures(log)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return int(counts.group(1)), int(counts.group(2)), int(counts.group(3)), figures


def figure(figures, name):
    value = figures.get(name)
    assert value is not None, f"{name} is missing or failed"
    return value


def test_wakeup_counts(smoke):
    hold, settle, step, figures = smoke
    en_delay = figure(figures, "en_delay_us")
    release = figure(figures, "release_us")
    ready = figure(figures, "ready_us")

    # Check en on the second edge after the asynchronous fall of pd
    assert CLOCK_US < en_delay <= 2 * CLOCK_US + 0.01

    # Check the hold count, then ready at the later of the settle count and STEP after the release
    assert abs((release - en_delay) / CLOCK_US - hold) < 0.5
    assert abs((ready - release) / CLOCK_US - max(settle, step)) < 0.5


def test_code_passes_in_bit_order(smoke):
    _, _, _, figures = smoke
    assert figure(figures, "code_ready") == pytest.approx(CODE_FIRST, abs=0.01)
    assert figure(figures, "code_late") == pytest.approx(CODE_SECOND, abs=0.01)


def test_power_down_without_clock(smoke):
    _, _, _, figures = smoke
    assert figure(figures, "clk_quiet_us") > 0.1
    for name in ("en_off_ns", "sw_off_ns", "ready_off_ns"):
        assert 0 < figure(figures, name) < 5
    assert figure(figures, "off_level_v") < 0.01


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_bad_vvp_fails(tmp_path, fault):
    deck = stage(tmp_path)
    vvp = tmp_path / VVP
    if fault == "missing":
        vvp.parent.mkdir(parents=True)
    else:
        build_vvp(vvp)
        lines = vvp.read_text().splitlines()
        lines[len(lines) // 2] = "garbled line ( ;"
        vvp.write_text("\n".join(lines) + "\n")

    # Accept a timeout as a failure, because ivlng can deadlock on a bad vvp
    code, log = run_deck(deck, BAD_RUN_TIMEOUT_S)
    assert code != 0, f"ngspice passed with a {fault} vvp:\n{log}"
