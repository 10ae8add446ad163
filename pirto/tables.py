"""Device table lookup"""

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirto.kit import CORNERS, KIT, TEMPS_C, KitError, device
from pirto.sweep import FORMAT, NOISE_QUANTITIES, QUANTITIES, table_name, unpack

TABLES = Path(__file__).resolve().parent.parent / "tables"
NAMES = tuple(name for name, _, _ in QUANTITIES)
NOISE_NAMES = tuple(name for name, _, _ in NOISE_QUANTITIES)

# quantities that span decades are interpolated on their logarithm
LOG_QUANTITIES = {"id_a", "gm_s", "gds_s", "gmb_s", "ft_hz", *NOISE_NAMES}

# quantities that grow with the width; noise density falls with its square root
EXTENSIVE = {"id_a", "gm_s", "gds_s", "gmb_s", "cgg_f", "cgd_f", "cdd_f"}

# grid-edge tolerance, so that a bias printed to a few digits still lands on the grid
EDGE = 1e-9

# The threshold is close to linear in sqrt(PHI + VSB), so the body axis is taken on that.
PHI_V = 0.9

# deepest weak inversion that width_for uses, below the threshold
WEAK_INVERSION_V = 0.4


class TableError(ValueError):
    pass


def _bracket(axis, value, label, where, coordinate=None):
    """Lower index and weights of the grid cell that holds value"""
    if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
        raise TableError(f"{where}: {label} = {value:g} is outside the grid "
                         f"{axis[0]:g} to {axis[-1]:g}")
    if axis.size == 1:
        return 0, (1.0,)
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), axis.size - 2)
    low, high = float(axis[index]), float(axis[index + 1])
    point = min(max(value, float(axis[0])), float(axis[-1]))
    if coordinate is not None:
        low, high, point = coordinate(low), coordinate(high), coordinate(point)
    fraction = min(max((point - low) / (high - low), 0.0), 1.0)
    return index, (1 - fraction, fraction)


def _cells(axes, point, labels, coordinates, where):
    """Grid corners around point with their weights; corners of zero weight are left out"""
    corners = [((), 1.0)]
    for axis, value, label, coordinate in zip(axes, point, labels, coordinates):
        index, weights = _bracket(axis, value, label, where, coordinate)
        corners = [(corner + (index + offset,), weight * part)
                   for corner, weight in corners
                   for offset, part in enumerate(weights) if part > 0]
    return corners


def _along(axis, curve, value, logarithmic, where):
    """Linear interpolation of one curve, on its logarithm where asked and possible"""
    index, weights = _bracket(axis, value, "vgs", where)
    points = [float(curve[index + offset]) for offset, part in enumerate(weights) if part > 0]
    weights = [part for part in weights if part > 0]
    if any(math.isnan(point) for point in points):
        raise TableError(f"{where}: the table holds NaN next to vgs = {value:g}; "
                         "the model gave no valid value there")
    return _blend(list(zip(points, weights)), logarithmic)


def _blend(parts, logarithmic):
    if logarithmic and all(value > 0 for value, _ in parts):
        return math.exp(sum(weight * math.log(value) for value, weight in parts))
    return sum(weight * value for value, weight in parts)


