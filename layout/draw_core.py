# ----------------------------------------------------------------------------
# draw_core.py    layout of the drawn LNA core blocks
# ----------------------------------------------------------------------------
"""Run with $PYTHON_EXE (KLayout's Python module). Writes build/gds/CELL.gds
for each block, or only for the blocks named on the command line."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes a preprocessed module under a
# fixed name in the temporary folder, so two drawings started together
# (the planted faults' builds) remove each other's file. A folder of its own
# for this run keeps them apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw_core_")

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":    (6, 0),   "nSD":     (7, 0),
    "Metal1":  (8, 0),   "Metal2":  (10, 0),  "pSD":     (14, 0),  "Via1":    (19, 0),
    "Via2":    (29, 0),  "Metal3":  (30, 0),  "NWell":   (31, 0),  "Via3":    (49, 0),
    "Metal4":  (50, 0),  "Via4":    (66, 0),  "Metal5":  (67, 0),  "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0),  "TopMetal2": (134, 0),
}
TEXT = 25                # port labels: datatype 25 on the metal

# cut size, cut space, and the larger metal enclosure at sides and at ends
CUTS = {
    "Cont":    (0.16, 0.18, 0.07, 0.07),
    "Via1":    (0.19, 0.22, 0.01, 0.05),
    "Via2":    (0.19, 0.22, 0.01, 0.05),
    "Via3":    (0.19, 0.22, 0.01, 0.05),
    "Via4":    (0.19, 0.22, 0.01, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

# arrays of more than this many rows and columns need the wider row space
CROWDED = {"Cont": (4, 0.20), "Via1": (3, 0.29), "Via2": (3, 0.29), "Via3": (3, 0.29), "Via4": (3, 0.29)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """One layout holding every block cell, with drawing helpers in um."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, cell, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, cell, name, x1, y1, x2, y2):
        """An array of cuts centred in the box, as many as fit with the kit's
        size and space. Returns the count; the caller draws the enclosures."""
        size, space = CUTS[name][:2]
        row_space = space
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)
        limit, wide = CROWDED.get(name, (None, space))
        if limit and columns > limit and rows > limit:
            row_space = wide
            rows = int((y2 - y1 + row_space) / (size + row_space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * row_space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + row_space)
                self.box(cell, name, x, y, x + size, y + size)
        return columns * rows

    def via(self, cell, lower, upper, x1, y1, x2, y2):
        """Vias from metal lower to metal upper over the box, with the metal
        of each level in between covering the box."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            # the kit wants its end enclosure at two opposite sides of a via,
            # so the ends are taken along the longer side of the box
            side, end = CUTS[VIAS[level]][2:]
            if x2 - x1 > y2 - y1:
                side, end = end, side
            self.cuts(cell, VIAS[level], x1 + side, y1 + end, x2 - side, y2 - end)
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x1, y1, x2, y2)

    def device(self, cell, name, params, x, y, rotation=0, mirror=False):
        """Places a kit PCell with its origin at (x, y); returns the placed
        instance's bounding box."""
        pcell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if pcell is None:
            raise ValueError(f"the kit has no PCell {name}")
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        instance = cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return instance.dbbox()

    def tie(self, cell, kind, x1, y1, x2, y2):
        """A substrate (ptap) or well (ntap) tie strip with contacts and Metal1.
        An ntap strip brings its own NWell, 0.24 um beyond the active."""
        self.box(cell, "Activ", x1, y1, x2, y2)
        if kind == "ptap":
            self.box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        elif kind == "ntap":
            self.box(cell, "NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
        else:
            raise ValueError(f"unknown tie {kind}")
        self.cuts(cell, "Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def label(self, cell, metal, x, y, text):
        cell.shapes(self.layer(metal, TEXT)).insert(pya.DText(text, snap(x), snap(y)))

    def write(self, cell, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell.name}.gds"
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        self.layout.write(str(path), options)
        return path


# ---------------------------------------------------------------- blocks
BLOCKS = {}


def block(name):
    def register(function):
        BLOCKS[name] = function
        return function
    return register


# ---------------------------------------------------------------- lna_core
@block("lna_core")
def draw_lna_core(sheet, cell):
    pitch   = 0.51
    height  = 4.0                       # finger width
    cascode = 6.70                      # cascode row, M1 row at y 0
    steer   = 0.0                       # M2s origin
    load    = 54.0                      # M2 origin, clear of the M2s straps

    def span(fingers):
        return fingers * pitch + 0.30

    def strip(x, k):
        return x + 0.15 + k * pitch

    # gate bar at one finger end, strapped to Metal3 between the strips
    # that cross it on Metal2 (sources below, drains above)
    def gate_bar(x, fingers, y, downward):
        crossing = 0 if downward else 1
        poly = (y - 0.80, y - 0.18) if downward else (y + height + 0.18, y + height + 0.80)
        metal = (y - 0.75, y - 0.22) if downward else (y + height + 0.22, y + height + 0.75)
        end = x + span(fingers)
        sheet.box(cell, "GatPoly", x + 0.34, poly[0], end - 0.34, poly[1])
        sheet.box(cell, "Metal1", x + 0.30, metal[0], end - 0.30, metal[1])
        sheet.cuts(cell, "Cont", x + 0.41, metal[0] + 0.07, end - 0.41, metal[1] - 0.07)
        for k in range(fingers + 1):
            if k % 2 != crossing:
                sheet.via(cell, "Metal1", "Metal3", strip(x, k) - 0.185, metal[0], strip(x, k) + 0.185, metal[1])

    # source and drain strips out to the bus below or above on Metal2
    def strips(x, fingers, y, parity, bus_y):
        for k in range(parity, fingers + 1, 2):
            left, right = strip(x, k) - 0.105, strip(x, k) + 0.105
            if bus_y < y:
                sheet.via(cell, "Metal1", "Metal2", left, y, right, y + 1.6)
                sheet.box(cell, "Metal2", left, bus_y, right, y + 1.6)
            else:
                sheet.via(cell, "Metal1", "Metal2", left, y + height - 1.6, right, y + height)
                sheet.box(cell, "Metal2", left, y + height - 1.6, right, bus_y)

    # gate straps on Metal3
    # each plane covers only the lower strips (src under g1, mid under the
    # cascode gates), which keeps it off mid and out, and the top bar is
    # reached through the columns at both ends
    def gate_strap(x, fingers, y):
        end = x + span(fingers)
        sheet.box(cell, "Metal3", x - 1.2, y - 0.75, end + 1.2, y + 2.0)
        sheet.box(cell, "Metal3", x - 1.2, y + height + 0.22, end + 1.2, y + height + 0.75)
        for column in (x - 1.2, end + 0.2):
            sheet.box(cell, "Metal3", column, y - 0.75, column + 1.0, y + height + 0.75)

    # devices
    # M1 alone in its row; M2s and M2 side by side in the cascode row, M2
    # at the far end from g1
    rows = [(0.0, 0.0, 120, "480u"), (steer, cascode, 100, "400u"), (load, cascode, 40, "160u")]
    for x, y, fingers, width in rows:
        sheet.device(cell, "nmos", {"w": width, "l": "0.13u", "ng": fingers}, x, y)
        gate_bar(x, fingers, y, True)
        gate_bar(x, fingers, y, False)
        gate_strap(x, fingers, y)
    first = span(120)
    row_end = load + span(40)

    # src: sources of M1 down to a Metal2-Metal5 bus
    strips(0.0, 120, 0.0, 0, -1.35)
    sheet.via(cell, "Metal2", "Metal5", -0.5, -4.05, first + 0.5, -1.35)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        sheet.box(cell, metal, first / 2 - 3.0, -6.0, first / 2 + 3.0, -4.05)
    sheet.label(cell, "Metal2", first / 2, -5.5, "src")

    # mid: M1 drains up, M2 and M2s sources down, to one Metal2 bar
    strips(0.0, 120, 0.0, 1, 5.05)
    strips(steer, 100, cascode, 0, 5.65)
    strips(load, 40, cascode, 0, 5.65)
    sheet.box(cell, "Metal2", 0.0, 5.05, row_end, 5.65)

    # out: M2 drains up to a Metal2 bus and out at the top edge
    # The macro's rf_out strap lands along the whole bus, which is 2 um
    # tall for the stage's 5.5 mA.
    middle = load + span(40) / 2
    strips(load, 40, cascode, 1, cascode + 5.05)
    sheet.box(cell, "Metal2", load, cascode + 5.05, row_end, cascode + 7.05)
    sheet.box(cell, "Metal2", middle - 1.0, cascode + 7.05, middle + 1.0, cascode + 7.8)
    sheet.label(cell, "Metal2", middle, cascode + 7.5, "out")

    # M2s drains up to their own Metal2 bus, taken to vdd_lna below
    # In low gain M2s carries up to 4.4 mA (ff, cold), so the bus is 2.5 um
    # tall and the drop to the vdd_lna port 3 um wide, under 2 mA/um.
    strips(steer, 100, cascode, 1, cascode + 5.05)
    sheet.box(cell, "Metal2", steer, cascode + 5.05, steer + span(100), cascode + 7.55)

    # g1 leaves at the left edge and vcasc at the right, so the cascode
    # straps lie between the input gate and the output bus; vsteer leaves
    # at the left edge above g1
    sheet.box(cell, "Metal3", -3.5, 0.5, -1.2, 3.5)
    sheet.label(cell, "Metal3", -3.2, 2.0, "g1")
    sheet.box(cell, "Metal3", row_end + 1.2, cascode + 0.5, row_end + 4.0, cascode + 3.5)
    sheet.label(cell, "Metal3", row_end + 3.7, cascode + 2.0, "vcasc")
    sheet.box(cell, "Metal3", steer - 4.0, cascode + 0.5, steer - 1.2, cascode + 3.5)
    sheet.label(cell, "Metal3", steer - 3.7, cascode + 2.0, "vsteer")

    # substrate ring
    left, right, bottom, top = -3.0, row_end + 3.5, -5.65, cascode + 7.45
    sheet.tie(cell, "ptap", left, bottom, right, bottom + 1.0)
    sheet.tie(cell, "ptap", left, top - 1.0, right, top)
    for x in (left, right - 1.0):
        sheet.box(cell, "Activ", x, bottom, x + 1.0, top)
        sheet.box(cell, "pSD", x - 0.03, bottom - 0.03, x + 1.03, top + 0.03)
        sheet.box(cell, "Metal1", x + 0.02, bottom + 0.02, x + 0.98, top - 0.02)
        sheet.cuts(cell, "Cont", x + 0.07, bottom + 1.2, x + 0.93, top - 1.2)
    sheet.label(cell, "Metal1", left + 0.5, 2.0, "vss")

    # coupling capacitor left of the ring
    # g1 drops from Metal3 to the bottom plate's tab, rf_in stays on the
    # top plate, which sees almost no substrate
    coupling_w, coupling_l = 36.5, 36.5     # Cdc, as in ip/lna_core.spice
    plate = -5.0 - coupling_w
    sheet.device(cell, "cmim", {"w": f"{coupling_w}u", "l": f"{coupling_l}u"}, plate, 2.0 - coupling_l / 2)
    sheet.box(cell, "Metal3", -5.6, 0.5, -3.5, 3.5)
    sheet.via(cell, "Metal3", "Metal5", -5.6, 0.5, -4.2, 3.5)
    sheet.label(cell, "TopMetal1", plate + coupling_w / 2, 2.0, "rf_in")

    # load resistor above the out bus, vdd_lna at its far end
    load_w, load_l = 20.0, 6.0              # Rload, as in ip/lna_core.spice
    load_x, load_y = middle - load_w / 2, cascode + 9.5
    sheet.device(cell, "rppd", {"w": f"{load_w}u", "l": f"{load_l}u", "b": 0}, load_x, load_y)
    sheet.via(cell, "Metal1", "Metal2", load_x + 0.02, load_y - 0.43, load_x + load_w - 0.02, load_y - 0.03)
    sheet.box(cell, "Metal2", middle - 1.0, cascode + 7.8, middle + 1.0, load_y - 0.03)
    top = load_y + load_l
    sheet.via(cell, "Metal1", "Metal2", load_x + 0.02, top + 0.03, load_x + load_w - 0.02, top + 0.43)

    # vdd_lna port over the drop to the M2s drain bus, left of the out
    # column by more than 10 um, and the load resistor's top on a thin line
    drop = steer + span(100) - 3.0
    sheet.box(cell, "Metal2", drop, top + 0.03, load_x + 0.02, top + 0.43)
    sheet.box(cell, "Metal2", drop, cascode + 7.55, drop + 3.0, top + 2.0)
    sheet.label(cell, "Metal2", drop + 1.5, top + 1.5, "vdd_lna")


# ---------------------------------------------------------------- bias_replica
@block("bias_replica")
def draw_bias_replica(sheet, cell):
    width = 4.36                        # M3
    cascode_w = 1.45                    # M4, top aligned with M3

    # replica stack, fingers upright as in the core
    sheet.device(cell, "nmos", {"w": f"{width}u", "l": "0.13u", "ng": 1}, 0.0, 0.0)
    sheet.device(cell, "nmos", {"w": f"{cascode_w}u", "l": "0.13u", "ng": 1}, 1.6, width - cascode_w)

    # M3 gate down to the ibias bus, M4 gate up to vcasc
    sheet.box(cell, "GatPoly", 0.34, -0.70, 0.47, -0.18)
    sheet.box(cell, "GatPoly", 0.255, -0.70, 0.555, -0.40)
    sheet.cuts(cell, "Cont", 0.255, -0.70, 0.555, -0.40)
    sheet.box(cell, "GatPoly", 1.94, width + 0.18, 2.07, width + 1.00)
    sheet.box(cell, "GatPoly", 1.855, width + 0.70, 2.155, width + 1.00)
    sheet.cuts(cell, "Cont", 1.855, width + 0.70, 2.155, width + 1.00)
    sheet.box(cell, "Metal1", 1.80, width + 0.66, 2.21, width + 1.04)
    sheet.label(cell, "Metal1", 2.0, width + 0.85, "vcasc")

    # ibias: M3 gate, M4 drain and the filter resistor
    sheet.box(cell, "Metal1", 0.22, -0.75, 3.98, -0.39)
    sheet.box(cell, "Metal1", 2.18, -0.75, 2.34, width - cascode_w)
    sheet.label(cell, "Metal1", 1.2, -0.57, "ibias")

    # nd: M3 drain to M4 source
    sheet.box(cell, "Metal1", 0.58, width + 0.19, 1.83, width + 0.45)
    sheet.box(cell, "Metal1", 0.58, width, 0.74, width + 0.45)
    sheet.box(cell, "Metal1", 1.67, width, 1.83, width + 0.45)

    # filter resistor and gate feed, end to end at nf
    r1_length, r2_length = 3.7, 11.0
    sheet.device(cell, "rhigh", {"w": "0.5u", "l": f"{r1_length}u", "b": 0}, 3.5, 0.0)
    r2_base = r1_length + 0.56
    r2_top = r2_base + r2_length
    sheet.device(cell, "rhigh", {"w": "0.5u", "l": f"{r2_length}u", "b": 0}, 5.0, r2_base)
    sheet.label(cell, "Metal1", 5.25, r2_top + 0.28, "g1")

    # nf up to the filter capacitor's top plate
    sheet.box(cell, "Metal1", 3.52, r1_length + 0.15, 6.2, r1_length + 0.41)
    sheet.via(cell, "Metal1", "TopMetal1", 6.2, 2.6, 7.9, 4.3)
    sheet.device(cell, "cmim", {"w": "46u", "l": "46u"}, 9.6, 0.0)
    sheet.box(cell, "TopMetal1", 6.2, 2.6, 10.0, 4.3)

    # fast-start switches above the feed, one well tied to ibias
    # sources on the middle strips down to an ibias line on Metal1, drains
    # on the outer strips to a Metal2 bar each: xs2 to g1, xs1 to nf
    base = r2_top + 3.1
    switches = {"g1": 3.2, "nf": 6.2}
    for x in switches.values():
        sheet.device(cell, "pmos", {"w": "8u", "l": "0.13u", "ng": 2}, x, base)
        for k in (0, 2):
            strip = x + 0.15 + k * 0.51
            sheet.via(cell, "Metal1", "Metal2", strip - 0.105, base, strip + 0.105, base + 1.6)
            sheet.box(cell, "Metal2", strip - 0.105, base - 1.2, strip + 0.105, base)
        sheet.box(cell, "Metal1", x + 0.58, base - 2.2, x + 0.74, base)
    sheet.tie(cell, "ntap", 1.4, base, 2.4, base + 4.0)
    sheet.box(cell, "Metal1", 1.42, base - 2.2, 2.38, base + 0.5)
    sheet.box(cell, "Metal1", 1.42, base - 2.2, switches["nf"] + 0.74, base - 1.8)
    sheet.box(cell, "NWell", 1.0, base - 0.5, 8.1, base + 4.5)

    # ibias up from the bottom line on Metal2
    sheet.via(cell, "Metal1", "Metal2", 2.6, -0.75, 3.0, -0.39)
    sheet.box(cell, "Metal2", 2.6, -0.75, 3.0, base - 1.8)
    sheet.via(cell, "Metal1", "Metal2", 2.6, base - 2.2, 3.0, base - 1.8)

    # drain bars, g1 down to the top end of the gate feed and nf down to
    # the capacitor's via stack
    x = switches["g1"]
    sheet.box(cell, "Metal2", x + 0.045, base - 1.2, 5.45, base - 0.8)
    sheet.box(cell, "Metal2", 5.05, r2_top + 0.15, 5.45, base - 0.8)
    sheet.via(cell, "Metal1", "Metal2", 5.05, r2_top + 0.15, 5.45, r2_top + 0.41)
    x = switches["nf"]
    sheet.box(cell, "Metal2", x + 0.045, base - 1.2, x + 1.275, base - 0.8)
    sheet.box(cell, "Metal2", 7.0, 2.6, 7.4, base - 0.8)

    # fast_b: one poly bar over both pairs of finger ends
    top = base + 4.0
    sheet.box(cell, "GatPoly", switches["g1"] + 0.34, top + 0.18, switches["nf"] + 0.98, top + 0.80)
    sheet.cuts(cell, "Cont", switches["g1"] + 0.41, top + 0.29, switches["nf"] + 0.91, top + 0.68)
    sheet.box(cell, "Metal1", switches["g1"] + 0.30, top + 0.22, switches["nf"] + 1.02, top + 0.75)
    sheet.label(cell, "Metal1", 5.2, top + 0.48, "fast_b")

    # vss: substrate tie, M3 source and the bottom plate
    sheet.tie(cell, "ptap", -1.6, -1.6, -0.6, 16.0)
    sheet.box(cell, "Metal1", -0.7, 2.0, 0.23, 2.3)
    sheet.box(cell, "Metal1", -1.6, -1.6, 10.6, -1.1)
    sheet.via(cell, "Metal1", "Metal5", 9.0, -1.6, 10.6, 10.0)
    sheet.label(cell, "Metal1", -1.1, 8.0, "vss")


# ---------------------------------------------------------------- rows of small devices
class Rows:
    """Rows of small devices that end at one x, each row with its Metal2
    buses below (strips, then the tap) and above (gates). The buses run
    right to one Metal3 trunk per net, and MIMs come in on Metal4.
    Used by the comparator and mode_control."""

    STUB = 0.28

    def __init__(self, sheet, cell, nets, bus=0.6, space=0.6, trunk=0.8, trunk_pitch=1.6, row_end=-2.0):
        self.sheet, self.cell = sheet, cell
        self.bus, self.space, self.trunk, self.row_end = bus, space, trunk, row_end
        self.trunk_x = {net: 3.0 + trunk / 2 + i * trunk_pitch for i, net in enumerate(nets)}
        self.crossings = []

    def fingers(self, kind, finger, length, gates, strips):
        """A kit MOS with one contacted gate pad per finger; pins for the
        stubs are returned and the PCell is placed later by row(). A strip
        named None is a diffusion shared by two fingers in series and gets
        no stub."""
        sheet, cell = self.sheet, self.cell

        def place(x, y):
            sheet.device(cell, kind, {"w": f"{finger * len(gates):.2f}u", "l": f"{length}u",
                                      "ng": len(gates)}, x, y)
            pitch = length + 0.38
            top = y + finger
            below = [(x + 0.15 + i * pitch, y + 0.1, net) for i, net in enumerate(strips) if net is not None]
            above = []
            for i, net in enumerate(gates):
                gate_left, gate_right = x + 0.34 + i * pitch, x + 0.34 + i * pitch + length
                centre = (gate_left + gate_right) / 2
                if length < 0.3:
                    gate_left, gate_right = centre - 0.15, centre + 0.15
                sheet.box(cell, "GatPoly", gate_left, top + 0.18, gate_right, top + 0.48)
                sheet.cuts(cell, "Cont", gate_left + 0.07, top + 0.25, gate_right - 0.07, top + 0.41)
                sheet.box(cell, "Metal1", gate_left, top + 0.2, gate_right, top + 0.46)
                if net is None:
                    strip = x + 0.07 + (0 if i == 0 else i + 1) * pitch
                    sheet.box(cell, "Metal1", strip, top - 0.1, strip + 0.16, top + 0.46)
                    sheet.box(cell, "Metal1", min(strip, gate_left), top + 0.2,
                              max(strip + 0.16, gate_right), top + 0.46)
                else:
                    above.append((centre, top + 0.33, net))
            return below, above, top + 0.46
        return place, len(gates) * (length + 0.38) + 0.3

    def resistor(self, length, nets):
        sheet, cell = self.sheet, self.cell

        def place(x, y):
            sheet.device(cell, "rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0},
                         x + 0.41, y + 0.48, rotation=3)
            ends = [x + 0.13, x + length + 0.69]
            return [(end, y + 0.3, net) for end, net in zip(ends, nets)], [], y + 0.5
        return place, length + 0.82

    def row(self, y, parts, below_nets, above_nets, tap, bulk):
        """Places the parts left of the trunks from y upwards, with the
        buses in the order given; returns the top of the row."""
        sheet, cell, stub = self.sheet, self.cell, self.STUB
        pitch = self.bus + self.space
        below_nets = below_nets + [bulk]
        base = y + 0.8 + 1.0 + (len(below_nets) - 1) * pitch
        x = self.row_end - sum(width for _, width in parts) - 2.0 * (len(parts) - 1)
        start = x
        pins_below, pins_above, pad_top = [], [], base
        for place, width in parts:
            below, above, top = place(x, base)
            pins_below += below
            pins_above += above
            pad_top = max(pad_top, top)
            x += width + 2.0

        # tap under the strip buses
        tap_top = base - 0.8 - (len(below_nets) - 1) * pitch
        sheet.tie(cell, tap, start, tap_top - 1.0, x - 2.0, tap_top)
        sheet.via(cell, "Metal1", "Metal2", start + 0.02, tap_top - 0.98, x - 2.02, tap_top - 0.02)
        levels = {bulk: (tap_top - 0.98, tap_top - 0.02)}
        for i, net in enumerate(below_nets[:-1]):
            levels[net] = (base - 0.8 - self.bus - i * pitch, base - 0.8 - i * pitch)
        for centre, y_pin, net in pins_below:
            low, high = levels[net]
            sheet.box(cell, "Metal1", centre - stub / 2, low, centre + stub / 2, y_pin)
            if net != bulk:
                sheet.via(cell, "Metal1", "Metal2", centre - stub / 2, low, centre + stub / 2, high)
        for net, (low, high) in levels.items():
            west = min([centre for centre, _, name in pins_below if name == net] + [start])
            sheet.box(cell, "Metal2", west - stub / 2, low, self.trunk_x[net] + self.trunk / 2, high)
            self.crossings.append((net, "Metal2", low, high))

        # gate buses
        top = pad_top
        for i, net in enumerate(above_nets):
            low, high = pad_top + 0.6 + i * pitch, pad_top + 0.6 + self.bus + i * pitch
            west = min(centre for centre, _, name in pins_above if name == net)
            sheet.box(cell, "Metal2", west - stub / 2, low, self.trunk_x[net] + self.trunk / 2, high)
            self.crossings.append((net, "Metal2", low, high))
            for centre, y_pin, name in pins_above:
                if name == net:
                    sheet.box(cell, "Metal1", centre - stub / 2, y_pin, centre + stub / 2, high)
                    sheet.via(cell, "Metal1", "Metal2", centre - stub / 2, low, centre + stub / 2, high)
            top = high
        if tap == "ntap":
            sheet.box(cell, "NWell", start - 1.0, y, self.row_end + 1.0, top + 1.0)
        return top

    def capacitor(self, side, top_net, bottom_net, x, y):
        """A MIM with both plates brought out at its right edge near the
        bottom, on Metal4 buses that run right to the trunks; returns the
        x where the next one may start."""
        sheet, cell = self.sheet, self.cell
        sheet.device(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        east = x + side
        sheet.via(cell, "Metal4", "Metal5", east - 1.4, y, east + 0.6, y + 1.0)
        sheet.box(cell, "TopMetal1", east - 2.0, y + 2.0, east + 4.6, y + 4.0)
        sheet.via(cell, "Metal4", "TopMetal1", east + 2.0, y + 2.0, east + 4.6, y + 4.0)
        for net, low, west in [(bottom_net, y, east - 1.4), (top_net, y + 2.5, east + 2.0)]:
            sheet.box(cell, "Metal4", west, low, self.trunk_x[net] + self.trunk / 2, low + 1.0)
            self.crossings.append((net, "Metal4", low, low + 1.0))
        return east + 6.1

    def trunks(self, ports):
        """Every net's Metal3 trunk over the span of its buses, with a via
        at each; ports labelled on their trunks."""
        sheet, cell, half = self.sheet, self.cell, self.trunk / 2
        for net, x in self.trunk_x.items():
            levels = [(low, high, metal) for name, metal, low, high in self.crossings if name == net]
            bottom, top = min(level[0] for level in levels), max(level[1] for level in levels)
            sheet.box(cell, "Metal3", x - half, bottom, x + half, top)
            for low, high, metal in levels:
                lower, upper = ("Metal2", "Metal3") if metal == "Metal2" else ("Metal3", "Metal4")
                sheet.via(cell, lower, upper, x - half, low, x + half, high)
            if net in ports:
                sheet.label(cell, "Metal3", x, (bottom + top) / 2, net)


# ---------------------------------------------------------------- comparator
@block("comparator")
def draw_comparator(sheet, cell):
    # Every device sits in one stack of rows that ends at x = -2. The MIMs
    # fill the corner left of the small rows.
    # stage2 and cmp each run between nets that are static in the test, so
    # no wiring couples stage2 to its own input or to the inverter's output
    NETS = ["vss", "vdd", "pbias", "tail", "diode", "stage1", "inp", "inn",
            "en_b", "stage2", "en_d", "cmp", "bias_on", "bias_low"]
    PORTS = ["inp", "inn", "cmp", "bias_on", "vdd", "vss"]
    rows = Rows(sheet, cell, NETS)
    fingers, resistor, row = rows.fingers, rows.resistor, rows.row

    def paired(pairs, source, series=False):
        """Strips and gates of a row of finger pairs that share a drain, with
        a dummy at each end whose gate, source and drain are all the source.
        In series, each finger is two gates with a middle strip named after
        the drain."""
        strips, gates = [source, source], [None]
        for gate, drain in pairs:
            if series:
                strips += [f"{drain}_mid", drain, f"{drain}_mid", source]
                gates += [gate] * 4
            else:
                strips += [drain, source]
                gates += [gate, gate]
        return strips + [source], gates + [None]

    # middle strips of the series devices
    # Each middle strip is stacked up to Metal3 just above the row's strip
    # buses, at one of two heights, and a Metal3 strap per net and row joins
    # them. The mirror's straps meet on a trunk per net, diode_mid east of
    # the rows and stage1_mid west of them, so neither crosses the other's
    # trunk and the port trunks keep their places.
    straps = {}

    def strapped(part, levels):
        place, width = part

        def placed(x, y):
            below, above, top = place(x, y)
            kept = []
            for centre, y_pin, net in below:
                if net not in levels:
                    kept.append((centre, y_pin, net))
                    continue
                left, right = centre - rows.STUB / 2, centre + rows.STUB / 2
                if levels[net] == 0:
                    sheet.via(cell, "Metal1", "Metal3", left, y - 0.55, right, y + 0.1)
                    low = y - 0.55
                else:
                    sheet.via(cell, "Metal1", "Metal2", left, y - 0.55, right, y + 0.1)
                    sheet.box(cell, "Metal2", left, y - 0.55, right, y + 1.3)
                    sheet.via(cell, "Metal2", "Metal3", left, y + 0.7, right, y + 1.3)
                    low = y + 0.7
                straps.setdefault((net, low), []).append(centre)
            return kept, above, top
        return placed, width

    def strap_trunks(trunk_x):
        for (net, low), centres in straps.items():
            ends = centres + ([trunk_x[net]] if net in trunk_x else [])
            sheet.box(cell, "Metal3", min(ends) - 0.3, low, max(ends) + 0.3, low + 0.6)
        for net, x in trunk_x.items():
            lows = [low for name, low in straps if name == net]
            sheet.box(cell, "Metal3", x - 0.3, min(lows), x + 0.3, max(lows) + 0.6)

    # resistors and the NMOS at the bottom
    y = 0.0
    y = row(y, [resistor(65.5, ["stage1", "diode"])], ["stage1", "diode"], [], "ptap", "vss") + 2.0
    y = row(y, [resistor(73.5, ["pbias", "bias_low"])], ["pbias", "bias_low"], [], "ptap", "vss") + 2.0

    # mirror, ABBA in one row and BAAB in the next
    mirror_d, mirror_o = ("diode", "diode"), ("diode", "stage1")
    for index in range(8):
        order = [mirror_d, mirror_o, mirror_o, mirror_d]
        strips, gates = paired(order if index % 2 == 0 else order[::-1], "vss", series=True)
        part = strapped(fingers("nmos", 0.5, 6.25, gates, strips), {"diode_mid": 0, "stage1_mid": 1})
        y = row(y, [part], ["diode", "stage1"], ["diode"], "ptap", "vss") + 1.0
    y_mirror, mirror_start = y, rows.row_end - part[1]

    # gain stage, enable and output inverter
    gain = ["vss", "stage2_mid", "stage2", "stage2_mid"] * 2 + ["vss"]
    y = row(y, [strapped(fingers("nmos", 0.5, 6.25, ["stage1"] * 8, gain), {"stage2_mid": 0}),
                fingers("nmos", 0.3, 0.13, ["stage2"], ["vss", "cmp"]),
                fingers("nmos", 1.0, 0.13, ["bias_on"], ["vss", "en_b"]),
                fingers("nmos", 2.0, 0.13, ["en_b"], ["vss", "en_d"]),
                fingers("nmos", 2.0, 0.13, ["bias_on"], ["vss", "bias_low"])],
            ["stage2", "en_b", "cmp", "en_d", "bias_low"], ["stage1", "bias_on", "stage2", "en_b"],
            "ptap", "vss") + 3.0
    y = row(y, [fingers("pmos", 0.5, 7.8, ["pbias"] * 4, ["vdd", "stage2"] * 2 + ["vdd"]),
                fingers("pmos", 1.0, 0.13, ["bias_on"], ["vdd", "stage2"]),
                fingers("pmos", 0.6, 0.13, ["stage2"], ["vdd", "cmp"]),
                fingers("pmos", 2.0, 0.13, ["bias_on"], ["vdd", "en_b"]),
                fingers("pmos", 4.0, 0.13, ["en_b"], ["vdd", "en_d"]),
                fingers("pmos", 1.0, 0.13, ["bias_on"], ["vdd", "pbias"])],
            ["stage2", "en_b", "cmp", "en_d", "pbias"], ["pbias", "bias_on", "stage2", "en_b"],
            "ntap", "vdd") + 1.0

    # input pair, ABBA over twenty drain pairs
    pair_p, pair_n = ("inp", "diode"), ("inn", "stage1")
    strips, gates = paired([pair_p, pair_n, pair_n, pair_p] * 5, "tail")
    y = row(y, [fingers("pmos", 10.0, 1.0, gates, strips)],
            ["diode", "stage1", "tail"], ["inp", "inn"], "ntap", "vdd") + 3.0

    # tail units with the bias diode in the middle of every row
    unit, diode = ("pbias", "tail"), ("pbias", "pbias")
    for index in range(8):
        strips, gates = paired([unit, unit, diode, unit, unit], "vdd")
        y = row(y, [fingers("pmos", 0.5, 8.0, gates, strips)],
                ["tail", "pbias"], ["pbias"], "ntap", "vdd") + 1.0

    # capacitors left of the small rows
    # Each one sits 5.5 um higher than the one to its left, so the buses of
    # every MIM pass under the next ones' plates and clear their vias.
    x_cap, y_cap = -130.0, y_mirror + 0.6
    for side, top_net, bottom_net in [(31.0, "en_b", "pbias"), (22.5, "en_d", "diode"),
                                      (5.85, "stage1", "inp"), (5.85, "diode", "inn")]:
        x_cap = rows.capacitor(side, top_net, bottom_net, x_cap, y_cap)
        y_cap += 5.5

    rows.trunks(PORTS)
    strap_trunks({"diode_mid": rows.row_end + 2.5, "stage1_mid": mirror_start - 1.5})


# ---------------------------------------------------------------- detector_pair
@block("detector_pair")
def draw_detector_pair(sheet, cell):
    def box(layer, x1, y1, x2, y2):
        sheet.box(cell, layer, x1, y1, x2, y2)

    def via(lower, upper, x1, y1, x2, y2):
        sheet.via(cell, lower, upper, x1, y1, x2, y2)

    def strap(x, y1, y2):
        box("Metal1", x - 0.13, y1, x + 0.13, y2)

    def drop(x, y, upper="Metal2", lower="Metal1"):
        via(lower, upper, x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    def gate_bar(x1, x2, y, pads, upper="Metal2"):
        """Poly bar over gate ends at y, a contacted pad over each gate."""
        box("GatPoly", x1, y, x2, y + 0.4)
        for left, right in pads:
            sheet.cuts(cell, "Cont", left + 0.05, y + 0.07, right - 0.05, y + 0.33)
            if upper:
                via("Metal1", upper, left, y, right, y + 0.4)
            else:
                box("Metal1", left, y, right, y + 0.4)

    # detector row
    # Four 300/2 um devices, 12 fingers each, in twelve 4-finger islands. An
    # island holds two devices with one drain net (A, D on det_p; B, C on
    # det_n), so neighbours share diffusion only across a drain. The island
    # sequence and its mirror image put every device's centroid mid-row.
    pitch, island = 2.38, 10.82
    order = ["AD", "BC", "CB", "DA"] * 3
    drain = {"A": "det_p", "D": "det_p", "B": "det_n", "C": "det_n"}
    bus = {"B": -0.78, "A": -1.58, "C": -2.38, "D": -3.18}
    rail = {"det_p": 26.18, "det_n": 26.98}
    sources = {name: [] for name in bus}
    for index, pair in enumerate(order):
        x0 = index * island
        sheet.device(cell, "pmos", {"w": "100u", "l": "2u", "ng": 4}, x0, 0)
        for k in range(5):
            x = x0 + 0.15 + k * pitch
            if k % 2 == 0:
                y = rail[drain[pair[0]]]
                strap(x, 24.9, y + 0.2)
                drop(x, y)
            else:
                name = pair[k // 2]
                strap(x, bus[name] - 0.2, 0.1)
                drop(x, bus[name])
                sources[name].append(x)
        gates = [(x0 + 0.59 + g * pitch, x0 + 2.09 + g * pitch) for g in range(4)]
        gate_bar(x0 + 0.34, x0 + 9.48, 25.18, gates)
    # vss lines on both sides of the drain rails keep det_p and det_n alike
    box("Metal2", -0.75, 25.18, 129.59, 25.58)
    box("Metal2", -0.75, 27.58, 129.59, 27.98)
    sheet.label(cell, "Metal2", 64.42, 25.38, "vss")
    for name, y in rail.items():
        box("Metal2", -0.2, y - 0.2, 129.04, y + 0.2)
        sheet.label(cell, "Metal2", 64.42, y, name)

    # source buses; the two RF buses are mirror images in length
    reach = {"A": (-11.5, None), "C": (None, 140.34)}
    for name, y in bus.items():
        left, right = reach.get(name, (None, None))
        left = min(sources[name]) - 0.13 if left is None else left
        right = max(sources[name]) + 0.13 if right is None else right
        box("Metal2", left, y - 0.2, right, y + 0.2)

    # dummies and well ties at both ends, all on vdd
    for xd, xt, x1, x2 in [(-6.06, -8.06, -8.04, -1.02), (129.84, 135.9, 129.86, 136.88)]:
        sheet.device(cell, "pmos", {"w": "50u", "l": "2u", "ng": 2}, xd, 0)
        gate_bar(xd + 0.34, xd + 4.72, 25.18,
                 [(xd + 0.59 + g * pitch, xd + 2.09 + g * pitch) for g in range(2)], None)
        for k in range(3):
            strap(xd + 0.15 + k * pitch, 24.9, 25.3)
        sheet.tie(cell, "ntap", xt, 0, xt + 1, 25)
        box("Metal1", xt + 0.02, 24.9, xt + 0.98, 25.3)
        box("Metal1", x1, 25.18, x2, 25.78)
        box("Metal1", xt + 0.02, -4.12, xt + 0.98, 0.1)
        box("Metal1", xt + 0.02, 25.7, xt + 0.98, 27.72)

    # well ties along both long sides keep every finger within 20 um (LU.a)
    sheet.tie(cell, "ntap", -8.06, -4.9, 136.9, -4.1)
    sheet.tie(cell, "ntap", -8.06, 27.7, 136.9, 28.5)
    box("NWell", -8.6, -5.14, 137.44, 28.74)

    # coupling caps
    # out_in and ref_in stay on the top plates, so they see almost no
    # substrate; the bottom plates take the RF buses
    for x, name, tap in [(-47.0, "out_in", -11.5), (139.34, "ref_in", 138.74)]:
        sheet.device(cell, "cmim", {"w": "36.5u", "l": "36.5u"}, x, -5.75)
        sheet.label(cell, "TopMetal1", x + 18.25, 12.5, name)
        via("Metal2", "Metal5", tap, bus["A"] - 0.2 if x < 0 else bus["C"] - 0.2,
            tap + 1.6, bus["A"] + 0.2 if x < 0 else bus["C"] + 0.2)

    # loads
    # det end faces the rails, vss ends meet at a substrate tie between them
    xc = 64.42
    load = {"w": "2u", "l": "32.65u", "b": 7, "ps": "0.8u"}
    sheet.device(cell, "rppd", load, xc - 23.1, 32.0)
    sheet.device(cell, "rppd", load, xc + 23.1, 32.0, rotation=2, mirror=True)
    sheet.tie(cell, "ptap", xc - 0.5, 30.5, xc + 0.5, 64.0)
    for side, name in [(-1, "det_p"), (1, "det_n")]:
        end = xc + side * 22.1
        via("Metal1", "Metal3", end - 0.98, 31.57, end + 0.98, 31.87)
        box("Metal3", end - 0.5, rail[name] - 0.2, end + 0.5, 31.87)
        via("Metal2", "Metal3", end - 0.5, rail[name] - 0.2, end + 0.5, rail[name] + 0.2)
        box("Metal1", xc + side * 3.48, 31.57, xc, 31.87)
    via("Metal1", "Metal3", xc - 0.48, 30.6, xc + 0.48, 31.4)
    box("Metal3", xc - 0.48, 25.18, xc + 0.48, 31.4)
    via("Metal2", "Metal3", xc - 0.48, 25.18, xc + 0.48, 25.58)

    # tails
    # mirror legs o1 r1 r2 o2 in common centroid, the diode at the left end
    line = {"tail_out": -22.8, "tail_ref": -23.6, "vdd": -24.4}
    legs = ["pbias", "tail_out", "tail_ref", "tail_ref", "tail_out"]
    for j, net in enumerate(legs):
        x0 = 56.72 + j * 9.68
        sheet.device(cell, "pmos", {"w": "8u", "l": "8u", "ng": 1}, x0, -21.0)
        gate_bar(x0 + 0.34, x0 + 8.34, -12.82, [(x0 + 1.0, x0 + 7.68)])
        strap(x0 + 0.15, line["vdd"] - 0.2, -11.5)
        drop(x0 + 0.15, line["vdd"])
        if net == "pbias":
            strap(x0 + 8.53, -13.1, -12.42)
            box("Metal1", x0 + 7.68, -12.82, x0 + 8.66, -12.42)
        else:
            strap(x0 + 8.53, line[net] - 0.2, -20.9)
            drop(x0 + 8.53, line[net])
    sheet.tie(cell, "ntap", 56.72, -11.6, 104.12, -10.8)
    box("NWell", 56.22, -21.5, 104.62, -10.5)

    # source resistors
    # pairs on each side of the tails, each bottom on its tail line
    resistors = {"A": 45.0, "B": 50.0, "D": 106.84, "C": 111.84}
    for name, x in resistors.items():
        sheet.device(cell, "rppd", {"w": "4u", "l": "15.2u", "b": 0}, x, -21.7)
        via("Metal1", "Metal3", x + 0.02, -6.37, x + 3.98, -6.07)
        box("Metal3", x + 1.5, bus[name] - 0.2, x + 2.5, -6.07)
        via("Metal2", "Metal3", x + 1.5, bus[name] - 0.2, x + 2.5, bus[name] + 0.2)
        y = line["tail_out" if name in "AB" else "tail_ref"]
        box("Metal1", x + 0.02, y - 0.2, x + 3.98, -21.83)
        via("Metal1", "Metal2", x + 0.02, y - 0.2, x + 3.98, y + 0.2)

    # kick resistors, one end on the tail line, the other down to the cap
    kick = {"w": "0.5u", "l": "8.825u", "b": 1, "ps": "0.8u"}
    for x, tail, rot in [(41.0, 41.25, False), (119.84, 119.59, True)]:
        sheet.device(cell, "rppd", kick, x, -21.7, rotation=2 if rot else 0, mirror=rot)
        y = line["tail_out" if not rot else "tail_ref"]
        box("Metal1", tail - 0.23, y - 0.2, tail + 0.23, -21.83)
        via("Metal1", "Metal2", tail - 0.23, y - 0.2, tail + 0.23, y + 0.2)
        end = tail + (1.3 if not rot else -1.3)
        via("Metal1", "Metal3", end - 0.23, -22.23, end + 0.23, -21.83)
        box("Metal3", end - 0.25, -29.4, end + 0.25, -21.83)
        via("Metal3", "Metal5", end - 0.5, -31.0, end + 0.5, -29.4)

    box("Metal2", 41.02, line["tail_out"] - 0.2, 104.12, line["tail_out"] + 0.2)
    box("Metal2", 84.48, line["tail_ref"] - 0.2, 120.07, line["tail_ref"] + 0.2)
    box("Metal2", -46.0, line["vdd"] - 0.2, 136.88, line["vdd"] + 0.2)
    sheet.label(cell, "Metal2", -20.0, line["vdd"], "vdd")
    box("Metal2", -36.47, -12.82, 103.12, -12.42)

    # row well ties to the vdd line
    for x in (-7.56, 136.4):
        via("Metal1", "Metal3", x - 0.48, 5.0, x + 0.48, 10.0)
        box("Metal3", x - 0.45, line["vdd"] - 0.2, x + 0.45, 5.0)
        via("Metal2", "Metal3", x - 0.45, line["vdd"] - 0.2, x + 0.45, line["vdd"] + 0.2)

    # substrate tie
    sheet.tie(cell, "ptap", -47.0, -26.0, 176.0, -25.0)
    for x in (-0.5, 129.34):
        via("Metal1", "Metal3", x - 0.25, -25.98, x + 0.25, -25.02)
        box("Metal3", x - 0.25, -25.02, x + 0.25, 27.98)
        via("Metal2", "Metal3", x - 0.25, 25.18, x + 0.25, 25.58)
        via("Metal2", "Metal3", x - 0.25, 27.58, x + 0.25, 27.98)

    # enable and bias switches
    # columns: inverter 1, bias pair (xbias_sw under xbias_off), inverter 2
    top, gap = -19.0, -18.0
    for x0, wn, wp in [(-40.0, 1, 2), (-37.0, 2, 1), (-34.0, 2, 4)]:
        sheet.device(cell, "nmos", {"w": f"{wn}u", "l": "0.13u", "ng": 1}, x0, top - wn)
        sheet.device(cell, "pmos", {"w": f"{wp}u", "l": "0.13u", "ng": 1}, x0, top + 2.0)
        box("GatPoly", x0 + 0.34, top, x0 + 0.47, top + 2.0)
        box("GatPoly", x0 - 0.2, gap - 0.2, x0 + 0.47, gap + 0.2)
        box("Cont", x0 - 0.12, gap - 0.08, x0 + 0.04, gap + 0.08)
        via("Metal1", "Metal2", x0 - 0.25, gap - 0.2, x0 + 0.30, gap + 0.2)
        strap(x0 + 0.15, -25.5, top - wn + 0.1)
        strap(x0 + 0.15, top + 2.0 + wp - 0.1, -11.5)
        if x0 != -37.0:
            strap(x0 + 0.66, top - 0.1, top + 2.1)
    strap(-36.34, -22.6, top - 0.1)
    via("Metal1", "Metal3", -36.47, -22.6, -36.21, -22.0)
    strap(-36.34, top + 2.9, -12.42)
    drop(-36.34, -12.62)
    sheet.tie(cell, "ntap", -46.0, -11.6, -32.9, -10.8)
    box("Metal1", -45.98, line["vdd"] - 0.2, -45.5, -11.0)
    via("Metal1", "Metal2", -45.98, line["vdd"] - 0.2, -45.5, line["vdd"] + 0.2)
    box("NWell", -46.3, -17.5, -32.5, -10.5)

    # bias_on between the first two gates, en_b from inverter 1 to inverter 2
    box("Metal2", -40.25, gap - 0.2, -36.70, gap + 0.2)
    sheet.label(cell, "Metal2", -38.5, gap, "bias_on")
    via("Metal1", "Metal2", -39.47, -17.55, -39.21, -17.15)
    box("Metal2", -39.47, -17.55, -30.0, -17.15)
    box("Metal2", -34.25, gap - 0.2, -33.70, -17.15)
    via("Metal2", "Metal3", -31.0, -17.55, -30.0, -17.15)
    box("Metal3", -31.0, -27.4, -30.0, -17.15)

    # en_d to the channel line under the substrate tie
    via("Metal1", "Metal2", -33.47, -18.9, -33.21, -18.5)
    box("Metal2", -33.47, -18.9, -28.75, -18.5)
    via("Metal2", "Metal3", -29.25, -18.9, -28.75, -18.5)
    box("Metal3", -29.25, -26.8, -28.75, -18.5)
    via("Metal2", "Metal3", -29.25, -26.8, -28.75, -26.4)
    box("Metal2", -29.25, -26.8, 141.34, -26.4)

    # bias_low over to the bias resistor
    box("Metal3", -36.47, -27.6, -36.21, -22.0)
    via("Metal2", "Metal3", -36.59, -27.6, -36.09, -27.2)
    box("Metal2", -36.59, -27.6, -6.92, -27.2)

    # caps under the tie
    # xbias_kick, xkick_out, xcq_out, xcq_ref, xkick_ref; each top plate is
    # taken up beside its bottom plate and stacked down to its net
    for x, size in [(-45.0, 34.0), (10.0, 35.0), (49.0, 18.0), (93.84, 18.0), (115.84, 35.0)]:
        sheet.device(cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, -30.0 - size)
    for x, lower in [(-31.5, "Metal3"), (20.0, "Metal2"), (51.0, "Metal3"), (107.84, "Metal3"),
                     (139.34, "Metal2")]:
        box("TopMetal1", x, -30.5, x + 2.0, -27.4)
        via(lower, "TopMetal1", x, -28.8, x + 2.0, -27.4)
        if lower == "Metal2":
            box("Metal2", x + 0.5, -28.8, x + 1.5, -26.4)
    box("Metal3", 51.5, -27.4, 52.5, bus["B"] - 0.2)
    box("Metal3", 108.34, -27.4, 109.34, bus["D"] - 0.2)

    # xbias_kick bottom plate and the bias resistor
    via("Metal3", "Metal5", -12.5, -31.0, -11.5, -29.4)
    box("Metal3", -12.5, -29.4, -11.5, -12.42)
    via("Metal2", "Metal3", -12.5, -12.82, -11.5, -12.42)
    sheet.device(cell, "rppd", {"w": "0.5u", "l": "33.18u", "b": 11, "ps": "0.8u"}, 7.4, -30.5, rotation=2)
    via("Metal1", "Metal3", 6.92, -30.37, 7.38, -29.97)
    box("Metal3", 6.9, -30.37, 7.4, -12.42)
    via("Metal2", "Metal3", 6.9, -12.82, 7.4, -12.42)
    via("Metal1", "Metal2", -7.38, -30.37, -6.92, -30.07)
    box("Metal2", -7.38, -30.37, -6.92, -27.2)

    # quiet-side switches beside their caps
    for x0, plate, flip in [(70.0, 66.0, False), (90.84, 93.24, True)]:
        sheet.device(cell, "nmos", {"w": "10u", "l": "0.13u", "ng": 2}, x0, -42.0,
                     rotation=2 if flip else 0, mirror=flip)
        left = x0 if not flip else x0 - 1.32
        gate_bar(left + 0.34, left + 0.98, -42.58, [(left + 0.30, left + 1.02)], "Metal3")
        box("Metal3", left + 0.41, -42.58, left + 0.91, -26.4)
        via("Metal2", "Metal3", left + 0.41, -26.8, left + 0.91, -26.4)
        for k in (0, 2):
            strap(left + 0.15 + k * 0.51, -37.1, -25.5)
        via("Metal1", "Metal5", plate, -40.0, plate + 1.6, -38.0)
        via("Metal1", "Metal2", left + 0.53, -39.2, left + 0.79, -38.8)
        box("Metal2", min(plate, left + 0.53), -39.2, max(plate + 1.6, left + 0.79), -38.8)


# ---------------------------------------------------------------- rail_filter
@block("rail_filter")
def draw_rail_filter(sheet, cell):
    side   = 70.66              # one MIM unit, 7.5 pF with its perimeter
    gap    = 3.0                # MIM to MIM, clears Metal5 and TopMetal1 space
    pitch  = side + gap
    base   = 18.0               # bottom of the lower MIM row
    bridge = 20.0

    # capacitor units, two rows of four
    for row in range(2):
        for column in range(4):
            sheet.device(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"},
                         column * pitch, base + row * pitch)

    # plate bridges across every gap, top plates on TopMetal1 and bottom
    # plates on Metal5 over the same spans
    for row in range(2):
        for column in range(3):
            x = column * pitch + side
            y = base + row * pitch + side / 2
            for metal in ("TopMetal1", "Metal5"):
                sheet.box(cell, metal, x - 1.0, y - bridge / 2, x + gap + 1.0, y + bridge / 2)
    for column in range(4):
        x = column * pitch + side / 2
        y = base + side
        for metal in ("TopMetal1", "Metal5"):
            sheet.box(cell, metal, x - bridge / 2, y - 1.0, x + bridge / 2, y + gap + 1.0)

    # series resistor, current across its 26 um width
    x0, y0 = 100.0, 6.5
    sheet.device(cell, "rppd", {"w": "26u", "l": "1u", "b": 0}, x0, y0)

    # vdd: lower terminal down to the edge
    sheet.box(cell, "Metal1", x0 + 0.02, 0.0, x0 + 25.98, y0 - 0.13)
    sheet.via(cell, "Metal1", "Metal5", x0 + 2.0, 0.0, x0 + 24.0, 5.0)
    sheet.label(cell, "Metal1", x0 + 13.0, 2.5, "vdd")

    # vdd_lna: upper terminal up to the top plates, and round the
    # resistor's end down to the edge
    sheet.box(cell, "Metal1", x0 + 0.02, y0 + 1.13, x0 + 33.0, y0 + 8.0)
    sheet.box(cell, "Metal1", x0 + 27.0, 0.0, x0 + 33.0, y0 + 8.0)
    sheet.via(cell, "Metal1", "TopMetal1", x0 + 2.0, y0 + 2.5, x0 + 24.0, y0 + 8.0)
    sheet.box(cell, "TopMetal1", x0 + 2.0, y0 + 2.5, x0 + 24.0, base + 10.0)
    sheet.via(cell, "Metal1", "Metal5", x0 + 27.0, 0.0, x0 + 33.0, 5.0)
    sheet.label(cell, "Metal1", x0 + 30.0, 2.5, "vdd_lna")

    # vss: substrate tie and bottom plates
    sheet.tie(cell, "ptap", 40.0, 0.5, 60.0, 1.5)
    sheet.box(cell, "Metal1", 40.0, 0.0, 60.0, 8.0)
    sheet.via(cell, "Metal1", "Metal5", 40.0, 2.5, 60.0, 8.0)
    sheet.box(cell, "Metal5", 40.0, 2.5, 60.0, base + 1.0)
    sheet.label(cell, "Metal1", 50.0, 4.0, "vss")


# ---------------------------------------------------------------- ref_attenuator
@block("ref_attenuator")
def draw_ref_attenuator(sheet, cell):
    side = 30.2                         # cap_cmim side, as in the schematic
    column = side + 2.55                # rhigh origin, right of the bottom plate
    base = 2.8                          # ref end of the rhigh

    # series capacitor
    # test_rf takes the bottom plate, so the plate's substrate capacitance
    # sits on the 50 ohm test pin rather than on the divider's output
    sheet.device(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, 0.0, 0.0)
    sheet.box(cell, "Metal5", -4.0, side / 2 - 3.0, 0.0, side / 2 + 3.0)
    sheet.label(cell, "Metal5", -3.5, side / 2, "test_rf")

    # ref: top plate out to the right edge and down to the rhigh
    sheet.box(cell, "TopMetal1", side - 1.0, 0.0, column + 2.85, 2.6)
    sheet.via(cell, "Metal1", "TopMetal1", column - 1.05, 0.0, column + 1.55, 2.6)
    sheet.label(cell, "TopMetal1", column + 2.35, 1.3, "ref")

    # DC return
    sheet.device(cell, "rhigh", {"w": "0.5u", "l": "80u", "b": 0}, column, base)
    sheet.box(cell, "Metal1", column + 0.02, 2.5, column + 0.48, base - 0.15)

    # vss: substrate tie above the far end
    tie = base + 81.4
    sheet.tie(cell, "ptap", column - 0.75, tie, column + 1.25, tie + 1.0)
    sheet.box(cell, "Metal1", column + 0.02, base + 80.15, column + 0.48, tie + 0.1)
    sheet.label(cell, "Metal1", column + 0.25, tie + 0.5, "vss")


# ---------------------------------------------------------------- tone_injector
@block("tone_injector")
def draw_tone_injector(sheet, cell):
    side   = 21.3                       # Cinj, as in ip/tone_injector.spice
    length = 80.0                       # DC return
    pitch  = 0.51
    base   = 5.7                        # switch active
    top    = base + 5.0                 # finger ends, gate bars above
    bus    = (top + 1.2, top + 3.2)     # inj on Metal2

    def strip(x, k):
        return x + 0.15 + k * pitch

    def gate_bar(x, fingers):
        """Poly bar over the finger ends with Metal1 run out 1.2 um to the
        left, where the returned box takes the strap up."""
        span = fingers * pitch + 0.30
        sheet.box(cell, "GatPoly", x + 0.34, top + 0.18, x + span - 0.34, top + 0.80)
        sheet.cuts(cell, "Cont", x + 0.41, top + 0.29, x + span - 0.41, top + 0.68)
        sheet.box(cell, "Metal1", x - 1.2, top + 0.22, x + span - 0.30, top + 0.75)
        return x - 1.2, top + 0.22, x - 0.5, top + 0.75

    def up_to_inj(x, k):
        sheet.via(cell, "Metal1", "Metal2", strip(x, k) - 0.105, base + 3.0, strip(x, k) + 0.105, base + 4.6)
        sheet.box(cell, "Metal2", strip(x, k) - 0.105, base + 3.0, strip(x, k) + 0.105, bus[0])

    def down(x, k, y):
        sheet.box(cell, "Metal1", strip(x, k) - 0.08, y, strip(x, k) + 0.08, base + 0.1)

    # DC return along the bottom edge, vss end left, inj end under Cinj
    ret_x, ret_y = 1.0, 0.68
    sheet.device(cell, "rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0}, ret_x, ret_y, rotation=3)

    # Cinj at the right edge, g1 on the top plate; its left edge stays where
    # the switches and the macro's straps expect it, so a larger Cinj grows
    # to the right and up
    cap_x, cap_y = ret_x + length + 1.0 - 20.0, 2.0
    plate = cap_x - 0.6
    edge_top = cap_y + side + 0.6
    edge_right = cap_x + side + 1.6
    middle = cap_y + side / 2
    sheet.device(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, cap_x, cap_y)
    sheet.box(cell, "TopMetal1", cap_x + side - 2.0, middle - 1.5, edge_right, middle + 1.5)
    sheet.label(cell, "TopMetal1", edge_right - 0.5, middle, "g1")

    # substrate tie, the vss rail
    sheet.tie(cell, "ptap", 0.0, 1.4, plate - 1.0, 2.2)
    sheet.box(cell, "Metal1", ret_x - 0.41, ret_y - 0.48, ret_x - 0.15, 1.5)
    sheet.label(cell, "Metal1", 0.5, 1.8, "vss")

    # termination, vss end down to the tie
    sheet.device(cell, "rppd", {"w": "10u", "l": "1.65u", "b": 0}, 1.0, 3.2)
    sheet.box(cell, "Metal1", 1.02, 2.18, 10.98, 3.07)

    # series switch
    # test_rf strips go down to their Metal1 line and inj strips up to the
    # Metal2 bus, so no wire of one net crosses a strip of the other
    series = 12.2
    sheet.device(cell, "nmos", {"w": "20u", "l": "0.13u", "ng": 4}, series, base)
    for k in (0, 2, 4):
        down(series, k, 4.98)
    for k in (1, 3):
        up_to_inj(series, k)
    sheet.box(cell, "Metal1", 0.0, 4.98, strip(series, 4) + 0.08, 5.38)
    sheet.label(cell, "Metal1", 0.5, 5.18, "test_rf")

    # shunt switch beside Cinj, vss strips down to the tie
    shunt = plate - 4.32
    sheet.device(cell, "nmos", {"w": "10u", "l": "0.13u", "ng": 2}, shunt, base)
    for k in (0, 2):
        down(shunt, k, 2.1)
    up_to_inj(shunt, 1)

    # fast-start hold left of the shunt switch, level with the gate bars
    # one finger has no room for a contact between its strips, so its poly
    # bar runs out to the left of the active
    hold = shunt - 5.7
    hold_y = top - 1.0
    sheet.device(cell, "nmos", {"w": "1u", "l": "0.13u", "ng": 1}, hold, hold_y)
    sheet.box(cell, "Metal1", strip(hold, 0) - 0.08, 2.1, strip(hold, 0) + 0.08, hold_y + 0.1)
    drain = strip(hold, 1)
    sheet.via(cell, "Metal1", "Metal2", drain - 0.105, hold_y + 0.1, drain + 0.105, top - 0.1)
    sheet.box(cell, "Metal2", drain - 0.105, hold_y + 0.1, drain + 0.105, bus[0])
    sheet.box(cell, "GatPoly", hold - 0.40, top + 0.18, hold + 0.47, top + 0.80)
    sheet.cuts(cell, "Cont", hold - 0.33, top + 0.29, hold + 0.40, top + 0.68)
    sheet.box(cell, "Metal1", hold - 1.2, top + 0.22, hold + 0.50, top + 0.75)

    # inj bus over the gate bars to the bottom plate, and the DC return's
    # inj end up into the plate from below
    sheet.box(cell, "Metal2", strip(series, 1) - 0.105, bus[0], plate, bus[1])
    sheet.via(cell, "Metal2", "Metal5", plate - 2.0, bus[0], plate, bus[1])
    sheet.box(cell, "Metal5", plate - 2.0, bus[0], plate + 0.3, bus[1])
    sheet.via(cell, "Metal1", "Metal5", ret_x + length + 0.15, ret_y - 0.48, ret_x + length + 1.55, cap_y - 0.3)

    # gates up to the top edge, shunt_on on Metal3 over the inj bus
    for x, fingers, name, metal in [(series, 4, "tone_on", "Metal2"), (shunt, 2, "shunt_on", "Metal3")]:
        x1, y1, x2, y2 = gate_bar(x, fingers)
        sheet.via(cell, "Metal1", metal, x1, y1, x2, y2)
        sheet.box(cell, metal, x1, y1, x2, edge_top)
        sheet.label(cell, metal, (x1 + x2) / 2, edge_top - 0.5, name)
    sheet.via(cell, "Metal1", "Metal3", hold - 1.2, top + 0.22, hold - 0.5, top + 0.75)
    sheet.box(cell, "Metal3", hold - 1.2, top + 0.22, hold - 0.5, edge_top)
    sheet.label(cell, "Metal3", hold - 0.85, edge_top - 0.5, "fast")


# ---------------------------------------------------------------- mode_control
@block("mode_control")
def draw_mode_control(sheet, cell):
    # One stack of rows as in the comparator, at a bus pitch of 0.8 um. Two
    # devices share a strip where the schematic joins them (a common source
    # or a series node), never more, so no finger is left without its own
    # device. The MIMs stand left of the rows.
    NETS = ["vss", "vdd", "vdd_lna", "vcasc", "vsteer", "ibias", "ibias_core", "enable", "gain_low",
            "test_en", "fast", "fast_b", "off", "on", "ten_b", "low_b", "dly", "dly_b", "dly_d"]
    PORTS = NETS[:12]
    rows = Rows(sheet, cell, NETS, bus=0.4, space=0.4, trunk=0.6, trunk_pitch=1.2)
    fingers = rows.fingers

    # timer resistor
    y = rows.row(0.0, [rows.resistor(44.0, ["on", "dly"])], ["on", "dly"], [], "ptap", "vss") + 2.0

    # NMOS: inverters, nor and nand halves, timer reset and the switches
    y = rows.row(y, [fingers("nmos", 0.5, 0.13, ["test_en", "fast"], ["ten_b", "vss", "fast_b"]),
                     fingers("nmos", 0.5, 0.13, ["enable", "test_en"], ["off", "vss", "off"]),
                     fingers("nmos", 0.5, 0.13, ["dly", "dly_b"], ["dly_b", "vss", "dly_d"]),
                     fingers("nmos", 0.5, 0.13, ["off", "dly_d"], ["fast", "vss", "fast"]),
                     fingers("nmos", 1.0, 0.13, ["off", "off"], ["on", "vss", "dly"]),
                     fingers("nmos", 1.0, 0.13, ["off", "off"], ["ibias_core", "vss", "vcasc"]),
                     fingers("nmos", 1.0, 0.13, ["gain_low", "ten_b", "low_b"], ["low_b", None, "vss", "vsteer"])],
                 ["ten_b", "fast_b", "off", "dly_b", "dly_d", "fast", "on", "dly", "ibias_core", "vcasc",
                  "low_b", "vsteer"],
                 ["test_en", "fast", "enable", "dly", "dly_b", "off", "dly_d", "gain_low", "ten_b", "low_b"],
                 "ptap", "vss") + 3.0

    # PMOS on the vdd well, the cascode feed and the steering inverter too
    y = rows.row(y, [fingers("pmos", 1.0, 0.13, ["test_en", "fast"], ["ten_b", "vdd", "fast_b"]),
                     fingers("pmos", 2.0, 0.13, ["test_en", "enable", "off"], ["off", None, "vdd", "on"]),
                     fingers("pmos", 2.0, 0.13, ["off", "dly_d"], ["vdd", None, "fast"]),
                     fingers("pmos", 1.0, 0.13, ["gain_low", "ten_b"], ["low_b", "vdd", "low_b"]),
                     fingers("pmos", 1.0, 0.13, ["dly", "dly_b"], ["dly_b", "vdd", "dly_d"]),
                     fingers("pmos", 4.0, 0.13, ["low_b"], ["vcasc", "vsteer"]),
                     fingers("pmos", 2.0, 0.5, ["off"], ["vdd_lna", "vcasc"])],
                 ["ten_b", "fast_b", "off", "on", "fast", "low_b", "dly_b", "dly_d", "vcasc", "vsteer",
                  "vdd_lna"],
                 ["test_en", "fast", "enable", "off", "dly_d", "gain_low", "ten_b", "dly", "dly_b", "low_b"],
                 "ntap", "vdd") + 3.0

    # reference switch in a well of its own, tied to the ibias pin
    rows.row(y, [fingers("pmos", 5.0, 0.13, ["off"] * 4, ["ibias_core", "ibias"] * 2 + ["ibias_core"])],
             ["ibias_core"], ["off"], "ntap", "ibias")

    # capacitors left of the rows
    # Each one sits 5.5 um higher than the one to its left, so the buses
    # pass under the next ones' plates; the last clears the resistor row.
    x_cap, y_cap = -182.2, -5.0
    for side, top_net in [(58.0, "vcasc"), (45.0, "vsteer"), (36.0, "dly")]:
        x_cap = rows.capacitor(side, top_net, "vss", x_cap, y_cap)
        y_cap += 5.5

    rows.trunks(PORTS)


# ---------------------------------------------------------------- rf_esd
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def kit_cell(sheet, name):
    """A fixed cell of the kit's device library, copied in once."""
    if sheet.layout.has_cell(name):
        return sheet.layout.cell(name)
    library = pya.Layout()
    library.read(str(KIT_CELLS))
    cell = sheet.layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


@block("rf_esd")
def draw_rf_esd(sheet, cell):
    # The pair stands side by side with the pad combs facing, so one Metal2
    # spine joins them; the supply straps cross the ends on Metal3.
    width  = 9.72               # kit cell, 37.05 um tall
    gap    = 3.0                # rings apart, pad spines overlap
    offset = width + gap        # diodevss origin
    top    = 37.05

    up = kit_cell(sheet, "diodevdd_2kv")
    down = kit_cell(sheet, "diodevss_2kv")
    cell.insert(pya.DCellInstArray(up.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(width, 0.0))))
    cell.insert(pya.DCellInstArray(down.cell_index(), pya.DTrans(offset, 0.0)))

    # pad: the two comb spines
    sheet.box(cell, "Metal2", width - 1.48, 7.76, offset + 1.52, 29.30)
    sheet.label(cell, "Metal2", offset - 1.5, 18.5, "pad")

    # vdd: diodevdd's comb and diodevss's well ring, across the top
    sheet.box(cell, "Metal3", -1.22, 31.0, offset + width, top)
    sheet.via(cell, "Metal2", "Metal3", -1.22, 31.0, 2.38, 33.30)
    sheet.via(cell, "Metal1", "Metal3", offset + 0.3, 35.75, offset + width - 0.3, top - 0.05)
    sheet.label(cell, "Metal3", offset + width / 2, 34.0, "vdd")

    # vss: diodevdd's substrate ring and diodevss's comb, across the bottom
    sheet.box(cell, "Metal3", 0.0, 0.0, offset + 10.98, 5.5)
    sheet.via(cell, "Metal1", "Metal3", 0.3, 0.05, width - 0.3, 1.30)
    sheet.via(cell, "Metal2", "Metal3", offset + 7.38, 3.73, offset + 10.98, 5.5)
    sheet.label(cell, "Metal3", width / 2, 3.0, "vss")


# ---------------------------------------------------------------- main
def main(names):
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise SystemExit(f"no block named {', '.join(unknown)}; blocks: {', '.join(BLOCKS)}")
    for name in names or BLOCKS:
        sheet = Sheet()
        cell = sheet.layout.create_cell(name)
        BLOCKS[name](sheet, cell)
        print(sheet.write(cell, ROOT / "build/gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
