"""Offset equation tests"""

import dataclasses
import math
import re

import pytest

from pirto import offset, tables
from pirto.corners import Corner
from pirto.offset import OffsetError
from pirto.opamp import Device, Point, SwitchPoint

TT = Corner("tt", "tt", 3.3, 27.0)
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# round coefficients, so that every hand number below can be followed
MISMATCH_N = tables.Mismatch(NFET, a_vt_mv_um=10.0, a_beta_pct_um=1.0, a_vt_fit_residual=0.0,
                             a_beta_fit_residual=0.0)
MISMATCH_P = tables.Mismatch(PFET, a_vt_mv_um=15.0, a_beta_pct_um=2.0, a_vt_fit_residual=0.0,
                             a_beta_fit_residual=0.0)
FITS = {"mismatch_n": MISMATCH_N, "mismatch_p": MISMATCH_P}
UV = 1e-6
HAND = 1e-3


def device(role, name, w_um, l_um, gm_s, gds_s, id_a=10e-6):
    return Device(role=role, name=name, w_um=w_um, l_um=l_um, id_a=id_a, vgs_v=1.2, vds_v=0.5,
                  vsb_v=0.0, vth_v=0.9, vdsat_v=0.2, gm_s=gm_s, gds_s=gds_s, cgg_f=1e-13,
                  cdd_f=1e-14, noise_1k_v_rthz=1e-7, noise_40k_v_rthz=1e-8)


def switch(role, name, w_um, l_um, vgs_v, vth_v, ron_ohm, current_a, cgg_f):
    return SwitchPoint(role=role, name=name, w_um=w_um, l_um=l_um, vgs_v=vgs_v, vsb_v=0.0,
                       vth_v=vth_v, ron_ohm=ron_ohm, current_a=current_a, cgg_f=cgg_f)


def point(devices=None, switches=None, **changes):
    """Stage 1 at 10 uA a side, with sizes and values picked for round hand numbers"""
    base_devices = {
        "pair": device("pair", NFET, 100, 2, 200e-6, 2e-6),
        "ncascode": device("ncascode", NFET, 50, 1, 300e-6, 3e-6),
        "pcascode": device("pcascode", PFET, 50, 2, 150e-6, 1.5e-6),
        "load": device("load", PFET, 20, 5, 80e-6, 0.5e-6),
    }
    base_switches = {
        "demodulator": switch("demodulator", NFET, 10, 2, 2.3, 0.8, 1000.0, 10e-6, 20e-15),
        "load": switch("load", PFET, 10, 1, 2.0, 1.0, 2000.0, 10e-6, 20e-15),
        "input_n": switch("input_n", NFET, 10, 0.5, 1.65, 0.85, 5000.0, 0.0, 30e-15),
        "input_p": switch("input_p", PFET, 20, 0.5, 1.65, 1.05, 5000.0, 0.0, 60e-15),
    }
    base_devices.update(devices or {})
    base_switches.update(switches or {})
    values = dict(corner=TT, devices=base_devices, switches=base_switches, nodes_v={},
                  r1_ohm=10e3, r2_ohm=1e6, sense_ohm=1e6, rm_ohm=1e3, cm1_f=6e-12, cm2_f=3e-12,
                  supply_a=200e-6)
    values.update(changes)
    return Point(**values)


def replace(role, **changes):
    return dataclasses.replace(point().devices[role], **changes)


def check(result, name, hand_uv):
    value = result.term(name).sigma_v / UV
    print(f"{result.corner} {result.kind}: {name} = {value:.4f} uV (hand {hand_uv:.4f} uV)")
    assert value == pytest.approx(hand_uv, rel=HAND), \
        f"{name} is {value:.4f} uV, hand {hand_uv:.4f} uV"


def test_cascode_factor_against_hand():
    # 300 uS / (1 + 300 / (2 + 3)) = 300 / 61 uS
    factor = offset.cascode_factor_s(300e-6, 2e-6, 3e-6)
    print(f"cascode factor = {factor / UV:.4f} uS (hand 4.9180 uS)")
    assert factor == pytest.approx(4.9180e-6, rel=HAND)


