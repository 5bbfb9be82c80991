from pathlib import Path

import pytest

from thevix import faults, netlist
from thevix.faults import Fault, Outcome, ScanError, Window

CASES = Path(__file__).resolve().parent / "cases"


def devices(name="netlist_inverter_cap.spice", top="ramp"):
    return netlist.flatten(netlist.read(CASES / name), top)


def test_fault_list_of_two_transistors_and_a_capacitor():
    found = faults.fault_list(devices(), "core")
    assert len(found) == 14
    assert sum(fault.kind == "short" for fault in found) == 7
    assert {fault.name for fault in found if fault.device == "xc"} == {"xc short c0-c1", "xc open c0"}
    assert {fault.family for fault in found if fault.device == "xn"} == {
        "drain-source short", "gate-source short", "gate-drain short", "drain open", "gate open", "source open"}
    assert all(fault.group == "core" for fault in found)


def test_fault_list_of_a_hierarchy_and_a_selection():
    chain = devices("netlist_two_level.spice", "chain")
    assert len(faults.fault_list(chain)) == 8 * 6 + 2 * 2 + 4 * 2
    assert len(faults.fault_list(chain, where=lambda path: path.startswith("xs1."))) == 30


def test_drain_open_moves_only_the_drain():
    original = devices()
    before = [device.line() for device in original]
    found = faults.fault_list(original)
    target = Fault("xn", "open", ("d",))
    inserted = faults.insert(original, [target], active=[target])

    assert [device.line() for device in original] == before
    changed = [(old, new) for old, new in zip(original, inserted.devices) if old.line() != new.line()]
    assert len(changed) == 1
    old, new = changed[0]
    assert old.path == "xn"
    assert new.nodes == ["xn_d_pin", "in", "vss", "vss"]
    assert new.params == old.params
    (element,) = inserted.elements
    assert element.nodes == ["xn_d_pin", "out"]
    assert float(element.value) == 10e6
    assert target in found


def test_idle_and_active_values_of_every_fault():
    original = devices()
    found = faults.fault_list(original)
    short = Fault("xp", "short", ("g", "d"))
    inserted = faults.insert(original, found, active=[short])
    values = {fault: float(element.value) for fault, element in zip(found, inserted.elements)}
    assert values[short] == 10.0
    assert values[Fault("xp", "short", ("d", "s"))] == 1e12
    assert values[Fault("xc", "open", ("c0",))] == 1e-3

    # shorts join the pins that the opens made
    element = inserted.elements[found.index(short)]
    assert element.nodes == ["xp_g_pin", "xp_d_pin"]
    pins = {node for device in inserted.devices for node in device.nodes if node.endswith("_pin")}
    assert len(pins) == 7


def test_insert_refuses_an_unknown_fault():
    with pytest.raises(ScanError):
        faults.insert(devices(), [Fault("xq", "open", ("d",))])
    with pytest.raises(ScanError):
        faults.insert(devices(), [], active=[Fault("xn", "open", ("d",))])


def test_control_alters_and_restores_each_fault():
    found = faults.fault_list(devices())
    inserted = faults.insert(devices(), found)
    lines = faults.control(found[:2], inserted, ["out", "in"])
    assert lines[0] == "optran 1 1 1 0 1e-08 0"
    assert lines.count("op") == 4
    assert lines.count("echo fault_begin reference") == 2
    assert "alter rfault0 = 10" in lines and "alter rfault0 = 1e+12" in lines
    assert lines.index("alter rfault0 = 10") < lines.index("echo fault_begin 0") < lines.index("alter rfault0 = 1e+12")
    assert "print v(out) v(in)" in lines

    # a share of the list keeps the element names of the whole list
    lines = faults.control(found[12:], inserted, ["out"])
    assert "alter rfault13 = 1e+07" in lines
    assert lines.index("alter rfault13 = 1e+07") < lines.index("echo fault_begin 1")


def log(*blocks):
    return "\n".join(["Circuit: fault scan", "Warning: redefined", *[line for block in blocks for line in block]]) + "\n"


def block(label, flag, node, extra=()):
    return [f"fault_begin {label}", "Doing analysis at TEMP = 27", *extra,
            f"v(flag) = {flag:e}", f"v(xcore.tnode) = {node:e}", f"fault_end {label}"]


FOUR = [Fault("xa", "short", ("d", "s")), Fault("xa", "open", ("g",)), Fault("xb", "open", ("d",)),
        Fault("xb", "short", ("g", "s"))]
PROBES = ["flag", "xcore.tnode"]


