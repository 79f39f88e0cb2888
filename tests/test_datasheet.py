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


IDD = {"name": "idd", "figure": "idd.idd_ua", "max": 40, "unit": "uA", "corners": ["tt"],
       "about": "Supply current, filter active, settled"}


def test_a_row_run_at_one_corner_names_it_and_has_no_minimum_or_maximum(tmp_path):
    folder = values_file(tmp_path, ["idd,tt,35.0,uA,schematic"])
    text = datasheet.table([IDD], datasheet.read_values(folder), "test")
    assert "Supply current, filter active, settled, at tt (idd)" in text
    low, typical, high, limit, unit, source = cells(text, "idd")
    assert (low, typical, high) == ("", "35.0", "")
    assert "missed" not in source


def test_a_row_run_at_one_corner_is_still_marked_when_missed(tmp_path):
    folder = values_file(tmp_path, ["idd,tt,41.0,uA,schematic"])
    text = datasheet.table([IDD], datasheet.read_values(folder), "test")
    assert cells(text, "idd")[5].endswith("missed")


@pytest.mark.parametrize("order", [(0.971, 0.979), (0.979, 0.971)])
def test_a_row_run_at_two_corners_names_both_and_keeps_its_range(tmp_path, order):
    row = {"name": "pgood_mc", "figure": "dc.pgood_frac", "min": 0.9, "corners": ["fast_hot_low", "fast_hot"],
           "about": "pgood over the supply"}
    folder = values_file(tmp_path, [f"pgood_mc,fast_hot sample 1,{order[0]},,schematic",
                                    f"pgood_mc,fast_hot_low sample 1,{order[1]},,schematic"])
    text = datasheet.table([row], datasheet.read_values(folder), "test")
    assert "pgood over the supply, at fast_hot and fast_hot_low (pgood_mc)" in text
    low, typical, high, *_ = cells(text, "pgood_mc")
    assert (low, typical, high) == ("0.971", "", "0.979")


def test_a_row_with_no_corner_keeps_its_three_figures(tmp_path):
    row = {"name": "logic_checks", "figure": "logic.checks", "min": 1, "corners": ["tt"], "about": "Checks made"}
    folder = values_file(tmp_path, ["logic_checks,tt,21587,,logic"])
    text = datasheet.table([row], datasheet.read_values(folder), "test", cornerless={"logic"})
    assert "Checks made (logic_checks)" in text
    assert cells(text, "logic_checks")[:3] == ["21587", "21587", "21587"]


def test_benches_with_no_corner_are_read_from_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "dc"\ndeck = "dc.sp"\n\n'
                      '[[bench]]\nname = "logic"\ncommand = "run"\nno_corners = "Icarus has no corner"\n')
    assert datasheet.read_cornerless(config) == {"logic"}


def dc_logs(tmp_path, currents):
    folder = tmp_path / "run"
    for corner, current in currents.items():
        (folder / "spec" / "dc" / corner).mkdir(parents=True)
        (folder / "spec" / "dc" / corner / "run.log").write_text(f"vout_v = 1.2\nidd_op_ua = {current}\npgood_frac = 0.98\n")
    return folder


@pytest.mark.parametrize("order", [(49.5281, 51.5506), (51.5506, 49.5281)])
def test_supply_current_at_every_corner_from_the_dc_bench(tmp_path, order):
    folder = dc_logs(tmp_path, {"tt": 35.0038, "slow_cold": 24.7016, "fast_hot": order[0], "fast_hot_low": order[1]})
    low, high = ("fast_hot", "fast_hot_low") if order[0] < order[1] else ("fast_hot_low", "fast_hot")
    assert datasheet.supply_current(folder) == (
        f"At the operating point the supply current is 24.7 uA at slow_cold, 35.0 uA at tt, 49.5 uA at {low}"
        f" and 51.6 uA at {high} (dc bench of the same run).\n")


def test_supply_current_of_a_missing_corner_fails(tmp_path):
    folder = dc_logs(tmp_path, {"tt": 35.0, "slow_cold": 24.7, "fast_hot": 51.6})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_current(folder)


@pytest.mark.parametrize("log", ["idd_op_ua = thirty\n", "vout_v = 1.2\n", "idd_op_ua = 35\nidd_op_ua = 36\n"])
def test_supply_current_garbled_absent_or_twice_fails(tmp_path, log):
    folder = dc_logs(tmp_path, {corner: 30.0 for corner in datasheet.CORNERS})
    (folder / "spec" / "dc" / "tt" / "run.log").write_text(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_current(folder)
