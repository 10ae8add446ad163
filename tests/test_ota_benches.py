"""Bench checks on the transistor-level chopamp"""

import math
import re
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from pirto.kit import KitError, corner_models
from pirto.netlist import render_chopamp, render_ota, render_rfb
from pirto.opamp import operating_point
from pirto.sizing import load_sizing
from pirto.switch_noise import HEADER, format_row, locked_corners, screen, switch_sizes
from tests.bench_decks import ROOT, BenchError, assemble, bench_text, run_deck
from tests.kit_spice import LIBRARY

CASES = ROOT / "tests/cases"
SIZING = ROOT / "designs/chopamp/sizing.toml"
LIMITS = ROOT / "signoff/chopamp.limits.toml"
PROJECT = ROOT / "signoff/chopamp.toml"
WORKERS = 3
THREADS = 16

# second-method tolerances, well inside the 6 dB of a factor of 2 and the 180 deg of a flipped sign
CROSSING_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 2.0
A0_TOLERANCE_DB = 1.0
# phase window in which stb takes the sign of the loop gain at 1 Hz as right
A0_PHASE_WINDOW_DEG = (-175.0, 45.0)

# Hand sum of the designed branch currents from VDD, ladder excluded, at 5 uA a unit:
# reference 2 x 10, cascode bias 2 x 5, class-AB stacks 2 x 5, stage-1 tail 20,
# stage-1 CMFB tails 2 x 5, fold sources 2 x 15, fold CMFB parts 2 x 5,
# output CMFB tail 10, class-AB outputs 2 x 8 x 5.
UNIT_UA = 5.0
HAND_SUM_UA = 200.0
# the operating point of pirto/opamp.py carries the output current of finding F3
PREDICTION_TOLERANCE = 0.05
SUPPLY_TOLERANCE = 0.15

SWITCH_CURRENT_A = 20e-6
GUESS_CORNER = "tt"
NODES_FILE = "switch_bias_nodes.txt"
RAIL_FIGURE = "op.phase_rail_mv"
RAIL_ROW = "phase_lines_op"
PHASE_LINE_TOLERANCE_V = 0.05
OUTPUT_TOLERANCE_V = 0.1

STB_CORNERS = ("tt",)
HOLD_CORNERS = ("tt", "ff_hot")


# corners and models

def corner_table():
    document = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in document.get("corner", [])}


def model_lines(corner):
    # the .lib section of the process with the corner's resistors and capacitors, as signoff writes its header
    res = corner.get("res", "nom")
    if corner.get("cap", "nom") != res:
        raise BenchError(f"corner {corner.get('name')}: the kit moves res and cap together")
    try:
        return corner_models(corner["process"], res)
    except KitError as error:
        raise BenchError(str(error)) from None


def deck(text, cells, corner, params=None):
    assembled = assemble(text, cells, corner["process"], corner["temp"], corner["vdd"], params, start_points=True)
    line = f".lib {LIBRARY} {corner['process']}"
    assert assembled.count(line) == 1, f"no model line {line} in the assembled deck"
    return assembled.replace(line, model_lines(corner))


# cells

@dataclass(frozen=True)
class Cells:
    ota: str
    network: str
    top: str
    ladder: str


def ladder_replica(ota_text, ladder):
    lines = re.findall(r"^XRL[TMB](?:_\d+)? .*$", ota_text, re.M)
    units = ladder.top + ladder.middle + ladder.bottom
    assert len(lines) == units, f"{len(lines)} ladder units in chopamp_ota, the sizing gives {units}"
    return "\n".join([".subckt ladder_replica VDD VSS", *lines, ".ends ladder_replica"])


def render_cells():
    sizing = load_sizing(SIZING)
    ota = render_ota(sizing)
    return Cells(ota, render_rfb(sizing), render_chopamp(sizing), ladder_replica(ota, sizing.ota.ladder))


def nodeset_lines(path, scale):
    # initial guess from another corner, every node scaled with VDD
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            raise BenchError(f"{path}: unparsed line {line!r}") from None
        if "#" not in match[1]:
            lines.append(f".nodeset v({match[1]})={value * scale:.6g}")
    if not lines:
        raise BenchError(f"{path}: no node voltages")
    return "\n".join(lines)


