"""Input noise equation tests"""

import dataclasses
import math

import pytest

from pirto import noise
from pirto.corners import Corner
from pirto.opamp import Device, Point, SwitchPoint

TT = Corner("tt", "tt", 3.3, 27.0)
HOT = Corner("ff_hot", "ff", 3.6, 125.0)
FOUR_KT_27C = 4 * 1.380649e-23 * 300.15

# role: gm_s, gds_s, 1 kHz and 40 kHz density
DEVICES = {
    "pair": (400e-6, 1e-6, 40e-9, 10e-9),
    "load": (200e-6, 3e-6, 60e-9, 16e-9),
    "ncascode": (300e-6, 2e-6, 90e-9, 30e-9),
    "pcascode": (250e-6, 5e-6, 80e-9, 25e-9),
}
RON_OHM = {"input_n": 1000.0, "input_p": 3000.0}


def device(role, gm_s, gds_s, noise_1k_v_rthz, noise_40k_v_rthz):
    name = "pfet_g5v0d10v5" if role in ("load", "pcascode") else "nfet_g5v0d10v5"
    return Device(role=role, name=name, w_um=20.0, l_um=2.0, id_a=20e-6, vgs_v=1.2, vds_v=0.5,
                  vsb_v=0.0, vth_v=1.0, vdsat_v=0.15, gm_s=gm_s, gds_s=gds_s, cgg_f=50e-15,
                  cdd_f=10e-15, noise_1k_v_rthz=noise_1k_v_rthz,
                  noise_40k_v_rthz=noise_40k_v_rthz)


def switch(role, ron_ohm):
    return SwitchPoint(role=role, name="nfet_g5v0d10v5", w_um=10.0, l_um=0.5, vgs_v=1.65,
                       vsb_v=1.65, vth_v=1.1, ron_ohm=ron_ohm, current_a=0.0, cgg_f=20e-15)


def point(corner=TT, devices=None, switches=None, r1_ohm=3000.0):
    devices = {role: device(role, *values) for role, values in DEVICES.items()} \
        if devices is None else devices
    switches = {role: switch(role, ron) for role, ron in RON_OHM.items()} \
        if switches is None else switches
    return Point(corner=corner, devices=devices, switches=switches, nodes_v={}, r1_ohm=r1_ohm,
                 r2_ohm=300e3, sense_ohm=500e3, rm_ohm=700.0, cm1_f=6e-12, cm2_f=3e-12,
                 supply_a=300e-6)


def with_device(role, **values):
    devices = {role: device(role, *values) for role, values in DEVICES.items()}
    devices[role] = dataclasses.replace(devices[role], **values)
    return point(devices=devices)


def show(result):
    for line in noise.report(result):
        print(line)


# terms by hand

def test_terms_at_40k_by_hand():
    terms = noise.density(point()).at_40k
    print()
    show(noise.density(point()))

    # 2 x side, 2 x (200/400)^2 load, 2 x (weight/gm1)^2 cascode with the device below
    ncascode_weight = 300e-6 / (1 + 300e-6 / (1e-6 + 2e-6))
    pcascode_weight = 250e-6 / (1 + 250e-6 / (3e-6 + 5e-6))
    hand = {
        "pair": math.sqrt(2 * 10e-9 ** 2),
        "load": math.sqrt(2 * (200e-6 / 400e-6) ** 2 * 16e-9 ** 2),
        "ncascode": math.sqrt(2 * (ncascode_weight / 400e-6) ** 2 * 30e-9 ** 2),
        "pcascode": math.sqrt(2 * (pcascode_weight / 400e-6) ** 2 * 25e-9 ** 2),
        "r1": math.sqrt(2 * FOUR_KT_27C * 3000.0),
        "switches": math.sqrt(2 * FOUR_KT_27C * 750.0),
    }
    for name, value in hand.items():
        print(f"{name}: {terms.terms[name] * 1e9:.4f} nV/rtHz, hand {value * 1e9:.4f}")
        assert terms.terms[name] == pytest.approx(value, rel=1e-9), name

    # figures written out, so that a slip in the formulas above shows too
    assert terms.pair_v_rthz == pytest.approx(14.142e-9, rel=1e-4)
    assert terms.load_v_rthz == pytest.approx(11.314e-9, rel=1e-4)
    assert terms.ncascode_v_rthz == pytest.approx(0.31505e-9, rel=1e-4)
    assert terms.pcascode_v_rthz == pytest.approx(0.68518e-9, rel=1e-4)
    assert terms.r1_v_rthz == pytest.approx(9.9728e-9, rel=1e-4)
    assert terms.switches_v_rthz == pytest.approx(4.9864e-9, rel=1e-4)
    assert terms.total_v_rthz == pytest.approx(21.281e-9, rel=1e-4)
    assert terms.frequency_hz == 40e3


