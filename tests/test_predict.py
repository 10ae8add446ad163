"""Predicted figures of chopamp"""

import math
from pathlib import Path

import pytest

from pirto import nmc, predict
from pirto.corners import Corner, locked_corners
from pirto.opamp import operating_point
from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
CASES = ROOT / "tests/cases"
TT = locked_corners()[0]


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def figures(sizing):
    return predict.evaluate(sizing, TT)


def test_every_row_has_a_finite_figure(figures):
    for row in predict.ROWS:
        print(f"tt: {row.name} {row.figure} = {figures[row.figure]:.4g}")
        assert math.isfinite(figures[row.figure])


def test_ugf_near_dominant_pole(sizing, figures):
    # the unity-gain frequency of a nested-Miller loop sits near gm1 / (2 pi Cm1)
    hand = figures["gm1_s"] / (2 * math.pi * sizing.ota.cm1.capacitance_f)
    print(f"tt: ugf {figures['ugf_hz'] / 1e6:.2f} MHz, gm1/(2 pi Cm1) {hand / 1e6:.2f} MHz")
    assert figures["ugf_hz"] == pytest.approx(hand, rel=0.25)


def test_loop_gain_at_one_hertz_below_dc(sizing):
    # the row reads 1 Hz, which lies above the dominant pole of the loop
    point = operating_point(sizing, TT)
    stages = predict.stages(point)
    dc = stages.gm1_s * stages.r1_ohm * stages.gm2_s * stages.r2_ohm * stages.gm3_s * stages.r3_ohm
    at_one = abs(nmc.loop_gain(stages, 1.0))
    print(f"tt: loop gain {20 * math.log10(dc):.1f} dB at DC, {20 * math.log10(at_one):.1f} dB at 1 Hz")
    assert at_one < dc


@pytest.mark.parametrize("row, value, inside", [
    (predict.Row("pm", "pm_deg", least=55.0, guard=7.0), 62.0 + 1e-6, True),
    (predict.Row("pm", "pm_deg", least=55.0, guard=7.0), 62.0 - 1e-6, False),
    (predict.Row("noise", "vn_40k_nv", most=40.0, guard=5.0), 35.0 - 1e-6, True),
    (predict.Row("noise", "vn_40k_nv", most=40.0, guard=5.0), 35.0 + 1e-6, False),
    (predict.Row("gain", "gain_db", least=39.8, most=40.2, guard=0.1), 40.1 + 1e-6, False),
    (predict.Row("gain", "gain_db", least=39.8, most=40.2, guard=0.1), 39.9 - 1e-6, False),
    (predict.Row("gain", "gain_db", least=39.8, most=40.2, guard=0.1), 40.0, True),
    (predict.Row("pm", "pm_deg", least=55.0, guard=7.0), math.nan, False),
])
def test_row_edges(row, value, inside):
    short = row.shortfall(value)
    print(f"{row.name} = {value!r}: shortfall {short:.3g}")
    assert (short == 0) == inside


def test_corner_outside_tables(sizing):
    with pytest.raises(predict.PredictError, match="not 85 C"):
        predict.evaluate(sizing, Corner("warm", "tt", 3.3, 85))


def test_garbled_sizing(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[chopamp_ota.current]", "[chopamp_ota.current"))
    with pytest.raises(SizingError, match="not a TOML file"):
        predict.report(path)


def test_supply_corner(sizing):
    value = predict.supply_current_a(sizing)
    at_ff_hot = predict.evaluate(sizing, [c for c in locked_corners() if c.name == "ff_hot"][0])
    print(f"supply at ff, 125 C, 3.6 V: {value * 1e6:.1f} uA")
    assert value * 1e6 == pytest.approx(at_ff_hot["idd_ua"])


def test_area_by_hand(sizing):
    # W L count of every device, four of each switch, both halves of every MIM pair
    ota = sizing.ota
    hand = (sum(d.w_um * d.l_um * d.count for d in ota.devices.values())
            + 4 * sum(s.w_um * s.l_um for s in ota.switches.values())
            + 2 * (42 * 42 * ota.cm1.count + 22 * 22 * ota.cm2.count + 15 * 15 + 22 * 22))
    print(f"area {predict.area_um2(sizing):.0f} um^2, hand {hand:.0f} um^2")
    assert predict.area_um2(sizing) == pytest.approx(hand)
