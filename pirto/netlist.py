"""Jinja2 netlister"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "netlist"


def _format_um(value):
    return f"{value:g}"


def render_rfb(sizing):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("chopamp_rfb.spice.j2")
    network = sizing.rfb
    return template.render(
        sizing_path=sizing.path.as_posix(),
        unit=network.unit,
        length=_format_um(network.unit_length_um),
        r2_units=network.r2_units,
        dummy_units=network.dummy_units,
    )


def write_rfb(sizing, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "chopamp_rfb.spice"
    path.write_text(render_rfb(sizing))
    return path
