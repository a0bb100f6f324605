#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_table.py    size and pins of a routed block from its LEF
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SIDES = ("west", "east", "north", "south", "inside")
EDGE_UM = 1e-6


class PinError(Exception):
    pass


# ---------------------------------------------------------------- LEF reading
def number(text):
    try:
        return float(text)
    except ValueError:
        raise PinError(f"'{text}' is not a number") from None


def statement(tokens, start):
    end = start
    while end < len(tokens) and tokens[end] != ";":
        end += 1
    if end == len(tokens):
        raise PinError(f"statement '{' '.join(tokens[start:start + 4])}' has no ';'")
    return tokens[start:end], end + 1


def rectangle(words):
    values = words[1:]
    if values[:1] == ["MASK"]:
        values = values[2:]
    if len(values) != 4:
        raise PinError(f"unreadable rectangle '{' '.join(words)}'")
    x1, y1, x2, y2 = map(number, values)
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def polygon(words):
    values = words[1:]
    if values[:1] == ["MASK"]:
        values = values[2:]
    if len(values) < 6 or len(values) % 2:
        raise PinError(f"unreadable polygon '{' '.join(words)}'")
    xs, ys = list(map(number, values[0::2])), list(map(number, values[1::2]))
    return min(xs), min(ys), max(xs), max(ys)


def read_lef(text):
    tokens = re.findall(r";|[^\s;]+", re.sub(r"#[^\n]*", "", text))
    macros = []
    macro = pin = None
    in_obstruction = False
    layer = None
    index = 0
    while index < len(tokens):
        word = tokens[index]
        following = tokens[index + 1] if index + 1 < len(tokens) else None

        # outside a macro only the next MACRO matters
        if macro is None:
            if word == "MACRO" and following:
                macro = {"name": following, "size": None, "pins": {}}
                index += 2
            else:
                index += 1
            continue

        if word == "MACRO" or (word == "END" and following == "LIBRARY"):
            raise PinError(f"macro {macro['name']} has no END")
        elif word == "PIN" and pin is None and not in_obstruction:
            if following in macro["pins"]:
                raise PinError(f"pin {following} is given twice")
            pin = macro["pins"][following] = {"direction": None, "use": "signal", "shapes": []}
            pin_name, layer = following, None
            index += 2
        elif word == "OBS" and pin is None:
            in_obstruction = True
            index += 1
        elif word == "PORT" and pin is not None:
            layer = None
            index += 1
        elif word == "END":
            if pin is not None and following == pin_name:
                pin = None
                index += 2
            elif pin is None and not in_obstruction and following == macro["name"]:
                macros.append(macro)
                macro = None
                index += 2
            else:
                in_obstruction = False
                index += 1
        else:
            words, index = statement(tokens, index)
            keyword = words[0]
            if in_obstruction:
                continue
            if keyword == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise PinError(f"unreadable size '{' '.join(words)}'")
                macro["size"] = (number(words[1]), number(words[3]))
            elif keyword == "ORIGIN" and any(number(value) for value in words[1:]):
                raise PinError(f"macro {macro['name']} has an origin other than 0 0")
            elif pin is None:
                continue
            elif keyword == "DIRECTION":
                pin["direction"] = words[1].lower()
            elif keyword == "USE":
                pin["use"] = words[1].lower()
            elif keyword == "LAYER":
                layer = words[1]
            elif keyword in ("RECT", "POLYGON"):
                if layer is None:
                    raise PinError(f"pin {pin_name} has a shape without a layer")
                pin["shapes"].append((layer, rectangle(words) if keyword == "RECT" else polygon(words)))
            elif keyword == "VIA":
                raise PinError(f"pin {pin_name} has a via shape, which is not read")

    if macro is not None:
        raise PinError(f"macro {macro['name']} has no END")
    return macros


# ---------------------------------------------------------------- pin table
def block(text):
    macros = read_lef(text)
    if len(macros) != 1:
        raise PinError(f"the LEF holds {len(macros)} macros instead of one")
    macro = macros[0]
    if macro["size"] is None:
        raise PinError(f"macro {macro['name']} has no SIZE")
    if not macro["pins"]:
        raise PinError(f"macro {macro['name']} has no pins")
    width, height = macro["size"]

    pins = []
    for name, pin in macro["pins"].items():
        if not pin["shapes"]:
            raise PinError(f"pin {name} has no geometry")
        if pin["direction"] is None:
            raise PinError(f"pin {name} has no direction")
        boxes = [box for _, box in pin["shapes"]]
        x1, y1 = min(box[0] for box in boxes), min(box[1] for box in boxes)
        x2, y2 = max(box[2] for box in boxes), max(box[3] for box in boxes)
        if x1 < -EDGE_UM or y1 < -EDGE_UM or x2 > width + EDGE_UM or y2 > height + EDGE_UM:
            raise PinError(f"pin {name} reaches outside the block")
        edges = [side for side, touches in (("west", x1 <= EDGE_UM), ("east", x2 >= width - EDGE_UM),
                                            ("north", y2 >= height - EDGE_UM), ("south", y1 <= EDGE_UM)) if touches]
        layers = list(dict.fromkeys(layer for layer, _ in pin["shapes"]))
        pins.append({
            "name": name, "direction": pin["direction"], "use": pin["use"], "layers": layers,
            "side": "/".join(edges) if edges else "inside",
            "x": (x1 + x2) / 2, "y": (y1 + y2) / 2, "width": x2 - x1, "height": y2 - y1,
        })

    def order(pin):
        rank = SIDES.index(pin["side"]) if pin["side"] in SIDES else len(SIDES)
        along = pin["y"] if pin["side"] in ("west", "east") else pin["x"]
        return rank, -along if pin["side"] in ("west", "east") else along, pin["name"]

    return {"name": macro["name"], "width": width, "height": height, "pins": sorted(pins, key=order)}


def table(found):
    header = ("pin", "direction", "layer", "side", "x (um)", "y (um)", "size (um)")
    rows = [(pin["name"], pin["direction"], " ".join(pin["layers"]), pin["side"],
             f"{pin['x']:.3f}", f"{pin['y']:.3f}", f"{pin['width']:.3f} x {pin['height']:.3f}")
            for pin in found["pins"]]
    widths = [max(len(row[column]) for row in (header, *rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        cells = [cell.rjust(width) if 4 <= column <= 5 else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        return "  ".join(cells).rstrip()

    lines = [f"{found['name']}  {found['width']:.3f} x {found['height']:.3f} um", "", rule, line(header), rule]
    lines += [line(row) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Prints the size and pins of a block from its abstract LEF.")
    parser.add_argument("lef", help="abstract LEF of one block")
    options = parser.parse_args()

    try:
        path = Path(options.lef)
        if not path.is_file():
            raise PinError(f"{path} is missing")
        print(table(block(path.read_text())))
    except PinError as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
