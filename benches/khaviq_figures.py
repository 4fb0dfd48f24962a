# Khaviq bench figures

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 8
FULL_SCALE = (1 << BITS) - 1

RAIL_MARGIN_V = 0.1
SCALE_NAMES = ("time", "frequency")

# A code state shorter than this is skew between bit edges at one clock
# edge, because a real code lasts at least one 250 ns clock period.
GLITCH_S = 100e-9
EDGE_GUARD_S = 50e-9
SETTLE_WINDOW_S = 1e-6
MIN_CODE_INTERVAL_S = 2e-6
IPD_WINDOW_S = 2e-6
IPD_GUARD_S = 0.2e-6
MIN_PD_FALL_S = 2.5e-6
CLOCK_S = 250e-9

# Each code holds the settling window and 1 us more after ready rises, so the
# settled value is taken after the tail has died out
READY_HOLD_S = SETTLE_WINDOW_S + 1e-6

MAJOR_CARRY = ((1 << (BITS - 1)) - 1, 1 << (BITS - 1))

DAC_COLUMNS = ("time", "pd", "ready") + tuple(f"sw{bit}" for bit in range(BITS)) + (
    "iout", "gbus", "isupply", "vsupply")


class FigureError(Exception):
    pass


def bench_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


# Text input

def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise FigureError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: non-finite value '{token}'")
    return value


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty")
    return lines


def read_table(path, required=()):
    lines = read_lines(path)
    _, names = lines[0]
    if all(is_number(name) for name in names):
        raise FigureError(f"{path}: first line is not a header of vector names")
    if len(lines) < 2:
        raise FigureError(f"{path}: no data rows")

    # Parse rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise FigureError(f"{path}:{number}: {len(tokens)} fields, header has {len(names)}")
        rows.append([parse_number(token, f"{path}:{number}") for token in tokens])
    data = np.array(rows)

    # Fold repeated scale columns
    table = {}
    for column, name in enumerate(names):
        values = data[:, column]
        if name in table:
            if not np.array_equal(table[name], values):
                raise FigureError(f"{path}: column '{name}' repeats with other values")
            continue
        table[name] = values

    for name in required:
        if name not in table:
            raise FigureError(f"{path}: column '{name}' missing")
    return table


# Rail check

def is_node_voltage(name):
    lower = name.lower()
    if "#branch" in lower or lower.startswith("i(") or lower.startswith("@"):
        return False
    return lower not in SCALE_NAMES and not lower.endswith("-sweep")


def rail_excursion(table):
    if "vsupply" not in table:
        raise FigureError("vector 'vsupply' missing")
    supply = table["vsupply"]
    if np.any(supply <= 0):
        raise FigureError("vsupply is not positive")

    worst = (0.0, None, 0)
    for name, values in table.items():
        if not is_node_voltage(name):
            continue
        beyond = np.maximum(-values, values - supply)
        row = int(np.argmax(beyond))
        if beyond[row] > worst[0]:
            worst = (float(beyond[row]), name, row)
    return worst


def check_rails(table):
    excursion, node, row = rail_excursion(table)
    if excursion > RAIL_MARGIN_V:
        voltage = table[node][row]
        supply = table["vsupply"][row]
        raise FigureError(f"node {node} at {voltage:.4g} V is {excursion * 1e3:.1f} mV "
                          f"outside 0 to {supply:.4g} V")
    return excursion * 1e3


def check_operating_point(path):
    return check_rails(read_table(path, required=("vsupply",)))


# Linearity from bit currents

