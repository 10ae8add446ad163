"""rfb bench against hand values"""

import math
import re
from pathlib import Path

import pytest

from pirto.netlist import render_rfb
from pirto.sizing import load_sizing
from tests.kit_spice import LIBRARY, run_deck

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
BENCH = ROOT / "benches/rfb.sp"
OPEN_LOOP = 1e7


def run_bench(netlist, folder):
    # stand in for what signoff supplies: models, supply and the cell
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".lib {LIBRARY} tt", ".param vdd=3.3", netlist, body])
    figures = run_deck(deck, folder, "rfb.sp")
    assert "gain_db" in figures, f"no gain_db in {figures}"
    return figures["gain_db"]


@pytest.fixture(scope="module")
def netlist():
    return render_rfb(load_sizing(SIZING))


def test_nominal_gain(tmp_path, netlist):
    # +100 closed around a loop gain of 1e7 / 101
    hand = 20 * math.log10(100 / (1 + 101 / OPEN_LOOP))
    value = run_bench(netlist, tmp_path)
    print(f"nominal: gain_db = {value:.4f}, hand {hand:.4f}")
    assert value == pytest.approx(hand, abs=0.002)


def test_opened_r2_string(tmp_path, netlist):
    # Deliberate test bug on a copy: one R2P unit is opened. SUMP then
    # follows VINP, and OUTP must carry 100.5 x vid on the other half.
    opened = netlist.replace("XR2P50 r2p49 r2p50", "XR2P50 r2p49 r2p50_open")
    assert opened != netlist
    hand = 20 * math.log10(201)
    value = run_bench(opened, tmp_path)
    print(f"opened R2P unit: gain_db = {value:.3f}, hand {hand:.3f}")
    assert value == pytest.approx(hand, abs=0.01)


def test_positive_feedback_reads_low(tmp_path, netlist):
    # Deliberate test bug on a copy: each R2 string returns to the wrong
    # output, so the loop turns positive and the bench must not print +40 dB.
    swapped = re.sub(r"(r2[pm]99) (OUT[PM])",
                     lambda match: f"{match[1]} {'OUTP' if match[2] == 'OUTM' else 'OUTM'}", netlist)
    assert "r2p99 OUTP" in swapped and "r2m99 OUTM" in swapped
    value = run_bench(swapped, tmp_path)
    print(f"swapped feedback: gain_db = {value:.1f}")
    assert value == -200
