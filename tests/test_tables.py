"""Table lookup on small made-up tables"""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pirto import sweep, tables
from pirto.sweep import Run
from pirto.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tables"
DEVICE = "nfet_g5v0d10v5"
SHAPE = (len(sweep.QUANTITIES), len(sweep.LENGTHS_UM), len(sweep.VGS_V), len(sweep.VDS_V),
         len(sweep.VSB_V))
NOISE_SHAPE = (2, len(sweep.LENGTHS_UM), len(sweep.NOISE_VGS_V), len(sweep.NOISE_VDS_V),
               len(sweep.VSB_V))


def write(folder, values, noise, corner="tt", temp_c=27):
    run = Run("dc", DEVICE, corner, temp_c, sweep.LENGTHS_UM)
    path = folder / sweep.table_name(DEVICE, corner, temp_c)
    sweep.write_table(path, run, values, noise)
    return path


def random_tables(folder, seed=1):
    # unequal neighbours in both orders on every axis; a flat threshold means no shift
    rng = np.random.default_rng(seed)
    values = rng.uniform(1.0, 3.0, SHAPE)
    values[tables.NAMES.index("vth_v")] = 0.8
    noise = rng.uniform(1e-8, 3e-8, NOISE_SHAPE)
    write(folder, values, noise)
    return tables.load_table(folder / sweep.table_name(DEVICE, "tt", 27))


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    folder = tmp_path_factory.mktemp("made_up")
    return folder, random_tables(folder)


def test_grid_point_returns_stored_value(made_up):
    folder, table = made_up
    for quantity in ("id_a", "gds_s", "cgg_f", "noise_40k_v_rthz"):
        noise = quantity in tables.NOISE_NAMES
        gates = table.noise_vgs_v if noise else table.vgs_v
        drains = table.noise_vds_v if noise else table.vds_v
        data = table.noise[1] if noise else table.values[tables.NAMES.index(quantity)]
        for index in [(0, 0, 0, 0), (3, 17, 4, 2), (6, -1, -1, -1)]:
            length, gate, drain, body = index
            stored = float(data[length, gate, drain, body])
            found = tables.lookup(DEVICE, "tt", 27, table.length_um[length], quantity,
                                  vgs=gates[gate], vds=drains[drain], vsb=table.vsb_v[body],
                                  folder=folder)
            print(f"{quantity} at {index}: stored {stored:.6g}, lookup {found:.6g}")
            assert found == pytest.approx(stored, rel=1e-9)


@pytest.mark.parametrize("axis", ["length_um", "vgs", "vds", "vsb"])
def test_between_neighbours_in_both_orders(made_up, axis):
    folder, table = made_up
    grids = {"length_um": table.length_um, "vgs": table.vgs_v, "vds": table.vds_v,
             "vsb": table.vsb_v}
    base = {"length_um": 1, "vgs": 40, "vds": 3, "vsb": 0}
    orders = set()
    for step in range(min(4, grids[axis].size - 1 - base[axis])):
        index = dict(base)
        index[axis] = base[axis] + step
        point = {name: float(grids[name][position]) for name, position in index.items()}
        low = tables.lookup(DEVICE, "tt", 27, point["length_um"], "gm_s", vgs=point["vgs"],
                            vds=point["vds"], vsb=point["vsb"], folder=folder)
        point[axis] = 0.3 * grids[axis][index[axis]] + 0.7 * grids[axis][index[axis] + 1]
        middle = tables.lookup(DEVICE, "tt", 27, point["length_um"], "gm_s", vgs=point["vgs"],
                               vds=point["vds"], vsb=point["vsb"], folder=folder)
        point[axis] = float(grids[axis][index[axis] + 1])
        high = tables.lookup(DEVICE, "tt", 27, point["length_um"], "gm_s", vgs=point["vgs"],
                             vds=point["vds"], vsb=point["vsb"], folder=folder)
        print(f"{axis} step {step}: {low:.4f} .. {middle:.4f} .. {high:.4f}")
        assert min(low, high) <= middle <= max(low, high)
        orders.add(low < high)
    assert orders == {True, False}, "the made-up table must hold both orders on this axis"