def test_hazard_example():
    # A cascode of negligible gds over a pair of gm/gds 100 leaves gds_pair/gm1 of its dVt.
    value = offset.cascode_vt_v(1.5e-3, 100 * 200e-6, 2e-6, 2e-10, 200e-6)
    print(f"hazard example: cascode term = {value / UV:.2f} uV (architecture 15 uV)")
    assert value == pytest.approx(15e-6, rel=2e-3)

    # Two such sides add to 21 uV sigma and 64 uV at 3 sigma.
    both = offset.rss([value, value])
    print(f"hazard example: two sides = {both / UV:.1f} uV, 3 sigma {3 * both / UV:.1f} uV")
    assert both / UV == pytest.approx(21.2, abs=0.1)
    assert 3 * both / UV == pytest.approx(63.6, abs=0.2)


def test_unchopped_terms_against_hand():
    result = offset.unchopped(point(), **FITS)

    # 10 mV um / sqrt(200 um^2)
    check(result, "pair Vt", 707.107)
    # 15 mV um / sqrt(100 um^2) x 80 uS / 200 uS
    check(result, "load Vt", 600.0)
    # 10 mV um / sqrt(50 um^2) x (300 / 61 uS) / 200 uS
    check(result, "ncascode Vt", 34.776)
    # 15 mV um / sqrt(100 um^2) x (150 / (1 + 150 / (0.5 + 1.5)) uS) / 200 uS
    check(result, "pcascode Vt", 14.803)
    # 1 % um / sqrt(200 um^2) x 10 uA / 200 uS
    check(result, "pair beta", 35.355)
    # 2 % um / sqrt(100 um^2) x 10 uA / 200 uS
    check(result, "load beta", 100.0)
    # 1 % um / sqrt(50 um^2) x 50 mV / 61
    check(result, "ncascode beta", 1.1592)
    # 2 % um / sqrt(100 um^2) x 50 mV / 76
    check(result, "pcascode beta", 1.3158)

    print(f"tt unchopped: total = {result.total_v / UV:.2f} uV (hand 934.17 uV)")
    assert result.total_v / UV == pytest.approx(934.17, rel=HAND)


def test_residual_terms_against_hand():
    result = offset.residual(point(), **FITS)

    # with the output held: 10 mV um / sqrt(50 um^2) x 300 / 305 x 2 uS / 200 uS
    check(result, "ncascode Vt", 13.9103)
    # 15 mV um / sqrt(100 um^2) x 150 / 152 x 0.5 uS / 200 uS
    check(result, "pcascode Vt", 3.70066)
    # 10 uA x 1 kOhm x (10 mV um / sqrt(20 um^2)) / 1.5 V x 300 / 305 x 0.01
    check(result, "demodulator Ron", 0.146627)
    # 10 uA x 2 kOhm x (15 mV um / sqrt(10 um^2)) / 1.0 V x 150 / 152 x 0.0025
    check(result, "load chopper Ron", 0.234050)
    # charges of 67.08 aC (n) and 142.30 aC (p) give 157.32 aC, x 2 x 40 kHz x 9901 Ohm
    check(result, "input charge", 0.124611)
    # 3 ns x 40 kHz x 934.17 uV
    check(result, "duty", 0.112101)

    print(f"tt residual: total = {result.total_v / UV:.3f} uV (hand 14.398 uV)")
    assert result.total_v / UV == pytest.approx(14.398, rel=HAND)


def test_residual_weight_below_equation_3_21():
    # the thesis weight keeps the cascode's own gds, the held output does not
    thesis = offset.cascode_vt_v(1e-3, 300e-6, 2e-6, 3e-6, 200e-6)
    held = offset.cascode_residual_v(1e-3, 300e-6, 2e-6, 3e-6, 200e-6)
    print(f"cascode term: Equation 3.21 {thesis / UV:.3f} uV, output held {held / UV:.3f} uV")
    assert held == pytest.approx(1e-3 * 300 / 305 * 0.01, rel=HAND)
    # (300 / 61 uS) against 300 / 305 x 2 uS
    assert thesis / held == pytest.approx(2.5, rel=HAND)


