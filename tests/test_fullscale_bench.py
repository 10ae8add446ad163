"""Full-scale bench on the behavioural stand-in"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from tests import test_benches as standin
from tests import test_noise_bench as noise
from tests.bench_decks import LIBRARY, ROOT, BenchError, assemble, parse_figures, run_deck, standin_bench
from tests.bench_decks import planted_bench as shared_planted_bench

LINEAR_RFB = ROOT / "tests/cases/noise_linear_rfb.sp"
# the holds of VSTEP in phase 1 and in phase 2, which starts at 165 us
HOLDS = {"zero": ("0 0 30u 0", "165u 0 225u 0"), "neg": ("35u 1 95u 1", "230u 1 290u 1"),
         "pos": ("100u 2 160u 2", "295u 2 355u 2")}
WINDOW_US = 10.0
SETTLE_LIMIT_UV = 1000.0
SETTLE_STEP_UV = 100.0
SETTLE_TOLERANCE = 0.02
PROCESS = "tt"
TEMP_C = 27.0
VDD_V = 3.3

# one ngspice run per core that the test may use
WORKERS = len(os.sched_getaffinity(0))

R1_OHM = 3554.0
R2_OHM = 355400.0
LEVELS_V = {"neg": -11.6e-3, "pos": 22.2e-3}
PHASES = (1, 2)

# Stage 1 a thousand times weaker leaves a loop gain of a few thousand, so the
# closed-loop gain sits a few tenths of a dB under 40 dB and each phase reads
# its own value.
WEAK_STAGE1 = 1e-3
SKEW = 0.5

# R2 slopes per volt of differential output, above and below zero. Each pair
# puts one level clearly farther from 40 dB, once above it and once below.
POS_WORSE_SLOPES = (0.01, 0.002)
NEG_WORSE_SLOPES = (0.001, 0.01)

# The figures carry six digits, so 2e-5 is about four counts of the last one.
GAIN_TOLERANCE = 2e-5
DB_TOLERANCE = 2e-4
PICK_MARGIN_DB = 0.02

TARGET_DB = 40.0
RAIL_LIMIT_MV = noise.RAIL_LIMIT_MV
CM_LIMIT_MV = noise.CM_LIMIT_MV
GUARD_STEP_MV = noise.GUARD_STEP_MV
CM_STEP_MV = noise.CM_STEP_MV
GUARD_TOLERANCE_MV = 1.0

GAIN_FIGURES = tuple(f"gain_phase{phase}_{level}" for phase in PHASES for level in LEVELS_V)


# closed form

def stage1_sign_per_phase(flipped):
    return {1: 1.0, 2: -1.0 if flipped else 1.0}


def closed_loop(params, scale, sign=1.0, r1_ohm=R1_OHM, r2_ohm=R2_OHM):
    # Incremental gain and offset gain of the stand-in in the linear network at
    # DC. Each output sees out_r and sense_r to its common mode and R2 to the
    # opposite summing node; the input error is (Vin R2 - Vout R1) / (R1 + R2).
    transconductance_s = (sign * scale * params["stage1_gm"] * params["stage1_r"] * params["stage2_gm"]
                          * params["stage2_r"] * params["stage3_gm"])
    output_s = 1 / params["out_r"] + 1 / params["sense_r"]
    error_s = transconductance_s - 1 / (2 * r2_ohm)
    load_s = (output_s + 1 / r2_ohm) / 2
    denominator = load_s * (r1_ohm + r2_ohm) + r1_ohm * error_s
    return r2_ohm * error_s / denominator, transconductance_s * (r1_ohm + r2_ohm) / denominator


def closed_loop_gains(params, flipped=False):
    signs = stage1_sign_per_phase(flipped)
    return {phase: closed_loop(params, scale, signs[phase])[0] for phase, scale in standin.scales(params).items()}


def offset_for_output(params, vout_v):
    # input offset that puts the differential output at vout_v with the input at 0
    _, offset_gain = closed_loop(params, 1.0)
    return vout_v / offset_gain


# The stand-in's poles suit the chopped benches, and its closed loop takes
# far longer than a 60 us hold to settle. Its capacitors are scaled down here,
# and stage 1's by its own gm as well, so every level settles within the hold.
# None of them enters the DC figures.
CAPACITORS = ("stage1_c", "stage2_c", "out_c", "sense_c", "sense_mid_c", "cmfb_c", "cm1_c", "cm1_out_c", "cm1_gate_c")
POLE_SHIFT = 1e3


def settling_ota(ota):
    params = standin.standin_params(ota)
    base = standin.standin_params(standin.standin_text())
    values = {name: params[name] / POLE_SHIFT for name in CAPACITORS}
    values["stage1_c"] = params["stage1_c"] / POLE_SHIFT ** 2 * params["stage1_gm"] / base["stage1_gm"]
    return standin.with_params(ota, **values)


# decks

def bench_for_standin(text=None):
    return standin_bench("fullscale", text)


def planted_bench(substitutions, note):
    return shared_planted_bench("fullscale", substitutions, note, "tests/test_fullscale_bench.py")


def edited(text, substitutions, comment):
    title, rest = text.split("\n", 1)
    for old, new in substitutions:
        assert rest.count(old) == 1, f"no single '{old}' in {title}"
        rest = rest.replace(old, new)
    return f"{title}\n* {comment}\n{rest}"


def planted_ota(substitutions, note):
    return edited(standin.standin_text(), substitutions,
                  f"Deliberate test bug, applied by tests/test_fullscale_bench.py: {note}")


def weak_ota(skew):
    params = standin.standin_params(standin.standin_text())
    return standin.with_params(standin.standin_text(), skew=skew, stage1_gm=params["stage1_gm"] * WEAK_STAGE1)


def flipped_ota():
    # stage 1 inverts in phase 2 only, as the swapped demodulator does
    stage1 = "{stage1_gm} * v(scale,VSS) * v(INP,INM)"
    flip = "(v(PHASE,VSS) > 0.5*v(VDD,VSS) ? -1 : 1)"
    return planted_ota([(stage1, f"{stage1} * {flip}")], "stage-1 sign flipped in phase 2")


def offset_ota(offset_v):
    return noise.offset_ota(offset_v, "tests/test_fullscale_bench.py")


def shifted_ota(shift_v):
    return noise.shifted_ota(shift_v, "tests/test_fullscale_bench.py")


def linear_network():
    text = LINEAR_RFB.read_text()
    assert text.count(" {r2_ohm} noisy=1") == 2, f"{LINEAR_RFB.name}: expected two R2 resistors"
    return text


def bent_network(pos_per_v, neg_per_v):
    # R2 of both legs follows the differential output, with one slope above zero and another below
    factor = f"(1 + {pos_per_v:.9g} * max(v(OUTP,OUTM), 0) + {neg_per_v:.9g} * min(v(OUTP,OUTM), 0))"
    substitutions = [(f"{name} {a} {b} {{r2_ohm}} noisy=1", f"B{name} {a} {b} I = v({a},{b}) / ({{r2_ohm}} * {factor})")
                     for name, a, b in (("R2P", "SUMP", "OUTM"), ("R2M", "SUMM", "OUTP"))]
    return edited(linear_network(), substitutions,
                  f"R2 set by the output, {pos_per_v:g}/V above zero and {neg_per_v:g}/V below, for tests/test_fullscale_bench.py")


def drifted_hold(hold, level, drift_uv, gain):
    # The zero level ramps into 0 V from below step 0, so its reading stays at 0 V.
    span_v = LEVELS_V["pos"] - LEVELS_V["neg"] if level == "pos" else LEVELS_V["neg"]
    start_time, start_step, end_time, end_step = hold.split()
    hold_us = float(end_time.removesuffix("u")) - float(start_time.removesuffix("u"))
    steps = drift_uv * 1e-6 / gain / abs(span_v) * hold_us / WINDOW_US
    if level == "zero":
        return f"{start_time} {-steps:.9g} {end_time} {end_step}"
    return f"{start_time} {start_step} {end_time} {float(end_step) - steps:.9g}"


def drifting_bench(level, drift_uv, gain):
    # Deliberate test bug: the input keeps moving through the hold of one
    # level in both phases, at a rate that moves the output by drift_uv in
    # WINDOW_US.
    return planted_bench([(hold, drifted_hold(hold, level, drift_uv, gain)) for hold in HOLDS[level]],
                         f"input drifts through the {level} level, {drift_uv:g} uV of output in {WINDOW_US:g} us")


def kicked_bench(start_us):
    # Deliberate test bug: 10 mA into each output for 1 us from start_us, a
    # common-mode kick of about 116 mV on the stand-in.
    kick = f"pwl(0 0 {start_us:g}u 0 {start_us + 0.01:g}u 10m {start_us + 1:g}u 10m {start_us + 1.01:g}u 0)"
    return planted_bench([("CLP VOUTP 0 10p", f"CLP VOUTP 0 10p\nIKICKP 0 VOUTP {kick}\nIKICKM 0 VOUTM {kick}")],
                         f"output common-mode kick from {start_us:g} us")


def positive_network():
    # R2 returned to the output on its own side, so the network closes positive feedback
    return edited(linear_network(), [("R2P SUMP OUTM", "R2P SUMP OUTP"), ("R2M SUMM OUTP", "R2M SUMM OUTM")],
                  "Deliberate test bug, applied by tests/test_fullscale_bench.py: R2 to the same-side output")


# runs

@dataclass(frozen=True)
class Case:
    note: str
    ota: str
    network: str = None
    text: str = None


def deck_text(case):
    text = bench_for_standin() if case.text is None else case.text
    network = linear_network() if case.network is None else case.network
    cells = (settling_ota(case.ota), network, standin.TOP.read_text())
    deck = assemble(text, cells, PROCESS, TEMP_C, VDD_V, {"r1_ohm": R1_OHM, "r2_ohm": R2_OHM})

    # no kit device in the deck, so the models are left out
    line = f".lib {LIBRARY} {PROCESS}\n"
    assert deck.count(line) == 1, f"no model line {line.strip()} in the assembled deck"
    return deck.replace(line, "")


def build_cases():
    text = standin.standin_text()
    level = standin.with_params(text, skew=0.0)
    base = standin.standin_params(text)
    gain = closed_loop(base, 1.0)[0]
    cases = {
        "phase1_worse": Case("stage 1 weak, phase 1 loop gain a third of phase 2", weak_ota(SKEW)),
        "phase2_worse": Case("stage 1 weak, phase 2 loop gain a third of phase 1", weak_ota(-SKEW)),
        "pos_worse": Case("R2 rises with the positive output", level, bent_network(*POS_WORSE_SLOPES)),
        "neg_worse": Case("R2 falls with the negative output", level, bent_network(*NEG_WORSE_SLOPES)),
        "flipped": Case("stage-1 sign flipped in phase 2", flipped_ota()),
        "positive_network": Case("R2 to the same-side output", text, positive_network()),
        "missing_level": Case("record without its last level", text, text=planted_bench(
            [(hold, hold.replace(" 2", " 1")) for hold in HOLDS["pos"]], "input stays at the -11.6 mV level")),
    }
    # PHASE rises at 165 us, and the common mode is judged from 170 us
    cases["kick_before_judged"] = Case("common-mode kick ending 0.1 us before it is judged", text,
                                       text=kicked_bench(168.89))
    cases["kick_judged"] = Case("common-mode kick starting 0.1 us after it is judged", text, text=kicked_bench(170.1))
    for level in HOLDS:
        for label, sign in (("inside", -1), ("past", 1)):
            drift_uv = SETTLE_LIMIT_UV + sign * SETTLE_STEP_UV
            cases[f"settle_{level}_{label}"] = Case(f"output drifting {drift_uv:g} uV at the {level} level", text,
                                                    text=drifting_bench(level, drift_uv, gain))
    for label, sign in (("inside", -1), ("past", 1)):
        # At the +22.2 mV level VOUTP sits above VDD, and VOUTM below 0, by the excess.
        excess_v = (RAIL_LIMIT_MV + sign * GUARD_STEP_MV) / 1e3
        offset_v = offset_for_output(base, VDD_V + 2 * excess_v - gain * LEVELS_V["pos"])
        cases[f"rail_{label}"] = Case(f"outputs {excess_v * 1e3:g} mV past the rails", offset_ota(offset_v))
        shift_v = (CM_LIMIT_MV + sign * CM_STEP_MV) / 1e3
        cases[f"cm_{label}"] = Case(f"output common mode {shift_v * 1e3:g} mV off VCM", shifted_ota(shift_v))
    return cases


class Runs:
    def __init__(self, pool, folders):
        self.pool, self.folders, self.started = pool, folders, {}

    def start(self, name, case):
        future = self.pool.submit(run_deck, deck_text(case), self.folders.mktemp(name), "fullscale.sp")
        self.started[name] = (case, future)

    def __getitem__(self, name):
        case, future = self.started[name]
        print(f"\n{name}: fullscale.sp, {case.note}, {PROCESS} {TEMP_C:g} C, vdd {VDD_V:g} V")
        return future.result()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = Runs(pool, tmp_path_factory)
        for name, case in build_cases().items():
            started.start(name, case)
        for _, future in started.started.values():
            try:
                future.result()
            except BenchError:
                pass
        yield started


# checks

def refusals(log):
    return [line for line in log.splitlines() if " not printed: " in line]


def gain_figures(figures):
    return sorted(name for name in figures if name.startswith(("gain_", "fullscale_")))


def show_gains(name, figures):
    for figure in GAIN_FIGURES:
        print(f"{name}: {figure} = {figures.get(figure)}, {figure}_db = {figures.get(figure + '_db')}")
    print(f"{name}: fullscale_db = {figures.get('fullscale_db')}")


def test_gain_against_hand_calculation(runs):
    figures = runs["phase1_worse"].figures
    params = standin.standin_params(weak_ota(SKEW))
    hand = closed_loop_gains(params)
    for phase in PHASES:
        for level in LEVELS_V:
            name = f"gain_phase{phase}_{level}"
            value, expected = figures[name], hand[phase]
            print(f"{name} = {value:.6g}, hand {expected:.6g}, {TARGET_DB + 20 * math.log10(expected / 100):.4f} dB")
            assert value == pytest.approx(expected, rel=GAIN_TOLERANCE), f"{name} = {value}, hand {expected}"
            assert figures[f"{name}_db"] == pytest.approx(20 * math.log10(expected), abs=DB_TOLERANCE), \
                f"{name}_db = {figures[f'{name}_db']}, hand {20 * math.log10(expected):.6g}"


def test_tolerance_catches_gain_and_sign():
    params = standin.standin_params(weak_ota(SKEW))
    nominal = closed_loop_gains(params)[1]
    doubled = closed_loop_gains(dict(params, stage1_gm=2 * params["stage1_gm"]))[1]
    print(f"phase 1 gain {nominal:.6g}; loop gain doubled {doubled:.6g}, gain doubled {2 * nominal:.6g}, "
          f"sign swapped {-nominal:.6g}")
    for wrong in (doubled, 2 * nominal, nominal / 2, -nominal):
        assert abs(wrong / nominal - 1) > 100 * GAIN_TOLERANCE, f"{wrong:.6g} is within reach of {nominal:.6g}"


@pytest.mark.parametrize("name, worse", [("phase1_worse", 1), ("phase2_worse", 2)])
def test_worse_phase(runs, name, worse):
    figures = runs[name].figures
    show_gains(name, figures)
    other = 3 - worse
    for level in LEVELS_V:
        worse_db, other_db = figures[f"gain_phase{worse}_{level}_db"], figures[f"gain_phase{other}_{level}_db"]
        assert abs(worse_db - TARGET_DB) > abs(other_db - TARGET_DB) + PICK_MARGIN_DB, \
            f"{name}: phase {worse} is not the farther from 40 dB at the {level} level"
        assert figures["fullscale_db"] == worse_db, \
            f"{name}: fullscale_db = {figures['fullscale_db']}, phase {worse} reads {worse_db}"


@pytest.mark.parametrize("name, worse", [("neg_worse", "neg"), ("pos_worse", "pos")])
def test_worse_level(runs, name, worse):
    figures = runs[name].figures
    show_gains(name, figures)
    other = "pos" if worse == "neg" else "neg"
    for phase in PHASES:
        worse_db, other_db = figures[f"gain_phase{phase}_{worse}_db"], figures[f"gain_phase{phase}_{other}_db"]
        assert abs(worse_db - TARGET_DB) > abs(other_db - TARGET_DB) + PICK_MARGIN_DB, \
            f"{name}: the {worse} level is not the farther from 40 dB in phase {phase}"
        assert figures["fullscale_db"] == worse_db, \
            f"{name}: fullscale_db = {figures['fullscale_db']}, the {worse} level reads {worse_db}"

    # one level above 40 dB and the other below, so the pick must compare distances
    assert (figures[f"gain_phase1_{worse}_db"] - TARGET_DB) * (figures[f"gain_phase1_{other}_db"] - TARGET_DB) < 0


def check_negative_gain_refused(name, figures, log, negative_phases):
    lines = refusals(log)
    show_gains(name, figures)
    for line in lines:
        print(f"{name}: {line}")
    assert "fullscale_db" not in figures, f"{name}: fullscale_db = {figures['fullscale_db']} from a negative gain"
    assert any("zero or negative" in line and line.startswith("fullscale_db") for line in lines), \
        f"{name}: no refusal line for fullscale_db"
    for phase in negative_phases:
        for level in LEVELS_V:
            name_db = f"gain_phase{phase}_{level}_db"
            assert name_db not in figures, f"{name}: {name_db} = {figures[name_db]} from a negative gain"
            assert any(line.startswith(f"{name_db} not printed") for line in lines), f"{name}: no line for {name_db}"


@pytest.mark.xfail(strict=True, raises=BenchError, reason=(
    "The stand-in has no rails. With both phases in one transient, the positive loop leaves its unstable "
    "equilibrium at the phase switch without bound, and ngspice stops the transient (timestep too small), "
    "so phase 2 and the refusal of fullscale_db for a negative gain are never reached."))
def test_negative_gain_refused(runs):
    run = runs["positive_network"]
    for figure in GAIN_FIGURES:
        assert run.figures[figure] < 0, f"positive_network: {figure} = {run.figures[figure]}, not negative"
    check_negative_gain_refused("positive_network", run.figures, run.log, PHASES)


def test_negative_gain_refused_in_phase_1(runs):
    # The run is void, and phase 1 still shows the sign refusal.
    with pytest.raises(BenchError) as stopped:
        runs["positive_network"]
    log = str(stopped.value)
    figures = parse_figures(log)
    lines = refusals(log)
    for line in lines:
        print(f"positive_network: {line}")
    assert "Timestep too small" in log
    assert "fullscale_db" not in figures
    for level in LEVELS_V:
        name = f"gain_phase1_{level}"
        print(f"{name} = {figures.get(name)}")
        assert figures[name] < 0, f"positive_network: {name} = {figures[name]}, not negative"
        assert f"{name}_db" not in figures
        assert any(line.startswith(f"{name}_db not printed: the incremental gain is zero or negative")
                   for line in lines)


@pytest.mark.xfail(strict=True, reason=(
    "With stage 1 inverted the phase-2 operating point is the unstable equilibrium, where the input "
    "error (Vin R2 - Vout R1) / (R1 + R2) is still near zero, and the held levels of the stand-in stay "
    "on it, so the gain reads +100 with the sign kept (closed form 100.00x); the static bench cannot "
    "show the swapped demodulator by the sign of its gain."))
def test_flipped_stage1_refused(runs):
    run = runs["flipped"]
    params = standin.standin_params(standin.standin_text())
    hand = closed_loop_gains(params, flipped=True)
    print(f"flipped: closed-form gains {hand}")
    check_negative_gain_refused("flipped", run.figures, run.log, (2,))


def test_missing_level_refused(runs):
    # ngspice reads the missing point as the last one and reports no error
    run = runs["missing_level"]
    lines = refusals(run.log)
    for line in lines:
        print(f"missing_level: {line}")
    assert not gain_figures(run.figures), f"missing_level: printed {gain_figures(run.figures)}"
    for phase in PHASES:
        assert any(line.startswith(f"gain_phase{phase} not printed: the record does not hold") for line in lines), \
            f"missing_level: no level refusal for phase {phase}"
    assert any(line.startswith("fullscale_db not printed: a phase is refused") for line in lines)


@pytest.mark.parametrize("name, figure, target_mv, prints", noise.GUARD_CASES)
def test_guard(runs, name, figure, target_mv, prints):
    run = runs[name]
    value = run.figures[figure]
    print(f"{name}: {figure} = {value}, aimed at {target_mv} mV, fullscale_db = {run.figures.get('fullscale_db')}")
    for line in refusals(run.log):
        print(f"{name}: {line}")
    assert value == pytest.approx(target_mv, abs=GUARD_TOLERANCE_MV), f"{name}: {figure} = {value}, aimed at {target_mv}"
    if prints:
        assert run.figures["fullscale_db"] == pytest.approx(TARGET_DB, abs=0.01), \
            f"{name}: fullscale_db = {run.figures.get('fullscale_db')}"
    else:
        assert not gain_figures(run.figures), f"{name}: printed {gain_figures(run.figures)}"
        assert any(line.startswith("fullscale_db not printed: a phase is refused") for line in refusals(run.log))


def test_settled_levels(runs):
    for name in ("phase1_worse", "pos_worse"):
        value = runs[name].figures["settle_uv"]
        print(f"{name}: settle_uv = {value}")
        assert value < SETTLE_LIMIT_UV / 10, f"{name}: settle_uv = {value}, limit {SETTLE_LIMIT_UV:g}"


@pytest.mark.parametrize("level", tuple(HOLDS))
@pytest.mark.parametrize("label, prints", [("inside", True), ("past", False)])
def test_settle_guard(runs, level, label, prints):
    # one level drifts and the others are settled, so the largest must be the drifting one
    name = f"settle_{level}_{label}"
    run = runs[name]
    drift_uv = SETTLE_LIMIT_UV + (1 if label == "past" else -1) * SETTLE_STEP_UV
    value = run.figures["settle_uv"]
    lines = refusals(run.log)
    print(f"{name}: settle_uv = {value}, aimed at {drift_uv:g}, fullscale_db = {run.figures.get('fullscale_db')}")
    for line in lines:
        print(f"{name}: {line}")
    assert value == pytest.approx(drift_uv, rel=SETTLE_TOLERANCE), f"{name}: settle_uv = {value}, aimed at {drift_uv:g}"
    if prints:
        assert run.figures["fullscale_db"] == pytest.approx(TARGET_DB, abs=0.01), \
            f"{name}: fullscale_db = {run.figures.get('fullscale_db')}"
    else:
        assert not gain_figures(run.figures), f"{name}: printed {gain_figures(run.figures)}"
        for phase in PHASES:
            assert any(line.startswith(f"gain_phase{phase} not printed: the output moved") for line in lines), \
                f"{name}: no settling refusal for phase {phase}"


@pytest.mark.parametrize("name, prints", [("kick_before_judged", True), ("kick_judged", False)])
def test_common_mode_judged_after_the_phase_switch(runs, name, prints):
    run = runs[name]
    value = run.figures["out_cm_mv"]
    lines = refusals(run.log)
    print(f"{name}: out_cm_mv = {value}, fullscale_db = {run.figures.get('fullscale_db')}")
    for line in lines:
        print(f"{name}: {line}")
    if prints:
        assert value < CM_LIMIT_MV / 10, f"{name}: out_cm_mv = {value}"
        assert run.figures["fullscale_db"] == pytest.approx(TARGET_DB, abs=0.01)
    else:
        assert value > CM_LIMIT_MV, f"{name}: out_cm_mv = {value}, limit {CM_LIMIT_MV}"
        assert any(line.startswith("gain_phase2 not printed: an output or summing node") for line in lines)
        assert not any(line.startswith("gain_phase1 not printed") for line in lines)
        assert "fullscale_db" not in run.figures
