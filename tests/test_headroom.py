"""Headroom of chopamp_ota against hand values"""

import dataclasses
import math
from pathlib import Path

import pytest

from pirto import headroom, opamp
from pirto.corners import Corner
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SS_COLD = Corner("ss_cold", "ss", 3.0, -40, "high")


@pytest.fixture(scope="module")
def point():
    return opamp.operating_point(load_sizing(ROOT / "designs/chopamp/sizing.toml"), SS_COLD)


def with_margins(point, **margins_v):
    # move each named device's drain voltage to the given distance from its Vdsat
    devices = dict(point.devices)
    for role, margin in margins_v.items():
        device = devices[role]
        devices[role] = dataclasses.replace(device, vds_v=device.vdsat_v + margin)
    return dataclasses.replace(point, devices=devices)


def test_ripple_by_hand():
    # 101 x 3 x 1 mV / 2
    value = headroom.ripple_v(101.0, 1e-3)
    print(f"ripple for a 1 mV sigma: {value * 1e3:.2f} mV")
    assert value == pytest.approx(0.1515)
    with pytest.raises(headroom.HeadroomError):
        headroom.ripple_v(101.0, -1e-3)


def test_swing_by_hand():
    # +22.2 mV at gain 100 is 1.11 V on each output about VCM
    low, high = headroom.output_swing_v(1.5, 0.1)
    print(f"swing at VCM 1.5 V with 0.1 V ripple: {low:.3f} V to {high:.3f} V")
    assert (low, high) == pytest.approx((0.29, 2.71))


def test_committed_sizing(point):
    result = headroom.headroom(point, 1e-3)
    print(headroom.report(result))
    assert result.least.margin_v > 0


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_least_in_both_orders(point, first, second):
    result = headroom.headroom(with_margins(point, load=first, sink=second), 0.0)
    expected = "load" if first < second else "sink"
    print(f"load {first * 1e3:.0f} mV, sink {second * 1e3:.0f} mV: least {result.least.name}")
    assert result.least.name == f"saturation {expected}"
    assert result.least.margin_v == pytest.approx(min(first, second))


def test_triode_device_reads_negative(point):
    result = headroom.headroom(with_margins(point, load=-0.01), 0.0)
    print(f"load 10 mV into triode: least {result.least.name} {result.least.margin_v * 1e3:.1f} mV")
    assert result.least.margin_v == pytest.approx(-0.01)


def test_ripple_narrows_swing(point):
    # 3 sigma of 5.7 mV at a noise gain of 101 is 0.29 V per output
    quiet = headroom.headroom(point, 0.0)
    rippled = headroom.headroom(point, 1.9e-3)
    low_quiet = quiet.of("swing low")[0].margin_v
    low_rippled = rippled.of("swing low")[0].margin_v
    print(f"swing low margin {low_quiet * 1e3:.0f} mV without ripple, "
          f"{low_rippled * 1e3:.0f} mV with {rippled.ripple_v * 1e3:.0f} mV")
    assert low_quiet - low_rippled == pytest.approx(rippled.ripple_v)
    assert rippled.ripple_v == pytest.approx(101 * 3 * 1.9e-3 / 2, rel=1e-3)


def test_window_edges(point):
    result = headroom.headroom(point, 0.0)
    low, high = result.window_v
    nodes = point.nodes_v
    hand_high = nodes["s3"] - point.devices["pcascode"].vdsat_v
    print(f"stage-1 window {low:.3f} V to {high:.3f} V, output common mode {nodes['o1']:.3f} V")
    assert high == pytest.approx(hand_high)
    assert low < nodes["o1"] < high


def test_missing_device(point):
    devices = {role: device for role, device in point.devices.items() if role != "pair2"}
    with pytest.raises(headroom.HeadroomError, match="no 'pair2'"):
        headroom.headroom(dataclasses.replace(point, devices=devices), 0.0)


def test_nan_refused(point):
    devices = dict(point.devices)
    devices["load"] = dataclasses.replace(devices["load"], vdsat_v=math.nan)
    with pytest.raises(headroom.HeadroomError, match="not a finite number"):
        headroom.headroom(dataclasses.replace(point, devices=devices), 0.0)
