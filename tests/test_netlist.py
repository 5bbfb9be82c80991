from pathlib import Path

import pytest

from thevix import netlist
from thevix.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"


def flat(name, top):
    return netlist.flatten(netlist.read(CASES / name), top)


def test_two_levels_flatten_to_kit_devices():
    devices = flat("netlist_two_level.spice", "chain")
    assert len(devices) == 16
    kinds = [device.kind for device in devices]
    assert kinds.count("mos") == 8
    assert kinds.count("cap") == 2
    assert kinds.count("res") == 4
    assert kinds.count("capacitor") == 2
    nets = {node for device in devices for node in device.nodes}
    assert nets == {"vdd", "vss", "a", "z", "link", "xs1.mid", "xs1.tap", "xs2.mid", "xs2.tap"}


def test_instance_paths_and_nodes():
    devices = {device.path: device for device in flat("netlist_two_level.spice", "chain")}
    assert devices["xs1.xfirst.xp"].nodes == ["xs1.mid", "a", "vdd", "vdd"]
    assert devices["xs2.xsecond.xn"].nodes == ["z", "xs2.mid", "vss", "vss"]
    assert devices["xs2.xsecond.xn"].terminals() == {"d": "z", "g": "xs2.mid", "s": "vss", "b": "vss"}
    assert devices["xs1.xr"].terminals() == {"r0": "link", "r1": "xs1.tap", "b": "vss"}
    assert devices["xs1.xwire"].terminals() == {"r0": "xs1.tap", "r1": "vss"}
    assert devices["xs2.cwire"].spice_name == "c__xs2__cwire"
    assert devices["xs2.cwire"].value == "5f"


def test_parameters_follow_each_instance():
    devices = {device.path: device for device in flat("netlist_two_level.spice", "chain")}
    assert float(devices["xs1.xload"].params["w"]) == 2.0
    assert float(devices["xs2.xload"].params["w"]) == 4.0
    assert float(devices["xs1.xfirst.xn"].params["ad"]) == 0.15


def test_ports_map_to_given_nets():
    devices = netlist.flatten(netlist.read(CASES / "netlist_two_level.spice"), "chain", {"A": "in", "Z": "out"})
    nets = {node for device in devices for node in device.nodes}
    assert {"in", "out"} <= nets
    assert not {"a", "z"} & nets


def test_device_line_round_trip(tmp_path):
    devices = flat("netlist_inverter_cap.spice", "ramp")
    text = ".subckt again VDD VSS IN OUT\n" + "\n".join(device.line() for device in devices) + "\n.ends again\n"
    path = tmp_path / "again.spice"
    path.write_text(text)
    again = netlist.flatten(netlist.read(path), "again")
    assert [(device.kind, device.nodes, device.params) for device in again] == \
        [(device.kind, device.nodes, device.params) for device in devices]


def test_numbers_with_scales():
    assert netlist.number("10meg") == pytest.approx(10e6)
    assert netlist.number("5f") == pytest.approx(5e-15)
    assert netlist.number("650000u") == pytest.approx(0.65)
    assert netlist.number("1.2.3") is None
    assert netlist.evaluate("{2*side+1}", {"side": 3.0}) == 7.0


@pytest.mark.parametrize("name, top, message", [
    ("netlist_unknown_subckt.spice", "top", "no subcircuit missing_buffer"),
    ("netlist_wrong_nodes.spice", "top", "gives 2 nodes to leaf, which has 3 ports"),
    ("netlist_bad_mos.spice", "top", "xn has 3 nodes, expected 4"),
    ("netlist_bad_number.spice", "top", "cannot read the number '1.2.3'"),
    ("netlist_unclosed.spice", "top", "has no .ends"),
    ("netlist_two_level.spice", "nothing", "no subcircuit nothing"),
    ("no_such_file.spice", "top", "no netlist file"),
])
def test_garbled_input_raises(name, top, message):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(netlist.read(CASES / name), top)



def test_device_line_braces_parameters_and_drops_dots():
    device = netlist.Device("xdac.xfixed_out", "mos", ["d", "g", "s", "b"], "sky130_fd_pr__pfet_01v8",
                            {"w": "88.2", "l": "8", "nf": "{2*105}"}, "", "x")
    line = device.line()
    assert line.split()[0] == "xdac__xfixed_out"
    assert "w={88.2}" in line and "l={8}" in line
    assert "nf={2*105}" in line and "{{" not in line
    assert "." not in line.split()[0]


def test_known_subcircuit_is_passed_over_unread(tmp_path):
    first = tmp_path / "first.spice"
    first.write_text(".subckt cell a b\nxn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt cell a b\nqgarbled a b\n.ends cell\n")
    cells = netlist.Library().read(first)
    cells.read(other, skip_defined=True)
    assert [device.path for device in netlist.flatten(cells, "cell")] == ["xn"]
    with pytest.raises(NetlistError):
        netlist.Library().read(other)
