import re
from pathlib import Path

import pytest

from thevix import spice
from thevix.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LOW_TAP = 0.254
HIGH_TAP = 0.364


def control_block():
    text = (ROOT / "benches" / "bist.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/bist.sp has no control block"
    return match.group(0)


def run(tmp_path, node_a, node_b, early_a=None, early_b=None, flag_a=0.0, flag_b=0.0, taps=True):
    """The node at node_a by 2 us and node_b by 4 us (early_* half a microsecond before), FLAG as given."""
    early_a = node_a if early_a is None else early_a
    early_b = node_b if early_b is None else early_b
    lines = ["bist deck measurement",
             f"vflag flag 0 pwl(0 0 1.9u {flag_a} 2.1u {flag_a} 3.9u {flag_b} 5u {flag_b})",
             "vsupply vdd 0 1.8", "emid mid 0 vdd 0 0.5",
             f"vnode xdut.tnode 0 pwl(0 {early_a} 1.5u {early_a} 2u {node_a} 3.5u {early_b} 4u {node_b} 5u {node_b})"]
    if taps:
        lines += [f"vlow xdut.xchecker.vl 0 {LOW_TAP}", f"vhigh xdut.xchecker.vh 0 {HIGH_TAP}"]
    deck = "\n".join(lines) + "\n" + control_block() + "\n.end\n"
    return spice.figures(spice.run(deck, tmp_path, "bist"))


def test_node_inside_the_window(tmp_path):
    found = run(tmp_path, 0.30, 0.31)
    assert found["flag"] == [0]
    assert found["tnode_a_v"] == [pytest.approx(0.30)]
    assert found["tnode_b_v"] == [pytest.approx(0.31)]
    assert found["vl_v"] == [pytest.approx(LOW_TAP)]
    assert found["vh_v"] == [pytest.approx(HIGH_TAP)]
    assert found["tap_clearance_mv"] == [pytest.approx(46.0, abs=0.01)]


@pytest.mark.parametrize("node_a, node_b, clearance", [
    (0.264, 0.31, 10.0),   # phase a near the low tap
    (0.354, 0.31, 10.0),   # phase a near the high tap
    (0.31, 0.262, 8.0),    # phase b near the low tap
    (0.31, 0.358, 6.0),    # phase b near the high tap
])
def test_clearance_takes_the_nearest_tap_in_either_phase(tmp_path, node_a, node_b, clearance):
    assert run(tmp_path, node_a, node_b)["tap_clearance_mv"] == [pytest.approx(clearance, abs=0.01)]


def test_node_outside_the_window_is_negative(tmp_path):
    assert run(tmp_path, 0.30, 0.374)["tap_clearance_mv"] == [pytest.approx(-10.0, abs=0.01)]


@pytest.mark.parametrize("flag_a, flag_b, flags", [(1.8, 0.0, 1), (0.0, 1.8, 1), (1.8, 1.8, 2)])
def test_flag_counts_each_phase(tmp_path, flag_a, flag_b, flags):
    assert run(tmp_path, 0.30, 0.31, flag_a=flag_a, flag_b=flag_b)["flag"] == [flags]


@pytest.mark.parametrize("early_a, early_b, settle", [(0.29, 0.305, 10.0), (0.299, 0.33, 20.0)])
def test_settling_takes_the_larger_move(tmp_path, early_a, early_b, settle):
    found = run(tmp_path, 0.30, 0.31, early_a=early_a, early_b=early_b)
    assert found["tnode_settle_mv"] == [pytest.approx(settle, abs=0.01)]


def test_missing_taps_fail(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, 0.30, 0.31, taps=False)
