"""Post script of the chopped transients"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/chopped.py"

_spec = importlib.util.spec_from_file_location("chopped", SCRIPT)
chopped = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(chopped)

VDD_V = 3.3
GAIN = 100.0
PERIOD_S = 25e-6
CLK_PERIOD_S = PERIOD_S / 2
FIRST_RISE_S = 1.0025e-6
RELEASE_S = 0.51e-6
GRID_S = 50e-9
CLK_EDGE_S = 5e-9
EDGE_S = 4e-9
FALL_DELAY_S = 8e-9
RISE_DELAY_S = 44e-9
RESOLUTION_S = 1e-12
EDGE_WINDOW_S = 0.01 * PERIOD_S

OFFSET_STOP_S = 64e-6
GAIN_STOP_S = 338.7e-6
STARTUP_STOP_S = 150e-6
# the length of benches/startup.sp, two whole ph1 periods after 26 us
SHORT_STARTUP_STOP_S = 80e-6
DUTY_STOP_S = 64e-6
RAMP_S = 10e-6
HOLD_PERIODS = 2

OFFSET_COLUMNS = ("vdd", "vcm", "clk", "voutp", "voutm", "vod", "vocm", "sump", "summ", "o1p", "o1m",
                  "ph1", "ph1b", "ph2", "ph2b")
GAIN_COLUMNS = ("vdd", "vcm", "clk", "vid", "voutp", "voutm", "vod", "vocm", "sump", "summ",
                "ph1", "ph1b", "ph2", "ph2b")
PLAIN_COLUMNS = ("vdd", "vcm", "clk", "voutp", "voutm", "vod", "vocm", "sump", "summ", "ph1", "ph1b", "ph2", "ph2b")
# wrdata names node voltages v(...) and let vectors by their own names
NODE_COLUMNS = {"vdd", "vcm", "clk", "voutp", "voutm"}
GUARDED = ("voutp", "voutm", "sump", "summ")

# offset and drift of vod, so that a window half a period off reads 1 mV more or less
RIPPLE_V = 0.3
OFFSET_V = 2e-3
DRIFT_V_S = 1e-3 / (PERIOD_S / 2)
O1_V = 1.98

# gain bench input, as in benches/gain.sp, and where each level has settled
VID_POINTS = ((0.0, 10e-3), (13.7e-6, 10e-3), (13.75e-6, 0.0), (113.7e-6, 0.0), (113.75e-6, 1e-3),
              (188.7e-6, 1e-3), (188.75e-6, -11.6e-3), (263.7e-6, -11.6e-3), (263.75e-6, 22.2e-3))
LEVEL_STARTS_S = (13.75e-6, 113.75e-6, 188.75e-6, 263.75e-6)
LEVEL_NAMES = ("zero", "small", "low", "high")
LEVELS_V = (0.0, 1e-3, -11.6e-3, 22.2e-3)
KICK_V = 1.0
ZERO_OUTPUT_V = 3e-3
# first stop of benches/gain.sp when latched, from the deck's stop window on a small circuit
GAIN_DECK_STOP_S = 63.61e-6
LATCHED_STOP_S = 188.7e-6

# start-up parts after the ramp
COMMON_KICK_V = 0.2
SETTLE_KICK_V = 1.0
FINAL_V = 4e-3

VALUE_TOLERANCE = 1e-9
TIME_TOLERANCE_S = 1e-12


# synthetic records

def rises(stop_s, first_s=FIRST_RISE_S):
    count = int((stop_s - first_s) / CLK_PERIOD_S) + 1
    return [first_s + index * CLK_PERIOD_S for index in range(count)]


def divider(clock_rises, ph1_delay_s=RISE_DELAY_S, ph2_delay_s=RISE_DELAY_S):
    """Toggle times of each phase line, from phase 1 with ph1 high, break before make"""
    toggles = {"ph1": [], "ph2": []}
    for index, rise in enumerate(clock_rises):
        if index % 2 == 0:
            toggles["ph1"].append(rise + FALL_DELAY_S)
            toggles["ph2"].append(rise + ph2_delay_s)
        else:
            toggles["ph2"].append(rise + FALL_DELAY_S)
            toggles["ph1"].append(rise + ph1_delay_s)
    toggles["ph1b"] = list(toggles["ph1"])
    toggles["ph2b"] = list(toggles["ph2"])
    return toggles


def ph1_rises(clock_rises, delay_s=RISE_DELAY_S):
    return [rise + delay_s for rise in clock_rises[1::2]]


def triangle(stop_s, peak_to_peak_v, vertex_s=FIRST_RISE_S, period_s=PERIOD_S):
    """Zero-mean triangle with its top at vertex_s, covering 0 to stop_s"""
    points = []
    index = math.floor(-vertex_s / (period_s / 2)) - 1
    while not points or points[-1][0] <= stop_s:
        points.append((vertex_s + index * period_s / 2, peak_to_peak_v / 2 * (1 if index % 2 == 0 else -1)))
        index += 1
    return points


def line_points(toggles, start_level):
    points = [(0.0, start_level)]
    level = start_level
    for when in sorted(toggles):
        points += [(when - EDGE_S / 2, level), (when + EDGE_S / 2, 1 - level)]
        level = 1 - level
    return points


def clock_points(clock_rises, high_s):
    points = [(0.0, 0.0)]
    for rise in clock_rises:
        points += [(rise - CLK_EDGE_S / 2, 0.0), (rise + CLK_EDGE_S / 2, 1.0),
                   (rise + high_s - CLK_EDGE_S / 2, 1.0), (rise + high_s + CLK_EDGE_S / 2, 0.0)]
    return points


def evaluate(components, times):
    total = np.zeros_like(times)
    for points in components:
        total += np.interp(times, [when for when, _ in points], [value for _, value in points])
    return total


@dataclass
class Synthetic:
    """A record as a chopped deck writes it, built from piecewise-linear parts"""
    stop_s: float
    columns: tuple = OFFSET_COLUMNS
    vdd: list = field(default_factory=lambda: [(0.0, VDD_V)])
    clk_high_s: float = CLK_PERIOD_S / 2
    clock_rises: list = None
    toggles: dict = None
    vod: list = field(default_factory=list)
    common: list = field(default_factory=list)
    vid: list = field(default_factory=lambda: list(VID_POINTS))
    added: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.clock_rises is None:
            self.clock_rises = rises(self.stop_s)
        if self.toggles is None:
            self.toggles = divider(self.clock_rises)

    def logic(self):
        """CLK and the phase lines, as fractions of VDD"""
        return {"clk": clock_points(self.clock_rises, self.clk_high_s),
                "ph1": line_points(self.toggles["ph1"], 1), "ph1b": line_points(self.toggles["ph1b"], 0),
                "ph2": line_points(self.toggles["ph2"], 0), "ph2b": line_points(self.toggles["ph2b"], 1)}

    def times(self):
        parts = [self.vdd, self.vid, *self.vod, *self.common, *self.logic().values()]
        parts += [points for components in self.added.values() for points in components]
        corners = [when for points in parts for when, _ in points]
        grid = list(np.arange(0.0, self.stop_s + GRID_S / 2, GRID_S))
        ticks = {round(when / RESOLUTION_S) for when in grid + corners if 0.0 <= when <= self.stop_s}
        ticks.add(round(self.stop_s / RESOLUTION_S))
        return np.array(sorted(ticks)) * RESOLUTION_S

    def values(self, times=None):
        times = self.times() if times is None else np.asarray(times, dtype=float)
        vdd = evaluate([self.vdd], times)
        vcm = vdd / 2
        vod = evaluate(self.vod, times)
        vocm = vcm + evaluate(self.common, times)
        values = {"vdd": vdd, "vcm": vcm, "vod": vod, "vocm": vocm, "voutp": vocm + vod / 2,
                  "voutm": vocm - vod / 2, "sump": vcm.copy(), "summ": vcm.copy(),
                  "o1p": np.full_like(times, O1_V), "o1m": np.full_like(times, O1_V),
                  "vid": evaluate([self.vid], times)}
        for name, points in self.logic().items():
            values[name] = vdd * evaluate([points], times)
        for name, components in self.added.items():
            values[name] = values[name] + evaluate(components, times)
        return times, values

    def text(self):
        times, values = self.values()
        names = ["time"] + [f"v({name})" if name in NODE_COLUMNS else name for name in self.columns]
        table = np.column_stack([times] + [values[name] for name in self.columns])
        rows = [" " + "".join(f"{name:<24}" for name in names)]
        rows += [" " + "  ".join(f"{value:.15e}" for value in row) for row in table]
        return "\n".join(rows) + "\n"

    def write(self, folder, name="record.txt"):
        path = Path(folder) / name
        path.write_text(self.text())
        return path

    def record(self, folder, name="record.txt"):
        return chopped.read_record(self.write(folder, name))

    def spike(self, name, when_s, level_v):
        """A 20 ns spike on one column that reaches level_v at when_s"""
        _, values = self.values([when_s])
        height = level_v - values[name][0]
        self.added.setdefault(name, []).append([(when_s - 10e-9, 0.0), (when_s, height), (when_s + 10e-9, 0.0)])


def offset_synthetic(common_v=0.0, **changes):
    vod = [[(0.0, OFFSET_V), (OFFSET_STOP_S, OFFSET_V + DRIFT_V_S * OFFSET_STOP_S)], triangle(OFFSET_STOP_S, RIPPLE_V)]
    return Synthetic(OFFSET_STOP_S, vod=vod, common=[[(0.0, common_v)]], **changes)


def offset_by_hand_uv(window_start_s):
    return 1e6 * (OFFSET_V + DRIFT_V_S * (window_start_s + PERIOD_S / 2)) / GAIN


def gain_outputs(gains, zero_v=ZERO_OUTPUT_V):
    return (zero_v,) + tuple(zero_v + gain * level for gain, level in zip(gains, LEVELS_V[1:]))


def gain_synthetic(outputs, stop_s=GAIN_STOP_S, **changes):
    """Kick, then one output level per input level, each reached with the input step"""
    points = [(0.0, KICK_V)]
    for start_s, value in zip(LEVEL_STARTS_S, outputs):
        points += [(start_s - 50e-9, points[-1][1]), (start_s, value)]
    vod = [points, triangle(GAIN_STOP_S, RIPPLE_V)]
    return Synthetic(stop_s, columns=GAIN_COLUMNS, vod=vod, **changes)


def startup_synthetic(common_until_s, settle_until_s, final_v=FINAL_V, stop_s=STARTUP_STOP_S, **changes):
    vod = [[(RAMP_S - 1e-9, 0.0), (RAMP_S, final_v + SETTLE_KICK_V), (settle_until_s, final_v)],
           triangle(stop_s, RIPPLE_V)]
    common = [[(RAMP_S - 1e-9, 0.0), (RAMP_S, COMMON_KICK_V), (common_until_s, 0.0)]]
    return Synthetic(stop_s, columns=PLAIN_COLUMNS, vdd=[(0.0, 0.0), (RAMP_S, VDD_V)], vod=vod, common=common,
                     **changes)


def phase1_startup_synthetic(common_until_s, settle_until_s, **changes):
    """A start-up that powers up in phase 1: the CLK rise at 1 us, which the logic does not see, is left out"""
    clock = rises(STARTUP_STOP_S, FIRST_RISE_S + CLK_PERIOD_S)
    return startup_synthetic(common_until_s, settle_until_s, clock_rises=clock, **changes)


def duty_synthetic(ph1_delay_s, ph2_delay_s, clk_high_s):
    clock = rises(DUTY_STOP_S)
    return Synthetic(DUTY_STOP_S, columns=PLAIN_COLUMNS, clk_high_s=clk_high_s, clock_rises=clock,
                     toggles=divider(clock, ph1_delay_s, ph2_delay_s), vod=[triangle(DUTY_STOP_S, RIPPLE_V)])


def refused(function, *arguments):
    with pytest.raises(chopped.Refused) as caught:
        function(*arguments)
    print(f"refused: {caught.value}")
    return str(caught.value)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"chopped.py {' '.join(arguments)}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


# decks and post commands

BENCH_COLUMNS = {"offset": OFFSET_COLUMNS, "gain": GAIN_COLUMNS, "startup": PLAIN_COLUMNS, "duty": PLAIN_COLUMNS}
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)\s+(.*)$", re.M)


def deck_records(bench):
    """Record names and column names that a deck's wrdata lines write, as read_record names them"""
    text = (ROOT / f"benches/{bench}.sp").read_text()
    found = WRDATA.findall(text)
    assert found, f"benches/{bench}.sp has no wrdata line"
    records = {}
    for name, vectors in found:
        columns = tuple(vector.removeprefix("v(").removesuffix(")").split(".")[-1] for vector in vectors.split())
        looped = re.search(r"\{\$(\w+)\}", name)
        if looped:
            loop = re.search(rf"^\s*foreach\s+{looped[1]}\s+(.*)$", text, re.M)
            assert loop, f"benches/{bench}.sp writes {name} outside a foreach over {looped[1]}"
            records.update({name.replace(looped[0], label): columns for label in loop[1].split()})
        else:
            records[name] = columns
    return records


