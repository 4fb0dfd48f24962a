# Khaviq datasheet plot tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import khaviq_figures as figures  # noqa: E402
import plot_datasheet as plots  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402
from test_figures import Run, write_wrdata  # noqa: E402

UNIT = 125e-9
CORNERS = ("tt", "ss_cold", "ff_hot")
PICTURES = ("wakeup_corners.png", "linearity_worst.png", "fullscale_supply.png", "loop_bode.png",
            "psrr.png", "noise.png", "compliance.png")


def binary_bits(unit=UNIT):
    return unit * 2.0 ** np.arange(8)


def loop_response(frequency, gain, poles):
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return {"frequency": frequency, "gain_db": 20 * np.log10(np.abs(response)),
            "phase": np.degrees(np.unwrap(np.angle(response)))}


# Linearity over every code

def test_ideal_bits_have_flat_curves():
    print("ideal bits: DNL and INL are zero at every code")
    assert plots.dnl_curve(binary_bits()).shape == (255,)
    assert plots.inl_curve(binary_bits()).shape == (256,)
    assert np.allclose(plots.dnl_curve(binary_bits()), 0, atol=1e-12)
    assert np.allclose(plots.inl_curve(binary_bits()), 0, atol=1e-12)


def test_msb_one_unit_short():
    # With bit 7 at 127 units, full scale is 254 units and the 127 to 128 step is zero
    bits = binary_bits()
    bits[7] = 127 * UNIT
    dnl = plots.dnl_curve(bits)
    inl = plots.inl_curve(bits)
    print(f"msb short: DNL {dnl[127]:.4f} at 128, INL {inl[127]:.4f} and {inl[128]:.4f}")

    assert dnl[127] == pytest.approx(-1.0)
    assert np.delete(dnl, 127) == pytest.approx(np.full(254, 1 / 254))
    assert inl[127] == pytest.approx(0.5)
    assert inl[128] == pytest.approx(-0.5)
    assert inl[0] == pytest.approx(0.0, abs=1e-12)
    assert inl[255] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error", [-0.6, 0.3, 1.2])
def test_curves_agree_with_bench_figures(error):
    bits = binary_bits()
    bits[6] += error * UNIT
    bits[2] -= 0.5 * error * UNIT
    dnl, dnl_code = figures.dnl_lsb(bits)
    inl, inl_code = figures.inl_lsb(bits)
    assert np.max(np.abs(plots.dnl_curve(bits))) == pytest.approx(dnl)
    assert np.max(np.abs(plots.inl_curve(bits))) == pytest.approx(inl)
    assert abs(plots.dnl_curve(bits)[dnl_code - 1]) == pytest.approx(dnl)
    assert abs(plots.inl_curve(bits)[inl_code]) == pytest.approx(inl)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_in_both_orders(order):
    small, large = binary_bits(), binary_bits()
    small[7] += 0.2 * UNIT
    large[7] -= 0.7 * UNIT
    samples = [("tt_sample_1", small), ("tt_sample_2", large)]
    name, dnl, _ = plots.worst_sample([samples[index] for index in order])
    assert name == "tt_sample_2"
    assert dnl == pytest.approx(figures.dnl_lsb(large)[0])


def test_garbled_bits_fail():
    with pytest.raises(FigureError, match="bits_garbled.txt:4"):
        figures.read_bit_currents(CASES / "bits_garbled.txt")


# Loop crossover

def test_single_pole_crossover():
    frequency = np.logspace(3, 9, 241)
    bode = loop_response(frequency, 100.0, [1e3])
    crossover, margin = plots.crossover(bode)
    expected = 1e3 * np.sqrt(100.0 ** 2 - 1)
    print(f"single pole: {crossover:.1f} Hz against {expected:.1f} Hz, PM {margin:.2f} deg")
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(expected / 1e3)), abs=0.1)


