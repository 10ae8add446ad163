"""Sizing optimiser tests"""

import math
import tomllib
from argparse import Namespace
from pathlib import Path

import pytest

from pirto import predict, size
from pirto.corners import Corner
from pirto.predict import PredictError, Row
from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
CASES = ROOT / "tests/cases/size"

SPEED = {"tt": 1.0, "ss": 0.8, "ff": 1.2}
CORNERS = (Corner("tt_27C", "tt", 3.0, 27.0), Corner("ss_m40C", "ss", 3.0, -40.0),
           Corner("ff_125C", "ff", 3.6, 125.0))


ROWS = (Row("dc_gain", "a0_db", least=100.0, guard=10.0),
        Row("noise_40k", "vn_40k_nv", most=40.0, guard=5.0),
        Row("phase_margin", "pm_deg", least=55.0, guard=7.0))


# Fake model, module level so that a worker pool can pickle it

def fake_evaluate(sizing, corner):
    ota = sizing.ota
    device, speed = ota.devices, SPEED[corner.process]
    if device["ncascode"].l_um < 1.0 and corner.process == "ss":
        raise PredictError(f"{corner.name}: ncascode out of saturation")
    lengths = (device["pair"].l_um * device["load"].l_um * device["ncascode"].l_um
               * device["pcascode"].l_um)
    tail = ota.currents["tail"]
    switches = ota.switches["input_n"].w_um + ota.switches["input_p"].w_um
    return {"a0_db": 100.0 + 10.0 * math.log10(lengths) * speed,
            "vn_40k_nv": 200.0 / math.sqrt(tail * speed * device["pair"].count) + 600.0 / switches,
            "pm_deg": 95.0 - 2.5 * tail * speed + 2.0 * ota.cm1.count,
            "idd_ua": 5.0 * tail + 100.0}


def fake_supply(sizing):
    return (5.0 * sizing.ota.currents["tail"] + 100.0) * 1e-6


def fake_area(sizing):
    ota = sizing.ota
    mos = sum(device.w_um * device.l_um * device.count for device in ota.devices.values())
    switches = sum(4 * switch.w_um * switch.l_um for switch in ota.switches.values())
    caps = sum(2 * cap.w_um * cap.l_um * cap.count for cap in (ota.cm1, ota.cm2))
    return mos + switches + caps


def failing_evaluate(sizing, corner):
    figures = fake_evaluate(sizing, corner)
    figures["pm_deg"] = 10.0
    return figures


def constant_evaluate(values):
    def evaluate(sizing, corner):
        return dict(values)
    return evaluate


def model(evaluate=fake_evaluate, rows=ROWS, supply=fake_supply, area=fake_area):
    return size.Model(load_sizing(SIZING), size.VARIABLES, evaluate, CORNERS, rows, supply, area,
                      PredictError)


def optimise(source=SIZING, seed=3, evaluations=600, workers=1, evaluate=fake_evaluate):
    return size.run(source, seed, evaluations, evaluate=evaluate, corners=CORNERS, rows=ROWS,
                    supply=fake_supply, area=fake_area, workers=workers)


# Grid

def test_committed_sizing_on_grid():
    sizing = load_sizing(SIZING)
    indices = size.indices_of(sizing)
    print(f"committed sizing: indices {indices}")
    assert size.apply(sizing, indices) == sizing

    # move every variable to its last choice and back
    largest = tuple(len(variable.choices) - 1 for variable in size.VARIABLES)
    moved = size.apply(sizing, largest)
    assert size.indices_of(moved) == largest
    assert moved.ota.devices["pair"].w_um == sizing.ota.devices["pair"].w_um
    assert moved.ota.currents["tail"] == 12 and moved.ota.cm2.count == 6


