#!/usr/bin/env python3
# Khaviq wake-up and code figures

import argparse
import sys

import khaviq_figures as figures


def measure(folder):
    results = {"rail_excursion_mv": figures.check_operating_point(folder / "op.txt")}
    results.update(figures.dac_figures(figures.read_waveform(folder / "dac_wave.txt")))
    return results


def main():
    argparse.ArgumentParser(description="Print wake-up and code figures from op.txt and dac_wave.txt in SIGNOFF_DIR.").parse_args()
    return figures.report("dac_post", measure)


if __name__ == "__main__":
    sys.exit(main())
