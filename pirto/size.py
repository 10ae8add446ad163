"""Sizing optimiser"""

import inspect
import math
import multiprocessing
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"

# A candidate that misses a row scores above every feasible one. Each row at each corner adds
# its shortfall in guard bands, capped so that the score stays finite, and a corner that
# cannot be evaluated adds the cap for every row.
INFEASIBLE = 1e6
SHORTFALL_CAP = 100.0

# One 5 uA bias step is worth 0.5 mm^2 at this weight, more than ten times the 40000 um^2 of
# the largest grid point, so area only decides between candidates of the same supply current.
# run() checks the weight against the area of the largest grid point.
AREA_WEIGHT_UA_PER_UM2 = 1e-5
STEP_UA = 5.0

# Population per variable and generations are taken from the evaluation count, so that a
# larger budget buys both a wider population and more generations.
MAX_POPULATION_PER_VARIABLE = 10
GENERATIONS_PER_MEMBER = 20

HEADER = "# Written by pirto size"
RFB_TABLE = "chopamp_rfb"


# Not a ValueError, because SciPy turns a ValueError raised inside its map into a RuntimeError
# about the map's calling sequence and the message is lost.
class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Variable:
    path: tuple
    choices: tuple

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def table(self):
        return "chopamp_ota." + self.path[0]


def _device(role, counts, lengths):
    return (Variable(("device", role, "count"), counts),
            Variable(("device", role, "l_um"), lengths))


VARIABLES = (
    Variable(("current", "tail"), (4, 5, 6, 7, 8, 9, 10, 11, 12)),
    *_device("pair", (2, 4, 6, 8), (1.0, 2.0, 4.0)),
    *_device("load", (2, 4, 6, 8), (2.0, 4.0, 8.0)),
    *_device("ncascode", (2, 4, 6, 8, 12, 16), (0.5, 1.0, 2.0, 4.0)),
    *_device("pcascode", (2, 4, 6, 8, 12, 16), (0.5, 1.0, 2.0, 4.0)),
    Variable(("switch", "input_n", "w_um"), (10.0, 20.0, 40.0)),
    Variable(("switch", "input_p", "w_um"), (20.0, 40.0, 80.0)),
    Variable(("passive", "cm1", "count"), (2, 3, 4, 5, 6, 7, 8)),
    Variable(("passive", "cm2", "count"), (2, 4, 6)),
    Variable(("passive", "cascode_drop_p", "l_um"), (10.0, 14.0, 18.0, 22.0, 26.0)),
    Variable(("passive", "cascode_drop_n", "l_um"), (4.0, 6.0, 8.0, 10.0, 12.0)),
)


def check_variables(variables):
    names = [variable.name for variable in variables]
    if not variables or len(set(names)) != len(names):
        raise SizeError(f"the design variables must be named once each: {names}")
    for variable in variables:
        kinds = {type(choice) for choice in variable.choices}
        if len(variable.choices) < 1 or len(kinds) != 1 or kinds - {int, float}:
            raise SizeError(f"{variable.name}: choices must be numbers of one type, "
                            f"not {variable.choices}")
        if len(set(variable.choices)) != len(variable.choices):
            raise SizeError(f"{variable.name}: choices repeat: {variable.choices}")


def check_rows(rows):
    if not rows:
        raise SizeError("no rows to hold the candidates to")
    for row in rows:
        if row.least is None and row.most is None:
            raise SizeError(f"row {row.name}: neither least nor most is given")
        if not (row.guard >= 0 and math.isfinite(row.guard)):
            raise SizeError(f"row {row.name}: guard must be finite and not negative, not {row.guard}")


# Sizing access

def value_of(sizing, variable):
    ota = sizing.ota
    kind, role, *field = variable.path
    if kind == "current":
        return ota.currents[role]
    if kind == "device":
        part = ota.devices[role]
    elif kind == "switch":
        part = ota.switches[role]
    elif kind == "passive":
        part = getattr(ota, role)
    else:
        raise SizeError(f"{variable.name}: unknown kind {kind}")
    return getattr(part, field[0])