# planted bug

def hold_low_bench():
    title, body = bench_text("op").split("\n", 1)
    target = "VHOLD HOLD 0 {vdd}"
    assert body.count(target) == 1, f"no single '{target}' in benches/op.sp"
    body = body.replace(target, "* Deliberate test bug: HOLD at 0 V, the divider is not held.\nVHOLD HOLD 0 0")
    return (f"{title} (deliberate test bug: HOLD at 0 V)\n"
            f"* Deliberate test bug, applied by tests/test_ota_benches.py to a copy of benches/op.sp.\n{body}")


# runs, at most WORKERS ngspice processes at a time

@dataclass(frozen=True)
class Result:
    bench: str
    corner: str
    seconds: float
    figures: dict
    folder: Path

    def line(self):
        return f"{self.bench} at {self.corner} ({self.seconds:.1f} s)"


class Runs:
    def __init__(self, folder):
        self.folder = folder
        self.slots = threading.Semaphore(WORKERS)
        self.pool = ThreadPoolExecutor(max_workers=THREADS)
        self.started = {}

    def ngspice(self, name, bench, text, cells, corner_name, params=None):
        corner = corner_table()[corner_name]
        folder = self.folder / name
        with self.slots:
            start = time.perf_counter()
            run = run_deck(deck(text, cells, corner, params), folder, f"{bench}.sp")
            seconds = time.perf_counter() - start
        return Result(bench, corner_name, seconds, run.figures, folder)

    def void_or(self, *arguments, **keywords):
        # a void run is a result of its own here, because the planted bug may void it
        try:
            return self.ngspice(*arguments, **keywords)
        except BenchError as error:
            return error

    def all_slots(self, action):
        # screen starts its own ngspice runs, up to WORKERS at once
        for _ in range(WORKERS):
            self.slots.acquire()
        try:
            return action()
        finally:
            for _ in range(WORKERS):
                self.slots.release()

    def start(self, name, job):
        self.started[name] = self.pool.submit(job)

    def result(self, name):
        return self.started[name].result()

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def stb_chain(runs, cells, corner):
    loop = runs.ngspice(f"stb_{corner}", "stb", bench_text("stb"), (cells.ota,), corner)
    ugf_hz = loop.figures.get("ugf_hz")
    assert ugf_hz, f"stb at {corner} printed no ugf_hz: {sorted(loop.figures)}"
    crossing = runs.ngspice(f"open_loop_{corner}", "open_loop_inductor", (CASES / "open_loop_inductor.sp").read_text(),
                            (cells.ota,), corner, {"probe_hz": ugf_hz})
    return loop, crossing


def stb_app_chain(runs, cells, corner):
    loop = runs.ngspice(f"stb_app_{corner}", "stb_app", bench_text("stb_app"), (cells.ota, cells.network), corner)
    ugf_hz = loop.figures.get("ugf_hz")
    assert ugf_hz, f"stb_app at {corner} printed no ugf_hz: {sorted(loop.figures)}"
    crossing = runs.ngspice(f"open_loop_app_{corner}", "open_loop_app_inductor",
                            (CASES / "open_loop_app_inductor.sp").read_text(), (cells.ota, cells.network), corner,
                            {"probe_hz": ugf_hz})
    return loop, crossing


def bias_op(runs, cells, corner):
    cell_texts = (cells.ota, cells.network, cells.top, cells.ladder)
    if corner != GUESS_CORNER:
        # Start from the tt solution, because the cold corners take about 50 s from zero.
        guess = runs.result(f"bias_{GUESS_CORNER}")
        scale = corner_table()[corner]["vdd"] / corner_table()[GUESS_CORNER]["vdd"]
        cell_texts += (nodeset_lines(guess.folder / NODES_FILE, scale),)
    return runs.ngspice(f"bias_{corner}", "switch_bias_op", (CASES / "switch_bias_op.sp").read_text(),
                        cell_texts, corner)


