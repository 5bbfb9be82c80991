"""Transistor-level runs of the oscillator at a fixed code, and a binary search for the trimmed code."""

import math

import numpy as np

from thevix import deck, spice, waveform

TARGET_HZ = 8e6
# periods from 1.5 to 3 us, six or more down to 5 MHz
SETTLE = 1.5e-6
STOP = 3.0e-6
MIN_CYCLES = 6


def frequency_deck(setup, code, temp=None, vdd=None, seed=None, stop=STOP, options=""):
    lines = [f"thevix oscillator at code {code}", setup.includes(temp, vdd, seed, ("thevix_core", "thevix_analog"))]
    lines.append(deck.TRAN_OPTIONS)
    if options:
        lines.append(f".options {options}")
    lines.append(deck.analog(code))
    lines.append(".control\nset num_threads=1\n"
                 "save v(clk) v(vdd)\n"
                 f"tran {deck.TRAN_STEP} {stop:.6g}\n"
                 "wrdata clk.txt v(clk) v(vdd)\n"
                 ".endc\n.end\n")
    return "\n".join(lines)


def frequency(setup, code, folder, temp=None, vdd=None, seed=None, stop=STOP, settle=SETTLE):
    """CLK frequency at a code, from the periods after the start-up settles."""
    folder.mkdir(parents=True, exist_ok=True)
    text = frequency_deck(setup, code, temp, vdd, seed, stop)
    spice.run(text, folder, "osc")
    time, (clock, supply) = spice.read_wrdata(folder / "clk.txt", 2)
    level = 0.5 * float(np.median(supply))
    edges, spans = waveform.periods(time, clock, level, settle)
    if spans.size < MIN_CYCLES:
        raise waveform.MeasureError(f"code {code}: {spans.size} periods after {settle:g} s, oscillator stalled")
    return spans.size / (edges[-1] - edges[0])


def search(setup, folder, temp=None, vdd=None, seed=None, target=TARGET_HZ):
    """Code nearest the target frequency by binary search on transistors; returns code and {code: Hz}."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = frequency(setup, code, folder / f"code{code:02d}", temp, vdd, seed)
        return measured[code]

    low, high = 0, 63
    if at(low) >= target:
        return low, measured
    if at(high) <= target:
        return high, measured
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) <= target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(math.log(at(code) / target)))
    return best, measured
