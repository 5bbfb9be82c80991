import re
from pathlib import Path

import pytest

from thevix import spice
from thevix.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VTH = 0.4668
SLOPE = 8e6
START_A = 1.55e-6


def control_block():
    text = (ROOT / "benches" / "core.sp").read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, "benches/core.sp has no control block"
    return match.group(0)


def waves(delay_a, delay_b, slope_a=SLOPE, slope_b=SLOPE, ramp_b=True):
    """Ramp A crosses VTH, ramp B starts delay_a later, crosses VTH, and ramp A starts delay_b later."""
    cross_a = START_A + VTH / slope_a
    start_b = cross_a + delay_a
    cross_b = start_b + VTH / slope_b
    start_a2 = cross_b + delay_b
    lines = [f"vrampa rampa 0 pwl(0 0 {START_A:.6e} 0 {cross_a + 10e-9:.6e} {slope_a * (cross_a + 10e-9 - START_A):.6e} "
             f"{cross_a + 10.1e-9:.6e} 0 {start_a2:.6e} 0 {start_a2 + 100e-9:.6e} {slope_a * 100e-9:.6e})"]
    if ramp_b:
        lines.append(f"vrampb rampb 0 pwl(0 0 {start_b:.6e} 0 {cross_b + 10e-9:.6e} "
                     f"{slope_b * (cross_b + 10e-9 - start_b):.6e} {cross_b + 10.1e-9:.6e} 0)")
    else:
        lines.append("vrampb rampb 0 0")
    lines.append(f"vvth vth 0 {VTH}")
    # a clock of 62.5 ns half periods, edges 1 ns after each crossing
    lines.append(f"vclk clk 0 pulse(0 1.8 {cross_a + 1e-9:.6e} 0.1n 0.1n 62.4n 125n)")
    return "\n".join(lines)


def run(tmp_path, **shape):
    deck = "core deck measurement\n" + waves(**shape) + "\n" + control_block() + "\n.end\n"
    return spice.run(deck, tmp_path, "core")


def test_delays_of_both_ramps(tmp_path):
    text = run(tmp_path, delay_a=3e-9, delay_b=4e-9)
    assert spice.figure(text, "delay_a_ns") == pytest.approx(3.0, abs=0.02)
    assert spice.figure(text, "delay_b_ns") == pytest.approx(4.0, abs=0.02)
    assert spice.figure(text, "delay_ns") == pytest.approx(4.0, abs=0.02)


def test_worst_delay_in_either_order(tmp_path):
    text = run(tmp_path, delay_a=4e-9, delay_b=3e-9)
    assert spice.figure(text, "delay_ns") == pytest.approx(4.0, abs=0.02)


def test_start_taken_back_along_each_slope(tmp_path):
    text = run(tmp_path, delay_a=2e-9, delay_b=2e-9, slope_b=SLOPE / 2)
    assert spice.figure(text, "delay_a_ns") == pytest.approx(2.0, abs=0.02)


def test_half_period_of_the_clock(tmp_path):
    text = run(tmp_path, delay_a=3e-9, delay_b=3e-9)
    assert spice.figure(text, "half_period_ns") == pytest.approx(62.5, abs=0.01)


def test_a_ramp_that_never_starts_fails(tmp_path):
    with pytest.raises(SimulationError):
        text = run(tmp_path, delay_a=3e-9, delay_b=3e-9, ramp_b=False)
        spice.figure(text, "delay_ns")
