"""Operating point of chopamp_ota from the device tables"""

import math
from dataclasses import dataclass
from functools import lru_cache

from pirto import rfb, tables
from pirto.corners import Corner

UNIT_A = 5e-6
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
CHOP_HZ = 40e3
LOAD_F = 10e-12


class OperatingPointError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One side of a matched pair, all instances of that side together"""
    role: str
    name: str
    w_um: float
    l_um: float
    id_a: float
    vgs_v: float
    vds_v: float
    vsb_v: float
    vth_v: float
    vdsat_v: float
    gm_s: float
    gds_s: float
    cgg_f: float
    cdd_f: float
    noise_1k_v_rthz: float
    noise_40k_v_rthz: float

    @property
    def area_um2(self):
        return self.w_um * self.l_um

    @property
    def margin_v(self):
        # distance from the edge of saturation
        return self.vds_v - self.vdsat_v


@dataclass(frozen=True)
class SwitchPoint:
    """One chopper switch while it conducts"""
    role: str
    name: str
    w_um: float
    l_um: float
    vgs_v: float
    vsb_v: float
    vth_v: float
    ron_ohm: float
    current_a: float
    cgg_f: float

    @property
    def channel_charge_c(self):
        # charge of the inverted channel, which leaves at turn-off
        return self.cgg_f * max(self.vgs_v - self.vth_v, 0.0)


@dataclass(frozen=True)
class Point:
    """chopamp_ota at one corner, outputs and inputs at VCM"""
    corner: Corner
    devices: dict
    switches: dict
    nodes_v: dict
    r1_ohm: float
    r2_ohm: float
    sense_ohm: float
    rm_ohm: float
    cm1_f: float
    cm2_f: float
    supply_a: float
    chop_hz: float = CHOP_HZ
    load_f: float = LOAD_F

    @property
    def gm1_s(self):
        return self.devices["pair"].gm_s


# xhigh_po sheet resistance at the kit's resistor corners
XHIGH_PO_SHEET = {"nom": 2000.0, "low": 1700.0, "high": 2300.0}
XHIGH_PO_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35,
                     "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
                     "sky130_fd_pr__res_xhigh_po_5p73": 5.73}

# MIM area capacitance and high_po sheet resistance at the kit's rc corners
MIM_SCALE = {"nom": 1.0, "low": 1.78 / 2.0, "high": 2.23 / 2.0}
HIGH_PO_SHEET = {"nom": 325.0, "low": 277.0, "high": 370.0}
HIGH_PO_WIDTH_UM = {"sky130_fd_pr__res_high_po_0p35": 0.35,
                    "sky130_fd_pr__res_high_po_0p69": 0.69}
HIGH_PO_HEAD_OHM_UM = 345.8
HIGH_PO_END_UM = 0.247
HIGH_PO_HEAD_WIDTH_UM = 0.1558

# drain-source voltage at which a conducting switch is read
SWITCH_VDS_V = 0.05
# node solutions repeat this many times; each settles within a millivolt after three
SETTLE_STEPS = 6
GATE_STEPS = 30

# tables the operating point is read from; tests point this elsewhere
TABLE_FOLDER = tables.TABLES


def resistor_ohm(device, l_um, rc="nom"):
    """One poly unit of the kit at the resistor corner"""
    if device in XHIGH_PO_WIDTH_UM:
        nominal = rfb.unit_resistance_ohm(l_um, XHIGH_PO_WIDTH_UM[device])
        return nominal * XHIGH_PO_SHEET[rc] / XHIGH_PO_SHEET["nom"]
    if device in HIGH_PO_WIDTH_UM:
        width = HIGH_PO_WIDTH_UM[device]
        return (HIGH_PO_SHEET[rc] * (l_um + HIGH_PO_END_UM) / width
                + HIGH_PO_HEAD_OHM_UM / (width + HIGH_PO_HEAD_WIDTH_UM))
    raise OperatingPointError(f"no resistance model for {device}")


def _temp(corner):
    temp = min(tables.TEMPS_C, key=lambda value: abs(value - corner.temp_c))
    if abs(temp - corner.temp_c) > 1e-9:
        raise OperatingPointError(f"corner {corner.name}: the tables hold "
                                  f"{', '.join(str(value) for value in tables.TEMPS_C)} C, "
                                  f"not {corner.temp_c:g} C")
    return temp


def _clamp(value, low, high):
    return min(max(value, low), high)


@lru_cache(maxsize=None)
def _gate_v(name, process, temp, l_um, w_um, current_a, vds, vsb, folder):
    # Newton steps on the logarithm of the current, which is near linear in both regions
    def read(quantity, vgs):
        return tables.lookup(name, process, temp, l_um, quantity, vgs=vgs, vds=vds, vsb=vsb,
                             width_um=w_um, folder=folder)

    try:
        vgs = read("vth_v", 1.0) + 0.1
        for _ in range(GATE_STEPS):
            current, gm = read("id_a", vgs), read("gm_s", vgs)
            if not (current > 0 and gm > 0):
                raise OperatingPointError(f"{name} reads no current at VGS {vgs:.3f} V")
            step = math.log(current_a / current) * current / gm
            vgs = _clamp(vgs + _clamp(step, -0.3, 0.3), 0.05, 3.55)
            if abs(step) < 1e-5:
                break
        else:
            raise OperatingPointError(f"{name} {w_um:g}/{l_um:g} um: no gate voltage carries "
                                      f"{current_a * 1e6:.2f} uA")
    except tables.TableError as error:
        raise OperatingPointError(str(error)) from None
    if vgs > 3.5:
        raise OperatingPointError(f"{name} {w_um:g}/{l_um:g} um cannot carry "
                                  f"{current_a * 1e6:.2f} uA below VGS 3.5 V")
    return vgs


def _key(value):
    # round the biases so that the cache sees repeated points
    return round(value, 4)


def device_at(role, name, corner, w_um, l_um, current_a, vds_v, vsb_v):
    """One device carrying current_a at its drain and body voltages"""
    temp = _temp(corner)
    vds = _clamp(_key(vds_v), SWITCH_VDS_V, 3.6)
    vsb = _clamp(_key(vsb_v), 0.0, 2.0)
    current = float(f"{current_a:.6e}")
    vgs = _gate_v(name, corner.process, temp, l_um, w_um, current, vds, vsb, TABLE_FOLDER)
    values = _values(name, corner.process, temp, l_um, w_um, vgs, vds, vsb, TABLE_FOLDER)
    return Device(role=role, name=name, w_um=w_um, l_um=l_um, id_a=current_a, vgs_v=vgs,
                  vds_v=vds_v, vsb_v=vsb_v, **values)


@lru_cache(maxsize=None)
def _values(name, process, temp, l_um, w_um, vgs, vds, vsb, folder):
    values = {}
    try:
        for quantity in ("vth_v", "vdsat_v", "gm_s", "gds_s", "cgg_f", "cdd_f"):
            values[quantity] = tables.lookup(name, process, temp, l_um, quantity, vgs=vgs,
                                             vds=vds, vsb=vsb, width_um=w_um, folder=folder)
        for quantity in ("noise_1k_v_rthz", "noise_40k_v_rthz"):
            values[quantity] = tables.lookup(name, process, temp, l_um, quantity,
                                             vgs=_clamp(vgs, 0.2, 3.6), vds=vds, vsb=vsb,
                                             width_um=w_um, folder=folder)
    except tables.TableError as error:
        raise OperatingPointError(str(error)) from None
    return values


def switch_at(role, switch, corner, vgs_v, vsb_v, current_a):
    """A conducting switch at its gate and body voltages"""
    temp = _temp(corner)
    name = switch.device
    vgs, vsb = _key(_clamp(vgs_v, 0.0, 3.6)), _key(_clamp(vsb_v, 0.0, 2.0))
    values = _values(name, corner.process, temp, switch.l_um, switch.w_um, vgs,
                     SWITCH_VDS_V, vsb, TABLE_FOLDER)
    if not values["gds_s"] > 0:
        raise OperatingPointError(f"switch {role} does not conduct at {corner.name}")
    return SwitchPoint(role=role, name=name, w_um=switch.w_um, l_um=switch.l_um, vgs_v=vgs,
                       vsb_v=vsb, vth_v=values["vth_v"], ron_ohm=1.0 / values["gds_s"],
                       current_a=current_a, cgg_f=values["cgg_f"])


def _mos(ota, role, count=None):
    device = ota.devices[role]
    return device.w_um * (device.count if count is None else count), device.l_um


def operating_point(sizing, corner):
    """Node voltages and device values of chopamp_ota with its inputs and outputs at VCM"""
    ota = sizing.ota
    vdd = corner.vdd_v
    units = ota.currents
    side1 = units["tail"] * UNIT_A / 2
    side2 = units["tail2"] * UNIT_A / 2
    branch = units["sink"] * UNIT_A
    cascode_bias = units["cascode_bias"] * UNIT_A
    devices, switches, nodes = {}, {}, {}

    # references: ladder taps and cascode gates
    ladder = ota.ladder
    total = ladder.top + ladder.middle + ladder.bottom
    vcm = vdd / 2
    vcasn = vdd * (ladder.middle + ladder.bottom) / total
    vref1 = vdd * ladder.bottom / total
    drop_p = cascode_bias * resistor_ohm(ota.cascode_drop_p.device, ota.cascode_drop_p.l_um,
                                         corner.rc) * ota.cascode_drop_p.count
    drop_n = cascode_bias * resistor_ohm(ota.cascode_drop_n.device, ota.cascode_drop_n.l_um,
                                         corner.rc) * ota.cascode_drop_n.count
    width, length = _mos(ota, "pcascode", 1)
    vsg = drop_p
    for _ in range(SETTLE_STEPS):
        diode = device_at("pcascode_bias", PFET, corner, width, length, cascode_bias, vsg, drop_p)
        vsg = diode.vgs_v
    vcasp = vdd - drop_p - vsg
    width, length = _mos(ota, "sink_cascode", 1)
    vgs = 1.0
    for _ in range(SETTLE_STEPS):
        diode = device_at("ncascode_bias", NFET, corner, width, length, cascode_bias, vgs, drop_n)
        vgs = diode.vgs_v
    vcasn2 = drop_n + vgs

    # stage 1, n side from the output common mode down
    o1 = vref1
    s2 = d1 = t1 = vcasn - 1.0
    t1 = vcm - 1.0
    for _ in range(SETTLE_STEPS):
        width, length = _mos(ota, "ncascode")
        ncascode = device_at("ncascode", NFET, corner, width, length, side1, o1 - s2, s2)
        s2 = vcasn - ncascode.vgs_v
        demodulator = switch_at("demodulator", ota.switches["demodulator"], corner, vdd - d1,
                                d1, side1)
        d1 = s2 + side1 * demodulator.ron_ohm
        width, length = _mos(ota, "pair")
        pair = device_at("pair", NFET, corner, width, length, side1, d1 - t1, t1)
        t1 = vcm - pair.vgs_v
    width, length = _mos(ota, "bias_n", units["tail"])
    devices["tail"] = device_at("tail", NFET, corner, width, length, 2 * side1, t1, 0.0)

    # stage 1, p side from VDD down
    s3 = d4 = vcasp + 1.0
    for _ in range(SETTLE_STEPS):
        width, length = _mos(ota, "pcascode")
        pcascode = device_at("pcascode", PFET, corner, width, length, side1, s3 - o1, vdd - s3)
        s3 = vcasp + pcascode.vgs_v
        chopper = switch_at("load", ota.switches["load"], corner, d4, vdd - d4, side1)
        d4 = s3 + side1 * chopper.ron_ohm
    width, length = _mos(ota, "load")
    load = device_at("load", PFET, corner, width, length, side1, vdd - d4, 0.0)
    devices.update(pair=pair, ncascode=ncascode, pcascode=pcascode, load=load)
    switches.update(demodulator=demodulator, load=chopper)

    # input transmission gate at VCM
    switches["input_n"] = switch_at("input_n", ota.switches["input_n"], corner, vdd - vcm,
                                    vcm, 0.0)
    switches["input_p"] = switch_at("input_p", ota.switches["input_p"], corner, vcm,
                                    vdd - vcm, 0.0)

    # class-AB output current from the replica diodes, read at the output's VDS of VDD/2
    class_ab = units["class_ab"] * UNIT_A
    outputs = {}
    for role, name in (("out_n", NFET), ("out_p", PFET)):
        width, length = _mos(ota, role, 1)
        vgs = 1.0
        for _ in range(SETTLE_STEPS):
            replica = device_at(role + "_replica", name, corner, width, length, class_ab, vgs, 0.0)
            vgs = replica.vgs_v
        try:
            unit_a = tables.lookup(name, corner.process, _temp(corner), length, "id_a",
                                   vgs=vgs, vds=vcm, vsb=0.0, width_um=width,
                                   folder=TABLE_FOLDER)
        except tables.TableError as error:
            raise OperatingPointError(str(error)) from None
        outputs[role] = unit_a
    out_unit = math.sqrt(outputs["out_n"] * outputs["out_p"])
    for role, name in (("out_n", NFET), ("out_p", PFET)):
        width, length = _mos(ota, role)
        count = ota.devices[role].count
        devices[role] = device_at(role, name, corner, width, length, out_unit * count, vcm, 0.0)
    ap = vdd - devices["out_p"].vgs_v
    bp = devices["out_n"].vgs_v

    # stage 2: folded node, sinks and floating pair
    width, length = _mos(ota, "sink_cascode")
    ep = 0.3
    for _ in range(SETTLE_STEPS):
        sink_cascode = device_at("sink_cascode", NFET, corner, width, length, branch, bp - ep, ep)
        ep = vcasn2 - sink_cascode.vgs_v
    width, length = _mos(ota, "bias_n", units["sink"])
    devices["sink"] = device_at("sink", NFET, corner, width, length, branch, ep, 0.0)
    devices["sink_cascode"] = sink_cascode
    width, length = _mos(ota, "pcascode", 2)
    fp = vcasp + 1.0
    for _ in range(SETTLE_STEPS):
        fold_cascode = device_at("fold_cascode", PFET, corner, width, length, branch, fp - ap,
                                 vdd - fp)
        fp = vcasp + fold_cascode.vgs_v
    devices["fold_cascode"] = fold_cascode
    width, length = _mos(ota, "bias_p", units["fold"] + 1)
    devices["fold"] = device_at("fold", PFET, corner, width, length, side2 + branch, vdd - fp, 0.0)
    width, length = _mos(ota, "pair2")
    t2 = o1 - 1.0
    for _ in range(SETTLE_STEPS):
        pair2 = device_at("pair2", NFET, corner, width, length, side2, fp - t2, t2)
        t2 = o1 - pair2.vgs_v
    devices["pair2"] = pair2
    width, length = _mos(ota, "bias_n", units["tail2"])
    devices["tail2"] = device_at("tail2", NFET, corner, width, length, 2 * side2, t2, 0.0)
    width, length = _mos(ota, "float_n")
    devices["float_n"] = device_at("float_n", NFET, corner, width, length, branch / 2, ap - bp, bp)
    width, length = _mos(ota, "float_p")
    devices["float_p"] = device_at("float_p", PFET, corner, width, length, branch / 2, ap - bp,
                                   vdd - ap)

    # supply current, every branch from VDD
    ladder_ohm = total * resistor_ohm(ladder.device, ladder.l_um, corner.rc)
    supply = (UNIT_A * (2 * units["reference"] + 2 * units["cascode_bias"]
                        + 2 * units["class_ab"] + units["tail"] + 2 * units["cm1_tail"]
                        + units["tail2"] + 2 * units["sink"] + units["cmfb_tail"])
              + 2 * out_unit * ota.devices["out_n"].count + vdd / ladder_ohm)

    nodes.update(vcm=vcm, vcasn=vcasn, vref1=vref1, vcasp=vcasp, vcasn2=vcasn2, t1=t1, d1=d1,
                 s2=s2, o1=o1, s3=s3, d4=d4, cm1in=vdd - load.vgs_v, t2=t2, fp=fp, ap=ap, bp=bp,
                 ep=ep, out=vcm)
    scale = MIM_SCALE[corner.rc]
    r1 = rfb.unit_resistance_ohm(sizing.rfb.unit_length_um, sizing.rfb.unit_width_um) \
        * XHIGH_PO_SHEET[corner.rc] / XHIGH_PO_SHEET["nom"]
    sense = ota.sense.count * resistor_ohm(ota.sense.device, ota.sense.l_um, corner.rc)
    rm = ota.rm.count * resistor_ohm(ota.rm.device, ota.rm.l_um, corner.rc) / 2
    return Point(corner=corner, devices=devices, switches=switches, nodes_v=nodes, r1_ohm=r1,
                 r2_ohm=r1 * sizing.rfb.r2_units, sense_ohm=sense, rm_ohm=rm,
                 cm1_f=ota.cm1.capacitance_f * scale, cm2_f=ota.cm2.capacitance_f * scale,
                 supply_a=supply)
