# Khaviq noise bench tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import noise_bench  # noqa: E402
import plain_resistors  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402
from plain_resistors import ConversionError, KitParameters  # noqa: E402
from printed import printed_figures  # noqa: E402

VDD = 1.8
FREQUENCY = np.logspace(2, 7, 101)
PICO = 1e-12

# Zero-bias values of the kit's own resistors in ngspice (10 uV across each), in ohms
TT = KitParameters()
HIGH = KitParameters(sheet_ohm=2300.0, head_factor=1.125)
KIT_OHM = [
    (TT, 25.0, 0.35, 108.0, 796388.4069836),
    (TT, 25.0, 0.35, 107.99, 796314.6476177),
    (TT, 25.0, 0.35, 50.0, 368584.0758349),
    (TT, 25.0, 0.69, 10.0, 31543.13926426),
    (TT, 25.0, 2.85, 68.66, 49195.33191622),
    (TT, 85.0, 0.35, 108.0, 796372.1522735),
    (TT, 85.0, 0.69, 10.0, 31529.77006661),
    (TT, 85.0, 2.85, 68.66, 49188.83176398),
    (HIGH, 25.0, 0.35, 108.0, 915841.0706821),
    (HIGH, 25.0, 0.69, 10.0, 36270.00643570),
    (HIGH, 25.0, 2.85, 68.66, 56572.39335923),
    (HIGH, 85.0, 0.35, 108.0, 915822.7841307),
    (HIGH, 85.0, 0.69, 10.0, 36254.96608834),
    (HIGH, 85.0, 2.85, 68.66, 56565.08068796),
]


# Helpers

def at_temperature(kit, temperature):
    return KitParameters(kit.sheet_ohm, kit.head_factor, kit.polycd_um, temperature)


def plain_elements(text):
    elements = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Rr":
            elements[tokens[0]] = (tuple(tokens[1:3]), float(tokens[3]))
    return elements


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_runs(folder, densities):
    for code, density in densities.items():
        write_table(folder / f"op_{code}.txt", {"vsupply": [VDD], "vdda": [VDD], "out": [0.84]})
        write_table(folder / f"noise_{code}.txt", {"frequency": FREQUENCY, "density": density})


def run_figures(folder):
    result = subprocess.run([sys.executable, str(BENCHES / "noise_bench.py"), "--figures-only", str(folder)],
                            capture_output=True, text=True, timeout=60)
    return result, printed_figures(result.stdout) if result.returncode == 0 else {}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def white(picoamps):
    return np.full(FREQUENCY.shape, picoamps * PICO)


# Kit values

@pytest.mark.parametrize("kit, temperature, width, length, expected", KIT_OHM)
def test_resistance_matches_kit(kit, temperature, width, length, expected):
    value = plain_resistors.resistance(width, length, at_temperature(kit, temperature))
    assert value == pytest.approx(expected, rel=1e-9)


def test_heads_are_counted():
    # The OTA's wide resistor carries 89.5 ohm of heads, which a body-only value would miss
    body = 2000.0 * (68.66 - 0.0592) / (2.85 - 0.056)
    assert plain_resistors.resistance(2.85, 68.66) - body == pytest.approx(89.53378, rel=1e-6)


# Converter

def test_converter_known_lines():
    text = (CASES / "noise_resistors.spice").read_text()
    converted, replaced = plain_resistors.convert(text)
    print("replaced", [resistor.name for resistor in replaced])
    assert [resistor.name for resistor in replaced] == ["Xxr", "X6", "Xwide", "Xscalable", "Xsplit"]

    elements = plain_elements(converted)
    assert sorted(elements) == ["RX6", "RXscalable", "RXsplit", "RXwide", "RXxr"]
    expected = {"RXxr": (("vdda", "s"), 796388.4069836), "RX6": (("n1", "vdda"), 796314.6476177),
                "RXwide": (("a", "b"), 49195.33191622 / 2), "RXscalable": (("c", "vdda"), 31543.13926426),
                "RXsplit": (("e", "f"), 368584.0758349)}
    for name, (nodes, ohms) in expected.items():
        assert elements[name][0] == nodes
        assert elements[name][1] == pytest.approx(ohms, rel=1e-8)


