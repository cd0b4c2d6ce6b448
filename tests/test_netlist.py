"""Tests of the model's flat netlist and the names of drawn units."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.netlist import Element, NetlistError, flatten, number, orient, schematic_name  # noqa: E402

SCHEMATIC = """
.subckt pair inp inn outp outn vdd
xm1 outp inp tail tail sg13_hv_pmos w=30u l=0.5u m=2
xm2 outn inn tail tail sg13_hv_pmos w=30u l=0.5u m=2
xr tail vdd vdd rppd w=2u l=10u b=0
.ends
.subckt cell inp inn outp outn vdd
xpair inp inn outp outn vdd pair
.ends
xcell inp inn outp outn vdd cell
"""

# drawn units: xm1 in two fingers, one written source first, xm2 in two, a dummy
EXTRACTED = """
.subckt cell inp inn outp outn vdd
X0 outp inp xpair_tail xpair_tail sg13_hv_pmos w=30u l=0.5u ad=1p as=2p
X1 xpair_tail inp outp xpair_tail sg13_hv_pmos w=30u l=0.5u ad=1p as=2p
X2 outn inn xpair_tail xpair_tail sg13_hv_pmos w=30u l=0.5u
X3 xpair_tail inn outn xpair_tail sg13_hv_pmos w=30u l=0.5u
X4 xpair_tail xpair_tail xpair_tail xpair_tail sg13_hv_pmos w=30u l=0.5u
X5 vdd xpair_tail vdd rppd w=2u l=10u b=0
.ends
xcell inp inn outp outn vdd cell
"""


def schematic_devices():
    devices = flatten(SCHEMATIC.replace("xcell inp", "xs inp"))
    for device in devices:
        device.name = device.name.removeprefix("xs.")
        device.nodes = tuple(node.removeprefix("xs.") for node in device.nodes)
    return devices


def test_flatten_names_nodes_by_path():
    elements = flatten(SCHEMATIC)
    names = {element.name: element.nodes for element in elements}
    assert names["xcell.xpair.xm1"] == ("outp", "inp", "xcell.xpair.tail", "xcell.xpair.tail")
    assert names["xcell.xpair.xr"] == ("xcell.xpair.tail", "vdd", "vdd")
    assert elements[0].params == {"w": "30u", "l": "0.5u", "m": "2"}


def test_units_named_after_schematic_devices():
    schematic = schematic_devices()
    units = {unit.name: schematic_name(unit, schematic, "xcell.") for unit in flatten(EXTRACTED)}
    assert units == {"xcell.x0": "xpair.xm1", "xcell.x1": "xpair.xm1", "xcell.x2": "xpair.xm2",
                     "xcell.x3": "xpair.xm2", "xcell.x4": None, "xcell.x5": "xpair.xr"}


def test_unit_of_another_model_is_not_named():
    schematic = schematic_devices()
    unit = Element("x9", "sg13_hv_nmos", ("outp", "inp", "xpair_tail", "xpair_tail"))
    assert schematic_name(unit, schematic, "") is None


def test_orient_puts_nmos_source_low_and_pmos_source_high():
    voltage = {"a": 1.0, "b": 0.2, "g": 0.8, "0": 0.0}.get
    nmos = Element("n", "sg13_hv_nmos", ("b", "g", "a", "0"), params={"ad": "1p", "as": "2p", "w": "1u"})
    pmos = Element("p", "sg13_hv_pmos", ("a", "g", "b", "a"), params={"pd": "3u", "ps": "4u"})
    turned_nmos, turned_pmos = orient([nmos, pmos], voltage)
    assert turned_nmos.nodes == ("a", "g", "b", "0")
    assert turned_nmos.params == {"as": "1p", "ad": "2p", "w": "1u"}
    assert turned_pmos.nodes == ("b", "g", "a", "a")
    assert turned_pmos.params == {"ps": "3u", "pd": "4u"}

    # a device already turned the right way is left alone
    again = orient([turned_nmos], voltage)[0]
    assert again.nodes == turned_nmos.nodes and again.params == turned_nmos.params


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("10meg", 1e7), ("1.5k", 1500.0), ("7.45k", 7450.0),
                                         ("50", 50.0), ("-3m", -3e-3)])
def test_numbers_with_suffixes(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{apk}", "abc", "", "1..2"])
def test_garbled_number_fails(text):
    with pytest.raises(NetlistError):
        number(text)


@pytest.mark.parametrize("deck, complaint", [
    (".subckt a x\nr1 x 0 1k\n", "no .ends"),
    ("x1 n1 n2 missing\n", "not defined"),
    (".subckt a x y\nr1 x y 1k\n.ends\nx1 n1 a\n", "takes 2 nodes"),
    ("q1 c b e npn\n", "not modelled"),
])
def test_unreadable_deck_fails(deck, complaint):
    with pytest.raises(NetlistError, match=complaint):
        flatten(deck)