def read_bit_currents(path):
    currents = {}
    for number, tokens in read_lines(path):
        where = f"{path}:{number}"
        if len(tokens) != 2:
            raise FigureError(f"{where}: expected 'bit current', got {len(tokens)} fields")
        bit = parse_number(tokens[0], where)
        if bit != int(bit) or not 0 <= bit < BITS:
            raise FigureError(f"{where}: bit index '{tokens[0]}' not in 0..{BITS - 1}")
        bit = int(bit)
        if bit in currents:
            raise FigureError(f"{where}: bit {bit} repeated")
        current = parse_number(tokens[1], where)
        if current <= 0:
            raise FigureError(f"{where}: bit {bit} current {current:.4g} A is not positive")
        currents[bit] = current

    missing = [bit for bit in range(BITS) if bit not in currents]
    if missing:
        raise FigureError(f"{path}: bits {missing} missing")
    return np.array([currents[bit] for bit in range(BITS)])


def code_currents(bit_currents):
    codes = np.arange(FULL_SCALE + 1)
    weights = (codes[:, None] >> np.arange(BITS)) & 1
    return weights @ np.asarray(bit_currents, dtype=float)


def worst_index(values):
    # Superposition makes |INL| and DNL symmetric about mid-scale, so ties
    # are broken toward the lower code.
    magnitude = np.abs(values)
    return int(np.flatnonzero(magnitude >= magnitude.max() - 1e-9)[0])


def dnl_lsb(bit_currents):
    current = code_currents(bit_currents)
    lsb = current[-1] / FULL_SCALE
    dnl = np.diff(current) / lsb - 1
    worst = worst_index(dnl)
    return abs(float(dnl[worst])), worst + 1


def inl_lsb(bit_currents):
    current = code_currents(bit_currents)
    lsb = current[-1] / FULL_SCALE
    inl = current / lsb - np.arange(FULL_SCALE + 1)
    worst = worst_index(inl)
    return abs(float(inl[worst])), worst


def linearity(bit_currents):
    dnl, dnl_code = dnl_lsb(bit_currents)
    inl, inl_code = inl_lsb(bit_currents)
    return {"dnl_lsb": dnl, "worst_dnl_code": dnl_code,
            "inl_lsb": inl, "worst_inl_code": inl_code}


# Waveform helpers

def read_waveform(path):
    wave = read_table(path, required=DAC_COLUMNS)
    time = wave["time"]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FigureError(f"{path}: time is not increasing")
    if np.any(wave["vsupply"] <= 0):
        raise FigureError(f"{path}: vsupply is not positive")
    return wave


