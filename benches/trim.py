#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thevix import cli, deck, oscillator, spice, trim  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
MISMATCH_SEEDS = range(1, 11)
# ramp node held near the middle of its swing while the DAC current is read
RAMP_HOLD = 0.3


def dac_sweep_deck(setup, seed=None):
    lines = [f"thevix dac sweep seed {seed}", setup.includes(TRIM_TEMP, TRIM_VDD, seed, ())]
    lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\n" + deck.reference() + deck.pin("en", "en", "{vdd}"))

    # code bits decoded from one swept source, so each code starts from the last one's solution
    lines.append("vcode code 0 0")
    for bit in range(6):
        level = f"floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)})"
        lines.append(f"bcode{bit} code{bit}_drive 0 v = {{vdd}} * ({level})")
        lines.append(f"rcode{bit} code{bit}_drive code{bit} {deck.SOURCE_OHMS}")
    for bit in range(6):
        lines.append(f"xbuf{bit} code{bit} vss vss vdd vdd d{bit} sky130_fd_sc_hd__buf_2")

    lines.append("xvtoi vdd vss vref en pd pc pb vth thevix_vtoi")
    lines.append("xdac vdd vss en pd pc d0 d1 d2 d3 d4 d5 ichg thevix_dac")
    lines.append(deck.STEERING_LOAD)
    lines.append(f"vramp_a rampa 0 {RAMP_HOLD}")
    lines.append(".control\nset num_threads=1\ndc vcode 0 63 1\nwrdata ichg.txt i(vramp_a)\n.endc\n.end\n")
    return "\n".join(lines)


def dac_currents(setup, folder, seed=None):
    (Path(folder) / "ichg.txt").unlink(missing_ok=True)
    spice.run(dac_sweep_deck(setup, seed), folder, "dac")
    codes, (currents,) = spice.read_wrdata(Path(folder) / "ichg.txt", 1)
    if len(codes) != 64 or any(abs(value - code) > 1e-6 for code, value in enumerate(codes)):
        raise spice.SimulationError(f"the DAC sweep in {folder} did not step through codes 0 to 63")
    currents = [float(value) for value in currents]
    if min(currents) <= 0:
        raise spice.SimulationError("the DAC sources no current into the ramp at some code")
    return currents


def main():
    setup, args = cli.setup("trim figures at 27 C and 1.8 V")
    folder = setup.folder / "trim"

    # trimmed code on transistors
    chosen, measured = oscillator.search(setup, folder, TRIM_TEMP, TRIM_VDD)
    for code in (0, 32, 63):
        if code not in measured:
            measured[code] = oscillator.frequency(setup, code, folder / f"code{code:02d}", TRIM_TEMP, TRIM_VDD)
    low, middle, high = measured[0], measured[32], measured[63]
    target = oscillator.TARGET_HZ

    cli.emit("chosen_code", chosen)
    cli.emit("freq_mhz", measured[chosen] / 1e6)
    cli.emit("f0_mhz", low / 1e6)
    cli.emit("f32_mhz", middle / 1e6)
    cli.emit("f63_mhz", high / 1e6)
    cli.emit("range_down_pct", trim.range_down_pct(low, middle))
    cli.emit("range_up_pct", trim.range_up_pct(high, middle))
    cli.emit("cover_margin_pct", trim.cover_margin_pct(low, high, target))

    # steps from the DAC's current steps, scaled by d ln f / d ln I
    currents = dac_currents(setup, folder / "dac")
    slope = trim.slope(low, high, currents[0], currents[63])
    cli.emit("dlnf_dlni", slope)
    nominal = trim.steps_pct(currents, slope)
    cli.emit("min_step_pct", min(nominal))
    cli.emit("max_step_pct", max(nominal))

    # the same steps with mismatch, worst over fixed seeds
    sampled = []
    for seed in MISMATCH_SEEDS:
        sampled += trim.steps_pct(dac_currents(setup, folder / f"dac_seed{seed:02d}", seed), slope)
    cli.emit("min_step_mismatch_pct", min(sampled))
    cli.emit("max_step_mismatch_pct", max(sampled))

    # the search keeps the nearer of the two codes about the target
    cli.emit("trimmed_error_bound_pct", trim.error_bound_pct(sampled))
    cli.cpu_note()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, deck.DeckError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