def test_session_log_reads_each_fault():
    text = log(block("reference", 0.0, 0.35), block(0, 1.8, 0.9),
               block(1, 0.0, 0.35, ["Starting dynamic gmin stepping", "Dynamic gmin stepping failed",
                                    "Source stepping completed"]),
               block(2, 1.79, 0.0, ["Transient op started", "Transient op finished successfully"]),
               block(3, 0.2, 0.36), block("reference", 0.0, 0.35))
    solved, outcomes = faults.read_session(text, FOUR, PROBES)
    assert [outcome.values["xcore.tnode"] for outcome in solved] == [0.35, 0.35]
    assert [bool(outcome.failed) for outcome in outcomes] == [False, False, True, False]
    assert [outcome.flagged("flag", 1.8) for outcome in outcomes] == [True, False, False, False]
    result = faults.coverage(outcomes, "flag", 1.8)
    assert (result.faults, result.detected, result.failed) == (4, 1, 1)
    assert result.percent == 25.0


@pytest.mark.parametrize("text, message", [
    (log(block("reference", 0, 0.35), block(0, 1.8, 0.9), block("reference", 0, 0.35)), "appears 0 times"),
    (log(block("reference", 0, 0.35), ["fault_begin 0", "v(flag) = 1"]), "stops inside"),
    (log(block(0, 0, 0.35)), "two solutions"),
    (log(["Error: unknown subckt: thevix_core"]), "outside any fault"),
    (log(block("reference", 0, 0.35), *[block(index, 0, 0.3) for index in range(4)],
         ["fault_begin reference", "Error: no such vector v(flag)", "fault_end reference"]), "did not solve"),
])
def test_broken_session_raises(text, message):
    with pytest.raises(ScanError, match=message):
        faults.read_session(text, FOUR, PROBES)


def test_missing_value_fails_that_fault():
    lines = ["fault_begin 0", "v(flag) = 1.8", "fault_end 0"]
    text = log(block("reference", 0, 0.35), lines, *[block(index, 0, 0.3) for index in (1, 2, 3)],
               block("reference", 0, 0.35))
    _, outcomes = faults.read_session(text, FOUR, PROBES)
    assert outcomes[0].failed == "no value of xcore.tnode"
    assert not outcomes[0].flagged("flag", 1.8)


def test_references_must_agree():
    first = Outcome(None, {"n": 0.35, "stack": 1.48})
    assert faults.check_references([first, Outcome(None, {"n": 0.3505, "stack": 1.51})], ["n", "stack"],
                                   strict=["n"]) == []
    with pytest.raises(ScanError, match="v\\(n\\)"):
        faults.check_references([first, Outcome(None, {"n": 0.355, "stack": 1.48})], ["n", "stack"], strict=["n"])
    with pytest.raises(ScanError, match="v\\(n\\)"):
        faults.check_references([first, Outcome(None, {"n": 0.345, "stack": 1.48})], ["n", "stack"], strict=["n"])
    with pytest.raises(ScanError):
        faults.check_references([Outcome(None, {"n": 0.35}), Outcome(None, {})], ["n"])


def test_loose_nodes_that_move_are_listed():
    first = Outcome(None, {"n": 0.35, "stack": 1.48, "other": 0.9})
    moved = faults.check_references([first, Outcome(None, {"n": 0.35, "stack": 0.2, "other": 0.95})],
                                    ["n", "stack", "other"], strict=["n"])
    assert moved == [("stack", 1.48, 0.2)]
    moved = faults.check_references([Outcome(None, {"n": 0.35, "stack": 0.2, "other": 0.9}), first],
                                    ["n", "stack", "other"], strict=["n"])
    assert moved == [("stack", 0.2, 1.48)]


def test_coverage_counts_failed_flags_as_undetected():
    outcomes = [Outcome(fault, {"flag": flag}, failed) for fault, (flag, failed) in
                zip(FOUR * 2, [(1.8, ""), (1.0, ""), (0.8, ""), (1.8, "Transient op started"),
                               (0.0, ""), (1.79, ""), (0.89, ""), (0.91, "")])]
    result = faults.coverage(outcomes, "flag", 1.8)
    assert (result.detected, result.failed) == (4, 1)
    assert result.percent == 50.0
    with pytest.raises(ScanError):
        _ = faults.coverage([], "flag", 1.8).percent


