"""Noise bench on the behavioural stand-in"""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from pirto.netlist import render_rfb
from pirto.sizing import load_sizing
from tests import test_benches as standin
from tests.bench_decks import LIBRARY, ROOT, BenchError, assemble, run_deck, standin_bench
from tests.bench_decks import planted_bench as shared_planted_bench

LINEAR_RFB = ROOT / "tests/cases/noise_linear_rfb.sp"
GRID_LINE = "noise v(voutp, voutm) vind lin 40 1k 40k"
PROCESS = "tt"
VDD_V = 3.3
# one ngspice run per core that the test may use
WORKERS = len(os.sched_getaffinity(0))
BOLTZMANN = 1.380649e-23

# Away from 27 C, so that a fixed 300 K in 4kT would show.
HOT_C = 125.0
ROOM_C = 27.0

# R1 and R2 of the kit-free runs, close to the tt values of the network
R1_OHM = 3554.0
R2_OHM = 355400.0

# The stand-in draws no input current, so the linear deck gives 2 x 4kT R1 (1 + R1/R2)
# exactly; 0.25 % catches the R2 term dropped (0.5 %), a factor of 2 and the
# unweighted sum of the units. At 40 kHz the stand-in's own noise is seven times the
# resistor part, and the printed six digits leave about 0.3 %.
ADDED_TOLERANCE_1K = 0.0025
ADDED_TOLERANCE_40K = 0.01
READOUT_TOLERANCE = 1e-4
RESISTANCE_TOLERANCE = 1e-6
# head resistors only; the body noise of R1 alone is over 0.9 of the added part
HEADS_MOST = 0.25

RAIL_LIMIT_MV = 300.0
CM_LIMIT_MV = 100.0
GUARD_STEP_MV = 10.0
CM_STEP_MV = 3.0
GUARD_TOLERANCE_MV = 1.0

SKEW = 0.5
# each guard just inside and just past its limit: run name, figure, aimed level, figures printed
GUARD_CASES = [
    ("rail_inside", "rail_excess_mv", RAIL_LIMIT_MV - GUARD_STEP_MV, True),
    ("rail_past", "rail_excess_mv", RAIL_LIMIT_MV + GUARD_STEP_MV, False),
    ("cm_inside", "out_cm_mv", CM_LIMIT_MV - CM_STEP_MV, True),
    ("cm_past", "out_cm_mv", CM_LIMIT_MV + CM_STEP_MV, False),
]
FREQUENCIES = ("40k", "1k")
PARTS = ("sim", "added")


# decks

def bench_for_standin(text=None):
    return standin_bench("noise", text)


def planted_bench(substitutions, note):
    return shared_planted_bench("noise", substitutions, note, "tests/test_noise_bench.py")


def planted_ota(substitutions, note, by="tests/test_noise_bench.py"):
    text = standin.standin_text()
    title, rest = text.split("\n", 1)
    for old, new in substitutions:
        assert rest.count(old) == 1, f"no single '{old}' in the stand-in"
        rest = rest.replace(old, new)
    return f"{title}\n* Deliberate test bug, applied by {by}: {note}\n{rest}"


def offset_ota(offset_v, by="tests/test_noise_bench.py"):
    return planted_ota([("v(scale,VSS) * v(INP,INM)", f"v(scale,VSS) * (v(INP,INM) + {offset_v:.9g})")],
                       f"input offset of {offset_v * 1e3:.6g} mV", by)


def shifted_ota(shift_v, by="tests/test_noise_bench.py"):
    return planted_ota([("v(smid,VCM)", f"(v(smid,VCM) - {shift_v:.9g})")],
                       f"output CMFB reference shifted by {shift_v * 1e3:.6g} mV", by)


def negative_noise_ota():
    # A noiseless 1 kOhm beside a noisy -2 kOhm leaves 2 kOhm at the stage-1 node,
    # with noise power of negative sign, as a fully-on switch can give.
    return planted_ota([("C1 d1 VSS {stage1_c}\n",
                         "C1 d1 VSS {stage1_c}\nRQUIET d1 VCM 1e3 noisy=0\nRNEGATIVE d1 VCM -2e3\n")],
                       "resistor of negative noise power at the stage-1 node")


def linear_network(noisy):
    text = LINEAR_RFB.read_text()
    assert text.count("noisy=1") == 4, f"{LINEAR_RFB.name}: expected four noisy resistors"
    return text if noisy else text.replace("noisy=1", "noisy=0")


