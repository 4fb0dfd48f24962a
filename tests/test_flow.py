# Sequencer flow figure tests

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "flow_run"
STAGE = Path("sky130hd") / "khaviq_seq" / "base"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FlowError  # noqa: E402
from printed import printed_figures  # noqa: E402


# Helpers

def run_figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(folder)],
                            capture_output=True, text=True, timeout=60)
    return result, printed_figures(result.stdout)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    return folder


def reports(folder):
    return folder / "reports" / STAGE


# Known answers

def test_known_run():
    result, printed = run_figures(KNOWN)
    assert result.returncode == 0, result.stderr
    assert printed == pytest.approx({
        "setup_slack_ns": 12.5,
        "hold_slack_ns": 0.25,
        "violations": 3,
        "seq_active_ua": 5.0,
        "seq_leakage_na": 100.0,
    })


def test_worst_corner_wins(run_copy):
    path = reports(run_copy) / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("slow setup: worst slack max 12.5000",
                                             "slow setup: worst slack max -0.0300"))
    assert figures.corner_slack(path)["setup"] == pytest.approx(-0.03)


# Missing and garbled reports must fail

@pytest.mark.parametrize("name", [
    "reports/sky130hd/khaviq_seq/base/6_corner_slack.rpt",
    "reports/sky130hd/khaviq_seq/base/5_route_drc.rpt",
    "reports/sky130hd/khaviq_seq/base/7_power.rpt",
    "reports/sky130hd/khaviq_seq/base/typical.lib",
    "logs/sky130hd/khaviq_seq/base/5_2_route.json",
])
def test_missing_report_fails(run_copy, name):
    (run_copy / name).unlink()
    result, printed = run_figures(run_copy)
    assert result.returncode != 0
    assert not printed


def test_garbled_power_fails(run_copy):
    shutil.copy(CASES / "flow_power_garbled.rpt", reports(run_copy) / "7_power.rpt")
    result, printed = run_figures(run_copy)
    assert result.returncode != 0
    assert not printed


def test_missing_corner_fails(run_copy):
    path = reports(run_copy) / "6_corner_slack.rpt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "fast hold" not in line))
    with pytest.raises(FlowError, match="fast hold"):
        figures.corner_slack(path)


def test_unbounded_slack_fails(run_copy):
    path = reports(run_copy) / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("0.2500", "INF"))
    with pytest.raises(FlowError):
        figures.corner_slack(path)


def test_drc_count_mismatch_fails(run_copy):
    path = run_copy / "logs" / STAGE / "5_2_route.json"
    metrics = json.loads(path.read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    path.write_text(json.dumps(metrics))
    result, _ = run_figures(run_copy)
    assert result.returncode != 0
    assert "lists 2 violations" in result.stderr


def test_uncounted_antennas_fail(run_copy):
    path = run_copy / "logs" / STAGE / "5_2_route.json"
    metrics = json.loads(path.read_text())
    metrics["detailedroute__antenna__violating__nets"] = -1
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="did not count"):
        figures.route_violations(reports(run_copy) / "5_route_drc.rpt", path)