def test_value_off_grid(tmp_path):
    text = SIZING.read_text()
    old = "pair = { w_um = 40.0, l_um = 2.0, count = 4 }"
    assert old in text, f"{old!r} is not in the committed sizing"
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, "pair = { w_um = 40.0, l_um = 3.0, count = 4 }"))
    with pytest.raises(size.SizeError, match=r"device.pair.l_um = 3.0 is not on the grid"):
        size.indices_of(load_sizing(path))
    with pytest.raises(size.SizeError, match=r"device.pair.l_um = 3.0 is not on the grid"):
        optimise(source=path)


def test_garbled_sizing():
    with pytest.raises(SizingError, match="not a TOML file"):
        optimise(source=CASES / "sizing_garbled.toml")


def test_index_out_of_range():
    sizing = load_sizing(SIZING)
    indices = list(size.indices_of(sizing))
    indices[0] = len(size.VARIABLES[0].choices)
    with pytest.raises(size.SizeError, match="index 9 is outside"):
        size.apply(sizing, tuple(indices))


# Rows and objective

@pytest.mark.parametrize("row, side, feasible", [
    (Row("dc_gain", "a0_db", least=100.0, guard=10.0), -1, False),
    (Row("dc_gain", "a0_db", least=100.0, guard=10.0), +1, True),
    (Row("noise_40k", "vn_40k_nv", most=40.0, guard=5.0), +1, False),
    (Row("noise_40k", "vn_40k_nv", most=40.0, guard=5.0), -1, True),
])
def test_row_limit(row, side, feasible):
    edge = row.least + row.guard if row.least is not None else row.most - row.guard
    value = edge + side * 1e-6 * row.guard
    scored = size.score(model(constant_evaluate({row.figure: value}), rows=(row,)),
                        size.indices_of(load_sizing(SIZING)))
    print(f"{row.name}: {row.figure} = {value!r} against {edge}: score {scored.score:.6g}")
    assert scored.feasible == feasible, f"{row.figure} = {value!r}, edge {edge}"
    assert (scored.score < size.INFEASIBLE) == feasible


def test_shortfall_guides_toward_feasible():
    row = Row("dc_gain", "a0_db", least=100.0, guard=10.0)
    indices = size.indices_of(load_sizing(SIZING))
    near = size.score(model(constant_evaluate({"a0_db": 109.0}), rows=(row,)), indices)
    far = size.score(model(constant_evaluate({"a0_db": 95.0}), rows=(row,)), indices)
    print(f"shortfall 1 dB: {near.score:.6g}, 15 dB: {far.score:.6g}")
    assert size.INFEASIBLE < near.score < far.score


def test_predict_error_infeasible():
    sizing = load_sizing(SIZING)
    indices = list(size.indices_of(sizing))
    position = [variable.name for variable in size.VARIABLES].index("device.ncascode.l_um")
    indices[position] = 0
    scored = size.score(model(), tuple(indices))
    print(f"ncascode at 0.5 um: score {scored.score:.6g}, misses {scored.misses}")
    assert not scored.feasible
    assert scored.score > size.INFEASIBLE
    assert any("out of saturation" in miss for miss in scored.misses)


def test_missing_figure_fails():
    indices = size.indices_of(load_sizing(SIZING))
    with pytest.raises(size.SizeError, match="no figure pm_deg"):
        size.score(model(constant_evaluate({"a0_db": 120.0, "vn_40k_nv": 10.0})), indices)


def test_garbled_row_fails():
    with pytest.raises(size.SizeError, match="neither least nor most"):
        size.check_rows((Row("loose", "a0_db"),))
    with pytest.raises(size.SizeError, match="guard must be finite"):
        size.check_rows((Row("negative", "a0_db", least=1.0, guard=-1.0),))


