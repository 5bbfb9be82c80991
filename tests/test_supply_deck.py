import re
from pathlib import Path

import pytest

from thevix import spice
from thevix.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def control_block():
    text = (ROOT / "benches" / "supply.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/supply.sp has no control block"
    return match.group(0)


def deck(period=100e-9, clock=True):
    """Known supply and reference currents in each of the bench's windows, and a clock while enabled."""
    # disabled 0.5, 0.8 and 0.3 uA; running 100 uA with PHASE high and 120 uA with it low
    load = "0 0.5u 4u 0.5u 4.001u 0.8u 8u 0.8u 8.001u 100u 12.5u 100u 12.501u 120u 15.5u 120u 15.501u 0.3u"
    # the reference draws 0.05, 0.07 and 0.09 uA disabled, and 10 and 12 uA running
    reference = ("0 0.05u 4u 0.05u 4.001u 0.07u 8u 0.07u 8.001u 10u 12.5u 10u 12.501u 12u 15.5u 12u "
                 "15.501u 0.09u")
    lines = ["supply deck measurement", "vsupply vdd 0 1.8", f"iload vdd 0 pwl({load})",
             "vref_source vref_drive 0 1.0", f"iref vref_drive 0 pwl({reference})", "emid mid 0 vdd 0 0.5"]
    if clock:
        lines.append(f"vclk clk 0 pulse(0 1.8 8.537u 0.1n 0.1n {period / 2 - 0.1e-9:.6e} {period:.6e})")
    else:
        lines.append("vclk clk 0 0")
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def run(tmp_path, **shape):
    return spice.run(deck(**shape), tmp_path, "supply")


def test_disabled_windows(tmp_path):
    found = spice.figures(run(tmp_path))
    assert found["disabled_phase_low_ua"] == [pytest.approx(0.55, rel=1e-3)]
    assert found["disabled_phase_high_ua"] == [pytest.approx(0.87, rel=1e-3)]
    assert found["disabled_after_run_ua"] == [pytest.approx(0.39, rel=1e-3)]
    assert sorted(found["disabled_ua"]) == [pytest.approx(value, rel=1e-3) for value in (0.39, 0.55, 0.87)]


def test_running_windows_each_phase(tmp_path):
    found = spice.figures(run(tmp_path))
    assert found["idd_phase_high_ua"] == [pytest.approx(110.0, rel=1e-3)]
    assert found["idd_phase_low_ua"] == [pytest.approx(132.0, rel=1e-3)]
    assert found["vref_phase_low_ua"] == [pytest.approx(12.0, rel=1e-3)]
    assert sorted(found["idd_ua"]) == [pytest.approx(110.0, rel=1e-3), pytest.approx(132.0, rel=1e-3)]


def test_slow_clock_prints_no_supply_figure(tmp_path):
    # ten periods at 2 MHz run past the PHASE edge at 12.5 us
    found = spice.figures(run(tmp_path, period=0.5e-6))
    assert "idd_ua" not in found
    assert "disabled_ua" in found


def test_no_clock_fails(tmp_path):
    with pytest.raises(SimulationError):
        text = run(tmp_path, clock=False)
        spice.figures(text)["idd_ua"]


def test_edge_on_window_start_gives_no_false_figure(tmp_path):
    # a clock edge exactly at 11 us, where ngspice's measure can return a time outside the run
    text = spice.run(deck().replace("pulse(0 1.8 8.537u", "pulse(0 1.8 8.5u"), tmp_path, "supply")
    found = spice.figures(text)
    assert found.get("idd_ua", [110.0, 132.0]) in ([pytest.approx(132.0, rel=1e-3), pytest.approx(110.0, rel=1e-3)],
                                                   [pytest.approx(110.0, rel=1e-3), pytest.approx(132.0, rel=1e-3)])
