#!/usr/bin/env python3
# Khaviq iout noise

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import khaviq_figures as figures  # noqa: E402
import model_bench  # noqa: E402
import plain_resistors  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402

# Code 255 puts every unit's noise on iout, the most there can be, and 128 is bit 7 alone,
# the upper code of the major carry
CODES = (255, 128)
LSB_A = 125e-9
FULL_SCALE_A = 255 / 8 * 1e-6
POINTS = {"1khz": 1e3, "100khz": 100e3, "1mhz": 1e6}
BAND_HZ = (1e3, 1e6)
KIT_TOLERANCE = 1e-6
PROBE_V = 10e-6
NGSPICE_MINUTES = 20
CURVES = "noise_curves.txt"

KIT_DECK = """Khaviq kit resistors at the corner
.csparam sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam head = {sw_poly_head_res}
.csparam polycd = {sw_polycd}
@RESISTORS@
.control
op
let sheet_ohm = sheet
let head_factor = head
let polycd_um = polycd
print sheet_ohm
print head_factor
print polycd_um
@MEASURES@
.endc
.end
"""

NOISE_DECK = """Khaviq iout noise at code @CODE@
.param vdd=@VDD@

* This .noise estimate gives every res_xhigh_po the thermal noise of a plain resistor and no flicker noise.

* Supply and reference from the fixture, whose driver diode stays idle
.include @FIXTURE@

* Core with iout held at the driver's full-scale voltage
xcore vdda 0 iref out en sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 khaviq_core
ren vdda en 1k
@TIES@
* vhold's ac value only serves the input-referred spectrum of .noise, which is not read
vhold out 0 dc @VFULL@ ac 1

* Current in vhold as a voltage, 1 V per A, without noise of its own
hsense sense 0 vhold 1

.nodeset v(xcore.xloop.gbus)=0.8 v(xcore.rep)=0.8

.control
set wr_vecnames
op
let vsupply = v(vdda)
wrdata op_@CODE@.txt all
let iout_ua = i(vhold)*1e6
echo "iout_@CODE@_ua = $&iout_ua"
noise v(sense) vhold dec 20 100 10meg
setplot noise1
let density = onoise_spectrum
wrdata noise_@CODE@.txt density
.endc
.end
"""


# Simulation

