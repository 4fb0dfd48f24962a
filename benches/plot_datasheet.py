#!/usr/bin/env python3
# Khaviq datasheet plots

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import khaviq_figures as figures  # noqa: E402
from khaviq_figures import BITS, FULL_SCALE, FigureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "khaviq.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
LOOP_CODES = (0, FULL_SCALE)
PSRR_CODES = (FULL_SCALE, 128)
PSRR_BAND_HZ = (100e3, 4e6)
NOISE_CODES = (FULL_SCALE, 128)
COMPLIANCE_CODES = (FULL_SCALE, 128)

# Full scale in units of iref
FULL_SCALE_RATIO = FULL_SCALE / BITS

SIZE_IN = (6.4, 4.0)
DPI = 100


# Run folders

def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise FigureError(f"{folder}: run folder missing")
    return folder


def run_view(folder):
    # The array is the only drawn cell, so its source names the view
    path = folder / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    if re.search(r"^\*\s*khaviq_array, extracted", text, re.MULTILINE):
        return "extracted array"
    return "schematic"


def joined_view(folders):
    views = sorted({run_view(folder) for folder in folders})
    return " and ".join(views)


def sample_folders(runs, bench, corner):
    folder = Path(runs) / bench
    if not folder.is_dir():
        raise FigureError(f"{folder}: bench folder missing")
    samples = {}
    for entry in folder.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", entry.name)
        if match and entry.is_dir():
            samples[int(match.group(1))] = entry
    if not samples:
        raise FigureError(f"{folder}: no {corner}_sample_N run folders")
    return [samples[number] for number in sorted(samples)]


# Limits of the specification

def read_limits(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: unreadable ({error})") from None
    return {row["name"]: row for row in rows if "name" in row}


def limit(limits, name, key):
    try:
        return float(limits[name][key])
    except KeyError:
        raise FigureError(f"limit '{key}' of row '{name}' missing") from None


# Linearity over every code

def dnl_curve(bit_currents):
    current = figures.code_currents(bit_currents)
    lsb = current[-1] / FULL_SCALE
    return np.diff(current) / lsb - 1


def inl_curve(bit_currents):
    current = figures.code_currents(bit_currents)
    lsb = current[-1] / FULL_SCALE
    return current / lsb - np.arange(FULL_SCALE + 1)


def worst_sample(samples):
    # Ties go to the first sample given
    worst = None
    for name, bit_currents in samples:
        dnl = float(np.max(np.abs(dnl_curve(bit_currents))))
        if worst is None or dnl > worst[1]:
            worst = (name, dnl, bit_currents)
    if worst is None:
        raise FigureError("no samples")
    return worst


# Full scale over supply

def read_supply(path):
    table = figures.read_table(path, required=("vdda", "iout", "iref"))
    for name in ("vdda", "iout", "iref"):
        if np.any(table[name] <= 0):
            raise FigureError(f"{path}: {name} is not positive")
    if np.unique(table["vdda"]).size < 2:
        raise FigureError(f"{path}: fewer than two supply points")
    order = np.argsort(table["vdda"])
    return {name: table[name][order] for name in ("vdda", "iout", "iref")}


# Loop gain

def read_bode(path):
    table = figures.read_table(path, required=("frequency", "gain_db", "phase"))
    frequency = table["frequency"]
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequency is not positive and increasing")
    return table


def crossover(bode):
    # Interpolate the first fall through 0 dB on a log frequency axis
    gain = bode["gain_db"]
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not falls.size:
        raise FigureError("loop gain never falls through 0 dB")
    row = falls[0]
    fraction = gain[row] / (gain[row] - gain[row + 1])
    log_frequency = np.log10(bode["frequency"][row:row + 2])
    frequency = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase = bode["phase"][row] + fraction * (bode["phase"][row + 1] - bode["phase"][row])
    return float(frequency), float(180 + phase)


# Supply rejection and noise curves

def read_curves(path, names):
    table = figures.read_table(path, required=("frequency",) + tuple(names))
    frequency = table["frequency"]
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequency is not positive and increasing")
    return table


# Output compliance

def read_compliance_points(path):
    names = ("vfs", "start_255", "stop_255", "start_128", "stop_128") + tuple(
        f"compliance_{code}" for code in COMPLIANCE_CODES)
    table = figures.read_table(path, required=names)
    points = {name: float(table[name][-1]) for name in names}
    for code in COMPLIANCE_CODES:
        if points[f"compliance_{code}"] <= points["vfs"]:
            raise FigureError(f"{path}: compliance at code {code} is not above V_fs")
        if points[f"stop_{code}"] <= points[f"start_{code}"]:
            raise FigureError(f"{path}: ramp at code {code} ends before it starts")
    return points


def read_compliance_ramps(path, points):
    table = figures.read_table(path, required=("time", "v(pin)", "i(vout)"))
    ramps = {}
    for code in COMPLIANCE_CODES:
        rows = (table["time"] >= points[f"start_{code}"]) & (table["time"] <= points[f"stop_{code}"])
        voltage = table["v(pin)"][rows]
        if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
            raise FigureError(f"{path}: V(iout) of the ramp at code {code} is missing or not rising")
        ramps[code] = (voltage, table["i(vout)"][rows])
    return ramps


# Input gathering

def load_wakeup(runs):
    waves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "dac", corner)
        path = folder / "dac_wave.txt"
        print(f"plot_datasheet: reading {path}")
        wave = figures.read_waveform(path)
        line = figures.timeline(wave)
        readies = figures.logic_edges(wave, "ready", rising=True)
        readies = readies[readies > line.pd_fall]
        if not readies.size:
            raise FigureError(f"{path}: ready never rises after pd falls")
        waves[corner] = (wave, line, readies)
    return waves, joined_view(run_folder(runs, "dac", corner) for corner in CORNERS)