@dataclass(frozen=True)
class Table:
    path: Path
    header: dict
    length_um: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray
    vsb_v: np.ndarray
    values: np.ndarray
    noise_vgs_v: np.ndarray
    noise_vds_v: np.ndarray
    noise: np.ndarray

    @property
    def width_um(self):
        return self.header["width_um"]

    def _threshold(self, length_index, vds, vsb_index, vgs):
        drain = int(np.flatnonzero(np.abs(self.vds_v - vds) <= 1e-8 + 1e-5 * abs(vds))[0])
        curve = self.values[NAMES.index("vth_v"), length_index, :, drain, vsb_index]
        return _along(self.vgs_v, curve, vgs, False, self.path)

    def at(self, quantity, length_um, vgs, vds, vsb):
        """Interpolate at equal overdrive

        The neighbouring grid curves are read at the same VGS - Vth as the
        point asked for, because the body bias moves the threshold far more
        than it changes the shape of the curves."""
        if quantity in NAMES:
            gates, drains = self.vgs_v, self.vds_v
            data = self.values[NAMES.index(quantity)]
        elif quantity in NOISE_NAMES:
            gates, drains = self.noise_vgs_v, self.noise_vds_v
            data = self.noise[NOISE_NAMES.index(quantity)]
        else:
            known = ", ".join(NAMES + NOISE_NAMES)
            raise TableError(f"unknown quantity {quantity}; the tables hold {known}")
        where = self.path
        _bracket(gates, vgs, "vgs", where)

        # the kit's parameters are linear in 1/L within a bin, while the current goes with L
        axes = (self.length_um, drains, self.vsb_v)
        point, labels = (length_um, vds, vsb), ("length_um", "vds", "vsb")
        corners = _cells(axes, point, labels, (_inverse, None, _body), where)
        value_weights = [weight for _, weight in _cells(axes, point, labels,
                                                        (math.log, None, _body), where)]
        thresholds = [self._threshold(i, drains[j], k, vgs) for (i, j, k), _ in corners]
        threshold = sum(weight * value for (_, weight), value in zip(corners, thresholds))
        if quantity == "vth_v":
            return threshold
        shifted = [vgs - threshold + value for value in thresholds]

        # near the ends of the gate axis the curves are read unshifted
        if not all(gates[0] - EDGE <= gate <= gates[-1] + EDGE for gate in shifted):
            shifted = [vgs] * len(corners)
        logarithmic = quantity in LOG_QUANTITIES
        parts = [(_along(gates, data[i, :, j, k], gate, logarithmic, where), weight)
                 for ((i, j, k), _), weight, gate in zip(corners, value_weights, shifted)]
        return _blend(parts, logarithmic)


def _inverse(value):
    return 1 / value


def _body(value):
    return math.sqrt(PHI_V + value)


_CACHE = {}


