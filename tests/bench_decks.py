"""Bench decks assembled as signoff assembles them"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pirto.kit import SPICE_INIT
from tests.kit_spice import LIBRARY

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)
ERROR = re.compile(r"^\s*error\b.*$", re.M | re.I)
START_POINTS = re.compile(r"^\.include \$ROOT/build/nodeset/\S+\n", re.M)


class BenchError(AssertionError):
    pass


@dataclass(frozen=True)
class Run:
    figures: dict
    log: str


def assemble(bench_text, cells, process="tt", temp_c=27.0, vdd_v=3.3, params=None, start_points=False):
    # signoff's order: title, models, temperature, parameters, cells, bench body
    title, body = bench_text.split("\n", 1)
    # The start points name nets of the transistor netlists, so they are left
    # out on stand-ins; on the transistor netlists they are read from the
    # build, and a missing file is an ngspice error that voids the run.
    if start_points:
        body = body.replace("$ROOT", str(ROOT))
    else:
        body = START_POINTS.sub("", body)
    lines = [title, f".lib {LIBRARY} {process}", f".temp {temp_c:g}", f".param vdd={vdd_v:g}"]
    lines += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    return "\n".join(lines + list(cells) + [body])


def bench_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def standin_bench(name, text=None):
    """A bench without its start points, which name nets of the transistor netlists"""
    text = bench_text(name) if text is None else text
    found = START_POINTS.findall(text)
    assert len(found) == 1, f"benches/{name}.sp: {len(found)} start-point includes, expected one"
    return START_POINTS.sub("", text)


def planted_bench(name, substitutions, note, by):
    """A copy of a bench on the stand-in with a deliberate test bug, marked below its title"""
    title, body = standin_bench(name).split("\n", 1)
    for old, new in substitutions:
        assert body.count(old) == 1, f"no single '{old}' in benches/{name}.sp"
        body = body.replace(old, new)
    return (f"{title} (deliberate test bug: {note})\n"
            f"* Deliberate test bug, applied by {by} to a copy of benches/{name}.sp.\n{body}")


def parse_figures(log):
    figures = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"garbled figure line: {name} = {text}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {text}")
        figures[name] = value
    return figures


def run_deck(deck, folder, name):
    # A run with any ngspice error counts as void, as in signoff.
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    if not LIBRARY.exists():
        raise BenchError(f"kit library {LIBRARY} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / name).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}\n{log}")
    errors = ERROR.findall(log)
    if errors:
        raise BenchError(f"{name}: ngspice reported errors:\n" + "\n".join(errors))
    return Run(parse_figures(log), log)
