"""Gain equation tests"""

import dataclasses
import math

import pytest

from pirto import gain, rfb
from pirto.corners import Corner
from pirto.opamp import Device, Point
from pirto.sizing import FeedbackNetwork

TT = Corner("tt", "tt", 3.3, 27.0)
NETWORK = FeedbackNetwork(unit="sky130_fd_pr__res_xhigh_po_5p73", unit_width_um=5.73,
                          unit_length_um=10.0, r2_units=100, rows=5)

# role: gm_s, gds_s
DEVICES = {
    "pair": (400e-6, 1e-6),
    "ncascode": (300e-6, 2e-6),
    "pcascode": (250e-6, 5e-6),
    "load": (200e-6, 3e-6),
    "pair2": (200e-6, 0.5e-6),
    "fold": (150e-6, 1.5e-6),
    "fold_cascode": (180e-6, 2e-6),
    "sink_cascode": (160e-6, 1e-6),
    "sink": (90e-6, 4e-6),
    "out_n": (800e-6, 20e-6),
    "out_p": (700e-6, 15e-6),
}
PFETS = ("pcascode", "load", "fold", "fold_cascode", "out_p")


def device(role, gm_s, gds_s):
    name = "pfet_g5v0d10v5" if role in PFETS else "nfet_g5v0d10v5"
    return Device(role=role, name=name, w_um=20.0, l_um=2.0, id_a=20e-6, vgs_v=1.2, vds_v=0.5,
                  vsb_v=0.0, vth_v=1.0, vdsat_v=0.15, gm_s=gm_s, gds_s=gds_s, cgg_f=50e-15,
                  cdd_f=10e-15, noise_1k_v_rthz=40e-9, noise_40k_v_rthz=10e-9)


def point(devices=None, r1_ohm=3000.0, r2_ohm=300e3, sense_ohm=500e3):
    devices = {role: device(role, *values) for role, values in DEVICES.items()} \
        if devices is None else devices
    return Point(corner=TT, devices=devices, switches={}, nodes_v={}, r1_ohm=r1_ohm,
                 r2_ohm=r2_ohm, sense_ohm=sense_ohm, rm_ohm=700.0, cm1_f=6e-12, cm2_f=3e-12,
                 supply_a=300e-6)


def with_device(role, **values):
    devices = {name: device(name, *pair) for name, pair in DEVICES.items()}
    devices[role] = dataclasses.replace(devices[role], **values)
    return point(devices=devices)


# stage gains by hand

def test_cascode_resistance_by_hand():
    # (300 + 2 + 1) uS / (2 uS x 1 uS), both 1/gds terms kept
    value = gain.cascode_ohm(300e-6, 2e-6, 1e-6)
    print(f"cascode_mohm = {value / 1e6:.3f}, hand 151.500")
    assert value == pytest.approx(151.5e6, rel=1e-12)
    assert gain.cascode_ohm(300e-6, 1e-6, 2e-6) == pytest.approx(151.5e6, rel=1e-12)


def test_stage_gains_by_hand():
    result = gain.gain(point(), NETWORK)
    print()
    print("\n".join(gain.report(result)))

    # A1 = 400 uS x (17.2 MOhm || 151.5 MOhm)
    up1 = (250e-6 + 5e-6 + 3e-6) / (5e-6 * 3e-6)
    down1 = (300e-6 + 2e-6 + 1e-6) / (2e-6 * 1e-6)
    print(f"a1 = {result.a1:.2f}, hand {400e-6 * up1 * down1 / (up1 + down1):.2f}")
    assert result.a1 == pytest.approx(400e-6 * up1 * down1 / (up1 + down1), rel=1e-12)
    assert result.a1 == pytest.approx(6178.54, rel=1e-6)

    # A2 = 200 uS x (46 MOhm || 41.25 MOhm), the fold and pair2 below the fold cascode
    up2 = (180e-6 + 2e-6 + 2e-6) / (2e-6 * (1.5e-6 + 0.5e-6))
    down2 = (160e-6 + 1e-6 + 4e-6) / (1e-6 * 4e-6)
    print(f"a2 = {result.a2:.2f}, hand {200e-6 * up2 * down2 / (up2 + down2):.2f}")
    assert result.a2 == pytest.approx(200e-6 * up2 * down2 / (up2 + down2), rel=1e-12)
    assert result.a2 == pytest.approx(4349.57, rel=1e-6)

    # A3 = 1.5 mS x (28.6 kOhm || 500 kOhm || 303 kOhm)
    load = 1 / (35e-6 + 1 / 500e3 + 1 / 303e3)
    print(f"a3 = {result.a3:.4f}, hand {1.5e-3 * load:.4f}")
    assert result.a3 == pytest.approx(1.5e-3 * load, rel=1e-12)
    assert result.a3 == pytest.approx(37.2205, rel=1e-5)

    assert result.a0_db == pytest.approx(180.0023, abs=1e-4)


def test_each_cascode_sits_over_its_own_device():
    base = gain.gain(point(), NETWORK)
    cases = {"pair": 2e-6, "load": 6e-6, "fold": 3e-6, "pair2": 1e-6, "sink": 8e-6}
    stages = {"pair": "a1", "load": "a1", "fold": "a2", "pair2": "a2", "sink": "a2"}
    for role, gds in cases.items():
        changed = gain.gain(with_device(role, gds_s=gds), NETWORK)
        print(f"{role} gds doubled: a1 = {changed.a1:.1f}, a2 = {changed.a2:.1f}")
        stage = stages[role]
        assert getattr(changed, stage) < getattr(base, stage), f"{role} left {stage} alone"
        for other in ("a1", "a2", "a3"):
            if other != stage:
                assert getattr(changed, other) == getattr(base, other), f"{role} moved {other}"


