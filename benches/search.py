#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, spice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 8e6
REFCLK_HZ = 2e6
START_AT = 1e-6
# DONE rises 135 us after TRIM_START at every corner, and CLK is counted from 1 us after DONE
STOP = 140e-6
TRIM_IN = 32


def compile_logic(folder):
    vvp = folder / "thevix_trim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "thevix_trim.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def search_deck(setup, vvp):
    half = 0.5 / REFCLK_HZ
    lines = ["thevix trim search on transistors", setup.includes()]
    lines.append(f'.model thevix_trim_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]')
    lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference())
    lines.append(deck.pin("en", "en", "{vdd}", 100e-9))
    lines.append(deck.pin("test", "test", 0))
    lines.append(deck.pin("chk", "chk", 0))
    lines.append(deck.pin("rst", "rst_n", "{vdd}", 300e-9))
    lines.append(deck.pin("long", "win_long", 0))
    lines.append(deck.code_pins(TRIM_IN, prefix="trim_in"))
    lines.append(f"vstart start_drive 0 pwl(0 0 {START_AT:.6g} 0 {START_AT + deck.EDGE:.6g} {{vdd}} "
                 f"{START_AT + 1e-6:.6g} {{vdd}} {START_AT + 1e-6 + deck.EDGE:.6g} 0)")
    lines.append(f"rstart start_drive trim_start {deck.SOURCE_OHMS}")
    lines.append(f"vrefclk refclk_drive 0 pulse(0 {{vdd}} 0 {deck.EDGE:.6g} {deck.EDGE:.6g} "
                 f"{half - deck.EDGE:.6g} {2 * half:.6g})")
    lines.append(f"rrefclk refclk_drive refclk {deck.SOURCE_OHMS}")
    lines.append("xdut vdd vss vref en test chk flag clk refclk trim_start win_long "
                 "trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 "
                 "out5 out4 out3 out2 out1 out0 done rst_n thevix")
    lines.append("cclk clk vss 50f")
    for name in ("out5", "out4", "out3", "out2", "out1", "out0", "done"):
        lines.append(f"cload_{name} {name} vss 10f")
    lines.append(deck.SEARCH_OPTIONS)
    probes = "v(clk) v(done) v(out5) v(out4) v(out3) v(out2) v(out1) v(out0) v(vdd)"
    lines.append(".control\nset num_threads=1\n"
                 f"save {probes}\n"
                 f"tran {deck.SEARCH_STEP} {STOP:.6g}\n"
                 f"wrdata search.txt {probes}\n"
                 ".endc\n.end\n")
    return "\n".join(lines)


def main():
    setup, args = cli.setup("trim search on transistors with the logic in Icarus")
    folder = setup.folder / "search"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(folder)
    spice.run(search_deck(setup, vvp), folder, "search")
    time, (clock, done, *bits, supply) = spice.read_wrdata(folder / "search.txt", 9)
    level = 0.5 * float(np.median(supply))

    rises = waveform.crossings(time, done, level, "rise")
    if rises.size == 0:
        raise spice.SimulationError("DONE never rose; the search did not finish")
    finished = rises[0]
    after = finished + 1e-6
    edges, spans = waveform.periods(time, clock, level, after)
    if spans.size < 16:
        raise spice.SimulationError(f"only {spans.size} CLK periods after DONE")
    frequency = spans.size / (edges[-1] - edges[0])
    settled = time > after
    code = sum((int(np.median(bit[settled]) > level) << (5 - index)) for index, bit in enumerate(bits))

    cli.emit("search_us", (finished - START_AT) * 1e6)
    cli.emit("trim_code", code)
    cli.emit("freq_mhz", frequency / 1e6)
    cli.emit("freq_error_pct", 100.0 * (frequency / TARGET_HZ - 1.0))
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
