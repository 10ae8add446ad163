"""Layout parameters for the Magic generators"""

from pathlib import Path


def rfb_parameters_tcl(sizing):
    network = sizing.rfb
    lines = [
        f"# chopamp_rfb parameters, written by pirto layout-params from {sizing.path.as_posix()}",
        f"set rfb(unit) {network.unit}",
        f"set rfb(unit_width_um) {network.unit_width_um:g}",
        f"set rfb(unit_length_um) {network.unit_length_um:g}",
        f"set rfb(rows) {network.rows}",
        f"set rfb(columns_per_string) {network.columns_per_string}",
    ]
    return "\n".join(lines) + "\n"


def write_rfb_parameters(sizing, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "chopamp_rfb.params.tcl"
    path.write_text(rfb_parameters_tcl(sizing))
    return path
