#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, oscillator, spice  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8


def main():
    setup, args = cli.setup("drift after trim at 27 C and 1.8 V", default_temp=85.0, default_vdd=1.62)
    folder = setup.folder / "drift"

    # trim at 27 C and 1.8 V, as the tester does
    chosen, measured = oscillator.search(setup, folder / "trim", TRIM_TEMP, TRIM_VDD)
    reference = measured[chosen]

    # same code at this run's temperature and supply
    moved = oscillator.frequency(setup, chosen, folder / "row", setup.temp, setup.vdd)

    cli.emit("chosen_code", chosen)
    cli.emit("f_trim_mhz", reference / 1e6)
    cli.emit("f_mhz", moved / 1e6)
    cli.emit("drift_pct", 100.0 * (moved / reference - 1.0))
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