def test_interpolation_follows_the_threshold(tmp_path):
    # a square law with a body effect: the lookup must track the threshold, not blend curves
    gates = np.array(sweep.VGS_V)[None, :, None, None]
    bodies = np.array(sweep.VSB_V)[None, None, None, :]
    threshold = 0.8 + 0.9 * (np.sqrt(tables.PHI_V + bodies) - math.sqrt(tables.PHI_V))
    overdrive = np.maximum(gates - threshold, 0.0) + 0.05
    current = 1e-4 * overdrive ** 2 * np.ones((len(sweep.LENGTHS_UM), 1, len(sweep.VDS_V), 1))
    values = np.ones(SHAPE)
    values[tables.NAMES.index("id_a")] = current
    values[tables.NAMES.index("vth_v")] = threshold * np.ones_like(current)
    write(tmp_path, values, np.full(NOISE_SHAPE, 1e-8))

    vsb, vgs = 0.25, 1.6125
    exact_threshold = 0.8 + 0.9 * (math.sqrt(tables.PHI_V + vsb) - math.sqrt(tables.PHI_V))
    exact = 1e-4 * (vgs - exact_threshold + 0.05) ** 2
    found = tables.lookup(DEVICE, "tt", 27, 1.0, "id_a", vgs=vgs, vds=1.0, vsb=vsb,
                          folder=tmp_path)
    print(f"square law at VSB {vsb} V: exact {exact:.5g} A, lookup {found:.5g} A")
    assert found == pytest.approx(exact, rel=0.005)


def test_width_scaling(made_up):
    folder, _ = made_up
    arguments = (DEVICE, "tt", 27, 2.0)
    bias = {"vgs": 1.2, "vds": 1.0, "vsb": 0.0, "folder": folder}
    current = tables.lookup(*arguments, "id_a", **bias)
    noise = tables.lookup(*arguments, "noise_40k_v_rthz", **bias)
    threshold = tables.lookup(*arguments, "vth_v", **bias)
    assert tables.lookup(*arguments, "id_a", width_um=40, **bias) == pytest.approx(4 * current)
    assert tables.lookup(*arguments, "noise_40k_v_rthz", width_um=40, **bias) == pytest.approx(
        noise / 2)
    assert tables.lookup(*arguments, "vth_v", width_um=40, **bias) == pytest.approx(threshold)
    with pytest.raises(TableError, match="positive"):
        tables.lookup(*arguments, "id_a", width_um=0, **bias)


@pytest.mark.parametrize("request_, message", [
    ({"length_um": 0.499}, "length_um = 0.499 is outside"),
    ({"length_um": 8.01}, "length_um = 8.01 is outside"),
    ({"vgs": 3.601}, "vgs = 3.601 is outside"),
    ({"vds": 0.049}, "vds = 0.049 is outside"),
    ({"vsb": -0.001}, "vsb = -0.001 is outside"),
    ({"vsb": 2.001}, "vsb = 2.001 is outside"),
    ({"temp_c": 85}, "no table at 85 C"),
    ({"corner": "tf"}, "corner tf"),
    ({"quantity": "gm_ms"}, "unknown quantity gm_ms"),
])
def test_requests_outside_the_tables_fail(made_up, request_, message):
    folder, _ = made_up
    point = {"corner": "tt", "temp_c": 27, "length_um": 2.0, "quantity": "id_a", "vgs": 1.2,
             "vds": 1.0, "vsb": 0.0}
    point.update(request_)
    with pytest.raises(TableError, match=message) as error:
        tables.lookup(DEVICE, point["corner"], point["temp_c"], point["length_um"],
                      point["quantity"], vgs=point["vgs"], vds=point["vds"], vsb=point["vsb"],
                      folder=folder)
    print(error.value)