def readout_bench():
    # the bench circuit with one .noise point at each frequency, in both phases
    # A one-point .noise makes no integrated-noise plot, so the spectrum is the
    # current plot and there is no plot to step back over.
    head = bench_for_standin().split(".control", 1)[0]
    lines = [".control"]
    for phase in (1, 2):
        if phase == 2:
            lines.append("alter ephase gain = 1")
        for label, hz in (("1k", 1e3), ("40k", 40e3)):
            lines += [f"noise v(voutp, voutm) vind lin 1 {hz:g} {hz:g}",
                      "let density_nv = 1e9 * inoise_spectrum",
                      f'echo "point_{label}_phase{phase}_nv = $&density_nv"']
    return head + "\n".join(lines + [".endc", ".end", ""])


# runs

@dataclass(frozen=True)
class Case:
    text: str
    cells: tuple
    temp_c: float = ROOM_C
    params: dict = None
    kit: bool = False


def deck_text(case):
    deck = assemble(case.text, case.cells, PROCESS, case.temp_c, VDD_V, case.params)
    if case.kit:
        return deck
    # no kit device in the deck, so the models are left out
    line = f".lib {LIBRARY} {PROCESS}\n"
    assert deck.count(line) == 1, f"no model line {line.strip()} in the assembled deck"
    return deck.replace(line, "")


def standin_cells(ota=None, network=None):
    ota = standin.standin_text() if ota is None else ota
    network = linear_network(True) if network is None else network
    return (ota, network, standin.TOP.read_text())


def kit_free(ota=None, text=None, network=None, temp_c=ROOM_C, r1_ohm=R1_OHM, r2_ohm=R2_OHM):
    return Case(bench_for_standin() if text is None else text, standin_cells(ota, network), temp_c,
                {"r1_ohm": r1_ohm, "r2_ohm": r2_ohm})


def rail_offset_v(excess_mv):
    # each output moves by half of (1 + R2/R1) times the input offset
    return 2 * (VDD_V / 2 + excess_mv / 1e3) / (1 + R2_OHM / R1_OHM)


def independent_cases():
    network = render_rfb(load_sizing(standin.SIZING))
    text = standin.standin_text()
    cases = {
        "kit": Case(bench_for_standin(), standin_cells(network=network), HOT_C, kit=True),
        "phase1_noisier": kit_free(standin.with_params(text, skew=SKEW)),
        "phase2_noisier": kit_free(standin.with_params(text, skew=-SKEW)),
        "negative_noise": kit_free(negative_noise_ota()),
        "missing_point": kit_free(text=planted_bench([(GRID_LINE, GRID_LINE.replace("40k", "39k"))],
                                                     "noise grid from 1 kHz to 39 kHz")),
        "negative_resistance": kit_free(text=planted_bench(
            [("let leg_p = -i(einp)", "let leg_p = i(einp)"), ("let leg_m = -i(einm)", "let leg_m = i(einm)")],
            "input leg currents of the wrong sign")),
    }
    for label, sign in (("inside", -1), ("past", 1)):
        cases[f"rail_{label}"] = kit_free(offset_ota(rail_offset_v(RAIL_LIMIT_MV + sign * GUARD_STEP_MV)))
        cases[f"cm_{label}"] = kit_free(shifted_ota((CM_LIMIT_MV + sign * CM_STEP_MV) / 1e3))
    return cases


def linear_cases(kit_figures):
    # linear resistors of the values that the kit run measured, at its temperature
    values = dict(temp_c=kit_figures["temp_c"], r1_ohm=kit_figures["r1_ohm"], r2_ohm=kit_figures["r2_ohm"])
    return {
        "linear_noisy": kit_free(network=linear_network(True), **values),
        "linear_quiet": kit_free(network=linear_network(False), **values),
        "readout": kit_free(text=readout_bench(), network=linear_network(True), **values),
    }


class Runs:
    def __init__(self, pool, folders):
        self.pool, self.folders, self.started = pool, folders, {}

    def start(self, name, case):
        self.started[name] = self.pool.submit(run_deck, deck_text(case), self.folders.mktemp(name), "noise.sp")

    def __getitem__(self, name):
        return self.started[name].result()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = Runs(pool, tmp_path_factory)
        for name, case in independent_cases().items():
            started.start(name, case)
        for name, case in linear_cases(started["kit"].figures).items():
            started.start(name, case)
        for name in started.started:
            try:
                started[name]
            except BenchError:
                pass
        yield started


# checks

def show(name, figures, keys):
    for key in keys:
        print(f"{name}: {key} = {figures.get(key)}")


def refusals(log):
    return [line for line in log.splitlines() if " not printed: " in line]


def noise_figures(figures):
    return sorted(name for name in figures if name.startswith(("vn_", "r1_", "r2_")))


