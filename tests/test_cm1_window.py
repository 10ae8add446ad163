"""Stage-1 common-mode window over the offset samples"""

import re
import shutil
from pathlib import Path

import pytest

from pirto import cm1_window, headroom
from pirto.__main__ import main as pirto_main
from pirto.cm1_window import WindowError
from pirto.corners import locked_corners
from pirto.opamp import operating_point
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/cm1_window"
SIZING = ROOT / "designs/chopamp/sizing.toml"
CM1_LINE = re.compile(r"^cm1_v = \S+$", re.M)

WINDOW = (1.4, 2.6)
MIDDLE_V = 2.0
# a step above the 9 digits that benches/chopped.py prints
STEP_V = 1e-6


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


def post_with(value):
    text = (CASES / "post_log.txt").read_text()
    assert len(CM1_LINE.findall(text)) == 1, "the case post_log.txt must hold one cm1_v line"
    return CM1_LINE.sub(f"cm1_v = {value:.9g}", text)


def write_samples(folder, values, corner="tt"):
    """One sample folder per value, numbered from 1, with its run.log and post.log

    A value is a cm1_v in volts, or a dict from log name to case file, where None
    leaves that log out."""
    folder.mkdir(parents=True, exist_ok=True)
    for index, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir()
        logs = {"run.log": (CASES / "run_log.txt").read_text(), "post.log": post_with(MIDDLE_V)}
        if isinstance(value, dict):
            logs.update({name: None if case is None else (CASES / case).read_text()
                         for name, case in value.items()})
        else:
            logs["post.log"] = post_with(value)
        for name, text in logs.items():
            if text is not None:
                (sample / name).write_text(text)
    return folder


def values_with(changes, count=30):
    values = [MIDDLE_V] * count
    for index, value in changes.items():
        values[index - 1] = value
    return values


# window of the headroom module

def test_window_at_tt(sizing):
    corner = next(corner for corner in locked_corners() if corner.name == "tt")
    point = operating_point(sizing, corner)
    low, high = cm1_window.window_v(sizing, "tt")
    print(f"tt: window {low:.4f} V to {high:.4f} V, o1 at rest {point.nodes_v['o1']:.4f} V")

    # hand form of the window from the operating point
    devices, nodes = point.devices, point.nodes_v
    hand_low = max(nodes["s2"] + devices["ncascode"].vdsat_v,
                   devices["pair2"].vgs_v + devices["tail2"].vdsat_v)
    hand_high = nodes["s3"] - devices["pcascode"].vdsat_v
    assert (low, high) == pytest.approx((hand_low, hand_high), abs=1e-9)
    assert (low, high) == headroom.headroom(point, 0.0).window_v
    assert low < point.nodes_v["o1"] < high


def test_unknown_corner(sizing):
    with pytest.raises(WindowError, match="no locked corner"):
        cm1_window.window_v(sizing, "tt_typo")


# edges

@pytest.mark.parametrize("edge, offset_v, inside", [
    (0, +STEP_V, True), (0, -STEP_V, False), (1, -STEP_V, True), (1, +STEP_V, False)])
def test_edges(tmp_path, edge, offset_v, inside):
    value = WINDOW[edge] + offset_v
    runs = write_samples(tmp_path / "offset", values_with({17: value}))
    result = cm1_window.check(runs, WINDOW)
    print(cm1_window.summary(result))
    assert result.passed is inside
    assert [sample.name for sample in result.outside] == ([] if inside else ["tt_sample_17"])


# least and greatest

@pytest.mark.parametrize("first, second", [(1.7, 2.3), (2.3, 1.7)])
def test_lowest_and_highest_in_both_orders(tmp_path, first, second):
    runs = write_samples(tmp_path / "offset", values_with({3: first, 24: second}))
    result = cm1_window.check(runs, WINDOW)
    print(cm1_window.summary(result))
    assert result.passed
    assert result.lowest.name == ("tt_sample_3" if first < second else "tt_sample_24")
    assert result.highest.name == ("tt_sample_24" if first < second else "tt_sample_3")
    assert (result.lowest.cm1_v, result.highest.cm1_v) == pytest.approx((1.7, 2.3))


@pytest.mark.parametrize("first, second", [(1.3, 2.7), (2.7, 1.3)])
def test_outside_at_both_edges_in_both_orders(tmp_path, first, second):
    runs = write_samples(tmp_path / "offset", values_with({5: first, 29: second}))
    result = cm1_window.check(runs, WINDOW)
    line = cm1_window.summary(result)
    print(line)
    assert not result.passed
    assert sorted(sample.name for sample in result.outside) == ["tt_sample_29", "tt_sample_5"]
    assert line.startswith("cm1_window: FAIL, 2 of 30 samples outside")


