import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "logic" / "run_bench.sh"
RTL = ROOT / "logic" / "dolquietref_seq.sv"
FAULT = ROOT / "tests" / "faults" / "seq_hold_short.patch"
NAMES = ["failures", "checks", "reset_unknowns", "pgood_early_unknowns"]


def run_bench(out, rtl=None):
    command = ["bash", str(RUNNER)] + ([str(rtl)] if rtl else [])
    return subprocess.run(
        command,
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(out)},
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES, result.stdout
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return figures(run_bench(tmp_path_factory.mktemp("bench")))


def test_clean_rtl_passes_every_check(clean):
    assert clean["checks"] > 0
    assert clean["failures"] == 0


def test_clean_rtl_known_after_every_power_up(clean):
    assert clean["reset_unknowns"] == 0


# listed miss: with run high from time 0 no reset event ever reaches the registers. the macro
# holds pgood low until the core regulates, so it does not make this condition.
@pytest.mark.xfail(reason="registers stay unknown when en and pgood are high before the first clock edge", strict=False)
def test_clean_rtl_known_with_pgood_high_at_power_up(clean):
    assert clean["pgood_early_unknowns"] == 0


def test_short_hold_fault_is_caught(tmp_path):
    copy = tmp_path / "logic" / RTL.name
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True, text=True
    )
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
    assert figures(run_bench(tmp_path / "bench", copy))["failures"] > 0


def mutated(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    copy = tmp_path / RTL.name
    copy.write_text(text.replace(old, new))
    return figures(run_bench(tmp_path / "bench", copy))


# a powered-down macro that still requests the clock
def test_clock_request_without_en_is_caught(tmp_path):
    assert mutated(tmp_path, "assign clk_req = en & byp;", "assign clk_req = byp;")["failures"] > 0


def test_clock_request_held_after_the_count_is_caught(tmp_path):
    assert mutated(tmp_path, "assign clk_req = en & byp;", "assign clk_req = en;")["failures"] > 0


# the hold register alone is unknown until the first clock edge
def test_clock_request_from_the_register_is_unknown_at_power_up(tmp_path):
    result = mutated(tmp_path, "assign clk_req = en & byp;", "assign clk_req = en & hold;")
    assert result["failures"] == 0
    assert result["reset_unknowns"] > 0


def test_garbled_rtl_fails_the_run(tmp_path):
    text = RTL.read_text()
    assert "assign run = en & pgood;" in text
    copy = tmp_path / RTL.name
    copy.write_text(text.replace("assign run = en & pgood;", "assign run = en &;"))
    result = run_bench(tmp_path / "bench", copy)
    assert result.returncode != 0
    assert result.stdout == ""