@pytest.mark.parametrize("bench", list(BENCH_COLUMNS))
def test_deck_columns_and_post_command(bench):
    records = deck_records(bench)
    print(f"{bench}: {records}")
    for name, columns in records.items():
        assert columns == BENCH_COLUMNS[bench], f"benches/{bench}.sp writes {name} with {columns}"

    # the post command reads exactly the records that the deck writes
    spec = tomllib.loads((ROOT / "signoff/chopamp.toml").read_text())
    post = {entry["name"]: entry.get("post") for entry in spec["bench"]}[bench]
    assert post, f"bench {bench} has no post command"
    words = post.split()
    assert words[:3] == ["python3", "benches/chopped.py", bench], post
    named = [word for word in words[3:] if word.endswith(".txt")]
    assert sorted(named) == sorted(records), f"{bench}: post reads {named}, the deck writes {sorted(records)}"


def test_gain_stop_argument_is_the_deck_stop():
    spec = tomllib.loads((ROOT / "signoff/chopamp.toml").read_text())
    post = {entry["name"]: entry.get("post") for entry in spec["bench"]}["gain"]
    stop_s = float(post.split()[-1])
    tran = re.search(r"^\s*tran\s+\S+\s+([0-9.]+)u\b", (ROOT / "benches/gain.sp").read_text(), re.M)
    assert tran, "benches/gain.sp has no tran line in microseconds"
    print(f"post stop {stop_s * 1e6:g} us, tran stop {tran[1]} us")
    assert stop_s == pytest.approx(float(tran[1]) * 1e-6, rel=1e-9)


