import math
import re

import numpy as np
import pytest

from thevix import oscillator, waveform
from thevix.oscillator import SearchError

TARGET = 8e6
SCALES = [5.5e6 + 0.025e6 * step for step in range(241)]


def dac(scale, slope=0.96, bow=0.0):
    """Frequency of a ratio DAC oscillator, with a bow that the law does not know."""
    def frequency(code):
        gain = (210 + code) / (273 - code)
        return scale * gain ** slope * (1 + bow * (code - 31.5) ** 2 / 1000)
    return frequency


def counted(frequency):
    codes = []

    def measure(code):
        assert 0 <= code <= 63, f"code {code} asked for"
        assert code not in codes, f"code {code} measured twice"
        codes.append(code)
        return frequency(code)
    return measure, codes


def binary(frequency, target=TARGET):
    """The binary search that the trim and drift benches used first."""
    low, high = 0, 63
    if frequency(low) >= target:
        return low
    if frequency(high) <= target:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) <= target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(math.log(frequency(code) / target)))


@pytest.mark.parametrize("answer", [40, 20])
def test_known_code(answer):
    # f(answer) is 8 MHz exactly, reached from below and from above code 32
    frequency = dac(8e6 / ((210 + answer) / (273 - answer)) ** 0.96)
    measure, codes = counted(frequency)
    code, measured = oscillator.nearest_code(measure)
    assert code == answer
    assert measured[answer] == pytest.approx(8e6)
    assert codes[0] == 32
    assert len(codes) <= 3


@pytest.mark.parametrize("slope, bow", [(0.96, 0.0), (0.8, 0.0), (1.1, 0.0), (0.96, 0.02), (0.96, -0.02)])
def test_same_code_as_binary_search(slope, bow):
    for scale in SCALES:
        frequency = dac(scale, slope, bow)
        measure, codes = counted(frequency)
        code, measured = oscillator.nearest_code(measure)
        assert code == binary(frequency), f"scale {scale:g}"
        assert set(measured) == set(codes)


def test_few_runs_on_the_dac_law():
    for scale in SCALES:
        measure, codes = counted(dac(scale))
        oscillator.nearest_code(measure)
        assert len(codes) <= 4, f"scale {scale:g}: {codes}"


def test_nearer_neighbour_in_both_orders():
    frequency = {code: 6e6 * 1.008 ** code for code in range(64)}.__getitem__
    # just above code 20, then just below code 21
    for target, expected in ((frequency(20) * 1.001, 20), (frequency(21) / 1.001, 21)):
        measure, _ = counted(frequency)
        assert oscillator.nearest_code(measure, target)[0] == expected


def test_ends_clamp():
    measure, codes = counted(dac(11e6))
    assert oscillator.nearest_code(measure)[0] == 0
    assert codes == [32, 0]
    measure, codes = counted(dac(5.5e6))
    assert oscillator.nearest_code(measure)[0] == 63
    assert codes == [32, 63]


def test_end_codes_as_nearest():
    frequency = dac(6e6)
    for code, target in ((0, frequency(0) * 1.001), (63, frequency(63) * 0.999)):
        measure, _ = counted(frequency)
        assert oscillator.nearest_code(measure, target)[0] == code


def test_search_ends_where_the_law_fails():
    # nearly flat, then a cliff at code 50 that the law cannot foresee
    def frequency(code):
        return 6e6 * (1 + 1e-4 * code) * (1.5 if code >= 50 else 1.0)
    measure, codes = counted(frequency)
    assert oscillator.nearest_code(measure, 8.95e6)[0] == binary(frequency, 8.95e6) == 50
    assert len(codes) <= 12


def test_falling_frequency_fails():
    measure, _ = counted(lambda code: 8e6 * 0.992 ** (code - 30))
    with pytest.raises(SearchError, match="does not rise"):
        oscillator.nearest_code(measure)