def test_nan_entry_is_never_used(tmp_path):
    values = np.ones(SHAPE)
    values[tables.NAMES.index("vth_v")] = 0.8
    noise = np.full(NOISE_SHAPE, 1e-8)
    noise[1, 0, -1, 0, 0] = np.nan
    path = write(tmp_path, values, noise)
    header = tables.load_table(path).header
    assert header["noise_nan_count"] == 1
    assert header["noise_nan_points"][0]["vgs_v"] == sweep.NOISE_VGS_V[-1]
    with pytest.raises(TableError, match="NaN"):
        tables.lookup(DEVICE, "tt", 27, 0.5, "noise_40k_v_rthz", vgs=3.55, vds=0.1, vsb=0.0,
                      folder=tmp_path)
    assert tables.lookup(DEVICE, "tt", 27, 0.5, "noise_1k_v_rthz", vgs=3.55, vds=0.1, vsb=0.0,
                         folder=tmp_path) == pytest.approx(1e-8, rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        tables.lookup(DEVICE, "tt", 27, 1.0, "id_a", vgs=1.2, vds=1.0, folder=tmp_path)


def test_unknown_device_fails(made_up):
    folder, _ = made_up
    with pytest.raises(TableError, match="unknown device nokit"):
        tables.lookup("nokit_nfet", "tt", 27, 1.0, "id_a", vgs=1.2, vds=1.0, folder=folder)


def committed_copy(tmp_path):
    source = COMMITTED / sweep.table_name(DEVICE, "tt", 27)
    target = tmp_path / sweep.table_name(DEVICE, "tt", 27)
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    return target


def test_table_of_another_kit_fails(tmp_path):
    path = committed_copy(tmp_path)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    header = json.loads(str(arrays["header"]))
    header["kit"] = "nokit"
    arrays["header"] = np.array(json.dumps(header))
    with open(path, "wb") as stream:
        np.savez_compressed(stream, **arrays)
    with pytest.raises(TableError, match="kit nokit") as error:
        tables.lookup(DEVICE, "tt", 27, 1.0, "id_a", vgs=1.2, vds=1.0, folder=tmp_path)
    print(error.value)


@pytest.mark.parametrize("keep", [0, 100, 0.5])
def test_truncated_table_fails(tmp_path, keep):
    path = committed_copy(tmp_path)
    data = path.read_bytes()
    size = int(len(data) * keep) if isinstance(keep, float) else keep
    path.write_bytes(data[:size])
    with pytest.raises(TableError, match="not a readable device table") as error:
        tables.lookup(DEVICE, "tt", 27, 1.0, "id_a", vgs=1.2, vds=1.0, folder=tmp_path)
    print(error.value)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / sweep.table_name(DEVICE, "tt", 27)
    path.parent.mkdir()
    path.write_text("id_a gm_s\n1 2\n")
    with pytest.raises(TableError, match="not a readable device table"):
        tables.lookup(DEVICE, "tt", 27, 1.0, "id_a", vgs=1.2, vds=1.0, folder=tmp_path)


def test_mismatch_table_faults(tmp_path):
    with pytest.raises(TableError, match="no mismatch table"):
        tables.mismatch(DEVICE, folder=tmp_path)
    with np.load(COMMITTED / "mismatch.npz") as data:
        arrays = {name: data[name] for name in data.files}
    header = json.loads(str(arrays["header"]))
    header["kit"] = "nokit"
    arrays["header"] = np.array(json.dumps(header))
    with open(tmp_path / "mismatch.npz", "wb") as stream:
        np.savez_compressed(stream, **arrays)
    with pytest.raises(TableError, match="kit nokit"):
        tables.mismatch(DEVICE, folder=tmp_path)


@pytest.mark.parametrize("name", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_width_for_meets_its_targets(name):
    point = tables.width_for(100e-6, 12.0, name, "tt", 27, 2.0, vds=1.0, vsb=0.0)
    gm = tables.lookup(name, "tt", 27, 2.0, "gm_s", vgs=point.vgs_v, vds=1.0,
                       width_um=point.width_um)
    print(f"{name}: W = {point.width_um:.2f} um, VGS = {point.vgs_v:.3f} V, "
          f"ID = {point.id_a * 1e6:.2f} uA, gm/ID = {point.gm_id:.2f}")
    assert gm == pytest.approx(100e-6, rel=1e-6)
    assert point.gm_id == pytest.approx(12.0, rel=0.01)


def test_width_for_refuses_what_the_device_cannot_reach():
    with pytest.raises(TableError, match="above the largest"):
        tables.width_for(100e-6, 60.0, DEVICE, "tt", 27, 2.0, vds=1.0)

    # the nfet reaches gm/ID 20 at 2 um only far below its threshold, where leakage rules
    with pytest.raises(TableError, match="above the largest, 18.7") as error:
        tables.width_for(100e-6, 20.0, DEVICE, "tt", 27, 2.0, vds=1.0)
    print(error.value)
    assert tables.width_for(100e-6, 18.5, DEVICE, "tt", 27, 2.0, vds=1.0).vgs_v > 0.6
    with pytest.raises(TableError, match="must be positive"):
        tables.width_for(-1e-6, 10.0, DEVICE, "tt", 27, 2.0, vds=1.0)
