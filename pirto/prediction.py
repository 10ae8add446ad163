"""Predicted figures against simulation"""

import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pirto import predict
from pirto.netlist import RENDERERS
from pirto.corners import CornerError, locked_corners
from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/chopamp.toml"
SIZING = ROOT / "designs/chopamp/sizing.toml"
PENDING = ROOT / "signoff/pending"
RUNS = ROOT / "build/prediction"
NETLISTS = ROOT / "build/netlist"
PENDING_ROW = "pirto:check:prediction"
# files of the stb runs that a report must share with the gm runs
REPORT_INPUTS = ("benches/stb.sp", "build/netlist/chopamp_ota.spice")

TOLERANCE = 0.15
FIGURES = ("gm1_s", "gm2_s", "gm3_s", "ugf_hz", "pm_deg")
# printed unit of each figure and its scale from SI
UNITS = {"gm1_s": ("uS", 1e6), "gm2_s": ("uS", 1e6), "gm3_s": ("uS", 1e6),
         "ugf_hz": ("MHz", 1e-6), "pm_deg": ("deg", 1.0)}
# sizing roles whose unit gm the gm bench prints, for each stage
GM_ROLES = {"gm1_s": ("pair",), "gm2_s": ("pair2",), "gm3_s": ("out_p", "out_n")}
OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 30
# signoff prints a sample sigma to three significant figures
SIGMA_AGREEMENT = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"^(\w+)=({NUMBER})$")
SPREAD = re.compile(rf"^(\w+)=(?:none|({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?)$")
LOG_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class PredictionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    simulated: float

    @property
    def ratio(self):
        return self.predicted / self.simulated

    @property
    def error(self):
        return abs(self.ratio - 1)

    @property
    def passed(self):
        return self.error <= TOLERANCE


@dataclass(frozen=True)
class Comparison:
    rows: tuple

    @property
    def worst(self):
        return max(self.rows, key=lambda row: row.error)

    @property
    def failures(self):
        return [row for row in self.rows if not row.passed]

    @property
    def passed(self):
        return not self.failures


@dataclass(frozen=True)
class OffsetResult:
    predicted_sigma_v: float
    sigma_v: dict
    samples: dict
    missing: tuple
    predicted_static_v: float = math.nan
    halves: tuple = ()

    @property
    def static_sigma_v(self):
        return statistics.stdev(self.halves) if len(self.halves) > 1 else math.nan

    @property
    def complete(self):
        return not self.missing


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PredictionError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise PredictionError(f"{where}: {number} is not finite")
    return number


# signoff sim output

def _result_line(text, bench, corner, mismatch):
    label = f"{bench} {corner} mismatch:" if mismatch else f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(label + " ")]
    if len(lines) != 1:
        raise PredictionError(f"signoff sim printed {len(lines)} lines for '{label}', not 1:\n"
                              f"{text.strip()}")
    return lines[0][len(label):].strip()


def parse_sim(text, bench, corner):
    """Figures of one nominal run as signoff sim prints them"""
    figures = {}
    for item in _result_line(text, bench, corner, False).split(", "):
        match = ITEM.match(item.strip())
        if not match:
            raise PredictionError(f"{bench} {corner}: unparsed item {item!r}")
        figures[match[1]] = _finite(match[2], f"{bench} {corner} {match[1]}")
    return figures


def parse_sim_samples(text, bench, corner):
    """Sigma of each figure of a mismatch run as signoff sim prints them"""
    sigmas = {}
    for item in _result_line(text, bench, corner, True).split(", "):
        match = SPREAD.match(item.strip())
        if not match:
            raise PredictionError(f"{bench} {corner} mismatch: unparsed item {item!r}")
        # signoff prints none when a sample printed no value
        where = f"{bench} {corner} mismatch {match[1]}"
        if match[2] is None:
            sigmas[match[1]] = None
        else:
            sigmas[match[1]] = 0.0 if match[3] is None else _finite(match[4], where)
    return sigmas


def parse_log(text, where):
    """The name = value lines of one ngspice log"""
    figures = {}
    for name, value in LOG_LINE.findall(text):
        figures[name] = _finite(value, f"{where} {name}")
    return figures