def screen_job(runs, bias_names, folder):
    biases = {name: runs.result(name) for name in bias_names}
    nodes_v = {result.corner: channel_voltages(result.figures) for result in biases.values()}
    rows = runs.all_slots(lambda: screen(switch_sizes(SIZING), locked_corners(), folder, nodes_v=nodes_v,
                                         currents_a={"demodulator": SWITCH_CURRENT_A, "load": SWITCH_CURRENT_A},
                                         jobs=WORKERS))
    return biases, rows


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cells = render_cells()
    started = Runs(tmp_path_factory.mktemp("ota_benches"))

    # longest chains first
    for corner in STB_CORNERS:
        started.start(f"stb_app_{corner}", lambda corner=corner: stb_app_chain(started, cells, corner))
    started.start(f"bias_{GUESS_CORNER}", lambda: bias_op(started, cells, GUESS_CORNER))
    for corner in STB_CORNERS:
        started.start(f"stb_{corner}", lambda corner=corner: stb_chain(started, cells, corner))
    started.start("op_tt", lambda: started.ngspice("op_tt", "op", bench_text("op"),
                                                   (cells.ota, cells.network, cells.top), "tt"))
    bias_names = [f"bias_{corner.name}" for corner in locked_corners()]
    assert f"bias_{GUESS_CORNER}" in bias_names, f"no corner {GUESS_CORNER} among the locked corners"
    for corner in locked_corners():
        if corner.name != GUESS_CORNER:
            started.start(f"bias_{corner.name}", lambda corner=corner.name: bias_op(started, cells, corner))
    started.start("screen", lambda: screen_job(started, bias_names, started.folder / "screen"))
    for corner in HOLD_CORNERS:
        started.start(f"hold_low_{corner}", lambda corner=corner: started.void_or(
            f"hold_low_{corner}", "op", hold_low_bench(), (cells.ota, cells.network, cells.top), corner))
    for corner in STB_CORNERS:
        started.start(f"open_loop_1hz_{corner}", lambda corner=corner: started.ngspice(
            f"open_loop_1hz_{corner}", "open_loop_inductor", (CASES / "open_loop_inductor.sp").read_text(),
            (cells.ota,), corner, {"probe_hz": 1.0}))
    yield started
    started.close()


@pytest.fixture(scope="module")
def stb_runs(runs):
    return {corner: (*runs.result(f"stb_{corner}"), runs.result(f"open_loop_1hz_{corner}")) for corner in STB_CORNERS}


@pytest.fixture(scope="module")
def stb_app_runs(runs):
    return {corner: runs.result(f"stb_app_{corner}") for corner in STB_CORNERS}


@pytest.fixture(scope="module")
def op_runs(runs):
    return runs.result("op_tt"), runs.result("bias_tt")


@pytest.fixture(scope="module")
def hold_runs(runs):
    return {corner: runs.result(f"hold_low_{corner}") for corner in HOLD_CORNERS}


@pytest.fixture(scope="module")
def screen_runs(runs):
    return runs.result("screen")


# checks

class SupplyMiss(AssertionError):
    pass


def phase_difference_deg(first, second):
    return (first - second + 180) % 360 - 180


@dataclass(frozen=True)
class Pair:
    name: str
    value: float
    expected: float
    tolerance: float
    degrees: bool = False

    @property
    def error(self):
        if self.degrees:
            return phase_difference_deg(self.value, self.expected)
        return self.value - self.expected

    def miss(self):
        if not (math.isfinite(self.value) and math.isfinite(self.expected)):
            return f"{self.name}: {self.value} against {self.expected}, not a number"
        if not abs(self.error) <= self.tolerance:
            return (f"{self.name} = {self.value:.6g}, expected {self.expected:.6g}, "
                    f"off by {self.error:.3g}, tolerance {self.tolerance:g}")
        return None

    def line(self):
        return f"{self.name} = {self.value:.6g}, expected {self.expected:.6g} within {self.tolerance:g}"


