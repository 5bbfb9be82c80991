#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, spice, waveform  # noqa: E402

CODE = 32
EN_AT = 0.5e-6
RAMP = 10e-6
# test mode is left once the bias has settled, with the ramps where each test phase put them
TEST_EXIT = 3e-6
# the string's top node carries VREF when the loop has settled, so its current is this node over the string
BIAS_NODE = "xdut.xvtoi.string_top"
STRING_SOURCE = "xdut.xvtoi.string_bottom"


def startup_deck(setup, case):
    titles = {"enable": "enable", "ramp": "a supply ramp", "test": "test phase a", "test_b": "test phase b"}
    lines = [f"thevix start-up from {titles[case]}", setup.includes(levels=("thevix_analog",))]
    if case in ("test", "test_b"):
        lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference())
        lines.append(deck.pin("en", "en", "{vdd}"))
        lines.append(f"vtest test_drive 0 pwl(0 {{vdd}} {TEST_EXIT:.6g} {{vdd}} {TEST_EXIT + deck.EDGE:.6g} 0)")
        lines.append(f"rtest test_drive test {deck.SOURCE_OHMS}")
        lines.append(deck.pin("chk", "chk", 0))
        stop = TEST_EXIT + 4e-6
    elif case == "ramp":
        lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})\nvground vss 0 0")
        lines.append(deck.reference())
        lines.append(f"ven en_drive 0 pwl(0 0 {RAMP:.6g} {{vdd}})\nren en_drive en {deck.SOURCE_OHMS}")
        stop = RAMP + 6e-6
    else:
        lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference())
        lines.append(deck.pin("en", "en", "{vdd}", EN_AT))
        stop = EN_AT + 6e-6
    if case not in ("test", "test_b"):
        lines.append(deck.pin("test", "test", 0))
        lines.append(deck.pin("chk", "chk", 0))
    lines.append(deck.pin("phase", "phase", "{vdd}" if case == "test_b" else 0))
    lines.append(deck.code_pins(CODE))
    lines.append("xdut vdd vss vref en test phase chk code0 code1 code2 code3 code4 code5 flag clk thevix_analog")
    lines.append("cclk clk vss 50f")
    lines.append(deck.COARSE_OPTIONS)
    lines.append(".control\nset num_threads=1\n"
                 f"tran {deck.TRAN_STEP} {stop:.6g}\n"
                 f"wrdata startup.txt v(clk) v({BIAS_NODE},{STRING_SOURCE}) v(vdd)\n"
                 ".endc\n.end\n")
    return "\n".join(lines)


def measure(setup, folder, case):
    spice.run(startup_deck(setup, case), folder, "startup")
    time, (clock, bias, supply) = spice.read_wrdata(folder / "startup.txt", 3)
    start = {"enable": EN_AT, "ramp": RAMP, "test": TEST_EXIT, "test_b": TEST_EXIT}[case]
    level = 0.5 * setup.vdd
    first_edge = waveform.first_settled_edge(time, clock, level, start)
    settle = waveform.settle_time(time, bias, start, 0.01)
    return first_edge, settle


def main():
    setup, args = cli.setup("start-up from enable and from a supply ramp")
    enable_edge, enable_settle = measure(setup, setup.folder / "startup_enable", "enable")
    ramp_edge, ramp_settle = measure(setup, setup.folder / "startup_ramp", "ramp")
    test_edge, _ = measure(setup, setup.folder / "startup_test", "test")
    test_b_edge, _ = measure(setup, setup.folder / "startup_test_b", "test_b")
    cli.emit("enable_first_edge_us", enable_edge * 1e6)
    cli.emit("ramp_first_edge_us", ramp_edge * 1e6)
    cli.emit("enable_bias_settle_us", enable_settle * 1e6)
    cli.emit("ramp_bias_settle_us", ramp_settle * 1e6)
    cli.emit("test_a_exit_edge_us", test_edge * 1e6)
    cli.emit("test_b_exit_edge_us", test_b_edge * 1e6)
    cli.emit("test_exit_edge_us", max(test_edge, test_b_edge) * 1e6)
    cli.emit("first_edge_us", max(enable_edge, ramp_edge) * 1e6)
    cli.emit("bias_settle_us", max(enable_settle, ramp_settle) * 1e6)
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
