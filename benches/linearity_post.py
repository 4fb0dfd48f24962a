#!/usr/bin/env python3
# Khaviq linearity figures

import argparse
import sys

import khaviq_figures as figures


def main():
    argparse.ArgumentParser(
        description="Print DNL and INL from op.txt and bits.txt in SIGNOFF_DIR.").parse_args()
    folder = figures.bench_dir()
    try:
        results = {"rail_excursion_mv": figures.check_operating_point(folder / "op.txt")}
        results.update(figures.linearity(figures.read_bit_currents(folder / "bits.txt")))
        text = figures.format_figures(results)
    except figures.FigureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