def figure(figures, name):
    value = figures.get(name, math.nan)
    return value if isinstance(value, float) else math.nan


def crossing_pairs(loop, crossing):
    # figures of stb or stb_app, and the open-loop gain at their ugf_hz
    ugf_hz = figure(loop, "ugf_hz")
    return [Pair(f"open_loop_db at {ugf_hz:.6g} Hz", figure(crossing, "open_loop_db"), 0.0, CROSSING_TOLERANCE_DB),
            Pair(f"open_loop_deg at {ugf_hz:.6g} Hz", figure(crossing, "open_loop_deg"),
                 figure(loop, "pm_deg") - 180, PHASE_TOLERANCE_DEG, degrees=True)]


def one_hz_pairs(loop, one_hz):
    lag_deg, lead_deg = A0_PHASE_WINDOW_DEG
    return [Pair("open_loop_db at 1 Hz", figure(one_hz, "open_loop_db"), figure(loop, "a0_db"), A0_TOLERANCE_DB),
            Pair("open_loop_deg at 1 Hz", figure(one_hz, "open_loop_deg"), (lag_deg + lead_deg) / 2,
                 (lead_deg - lag_deg) / 2, degrees=True)]


def check_pairs(corner, pairs):
    for pair in pairs:
        print(f"  corner {corner}: {pair.line()}")
    misses = [miss for miss in (pair.miss() for pair in pairs) if miss]
    assert not misses, f"corner {corner}: " + "; ".join(misses)


def designed_branches_ua(sizing):
    currents, devices = sizing.ota.currents, sizing.ota.devices
    return {
        "reference, IBIAS diode and vbp branch": 2 * currents["reference"] * UNIT_UA,
        "cascode bias generators": 2 * currents["cascode_bias"] * UNIT_UA,
        "class-AB gate stacks": 2 * currents["class_ab"] * UNIT_UA,
        "stage-1 tail": currents["tail"] * UNIT_UA,
        "stage-1 CMFB tails": 2 * currents["cm1_tail"] * UNIT_UA,
        # the fold sources also carry tail2 and the sinks
        "fold sources": 2 * currents["fold"] * UNIT_UA,
        "fold CMFB parts": 2 * devices["cmfb_load"].count * UNIT_UA,
        "output CMFB tail": currents["cmfb_tail"] * UNIT_UA,
        "class-AB outputs": 2 * devices["out_n"].count * currents["class_ab"] * UNIT_UA,
    }


def supply_miss(idd_ua, hand_ua):
    if not (math.isfinite(idd_ua) and math.isfinite(hand_ua) and hand_ua > 0):
        return f"idd_ua = {idd_ua}, hand sum {hand_ua}, not a number"
    ratio = idd_ua / hand_ua - 1
    if not abs(ratio) <= SUPPLY_TOLERANCE:
        return (f"idd_ua = {idd_ua:.2f}, hand sum {hand_ua:.2f}, off by {100 * ratio:.1f} %, "
                f"limit {100 * SUPPLY_TOLERANCE:g} %")
    return None


def project_limit(row_name):
    rows = [row for row in tomllib.loads(PROJECT.read_text()).get("spec", []) if row.get("name") == row_name]
    assert len(rows) == 1, f"{PROJECT.name}: expected one row {row_name}, found {len(rows)}"
    assert rows[0].get("figure") == RAIL_FIGURE, f"row {row_name} reads {rows[0].get('figure')}, not {RAIL_FIGURE}"
    return float(rows[0]["max"])


def row_failure(result, name, limit_max):
    """Reason why the row fails, or None where it passes"""
    if isinstance(result, Exception):
        return f"run void ({str(result).splitlines()[0]})"
    value = result.get(name)
    if value is None:
        return f"no {name} printed"
    if not value <= limit_max:
        return f"{name} = {value:.6g}, limit {limit_max:g}"
    return None


def supply_limit_ua():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("figure") == "op.idd_ua"]
    assert len(rows) == 1 and "max" in rows[0], f"{LIMITS.name}: expected one op.idd_ua row with a max"
    return float(rows[0]["max"])


