"""Running a plain bench deck outside signoff, at any kit corner, temperature and seed."""

import argparse
import re
import sys
from pathlib import Path

from thevix import deck, kit, spice

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def body(path):
    """The deck without its title line, with project-relative includes made absolute."""
    path = Path(path)
    if not path.is_file():
        raise deck.DeckError(f"no deck {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise deck.DeckError(f"{path} is empty")
    out = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            target = deck.ROOT / match.group(1)
            if not target.is_file():
                raise deck.DeckError(f"{path} includes {match.group(1)}, which does not exist")
            line = f".include {target}"
        out.append(line)
    return "\n".join(out) + "\n"


def run(path, setup, folder, seed=None):
    text = f"{Path(path).stem} at {setup.process} {setup.temp:g} C {setup.vdd:g} V seed {seed}\n"
    text += setup.header(seed=seed) + f".include {setup.netlist}\n" + body(path)
    return spice.figures(spice.run(text, folder, Path(path).stem))


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a plain bench deck at a kit corner")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--process", choices=kit.PROCESSES, required=True)
    parser.add_argument("--temps", type=float, nargs="+", default=[27.0])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--res", choices=kit.PASSIVES)
    parser.add_argument("--cap", choices=kit.PASSIVES)
    parser.add_argument("--seeds", type=int, help="mismatch seeds 1..N; without it, one run without mismatch")
    parser.add_argument("--flag", help="figure that must stay 0 in every run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.seeds is not None and args.seeds < 1:
            raise deck.DeckError(f"seed count {args.seeds} is below 1")
        for temp in args.temps:
            kit.check_corner(args.process, temp, args.vdd, args.res or "typical", args.cap or "typical")
        body(args.deck)
    except (deck.DeckError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    seeds = list(range(1, args.seeds + 1)) if args.seeds else [None]
    raised = []
    for temp in args.temps:
        setup = deck.standalone(args.out / f"{temp:g}C", args.process, temp, args.vdd, args.res, args.cap)
        for seed in seeds:
            folder = setup.folder / (f"seed{seed:02d}" if seed else "nominal")
            try:
                found = run(args.deck, setup, folder, seed)
            except (spice.SimulationError, deck.DeckError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            shown = ", ".join(f"{name}={values[-1]:.6g}" for name, values in sorted(found.items()))
            print(f"{args.process} {temp:g} C {args.vdd:g} V seed {seed}: {shown}")
            if args.flag:
                if args.flag not in found:
                    print(f"error: the deck printed no {args.flag}", file=sys.stderr)
                    return 1
                if any(value != 0 for value in found[args.flag]):
                    raised.append((temp, seed))
    if args.flag:
        print(f"{args.flag} raised in {len(raised)} of {len(seeds) * len(args.temps)} runs"
              + (": " + ", ".join(f"{temp:g} C seed {seed}" for temp, seed in raised) if raised else ""))
        return 1 if raised else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