def test_switch_and_charge_equations_against_hand():
    drop = offset.switch_drop_v(1000.0, 10e-6, 3e-3, 1.5)
    print(f"switch drop = {drop / UV:.3f} uV (hand 20.000 uV)")
    assert drop == pytest.approx(20e-6, rel=HAND)

    # half of 24 fC x 3 mV / 0.8 V
    charge = offset.injected_charge_c(24e-15, 3e-3, 0.8)
    print(f"injected charge = {charge * 1e18:.3f} aC (hand 45.000 aC)")
    assert charge == pytest.approx(45e-18, rel=HAND)

    # 2 x 40 kHz x 45 aC x 5 kOhm, for R1 = R2 = 10 kOhm
    value = offset.charge_injection_v(45e-18, 40e3, 10e3, 10e3)
    print(f"charge injection = {value * 1e9:.3f} nV (hand 18.000 nV)")
    assert value == pytest.approx(18e-9, rel=HAND)


def test_duty_error_from_half_periods():
    period_s = 1 / 40e3
    high_s = period_s / 2 + offset.EDGE_S / 2
    low_s = period_s / 2 - offset.EDGE_S / 2
    duty = high_s / (high_s + low_s)
    derived = abs(2 * duty - 1)
    value = offset.duty_error(offset.EDGE_S, 40e3)
    print(f"duty error: |2D - 1| = {value:.4e} (half periods give {derived:.4e}, hand 1.2000e-04)")
    assert value == pytest.approx(1.2e-4, rel=HAND)
    assert value == pytest.approx(derived, rel=HAND)

    # the architecture's bound for 3 mV of stage-1 offset
    print(f"duty term for 3 mV: {value * 3e-3 / UV:.2f} uV (architecture: below 1 uV)")
    assert value * 3e-3 < 1e-6


def test_terms_add_as_root_sum_of_squares():
    result = offset.residual(point(), **FITS)
    linear = sum(term.sigma_v for term in result.terms)
    squares = math.sqrt(sum(term.sigma_v ** 2 for term in result.terms))
    print(f"tt residual: rss {result.total_v / UV:.3f} uV, linear sum {linear / UV:.3f} uV")
    assert result.total_v == pytest.approx(squares, rel=1e-12)
    assert result.total_v < 0.8 * linear
    assert offset.rss([3.0, 4.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("first_v, second_v, name", [(2e-6, 1e-6, "first"),
                                                     (1e-6, 2e-6, "second")])
def test_largest_term_in_both_orders(first_v, second_v, name):
    result = offset.Offset("tt", "residual", (offset.Term("first", "pair", first_v),
                                              offset.Term("second", "load", second_v)))
    print(f"first {first_v / UV:g} uV, second {second_v / UV:g} uV: largest {result.largest.name}")
    assert result.largest.name == name


@pytest.mark.parametrize("load_gds_s, name", [(0.5e-6, "ncascode Vt"), (5e-6, "pcascode Vt")])
def test_report_names_largest_residual_term(load_gds_s, name):
    # A load gds of 5 uS lifts the pcascode term to 1.5 mV x 150 / 156.5 x 5 / 200 = 35.9 uV.
    lines = offset.report(point(devices={"load": replace("load", gds_s=load_gds_s)}), **FITS)
    for line in lines:
        print(line)
    assert re.fullmatch(r"tt: unchopped 3 sigma \d+\.\d\d mV, largest [a-z ]+Vt \d+\.\d\d mV",
                        lines[0]), lines[0]
    match = re.fullmatch(r"tt: residual 3 sigma ([\d.]+) uV, largest (.+) ([\d.]+) uV", lines[1])
    assert match, lines[1]
    assert match.group(2) == name, f"largest term named {match.group(2)}, expected {name}"


@pytest.mark.parametrize("load_gm_s, name", [(80e-6, "pair Vt"), (120e-6, "load Vt")])
def test_report_names_largest_unchopped_term(load_gm_s, name):
    # 15 mV um / 10 um x 120 / 200 = 900 uV, above the pair's 707 uV
    lines = offset.report(point(devices={"load": replace("load", gm_s=load_gm_s)}), **FITS)
    print(lines[0])
    assert f"largest {name} " in lines[0], f"{lines[0]!r} does not name {name}"


def test_report_values_at_three_sigma():
    lines = offset.report(point(), **FITS)
    for line in lines:
        print(line)
    # 3 x 934.17 uV and 3 x 707.11 uV, then 3 x 14.398 uV and 3 x 13.910 uV
    assert lines[0] == "tt: unchopped 3 sigma 2.80 mV, largest pair Vt 2.12 mV"
    assert lines[1] == "tt: residual 3 sigma 43.2 uV, largest ncascode Vt 41.7 uV"


@pytest.mark.parametrize("role", offset.STAGE1_ROLES)
@pytest.mark.parametrize("field", ["gm_s", "gds_s"])
@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-6])
def test_bad_conductance_refused(role, field, value):
    bad = point(devices={role: replace(role, **{field: value})})
    for function in (offset.unchopped, offset.residual):
        with pytest.raises(OffsetError, match=f"tt: {role} {field} is") as error:
            function(bad, **FITS)
        print(f"{function.__name__}, {role} {field} = {value}: {error.value}")


