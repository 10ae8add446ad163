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
