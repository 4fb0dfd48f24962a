# Khaviq bench figure tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import khaviq_figures as figures  # noqa: E402
from khaviq_figures import FigureError  # noqa: E402
from printed import printed_figures  # noqa: E402

VDD = 1.8
UNIT = 125e-9
US = 1e-6
NS = 1e-9


# Helpers

def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, use_env=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if use_env:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(BENCHES / script)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=60)
    return result, printed_figures(result.stdout)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def write_op(path, **nodes):
    columns = {"vsupply": [VDD]}
    columns.update({name: [value] for name, value in nodes.items()})
    write_wrdata(path, columns)


def ideal_bits():
    return UNIT * 2.0 ** np.arange(8)


def write_bits(path, currents, order=range(8)):
    Path(path).write_text("".join(f"{bit} {currents[bit]:.9E}\n" for bit in order))


# Rail check

def test_op_formats_from_ngspice():
    for name in ("op_pairs.txt", "op_singlescale.txt", "op_temp_sweep.txt"):
        print("rail check on", name)
        assert figures.check_operating_point(CASES / name) == 0.0


def test_op_pairs_fold_repeated_scale():
    table = figures.read_table(CASES / "op_pairs.txt")
    assert sorted(table) == ["gbus", "iout", "rep", "vdda#branch", "vsupply"]
    assert table["rep"][0] == pytest.approx(0.792)


@pytest.mark.parametrize("low, high, expected", [(-0.05, 0.08, 80.0), (-0.08, 0.05, 80.0)])
def test_rail_excursion_picks_largest(tmp_path, low, high, expected):
    write_op(tmp_path / "op.txt", low=low, high=VDD + high, inside=0.9)
    assert figures.check_operating_point(tmp_path / "op.txt") == pytest.approx(expected)


def test_rail_ignores_currents_and_parameters(tmp_path):
    write_op(tmp_path / "op.txt", **{"vdda#branch": -5.0, "i(viout)": 3.0,
                                     "@m.x1.m1[id]": 4.0, "rep": 0.8})
    assert figures.check_operating_point(tmp_path / "op.txt") == 0.0


@pytest.mark.parametrize("low, high, worst", [(-0.15, 0.12, "nlow"), (-0.12, 0.15, "nhigh")])
def test_rail_failure_names_worst_node(tmp_path, low, high, worst):
    write_op(tmp_path / "op.txt", nlow=low, nhigh=VDD + high)
    with pytest.raises(FigureError, match=f"node {worst} "):
        figures.check_operating_point(tmp_path / "op.txt")


def test_rail_checks_every_row(tmp_path):
    write_wrdata(tmp_path / "op.txt", {"v-sweep": [0.0, 1.0], "rep": [0.5, -0.2],
                                       "vsupply": [1.62, 1.62]})
    with pytest.raises(FigureError, match="node rep "):
        figures.check_operating_point(tmp_path / "op.txt")


def test_rail_needs_vsupply(tmp_path):
    write_wrdata(tmp_path / "op.txt", {"vdda": [1.8], "rep": [0.8]})
    with pytest.raises(FigureError, match="vsupply"):
        figures.check_operating_point(tmp_path / "op.txt")


def test_op_post_cli(tmp_path):
    write_op(tmp_path / "op.txt", low=-0.03, rep=0.8)
    result, printed = run_post("op_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed == {"rail_excursion_mv": pytest.approx(30.0)}

    write_op(tmp_path / "op.txt", low=-0.3, rep=0.8)
    result, _ = run_post("op_post.py", tmp_path)
    assert_fails(result)
    assert "node low " in result.stderr


def test_op_post_uses_current_folder(tmp_path):
    write_op(tmp_path / "op.txt", rep=VDD + 0.02)
    result, printed = run_post("op_post.py", tmp_path, use_env=False)
    assert result.returncode == 0, result.stderr
    assert printed["rail_excursion_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("text", [
    None,
    "",
    "\n\n",
    " vsupply  rep\n",
    " vsupply  rep\n 1.8e+00  7.9e-0x\n",
    " vsupply  rep\n 1.8e+00  nan\n",
    " vsupply  rep\n 1.8e+00  -inf\n",
    " vsupply  rep\n 1.8e+00\n",
    " 1.8e+00  7.9e-01\n 1.8e+00  7.9e-01\n",
    " vsupply  rep  vsupply\n 1.8e+00  7.9e-01  1.7e+00\n",
], ids=["missing", "empty", "blank", "no-rows", "garbled", "nan", "inf", "short-row",
        "no-header", "repeat-differs"])
def test_op_post_rejects_bad_input(tmp_path, text):
    if text is not None:
        (tmp_path / "op.txt").write_text(text)
    result, _ = run_post("op_post.py", tmp_path)
    assert_fails(result)


# Linearity

def step_dnl(currents, code):
    # A step to code c turns on its lowest set bit j and turns off every bit below j.
    lowest = (code & -code).bit_length() - 1
    lsb = sum(currents) / 255
    return (currents[lowest] - sum(currents[:lowest])) / lsb - 1


