"""Prediction against simulation"""

import hashlib
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from pirto import prediction, tables
from pirto.prediction import PredictionError
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/prediction"
SIZING = ROOT / "designs/chopamp/sizing.toml"
CONFIG = ROOT / "signoff/chopamp.toml"
GM_TT = CASES / "gm_tt_sim.txt"
GM_BROKEN = CASES / "gm_tt_broken_sim.txt"
OFFSET_SAMPLES = CASES / "offset_static_tt_samples30_sim.txt"
OFFSET_VALUES = CASES / "offset_static_tt_samples30.csv"
STB_LOG = CASES / "stb_tt_run_log.txt"
CORNERS = ("tt", "ss_cold")

# hand value of the pair gm from its simulated current and the tables
HAND_TOLERANCE = 0.30
PAIR_LENGTH_UM = 2.0
PAIR_WIDTH_UM = 40.0

SIMULATED = {"gm1_s": 360e-6, "gm2_s": 190e-6, "gm3_s": 1.7e-3, "ugf_hz": 4.4e6, "pm_deg": 69.0}


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


def figures_of(scale=1.0, **changes):
    values = {name: value * scale for name, value in SIMULATED.items()}
    values.update(changes)
    return values


def table(**corners):
    return {corner: values for corner, values in corners.items()}


def gm_output(corner):
    # the captured tt line, relabelled for another corner
    text = GM_TT.read_text()
    return text.replace("gm tt:", f"gm {corner}:")


class FakeSignoff:
    """Stands in for signoff sim; answers each bench from a table of outputs"""

    def __init__(self, outputs, returncode=0, missing=False):
        self.outputs = outputs
        self.returncode = returncode
        self.missing = missing
        self.commands = []

    def __call__(self, command, **options):
        self.commands.append(command)
        if self.missing:
            raise FileNotFoundError(command[0])
        bench, corner = command[3], command[5]
        return subprocess.CompletedProcess(command, self.returncode,
                                           self.outputs(bench, corner), "")


def report_folder(tmp_path, corners=CORNERS, log=None, document=None):
    folder = tmp_path / "signoff"
    folder.mkdir()
    inputs = {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
              for name in prediction.REPORT_INPUTS}
    report = {"verdict": "FAIL", "checks": {"spec": {"status": "fail", "items": []}},
              "inputs": inputs}
    (folder / "report.json").write_text(json.dumps(report if document is None else document))
    for corner in corners:
        run = folder / "spec" / "stb" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(STB_LOG.read_text() if log is None else log)
    return folder / "report.json"


def pending_file(tmp_path, listed):
    path = tmp_path / "pending"
    rows = ["pirto:check:table_accuracy  tables read low"]
    if listed:
        rows.append(f"{prediction.PENDING_ROW}  predicted figures against simulation")
    path.write_text("# rows\n" + "\n".join(rows) + "\n")
    return path


# signoff sim output

def test_parse_captured_gm(sizing):
    figures = prediction.parse_sim(GM_TT.read_text(), "gm", "tt")
    gm = prediction.gm_figures(figures, sizing, "tt")
    print("tt: " + ", ".join(f"{name} = {value * 1e6:.1f} uS" for name, value in gm.items()))
    count = {role: device.count for role, device in sizing.ota.devices.items()}
    assert figures["gm_pair_unit_phase1_us"] == pytest.approx(90.478)
    assert gm["gm1_s"] == pytest.approx(count["pair"] * 90.478e-6)
    assert gm["gm2_s"] == pytest.approx(count["pair2"] * 96.093e-6)
    assert gm["gm3_s"] == pytest.approx(count["out_p"] * 104.44e-6 + count["out_n"] * 107.09e-6)


def test_parse_needs_its_corner():
    with pytest.raises(PredictionError, match="0 lines"):
        prediction.parse_sim(GM_TT.read_text(), "gm", "ss_cold")


def test_parse_refuses_ngspice_error():
    text = GM_BROKEN.read_text()
    print(text.splitlines()[1][:100])
    with pytest.raises(PredictionError, match="unparsed"):
        prediction.parse_sim(text, "gm", "tt")


@pytest.mark.parametrize("damage", ["gm_pair_unit_phase1_us=nan", "gm_pair_unit_phase1_us=9O.4",
                                    "gm_pair_unit_phase1_us"])
def test_parse_refuses_garbled_item(damage):
    text = GM_TT.read_text().replace("gm_pair_unit_phase1_us=90.478", damage)
    print(f"damaged item: {damage}")
    with pytest.raises(PredictionError):
        prediction.parse_sim(text, "gm", "tt")