def load_linearity(runs):
    samples = []
    folders = sample_folders(runs, "linearity", "tt")
    for folder in folders:
        samples.append((folder.name, figures.read_bit_currents(folder / "bits.txt")))
    print(f"plot_datasheet: read bits.txt of {len(samples)} samples in {folders[0].parent}")
    return worst_sample(samples), len(samples), joined_view(folders)


def load_supply(runs):
    points = {}
    for corner in CORNERS:
        path = run_folder(runs, "fullscale", corner) / "supply.txt"
        print(f"plot_datasheet: reading {path}")
        points[corner] = read_supply(path)
    return points, joined_view(run_folder(runs, "fullscale", corner) for corner in CORNERS)


def load_loop(runs):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "loop", corner)
        for code in LOOP_CODES:
            path = folder / f"bode_{code}.txt"
            print(f"plot_datasheet: reading {path}")
            bode = read_bode(path)
            try:
                margin = crossover(bode)
            except FigureError as error:
                raise FigureError(f"{path}: {error}") from None
            curves[corner, code] = (bode, margin)
    return curves, joined_view(run_folder(runs, "loop", corner) for corner in CORNERS)


def load_psrr(runs):
    curves = {}
    names = [f"{kind}_{code}{unit}" for code in PSRR_CODES for kind, unit in (("ripple", "_uav"), ("gbus_ratio", ""))]
    for corner in CORNERS:
        path = run_folder(runs, "psrr", corner) / "psrr_curves.txt"
        print(f"plot_datasheet: reading {path}")
        curves[corner] = read_curves(path, names)
    return curves, joined_view(run_folder(runs, "psrr", corner) for corner in CORNERS)


def load_noise(runs):
    path = run_folder(runs, "noise", "tt") / "noise_curves.txt"
    print(f"plot_datasheet: reading {path}")
    curves = read_curves(path, [f"density_{code}_pa" for code in NOISE_CODES])
    return curves, run_view(path.parent)


def load_compliance(runs):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "compliance", corner)
        for name in ("compliance.txt", "sweep.txt"):
            print(f"plot_datasheet: reading {folder / name}")
        points = read_compliance_points(folder / "compliance.txt")
        curves[corner] = (read_compliance_ramps(folder / "sweep.txt", points), points)
    return curves, joined_view(run_folder(runs, "compliance", corner) for corner in CORNERS)


# Drawing

def new_figure(rows, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, sharex=True, **options)
    return figure, np.atleast_1d(axes)


def save(figure, path):
    import matplotlib.pyplot as plt

    for axis in figure.axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_wakeup(waves, view, path):
    import matplotlib.transforms as transforms

    figure, axes = new_figure(len(CORNERS))
    peak = max(float(np.max(waves[corner][0]["iout"])) for corner in CORNERS) * 1e6
    for axis, corner in zip(axes, CORNERS):
        wave, line, readies = waves[corner]
        time = wave["time"] * 1e6
        axis.plot(time, wave["iout"] * 1e6, color=COLORS[corner], linewidth=0.9)
        axis.axvline(line.pd_fall * 1e6, color="black", linestyle="--", linewidth=0.8, label="pd falls")
        for number, ready in enumerate(readies):
            axis.axvline(ready * 1e6, color="tab:green", linestyle="--", linewidth=0.8,
                         label="ready rises" if number == 0 else None)

        # Label each released code above the trace
        above = transforms.blended_transform_factory(axis.transData, axis.transAxes)
        for interval in [line.fullscale] + line.later:
            axis.axvline(interval.start * 1e6, color="gray", linestyle=":", linewidth=0.6)
            middle = (interval.start + interval.stop) / 2 * 1e6
            axis.text(middle, 0.95, str(interval.code), transform=above, ha="center", va="top",
                      fontsize=7)

        axis.set_ylim(-0.1 * peak, 1.3 * peak)
        axis.set_ylabel("iout (uA)")
        axis.text(0.005, 0.95, corner, transform=axis.transAxes, va="top", fontsize=8, weight="bold")
    axes[0].legend(loc="center left", bbox_to_anchor=(0.07, 0.5), frameon=False)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"Wake-up and code steps, switch code above each step, tt, ss_cold, ff_hot ({view})",
                    fontsize=9)
    save(figure, path)


