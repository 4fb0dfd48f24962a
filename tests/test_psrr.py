# Khaviq supply rejection figure tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import psrr_post  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402
from printed import printed_figures  # noqa: E402

VDD = 1.8
FREQUENCY = np.logspace(4, 8, 161)
GAIN = -175e-6
APART = 0.06 * np.exp(-0.4j)
FEMTO = 1e-15


# Helpers

def write_response(path, frequency, signals):
    # ngspice's wrdata layout, with the scale before every column
    names = [f"{name}_{part}" for name in signals for part in ("re", "im")]
    columns = []
    for values in signals.values():
        columns += [np.real(values), np.imag(values)]
    lines = ["".join(f" frequency {name:<15}" for name in names)]
    for index, point in enumerate(frequency):
        lines.append("".join(f" {point:.10e} {column[index]: .10e}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def write_op(path):
    Path(path).write_text(" vsupply vdda gbus\n 1.8 1.8 0.8\n")


def write_code(folder, code, gain=GAIN, apart=APART, capacitance=500 * FEMTO, frequency=FREQUENCY):
    # iout follows gbus apart from vdda through the units' gain, plus a capacitance from vdda
    vdda = np.ones(frequency.shape, dtype=complex)
    gbus = vdda * (1 - apart)
    iout = gain * (gbus - vdda) + 2j * np.pi * frequency * capacitance * vdda
    write_response(folder / f"supply_{code}.txt", frequency, {"iout": iout, "gbus": gbus, "vdda": vdda})

    # The injection run moves gbus alone, by any amount
    injected = 1e-5 * (1 - 1j * frequency / 3e5)
    write_response(folder / f"inject_{code}.txt", frequency, {"iout": gain * injected, "gbus": injected})


def write_runs(folder, **codes):
    write_op(folder / "op.txt")
    write_op(folder / "op_128.txt")
    for code in psrr_post.CODES:
        write_code(folder, code, **codes.get(f"code_{code}", {}))


def run_post(folder):
    result = subprocess.run([sys.executable, str(BENCHES / "psrr_post.py")], cwd=folder,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    return result, printed_figures(result.stdout) if result.returncode == 0 else {}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def expected_ripple(frequency, gain=GAIN, apart=APART, capacitance=500 * FEMTO):
    return abs(-gain * apart + 2j * np.pi * frequency * capacitance) * 1e6


# Figures on a known response

def test_known_response(tmp_path):
    write_runs(tmp_path)
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    # Grid points, then 4 MHz between grid points
    for label, frequency in (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)):
        assert printed[f"ripple_255_{label}_uav"] == pytest.approx(expected_ripple(frequency), rel=1e-5)
    assert printed["ripple_255_4mhz_uav"] == pytest.approx(expected_ripple(4e6), rel=1e-3)

    # gbus ratio and its distance from 1
    assert printed["gbus_ratio_255_1mhz"] == pytest.approx(abs(1 - APART), rel=1e-5)
    assert printed["gbus_apart_255_1mhz_pct"] == pytest.approx(6.0, rel=1e-5)

    # The direct path alone, by superposition
    assert printed["cdirect_255_4mhz_ff"] == pytest.approx(500.0, rel=1e-5)
    assert printed["cdirect_255_10mhz_ff"] == pytest.approx(500.0, rel=1e-5)


def test_direct_path_absent(tmp_path):
    # With iout coming only through gbus, nothing is left for the capacitance but rounding in the file
    write_code(tmp_path, 255, capacitance=0.0)
    frequency, supply, inject = psrr_post.read_code(tmp_path, 255)
    capacitance = psrr_post.direct_capacitance_ff(frequency, supply, inject)
    assert np.max(capacitance) < 1e-4


def test_direct_path_without_gbus(tmp_path):
    # gbus equal to vdda leaves the whole of iout to the direct path
    write_code(tmp_path, 255, apart=0.0, capacitance=300 * FEMTO)
    frequency, supply, inject = psrr_post.read_code(tmp_path, 255)
    capacitance = psrr_post.direct_capacitance_ff(frequency, supply, inject)
    assert capacitance == pytest.approx(300.0, rel=1e-6)
    figures = psrr_post.code_figures(255, frequency, supply, inject)
    assert figures["ripple_255_4mhz_uav"] == pytest.approx(2 * np.pi * 4e6 * 300 * FEMTO * 1e6, rel=1e-9)


@pytest.mark.parametrize("small, large", [(200 * FEMTO, 400 * FEMTO), (400 * FEMTO, 200 * FEMTO)])
def test_worse_code(tmp_path, small, large):
    write_runs(tmp_path, code_255={"capacitance": small, "apart": 0.0},
               code_128={"capacitance": large, "apart": 0.0})
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    # The band's top is at 4 MHz for a capacitance
    worse = 255 if small > large else 128
    assert printed["ripple_worst_code"] == worse
    assert printed["ripple_uav"] == pytest.approx(2 * np.pi * 4e6 * max(small, large) * 1e6, rel=1e-5)
    assert printed["ripple_255_uav"] == pytest.approx(2 * np.pi * 4e6 * small * 1e6, rel=1e-5)


@pytest.mark.parametrize("where", [2e5, 3e6])
def test_band_peak_inside(where):
    magnitude = np.where(np.isclose(FREQUENCY, FREQUENCY[np.argmin(abs(FREQUENCY - where))]), 9.0, 1.0)
    magnitude[FREQUENCY > 5e6] = 20.0
    magnitude[FREQUENCY < 8e4] = 20.0
    assert psrr_post.band_peak(FREQUENCY, magnitude, 1e5, 4e6) == 9.0


def test_band_peak_at_edges():
    # A value rising with frequency peaks at the top edge, between grid points
    assert psrr_post.band_peak(FREQUENCY, FREQUENCY / 1e6, 1e5, 4e6) == pytest.approx(4.0, rel=1e-9)
    assert psrr_post.band_peak(FREQUENCY, 1e6 / FREQUENCY, 1e5, 4e6) == pytest.approx(10.0, rel=1e-9)


def test_curves_file(tmp_path):
    write_runs(tmp_path, code_128={"gain": GAIN / 2})
    result, _ = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / psrr_post.CURVES).read_text()
    assert text.split("\n")[0] == "frequency ripple_255_uav gbus_ratio_255 ripple_128_uav gbus_ratio_128"
    curves = np.loadtxt(tmp_path / psrr_post.CURVES, skiprows=1)
    assert curves[:, 0] == pytest.approx(FREQUENCY, rel=1e-6)
    assert curves[:, 1] == pytest.approx(expected_ripple(FREQUENCY), rel=1e-6)
    assert curves[:, 3] == pytest.approx(expected_ripple(FREQUENCY, gain=GAIN / 2), rel=1e-6)
    assert curves[:, 4] == pytest.approx(abs(1 - APART), rel=1e-6)


# ngspice output

def test_response_from_ngspice(tmp_path):
    for kind in ("supply", "inject"):
        (tmp_path / f"{kind}_255.txt").write_text((CASES / f"psrr_{kind}_ngspice.txt").read_text())
    frequency, supply, inject = psrr_post.read_code(tmp_path, 255)
    assert len(frequency) == 21

    # Printed by the tt run that wrote the case, at 100 kHz
    figures = psrr_post.code_figures(255, frequency, supply, inject)
    assert figures["ripple_255_100khz_uav"] == pytest.approx(1.40003, rel=1e-5)


# Bad input

@pytest.mark.parametrize("damage", ["missing-supply", "missing-inject", "garbled", "no-op", "other-grid",
                                    "codes-differ", "no-header", "gbus-still"])
def test_rejects_bad_input(tmp_path, damage):
    write_runs(tmp_path)
    if damage == "missing-supply":
        (tmp_path / "supply_128.txt").unlink()
    elif damage == "missing-inject":
        (tmp_path / "inject_255.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "supply_255.txt").write_text((CASES / "psrr_supply_garbled.txt").read_text())
    elif damage == "no-op":
        (tmp_path / "op_128.txt").unlink()
    elif damage == "other-grid":
        write_response(tmp_path / "inject_128.txt", FREQUENCY * 1.01,
                       {"iout": np.ones(FREQUENCY.shape), "gbus": np.ones(FREQUENCY.shape)})
    elif damage == "codes-differ":
        write_code(tmp_path, 128, frequency=FREQUENCY[:-1])
    elif damage == "no-header":
        text = (tmp_path / "supply_255.txt").read_text()
        (tmp_path / "supply_255.txt").write_text(text.split("\n", 1)[1])
    else:
        write_response(tmp_path / "inject_255.txt", FREQUENCY,
                       {"iout": np.ones(FREQUENCY.shape), "gbus": np.zeros(FREQUENCY.shape)})
    result, _ = run_post(tmp_path)
    assert_fails(result)
    assert not (tmp_path / psrr_post.CURVES).exists()


def test_at_frequency_outside_sweep():
    with pytest.raises(FigureError, match="outside the sweep"):
        psrr_post.at_frequency(FREQUENCY, np.ones(FREQUENCY.shape), 2e8)
