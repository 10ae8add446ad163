"""SKY130 kit paths and devices"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)

# ngspice settings of the kit's own spinit
# ngspice runs two OpenMP threads unless num_threads is set, whatever OMP_NUM_THREADS says
SPICE_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", +1),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", -1),
}


def device(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        known = ", ".join(DEVICES)
        raise KitError(f"unknown device {name}; the tables hold {known}")
    return DEVICES[short]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_folder(kit=KIT):
    folder = pdk_root() / kit
    if kit != KIT or not folder.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root()}; Pirto sizes for {KIT} only")
    return folder


def model_library(kit=KIT):
    library = kit_folder(kit) / "libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"{library}: kit model library not found")
    return library


def kit_version(kit=KIT):
    info = kit_folder(kit) / ".config/nodeinfo.json"
    try:
        document = json.loads(info.read_text())
        return (f"open_pdks {document['build']['open_pdks']}, "
                f"sky130_fd_pr {document['primitive']['sky130_fd_pr']}")
    except (OSError, KeyError, TypeError, ValueError):
        raise KitError(f"{info}: no open_pdks or sky130_fd_pr version") from None


def corner_models(process, rc="nom", kit=KIT):
    """Model lines of a process corner with its resistors and capacitors, as signoff writes its header

    The .lib section of the process alone gives nominal resistors and capacitors.
    """
    library = model_library(kit)
    text = library.read_text()
    match = re.search(rf"^\.lib {re.escape(process)}\s*\n(.*?)^\.endl {re.escape(process)}\b", text, re.M | re.S)
    if not match:
        raise KitError(f"{library}: no .lib {process} section")
    section = match.group(1)
    if rc not in ("nom", "low", "high"):
        raise KitError(f"resistor and capacitor corner {rc!r}: the kit has nom, low and high")
    if rc != "nom":
        for old, new in (("parameters_res_nom", f"parameters_res_{rc}"), ("parameters_cap_nom", f"parameters_cap_{rc}"),
                         ("res_typical__cap_typical", f"res_{rc}__cap_{rc}")):
            if old not in section:
                raise KitError(f"{library}: no {old} in .lib {process}")
            section = section.replace(old, new)

    def absolute(found):
        path = library.parent / found[1]
        if not path.is_file():
            raise KitError(f"kit file {path} not found")
        return f".include {path}"
    section = re.sub(r"^\.include (\S+)", absolute, section, flags=re.M)
    return f"* models: .lib {process} of the kit, res and cap {rc}\n{section.strip()}"


def corner_parameter(file_name, name, kit=KIT):
    """Value of a kit corner parameter written as {A+corner_factor*B}, at corner_factor 1"""
    path = kit_folder(kit) / "libs.tech/combined/continuous" / file_name
    try:
        text = path.read_text()
    except OSError:
        raise KitError(f"kit file {path} not found") from None
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}",
                       text, re.M)
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} lines of the form .param {name} = {{A+corner_factor*B}}, expected one")
    return float(found[0][0]) + float(found[0][1])
