#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    extracted fingers merged into schematic devices
# ----------------------------------------------------------------------------
"""Usage: merge_fingers.py SCHEMATIC EXTRACTED OUTPUT

Magic writes every finger of a MOS as a device of its own. This joins the
fingers of each schematic device back into one device with the schematic's
w, l and ng, so that it takes one mismatch draw as in the schematic and
simulates as fast. Every other instance parameter is carried: the ones that
all fingers share (Magic's pre_layout=0 above all, which stops the model from
adding its estimated overlap and fringe capacitance to the extracted wiring)
and the schematic's own (rfmode). Fingers that disagree on one, or disagree
with the schematic, raise an error. Drain and source areas and perimeters are
summed by the node that each finger's terminal lands on.
Schematic devices that share all their nodes (tail units) split the fingers
in order. A device whose four terminals are one net (a matching dummy tied to
a rail) carries no current and no charge, so it is left out and counted in
the output's first line; it then takes no mismatch draw. A finger whose
drain and source are one net but whose gate or bulk is another (a shorted
dummy with gate charge) is kept as extracted. Every other line of the
extraction, capacitors included, is kept as it is. Anything that does not
add up raises an error.

A hierarchical schematic, whose subcircuit instantiates other subcircuits of
the project (X lines whose model is not a kit device), is first flattened as
the flat extraction names it: each subcircuit is read from NAME.spice next to
the schematic, or from the file of that name that the schematic includes,
recursively; its inner net n in instance x1 becomes x1_n (and
x1_x2_n a level further down), a port becomes the net that it is connected
to, and each device is named x1_xm1. The merge then runs on the flat devices.
A subcircuit with no file of its own, or an instance with parameters, raises
an error."""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICE = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|cap_\w*cmim|[np]tap1|dp?antenna|schottky_nbl1", re.I)
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
TOLERANCE = 0.01


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments, inline
    ones after a $ too, dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text):
    """Name, ports and body lines of the one .subckt in a netlist."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError("expected exactly one .subckt ... .ends")
    head = lines[heads[0]].split()
    return head[1], head[2:], lines[heads[0] + 1:ends[0]]


def instance(line):
    """(name, nodes, model) of an X line that places a subcircuit of the project, or None."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if not fields[0].lower().startswith("x") or KIT_DEVICE.fullmatch(positional[-1]):
        return None
    if len(positional) != len(fields):
        raise ValueError(f"parameters on a subcircuit instance are not flattened: {line}")
    return fields[0], fields[1:-1], fields[-1]


def flat(node, prefix, nets):
    """A net of an instance as the flat extraction names it: a port's outer net, or the inner name prefixed."""
    return nets[node] if node in nets else node if node == "0" else prefix + node


def renamed(line, prefix, nets):
    """A device line from inside an instance, with its name and nodes flat."""
    fields = line.split()
    count = {"x": sum("=" not in field for field in fields) - 2, "r": 2, "c": 2, "l": 2}.get(fields[0][0].lower())
    if count is None:
        raise ValueError(f"cannot flatten {line!r}")
    nodes = [flat(node, prefix, nets) for node in fields[1:1 + count]]
    return " ".join([prefix + fields[0], *nodes, *fields[1 + count:]])


def flatten(body, folder, prefix="", nets=None, above=(), included=None):
    """Body lines with every subcircuit instance replaced by the flat devices of NAME.spice in folder."""
    nets = nets or {}
    included = included or {}
    lines = []
    for line in body:
        found = instance(line)
        if found is None:
            lines.append(renamed(line, prefix, nets) if prefix else line)
            continue
        name, nodes, model = found
        path = Path(folder or "") / f"{model}.spice"
        if not path.is_file() and model.lower() in included:
            path = included[model.lower()]
        if folder is None or not path.is_file():
            raise ValueError(f"{prefix}{name}: no {path.name} next to the schematic for {model}")
        if model.lower() in above:
            raise ValueError(f"{model} holds itself")
        inner, ports, inner_body = subcircuit(path.read_text())
        if inner.lower() != model.lower() or len(ports) != len(nodes):
            raise ValueError(f"{prefix}{name}: {path.name} holds {inner} {' '.join(ports)}, which does not fit {line}")
        outer = [flat(node, prefix, nets) for node in nodes]
        lines += flatten(inner_body, folder, f"{prefix}{name}_", dict(zip(ports, outer)), (*above, model.lower()),
                         included)
    return lines


def mos(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS instance, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS or not fields[0].lower().startswith("x"):
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"bad parameter {field!r} in {line!r}")
        params[key.lower()] = value
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def key(device):
    _, drain, gate, source, bulk, model, params = device
    return model, gate, bulk, frozenset((drain, source)), round(number(params["l"]) * 1e9)


