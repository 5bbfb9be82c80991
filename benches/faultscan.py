#!/usr/bin/env python3
import dataclasses
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, faults, netlist, spice  # noqa: E402

TOP = "thevix_analog"
SCHEMATIC_CORE = ("thevix_comparator", "thevix_latch", "thevix_core")
CODE = 32
FLAG = "flag"

# the same split at every corner, so each run takes the same sessions
SESSIONS = 16
# one process a signoff slot, so the scan does not slow the search runs beside it
WORKERS = 1

# test phases, by the level of the PHASE pin
PHASES = (0, 1)

# a core fault whose operating point fails is run again as a power-up transient and decided by FLAG over
# its last microsecond, as a tester samples it; the count is capped because each such run costs 10 to 30 s of
# CPU. A converter or DAC fault whose operating point fails counts as undetected, because those two
# coverages are extra figures.
RETRIED = ("core",)
RETRY_LIMIT = 24

# the converter's and DAC's faults are read in the first phase only, and only when asked for (make faultscan),
# because they add about a third to the scan's CPU time and no row binds them
BOTH_PHASES = ("core",)
SETTLE = 4e-6
FLAG_WINDOW = 1e-6

# the KLU solver takes about 20% less CPU a session, and it solves some operating points that the default
# solver fails (doc/failures.rst, CPU time of CI on the repaired core)
SESSION_OPTIONS = ".options klu"

# spread of the fault-free watched node over mismatch, temperature and corner in the false-flag runs
# (bist bench), the margin by which a detection should clear the window
MARGIN = 0.025

PORTS = {"VDD": "vdd", "VSS": "vss", "VREF": "vref", "EN": "en", "TEST": "test", "PHASE": "phase", "CHK_EN": "chk",
         **{f"CODE{bit}": f"code{bit}" for bit in range(6)}, "FLAG": FLAG, "CLK": "clk"}
CORE_INPUTS = ("VDD", "VSS", "EN", "TEST", "PB", "VTH")


class BenchError(RuntimeError):
    pass


def library(setup):
    # the scan's coverage is the schematic core's, so the drawn core's extraction is passed over
    cells = netlist.Library()
    for name in SCHEMATIC_CORE:
        cells.read(deck.ROOT / "cells" / f"{name}.spice")
    cells.read(setup.netlist, skip_defined=True)
    cells.read(deck.ROOT / "cells" / f"{TOP}.spice", skip_defined=True)
    return cells


def instance(cells, model):
    found = netlist.instances_of(cells, TOP, model)
    if len(found) != 1:
        raise BenchError(f"{TOP} holds {len(found)} instances of {model}, expected one")
    return found[0]


def plan(cells):
    """The flat circuit, the three fault lists and the nodes to print."""
    devices = netlist.flatten(cells, TOP, PORTS)
    core, dac, vtoi, checker = (instance(cells, model) for model in
                                ("thevix_core", "thevix_dac", "thevix_vtoi", "thevix_checker"))
    # parallel copies of one unit share every net, so one copy carries the set's faults
    kept, _ = faults.parallel_representatives(devices)
    groups = {
        "core": faults.fault_list(kept, "core", lambda path: path.startswith(core + ".")),
        "vtoi": faults.fault_list(kept, "vtoi", lambda path: path.startswith(vtoi + ".")),
        "dac": faults.fault_list(kept, "dac", lambda path: path.startswith(dac + ".")),
    }
    for name, found in groups.items():
        if not found:
            raise BenchError(f"the {name} fault list is empty")

    # nets of the core at a transistor or capacitor, less its inputs and supplies; ladder taps stay out
    inputs = {netlist.port_net(cells, TOP, core, port) for port in CORE_INPUTS} | {"0"}
    inputs = {PORTS.get(net.upper(), net) for net in inputs}
    candidates = sorted({node for device in devices if device.path.startswith(core + ".")
                         and device.kind in ("mos", "cap") for node in device.nodes[:3]} - inputs)
    taps = [f"{checker}.vl", f"{checker}.vh"]
    nets = {node for device in devices for node in device.nodes}
    if not all(tap in nets for tap in taps):
        taps = []
    probes = [FLAG, "vref", *taps, *candidates]
    watched = PORTS.get(netlist.port_net(cells, TOP, checker, "TNODE").upper(),
                        netlist.port_net(cells, TOP, checker, "TNODE"))
    return devices, groups, candidates, taps, probes, watched