def simulate(config, bench, corner, out, samples=None, cores=1, runner=subprocess.run):
    """Run one bench with signoff sim on the schematic and return what it prints"""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic",
               "-j", str(cores), "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    print(f"run: {' '.join(command)}", flush=True)
    try:
        # each run is bounded by its bench's minutes in the configuration
        result = runner(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise PredictionError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise PredictionError(f"{bench} {corner}: signoff sim exited {result.returncode}:\n"
                              f"{result.stdout}{result.stderr}")
    return result.stdout


# simulated figures

def gm_figures(figures, sizing, corner="", phase=1):
    """Side gm of each stage from the unit values of the gm bench"""
    result = {}
    for figure, roles in GM_ROLES.items():
        total = 0.0
        for role in roles:
            name = f"gm_{role}_unit_phase{phase}_us"
            if name not in figures:
                raise PredictionError(f"gm {corner}: no figure {name}")
            total += figures[name] * 1e-6 * sizing.ota.devices[role].count
        if not total > 0:
            raise PredictionError(f"gm {corner}: {figure} is {total}, not positive")
        result[figure] = total
    return result


def simulated_gm(config, sizing, corners, runs=RUNS, runner=subprocess.run):
    simulated = {}
    for corner in corners:
        text = simulate(config, "gm", corner, Path(runs) / f"gm_{corner}", runner=runner)
        figures = parse_sim(text, "gm", corner)
        both = [gm_figures(figures, sizing, corner, phase) for phase in (1, 2)]
        for figure in GM_ROLES:
            unit, scale = UNITS[figure]
            print(f"corner {corner}: {figure.removesuffix('_s')} = "
                  f"{both[0][figure] * scale:.2f} {unit} in phase 1, "
                  f"{both[1][figure] * scale:.2f} {unit} in phase 2", flush=True)
        simulated[corner] = both[0]
    return simulated


def report_loop(report, corners):
    """ugf_hz and pm_deg of the stb bench per corner from a whole sign-off run"""
    report = Path(report)
    try:
        document = json.loads(report.read_text())
    except FileNotFoundError:
        raise PredictionError(f"{report}: no such report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PredictionError(f"{report}: not a JSON report ({error})") from None
    spec = document.get("checks", {}).get("spec") if isinstance(document, dict) else None
    if not isinstance(spec, dict) or "status" not in spec:
        raise PredictionError(f"{report}: no spec check, so the stb bench did not run")

    # refuse a report of another netlist or deck than the gm runs use
    inputs = document.get("inputs")
    if not isinstance(inputs, dict):
        raise PredictionError(f"{report}: no inputs, so its age is unknown")
    for name in REPORT_INPUTS:
        try:
            digest = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except FileNotFoundError:
            raise PredictionError(f"{name}: no such file") from None
        if inputs.get(name) != digest:
            raise PredictionError(f"{report}: made from another {name} than the current one")

    # The report holds only the worst value of each row, so the figures of
    # each corner are read from the run logs that it leaves beside it.
    loop = {}
    for corner in corners:
        log = report.parent / "spec" / "stb" / corner / "run.log"
        try:
            figures = parse_log(log.read_text(), f"stb {corner}")
        except FileNotFoundError:
            raise PredictionError(f"{log}: no run of stb at {corner} beside the report") from None
        missing = [name for name in ("ugf_hz", "pm_deg") if name not in figures]
        if missing:
            raise PredictionError(f"{log}: no {' or '.join(missing)}")
        loop[corner] = {"ugf_hz": figures["ugf_hz"], "pm_deg": figures["pm_deg"]}
    return loop


def simulated_loop(config, corners, runs=RUNS, runner=subprocess.run):
    loop = {}
    for corner in corners:
        text = simulate(config, "stb", corner, Path(runs) / f"stb_{corner}", runner=runner)
        figures = parse_sim(text, "stb", corner)
        missing = [name for name in ("ugf_hz", "pm_deg") if name not in figures]
        if missing:
            raise PredictionError(f"stb {corner}: no {' or '.join(missing)}")
        loop[corner] = {"ugf_hz": figures["ugf_hz"], "pm_deg": figures["pm_deg"]}
    return loop


# comparison

def _value(table, corner, figure, what):
    entry = table.get(corner)
    if entry is None:
        raise PredictionError(f"{what}: no corner {corner}")
    value = entry.get(figure) if isinstance(entry, dict) else getattr(entry, figure, None)
    if value is None:
        raise PredictionError(f"{what} {corner}: no figure {figure}")
    value = _finite(value, f"{what} {corner} {figure}")
    if not value > 0:
        raise PredictionError(f"{what} {corner} {figure}: {value} is not positive")
    return value


def compare(predicted, simulated):
    """Predicted against simulated figures at every simulated corner"""
    if not simulated:
        raise PredictionError("no simulated corner")
    rows = []
    for corner in simulated:
        for figure in FIGURES:
            rows.append(Row(corner, figure, _value(predicted, corner, figure, "predicted"),
                            _value(simulated, corner, figure, "simulated")))
    return Comparison(tuple(rows))


def table_lines(comparison):
    lines = [f"{'corner':<9} {'figure':<7} {'unit':<4} {'predicted':>10} {'simulated':>10} "
             f"{'ratio':>6}"]
    for row in comparison.rows:
        unit, scale = UNITS[row.figure]
        mark = "" if row.passed else "  off by more than 15 %"
        lines.append(f"{row.corner:<9} {row.figure.rsplit('_', 1)[0]:<7} {unit:<4} "
                     f"{row.predicted * scale:>10.4g} {row.simulated * scale:>10.4g} "
                     f"{row.ratio:>6.3f}{mark}")
    worst = comparison.worst
    lines.append(f"worst: {worst.figure.rsplit('_', 1)[0]} at {worst.corner}, ratio "
                 f"{worst.ratio:.3f}, |ratio - 1| = {worst.error:.3f} (limit {TOLERANCE})")
    return lines


def pending_rows(path=PENDING):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return set()
    return {line.split()[0] for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def verdict(comparison, pending_path=PENDING):
    """Exit status and closing line, with the pending row of the check"""
    listed = PENDING_ROW in pending_rows(pending_path)
    count = len(comparison.failures)
    if comparison.passed and listed:
        return 1, (f"prediction: FAIL, every figure is within 15 %, so the row {PENDING_ROW} "
                   f"must be removed from {pending_path}")
    if comparison.passed:
        return 0, "prediction: PASS, every figure is within 15 %"
    worst = comparison.worst
    summary = (f"{count} of {len(comparison.rows)} figures off by more than 15 %, worst "
               f"{worst.figure.rsplit('_', 1)[0]} at {worst.corner} "
               f"(ratio {worst.ratio:.3f}, limit {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f})")
    if listed:
        return 0, f"prediction: listed miss ({PENDING_ROW}), {summary}"
    return 1, f"prediction: FAIL, {summary}"


def check(predicted_at, sizing, corners, config=CONFIG, report=None, pending_path=PENDING,
          runs=RUNS, runner=subprocess.run):
    """Whole check; returns the exit status"""
    try:
        simulated = simulated_gm(config, sizing, corners, runs, runner)
        if report is None:
            loop = simulated_loop(config, corners, runs, runner)
        else:
            print(f"stb figures from {report}", flush=True)
            loop = report_loop(report, corners)
        for corner in corners:
            simulated[corner].update(loop[corner])
        predicted = {corner: predicted_at(corner) for corner in corners}
        comparison = compare(predicted, simulated)
    except PredictionError as error:
        print(f"prediction: FAIL, {error}", flush=True)
        return 1
    for line in table_lines(comparison):
        print(line)
    status, line = verdict(comparison, pending_path)
    print(line, flush=True)
    return status


# offset without chopping

def sample_offsets(out, bench, corner, samples):
    """vos_ph1_uv and vos_ph2_uv of every sample from its run log in V, and what is missing"""
    offsets = {"vos_ph1_uv": [], "vos_ph2_uv": []}
    missing = []
    halves = []
    for index in range(1, samples + 1):
        log = Path(out) / "spec" / bench / f"{corner}_sample_{index}" / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise PredictionError(f"{log}: no log of sample {index}") from None
        figures = parse_log(text, f"{bench} {corner} sample {index}")
        for name, values in offsets.items():
            if name in figures:
                values.append(figures[name] * 1e-6)
                continue
            reason = re.search(rf"^{name} not printed: (.*)$", text, re.M)
            missing.append(f"sample {index} {name}: "
                           f"{reason[1] if reason else 'no line in ' + str(log)}")

        # the chopped pair and loads flip sign between the phases, the rest does not
        if all(name in figures for name in offsets):
            halves.append(sum(figures[name] for name in offsets) * 0.5e-6)
    return offsets, missing, halves


def compare_offset(predicted_sigma_v, samples=OFFSET_SAMPLES, config=CONFIG, runs=RUNS,
                   runner=subprocess.run, predicted_static_v=math.nan):
    """Sigma of the unchopped offset per phase over the mismatch samples

    Half the sum of the two phases is the part that chopping leaves, short of
    charge injection and the duty error, and is compared with predicted_static_v."""
    predicted_sigma_v = _finite(predicted_sigma_v, "predicted offset sigma")
    if samples < 3:
        raise PredictionError(f"{samples} samples are too few for a sigma")
    out = Path(runs) / "offset_static"
    text = simulate(config, "offset_static", OFFSET_CORNER, out, samples=samples, cores=2,
                    runner=runner)
    printed = parse_sim_samples(text, "offset_static", OFFSET_CORNER)
    offsets, missing, halves = sample_offsets(out, "offset_static", OFFSET_CORNER, samples)

    # sigma over the samples that printed, checked against signoff's own
    sigmas = {}
    for name, values in offsets.items():
        if len(values) < 2:
            raise PredictionError(f"{name}: {len(values)} of {samples} samples printed a value")
        sigma = statistics.stdev(values)
        if name not in printed:
            raise PredictionError(f"signoff sim printed nothing for {name}")
        if printed[name] is not None:
            shown = printed[name] * 1e-6
            if abs(sigma - shown) > SIGMA_AGREEMENT * shown:
                raise PredictionError(f"{name}: the sample logs give sigma {sigma * 1e6:.1f} uV, "
                                      f"signoff printed {shown * 1e6:.1f} uV")
        sigmas[name] = sigma
    return OffsetResult(predicted_sigma_v, sigmas, offsets, tuple(missing), predicted_static_v,
                        tuple(halves))


def offset_lines(result):
    lines = []
    for name, sigma in result.sigma_v.items():
        phase = name.split("_")[1]
        lines.append(f"{OFFSET_CORNER} {phase}: sigma = {sigma * 1e6:.1f} uV simulated over "
                     f"{len(result.samples[name])} samples, {result.predicted_sigma_v * 1e6:.1f} "
                     f"uV predicted, ratio {result.predicted_sigma_v / sigma:.3f}")
    if len(result.halves) > 1:
        lines.append(f"{OFFSET_CORNER} half sum of the phases: sigma = "
                     f"{result.static_sigma_v * 1e6:.2f} uV over {len(result.halves)} samples, "
                     f"{result.predicted_static_v * 1e6:.2f} uV predicted from the cascode and "
                     f"switch terms")
    lines.append("this is a comparison only and gates nothing")
    for miss in result.missing:
        lines.append(f"offset: FAIL, {miss}")
    return lines


# command line

def check_netlists(sizing, folder=NETLISTS, cells=("chopamp_ota", "chopamp_rfb")):
    """Refuse netlists that were not rendered from this sizing"""
    def body(text):
        return [line for line in text.splitlines() if not line.startswith("* Generated by")]

    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        try:
            built = path.read_text()
        except FileNotFoundError:
            raise PredictionError(f"{path}: no such netlist") from None
        if body(built) != body(RENDERERS[cell](sizing)):
            raise PredictionError(f"{path} is not rendered from {sizing.path}; rebuild it with make")


def _predictor(sizing, corners_by_name):
    def figures(corner):
        try:
            return predict.evaluate(sizing, corners_by_name[corner])
        except predict.PredictError as error:
            raise PredictionError(f"predicted: {error}") from None
    return figures


def _setup(arguments):
    sizing = load_sizing(arguments.sizing)
    corners = {corner.name: corner for corner in locked_corners()}
    return sizing, corners


def main(arguments):
    """pirto compare prediction"""
    try:
        sizing, corners = _setup(arguments)
        check_netlists(sizing)
    except (SizingError, CornerError, PredictionError) as error:
        print(f"prediction: FAIL, {error}", file=sys.stderr)
        return 1
    return check(_predictor(sizing, corners), sizing, list(corners), config=arguments.config,
                 report=arguments.report)


def offset_main(arguments):
    """pirto compare offset"""
    try:
        sizing, corners = _setup(arguments)
        check_netlists(sizing)
        predicted = _predictor(sizing, corners)(OFFSET_CORNER)
        sigma = _finite(predicted.get("offset_unchopped_sigma_uv"),
                        "predicted offset_unchopped_sigma_uv") * 1e-6
        static = _finite(predicted.get("offset_static_sigma_uv"),
                         "predicted offset_static_sigma_uv") * 1e-6
        result = compare_offset(sigma, arguments.samples, arguments.config,
                                predicted_static_v=static)
    except (SizingError, CornerError, PredictionError) as error:
        print(f"offset: FAIL, {error}", file=sys.stderr)
        return 1
    for line in offset_lines(result):
        print(line)
    return 0 if result.complete else 1
