"""xhigh_po unit against the kit model in ngspice"""

from pathlib import Path

import pytest

from pirto import rfb
from pirto.sizing import load_sizing
from tests.kit_spice import LIBRARY, run_deck

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
INSTANCES = 300


def unit_deck(section, length_um, count):
    # Each instance draws its own mismatch, so one operating point gives every sample.
    lines = ["* xhigh_po units at 10 mV", f".lib {LIBRARY} {section}", ".option seed=7", ".temp 27",
             "VT top 0 10m"]
    for index in range(count):
        lines.append(f"V{index} top n{index} 0")
        lines.append(f"X{index} n{index} 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={length_um:g}")
    lines += [".control", "op", f"let r = vector({count})"]
    lines += [f"let r[{index}] = 10m / i(V{index})" for index in range(count)]
    lines += ["let mean_r = mean(r)", "let sigma_r = sqrt(mean((r - mean_r)^2))",
              "echo \"mean_ohm = $&mean_r\"", "echo \"sigma_ohm = $&sigma_r\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def network():
    return load_sizing(SIZING).rfb


def test_unit_resistance(tmp_path, network):
    values = run_deck(unit_deck("tt", network.unit_length_um, 1), tmp_path)
    hand = rfb.unit_resistance_ohm(network.unit_length_um, network.unit_width_um)
    print(f"tt 27 C: ngspice {values['mean_ohm']:.1f} Ohm, hand {hand:.1f} Ohm")
    assert values["mean_ohm"] == pytest.approx(hand, rel=0.005)


def test_unit_mismatch(tmp_path, network):
    values = run_deck(unit_deck("tt_mm", network.unit_length_um, INSTANCES), tmp_path)
    hand = rfb.unit_sigma_ohm(network.unit_length_um, network.unit_width_um)
    print(f"tt_mm, {INSTANCES} units: sigma {values['sigma_ohm']:.2f} Ohm, hand {hand:.2f} Ohm")

    # 300 samples estimate sigma within about 4 % at one standard error
    assert values["sigma_ohm"] == pytest.approx(hand, rel=0.15)