def _at(**choices):
    sizing = load_sizing(SIZING)
    indices = list(size.indices_of(sizing))
    names = [variable.name for variable in size.VARIABLES]
    for name, value in choices.items():
        position = names.index(name.replace("__", "."))
        indices[position] = size.VARIABLES[position].choices.index(value)
    return tuple(indices)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_current_before_area(order):
    # the lower current carries the largest area that the grid allows
    low = _at(current__tail=8, device__ncascode__count=16, device__pcascode__count=16,
              device__load__l_um=8.0, passive__cm1__count=8, passive__cm2__count=6)
    high = _at(current__tail=9, device__ncascode__count=2, device__pcascode__count=2,
               device__load__l_um=2.0, passive__cm1__count=2, passive__cm2__count=2)
    objective = size.Objective(model(constant_evaluate(
        {"a0_db": 120.0, "vn_40k_nv": 10.0, "pm_deg": 80.0})))
    candidates = (low, high) if order == "small first" else (high, low)
    scored = [objective.candidate(indices) for indices in candidates]
    for candidate in scored:
        print(f"{order}: {candidate.supply_ua:.1f} uA, {candidate.area_um2:.0f} um^2, "
              f"score {candidate.score:.6g}")
    best = min(scored, key=lambda candidate: candidate.score)
    assert best.indices == low


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_equal_current_smaller_area(order):
    small = _at(passive__cm1__count=2)
    large = _at(passive__cm1__count=3)
    objective = size.Objective(model(constant_evaluate(
        {"a0_db": 120.0, "vn_40k_nv": 10.0, "pm_deg": 80.0})))
    candidates = (small, large) if order == "small first" else (large, small)
    scored = [objective.candidate(indices) for indices in candidates]
    for candidate in scored:
        print(f"{order}: {candidate.supply_ua:.1f} uA, {candidate.area_um2:.0f} um^2, "
              f"score {candidate.score:.6g}")
    assert scored[0].supply_ua == scored[1].supply_ua
    best = min(scored, key=lambda candidate: candidate.score)
    assert best.indices == small


def test_area_weight():
    sizing = load_sizing(SIZING)
    largest = tuple(len(variable.choices) - 1 for variable in size.VARIABLES)
    area_um2 = fake_area(size.apply(sizing, largest))
    print(f"largest grid point: {area_um2:.0f} um^2, "
          f"{area_um2 * size.AREA_WEIGHT_UA_PER_UM2:.3f} uA at the area weight")
    assert area_um2 * size.AREA_WEIGHT_UA_PER_UM2 < size.STEP_UA

    # an area that outweighs a bias step must stop the run
    with pytest.raises(size.SizeError, match="outweighs a 5 uA step"):
        size.run(SIZING, 1, 600, evaluate=fake_evaluate, corners=CORNERS, rows=ROWS,
                 supply=fake_supply, area=lambda sizing: 1e6)


def test_budget():
    per_variable, plan = size.budget(2000)
    print(f"2000 evaluations: {per_variable} per variable, {plan.population} members, "
          f"{plan.generations} generations, {plan.evaluations} evaluations")
    assert plan.evaluations <= 2000 and plan.generations >= 1
    with pytest.raises(size.SizeError, match="cannot fill two generations"):
        size.budget(25)


# Runs

def test_same_seed_same_bytes(tmp_path):
    first = optimise()
    second = optimise()
    print(f"seed 3: {first.supply_ua:.1f} uA, {first.area_um2:.0f} um^2, "
          f"{first.calls} calls, {first.distinct} distinct")
    assert first.calls == 600
    size.write(first, SIZING, tmp_path / "first/sizing.toml")
    size.write(second, SIZING, tmp_path / "second/sizing.toml")
    assert (tmp_path / "first/sizing.toml").read_bytes() == \
        (tmp_path / "second/sizing.toml").read_bytes()

    # a rerun on its own output, and a run with two workers, give the same bytes
    again = optimise(source=tmp_path / "first/sizing.toml")
    size.write(again, tmp_path / "first/sizing.toml", tmp_path / "again/sizing.toml")
    pooled = optimise(workers=2)
    size.write(pooled, SIZING, tmp_path / "pooled/sizing.toml")
    for name in ("again", "pooled"):
        print(f"{name}: {(tmp_path / name / 'sizing.toml').stat().st_size} bytes")
        assert (tmp_path / name / "sizing.toml").read_bytes() == \
            (tmp_path / "first/sizing.toml").read_bytes()


