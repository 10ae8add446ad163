"""Operating point of chopamp_ota against hand values"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from pirto import opamp, tables
from pirto.corners import Corner, locked_corners
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
TT = Corner("tt", "tt", 3.3, 27)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def point(sizing):
    return opamp.operating_point(sizing, TT)


def test_rm_by_hand(sizing):
    # high_po_0p69 branch: body 325 x (3.3 + 0.247) / 0.69, head 345.8 / 0.8458, two in parallel
    hand = (325 * 3.547 / 0.69 + 345.8 / 0.8458) / 2
    value = opamp.operating_point(sizing, TT).rm_ohm
    print(f"Rm = {value:.1f} Ohm, hand {hand:.1f} Ohm")
    assert value == pytest.approx(hand, rel=1e-3)


def test_resistor_corners():
    # xhigh_po 0.35 um: 2000 Ohm/sq over 0.294 um, heads 188.2 / 1.704 each, sheet 1700 at low
    hand = 2000 * (14 - 0.0592) / 0.294 + 2 * 188.2 / 1.704
    nominal = opamp.resistor_ohm("sky130_fd_pr__res_xhigh_po_0p35", 14.0)
    low = opamp.resistor_ohm("sky130_fd_pr__res_xhigh_po_0p35", 14.0, "low")
    print(f"cascode drop: {nominal:.0f} Ohm, hand {hand:.0f} Ohm, low {low:.0f} Ohm")
    assert nominal == pytest.approx(hand, rel=1e-3)
    assert low == pytest.approx(0.85 * hand, rel=1e-3)
    with pytest.raises(opamp.OperatingPointError, match="no resistance model"):
        opamp.resistor_ohm("sky130_fd_pr__res_generic_po", 1.0)


def test_ladder_and_pair_current(sizing, point):
    # ladder of 3, 1 and 6 units: taps at 0.7 and 0.6 of VDD
    nodes = point.nodes_v
    print(f"tt: vcasn {nodes['vcasn']:.3f} V, vref1 {nodes['vref1']:.3f} V, "
          f"t1 {nodes['t1']:.3f} V, pair id {point.devices['pair'].id_a * 1e6:.2f} uA")
    assert nodes["vcasn"] == pytest.approx(0.7 * 3.3)
    assert nodes["vref1"] == pytest.approx(0.6 * 3.3)
    assert point.devices["pair"].id_a == pytest.approx(sizing.ota.currents["tail"] * 5e-6 / 2)
    assert nodes["t1"] == pytest.approx(nodes["vcm"] - point.devices["pair"].vgs_v, abs=2e-3)


def test_pair_carries_its_current(sizing, point):
    # the table read back at the solved gate voltage gives the side current
    pair = point.devices["pair"]
    current = tables.lookup("nfet_g5v0d10v5", "tt", 27, pair.l_um, "id_a", vgs=pair.vgs_v,
                            vds=round(pair.vds_v, 4), vsb=round(pair.vsb_v, 4),
                            width_um=pair.w_um)
    print(f"tt: pair at VGS {pair.vgs_v:.4f} V carries {current * 1e6:.3f} uA")
    assert current == pytest.approx(pair.id_a, rel=1e-3)
    assert pair.id_a == pytest.approx(sizing.ota.currents["tail"] * 5e-6 / 2)


def test_supply_by_hand(sizing, point):
    # every mirror from its units of 5 uA, the two outputs and the ladder
    units = sizing.ota.currents
    mirrors = 5e-6 * (2 * units["reference"] + 2 * units["cascode_bias"] + 2 * units["class_ab"]
                      + units["tail"] + 2 * units["cm1_tail"] + units["tail2"]
                      + 2 * units["sink"] + units["cmfb_tail"])
    outputs = 2 * point.devices["out_n"].id_a
    ladder = 3.3 / (10 * opamp.resistor_ohm("sky130_fd_pr__res_xhigh_po_0p35", 35.0))
    hand = mirrors + outputs + ladder
    print(f"tt: supply {point.supply_a * 1e6:.2f} uA, hand {hand * 1e6:.2f} uA, "
          f"outputs {outputs * 1e6:.1f} uA")
    assert point.supply_a == pytest.approx(hand, rel=1e-6)


def test_class_ab_current_above_replica(point):
    # the output devices sit at VDD/2 while their replicas sit at their own VGS (finding F3)
    per_unit = point.devices["out_n"].id_a / 8
    print(f"tt: output current per unit {per_unit * 1e6:.2f} uA against 5 uA in the replica")
    assert 5.5e-6 < per_unit < 9e-6


def test_corner_outside_tables(sizing):
    with pytest.raises(opamp.OperatingPointError, match="not 85 C"):
        opamp.operating_point(sizing, Corner("warm", "tt", 3.3, 85))


def test_unknown_process(sizing):
    with pytest.raises(opamp.OperatingPointError, match="corner xx is not one of"):
        opamp.operating_point(sizing, Corner("odd", "xx", 3.3, 27))


def test_missing_tables(sizing, tmp_path, monkeypatch):
    monkeypatch.setattr(opamp, "TABLE_FOLDER", tmp_path / "none")
    with pytest.raises(opamp.OperatingPointError, match="no such table"):
        opamp.operating_point(sizing, TT)


def test_tables_of_another_kit(sizing, tmp_path, monkeypatch):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in tables.TABLES.rglob("*tt*27*.npz"):
        target = folder / path.relative_to(tables.TABLES)
        target.parent.mkdir(parents=True, exist_ok=True)
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
        header = json.loads(str(arrays["header"]))
        header["kit"] = "nokit"
        arrays["header"] = np.array(json.dumps(header))
        np.savez_compressed(target, **arrays)
    print(f"tables rewritten as kit nokit: {sorted(p.name for p in folder.rglob('*.npz'))}")
    monkeypatch.setattr(opamp, "TABLE_FOLDER", folder)
    with pytest.raises(opamp.OperatingPointError, match="table of kit nokit"):
        opamp.operating_point(sizing, TT)


def test_every_locked_corner(sizing):
    for corner in locked_corners():
        point = opamp.operating_point(sizing, corner)
        least = min(point.devices.values(), key=lambda device: device.margin_v)
        print(f"{corner.name}: idd {point.supply_a * 1e6:.1f} uA, least saturation margin "
              f"{least.margin_v * 1e3:.0f} mV ({least.role})")
        assert all(math.isfinite(device.gm_s) for device in point.devices.values())
