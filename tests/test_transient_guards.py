"""Edge and rail guards of the chopped offset bench on the kit"""

import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from pirto.kit import SPICE_INIT
from tests.bench_decks import ERROR, LIBRARY, ROOT, assemble, bench_text
from tests.test_chopped import chopped

NETLISTS = ("chopamp_rfb", "chopamp_ota", "chopamp")
NETLIST_FOLDER = ROOT / "build/netlist"
NODESET = ROOT / "build/nodeset/chopamp.ns"
POST = ("benches/chopped.py", "offset", "offset.txt", "0.51e-6")
PROCESS, TEMP_C, VDD_V = "tt", 27.0, 3.3
WORKERS = min(2, len(os.sched_getaffinity(0)))

OPTION_LINE = ".option trtol=1 chgtol=1e-13"
TRAN_LINE = "tran 10n 64u 0 1u"
EDGE_REASONS = ("skipped or added an edge", "not within", "off the chopping period", "changes the same way")

# xhigh_po unit of R2 (w = 5.73 um, l = 10 um) at tt, after the kit's model card
LENGTH_UM = 10.0 - 0.0592
WIDTH_UM = 5.73 - 0.056
BODY_OHM = 2000.0 * LENGTH_UM / WIDTH_UM
HEAD_OHM = 188.2 / (WIDTH_UM + 1.41)
VOLTCO_PER_V = 1.304 / LENGTH_UM * (1 - 0.2874 / 5.73 + 0.5252 * 0.2 * math.log(LENGTH_UM / 5.73))
BP2 = -0.1228
UNITS = 100
NEGATIVE_EVERY = 10
SUMP_V = -1.1
VOUTM_V = 4.4


# false state of the R2 string from SUMP to VOUTM

def body_factor(body_v):
    return 1 - BP2 + BP2 * math.sqrt(1 + (VOLTCO_PER_V * body_v) ** 2)


def body_v(current_a, negative):
    # The factor reaches zero at about 69 V and is negative beyond, where a
    # unit drives its current against its voltage.
    zero_v = math.sqrt(((1 - BP2) / BP2) ** 2 - 1) / VOLTCO_PER_V
    low, high = (-1e6, -zero_v * (1 + 1e-12)) if negative else (0.0, zero_v * (1 - 1e-12))
    for _ in range(100):
        middle = (low + high) / 2
        if middle / (BODY_OHM * body_factor(middle)) > current_a:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def string_nodes(current_a, pattern):
    """t1, t2 and the far node of every unit, from SUMP with current_a flowing towards VOUTM"""
    nodes, level = [], SUMP_V
    for negative in pattern:
        inner = level - current_a * HEAD_OHM
        outer = inner - body_v(current_a, negative)
        level = outer - current_a * HEAD_OHM
        nodes.append((inner, outer, level))
    return nodes