def draw_linearity(worst, count, view, limits, path):
    name, _, bit_currents = worst
    dnl = dnl_curve(bit_currents)
    inl = inl_curve(bit_currents)
    codes = np.arange(FULL_SCALE + 1)

    figure, axes = new_figure(2)
    axes[0].step(codes[1:], dnl, where="mid", color="tab:blue", linewidth=0.9)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].step(codes, inl, where="mid", color="tab:red", linewidth=0.9)
    axes[1].set_ylabel("INL (LSB)")

    # Mark the limits and the worst codes
    for axis, values, row, first in ((axes[0], dnl, "dnl", 1), (axes[1], inl, "inl", 0)):
        bound = limit(limits, row, "max")
        for level in (-bound, bound):
            axis.axhline(level, color="black", linestyle="--", linewidth=0.8,
                         label=f"limit ±{bound:g} LSB" if level > 0 else None)
        code = int(np.argmax(np.abs(values)))
        axis.plot(first + code, values[code], "o", color="black", markersize=4,
                  label=f"|{row.upper()}| {abs(values[code]):.3f} LSB at code {first + code}")
        axis.set_ylim(-1.2 * bound, 1.2 * bound)
        axis.legend(loc="lower left", bbox_to_anchor=(0, 0.12), frameon=False)
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, FULL_SCALE)
    figure.suptitle(f"DNL and INL of {name}, worst |DNL| of {count} mismatch samples, tt ({view})",
                    fontsize=9)
    save(figure, path)


def draw_supply(points, view, limits, path):
    figure, axes = new_figure(1)
    axis = axes[0]
    low, high = limit(limits, "fs_error", "min"), limit(limits, "fs_error", "max")

    # Draw the nominal line once for references within 1 nA
    references = {}
    for corner in CORNERS:
        iref = float(np.mean(points[corner]["iref"]))
        references.setdefault(round(iref * 1e9), []).append((corner, iref))
    for group in references.values():
        corners = [corner for corner, _ in group]
        nominal = FULL_SCALE_RATIO * np.mean([iref for _, iref in group]) * 1e6
        label = "" if len(references) == 1 else f" ({', '.join(corners)})"
        axis.axhline(nominal, color="black", linewidth=0.8,
                     label=f"255/8 x iref = {nominal:.3f} uA{label}")
        for bound in (low, high):
            axis.axhline(nominal * (1 + bound / 100), color="black", linestyle="--", linewidth=0.8,
                         label=f"{low:+g}% and {high:+g}%{label}" if bound == low else None)

    for corner in CORNERS:
        axis.plot(points[corner]["vdda"], points[corner]["iout"] * 1e6, "o-", color=COLORS[corner],
                  markersize=4, label=corner)
    axis.set_xlabel("vdda (V)")
    axis.set_ylabel("full-scale iout (uA)")
    axis.legend(loc="center", bbox_to_anchor=(0.5, 0.72), frameon=False, ncol=3)

    # Add the error scale when every corner shares one reference
    if len(references) == 1:
        error_axis = axis.secondary_yaxis(
            "right", functions=(lambda current: (current / nominal - 1) * 100,
                                lambda error: nominal * (1 + error / 100)))
        error_axis.set_ylabel("error against 255/8 x iref (%)")
    figure.suptitle(f"Full-scale current at code 255 over vdda, tt, ss_cold, ff_hot ({view})",
                    fontsize=9)
    save(figure, path)


