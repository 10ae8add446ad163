"""Electrically identical copies of the built chopamp netlists

Each copy is a deliberate edit that changes no circuit, only the form of the
netlist that ngspice reads. A bench must give the same figures on every copy.
Every edit keeps the kit devices in their order, so that a mismatch seed
draws the same sample on every copy. Lines of kit devices in another order
would draw another sample.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

CELLS = ("chopamp.spice", "chopamp_ota.spice", "chopamp_rfb.spice")
CASCODES = re.compile(r"XM[23][AB]_\d+$")


class CopyError(Exception):
    pass


def device_line(line):
    words = line.split()
    if len(words) < 3 or not words[0].upper().startswith("X"):
        return None
    if not any(word.startswith("sky130_fd_pr__") for word in words):
        return None
    return words


def transistor_line(line):
    words = device_line(line)
    if words is None or len(words) < 6 or "fet_" not in words[5]:
        return None
    return words


def symmetric(words):
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return sizes.get("ad") == sizes.get("as") and sizes.get("pd") == sizes.get("ps")


def exchange_terminals(lines, wanted):
    """Drain and source exchanged in every symmetric device whose name matches"""
    done = []
    for index, line in enumerate(lines):
        words = transistor_line(line)
        if words is None or not wanted(words[0]):
            continue
        if not symmetric(words):
            raise CopyError(f"{words[0]}: drain and source differ in area or perimeter, so they cannot be exchanged")
        words[1], words[3] = words[3], words[1]
        lines[index] = " ".join(words)
        done.append(words[0])
    return done


def edit_xmcpd(lines):
    done = exchange_terminals(lines, lambda name: name == "XMCPD")
    return done, "drain and source of XMCPD, the p-cascode bias diode, exchanged"


def edit_cascodes(lines):
    done = exchange_terminals(lines, lambda name: bool(CASCODES.match(name)))
    return done, "drain and source exchanged in every unit of the stage-1 n and p cascodes"


def edit_split(lines):
    """The nets between the opamp and the network, each joined through a 0 V source"""
    done = []
    sources = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != "xrfb":
            continue
        # ports VINP VINM SUMP SUMM OUTP OUTM VSS
        for port in (3, 4, 5, 6):
            net = words[port]
            words[port] = f"{net}_rfb"
            done.append(f"Vsplit_{net}")
            sources.append(f"Vsplit_{net} {net} {net}_rfb 0")
        lines[index:index + 1] = [" ".join(words), *sources]
        break
    return done, "the summing nodes and outputs split between chopamp_ota and chopamp_rfb by 0 V sources"


EDITS = {"xmcpd": ("chopamp_ota.spice", edit_xmcpd), "cascodes": ("chopamp_ota.spice", edit_cascodes),
         "split": ("chopamp.spice", edit_split)}


def write_copy(netlists, out, name):
    netlists, out = Path(netlists), Path(out)
    for cell in CELLS:
        if not (netlists / cell).is_file():
            raise CopyError(f"{netlists / cell}: no built netlist; run make build first")
    edited, edit = EDITS[name]
    lines = (netlists / edited).read_text().splitlines()
    done, what = edit(lines)
    if not done:
        raise CopyError(f"copy {name}: the edit found nothing to change in {netlists / edited}")

    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        if cell != edited:
            shutil.copyfile(netlists / cell, out / cell)
    header = [
        f"* Deliberate test edit, copy {name}: {what}.",
        "* The circuit is the one that pirto netlist built; only the form of the netlist differs.",
        f"* Written by tests/cases/identical/copies.py; {len(done)} edits: {' '.join(done)}",
    ]
    (out / edited).write_text("\n".join(header + lines) + "\n")
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", default="build/netlist", help="folder of the built netlists")
    parser.add_argument("-o", "--out", default="build/identical", help="one folder per copy is written here")
    parser.add_argument("copies", nargs="*", default=list(EDITS), help=f"copies to write: {', '.join(EDITS)}")
    args = parser.parse_args(argv)
    for name in args.copies:
        if name not in EDITS:
            parser.error(f"unknown copy {name}; the copies are {', '.join(EDITS)}")
        try:
            done = write_copy(args.netlists, Path(args.out) / name, name)
        except CopyError as error:
            print(f"copies: {error}", file=sys.stderr)
            return 1
        print(f"copy {name}: {len(done)} edits in {Path(args.out) / name / EDITS[name][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