def test_converter_keeps_substrate_capacitance():
    converted, _ = plain_resistors.convert((CASES / "noise_resistors.spice").read_text())
    lines = converted.splitlines()
    assert "Xxr_c0 vdda vssa sky130_fd_pr__model__parasitic__cap_p2ps w=0.294 l=110.08 m=0.5" in lines
    assert "Xxr_c1 s vssa sky130_fd_pr__model__parasitic__cap_p2ps w=0.294 l=110.08 m=0.5" in lines
    assert "Xwide_c1 b vssa sky130_fd_pr__model__parasitic__cap_p2ps w=2.794 l=70.74 m=1" in lines


def test_converter_leaves_other_lines():
    text = (CASES / "noise_resistors.spice").read_text()
    converted, _ = plain_resistors.convert(text)
    lines = converted.splitlines()
    for line in text.splitlines():
        if line.startswith(("*", ".", "Xxms", "+ ps=")):
            assert line in lines
    assert "sky130_fd_pr__res_xhigh_po_0p35 L=108" not in converted


@pytest.mark.parametrize("line", [
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=1o8",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l={length}",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=108u",
    "Xbad a b sky130_fd_pr__res_xhigh_po_0p35 l=108",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=108",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po l=108",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=108 tc1=0.001",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=108 l=50",
    "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=108 m=0",
    "Rbad a b sky130_fd_pr__res_xhigh_po_0p35 l=108",
], ids=["letter", "expression", "suffix", "two-pins", "no-length", "width-on-fixed", "no-width",
        "unknown-key", "repeated-key", "zero-m", "not-an-instance"])
def test_converter_rejects_unreadable_line(line):
    with pytest.raises(ConversionError, match="line 2"):
        plain_resistors.convert(f".subckt bad a b vssa\n{line}\n.ends bad\n")


def test_converter_rejects_name_in_use():
    text = "Xr a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=108\nRXr a c 1k\n"
    with pytest.raises(ConversionError, match="already in use"):
        plain_resistors.convert(text)