def test_window_from_the_checker_taps():
    window = Window.from_taps(0.315, 0.385, 1.0)
    assert window.share == pytest.approx(0.1)
    assert window.bounds(0.35) == pytest.approx((0.315, 0.385))
    assert window.bounds(0.0) == pytest.approx((-0.035, 0.035))
    assert window.bounds(1.8) == pytest.approx((1.62, 1.98))
    assert window.outside(0.35, 0.30) and window.outside(0.35, 0.40)
    assert not window.outside(0.35, 0.33)
    for low, high in [(0.385, 0.315), (0.0, 0.3), (0.3, 1.2)]:
        with pytest.raises(ScanError):
            Window.from_taps(low, high, 1.0)


def test_fallback_window_is_a_share_of_the_level():
    window = Window(0.15)
    assert window.bounds(0.4) == pytest.approx((0.34, 0.46))
    assert window.outside(0.4, 0.47) and not window.outside(0.4, 0.45)


def test_ranking_picks_the_best_node_in_either_order():
    reference = {"tnode": 0.35, "first": 1.2, "out": 0.0}
    moves = [{"tnode": 0.9, "first": 1.21, "out": 0.0}, {"tnode": 0.1, "first": 0.2, "out": 0.0},
             {"tnode": 0.36, "first": 1.2, "out": 1.8}, {"tnode": 0.0, "first": 1.2, "out": 0.01}]
    outcomes = [Outcome(fault, values) for fault, values in zip(FOUR, moves)]
    window = Window.from_taps(0.315, 0.385, 1.0)
    for nodes in (["tnode", "first", "out"], ["out", "first", "tnode"]):
        rows = faults.rank(reference, outcomes, nodes, window)
        assert [row[0] for row in rows] == ["tnode", "first", "out"]
        assert [row[1] for row in rows] == [3, 1, 1]
        assert rows[0][2] == 0.75


def test_ranking_ignores_failed_solutions():
    reference = {"a": 0.35, "b": 0.35}
    outcomes = [Outcome(FOUR[0], {"a": 0.0, "b": 0.35}, "Transient op started"),
                Outcome(FOUR[1], {"a": 0.35, "b": 0.0})]
    rows = faults.rank(reference, outcomes, ["a", "b"], Window(0.1))
    assert rows[0][:2] == ("b", 1)
    assert rows[1][:2] == ("a", 0)


def test_undetected_groups_by_block_and_kind():
    outcomes = [Outcome(Fault("xcore.xcmp_a.xtail", "open", ("g",)), {"flag": 0.0}),
                Outcome(Fault("xcore.xcmp_a.xinp", "open", ("g",)), {"flag": 0.0}),
                Outcome(Fault("xcore.xcmp_a.xinn", "open", ("g",)), {"flag": 1.8}),
                Outcome(Fault("xcore.xcap_a", "open", ("c0",)), {"flag": 0.0})]
    groups = faults.undetected_groups(outcomes, "flag", 1.8)
    assert groups == [(("xcore.xcmp_a", "gate open"), 2), (("xcore", "top open"), 1)]


def transient_block(label, low, high, node, extra=()):
    return [f"fault_begin {label}", *extra, f"v(flag) = {high:e}", f"v(xcore.tnode) = {node:e}",
            f"flag_low = {low:e}", f"flag_high = {high:e}", f"fault_end {label}"]


def test_transient_solutions_are_read_by_the_flag_window():
    text = log(transient_block("reference", 0.0, 0.01, 0.30), transient_block(0, 1.7, 1.8, 0.9),
               transient_block(1, 0.0, 1.8, 0.5), transient_block(2, 0.0, 0.02, 0.31),
               transient_block(3, 1.0, 1.79, 0.0), transient_block("reference", 0.0, 0.01, 0.30))
    solved, outcomes = faults.read_session(text, FOUR, PROBES, transient=True)
    assert [solution.reading(1.8) for solution in solved] == ["steadily low", "steadily low"]
    assert [outcome.reading(1.8) for outcome in outcomes] == ["steadily high", "toggling", "steadily low",
                                                              "steadily high"]
    assert [outcome.flagged("flag", 1.8) for outcome in outcomes] == [True, False, False, True]

    # the window decides, not the last value
    assert not Outcome(FOUR[0], {"flag": 1.8}, "", (0.3, 1.8)).flagged("flag", 1.8)
    assert Outcome(FOUR[0], {"flag": 0.0}, "", (1.2, 1.8)).flagged("flag", 1.8)


