import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import mismatch  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "mismatch.py"


def write_run(root, bench, run, figures, seed=None):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if seed is not None:
        (folder / "run.sp").write_text(f"title\n.option seed={seed} \n.end\n")


def dc_folder(root, corner, nominal, vout, vbg, first_seed=1):
    write_run(root, "dc", corner, {"vout_v": nominal, "vbg_v": nominal})
    for index, (out, core) in enumerate(zip(vout, vbg), start=1):
        write_run(root, "dc", f"{corner}_sample_{index}", {"vout_v": out, "vbg_v": core}, first_seed + index - 1)
    return root


def test_spread_of_known_samples(tmp_path):
    vbg = np.array([1.200, 1.206, 1.194, 1.203])
    multiplier = np.array([0.002, -0.002, 0.0, 0.0])
    vout = vbg + multiplier
    folder = dc_folder(tmp_path, "fast_hot_low", 1.2, vout, vbg)
    corners = mismatch.merge([folder], "dc", ["vout_v", "vbg_v"])
    figures = mismatch.spread(corners["fast_hot_low"])
    sigma = np.std(vout, ddof=1)
    assert figures["samples"] == 4
    assert figures["sigma_pct"] == pytest.approx(100 * sigma / np.mean(vout), rel=1e-9)
    assert figures["three_sigma_pct"] == pytest.approx(3 * figures["sigma_pct"], rel=1e-9)
    assert figures["mult_sigma_mv"] == pytest.approx(1e3 * np.std(multiplier, ddof=1), rel=1e-9)
    assert figures["core_sigma_mv"] == pytest.approx(1e3 * np.std(vbg, ddof=1), rel=1e-9)
    # the samples sit 0.75 mV above nominal on average
    assert figures["mean_shift_pct"] == pytest.approx(100 * 0.00075 / 1.2, rel=1e-6)
    assert figures["total_pct"] == pytest.approx(figures["three_sigma_pct"] + figures["mean_shift_pct"], rel=1e-9)


def test_spread_mean_shift_keeps_its_sign_and_total_its_magnitude(tmp_path):
    vout = np.array([1.190, 1.198, 1.194])
    folder = dc_folder(tmp_path, "tt", 1.2, vout, vout)
    figures = mismatch.spread(mismatch.merge([folder], "dc", ["vout_v", "vbg_v"])["tt"])
    assert figures["mean_shift_pct"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["total_pct"] == pytest.approx(figures["three_sigma_pct"] + 0.5, rel=1e-6)
    assert figures["mult_sigma_mv"] == pytest.approx(0.0, abs=1e-9)


def test_seeds_of_several_folders_pool(tmp_path):
    first = dc_folder(tmp_path / "a", "tt", 1.2, [1.199, 1.201], [1.2, 1.2], first_seed=1)
    second = dc_folder(tmp_path / "b", "tt", 1.2, [1.197, 1.203], [1.2, 1.2], first_seed=20001)
    corners = mismatch.merge([first, second], "dc", ["vout_v", "vbg_v"])
    assert mismatch.spread(corners["tt"])["samples"] == 4
    assert sorted(sample["seed"] for sample in corners["tt"]["samples"]) == [1, 2, 20001, 20002]


def test_a_seed_met_twice_fails(tmp_path):
    first = dc_folder(tmp_path / "a", "tt", 1.2, [1.199, 1.201], [1.2, 1.2])
    second = dc_folder(tmp_path / "b", "tt", 1.2, [1.197, 1.203], [1.2, 1.2])
    with pytest.raises(mismatch.MismatchError, match="twice"):
        mismatch.merge([first, second], "dc", ["vout_v", "vbg_v"])


@pytest.mark.parametrize("values, worst", [([1.0, 5.5, 2.0], 2), ([5.5, 1.0, 2.0], 1), ([1.0, 2.0, 5.5], 3)])
def test_shift_finds_the_largest_sample_in_any_order(tmp_path, values, worst):
    write_run(tmp_path, "shift", "slow_cold", {"shift_mv": 0.9})
    for index, value in enumerate(values, start=1):
        write_run(tmp_path, "shift", f"slow_cold_sample_{index}", {"shift_mv": value}, seed=index)
    figures = mismatch.shift(mismatch.merge([tmp_path], "shift", ["shift_mv"])["slow_cold"])
    assert figures["max_mv"] == 5.5
    assert figures["min_mv"] == 1.0
    assert figures["worst_seed"] == worst
    assert figures["above_limit"] == 1
    assert figures["nominal_mv"] == 0.9


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "dc", "tt", {"vout_v": 1.2, "vbg_v": 1.2})
    write_run(tmp_path, "dc", "tt_sample_1", {"vout_v": 1.2}, seed=1)
    with pytest.raises(mismatch.MismatchError, match="vbg_v"):
        mismatch.merge([tmp_path], "dc", ["vout_v", "vbg_v"])


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "dc", "tt", {"vout_v": "1.2o3", "vbg_v": 1.2})
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.merge([tmp_path], "dc", ["vout_v", "vbg_v"])


def test_sample_without_seed_fails(tmp_path):
    write_run(tmp_path, "dc", "tt", {"vout_v": 1.2, "vbg_v": 1.2})
    write_run(tmp_path, "dc", "tt_sample_1", {"vout_v": 1.2, "vbg_v": 1.2})
    with pytest.raises(mismatch.MismatchError, match="seed"):
        mismatch.merge([tmp_path], "dc", ["vout_v", "vbg_v"])


def test_missing_folder_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "spread", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no runs of dc" in result.stderr


def test_command_prints_each_corner(tmp_path):
    dc_folder(tmp_path, "tt", 1.2, [1.199, 1.201, 1.2], [1.2, 1.2, 1.2])
    dc_folder(tmp_path, "slow_cold", 1.2, [1.198, 1.202, 1.2], [1.2, 1.2, 1.2])
    result = subprocess.run([sys.executable, str(SCRIPT), "spread", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("corner samples")
    assert [line.split()[0] for line in lines[1:]] == ["slow_cold", "tt"]
