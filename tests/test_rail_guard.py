"""Rail guard of the op, stb and stb_app benches on the behavioural stand-in"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from tests import test_benches as standin
from tests import test_noise_bench as noise
from tests.bench_decks import BenchError, run_deck, standin_bench
from tests.bench_decks import planted_bench as shared_planted_bench

VDD_V = noise.VDD_V
INSIDE_MV = noise.RAIL_LIMIT_MV - noise.GUARD_STEP_MV
PAST_MV = noise.RAIL_LIMIT_MV + noise.GUARD_STEP_MV
OTHER_PHASE_MV = 250.0
CM_SHIFT_V = 0.02
LEVEL_TOLERANCE_MV = 1.0
WORKERS = 2

GUARDED = {"op": ("voutp", "voutm", "sump", "summ"),
           "stb": ("outp", "outm", "inp", "inm"),
           "stb_app": ("outp", "outm", "inp", "inm")}
FIGURES = {"op": ("idd_ua", "phase_rail_mv"),
           "stb": ("a0_db", "ugf_hz", "pm_deg", "pm_cm_deg", "pm_cm1_deg", "phase_rail_mv"),
           "stb_app": ("pm_deg", "ugf_hz", "phase_rail_mv")}
NOT_A_NUMBER = "(1e308 * 10 - 1e308 * 10)"


# decks

def planted_bench(name, substitutions, note):
    return shared_planted_bench(name, substitutions, note, "tests/test_rail_guard.py")


def planted_ota(offsets_v, shift_v):
    # The offset of phase 1 and of phase 2, and the output common mode moved by shift_v.
    mean_v = (offsets_v[0] + offsets_v[1]) / 2
    half_v = (offsets_v[1] - offsets_v[0]) / 2
    offset = f"{mean_v:.9g} + {half_v:.9g} * (v(ph2,VSS) - v(ph1,VSS)) / v(VDD,VSS)"
    substitutions = [("v(scale,VSS) * v(INP,INM)", f"v(scale,VSS) * (v(INP,INM) + {offset})"),
                     ("v(smid,VCM)", f"(v(smid,VCM) - {shift_v:.9g})")]
    title, rest = standin.standin_text().split("\n", 1)
    for old, new in substitutions:
        assert rest.count(old) == 1, f"no single '{old}' in the stand-in"
        rest = rest.replace(old, new)
    note = (f"input offset {offsets_v[0] * 1e3:.6g} mV in phase 1 and {offsets_v[1] * 1e3:.6g} mV in phase 2, "
            f"output common mode {shift_v * 1e3:+.6g} mV")
    return f"{title}\n* Deliberate test bug, applied by tests/test_rail_guard.py: {note}\n{rest}"


def closed_loop_gain(bench):
    # stb is in unity feedback; op and stb_app have the network of gain 100
    return 1.0 if bench == "stb" else 1 + noise.R2_OHM / noise.R1_OHM


def output_offset_v(bench, excess_mv, shift_v):
    # the output on the side of the shift reaches VDD/2 + |shift| + gain * offset / 2
    return 2 * (VDD_V / 2 + excess_mv / 1e3 - abs(shift_v)) / closed_loop_gain(bench)


def input_shift_v(excess_mv):
    # the summing nodes follow the input common mode by R2 / (R1 + R2)
    return (VDD_V / 2 + excess_mv / 1e3) * (noise.R1_OHM + noise.R2_OHM) / noise.R2_OHM


# cases

@dataclass(frozen=True)
class Case:
    bench: str
    targets_mv: tuple
    prints: bool
    ota: str
    text: str
    voided: bool = False


def cells(bench, ota):
    if bench == "stb":
        return (ota,)
    if bench == "stb_app":
        return (ota, noise.linear_network(True))
    return (ota, noise.linear_network(True), standin.TOP.read_text())


def output_case(bench, targets_mv, shift_v):
    offsets_v = tuple(output_offset_v(bench, target, shift_v) for target in targets_mv)
    return Case(bench, targets_mv, max(targets_mv) <= noise.RAIL_LIMIT_MV, planted_ota(offsets_v, shift_v),
                standin_bench(bench))


def summing_case(bench, target_mv):
    shift = f"{input_shift_v(target_mv):.9g}"
    text = planted_bench(bench, [("VINP VINP VCM 0", f"VINP VINP VCM {shift}"),
                                 ("VINM VINM VCM 0", f"VINM VINM VCM {shift}")],
                         f"inputs {shift} V above VCM")
    return Case(bench, (target_mv, target_mv), target_mv <= noise.RAIL_LIMIT_MV,
                standin.standin_text(), text)


def not_a_number_case(bench):
    text = planted_bench(bench, [("let levels[1] = out_m", f"let levels[1] = out_m * {NOT_A_NUMBER}")],
                         "the second guarded level is NaN")
    return Case(bench, None, False, standin.standin_text(), text)


def missing_node_case(bench):
    text = planted_bench(bench, [("let sum_p = v(", "let sum_p = v(open_")], "the first summing node is misnamed")
    return Case(bench, None, False, standin.standin_text(), text, voided=True)


def all_cases():
    cases = {}
    for bench in ("op", "stb", "stb_app"):
        cases[f"{bench}_outputs_inside"] = output_case(bench, (INSIDE_MV, OTHER_PHASE_MV), CM_SHIFT_V)
        cases[f"{bench}_outputs_past_phase1"] = output_case(bench, (PAST_MV, OTHER_PHASE_MV), CM_SHIFT_V)
        cases[f"{bench}_outputs_past_phase2"] = output_case(bench, (OTHER_PHASE_MV, PAST_MV), -CM_SHIFT_V)
        cases[f"{bench}_not_a_number"] = not_a_number_case(bench)
        cases[f"{bench}_missing_node"] = missing_node_case(bench)
        if bench != "stb":
            cases[f"{bench}_summing_inside"] = summing_case(bench, INSIDE_MV)
            cases[f"{bench}_summing_past"] = summing_case(bench, PAST_MV)
    return cases


CASES = all_cases()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = {}
        for name, case in CASES.items():
            params = {"r1_ohm": noise.R1_OHM, "r2_ohm": noise.R2_OHM}
            deck = noise.deck_text(noise.Case(case.text, cells(case.bench, case.ota), params=params))
            started[name] = pool.submit(run_deck, deck, tmp_path_factory.mktemp(name), f"{case.bench}.sp")
        yield started


# checks

def excess_mv(level_v):
    return 1e3 * max(level_v - VDD_V, -level_v, 0.0)


def worst_excess(bench, figures, phase):
    levels = {node: figures[f"{node}_phase{phase}_v"] for node in GUARDED[bench]}
    node = max(levels, key=lambda name: excess_mv(levels[name]))
    return node, excess_mv(levels[node])


def refused_phases(log):
    phases = set()
    for line in log.splitlines():
        if line.startswith("run refused: phase "):
            phases.add(int(line.split()[3]))
    return phases


def test_worst_node_picker():
    figures = {"outp_phase1_v": 3.2, "outm_phase1_v": -0.31, "inp_phase1_v": 1.65, "inm_phase1_v": 3.605}
    assert worst_excess("stb", figures, 1) == ("outm", pytest.approx(310.0))
    figures["inm_phase1_v"] = 3.62
    assert worst_excess("stb", figures, 1) == ("inm", pytest.approx(320.0))
    with pytest.raises(KeyError):
        worst_excess("op", figures, 1)


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if case.targets_mv])
def test_guard_at_the_margin(runs, name):
    case = CASES[name]
    run = runs[name].result()
    print()
    for phase, target_mv in zip((1, 2), case.targets_mv):
        node, value = worst_excess(case.bench, run.figures, phase)
        print(f"{name}: phase {phase} worst {node} {value:.2f} mV outside the rails, aimed at {target_mv:g} mV")
        assert value == pytest.approx(target_mv, abs=LEVEL_TOLERANCE_MV), \
            f"{name}: phase {phase} {node} is {value:.2f} mV outside the rails, aimed at {target_mv:g} mV"
    printed = [figure for figure in FIGURES[case.bench] if figure in run.figures]
    expected = [phase for phase, target in zip((1, 2), case.targets_mv) if target > noise.RAIL_LIMIT_MV]
    print(f"{name}: printed {printed}, refused phases {sorted(refused_phases(run.log))}")
    assert sorted(refused_phases(run.log)) == expected, f"{name}: refused {refused_phases(run.log)}, expected {expected}"
    if case.prints:
        assert printed == list(FIGURES[case.bench]), f"{name}: printed only {printed}"
    else:
        assert not printed, f"{name}: printed {printed} past the {noise.RAIL_LIMIT_MV:g} mV margin"


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if not case.targets_mv])
def test_guard_without_a_level(runs, name):
    case = CASES[name]
    if case.voided:
        with pytest.raises(BenchError, match="error") as error:
            runs[name].result()
        print(f"{name}: run voided: {str(error.value).splitlines()[-1].strip()}")
        return
    run = runs[name].result()
    printed = [figure for figure in FIGURES[case.bench] if figure in run.figures]
    print(f"{name}: printed {printed}, refused phases {sorted(refused_phases(run.log))}")
    assert refused_phases(run.log) == {1, 2}, f"{name}: refused phases {refused_phases(run.log)}"
    assert not printed, f"{name}: printed {printed} with a guarded level that is not a number"
