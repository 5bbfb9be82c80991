"""Transistor-level runs of the oscillator at a fixed code, and the search for the trimmed code."""

import math

import numpy as np

from thevix import deck, spice, waveform

TARGET_HZ = 8e6
# periods from 1.2 to 2.2 us, eight at 8 MHz; the bias still creeps by up to 0.02% before 1.2 us at ss and 85 C
SETTLE = 1.2e-6
STOP = 2.2e-6
MIN_CYCLES = 6
# a code too slow for six periods by the stop (code 0 runs near 5 MHz at ss_cold) is run again, long enough for
# eight of its periods, up to this stop
LONGEST_STOP = 6e-6
RERUN_CYCLES = 8

# codes and the unit counts of the ratio DAC's fixed parts (cells/thevix_dac.spice)
FIRST_CODE = 0
LAST_CODE = 63
START_CODE = 32
N_OUT = 210
N_REF = 210
PREDICTED_RUNS = 6


class SearchError(ValueError):
    pass


def frequency_deck(setup, code, temp=None, vdd=None, seed=None, stop=STOP, options=""):
    lines = [f"thevix oscillator at code {code}", setup.includes(temp, vdd, seed, ("thevix_analog",))]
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


def _periods(setup, code, folder, temp, vdd, seed, stop, settle):
    spice.run(frequency_deck(setup, code, temp, vdd, seed, stop), folder, "osc")
    time, (clock, supply) = spice.read_wrdata(folder / "clk.txt", 2)
    level = 0.5 * float(np.median(supply))
    return waveform.periods(time, clock, level, settle)


def frequency(setup, code, folder, temp=None, vdd=None, seed=None, stop=STOP, settle=SETTLE):
    """CLK frequency at a code, from the periods after the start-up settles."""
    folder.mkdir(parents=True, exist_ok=True)
    edges, spans = _periods(setup, code, folder, temp, vdd, seed, stop, settle)
    if 2 <= spans.size < MIN_CYCLES:
        longer = settle + RERUN_CYCLES * (edges[-1] - edges[0]) / spans.size
        if stop < longer <= LONGEST_STOP:
            stop = longer
            edges, spans = _periods(setup, code, folder, temp, vdd, seed, stop, settle)
    if spans.size < MIN_CYCLES:
        raise waveform.MeasureError(f"code {code}: {spans.size} periods from {settle:g} to {stop:g} s, "
                                    f"{MIN_CYCLES} needed; oscillator stalled or too slow")
    return spans.size / (edges[-1] - edges[0])


def dac_law(code, n_out=N_OUT, n_ref=N_REF):
    """Log of the ratio DAC's gain, I ~ (n_out + code) / (n_ref + 63 - code)."""
    return math.log((n_out + code) / (n_ref + LAST_CODE - code))


def _law_code(value, n_out, n_ref):
    gain = math.exp(value)
    return (gain * (n_ref + LAST_CODE) - n_out) / (1.0 + gain)


def _predict(measured, target, low, high, n_out, n_ref):
    """Code at which the target falls, on ln f = a + s ln I through the nearest measured codes."""
    if low is not None and high is not None:
        pair = (low, high)
    else:
        pair = sorted(measured, key=lambda code: abs(math.log(measured[code] / target)))[:2]
    if len(pair) == 1:
        # one point: frequency in proportion to the current
        code = pair[0]
        slope = 1.0
    else:
        first, second = pair
        slope = (math.log(measured[second] / measured[first])
                 / (dac_law(second, n_out, n_ref) - dac_law(first, n_out, n_ref)))
        code = first
    value = dac_law(code, n_out, n_ref) + math.log(target / measured[code]) / slope
    if value > 50:
        return math.inf
    if value < -50:
        return -math.inf
    return _law_code(value, n_out, n_ref)


def nearest_code(measure, target=TARGET_HZ, start=START_CODE, n_out=N_OUT, n_ref=N_REF):
    """Code whose frequency lies nearest the target in ratio, and {code: Hz} of the codes measured.

    measure(code) returns the frequency at a code. The frequency must rise with the code: the
    codes measured are checked against each other, and any pair out of order raises SearchError.
    A target below f(0) gives code 0 and one above f(63) gives code 63.
    """
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise SearchError(f"target {target!r} is not a positive frequency")
    if not FIRST_CODE <= start <= LAST_CODE:
        raise SearchError(f"start code {start} is outside {FIRST_CODE} to {LAST_CODE}")
    measured = {}

    def at(code):
        value = measure(code)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SearchError(f"code {code}: frequency {value!r} is not a positive number")
        measured[code] = float(value)
        ordered = [measured[key] for key in sorted(measured)]
        if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
            listing = ", ".join(f"{key}: {measured[key]:.6g}" for key in sorted(measured))
            raise SearchError(f"frequency does not rise with the code ({listing})")

    # bracket widths after each run, None while the answer lies beyond the codes measured
    widths = []
    at(start)
    while True:
        below = [code for code, value in measured.items() if value <= target]
        above = [code for code, value in measured.items() if value > target]
        low = max(below) if below else None
        high = min(above) if above else None

        if low is None and high == FIRST_CODE:
            return FIRST_CODE, measured
        if high is None and low == LAST_CODE:
            return LAST_CODE, measured
        if low is not None and high is not None and high - low == 1:
            best = min((low, high), key=lambda code: abs(math.log(measured[code] / target)))
            return best, measured

        floor = FIRST_CODE - 1 if low is None else low
        ceiling = LAST_CODE + 1 if high is None else high
        widths.append(None if low is None or high is None else high - low)

        # fall back to bisection once the law stops closing in, so a search ends within 12 runs
        stalled = len(widths) > 2 and widths[-3] is not None and 2 * widths[-1] > widths[-3]
        if stalled or len(measured) >= PREDICTED_RUNS:
            code = (floor + ceiling) // 2
        else:
            estimate = _predict(measured, target, low, high, n_out, n_ref)
            if estimate == math.inf:
                code = LAST_CODE
            elif estimate == -math.inf:
                code = FIRST_CODE
            else:
                base = math.floor(estimate)
                if base == low:
                    code = base + 1
                elif base + 1 == high:
                    code = base
                else:
                    code = round(estimate)
        at(min(max(code, floor + 1), ceiling - 1))


def search(setup, folder, temp=None, vdd=None, seed=None, target=TARGET_HZ, start=START_CODE, stop=STOP):
    """Code nearest the target frequency on transistors; returns the code and {code: Hz}."""
    return nearest_code(lambda code: frequency(setup, code, folder / f"code{code:02d}", temp, vdd, seed, stop),
                        target, start)
