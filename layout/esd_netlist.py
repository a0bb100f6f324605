#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# esd_netlist.py    extracted netlists of cells with the kit's ESD diodes
# ----------------------------------------------------------------------------
"""Usage:
    esd_netlist.py cell LAYOUT.gds SCHEMATIC OUTPUT
    esd_netlist.py bare SCHEMATIC OUTPUT
    esd_netlist.py join BARE_EXTRACTED CELL_EXTRACTED SCHEMATIC OUTPUT

Magic draws no device for the kit's diodevdd_2kv and diodevss_2kv, so the
cells that hold them are extracted in two parts. `cell` runs Magic on a cell
whose every net is a port (rf_esd) and writes its wiring capacitance with
the schematic's ESD instances. `bare` writes the macro's schematic without
its ESD cells, for signoff's extraction of the rest of the drawing, which
leaves those cells out too. `join` puts the ESD cells back into that
extraction as instances of the cell's own netlist, on the macro's port nets.
signoff's LVS matches the whole drawing, ESD devices included, with the
kit's KLayout deck."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from merge_fingers import logical_lines  # noqa: E402

ESD_DEVICES = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
ESD_CELL = "rf_esd"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{netlist}"
quit -noprompt
"""


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise NetlistError(f"{line.split()[1]} opens inside {current}")
            current = line.split()[1]
            found[current] = (line.split()[2:], [])
        elif word == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise NetlistError(f"{current} has no .ends")
    return found


def one_subcircuit(text, name=None):
    found = subcircuits(text)
    if name is not None:
        if name not in found:
            raise NetlistError(f"no subcircuit {name}")
        return name, *found[name]
    if len(found) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(found)}")
    name = next(iter(found))
    return name, *found[name]


def capacitors(lines):
    """(a, b, farads) of each capacitor line; anything else is an error."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("C") or len(fields) != 4:
            raise NetlistError(f"not a two-node capacitor: {line}")
        value = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpna]?)", fields[3].lower())
        if not value:
            raise NetlistError(f"not a capacitance: {line}")
        found.append((fields[1], fields[2], float(value[1]) * scale.get(value[2], 1.0)))
    return found


# ---------------------------------------------------------------- cell
def cell_netlist(schematic_text, magic_text):
    """The schematic's ESD instances and Magic's capacitors, on its ports."""
    name, ports, body = one_subcircuit(schematic_text)
    devices = [line for line in body if line.split()[-1] in ESD_DEVICES]
    if not devices or len(devices) != len(body):
        raise NetlistError(f"{name}: the schematic must hold ESD devices only")
    _, _, magic_body = one_subcircuit(magic_text, name)
    caps = capacitors(magic_body)
    for a, b, _ in caps:
        for node in (a, b):
            if node not in ports:
                raise NetlistError(f"{name}: extracted net {node} is no port (an unconnected well or comb)")
    lines = [f".subckt {name} {' '.join(ports)}", *devices]
    lines += [f"C{index} {a} {b} {value * 1e15:.5g}f" for index, (a, b, value) in enumerate(caps)]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def run_magic(gds, cell, work):
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{cell}.magic.spice"
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, netlist=netlist.name))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                          cwd=work, capture_output=True, text=True, timeout=600)
    (work / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.exists():
        raise NetlistError(f"Magic failed on {gds}; see {work / 'extract.log'}")
    return netlist.read_text()


# ---------------------------------------------------------------- bare
def bare_schematic(schematic_text, folder):
    """The macro without its ESD cells, named NAME_bare, including its
    leaves from the schematic's folder."""
    name, ports, body = one_subcircuit(schematic_text)
    kept = [line for line in body if line.split()[-1] != ESD_CELL]
    if len(kept) == len(body):
        raise NetlistError(f"{name} holds no {ESD_CELL}")
    includes = [line.split()[1] for line in logical_lines(schematic_text)
                if line.lower().startswith(".include")]
    lines = [f".include {Path(folder) / include}" for include in includes if include != f"{ESD_CELL}.spice"]
    lines += [f".subckt {name}_bare {' '.join(ports)}", *kept, f".ends {name}_bare"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- join
def join(bare_text, cell_text, schematic_text):
    name, ports, body = one_subcircuit(schematic_text)
    bare_name, bare_ports, bare_body = one_subcircuit(bare_text)
    if bare_name != f"{name}_bare" or bare_ports != ports:
        raise NetlistError(f"{bare_name} ({' '.join(bare_ports)}) is not {name}_bare with {name}'s ports")
    cell_name, _, _ = one_subcircuit(cell_text)
    esd = [line for line in body if line.split()[-1] == ESD_CELL]
    if not esd or cell_name != ESD_CELL:
        raise NetlistError(f"{name} holds no {ESD_CELL}, or the cell's netlist is not {ESD_CELL}")
    for line in esd:
        for node in line.split()[1:-1]:
            if node not in ports:
                raise NetlistError(f"{line.split()[0]}: {node} is no port of {name}")
    lines = [f".subckt {name} {' '.join(ports)}", *bare_body, *esd, f".ends {name}"]
    return "\n".join(lines) + "\n" + cell_text


def main(arguments):
    if arguments[:1] == ["cell"] and len(arguments) == 4:
        gds, schematic, output = map(Path, arguments[1:])
        with tempfile.TemporaryDirectory(prefix="esd_netlist_") as work:
            magic = run_magic(gds, gds.stem, Path(work))
        text = cell_netlist(schematic.read_text(), magic)
        note = f"generated by layout/esd_netlist.py from Magic's extraction of {gds.name}"
    elif arguments[:1] == ["bare"] and len(arguments) == 3:
        schematic, output = map(Path, arguments[1:])
        folder = Path("../" * len(output.parent.parts)) / schematic.parent
        text = bare_schematic(schematic.read_text(), folder)
        note = f"generated by layout/esd_netlist.py from {schematic.name} without its {ESD_CELL} cells"
    elif arguments[:1] == ["join"] and len(arguments) == 5:
        bare, cell, schematic, output = map(Path, arguments[1:])
        text = join(bare.read_text(), cell.read_text(), schematic.read_text())
        note = f"generated by layout/esd_netlist.py from {bare.name} and {cell.name}"
    else:
        raise SystemExit(__doc__.split("\n\n")[0])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* {output.name}, {note}\n{text}")
    print(output)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        raise SystemExit(f"esd_netlist: {error}")