def test_two_pole_crossover():
    # 60 dB, poles at 1 kHz and 1 MHz: |L| = 1 where f^2 (1 + f^2/1e12) = 1e12 Hz^2
    frequency = np.logspace(3, 9, 241)
    bode = loop_response(frequency, 1000.0, [1e3, 1e6])
    crossover, margin = plots.crossover(bode)
    square = (-1 + np.sqrt(1 + 4)) / 2 * 1e12
    expected = np.sqrt(square)
    phase = np.degrees(np.arctan(expected / 1e3) + np.arctan(expected / 1e6))
    print(f"two poles: {crossover:.4g} Hz against {expected:.4g} Hz, PM {margin:.2f} deg")
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(180 - phase, abs=0.3)


def test_no_crossover_fails():
    bode = loop_response(np.logspace(3, 5, 81), 1e5, [1e3])
    with pytest.raises(FigureError, match="0 dB"):
        plots.crossover(bode)


def test_bode_needs_rising_frequency(tmp_path):
    path = tmp_path / "bode_0.txt"
    write_wrdata(path, {"frequency": [1e3, 1e3, 2e3], "gain_db": [40, 39, 38],
                        "phase": [-10, -11, -12]})
    with pytest.raises(FigureError, match="frequency"):
        plots.read_bode(path)


# Supply points

def test_supply_points_sorted():
    points = plots.read_supply(CASES / "supply_echo.txt")
    assert list(points["vdda"]) == [1.62, 1.8, 1.98]
    assert points["iout"][0] == pytest.approx(3.16105e-05)


def test_garbled_supply_fails():
    with pytest.raises(FigureError, match="supply_garbled.txt:3"):
        plots.read_supply(CASES / "supply_garbled.txt")


# Whole script

def write_runs(root):
    view = "* The cells of bench\n* khaviq_array, extracted by Magic\n"
    for corner in CORNERS:
        folder = root / "dac" / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / "dac_wave.txt", Run().build())
        (folder / "cells.spice").write_text(view)

        folder = root / "fullscale" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "supply_echo.txt", folder / "supply.txt")
        (folder / "cells.spice").write_text(view)

        folder = root / "loop" / corner
        folder.mkdir(parents=True)
        for code, pole in ((0, 2e3), (255, 4e3)):
            bode = loop_response(np.logspace(3, 9, 241), 100.0, [pole, 2e6])
            write_wrdata(folder / f"bode_{code}.txt", bode)
        (folder / "cells.spice").write_text(view)

        folder = root / "psrr" / corner
        folder.mkdir(parents=True)
        frequency = np.logspace(4, 8, 161)
        ripple = 0.5 + 8.0 * frequency / 1e6
        columns = {"frequency": frequency, "ripple_255_uav": ripple, "gbus_ratio_255": 1 - 0.01 * ripple,
                   "ripple_128_uav": ripple / 2, "gbus_ratio_128": 1 - 0.02 * ripple}
        write_columns(folder / "psrr_curves.txt", columns)
        (folder / "cells.spice").write_text(view)

    folder = root / "noise" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(2, 8, 121)
    write_columns(folder / "noise_curves.txt", {"frequency": frequency,
                                                "density_255_pa": 60 / np.sqrt(1 + frequency / 1e4),
                                                "density_128_pa": 30 / np.sqrt(1 + frequency / 1e4)})
    (folder / "cells.spice").write_text(view)

    for corner in CORNERS:
        folder = root / "compliance" / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / "sweep.txt", compliance_ramps())
        write_columns(folder / "compliance.txt", COMPLIANCE_POINTS)
        (folder / "cells.spice").write_text(view)

    for number in (1, 2):
        folder = root / "linearity" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "bits_echo.txt", folder / "bits.txt")
        (folder / "cells.spice").write_text(view)


COMPLIANCE_POINTS = {"vfs": [0.835], "compliance_128": [1.36], "compliance_255": [1.26],
                     "start_255": [0.0], "stop_255": [20e-3], "start_128": [20.2e-3], "stop_128": [40.2e-3]}