def _with_value(ota, variable, value):
    kind, role, *field = variable.path
    if kind == "current":
        return replace(ota, currents={**ota.currents, role: value})
    if kind == "device":
        devices = {**ota.devices, role: replace(ota.devices[role], **{field[0]: value})}
        return replace(ota, devices=devices)
    if kind == "switch":
        switches = {**ota.switches, role: replace(ota.switches[role], **{field[0]: value})}
        return replace(ota, switches=switches)
    if kind == "passive":
        return replace(ota, **{role: replace(getattr(ota, role), **{field[0]: value})})
    raise SizeError(f"{variable.name}: unknown kind {kind}")


def apply(sizing, indices, variables=VARIABLES):
    if len(indices) != len(variables):
        raise SizeError(f"{len(indices)} indices for {len(variables)} variables")
    ota = sizing.ota
    for variable, index in zip(variables, indices):
        if not 0 <= index < len(variable.choices):
            raise SizeError(f"{variable.name}: index {index} is outside 0..{len(variable.choices) - 1}")
        ota = _with_value(ota, variable, variable.choices[index])
    return replace(sizing, ota=ota)


def indices_of(sizing, variables=VARIABLES):
    indices = []
    for variable in variables:
        value = value_of(sizing, variable)
        matches = [index for index, choice in enumerate(variable.choices)
                   if math.isclose(value, choice, rel_tol=1e-9, abs_tol=0.0)]
        if not matches:
            choices = ", ".join(str(choice) for choice in variable.choices)
            raise SizeError(f"{sizing.path}: {variable.name} = {value} is not on the grid "
                            f"({choices})")
        indices.append(matches[0])
    return tuple(indices)


# Objective

@dataclass(frozen=True)
class Model:
    """What a candidate is scored against"""
    sizing: object
    variables: tuple
    evaluate: object
    corners: tuple
    rows: tuple
    supply: object
    area: object
    failure: type


@dataclass(frozen=True)
class Candidate:
    indices: tuple
    score: float
    feasible: bool
    supply_ua: float
    area_um2: float
    shortfall: float
    misses: tuple


def _scale(row):
    if row.guard > 0:
        return row.guard
    limits = [abs(limit) for limit in (row.least, row.most) if limit is not None]
    return max(limits + [1e-12])


def _limit_text(row):
    parts = []
    if row.least is not None:
        parts.append(f">= {row.least + row.guard:g}")
    if row.most is not None:
        parts.append(f"<= {row.most - row.guard:g}")
    return " and ".join(parts)


def corner_figures(model, sizing, corner):
    """Figures of one corner, or None and the reason when it cannot be evaluated"""
    try:
        figures = model.evaluate(sizing, corner)
    except model.failure as error:
        return None, str(error)
    for row in model.rows:
        if row.figure not in figures:
            raise SizeError(f"{corner.name}: evaluate gave no figure {row.figure} for row {row.name}")
    return figures, None


def score(model, indices):
    sizing = apply(model.sizing, indices, model.variables)

    # check every row at every corner
    total = 0.0
    misses = []
    for corner in model.corners:
        figures, reason = corner_figures(model, sizing, corner)
        if figures is None:
            total += SHORTFALL_CAP * len(model.rows)
            misses.append(f"{corner.name}: {reason}")
            continue
        for row in model.rows:
            value = float(figures[row.figure])
            short = row.shortfall(value)
            if short > 0:
                total += min(short / _scale(row), SHORTFALL_CAP)
                misses.append(f"{row.name} at {corner.name} ({row.figure} = {value:.4g}, "
                              f"needs {_limit_text(row)})")

    # supply current and area
    area_um2 = float(model.area(sizing))
    if not math.isfinite(area_um2):
        raise SizeError(f"area of {indices} is {area_um2}")
    try:
        supply_ua = float(model.supply(sizing)) * 1e6
    except model.failure as error:
        supply_ua = math.nan
        total += SHORTFALL_CAP
        misses.append(f"supply current: {error}")
    else:
        if not math.isfinite(supply_ua):
            raise SizeError(f"supply current of {indices} is {supply_ua} uA")

    if misses:
        return Candidate(indices, INFEASIBLE + total, False, supply_ua, area_um2, total,
                         tuple(misses))
    value = supply_ua + AREA_WEIGHT_UA_PER_UM2 * area_um2
    if not value < INFEASIBLE:
        raise SizeError(f"feasible candidate {indices} scores {value:.4g}, not below {INFEASIBLE:g}")
    return Candidate(indices, value, True, supply_ua, area_um2, 0.0, ())