def test_ideal_bits_are_linear():
    result = figures.linearity(ideal_bits())
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_msb_error(error):
    units = [1, 2, 4, 8, 16, 32, 64, 128 * (1 + error)]
    result = figures.linearity(np.array(units) * UNIT)

    # Check the 127 to 128 step by hand
    total = 255 + 128 * error
    expected_dnl = (128 * (1 + error) - 127) * 255 / total - 1
    assert expected_dnl == pytest.approx(1.268613 if error > 0 else -1.281413, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(abs(expected_dnl), rel=1e-9)
    assert result["worst_dnl_code"] == 128

    # INL peaks at codes 127 and 128 with equal size
    expected_inl = 127 * 128 * abs(error) / total
    assert result["inl_lsb"] == pytest.approx(expected_inl, rel=1e-9)
    assert result["worst_inl_code"] == 127


def test_msb_halved():
    units = np.array([1, 2, 4, 8, 16, 32, 64, 64])
    result = figures.linearity(units * UNIT)
    assert result["dnl_lsb"] == pytest.approx(63 * 255 / 191 + 1, rel=1e-9)
    assert result["worst_dnl_code"] == 128


def test_lsb_halved():
    units = np.array([0.5, 2, 4, 8, 16, 32, 64, 128])
    result = figures.linearity(units * UNIT)

    # Odd codes step by 0.5 unit and even codes by 1.5 units
    assert 1.5 * 255 / 254.5 - 1 == pytest.approx(0.502947, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(1.5 * 255 / 254.5 - 1, rel=1e-9)
    assert result["worst_dnl_code"] == 2


@pytest.mark.parametrize("step_errors, worst_code", [
    ({1: 0.1, 6: -0.5}, 64),
    ({1: -0.5, 6: 0.1}, 2),
])
def test_worst_dnl_in_both_orders(step_errors, worst_code):
    # Build each bit from the step it makes, so one bit's error stays in its own steps
    units = []
    for bit in range(8):
        units.append(1 + step_errors.get(bit, 0.0) + sum(units))
    currents = list(np.array(units) * UNIT)

    # The step short by half a unit dominates wherever it sits
    worst_bit = worst_code.bit_length() - 1
    expected = abs((1 + step_errors[worst_bit]) * 255 / sum(units) - 1)
    assert expected == pytest.approx(max(abs(step_dnl(currents, code)) for code in range(1, 256)))

    result = figures.linearity(np.array(currents))
    assert result["dnl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert result["worst_dnl_code"] == worst_code


@pytest.mark.parametrize("error, worst_code", [(0.02, 64), (-0.02, 64)])
def test_inl_of_bit_six(error, worst_code):
    units = 2.0 ** np.arange(8)
    units[6] *= 1 + error
    result = figures.linearity(units * UNIT)

    # INL(c) = 64 e (255 b6(c) - c) / (255 + 64 e), largest at c = 64 and 191
    expected = 64 * abs(error) * 191 / (255 + 64 * error)
    assert result["inl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert result["worst_inl_code"] == worst_code


def test_read_bits_from_ngspice_echo():
    currents = figures.read_bit_currents(CASES / "bits_echo.txt")
    assert currents[0] == pytest.approx(125e-9)
    assert currents[7] == pytest.approx(1.616e-5)


def test_read_bits_in_any_order(tmp_path):
    write_bits(tmp_path / "bits.txt", ideal_bits(), order=[7, 3, 0, 1, 2, 6, 5, 4])
    np.testing.assert_allclose(figures.read_bit_currents(tmp_path / "bits.txt"), ideal_bits())


def test_linearity_post_cli(tmp_path):
    currents = ideal_bits()
    currents[7] *= 1.01
    write_op(tmp_path / "op.txt", rep=0.8)
    write_bits(tmp_path / "bits.txt", currents)
    result, printed = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(printed) == {"rail_excursion_mv", "dnl_lsb", "worst_dnl_code",
                            "inl_lsb", "worst_inl_code"}
    assert printed["dnl_lsb"] == pytest.approx(1.268613, abs=1e-5)
    assert printed["worst_dnl_code"] == 128
    assert printed["rail_excursion_mv"] == 0


def test_linearity_post_runs_rail_check(tmp_path):
    write_op(tmp_path / "op.txt", rep=VDD + 0.2)
    write_bits(tmp_path / "bits.txt", ideal_bits())
    result, _ = run_post("linearity_post.py", tmp_path)
    assert_fails(result)
    assert "node rep " in result.stderr


IDEAL_LINES = [f"{bit} {UNIT * 2 ** bit:.6E}" for bit in range(8)]


@pytest.mark.parametrize("lines", [
    None,
    [],
    IDEAL_LINES[:7],
    IDEAL_LINES + ["3 1E-06"],
    IDEAL_LINES[:3] + ["3 1.0E-O6"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["3 nan"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["3 -1E-06"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["3 0"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["8 1E-06"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["3.5 1E-06"] + IDEAL_LINES[4:],
    IDEAL_LINES[:3] + ["3 1E-06 2E-06"] + IDEAL_LINES[4:],
], ids=["missing", "empty", "bit-absent", "bit-repeated", "garbled", "nan", "negative",
        "zero", "index-range", "index-fraction", "extra-field"])
def test_linearity_post_rejects_bad_bits(tmp_path, lines):
    write_op(tmp_path / "op.txt", rep=0.8)
    if lines is not None:
        (tmp_path / "bits.txt").write_text("".join(line + "\n" for line in lines))
    result, _ = run_post("linearity_post.py", tmp_path)
    assert_fails(result)


# DAC wake-up and code sequence

def pwl(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def logic(edges, start_high=False):
    # Edges are (center, rising) with 10 ns ramps centered on the crossing
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for center, rising in edges:
        points.append((center - 5 * NS, level))
        level = VDD if rising else 0.0
        points.append((center + 5 * NS, level))
    return points


class Run:
    pd_fall = 3 * US
    release = 7 * US
    ready = 11.7 * US
    fullscale_end = 17 * US
    final = 31.6e-6
    offset = 50e-9
    # Code 255 settles where the wake-up's full scale does
    lsb = (31.6e-6 - 50e-9) / 255

    def __init__(self, **changes):
        self.sequence = [(0, 3, 0.3), (37, 4, 0.4), (255, 3, 0.0), (200, 3, -0.7),
                         (0, 3, 0.0), (127, 3, 0.2), (128, 3, -0.3), (127, 3, 0.0)]
        self.first_code = 255
        self.step_ready = 1.0
        self.ready_fall = 2 * NS
        self.dead = False
        self.late_ramp = False
        self.ramps = {}
        self.spike = None
        self.pulses = {}
        for name, value in changes.items():
            setattr(self, name, value)

    def code_current(self, code, error):
        return self.offset + (code + error) * self.lsb

    def build(self):
        final, band = self.final, self.final / 255
        release = self.release

        # Code changes and their settled currents
        changes = [(release, self.first_code)]
        when = self.fullscale_end
        for code, length, _ in self.sequence:
            changes.append((when, code))
            when += length * US
        end = when

        # Switch edges with 3 ns skew per bit
        edges = {bit: [] for bit in range(8)}
        code = 0
        for when, new in changes:
            for bit in range(8):
                old_bit, new_bit = (code >> bit) & 1, (new >> bit) & 1
                if old_bit != new_bit:
                    edges[bit].append((when + 3 * bit * NS, bool(new_bit)))
            code = new
        switches = {bit: logic(edges[bit]) for bit in range(8)}

        # Release overshoot, undershoot, then the last entry into the band
        iout = [(0, 0.0), (release, 0.0), (release + 20 * NS, 1.8 * final),
                (release + 2 * US, final - 5 * band), (release + 6 * US, final)]
        if self.late_ramp:
            iout += [(self.fullscale_end - 0.3 * US, final),
                     (self.fullscale_end - 0.01 * US, final + 3 * band)]
        previous = iout[-1][1]
        when = self.fullscale_end
        pulses = []
        for index, (code, length, error) in enumerate(self.sequence):
            settled = self.code_current(code, error)
            ramp = self.ramps.get(index, 0.5) * US
            iout += [(when + 30 * NS, previous), (when + ramp, settled)]
            if index in self.pulses:
                pulses += pulse_points(when, settled, final, *self.pulses[index])
            previous = settled
            when += length * US
        iout.append((end, previous))
        if self.spike:
            pulses.append(self.spike)
        iout = sorted(iout + pulses)
        if self.dead:
            iout = [(0, 0.0), (end, 0.0)]

        # Supply current beyond iout
        extra = [(0, 5e-6), (0.5 * US, 5e-6), (0.6 * US, 25e-9), (self.pd_fall - 0.15 * US, 25e-9),
                 (self.pd_fall - 0.1 * US, 40e-9), (self.pd_fall, 40e-9),
                 (self.pd_fall + 0.1 * US, 6e-6), (release, 6e-6),
                 (release + 0.1 * US, 26e-6), (release + 1 * US, 6e-6), (end, 6e-6)]
        gbus = [(0, VDD), (self.pd_fall + 0.5 * US, VDD), (self.pd_fall + 2 * US, 0.7),
                (release, 0.7), (release + 0.3 * US, 0.52), (release + 3 * US, 0.7), (end, 0.7)]
        pd = logic([(self.pd_fall, False)], start_high=True)
        ready_edges = [(self.ready, True)]
        for when, _ in changes[1:]:
            ready_edges += [(when + self.ready_fall, False), (when + self.step_ready * US, True)]
        ready = logic(sorted(ready_edges))
        en = logic([(self.pd_fall + 0.5 * US, True)])

        # Non-uniform grid holding every breakpoint
        generator = np.random.default_rng(7)
        steps = generator.uniform(2 * NS, 40 * NS, size=int(end / (10 * NS)))
        grid = np.cumsum(np.concatenate(([0.0], steps)))
        signals = [iout, extra, gbus, pd, ready, en] + list(switches.values())
        breakpoints = [point[0] for signal in signals for point in signal]
        time = np.unique(np.concatenate((grid[grid < end], breakpoints, [end])))
        time = time[time <= end]

        current = pwl(time, iout)
        columns = {"time": time, "pd": pwl(time, pd), "ready": pwl(time, ready),
                   "en": pwl(time, en)}
        columns.update({f"sw{bit}": pwl(time, switches[bit]) for bit in range(8)})
        columns.update({"iout": current, "gbus": pwl(time, gbus),
                        "isupply": current + pwl(time, extra),
                        "vsupply": np.full(time.size, VDD)})
        return columns

    def wave(self, tmp_path):
        path = tmp_path / "dac_wave.txt"
        write_wrdata(path, self.build())
        return figures.read_waveform(path)


PULSE_EDGE = 2 * NS


def pulse_points(when, settled, final, delay, width, offset):
    # Flat pulse of offset LSB from the settled current, edges centred on its ends
    start, stop = when + delay * US, when + (delay + width) * US
    level = settled + offset * final / 255
    return [(start - PULSE_EDGE / 2, settled), (start + PULSE_EDGE / 2, level),
            (stop - PULSE_EDGE / 2, level), (stop + PULSE_EDGE / 2, settled)]


def test_dac_figures_known_answers(tmp_path):
    result = figures.dac_figures(Run().wave(tmp_path))
    print("dac figures:", result)
    expected = {
        "final_fs": 31.6e-6,
        "wakeup_us": 9.2,
        "release_us": 4.0,
        "ready_us": 8.7,
        "settle_after_release_us": 5.2,
        "ready_error_lsb": 1.625,
        "release_peak_pct": 80.0,
        "gbus_dip_mv": 180.0,
        "code_error_lsb": 0.7,
        "iq_ua": 6.0,
        "ipd_na": 25.0,
        "peak_ratio": 1.8,
        "iout_lowest_ua": 0.0,
        "step_peak_ratio": 1.0,
    }
    settles = step_settles(Run())
    expected.update({f"settle_step{number}_us": settle for number, settle in enumerate(settles, 1)})
    expected.update({"step_settle_us": max(settles), "worst_step_from": 255, "worst_step_to": 0})

    # Monotonic ramps between settled currents leave no glitch
    expected.update({f"glitch_step{number}_lsb_us": 0.0 for number in range(1, 9)})
    expected.update({"glitch_carry_up_lsb_us": 0.0, "glitch_carry_down_lsb_us": 0.0,
                     "glitch_carry_lsb_us": 0.0, "glitch_worst_lsb_us": 0.0})

    # Rounding picks the worst of equal zeros, so only its step is checked here
    steps = list(zip([255] + [code for code, _, _ in Run().sequence], [code for code, _, _ in Run().sequence]))
    assert (result["glitch_worst_from"], result["glitch_worst_to"]) in steps
    expected.update({"glitch_worst_from": result["glitch_worst_from"],
                     "glitch_worst_to": result["glitch_worst_to"]})
    expected.update({f"dip_step{number}_lsb": 0.0 for number in range(1, 9)})
    expected.update({"dip_worst_lsb": 0.0, "dip_worst_from": result["dip_worst_from"],
                     "dip_worst_to": result["dip_worst_to"]})
    assert (result["dip_worst_from"], result["dip_worst_to"]) in steps

    # ready rises 1 us after each change, timed from the change's first bit edge (3 ns a bit),
    # and falls 2 ns after the change
    first_bits = [0, 0, 1, 0, 3, 0, 0, 0]
    expected["ready_rises"] = 9
    expected.update({f"ready_cycles_{number}": (1000 - 3 * bit) / 250
                     for number, bit in enumerate(first_bits, 1)})
    expected["ready_fall_ns"] = 7.0
    expected["ready_error_lsb"] = expected.pop("ready_error_lsb")
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def step_settles(run):
    # Each step ramps linearly from 30 ns to its ramp length, so it enters the 1 LSB band
    # one band's share of the ramp before the ramp ends. It is timed from its first bit
    # edge, 3 ns later for each unchanged bit below it.
    band = run.final / 255
    previous, previous_code, settles = run.final, run.first_code, []
    for index, (code, _, error) in enumerate(run.sequence):
        settled = run.code_current(code, error)
        ramp = run.ramps.get(index, 0.5) * US
        jump = abs(settled - previous)
        changed = previous_code ^ code
        first_edge = 3 * NS * ((changed & -changed).bit_length() - 1)
        settles.append((ramp - band / jump * (ramp - 30 * NS) - first_edge) / US
                       if jump > band else 0.0)
        previous, previous_code = settled, code
    return settles


def test_step_settling_known_answers():
    # Code 255 to 0 is the largest jump, 0 to 37 the smallest that leaves the band
    settles = step_settles(Run())
    assert settles[0] == pytest.approx(0.5 - 0.47 * (31.6e-6 / 255) / (31.6e-6 - 50e-9 - 0.3 * Run.lsb),
                                       rel=1e-9)
    assert settles[0] > settles[1] > 0.0


@pytest.mark.parametrize("ramps, worst", [({1: 1.5, 3: 1.0}, (0, 37)), ({1: 1.0, 3: 1.5}, (255, 200))])
def test_step_settling_worst_in_both_orders(tmp_path, ramps, worst):
    run = Run(ramps=ramps)
    result = figures.dac_figures(run.wave(tmp_path))
    settles = step_settles(run)
    assert result["step_settle_us"] == pytest.approx(max(settles), rel=1e-6)
    assert (result["worst_step_from"], result["worst_step_to"]) == worst
    for number, settle in enumerate(settles, 1):
        assert result[f"settle_step{number}_us"] == pytest.approx(settle, rel=1e-6, abs=1e-9)


def test_step_inside_band_settles_at_once(tmp_path):
    # Code 0 to 1 moves iout by less than the band
    sequence = [(0, 3, 0.3), (1, 3, 0.0), (255, 3, 0.0), (0, 3, 0.0)]
    wave = Run(sequence=sequence).wave(tmp_path)
    steps = figures.step_settling(wave, figures.timeline(wave))
    assert [step[:2] for step in steps] == [(255, 0), (0, 1), (1, 255), (255, 0)]
    assert steps[1][2] == 0.0
    assert steps[2][2] > 0.4


@pytest.mark.parametrize("spike, ratio, step_ratio, lowest", [
    ((20.2 * US, 2.5 * 31.6e-6), 2.5, 2.5, 0.0),
    ((20.2 * US, -3e-6), 1.8, 1.0, -3.0),
    ((7.01 * US, -0.4e-6), 1.8, 1.0, -0.4),
])
def test_iout_extremes(tmp_path, spike, ratio, step_ratio, lowest):
    # The release peak of 1.8 counts in peak_ratio only; code 255 settles at full scale
    result = figures.dac_figures(Run(spike=spike).wave(tmp_path))
    assert result["peak_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert result["step_peak_ratio"] == pytest.approx(step_ratio, rel=1e-6)
    assert result["iout_lowest_ua"] == pytest.approx(lowest, rel=1e-6, abs=1e-9)


def test_area_beyond_crossings():
    # A triangle to 2 and back crosses 1 inside both segments: 0.5 above and 0.5 below
    points, values = np.array([0.0, 1.0, 2.0]), np.array([0.0, 2.0, 0.0])
    assert figures.area_beyond(points, values, 1.0) == pytest.approx(0.5, rel=1e-12)
    assert figures.area_beyond(points, -values, -1.0) == pytest.approx(0.5, rel=1e-12)
    assert figures.area_beyond(points, values, -1.0) == pytest.approx(4.0, rel=1e-12)
    assert figures.area_beyond(points, values, 2.0) == 0.0


def pulse_impulse(run, index, width, offset):
    # A flat pulse beyond the far settled current loses the part of its edges inside the band
    (code_before, _, error_before), (code_after, _, error_after) = run.sequence[index - 1:index + 1]
    before = run.code_current(code_before, error_before)
    after = run.code_current(code_after, error_after)
    lsb = run.final / 255
    size = abs(offset) * lsb
    gap = abs(after - before) if (offset < 0) == (before < after) else 0.0
    return (size - gap) * (width * US - PULSE_EDGE * gap / size) / lsb / US


@pytest.mark.parametrize("pulses, worst", [
    ({6: (1.0, 0.5, 12.0), 7: (1.0, 0.25, -8.0)}, "up"),
    ({6: (1.0, 0.4, -10.0), 7: (1.0, 0.5, 20.0)}, "down"),
], ids=["overshoot-up-dip-down", "dip-up-overshoot-down"])
def test_carry_glitch_known_answers(tmp_path, pulses, worst):
    # Steps 7 and 8 are 127 to 128 and 128 to 127, with settled currents 0.5 and 0.7 LSB apart
    run = Run(pulses=pulses)
    result = figures.dac_figures(run.wave(tmp_path))
    up, down = (pulse_impulse(run, index, *pulses[index][1:]) for index in (6, 7))
    print(f"carry glitch: up {up:.6f}, down {down:.6f} LSB*us")

    # Beyond the settled current of the step's own code the area is height times width
    if worst == "up":
        assert (up, down) == (pytest.approx(12 * 0.5), pytest.approx(8 * 0.25))
    else:
        assert (up, down) == (pytest.approx(9.5 * 0.4, rel=1e-3), pytest.approx(19.3 * 0.5, rel=1e-3))

    assert result["glitch_step7_lsb_us"] == pytest.approx(up, rel=1e-5)
    assert result["glitch_step8_lsb_us"] == pytest.approx(down, rel=1e-5)
    assert result["glitch_carry_up_lsb_us"] == pytest.approx(up, rel=1e-5)
    assert result["glitch_carry_down_lsb_us"] == pytest.approx(down, rel=1e-5)
    assert result["glitch_carry_lsb_us"] == result[f"glitch_carry_{worst}_lsb_us"]
    for number in range(1, 7):
        assert result[f"glitch_step{number}_lsb_us"] == pytest.approx(0.0, abs=1e-9)


def test_glitch_below_code_zero(tmp_path):
    # A dip 300 LSB below code 0 for 0.1 us during 255 to 0, and the step after it clean
    result = figures.dac_figures(Run(pulses={0: (1.0, 0.1, -300.0)}).wave(tmp_path))
    assert result["glitch_step1_lsb_us"] == pytest.approx(30.0, rel=1e-5)
    assert result["glitch_step2_lsb_us"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pulses, worst", [
    ({1: (1.0, 0.5, 12.0), 3: (1.0, 0.25, -20.0)}, (0, 37)),
    ({1: (1.0, 0.2, 12.0), 3: (1.0, 0.5, -20.0)}, (255, 200)),
], ids=["first-worse", "second-worse"])
def test_glitch_worst_in_both_orders(tmp_path, pulses, worst):
    # An overshoot above 37 on 0 to 37 and a dip below 200 on 255 to 200
    run = Run(pulses=pulses)
    result = figures.dac_figures(run.wave(tmp_path))
    first, second = (pulse_impulse(run, index, *pulses[index][1:]) for index in (1, 3))
    assert (first, second) == (pytest.approx(12 * pulses[1][1]), pytest.approx(20 * pulses[3][1]))
    assert result["glitch_step2_lsb_us"] == pytest.approx(first, rel=1e-5)
    assert result["glitch_step4_lsb_us"] == pytest.approx(second, rel=1e-5)
    assert result["glitch_worst_lsb_us"] == pytest.approx(max(first, second), rel=1e-5)
    assert (result["glitch_worst_from"], result["glitch_worst_to"]) == worst


def pulse_dip(run, index, offset):
    # A pulse's depth below the lower of the step's settled currents, in full-scale LSB
    (code_before, _, error_before), (code_after, _, error_after) = run.sequence[index - 1:index + 1]
    before = run.code_current(code_before, error_before)
    after = run.code_current(code_after, error_after)
    lsb = run.final / 255
    return max(min(before, after) - (after + offset * lsb), 0.0) / lsb


@pytest.mark.parametrize("pulses, dips, worst", [
    ({1: (1.0, 0.3, -40.0), 3: (1.0, 0.3, -10.0)}, {2: 2.9, 4: 10.0}, (255, 200)),
    ({1: (1.0, 0.3, -60.0), 3: (1.0, 0.3, -10.0)}, {2: 22.9, 4: 10.0}, (0, 37)),
    ({1: (1.0, 0.3, -30.0), 3: (1.0, 0.3, 70.0)}, {2: 0.0, 4: 0.0}, (255, 0)),
], ids=["down-step-deeper", "up-step-deeper", "inside-band-or-above"])
def test_dip_known_answers(tmp_path, pulses, dips, worst):
    # On 0 to 37 the lower current is code 0's, 37.1 LSB below 37's, so only the part of a
    # pulse beyond that counts; on 255 to 200 it is code 200's own, and an overshoot counts nothing
    run = Run(pulses=pulses)
    result = figures.dac_figures(run.wave(tmp_path))
    for number, dip in dips.items():
        assert pulse_dip(run, number - 1, pulses[number - 1][2]) == pytest.approx(dip, abs=0.2)
        assert result[f"dip_step{number}_lsb"] == pytest.approx(
            pulse_dip(run, number - 1, pulses[number - 1][2]), rel=1e-6, abs=1e-9)
    for number in set(range(1, 9)) - set(dips):
        assert result[f"dip_step{number}_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["dip_worst_lsb"] == pytest.approx(max(result[f"dip_step{number}_lsb"] for number in dips),
                                                    rel=1e-9, abs=1e-9)
    if max(dips.values()) > 0:
        assert (result["dip_worst_from"], result["dip_worst_to"]) == worst


def test_dip_below_code_zero(tmp_path):
    # A pulse 300 LSB below code 0's current during 255 to 0 takes iout below zero
    result = figures.dac_figures(Run(pulses={0: (1.0, 0.1, -300.0)}).wave(tmp_path))
    assert result["iout_lowest_ua"] < -30.0
    assert result["dip_step1_lsb"] == pytest.approx(300.0, rel=1e-6)
    assert result["dip_step2_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert (result["dip_worst_from"], result["dip_worst_to"]) == (255, 0)


def test_worst_of_steps_needs_steps():
    with pytest.raises(FigureError, match="no code step for the worst dip"):
        figures.worst_of_steps([], "dip", "lsb")
    assert figures.worst_of_steps([(1, 2, 3.0), (4, 5, 3.0)], "dip", "lsb") == {
        "dip_worst_lsb": 3.0, "dip_worst_from": 1, "dip_worst_to": 2}


def test_step_not_settled_reads_whole_interval(tmp_path):
    # Code 37 runs from its bit 0 edge to 50 ns before the next step's bit 1 edge, 3 ns
    # after the next step starts, so a ramp that is still moving reads 3.953 us
    result = figures.dac_figures(Run(ramps={1: 3.99}).wave(tmp_path))
    assert result["settle_step2_us"] == pytest.approx(3.953, rel=1e-6)
    assert result["step_settle_us"] == pytest.approx(3.953, rel=1e-6)
    assert (result["worst_step_from"], result["worst_step_to"]) == (0, 37)


def test_wakeup_is_not_first_crossing(tmp_path):
    wave = Run().wave(tmp_path)
    line = figures.timeline(wave)
    final = figures.final_fs(wave, line)
    inside = np.abs(wave["iout"] - final) <= final / 255
    first = wave["time"][np.flatnonzero(inside & (wave["time"] > line.release))[0]]
    assert (first - line.pd_fall) / US < 6.0
    assert figures.wakeup_us(wave, line) == pytest.approx(9.2, rel=1e-6)


def test_timeline_skips_bit_skew(tmp_path):
    line = figures.timeline(Run().wave(tmp_path))
    assert line.release == pytest.approx(7 * US, abs=1e-15)
    assert line.fullscale.start == pytest.approx(7 * US + 21 * NS, rel=1e-9)
    assert line.fullscale.stop == pytest.approx(17 * US - 50 * NS, rel=1e-9)
    assert [interval.code for interval in line.later] == [0, 37, 255, 200, 0, 127, 128, 127]


@pytest.mark.parametrize("errors", [(0.4, -0.7), (-0.7, 0.4)])
def test_code_error_in_both_orders(tmp_path, errors):
    sequence = [(0, 3, 0.3), (37, 4, errors[0]), (255, 3, 0.0), (200, 3, errors[1]),
                (0, 3, 0.0)]
    wave = Run(sequence=sequence).wave(tmp_path)
    line = figures.timeline(wave)
    assert figures.code_error_lsb(figures.settled_codes(wave, line)) == pytest.approx(0.7, rel=1e-6)


def test_code_error_uses_last_repeat():
    lsb, offset = 123e-9, 50e-9
    settled = [(0, offset + 0.3 * lsb), (37, offset + 37.4 * lsb), (255, offset + 255 * lsb),
               (200, offset + 199.3 * lsb), (0, offset)]
    assert figures.code_error_lsb(settled) == pytest.approx(0.7, rel=1e-9)

    # The line through the first code 0 gives another answer
    first_line = (offset + 255 * lsb - offset - 0.3 * lsb) / 255
    other = abs(offset + 199.3 * lsb - (offset + 0.3 * lsb + 200 * first_line)) / first_line
    assert other == pytest.approx(0.7647, abs=1e-3)


def test_code_error_takes_full_scale_from_wake_up(tmp_path):
    sequence = [(0, 3, 0.0), (37, 4, 0.4), (200, 3, -0.2)]
    run = Run(sequence=sequence, offset=0.0, lsb=123e-9, final=255 * 123e-9)
    wave = run.wave(tmp_path)
    settled = figures.settled_codes(wave, figures.timeline(wave))
    assert settled[0] == (255, pytest.approx(255 * 123e-9, rel=1e-9))
    assert figures.code_error_lsb(settled) == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("step_ready, fall, error_above, fall_ns", [
    (0.3, 2 * NS, 1.0, 7.0),
    (1.0, 500 * NS, 1.0, 500.0),
])
def test_ready_short_step_or_late_fall(tmp_path, step_ready, fall, error_above, fall_ns):
    # A ready before the 0.5 us ramps end, or one that stays high 500 ns into a new code,
    # leaves iout more than 1 LSB from the code in force while ready is high
    result = figures.dac_figures(Run(step_ready=step_ready, ready_fall=fall).wave(tmp_path))
    assert result["ready_error_lsb"] > error_above
    assert result["ready_fall_ns"] == pytest.approx(fall_ns, abs=1.0)


def test_ready_missing_rise_fails(tmp_path):
    with pytest.raises(FigureError, match="ready never rises after the switches take code 0"):
        figures.dac_figures(Run(step_ready=3.5).wave(tmp_path))


def test_code_error_needs_rising_line():
    with pytest.raises(FigureError, match="LSB"):
        figures.code_error_lsb([(0, 1e-6), (255, 1e-6)])
    with pytest.raises(FigureError, match="LSB"):
        figures.code_error_lsb([(0, 30e-6), (255, 1e-6)])


@pytest.mark.parametrize("changes, message", [
    ({"ready": 6.5 * US}, "ready rises"),
    ({"ready": 18 * US}, "ready rises"),
    ({"late_ramp": True}, "outside"),
    ({"first_code": 128}, "first released code is 128"),
    ({"pd_fall": 2 * US}, "before 2.5 us"),
    ({"dead": True}, "not positive"),
    ({"sequence": [(37, 4, 0.4), (255, 3, 0.0), (200, 3, 0.0)]}, "no settled code 0"),
    ({"sequence": [(0, 3, 0.0), (37, 1.5, 0.4), (255, 3, 0.0)]}, "less than 2 us"),
    ({"sequence": [(0, 3, 0.0), (37, 4, 0.4), (255, 1.5, 0.0)]}, "less than 2 us"),
    ({"sequence": [(0, 3, 0.0), (128, 3, 0.0), (127, 3, 0.0)]}, "no step from 127 to 128"),
    ({"sequence": [(0, 3, 0.0), (127, 3, 0.0), (128, 3, 0.0)]}, "no step from 128 to 127"),
    ({"step_ready": 1.2}, "code 0 holds 1.8 us after ready rises, less than 2 us"),
    ({"ready": 15.2 * US}, "code 255 holds 1.8 us after ready rises"),
])
def test_dac_figures_fail(tmp_path, changes, message):
    with pytest.raises(FigureError, match=message):
        figures.dac_figures(Run(**changes).wave(tmp_path))


def test_dac_needs_pd_fall(tmp_path):
    columns = Run().build()
    columns["pd"] = np.full(columns["time"].size, VDD)
    write_wrdata(tmp_path / "dac_wave.txt", columns)
    with pytest.raises(FigureError, match="pd never falls"):
        figures.dac_figures(figures.read_waveform(tmp_path / "dac_wave.txt"))


def test_dac_post_cli(tmp_path):
    write_op(tmp_path / "op.txt", rep=0.8, gbus=VDD)
    write_wrdata(tmp_path / "dac_wave.txt", Run().build())
    result, printed = run_post("dac_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["wakeup_us"] == pytest.approx(9.2, rel=1e-5)
    assert printed["ready_error_lsb"] == pytest.approx(1.625, rel=1e-5)
    assert printed["code_error_lsb"] == pytest.approx(0.7, rel=1e-5)
    assert printed["gbus_dip_mv"] == pytest.approx(180, rel=1e-5)
    assert printed["rail_excursion_mv"] == 0
    assert printed["glitch_carry_lsb_us"] == pytest.approx(0.0, abs=1e-6)
    assert printed["glitch_step8_lsb_us"] == pytest.approx(0.0, abs=1e-6)


def test_dac_post_prints_carry_and_worst_glitch_and_dip(tmp_path):
    # An 8 LSB dip below 127 for 0.25 us on 128 to 127, the only glitch of the run
    write_op(tmp_path / "op.txt", rep=0.8)
    write_wrdata(tmp_path / "dac_wave.txt", Run(pulses={7: (1.0, 0.25, -8.0)}).build())
    result, printed = run_post("dac_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["glitch_carry_down_lsb_us"] == pytest.approx(2.0, rel=1e-5)
    assert printed["glitch_carry_lsb_us"] == pytest.approx(2.0, rel=1e-5)
    assert printed["glitch_worst_lsb_us"] == pytest.approx(2.0, rel=1e-5)
    assert (printed["glitch_worst_from"], printed["glitch_worst_to"]) == (128, 127)
    assert printed["dip_worst_lsb"] == pytest.approx(8.0, rel=1e-5)
    assert (printed["dip_worst_from"], printed["dip_worst_to"]) == (128, 127)


def test_dac_post_needs_both_carries(tmp_path):
    sequence = [(0, 3, 0.0), (255, 3, 0.0), (127, 3, 0.0), (128, 3, 0.0)]
    write_op(tmp_path / "op.txt", rep=0.8)
    write_wrdata(tmp_path / "dac_wave.txt", Run(sequence=sequence).build())
    result, _ = run_post("dac_post.py", tmp_path)
    assert_fails(result)
    assert "no step from 128 to 127" in result.stderr


def test_dac_post_zero_output_fails(tmp_path):
    write_op(tmp_path / "op.txt", rep=0.8)
    write_wrdata(tmp_path / "dac_wave.txt", Run(dead=True).build())
    result, _ = run_post("dac_post.py", tmp_path)
    assert_fails(result)


def garble(text):
    lines = text.splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    return "\n".join(lines)


def put_nan(text):
    lines = text.splitlines()
    fields = lines[40].split()
    fields[-4] = "nan"
    lines[40] = " ".join(fields)
    return "\n".join(lines)


@pytest.mark.parametrize("edit", [
    lambda text: None,
    lambda text: "",
    lambda text: text.splitlines()[0] + "\n",
    garble,
    put_nan,
    lambda text: "\n".join(text.splitlines()[1:]),
], ids=["missing", "empty", "header-only", "garbled", "nan", "no-header"])
def test_dac_post_rejects_bad_wave(tmp_path, edit):
    write_op(tmp_path / "op.txt", rep=0.8)
    write_wrdata(tmp_path / "dac_wave.txt", Run().build())
    text = edit((tmp_path / "dac_wave.txt").read_text())
    if text is None:
        (tmp_path / "dac_wave.txt").unlink()
    else:
        (tmp_path / "dac_wave.txt").write_text(text)
    result, _ = run_post("dac_post.py", tmp_path)
    assert_fails(result)


@pytest.mark.parametrize("column", ["gbus", "ready", "sw7", "isupply", "vsupply"])
def test_dac_post_rejects_missing_column(tmp_path, column):
    columns = Run().build()
    del columns[column]
    write_op(tmp_path / "op.txt", rep=0.8)
    write_wrdata(tmp_path / "dac_wave.txt", columns)
    result, _ = run_post("dac_post.py", tmp_path)
    assert_fails(result)
    assert column in result.stderr


def test_dac_post_needs_op(tmp_path):
    write_wrdata(tmp_path / "dac_wave.txt", Run().build())
    result, _ = run_post("dac_post.py", tmp_path)
    assert_fails(result)
    assert "op.txt" in result.stderr
