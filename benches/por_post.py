#!/usr/bin/env python3
# Khaviq power-up figures

import argparse
import sys

import numpy as np

import khaviq_figures as figures
from khaviq_figures import FigureError

POR_COLUMNS = ("time", "vdda", "vccd", "iout", "en", "sw0", "sw7", "por", "flag", "ready", "clk")

# Lowest supply of the specification's range, less a millivolt for a corner that sits at it
VALID_V = 1.619
# Below this vdda no block holds a logic level, so en is not judged there
EN_FLOOR_V = 0.6
# vccd below which the sequencer's side holds no level and por reads as reset
VCCD_FLOOR_V = 1.0
# Settled current, averaged over the last microsecond of the run
SETTLED_S = 1e-6


def above_half(table, name, supply):
    return table[name] > 0.5 * table[supply]


def rises(time, high):
    # Times at which a logic level goes from low to high
    index = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return time[index]


def valid_time(table):
    both = (table["vdda"] >= VALID_V) & (table["vccd"] >= VALID_V)
    if not both.any():
        raise FigureError(f"the supplies never both reach {VALID_V} V")
    return float(table["time"][np.argmax(both)])


def settled_current(table):
    time = table["time"]
    stop = time[-1]
    if stop - time[0] < 2 * SETTLED_S:
        raise FigureError("the run is too short for a settled current")
    return figures.window_mean(time, table["iout"], stop - SETTLED_S, stop)


def release_time(table):
    released = above_half(table, "sw0", "vdda") | above_half(table, "sw7", "vdda")
    released &= table["vdda"] > EN_FLOOR_V
    return float(table["time"][np.argmax(released)]) if released.any() else None


def ready_rises(table):
    # ready is judged only with both supplies in range; a brown-out recovery can show the held
    # state on the pin while vccd is still below it
    valid = (table["vdda"] >= VALID_V) & (table["vccd"] >= VALID_V)
    ready = above_half(table, "ready", "vccd") & valid
    return ready, rises(table["time"], ready)


def sequence_figures(table):
    time = table["time"]
    ready, ready_at = ready_rises(table)
    results = {"ready_rises": len(ready_at)}

    # The lower supply where the power-on reset first lets go
    en = above_half(table, "en", "vdda") & (table["vdda"] > EN_FLOOR_V)
    held = above_half(table, "por", "vccd") | (table["vccd"] < VCCD_FLOOR_V)
    released = rises(time, ~held)
    if len(released) == 0:
        raise FigureError("the power-on reset never releases")
    at = np.searchsorted(time, released[0])

    # en during the power-up, before that release
    early = en & (time < released[0])
    results["en_before_release_us"] = float(np.sum(np.diff(time)[early[:-1]])) * 1e6
    results["supply_at_release_v"] = float(min(table["vdda"][at], table["vccd"][at]))
    if len(ready_at) == 0:
        return results

    # Clock edges from the first rise of the flag after each release to the next rise of ready
    # The flag is a level that the release kick can drop and raise again, and the sequencer holds
    # its first rise, so later rises are not counted.
    clock_edges = rises(time, above_half(table, "clk", "vccd"))
    flag_rises = rises(time, above_half(table, "flag", "vccd") & (table["vccd"] > VCCD_FLOOR_V))
    counts = []
    for rise in ready_at:
        start = released[released < rise][-1]
        after = flag_rises[(flag_rises > start) & (flag_rises < rise)]
        if len(after) == 0:
            raise FigureError(f"ready rises at {rise * 1e6:.3f} us with no flag since the release")
        counts.append(int(np.sum((clock_edges > after[0]) & (clock_edges <= rise))))
    results["flag_to_ready_cycles"] = min(counts)
    return results


def por_figures(table):
    time = table["time"]
    results = sequence_figures(table)

    # Highest iout before the switches first take the code, against one nominal LSB
    release = release_time(table)
    stop = release if release is not None else time[-1]
    results["iout_before_release_lsb"] = float(table["iout"][time < stop].max()) / 125e-9
    ready, ready_at = ready_rises(table)
    if len(ready_at) == 0:
        return results

    # Error while ready is high, against the settled current of code 255
    final = settled_current(table)
    lsb = final / figures.FULL_SCALE
    results["ready_error_lsb"] = float(np.abs(table["iout"] - final)[ready].max() / lsb)
    results["valid_to_ready_us"] = (ready_at[0] - valid_time(table)) * 1e6
    return results


def measure_ramps(folder):
    columns = tuple(name for name in POR_COLUMNS if name != "iout")
    return sequence_figures(figures.read_table(folder / "ramp_wave.txt", required=columns))


def measure(folder):
    table = figures.read_table(folder / "por_wave.txt", required=POR_COLUMNS)
    rails = figures.read_table(folder / "op.txt", required=("vsupply",))
    up = rails["vsupply"] >= VALID_V
    if not up.any():
        raise FigureError("vdda never reaches its range in op.txt")
    results = {"rail_excursion_mv": figures.check_rails({name: values[up] for name, values in rails.items()})}
    results.update(por_figures(table))
    return results


def main():
    parser = argparse.ArgumentParser(description="Print power-up figures from por_wave.txt and op.txt, "
                                     "or from ramp_wave.txt, in SIGNOFF_DIR.")
    parser.add_argument("--ramps", action="store_true", help="read the slow-ramp bench's ramp_wave.txt")
    options = parser.parse_args()
    return figures.report("por_post", measure_ramps if options.ramps else measure)


if __name__ == "__main__":
    sys.exit(main())