def bias_misses(figures, vdd_v, supply_max_ua):
    """Reasons why a bias op is no usable operating point in phase 1"""
    misses = []
    checks = (("ph1_v", vdd_v, PHASE_LINE_TOLERANCE_V), ("ph2_v", 0.0, PHASE_LINE_TOLERANCE_V),
              ("voutp_v", vdd_v / 2, OUTPUT_TOLERANCE_V), ("voutm_v", vdd_v / 2, OUTPUT_TOLERANCE_V))
    for name, expected, tolerance in checks:
        value = figure(figures, name)
        if not abs(value - expected) <= tolerance:
            misses.append(f"{name} = {value:.4g}, expected {expected:.4g} within {tolerance:g}")
    idd_ua = figure(figures, "idd_ua")
    if not 0 < idd_ua <= supply_max_ua:
        misses.append(f"idd_ua = {idd_ua:.6g}, expected above 0 and at most {supply_max_ua:g}")
    return misses


def channel_voltages(figures):
    names = ("d1a_v", "s2a_v", "d4a_v", "s3a_v")
    missing = [name for name in names if not math.isfinite(figure(figures, name))]
    assert not missing, f"bias op printed no {', '.join(missing)}: {sorted(figures)}"
    return {"demodulator": (figures["d1a_v"] + figures["s2a_v"]) / 2,
            "load": (figures["d4a_v"] + figures["s3a_v"]) / 2}


# stb against the inductor break

@pytest.mark.parametrize("corner", STB_CORNERS)
def test_stb_against_inductor_break(stb_runs, corner):
    loop, crossing, one_hz = stb_runs[corner]
    print(f"\n{loop.line()}: " + ", ".join(f"{name} = {value:.6g}" for name, value in loop.figures.items()
                                         if not name.endswith("_v")))
    print(f"{crossing.line()}, {one_hz.line()}")
    check_pairs(corner, crossing_pairs(loop.figures, crossing.figures) + one_hz_pairs(loop.figures, one_hz.figures))


# stb_app against the inductor break

@pytest.mark.parametrize("corner", STB_CORNERS)
def test_stb_app_against_inductor_break(stb_app_runs, corner):
    # The inductors leave out the network load on the opamp outputs and the
    # opamp output impedance in front of the network.
    loop, crossing = stb_app_runs[corner]
    print(f"\n{loop.line()}: pm_deg = {figure(loop.figures, 'pm_deg'):.6g}, "
          f"ugf_hz = {figure(loop.figures, 'ugf_hz'):.6g}; {crossing.line()}")
    check_pairs(corner, crossing_pairs(loop.figures, crossing.figures))