def test_terms_at_1k_use_the_1k_density():
    result = noise.density(point())
    low, chop = result.at_1k, result.at_40k
    print(f"pair_nv_rthz = {low.pair_v_rthz * 1e9:.3f} at 1 kHz, "
          f"{chop.pair_v_rthz * 1e9:.3f} at 40 kHz")
    assert low.frequency_hz == 1e3
    assert low.pair_v_rthz == pytest.approx(56.569e-9, rel=1e-4)
    assert low.load_v_rthz == pytest.approx(42.426e-9, rel=1e-4)
    assert low.ncascode_v_rthz == pytest.approx(0.94516e-9, rel=1e-4)
    assert low.pcascode_v_rthz == pytest.approx(2.1926e-9, rel=1e-4)

    # the resistors and switches are thermal only
    assert low.r1_v_rthz == chop.r1_v_rthz
    assert low.switches_v_rthz == chop.switches_v_rthz
    assert result.total_40k_v_rthz == chop.total_v_rthz
    assert result.total_1k_v_rthz == low.total_v_rthz


def test_cascodes_are_weighted_by_their_own_device_below():
    # Raising the load gds moves only the p cascode term, and the pair gds only the n one.
    base = noise.density(point()).at_40k
    load = with_device("load", gds_s=6e-6)
    loaded = noise.density(load).at_40k
    pair = noise.density(with_device("pair", gds_s=2e-6)).at_40k
    print(f"pcascode_nv_rthz = {base.pcascode_v_rthz * 1e9:.4f} -> "
          f"{loaded.pcascode_v_rthz * 1e9:.4f} with the load gds doubled")
    print(f"ncascode_nv_rthz = {base.ncascode_v_rthz * 1e9:.4f} -> "
          f"{pair.ncascode_v_rthz * 1e9:.4f} with the pair gds doubled")
    assert loaded.ncascode_v_rthz == base.ncascode_v_rthz
    assert loaded.pcascode_v_rthz > base.pcascode_v_rthz
    assert pair.pcascode_v_rthz == base.pcascode_v_rthz
    assert pair.ncascode_v_rthz > base.ncascode_v_rthz


def test_cascode_weight_tends_to_the_conductance_below():
    # a strong cascode passes gds_c + gds_below, a weak one its own gm
    strong = noise.cascode_weight_s(1.0, 1e-6, 2e-6)
    weak = noise.cascode_weight_s(1e-9, 1e-6, 2e-6)
    print(f"weight {strong:.4e} S strong, {weak:.4e} S weak")
    assert strong == pytest.approx(3e-6, rel=1e-5)
    assert weak == pytest.approx(1e-9, rel=1e-3)


def test_resistor_at_the_corner_temperature():
    hot = noise.density(point(corner=HOT)).at_40k
    cool = noise.density(point()).at_40k
    print(f"r1_nv_rthz = {cool.r1_v_rthz * 1e9:.4f} at 27 C, {hot.r1_v_rthz * 1e9:.4f} at 125 C")
    assert hot.r1_v_rthz / cool.r1_v_rthz == pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)
    assert hot.switches_v_rthz / cool.switches_v_rthz == \
        pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)


def test_switches_are_the_transmission_gate():
    # 1 kOhm parallel 3 kOhm, in both orders
    forward = noise.switch_term_v_rthz(1000.0, 3000.0, 27.0)
    backward = noise.switch_term_v_rthz(3000.0, 1000.0, 27.0)
    print(f"switches_nv_rthz = {forward * 1e9:.4f}")
    assert forward == pytest.approx(math.sqrt(2 * FOUR_KT_27C * 750.0), rel=1e-12)
    assert backward == pytest.approx(forward, rel=1e-12)


# sum and largest term

