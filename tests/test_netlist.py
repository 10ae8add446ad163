"""chopamp_rfb netlist tests"""

from collections import defaultdict
from pathlib import Path

from pirto.netlist import render_rfb
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"


def parse(text):
    ports = None
    units = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            name, end1, end2, body, model, *parameters = words
            units.append((name, end1, end2, body, model, parameters))
    return ports, units


def series_path(units, start, stop):
    # shortest chain of units from start to stop; inner nodes must not branch
    links = defaultdict(list)
    for name, end1, end2, *_ in units:
        if end1 != end2:
            links[end1].append((name, end2))
            links[end2].append((name, end1))
    paths = {start: [start]}
    frontier = [start]
    while frontier and stop not in paths:
        node = frontier.pop(0)
        for _, other in links[node]:
            if other not in paths:
                paths[other] = paths[node] + [other]
                frontier.append(other)
    assert stop in paths, f"no path from {start} to {stop}"
    for node in paths[stop][1:-1]:
        assert len(links[node]) == 2, f"inner node {node} has {len(links[node])} units"
    return len(paths[stop]) - 1


def test_ports_and_units():
    sizing = load_sizing(SIZING)
    ports, units = parse(render_rfb(sizing))
    print(f"chopamp_rfb: {len(units)} units, ports {' '.join(ports)}")
    assert ports == ["VINP", "VINM", "SUMP", "SUMM", "OUTP", "OUTM", "VSS"]
    assert len(units) == sizing.rfb.active_units + sizing.rfb.dummy_units
    for name, end1, end2, body, model, parameters in units:
        assert model == "sky130_fd_pr__res_xhigh_po_5p73", name
        assert body == "VSS", name
        assert parameters == ["l=10"], name


def test_gain_is_set_by_unit_count():
    sizing = load_sizing(SIZING)
    _, units = parse(render_rfb(sizing))
    active = [unit for unit in units if not unit[0].startswith("XD")]
    assert series_path(active, "VINP", "SUMP") == 1
    assert series_path(active, "VINM", "SUMM") == 1
    assert series_path(active, "SUMP", "OUTM") == 100
    assert series_path(active, "SUMM", "OUTP") == 100
    print("R1 = 1 unit, R2 = 100 units on both halves")


def test_dummies_on_vss():
    sizing = load_sizing(SIZING)
    _, units = parse(render_rfb(sizing))
    dummies = [unit for unit in units if unit[0].startswith("XD")]
    assert len(dummies) == 13
    assert all(unit[1:4] == ("VSS", "VSS", "VSS") for unit in dummies)


def test_no_multiplier():
    text = render_rfb(load_sizing(SIZING))
    assert " m=" not in text and " mult=" not in text