def test_second_method_checks_catch_gain_sign_and_missing():
    loop = {"a0_db": 132.0, "ugf_hz": 4.4e6, "pm_deg": 69.0}
    crossing = {"open_loop_db": 0.0, "open_loop_deg": -111.0}
    one_hz = {"open_loop_db": 132.0, "open_loop_deg": -89.98}

    def misses(crossing, one_hz, loop=loop):
        return [pair.name for pair in crossing_pairs(loop, crossing) + one_hz_pairs(loop, one_hz) if pair.miss()]

    assert misses(crossing, one_hz) == []

    # factor 2, flipped sign
    doubled_db = 20 * math.log10(2)
    assert misses(dict(crossing, open_loop_db=doubled_db), one_hz) == ["open_loop_db at 4.4e+06 Hz"]
    assert misses(crossing, dict(one_hz, open_loop_db=132.0 - doubled_db)) == ["open_loop_db at 1 Hz"]
    assert misses(dict(crossing, open_loop_deg=69.0), one_hz) == ["open_loop_deg at 4.4e+06 Hz"]
    assert misses(crossing, dict(one_hz, open_loop_deg=90.02)) == ["open_loop_deg at 1 Hz"]

    # just past each tolerance, both ways
    for sign in (1, -1):
        assert misses(dict(crossing, open_loop_db=sign * 0.51), one_hz) == ["open_loop_db at 4.4e+06 Hz"]
        assert misses(dict(crossing, open_loop_db=sign * 0.49), one_hz) == []
        assert misses(dict(crossing, open_loop_deg=-111.0 + sign * 2.01), one_hz) == ["open_loop_deg at 4.4e+06 Hz"]
        assert misses(dict(crossing, open_loop_deg=-111.0 + sign * 1.99), one_hz) == []
        assert misses(crossing, dict(one_hz, open_loop_db=132.0 + sign * 1.01)) == ["open_loop_db at 1 Hz"]
    for edge_deg in A0_PHASE_WINDOW_DEG:
        inside = edge_deg + (0.01 if edge_deg < 0 else -0.01)
        outside = edge_deg - (0.01 if edge_deg < 0 else -0.01)
        assert misses(crossing, dict(one_hz, open_loop_deg=inside)) == []
        assert misses(crossing, dict(one_hz, open_loop_deg=outside)) == ["open_loop_deg at 1 Hz"]

    # the phase wraps at 180 deg
    assert misses(dict(crossing, open_loop_deg=179.5), one_hz, dict(loop, pm_deg=-1.0)) == []

    # missing and garbled figures
    assert misses({"open_loop_db": 0.0}, one_hz) == ["open_loop_deg at 4.4e+06 Hz"]
    assert misses(crossing, dict(one_hz, open_loop_db=math.nan)) == ["open_loop_db at 1 Hz"]
    assert len(misses(crossing, one_hz, {"ugf_hz": 4.4e6})) == 2
    assert misses(dict(crossing, open_loop_db="0.0"), one_hz) == ["open_loop_db at 4.4e+06 Hz"]


# op against the hand sum

def test_hand_sum_of_the_sizing():
    branches = designed_branches_ua(load_sizing(SIZING))
    for name, current in branches.items():
        print(f"  {name}: {current:g} uA")
    total_ua = sum(branches.values())
    assert total_ua == HAND_SUM_UA, f"designed branches sum to {total_ua} uA, not {HAND_SUM_UA}"


@pytest.mark.xfail(strict=True, raises=SupplyMiss,
                   reason="each class-AB output unit carries about 7 uA at tt against the 5 uA of its "
                          "replica, so idd reads 233.8 uA against a hand sum of 201.3 uA, 16.2 % over")
def test_op_supply_against_hand_sum(op_runs):
    op, bias = op_runs
    for result, name in ((op, "idd_ua"), (bias, "ladder_ua"), (bias, "out_n_unit_ua")):
        assert math.isfinite(figure(result.figures, name)), f"{result.line()} printed no {name}"
    misses = bias_misses(bias.figures, corner_table()["tt"]["vdd"], supply_limit_ua())
    assert not misses, f"{bias.line()}: " + "; ".join(misses)
    branches = designed_branches_ua(load_sizing(SIZING))
    ladder_ua = bias.figures["ladder_ua"]
    hand_ua = sum(branches.values()) + ladder_ua
    output_ua = branches["class-AB outputs"] / (2 * load_sizing(SIZING).ota.devices["out_n"].count)
    print(f"\n{op.line()}, ladder from {bias.line()}")
    print(f"  designed branches: {sum(branches.values()):g} uA")
    print(f"  ladder, VDD over the netlisted string: {ladder_ua:.3f} uA")
    print(f"  one class-AB output unit: {bias.figures['out_n_unit_ua']:.3f} uA, designed {output_ua:g} uA")
    print(f"corner tt: idd_ua = {op.figures['idd_ua']:.2f}, hand sum {hand_ua:.2f} uA")
    miss = supply_miss(op.figures["idd_ua"], hand_ua)
    if miss:
        raise SupplyMiss(miss)


def test_op_supply_against_prediction(op_runs):
    op, _ = op_runs
    corner = next(corner for corner in locked_corners() if corner.name == "tt")
    predicted_ua = operating_point(load_sizing(SIZING), corner).supply_a * 1e6
    measured_ua = figure(op.figures, "idd_ua")
    ratio = predicted_ua / measured_ua
    print(f"\ncorner tt: idd_ua = {measured_ua:.2f}, predicted {predicted_ua:.2f} uA, "
          f"ratio {ratio:.3f}")
    assert abs(ratio - 1) <= PREDICTION_TOLERANCE, \
        f"predicted supply {predicted_ua:.1f} uA is {ratio:.3f} of {measured_ua:.1f} uA"


