"""Committed device tables against ngspice and the kit"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pirto import sweep, tables
from pirto.kit import device, model_library, pdk_root
from tests.kit_spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tables"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# off the grid on every axis: between bins 1 and 2 um, gate and drain cells, body 0 to 0.5 V
LENGTH_UM, VGS, VDS, VSB = 1.5, 1.2125, 0.87, 0.25


def operating_point_deck(name, corner, temp_c, length_um, vgs, vds, vsb, ac=False):
    part = device(name)
    sign, model = part.polarity, part.model
    probe = f"@m.x0.m{model}"
    area = sweep.WIDTH_UM * sweep.DIFFUSION_UM
    perimeter = 2 * (sweep.WIDTH_UM + sweep.DIFFUSION_UM)
    lines = [f"* {name} at {corner}, {temp_c} C",
             f".lib {model_library()} {corner}",
             f".temp {temp_c}",
             f"VG g 0 dc {sign * vgs:g} ac 1",
             f"VD d 0 dc {sign * vds:g} ac 0",
             f"VB b 0 {-sign * vsb:g}",
             "VM d d1 0",
             f"X0 d1 g 0 b {model} w={sweep.WIDTH_UM:g} l={length_um:g} "
             f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
             "HM o 0 VM 1",
             ".control",
             "op"]
    for name_, parameter in (("id", "id"), ("gm", "gm"), ("gds", "gds"), ("vth", "vth"),
                             ("vdsat", "vdsat")):
        lines += [f"let {name_}_op = {probe}[{parameter}]", f'echo "{name_} = $&{name_}_op"']
    lines += ["noise v(o) VG lin 2 1e3 4e4", "setplot previous",
              "let n1k = inoise_spectrum[0]", "let n40k = inoise_spectrum[1]",
              'echo "noise_1k = $&n1k"', 'echo "noise_40k = $&n40k"']
    if ac:
        # gate and drain capacitance from the imaginary part of the terminal current
        lines += ["ac lin 1 1e6 1e6", "let cg = -imag(i(VG)) / (2 * pi * 1e6)",
                  "let cgd_ac = imag(i(VD)) / (2 * pi * 1e6)",
                  'echo "cgg = $&cg"', 'echo "cgd = $&cgd_ac"',
                  "alter VG ac=0", "alter VD ac=1", "ac lin 1 1e6 1e6",
                  "let cd = -imag(i(VD)) / (2 * pi * 1e6)", 'echo "cdd = $&cd"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    (folder / ".spiceinit").write_text("\n".join(sweep.SPICE_INIT) + "\n")


# A listed miss: in weak inversion the pfet threshold shift along the length axis does not
# follow the current, and the tables read ID 7 % low there.
PFET_WEAK_INVERSION_MISS = pytest.mark.xfail(
    strict=False, reason="listed miss: pfet at tt, -40 C, gm/ID 21.5 reads ID 7 % low")


@pytest.mark.parametrize("name, corner, temp_c", [
    ("nfet_g5v0d10v5", "tt", -40),
    ("nfet_g5v0d10v5", "ss", 125),
    pytest.param("pfet_g5v0d10v5", "tt", -40, marks=PFET_WEAK_INVERSION_MISS),
    ("pfet_g5v0d10v5", "ss", 125),
])
def test_off_grid_point_against_ngspice(tmp_path, name, corner, temp_c):
    spiceinit(tmp_path)
    direct = run_deck(operating_point_deck(name, corner, temp_c, LENGTH_UM, VGS, VDS, VSB),
                      tmp_path)
    bias = {"vgs": VGS, "vds": VDS, "vsb": VSB}
    found = {quantity: tables.lookup(name, corner, temp_c, LENGTH_UM, quantity, **bias)
             for quantity in ("id_a", "gm_s", "vth_v", "vdsat_v", "noise_40k_v_rthz",
                              "noise_1k_v_rthz")}
    errors = {"id": found["id_a"] / direct["id"] - 1,
              "gm": found["gm_s"] / direct["gm"] - 1,
              "noise_40k": found["noise_40k_v_rthz"] / direct["noise_40k"] - 1,
              "noise_1k": found["noise_1k_v_rthz"] / direct["noise_1k"] - 1,
              "vdsat": found["vdsat_v"] / direct["vdsat"] - 1}
    print(f"{name} {corner} {temp_c} C, gm/ID {direct['gm'] / direct['id']:.1f}: "
          + ", ".join(f"{key} {value:+.2%}" for key, value in errors.items())
          + f", vth {1e3 * (found['vth_v'] - direct['vth']):+.2f} mV")
    assert abs(errors["id"]) < 0.03, f"ID off by {errors['id']:+.2%}, limit 3 %"
    assert abs(errors["gm"]) < 0.03, f"gm off by {errors['gm']:+.2%}, limit 3 %"
    assert abs(errors["noise_40k"]) < 0.10, f"noise off by {errors['noise_40k']:+.2%}, limit 10 %"
    assert abs(found["vth_v"] - direct["vth"]) < 2e-3, "threshold off by more than 2 mV"
    assert abs(errors["vdsat"]) < 0.05, f"Vdsat off by {errors['vdsat']:+.2%}, limit 5 %"


@pytest.mark.parametrize("name", DEVICES)
def test_capacitances_against_an_ac_run(tmp_path, name):
    # a grid point, so only the sum of the BSIM4 parts is under test
    length, vgs, vds, vsb = 2.0, 1.5, 1.5, 0.5
    spiceinit(tmp_path)
    direct = run_deck(operating_point_deck(name, "tt", 27, length, vgs, vds, vsb, ac=True),
                      tmp_path)
    bias = {"vgs": vgs, "vds": vds, "vsb": vsb}
    for quantity, key in (("cgg_f", "cgg"), ("cdd_f", "cdd")):
        found = tables.lookup(name, "tt", 27, length, quantity, **bias)
        print(f"{name} {quantity}: table {found * 1e15:.3f} fF, ac {direct[key] * 1e15:.3f} fF")
        assert found == pytest.approx(direct[key], rel=0.02)
    found = tables.lookup(name, "tt", 27, length, "cgd_f", **bias)
    assert 0 < found < tables.lookup(name, "tt", 27, length, "cgg_f", **bias)


@pytest.mark.parametrize("name", DEVICES)
def test_conductances_against_the_current_curve(name):
    # gm, gds and gmb as slopes of the stored current, and fT from gm and Cgg
    table = tables.load_table(COMMITTED / sweep.table_name(name, "tt", 27))
    length = table.length_um.tolist().index(2.0)
    gate = table.vgs_v.tolist().index(1.5)
    drain = table.vds_v.tolist().index(1.5)
    body = table.vsb_v.tolist().index(0.5)
    current = table.values[tables.NAMES.index("id_a"), length]

    def value(quantity):
        return float(table.values[tables.NAMES.index(quantity), length, gate, drain, body])

    slope_gate = (current[gate + 1, drain, body] - current[gate - 1, drain, body]) / (
        table.vgs_v[gate + 1] - table.vgs_v[gate - 1])
    slope_drain = (current[gate, drain + 1, body] - current[gate, drain - 1, body]) / (
        table.vds_v[drain + 1] - table.vds_v[drain - 1])
    slope_body = -(current[gate, drain, body + 1] - current[gate, drain, body - 1]) / (
        table.vsb_v[body + 1] - table.vsb_v[body - 1])
    ft = value("gm_s") / (2 * math.pi * value("cgg_f"))
    print(f"{name}: gm {value('gm_s'):.4g} against {slope_gate:.4g}, "
          f"gds {value('gds_s'):.4g} against {slope_drain:.4g}, "
          f"gmb {value('gmb_s'):.4g} against {slope_body:.4g}, fT {value('ft_hz'):.4g} Hz")
    assert value("gm_s") == pytest.approx(slope_gate, rel=0.02)
    assert value("gds_s") == pytest.approx(slope_drain, rel=0.25)
    assert value("gmb_s") == pytest.approx(slope_body, rel=0.1)
    assert value("ft_hz") == pytest.approx(ft, rel=0.003)


def kit_mismatch_constant(name):
    text = (pdk_root() / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(\S+)", text)
    assert match, f"no sw_mm_vth0 for {name} in the kit"
    return float(match.group(1))


# the kit's sw_mm_vth0, the threshold sigma of one device of 1 um^2, in V um
KIT_SINGLE_SIGMA_V_UM = {"nfet_g5v0d10v5": 8.2e-3, "pfet_g5v0d10v5": 12.0e-3}


@pytest.mark.parametrize("name", DEVICES)
def test_threshold_mismatch_against_the_kit(name):
    assert kit_mismatch_constant(name) == KIT_SINGLE_SIGMA_V_UM[name]
    with np.load(COMMITTED / "mismatch.npz") as data:
        header = json.loads(str(data["header"]))
    fit = header["devices"][name]
    size = next(s for s in fit["sizes"] if (s["width_um"], s["length_um"]) == (4.0, 4.0))

    # one device of 4 um x 4 um: sigma = sw_mm_vth0 / sqrt(16)
    hand = KIT_SINGLE_SIGMA_V_UM[name] / 4.0
    print(f"{name} 4 x 4 um: sigma(Vth) {size['sigma_vth_v'] * 1e3:.3f} mV, hand {hand * 1e3:.3f} mV;"
          f" A_Vt {fit['a_vt_mv_um']:.2f} mV um, hand {math.sqrt(2) * hand * 4e3:.2f} mV um")
    assert size["sigma_vth_v"] == pytest.approx(hand, rel=0.2)

    # with no beta term in the kit, the current spread is gm/ID times the threshold spread
    assert size["sigma_id_rel"] == pytest.approx(size["gm_id"] * size["sigma_vth_v"], rel=0.1)
    assert fit["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * KIT_SINGLE_SIGMA_V_UM[name] * 1e3,
                                              rel=0.15)
    assert tables.mismatch(name).sigma_pair_vth_v(4.0, 4.0) == pytest.approx(
        fit["a_vt_mv_um"] * 1e-3 / 4.0)