def test_converter_cli(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(BENCHES / "plain_resistors.py"), "--out", str(out),
                             str(CASES / "noise_resistors.spice"), str(CASES / "op_pairs.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "noise_resistors.spice: 5 replaced" in result.stderr
    assert len(plain_elements((out / "noise_resistors.spice").read_text())) == 5


@pytest.mark.parametrize("text", ["* nothing here\nR1 a b 1k\n",
                                  "Xbad a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=1o8\n"],
                         ids=["none-replaced", "garbled"])
def test_converter_cli_fails(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(BENCHES / "plain_resistors.py"), "--out",
                             str(tmp_path / "out"), str(source)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "plain_resistors:" in result.stderr.strip().splitlines()[-1]


def test_kit_check_catches_a_wrong_value(monkeypatch):
    resistors = plain_resistors.find_resistors((CASES / "noise_resistors.spice").read_text())
    settings = {"temperature": 25.0}

    def kit_run(scale):
        def fake_run(settings, name, text):
            lines = ["sheet_ohm = 2.0e+03", "head_factor = 1.0e+00", "polycd_um = 0.0e+00"]
            for index, line in enumerate(line for line in text.splitlines() if line.startswith("xkit")):
                tokens = dict(token.split("=") for token in line.split()[5:])
                width = float(tokens.get("w", line.split()[4].split("_")[-1].replace("p", ".")))
                ohms = plain_resistors.resistance(width, float(tokens["l"])) * scale
                lines.append(f"kit_ohm_{index} = {ohms:.12e}")
            return "\n".join(lines) + "\n"
        return fake_run

    monkeypatch.setattr(noise_bench, "run_deck", kit_run(1.0))
    assert noise_bench.kit_parameters(settings, resistors) == TT

    # A unit's two heads are 2.8e-4 of its value
    monkeypatch.setattr(noise_bench, "run_deck", kit_run(1 + 2.8e-4))
    with pytest.raises(FigureError, match="kit gives"):
        noise_bench.kit_parameters(settings, resistors)


# Code ties

@pytest.mark.parametrize("code, high", [(255, range(8)), (128, [7]), (1, [0])])
def test_code_ties(code, high):
    ties = noise_bench.code_ties(code).splitlines()
    assert len(ties) == 8
    for bit, line in enumerate(ties):
        assert line == f"rsw{bit} {'vdda' if bit in high else '0'} sw{bit} 1k"


# Integral and densities

def test_rms_white():
    rms = noise_bench.band_rms(FREQUENCY, white(10.0), 1e3, 1e6)
    assert rms == pytest.approx(10 * PICO * np.sqrt(1e6 - 1e3), rel=1e-9)


def test_rms_flicker():
    # Power density K/f integrates to K ln(1000) over three decades
    density = 100 * PICO * np.sqrt(1e3 / FREQUENCY)
    rms = noise_bench.band_rms(FREQUENCY, density, 1e3, 1e6)
    assert rms == pytest.approx(100 * PICO * np.sqrt(1e3 * np.log(1e3)), rel=1e-9)


def test_rms_only_inside_band():
    density = np.where((FREQUENCY > 999.0) & (FREQUENCY < 1.001e6), 10 * PICO, 10000 * PICO)
    rms = noise_bench.band_rms(FREQUENCY, density, 1e3, 1e6)
    assert rms == pytest.approx(10 * PICO * np.sqrt(1e6 - 1e3), rel=1e-6)


def test_rms_between_grid_points():
    rms = noise_bench.band_rms(FREQUENCY, white(10.0), 1.5e3, 7.7e5)
    assert rms == pytest.approx(10 * PICO * np.sqrt(7.7e5 - 1.5e3), rel=1e-9)


def test_code_figures():
    density = 10 * PICO * np.sqrt(1 + 1e4 / FREQUENCY)
    results = noise_bench.code_figures(255, FREQUENCY, density)
    assert results["density_255_1khz_pa"] == pytest.approx(10 * np.sqrt(11), rel=1e-9)
    assert results["density_255_100khz_pa"] == pytest.approx(10 * np.sqrt(1.1), rel=1e-9)
    assert results["density_255_1mhz_pa"] == pytest.approx(10 * np.sqrt(1.01), rel=1e-9)

    # White plus 1/f is a power law only piecewise, so the integral is close but not exact
    expected = 10 * PICO * np.sqrt(1e6 - 1e3 + 1e4 * np.log(1e3))
    assert results["rms_255_na"] == pytest.approx(expected * 1e9, rel=1e-4)
    assert results["rms_255_lsb"] == pytest.approx(expected / 125e-9, rel=1e-4)


def test_density_from_ngspice():
    frequency, density = noise_bench.read_density(CASES / "noise_density_ngspice.txt")
    assert len(frequency) == 21
    assert noise_bench.at_frequency(frequency, density, 1e3) == pytest.approx(5.822430235079e-11, rel=1e-9)


def test_figures_cli(tmp_path):
    write_runs(tmp_path, {255: white(20.0), 128: white(10.0)})
    result, printed = run_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["density_255_100khz_pa"] == pytest.approx(20.0, rel=1e-6)
    assert printed["density_128_100khz_pa"] == pytest.approx(10.0, rel=1e-6)
    assert printed["rms_255_na"] == pytest.approx(20e-3 * np.sqrt(1e6 - 1e3), rel=1e-5)
    assert printed["rms_128_lsb"] == pytest.approx(10e-3 * np.sqrt(1e6 - 1e3) / 125, rel=1e-5)

    curves = np.loadtxt(tmp_path / noise_bench.CURVES, skiprows=1)
    assert (tmp_path / noise_bench.CURVES).read_text().split("\n")[0] == \
        "frequency density_255_pa density_128_pa"
    assert curves[:, 1] == pytest.approx(20.0)
    assert curves[:, 2] == pytest.approx(10.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "zero", "short", "other-grid", "no-op"])
def test_figures_cli_rejects_bad_input(tmp_path, damage):
    write_runs(tmp_path, {255: white(20.0), 128: white(10.0)})
    target = tmp_path / "noise_128.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text((CASES / "noise_density_garbled.txt").read_text())
    elif damage == "zero":
        write_table(target, {"frequency": FREQUENCY, "density": np.where(FREQUENCY > 1e5, 0.0, 1e-11)})
    elif damage == "short":
        target.write_text(" frequency density\n")
    elif damage == "other-grid":
        write_table(target, {"frequency": FREQUENCY * 1.01, "density": white(10.0)})
    else:
        (tmp_path / "op_128.txt").unlink()
    result, _ = run_figures(tmp_path)
    assert_fails(result)