def draw_loop(curves, view, limits, path):
    figure, axes = new_figure(2)
    minimum = limit(limits, "pm", "min")
    for corner in CORNERS:
        for code in LOOP_CODES:
            bode, (frequency, margin) = curves[corner, code]
            style = "-" if code == FULL_SCALE else "--"
            label = f"{corner} code {code}: {frequency / 1e3:.0f} kHz, PM {margin:.1f} deg"
            axes[0].semilogx(bode["frequency"], bode["gain_db"], style, color=COLORS[corner],
                             linewidth=0.9, label=label)
            axes[1].semilogx(bode["frequency"], bode["phase"], style, color=COLORS[corner],
                             linewidth=0.9)
            axes[0].plot(frequency, 0, "o", color=COLORS[corner], markersize=3.5)
            axes[1].plot(frequency, margin - 180, "o", color=COLORS[corner], markersize=3.5)
    axes[0].axhline(0, color="black", linewidth=0.8)
    axes[1].axhline(minimum - 180, color="black", linestyle="--", linewidth=0.8,
                    label=f"phase at the {minimum:g} deg margin limit")
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(loc="lower left", frameon=False, fontsize=6)
    axes[1].legend(loc="lower left", frameon=False, fontsize=6)
    figure.suptitle(f"Bias loop gain at codes 0 and 255, tt, ss_cold, ff_hot ({view})", fontsize=9)
    save(figure, path)


def draw_psrr(curves, path):
    curves, view = curves
    figure, axes = new_figure(2)
    for corner in CORNERS:
        table = curves[corner]
        for code in PSRR_CODES:
            style = "-" if code == FULL_SCALE else "--"
            axes[0].loglog(table["frequency"], table[f"ripple_{code}_uav"], style, color=COLORS[corner],
                           linewidth=0.9, label=f"{corner} code {code}")
            axes[1].semilogx(table["frequency"], np.abs(1 - table[f"gbus_ratio_{code}"]) * 100, style,
                             color=COLORS[corner], linewidth=0.9)
    axes[0].hlines(8.0, *PSRR_BAND_HZ, color="black", linewidth=0.8,
                   label="8 uA/V aimed at from 100 kHz to 4 MHz")
    axes[0].set_ylabel("iout per volt of vdda (uA/V)")
    axes[1].set_ylabel("1 - |v(gbus)/v(vdda)| (%, magnitude)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(loc="upper left", frameon=False, fontsize=6)
    figure.suptitle(f"Supply rejection at codes 255 and 128, tt, ss_cold, ff_hot ({view})", fontsize=9)
    save(figure, path)


def draw_noise(curves, path):
    table, view = curves
    figure, axes = new_figure(1)
    for code in NOISE_CODES:
        axes[0].loglog(table["frequency"], table[f"density_{code}_pa"], linewidth=0.9, label=f"code {code}")
    axes[0].set_ylabel("iout noise density (pA/rtHz)")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].legend(loc="upper right", frameon=False)
    figure.suptitle(f"iout noise at tt, resistors' thermal noise restored, no resistor flicker noise ({view})",
                    fontsize=9)
    save(figure, path)


def draw_compliance(curves, path):
    curves, view = curves
    figure, axes = new_figure(len(COMPLIANCE_CODES))
    for axis, code in zip(axes, COMPLIANCE_CODES):
        for corner in CORNERS:
            sweeps, points = curves[corner]
            voltage, current = sweeps[code]
            vfs, compliance = points["vfs"], points[f"compliance_{code}"]
            axis.plot(voltage, current * 1e6, color=COLORS[corner], linewidth=0.9,
                      label=f"{corner}: V_fs {vfs:.3f} V, compliance {compliance:.3f} V")
            axis.axvline(vfs, color=COLORS[corner], linestyle="--", linewidth=0.7)
            axis.axvline(compliance, color=COLORS[corner], linestyle=":", linewidth=0.9)
        axis.set_ylabel(f"iout at code {code} (uA)")
        axis.legend(loc="lower left", frameon=False, fontsize=6)
    axes[-1].set_xlabel("V(iout) (V)")
    figure.suptitle(f"iout over V(iout), the 4/1 driver's V_fs dashed and the compliance dotted ({view})",
                    fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("--runs", default="build/signoff/khaviq/spec",
                        help="folder holding BENCH/CORNER run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args()
    output = Path(options.out)

    # Read every input before drawing, so a bad run leaves no plot behind
    try:
        limits = read_limits()
        wakeup = load_wakeup(options.runs)
        linearity = load_linearity(options.runs)
        supply = load_supply(options.runs)
        loop = load_loop(options.runs)
        psrr = load_psrr(options.runs)
        noise = load_noise(options.runs)
        compliance = load_compliance(options.runs)
    except FigureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Draw
    output.mkdir(parents=True, exist_ok=True)
    draw_wakeup(*wakeup, output / "wakeup_corners.png")
    draw_linearity(*linearity, limits, output / "linearity_worst.png")
    draw_supply(*supply, limits, output / "fullscale_supply.png")
    draw_loop(*loop, limits, output / "loop_bode.png")
    draw_psrr(psrr, output / "psrr.png")
    draw_noise(noise, output / "noise.png")
    draw_compliance(compliance, output / "compliance.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
