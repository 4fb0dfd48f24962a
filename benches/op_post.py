#!/usr/bin/env python3
# Khaviq rail check

import argparse
import sys

import khaviq_figures as figures


def measure(folder):
    return {"rail_excursion_mv": figures.check_operating_point(folder / "op.txt")}


def main():
    argparse.ArgumentParser(description="Check op.txt in SIGNOFF_DIR against the rails.").parse_args()
    return figures.report("op_post", measure)


if __name__ == "__main__":
    sys.exit(main())
