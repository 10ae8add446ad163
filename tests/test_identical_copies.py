"""Benches on electrically identical copies of the chopamp netlists"""

import importlib.util
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests.bench_decks import ROOT, bench_text, run_deck
from tests.test_chopped import chopped
from tests.test_ota_benches import corner_table, deck

COPIES = ROOT / "tests/cases/identical/copies.py"
NETLISTS = ROOT / "build/netlist"
CELLS = ("chopamp_ota", "chopamp_rfb", "chopamp")
STARTUP_CORNER = "ss_cold"
SETTLE_TOLERANCE = 0.01

_spec = importlib.util.spec_from_file_location("copies", COPIES)
copies = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(copies)

SMALL_OTA = """* two devices
.subckt pair A B G VDD VSS
XMCPD a a b VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2A_1 a g b VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=1.45 pd=20.58 ps=10.58
.ends pair
"""


def cell_texts(folder):
    return [(Path(folder) / f"{name}.spice").read_text() for name in CELLS]


def netlist_words(text):
    """Lines of a netlist without comments, each as a sorted tuple of its words"""
    return sorted(tuple(line.split()) for line in text.splitlines() if line.strip() and not line.startswith("*"))


# the copies themselves

@pytest.mark.parametrize("name", list(copies.EDITS))
def test_copy_is_marked_and_changes_one_cell(tmp_path, name):
    done = copies.write_copy(NETLISTS, tmp_path, name)
    edited = copies.EDITS[name][0]
    print(f"copy {name}: {len(done)} edits in {edited}")
    assert done
    for cell in copies.CELLS:
        text = (tmp_path / cell).read_text()
        if cell == edited:
            assert text.startswith(f"* Deliberate test edit, copy {name}:"), text[:200]
            assert text != (NETLISTS / cell).read_text()
        else:
            assert text == (NETLISTS / cell).read_text()


def test_xmcpd_copy_exchanges_drain_and_source(tmp_path):
    copies.write_copy(NETLISTS, tmp_path, "xmcpd")
    built = [line.split() for line in (NETLISTS / "chopamp_ota.spice").read_text().splitlines()
             if line.startswith("XMCPD ")]
    edited = [line.split() for line in (tmp_path / "chopamp_ota.spice").read_text().splitlines()
              if line.startswith("XMCPD ")]
    assert len(built) == len(edited) == 1
    print(f"built {' '.join(built[0][:5])}, copy {' '.join(edited[0][:5])}")
    assert edited[0][1:4] == [built[0][3], built[0][2], built[0][1]]
    assert edited[0][4:] == built[0][4:]


def test_cascode_copy_keeps_the_device_order(tmp_path):
    copies.write_copy(NETLISTS, tmp_path, "cascodes")
    names = [re.findall(r"^(X\S+) ", text, re.M) for text in
             ((NETLISTS / "chopamp_ota.spice").read_text(), (tmp_path / "chopamp_ota.spice").read_text())]
    assert names[0] == names[1]


def test_split_copy_keeps_every_other_line(tmp_path):
    copies.write_copy(NETLISTS, tmp_path, "split")
    built = netlist_words((NETLISTS / "chopamp.spice").read_text())
    split = netlist_words((tmp_path / "chopamp.spice").read_text())
    sources = [words for words in split if words[-1] == "0" and any(word.startswith("Vsplit_") for word in words)]
    print(f"{len(sources)} split sources")
    assert len(sources) == 4
    assert len(split) == len(built) + 4


def test_asymmetric_device_is_refused(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in copies.CELLS:
        (folder / cell).write_text(SMALL_OTA)
    with pytest.raises(copies.CopyError, match="XM2A_1: drain and source differ"):
        copies.write_copy(folder, tmp_path / "copy", "cascodes")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(copies.CopyError, match="no built netlist"):
        copies.write_copy(tmp_path, tmp_path / "copy", "xmcpd")


def test_copy_that_finds_nothing_fails(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in copies.CELLS:
        (folder / cell).write_text("* empty\n")
    with pytest.raises(copies.CopyError, match="found nothing"):
        copies.write_copy(folder, tmp_path / "copy", "xmcpd")


def test_unknown_copy_name_fails(tmp_path):
    with pytest.raises(SystemExit):
        copies.main(["--netlists", str(NETLISTS), "-o", str(tmp_path), "nokit"])


# start-up at the headroom corner on the XMCPD copy

def startup_run(folder, cells):
    corner = corner_table()[STARTUP_CORNER]
    run = run_deck(deck(bench_text("startup"), cells, corner), folder, "startup.sp")
    records = {label: chopped.read_record(folder / f"startup_{label}.txt") for label in chopped.POWER_UP_PHASES}
    try:
        figures = chopped.startups(records, 10e-6, 2)
    except chopped.Refused as reason:
        figures = {"refused": str(reason)}
    seconds = float(re.search(r"Total analysis time \(seconds\) = (\S+)", run.log)[1])
    return figures, seconds


def test_startup_on_the_xmcpd_copy(tmp_path):
    copies.write_copy(NETLISTS, tmp_path / "xmcpd", "xmcpd")
    folders = {"built": NETLISTS, "xmcpd": tmp_path / "xmcpd"}
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = {name: pool.submit(startup_run, tmp_path / f"run_{name}", cell_texts(folder))
                   for name, folder in folders.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name, (figures, seconds) in results.items():
        shown = figures.get("refused") or ", ".join(f"{label} {figures[f'settle_us_{label}']:.4f} us"
                                                     for label in chopped.POWER_UP_PHASES)
        print(f"{STARTUP_CORNER} {name}: {shown} ({seconds:.1f} s of analysis)")
    for name, (figures, _) in results.items():
        assert "refused" not in figures, f"{name}: {figures.get('refused')}"
    built, xmcpd = results["built"][0], results["xmcpd"][0]
    for label in chopped.POWER_UP_PHASES:
        key = f"settle_us_{label}"
        assert xmcpd[key] == pytest.approx(built[key], rel=SETTLE_TOLERANCE), \
            f"{key}: {xmcpd[key]:.4f} us on the copy against {built[key]:.4f} us, limit 1 %"
