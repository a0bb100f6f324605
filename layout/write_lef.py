# ----------------------------------------------------------------------------
# write_lef.py    LEF abstract of a drawn cell, from its GDS
# ----------------------------------------------------------------------------
"""Run with $PYTHON_EXE (KLayout's Python module):

    $PYTHON_EXE layout/write_lef.py build/gds/CELL.gds build/lef/CELL.lef

Writes a LEF 5.8 MACRO of CLASS BLOCK for the GDS's top cell:

- SIZE is the top cell's bounding box, and ORIGIN moves its lower left
  corner to 0 0. PIN and OBS shapes keep the GDS's coordinates, so the
  FOREIGN cell sits at 0 0 of the same system.
- Every text on a metal's label datatype (25) in the top cell is a pin of
  that name. Its PORT is the pin shape (datatype 2) of the top cell under
  the label's point where there is one, and otherwise the merged metal of
  that layer, flattened through the hierarchy, that holds the point.
  Labels of one name make one pin, with a PORT for each separate piece.
- OBS covers every other metal of Metal1 to TopMetal2: the rest of the
  layer, with the gaps too narrow for a wire filled, but never on a pin's
  shape or within the layer's spacing of it.

Any error (a missing or unreadable GDS, no labels, a label with no metal
under it, two names on one piece of metal) stops the script with a message
and exit status 1, and removes the LEF of an earlier run."""

import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- layers
# the kit's LEF name, the GDS layer number, and the width and spacing of
# its technology LEF (sg13g2_tech.lef)
METALS = [
    ("Metal1",     8, 0.16, 0.18),
    ("Metal2",    10, 0.20, 0.21),
    ("Metal3",    30, 0.20, 0.21),
    ("Metal4",    50, 0.20, 0.21),
    ("Metal5",    67, 0.20, 0.21),
    ("TopMetal1", 126, 1.64, 1.64),
    ("TopMetal2", 134, 2.00, 2.00),
]
CONDUCTOR = (0, 2, 22)   # drawing, pin and fill datatypes: all are metal
PIN = 2                  # a pin shape at the edge, where a label has one
RESISTOR = 29            # a metal resistor's marker, which splits the net
LABEL = 25               # the project's port labels

# ---------------------------------------------------------------- pins
# the macro's pins: DIRECTION and USE; any other label is INOUT SIGNAL
PINS = {
    "rf_in":    ("INPUT",  "ANALOG"),
    "rf_out":   ("OUTPUT", "ANALOG"),
    "src":      ("INOUT",  "ANALOG"),
    "test_rf":  ("INPUT",  "ANALOG"),
    "ibias":    ("INPUT",  "SIGNAL"),
    "enable":   ("INPUT",  "SIGNAL"),
    "gain_low": ("INPUT",  "SIGNAL"),
    "test_en":  ("INPUT",  "SIGNAL"),
    "tone_on":  ("INPUT",  "SIGNAL"),
    "shunt_on": ("INPUT",  "SIGNAL"),
    "bias_on":  ("INPUT",  "SIGNAL"),
    "cmp":      ("OUTPUT", "SIGNAL"),
    "vdd":      ("INOUT",  "POWER"),
    "vdd_lna":  ("INOUT",  "POWER"),
    "vss":      ("INOUT",  "GROUND"),
}
DEFAULT_PIN = ("INOUT", "SIGNAL")