@pytest.mark.parametrize("lines, message", [
    (["v(flag) = 1.8", "v(xcore.tnode) = 0.3", "flag_high = 1.8"], "no FLAG window"),
    (["v(flag) = 1.8", "v(xcore.tnode) = 0.3", "flag_low = 1.8", "flag_high = 0.2"], "above high"),
    (["v(flag) = 1.8", "v(xcore.tnode) = 0.3", "flag_low = ", "flag_high = 1.8"], "no FLAG window"),
    (["v(flag) = 1.8", "flag_low = 1.8", "flag_high = 1.8"], "no value of xcore.tnode"),
    (["Error: timestep too small", "v(flag) = 1.8", "v(xcore.tnode) = 0.3", "flag_low = 1.8", "flag_high = 1.8"],
     "timestep too small"),
])
def test_broken_transient_fails_that_fault(lines, message):
    text = log(transient_block("reference", 0.0, 0.0, 0.3), ["fault_begin 0", *lines, "fault_end 0"],
               *[transient_block(index, 0.0, 0.0, 0.3) for index in (1, 2, 3)],
               transient_block("reference", 0.0, 0.0, 0.3))
    _, outcomes = faults.read_session(text, FOUR, PROBES, transient=True)
    assert message in outcomes[0].failed
    assert not outcomes[0].flagged("flag", 1.8)
    with pytest.raises(ScanError):
        outcomes[0].reading(1.8)


def test_transient_control_reads_flag_over_the_last_window():
    found = faults.fault_list(devices())
    inserted = faults.insert(devices(), found)
    lines = faults.transient_control(found[:2], inserted, ["flag", "out"], "flag", 4e-6, 1e-6)
    assert lines.count("tran 1e-08 4e-06 uic") == 4
    assert lines.count("meas tran flag_low min v(flag) from=3e-06 to=4e-06") == 4
    assert lines.count("meas tran flag_high max v(flag) from=3e-06 to=4e-06") == 4
    assert 'echo "v(out) = $&probe1"' in lines
    assert lines.index("alter rfault0 = 10") < lines.index("echo fault_begin 0") < lines.index("alter rfault0 = 1e+12")
    assert not any(line.startswith("optran") or line == "op" for line in lines)
    with pytest.raises(ScanError):
        faults.transient_control(found[:1], inserted, ["flag"], "flag", 1e-6, 2e-6)


def test_distance_outside_the_window():
    assert faults.beyond(0.40, 0.25, 0.34) == pytest.approx(0.06)
    assert faults.beyond(0.20, 0.25, 0.34) == pytest.approx(0.05)
    assert faults.beyond(0.30, 0.25, 0.34) == pytest.approx(-0.04)
    with pytest.raises(ScanError):
        faults.beyond(0.3, 0.34, 0.25)


def test_margin_counts_a_fault_once_in_either_phase():
    first = {FOUR[0]: Outcome(FOUR[0], {"flag": 1.8, "tnode": 0.40}),
             FOUR[1]: Outcome(FOUR[1], {"flag": 1.8, "tnode": 0.35}),
             FOUR[2]: Outcome(FOUR[2], {"flag": 0.0, "tnode": 0.30}),
             FOUR[3]: Outcome(FOUR[3], {"flag": 0.0, "tnode": 0.10})}
    second = {FOUR[2]: Outcome(FOUR[2], {"flag": 1.8, "tnode": 0.20}),
              FOUR[3]: Outcome(FOUR[3], {"flag": 1.8, "tnode": 0.24}, "Error: no convergence")}
    # 0.40 clears 0.34 by 60 mV, 0.35 only by 10 mV, phase two's 0.20 clears 0.25 by 50 mV, a failed one never counts
    assert faults.with_margin([first, second], FOUR, "tnode", 0.25, 0.34, 0.025, "flag", 1.8) == 2
    assert faults.with_margin([second, first], FOUR, "tnode", 0.25, 0.34, 0.025, "flag", 1.8) == 2
    assert faults.with_margin([first, second], FOUR, "tnode", 0.25, 0.34, 0.005, "flag", 1.8) == 3
    assert faults.with_margin([first, second], FOUR, "tnode", 0.25, 0.34, 0.055, "flag", 1.8) == 1


def test_parallel_units_stand_as_one():
    units = devices("netlist_parallel_units.spice", "units")
    kept, counts = faults.parallel_representatives(units)
    assert [device.path for device in kept] == ["xu0", "xlong", "xother"]
    assert counts == {"xu0": 3, "xlong": 1, "xother": 1}
    assert len(faults.fault_list(kept)) == 18


def test_parallel_units_in_either_order():
    units = list(reversed(devices("netlist_parallel_units.spice", "units")))
    kept, counts = faults.parallel_representatives(units)
    assert [device.path for device in kept] == ["xother", "xlong", "xu2"]
    assert counts["xu2"] == 3 and sum(counts.values()) == 5
