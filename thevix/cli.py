"""Shared entry of the command benches: run under signoff, or standalone for a make target."""

import argparse
import resource
import sys
from pathlib import Path

from thevix import deck, kit


def setup(description, default_temp=27.0, default_vdd=1.8, seeds=False, codes=False, flags=None):
    """The bench's setup, from signoff's environment or from the command line; flags maps switches to help."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--process", choices=kit.PROCESSES, help="run standalone at this kit corner")
    parser.add_argument("--temp", type=float, default=default_temp)
    parser.add_argument("--vdd", type=float, default=default_vdd)
    parser.add_argument("--res", choices=kit.PASSIVES)
    parser.add_argument("--cap", choices=kit.PASSIVES)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", type=Path, help="run folder when standalone")
    if seeds:
        parser.add_argument("--seeds", type=int, default=1)
    if codes:
        parser.add_argument("--code", type=int, default=32)
    for flag, text in (flags or {}).items():
        parser.add_argument(flag, action="store_true", help=text)
    args = parser.parse_args()
    try:
        if codes and not 0 <= args.code <= 63:
            raise deck.DeckError(f"code {args.code} is outside 0 to 63")
        if seeds and args.seeds < 1:
            raise deck.DeckError(f"seed count {args.seeds} is below 1")
        if args.process:
            kit.check_corner(args.process, args.temp, args.vdd, args.res or "typical", args.cap or "typical")
        if args.process:
            if args.out is None:
                parser.error("--out is needed with --process")
            result = deck.standalone(args.out, args.process, args.temp, args.vdd, args.res, args.cap, args.seed)
        else:
            result = deck.from_signoff()
    except (deck.DeckError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    return result, args


def emit(name, value, unit=""):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_note():
    """CPU time of every simulator run so far, on stderr beside the figures."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr, flush=True)
