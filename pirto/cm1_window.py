"""Stage-1 common-mode window check"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pirto import headroom
from pirto.corners import LIMITS, CornerError, locked_corners
from pirto.opamp import OperatingPointError, operating_point
from pirto.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"
RUNS = ROOT / "build/signoff/chopamp/spec/offset"
CORNER = "tt"
SAMPLES = 30
FIGURE = "cm1_v"

# ngspice output of each run, and the figures that benches/chopped.py prints from its record
LOG = "run.log"
POST_LOG = "post.log"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    name: str
    cm1_v: float


@dataclass(frozen=True)
class Result:
    window_v: tuple
    samples: tuple

    @property
    def outside(self):
        low, high = self.window_v
        return [sample for sample in self.samples if not low <= sample.cm1_v <= high]

    @property
    def lowest(self):
        return min(self.samples, key=lambda sample: sample.cm1_v)

    @property
    def highest(self):
        return max(self.samples, key=lambda sample: sample.cm1_v)

    @property
    def passed(self):
        return not self.outside


def window_v(sizing, corner_name, limits=LIMITS):
    """Stage-1 output window of the headroom module at one locked corner"""
    corners = {corner.name: corner for corner in locked_corners(limits)}
    if corner_name not in corners:
        raise WindowError(f"no locked corner {corner_name}")
    try:
        point = operating_point(sizing, corners[corner_name])

        # the window does not depend on the chopping ripple
        return headroom.headroom(point, 0.0).window_v
    except (OperatingPointError, headroom.HeadroomError) as error:
        raise WindowError(f"{corner_name}: {error}") from None


def read_sample(folder):
    """cm1_v of one sample, from the figures that benches/chopped.py printed"""
    folder = Path(folder)
    texts = {}
    for name in (LOG, POST_LOG):
        try:
            texts[name] = (folder / name).read_text(errors="replace")
        except FileNotFoundError:
            raise WindowError(f"{folder / name}: no such file") from None

    # signoff voids a run whose ngspice printed an error, and so does this check
    errors = [line.strip() for line in texts[LOG].splitlines() if line.startswith("Error")]
    if errors:
        raise WindowError(f"{folder.name}: ngspice error in {LOG}, {errors[0][:80]!r}")

    # name the refusal of benches/chopped.py where there is one
    lines = [line.strip() for line in texts[POST_LOG].splitlines()
             if re.match(rf"\s*{FIGURE}\b", line)]
    if not lines:
        refused = [line.strip() for line in texts[POST_LOG].splitlines()
                   if line.startswith("offset refused:")]
        reason = refused[0] if refused else "and no refusal"
        raise WindowError(f"{folder.name}: no {FIGURE} line in {POST_LOG}, {reason}")
    if len(lines) > 1:
        raise WindowError(f"{folder.name}: {len(lines)} {FIGURE} lines in {POST_LOG}, not one")

    name, equals, value = lines[0].partition("=")
    value = value.strip()
    if name.strip() != FIGURE or not equals or not NUMBER.match(value):
        raise WindowError(f"{folder.name}: unparsed line {lines[0][:80]!r}")
    number = float(value)
    if not math.isfinite(number):
        raise WindowError(f"{folder.name}: {FIGURE} is {number}")
    return number


def sample_folders(runs, corner, samples):
    """Sample folders 1 to N of one corner, refusing fewer than samples or a gap"""
    runs = Path(runs)
    if samples < 1:
        raise WindowError(f"{samples} samples asked for, at least 1 is needed")
    if not runs.is_dir():
        raise WindowError(f"{runs}: no such folder, so the offset bench did not run")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for entry in runs.iterdir():
        match = pattern.match(entry.name)
        if match and entry.is_dir():
            found[int(match[1])] = entry
    if len(found) < samples:
        raise WindowError(f"{runs}: {len(found)} samples at {corner}, fewer than {samples}")
    gaps = [index for index in range(1, max(found) + 1) if index not in found]
    if gaps:
        raise WindowError(f"{runs}: no {corner}_sample_{gaps[0]}")
    return [found[index] for index in sorted(found)]


def check(runs, window, corner=CORNER, samples=SAMPLES):
    """Read every sample and judge it against window, printing each as it goes"""
    low, high = window
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise WindowError(f"window {low} V to {high} V is empty")
    read = []
    for folder in sample_folders(runs, corner, samples):
        value = read_sample(folder)
        if value < low:
            place = f"{(low - value) * 1e3:.3f} mV below the window"
        elif value > high:
            place = f"{(value - high) * 1e3:.3f} mV above the window"
        else:
            place = "inside"
        print(f"{folder.name}: {FIGURE} = {value:.6f} V, window {low:.6f} V to {high:.6f} V, "
              f"{place}", flush=True)
        read.append(Sample(folder.name, value))
    return Result((low, high), tuple(read))


def summary(result):
    low, high = result.window_v
    lowest, highest = result.lowest, result.highest
    spread = (f"lowest {lowest.cm1_v:.6f} V ({lowest.name}), "
              f"highest {highest.cm1_v:.6f} V ({highest.name})")
    if result.passed:
        return (f"cm1_window: PASS, {len(result.samples)} samples inside {low:.6f} V to "
                f"{high:.6f} V, {spread}, least margin "
                f"{min(lowest.cm1_v - low, high - highest.cm1_v) * 1e3:.1f} mV")
    return (f"cm1_window: FAIL, {len(result.outside)} of {len(result.samples)} samples outside "
            f"{low:.6f} V to {high:.6f} V, {spread}")


def main(arguments):
    sizing_path = arguments.sizing or SIZING
    runs = arguments.runs or RUNS
    try:
        sizing = load_sizing(sizing_path)
        window = window_v(sizing, arguments.corner)
        print(f"stage-1 window at {arguments.corner} from the headroom module: "
              f"{window[0]:.6f} V to {window[1]:.6f} V", flush=True)
        print(f"offset samples from {runs}", flush=True)
        result = check(runs, window, arguments.corner, arguments.samples)
    except (SizingError, CornerError, WindowError) as error:
        print(f"cm1_window: FAIL, {error}", file=sys.stderr)
        return 1
    print(summary(result), flush=True)
    return 0 if result.passed else 1