def _key(x):
    return tuple(int(round(value)) for value in np.asarray(x, dtype=float))


class Objective:
    """Candidate scores, each index tuple evaluated once"""

    def __init__(self, model, pool=None):
        self.model = model
        self.pool = pool
        self.cache = {}

    def candidate(self, indices):
        if indices not in self.cache:
            self.cache[indices] = score(self.model, indices)
        return self.cache[indices]

    def __call__(self, x):
        return self.candidate(_key(x)).score

    def map(self, function, population):
        # Score the new candidates first, in the pool when there is one. The results are put
        # in the cache in population order, so the worker count cannot change the run.
        population = list(population)
        missing = []
        for x in population:
            key = _key(x)
            if key not in self.cache and key not in missing:
                missing.append(key)
        if self.pool is not None and len(missing) > 1:
            scored = self.pool.map(partial(score, self.model), missing)
        else:
            scored = [score(self.model, key) for key in missing]
        for key, candidate in zip(missing, scored):
            self.cache[key] = candidate
        return [function(x) for x in population]


# Search

@dataclass(frozen=True)
class Budget:
    population: int
    generations: int

    @property
    def evaluations(self):
        return self.population * (self.generations + 1)


def budget(evaluations, variables=VARIABLES):
    """Population multiplier and generations for an evaluation count"""
    count = len(variables)
    per_variable = max(1, min(MAX_POPULATION_PER_VARIABLE,
                              evaluations // (count * GENERATIONS_PER_MEMBER)))
    members = max(5, per_variable * count)
    generations = evaluations // members - 1
    if generations < 1:
        raise SizeError(f"{evaluations} evaluations cannot fill two generations of "
                        f"{members} members; give at least {2 * members}")
    return per_variable, Budget(members, generations)


@dataclass(frozen=True)
class Result:
    seed: int
    evaluations: int
    calls: int
    distinct: int
    generations: int
    population: int
    variables: tuple
    indices: tuple
    sizing: object
    supply_ua: float
    area_um2: float
    score: float
    figures: dict


def _progress(objective, generations, variables):
    def callback(intermediate_result):
        best = objective.candidate(_key(intermediate_result.x))
        members = [objective.candidate(_key(x)) for x in intermediate_result.population]
        feasible = sum(member.feasible for member in members)
        if best.feasible:
            text = f"best {best.supply_ua:.1f} uA, {best.area_um2:.0f} um^2"
        else:
            text = f"best misses by {best.shortfall:.3g} guard bands"
        print(f"generation {intermediate_result.nit}/{generations}: {text}, "
              f"{feasible} of {len(members)} feasible", flush=True)
    return callback


def _seed_keyword():
    # SciPy 1.15 renamed seed to rng; a Generator behaves the same under either name
    parameters = inspect.signature(differential_evolution).parameters
    return "rng" if "rng" in parameters else "seed"


def run(sizing_path, seed, evaluations, *, evaluate, corners, rows, supply, area, workers=1,
        variables=VARIABLES, failure=None):
    if failure is None:
        from pirto.predict import PredictError as failure
    check_variables(variables)
    check_rows(rows)
    if not corners:
        raise SizeError("no corners to evaluate")
    if workers < 1:
        raise SizeError(f"workers must be at least 1, not {workers}")
    hand = load_sizing(sizing_path)
    start = indices_of(hand, variables)
    model = Model(hand, tuple(variables), evaluate, tuple(corners), tuple(rows), supply, area,
                  failure)

    # check the area weight at the largest grid point, where every area term is at its most
    largest = tuple(len(variable.choices) - 1 for variable in variables)
    largest_um2 = float(area(apply(hand, largest, variables)))
    if not AREA_WEIGHT_UA_PER_UM2 * largest_um2 < STEP_UA:
        raise SizeError(f"area {largest_um2:.0f} um^2 of the largest grid point outweighs a "
                        f"{STEP_UA:g} uA step at {AREA_WEIGHT_UA_PER_UM2:g} uA/um^2")

    per_variable, plan = budget(evaluations, variables)
    print(f"pirto size: {len(variables)} variables, {len(corners)} corners, {len(rows)} rows, "
          f"seed {seed}, {plan.population} members, {plan.generations} generations, "
          f"{plan.evaluations} of {evaluations} evaluations", flush=True)
    values = ", ".join(f"{variable.name} {variable.choices[index]}"
                       for variable, index in zip(variables, start))
    print(f"sizing read: {values}", flush=True)

    # Search the grid indices. Deferred updating is used for every worker count, so that one
    # seed gives one result whether or not the candidates are scored in a pool.
    bounds = [(0, len(variable.choices) - 1) for variable in variables]
    pool = multiprocessing.Pool(workers) if workers > 1 else None
    objective = Objective(model, pool)
    try:
        found = differential_evolution(
            objective, bounds, strategy="best1bin", maxiter=plan.generations,
            popsize=per_variable, tol=0, atol=0, polish=False, init="latinhypercube",
            updating="deferred", workers=objective.map, integrality=[True] * len(variables),
            callback=_progress(objective, plan.generations, variables),
            **{_seed_keyword(): np.random.default_rng(seed)})
    finally:
        if pool is not None:
            pool.close()
            pool.join()

    if found.nfev != plan.evaluations:
        raise SizeError(f"differential evolution made {found.nfev} evaluations, "
                        f"planned {plan.evaluations}")
    best = objective.candidate(_key(found.x))
    print(f"pirto size: {found.nfev} evaluations of {len(objective.cache)} distinct candidates",
          flush=True)
    if not best.feasible:
        misses = "; ".join(best.misses[:4])
        raise SizeError(f"no feasible candidate in {found.nfev} evaluations (seed {seed}); "
                        f"the nearest misses {len(best.misses)} checks: {misses}")

    # record the winner at every corner
    winner = apply(hand, best.indices, variables)
    figures = {corner.name: dict(evaluate(winner, corner)) for corner in corners}
    return Result(seed=seed, evaluations=evaluations, calls=int(found.nfev),
                  distinct=len(objective.cache), generations=plan.generations,
                  population=plan.population, variables=tuple(variables), indices=best.indices,
                  sizing=winner, supply_ua=best.supply_ua, area_um2=best.area_um2,
                  score=best.score, figures=figures)


# Output file

def _number(value):
    if isinstance(value, bool):
        raise SizeError(f"not a number: {value!r}")
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if math.isnan(value):
        return "nan"
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    text = f"{value:.6g}"
    return text if re.search(r"[.en]", text) else text + ".0"


def _choice(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def _key_text(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else f'"{name}"'


HEADER_LINE = re.compile(r"^\s*\[([^\[\]]+)\]\s*(#.*)?$")
KEY_LINE = re.compile(r"^(\s*)([A-Za-z0-9_-]+)(\s*=\s*)(.*)$")


def _split_comment(text):
    # a '#' inside a string is not a comment
    quoted = None
    for index, character in enumerate(text):
        if quoted:
            if character == quoted:
                quoted = None
        elif character in "\"'":
            quoted = character
        elif character == "#":
            return text[:index], text[index:]
    return text, ""


def _without_size(lines):
    kept = []
    inside = False
    for line in lines:
        header = HEADER_LINE.match(line)
        if header:
            name = header.group(1).strip()
            inside = name == "size" or name.startswith("size.")
            if inside:
                continue
        elif inside and (not line.strip() or KEY_LINE.match(line) or line.lstrip().startswith('"')):
            continue
        else:
            inside = False
        kept.append(line)
    return kept


def _substitute(lines, variable, value):
    text = _choice(value)
    _, role, *field = variable.path
    if field:
        plain_place = (f"{variable.table}.{role}", field[0])
    else:
        plain_place = (variable.table, role)
    found = []
    table = ""
    for number, line in enumerate(lines):
        header = HEADER_LINE.match(line)
        if header:
            table = header.group(1).strip()
            continue
        code, comment = _split_comment(line)
        match = KEY_LINE.match(code)
        if not match:
            continue
        indent, key, equals, rest = match.groups()

        # plain key, as in [chopamp_ota.current] or [chopamp_ota.switch.input_n]
        if (table, key) == plain_place:
            old = rest.rstrip()
            spacing = rest[len(old):]
            found.append((number, f"{indent}{key}{equals}{text}{spacing}{comment}"))
            continue

        # field of an inline table, as in [chopamp_ota.device] and [chopamp_ota.passive]
        if field and (table, key) == (variable.table, role) and rest.lstrip().startswith("{"):
            pattern = re.compile(rf"(\b{re.escape(field[0])}\s*=\s*)([^,}}\s]+)")
            edited, count = pattern.subn(lambda hit: hit.group(1) + text, rest)
            if count == 1:
                found.append((number, f"{indent}{key}{equals}{edited}{comment}"))
    if len(found) != 1:
        raise SizeError(f"{variable.name}: {len(found)} lines of the sizing file hold it, "
                        "it must be exactly one")
    number, line = found[0]
    lines[number] = line


def _size_tables(result):
    lines = ["[size]",
             f"seed = {result.seed}",
             f"evaluations = {result.evaluations}",
             f"objective_calls = {result.calls}",
             f"distinct_candidates = {result.distinct}",
             f"population = {result.population}",
             f"generations = {result.generations}",
             f"supply_ua = {_number(result.supply_ua)}",
             f"area_um2 = {_number(result.area_um2)}",
             f"objective = {_number(result.score)}"]
    for variable, index in zip(result.variables, result.indices):
        lines.append(f'"{variable.name}" = {_choice(variable.choices[index])}')
    lines.append("")
    for corner, figures in result.figures.items():
        lines.append(f"[size.prediction.{_key_text(corner)}]")
        lines.extend(f"{_key_text(name)} = {_number(value)}" for name, value in figures.items())
        lines.append("")
    return lines


def render(result, source_text):
    lines = source_text.splitlines()

    # drop the lines of an earlier run
    if lines and lines[0].startswith(HEADER):
        lines = lines[2:]
    lines = _without_size(lines)

    # substitute the winning values
    for variable, index in zip(result.variables, result.indices):
        _substitute(lines, variable, variable.choices[index])

    # place the record ahead of [chopamp_rfb], which must stay last
    headers = [number for number, line in enumerate(lines)
               if (match := HEADER_LINE.match(line)) and match.group(1).strip() == RFB_TABLE]
    if len(headers) != 1:
        raise SizeError(f"the sizing file has {len(headers)} [{RFB_TABLE}] tables, not one")
    place = headers[0]
    while place > 0 and lines[place - 1].lstrip().startswith("#"):
        place -= 1
    later = [line for line in lines[headers[0] + 1:] if HEADER_LINE.match(line)]
    if later:
        raise SizeError(f"[{RFB_TABLE}] must be the last table, not followed by {later[0].strip()}")
    lines[place:place] = _size_tables(result)

    header = [f"{HEADER} with seed {result.seed} and {result.evaluations} evaluations.",
              "# It chose the design variables, the [size] tables record the run, and every "
              "other value was chosen by hand."]
    return "\n".join(header + lines) + "\n"


def write(result, source_path, out_path):
    source_path, out_path = Path(source_path), Path(out_path)
    try:
        text = render(result, source_path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{source_path}: no such sizing file") from None

    # check the new file before it replaces the old one
    out_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = out_path.with_name(out_path.name + ".new")
    scratch.write_text(text)
    try:
        loaded = load_sizing(scratch)
        written = indices_of(loaded, result.variables)
        if written != result.indices:
            raise SizeError(f"{out_path}: written indices {written} differ from {result.indices}")
        if "size" not in tomllib.loads(text):
            raise SizeError(f"{out_path}: no [size] table in the written file")
    except (SizingError, SizeError):
        scratch.unlink()
        raise
    os.replace(scratch, out_path)
    return out_path


def main(arguments):
    # import predict here, so that the other commands do not load the device tables
    from pirto import predict

    try:
        result = run(arguments.sizing, arguments.seed, arguments.evaluations,
                     evaluate=predict.evaluate, corners=predict.CORNERS, rows=predict.ROWS,
                     supply=predict.supply_current_a, area=predict.area_um2,
                     workers=arguments.workers)
        path = write(result, arguments.sizing, arguments.out)
    except (SizeError, SizingError) as error:
        print(f"pirto size: {error}", file=sys.stderr)
        return 1
    print(f"pirto size: {result.supply_ua:.1f} uA, {result.area_um2:.0f} um^2, wrote {path}")
    return 0
