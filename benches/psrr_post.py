#!/usr/bin/env python3
# Khaviq supply rejection figures

import argparse
import sys

import numpy as np

import khaviq_figures as figures
from khaviq_figures import FigureError

CODES = (255, 128)
POINTS = {"100khz": 100e3, "1mhz": 1e6, "4mhz": 4e6, "10mhz": 10e6}
CAPACITANCE_POINTS = {"4mhz": 4e6, "10mhz": 10e6}
BAND_HZ = (100e3, 4e6)
CURVES = "psrr_curves.txt"


# Readers

def read_response(path, names):
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = figures.read_table(path, required=("frequency",) + tuple(columns))
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequency is not positive and increasing")
    response = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return frequency, response


def read_code(folder, code):
    frequency, supply = read_response(folder / f"supply_{code}.txt", ("iout", "gbus", "vdda"))
    injected, inject = read_response(folder / f"inject_{code}.txt", ("iout", "gbus"))
    if injected.shape != frequency.shape or not np.allclose(injected, frequency, rtol=1e-9):
        raise FigureError(f"inject_{code}.txt: frequencies differ from supply_{code}.txt")
    for name, values in (("vdda", supply["vdda"]), ("gbus under injection", inject["gbus"])):
        if np.any(np.abs(values) == 0):
            raise FigureError(f"code {code}: {name} is zero")
    return frequency, supply, inject


# Interpolation

def at_frequency(frequency, magnitude, target):
    # Interpolate on log axes, since the sweep is spaced by decades
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"{target:.4g} Hz is outside the sweep, {frequency[0]:.4g} to "
                          f"{frequency[-1]:.4g} Hz")
    magnitude = np.maximum(np.abs(magnitude), 1e-300)
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(magnitude))))


def band_peak(frequency, magnitude, low, high):
    inside = (frequency > low) & (frequency < high)
    edges = [at_frequency(frequency, magnitude, low), at_frequency(frequency, magnitude, high)]
    return float(max(np.max(np.abs(magnitude[inside]), initial=0.0), *edges))


# Supply paths

def ripple_uav(supply):
    return np.abs(supply["iout"] / supply["vdda"]) * 1e6


def gbus_ratio(supply):
    return supply["gbus"] / supply["vdda"]


def direct_current(supply, inject):
    # iout that does not come from gbus moving apart from vdda, by superposition
    # with the gain from gbus to iout that the injection run gives
    gain = inject["iout"] / inject["gbus"]
    return supply["iout"] - gain * (supply["gbus"] - supply["vdda"])


def direct_capacitance_ff(frequency, supply, inject):
    current = np.abs(direct_current(supply, inject) / supply["vdda"])
    return current / (2 * np.pi * frequency) * 1e15


def code_figures(code, frequency, supply, inject):
    ripple = ripple_uav(supply)
    ratio = gbus_ratio(supply)
    capacitance = direct_capacitance_ff(frequency, supply, inject)
    results = {}
    for label, target in POINTS.items():
        results[f"ripple_{code}_{label}_uav"] = at_frequency(frequency, ripple, target)
    results[f"ripple_{code}_uav"] = band_peak(frequency, ripple, *BAND_HZ)
    for label, target in POINTS.items():
        results[f"gbus_ratio_{code}_{label}"] = at_frequency(frequency, np.abs(ratio), target)
        results[f"gbus_apart_{code}_{label}_pct"] = at_frequency(frequency, np.abs(1 - ratio), target) * 100
    for label, target in CAPACITANCE_POINTS.items():
        results[f"cdirect_{code}_{label}_ff"] = at_frequency(frequency, capacitance, target)
    return results


def worst_code(peaks):
    code = max(peaks, key=lambda key: peaks[key])
    return {"ripple_uav": peaks[code], "ripple_worst_code": code}


# Curves for the datasheet

def write_curves(path, frequency, curves):
    names = ["frequency"] + list(curves)
    lines = [" ".join(names)]
    for row in np.column_stack([frequency] + list(curves.values())):
        lines.append(" ".join(f"{value:.6e}" for value in row))
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise FigureError(f"{path}: not written ({error})") from None


def measure(folder):
    results = {"rail_excursion_mv": max(figures.check_operating_point(folder / "op.txt"),
                                        figures.check_operating_point(folder / "op_128.txt"))}
    peaks, curves, grid = {}, {}, None
    for code in CODES:
        frequency, supply, inject = read_code(folder, code)
        if grid is not None and (grid.shape != frequency.shape or not np.allclose(grid, frequency)):
            raise FigureError(f"supply_{code}.txt: frequencies differ between codes")
        grid = frequency
        figures_of_code = code_figures(code, frequency, supply, inject)
        peaks[code] = figures_of_code[f"ripple_{code}_uav"]
        results.update(figures_of_code)
        curves[f"ripple_{code}_uav"] = ripple_uav(supply)
        curves[f"gbus_ratio_{code}"] = np.abs(gbus_ratio(supply))
    results.update(worst_code(peaks))
    write_curves(folder / CURVES, grid, curves)
    return results


def main():
    argparse.ArgumentParser(description="Print iout per volt of vdda ripple, the gbus ratio and the "
                                        "direct capacitance from the runs in SIGNOFF_DIR, and write "
                                        f"{CURVES}.").parse_args()
    return figures.report("psrr_post", measure)


if __name__ == "__main__":
    sys.exit(main())
