import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

ROW = {"name": "noise", "figure": "noise.vn_int_uv", "max": 80, "unit": "uV", "about": "Integrated noise"}


def values_file(tmp_path, lines):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


def cells(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if f"({name})" in line)
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 7]]


@pytest.mark.parametrize("order", [(42.1, 56.7), (56.7, 42.1)])
def test_minimum_and_maximum_in_both_orders(tmp_path, order):
    folder = values_file(tmp_path, [f"noise,tt,48.2,uV,schematic", f"noise,slow_cold,{order[0]},uV,schematic",
                                    f"noise,fast_hot,{order[1]},uV,schematic"])
    text = datasheet.table([ROW], datasheet.read_values(folder), "test")
    low, typical, high, limit, unit, source = cells(text, "noise")
    assert (low, typical, high) == ("42.1", "48.2", "56.7")
    assert limit == "≤ 80" and unit == "uV"
    assert "missed" not in source


def test_a_value_past_its_limit_is_marked(tmp_path):
    folder = values_file(tmp_path, ["noise,tt,48.2,uV,schematic", "noise,fast_hot,81.0,uV,schematic"])
    text = datasheet.table([ROW], datasheet.read_values(folder), "test")
    assert cells(text, "noise")[5].endswith("missed")


def test_corner_with_its_supply_and_samples(tmp_path):
    folder = values_file(tmp_path, ['tc,tt vdd=1.8,36.6,ppm/C,schematic', 'spread_mc,"tt, sigma/mean of 20 samples",0.0054,,schematic'])
    values = datasheet.read_values(folder)
    assert values["tc"] == {"tt": [36.6]}
    assert values["spread_mc"] == {"tt": [0.0054]}


@pytest.mark.parametrize("order", [(0.971, 0.979), (0.979, 0.971)])
def test_every_sample_and_condition_counts(tmp_path, order):
    row = {"name": "pgood_mc", "figure": "dc.pgood_frac", "min": 0.9}
    folder = values_file(tmp_path, [f"pgood_mc,fast_hot sample 1,{order[0]},,schematic",
                                    "pgood_mc,fast_hot sample 2,0.975,,schematic",
                                    f"pgood_mc,fast_hot_low sample 1,{order[1]},,schematic",
                                    "pgood_mc,tt dip=0.5,0.972,,schematic",
                                    "pgood_mc,tt dip=1.0,0.978,,schematic"])
    low, typical, high, *_ = cells(datasheet.table([row], datasheet.read_values(folder), "test"), "pgood_mc")
    assert (low, typical, high) == ("0.971", "", "0.979")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_garbled_run_fails(tmp_path):
    folder = values_file(tmp_path, ["noise,tt,forty,uV,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(folder)


def test_small_figures_keep_their_digits():
    assert datasheet.number(1.52206e-7) == "1.52e-07"
    assert datasheet.number(0.0435236) == "0.0435"
