"""op bench refuses an operating point off the output common mode"""

import pytest

from pirto.netlist import render_rfb
from pirto.sizing import load_sizing
from tests import test_benches as standin
from tests.bench_decks import assemble, run_deck
from tests.test_rail_guard import standin_bench

SHIFT = "v(smid,VCM)"


def shifted_ota(shift_v):
    # Deliberate test bug on a copy of the stand-in: the CMFB reference moves by
    # shift_v, so the output common mode settles that far from VCM.
    return standin.planted(standin.standin_text(), [(SHIFT, f"(v(smid,VCM) - {shift_v:g})")],
                           f"output CMFB reference shifted by {shift_v:g} V")


@pytest.mark.parametrize("shift_v, prints", [(0.09, True), (0.11, False)])
def test_output_common_mode_guard(tmp_path, shift_v, prints):
    network = render_rfb(load_sizing(standin.SIZING))
    cells = (shifted_ota(shift_v), network, standin.TOP.read_text())
    deck = assemble(standin_bench("op"), cells, standin.PROCESS, standin.TEMP_C, standin.VDD_V)
    run = run_deck(deck, tmp_path, "op.sp")
    print(f"CMFB reference shifted {shift_v * 1000:g} mV: out_cm_mv = {run.figures.get('out_cm_mv')}, "
          f"idd_ua = {run.figures.get('idd_ua')}")
    assert run.figures["out_cm_mv"] == pytest.approx(shift_v * 1000, rel=0.05)
    assert ("idd_ua" in run.figures) == prints