def false_state_ic():
    """.ic of every inner node of the R2 string, with one unit in ten in the negative branch"""
    pattern = [index % NEGATIVE_EVERY == NEGATIVE_EVERY // 2 for index in range(UNITS)]
    low, high = 1e-3, 1.0
    for _ in range(100):
        current_a = (low + high) / 2
        if string_nodes(current_a, pattern)[-1][2] > VOUTM_V:
            low = current_a
        else:
            high = current_a
    nodes = string_nodes(current_a, pattern)
    lines = [f"* string current {1e3 * current_a:.3f} mA"]
    for unit, (inner, outer, level) in enumerate(nodes, 1):
        lines.append(f".ic v(xdut.xrfb.xr2p{unit}.x0.t1)={inner:.6g} v(xdut.xrfb.xr2p{unit}.x0.t2)={outer:.6g}")
        if unit < UNITS:
            lines.append(f".ic v(xdut.xrfb.r2p{unit})={level:.6g}")
    assert abs(nodes[-1][2] - VOUTM_V) < 1e-3, f"the string ends at {nodes[-1][2]} V, not {VOUTM_V} V"
    return "\n".join(lines), current_a


# decks

@dataclass(frozen=True)
class Case:
    substitutions: tuple
    note: str


def planted_offset(substitutions, note):
    title, body = bench_text("offset").split("\n", 1)
    for old, new in substitutions:
        assert body.count(old) == 1, f"no single '{old}' in benches/offset.sp"
        body = body.replace(old, new)
    return (f"{title} (deliberate test bug: {note})\n"
            f"* Deliberate test bug, applied by tests/test_transient_guards.py to a copy of benches/offset.sp.\n"
            f"{body}")


def cases():
    ic_lines, current_a = false_state_ic()
    return {
        # The bench's own setting is trtol=1 and a 1 us step. Trapezoidal
        # integration at the default trtol skips the first divider edge.
        "glitch_step": Case(((OPTION_LINE, ".option chgtol=1e-13"), (TRAN_LINE, "tran 10n 64u 0 200n")),
                            "default trtol and a 200 ns step, which skip a divider edge"),
        "false_state": Case(((OPTION_LINE, f"{ic_lines}\n{OPTION_LINE}"), (TRAN_LINE, "tran 10n 2u 0 1u")),
                            f"R2 string of the P side started in the false state of the xhigh_po units "
                            f"({1e3 * current_a:.1f} mA, one unit in {NEGATIVE_EVERY} past zero resistance)"),
    }


def string_in_netlist():
    """The .ic names the nodes of 100 units from SUMP to OUTM, so the netlist must still have them"""
    units = [line.split()[:3] for line in (NETLIST_FOLDER / "chopamp_rfb.spice").read_text().splitlines()
             if line.startswith("XR2P")]
    expected = [[f"XR2P{unit}", "SUMP" if unit == 1 else f"r2p{unit - 1}", "OUTM" if unit == UNITS else f"r2p{unit}"]
                for unit in range(1, UNITS + 1)]
    assert units == expected, f"the R2 string of chopamp_rfb is not {UNITS} units XR2P1 to XR2P{UNITS} from SUMP to OUTM"


def missing_inputs():
    missing = [str(path) for path in [NETLIST_FOLDER / f"{name}.spice" for name in NETLISTS] + [NODESET, LIBRARY]
               if not path.is_file()]
    if not shutil.which("ngspice"):
        missing.append("ngspice on PATH")
    return missing


def deck_text(case):
    cells = [(NETLIST_FOLDER / f"{name}.spice").read_text() for name in NETLISTS]
    text = planted_offset(case.substitutions, case.note).replace("$ROOT", str(ROOT))
    return assemble(text, cells, PROCESS, TEMP_C, VDD_V)


@dataclass(frozen=True)
class Outcome:
    seconds: float
    log: str
    post: str
    folder: Path


def run_case(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "offset.sp").write_text(deck_text(case))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "offset.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-3000:]}"
    assert not ERROR.findall(log), "ngspice reported errors:\n" + "\n".join(ERROR.findall(log))
    post = subprocess.run([sys.executable, *POST], cwd=ROOT, env=dict(environment, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    assert post.returncode == 0 and not post.stderr, f"post exited with {post.returncode}:\n{post.stderr}"
    return Outcome(seconds, log, post.stdout, folder)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    missing = missing_inputs()
    assert not missing, ("the kit decks need " + ", ".join(missing) +
                         "; make build writes build/netlist and build/nodeset")
    string_in_netlist()
    if any(NODESET.stat().st_mtime < (NETLIST_FOLDER / f"{name}.spice").stat().st_mtime for name in NETLISTS):
        print(f"note: {NODESET} is older than the netlists")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = {name: pool.submit(run_case, case, tmp_path_factory.mktemp(name)) for name, case in cases().items()}
        yield {name: future for name, future in started.items()}


# checks

def refusal(outcome, name):
    lines = outcome.post.splitlines()
    print(f"\ncase {name}: {outcome.seconds:.1f} s of ngspice on cpus {sorted(os.sched_getaffinity(0))}")
    for line in lines:
        print(f"case {name}: {line}")
    assert len(lines) == 1 and lines[0].startswith("offset refused: "), f"case {name}: post printed {lines}"
    return lines[0]


def test_missing_inputs_are_named(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NODESET", tmp_path / "chopamp.ns")
    missing = missing_inputs()
    print(f"missing: {missing}")
    assert missing == [str(tmp_path / "chopamp.ns")]


def test_glitching_step_is_refused_for_its_edges(outcomes):
    outcome = outcomes["glitch_step"].result()
    line = refusal(outcome, "glitch_step")
    assert any(reason in line for reason in EDGE_REASONS), f"glitch_step refused for another reason: {line}"


def test_false_state_is_refused_for_the_rails(outcomes):
    outcome = outcomes["false_state"].result()
    line = refusal(outcome, "false_state")
    assert "outside the rails" in line, f"false_state refused for another reason: {line}"

    # The guarded nodes are not set by the .ic, and the state holds to the end of the record.
    record = chopped.read_record(outcome.folder / "offset.txt")
    for when in (0, -1):
        excess = {name: max(-record[name][when], record[name][when] - record["vdd"][when])
                  for name in chopped.OUTPUTS + chopped.SUMMING}
        print(f"false_state at {1e6 * record.time_s[when]:.3f} us: " +
              ", ".join(f"{name} {value:+.3f} V" for name, value in excess.items()))
        assert max(excess.values()) > chopped.RAIL_MARGIN_V, \
            f"no guarded node is more than {chopped.RAIL_MARGIN_V} V outside the rails at {record.time_s[when]} s"