def test_op_phase_lines_without_the_bug(op_runs):
    op, _ = op_runs
    limit_max = project_limit(RAIL_ROW)
    print(f"\n{op.line()}: phase_rail_mv = {figure(op.figures, 'phase_rail_mv'):.3g}, limit {limit_max:g}")
    failure = row_failure(op.figures, "phase_rail_mv", limit_max)
    assert failure is None, f"corner tt: {failure}"


def test_supply_check_limits():
    assert supply_miss(220.0, 220.0) is None
    for sign in (1, -1):
        assert supply_miss(220.0 * (1 + sign * 0.151), 220.0)
        assert supply_miss(220.0 * (1 + sign * 0.149), 220.0) is None
    assert supply_miss(math.nan, 220.0)
    assert supply_miss(254.7, math.nan)


# HOLD low, a deliberate test bug

def test_hold_low_bench_is_marked():
    text = hold_low_bench()
    assert text.splitlines()[0].endswith("(deliberate test bug: HOLD at 0 V)")
    assert "Deliberate test bug" in text.splitlines()[1]
    assert "VHOLD HOLD 0 0" in text and "VHOLD HOLD 0 {vdd}" not in text


# Listed miss: started at the tt solution, the op with HOLD low lands at tt
# in the phase that PHASE selects, in both phases, so the phase-line row
# passes. A static op cannot tell a held divider from a free one whose
# latches settle the right way; at ff_hot it lands in phase 2 twice.
HOLD_CASES = [pytest.param("tt", marks=pytest.mark.xfail(
    strict=True, reason="from the tt start point the op with HOLD low lands in the selected phase at tt")),
    pytest.param("ff_hot")]
assert [case.values[0] for case in HOLD_CASES] == list(HOLD_CORNERS)


@pytest.mark.parametrize("corner", HOLD_CASES)
def test_hold_low_fails_the_phase_line_row(hold_runs, corner):
    result = hold_runs[corner]
    limit_max = project_limit(RAIL_ROW)
    if isinstance(result, Exception):
        failure = row_failure(result, "phase_rail_mv", limit_max)
    else:
        levels = ", ".join(f"{name} = {value:.4g}" for name, value in result.figures.items() if name.startswith("ph"))
        print(f"\n{result.line()}, HOLD at 0 V: {levels}")
        failure = row_failure(result.figures, "phase_rail_mv", limit_max)
    print(f"corner {corner}: row {RAIL_ROW} fails: {failure}")
    assert failure, f"corner {corner}: phase_rail_mv = {result.figures['phase_rail_mv']:.3g} with HOLD low, " \
                    f"limit {limit_max:g}, so the row passes"


def test_row_failure_limits():
    limit_max = 50.0
    assert row_failure({"phase_rail_mv": 49.99}, "phase_rail_mv", limit_max) is None
    assert row_failure({"phase_rail_mv": 50.01}, "phase_rail_mv", limit_max)
    assert row_failure({}, "phase_rail_mv", limit_max)
    assert row_failure({"phase_rail_mv": math.nan}, "phase_rail_mv", limit_max)
    assert row_failure(BenchError("op.sp: ngspice reported errors"), "phase_rail_mv", limit_max)


# switch noise at the real biases