def test_non_monotonic_fails():
    frequency = dac(7.5e6)

    def carried(code):
        # a carry from 32 to 33 that falls by about 4%
        return frequency(code) * (0.95 if code > 32 else 1.0)
    measure, codes = counted(carried)
    with pytest.raises(SearchError, match="does not rise"):
        oscillator.nearest_code(measure, frequency(32) * 1.02)
    assert len(codes) == 2


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -8e6, float("inf"), None, "8e6"])
def test_garbled_frequency_fails(bad):
    with pytest.raises(SearchError):
        oscillator.nearest_code(lambda code: bad)


@pytest.mark.parametrize("target", [0.0, -8e6, float("nan"), None])
def test_bad_target_fails(target):
    with pytest.raises(SearchError):
        oscillator.nearest_code(dac(8e6), target)


@pytest.mark.parametrize("start", [-1, 64])
def test_start_outside_codes_fails(start):
    with pytest.raises(SearchError):
        oscillator.nearest_code(dac(8e6), start=start)


def test_dac_law():
    assert oscillator.dac_law(0) == pytest.approx(math.log(210 / 273))
    assert oscillator.dac_law(63) == pytest.approx(-oscillator.dac_law(0))
    assert oscillator.dac_law(31.5) == pytest.approx(0.0)


class Setup:
    def includes(self, *arguments):
        return ""


def clock_run(monkeypatch, start_hz, final_hz, switch=1.0e-6):
    """A fake ngspice run whose CLK runs at start_hz, then at final_hz from switch on, to the deck's stop.

    Returns the list of stops that were run.
    """
    stops = []

    def run(deck, folder, name):
        stop = float(re.search(r"^tran \S+ (\S+)$", deck, re.M).group(1))
        stops.append(stop)
        time = np.arange(0.0, stop + 1e-12, 0.5e-9)
        phase = np.where(time < switch, start_hz * time, start_hz * switch + final_hz * (time - switch))
        clock = 0.9 + 0.9 * np.sin(2 * math.pi * phase)
        supply = np.full_like(time, 1.8)
        np.savetxt(folder / "clk.txt", np.column_stack([time, clock, time, supply]))
        return ""
    monkeypatch.setattr(oscillator.spice, "run", run)
    monkeypatch.setattr(oscillator, "frequency_deck",
                        lambda setup, code, temp, vdd, seed, stop: f"tran 1n {stop:.6g}\n")
    return stops


def test_frequency_after_the_start(tmp_path, monkeypatch):
    stops = clock_run(monkeypatch, 5e6, 8e6)
    assert oscillator.frequency(Setup(), 32, tmp_path) == pytest.approx(8e6, rel=1e-5)
    assert stops == [oscillator.STOP]


def test_frequency_at_the_slowest_code(tmp_path, monkeypatch):
    # code 0 runs near 5.1 MHz at ss_cold, too slow for six periods by the stop, so it runs again for eight
    stops = clock_run(monkeypatch, 5e6, 5e6)
    assert oscillator.frequency(Setup(), 0, tmp_path) == pytest.approx(5e6, rel=1e-5)
    assert len(stops) == 2
    assert stops[1] == pytest.approx(oscillator.SETTLE + 8 / 5e6, rel=1e-3)


def test_frequency_too_slow_to_count(tmp_path, monkeypatch):
    # about one period from 1.2 to 2.2 us
    clock_run(monkeypatch, 1.2e6, 1.2e6)
    with pytest.raises(waveform.MeasureError, match="periods from"):
        oscillator.frequency(Setup(), 32, tmp_path)


def test_rerun_past_the_longest_stop_fails(tmp_path, monkeypatch):
    # three periods by the stop, but eight would take the run past a longest stop of 3 us
    monkeypatch.setattr(oscillator, "LONGEST_STOP", 3e-6)
    stops = clock_run(monkeypatch, 3e6, 3e6)
    with pytest.raises(waveform.MeasureError, match="periods from"):
        oscillator.frequency(Setup(), 32, tmp_path)
    assert stops == [oscillator.STOP]