def test_output_loading():
    bare = gain.output_gain(800e-6, 700e-6, 20e-6, 15e-6, 1e15, 1e15)
    loaded = gain.output_gain(800e-6, 700e-6, 20e-6, 15e-6, 500e3, 303e3)
    print(f"a3 = {bare:.3f} unloaded, {loaded:.3f} with the sense and the network")
    assert bare == pytest.approx(1.5e-3 / 35e-6, rel=1e-6)
    assert loaded == pytest.approx(37.2205, rel=1e-5)
    assert gain.output_gain(800e-6, 700e-6, 20e-6, 15e-6, 303e3, 500e3) == \
        pytest.approx(loaded, rel=1e-12)


# closed loop

def test_closed_loop_by_hand():
    # 100 / (1 + 101 / 1e5) and 100 / (1 + 101 / 1e3)
    for a0, closed, error in ((1e5, 99.89910, -0.0087683), (1e3, 90.82652, -0.83575)):
        value = gain.closed_loop_gain(100, a0)
        error_db = gain.error_db(100, a0)
        print(f"a0 = {a0:g}: closed loop {value:.5f}, error_db = {error_db:.6f}")
        assert value == pytest.approx(closed, rel=1e-6)
        assert error_db == pytest.approx(error, rel=1e-4)
        assert error_db < 0


def test_closed_loop_of_the_point():
    result = gain.gain(point(), NETWORK)
    a0 = 10 ** (result.a0_db / 20)
    print(f"closed_loop_db = {result.closed_loop_db:.7f}, error_db = {result.error_db:.3e}")
    assert result.closed_loop_db == pytest.approx(20 * math.log10(100 / (1 + 101 / a0)),
                                                  abs=1e-12)
    assert result.error_db == pytest.approx(-8.7704e-7, rel=1e-3)
    assert result.closed_loop_db - result.error_db == pytest.approx(40.0, abs=1e-12)


def test_spread_from_the_units():
    # 0.608 % of gain sigma, three times 20 log10(1.00608)
    value = gain.gain(point(), NETWORK).spread_db
    print(f"spread_db = {value:.4f} at 3 sigma, hand 0.1580")
    assert value == pytest.approx(3 * rfb.gain_sigma_db(10.0, 5.73, 100), rel=1e-12)
    assert value == pytest.approx(0.1580, rel=0.01)


# refused inputs

BAD = [math.nan, math.inf, 0.0, -1e-30, -2e-6, None, "1e-6", True]


@pytest.mark.parametrize("value", BAD, ids=repr)
@pytest.mark.parametrize("field", ["gm_s", "gds_s"])
@pytest.mark.parametrize("role", gain.GM_ROLES)
def test_bad_device_value_is_refused(role, field, value):
    with pytest.raises(gain.GainError) as error:
        gain.gain(with_device(role, **{field: value}), NETWORK)
    print(f"{role} {field} = {value!r}: {error.value}")
    assert "point at tt" in str(error.value) and f"{role} {field}" in str(error.value)


@pytest.mark.parametrize("value", BAD, ids=repr)
@pytest.mark.parametrize("role", ["fold", "sink"])
def test_bad_gds_below_a_cascode_is_refused(role, value):
    with pytest.raises(gain.GainError, match=f"{role} gds_s"):
        gain.gain(with_device(role, gds_s=value), NETWORK)


@pytest.mark.parametrize("value", BAD, ids=repr)
@pytest.mark.parametrize("name", ["r1_ohm", "r2_ohm", "sense_ohm"])
def test_bad_resistance_is_refused(name, value):
    with pytest.raises(gain.GainError, match=name):
        gain.gain(point(**{name: value}), NETWORK)


def test_ratio_must_match_the_network():
    # just inside and just past the tolerance, then a network of another sizing
    gain.gain(point(r2_ohm=300e3 * (1 + 5e-7)), NETWORK)
    with pytest.raises(gain.GainError, match="R2/R1"):
        gain.gain(point(r2_ohm=300e3 * (1 + 2e-6)), NETWORK)
    with pytest.raises(gain.GainError, match="R2/R1") as error:
        gain.gain(point(), dataclasses.replace(NETWORK, r2_units=99))
    print(error.value)


@pytest.mark.parametrize("field", ["unit_length_um", "unit_width_um"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_bad_network_is_refused(field, value):
    with pytest.raises(gain.GainError, match="unit"):
        gain.gain(point(), dataclasses.replace(NETWORK, **{field: value}))


def test_bad_plain_inputs_are_refused():
    with pytest.raises(gain.GainError):
        gain.parallel_ohm()
    with pytest.raises(gain.GainError):
        gain.parallel_ohm(1e3, -1e-30)
    with pytest.raises(gain.GainError):
        gain.closed_loop_gain(100, 0.0)
    with pytest.raises(gain.GainError):
        gain.closed_loop_gain(math.nan, 1e5)
    with pytest.raises(gain.GainError):
        gain.cascode_ohm(300e-6, 2e-6, 0.0)


@pytest.mark.parametrize("role", gain.DEVICE_ROLES)
def test_missing_device_role_is_refused(role):
    devices = {name: device(name, *pair) for name, pair in DEVICES.items() if name != role}
    with pytest.raises(gain.GainError, match=f"no {role}") as error:
        gain.gain(point(devices=devices), NETWORK)
    print(f"without {role}: {error.value}")