def test_search_reaches_least_current():
    # the fake noise row needs a tail of 7 units with the widest pair and switches
    result = optimise(seed=3)
    chosen = {variable.name: variable.choices[index]
              for variable, index in zip(size.VARIABLES, result.indices)}
    print(f"seed 3: {result.supply_ua:.1f} uA, {result.area_um2:.0f} um^2, {chosen}")
    assert chosen["current.tail"] == 7, f"tail {chosen['current.tail']}, least feasible is 7"
    assert result.supply_ua == pytest.approx(135.0)
    assert (chosen["device.pair.count"], chosen["switch.input_n.w_um"],
            chosen["switch.input_p.w_um"]) == (8, 40.0, 80.0)


def test_written_file(tmp_path):
    result = optimise(seed=11)
    out = size.write(result, SIZING, tmp_path / "sizing.toml")
    text = out.read_text()
    lines = text.splitlines()
    print("\n".join(lines[:2]))
    assert lines[0].startswith("# Written by pirto size with seed 11 and 600 evaluations")

    # the loader reads it, on the winning grid point
    loaded = load_sizing(out)
    assert size.indices_of(loaded) == result.indices
    assert loaded.rfb == load_sizing(SIZING).rfb

    # the record and the prediction of every corner
    document = tomllib.loads(text)
    record = document["size"]
    assert (record["seed"], record["evaluations"], record["objective_calls"]) == (11, 600, 600)
    for variable, index in zip(size.VARIABLES, result.indices):
        assert record[variable.name] == variable.choices[index]
    assert sorted(record["prediction"]) == sorted(corner.name for corner in CORNERS)
    assert record["prediction"]["ss_m40C"]["a0_db"] == pytest.approx(
        result.figures["ss_m40C"]["a0_db"], rel=1e-5)

    # every other line of the source is kept, and [chopamp_rfb] stays last
    source = SIZING.read_text().splitlines()
    if source[0].startswith(size.HEADER):
        source = size._without_size(source[2:])
    kept = [line for line in source if line in lines]
    changed = [line for line in source if line not in lines]
    print(f"{len(kept)} source lines kept, {len(changed)} changed")
    assert len(changed) <= len(size.VARIABLES)
    assert all("=" in line for line in changed)
    assert list(document)[-1] == "chopamp_rfb"
    appended = tomllib.loads(text + "probe = 1\n")
    assert appended["chopamp_rfb"]["probe"] == 1


def test_no_feasible_candidate(tmp_path):
    out = tmp_path / "sizing.toml"
    with pytest.raises(size.SizeError, match=r"no feasible candidate in 600 evaluations") as error:
        result = optimise(evaluate=failing_evaluate)
        size.write(result, SIZING, out)
    print(f"message: {error.value}")
    assert "phase_margin" in str(error.value)
    assert not out.exists()


@pytest.mark.parametrize("evaluate, status", [(fake_evaluate, 0), (failing_evaluate, 1)])
def test_command(tmp_path, monkeypatch, capsys, evaluate, status):
    monkeypatch.setattr(predict, "evaluate", evaluate)
    monkeypatch.setattr(predict, "CORNERS", CORNERS)
    monkeypatch.setattr(predict, "ROWS", ROWS)
    monkeypatch.setattr(predict, "supply_current_a", fake_supply)
    monkeypatch.setattr(predict, "area_um2", fake_area)
    out = tmp_path / "sizing.toml"
    arguments = Namespace(sizing=str(SIZING), seed=3, evaluations=600, out=str(out), workers=1)
    assert size.main(arguments) == status
    printed = capsys.readouterr()
    print(f"{evaluate.__name__}: exit {status}, "
          f"{printed.err.strip() or printed.out.splitlines()[-1]}")
    assert out.exists() == (status == 0)
    assert not (tmp_path / "sizing.toml.new").exists()