def run_deck(settings, name, text, includes=()):
    # KLU gives wrong .noise results, so these decks keep ngspice's default solver
    folder = settings["folder"]
    title, _, body = text.partition("\n")
    lines = [title, f".include {settings['header']}"] + [f".include {path}" for path in includes]
    body = body.replace(".control", ".control\nset num_threads=1\nset numdgt=12", 1)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    log = folder / f"{name}.log"
    print(f"noise_bench: running {name}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FigureError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           output, re.M | re.I):
        raise FigureError(f"{name}: ngspice failed, see {log}")
    return result.stdout


def kit_parameters(settings, resistors):
    # Read the corner's resistor parameters and check the zero-bias formula against the kit's own model
    sizes = sorted({(resistor.model.lower(), resistor.width, resistor.length) for resistor in resistors})
    instances, measures = [], []
    for index, (model, width, length) in enumerate(sizes):
        scalable = "" if plain_resistors.MODEL.match(model).group(1) else f" w={width:.12g}"
        instances += [f"vprobe{index} top{index} 0 dc {PROBE_V:g}",
                      f"xkit{index} top{index} 0 0 {model} l={length:.12g}{scalable}"]
        measures += [f"let kit_ohm_{index} = -{PROBE_V:g}/i(vprobe{index})", f"print kit_ohm_{index}"]
    text = model_bench.render(KIT_DECK, {"RESISTORS": "\n".join(instances),
                                         "MEASURES": "\n".join(measures)})
    stdout = run_deck(settings, "kit", text)
    kit = plain_resistors.KitParameters(*(model_bench.echoed(stdout, name, "kit")[0]
                                          for name in ("sheet_ohm", "head_factor", "polycd_um")),
                                        temperature_c=settings["temperature"])
    for index, (model, width, length) in enumerate(sizes):
        measured = model_bench.echoed(stdout, f"kit_ohm_{index}", "kit")[0]
        formula = plain_resistors.resistance(width, length, kit)
        if abs(formula / measured - 1) > KIT_TOLERANCE:
            raise FigureError(f"{model} l={length:g}: kit gives {measured:.7g} ohm at zero bias, "
                              f"the copy would use {formula:.7g} ohm")
    return kit


def corner_temperature():
    if "SIGNOFF_TEMP" not in os.environ:
        raise FigureError("environment variable SIGNOFF_TEMP is not set")
    return figures.parse_number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")


def plain_netlist(settings):
    # The kit's res_xhigh_po body is behavioural, and .noise leaves it silent, so the runs use a copy
    # with plain resistors
    try:
        text = settings["netlist"].read_text()
        resistors = plain_resistors.find_resistors(text)
        if not resistors:
            raise FigureError(f"{settings['netlist']}: no res_xhigh_po to replace")
        kit = kit_parameters(settings, resistors)
        converted, replaced = plain_resistors.convert(text, kit)
    except plain_resistors.ConversionError as error:
        raise FigureError(f"{settings['netlist']}: {error}") from None
    path = settings["folder"] / "cells_plain.spice"
    path.write_text(converted)
    print(f"noise_bench: {len(replaced)} res_xhigh_po replaced by plain resistors", file=sys.stderr)
    return path, len(replaced)


def full_scale_voltage(settings):
    found = model_bench.driver(settings)
    return model_bench.crossing(*found["driver_diode"], FULL_SCALE_A, "driver diode at full scale")


def code_ties(code):
    lines = []
    for bit in range(8):
        level = "vdda" if code >> bit & 1 else "0"
        lines.append(f"rsw{bit} {level} sw{bit} 1k")
    return "\n".join(lines)


def noise_run(settings, netlist, core, code, voltage):
    values = {"CODE": code, "VDD": settings["vdd"], "VFULL": f"{voltage:.6f}", "TIES": code_ties(code),
              "FIXTURE": ROOT / "benches" / "khaviq_fixture.spice"}
    stdout = run_deck(settings, f"noise_{code}", model_bench.render(NOISE_DECK, values),
                      includes=[netlist, core])
    return model_bench.echoed(stdout, f"iout_{code}_ua", f"noise_{code}")[0]


# Figures

def read_density(path):
    table = figures.read_table(path, required=("frequency", "density"))
    frequency, density = table["frequency"], table["density"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequency is not positive and increasing")
    if np.any(density <= 0):
        raise FigureError(f"{path}: density is not positive")
    return frequency, density


def at_frequency(frequency, density, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"{target:.4g} Hz is outside the sweep, {frequency[0]:.4g} to "
                          f"{frequency[-1]:.4g} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    # Integrate the power density as a power law between points, which is exact for white and 1/f noise
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([at_frequency(frequency, density, low)], density[inside],
                            [at_frequency(frequency, density, high)])) ** 2
    total = 0.0
    for start, stop, first, second in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = stop / start
        slope = np.log(second / first) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += first * start * np.log(ratio)
        else:
            total += first * start / (slope + 1) * (ratio ** (slope + 1) - 1)
    return float(np.sqrt(total))


def code_figures(code, frequency, density):
    results = {f"density_{code}_{label}_pa": at_frequency(frequency, density, target) * 1e12
               for label, target in POINTS.items()}
    rms = band_rms(frequency, density, *BAND_HZ)
    results[f"rms_{code}_na"] = rms * 1e9
    results[f"rms_{code}_lsb"] = rms / LSB_A
    return results


def write_curves(path, frequency, curves):
    lines = [" ".join(["frequency"] + list(curves))]
    for row in np.column_stack([frequency] + list(curves.values())):
        lines.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def measure(folder):
    results = {"rail_excursion_mv": max(figures.check_operating_point(folder / f"op_{code}.txt")
                                        for code in CODES)}
    curves, grid = {}, None
    for code in CODES:
        frequency, density = read_density(folder / f"noise_{code}.txt")
        if grid is not None and (grid.shape != frequency.shape or not np.allclose(grid, frequency)):
            raise FigureError(f"noise_{code}.txt: frequencies differ between codes")
        grid = frequency
        results.update(code_figures(code, frequency, density))
        curves[f"density_{code}_pa"] = density * 1e12
    write_curves(folder / CURVES, grid, curves)
    return results


def main():
    parser = argparse.ArgumentParser(description="Run .noise on the core at codes 255 and 128 with every "
                                                 "res_xhigh_po made a plain resistor, and print the iout "
                                                 "noise figures.")
    parser.add_argument("--figures-only", type=Path, metavar="FOLDER",
                        help="print the figures from the runs already in FOLDER")
    arguments = parser.parse_args()
    try:
        if arguments.figures_only:
            text = figures.format_figures(measure(arguments.figures_only))
        else:
            settings = model_bench.corner_settings()
            settings["temperature"] = corner_temperature()
            netlist, count = plain_netlist(settings)
            core = model_bench.core_copy(settings["folder"])
            voltage = full_scale_voltage(settings)
            results = {"plain_resistors": count, "vfull_v": voltage}
            for code in CODES:
                results[f"iout_{code}_ua"] = noise_run(settings, netlist, core, code, voltage)
            results.update(measure(settings["folder"]))
            text = figures.format_figures(results)
    except (FigureError, OSError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
