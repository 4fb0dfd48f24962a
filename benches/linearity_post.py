#!/usr/bin/env python3
# Khaviq linearity figures

import argparse
import sys

import khaviq_figures as figures


def measure(folder):
    results = {"rail_excursion_mv": figures.check_operating_point(folder / "op.txt")}
    results.update(figures.linearity(figures.read_bit_currents(folder / "bits.txt")))
    return results


def main():
    argparse.ArgumentParser(description="Print DNL and INL from op.txt and bits.txt in SIGNOFF_DIR.").parse_args()
    return figures.report("linearity_post", measure)


if __name__ == "__main__":
    sys.exit(main())