class LefError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_top(gds):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # KLayout raises RuntimeError with its reason
        raise LefError(f"{gds}: cannot read it as a layout: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise LefError(f"{gds}: holds no cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if not named:
            names = ", ".join(cell.name for cell in tops)
            raise LefError(f"{gds}: {len(tops)} top cells ({names}) and none is named {path.stem}")
        tops = named
    return layout, tops[0]


def metal(layout, top, number):
    """The layer's merged conductor, flattened, and all its metal
    (the conductor with any metal resistor's body)."""
    region = db.Region()
    for datatype in CONDUCTOR:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    region.merge()
    index = layout.find_layer(number, RESISTOR)
    if index is None:
        return region, region
    return region - db.Region(top.begin_shapes_rec(index)), region


def pin_shapes(layout, top, number):
    """The layer's pin shapes drawn in the top cell itself, merged."""
    index = layout.find_layer(number, PIN)
    return db.Region(top.shapes(index)).merged() if index is not None else db.Region()


def labels(layout, top, number):
    """(text, point) of each label in the top cell itself, in dbu."""
    index = layout.find_layer(number, LABEL)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        found.append((text.string.strip(), db.Point(text.trans.disp.x, text.trans.disp.y)))
    return found


# ---------------------------------------------------------------- geometry
def pieces(region):
    """Rectangles (and, where a shape is not Manhattan, polygons) that
    make up the region; the fewer of the two decompositions."""
    best = None
    for parts in (region.decompose_convex_to_region(db.Polygon.PO_any),
                  region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids),
                  region.decompose_trapezoids_to_region(db.Polygon.TD_vtrapezoids)):
        parts = list(parts.each())
        if best is None or len(parts) < len(best):
            best = parts
    return sorted(best, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def build(layout, top):
    dbu = layout.dbu
    pins = {}          # name -> {layer: Region}
    owner = {}         # (layer, polygon) -> name, to find two names on one piece
    obstruct = {}      # layer -> Region
    count = 0
    for name, number, width, space in METALS:
        conductor, everything = metal(layout, top, number)
        edge_pins = pin_shapes(layout, top, number)
        pinned = db.Region()
        for text, point in labels(layout, top, number):
            count += 1
            if not text or any(c.isspace() or c in ';#"' for c in text):
                raise LefError(f"label {text!r} on {name} at ({point.x * dbu:g}, {point.y * dbu:g}) "
                               "is no LEF pin name")
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            under = [polygon for polygon in conductor.interacting(probe).each() if polygon.inside(point)]
            if not under:
                raise LefError(f"label {text} at ({point.x * dbu:g}, {point.y * dbu:g}) "
                               f"has no {name} under it")
            for polygon in under:
                other = owner.setdefault((name, polygon), text)
                if other != text:
                    raise LefError(f"labels {other} and {text} are on one piece of {name} "
                                   f"at ({point.x * dbu:g}, {point.y * dbu:g})")
            # a pin shape under the label is the pin, and the rest of its
            # net's metal goes under OBS
            marked = [polygon for polygon in edge_pins.interacting(probe).each() if polygon.inside(point)]
            for polygon in marked or under:
                pins.setdefault(text, {}).setdefault(name, db.Region()).insert(polygon)
                pinned.insert(polygon)
        pinned.merge()
        rest = everything - pinned
        if rest.is_empty():
            continue
        # A gap narrower than a wire and its spacing on both sides is no
        # track: close it, but keep the spacing clear around each pin, and
        # all the real metal covered.
        fill = int(round((width + 2 * space) / 2 / dbu)) - 1
        keep_out = int(round(space / dbu))
        cover = rest.sized(fill).sized(-fill) - pinned.sized(keep_out)
        cover = (cover + rest).merged() - pinned
        obstruct[name] = cover
    if count == 0:
        raise LefError("no port labels: no text on datatype 25 of any metal in the top cell")
    return pins, obstruct


# ---------------------------------------------------------------- writing
def um(value, digits):
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def shape_lines(polygons, dbu, indent):
    digits = max(3, len(f"{dbu:.10f}".rstrip("0").split(".")[1]))
    lines = []
    for polygon in polygons:
        if polygon.is_box():
            box = polygon.bbox()
            values = [box.left, box.bottom, box.right, box.top]
            lines.append(f"{indent}RECT {' '.join(um(v * dbu, digits) for v in values)} ;")
        else:
            points = " ".join(f"{um(p.x * dbu, digits)} {um(p.y * dbu, digits)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write(layout, top, gds, pins, obstruct):
    dbu = layout.dbu
    order = [name for name, *_ in METALS]
    box = top.dbbox()
    name = top.name
    lines = [
        f"# Generated by layout/write_lef.py from {gds}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  ORIGIN {um(-box.left, 4)} {um(-box.bottom, 4)} ;",
        f"  SIZE {um(box.width(), 4)} BY {um(box.height(), 4)} ;",
        "  SYMMETRY X Y ;",     # mirrored either way; no R90, which would cross the metals' directions
    ]
    for pin in sorted(pins):
        direction, use = PINS.get(pin, DEFAULT_PIN)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer in order:
            if layer not in pins[pin]:
                continue
            # one PORT for each separate piece of metal
            for piece in pins[pin][layer].merged().each():
                lines += ["    PORT", f"      LAYER {layer} ;"]
                lines += shape_lines(pieces(db.Region(piece)), dbu, "        ")
                lines.append("    END")
        lines.append(f"  END {pin}")
    if obstruct:
        lines.append("  OBS")
        for layer in order:
            if layer in obstruct:
                lines.append(f"    LAYER {layer} ;")
                lines += shape_lines(pieces(obstruct[layer]), dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: write_lef.py CELL.gds CELL.lef", file=sys.stderr)
        return 2
    gds, lef = argv[1], argv[2]
    try:
        layout, top = read_top(gds)
        pins, obstruct = build(layout, top)
        text = write(layout, top, gds, pins, obstruct)
    except LefError as error:
        print(f"write_lef.py: {error}", file=sys.stderr)
        Path(lef).unlink(missing_ok=True)    # no stale abstract of an older layout
        return 1
    out = Path(lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(out.name + ".part")
    part.write_text(text)
    part.replace(out)
    total = sum(len(layers) for layers in pins.values())
    print(f"wrote {lef}: {top.name}, {len(pins)} pins on {total} layers, OBS on {len(obstruct)} layers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