def shared(label, params, fingers):
    """Instance parameters other than size and areas, agreed by every finger and the schematic."""
    sized = ("w", "l", "ng", *AREAS)
    values = {}
    for finger in fingers:
        if "m" in finger[6]:
            raise ValueError(f"{label}: a finger with m= cannot be merged")
        for name, value in finger[6].items():
            if name not in sized:
                values.setdefault(name, set()).add(number(value))
    for name, found in values.items():
        if len(found) > 1 or len(fingers) != sum(name in finger[6] for finger in fingers):
            raise ValueError(f"{label}: fingers disagree on {name}")
    carried = {name: f"{found.pop():g}" for name, found in values.items()}
    for name, value in params.items():
        if name in sized:
            continue
        if name in carried and number(carried[name]) != number(value):
            raise ValueError(f"{label}: extracted {name}={carried[name]} against {value} in the schematic")
        carried.setdefault(name, value)
    return carried


def merge(schematic_text, extracted_text, folder=None):
    name, ports, schematic_body = subcircuit(schematic_text)
    included = {Path(line.split()[1]).stem.lower(): Path(folder or "") / line.split()[1]
                for line in logical_lines(schematic_text) if line.lower().startswith(".include")}
    schematic_body = flatten(schematic_body, folder, above=(name.lower(),), included=included)
    extracted_name, extracted_ports, extracted_body = subcircuit(extracted_text)
    if (name, ports) != (extracted_name, extracted_ports):
        raise ValueError(f"extraction of {extracted_name} {extracted_ports} does not fit {name} {ports}")

    wanted = {}
    for line in schematic_body:
        device = mos(line)
        if device:
            wanted.setdefault(key(device), []).append(device)

    fingers, kept = {}, []
    for line in extracted_body:
        device = mos(line)
        if device is None:
            kept.append(line)
        elif is_inert(device):
            continue
        elif key(device) in wanted:
            fingers.setdefault(key(device), []).append(device)
        elif device[1] == device[3]:
            kept.append(line)
        else:
            raise ValueError(f"extracted device has no schematic counterpart: {line}")

    merged = []
    for device_key, devices in wanted.items():
        found = fingers.get(device_key, [])
        for device in devices:
            label, drain, gate, source, bulk, model, params = device
            count = int(number(params.get("ng", "1")))
            width = number(params["w"])
            if len(found) < count:
                raise ValueError(f"{label}: {count} fingers in the schematic, too few extracted")
            taken, found = found[:count], found[count:]
            taken_width = sum(number(finger[6]["w"]) for finger in taken)
            if abs(taken_width - width) > TOLERANCE * width:
                raise ValueError(f"{label}: extracted width {taken_width * 1e6:.3f} um against {width * 1e6:.3f} um")
            totals = dict.fromkeys(AREAS, 0.0)
            for finger in taken:
                flipped = finger[1] != drain
                for area in AREAS:
                    target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[area] if flipped else area
                    totals[target] += number(finger[6].get(area, "0"))
            extra = " ".join(f"{k}={v}" for k, v in shared(label, params, taken).items())
            merged.append(f"{label} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={number(params['l']):.6g} "
                          f"ng={count} " + " ".join(f"{area}={totals[area]:.6g}" for area in AREAS)
                          + (f" {extra}" if extra else ""))
        if found:
            raise ValueError(f"{len(found)} extracted fingers left over for {devices[0][0]}")

    return "\n".join([f".subckt {name} {' '.join(ports)}", *merged, *kept, f".ends {name}"]) + "\n"


def is_inert(device):
    """True for a MOS whose drain, gate, source and bulk are one net."""
    return len(set(device[1:5])) == 1


def inert_count(extracted_text):
    """Devices of an extraction that the merge leaves out."""
    return sum(1 for line in subcircuit(extracted_text)[2] if (device := mos(line)) and is_inert(device))


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    schematic, extracted, output = map(Path, arguments)
    try:
        extracted_text = extracted.read_text()
        text = merge(schematic.read_text(), extracted_text, schematic.parent)
        inert = inert_count(extracted_text)
    except (OSError, ValueError) as error:
        raise SystemExit(f"merge_fingers: {error}") from None
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* {output.name}, generated by layout/merge_fingers.py from {extracted.name}; "
                      f"fingers merged into schematic devices; {inert} devices with all four terminals "
                      "on one net left out\n" + text)


if __name__ == "__main__":
    main(sys.argv[1:])
