"""Tests of the simulation netlist of a drawn cell."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "sim_netlist")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import sim_netlist  # noqa: E402

PORTS = ["in", "out", "vdd", "vss"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.lower().startswith("x")]


def test_shorted_dummies_are_left_out():
    netlist, kept, dropped = sim_netlist.simulation_netlist(case("extraction.spice"), "cell", PORTS)
    assert (kept, dropped) == (4, 2)
    names = [words[0] for words in devices(netlist)]
    assert names == ["X0", "X2", "X4", "X5"]


def test_shorted_resistor_dummies_are_left_out():
    netlist, kept, dropped = sim_netlist.simulation_netlist(case("resistor_dummies.spice"), "cell", ["in", "out", "vss"])
    assert (kept, dropped) == (4, 3)
    assert [words[0] for words in devices(netlist)] == ["X0", "X2", "X3", "X5"]
    resistors = [words for words in devices(netlist) if words[4] == "rppd"]
    assert [words[1:4] for words in resistors] == [["out", "mid", "vss"], ["mid", "in", "vss"], ["out", "out", "vss"]]
    assert all("pre_layout=0" not in words for words in resistors)


def test_nets_of_capacitors_alone_get_a_shunt():
    netlist, _, _ = sim_netlist.simulation_netlist(case("resistor_dummies.spice"), "cell", ["in", "out", "vss"])
    shunts = [line.split() for line in netlist.splitlines() if line.startswith("Rfloat")]
    assert shunts == [["Rfloat0", "body_a", "0", "1e15"], ["Rfloat1", "body_b", "0", "1e15"]]
    netlist, _, _ = sim_netlist.simulation_netlist(case("extraction.spice"), "cell", PORTS)
    assert "Rfloat" not in netlist


def test_ports_follow_the_schematic():
    netlist, _, _ = sim_netlist.simulation_netlist(case("extraction.spice"), "cell", ["vss", "out", "in", "vdd"])
    assert ".subckt cell vss out in vdd" in netlist.splitlines()
    assert netlist.rstrip().endswith(".ends cell")


def test_mos_devices_use_their_drawn_junctions():
    netlist, _, _ = sim_netlist.simulation_netlist(case("extraction.spice"), "cell", PORTS)
    for words in devices(netlist):
        if words[5] in sim_netlist.MOS:
            assert words[-1] == "pre_layout=0"
            assert "as=0.34p" in words or "as=0.68p" in words or "as=0.2p" in words
        else:
            assert "pre_layout=0" not in words


def test_internal_names_and_capacitors():
    netlist, _, _ = sim_netlist.simulation_netlist(case("extraction.spice"), "cell", PORTS)
    assert "#" not in netlist and "a_10_20_h" in netlist
    capacitors = [line for line in netlist.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 out vss 1.5f", "C2 in vdd 0.25f"]


def test_a_missing_port_fails():
    with pytest.raises(sim_netlist.NetlistError, match="trimp"):
        sim_netlist.simulation_netlist(case("extraction.spice"), "cell", PORTS + ["trimp"])


@pytest.mark.parametrize("name, message", [
    ("garbled_device.spice", "cannot read the device line"),
    ("garbled_resistor.spice", "cannot read the device line"),
    ("unexpected_line.spice", "unexpected line"),
    ("only_dummies.spice", "holds no device"),
    ("other_cell.spice", "not cell"),
])
def test_a_garbled_extraction_fails(name, message):
    with pytest.raises(sim_netlist.NetlistError, match=message):
        sim_netlist.simulation_netlist(case(name), "cell", ["out", "vss"])


def test_an_empty_extraction_fails():
    with pytest.raises(sim_netlist.NetlistError, match="no .subckt"):
        sim_netlist.simulation_netlist("* nothing here\n", "cell", PORTS)


def test_schematic_ports_of_the_trim_dac():
    ports = sim_netlist.schematic_ports(os.path.join(ROOT, "spice", "trim_dac.spice"), "trim_dac")
    assert len(ports) == 25
    assert ports[:3] == ["d5", "d4", "d3"] and ports[-5:] == ["trimp", "trimn", "vbdac", "vdd", "vss"]


def test_schematic_ports_of_the_gain_network():
    ports = sim_netlist.schematic_ports(os.path.join(ROOT, "spice", "gain_network.spice"), "gain_network")
    assert ports == ["inp", "inn", "outp", "outn", "sum_p", "sum_n", "cal", "calb", "rf_half", "rf_halfb",
                     "rf_quarter", "rf_quarterb", "vdd", "vss"]


def test_a_cell_missing_from_its_schematic_fails():
    with pytest.raises(sim_netlist.NetlistError, match="no .subckt nokit_cell"):
        sim_netlist.schematic_ports(os.path.join(ROOT, "spice", "trim_dac.spice"), "nokit_cell")


def test_a_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "sim_netlist.py"), "trim_dac",
                             "--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert not (tmp_path / "out.spice").exists()
