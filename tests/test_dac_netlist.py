import importlib.util
import re
from collections import Counter
from pathlib import Path

from thevix import netlist

CELLS = Path(__file__).resolve().parent.parent / "cells"


def generator():
    spec = importlib.util.spec_from_file_location("thevix_dac_script", CELLS / "thevix_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dac():
    return netlist.read(CELLS / "thevix_dac.spice")["thevix_dac"]


def test_netlist_matches_its_script():
    assert (CELLS / "thevix_dac.spice").read_text() == generator().netlist()


def test_group_k_holds_two_to_the_k_bare_units():
    units = [item for item in dac().elements if item.name.lower().startswith("xunit")]
    counts = Counter(item.nodes[0].lower() for item in units)
    assert counts == {f"group{bit}": 2 ** bit for bit in range(6)}
    for item in units:
        assert item.nodes[1:] == ["PD", "VDD", "VDD"]
        assert float(item.params["w"]) == 0.42 and float(item.params["l"]) == 8
        assert "nf" not in item.params and "m" not in item.params


def test_fixed_parts_are_unit_wide_copies_with_matching_mult():
    fixed = {item.name.lower(): item for item in dac().elements if item.name.lower().startswith("xfixed")}
    assert set(fixed) == {"xfixed_out", "xfixed_ref"}
    for side, item in (("out", fixed["xfixed_out"]), ("ref", fixed["xfixed_ref"])):
        assert item.params["w"] == "{unit_w}" and "nf" not in item.params
        assert item.params["m"] == item.params["mult"] == f"{{n_{side}}}"


def test_every_mos_has_junction_geometry():
    for item in dac().elements:
        if item.kind == "mos":
            assert {"ad", "as", "pd", "ps"} <= set(item.params), item.name


def test_a_stale_netlist_is_reported(tmp_path, monkeypatch):
    module = generator()
    stale = tmp_path / "thevix_dac.spice"
    stale.write_text(re.sub(r"^xunit5_31 .*\n", "", module.netlist(), flags=re.M))
    monkeypatch.setattr(module, "OUTPUT", stale)
    monkeypatch.setattr("sys.argv", ["thevix_dac.py", "--check"])
    assert module.main() == 1
    stale.unlink()
    assert module.main() == 1
