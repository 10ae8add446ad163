"""Sizing loader"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

MIN_UNIT_AREA_UM2 = 30.0
KIT_UNITS = {"sky130_fd_pr__res_xhigh_po_5p73": 5.73}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class FeedbackNetwork:
    unit: str
    unit_width_um: float
    unit_length_um: float
    r2_units: int
    rows: int

    @property
    def unit_area_um2(self):
        return self.unit_width_um * self.unit_length_um

    @property
    def columns_per_string(self):
        return self.r2_units // self.rows

    @property
    def active_units(self):
        return 2 * (self.r2_units + 1)

    @property
    def dummy_units(self):
        # one dummy at each end of every row, and the centre column less R1
        return 2 * self.rows + self.rows - 2


@dataclass(frozen=True)
class Sizing:
    path: Path
    rfb: FeedbackNetwork


def _table(document, name, path):
    table = document.get(name)
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [{name}] table")
    return table


def _value(table, key, kind, where):
    if key not in table:
        raise SizingError(f"{where}: missing {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SizingError(f"{where}: {key} must be {kind.__name__}, not {value!r}")
    return value


def _feedback_network(table, where):
    known = {"unit", "unit_width_um", "unit_length_um", "r2_units", "rows"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SizingError(f"{where}: unknown key {', '.join(unknown)}")

    network = FeedbackNetwork(
        unit=_value(table, "unit", str, where),
        unit_width_um=_value(table, "unit_width_um", float, where),
        unit_length_um=_value(table, "unit_length_um", float, where),
        r2_units=_value(table, "r2_units", int, where),
        rows=_value(table, "rows", int, where),
    )

    # check the unit against the kit
    if network.unit not in KIT_UNITS:
        raise SizingError(f"{where}: unit {network.unit} is not a kit xhigh_po device")
    if abs(network.unit_width_um - KIT_UNITS[network.unit]) > 1e-9:
        raise SizingError(f"{where}: {network.unit} is {KIT_UNITS[network.unit]} um wide, "
                          f"not {network.unit_width_um}")
    if network.unit_area_um2 < MIN_UNIT_AREA_UM2:
        raise SizingError(f"{where}: unit area {network.unit_area_um2:.1f} um^2 is below "
                          f"{MIN_UNIT_AREA_UM2:.0f} um^2")

    # check the array plan that the layout generator draws
    if network.rows < 5 or network.rows % 2 == 0:
        raise SizingError(f"{where}: rows must be odd and at least 5, not {network.rows}")
    if network.r2_units % network.rows:
        raise SizingError(f"{where}: {network.r2_units} R2 units do not fill {network.rows} rows")
    if network.columns_per_string % 4:
        raise SizingError(f"{where}: {network.columns_per_string} columns per string; "
                          "the array needs a multiple of 4")
    return network


def load_sizing(path):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a TOML file ({error})") from None

    rfb = _feedback_network(_table(document, "chopamp_rfb", path), f"{path} [chopamp_rfb]")
    return Sizing(path=path, rfb=rfb)