def test_total_is_root_sum_of_squares():
    total = noise.total_v_rthz([3e-9, 4e-9])
    print(f"total of 3 and 4 nV/rtHz: {total * 1e9:.3f} nV/rtHz, linear sum 7")
    assert total == pytest.approx(5e-9, rel=1e-12)

    terms = noise.density(point()).at_40k
    linear = sum(terms.terms.values())
    squares = math.sqrt(sum(value ** 2 for value in terms.terms.values()))
    assert terms.total_v_rthz == pytest.approx(squares, rel=1e-12)
    assert terms.total_v_rthz < 0.9 * linear


def test_largest_in_both_orders():
    assert noise.largest({"pair": 2e-9, "load": 3e-9}) == "load"
    assert noise.largest({"load": 3e-9, "pair": 2e-9}) == "load"
    assert noise.largest({"pair": 3e-9, "load": 2e-9}) == "pair"
    assert noise.largest({"load": 2e-9, "pair": 3e-9}) == "pair"


def test_report_names_the_largest_term():
    quiet = noise.density(point())
    loud = noise.density(with_device("load", noise_40k_v_rthz=40e-9))
    for result, name in ((quiet, "pair"), (loud, "load")):
        lines = noise.report(result)
        print("\n".join(lines))
        assert result.at_40k.largest == name
        assert f"largest {name}" in lines[0]
    assert loud.at_1k.largest == "pair"


# refused inputs

BAD = [math.nan, math.inf, 0.0, -1e-30, -3e-9, None, "1e-9", True]


@pytest.mark.parametrize("value", BAD, ids=repr)
@pytest.mark.parametrize("field", ["gm_s", "gds_s", "noise_1k_v_rthz", "noise_40k_v_rthz"])
@pytest.mark.parametrize("role", list(DEVICES))
def test_bad_device_value_is_refused(role, field, value):
    with pytest.raises(noise.NoiseError) as error:
        noise.density(with_device(role, **{field: value}))
    print(f"{role} {field} = {value!r}: {error.value}")
    assert "point at tt" in str(error.value) and f"{role} {field}" in str(error.value)


@pytest.mark.parametrize("value", BAD, ids=repr)
def test_bad_r1_and_switch_are_refused(value):
    with pytest.raises(noise.NoiseError, match="R1"):
        noise.density(point(r1_ohm=value))
    switches = {"input_n": switch("input_n", 1000.0), "input_p": switch("input_p", value)}
    with pytest.raises(noise.NoiseError, match="input_p ron_ohm"):
        noise.density(point(switches=switches))


def test_limit_is_zero():
    # just past zero on either side
    assert noise.pair_term_v_rthz(1e-30) > 0
    with pytest.raises(noise.NoiseError):
        noise.pair_term_v_rthz(-1e-30)
    assert noise.resistor_term_v_rthz(1000.0, -273.14) > 0
    with pytest.raises(noise.NoiseError, match="absolute zero"):
        noise.resistor_term_v_rthz(1000.0, -273.15)
    with pytest.raises(noise.NoiseError):
        noise.resistor_term_v_rthz(1000.0, math.nan)


def test_empty_and_bad_terms_are_refused():
    with pytest.raises(noise.NoiseError):
        noise.total_v_rthz([])
    with pytest.raises(noise.NoiseError):
        noise.largest({})
    with pytest.raises(noise.NoiseError):
        noise.total_v_rthz([1e-9, math.nan])
    with pytest.raises(noise.NoiseError):
        noise.largest({"pair": math.nan, "load": 1e-9})
    with pytest.raises(noise.NoiseError):
        noise.terms_at(point(), "10k")


@pytest.mark.parametrize("role", list(DEVICES))
def test_missing_device_role_is_refused(role):
    devices = {name: device(name, *values) for name, values in DEVICES.items() if name != role}
    with pytest.raises(noise.NoiseError, match=f"no {role}") as error:
        noise.density(point(devices=devices))
    print(f"without {role}: {error.value}")


@pytest.mark.parametrize("role", list(RON_OHM))
def test_missing_input_switch_is_refused(role):
    switches = {name: switch(name, ron) for name, ron in RON_OHM.items() if name != role}
    with pytest.raises(noise.NoiseError, match=f"no switch {role}") as error:
        noise.density(point(switches=switches))
    print(f"without {role}: {error.value}")
