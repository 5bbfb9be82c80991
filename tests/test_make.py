import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "make"


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, output, message", [
    (("osc", "CORNER=nokit"), "osc_nokit_27C_1.8V", "invalid choice"),
    (("osc", "CORNER=ss", "TEMP=-41"), "osc_ss_-41C_1.8V", "outside -40 to 85 C"),
    (("osc", "CORNER=ff", "TEMP=86"), "osc_ff_86C_1.8V", "outside -40 to 85 C"),
    (("osc", "CODE=64"), "osc_tt_27C_1.8V", "outside 0 to 63"),
    (("osc", "CODE=-1"), "osc_tt_27C_1.8V", "outside 0 to 63"),
    (("trim", "CORNER=nokit"), "trim_nokit", "invalid choice"),
    (("faultscan", "CORNER=nokit"), "faultscan_nokit", "invalid choice"),
    (("bist", "CORNER=sf", "SEEDS=0"), "bist_sf", "below 1"),
    (("bist", "CORNER=sf", "TEMPS=-50"), "bist_sf", "outside -40 to 85 C"),
    (("bist", "CORNER=nokit"), "bist_nokit", "invalid choice"),
])
def test_bad_arguments_stop_cleanly(arguments, output, message):
    before = (BUILD / output).exists()
    result = make(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert (BUILD / output).exists() == before


@pytest.mark.parametrize("target", ["datasheet"])
def test_parts_not_built_yet_say_so(target):
    result = make(target)
    assert result.returncode != 0
    assert "not built yet" in result.stderr


def test_main_job_runs_every_bench_in_one_call():
    import tomllib
    benches = {bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "thevix.toml").read_text())["bench"]}
    result = make("-n", "signoff-tt", "JOBS=8")
    assert result.returncode == 0
    calls = [line.split() for line in result.stdout.splitlines() if line.startswith("signoff sim")]
    assert len(calls) == 1
    call = calls[0]
    assert set(call[3:call.index("--corner")]) == benches
    assert call[call.index("--corner") + 1] == "tt"
    assert call[call.index("-j") + 1] == "8"