def resistor_part_nv(noisy, quiet, key):
    return math.sqrt(noisy[key] ** 2 - quiet[key] ** 2)


def test_added_part_against_linear_resistors(runs):
    kit = runs["kit"].figures
    noisy, quiet = runs["linear_noisy"].figures, runs["linear_quiet"].figures
    print()
    show("kit", kit, ("temp_c", "r1_ohm", "r2_ohm", "vn_1k_added_nv", "vn_40k_added_nv"))
    assert kit["temp_c"] == pytest.approx(HOT_C, abs=1e-9), f"temp_c = {kit['temp_c']}, the run is at {HOT_C} C"

    # the resistances that the linear runs read back are the ones that they were given
    for run_name, figures in (("linear_noisy", noisy), ("linear_quiet", quiet)):
        for phase in (1, 2):
            for name in ("r1", "r2"):
                value, given = figures[f"{name}_phase{phase}_ohm"], kit[f"{name}_ohm"]
                print(f"{run_name}: {name}_phase{phase}_ohm = {value:.6g}, given {given:.6g}")
                assert value == pytest.approx(given, rel=RESISTANCE_TOLERANCE), \
                    f"{run_name}: {name}_phase{phase}_ohm = {value}, given {given}"

    unweighted_nv = 1e9 * math.sqrt(2 * 4 * BOLTZMANN * (HOT_C + 273.15) * (kit["r1_ohm"] + kit["r2_ohm"]))
    print(f"unweighted sum of every unit: {unweighted_nv:.2f} nV/rtHz")
    for frequency, tolerance in (("1k", ADDED_TOLERANCE_1K), ("40k", ADDED_TOLERANCE_40K)):
        for phase in (1, 2):
            key = f"vn_{frequency}_sim_phase{phase}_nv"
            linear_nv = resistor_part_nv(noisy, quiet, key)
            added_nv = kit[f"vn_{frequency}_added_phase{phase}_nv"]
            error = added_nv / linear_nv - 1
            print(f"{frequency} phase {phase}: added {added_nv:.4f} nV/rtHz, linear-resistor .noise "
                  f"{linear_nv:.4f} nV/rtHz, off by {100 * error:+.3f} % (limit {100 * tolerance:g} %)")
            assert abs(error) <= tolerance, (f"{frequency} phase {phase}: added {added_nv:.4f} nV/rtHz against "
                                             f"{linear_nv:.4f} from the linear deck, off by {100 * error:.3f} %, "
                                             f"limit {100 * tolerance:g} %")


def test_noise_leaves_out_the_body(runs):
    # What the xhigh_po network adds to .noise over the same stand-in without
    # resistor noise is its head resistors only; if the body were counted, the
    # bench would count it twice.
    kit, quiet = runs["kit"].figures, runs["linear_quiet"].figures
    print()
    for phase in (1, 2):
        key = f"vn_1k_sim_phase{phase}_nv"
        heads_nv = resistor_part_nv(kit, quiet, key)
        added_nv = kit[f"vn_1k_added_phase{phase}_nv"]
        print(f"phase {phase}: xhigh_po network in .noise {heads_nv:.3f} nV/rtHz, added {added_nv:.3f} nV/rtHz")
        assert heads_nv <= HEADS_MOST * added_nv, (f"phase {phase}: the xhigh_po network shows {heads_nv:.3f} nV/rtHz "
                                                   f"in .noise, over {HEADS_MOST} of the added {added_nv:.3f}")


def test_density_read_at_grid_points(runs):
    noisy, points = runs["linear_noisy"].figures, runs["readout"].figures
    print()
    for phase in (1, 2):
        for frequency in ("1k", "40k"):
            value, point = noisy[f"vn_{frequency}_sim_phase{phase}_nv"], points[f"point_{frequency}_phase{phase}_nv"]
            print(f"phase {phase}: vn_{frequency}_sim = {value:.6g}, single-point .noise {point:.6g}")
            assert value == pytest.approx(point, rel=READOUT_TOLERANCE), \
                f"phase {phase} at {frequency}: bench reads {value}, single-point .noise {point}"
    assert points["point_40k_phase1_nv"] > 2 * points["point_1k_phase1_nv"], "the stand-in's spectrum is too flat to show a swapped edge"