def compliance_ramps(supply=1.8):
    # Code 255 ramps first, then V(iout) returns to 0 V and bits 0 to 6 fall for code 128
    time = np.linspace(0, 40.2e-3, 403)
    voltage = np.interp(time, [0, 20e-3, 20.05e-3, 20.2e-3, 40.2e-3], [0, supply, 0, 0, supply])
    low = np.where(time < 20.06e-3, supply, 0.0)
    code = np.where(low > 0, 255, 128)
    fall = np.clip((voltage - 1.3) / (supply - 1.3), 0, 1) ** 2
    return {"time": time, "v(pin)": voltage, "i(vout)": code * UNIT * (1 - fall), "v(low)": low}


def write_columns(path, columns):
    # Space-separated table with a header line, as the benches write their curves
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_script(runs, output):
    return subprocess.run([sys.executable, str(BENCHES / "plot_datasheet.py"), "--runs", str(runs),
                           "--out", str(output)], capture_output=True, text=True, timeout=120)


def test_script_draws_every_plot(tmp_path):
    write_runs(tmp_path / "runs")
    result = run_script(tmp_path / "runs", tmp_path / "doc")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 5_000 < size < 100_000, name


@pytest.mark.parametrize("missing", ["dac/ss_cold/dac_wave.txt", "linearity/tt_sample_2/bits.txt",
                                     "fullscale/ff_hot/supply.txt", "loop/tt/bode_255.txt",
                                     "loop/ss_cold/cells.spice", "dac/ff_hot", "psrr/ss_cold/psrr_curves.txt",
                                     "noise/tt/noise_curves.txt", "compliance/ss_cold/sweep.txt",
                                     "compliance/tt/compliance.txt"])
def test_script_names_missing_input(tmp_path, missing):
    write_runs(tmp_path / "runs")
    path = tmp_path / "runs" / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    result = run_script(tmp_path / "runs", tmp_path / "doc")
    assert result.returncode != 0
    assert missing in result.stderr
    assert not any((tmp_path / "doc" / name).exists() for name in PICTURES)


def test_script_rejects_garbled_bode(tmp_path):
    write_runs(tmp_path / "runs")
    path = tmp_path / "runs" / "loop" / "ff_hot" / "bode_0.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path / "runs", tmp_path / "doc")
    assert result.returncode != 0
    assert "bode_0.txt:21" in result.stderr
    assert not (tmp_path / "doc").exists()


# Output compliance

def test_compliance_ramps_split_by_code(tmp_path):
    write_wrdata(tmp_path / "sweep.txt", compliance_ramps())
    write_columns(tmp_path / "compliance.txt", COMPLIANCE_POINTS)
    points = plots.read_compliance_points(tmp_path / "compliance.txt")
    ramps = plots.read_compliance_ramps(tmp_path / "sweep.txt", points)
    assert ramps[255][1][0] == pytest.approx(255 * UNIT)
    assert ramps[128][1][0] == pytest.approx(128 * UNIT)
    assert ramps[255][0][-1] == pytest.approx(1.8)
    assert ramps[128][0][0] == pytest.approx(0.0)


def test_compliance_below_vfs_fails(tmp_path):
    write_columns(tmp_path / "compliance.txt", {**COMPLIANCE_POINTS, "compliance_255": [0.8]})
    with pytest.raises(FigureError, match="code 255"):
        plots.read_compliance_points(tmp_path / "compliance.txt")


def test_compliance_ramp_window_off_the_ramp_fails(tmp_path):
    # A window that takes in the return to 0 V must not pass as a rising ramp
    write_wrdata(tmp_path / "sweep.txt", compliance_ramps())
    points = {**{name: values[0] for name, values in COMPLIANCE_POINTS.items()}, "stop_255": 20.1e-3}
    with pytest.raises(FigureError, match="code 255"):
        plots.read_compliance_ramps(tmp_path / "sweep.txt", points)
