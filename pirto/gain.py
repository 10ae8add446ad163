"""Open-loop and closed-loop gain of chopamp"""

import math
import numbers
from dataclasses import dataclass

from pirto import rfb

DEVICE_ROLES = ("pair", "ncascode", "pcascode", "load", "pair2", "fold", "fold_cascode",
                "sink_cascode", "sink", "out_n", "out_p")
GM_ROLES = ("pair", "ncascode", "pcascode", "pair2", "fold_cascode", "sink_cascode", "out_n",
            "out_p")
SPREAD_SIGMAS = 3
RATIO_TOLERANCE = 1e-6


class GainError(ValueError):
    pass


@dataclass(frozen=True)
class Gain:
    corner: str
    a1: float
    a2: float
    a3: float
    a0_db: float
    closed_loop_db: float
    error_db: float
    spread_db: float


def _positive(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise GainError(f"{name} is not a number: {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise GainError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def parallel_ohm(*resistances_ohm):
    if not resistances_ohm:
        raise GainError("no resistance to put in parallel")
    return 1 / sum(1 / _positive("resistance", value) for value in resistances_ohm)


def cascode_ohm(cascode_gm_s, cascode_gds_s, below_gds_s):
    """Resistance into the cascode drain, (gm + gds + gds_below) / (gds gds_below)

    Both 1/gds terms are kept. The body effect is left out, so the value is low by
    the factor gm/(gm + gmb) of the cascode."""
    gm = _positive("cascode gm", cascode_gm_s)
    gds = _positive("cascode gds", cascode_gds_s)
    below = _positive("gds below", below_gds_s)
    return (gm + gds + below) / (gds * below)


def stage1_ohm(devices):
    """Output resistance of stage 1, both cascodes over their devices"""
    down = cascode_ohm(devices["ncascode"].gm_s, devices["ncascode"].gds_s, devices["pair"].gds_s)
    up = cascode_ohm(devices["pcascode"].gm_s, devices["pcascode"].gds_s, devices["load"].gds_s)
    return parallel_ohm(up, down)


def stage2_ohm(devices):
    """Output resistance of the folded cascode, the fold source and pair2 under its cascode"""
    folded_gds = devices["fold"].gds_s + devices["pair2"].gds_s
    up = cascode_ohm(devices["fold_cascode"].gm_s, devices["fold_cascode"].gds_s, folded_gds)
    down = cascode_ohm(devices["sink_cascode"].gm_s, devices["sink_cascode"].gds_s,
                       devices["sink"].gds_s)
    return parallel_ohm(up, down)


def output_gain(n_gm_s, p_gm_s, n_gds_s, p_gds_s, sense_ohm, network_ohm):
    """Class-AB output loaded by its own common-mode sense and the feedback network"""
    conductance = _positive("out_n gds", n_gds_s) + _positive("out_p gds", p_gds_s)
    load_ohm = parallel_ohm(1 / conductance, sense_ohm, network_ohm)
    return (_positive("out_n gm", n_gm_s) + _positive("out_p gm", p_gm_s)) * load_ohm


def closed_loop_gain(ratio, open_loop_gain):
    ratio = _positive("R2/R1", ratio)
    return ratio / (1 + (1 + ratio) / _positive("open-loop gain", open_loop_gain))


def error_db(ratio, open_loop_gain):
    return 20 * math.log10(closed_loop_gain(ratio, open_loop_gain) / ratio)


def spread_db(network):
    """Gain spread at 3 sigma from the mismatch of the R1 and R2 units"""
    length = _positive("unit length", network.unit_length_um)
    width = _positive("unit width", network.unit_width_um)
    units = _positive("R2 units", network.r2_units)
    return SPREAD_SIGMAS * rfb.gain_sigma_db(length, width, units)


def _devices(point):
    missing = [role for role in DEVICE_ROLES if role not in point.devices]
    if missing:
        raise GainError(f"no {', '.join(missing)}")

    # check by role first, so that the message names the device
    for role in DEVICE_ROLES:
        _positive(f"{role} gds_s", point.devices[role].gds_s)
    for role in GM_ROLES:
        _positive(f"{role} gm_s", point.devices[role].gm_s)
    for name in ("r1_ohm", "r2_ohm", "sense_ohm"):
        _positive(name, getattr(point, name))
    return point.devices


def gain(point, network):
    """Gain of chopamp at one corner; network is the sizing's feedback network"""
    name = point.corner.name
    try:
        devices = _devices(point)

        # cascoded stages 1 and 2
        a1 = devices["pair"].gm_s * stage1_ohm(devices)
        a2 = devices["pair2"].gm_s * stage2_ohm(devices)

        # load the output stage
        r1, r2 = point.r1_ohm, point.r2_ohm
        a3 = output_gain(devices["out_n"].gm_s, devices["out_p"].gm_s, devices["out_n"].gds_s,
                         devices["out_p"].gds_s, point.sense_ohm, r1 + r2)

        # close the loop
        ratio = r2 / r1
        units = _positive("R2 units", network.r2_units)
        if abs(ratio / units - 1) > RATIO_TOLERANCE:
            raise GainError(f"R2/R1 of the point is {ratio:.6g}, the network has "
                            f"{units:g} units")
        a0 = a1 * a2 * a3
        closed = closed_loop_gain(ratio, a0)
        spread = spread_db(network)
    except GainError as error:
        raise GainError(f"point at {name}: {error}") from None

    return Gain(corner=name, a1=a1, a2=a2, a3=a3, a0_db=20 * math.log10(a0),
                closed_loop_db=20 * math.log10(closed),
                error_db=error_db(ratio, a0), spread_db=spread)


def report(result):
    stages = ", ".join(f"a{index}_db = {20 * math.log10(value):.1f}" for index, value in
                       enumerate((result.a1, result.a2, result.a3), start=1))
    return [f"gain {result.corner}: a0_db = {result.a0_db:.1f} ({stages})",
            f"gain {result.corner}: closed_loop_db = {result.closed_loop_db:.4f}, "
            f"error_db = {result.error_db:.3g}, spread_db = {result.spread_db:.4f} at 3 sigma"]
