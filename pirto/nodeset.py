"""Start points of the bench operating points"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from pirto.corners import LIMITS, locked_corners
from pirto.kit import SPICE_INIT, corner_models, corner_parameter

NETLISTS = ("chopamp_clock", "chopamp_ota", "chopamp_rfb", "chopamp")
LINE = re.compile(r"^\.ic v\(([^)\s]+)\) = (\S+)$")
# the corner whose point also serves a run that matches no locked corner,
# and from which the other corners start
FIRST = "tt"

# Nets of the clock path are set by HOLD and PHASE in every static bench, and a
# value from phase 1 would point the phase-2 solution the wrong way.
SKIPPED = re.compile(r"^xdut\.xota\.(xclock\.|ph1b?$|ph2b?$)")

# A deck tells the locked corners apart by the kit parameters that signoff's
# header sets: the process by the threshold shift of the 5 V nfet, the
# resistor corner by the xhigh_po sheet resistance, and the supply by vdd.
PROCESS_KEY = ("parameters_fet_{}.spice", "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5")
RC_KEY = ("parameters_res_{}.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
VDD_TOLERANCE_V = 1e-3
# In the benches of chopamp_ota a corner colder than this starts from its own
# operating point, any other from the first corner's. In a whole sign-off
# run with an own point at every corner, stb_app took 23 s at ss_cold against
# 202 s from the tt point, but at fs_hot the op and noise benches needed gmin
# stepping from their own point where the tt point solved directly
# (doc/operating_point.md).
OWN_START_BELOW_C = 0.0
# The full-scale bench has a start file of its own at ss_cold, solved with
# nominal resistors and capacitors: from that point 29 of its 30 samples read
# in the sign-off runs of issue 16, from a point with the corner's high ones
# 28 of 30 (doc/operating_point.md).
SINGLE = "ss_cold"
SINGLE_RC = "nom"


class NodesetError(RuntimeError):
    pass


def op_deck(netlist_folder, models, vdd_v=3.3, temp_c=27.0, start=()):
    netlist_folder = Path(netlist_folder)
    cells = []
    for name in ("chopamp_ota", "chopamp_rfb", "chopamp"):
        path = netlist_folder / f"{name}.spice"
        if not path.is_file():
            raise NodesetError(f"{path}: no netlist; run pirto netlist first")
        cells.append(f".include {path.resolve()}")
    return "\n".join([
        "* chopamp operating point for the bench start points",
        models,
        f".temp {temp_c:g}",
        f".param vdd={vdd_v:g}",
        *cells,
        "Xdut VINP VINM VOUTP VOUTM VDD 0 VCM IBIAS CLK HOLD PHASE chopamp",
        "VDD VDD 0 {vdd}",
        "VCM VCM 0 {vdd/2}",
        "IBIAS VDD IBIAS 10u",
        "VINP VINP VCM 0",
        "VINM VINM VCM 0",
        "CLP VOUTP 0 10p",
        "CLM VOUTM 0 10p",
        "VCLK CLK 0 0",
        "VHOLD HOLD 0 {vdd}",
        "VPHASE PHASE 0 0",
        *start,
        ".nodeset v(VOUTP)={vdd/2} v(VOUTM)={vdd/2} v(xdut.SUMP)={vdd/2} v(xdut.SUMM)={vdd/2}",
        ".control",
        "op",
        "let drift = abs((v(voutp) + v(voutm)) / 2 - v(vcm))",
        "echo \"out_cm_v = $&drift\"",
        "wrnodev nodes.txt",
        ".endc",
        ".end",
        "",
    ])


def parse_nodes(text, where="node file"):
    """Node voltages of a wrnodev file, by net name"""
    nodes = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise NodesetError(f"{where}:{number}: unparsed line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NodesetError(f"{where}:{number}: {match[2]!r} is not a voltage") from None
        if not math.isfinite(value):
            raise NodesetError(f"{where}:{number}: {match[1]} is not finite")
        nodes[match[1]] = value
    if not nodes:
        raise NodesetError(f"{where}: no node voltages")
    return nodes


def net_fractions(nodes, vdd_v, prefix, replacement, clock=False):
    """Inner nets under prefix, renamed for the bench, with their voltage as a fraction of the supply"""
    fractions = {f"{replacement}{name[len(prefix):]}": f"{value / vdd_v:.6g}"
                 for name, value in sorted(nodes.items())
                 if name.startswith(prefix) and (clock or not SKIPPED.match(name))}
    if not fractions:
        raise NodesetError(f"no inner net under {prefix}")
    return fractions


def nodeset_lines(nodes, vdd_v, prefix, replacement, clock=False):
    """Nodeset lines of the inner nets under prefix, as fractions of the supply"""
    return [f".nodeset v({net})={{{fraction}*vdd}}"
            for net, fraction in net_fractions(nodes, vdd_v, prefix, replacement, clock).items()]


def corner_keys(corners):
    """Kit parameter values of each corner, and the tolerances that tell them apart"""
    keys = {corner.name: (corner_parameter(PROCESS_KEY[0].format(corner.process), PROCESS_KEY[1]),
                          corner_parameter(RC_KEY[0].format(corner.rc), RC_KEY[1]),
                          corner.vdd_v)
            for corner in corners}
    seen = {}
    for name, key in keys.items():
        if key in seen:
            raise NodesetError(f"corners {seen[key]} and {name} have the same process, resistors and supply, "
                               "so a deck cannot tell their start points apart")
        seen[key] = name
    tolerances = []
    for index in range(2):
        values = sorted({key[index] for key in keys.values()})
        gaps = [high - low for low, high in zip(values, values[1:])]
        tolerances.append(min(gaps) / 2 if gaps else 1e-9 + abs(values[0]) * 1e-6)
    return keys, tuple(tolerances)


def start_corners(corners, first=FIRST):
    """The corners with a start point of their own: the first one and every cold one"""
    names = [corner.name for corner in corners]
    if first not in names:
        raise NodesetError(f"no corner {first} among the locked corners")
    return [corner for corner in corners if corner.name == first or corner.temp_c < OWN_START_BELOW_C]


def selector_name(corner):
    return f"pirto_start_{corner}"


def selector_lines(keys, tolerances, first=FIRST):
    """Parameters that are 1 at their corner and 0 elsewhere; the first corner takes what no other matches"""
    if first not in keys:
        raise NodesetError(f"no corner {first} among {', '.join(keys)}")
    process_tolerance, rc_tolerance = tolerances
    lines = []
    for name, (process_value, rc_value, vdd_v) in keys.items():
        if name == first:
            continue
        lines.append(f".param {selector_name(name)} = {{abs({PROCESS_KEY[1]} - ({process_value:.9g})) < "
                     f"{process_tolerance:.6g} && abs({RC_KEY[1]} - ({rc_value:.9g})) < {rc_tolerance:.6g} && "
                     f"abs(vdd - {vdd_v:.9g}) < {VDD_TOLERANCE_V:g} ? 1 : 0}}")
    others = [selector_name(name) for name in keys if name != first]
    lines.append(f".param {selector_name(first)} = {{1 - " + " - ".join(others) + "}" if others
                 else f".param {selector_name(first)} = 1")
    return lines


def corner_lines(points, prefix, replacement):
    """Nodeset lines of the inner nets under prefix, each a sum over the corners of selector x fraction x vdd"""
    fractions = {name: net_fractions(nodes, vdd_v, prefix, replacement) for name, (nodes, vdd_v) in points.items()}
    nets = None
    for name, values in fractions.items():
        if nets is None:
            nets, first = set(values), name
        elif set(values) != nets:
            missing = sorted(nets.symmetric_difference(values))
            raise NodesetError(f"the operating points at {first} and {name} differ in their nets: "
                               f"{', '.join(missing[:5])}")
    lines = []
    for net in sorted(nets):
        terms = " + ".join(f"{fractions[name][net]}*{selector_name(name)}" for name in fractions)
        lines.append(f".nodeset v({net})={{({terms})*vdd}}")
    return lines


def write(points, keys, tolerances, folder, source, single_point, first=FIRST, single=SINGLE):
    """Start-point files: chopamp_ota.ns for every start corner, chopamp.ns and chopamp_<single>.ns for one each

    The selector parameters change the mismatch draw of a seed, so the benches
    of chopamp, whose rows take mismatch samples, keep files of one point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if first not in points:
        raise NodesetError(f"no operating point at {first}")
    written = []

    path = folder / "chopamp_ota.ns"
    header = [f"* Generated by pirto nodeset from the operating points of {', '.join(points)} of {source}.",
              "* Inner nets of the bench instance Xdut of chopamp_ota, each as a fraction of vdd at the",
              f"* corner that the kit parameters of the run select; any other corner takes the {first} point."]
    lines = selector_lines(keys, tolerances, first) + corner_lines(points, "xdut.xota.", "xdut.")
    path.write_text("\n".join(header + lines) + "\n")
    written.append(path)

    # The full-scale bench holds one transient that starts in phase 1, so its
    # file also sets the clock path, which its point was solved in.
    for name, start, (nodes, vdd_v), clock in (("chopamp", first, points[first], False),
                                               (f"chopamp_{single}", single, single_point, True)):
        path = folder / f"{name}.ns"
        header = [f"* Generated by pirto nodeset from the {start} operating point of {source}.",
                  "* Inner nets of the bench instance Xdut, each as a fraction of vdd"
                  + (", the clock path in phase 1." if clock else ".")]
        path.write_text("\n".join(header + nodeset_lines(nodes, vdd_v, "xdut.", "xdut.", clock)) + "\n")
        written.append(path)
    return written


