"""Sizing loader tests"""

from pathlib import Path

import pytest

from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
CASES = ROOT / "tests/cases"


def sizing_with(tmp_path, **values):
    text = SIZING.read_text()
    for key, value in values.items():
        lines = [line for line in text.splitlines() if not line.startswith(f"{key} =")]
        lines.append(f"{key} = {value}")
        text = "\n".join(lines) + "\n"
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_committed_sizing():
    network = load_sizing(SIZING).rfb
    print(f"chopamp_rfb: L = {network.unit_length_um} um, W*L = {network.unit_area_um2:.1f} um^2")
    assert network.unit_area_um2 >= 30.0
    assert network.active_units == 202
    assert network.columns_per_string * network.rows == network.r2_units


@pytest.mark.parametrize("length_um, passes", [(5.23, False), (5.24, True)])
def test_unit_area_limit(tmp_path, length_um, passes):
    path = sizing_with(tmp_path, unit_length_um=length_um)
    print(f"L = {length_um} um: W*L = {5.73 * length_um:.2f} um^2")
    if passes:
        assert load_sizing(path).rfb.unit_length_um == length_um
    else:
        with pytest.raises(SizingError, match="below 30 um"):
            load_sizing(path)


@pytest.mark.parametrize("values, message", [
    ({"rows": 4}, "rows must be odd"),
    ({"rows": 3}, "rows must be odd and at least 5"),
    ({"r2_units": 99}, "do not fill"),
    ({"r2_units": 90}, "multiple of 4"),
    ({"unit_width_um": 2.85}, "5.73 um wide"),
    ({"unit": '"nokit_res_xhigh_po_5p73"'}, "not a kit xhigh_po device"),
    ({"rows": '"five"'}, "rows must be int"),
    ({"gain": 100}, "unknown key gain"),
])
def test_rejected_values(tmp_path, values, message):
    path = sizing_with(tmp_path, **values)
    print(f"case {values}: expect '{message}'")
    with pytest.raises(SizingError, match=message):
        load_sizing(path)


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="no such sizing file"):
        load_sizing(tmp_path / "absent.toml")


def test_garbled_file():
    with pytest.raises(SizingError, match="not a TOML file"):
        load_sizing(CASES / "sizing_garbled.toml")


def test_missing_key():
    with pytest.raises(SizingError, match="missing unit_length_um"):
        load_sizing(CASES / "sizing_missing_length.toml")


def sizing_replaced(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text, f"{old!r} is not in the committed sizing"
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_opamp():
    opamp = load_sizing(SIZING).ota
    pair = opamp.devices["pair"]
    print(f"chopamp_ota: pair {pair.count} x {pair.w_um}/{pair.l_um} um, "
          f"Cm1 {opamp.cm1.capacitance_f * 1e12:.2f} pF, Cm2 {opamp.cm2.capacitance_f * 1e12:.2f} pF")
    assert opamp.cm2.count % 2 == 0
    assert set(opamp.switches) == {"input_n", "input_p", "demodulator", "load"}


def test_mim_capacitance_by_hand():
    # 42 um square grown by 0.15 um on each side at 2 fF/um^2, three instances
    hand = 3 * 2e-15 * 42.15 ** 2
    value = load_sizing(SIZING).ota.cm1.capacitance_f
    print(f"Cm1 = {value * 1e12:.4f} pF, hand {hand * 1e12:.4f} pF")
    assert value == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }",
     "pair = { w_um = 40.0, l_um = 0.49, count = 4 }", "l_um = 0.49 is below 0.5"),
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }",
     "pair = { w_um = 40.0, l_um = 0.5, count = 4 }", None),
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }",
     "pair = { w_um = 40.0, l_um = 2.0, count = 0 }", "count must be positive"),
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }",
     "pair = { w_um = 40.0, l_um = 2.0, count = 2.5 }", "count must be int"),
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }",
     "pair = { w_um = 40.0, l_um = 2.0, count = 4, m = 2 }", "unknown key m"),
    ("pair = { w_um = 40.0, l_um = 2.0, count = 4 }\n", "", "missing pair"),
    ("cm2 = { w_um = 22.0, l_um = 22.0, count = 2 }",
     "cm2 = { w_um = 22.0, l_um = 22.0, count = 3 }", "must be even"),
    ('rm = { device = "sky130_fd_pr__res_high_po_0p69"',
     'rm = { device = "nokit_res_high_po_0p69"', "not a kit poly resistor"),
    ('device = "nfet_g5v0d10v5"\nw_um = 10.0\nl_um = 2.0',
     'device = "pfet_g5v0d10v5"\nw_um = 10.0\nl_um = 2.0', "must be nfet_g5v0d10v5"),
    ("tail = 4", "tail = -4", "tail must be positive"),
    ("logic_length_um = 0.5", "logic_length_um = \"half\"", "logic_length_um must be float"),
])
def test_rejected_opamp_values(tmp_path, old, new, message):
    path = sizing_replaced(tmp_path, old, new)
    print(f"case {new.strip() or 'removed ' + old.strip()}: expect {message or 'accepted'}")
    if message is None:
        assert load_sizing(path).ota.devices["pair"].l_um == 0.5
    else:
        with pytest.raises(SizingError, match=message):
            load_sizing(path)