def test_switch_screen_at_real_biases(screen_runs):
    biases, rows = screen_runs
    print()
    for result in biases.values():
        channels = channel_voltages(result.figures)
        print(f"{result.line()}: d1a {result.figures['d1a_v']:.4f} V, s2a {result.figures['s2a_v']:.4f} V, "
              f"d4a {result.figures['d4a_v']:.4f} V, s3a {result.figures['s3a_v']:.4f} V, "
              f"demodulator {channels['demodulator']:.4f} V, load {channels['load']:.4f} V")
    print(HEADER)
    for row in rows:
        print(format_row(row))

    # every bias op must be a true operating point in phase 1, or side a reads the other switch
    for result in biases.values():
        misses = bias_misses(result.figures, corner_table()[result.corner]["vdd"], supply_limit_ua())
        assert not misses, f"corner {result.corner}: " + "; ".join(misses)

    assert {row.corner for row in rows} == {result.corner for result in biases.values()}
    failed = [f"{row.role} {row.corner}: {row.verdict}" for row in rows if row.failed]
    assert not failed, "; ".join(failed)


def test_bias_checks_catch_a_false_point():
    sane = {"ph1_v": 3.3, "ph2_v": 1.8e-9, "voutp_v": 1.649, "voutm_v": 1.651, "idd_ua": 254.7}
    assert bias_misses(sane, 3.3, 400.0) == []

    # the false point found at tt from zero, and the wrong phase
    false_point = dict(sane, voutp_v=-0.822, voutm_v=3.2999, idd_ua=-16299.4)
    assert len(bias_misses(false_point, 3.3, 400.0)) == 3
    assert len(bias_misses(dict(sane, ph1_v=1.8e-9, ph2_v=3.3), 3.3, 400.0)) == 2

    # just past each limit, both ways
    for sign in (1, -1):
        assert len(bias_misses(dict(sane, voutp_v=1.65 + sign * 0.101), 3.3, 400.0)) == 1
        assert bias_misses(dict(sane, voutp_v=1.65 + sign * 0.099), 3.3, 400.0) == []
        assert len(bias_misses(dict(sane, ph1_v=3.3 + sign * 0.051), 3.3, 400.0)) == 1
    assert len(bias_misses(dict(sane, idd_ua=400.01), 3.3, 400.0)) == 1
    assert len(bias_misses(dict(sane, idd_ua=0.0), 3.3, 400.0)) == 1

    # missing and not a number
    assert len(bias_misses({key: value for key, value in sane.items() if key != "idd_ua"}, 3.3, 400.0)) == 1
    assert len(bias_misses(dict(sane, voutm_v=math.nan), 3.3, 400.0)) == 1


def test_model_lines_follow_the_corner():
    corners = corner_table()
    hot = model_lines(corners["ss_hot"])
    assert "parameters_fet_ss.spice" in hot and "parameters_res_low.spice" in hot
    assert "res_low__cap_low.spice" in hot and "res_nom" not in hot and "cap_nom" not in hot
    assert "res_typical__cap_typical.spice" in model_lines(corners["tt"])
    with pytest.raises(BenchError, match="no .lib xx"):
        model_lines({"process": "xx"})
    with pytest.raises(BenchError, match="together"):
        model_lines(dict(corners["tt"], res="low"))


def test_nodeset_lines_scale_and_refuse_garbled(tmp_path):
    path = tmp_path / NODES_FILE
    path.write_text("vdd = 3.300000e+00\nvdd#branch = -2.5e-04\nxdut.xota.d1a = 1.0\n")
    assert nodeset_lines(path, 3.0 / 3.3).splitlines() == [".nodeset v(vdd)=3", ".nodeset v(xdut.xota.d1a)=0.909091"]
    for text in ("vdd = 3.3x\n", "vdd 3.3\n", "", "vdd#branch = 1e-3\n"):
        path.write_text(text)
        with pytest.raises(BenchError):
            nodeset_lines(path, 1.0)


def test_channel_voltages_need_every_node():
    figures = {"d1a_v": 1.08, "s2a_v": 1.11, "d4a_v": 2.82, "s3a_v": 2.78}
    channels = channel_voltages(figures)
    assert channels["demodulator"] == pytest.approx(1.095) and channels["load"] == pytest.approx(2.80)
    for name in figures:
        with pytest.raises(AssertionError, match=name):
            channel_voltages({key: value for key, value in figures.items() if key != name})
    with pytest.raises(AssertionError, match="s3a_v"):
        channel_voltages(dict(figures, s3a_v=math.nan))
