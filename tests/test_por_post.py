# Khaviq power-up figure tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import khaviq_figures as figures  # noqa: E402
import por_post  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402

US = 1e-6
STEP = 5e-9
PERIOD = 250e-9
FULL = 31.875e-6


def ramp(time, start, stop, level):
    return np.clip((time - start) / (stop - start), 0.0, 1.0) * level


def step(time, at, level):
    return np.where(time >= at, level, 0.0)


def power_up(release=8 * US, en_at=9 * US, flag_at=30.1 * US, ready_edges=62, bump_lsb=0.0,
             stop=60 * US):
    # Supplies ramp together from 1 to 11 us, the clock rises at every multiple of 250 ns
    time = np.arange(0.0, stop, STEP)
    supply = ramp(time, 1 * US, 11 * US, 1.8)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    first_edge = np.ceil(flag_at / PERIOD) * PERIOD
    ready_at = first_edge + (ready_edges - 1) * PERIOD + STEP
    sw_at = 40 * US
    iout = step(time, sw_at, FULL) + 0.5 * 125e-9 * ((time > 20 * US) & (time < 21 * US))
    iout = iout + bump_lsb * FULL / 255 * ((time > ready_at + 1 * US) & (time < ready_at + 1.2 * US))
    return {
        "time": time, "vdda": supply, "vccd": supply, "iout": iout,
        "en": np.where(time >= en_at, supply, 0.0),
        "sw0": np.where(time >= sw_at, supply, 0.0), "sw7": np.where(time >= sw_at, supply, 0.0),
        "por": np.where(time < release, supply, 0.0),
        "flag": np.where(time >= flag_at, supply, 0.0),
        "ready": np.where(time >= ready_at, supply, 0.0), "clk": clock,
    }


def test_known_power_up():
    results = por_post.por_figures(power_up())
    assert results["ready_rises"] == 1
    assert results["en_before_release_us"] == pytest.approx(0.0)
    # Release at 8 us of a ramp from 1 to 11 us: 1.26 V
    assert results["supply_at_release_v"] == pytest.approx(1.26, abs=2e-3)
    assert results["flag_to_ready_cycles"] == 62
    assert results["iout_before_release_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert results["ready_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    # Valid at 1.619 V, 9.994 us; ready 62 edges from 30.25 us, at 45.5 us
    assert results["valid_to_ready_us"] == pytest.approx(45.5 - 9.9944, abs=0.01)


@pytest.mark.parametrize("late, level", [("vdda", 0.9), ("vccd", 1.0)])
def test_release_reads_the_later_supply(late, level):
    table = power_up()
    table[late] = ramp(table["time"], 3 * US, 13 * US, 1.8)
    # vdda is at 0.9 V when por falls at 8 us; a late vccd holds the release until it reaches 1 V
    assert por_post.por_figures(table)["supply_at_release_v"] == pytest.approx(level, abs=2e-3)


def test_en_before_release_is_counted():
    results = por_post.por_figures(power_up(en_at=7 * US))
    assert results["en_before_release_us"] == pytest.approx(1.0, abs=0.01)


def test_error_after_ready_is_counted_either_sign():
    up = por_post.por_figures(power_up(bump_lsb=1.5))
    down = por_post.por_figures(power_up(bump_lsb=-1.5))
    assert up["ready_error_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert down["ready_error_lsb"] == pytest.approx(1.5, rel=1e-3)


def second_wake(table, first_count, second_count):
    # Repeat the flag and ready after a reset, with unequal counts
    time = table["time"]
    flag_again = 48.05 * US
    first_edge = np.ceil(flag_again / PERIOD) * PERIOD
    again = first_edge + (second_count - 1) * PERIOD + STEP
    dip = (time > 46 * US) & (time < 47 * US)
    table["por"] = np.where(dip, table["vccd"], table["por"])
    table["flag"] = np.where(dip, 0.0, table["flag"])
    table["flag"] = np.where((time > 47 * US) & (time < flag_again), 0.0, table["flag"])
    table["ready"] = np.where((time > 46 * US) & (time < again), 0.0, table["ready"])
    return table


@pytest.mark.parametrize("counts", [(62, 60), (60, 62)])
def test_smallest_count_over_wakes(counts):
    first, second = counts
    table = second_wake(power_up(ready_edges=first, stop=80 * US), first, second)
    results = por_post.por_figures(table)
    assert results["ready_rises"] == 2
    assert results["flag_to_ready_cycles"] == 60


def test_flag_dropped_and_raised_counts_from_its_first_rise():
    # A later rise of the same flag, as after the release kick, must not shorten the count
    table = power_up()
    time = table["time"]
    table["flag"] = np.where((time > 40.5 * US) & (time < 41 * US), 0.0, table["flag"])
    assert por_post.por_figures(table)["flag_to_ready_cycles"] == 62


def test_no_ready_without_flag_figures():
    table = power_up()
    table["ready"] = np.zeros_like(table["time"])
    results = por_post.por_figures(table)
    assert results["ready_rises"] == 0
    assert "ready_error_lsb" not in results and "flag_to_ready_cycles" not in results


def test_ready_below_the_supply_range_is_not_judged():
    # A pulse of ready while vccd recovers from a dip, with iout still at zero
    table = power_up()
    time = table["time"]
    dip = (time > 50 * US) & (time < 51 * US)
    low = (time > 49 * US) & (time < 53 * US)
    table["ready"] = np.where(low, 0.0, table["ready"])
    table["vccd"] = np.where(dip, 1.1, table["vccd"])
    table["ready"] = np.where(dip, 1.1, table["ready"])
    table["iout"] = np.where(low, 0.0, table["iout"])
    results = por_post.por_figures(table)
    # The rises at 45.5 and 53 us count, the pulse at 1.1 V does not
    assert results["ready_rises"] == 2
    assert results["ready_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_ready_without_flag_fails():
    table = power_up()
    table["flag"] = np.zeros_like(table["time"])
    with pytest.raises(FigureError):
        por_post.por_figures(table)


def test_reset_that_never_releases_fails():
    table = power_up()
    table["por"] = table["vccd"].copy()
    with pytest.raises(FigureError):
        por_post.por_figures(table)


def test_missing_column_fails(tmp_path):
    table = power_up(stop=12 * US)
    del table["flag"]
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in data]
    (tmp_path / "por_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError):
        figures.read_table(tmp_path / "por_wave.txt", required=por_post.POR_COLUMNS)
