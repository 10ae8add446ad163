"""Guard ring rule tests"""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULE = ROOT / "layout" / "rules" / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "guard_ring_cases.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


guard_ring = load("guard_ring", RULE)
cases = load("guard_ring_cases", CASES)


def run_rule(path, *options):
    completed = subprocess.run([sys.executable, str(RULE), str(path), *options], capture_output=True, text=True)
    output = (completed.stdout + completed.stderr).strip()
    return completed.returncode, output


def last_line(output):
    return output.splitlines()[-1] if output else "(no output)"


PASSING = ["closed", "met2_label", "ring_in_subcell"]

FAILING = [
    ("gap", 1, "p-tap around it has a gap, ring not closed"),
    ("wrong_label", 1, "ring is on VDD, expected VSS"),
    ("no_label", 1, "ring net carries no label, expected VSS"),
    ("no_contact", 1, "ring has no licon contact"),
    ("met2_no_via", 1, "ring net carries no label, expected VSS"),
    ("unit_outside", 1, "unit 2 at (14.60, 7.50) um: outside any closed p-tap ring"),
    ("unit_outside_first", 1, "unit 1 at (2.87, 7.50) um: outside any closed p-tap ring"),
    ("no_resistor", 2, "no xhigh_po resistor in cell rfb_array"),
    ("two_top_cells", 2, "layout has 2 top cells (rfb_array, spare), pick one with --cell"),
    ("truncated", 2, "cannot read layout"),
    ("garbled", 2, "cannot read layout"),
]


@pytest.mark.parametrize("name", PASSING)
def test_passing_case(name, tmp_path):
    path = getattr(cases, name)(tmp_path)
    code, output = run_rule(path)
    print(f"case {name}: exit {code}, {last_line(output)}")
    assert code == 0, f"case {name}: expected exit 0, got {code}\n{output}"
    assert output.endswith("ring closed, ring on VSS: pass"), f"case {name}: expected a pass summary, got\n{output}"

    result = guard_ring.check_guard_ring(path)
    assert result.passed, f"case {name}: expected passed, got failures {result.failures}"
    assert (result.units, result.enclosed, result.tied) == (1, 1, 1), (
        f"case {name}: expected 1 unit enclosed and tied, got "
        f"units={result.units} enclosed={result.enclosed} tied={result.tied}"
    )


@pytest.mark.parametrize("name, expected_code, expected_message", FAILING)
def test_failing_case(name, expected_code, expected_message, tmp_path):
    path = getattr(cases, name)(tmp_path)
    code, output = run_rule(path)
    print(f"case {name}: exit {code}, {last_line(output)}")
    assert code == expected_code, f"case {name}: expected exit {expected_code}, got {code}\n{output}"
    assert expected_message in output, f"case {name}: expected '{expected_message}' in output, got\n{output}"

    result = guard_ring.check_guard_ring(path)
    assert not result.passed, f"case {name}: expected a failed result, got a pass"
    assert any(expected_message in failure for failure in result.failures), (
        f"case {name}: expected '{expected_message}' among failures, got {result.failures}"
    )


def test_unit_outside_counts(tmp_path):
    result = guard_ring.check_guard_ring(cases.unit_outside(tmp_path))
    print(f"case unit_outside counts: {result.summary()}")
    found = (result.units, result.enclosed, result.tied, len(result.failures))
    assert found == (2, 1, 1, 1), f"expected units, enclosed, tied, failures = (2, 1, 1, 1), got {found}"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    code, output = run_rule(path)
    print(f"case missing file: exit {code}, {last_line(output)}")
    assert code == 2, f"expected exit 2 for a missing file, got {code}\n{output}"
    assert "layout not found" in output, f"expected 'layout not found', got\n{output}"


def test_wrong_cell(tmp_path):
    path = cases.closed(tmp_path)
    code, output = run_rule(path, "--cell", "missing_cell")
    print(f"case wrong cell: exit {code}, {last_line(output)}")
    assert code == 2, f"expected exit 2 for an unknown cell, got {code}\n{output}"
    assert "cell missing_cell not in" in output, f"expected 'cell missing_cell not in', got\n{output}"


def test_named_cell(tmp_path):
    path = cases.closed(tmp_path)
    code, output = run_rule(path, "--cell", cases.TOP)
    print(f"case named cell: exit {code}, {last_line(output)}")
    assert code == 0, f"expected exit 0 with --cell {cases.TOP}, got {code}\n{output}"


def test_other_net(tmp_path):
    path = cases.wrong_label(tmp_path)
    code, output = run_rule(path, "--net", "VDD")
    print(f"case other net: exit {code}, {last_line(output)}")
    assert code == 0, f"expected exit 0 with --net VDD on a VDD ring, got {code}\n{output}"
    assert output.endswith("ring on VDD: pass"), f"expected a VDD pass summary, got\n{output}"
