import re
import subprocess
import sys

import numpy as np
import pytest

from thevix import cli, spice
from thevix.spice import SimulationError


def test_figures_in_order():
    text = "x = 1\nnoise\nphase_margin_deg = 61.5\nphase_margin_deg = 58.0\nbad = nan\n"
    found = spice.figures(text)
    assert found["phase_margin_deg"] == [61.5, 58.0]
    assert found["x"] == [1.0]
    assert "bad" not in found


def test_figure_must_be_single():
    with pytest.raises(SimulationError):
        spice.figure("a = 1\na = 2\n", "a")
    with pytest.raises(SimulationError):
        spice.figure("b = 1\n", "a")
    assert spice.figure("a = -2.5e-3\n", "a") == -2.5e-3


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 3\n1 2 1 4\n")
    time, (first, second) = spice.read_wrdata(path, 2)
    assert np.allclose(time, [0, 1])
    assert np.allclose(first, [1, 2])
    assert np.allclose(second, [3, 4])


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", 1)
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1 x\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 1)
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 1)


def test_run_divider(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    text = spice.run(deck, tmp_path, "divider")
    assert spice.figure(text, "vb") == pytest.approx(0.75, rel=1e-6)


def test_run_fails_on_error(tmp_path):
    deck = "broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_cpu_note_counts_finished_children(capsys):
    cli.cpu_note()
    before = float(re.fullmatch(r"ngspice CPU time ([0-9.]+) s\n", capsys.readouterr().err).group(1))
    subprocess.run([sys.executable, "-c", "sum(range(2 * 10 ** 7))"], check=True)
    cli.cpu_note()
    after = float(re.fullmatch(r"ngspice CPU time ([0-9.]+) s\n", capsys.readouterr().err).group(1))
    assert after - before >= 0.1