def test_latched_stop_constant_is_in_the_deck_window():
    window = re.search(r"^stop when time > ([0-9.]+)u when time < ([0-9.]+)u when v\(latch\) > 1$",
                       (ROOT / "benches/gain.sp").read_text(), re.M)
    assert window, "benches/gain.sp has no stop window for a latched run"
    print(f"deck stops a latched run between {window[1]} us and {window[2]} us")
    assert float(window[1]) * 1e-6 < GAIN_DECK_STOP_S < float(window[2]) * 1e-6


# record reader

GOOD_HEADER = " time  v(vdd)  vod"
GOOD_ROWS = [" 0.0e+00  3.3e+00  1.0e-03", " 1.0e-08  3.3e+00  2.0e-03", " 2.0e-08  3.3e+00  3.0e-03"]


def test_read_record_names_and_values(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("\n".join([" time  v(vdd)  v(xdut.sump)  vod"] +
                              [" 0.0e+00  3.3e+00  1.65e+00  1.0e-03", " 1.0e-08  3.3e+00  1.66e+00  -2.5e-03",
                               " 2.0e-08  3.2e+00  1.67e+00  3.0e-03"]) + "\n")
    record = chopped.read_record(path)
    print(f"columns = {sorted(record.columns)}")
    assert record.time_s == [0.0, 1e-8, 2e-8]
    assert sorted(record.columns) == ["sump", "vdd", "vod"]
    assert record["vod"] == [1e-3, -2.5e-3, 3e-3]
    assert record["sump"] == [1.65, 1.66, 1.67]
    refused(lambda: record["ph1"])


def test_synthetic_record_reads_back(tmp_path):
    synthetic = offset_synthetic()
    record = synthetic.record(tmp_path)
    times, values = synthetic.values()
    print(f"{len(record.time_s)} points, columns {list(record.columns)}")
    assert list(record.columns) == list(OFFSET_COLUMNS)
    assert record.time_s[-1] == pytest.approx(OFFSET_STOP_S, abs=TIME_TOLERANCE_S)
    for name in OFFSET_COLUMNS:
        assert np.allclose(record[name], values[name], rtol=0, atol=1e-12), name


@pytest.mark.parametrize("case, lines", [
    ("empty", []),
    ("header_only", [GOOD_HEADER]),
    ("one_row", [GOOD_HEADER, GOOD_ROWS[0]]),
    ("no_time_column", [" v(vdd)  vod  ph1"] + GOOD_ROWS),
    ("garbled_number", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  3.3e+0x  2.0e-03", GOOD_ROWS[2]]),
    ("short_row", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  3.3e+00", GOOD_ROWS[2]]),
    ("long_row", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  3.3e+00  2.0e-03  4.0e-03", GOOD_ROWS[2]]),
    ("blank_row", [GOOD_HEADER, GOOD_ROWS[0], "", GOOD_ROWS[1], GOOD_ROWS[2]]),
    ("repeated_time", [GOOD_HEADER, GOOD_ROWS[0], GOOD_ROWS[1], GOOD_ROWS[1].replace("2.0e-03", "2.5e-03")]),
    ("time_backwards", [GOOD_HEADER, GOOD_ROWS[0], GOOD_ROWS[2], GOOD_ROWS[1]]),
    ("nan", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  3.3e+00  nan", GOOD_ROWS[2]]),
    ("minus_nan", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  -nan  2.0e-03", GOOD_ROWS[2]]),
    ("infinite", [GOOD_HEADER, GOOD_ROWS[0], " 1.0e-08  3.3e+00  inf", GOOD_ROWS[2]]),
])
def test_read_record_refuses(tmp_path, case, lines):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    print(f"case {case}")
    refused(chopped.read_record, path)


def test_read_record_refuses_missing_file(tmp_path):
    message = refused(chopped.read_record, tmp_path / "offset.txt")
    assert "no waveform file" in message


def test_read_record_refuses_truncated_synthetic(tmp_path):
    # cut the record in the middle of a row, as a killed run leaves it
    text = offset_synthetic().text()
    path = tmp_path / "record.txt"
    path.write_text(text[:len(text) // 2].rsplit("  ", 1)[0] + "\n")
    refused(chopped.read_record, path)


# rails

@pytest.mark.parametrize("node", GUARDED)
@pytest.mark.parametrize("side, excess_v, passes", [
    ("above", 0.29, True), ("above", 0.31, False), ("below", 0.29, True), ("below", 0.31, False)])
def test_rails(tmp_path, node, side, excess_v, passes):
    synthetic = offset_synthetic()
    level_v = VDD_V + excess_v if side == "above" else -excess_v
    synthetic.spike(node, 30e-6, level_v)
    record = synthetic.record(tmp_path)
    print(f"{node} reaches {level_v:.3f} V, {excess_v} V {side} the rail")
    if passes:
        worst_v = chopped.check_rails(record, chopped.OUTPUTS + chopped.SUMMING)
        print(f"worst excess = {worst_v:.6f} V")
        assert worst_v == pytest.approx(excess_v, abs=VALUE_TOLERANCE)
        show(chopped.offset(record, RELEASE_S))
    else:
        message = refused(chopped.offset, record, RELEASE_S)
        assert node in message and "outside the rails" in message


@pytest.mark.parametrize("first_v, second_v", [(0.25, 0.29), (0.29, 0.25)])
def test_rails_worst_of_two_nodes(tmp_path, first_v, second_v):
    synthetic = offset_synthetic()
    synthetic.spike("voutp", 20e-6, VDD_V + first_v)
    synthetic.spike("summ", 40e-6, -second_v)
    worst_v = chopped.check_rails(synthetic.record(tmp_path), chopped.OUTPUTS + chopped.SUMMING)
    print(f"voutp {first_v} V above VDD, summ {second_v} V below 0 V: worst = {worst_v:.6f} V")
    assert worst_v == pytest.approx(max(first_v, second_v), abs=VALUE_TOLERANCE)


@pytest.mark.parametrize("excess_v, passes", [(0.29, True), (0.31, False)])
def test_rails_follow_the_supply_ramp(tmp_path, excess_v, passes):
    # Half way up the ramp VDD is 1.65 V, so a guard against the final VDD would pass 1.96 V.
    synthetic = startup_synthetic(12.1e-6, 30e-6)
    when_s = RAMP_S / 2
    synthetic.spike("voutp", when_s, VDD_V / 2 + excess_v)
    record = synthetic.record(tmp_path)
    print(f"voutp reaches {VDD_V / 2 + excess_v:.3f} V at {when_s * 1e6:.1f} us with VDD at {VDD_V / 2} V")
    if passes:
        assert chopped.check_rails(record, ("voutp",)) == pytest.approx(excess_v, abs=VALUE_TOLERANCE)
        show(chopped.startup(record, RAMP_S, HOLD_PERIODS))
    else:
        assert "voutp" in refused(chopped.startup, record, RAMP_S, HOLD_PERIODS)


# phase edges

def test_clean_edges(tmp_path):
    synthetic = offset_synthetic()
    record = synthetic.record(tmp_path)
    count, error = chopped.check_edges(record, RELEASE_S)
    print(f"phase_edges = {count}, worst error = {error:.3g}")
    assert count == 4 * len(synthetic.clock_rises)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_missing_edge(tmp_path):
    synthetic = offset_synthetic()
    del synthetic.toggles["ph2"][3]
    message = refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)
    assert "ph2 has" in message


def test_added_edge_pair(tmp_path):
    synthetic = offset_synthetic()
    glitch_s = synthetic.clock_rises[2] + 3e-6
    synthetic.toggles["ph1b"] += [glitch_s, glitch_s + 20e-9]
    message = refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)
    assert "ph1b has" in message


def test_ringing_edge(tmp_path):
    # ring ph1 at its rise, so that it crosses upwards twice at one CLK rise
    synthetic = offset_synthetic()
    edge_s = synthetic.toggles["ph1"][3]
    synthetic.toggles["ph1"] += [edge_s + 10e-9, edge_s + 20e-9]
    refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)


def test_edge_before_its_clock_rise(tmp_path):
    synthetic = offset_synthetic()
    synthetic.toggles["ph2"][2] = synthetic.clock_rises[2] - 20e-9
    message = refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)
    assert "not within" in message


@pytest.mark.parametrize("late, passes", [(0.009, True), (0.011, False)])
def test_edge_delay_after_clock_rise(tmp_path, late, passes):
    synthetic = offset_synthetic()
    rise = synthetic.clock_rises[3]
    synthetic.toggles["ph2b"][3] = rise + late * PERIOD_S
    record = synthetic.record(tmp_path)
    print(f"ph2b edge {late * PERIOD_S * 1e9:.0f} ns after its CLK rise, window {EDGE_WINDOW_S * 1e9:.0f} ns")
    if passes:
        count, error = chopped.check_edges(record, RELEASE_S)
        print(f"phase_edges = {count}, worst error = {100 * error:.4f} %")
        assert count == 4 * len(synthetic.clock_rises)
    else:
        assert "not within" in refused(chopped.check_edges, record, RELEASE_S)


@pytest.mark.parametrize("late, passes", [(0.009, True), (0.011, False)])
def test_uneven_chopping_period(tmp_path, late, passes):
    # delay CLK rise 3 and its phase edges together, so each edge keeps its delay
    clock = rises(OFFSET_STOP_S)
    clock[3] += late * PERIOD_S
    synthetic = offset_synthetic(clock_rises=clock)
    record = synthetic.record(tmp_path)
    if passes:
        count, error = chopped.check_edges(record, RELEASE_S)
        print(f"phase_edges = {count}, worst error = {100 * error:.4f} %")
        assert error == pytest.approx(late, rel=1e-6)
    else:
        assert "off the chopping period" in refused(chopped.check_edges, record, RELEASE_S)


@pytest.mark.parametrize("lates", [(0.005, 0.009), (0.009, 0.005)])
def test_worst_period_error(tmp_path, lates):
    clock = rises(OFFSET_STOP_S)
    clock[1] += lates[0] * PERIOD_S
    clock[4] += lates[1] * PERIOD_S
    count, error = chopped.check_edges(offset_synthetic(clock_rises=clock).record(tmp_path), RELEASE_S)
    print(f"CLK rises 1 and 4 late by {lates}: worst error = {100 * error:.4f} %")
    assert error == pytest.approx(max(lates), rel=1e-6)


def test_too_few_clock_rises(tmp_path):
    synthetic = offset_synthetic(clock_rises=rises(OFFSET_STOP_S)[:2])
    assert "too few" in refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)


def test_glitch_in_the_last_half_period(tmp_path):
    synthetic = gain_synthetic(gain_outputs((100.05, 99.0, 100.2)))
    synthetic.toggles["ph1"] += [330e-6, 330.02e-6]
    record = synthetic.record(tmp_path)
    try:
        figures = chopped.gain(record, RELEASE_S, GAIN_STOP_S)
    except chopped.Refused as reason:
        print(f"refused: {reason}")
        return
    show(figures)
    pytest.fail(f"a ph1 glitch pair at 330 us was not refused, vout_high_mv = {figures['vout_high_mv']:.3f} "
                f"where the level is {1e3 * gain_outputs((100.05, 99.0, 100.2))[3]:.3f}")


# averaging

def test_mean_over_whole_periods():
    synthetic = offset_synthetic()
    synthetic.vod = [[(0.0, OFFSET_V)], triangle(OFFSET_STOP_S, RIPPLE_V)]
    times, values = synthetic.values()
    time_s, vod = list(times), list(values["vod"])
    for start_s, periods in ((3.3333e-6, 1), (5.01e-6, 2), (1.0025e-6, 1), (7.77e-6, 0.5)):
        stop_s = start_s + periods * PERIOD_S
        value = chopped.mean(time_s, vod, start_s, stop_s)
        print(f"mean from {start_s * 1e6:.4f} us over {periods} periods = {value * 1e3:.9f} mV")
        if periods == int(periods):
            assert value == pytest.approx(OFFSET_V, abs=VALUE_TOLERANCE)

    # average half periods centred on a trough and on a peak of the triangle
    quarter_s = PERIOD_S / 4
    trough = chopped.mean(time_s, vod, FIRST_RISE_S + quarter_s, FIRST_RISE_S + 3 * quarter_s)
    peak = chopped.mean(time_s, vod, FIRST_RISE_S + 3 * quarter_s, FIRST_RISE_S + 5 * quarter_s)
    print(f"trough = {trough * 1e3:.6f} mV, peak = {peak * 1e3:.6f} mV")
    assert trough == pytest.approx(OFFSET_V - RIPPLE_V / 4, abs=VALUE_TOLERANCE)
    assert peak == pytest.approx(OFFSET_V + RIPPLE_V / 4, abs=VALUE_TOLERANCE)


def test_mean_refuses_a_window_outside_the_record():
    time_s, values = [0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0]
    refused(chopped.mean, time_s, values, 0.5e-6, 2.5e-6)
    refused(chopped.mean, time_s, values, 1.5e-6, 1.5e-6)


# offset

def test_offset_by_hand(tmp_path):
    synthetic = offset_synthetic()
    figures = chopped.offset(synthetic.record(tmp_path), RELEASE_S)
    show(figures)
    start_s = ph1_rises(synthetic.clock_rises)[-2]
    hand_uv = offset_by_hand_uv(start_s)
    print(f"hand vos_uv = {hand_uv:.9g} over the ph1 period from {start_s * 1e6:.4f} us")
    assert figures["window_us"] == pytest.approx(1e6 * start_s, abs=1e-6)
    assert figures["vos_uv"] == pytest.approx(hand_uv, abs=1e-6)
    assert figures["cm1_v"] == pytest.approx(O1_V, abs=VALUE_TOLERANCE)
    assert figures["out_cm_mv"] == pytest.approx(0.0, abs=1e-6)
    times, values = synthetic.values()
    window = (times >= start_s) & (times <= start_s + PERIOD_S)
    assert figures["ripple_mv"] == pytest.approx(1e3 * np.ptp(values["vod"][window]), abs=1e-6)
    assert figures["phase_edges"] == 4 * len(synthetic.clock_rises)


@pytest.mark.parametrize("common_mv, passes", [(99.0, True), (-99.0, True), (101.0, False), (-101.0, False)])
def test_offset_common_mode_guard(tmp_path, common_mv, passes):
    record = offset_synthetic(common_v=common_mv / 1e3).record(tmp_path)
    print(f"output common mode {common_mv:+.0f} mV from VCM")
    if passes:
        figures = chopped.offset(record, RELEASE_S)
        show(figures)
        assert figures["out_cm_mv"] == pytest.approx(abs(common_mv), abs=1e-6)
    else:
        assert "output common mode" in refused(chopped.offset, record, RELEASE_S)


def test_offset_needs_two_periods(tmp_path):
    synthetic = offset_synthetic()
    synthetic.stop_s = 40e-6
    synthetic.clock_rises = rises(40e-6)
    synthetic.toggles = divider(synthetic.clock_rises)
    refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)


def test_offset_refuses_a_missing_column(tmp_path):
    synthetic = offset_synthetic(columns=PLAIN_COLUMNS)
    assert "o1p" in refused(chopped.offset, synthetic.record(tmp_path), RELEASE_S)


# gain

def gain_by_hand(outputs):
    gains = {name: (value - outputs[0]) / level for name, value, level in
             zip(LEVEL_NAMES[1:], outputs[1:], LEVELS_V[1:])}
    decibels = {name: 20 * math.log10(value) if value > 0 else -200.0 for name, value in gains.items()}
    return gains, decibels


@pytest.mark.parametrize("case, gains, worst", [
    ("low_worse", (100.05, 99.0, 100.2), "low"),
    ("high_worse", (100.05, 99.9, 101.5), "high"),
    ("high_negative", (100.05, 99.0, -100.2), "high"),
    ("small_negative", (-100.05, 99.0, 100.2), "small"),
])
def test_gain_by_hand(tmp_path, case, gains, worst):
    outputs = gain_outputs(gains)
    figures = chopped.gain(gain_synthetic(outputs).record(tmp_path), RELEASE_S, GAIN_STOP_S)
    show(figures)
    hand, decibels = gain_by_hand(outputs)
    print(f"{case}: hand gains {hand}, dB {decibels}, worst level {worst}")
    for name, value in zip(LEVEL_NAMES, outputs):
        assert figures[f"vout_{name}_mv"] == pytest.approx(1e3 * value, abs=1e-6)
    for name, value in hand.items():
        assert figures[f"gain_{name}"] == pytest.approx(value, rel=1e-9)
    assert figures["gain_lin"] == pytest.approx(hand["small"], rel=1e-9)
    assert figures["gain_db"] == pytest.approx(decibels[worst], abs=1e-9)
    assert figures["latched"] == 0


def test_gain_latched_record_that_ends_early(tmp_path):
    outputs = (ZERO_OUTPUT_V, -1.2)
    record = gain_synthetic(outputs, stop_s=LATCHED_STOP_S).record(tmp_path)
    figures = chopped.gain(record, RELEASE_S, GAIN_STOP_S)
    show(figures)
    assert figures["latched"] == 1
    assert figures["gain_lin"] == pytest.approx((outputs[1] - outputs[0]) / 1e-3, rel=1e-9)
    assert figures["gain_db"] == -200.0
    assert "vout_low_mv" not in figures and "vout_high_mv" not in figures


def test_gain_latched_record_without_gain(tmp_path):
    # where benches/gain.sp stops a latched run: the 0 V level only, at a rail
    record = gain_synthetic((-2.9, -2.9), stop_s=GAIN_DECK_STOP_S).record(tmp_path)
    figures = chopped.gain(record, RELEASE_S, GAIN_STOP_S)
    show(figures)
    assert figures["latched"] == 1
    assert figures["gain_db"] == -200.0
    assert "gain_lin" not in figures and "vout_small_mv" not in figures
    assert figures["vout_zero_mv"] == pytest.approx(-2900.0, abs=1e-6)


def test_gain_record_that_ends_at_zero_unlatched(tmp_path):
    record = gain_synthetic((ZERO_OUTPUT_V, ZERO_OUTPUT_V), stop_s=GAIN_DECK_STOP_S).record(tmp_path)
    assert "no whole chopping period" in refused(chopped.gain, record, RELEASE_S, GAIN_STOP_S)


def test_gain_record_that_ends_early_unlatched(tmp_path):
    outputs = gain_outputs((100.05,))
    record = gain_synthetic(outputs, stop_s=LATCHED_STOP_S).record(tmp_path)
    assert "not latched" in refused(chopped.gain, record, RELEASE_S, GAIN_STOP_S)


@pytest.mark.parametrize("excess_v, latched", [(0.99, False), (1.01, True)])
def test_gain_latch_limit(tmp_path, excess_v, latched):
    # set the last sample excess_v off 100 times the +1 mV input
    _, values = gain_synthetic((ZERO_OUTPUT_V, 0.0), stop_s=LATCHED_STOP_S).values([LATCHED_STOP_S])
    ripple_v = values["vod"][0]
    synthetic = gain_synthetic((ZERO_OUTPUT_V, GAIN * 1e-3 - excess_v - ripple_v), stop_s=LATCHED_STOP_S)
    record = synthetic.record(tmp_path)
    print(f"last vod = {record['vod'][-1]:.6f} V, {abs(record['vod'][-1] - GAIN * 1e-3):.6f} V off 100 x vid")
    if latched:
        figures = chopped.gain(record, RELEASE_S, GAIN_STOP_S)
        show(figures)
        assert figures["latched"] == 1
    else:
        assert "not latched" in refused(chopped.gain, record, RELEASE_S, GAIN_STOP_S)


@pytest.mark.parametrize("error_v, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_gain_level_tolerance(tmp_path, error_v, passes):
    synthetic = gain_synthetic(gain_outputs((100.05, 99.0, 100.2)))
    synthetic.vid = [(when, value + error_v if 113.7e-6 < when < 188.7e-6 else value) for when, value in VID_POINTS]
    record = synthetic.record(tmp_path)
    print(f"+1 mV level {1e6 * error_v:.1f} uV off")
    if passes:
        show(chopped.gain(record, RELEASE_S, GAIN_STOP_S))
    else:
        assert "input level" in refused(chopped.gain, record, RELEASE_S, GAIN_STOP_S)


def test_gain_levels_out_of_order(tmp_path):
    synthetic = gain_synthetic(gain_outputs((100.05, 99.0, 100.2)))
    synthetic.vid = [(when, -value if 188e-6 < when else value) for when, value in VID_POINTS]
    assert "input level" in refused(chopped.gain, synthetic.record(tmp_path), RELEASE_S, GAIN_STOP_S)


# start-up

def trailing_crossing_s(kick_v, stop_s, band_v=0.02, window_s=1e-6):
    """When the 1 us trailing mean of a linear decay from kick_v at RAMP_S to 0 at stop_s falls into the band"""
    slope = kick_v / (stop_s - RAMP_S)
    # Inside the decay the mean is the value half a window back. Past it the window
    # holds a triangle of the decay's tail.
    inside_s = stop_s - band_v / slope + window_s / 2
    if inside_s <= stop_s:
        return inside_s
    return stop_s + window_s - math.sqrt(2 * band_v * window_s / slope)


def last_grid_point_before(when_s):
    return math.ceil(when_s / GRID_S - 1) * GRID_S


def test_startup_differential_settles_last(tmp_path):
    synthetic = startup_synthetic(12.1e-6, 30e-6)
    figures = chopped.startup(synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)
    show(figures)
    common_s = last_grid_point_before(trailing_crossing_s(COMMON_KICK_V, 12.1e-6))
    first_period_end_s = ph1_rises(synthetic.clock_rises)[1]
    print(f"hand: common mode {1e6 * common_s:.4f} us, differential {1e6 * first_period_end_s:.4f} us")
    assert figures["settle_cm_us"] == pytest.approx(1e6 * common_s, abs=1e-6)
    assert figures["settle_dm_us"] == pytest.approx(1e6 * first_period_end_s, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(1e6 * first_period_end_s, abs=1e-6)
    assert figures["final_vod_mv"] == pytest.approx(1e3 * FINAL_V, abs=1e-6)


def test_startup_common_mode_settles_last(tmp_path):
    synthetic = startup_synthetic(45.1e-6, 12e-6)
    figures = chopped.startup(synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)
    show(figures)
    # The differential output is still off between the ramp and the first ph1 rise.
    common_s = last_grid_point_before(trailing_crossing_s(COMMON_KICK_V, 45.1e-6))
    print(f"hand: common mode {1e6 * common_s:.4f} us")
    assert figures["settle_cm_us"] == pytest.approx(1e6 * common_s, abs=1e-6)
    assert figures["settle_dm_us"] == pytest.approx(1e6 * ph1_rises(synthetic.clock_rises)[0], abs=1e-6)
    assert figures["settle_us"] == pytest.approx(1e6 * common_s, abs=1e-6)


def test_startup_edge_kicks_of_the_common_mode(tmp_path):
    # kick the common mode by 26 mV for 4 ns at every CLK rise, which moves no settling time
    synthetic = startup_synthetic(12.1e-6, 30e-6)
    kick_v = 26e-3
    synthetic.common += [[(rise + 8e-9, 0.0), (rise + 10e-9, kick_v), (rise + 12e-9, 0.0)]
                         for rise in synthetic.clock_rises if rise > RAMP_S]
    figures = chopped.startup(synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)
    show(figures)
    common_s = last_grid_point_before(trailing_crossing_s(COMMON_KICK_V, 12.1e-6))
    assert figures["settle_cm_us"] == pytest.approx(1e6 * common_s, abs=1e-6)
    assert figures["cm_spike_mv"] == pytest.approx(1e3 * kick_v, abs=1e-6)


@pytest.mark.parametrize("offset_v, second_out", [(9e-3, False), (11e-3, True), (-11e-3, True)])
def test_startup_differential_band(tmp_path, offset_v, second_out):
    # add an offset over exactly the second ph1 period, against the 10 mV band
    synthetic = startup_synthetic(12.1e-6, 30e-6)
    start_s, stop_s = ph1_rises(synthetic.clock_rises)[1:3]
    synthetic.vod.append([(start_s, 0.0), (start_s + 1e-9, offset_v), (stop_s - 1e-9, offset_v), (stop_s, 0.0)])
    figures = chopped.startup(synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)
    show(figures)
    assert figures["settle_dm_us"] == pytest.approx(1e6 * (stop_s if second_out else start_s), abs=1e-6)


@pytest.mark.parametrize("final_v, passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_startup_final_limit(tmp_path, final_v, passes):
    record = startup_synthetic(12.1e-6, 30e-6, final_v=final_v).record(tmp_path)
    if passes:
        figures = chopped.startup(record, RAMP_S, HOLD_PERIODS)
        show(figures)
        assert figures["final_vod_mv"] == pytest.approx(1e3 * final_v, abs=1e-6)
    else:
        assert "has not started" in refused(chopped.startup, record, RAMP_S, HOLD_PERIODS)


def test_startup_latched_output(tmp_path):
    synthetic = startup_synthetic(12.1e-6, 30e-6, final_v=2.0)
    assert "has not started" in refused(chopped.startup, synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)


def test_startup_record_too_short(tmp_path):
    # settle at the end of the second period, one period before the end of the last
    synthetic = startup_synthetic(12.1e-6, 50e-6, stop_s=SHORT_STARTUP_STOP_S)
    assert "too short" in refused(chopped.startup, synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)


def test_startup_too_few_periods(tmp_path):
    synthetic = startup_synthetic(12.1e-6, 30e-6, stop_s=60e-6)
    assert "whole chopping periods" in refused(chopped.startup, synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)


def test_startup_holds_two_whole_periods(tmp_path):
    clock = rises(SHORT_STARTUP_STOP_S)
    toggles = divider(clock)
    last_rise_s = ph1_rises(clock)[-1]
    for line in ("ph1", "ph1b"):
        toggles[line] = [when - 1e-9 if abs(when - last_rise_s) < 1e-12 else when for when in toggles[line]]
    # the differential output settles before the first ph1 rise, so the mean before it is the last one out
    synthetic = startup_synthetic(12.1e-6, 13e-6, stop_s=SHORT_STARTUP_STOP_S, clock_rises=clock, toggles=toggles)
    figures = chopped.startup(synthetic.record(tmp_path), RAMP_S, HOLD_PERIODS)
    show(figures)
    assert figures["settle_us"] == pytest.approx(1e6 * ph1_rises(clock)[0], abs=1e-6)


# duty

def on_time_s(delay_s):
    return CLK_PERIOD_S - delay_s + FALL_DELAY_S


@pytest.mark.parametrize("ph1_delay_s", [44e-9, 60e-9, 192.086e-9])
def test_duty_by_hand(tmp_path, ph1_delay_s):
    ph2_delay_s = 52e-9
    figures = chopped.duty(duty_synthetic(ph1_delay_s, ph2_delay_s, 5e-6).record(tmp_path), RELEASE_S)
    show(figures)
    ph1_s, ph2_s = on_time_s(ph1_delay_s), on_time_s(ph2_delay_s)
    hand = ph1_s / (ph1_s + ph2_s)
    print(f"hand duty = {hand:.9f}, |2D - 1| = {abs(2 * hand - 1):.6g}")
    assert figures["ph1_on_us"] == pytest.approx(1e6 * ph1_s, abs=1e-6)
    assert figures["ph2_on_us"] == pytest.approx(1e6 * ph2_s, abs=1e-6)
    assert figures["duty"] == pytest.approx(hand, abs=1e-9)
    assert figures["duty_error"] == pytest.approx(abs(2 * hand - 1), abs=1e-9)


@pytest.mark.parametrize("worse", ["40", "60"])
def test_duties_pick_the_worse(tmp_path, worse):
    delays = {"40": (44e-9, 60e-9), "60": (44e-9, 52e-9)}
    if worse == "60":
        delays = {"40": delays["60"], "60": delays["40"]}
    records = {label: duty_synthetic(*delays[label], clk_high_s).record(tmp_path, f"duty{label}.txt")
               for label, clk_high_s in (("40", 5e-6), ("60", 7.5e-6))}
    figures = chopped.duties(records, RELEASE_S)
    show(figures)
    errors = {}
    for label, (ph1_delay_s, ph2_delay_s) in delays.items():
        ph1_s, ph2_s = on_time_s(ph1_delay_s), on_time_s(ph2_delay_s)
        errors[label] = abs(ph1_s - ph2_s) / (ph1_s + ph2_s)
        assert figures[f"duty_error_{label}"] == pytest.approx(errors[label], abs=1e-9)
    assert errors[worse] > errors["60" if worse == "40" else "40"]
    assert figures["duty_error"] == pytest.approx(errors[worse], abs=1e-9)


# command line

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def figure_lines(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"line not of the form 'name = value': {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def test_main_prints_figures(tmp_path):
    synthetic = offset_synthetic()
    synthetic.write(tmp_path, "offset.txt")
    result = run_script(tmp_path, "offset", "offset.txt", "0.51e-6")
    assert result.returncode == 0 and not result.stderr
    figures = figure_lines(result.stdout)
    assert set(figures) == {"out_cm_mv", "ripple_mv", "cm1_v", "vos_uv", "window_us", "phase_edges",
                            "edge_error_pct"}
    assert figures["vos_uv"] == pytest.approx(offset_by_hand_uv(ph1_rises(synthetic.clock_rises)[-2]), abs=1e-6)


def test_main_gain_and_startup(tmp_path):
    gain_synthetic(gain_outputs((100.05, 99.0, 100.2))).write(tmp_path, "gain.txt")
    phase1_startup_synthetic(12.1e-6, 30e-6).write(tmp_path, "startup_phase1.txt")
    startup_synthetic(12.1e-6, 55e-6).write(tmp_path, "startup_phase2.txt")
    result = run_script(tmp_path, "gain", "gain.txt", "0.51e-6", "338.7e-6")
    assert result.returncode == 0
    assert figure_lines(result.stdout)["gain_lin"] == pytest.approx(100.05, rel=1e-6)
    result = run_script(tmp_path, "startup", "startup_phase1.txt", "startup_phase2.txt", "10e-6", "2")
    assert result.returncode == 0
    figures = figure_lines(result.stdout)
    assert figures["settle_us"] == figures["settle_us_phase2"] > figures["settle_us_phase1"]


def test_main_duty(tmp_path):
    duty_synthetic(44e-9, 60e-9, 5e-6).write(tmp_path, "duty40.txt")
    duty_synthetic(44e-9, 52e-9, 7.5e-6).write(tmp_path, "duty60.txt")
    result = run_script(tmp_path, "duty", "duty40.txt", "duty60.txt", "0.51e-6")
    assert result.returncode == 0
    figures = figure_lines(result.stdout)
    assert {"duty_40", "duty_60", "duty_error_40", "duty_error_60", "duty_error"} <= set(figures)
    assert figures["duty_error"] == figures["duty_error_40"] > figures["duty_error_60"]


@pytest.mark.parametrize("case", ["refused_record", "missing_record"])
def test_main_refusal_line(tmp_path, case):
    if case == "refused_record":
        offset_synthetic(common_v=0.101).write(tmp_path, "offset.txt")
    result = run_script(tmp_path, "offset", "offset.txt", "0.51e-6")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("offset refused: "), lines
    assert not any(FIGURE_LINE.match(line) for line in lines)


@pytest.mark.parametrize("arguments", [["noise", "offset.txt", "0.51e-6"], ["offset"], [],
                                       ["startup", "10e-6", "2"]])
def test_main_usage(tmp_path, arguments):
    offset_synthetic().write(tmp_path, "offset.txt")
    result = run_script(tmp_path, *arguments)
    assert result.returncode == 2
    assert not result.stdout
    assert "usage" in result.stderr


@pytest.mark.parametrize("arguments", [["offset", "offset.txt", "soon"], ["offset", "offset.txt"]])
def test_main_bad_arguments_fail(tmp_path, arguments):
    offset_synthetic().write(tmp_path, "offset.txt")
    result = run_script(tmp_path, *arguments)
    assert result.returncode != 0
    assert not any(FIGURE_LINE.match(line) for line in result.stdout.splitlines())


# start-up from both power-up phases

@pytest.mark.parametrize("later", ["phase1", "phase2"])
def test_startups_take_the_later_phase(tmp_path, later):
    settle_s = {"phase1": 30e-6, "phase2": 30e-6, later: 55e-6}
    records = {"phase1": phase1_startup_synthetic(12.1e-6, settle_s["phase1"]).record(tmp_path, "phase1.txt"),
               "phase2": startup_synthetic(12.1e-6, settle_s["phase2"]).record(tmp_path, "phase2.txt")}
    figures = chopped.startups(records, RAMP_S, HOLD_PERIODS)
    show(figures)
    earlier = "phase2" if later == "phase1" else "phase1"
    assert figures["settle_us"] == figures[f"settle_us_{later}"] > figures[f"settle_us_{earlier}"]


def test_startups_refuse_the_wrong_power_up_phase(tmp_path):
    # the same phase-2 record under both labels
    record = startup_synthetic(12.1e-6, 30e-6).record(tmp_path)
    assert "did not power up in phase 1" in refused(chopped.startups, {"phase1": record, "phase2": record},
                                                    RAMP_S, HOLD_PERIODS)


@pytest.mark.parametrize("fraction, passes", [(0.09, True), (0.11, False)])
def test_startups_power_up_level(tmp_path, fraction, passes):
    # ph2 of the phase-1 run lifted off its low rail around the end of the ramp
    synthetic = phase1_startup_synthetic(12.1e-6, 30e-6)
    lift_v = fraction * VDD_V
    synthetic.added["ph2"] = [[(RAMP_S - 0.5e-6, 0.0), (RAMP_S - 0.1e-6, lift_v), (RAMP_S + 0.1e-6, lift_v),
                               (RAMP_S + 0.5e-6, 0.0)]]
    records = {"phase1": synthetic.record(tmp_path, "phase1.txt"),
               "phase2": startup_synthetic(12.1e-6, 30e-6).record(tmp_path, "phase2.txt")}
    print(f"ph2 at {lift_v:.3f} V at the end of the ramp")
    if passes:
        show(chopped.startups(records, RAMP_S, HOLD_PERIODS))
    else:
        assert "ph2 is" in refused(chopped.startups, records, RAMP_S, HOLD_PERIODS)


@pytest.mark.parametrize("labels", [("phase1",), ("phase2",), ("phase1", "phase2", "phase3")])
def test_startups_need_one_record_per_phase(tmp_path, labels):
    record = startup_synthetic(12.1e-6, 30e-6).record(tmp_path)
    assert "needs one for each" in refused(chopped.startups, dict.fromkeys(labels, record), RAMP_S, HOLD_PERIODS)