@pytest.mark.parametrize("name", ["kit", "linear_noisy"])
def test_parts_add_in_power(runs, name):
    figures = runs[name].figures
    kelvin = figures["temp_c"] + 273.15
    print()
    for phase in (1, 2):
        r1, r2 = figures[f"r1_phase{phase}_ohm"], figures[f"r2_phase{phase}_ohm"]
        hand_nv = 1e9 * math.sqrt(2 * 4 * BOLTZMANN * kelvin * r1 * (1 + r1 / r2))
        for frequency in FREQUENCIES:
            sim = figures[f"vn_{frequency}_sim_phase{phase}_nv"]
            added = figures[f"vn_{frequency}_added_phase{phase}_nv"]
            total = figures[f"vn_{frequency}_phase{phase}_nv"]
            print(f"{name} phase {phase}: vn_{frequency}_nv = {total:.6g} from {sim:.6g} and {added:.6g}, "
                  f"hand added part {hand_nv:.6g}")
            assert added == pytest.approx(hand_nv, rel=READOUT_TOLERANCE), f"added part {added}, hand {hand_nv}"
            assert total == pytest.approx(math.hypot(sim, added), rel=READOUT_TOLERANCE), \
                f"total {total} is not the power sum of {sim} and {added}"


def test_phase_lines(runs):
    figures = runs["linear_noisy"].figures
    expected = {1: {"ph1": VDD_V, "ph1b": 0.0, "ph2": 0.0, "ph2b": VDD_V},
                2: {"ph1": 0.0, "ph1b": VDD_V, "ph2": VDD_V, "ph2b": 0.0}}
    for phase, levels in expected.items():
        for line, level in levels.items():
            value = figures[f"{line}_phase{phase}_v"]
            print(f"phase {phase}: {line} = {value} V, expected {level} V")
            assert value == pytest.approx(level, abs=1e-9), f"{line} in phase {phase} reads {value} V, not {level} V"
    assert figures["phase_rail_mv"] == pytest.approx(0.0, abs=1e-6), f"phase_rail_mv = {figures['phase_rail_mv']}"


@pytest.mark.parametrize("name, noisier", [("phase1_noisier", 1), ("phase2_noisier", 2)])
def test_worse_phase(runs, name, noisier):
    figures = runs[name].figures
    quieter = 3 - noisier
    print()
    for frequency in FREQUENCIES:
        totals = {phase: figures[f"vn_{frequency}_phase{phase}_nv"] for phase in (1, 2)}
        print(f"{name}: vn_{frequency}_nv = {figures[f'vn_{frequency}_nv']}, phases {totals}")
        assert totals[noisier] > totals[quieter] * 1.001, f"{name}: phase {noisier} is not the noisier at {frequency}"
        assert figures[f"vn_{frequency}_nv"] == totals[noisier], \
            f"{name}: vn_{frequency}_nv = {figures[f'vn_{frequency}_nv']}, the worse phase reads {totals[noisier]}"
        for part in PARTS:
            assert figures[f"vn_{frequency}_{part}_nv"] == figures[f"vn_{frequency}_{part}_phase{noisier}_nv"], \
                f"{name}: vn_{frequency}_{part}_nv is not the part of phase {noisier}"
    for resistor in ("r1", "r2"):
        assert figures[f"{resistor}_ohm"] == figures[f"{resistor}_phase{noisier}_ohm"]


@pytest.mark.parametrize("name, reason", [
    ("negative_noise", "which is NaN, zero, negative or not finite"),
    ("missing_point", "no point at 1 kHz or at 40 kHz"),
    ("negative_resistance", "which is not finite and positive"),
])
def test_refused_density(runs, name, reason):
    run = runs[name]
    lines = refusals(run.log)
    print()
    for line in lines:
        print(f"{name}: {line}")
    assert not noise_figures(run.figures), f"{name}: printed {noise_figures(run.figures)}"
    assert sum(reason in line for line in lines) == 2, f"{name}: no reason '{reason}' in both phases"
    if name == "negative_noise":
        # ngspice prints the root of a negative power as -nan
        assert any(re.search(r"reads -?nan V/rtHz", line, re.I) for line in lines), f"{name}: the density is not NaN"


@pytest.mark.parametrize("name, figure, target_mv, prints", GUARD_CASES)
def test_guard(runs, name, figure, target_mv, prints):
    run = runs[name]
    value = run.figures[figure]
    print(f"\n{name}: {figure} = {value}, aimed at {target_mv} mV, vn_40k_nv = {run.figures.get('vn_40k_nv')}")
    for line in refusals(run.log):
        print(f"{name}: {line}")
    assert value == pytest.approx(target_mv, abs=GUARD_TOLERANCE_MV), f"{name}: {figure} = {value}, aimed at {target_mv}"
    assert ("vn_40k_nv" in run.figures) == prints
    assert ("vn_1k_nv" in run.figures) == prints
    if not prints:
        assert not noise_figures(run.figures), f"{name}: printed {noise_figures(run.figures)}"