def crossings(time, level, threshold, rising):
    offset = level - threshold
    high = offset > 0
    edges = np.flatnonzero(high[1:] != high[:-1])
    edges = edges[high[edges + 1] == rising]
    fraction = offset[edges] / (offset[edges] - offset[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def logic_edges(wave, name, rising):
    return crossings(wave["time"], wave[name], wave["vsupply"] / 2, rising)


def logic_high(wave, name, when):
    level = np.interp(when, wave["time"], wave[name])
    return level > np.interp(when, wave["time"], wave["vsupply"]) / 2


def window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start * 1e6:.4g} to {stop * 1e6:.4g} us outside the run")
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return points, samples


def window_mean(time, values, start, stop):
    points, samples = window(time, values, start, stop)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


# Wake-up timeline

@dataclass
class Interval:
    start: float
    stop: float
    code: int


@dataclass
class Timeline:
    pd_fall: float
    release: float
    run_end: float
    fullscale: Interval
    later: list


def pd_fall_time(wave):
    if not logic_high(wave, "pd", wave["time"][0]):
        raise FigureError("pd is not high at the start of the run")
    falls = logic_edges(wave, "pd", rising=False)
    if not falls.size:
        raise FigureError("pd never falls")
    return float(falls[0])


def run_end_time(wave, pd_fall):
    rises = logic_edges(wave, "pd", rising=True)
    rises = rises[rises > pd_fall]
    return float(rises[0]) if rises.size else float(wave["time"][-1])


def code_at(wave, when):
    return sum(1 << bit for bit in range(BITS) if logic_high(wave, f"sw{bit}", when))


def switch_events(wave, start, stop):
    events = []
    for bit in range(BITS):
        for rising in (True, False):
            for when in logic_edges(wave, f"sw{bit}", rising):
                if start < when < stop:
                    events.append((float(when), bit, rising))
    return sorted(events)


def code_intervals(wave, start, stop):
    # Split at every bit edge
    states = []
    code = code_at(wave, start)
    begin = start
    for when, bit, rising in switch_events(wave, start, stop):
        if when > begin:
            states.append(Interval(begin, when, code))
        code = code | (1 << bit) if rising else code & ~(1 << bit)
        begin = when
    states.append(Interval(begin, stop, code))

    # Drop skew glitches and join what they split
    intervals = []
    for state in states:
        if state.stop - state.start < GLITCH_S:
            continue
        if intervals and intervals[-1].code == state.code:
            intervals[-1].stop = state.stop
        else:
            intervals.append(state)
    return intervals


def timeline(wave):
    pd_fall = pd_fall_time(wave)
    run_end = run_end_time(wave, pd_fall)

    # Find the release
    code = code_at(wave, pd_fall)
    if code != 0:
        raise FigureError(f"switches at code {code} when pd falls")
    events = switch_events(wave, pd_fall, run_end)
    if not events:
        raise FigureError("code never released after pd falls")
    release = events[0][0]

    # Split the run into codes
    intervals = [interval for interval in code_intervals(wave, pd_fall, run_end)
                 if interval.start >= release]
    if not intervals:
        raise FigureError("no constant code after release")
    if intervals[0].code != FULL_SCALE:
        raise FigureError(f"first released code is {intervals[0].code}, not {FULL_SCALE}")

    # End each code before its last edge, since the switch drivers start to move below half the supply
    for interval in intervals:
        if interval.stop < run_end:
            interval.stop -= EDGE_GUARD_S
    return Timeline(pd_fall, release, run_end, intervals[0], intervals[1:])


def ready_time(wave, line):
    if logic_high(wave, "ready", line.pd_fall):
        raise FigureError("ready is high when pd falls")
    rises = logic_edges(wave, "ready", rising=True)
    rises = rises[rises > line.pd_fall]
    if not rises.size:
        raise FigureError("ready never rises after pd falls")
    ready = float(rises[0])
    if not line.release <= ready <= line.fullscale.stop:
        raise FigureError(f"ready rises at {ready * 1e6:.4g} us, outside the first "
                          f"code-{FULL_SCALE} interval")
    return ready


def settled_mean(wave, name, interval):
    if interval.stop - interval.start < SETTLE_WINDOW_S:
        raise FigureError(f"code {interval.code} at {interval.start * 1e6:.4g} us lasts less "
                          f"than {SETTLE_WINDOW_S * 1e6:.4g} us")
    return window_mean(wave["time"], wave[name], interval.stop - SETTLE_WINDOW_S, interval.stop)


def band_exit(points, current, last, final, lsb):
    # Interpolate on the band edge that was crossed last
    edge = final + lsb if current[last] > final else final - lsb
    fraction = (current[last] - edge) / (current[last] - current[last + 1])
    return float(points[last] + fraction * (points[last + 1] - points[last]))


def band_entry_time(wave, start, stop, final, lsb):
    points, current = window(wave["time"], wave["iout"], start, stop)
    outside = np.flatnonzero(np.abs(current - final) > lsb)
    if outside.size and outside[-1] == current.size - 1:
        raise FigureError(f"iout is outside {final * 1e6:.4g} uA +/- 1 LSB at "
                          f"{stop * 1e6:.4g} us")
    if not outside.size:
        raise FigureError("iout is inside the final band from pd fall on")

    return band_exit(points, current, outside[-1], final, lsb)


# DAC figures

def final_fs(wave, line):
    final = settled_mean(wave, "iout", line.fullscale)
    if final <= 0:
        raise FigureError(f"full-scale current {final:.4g} A is not positive")
    return final


def settle_time(wave, line):
    final = final_fs(wave, line)
    return band_entry_time(wave, line.pd_fall, line.fullscale.stop, final, final / FULL_SCALE)


def wakeup_us(wave, line):
    return (settle_time(wave, line) - line.pd_fall) * 1e6


def release_us(line):
    return (line.release - line.pd_fall) * 1e6


def ready_us(wave, line):
    return (ready_time(wave, line) - line.pd_fall) * 1e6


def settle_after_release_us(wave, line):
    return (settle_time(wave, line) - line.release) * 1e6


def ready_segments(wave, line):
    # Spans of ready high between pd's fall and the end of the run
    rises = logic_edges(wave, "ready", rising=True)
    falls = logic_edges(wave, "ready", rising=False)
    rises = rises[(rises > line.pd_fall) & (rises < line.run_end)]
    falls = falls[(falls > line.pd_fall) & (falls < line.run_end)]
    segments = []
    for rise in rises:
        later = falls[falls > rise]
        segments.append((float(rise), float(later[0]) if later.size else line.run_end))
    return segments


def code_spans(line):
    # Each code from its first switch edge to the next code's first edge
    intervals = [line.fullscale] + line.later
    starts = [line.release] + [interval.stop + EDGE_GUARD_S for interval in intervals[:-1]]
    stops = starts[1:] + [line.run_end]
    return list(zip(intervals, starts, stops))


def ready_figures(wave, line):
    segments = ready_segments(wave, line)
    spans = code_spans(line)
    lsb = final_fs(wave, line) / FULL_SCALE

    # One rise of ready for every code
    rises = []
    for interval, start, stop in spans:
        inside = [rise for rise, _ in segments if start < rise < stop]
        if not inside:
            raise FigureError(f"ready never rises after the switches take code {interval.code} "
                              f"at {start * 1e6:.4g} us")
        if len(inside) > 1:
            raise FigureError(f"ready rises {len(inside)} times while code {interval.code} "
                              f"holds from {start * 1e6:.4g} us")
        # Half a period absorbs the switch and ready delays but not a cycle short
        if stop - inside[0] < READY_HOLD_S - CLOCK_S / 2:
            raise FigureError(f"code {interval.code} holds {(stop - inside[0]) * 1e6:.4g} us after "
                              f"ready rises, less than {READY_HOLD_S * 1e6:.3g} us")
        rises.append(inside[0])
    if len(segments) != len(spans):
        raise FigureError(f"ready rises {len(segments)} times for {len(spans)} codes")
    figures = {"ready_rises": len(segments)}

    # Cycles from each change to its rise, and the fall of ready at the change
    falls = []
    for number, ((_, start, _), rise) in enumerate(zip(spans[1:], rises[1:]), 1):
        figures[f"ready_cycles_{number}"] = (rise - start) / CLOCK_S
        previous = [fall for rise_before, fall in segments if rise_before == rises[number - 1]][0]
        falls.append(abs(previous - start))
    if falls:
        figures["ready_fall_ns"] = max(falls) * 1e9

    # iout against the settled current of the code in force, wherever ready is high
    error = 0.0
    for interval, start, stop in spans:
        final = settled_mean(wave, "iout", interval)
        for rise, fall in segments:
            begin, end = max(rise, start + EDGE_GUARD_S), min(fall, stop)
            if end > begin:
                _, current = window(wave["time"], wave["iout"], begin, end)
                error = max(error, float(np.max(np.abs(current - final)) / lsb))
    figures["ready_error_lsb"] = error
    return figures


def release_peak_pct(wave, line):
    final = final_fs(wave, line)
    _, current = window(wave["time"], wave["iout"], line.release, line.fullscale.stop)
    return float((current.max() - final) / final * 100)


def gbus_dip_mv(wave, line):
    _, gbus = window(wave["time"], wave["gbus"], line.release, line.fullscale.stop)
    return float((gbus[0] - gbus.min()) * 1e3)


def settled_codes(wave, line):
    settled = [(line.fullscale.code, final_fs(wave, line))]
    for interval in line.later:
        if interval.stop - interval.start < MIN_CODE_INTERVAL_S:
            raise FigureError(f"code {interval.code} at {interval.start * 1e6:.4g} us lasts "
                              f"{(interval.stop - interval.start) * 1e6:.3g} us, less than "
                              f"{MIN_CODE_INTERVAL_S * 1e6:.3g} us")
        settled.append((interval.code, settled_mean(wave, "iout", interval)))
    return settled


def code_error_lsb(settled):
    last = dict(settled)
    for code in (0, FULL_SCALE):
        if code not in last:
            raise FigureError(f"no settled code {code}")
    lsb = (last[FULL_SCALE] - last[0]) / FULL_SCALE
    if lsb <= 0:
        raise FigureError(f"line through codes 0 and {FULL_SCALE} has LSB {lsb:.4g} A")
    return max(abs(current - (last[0] + code * lsb)) / lsb for code, current in settled)


def step_settle_time(wave, start, interval, lsb):
    final = settled_mean(wave, "iout", interval)
    points, current = window(wave["time"], wave["iout"], start, interval.stop)
    outside = np.flatnonzero(np.abs(current - final) > lsb)
    if not outside.size:
        return 0.0

    # A step still outside its band at the end reads as the whole interval
    if outside[-1] == current.size - 1:
        return float(interval.stop - start)

    return band_exit(points, current, outside[-1], final, lsb) - start


def code_steps(line):
    # Each step from its first switch edge, where the previous code's interval ended
    previous = line.fullscale
    for interval in line.later:
        yield previous, interval, previous.stop + EDGE_GUARD_S
        previous = interval


def step_settling(wave, line):
    lsb = final_fs(wave, line) / FULL_SCALE
    return [(previous.code, interval.code, step_settle_time(wave, start, interval, lsb) * 1e6)
            for previous, interval, start in code_steps(line)]


def step_figures(steps):
    if not steps:
        raise FigureError("no code step after the first full-scale interval")
    figures = {f"settle_step{number}_us": settle for number, (_, _, settle) in enumerate(steps, 1)}
    worst = max(range(len(steps)), key=lambda index: steps[index][2])
    figures["step_settle_us"] = steps[worst][2]
    figures["worst_step_from"] = steps[worst][0]
    figures["worst_step_to"] = steps[worst][1]
    return figures


def area_beyond(points, values, level):
    # Exact area of a piecewise-linear signal above a level, with crossings inside a segment
    excess = np.asarray(values) - level
    first, second = excess[:-1], excess[1:]
    width = np.diff(points)
    high, low = np.maximum(first, second), np.minimum(first, second)
    whole = low >= 0
    part = (high > 0) & (low < 0)
    area = np.sum((first + second)[whole] * width[whole]) / 2
    area += np.sum(high[part] ** 2 / (high[part] - low[part]) * width[part]) / 2
    return float(area)


def glitch_impulse(wave, start, stop, before, after):
    # Area beyond the band between the two settled currents
    points, current = window(wave["time"], wave["iout"], start, stop)
    above = area_beyond(points, current, max(before, after))
    below = area_beyond(points, -current, -min(before, after))
    return above + below


def step_glitches(wave, line):
    lsb = final_fs(wave, line) / FULL_SCALE
    glitches = []
    for previous, interval, start in code_steps(line):
        before = settled_mean(wave, "iout", previous)
        after = settled_mean(wave, "iout", interval)
        impulse = glitch_impulse(wave, start, interval.stop, before, after)
        glitches.append((previous.code, interval.code, impulse / lsb * 1e6))
    return glitches


def glitch_figures(glitches):
    figures = {f"glitch_step{number}_lsb_us": glitch
               for number, (_, _, glitch) in enumerate(glitches, 1)}

    # Major carry both ways, the worse of repeats
    low, high = MAJOR_CARRY
    for name, pair in (("up", (low, high)), ("down", (high, low))):
        found = [glitch for before, after, glitch in glitches if (before, after) == pair]
        if not found:
            raise FigureError(f"no step from {pair[0]} to {pair[1]} in the code sequence")
        figures[f"glitch_carry_{name}_lsb_us"] = max(found)
    figures["glitch_carry_lsb_us"] = max(figures["glitch_carry_up_lsb_us"],
                                         figures["glitch_carry_down_lsb_us"])
    figures.update(worst_of_steps(glitches, "glitch", "lsb_us"))
    return figures


def worst_of_steps(steps, name, unit):
    # The first of equal values wins, so a tie reads as the earlier step
    if not steps:
        raise FigureError(f"no code step for the worst {name}")
    worst = max(range(len(steps)), key=lambda index: steps[index][2])
    return {f"{name}_worst_{unit}": steps[worst][2], f"{name}_worst_from": steps[worst][0],
            f"{name}_worst_to": steps[worst][1]}


def step_dips(wave, line):
    # Lowest iout below the lower of the step's two settled currents, 0 where it stays above
    lsb = final_fs(wave, line) / FULL_SCALE
    dips = []
    for previous, interval, start in code_steps(line):
        lower = min(settled_mean(wave, "iout", previous), settled_mean(wave, "iout", interval))
        _, current = window(wave["time"], wave["iout"], start, interval.stop)
        dips.append((previous.code, interval.code, max(lower - float(current.min()), 0.0) / lsb))
    return dips


def dip_figures(dips):
    figures = {f"dip_step{number}_lsb": dip for number, (_, _, dip) in enumerate(dips, 1)}
    figures.update(worst_of_steps(dips, "dip", "lsb"))
    return figures


def iout_extremes(wave, line):
    final = final_fs(wave, line)
    _, current = window(wave["time"], wave["iout"], line.pd_fall, line.run_end)
    figures = {"peak_ratio": float(current.max() / final), "iout_lowest_ua": float(current.min() * 1e6)}

    # Highest iout after the first code change, which leaves out the release
    if line.later:
        start = line.fullscale.stop + EDGE_GUARD_S
        _, current = window(wave["time"], wave["iout"], start, line.run_end)
        figures["step_peak_ratio"] = float(current.max() / final)
    return figures


def iq_ua(wave, line):
    active = wave["isupply"] - wave["iout"]
    stop = line.fullscale.stop
    return window_mean(wave["time"], active, stop - SETTLE_WINDOW_S, stop) * 1e6


def ipd_na(wave, line):
    if line.pd_fall < MIN_PD_FALL_S:
        raise FigureError(f"pd falls at {line.pd_fall * 1e6:.4g} us, before "
                          f"{MIN_PD_FALL_S * 1e6:.3g} us")
    stop = line.pd_fall - IPD_GUARD_S
    return window_mean(wave["time"], wave["isupply"], stop - IPD_WINDOW_S, stop) * 1e9


def dac_figures(wave):
    line = timeline(wave)
    return {
        "final_fs": final_fs(wave, line),
        "wakeup_us": wakeup_us(wave, line),
        "release_us": release_us(line),
        "ready_us": ready_us(wave, line),
        "settle_after_release_us": settle_after_release_us(wave, line),
        "release_peak_pct": release_peak_pct(wave, line),
        "gbus_dip_mv": gbus_dip_mv(wave, line),
        "code_error_lsb": code_error_lsb(settled_codes(wave, line)),
        "iq_ua": iq_ua(wave, line),
        "ipd_na": ipd_na(wave, line),
        **iout_extremes(wave, line),
        **step_figures(step_settling(wave, line)),
        **glitch_figures(step_glitches(wave, line)),
        **dip_figures(step_dips(wave, line)),
        **ready_figures(wave, line),
    }


# Output

def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            if not math.isfinite(value):
                raise FigureError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


# Command-line reporting

def report(program, measure):
    try:
        text = format_figures(measure(bench_dir()))
    except FigureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
