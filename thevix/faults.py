"""Fault lists of the self-test, their insertion into a flattened netlist, and what a scan makes of them."""

import dataclasses
import re

from thevix import netlist

SHORT_OHMS = 10.0
OPEN_OHMS = 10e6

# every fault element sits in the netlist at once, at a value that leaves the circuit as drawn
IDLE_SHORT_OHMS = 1e12
IDLE_OPEN_OHMS = 1e-3

SHORTS = {"mos": (("d", "s"), ("g", "s"), ("g", "d")), "cap": (("c0", "c1"),), "res": (("r0", "r1"),)}
OPENS = {"mos": ("d", "g", "s"), "cap": ("c0",), "res": ("r0",)}
LABELS = {"d": "drain", "g": "gate", "s": "source", "c0": "top", "c1": "bottom", "r0": "end", "r1": "end"}

BEGIN = re.compile(r"^fault_begin (\S+)\s*$")
END = re.compile(r"^fault_end (\S+)\s*$")
VALUE = re.compile(r"^v\(([^)\s]+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"(\berror\b|transient op|no such vector|singular matrix|timestep too small|aborted"
                     r"|not converge|failed$)", re.IGNORECASE)
# stepping that fails over to the next method is no failure of the operating point
STEPPING = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
WINDOW = re.compile(r"^flag_(low|high)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
REFERENCE = "reference"


class ScanError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Fault:
    device: str
    kind: str
    terminals: tuple
    group: str = ""

    @property
    def name(self):
        return f"{self.device} {self.kind} {'-'.join(self.terminals)}"

    @property
    def family(self):
        """The kind of fault without the device, as 'gate open' or 'drain-source short'."""
        return "-".join(LABELS[terminal] for terminal in self.terminals) + f" {self.kind}"

    @property
    def ohms(self):
        return SHORT_OHMS if self.kind == "short" else OPEN_OHMS

    @property
    def idle_ohms(self):
        return IDLE_SHORT_OHMS if self.kind == "short" else IDLE_OPEN_OHMS


def fault_list(devices, group="", where=None):
    """Shorts and opens of every kit transistor, capacitor and resistor whose path passes where."""
    faults = []
    for device in devices:
        if device.kind not in SHORTS or (where is not None and not where(device.path)):
            continue
        terminals = device.terminals()
        for pair in SHORTS[device.kind]:
            missing = [name for name in pair if name not in terminals]
            if missing:
                raise ScanError(f"{device.path} has no terminal {missing[0]}")
            faults.append(Fault(device.path, "short", pair, group))
        for name in OPENS[device.kind]:
            faults.append(Fault(device.path, "open", (name,), group))
    return faults


def parallel_representatives(devices):
    """The first of each set of devices alike in kind, model, nets and sizes, and how many each stands for.

    Such devices sit in parallel on the same nets, so a short or open of any one of them is the same
    circuit, and one of them carries the set's faults.
    """
    first = {}
    counts = {}
    for device in devices:
        key = (device.kind, device.model, tuple(device.nodes), device.value,
               tuple(sorted((name, str(value)) for name, value in device.params.items())))
        if key not in first:
            first[key] = device
            counts[device.path] = 0
        counts[first[key].path] += 1
    return list(first.values()), counts


def element_name(index):
    return f"rfault{index}"


@dataclasses.dataclass
class Inserted:
    devices: list
    elements: list
    faults: list

    def element(self, fault):
        return self.elements[self.faults.index(fault)]

    def lines(self):
        return [device.line() for device in self.devices] + [element.line() for element in self.elements]


def insert(devices, faults, active=()):
    """A copy of devices with an element for every fault, at its fault value if active and idle otherwise.

    An open moves the device's terminal to a pin node of its own and joins the pin to the old net through
    the open's resistor. Shorts join the device's pins, so they stay at the device when opens are present.
    """
    by_path = {device.path: device for device in devices}
    nets = {node for device in devices for node in device.nodes}
    active = set(active)
    unknown = [fault for fault in active if fault not in faults]
    if unknown:
        raise ScanError(f"active fault {unknown[0].name} is not in the fault list")

    pins = {}
    for fault in faults:
        if fault.device not in by_path:
            raise ScanError(f"no device {fault.device} for fault {fault.name}")
        if fault.kind == "open":
            pin = f"{fault.device}_{fault.terminals[0]}_pin"
            if pin in nets:
                raise ScanError(f"pin node {pin} is already a net")
            pins[(fault.device, fault.terminals[0])] = pin

    copies = []
    for device in devices:
        copy = dataclasses.replace(device, nodes=list(device.nodes), params=dict(device.params))
        names = list(device.terminals())
        for position, name in enumerate(names):
            if (device.path, name) in pins:
                copy.nodes[position] = pins[(device.path, name)]
        copies.append(copy)

    elements = []
    for index, fault in enumerate(faults):
        device = by_path[fault.device]
        terminals = device.terminals()
        if fault.kind == "open":
            terminal = fault.terminals[0]
            nodes = [pins[(fault.device, terminal)], terminals[terminal]]
        else:
            nodes = [pins.get((fault.device, name), terminals[name]) for name in fault.terminals]
        ohms = fault.ohms if fault in active else fault.idle_ohms
        elements.append(netlist.Device(element_name(index), "resistor", nodes, "", {}, f"{ohms:g}", "r"))
    return Inserted(copies, elements, list(faults))


def control(faults, inserted, probes, step=10e-9):
    """Control lines that solve the circuit as drawn, then each fault in turn, then the circuit again.

    Each solution is an operating point. Faults are marked in the log by their place in this list, which may be
    a share of the inserted one.
    """
    printed = "print " + " ".join(f"v({node})" for node in probes)

    def solve(label):
        return [f"echo fault_begin {label}", "destroy all", "op", printed, f"echo fault_end {label}"]

    # a zero step turns off ngspice's own fallback to a transient, so a failed operating point shows
    return [f"optran 1 1 1 0 {step:g} 0"] + _each_fault(faults, inserted, solve)


def _each_fault(faults, inserted, solve):
    """The circuit as drawn, each fault in turn with its element at the fault value, then the circuit again."""
    lines = solve(REFERENCE)
    for index, fault in enumerate(faults):
        name = inserted.element(fault).spice_name
        lines.append(f"alter {name} = {fault.ohms:g}")
        lines += solve(index)
        lines.append(f"alter {name} = {fault.idle_ohms:g}")
    return lines + solve(REFERENCE)


def transient_control(faults, inserted, probes, flag, settle, window, step=10e-9):
    """Control lines that run each fault as a power-up transient and read FLAG as a tester would.

    Every node starts at zero. FLAG's lowest and highest levels over the last window seconds are printed as
    flag_low and flag_high, and every probe at the end of the run as v(node).
    """
    if not 0 < window < settle:
        raise ScanError(f"a FLAG window of {window:g} s does not fit a {settle:g} s transient")

    def solve(label):
        lines = [f"echo fault_begin {label}", "destroy all", f"tran {step:g} {settle:g} uic",
                 f"meas tran flag_low min v({flag}) from={settle - window:g} to={settle:g}",
                 f"meas tran flag_high max v({flag}) from={settle - window:g} to={settle:g}",
                 "let last = length(time) - 1"]
        for index, node in enumerate(probes):
            lines += [f"let probe{index} = v({node})[last]", f'echo "v({node}) = $&probe{index}"']
        lines += ['echo "flag_low = $&flag_low"', 'echo "flag_high = $&flag_high"', f"echo fault_end {label}"]
        return lines

    return _each_fault(faults, inserted, solve)


@dataclasses.dataclass
class Outcome:
    """One solution of a fault; window holds FLAG's lowest and highest levels where a transient decided it."""

    fault: Fault
    values: dict
    failed: str = ""
    window: tuple = ()

    def flagged(self, flag, vdd):
        if self.failed:
            return False
        if self.window:
            return self.window[0] > vdd / 2
        return self.values[flag] > vdd / 2

    def reading(self, vdd):
        """What a tester sampling FLAG over the window reads."""
        if not self.window:
            raise ScanError("no FLAG window for this solution")
        low, high = self.window
        if low > vdd / 2:
            return "steadily high"
        if high < vdd / 2:
            return "steadily low"
        return "toggling"


def read_session(log, faults, probes, transient=False):
    """The two solutions of the circuit as drawn and one outcome a fault, from one session's log.

    An operating point that ngspice found only by its fallback transient counts as failed, because the
    transient can end with a latch still metastable. With transient, each solution is a power-up transient
    and must carry FLAG's window.
    """
    probes = [node.lower() for node in probes]
    segments, current, label = {}, None, None
    for line in log.splitlines():
        line = line.strip()
        begin, end = BEGIN.match(line), END.match(line)
        if begin:
            if current is not None:
                raise ScanError(f"fault {label} has no end in the log")
            label, current = begin[1], []
        elif end:
            if current is None or end[1] != label:
                raise ScanError(f"fault {end[1]} ends without a beginning")
            segments.setdefault(label, []).append(current)
            current = None
        elif current is not None:
            current.append(line)
        elif FAILURE.search(line) and not STEPPING.search(line) and not line.lower().startswith("warning"):
            raise ScanError(f"session failed outside any fault: {line}")
    if current is not None:
        raise ScanError(f"the log stops inside fault {label}")

    references = segments.pop(REFERENCE, [])
    if len(references) != 2:
        raise ScanError(f"expected two solutions of the circuit as drawn, found {len(references)}")
    solved = [_outcome(None, lines, probes, transient) for lines in references]
    for outcome in solved:
        if outcome.failed:
            raise ScanError(f"the circuit as drawn did not solve: {outcome.failed}")

    outcomes = []
    for index, fault in enumerate(faults):
        found = segments.pop(str(index), [])
        if len(found) != 1:
            raise ScanError(f"fault {fault.name} appears {len(found)} times in the log")
        outcomes.append(_outcome(fault, found[0], probes, transient))
    if segments:
        raise ScanError(f"the log holds faults that were not asked for: {', '.join(sorted(segments))}")
    return solved, outcomes


def _outcome(fault, lines, probes, transient=False):
    values, window, failed = {}, {}, ""
    for line in lines:
        match, level = VALUE.match(line), WINDOW.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
        elif transient and level:
            window[level[1].lower()] = float(level[2])
        elif FAILURE.search(line) and not STEPPING.search(line) and not failed:
            failed = line
    missing = [node for node in probes if node not in values]
    if missing and not failed:
        failed = f"no value of {missing[0]}"
    if transient and not failed:
        if set(window) != {"low", "high"}:
            failed = "no FLAG window in the transient"
        elif window["low"] > window["high"]:
            failed = f"FLAG window low {window['low']:.4g} V above high {window['high']:.4g} V"
    if transient and not failed:
        return Outcome(fault, values, failed, (window["low"], window["high"]))
    return Outcome(fault, values, failed)


def check_references(solved, probes, tolerance=0.1, strict=(), strict_tolerance=2e-3):
    """Raise when the two solutions as drawn disagree at a strict node, which means a fault was not put back.

    The strict nodes are those the checker reads. The other probes are returned where they move by
    more than the loose tolerance, because the internal node of a stack whose devices are both off
    is held only by leakage and may settle anywhere between the rails from one solution to the next.
    """
    first, last = solved
    moved = []
    for node in probes:
        if node not in first.values or node not in last.values:
            raise ScanError(f"v({node}) is missing from a solution of the circuit as drawn")
        change = abs(first.values[node] - last.values[node])
        if node in strict and change > strict_tolerance:
            raise ScanError(f"v({node}) is {first.values[node]:.4g} V before the faults and "
                            f"{last.values[node]:.4g} V after them")
        if node not in strict and change > tolerance:
            moved.append((node, first.values[node], last.values[node]))
    return moved


@dataclasses.dataclass
class Coverage:
    faults: int
    detected: int
    failed: int

    @property
    def percent(self):
        if not self.faults:
            raise ScanError("no faults to cover")
        return 100.0 * self.detected / self.faults


def coverage(outcomes, flag, vdd):
    """Detected faults over all faults; a fault whose solution failed counts as undetected."""
    return Coverage(len(outcomes), sum(outcome.flagged(flag, vdd) for outcome in outcomes),
                    sum(bool(outcome.failed) for outcome in outcomes))


@dataclasses.dataclass(frozen=True)
class Window:
    """A checker window placed on a node: a share of the node's level, never narrower than floor volts."""

    share: float
    floor: float = 0.0

    @classmethod
    def from_taps(cls, low, high, reference):
        """The window of a checker whose taps sit at low and high volts on a reference."""
        if not 0 < low < high < reference:
            raise ScanError(f"taps at {low:.4g} and {high:.4g} V make no window on {reference:.4g} V")
        return cls((high - low) / (high + low), (high - low) / 2)

    def bounds(self, level):
        half = max(self.share * abs(level), self.floor)
        return level - half, level + half

    def outside(self, level, value):
        low, high = self.bounds(level)
        return not low <= value <= high


def rank(reference, outcomes, nodes, window):
    """(node, faults that move it outside the window, share of all faults), best first."""
    if not outcomes:
        raise ScanError("no faults to rank nodes by")
    rows = []
    for node in nodes:
        moved = sum(1 for outcome in outcomes
                    if not outcome.failed and window.outside(reference[node], outcome.values[node]))
        rows.append((node, moved, moved / len(outcomes)))
    rows.sort(key=lambda row: (-row[1], row[0]))
    return rows


def undetected_groups(outcomes, flag, vdd):
    """Undetected faults counted by block and kind of fault, largest group first."""
    groups = {}
    for outcome in outcomes:
        if outcome.flagged(flag, vdd):
            continue
        block = outcome.fault.device.rsplit(".", 1)[0] if "." in outcome.fault.device else ""
        key = (block, outcome.fault.family)
        groups[key] = groups.get(key, 0) + 1
    return sorted(groups.items(), key=lambda item: (-item[1], item[0]))


def beyond(value, low, high):
    """How far value lies outside the window from low to high; negative inside it."""
    if not low < high:
        raise ScanError(f"window from {low:.4g} to {high:.4g} V is empty")
    return max(low - value, value - high)


def with_margin(phases, faults, node, low, high, margin, flag, vdd):
    """Faults that some phase flags with the node at least margin volts outside the window."""
    found = 0
    for fault in faults:
        for outcomes in phases:
            outcome = outcomes.get(fault)
            if outcome is not None and outcome.flagged(flag, vdd) and beyond(outcome.values[node], low, high) >= margin:
                found += 1
                break
    return found