def run(netlist_folder, folder, runs, limits=LIMITS):
    if not shutil.which("ngspice"):
        raise NodesetError("ngspice is not on PATH")
    corners = locked_corners(limits)
    # keys of every locked corner, so that no other corner matches a selector
    keys, tolerances = corner_keys(corners)
    chosen = start_corners(corners)
    first = next(corner for corner in chosen if corner.name == FIRST)
    by_name = {corner.name: corner for corner in corners}
    if SINGLE not in by_name:
        raise NodesetError(f"no corner {SINGLE} for the full-scale start among the locked corners")
    single = replace(by_name[SINGLE], rc=SINGLE_RC)

    # the first corner from the outputs and summing nodes alone, the others from it
    points = {FIRST: (operating_point(netlist_folder, Path(runs) / FIRST, first), first.vdd_v)}
    start = nodeset_lines(points[FIRST][0], first.vdd_v, "xdut.", "xdut.")
    others = [corner for corner in chosen if corner.name != FIRST]
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        solved = [pool.submit(operating_point, netlist_folder, Path(runs) / corner.name, corner, start)
                  for corner in others]
        # the full-scale point from the outputs and summing nodes alone, as in issue 16
        single_job = pool.submit(operating_point, netlist_folder, Path(runs) / f"{SINGLE}_{SINGLE_RC}", single)
        for corner, job in zip(others, solved):
            points[corner.name] = (job.result(), corner.vdd_v)
        single_point = (single_job.result(), single.vdd_v)
    points = {corner.name: points[corner.name] for corner in chosen}
    chosen_keys = {corner.name: keys[corner.name] for corner in chosen}
    for path in write(points, chosen_keys, tolerances, folder, Path(netlist_folder).as_posix(), single_point):
        print(f"nodeset: wrote {path}", flush=True)


def operating_point(netlist_folder, runs, corner, start=()):
    runs.mkdir(parents=True, exist_ok=True)
    (runs / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = op_deck(netlist_folder, corner_models(corner.process, corner.rc), corner.vdd_v, corner.temp_c, start)
    (runs / "op.sp").write_text(deck)
    nodes_file = runs / "nodes.txt"
    nodes_file.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"nodeset: operating point of chopamp at {corner.name} in {runs}", flush=True)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=runs, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (runs / "op.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error\b", log, re.M | re.I):
        raise NodesetError(f"{runs / 'op.log'}: the operating point failed")
    drift = re.search(r"^out_cm_v = (\S+)$", log, re.M)
    try:
        drift_v = float(drift[1]) if drift else math.nan
    except ValueError:
        drift_v = math.nan
    if not drift_v < 0.1:
        raise NodesetError(f"{runs / 'op.log'}: output common mode off VCM or not printed, "
                           "so the start point would be a false solution")
    if not nodes_file.is_file():
        raise NodesetError(f"{nodes_file}: ngspice wrote no node voltages")
    return parse_nodes(nodes_file.read_text(), str(nodes_file))
