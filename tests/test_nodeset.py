"""Bench start points written by pirto nodeset"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from pirto import nodeset
from pirto.corners import Corner, locked_corners
from pirto.kit import corner_models

NODES = """* Intermediate Transient Solution
* Circuit: * chopamp operating point for the bench start points
.ic v(xdut.xota.d1a) = 1.3
.ic v(xdut.xota.xclock.ck) = 3.3
.ic v(xdut.xota.ph1) = 3.3
.ic v(xdut.sump) = 1.65
.ic v(vdd) = 3.3
"""


def test_parse_nodes():
    nodes = nodeset.parse_nodes(NODES)
    print(f"parsed {nodes}")
    assert nodes == {"xdut.xota.d1a": 1.3, "xdut.xota.xclock.ck": 3.3, "xdut.xota.ph1": 3.3,
                     "xdut.sump": 1.65, "vdd": 3.3}


@pytest.mark.parametrize("text, message", [
    ("", "no node voltages"),
    ("* only a comment\n", "no node voltages"),
    (".ic v(xdut.sump) = 1.6.5\n", "is not a voltage"),
    (".ic v(xdut.sump) = nan\n", "is not finite"),
    (".ic v(xdut.sump) 1.65\n", "unparsed line"),
    ("xdut.sump 1.65\n", "unparsed line"),
])
def test_parse_nodes_refuses(text, message):
    with pytest.raises(nodeset.NodesetError, match=message):
        nodeset.parse_nodes(text)


def test_lines_as_fractions_of_the_supply():
    lines = nodeset.nodeset_lines(nodeset.parse_nodes(NODES), 3.3, "xdut.", "xdut.")
    for line in lines:
        print(line)
    # the clock path is left to HOLD and PHASE, and nets outside the instance are left out
    assert lines == [".nodeset v(xdut.sump)={0.5*vdd}", ".nodeset v(xdut.xota.d1a)={0.393939*vdd}"]


def test_lines_with_the_clock_path():
    lines = nodeset.nodeset_lines(nodeset.parse_nodes(NODES), 3.3, "xdut.", "xdut.", clock=True)
    for line in lines:
        print(line)
    assert lines == [".nodeset v(xdut.sump)={0.5*vdd}", ".nodeset v(xdut.xota.d1a)={0.393939*vdd}",
                     ".nodeset v(xdut.xota.ph1)={1*vdd}", ".nodeset v(xdut.xota.xclock.ck)={1*vdd}"]


def test_lines_of_the_opamp_alone():
    lines = nodeset.nodeset_lines(nodeset.parse_nodes(NODES), 3.3, "xdut.xota.", "xdut.")
    assert lines == [".nodeset v(xdut.d1a)={0.393939*vdd}"]


def test_lines_refuse_a_missing_instance():
    with pytest.raises(nodeset.NodesetError, match="no inner net"):
        nodeset.nodeset_lines({"vdd": 3.3}, 3.3, "xdut.", "xdut.")


CORNERS = (Corner("tt", "tt", 3.3, 27.0), Corner("ss_cold", "ss", 3.0, -40.0, "high"),
           Corner("ss_hot", "ss", 3.0, 125.0, "low"))
COLD_NODES = NODES.replace("= 1.3", "= 1.2").replace("= 1.65", "= 1.5")


def points():
    return {"tt": (nodeset.parse_nodes(NODES), 3.3), "ss_cold": (nodeset.parse_nodes(COLD_NODES), 3.0)}


def test_keys_of_the_locked_corners():
    keys, tolerances = nodeset.corner_keys(CORNERS)
    print(keys, tolerances)
    # threshold shift of the ss nfet and xhigh_po sheet resistance of the kit's files
    assert keys == {"tt": (0.0, 2000.0, 3.3), "ss_cold": (0.02, 2300.0, 3.0), "ss_hot": (0.02, 1700.0, 3.0)}
    assert tolerances == pytest.approx((0.01, 150.0))


def test_keys_refuse_corners_that_a_deck_cannot_tell_apart():
    twins = CORNERS + (Corner("ss_warm", "ss", 3.0, 60.0, "high"),)
    with pytest.raises(nodeset.NodesetError, match="ss_cold and ss_warm have the same process"):
        nodeset.corner_keys(twins)


def test_selectors_leave_the_rest_to_the_first_corner():
    keys, tolerances = nodeset.corner_keys(CORNERS)
    lines = nodeset.selector_lines(keys, tolerances)
    for line in lines:
        print(line)
    assert len(lines) == 3
    assert lines[-1] == ".param pirto_start_tt = {1 - pirto_start_ss_cold - pirto_start_ss_hot}"
    assert "abs(sw_sky130_fd_pr__res_xhigh_po_rs - (2300)) < 150" in lines[0]


def test_selectors_refuse_a_missing_first_corner():
    keys, tolerances = nodeset.corner_keys(CORNERS[1:])
    with pytest.raises(nodeset.NodesetError, match="no corner tt"):
        nodeset.selector_lines(keys, tolerances)


def test_corner_lines_sum_over_the_corners():
    lines = nodeset.corner_lines(points(), "xdut.", "xdut.")
    for line in lines:
        print(line)
    assert lines == [".nodeset v(xdut.sump)={(0.5*pirto_start_tt + 0.5*pirto_start_ss_cold)*vdd}",
                     ".nodeset v(xdut.xota.d1a)={(0.393939*pirto_start_tt + 0.4*pirto_start_ss_cold)*vdd}"]


def test_corner_lines_refuse_corners_with_other_nets():
    cold = nodeset.parse_nodes(COLD_NODES + ".ic v(xdut.xota.extra) = 1\n")
    with pytest.raises(nodeset.NodesetError, match="differ in their nets: xdut.xota.extra"):
        nodeset.corner_lines({"tt": (nodeset.parse_nodes(NODES), 3.3), "ss_cold": (cold, 3.0)}, "xdut.", "xdut.")


def test_files_of_the_start_points(tmp_path):
    keys, tolerances = nodeset.corner_keys(CORNERS[:2])
    written = nodeset.write(points(), keys, tolerances, tmp_path, "build/netlist", points()["ss_cold"])
    assert [path.name for path in written] == ["chopamp_ota.ns", "chopamp.ns", "chopamp_ss_cold.ns"]
    ota, top, cold = (path.read_text() for path in written)
    print(ota, top, cold, sep="\n")
    # the opamp benches select a corner, the chopamp benches keep one point without parameters
    title = "* Generated by pirto nodeset from the operating points of tt, ss_cold of build/netlist."
    assert ota.splitlines()[0] == title
    assert ".nodeset v(xdut.d1a)={(0.393939*pirto_start_tt + 0.4*pirto_start_ss_cold)*vdd}" in ota
    assert ".param pirto_start_tt = {1 - pirto_start_ss_cold}" in ota
    assert top.splitlines() == ["* Generated by pirto nodeset from the tt operating point of build/netlist.",
                                "* Inner nets of the bench instance Xdut, each as a fraction of vdd.",
                                ".nodeset v(xdut.sump)={0.5*vdd}", ".nodeset v(xdut.xota.d1a)={0.393939*vdd}"]
    assert cold.splitlines()[0] == "* Generated by pirto nodeset from the ss_cold operating point of build/netlist."
    assert ".nodeset v(xdut.xota.d1a)={0.4*vdd}" in cold and ".param" not in top + cold
    # the full-scale bench starts in phase 1 with its clock path set, the other chopamp benches without it
    assert ".nodeset v(xdut.xota.ph1)={1.1*vdd}" in cold and "ph1" not in top


def test_files_refuse_a_missing_point(tmp_path):
    keys, tolerances = nodeset.corner_keys(CORNERS[1:2])
    with pytest.raises(nodeset.NodesetError, match="no operating point at tt"):
        nodeset.write({"ss_cold": points()["ss_cold"]}, keys, tolerances, tmp_path, "build/netlist",
                      points()["ss_cold"])


def test_start_corners_are_the_first_and_the_cold_ones():
    warm = Corner("warm", "ff", 3.6, 0.0, "low")
    corners = (Corner("cold", "ff", 3.6, -0.5, "low"), warm) + CORNERS
    assert [corner.name for corner in nodeset.start_corners(corners)] == ["cold", "tt", "ss_cold"]
    assert [corner.name for corner in nodeset.start_corners(tuple(reversed(corners)))] == ["ss_cold", "tt", "cold"]
    with pytest.raises(nodeset.NodesetError, match="no corner tt"):
        nodeset.start_corners(CORNERS[1:])


def test_locked_start_corners():
    assert [corner.name for corner in nodeset.start_corners(locked_corners())] == ["tt", "ss_cold", "ff_cold",
                                                                                    "sf_cold"]


def chosen_selectors():
    # as pirto nodeset writes them: keys of every locked corner, selectors of the start corners
    keys, tolerances = nodeset.corner_keys(locked_corners())
    chosen = nodeset.start_corners(locked_corners())
    return nodeset.selector_lines({corner.name: keys[corner.name] for corner in chosen}, tolerances)


def selected(tmp_path, corner, selectors):
    # the selector parameters as node voltages of a deck on the corner's kit header
    sources = [f"B{index} s{index} 0 V={{{nodeset.selector_name(name)}}}" for index, name in enumerate(selectors)]
    prints = [f"print v(s{index})" for index in range(len(selectors))]
    deck = "\n".join(["* start-point selectors", corner_models(corner.process, corner.rc),
                       f".param vdd={corner.vdd_v:g}", *chosen_selectors(), *sources,
                       ".control", "op", *prints, ".endc", ".end", ""])
    (tmp_path / "select.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "select.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^v\(s(\d+)\) = (\S+)$", result.stdout, re.M))
    assert len(values) == len(selectors), result.stdout
    return {name: float(values[str(index)]) for index, name in enumerate(selectors)}


def test_ngspice_selects_each_locked_corner(tmp_path):
    # each cold corner its own point, tt and the hot corners the tt point
    names = [corner.name for corner in nodeset.start_corners(locked_corners())]
    for corner in locked_corners():
        values = selected(tmp_path, corner, names)
        print(corner.name, values)
        expected = corner.name if corner.name in names else "tt"
        assert values == {name: float(name == expected) for name in names}


def test_ngspice_takes_the_first_point_at_another_corner(tmp_path):
    # tt devices with high resistors at 3.0 V are none of the locked corners
    names = [corner.name for corner in nodeset.start_corners(locked_corners())]
    values = selected(tmp_path, Corner("other", "tt", 3.0, 27.0, "high"), names)
    assert values == {name: float(name == "tt") for name in names}


def test_deck_of_a_corner(tmp_path):
    for name in ("chopamp_ota", "chopamp_rfb", "chopamp"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    deck = nodeset.op_deck(tmp_path, corner_models("ss", "high"), 3.0, -40.0, [".nodeset v(xdut.sump)={0.5*vdd}"])
    assert "parameters_res_high.spice" in deck and ".temp -40\n" in deck and ".param vdd=3\n" in deck
    assert "VHOLD HOLD 0 {vdd}" in deck and "wrnodev nodes.txt" in deck
    assert deck.index(".nodeset v(xdut.sump)={0.5*vdd}") < deck.index(".control")


def test_deck_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(nodeset.NodesetError, match="no netlist"):
        nodeset.op_deck(tmp_path, corner_models("tt"))


def test_run_refuses_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(nodeset.shutil, "which", lambda name: None)
    with pytest.raises(nodeset.NodesetError, match="ngspice is not on PATH"):
        nodeset.run(tmp_path, tmp_path / "out", tmp_path / "runs")


@pytest.mark.parametrize("printed, refused", [
    ("out_cm_v = 0.0999\n", False),
    ("out_cm_v = 0.1\n", True),
    ("out_cm_v = 0.25\n", True),
    ("out_cm_v = 1.2.3\n", True),
    ("", True),
])
def test_run_refuses_a_false_start(tmp_path, monkeypatch, printed, refused):
    # an operating point whose output common mode is 100 mV or more off VCM, or unread, is refused
    for name in ("chopamp_ota", "chopamp_rfb", "chopamp"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")

    def fake(command, cwd, env, capture_output, text):
        Path(cwd, "nodes.txt").write_text(NODES)
        return subprocess.CompletedProcess(command, 0, printed, "")
    monkeypatch.setattr(nodeset.subprocess, "run", fake)
    if refused:
        with pytest.raises(nodeset.NodesetError, match="output common mode off VCM or not printed"):
            nodeset.operating_point(tmp_path, tmp_path / "runs", CORNERS[0])
    else:
        assert nodeset.operating_point(tmp_path, tmp_path / "runs", CORNERS[0])["xdut.sump"] == 1.65
