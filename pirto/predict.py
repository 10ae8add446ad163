"""Predicted figures of chopamp at each corner"""

import math
from dataclasses import dataclass
from pathlib import Path

from pirto import gain, headroom, nmc, noise, offset
from pirto.corners import LIMITS, Corner, locked_corners
from pirto.kit import CORNERS as PROCESSES
from pirto.kit import TEMPS_C
from pirto.opamp import OperatingPointError, operating_point
from pirto.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/chopamp/sizing.toml"

# Every table corner at the lowest supply with the low capacitors, which is the headroom and
# phase-margin case, then the locked corners as they stand.
OPTIMISER_VDD_V = 3.0
TABLE_CORNERS = tuple(Corner(f"{process}_{temp}C".replace("-", "m"), process, OPTIMISER_VDD_V,
                             temp, "low")
                      for process in PROCESSES for temp in TEMPS_C)
CORNERS = TABLE_CORNERS + tuple(locked_corners())


class PredictError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float = None
    most: float = None
    guard: float = 0.0

    def shortfall(self, value):
        """How far value lies outside the row with its guard band, 0 when inside"""
        if not math.isfinite(value):
            return math.inf
        short = 0.0
        if self.least is not None:
            short = max(short, self.least + self.guard - value)
        if self.most is not None:
            short = max(short, value - (self.most - self.guard))
        return short


# binding rows of the specification, each with the guard band that the optimiser keeps
ROWS = (
    Row("dc_gain", "a0_db", least=100.0, guard=10.0),
    Row("phase_margin", "pm_deg", least=55.0, guard=7.0),
    Row("supply_current", "idd_ua", most=400.0, guard=40.0),
    Row("noise_40k", "vn_40k_nv", most=40.0, guard=5.0),
    Row("offset_3sigma", "offset_3sigma_uv", most=50.0, guard=25.0),
    Row("closed_loop_gain", "gain_db", least=39.8, most=40.2, guard=0.1),
    Row("headroom", "headroom_mv", least=0.0, guard=50.0),
)


def stages(point):
    """Nested-Miller model of the opamp in unity feedback"""
    device = point.devices
    pair, ncascode, pcascode, load = (device[role] for role in
                                      ("pair", "ncascode", "pcascode", "load"))
    fold, fold_cascode, pair2 = device["fold"], device["fold_cascode"], device["pair2"]
    out_n, out_p = device["out_n"], device["out_p"]

    switch = point.switches
    ron = gain.parallel_ohm(switch["input_n"].ron_ohm, switch["input_p"].ron_ohm)
    poles = (nmc.switch_pole_hz(ron, pair.cgg_f),
             ncascode.gm_s / (2 * math.pi * (ncascode.cgg_f + pair.cdd_f)),
             pcascode.gm_s / (2 * math.pi * (pcascode.cgg_f + load.cdd_f)),
             fold_cascode.gm_s / (2 * math.pi * (fold_cascode.cgg_f + fold.cdd_f + pair2.cdd_f)))
    return nmc.Stages(
        gm1_s=pair.gm_s, gm2_s=pair2.gm_s, gm3_s=out_n.gm_s + out_p.gm_s,
        r1_ohm=gain.stage1_ohm(device), c1_f=pair2.cgg_f + ncascode.cdd_f + pcascode.cdd_f,
        r2_ohm=gain.stage2_ohm(device), c2_f=out_n.cgg_f + out_p.cgg_f,
        r3_ohm=gain.parallel_ohm(1 / (out_n.gds_s + out_p.gds_s), point.sense_ohm),
        load_f=point.load_f + out_n.cdd_f + out_p.cdd_f,
        cm1_f=point.cm1_f, cm2_f=point.cm2_f, rm_ohm=point.rm_ohm, extra_poles_hz=poles)