# sample count

def test_fewer_samples_fail(tmp_path):
    runs = write_samples(tmp_path / "offset", [MIDDLE_V] * 29)
    with pytest.raises(WindowError, match="29 samples at tt, fewer than 30"):
        cm1_window.check(runs, WINDOW)


def test_gap_fails(tmp_path):
    runs = write_samples(tmp_path / "offset", [MIDDLE_V] * 31)
    shutil.rmtree(runs / "tt_sample_12")
    with pytest.raises(WindowError, match="no tt_sample_12"):
        cm1_window.check(runs, WINDOW)


def test_more_samples_are_all_read(tmp_path):
    runs = write_samples(tmp_path / "offset", values_with({31: 2.7}, count=31))
    result = cm1_window.check(runs, WINDOW)
    assert len(result.samples) == 31
    assert [sample.name for sample in result.outside] == ["tt_sample_31"]


def test_other_corner_ignored(tmp_path):
    runs = write_samples(tmp_path / "offset", [MIDDLE_V] * 30)
    write_samples(runs, [2.9] * 30, corner="ss_cold")
    result = cm1_window.check(runs, WINDOW)
    assert result.passed and len(result.samples) == 30


def test_no_runs_fail(tmp_path):
    with pytest.raises(WindowError, match="no such folder"):
        cm1_window.check(tmp_path / "offset", WINDOW)


# missing and garbled input

@pytest.mark.parametrize("log", ["run.log", "post.log"])
def test_missing_log_fails(tmp_path, log):
    runs = write_samples(tmp_path / "offset", values_with({8: {log: None}}))
    with pytest.raises(WindowError, match=f"tt_sample_8/{log}: no such file"):
        cm1_window.check(runs, WINDOW)


def test_ngspice_error_fails(tmp_path):
    runs = write_samples(tmp_path / "offset", values_with({13: {"run.log": "run_log_error.txt"}}))
    with pytest.raises(WindowError, match="tt_sample_13: ngspice error in run.log, 'Error: 6.62"):
        cm1_window.check(runs, WINDOW)


@pytest.mark.parametrize("case, message", [
    ("post_log_refused.txt", "no cm1_v line in post.log, offset refused: voutp is 3.712 V"),
    ("post_log_without_cm1.txt", "no cm1_v line in post.log, and no refusal"),
    ("post_log_empty.txt", "no cm1_v line in post.log, and no refusal"),
    ("post_log_garbled.txt", "unparsed line 'cm1_v = 1.98e'"),
    ("post_log_nan.txt", "unparsed line 'cm1_v = nan'"),
    ("post_log_twice.txt", "2 cm1_v lines in post.log, not one")])
def test_bad_post_log_fails(tmp_path, case, message):
    runs = write_samples(tmp_path / "offset", values_with({21: {"post.log": case}}))
    with pytest.raises(WindowError, match=re.escape(f"tt_sample_21: {message}")):
        cm1_window.check(runs, WINDOW)


def test_empty_window_fails(tmp_path):
    runs = write_samples(tmp_path / "offset", [MIDDLE_V] * 30)
    with pytest.raises(WindowError, match="is empty"):
        cm1_window.check(runs, (2.6, 1.4))


# command

@pytest.mark.parametrize("edge, offset_v, status", [
    (0, +STEP_V, 0), (0, -STEP_V, 1), (1, -STEP_V, 0), (1, +STEP_V, 1)])
def test_command_at_the_edges(tmp_path, capsys, sizing, edge, offset_v, status):
    window = cm1_window.window_v(sizing, "tt")
    middle = sum(window) / 2
    values = [middle] * 30
    values[9] = window[edge] + offset_v
    runs = write_samples(tmp_path / "offset", values)
    assert pirto_main(["cm1-window", "--runs", str(runs)]) == status
    output = capsys.readouterr()
    print(output.out)
    assert len(re.findall(r"^tt_sample_\d+: cm1_v = ", output.out, re.M)) == 30
    assert ("cm1_window: PASS" in output.out) is (status == 0)
    assert ("cm1_window: FAIL" in output.out) is (status == 1)


def test_command_without_runs(tmp_path, capsys):
    assert pirto_main(["cm1-window", "--runs", str(tmp_path / "none")]) == 1
    assert "cm1_window: FAIL" in capsys.readouterr().err
