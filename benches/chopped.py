"""Chopped transient figures of chopamp"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

GAIN = 100.0
CHOP_PERIOD_S = 25e-6
EDGE_TOLERANCE = 0.01
RAIL_MARGIN_V = 0.3
COMMON_MODE_LIMIT_V = 0.1
LINES = ("ph1", "ph1b", "ph2", "ph2b")
OUTPUTS = ("voutp", "voutm")
SUMMING = ("sump", "summ")

# gain bench levels after the kick, in their order, and the output step that marks a latch
LEVELS_V = (("zero", 0.0), ("small", 1e-3), ("low", -11.6e-3), ("high", 22.2e-3))
LEVEL_TOLERANCE_V = 1e-6
LATCH_V = 1.0
FLOOR_DB = -200.0

# start-up: output common mode within 20 mV of VCM, differential output within 10 mV
SETTLE_COMMON_V = 0.02
SETTLE_DIFFERENTIAL_V = 0.01
# Each chopping edge kicks the output common mode for a few ns (26 mV for 4 ns
# at tt), in the settled state too, so the band applies to a 1 us mean.
COMMON_WINDOW_S = 1e-6
FINAL_LIMIT_V = 0.1
# each run powers the divider up in one phase, set by HOLD and PHASE during the ramp
POWER_UP_PHASES = {"phase1": 1, "phase2": 2}
POWER_UP_TOLERANCE = 0.1


class Refused(Exception):
    pass


@dataclass
class Record:
    time_s: list
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise Refused(f"the record has no column {name}")
        return self.columns[name]


def read_record(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Refused(f"{path}: no waveform file, so the transient did not finish") from None
    if len(lines) < 3:
        raise Refused(f"{path}: {len(lines)} lines, no waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Refused(f"{path}: the first line names no time column: {lines[0][:80]!r}")
    names = [name.removeprefix("v(").removesuffix(")").split(".")[-1] for name in names]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise Refused(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Refused(f"{path}:{number}: unparsed line {line[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise Refused(f"{path}:{number}: a value is not finite")
        rows.append(values)
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time_s = columns.pop("time")
    if any(later <= earlier for earlier, later in zip(time_s, time_s[1:])):
        raise Refused(f"{path}: time does not increase")
    return Record(time_s, columns)


# waveform helpers

def crossings(time_s, values, levels):
    """Times where values cross levels (one level a point), linear between points, with +1 or -1"""
    found = []
    for index in range(len(time_s) - 1):
        before = values[index] - levels[index]
        after = values[index + 1] - levels[index + 1]
        if (before > 0) != (after > 0):
            fraction = before / (before - after)
            found.append((time_s[index] + fraction * (time_s[index + 1] - time_s[index]),
                          1 if after > 0 else -1))
    return found


def mean(time_s, values, start_s, stop_s):
    """Average over start_s to stop_s, trapezoidal, interpolated at both ends"""
    if not (time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise Refused(f"window {start_s * 1e6:.3f} us to {stop_s * 1e6:.3f} us lies outside the record")
    points = [start_s] + [when for when in time_s if start_s < when < stop_s] + [stop_s]
    samples = [interpolate(time_s, values, when) for when in points]
    area = sum((samples[index] + samples[index + 1]) / 2 * (points[index + 1] - points[index])
               for index in range(len(points) - 1))
    return area / (stop_s - start_s)


def interpolate(time_s, values, when):
    low, high = 0, len(time_s) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time_s[middle] <= when:
            low = middle
        else:
            high = middle
    span = time_s[high] - time_s[low]
    return values[low] + (values[high] - values[low]) * (when - time_s[low]) / span


def inside(time_s, values, start_s, stop_s):
    return [value for when, value in zip(time_s, values) if start_s <= when <= stop_s]


# guards

def check_rails(record, nodes, after_s=0.0):
    """Refuse a record with a node more than RAIL_MARGIN_V outside the supply at any point"""
    supply = record["vdd"]
    worst = 0.0
    for name in nodes:
        for when, value, vdd in zip(record.time_s, record[name], supply):
            if when < after_s:
                continue
            excess = max(-value, value - vdd)
            if excess > RAIL_MARGIN_V:
                raise Refused(f"{name} is {value:.3f} V at {when * 1e6:.3f} us with VDD at {vdd:.3f} V, "
                              f"more than {RAIL_MARGIN_V} V outside the rails, so the run is in a false state")
            worst = max(worst, excess)
    return worst


def clock_rises(record, after_s):
    half = [vdd / 2 for vdd in record["vdd"]]
    return [when for when, sense in crossings(record.time_s, record["clk"], half) if sense > 0 and when > after_s]


def check_edges(record, after_s):
    """Every phase line toggles once after each CLK rise, evenly spaced; gives the edge count and worst error"""
    rises = clock_rises(record, after_s)
    tolerance_s = EDGE_TOLERANCE * CHOP_PERIOD_S
    # A rise too close to the end may not have its edges yet, so it is not
    # checked, but it may account for one edge of each line and no more.
    checked = [rise for rise in rises if rise + tolerance_s <= record.time_s[-1]]
    if len(checked) < 3:
        raise Refused(f"{len(checked)} CLK rises after {after_s * 1e6:.3f} us, too few to check the phase lines")
    allowed = len(rises) - len(checked)
    half = [vdd / 2 for vdd in record["vdd"]]
    worst = 0.0
    count = 0
    for line in LINES:
        edges = [edge for edge in crossings(record.time_s, record[line], half) if edge[0] > after_s]
        late = [edge for edge in edges if edge[0] > checked[-1] + tolerance_s]
        edges = edges[:len(edges) - len(late)]
        if len(edges) != len(checked) or len(late) > allowed:
            raise Refused(f"{line} has {len(edges) + len(late)} edges for {len(rises)} CLK rises, so the divider "
                          "skipped or added an edge")
        for rise, (when, _) in zip(checked, edges):
            if not 0 <= when - rise <= tolerance_s:
                raise Refused(f"{line} edge at {when * 1e6:.4f} us is not within {tolerance_s * 1e9:.0f} ns "
                              f"after its CLK rise at {rise * 1e6:.4f} us")
        for (when, _), (later, _) in zip(edges, edges[2:]):
            error = abs(later - when - CHOP_PERIOD_S) / CHOP_PERIOD_S
            if error > EDGE_TOLERANCE:
                raise Refused(f"{line} edges at {when * 1e6:.4f} us and {later * 1e6:.4f} us are "
                              f"{100 * error:.2f} % off the chopping period")
            worst = max(worst, error)
        count += len(edges)
    return count, worst


def phase_periods(record, after_s):
    """Whole chopping periods, from one rise of ph1 to the next"""
    half = [vdd / 2 for vdd in record["vdd"]]
    rises = [when for when, sense in crossings(record.time_s, record["ph1"], half) if sense > 0 and when > after_s]
    return list(zip(rises, rises[1:]))


def window_figures(record, start_s, stop_s):
    vcm = mean(record.time_s, record["vcm"], start_s, stop_s)
    common = mean(record.time_s, record["vocm"], start_s, stop_s)
    if abs(common - vcm) > COMMON_MODE_LIMIT_V:
        raise Refused(f"output common mode {common:.3f} V is {1e3 * abs(common - vcm):.0f} mV from VCM in the "
                      f"window from {start_s * 1e6:.3f} us, more than {1e3 * COMMON_MODE_LIMIT_V:.0f} mV")
    differential = inside(record.time_s, record["vod"], start_s, stop_s)
    return {"vod_v": mean(record.time_s, record["vod"], start_s, stop_s),
            "out_cm_mv": 1e3 * abs(common - vcm),
            "ripple_mv": 1e3 * (max(differential) - min(differential))}


# benches

def offset(record, release_s):
    check_rails(record, OUTPUTS + SUMMING)
    edges, error = check_edges(record, release_s)
    periods = phase_periods(record, release_s)
    if len(periods) < 2:
        raise Refused(f"{len(periods)} whole chopping periods, the offset needs one after settling")
    start_s, stop_s = periods[-1]
    figures = window_figures(record, start_s, stop_s)
    figures["cm1_v"] = (mean(record.time_s, record["o1p"], start_s, stop_s)
                        + mean(record.time_s, record["o1m"], start_s, stop_s)) / 2
    figures["vos_uv"] = 1e6 * figures.pop("vod_v") / GAIN
    figures.update(window_us=1e6 * start_s, phase_edges=edges, edge_error_pct=100 * error)
    return figures


def level_segments(record, after_s):
    """Spans of constant differential input after after_s, as (value, start, stop)"""
    segments = []
    for when, value in zip(record.time_s, record["vid"]):
        if when < after_s:
            continue
        if segments and abs(value - segments[-1][0]) <= LEVEL_TOLERANCE_V:
            segments[-1][2] = when
        else:
            segments.append([value, when, when])
    return [tuple(segment) for segment in segments if segment[2] > segment[1]]


def gain_db(gain):
    return 20 * math.log10(gain) if gain > 0 else FLOOR_DB


def gain(record, release_s, stop_s):
    check_rails(record, OUTPUTS + SUMMING)
    edges, error = check_edges(record, release_s)
    periods = phase_periods(record, release_s)
    segments = level_segments(record, release_s)

    # last whole period inside each level
    outputs = {}
    for (name, level_v), segment in zip(LEVELS_V, segments[1:] if segments and
                                        abs(segments[0][0]) > LEVEL_TOLERANCE_V else segments):
        value, start, stop = segment
        if abs(value - level_v) > LEVEL_TOLERANCE_V:
            raise Refused(f"input level {1e3 * value:.4f} mV where {1e3 * level_v:g} mV belongs")
        inner = [period for period in periods if period[0] >= start and period[1] <= stop]
        if not inner:
            break
        outputs[name] = window_figures(record, *inner[-1])["vod_v"]

    ended = record.time_s[-1] < stop_s * (1 - 1e-6)
    latched = ended and abs(record["vod"][-1] - GAIN * record["vid"][-1]) > LATCH_V
    if "zero" not in outputs or ("small" not in outputs and not latched):
        raise Refused(f"no whole chopping period at the 0 and +1 mV levels ({sorted(outputs)})")
    if len(outputs) < len(LEVELS_V) and not latched:
        raise Refused(f"the record ends at {record.time_s[-1] * 1e6:.3f} us with levels {sorted(outputs)}, "
                      "and its output is not latched")

    figures = {f"vout_{name}_mv": 1e3 * value for name, value in outputs.items()}
    gains = {name: (outputs[name] - outputs["zero"]) / level_v
             for name, level_v in LEVELS_V[1:] if name in outputs}
    figures.update({f"gain_{name}": value for name, value in gains.items()})
    if "small" in gains:
        figures["gain_lin"] = gains["small"]
    # A loop that latched and ended at the 0 V level has no gain to show.
    figures["gain_db"] = max((gain_db(value) for value in gains.values()), key=lambda db: abs(db - 40.0),
                             default=FLOOR_DB)
    figures.update(latched=int(latched), phase_edges=edges, edge_error_pct=100 * error)
    return figures


def startup(record, ramp_s, hold_periods):
    """Settling after the supply ramp: common mode within 20 mV of VCM, period averages within 10 mV of the last"""
    check_rails(record, OUTPUTS + SUMMING)
    edges, edge_error = check_edges(record, ramp_s)
    periods = phase_periods(record, ramp_s)
    if len(periods) < hold_periods:
        raise Refused(f"{len(periods)} whole chopping periods after the ramp, the start-up needs {hold_periods}")

    # A latched output sits near a rail and may be its own final value, so the
    # last period must also read like an amplifier with its inputs at VCM.
    final_v = mean(record.time_s, record["vod"], *periods[-1])
    if abs(final_v) > FINAL_LIMIT_V:
        raise Refused(f"the differential output ends at {1e3 * final_v:.1f} mV with the inputs at VCM, more than "
                      f"{1e3 * FINAL_LIMIT_V:.0f} mV, so the amplifier has not started")

    # last time the common mode is outside its band, averaged over 1 us
    error = [common - vcm for common, vcm in zip(record["vocm"], record["vcm"])]
    averaged = trailing_mean(record.time_s, error, COMMON_WINDOW_S)
    common_s = 0.0
    for when, value in zip(record.time_s, averaged):
        if abs(value) > SETTLE_COMMON_V:
            common_s = when
    spike = max((abs(value) for when, value in zip(record.time_s, error) if when > periods[-1][0]), default=0.0)

    # end of the last period whose average is outside its band, so the ripple does not count
    differential_s = 0.0
    for start_s, stop_s in periods:
        if abs(mean(record.time_s, record["vod"], start_s, stop_s) - final_v) > SETTLE_DIFFERENTIAL_V:
            differential_s = stop_s
    if record["vod"] and periods[0][0] > ramp_s:
        first_v = mean(record.time_s, record["vod"], ramp_s, periods[0][0])
        if abs(first_v - final_v) > SETTLE_DIFFERENTIAL_V:
            differential_s = max(differential_s, periods[0][0])

    settle_s = max(common_s, differential_s)
    held_s = periods[-1][1] - settle_s
    # whole periods, within the edge tolerance
    if held_s < hold_periods * CHOP_PERIOD_S * (1 - EDGE_TOLERANCE):
        raise Refused(f"settled at {1e6 * settle_s:.2f} us and held for {1e6 * held_s:.2f} us to the end of the "
                      f"last period, less than {hold_periods} chopping periods, so the record is too short to show it")
    return {"settle_us": 1e6 * settle_s, "settle_cm_us": 1e6 * common_s, "settle_dm_us": 1e6 * differential_s,
            "final_vod_mv": 1e3 * final_v, "cm_spike_mv": 1e3 * spike, "phase_edges": edges,
            "edge_error_pct": 100 * edge_error}


def check_power_up(record, phase, ramp_s):
    """The phase lines at the end of the ramp stand in the power-up phase that the run selected"""
    first = phase == 1
    wanted = {"ph1": first, "ph1b": not first, "ph2": not first, "ph2b": first}
    vdd = interpolate(record.time_s, record["vdd"], ramp_s)
    for line, high in wanted.items():
        level = interpolate(record.time_s, record[line], ramp_s)
        if abs(level - (vdd if high else 0.0)) > POWER_UP_TOLERANCE * vdd:
            raise Refused(f"{line} is {level:.3f} V at {ramp_s * 1e6:.3f} us with VDD at {vdd:.3f} V, so the "
                          f"divider did not power up in phase {phase}")


def startups(records, ramp_s, hold_periods):
    """Start-up from each power-up phase of the divider; settle_us is the later one"""
    if sorted(records) != list(POWER_UP_PHASES):
        raise Refused(f"records {', '.join(sorted(records))} given, the start-up needs one for each of "
                      f"{', '.join(POWER_UP_PHASES)}")
    figures = {}
    for label, phase in POWER_UP_PHASES.items():
        check_power_up(records[label], phase, ramp_s)
        figures.update({f"{name}_{label}": value
                        for name, value in startup(records[label], ramp_s, hold_periods).items()})
    return {"settle_us": max(figures[f"settle_us_{label}"] for label in POWER_UP_PHASES), **figures}


def trailing_mean(time_s, values, window_s):
    """Mean of values over the window_s before each point, trapezoidal; from the start where the record is shorter"""
    area = [0.0]
    for index in range(1, len(time_s)):
        step = time_s[index] - time_s[index - 1]
        area.append(area[-1] + (values[index] + values[index - 1]) / 2 * step)
    means = []
    for index, when in enumerate(time_s):
        start_s = max(time_s[0], when - window_s)
        if when <= start_s:
            means.append(values[index])
            continue
        before = interpolate(time_s, area, start_s)
        means.append((area[index] - before) / (when - start_s))
    return means


def duty(record, release_s):
    """Duty of the chopping clock, the share of ph1 in the high time of both phase lines over the last period"""
    check_rails(record, OUTPUTS + SUMMING)
    edges, error = check_edges(record, release_s)
    periods = phase_periods(record, release_s)
    if not periods:
        raise Refused("no whole chopping period after the release")
    start_s, stop_s = periods[-1]
    half = [vdd / 2 for vdd in record["vdd"]]
    on_s = {line: high_time(record.time_s, record[line], half, start_s, stop_s) for line in ("ph1", "ph2")}
    if min(on_s.values()) <= 0:
        raise Refused(f"a phase line is never high in the last period ({on_s})")
    ratio = on_s["ph1"] / (on_s["ph1"] + on_s["ph2"])
    return {"duty": ratio, "duty_error": abs(2 * ratio - 1), "ph1_on_us": 1e6 * on_s["ph1"],
            "ph2_on_us": 1e6 * on_s["ph2"], "phase_edges": edges, "edge_error_pct": 100 * error}


def high_time(time_s, values, levels, start_s, stop_s):
    """Time that values spend above levels between start_s and stop_s"""
    edges = [(when, sense) for when, sense in crossings(time_s, values, levels) if start_s < when < stop_s]
    # A window that starts on an edge of this line has no clear level there,
    # so the first edge inside it tells the starting state.
    if edges:
        high = edges[0][1] < 0
    else:
        middle = (start_s + stop_s) / 2
        high = interpolate(time_s, values, middle) > interpolate(time_s, levels, middle)
    total = 0.0
    last = start_s
    for when, sense in edges:
        if high:
            total += when - last
        high = sense > 0
        last = when
    if high:
        total += stop_s - last
    return total


def duties(records, release_s):
    """duty() of each CLK duty, with the larger error of the two"""
    figures = {}
    for label, record in records.items():
        figures.update({f"{name}_{label}": value for name, value in duty(record, release_s).items()})
    figures["duty_error"] = max(figures[f"duty_error_{label}"] for label in records)
    return figures


BENCHES = {"offset": offset, "gain": gain}


def main(argv):
    # least word count after the bench name: one record and the numbers after it
    least = {"duty": 2, "startup": 3}
    if len(argv) < 3 or argv[1] not in (*BENCHES, *least) or len(argv) - 2 < least.get(argv[1], 1):
        print(f"usage: chopped.py {'|'.join(BENCHES)} RECORD [ARGUMENT ...], chopped.py duty RECORD ... RELEASE_S, "
              "or chopped.py startup RECORD ... RAMP_S HOLD_PERIODS", file=sys.stderr)
        return 2
    bench, *words = argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench == "duty":
            *names, release = words
            records = {Path(name).stem.removeprefix("duty"): read_record(folder / name) for name in names}
            figures = duties(records, float(release))
        elif bench == "startup":
            *names, ramp, periods = words
            records = {Path(name).stem.removeprefix("startup_"): read_record(folder / name) for name in names}
            figures = startups(records, float(ramp), float(periods))
        else:
            name, *arguments = words
            figures = BENCHES[bench](read_record(folder / name), *(float(argument) for argument in arguments))
    except Refused as reason:
        print(f"{bench} refused: {reason}")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