def test_missing_gm_figure_fails(sizing):
    text = GM_TT.read_text().replace("gm_out_n_unit_phase1_us=107.09, ", "")
    figures = prediction.parse_sim(text, "gm", "tt")
    with pytest.raises(PredictionError, match="gm_out_n_unit_phase1_us"):
        prediction.gm_figures(figures, sizing, "tt")


def test_parse_captured_samples():
    sigmas = prediction.parse_sim_samples(OFFSET_SAMPLES.read_text(), "offset_static", "tt")
    print(f"printed sigma: vos_ph1_uv = {sigmas['vos_ph1_uv']}, vos_ph2_uv = {sigmas['vos_ph2_uv']}")
    assert sigmas["vos_ph1_uv"] is None
    assert sigmas["vos_ph2_uv"] == 735


# ratio limit

@pytest.mark.parametrize("ratio, passes", [(1.1499, True), (1.1501, False),
                                           (0.8501, True), (0.8499, False)])
def test_ratio_limit(ratio, passes):
    predicted = table(tt=figures_of(pm_deg=SIMULATED["pm_deg"] * ratio))
    comparison = prediction.compare(predicted, table(tt=figures_of()))
    print(f"pm ratio {ratio}: passed = {comparison.passed}, limit 15 %")
    assert comparison.passed is passes
    assert comparison.worst.figure == "pm_deg"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_both_orders(order):
    predicted = {"tt": figures_of(gm2_s=SIMULATED["gm2_s"] * 1.10),
                 "ss_cold": figures_of(ugf_hz=SIMULATED["ugf_hz"] * 0.88)}
    simulated = {corner: figures_of() for corner in order}
    comparison = prediction.compare(predicted, simulated)
    worst = comparison.worst
    print(f"order {order}: worst {worst.figure} at {worst.corner}, ratio {worst.ratio:.3f}")
    assert (worst.corner, worst.figure) == ("ss_cold", "ugf_hz")
    assert worst.ratio == pytest.approx(0.88)


@pytest.mark.parametrize("order", [("gm1_s", "gm3_s"), ("gm3_s", "gm1_s")])
def test_worst_of_figures_in_both_orders(order):
    # predicted high on one figure and low on the other, low by more
    predicted = table(tt=figures_of(**{order[0]: SIMULATED[order[0]] * 1.05,
                                       order[1]: SIMULATED[order[1]] * 0.93}))
    worst = prediction.compare(predicted, table(tt=figures_of())).worst
    print(f"high {order[0]}, low {order[1]}: worst {worst.figure}")
    assert worst.figure == order[1]


@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0, 0.0, None])
def test_unusable_figure_fails(value):
    predicted = table(tt=figures_of(gm1_s=value))
    print(f"predicted gm1_s = {value}")
    with pytest.raises(PredictionError):
        prediction.compare(predicted, table(tt=figures_of()))


def test_missing_corner_fails():
    with pytest.raises(PredictionError, match="no corner ss_cold"):
        prediction.compare(table(tt=figures_of()), table(tt=figures_of(), ss_cold=figures_of()))


# pending row

@pytest.mark.parametrize("scale, listed, status", [(1.2, True, 0), (1.2, False, 1),
                                                   (1.0, True, 1), (1.0, False, 0)])
def test_pending(tmp_path, scale, listed, status):
    comparison = prediction.compare(table(tt=figures_of(scale)), table(tt=figures_of()))
    code, line = prediction.verdict(comparison, pending_file(tmp_path, listed))
    print(f"ratio {scale}, row listed {listed}: exit {code}, {line}")
    assert code == status
    if listed and scale == 1.0:
        assert "must be removed" in line
    if listed and scale != 1.0:
        assert "listed miss" in line


# whole check with a stand-in signoff

def run_check(tmp_path, report, predicted=None, listed=False, signoff=None):
    signoff = signoff or FakeSignoff(lambda bench, corner: gm_output(corner))
    predicted = predicted or (lambda corner: figures_of())
    return prediction.check(predicted, load_sizing(SIZING), list(CORNERS), config=CONFIG,
                            report=report, pending_path=pending_file(tmp_path, listed),
                            runs=tmp_path / "runs", runner=signoff)


def test_check_from_report(tmp_path, capsys):
    report = report_folder(tmp_path)
    status = run_check(tmp_path, report)
    printed = capsys.readouterr().out
    print(printed)
    assert "tt        ugf" in printed
    assert status == 0


def test_check_failure_is_listed_miss(tmp_path):
    status = run_check(tmp_path, report_folder(tmp_path),
                       predicted=lambda corner: figures_of(gm3_s=2.5e-3), listed=True)
    assert status == 0