def _read(path, what):
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
        header = json.loads(str(arrays["header"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable {what} ({error})") from None
    if not isinstance(header, dict):
        raise TableError(f"{path}: the header is not a table header")
    if header.get("kit") != KIT:
        raise TableError(f"{path}: table of kit {header.get('kit')}, expected {KIT}")
    return header, arrays


def load_table(path):
    path = Path(path)
    key = path.resolve()
    if key in _CACHE:
        return _CACHE[key]
    if not path.is_file():
        raise TableError(f"{path}: no such table; build it with pirto tables")
    header, arrays = _read(path, "device table")

    if header.get("format") != FORMAT:
        raise TableError(f"{path}: table format {header.get('format')}, expected {FORMAT}")
    if [q["name"] for q in header.get("quantities", [])] != list(NAMES):
        raise TableError(f"{path}: quantities differ from {', '.join(NAMES)}")
    required = ("length_um", "vgs_v", "vds_v", "vsb_v", "values", "values_shape",
                "noise_vgs_v", "noise_vds_v", "noise", "noise_shape")
    missing = [name for name in required if name not in arrays]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    axes = [arrays[name] for name in ("length_um", "vgs_v", "vds_v", "vsb_v")]
    shape = (len(NAMES), *(axis.size for axis in axes))
    noise_shape = (len(NOISE_NAMES), axes[0].size, arrays["noise_vgs_v"].size,
                   arrays["noise_vds_v"].size, axes[3].size)
    if (tuple(arrays["values_shape"]) != shape
            or tuple(arrays["noise_shape"]) != noise_shape
            or not set(arrays["noise_vds_v"].tolist()) <= set(axes[2].tolist())):
        raise TableError(f"{path}: array shapes do not match the grid")
    try:
        values = unpack(arrays["values"], shape)
        noise = unpack(arrays["noise"], noise_shape)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None

    table = Table(path, header, *axes, values, arrays["noise_vgs_v"], arrays["noise_vds_v"],
                  noise)
    _CACHE[key] = table
    return table


_TABLES = {}


def _table(device_name, corner, temp_c, folder):
    key = (device_name, corner, temp_c, str(folder))
    if key not in _TABLES:
        _TABLES[key] = _find_table(device_name, corner, temp_c, folder)
    return _TABLES[key]


def _find_table(device_name, corner, temp_c, folder):
    try:
        name = device(device_name).name
    except KitError as error:
        raise TableError(str(error)) from None
    if corner not in CORNERS:
        raise TableError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    if temp_c not in TEMPS_C:
        raise TableError(f"no table at {temp_c} C; the tables hold "
                         f"{', '.join(str(temp) for temp in TEMPS_C)} C")
    table = load_table(Path(folder) / table_name(name, corner, temp_c))
    if (table.header.get("device"), table.header.get("corner"),
            table.header.get("temp_c")) != (name, corner, temp_c):
        raise TableError(f"{table.path}: header names another device, corner or temperature")
    return table


def lookup(device_name, corner, temp_c, length_um, quantity, *, vgs, vds, vsb=0.0,
           width_um=None, folder=TABLES):
    """One quantity of a device; biases are source-referred magnitudes in V"""
    table = _table(device_name, corner, temp_c, folder)
    value = table.at(quantity, length_um, vgs, vds, vsb)
    if width_um is None:
        return value
    if not width_um > 0:
        raise TableError(f"width {width_um} um must be positive")
    ratio = width_um / table.width_um
    if quantity in EXTENSIVE:
        return value * ratio
    if quantity in NOISE_NAMES:
        return value / math.sqrt(ratio)
    return value


@dataclass(frozen=True)
class OperatingPoint:
    width_um: float
    vgs_v: float
    id_a: float
    gm_s: float
    gm_id: float


def width_for(gm_s, gm_id, device_name, corner, temp_c, length_um, *, vds, vsb=0.0,
              folder=TABLES):
    """Width and gate voltage that give gm_s at the transconductance efficiency gm_id"""
    if not (gm_s > 0 and gm_id > 0):
        raise TableError(f"gm_s = {gm_s} and gm_id = {gm_id} must be positive")
    table = _table(device_name, corner, temp_c, folder)

    def efficiency(vgs):
        return (table.at("gm_s", length_um, vgs, vds, vsb)
                / table.at("id_a", length_um, vgs, vds, vsb))

    # walk down from strong inversion to the first gate voltage that reaches gm_id; far
    # below the threshold leakage sets the current, so the walk stops there
    gates = table.vgs_v
    floor = table.at("vth_v", length_um, gates[-1], vds, vsb) - WEAK_INVERSION_V
    upper = efficiency(gates[-1])
    largest = upper
    if upper >= gm_id:
        raise TableError(f"gm/ID = {gm_id} is reached only above VGS = {gates[-1]:g} V")
    for index in range(gates.size - 2, -1, -1):
        if gates[index] < floor:
            raise TableError(f"gm/ID = {gm_id} is above the largest, {largest:.1f}, between "
                             f"VGS = {floor:.2f} V and {gates[-1]:g} V at L = {length_um:g} um, "
                             f"{corner}, {temp_c} C")
        lower = efficiency(gates[index])
        largest = max(largest, lower)
        if lower >= gm_id:
            fraction = (lower - gm_id) / (lower - upper)
            vgs = float(gates[index] + fraction * (gates[index + 1] - gates[index]))
            break
        upper = lower
    else:
        raise TableError(f"gm/ID = {gm_id} is above the largest, {largest:.1f}, in the table at "
                         f"L = {length_um:g} um, {corner}, {temp_c} C")

    width = table.width_um * gm_s / table.at("gm_s", length_um, vgs, vds, vsb)
    current = table.at("id_a", length_um, vgs, vds, vsb) * width / table.width_um
    return OperatingPoint(width_um=width, vgs_v=vgs, id_a=current, gm_s=gm_s,
                          gm_id=gm_s / current)


@dataclass(frozen=True)
class Mismatch:
    device: str
    a_vt_mv_um: float
    a_beta_pct_um: float
    a_vt_fit_residual: float
    a_beta_fit_residual: float

    def sigma_vth_v(self, width_um, length_um):
        """Threshold sigma of one device"""
        return self.a_vt_mv_um * 1e-3 / math.sqrt(2 * width_um * length_um)

    def sigma_pair_vth_v(self, width_um, length_um):
        """Threshold sigma of the difference of a matched pair"""
        return self.a_vt_mv_um * 1e-3 / math.sqrt(width_um * length_um)


def mismatch(device_name, folder=TABLES):
    try:
        name = device(device_name).name
    except KitError as error:
        raise TableError(str(error)) from None
    path = Path(folder) / "mismatch.npz"
    if not path.is_file():
        raise TableError(f"{path}: no mismatch table; build it with pirto tables")
    header, _ = _read(path, "mismatch table")
    fit = header.get("devices", {}).get(name)
    if not fit:
        raise TableError(f"{path}: no mismatch fit for {name}")
    return Mismatch(name, fit["a_vt_mv_um"], fit["a_beta_pct_um"], fit["a_vt_fit_residual"],
                    fit["a_beta_fit_residual"])


def summary(folder=TABLES):
    """Lines on the mismatch fits, the NaN noise entries and the noise of 100 um^2 devices"""
    lines = []
    for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        fit = mismatch(name, folder)
        lines.append(f"{name}: A_Vt = {fit.a_vt_mv_um:.2f} mV um "
                     f"(fit residual {fit.a_vt_fit_residual:.1%}), "
                     f"A_beta = {fit.a_beta_pct_um:.3f} % um "
                     f"(fit residual {fit.a_beta_fit_residual:.1%})")

    # NaN noise entries, one line per table with the span of each grid axis
    total = 0
    for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for corner in CORNERS:
            for temp in TEMPS_C:
                points = _table(name, corner, temp, folder).header["noise_nan_points"]
                total += len(points)
                if not points:
                    continue
                spans = []
                for key, unit in (("freq_hz", "Hz"), ("length_um", "um"), ("vgs_v", "V"),
                                  ("vds_v", "V"), ("vsb_v", "V")):
                    values = sorted({point[key] for point in points})
                    span = f"{values[0]:g}" if len(values) == 1 else f"{values[0]:g}..{values[-1]:g}"
                    spans.append(f"{key.split('_')[0]} {span} {unit}")
                lines.append(f"NaN noise: {name} {corner} {temp} C, {len(points)} entries, "
                             + ", ".join(spans))
    lines.append(f"NaN noise entries in all tables: {total}")

    # input-referred noise at 40 kHz of 100 um^2 devices, VDS 1 V, VSB 0
    for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for corner, temp in (("tt", 27), ("fs", 125)):
            for length in (2.0, 4.0, 8.0):
                for gm_id in (15.0, 20.0):
                    where = (f"noise 40 kHz: {name} {corner} {temp} C, "
                             f"W/L {100.0 / length:g}/{length:g} um, gm/ID {gm_id:g}")
                    try:
                        point = width_for(1e-4, gm_id, name, corner, temp, length, vds=1.0,
                                          folder=folder)
                    except TableError as error:
                        lines.append(f"{where}: not reached ({error})")
                        continue
                    noise = lookup(name, corner, temp, length, "noise_40k_v_rthz",
                                   vgs=point.vgs_v, vds=1.0, width_um=100.0 / length,
                                   folder=folder)
                    lines.append(f"{where}: {noise * 1e9:.2f} nV/rtHz at VGS {point.vgs_v:.3f} V")
    return lines