def stimulus(phase):
    text = "vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference()
    text += deck.pin("en", "en", "{vdd}") + deck.pin("test", "test", "{vdd}") + deck.pin("chk", "chk", "{vdd}")
    text += deck.pin("phase", "phase", "{vdd}" if phase else 0)
    text += deck.code_pins(CODE)
    return text + "cclk clk vss 50f\n"


def session_deck(setup, circuit, control, title, phase):
    lines = [f"* {title}", setup.header().rstrip(), f".include {setup.netlist}", stimulus(phase).rstrip(),
             *circuit.lines(), SESSION_OPTIONS, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_session(folder, text):
    """Run one session; the log is read fault by fault, so an error inside one fault is not fatal here."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "scan.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # ngspice buffers its output in a pipe but not its warnings, so both are unbuffered to keep each
    # convergence message beside the fault that caused it
    try:
        result = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", "scan.sp"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
    except FileNotFoundError as error:
        raise spice.SimulationError("ngspice or stdbuf is not installed") from error
    (folder / "scan.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"{folder / 'scan.sp'} exited with {result.returncode}")
    return result.stdout


def run_sessions(folder, texts):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_session, folder / name, text) for name, text in texts.items()]
        return [job.result() for job in jobs]


def same_references(solved, probes, strict):
    """Nodes outside strict whose fault-free level differs between the solutions as drawn."""
    moved = {}
    for reference in solved[1:]:
        for node, first, other in faults.check_references([solved[0], reference], probes, strict=strict):
            moved.setdefault(node, (first, other))
    return moved


def sessions(setup, devices, chunks, name, title, phase, control):
    """Decks of one session a chunk, each holding its own chunk's fault elements and no others."""
    texts = {}
    for index, chunk in enumerate(chunks):
        circuit = faults.insert(devices, chunk)
        texts[f"{name}{index}"] = session_deck(setup, circuit, control(chunk, circuit), f"{title} {index}", phase)
    return texts


def scan_phase(setup, devices, folder, phase, chosen, probes, strict):
    """Outcomes of the chosen faults in one test phase, and the fault-free solution of that phase."""
    # an idle fault element leaves the circuit as drawn, and each one adds a node, so a session
    # carries only the elements of its own faults
    chunks = [chunk for chunk in (chosen[index::SESSIONS] for index in range(SESSIONS)) if chunk]
    texts = sessions(setup, devices, chunks, f"phase{phase}_op", f"fault scan of {TOP}, phase {phase}, session",
                     phase, lambda chunk, circuit: faults.control(chunk, circuit, probes))
    solved, outcomes = [], {}
    for chunk, log in zip(chunks, run_sessions(folder, texts)):
        references, found = faults.read_session(log, chunk, probes)
        solved += references
        outcomes.update(zip(chunk, found))
    moved = same_references(solved, probes, strict)
    reference = solved[0].values
    if reference[FLAG] > setup.vdd / 2:
        raise BenchError(f"FLAG is high ({reference[FLAG]:.3g} V) in phase {phase} on the circuit as drawn")

    # failed operating points, up to the limit, as power-up transients read by FLAG
    failed = [fault for fault in chosen if outcomes[fault].failed and fault.group in RETRIED]
    retry, skipped = failed[:RETRY_LIMIT], failed[RETRY_LIMIT:]
    for fault in skipped:
        outcomes[fault] = dataclasses.replace(outcomes[fault], failed=f"operating point failed, and the "
                                              f"{RETRY_LIMIT} transients of this phase were spent")
    chunks = [chunk for chunk in (retry[index::WORKERS] for index in range(WORKERS)) if chunk]
    texts = sessions(setup, devices, chunks, f"phase{phase}_transient",
                     f"fault scan of {TOP}, phase {phase}, power-up transients", phase,
                     lambda chunk, circuit: faults.transient_control(chunk, circuit, probes, FLAG, SETTLE,
                                                                     FLAG_WINDOW))
    for chunk, log in zip(chunks, run_sessions(folder, texts)):
        references, found = faults.read_session(log, chunk, probes, transient=True)
        if any(solution.reading(setup.vdd) != "steadily low" for solution in references):
            raise BenchError(f"FLAG does not read steadily low in phase {phase} on the circuit as drawn after a "
                             f"power-up transient")
        outcomes.update(zip(chunk, found))
    return reference, outcomes, len(retry), moved


def scan(setup, cells, extras=False):
    devices, groups, candidates, taps, probes, watched = plan(cells)
    if not extras:
        groups = {"core": groups["core"]}
    every = [fault for found in groups.values() for fault in found]
    folder = setup.folder / "faultscan"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the second phase reads only the core faults that the first one missed
    references, phases, retried, unsettled = [], [], 0, {}
    remaining = every
    for phase in PHASES:
        reference, outcomes, count, moved = scan_phase(setup, devices, folder, phase, remaining, probes,
                                                [FLAG, watched, *taps])
        references.append(reference)
        phases.append(outcomes)
        retried += count
        unsettled.update({(phase, node): levels for node, levels in moved.items()})
        remaining = [fault for fault in remaining if not outcomes[fault].flagged(FLAG, setup.vdd)
                     and fault.group in BOTH_PHASES]
    merged = {}
    for outcomes in reversed(phases):
        merged.update(outcomes)
    for outcomes in phases:
        merged.update({fault: outcome for fault, outcome in outcomes.items() if outcome.flagged(FLAG, setup.vdd)})

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return references, groups, merged, phases, candidates, taps, watched, cpu, retried, unsettled


def report(setup, label, path, references, groups, outcomes, phases, candidates, taps, watched, cpu, retried,
           unsettled):
    vdd = setup.vdd
    reference = references[0]
    results = {name: faults.coverage([outcomes[fault] for fault in found], FLAG, vdd)
               for name, found in groups.items()}
    core = [outcomes[fault] for fault in groups["core"]]
    first = [phases[0][fault] for fault in groups["core"]]
    by_phase = [sum(found[fault].flagged(FLAG, vdd) for fault in groups["core"] if fault in found)
                for found in phases]

    if taps:
        window = faults.Window.from_taps(reference[taps[0]], reference[taps[1]], reference["vref"])
        source = (f"checker taps VL/VREF = {reference[taps[0]] / reference['vref']:.4f} and "
                  f"VH/VREF = {reference[taps[1]] / reference['vref']:.4f}, read from the checker's vl and vh nets "
                  f"in the fault-free solution")
    else:
        raise BenchError("the checker's vl and vh taps are not in the circuit, so no window can be placed")
    rows = faults.rank(reference, first, candidates, window)
    low, high = reference[taps[0]], reference[taps[1]]
    margined = faults.with_margin(phases, groups["core"], watched, low, high, MARGIN, FLAG, vdd)

    lines = [f"fault scan of the core in test mode, corner {label}",
             f"{setup.process}, {setup.temp:g} C, {vdd:g} V, code {CODE}", "",
             f"Window: {source}.",
             f"Ranking: share of the core faults ({len(core)}) that move each node outside a window of "
             f"{100 * window.share:.1f}% of its fault-free level, never less than {1000 * window.floor:.1f} mV, in "
             f"phase {PHASES[0]}. A fault whose solution failed counts as moving no node.", "",
             f"{'node':<28} {'fault-free V':>12} {'moved':>6} {'share %':>8}"]
    lines += [f"{node:<28} {reference[node]:>12.4f} {moved:>6d} {100 * share:>8.1f}" for node, moved, share in rows]

    lines += ["", f"Watched node {watched}: {references[0][watched]:.4f} V in phase {PHASES[0]}, "
              f"{references[-1][watched]:.4f} V in phase {PHASES[-1]}, window {low:.4f} to {high:.4f} V.",
              f"Coverage by FLAG: core {results['core'].percent:.1f}% ({results['core'].detected} of "
              f"{results['core'].faults}; phase {PHASES[0]} {by_phase[0]}, phase {PHASES[-1]} adds {by_phase[-1]}), "
              + (f"vtoi {results['vtoi'].percent:.1f}% and dac {results['dac'].percent:.1f}% (phase {PHASES[0]} only)."
               if "vtoi" in results else "vtoi and dac not scanned (--extras reads them)."),
              f"Detected with the watched node at least {1000 * MARGIN:.0f} mV outside the window: {margined} "
              f"({100 * margined / len(core):.1f}%).", "", "Undetected core faults by block and kind:"]
    lines += [f"  {count:>4d}  {block or '(top)'}  {family}"
              for (block, family), count in faults.undetected_groups(core, FLAG, vdd)]
    decided = [outcome for outcome in core if outcome.window]
    # a failure in either phase is listed, also where the other phase solved the fault
    failed = [(phase, found[fault]) for phase, found in zip(PHASES, phases) for members in groups.values()
              for fault in members if fault in found and found[fault].failed]
    lines += ["", f"Core faults whose operating point failed, run as power-up transients and read by FLAG over the "
              f"last {1e6 * FLAG_WINDOW:g} us of {1e6 * SETTLE:g} us: {retried}"]
    lines += [f"  {outcome.fault.name}: {outcome.reading(vdd)}" for outcome in decided]
    lines += ["", "Nodes outside the checker's reach whose fault-free level differs between the sessions' "
              "solutions by more than 0.1 V (the ranking uses the first): "
              f"{len(unsettled)}"]
    lines += [f"  phase {phase} {node}: {first:.4f} and {other:.4f} V"
              for (phase, node), (first, other) in sorted(unsettled.items())]
    lines += ["", f"Solutions that failed, each counted as undetected in its phase: {len(failed)}"]
    lines += [f"  phase {phase} {outcome.fault.group} {outcome.fault.name}: {outcome.failed}" for phase, outcome in failed]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    # every fault, with the watched node and FLAG in each phase that ran it
    table = [f"{'fault':<44} " + " ".join(f"{f'phase {phase} node V':>15} {'flag':>5}" for phase in PHASES)]
    for found in groups.values():
        for fault in found:
            cells = []
            for outcomes_of_phase in phases:
                outcome = outcomes_of_phase.get(fault)
                if outcome is None:
                    cells.append(f"{'-':>15} {'-':>5}")
                elif outcome.failed:
                    cells.append(f"{'failed':>15} {'-':>5}")
                else:
                    cells.append(f"{outcome.values[watched]:>15.4f} {int(outcome.flagged(FLAG, vdd)):>5d}")
            table.append(f"{fault.group + ' ' + fault.name:<44} " + " ".join(cells))
    (setup.folder / "faultscan" / "faults.txt").write_text("\n".join(table) + "\n")

    for phase, outcome in failed:
        print(f"failed solution in phase {phase}: {outcome.fault.group} {outcome.fault.name}", file=sys.stderr)
    print(f"report in {path}; best node {rows[0][0]} ({100 * rows[0][2]:.1f}%); {retried} faults run as "
          f"transients; ngspice CPU time {cpu:.0f} s", file=sys.stderr)

    cli.emit("coverage_pct", results["core"].percent)
    cli.emit("margin_coverage_pct", 100 * margined / len(core))
    cli.emit("faults", results["core"].faults)
    cli.emit("detected", results["core"].detected)
    cli.emit("detected_phase_a", by_phase[0])
    cli.emit("detected_phase_b", by_phase[-1])
    cli.emit("failed_runs", len(failed))
    cli.emit("transient_runs", retried)
    if "vtoi" in results:
        cli.emit("vtoi_coverage_pct", results["vtoi"].percent)
        cli.emit("dac_coverage_pct", results["dac"].percent)


def corner_label(setup):
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and os.environ.get("SIGNOFF_DIR"):
        return corner
    return f"{setup.process}_{setup.temp:g}C_{setup.vdd:g}V"


def main():
    setup, args = cli.setup("fault scan of the core in test mode", flags={
        "--extras": "also read the converter's and DAC's faults in the first phase, as extra figures"})
    label = corner_label(setup)
    path = deck.ROOT / "build" / "faultscan" / f"ranking_{label}.txt"
    report(setup, label, path, *scan(setup, library(setup), args.extras))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, netlist.NetlistError, faults.ScanError, BenchError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
