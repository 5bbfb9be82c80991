#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, oscillator, spice, trim  # noqa: E402


def main():
    setup, args = cli.setup("reach of an end code past 8 MHz", codes=True)
    if args.code not in (oscillator.FIRST_CODE, oscillator.LAST_CODE):
        print(f"error: code {args.code} is no end of the trim range", file=sys.stderr)
        return 2
    frequency = oscillator.frequency(setup, args.code, setup.folder / f"reach_code{args.code:02d}")
    cli.emit("freq_mhz", frequency / 1e6)
    cli.emit("reach_pct", trim.reach_pct(frequency, oscillator.TARGET_HZ, args.code))
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