@pytest.mark.parametrize("damage, says", [
    ("missing", "no such report"), ("garbled", "not a JSON report"),
    ("no_spec", "no spec check"), ("no_inputs", "age is unknown"),
    ("stale", "another build/netlist/chopamp_ota.spice"), ("no_log", "no run of stb at ss_cold"),
    ("no_ugf", "no ugf_hz"), ("nan_pm", "pm_deg: nan is not finite")])
def test_bad_report_fails(tmp_path, capsys, damage, says):
    log = STB_LOG.read_text()
    if damage == "no_ugf":
        log = log.replace("ugf_hz = 4.42451E+06\n", "ugf_hz not printed: no crossing\n")
    if damage == "nan_pm":
        log = log.replace("pm_deg = 69.0691", "pm_deg = nan")
    report = report_folder(tmp_path, corners=("tt",) if damage == "no_log" else CORNERS, log=log)
    document = json.loads(report.read_text())
    if damage == "no_spec":
        document["checks"] = {}
    if damage == "no_inputs":
        del document["inputs"]
    if damage == "stale":
        document["inputs"]["build/netlist/chopamp_ota.spice"] = "0" * 64
    report.write_text(json.dumps(document))
    if damage == "missing":
        report.unlink()
    if damage == "garbled":
        report.write_text('{"checks": {"spec": ')
    status = run_check(tmp_path, report, listed=True)
    printed = capsys.readouterr().out
    print(f"report damage {damage}: {printed.splitlines()[-1]}")
    assert status == 1
    assert says in printed


def test_nan_prediction_fails_despite_pending(tmp_path):
    status = run_check(tmp_path, report_folder(tmp_path), listed=True,
                       predicted=lambda corner: figures_of(pm_deg=math.nan))
    assert status == 1


@pytest.mark.parametrize("failure", ["exit", "missing", "error_line"])
def test_signoff_failure_fails(tmp_path, capsys, failure):
    if failure == "exit":
        signoff = FakeSignoff(lambda bench, corner: gm_output(corner), returncode=1)
    elif failure == "missing":
        signoff = FakeSignoff(lambda bench, corner: "", missing=True)
    else:
        signoff = FakeSignoff(lambda bench, corner: GM_BROKEN.read_text().replace(
            "gm tt:", f"gm {corner}:"))
    status = run_check(tmp_path, report_folder(tmp_path), listed=True, signoff=signoff)
    printed = capsys.readouterr().out
    print(f"signoff sim failure {failure}: {printed.splitlines()[-1][:100]}")
    assert status == 1
    assert {"exit": "exited 1", "missing": "not on PATH", "error_line": "unparsed"}[failure] in printed


def test_check_runs_stb_without_report(tmp_path):
    stb = ("stb {corner}: a0_db=132.1, ugf_hz=4.4245e+06, pm_deg=69.069, pm_cm_deg=72.2, "
           "pm_cm1_deg=72.9, phase_rail_mv=1.3e-05\n")
    outputs = {"gm": gm_output, "stb": lambda corner: stb.format(corner=corner)}
    signoff = FakeSignoff(lambda bench, corner: outputs[bench](corner))
    assert run_check(tmp_path, None, signoff=signoff) == 0
    benches = [command[3] for command in signoff.commands]
    print(f"benches run: {benches}")
    assert benches == ["gm", "gm", "stb", "stb"]
    assert all("--schematic" in command for command in signoff.commands)


# netlists against the sizing

def test_netlists_from_sizing(tmp_path, sizing):
    folder = tmp_path / "netlist"
    folder.mkdir()
    for cell in ("chopamp_ota", "chopamp_rfb"):
        (folder / f"{cell}.spice").write_text(prediction.RENDERERS[cell](sizing))
    prediction.check_netlists(sizing, folder)

    # two more stage-1 tail units than the netlists were rendered from
    changed = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    tail = int(text.split("\ntail = ")[1].split()[0])
    changed.write_text(text.replace(f"\ntail = {tail}\n", f"\ntail = {tail + 2}\n", 1))
    print(f"stage-1 tail units {tail} in the netlists, {tail + 2} in the sizing")
    with pytest.raises(PredictionError, match="not rendered from"):
        prediction.check_netlists(load_sizing(changed), folder)


# offset sigma

def sample_runs(folder, drop=None):
    for line in OFFSET_VALUES.read_text().splitlines()[2:]:
        index, first, second = line.split(",")
        run = folder / "spec" / "offset_static" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        text = ""
        for name, value in (("vos_ph1_uv", first), ("vos_ph2_uv", second)):
            if value and name != drop:
                text += f"{name} = {value}\n"
            else:
                text += f"{name} not printed: the output common mode is 100 mV or more from VCM\n"
        (run / "run.log").write_text(text + "out_cm_mv = 1.0\n")


