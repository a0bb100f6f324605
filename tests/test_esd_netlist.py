# ----------------------------------------------------------------------------
# test_esd_netlist.py    netlists of the cells with ESD diodes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import esd_netlist  # noqa: E402

PAIR = """.subckt rf_esd pad vdd vss
xup   vdd  pad  vss  diodevdd_2kv             $ pad to vdd
xdown vdd  pad  vss  diodevss_2kv
.ends rf_esd
"""

MAGIC = """* NGSPICE file created from rf_esd.ext - technology: ihp-sg13g2

.subckt rf_esd
C0 pad vdd 12.9692f
C1 pad vss 13.35743f
C2 vdd vss 32.04264f
.ends
"""

MACRO = """.include lna_core.spice
.include rf_esd.spice
.subckt lna_macro rf_in rf_out vdd vss
xcore rf_in rf_out vdd vss  lna_core
xesd_in rf_in vdd vss  rf_esd
.ends lna_macro
"""

BARE = """.subckt lna_macro_bare rf_in rf_out vdd vss
X0 rf_out rf_in vss vss sg13_lv_nmos w=1u l=0.13u
C0 rf_in vss 1.5f
.ends lna_macro_bare
"""


# ---------------------------------------------------------------- cell
def test_cell_takes_the_devices_and_the_capacitance():
    text = esd_netlist.cell_netlist(PAIR, MAGIC)
    name, ports, body = esd_netlist.one_subcircuit(text)
    assert (name, ports) == ("rf_esd", ["pad", "vdd", "vss"])
    assert [line.split()[-1] for line in body[:2]] == ["diodevdd_2kv", "diodevss_2kv"]
    caps = esd_netlist.capacitors(body[2:])
    assert [(a, b) for a, b, _ in caps] == [("pad", "vdd"), ("pad", "vss"), ("vdd", "vss")]
    assert caps[0][2] == pytest.approx(12.9692e-15, rel=1e-4)
    assert sum(value for _, _, value in caps) == pytest.approx(58.37e-15, rel=1e-3)


def test_cell_refuses_a_net_that_is_no_port():
    loose = MAGIC.replace("C2 vdd vss", "C2 diodevss_2kv_0/w_0_0# vss")
    with pytest.raises(esd_netlist.NetlistError, match="no port"):
        esd_netlist.cell_netlist(PAIR, loose)


def test_cell_refuses_a_device_magic_extracts():
    mixed = PAIR.replace(".ends", "xm1 vdd pad vss vss sg13_lv_nmos w=1u l=0.13u\n.ends")
    with pytest.raises(esd_netlist.NetlistError, match="ESD devices only"):
        esd_netlist.cell_netlist(mixed, MAGIC)


@pytest.mark.parametrize("garbled", ["C0 pad vdd twelve", "R0 pad vdd 10", "C0 pad 12f"])
def test_cell_refuses_a_garbled_line(garbled):
    with pytest.raises(esd_netlist.NetlistError):
        esd_netlist.cell_netlist(PAIR, MAGIC.replace("C0 pad vdd 12.9692f", garbled))


def test_cell_refuses_a_missing_subcircuit():
    with pytest.raises(esd_netlist.NetlistError):
        esd_netlist.cell_netlist(PAIR, "* empty\n")


# ---------------------------------------------------------------- bare and join
def test_bare_drops_the_pairs_and_keeps_the_rest():
    text = esd_netlist.bare_schematic(MACRO, Path("../ip"))
    name, ports, body = esd_netlist.one_subcircuit(text)
    assert (name, ports) == ("lna_macro_bare", ["rf_in", "rf_out", "vdd", "vss"])
    assert body == ["xcore rf_in rf_out vdd vss  lna_core"]
    assert ".include ../ip/lna_core.spice" in text and "rf_esd.spice" not in text


def test_bare_refuses_a_macro_without_pairs():
    with pytest.raises(esd_netlist.NetlistError, match="holds no rf_esd"):
        esd_netlist.bare_schematic(MACRO.replace("xesd_in rf_in vdd vss  rf_esd\n", ""), Path("ip"))


def test_join_puts_the_pairs_back_on_the_ports():
    cell = esd_netlist.cell_netlist(PAIR, MAGIC)
    text = esd_netlist.join(BARE, cell, MACRO)
    found = esd_netlist.subcircuits(text)
    assert set(found) == {"lna_macro", "rf_esd"}
    ports, body = found["lna_macro"]
    assert ports == ["rf_in", "rf_out", "vdd", "vss"]
    assert body[-1] == "xesd_in rf_in vdd vss  rf_esd" and body[0].startswith("X0 ")


def test_join_refuses_other_ports_or_an_inner_net():
    cell = esd_netlist.cell_netlist(PAIR, MAGIC)
    with pytest.raises(esd_netlist.NetlistError, match="not lna_macro_bare"):
        esd_netlist.join(BARE.replace("rf_out vdd vss\n", "vdd rf_out vss\n", 1), cell, MACRO)
    with pytest.raises(esd_netlist.NetlistError, match="no port"):
        esd_netlist.join(BARE, cell, MACRO.replace("xesd_in rf_in", "xesd_in g1"))
