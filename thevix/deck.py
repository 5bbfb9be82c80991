"""Model headers, cell lists and the shared stimulus of the project's decks."""

import os
import re
from pathlib import Path

from thevix import kit

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("thevix_vtoi", "thevix_dac", "thevix_comparator", "thevix_latch", "thevix_core", "thevix_checker")
LEVELS = ("thevix_analog", "thevix")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# pins are driven through this impedance with these edges
SOURCE_OHMS = 500
EDGE = 200e-12

# transient settings of the oscillator runs
# trtol=1 tightens the step at each comparator edge, so a 1 ns ceiling keeps the period within
# about 0.01% of a 20 ps fixed-step run at a sixteenth of the time; the KLU solver takes 12 to 42% less
# CPU with the period within 0.004% (doc/failures.rst, CPU time of CI on the repaired core)
TRAN_STEP = "1n"
TRAN_OPTIONS = ".options trtol=1 klu"
# benches that read an edge time, not a period, take a looser truncation error
COARSE_OPTIONS = ".options trtol=7 klu"
# the search bench runs the whole macro for 140 us and resolves one count in 128, so its ceiling is
# 2 ns; ngspice holds trtol at 1 in decks with XSPICE devices, and the KLU solver takes 29% less CPU
# than the default one with CLK's mean period within 0.003% (doc/failures.rst, Search deck); device
# bypass takes 27 to 33% less again with CLK within 0.05% over the first 40 us at the three corners,
# where it moved the trim bench's oscillator runs by up to 0.18%, so it is used here alone
SEARCH_STEP = "2n"
SEARCH_OPTIONS = ".options klu bypass=1"

# the DAC's load in block runs: the core's steering switch to ramp a, closed
STEERING_LOAD = ("xsteer_a rampa 0 ichg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58"
                 " ps=4.58")


class DeckError(RuntimeError):
    pass


class Setup:
    """Where a run takes its models and cells from, and the corner it stands at."""

    def __init__(self, header, netlist, folder, process, temp, vdd, seed=None):
        self.header_text = Path(header).read_text()
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.process = process
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.seed = seed
        if not self.netlist.is_file():
            raise DeckError(f"no cell netlist {self.netlist}")

    def header(self, temp=None, vdd=None, seed=None):
        """The corner's model header at another temperature, supply or mismatch seed."""
        lines = self.header_text.splitlines()
        temps = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
        supplies = [index for index, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line, re.I)]
        if len(temps) != 1 or len(supplies) != 1:
            raise DeckError("model header must set .temp and .param vdd exactly once")
        lines[temps[0]] = f".temp {self.temp if temp is None else temp:g}"
        lines[supplies[0]] = f".param vdd={self.vdd if vdd is None else vdd:g}"
        seed = self.seed if seed is None else seed
        if seed is not None:
            switches = [index for index, line in enumerate(lines) if re.match(r"\.param\s+MC_MM_SWITCH", line, re.I)]
            seeds = [index for index, line in enumerate(lines) if re.match(r"\.option\s+seed", line, re.I)]
            if len(switches) != 1 or len(seeds) != 1:
                raise DeckError("model header must set MC_MM_SWITCH and seed exactly once")
            lines[switches[0]] = ".param MC_MM_SWITCH=1"
            lines[seeds[0]] = f".option seed={int(seed)}"
        return "\n".join(lines) + "\n"

    def includes(self, temp=None, vdd=None, seed=None, levels=LEVELS):
        body = [self.header(temp, vdd, seed), f".include {self.netlist}"]
        body += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in levels]
        return "\n".join(body) + "\n"


def from_signoff():
    """The setup of a command bench that signoff runs."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
    seed = os.environ.get("SIGNOFF_SEED") or None
    return Setup(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                 os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"],
                 int(seed) if seed else None)


def kit_cells(names=KIT_CELLS):
    """The named subcircuits cut out of the kit's standard-cell netlist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise DeckError(f"no standard-cell netlist at {path}")
    text = path.read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise DeckError(f"{name} is not in {path}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def standalone(folder, process, temp, vdd, res=None, cap=None, seed=None):
    """A setup of the project's own, for make targets and design runs outside signoff."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process, temp, vdd, res, cap))
    cells = [f"* {name}\n" + (ROOT / "cells" / f"{name}.spice").read_text() for name in LEAF_CELLS]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n" + kit_cells())
    return Setup(header, netlist, folder, process, temp, vdd, seed)


def pin(name, node, level, at=None):
    """A pin driven through the source impedance, static or stepping to level at a time."""
    if at is None:
        wave = f"dc {level}"
    else:
        wave = f"pwl(0 0 {at:.6g} 0 {at + EDGE:.6g} {level})"
    return f"v{name} {node}_drive 0 {wave}\nr{name} {node}_drive {node} {SOURCE_OHMS}\n"


def code_pins(code, prefix="code"):
    if not 0 <= int(code) <= 63:
        raise DeckError(f"code {code} is outside 0 to 63")
    return "".join(pin(f"{prefix}{bit}", f"{prefix}{bit}", "{vdd}" if (int(code) >> bit) & 1 else 0)
                   for bit in range(6))


def reference():
    """VREF at 1.0 V behind the microcontroller's 1 kohm."""
    return "vref_source vref_drive 0 dc 1.0\nrref_source vref_drive vref 1k\n"


def analog(code, en_at=100e-9, test=0, check=0):
    """Supply, reference and pins of thevix_analog, oscillating at a code."""
    text = "vsupply vdd 0 {vdd}\nvground vss 0 0\n" + reference()
    text += pin("en", "en", "{vdd}", en_at)
    text += pin("test", "test", "{vdd}" if test else 0)
    text += pin("phase", "phase", 0)
    text += pin("chk", "chk", "{vdd}" if check else 0)
    text += code_pins(code)
    text += "xdut vdd vss vref en test phase chk code0 code1 code2 code3 code4 code5 flag clk thevix_analog\n"
    text += "cclk clk vss 50f\n"
    return text