def offset_signoff(tmp_path, drop=None, text=None):
    def outputs(bench, corner):
        sample_runs(tmp_path / "runs" / "offset_static", drop)
        return OFFSET_SAMPLES.read_text() if text is None else text
    return FakeSignoff(outputs)


def test_offset_sigma(tmp_path):
    result = prediction.compare_offset(800e-6, 30, CONFIG, tmp_path / "runs",
                                       offset_signoff(tmp_path))
    for line in prediction.offset_lines(result):
        print(line)
    # phase 2 has every sample, and signoff printed its sigma as 735 uV
    assert result.sigma_v["vos_ph2_uv"] == pytest.approx(735e-6, rel=0.01)
    assert len(result.samples["vos_ph1_uv"]) == 29
    assert result.missing == ("sample 20 vos_ph1_uv: the output common mode is 100 mV or more "
                              "from VCM",)
    assert not result.complete


def test_offset_half_sum_by_hand(tmp_path):
    # sample 1 of the captured run: (-695.617 uV + 678.549 uV) / 2 = -8.534 uV
    result = prediction.compare_offset(800e-6, 30, CONFIG, tmp_path / "runs",
                                       offset_signoff(tmp_path), predicted_static_v=4e-6)
    first = result.halves[0]
    print(f"sample 1 half sum {first * 1e6:.3f} uV, sigma over {len(result.halves)} samples "
          f"{result.static_sigma_v * 1e6:.2f} uV")
    assert first == pytest.approx(-8.534e-6, abs=1e-9)
    assert len(result.halves) == 29
    assert any("half sum" in line for line in prediction.offset_lines(result))


def test_offset_sigma_disagreement_fails(tmp_path):
    text = OFFSET_SAMPLES.read_text().replace("(sigma 735)", "(sigma 700)")
    with pytest.raises(PredictionError, match="signoff printed 700.0 uV"):
        prediction.compare_offset(800e-6, 30, CONFIG, tmp_path / "runs",
                                  offset_signoff(tmp_path, text=text))


def test_offset_missing_log_fails(tmp_path):
    with pytest.raises(PredictionError, match="no log of sample 31"):
        prediction.compare_offset(800e-6, 31, CONFIG, tmp_path / "runs", offset_signoff(tmp_path))


def test_offset_unparsed_summary_fails(tmp_path):
    text = OFFSET_SAMPLES.read_text().replace("(sigma 735)", "(sigma 7x5)")
    with pytest.raises(PredictionError, match="unparsed"):
        prediction.compare_offset(800e-6, 30, CONFIG, tmp_path / "runs",
                                  offset_signoff(tmp_path, text=text))


# gm bench on the kit

def pair_gm_by_hand(id_a, vds_v, vsb_v):
    # gate voltage that carries id_a in the tt table at 27 C, then gm there
    def read(quantity, vgs):
        return tables.lookup("nfet_g5v0d10v5", "tt", 27, PAIR_LENGTH_UM, quantity, vgs=vgs,
                             vds=vds_v, vsb=vsb_v, width_um=PAIR_WIDTH_UM)

    low, high = 0.2, 3.0
    for _ in range(60):
        vgs = (low + high) / 2
        low, high = (vgs, high) if read("id_a", vgs) < id_a else (low, vgs)
    return read("gm_s", vgs)


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not installed")
def test_gm_bench_at_tt(tmp_path, sizing, monkeypatch):
    # Run gm.sp with signoff on a copy of the project configuration that holds the bench.
    text = CONFIG.read_text()
    if 'name = "gm"' not in text:
        text += ('\n[[bench]]\nname = "gm"\ndeck = "benches/gm.sp"\nminutes = 3\n'
                 'as_printed = ["phase_rail_mv"]\ncell = "chopamp_ota"\n')
    config = tmp_path / "chopamp.toml"
    config.write_text(text)
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    output = prediction.simulate(config, "gm", "tt", tmp_path / "run")
    figures = prediction.parse_sim(output, "gm", "tt")

    simulated = figures["gm_pair_unit_phase1_us"] * 1e-6
    hand = pair_gm_by_hand(figures["id_pair_unit_phase1_ua"] * 1e-6,
                           figures["vds_pair_phase1_v"], figures["vsb_pair_phase1_v"])
    print(f"corner tt: pair unit gm = {simulated * 1e6:.1f} uS simulated, "
          f"{hand * 1e6:.1f} uS from the tables at ID {figures['id_pair_unit_phase1_ua']:.3f} uA")
    assert abs(simulated / hand - 1) <= HAND_TOLERANCE, \
        f"pair gm {simulated * 1e6:.1f} uS against {hand * 1e6:.1f} uS, limit 30 %"
    assert prediction.gm_figures(figures, sizing, "tt", phase=2)["gm1_s"] > 0
