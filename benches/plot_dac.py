#!/usr/bin/env python3
"""Khaviq wake-up plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from khaviq_figures import read_waveform  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_dac.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Read the transient
    print(f"plot_dac: reading {folder / 'dac_wave.txt'}")
    wave = read_waveform(folder / "dac_wave.txt")
    time = wave["time"] * 1e6

    # Draw iout, gbus and the logic
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), gridspec_kw={"height_ratios": [3, 2, 1]})
    axes[0].plot(time, wave["iout"] * 1e6, color="tab:blue")
    axes[0].set_ylabel("iout (uA)")
    peak = max(float(wave["iout"].max()) * 1e6, 1.0)
    axes[0].set_ylim(-0.1 * peak, 1.1 * peak)
    axes[1].plot(time, wave["gbus"], color="tab:red")
    axes[1].set_ylabel("gbus (V)")
    for offset, name in enumerate(("pd", "en", "ready")):
        axes[2].plot(time, wave[name] / wave["vsupply"] + 1.2 * offset, label=name)
    axes[2].set_yticks([0.5, 1.7, 2.9], ["pd", "en", "ready"])
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Khaviq wake-up at code 255, then code steps (tt, extracted array)")
    figure.tight_layout()

    # Write the picture
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"plot_dac: wrote {output}")


if __name__ == "__main__":
    main()