@pytest.mark.parametrize("role", offset.STAGE1_ROLES)
def test_missing_device_refused(role):
    devices = dict(point().devices)
    del devices[role]
    bad = dataclasses.replace(point(), devices=devices)
    for function in (offset.unchopped, offset.residual):
        with pytest.raises(OffsetError, match=f"no {role} device") as error:
            function(bad, **FITS)
        print(f"{function.__name__} without {role}: {error.value}")


@pytest.mark.parametrize("role", ["demodulator", "load", "input_n", "input_p"])
def test_missing_switch_refused(role):
    switches = dict(point().switches)
    del switches[role]
    bad = dataclasses.replace(point(), switches=switches)
    with pytest.raises(OffsetError, match=f"no {role} switch") as error:
        offset.residual(bad, **FITS)
    print(f"residual without switch {role}: {error.value}")


@pytest.mark.parametrize("role", ["demodulator", "load"])
def test_switch_below_threshold_refused(role):
    off = dataclasses.replace(point().switches[role], vgs_v=0.5)
    with pytest.raises(OffsetError, match=f"switch {role} does not conduct") as error:
        offset.residual(point(switches={role: off}), **FITS)
    print(f"{role} switch at VGS 0.5 V: {error.value}")


def test_input_gate_with_one_device_off():
    # input_p at VGS 1.0 V below its 1.05 V threshold leaves the 67.08 aC of input_n,
    # x 2 x 40 kHz x 9901 Ohm
    off = dataclasses.replace(point().switches["input_p"], vgs_v=1.0)
    check(offset.residual(point(switches={"input_p": off}), **FITS), "input charge", 0.053134)

    # with input_n off as well the gate does not conduct
    both = {"input_p": off, "input_n": dataclasses.replace(point().switches["input_n"], vgs_v=0.8)}
    with pytest.raises(OffsetError, match="input gate does not conduct") as error:
        offset.residual(point(switches=both), **FITS)
    print(f"both input devices off: {error.value}")


def test_garbled_fit_refused():
    garbled = dataclasses.replace(MISMATCH_P, a_beta_pct_um=math.nan)
    with pytest.raises(OffsetError, match="sigma of beta") as error:
        offset.unchopped(point(), mismatch_n=MISMATCH_N, mismatch_p=garbled)
    print(f"NaN A_beta: {error.value}")


def test_default_fits_come_from_tables():
    fits = {"mismatch_n": tables.mismatch(NFET), "mismatch_p": tables.mismatch(PFET)}
    default = offset.residual(point())
    given = offset.residual(point(), **fits)
    print(f"tt residual with the table fits: {default.total_v / UV:.3f} uV")
    assert default.total_v == pytest.approx(given.total_v, rel=1e-12)
    assert default.total_v != pytest.approx(offset.residual(point(), **FITS).total_v, rel=1e-3)
