#!/usr/bin/env python3
# Khaviq rail check

import argparse
import sys

import khaviq_figures as figures


def main():
    argparse.ArgumentParser(description="Check op.txt in SIGNOFF_DIR against the rails.").parse_args()
    try:
        excursion = figures.check_operating_point(figures.bench_dir() / "op.txt")
        text = figures.format_figures({"rail_excursion_mv": excursion})
    except figures.FigureError as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