def evaluate(sizing, corner):
    """Predicted figures at one corner, in the units of the rows"""
    try:
        point = operating_point(sizing, corner)
        model = stages(point)
        loop = nmc.predict(model)
        unchopped = offset.unchopped(point)
        residual = offset.residual(point)
        density = noise.density(point)
        closed = gain.gain(point, sizing.rfb)
        room = headroom.headroom(point, unchopped.total_v)
    except (OperatingPointError, nmc.NmcError, offset.OffsetError, noise.NoiseError,
            gain.GainError, headroom.HeadroomError) as error:
        raise PredictError(f"{corner.name}: {error}") from None
    return {
        "gm1_s": model.gm1_s, "gm2_s": model.gm2_s, "gm3_s": model.gm3_s,
        "ugf_hz": loop.ugf_hz, "pm_deg": loop.pm_deg,
        # the row reads the loop gain at 1 Hz, above the dominant pole
        "a0_db": loop.a0_db, "a0_dc_db": closed.a0_db,
        "idd_ua": point.supply_a * 1e6,
        "vn_40k_nv": density.total_40k_v_rthz * 1e9,
        "vn_1k_nv": density.total_1k_v_rthz * 1e9,
        "offset_unchopped_sigma_uv": unchopped.total_v * 1e6,
        "offset_3sigma_uv": 3 * residual.total_v * 1e6,
        "offset_static_sigma_uv": offset.rss(term.sigma_v for term in residual.terms
                                             if term.name not in offset.DYNAMIC_TERMS) * 1e6,
        "gain_db": closed.closed_loop_db,
        "headroom_mv": room.least.margin_v * 1e3,
        "ripple_mv": room.ripple_v * 1e3,
    }


def supply_current_a(sizing):
    """Supply current at the supply-current corner (ff, 125 C, 3.6 V)"""
    corner = Corner("ff_hot", "ff", 3.6, 125, "high")
    try:
        return operating_point(sizing, corner).supply_a
    except OperatingPointError as error:
        raise PredictError(f"{corner.name}: {error}") from None


def area_um2(sizing):
    """Drawn area of the devices and capacitors of chopamp_ota"""
    ota = sizing.ota
    mos = sum(device.w_um * device.l_um * device.count for device in ota.devices.values())
    switches = sum(4 * switch.w_um * switch.l_um for switch in ota.switches.values())
    caps = sum(cap.w_um * cap.l_um * cap.count * copies for cap, copies in (
        (ota.cm1, 2), (ota.cm2, 2), (ota.sense_cap, 2), (ota.ladder_cap, 2)))
    return mos + switches + caps


def report(sizing_path=SIZING, limits=LIMITS):
    sizing = load_sizing(sizing_path)
    lines = [f"chopamp predicted from {Path(sizing_path).name}, "
             f"area {area_um2(sizing):.0f} um^2 of devices and capacitors"]
    for corner in locked_corners(limits):
        point = operating_point(sizing, corner)
        figures = evaluate(sizing, corner)
        lines.append(
            f"{corner.name}: gm1 {figures['gm1_s'] * 1e6:.0f} uS, gm2 {figures['gm2_s'] * 1e6:.0f} uS, "
            f"gm3 {figures['gm3_s'] * 1e6:.0f} uS, ugf {figures['ugf_hz'] / 1e6:.2f} MHz, "
            f"pm {figures['pm_deg']:.1f} deg, a0 {figures['a0_db']:.1f} dB, "
            f"idd {figures['idd_ua']:.1f} uA, noise {figures['vn_40k_nv']:.1f} nV/rtHz, "
            f"offset 3 sigma {figures['offset_3sigma_uv']:.1f} uV, "
            f"unchopped sigma {figures['offset_unchopped_sigma_uv'] / 1e3:.2f} mV, "
            f"headroom {figures['headroom_mv']:.0f} mV")
        lines.append("  " + headroom.report(headroom.headroom(point, offset.unchopped(point).total_v)))
        lines.extend("  " + line for line in offset.report(point))
    return lines


def main(arguments):
    for line in report(arguments.sizing):
        print(line)
    return 0
