#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, loopgain, spice, waveform  # noqa: E402

CODES = (0, 63)
CELL = "thevix_vtoi"
# the loop is opened at the gate of the op-amp's feedback input, which the string top drives
FEEDBACK_DEVICE = "xin_fb"
FEEDBACK_NODE = "string_top"
RAMP_HOLD = 0.3
EN_AT = 0.2e-6
STOP = 3.2e-6
SETTLE_BAND = 0.01


def probe_cell(netlist):
    """A copy of the converter with its feedback input on a port of its own and the string top on another."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise deck.DeckError(f"{netlist} holds no subcircuit {CELL}")
    ports, body = match.group(1).split(), match.group(2)
    if any(line.lstrip().startswith("+") for line in body.splitlines()):
        raise deck.DeckError(f"{CELL} has continuation lines, which the probe copy does not handle")
    lines, found = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == FEEDBACK_DEVICE:
            if len(words) < 6 or words[2].lower() != FEEDBACK_NODE:
                raise deck.DeckError(f"{FEEDBACK_DEVICE} in {CELL} does not have its gate on {FEEDBACK_NODE}")
            words[2] = "loop_in"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise deck.DeckError(f"{CELL} has {found} instances named {FEEDBACK_DEVICE}, expected one")
    head = " ".join([".subckt", f"{CELL}_probe", *ports, FEEDBACK_NODE, "loop_in"])
    return "\n".join([head, *lines, f".ends {CELL}_probe", ""])


def surroundings(code, en_at=None):
    text = "vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference()
    text += deck.pin("en", "en", "{vdd}", en_at)
    text += deck.code_pins(code)
    text += "xdac vdd vss en pd pc code0 code1 code2 code3 code4 code5 ichg thevix_dac\n"
    text += deck.STEERING_LOAD + "\n"
    text += f"vramp_a rampa 0 {RAMP_HOLD}\n"
    # comparator tails and gain-stage sources on PB, and their input gates on VTH
    for side in ("a", "b"):
        text += (f"xtail_{side} tail_{side} pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4"
                 " ad=2.32 as=3.48 pd=10.32 ps=15.48\n")
        text += f"vtail_{side} tail_{side} 0 0.6\n"
        text += (f"xsource_{side} source_{side} pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2"
                 " ad=1.16 as=2.32 pd=4.58 ps=9.16\n")
        text += f"vsource_{side} source_{side} 0 0.3\n"
    text += "cpd pd vss 20f\ncvth vth vss 40f\ncpb pb vss 20f\n"
    return text


def loop_deck(setup, code):
    lines = [f"thevix converter loop gain at code {code}", setup.includes(levels=()), probe_cell(setup.netlist)]
    lines.append(surroundings(code))
    lines.append(f"xvtoi vdd vss vref en pd pc pb vth loop_out loop_in {CELL}_probe")
    lines.append("vprobe loop_in loop_out dc 0 ac 1\niprobe 0 loop_in dc 0 ac 0")
    lines.append(".control\nset num_threads=1\n"
                 "ac dec 20 0.1 10g\n"
                 "let va_re = real(v(loop_out))\nlet va_im = imag(v(loop_out))\n"
                 "let vb_re = real(v(loop_in))\nlet vb_im = imag(v(loop_in))\n"
                 "wrdata voltage.txt va_re va_im vb_re vb_im\n"
                 "alter @vprobe[acmag] = 0\nalter @iprobe[acmag] = 1\n"
                 "ac dec 20 0.1 10g\n"
                 "let ip_re = real(i(vprobe))\nlet ip_im = imag(i(vprobe))\n"
                 "wrdata current.txt ip_re ip_im\n"
                 ".endc\n.end\n")
    return "\n".join(lines)


def margins(setup, code, folder):
    spice.run(loop_deck(setup, code), folder, "loop")
    frequency, (va_re, va_im, vb_re, vb_im) = spice.read_wrdata(folder / "voltage.txt", 4)
    again, (ip_re, ip_im) = spice.read_wrdata(folder / "current.txt", 2)
    if again.shape != frequency.shape or not np.allclose(again, frequency):
        raise spice.SimulationError("the two probe runs have different frequency points")
    # i(vprobe) flows from loop_in to loop_out inside the source, so the current from a to b is its negative
    gain = loopgain.tian(va_re + 1j * va_im, vb_re + 1j * vb_im, -(ip_re + 1j * ip_im))
    return loopgain.margins(frequency, gain)


def enable_deck(setup):
    lines = ["thevix converter enable step", setup.includes(levels=()), surroundings(32, EN_AT)]
    lines.append("xvtoi vdd vss vref en pd pc pb vth thevix_vtoi")
    lines.append(".control\nset num_threads=1\n"
                 f"tran 1n {STOP:.6g}\n"
                 "wrdata enable.txt v(xvtoi.string_top,xvtoi.string_bottom) i(vramp_a)\n"
                 ".endc\n.end\n")
    return "\n".join(lines)


def main():
    setup, args = cli.setup("converter loop gain by Tian's method at the lowest and highest codes, and its enable settling")
    figures = []
    for code in CODES:
        phase_margin, gain_margin, crossover = margins(setup, code, setup.folder / f"loop_code{code:02d}")
        cli.emit(f"phase_margin_code{code:02d}_deg", phase_margin)
        cli.emit(f"gain_margin_code{code:02d}_db", gain_margin)
        cli.emit(f"unity_gain_code{code:02d}_mhz", crossover / 1e6)
        figures.append((phase_margin, gain_margin))
    phase_margin, gain_margin = loopgain.worst(figures)
    cli.emit("phase_margin_deg", phase_margin)
    cli.emit("gain_margin_db", gain_margin)

    folder = setup.folder / "loop_enable"
    spice.run(enable_deck(setup), folder, "enable")
    time, (string, charge) = spice.read_wrdata(folder / "enable.txt", 2)
    cli.emit("string_settle_us", waveform.settle_time(time, string, EN_AT, SETTLE_BAND) * 1e6)
    cli.emit("charge_settle_us", waveform.settle_time(time, -charge, EN_AT, SETTLE_BAND) * 1e6)
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, loopgain.LoopGainError, waveform.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
