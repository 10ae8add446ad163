"""Guard ring rule for xhigh_po resistors"""

import argparse
import dataclasses
import os
import sys

import klayout.db as db

POLY = (66, 20)
POLY_RESISTOR = (66, 13)
URPM = (79, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
LICON = (66, 44)

# metal stack, bottom up
CONDUCTORS = [("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71)]
CUTS = [("mcon", (67, 44)), ("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44))]
DRAWING = 20
PIN = 16
LABEL_DATATYPES = (5, 16, 20)


class RuleError(Exception):
    pass


@dataclasses.dataclass
class GuardRingResult:
    path: str
    net: str
    cell: str = ""
    units: int = 0
    enclosed: int = 0
    tied: int = 0
    checked: bool = False
    failures: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return self.checked and self.units > 0 and not self.failures

    def summary(self):
        if not self.checked:
            return f"{self.cell or self.path}: cannot check, {'; '.join(self.failures)}"
        ring = "ring closed"
        if self.enclosed < self.units:
            ring = f"ring closed around {self.enclosed} of {self.units}"
        tied = f"ring on {self.net}"
        if self.tied < self.units:
            tied = f"ring on {self.net} for {self.tied} of {self.units}"
        plural = "" if self.units == 1 else "s"
        verdict = "pass" if self.passed else "fail"
        return f"{self.cell}: {self.units} xhigh_po unit{plural}, {ring}, {tied}: {verdict}"


def check_guard_ring(path, cell=None, net="VSS"):
    result = GuardRingResult(path=str(path), net=net)
    try:
        layout, top = load_cell(str(path), cell)
    except RuleError as error:
        result.failures.append(str(error))
        return result
    result.cell = top.name

    # find the resistor units
    units = find_units(layout, top)
    if not units:
        result.failures.append(
            f"no xhigh_po resistor in cell {top.name} (no poly 66/20 over 66/13 inside urpm 79/20)"
        )
        return result
    result.units = len(units)
    result.checked = True

    # find the rings and trace each to its labels
    taps = find_taps(layout, top)
    rings = [polygon for polygon in taps if polygon.holes() > 0]
    holes = [(index, hole) for index, ring in enumerate(rings) for hole in ring_holes(ring)]
    contacted = ring_contacts(layout, top, rings)
    labels = trace_ring_labels(layout, top, rings)

    # judge each unit
    for number, unit in enumerate(units, 1):
        where = describe(number, unit, layout.dbu)
        enclosing = sorted(
            {index for index, hole in holes if encloses(hole, unit)},
            key=lambda index: rings[index].bbox().area(),
        )

        # Call it a gap when a p-tap shape spans the unit but has no hole around it.
        if not enclosing:
            if any(box_contains(tap.bbox(), unit.bbox()) for tap in taps):
                result.failures.append(f"{where}: p-tap around it has a gap, ring not closed")
            else:
                result.failures.append(f"{where}: outside any closed p-tap ring")
            continue
        result.enclosed += 1

        if any(contacted[index] and net in labels[index] for index in enclosing):
            result.tied += 1
            continue
        innermost = enclosing[0]
        if not contacted[innermost]:
            result.failures.append(f"{where}: ring has no licon contact, expected a tie to {net}")
        elif not labels[innermost]:
            result.failures.append(f"{where}: ring net carries no label, expected {net}")
        else:
            found = ", ".join(sorted(labels[innermost]))
            result.failures.append(f"{where}: ring is on {found}, expected {net}")
    return result


def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError("layout not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read layout: {error}") from None
    top_names = sorted(cell.name for cell in layout.top_cells())

    if cell_name is None:
        if len(top_names) != 1:
            raise RuleError(
                f"layout has {len(top_names)} top cells ({', '.join(top_names) or 'none'}), pick one with --cell"
            )
        return layout, layout.cell(top_names[0])

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"cell {cell_name} not in layout (top cells: {', '.join(top_names) or 'none'})")
    return layout, cell


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def find_units(layout, cell):
    poly = flat_region(layout, cell, POLY).merged()
    marker = flat_region(layout, cell, POLY_RESISTOR)
    implant = flat_region(layout, cell, URPM)
    units = poly.overlapping(marker).inside(implant)
    return sorted(units.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def find_taps(layout, cell):
    tap = flat_region(layout, cell, TAP)
    psdm = flat_region(layout, cell, PSDM)
    nwell = flat_region(layout, cell, NWELL)
    return list(((tap & psdm) - nwell).merged().each())


def ring_holes(ring):
    return [db.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes())]


def encloses(hole, unit):
    if not box_contains(hole.bbox(), unit.bbox()):
        return False
    return not db.Region(unit).inside(db.Region(hole)).is_empty()


def box_contains(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def ring_contacts(layout, cell, rings):
    licon = flat_region(layout, cell, LICON)
    return [not licon.overlapping(db.Region(ring)).is_empty() for ring in rings]


def trace_ring_labels(layout, cell, rings):
    if not rings:
        return []
    netter = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # derive p-tap the same way as the flat check
    tap = netter.make_polygon_layer(layout.layer(*TAP), "tap")
    psdm = netter.make_polygon_layer(layout.layer(*PSDM), "psdm")
    nwell = netter.make_polygon_layer(layout.layer(*NWELL), "nwell")
    ptap = (tap & psdm) - nwell
    netter.register(ptap, "ptap")
    licon = netter.make_polygon_layer(layout.layer(*LICON), "licon")
    netter.connect(ptap)
    netter.connect(licon)
    netter.connect(ptap, licon)

    # stack metals and cuts, with labels on text, pin and drawing datatypes
    texts = []
    lower = licon
    for level, (name, number) in enumerate(CONDUCTORS):
        metal = netter.make_polygon_layer(layout.layer(number, DRAWING), name)
        pin = netter.make_polygon_layer(layout.layer(number, PIN), f"{name}_pin")

        # Treat pin boxes as metal, since some writers place the label inside the pin box only.
        netter.connect(metal)
        netter.connect(pin)
        netter.connect(metal, pin)
        netter.connect(lower, metal)
        for datatype in LABEL_DATATYPES:
            text = netter.make_text_layer(layout.layer(number, datatype), f"{name}_text_{datatype}")
            netter.connect(metal, text)
            netter.connect(pin, text)
            texts.append(text)
        if level < len(CUTS):
            cut_name, cut_layer = CUTS[level]
            cut = netter.make_polygon_layer(layout.layer(*cut_layer), cut_name)
            netter.connect(cut)
            netter.connect(metal, cut)
            lower = cut
    netter.extract_netlist()

    # probe each ring and gather the label strings of its net
    labels = []
    for ring in rings:
        net = netter.probe_net(ptap, interior_point(ring))
        names = set()
        if net is not None:
            for text in texts:
                shapes = db.Shapes()
                netter.shapes_of_net(net, text, True, shapes)
                names.update(shape.text_string for shape in shapes.each() if shape.is_text())
        labels.append(names)
    return labels


def interior_point(polygon):
    # Probe inside the largest trapezoid, since a vertex or edge point of the ring can miss the shape and find no net.
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def describe(number, unit, dbu):
    center = unit.bbox().center()
    return f"unit {number} at ({center.x * dbu:.2f}, {center.y * dbu:.2f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every xhigh_po unit sits inside a closed p-tap ring tied to a net."
    )
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check, default the single top cell")
    parser.add_argument("--net", default="VSS", help="label the ring must carry, default VSS")
    args = parser.parse_args(argv)

    result = check_guard_ring(args.layout, args.cell, args.net)
    if not result.checked:
        print(result.summary(), file=sys.stderr)
        return 2
    for failure in result.failures:
        print(f"FAIL {failure}")
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
