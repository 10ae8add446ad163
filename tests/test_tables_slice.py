"""Committed device tables, and one slice of them built again"""

import json
from pathlib import Path

import numpy as np
import pytest

from pirto import sweep, tables
from pirto.kit import CORNERS, KIT, TEMPS_C
from pirto.sweep import Run

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tables"
SLICE_DEVICE, SLICE_CORNER, SLICE_TEMP = "nfet_g5v0d10v5", "ss", -40
SLICE_LENGTHS = (0.5, 4.0)


def test_committed_set_is_whole_and_small():
    paths = sorted(COMMITTED.rglob("*.npz"))
    size = sum(path.stat().st_size for path in paths)
    print(f"{len(paths)} files, {size / 1e6:.2f} MB")
    assert len(paths) == 2 * len(CORNERS) * len(TEMPS_C) + 1
    assert size < 20e6, f"{size / 1e6:.1f} MB, limit 20 MB"


@pytest.mark.parametrize("name", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_every_table_names_its_origin(name):
    for corner in CORNERS:
        for temp in TEMPS_C:
            table = tables.load_table(COMMITTED / sweep.table_name(name, corner, temp))
            header = table.header
            assert header["generator"].startswith("pirto tables")
            assert header["kit"] == KIT and header["kit_path"].endswith("sky130.lib.spice")
            assert (header["device"], header["corner"], header["temp_c"]) == (name, corner, temp)
            assert header["grid"]["length_um"] == table.length_um.tolist()
            assert header["noise_nan_count"] == int(np.isnan(table.noise).sum())
            assert header["nan_count"] == int(np.isnan(table.values).sum()) == 0


def test_slice_built_again_matches(tmp_path):
    written = sweep.build(tmp_path / "tables", tmp_path / "runs", devices=[SLICE_DEVICE],
                          corners=[SLICE_CORNER], temps_c=[SLICE_TEMP], lengths_um=SLICE_LENGTHS,
                          mismatch=False, jobs=2)
    name = sweep.table_name(SLICE_DEVICE, SLICE_CORNER, SLICE_TEMP)
    assert written == [tmp_path / "tables" / name]
    fresh = tables.load_table(written[0])
    committed = tables.load_table(COMMITTED / name)
    rows = [committed.length_um.tolist().index(length) for length in SLICE_LENGTHS]

    for label, new, old in (("values", fresh.values, committed.values[:, rows]),
                            ("noise", fresh.noise, committed.noise[:, rows])):
        same_nan = np.array_equal(np.isnan(new), np.isnan(old))
        worst = float(np.nanmax(np.abs(new - old) / np.maximum(np.abs(old), 1e-30)))
        print(f"{label}: {int(np.isnan(new).sum())} NaN, largest relative change {worst:.2e}")
        assert same_nan, f"{label}: NaN entries moved"
        assert worst < 1e-3, f"{label}: changed by {worst:.2e}"


def test_mismatch_size_built_again_matches(tmp_path):
    with np.load(COMMITTED / "mismatch.npz") as data:
        header = json.loads(str(data["header"]))
    size = header["devices"][SLICE_DEVICE]["sizes"][2]
    run = Run("mismatch", SLICE_DEVICE, "tt", 27, size_um=(size["width_um"], size["length_um"]),
              seed=size["seed"])
    fresh = sweep.execute(run, tmp_path / run.name)
    print(f"{run.name}: sigma(Vth) {fresh['sigma_vth_v'] * 1e3:.4f} mV, "
          f"committed {size['sigma_vth_v'] * 1e3:.4f} mV")
    for key in ("sigma_vth_v", "sigma_id_rel", "sigma_beta_rel"):
        assert fresh[key] == pytest.approx(size[key], rel=1e-6)
