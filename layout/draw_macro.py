# ----------------------------------------------------------------------------
# draw_macro.py    hard macro assembled from the drawn blocks
# ----------------------------------------------------------------------------
"""Run with $PYTHON_EXE. Writes build/gds/lna_macro.gds: the blocks of
layout/draw_core.py placed, each ringed by a substrate tie, and joined by
straight metal, with the ports labelled at the edge.

Every wire is checked against the placed blocks as it is drawn: on its own
metal it may touch only the ports of its own net, and it keeps the layer's
space from everything else, drawn wires of other nets included."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw_core import BLOCKS, ROOT, TEXT, Sheet, pya, snap   # noqa: E402

SCHEMATIC = ROOT / "ip/lna_macro.spice"
PIN = 2                  # the kit's pin datatype

# space kept from foreign metal, a little over the kit's minimum
SPACE = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3,
         "TopMetal1": 1.7, "TopMetal2": 2.1}


# ---------------------------------------------------------------- netlist
def instances(path=SCHEMATIC):
    """Instance name, block and {block port: macro net} of each drawn
    block, keyed by the block's name, or by the instance's name where the
    block is placed more than once."""
    text = re.sub(r"\n\+", " ", path.read_text())
    ports = {}
    for block in BLOCKS:
        head = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$",
                         re.sub(r"\n\+", " ", (path.parent / f"{block}.spice").read_text()))
        ports[block] = head[1].split()
    placed = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in BLOCKS:
            block = fields[-1]
            if len(fields) - 2 != len(ports[block]):
                raise ValueError(f"{fields[0]}: {len(fields) - 2} nodes for {block}'s {len(ports[block])} ports")
            placed.setdefault(block, []).append((fields[0], dict(zip(ports[block], fields[1:-1]))))
    missing = set(BLOCKS) - set(placed)
    if missing:
        raise ValueError(f"no instance of {', '.join(sorted(missing))} in {path.name}")
    found = {}
    for block, each in placed.items():
        for name, nets in each:
            found[block if len(each) == 1 else name] = (name, block, nets)
    return found


# ---------------------------------------------------------------- macro
class Macro:
    """The top cell, its blocks' metal and ports, and the wires drawn so far."""

    def __init__(self, sheet, places):
        self.sheet = sheet
        self.cell = sheet.layout.create_cell("lna_macro")
        self.nets = instances()
        self.blocks = {}
        self.metal = {name: pya.Region() for name in SPACE}
        self.ports = {}
        self.pins = {}
        self.drawn = []
        self.errors = []
        dbu = sheet.layout.dbu
        cells = {}
        for block, (x, y, mirror) in places.items():
            kind = self.nets[block][1]
            if kind not in cells:
                cells[kind] = sheet.layout.create_cell(kind)
                BLOCKS[kind](sheet, cells[kind])
            cell = cells[kind]
            box = cell.dbbox()
            trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
            self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
            self.blocks[block] = trans * box
            itrans = pya.DCplxTrans(trans).to_itrans(dbu)
            for metal in SPACE:
                layer = sheet.layer(metal)
                local = pya.Region(cell.begin_shapes_rec(layer)).merged()
                self.metal[metal] += local.transformed(itrans)
                labels = cell.shapes(sheet.layer(metal, TEXT))
                for text in labels.each():
                    if not text.is_text():
                        continue
                    point = text.text.trans.disp
                    pieces = [piece for piece in local.each() if piece.inside(point)]
                    if not pieces:
                        raise ValueError(f"{block}: label {text.text_string} has no {metal} under it")
                    net = self.nets[block][2][text.text_string]
                    region = pya.Region(pieces[0]).transformed(itrans)
                    self.ports.setdefault((net, metal), pya.Region())
                    self.ports[(net, metal)] += region
                    self.pins[(block, text.text_string)] = (metal, region.bbox().to_dtype(dbu))
        for metal in SPACE:
            self.metal[metal].merge()

    def um(self, value):
        return round(value / self.sheet.layout.dbu)

    def region(self, x1, y1, x2, y2):
        return pya.Region(pya.Box(self.um(min(x1, x2)), self.um(min(y1, y2)),
                                  self.um(max(x1, x2)), self.um(max(y1, y2))))

    def claim(self, net, metal, x1, y1, x2, y2, where):
        """Checks a new piece of metal against the blocks and the wires of other nets."""
        piece = self.region(x1, y1, x2, y2)
        own = self.ports.get((net, metal), pya.Region())
        grown = (piece - own).sized(self.um(SPACE[metal]))
        foreign = (grown & self.metal[metal]) - own
        if not foreign.is_empty():
            self.errors.append(f"{where}: {net} on {metal} meets a block at {foreign.bbox().to_dtype(0.001)}")
        for other, other_metal, other_piece, other_where in self.drawn:
            if other != net and other_metal == metal and not (grown & other_piece).is_empty():
                self.errors.append(f"{where}: {net} on {metal} meets {other} of {other_where}")
        self.drawn.append((net, metal, piece, where))

    def wire(self, net, metal, x1, y1, x2, y2, where="wire"):
        self.claim(net, metal, x1, y1, x2, y2, where)
        self.sheet.box(self.cell, metal, x1, y1, x2, y2)

    def stack(self, net, lower, upper, x1, y1, x2, y2, where="via"):
        metals = list(SPACE)
        for metal in metals[metals.index(lower):metals.index(upper) + 1]:
            self.claim(net, metal, x1, y1, x2, y2, where)
        self.sheet.via(self.cell, lower, upper, x1, y1, x2, y2)

    def pin(self, net, metal, x1, y1, x2, y2):
        """A port at the macro's edge: a wire with a pin shape and the net's
        label on it."""
        self.wire(net, metal, x1, y1, x2, y2, f"port {net}")
        self.cell.shapes(self.sheet.layer(metal, PIN)).insert(
            pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.sheet.label(self.cell, metal, (x1 + x2) / 2, (y1 + y2) / 2, net)

    def ring(self, block, margin=2.0, width=1.0):
        """A substrate tie round a block, on Metal1 as vss."""
        box = self.blocks[block]
        left, bottom = box.left - margin - width, box.bottom - margin - width
        right, top = box.right + margin + width, box.top + margin + width
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top), (right - width, bottom, right, top)]
        for x1, y1, x2, y2 in sides:
            self.claim("vss", "Metal1", x1, y1, x2, y2, f"ring of {block}")
        sheet, cell = self.sheet, self.cell
        for x1, y1, x2, y2 in sides[:2]:
            sheet.tie(cell, "ptap", x1, y1, x2, y2)
        for x1, y1, x2, y2 in sides[2:]:
            sheet.box(cell, "Activ", x1, y1 + width, x2, y2 - width)
            sheet.box(cell, "pSD", x1 - 0.03, y1, x2 + 0.03, y2)
            sheet.cuts(cell, "Cont", x1 + 0.07, y1 + width + 0.2, x2 - 0.07, y2 - width - 0.2)
            sheet.box(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
        return left, bottom, right, top

    def allow(self, net, metal, x, y):
        """Block metal of a net that carries no label, found by a point on it."""
        point = pya.Point(self.um(x), self.um(y))
        pieces = [piece for piece in self.metal[metal].each() if piece.inside(point)]
        if not pieces:
            raise ValueError(f"no {metal} at ({x}, {y}) for {net}")
        self.ports.setdefault((net, metal), pya.Region())
        self.ports[(net, metal)] += pya.Region(pieces[0])

    def on_trunk(self, block, port, y=None):
        """A point on a block's port: its middle, or the height asked for
        when that lies on it."""
        box = self.pins[(block, port)][1]
        if y is None or not box.bottom + 0.3 <= y <= box.top - 0.3:
            y = round(box.center().y, 3)
        return round(box.center().x, 3), y

    def report(self):
        if self.errors:
            raise SystemExit("draw_macro: the wiring meets other metal:\n  " + "\n  ".join(self.errors))


# ---------------------------------------------------------------- floorplan
# origin of each block in the macro, and whether it is mirrored in x; the
# straps land on ports by these origins, so a block that grows or shrinks
# keeps its ports where the straps are
PLACES = {
    "bias_replica":   (7.63,    5.63,  False),
    "lna_core":       (54.10,  76.85,  False),
    "tone_injector":  (129.60, 109.02, True),
    "mode_control":   (41.20,  161.60, True),
    "rail_filter":    (6.60,   240.00, False),
    "detector_pair":  (188.60,  69.60, False),
    "ref_attenuator": (407.60,   4.60, True),
    "comparator":     (443.24, 156.03, False),
    "xesd_in":        (-27.70,  60.50, False),
    "xesd_test":      (440.00,  30.00, False),
}

# channel above the detector: Metal4 tracks, and TopMetal2 for rf_out and
# the load rail
TRACK = [140.5 + 1.5 * n for n in range(8)]
WEST = {"vcasc": 2.5, "fast_b": 4.0, "ibias_core": 5.5}
EDGE_EAST = 478.0
EDGE_WEST = -33.0        # the input's ESD pair stands west of the blocks


def draw(macro):
    def h(net, metal, x1, x2, y, width=0.6):
        macro.wire(net, metal, x1, y - width / 2, x2, y + width / 2, f"{net} at y {y:g}")

    def v(net, metal, x, y1, y2, width=0.6):
        macro.wire(net, metal, x - width / 2, y1, x + width / 2, y2, f"{net} at x {x:g}")

    def via(net, lower, upper, x, y, width=0.6, height=0.6):
        macro.stack(net, lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2,
                    f"{net} via at ({x:g}, {y:g})")

    rings = {block: macro.ring(block) for block in PLACES}

    # rf_in: the coupling capacitor's top plate out to the west edge; the
    # strap runs over the plate to its east side
    macro.wire("rf_in", "TopMetal1", EDGE_WEST, 74.0, 47.0, 84.0, "rf_in over the plate")
    macro.pin("rf_in", "TopMetal1", EDGE_WEST, 74.0, EDGE_WEST + 13.0, 84.0)

    # ESD pairs: the pad spine up to the pin's metal, vdd and vss on
    # TopMetal2 to the package-side rails, and each ring tied to vss
    def esd_pair(key, pad_metal, pad_y, vdd_x, vss_x):
        x, y, _ = PLACES[key]
        macro.stack(macro.nets[key][2]["pad"], "Metal2", pad_metal, x + 8.5, y + pad_y - 5.0,
                    x + 14.0, y + pad_y + 5.0, f"pad of {key}")
        macro.stack("vdd", "Metal3", "TopMetal1", vdd_x, y + 31.0, vdd_x + 6.0, y + 37.05, f"vdd of {key}")
        macro.stack("vss", "Metal3", "TopMetal2", vss_x, y, vss_x + 6.0, y + 5.5, f"vss of {key}")
        ring = rings[key]
        macro.wire("vss", "Metal3", x + 2.0, ring[1], x + 8.0, y + 5.5, f"vss ring of {key}")
        macro.stack("vss", "Metal1", "Metal3", x + 2.0, ring[1], x + 8.0, ring[1] + 1.0, f"vss ring of {key}")

    esd_pair("xesd_in", "TopMetal1", 18.5, -28.9, -27.7)
    macro.stack("vdd", "TopMetal1", "TopMetal2", -28.9, 91.5, -22.9, 97.55, "vdd of xesd_in up")
    macro.wire("vdd", "TopMetal2", -28.9, 91.5, -22.9, 244.5, "vdd of xesd_in north")
    macro.wire("vss", "TopMetal2", -27.7, 0.0, -21.7, 66.0, "vss of xesd_in south")

    esd_pair("xesd_test", "Metal5", 18.5, 456.0, 440.0)
    macro.wire("test_rf", "Metal5", 448.5, 17.0, 454.0, 53.5, "test_rf to its ESD pair")
    macro.wire("vdd", "TopMetal1", 456.0, 61.0, 462.0, 153.5, "vdd of xesd_test north")
    macro.stack("vdd", "TopMetal1", "TopMetal2", 456.0, 149.5, 462.0, 153.5, "vdd of xesd_test up")
    macro.wire("vdd", "TopMetal2", 300.0, 149.5, 462.0, 153.5, "vdd of xesd_test west")
    macro.wire("vss", "TopMetal2", 440.0, 0.0, 446.0, 35.5, "vss of xesd_test south")

    # ground bus along the south edge, from pair to pair through the pin
    macro.wire("vss", "TopMetal2", -27.7, 0.0, 446.0, 5.0, "vss along the south edge")

    # g1: the gate feed up and the injector down to the coupling
    # capacitor's bottom plate, each clear of other nets, because every fF
    # on g1 raises the flip gain; both land at the plate's east end
    macro.allow("g1", "Metal5", 47.0, 62.0)
    macro.allow("g1", "Metal2", 12.88, 21.5)
    via("g1", "Metal2", "Metal4", 12.88, 21.9, 0.4, 0.8)
    v("g1", "Metal4", 12.88, 21.5, 59.1)
    h("g1", "Metal4", 12.58, 47.3, 58.8)
    via("g1", "Metal4", "Metal5", 46.8, 59.8, 1.0, 1.6)
    macro.wire("g1", "TopMetal1", 46.0, 102.5, 50.0, 112.0, "g1 from the injector")
    macro.stack("g1", "Metal5", "TopMetal1", 46.0, 102.5, 50.0, 105.0, "g1 drop")
    macro.wire("g1", "Metal5", 46.0, 97.0, 50.0, 105.0, "g1 to the plate")

    # src: the source bus down to the south edge
    macro.allow("src", "Metal5", 100.0, 74.0)
    macro.wire("src", "Metal5", 96.0, 0.0, 110.0, 75.5, "src")
    macro.pin("src", "Metal5", 96.0, 0.0, 110.0, 1.0)

    # rf_out: the drain bus up to TopMetal1, east to the detector's
    # coupling capacitor, and on TopMetal2 to the east edge
    macro.stack("rf_out", "Metal2", "TopMetal1", 108.5, 88.6, 128.4, 90.6, "rf_out bus")
    macro.wire("rf_out", "TopMetal1", 108.5, 88.6, 142.0, 91.6, "rf_out to the detector")
    macro.stack("rf_out", "TopMetal1", "TopMetal2", 138.0, 88.6, 141.0, 91.6, "rf_out up")
    macro.wire("rf_out", "TopMetal2", 138.0, 88.6, 141.0, 142.0, "rf_out north")
    macro.wire("rf_out", "TopMetal2", 138.0, 139.0, EDGE_EAST, 142.0, "rf_out east")
    macro.pin("rf_out", "TopMetal2", EDGE_EAST - 3.0, 139.0, EDGE_EAST, 142.0)

    # ref: the attenuator's top plate to the detector's reference capacitor
    macro.wire("ref", "TopMetal1", 372.2, 4.6, 375.2, 67.0, "ref north")
    macro.wire("ref", "TopMetal1", 364.0, 64.0, 375.2, 67.0, "ref west")

    # bias and mode nets: from a pad of the bias replica west to the
    # channel, up to a track above the detector, east along it, and up a
    # stub to mode_control's trunk
    def west_channel(net, pad_x, pad_y, pad_w, pad_h, track, east, stub_x, stub_top):
        x = WEST[net]
        via(net, "Metal1", "Metal2", pad_x, pad_y, pad_w, pad_h)
        h(net, "Metal2", x - 0.3, pad_x + pad_w / 2, pad_y, pad_h)
        via(net, "Metal2", "Metal3", x, pad_y)
        v(net, "Metal3", x, pad_y - 0.3, track + 0.3)
        via(net, "Metal3", "Metal4", x, track)
        h(net, "Metal4", x - 0.3, east, track)
        via(net, "Metal3", "Metal4", stub_x, track)
        v(net, "Metal3", stub_x, track - 0.3, stub_top)

    west_channel("vcasc", 9.635, 10.84, 0.41, 0.38, TRACK[0], 136.8, 34.3, 164.0)
    via("vcasc", "Metal3", "Metal4", 136.5, TRACK[0])
    v("vcasc", "Metal3", 136.5, 84.5, TRACK[0] + 0.3)
    macro.wire("vcasc", "Metal3", 132.3, 84.5, 136.8, 86.5, "vcasc to the core")
    west_channel("fast_b", 11.6, 28.475, 0.8, 0.53, TRACK[3], 25.0, 24.7, 181.5)
    west_channel("ibias_core", 8.3, 5.06, 0.6, 0.36, TRACK[4], 31.0, 30.7, 176.0)

    v("vsteer", "Metal3", 100.0, 85.0, TRACK[1] + 0.3)
    via("vsteer", "Metal3", "Metal4", 100.0, TRACK[1])
    h("vsteer", "Metal4", 32.8, 100.3, TRACK[1])
    via("vsteer", "Metal3", "Metal4", 33.1, TRACK[1])
    v("vsteer", "Metal3", 33.1, TRACK[1] - 0.3, 169.0)

    v("fast", "Metal3", 78.47, 130.0, TRACK[2] + 0.3, 0.7)
    via("fast", "Metal3", "Metal4", 78.47, TRACK[2], 0.7)
    h("fast", "Metal4", 25.6, 78.82, TRACK[2])
    via("fast", "Metal3", "Metal4", 25.9, TRACK[2])
    v("fast", "Metal3", 25.9, TRACK[2] - 0.3, 178.0)

    # test pins: the tone and its switches east to the sequencer's side
    macro.stack("test_rf", "Metal1", "Metal2", 127.5, 113.98, 129.5, 114.38, "test_rf at the injector")
    macro.stack("test_rf", "Metal2", "Metal3", 127.5, 113.98, 129.5, 115.5, "test_rf up")
    v("test_rf", "Metal3", 128.5, 114.0, TRACK[3] + 0.3)
    via("test_rf", "Metal3", "Metal4", 128.5, TRACK[3])
    h("test_rf", "Metal4", 128.2, 418.0, TRACK[3])
    via("test_rf", "Metal4", "Metal5", 417.0, TRACK[3], 2.0, 0.6)
    v("test_rf", "Metal5", 417.0, 17.0, TRACK[3] + 0.3, 2.0)
    macro.wire("test_rf", "Metal5", 411.0, 17.0, EDGE_EAST, 21.0, "test_rf east")
    macro.pin("test_rf", "Metal5", EDGE_EAST - 3.0, 17.0, EDGE_EAST, 21.0)

    # the sequencer's four pins together at the east edge beside the
    # comparator, each rising on its own Metal3 line east of it, in the
    # order of the sequencer's west pins from the bottom
    def to_edge(net, x, track, y):
        h(net, "Metal4", x - 0.3, EDGE_EAST, y)
        via(net, "Metal3", "Metal4", x, track)
        v(net, "Metal3", x, track - 0.3, y + 0.3)
        via(net, "Metal3", "Metal4", x, y)
        macro.pin(net, "Metal4", EDGE_EAST - 1.0, y - 0.3, EDGE_EAST, y + 0.3)

    via("tone_on", "Metal2", "Metal3", 118.25, 130.3, 0.7, 0.6)
    v("tone_on", "Metal3", 118.25, 130.0, TRACK[4] + 0.3, 0.7)
    via("tone_on", "Metal3", "Metal4", 118.25, TRACK[4], 0.7)
    h("tone_on", "Metal4", 117.9, 474.3, TRACK[4])
    to_edge("tone_on", 474.0, TRACK[4], 236.0)

    v("shunt_on", "Metal3", 72.77, 130.5, TRACK[5] + 0.3, 0.7)
    via("shunt_on", "Metal3", "Metal4", 72.77, TRACK[5], 0.7)
    h("shunt_on", "Metal4", 72.42, 475.8, TRACK[5])
    to_edge("shunt_on", 475.5, TRACK[5], 240.0)

    # bias_on: detector, comparator and the east edge
    via("bias_on", "Metal2", "Metal3", 148.8, 51.6, 0.6, 0.4)
    h("bias_on", "Metal3", 140.2, 149.1, 51.6, 0.4)
    v("bias_on", "Metal3", 140.5, 51.4, TRACK[6] + 0.3)
    via("bias_on", "Metal3", "Metal4", 140.5, TRACK[6])
    h("bias_on", "Metal4", 140.2, 472.8, TRACK[6])
    via("bias_on", "Metal3", "Metal4", 465.84, 244.0)
    h("bias_on", "Metal4", 465.54, 472.8, 244.0)
    to_edge("bias_on", 472.5, TRACK[6], 244.0)

    via("cmp", "Metal3", "Metal4", 464.24, 248.0)
    h("cmp", "Metal4", 463.94, EDGE_EAST, 248.0)
    macro.pin("cmp", "Metal4", EDGE_EAST - 1.0, 247.7, EDGE_EAST, 248.3)

    # detector outputs up to the comparator, side by side
    for net, x, y, trunk in [("det_p", 230.92, 266.0, 456.24), ("det_n", 275.12, 272.0, 457.84)]:
        macro.allow(net, "Metal3", x, 100.0)
        v(net, "Metal3", x, 101.0, y + 0.5, 1.0)
        via(net, "Metal3", "Metal4", x, y, 1.0)
        h(net, "Metal4", x - 0.5, trunk + 0.3, y)
        via(net, "Metal3", "Metal4", trunk, y)

    # load rail: the filter's output to the core, the mode switches and the
    # east edge beside rf_out, on TopMetal2
    macro.allow("vdd_lna", "Metal5", 136.0, 242.0)
    macro.stack("vdd_lna", "Metal5", "TopMetal2", 133.5, 240.5, 138.5, 244.5, "vdd_lna at the filter")
    macro.wire("vdd_lna", "TopMetal2", 133.5, 240.5, 254.0, 244.5, "vdd_lna east")
    macro.wire("vdd_lna", "TopMetal2", 250.0, 144.1, 254.0, 244.5, "vdd_lna south")
    macro.wire("vdd_lna", "TopMetal2", 102.4, 144.1, EDGE_EAST, 147.1, "vdd_lna along the channel")
    macro.pin("vdd_lna", "TopMetal2", EDGE_EAST - 3.0, 144.1, EDGE_EAST, 147.1)
    macro.wire("vdd_lna", "TopMetal2", 102.4, 99.1, 105.4, 147.1, "vdd_lna to the core")
    macro.wire("vdd_lna", "Metal2", 102.4, 92.0, 105.4, 103.5, "vdd_lna over the core's drop")
    macro.stack("vdd_lna", "Metal2", "TopMetal2", 102.4, 99.1, 105.4, 103.5, "vdd_lna down to the core")
    x, y = macro.on_trunk("mode_control", "vdd_lna")
    via("vdd_lna", "Metal3", "Metal4", x, y, 0.6, 0.4)
    h("vdd_lna", "Metal4", x - 0.3, 254.0, y + 0.1, 0.6)
    macro.stack("vdd_lna", "Metal4", "TopMetal2", 250.0, 191.5, 254.0, 195.0, "vdd_lna at the mode switches")

    # supply: the filter's input to the west edge, the mode logic, and on a
    # spine between the filter and the comparator to the detector and the
    # comparator
    macro.allow("vdd", "Metal5", 119.0, 242.0)
    macro.stack("vdd", "Metal5", "TopMetal2", 108.5, 240.5, 129.5, 244.5, "vdd at the filter")
    macro.wire("vdd", "TopMetal2", EDGE_WEST, 240.5, 129.5, 244.5, "vdd west")
    macro.pin("vdd", "TopMetal2", EDGE_WEST, 240.5, EDGE_WEST + 3.0, 244.5)
    macro.wire("vdd", "TopMetal2", 40.0, 189.5, 43.0, 244.5, "vdd to the mode logic")
    macro.stack("vdd", "Metal4", "TopMetal2", 40.0, 189.5, 43.0, 192.5, "vdd at the mode logic")
    x, y = macro.on_trunk("mode_control", "vdd")
    macro.wire("vdd", "Metal4", x - 0.3, y - 0.45, 43.0, y + 0.45, "vdd to its trunk")
    via("vdd", "Metal3", "Metal4", x, y, 0.6, 0.9)
    macro.wire("vdd", "TopMetal2", 108.5, 240.5, 129.5, 251.0, "vdd up")
    macro.wire("vdd", "TopMetal2", 108.5, 247.0, 303.5, 251.0, "vdd east")
    macro.wire("vdd", "TopMetal2", 300.0, 150.1, 303.5, 302.0, "vdd spine")
    macro.stack("vdd", "Metal4", "TopMetal2", 300.0, 150.1, 303.5, 152.1, "vdd to the detector track")
    h("vdd", "Metal4", 139.2, 303.5, TRACK[7])
    via("vdd", "Metal3", "Metal4", 139.5, TRACK[7])
    v("vdd", "Metal3", 139.5, 45.0, TRACK[7] + 0.3)
    h("vdd", "Metal3", 139.2, 143.3, 45.2, 0.4)
    via("vdd", "Metal2", "Metal3", 143.0, 45.2, 0.6, 0.4)
    macro.stack("vdd", "Metal4", "TopMetal2", 300.0, 298.5, 303.5, 301.5, "vdd to the comparator")
    h("vdd", "Metal4", 300.0, 448.54, 300.0)
    via("vdd", "Metal3", "Metal4", 448.24, 300.0)

    # ground: each block's vss to its ring, the rings bridged on Metal1,
    # and the pin at the south edge
    def bridge(x1, y1, x2, y2):
        macro.wire("vss", "Metal1", x1, y1, x2, y2, f"vss bridge at ({x1:g}, {y1:g})")

    bias, core, injector = rings["bias_replica"], rings["lna_core"], rings["tone_injector"]
    mode, rail, detector = rings["mode_control"], rings["rail_filter"], rings["detector_pair"]
    attenuator, comparator = rings["ref_attenuator"], rings["comparator"]
    bridge(bias[0] + 0.5, 14.0, 7.0, 16.0)
    macro.allow("vss", "Metal1", 52.0, 80.0)
    bridge(132.0, 74.0, core[2] - 0.5, 76.0)
    bridge(128.5, injector[1] + 0.5, 129.5, 110.5)
    v("vss", "Metal3", 37.9, mode[1] + 0.2, 157.5)
    via("vss", "Metal1", "Metal3", 37.9, mode[1] + 0.5)
    bridge(50.0, rail[1] + 0.5, 60.0, 240.5)
    macro.allow("vss", "Metal1", 253.0, 125.0)
    bridge(252.5, 133.0, 253.5, detector[3] - 0.5)
    v("vss", "Metal3", 446.64, comparator[1] + 0.2, 157.0)
    via("vss", "Metal1", "Metal3", 446.64, comparator[1] + 0.5)
    bridge(373.8, 89.5, 375.4, attenuator[3] - 0.5)

    bridge(20.0, bias[3] - 0.5, 22.0, core[1] + 0.5)
    bridge(58.0, bias[3] - 0.5, 60.0, core[1] + 0.5)
    bridge(60.0, core[3] - 0.5, 62.0, injector[1] + 0.5)
    bridge(90.0, core[3] - 0.5, 92.0, injector[1] + 0.5)
    bridge(core[2] - 0.5, 66.0, detector[0] + 0.5, 68.0)
    bridge(bias[2] - 0.5, 19.0, detector[0] + 0.5, 21.0)
    bridge(detector[2] - 0.5, 40.0, attenuator[0] + 0.5, 42.0)
    bridge(60.0, injector[3] - 0.5, 62.0, mode[1] + 0.5)
    bridge(200.0, detector[3] - 0.5, 202.0, mode[1] + 0.5)
    bridge(340.0, detector[3] - 0.5, 342.0, comparator[1] + 0.5)
    bridge(100.0, mode[3] - 0.5, 102.0, rail[1] + 0.5)
    bridge(200.0, mode[3] - 0.5, 202.0, rail[1] + 0.5)
    bridge(rail[2] - 0.5, 380.0, comparator[0] + 0.5, 382.0)
    bridge(bias[2] - 0.5, bias[1], 92.0, bias[1] + 1.5)
    macro.stack("vss", "Metal1", "TopMetal2", 75.0, 0.0, 92.0, 2.5, "vss pin")
    macro.pin("vss", "TopMetal2", 75.0, 0.0, 92.0, 2.5)

    # control pins at the west edge
    for net, y in [("test_en", 202.0), ("enable", 204.0), ("gain_low", 206.0), ("ibias", None)]:
        x, y = macro.on_trunk("mode_control", net, y)
        via(net, "Metal3", "Metal4", x, y)
        h(net, "Metal4", EDGE_WEST, x + 0.3, y)
        macro.pin(net, "Metal4", EDGE_WEST, y - 0.3, EDGE_WEST + 1.0, y + 0.3)


def bare(sheet, cell):
    """The macro without its ESD pairs, which Magic cannot extract; the
    wires that land on them stay."""
    copy = sheet.layout.create_cell(f"{cell.name}_bare")
    copy.copy_shapes(cell)
    for placed in cell.each_inst():
        if placed.cell.name != "rf_esd":
            copy.insert(placed.cell_inst)
    return copy


def main():
    sheet = Sheet()
    macro = Macro(sheet, PLACES)
    draw(macro)
    macro.report()
    macro.cell.transform(pya.DTrans(-EDGE_WEST, 0.0))
    print(sheet.write(macro.cell, ROOT / "build/gds"))
    print(sheet.write(bare(sheet, macro.cell), ROOT / "build/gds"))


if __name__ == "__main__":
    main()
