# ----------------------------------------------------------------------------
# detector_pair.py    draft of the detector_pair part of draw_core.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from draw_core import block, main  # noqa: E402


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

    # ------------------------------------------------------------ detector row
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

    # ------------------------------------------------------------ coupling caps
    # out_in and ref_in stay on the top plates, so they see almost no
    # substrate; the bottom plates take the RF buses
    for x, name, tap in [(-47.0, "out_in", -11.5), (139.34, "ref_in", 138.74)]:
        sheet.device(cell, "cmim", {"w": "36.5u", "l": "36.5u"}, x, -5.75)
        sheet.label(cell, "TopMetal1", x + 18.25, 12.5, name)
        via("Metal2", "Metal5", tap, bus["A"] - 0.2 if x < 0 else bus["C"] - 0.2,
            tap + 1.6, bus["A"] + 0.2 if x < 0 else bus["C"] + 0.2)

    # ------------------------------------------------------------ loads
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

    # ------------------------------------------------------------ tails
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

    # ------------------------------------------------------------ source resistors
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

    # ------------------------------------------------------------ substrate tie
    sheet.tie(cell, "ptap", -47.0, -26.0, 176.0, -25.0)
    for x in (-0.5, 129.34):
        via("Metal1", "Metal3", x - 0.25, -25.98, x + 0.25, -25.02)
        box("Metal3", x - 0.25, -25.02, x + 0.25, 27.98)
        via("Metal2", "Metal3", x - 0.25, 25.18, x + 0.25, 25.58)
        via("Metal2", "Metal3", x - 0.25, 27.58, x + 0.25, 27.98)

    # ------------------------------------------------------------ enable and bias switches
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

    # ------------------------------------------------------------ caps under the tie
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


if __name__ == "__main__":
    main(["detector_pair"])
