import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise  # noqa: E402
import dolquietref_model as model  # noqa: E402

FREQUENCY = np.logspace(-1, 5, 121)
KELVIN = 300.0


# integrals

def test_white_density_integrates_to_its_bandwidth():
    power = np.full_like(FREQUENCY, 1e-14)
    assert model.integrate_power(FREQUENCY, power, 10, 100e3) == pytest.approx(1e-14 * (100e3 - 10), rel=2e-3)


def test_flicker_density_integrates_to_its_log_ratio():
    power = 1e-12 / FREQUENCY
    assert model.integrate_power(FREQUENCY, power, 0.1, 10) == pytest.approx(1e-12 * math.log(100), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.integrate_power(FREQUENCY, np.ones_like(FREQUENCY), 0.01, 10)


def test_negative_density_fails():
    with pytest.raises(model.ModelError):
        model.integrate_power(FREQUENCY, -np.ones_like(FREQUENCY), 1, 10)


def test_error_is_a_magnitude_in_both_orders():
    assert model.error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert model.error_db(1.0, 2.0) == pytest.approx(20 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.error_db(0.0, 1.0)


# noise terms

def blocks(zvbg=0.0, ym=0.0, x_mult=0.0, i_mult=0.0, gx=0.0, vout_total=1e-14):
    zeros = np.zeros_like(FREQUENCY)
    reference = {"frequency": FREQUENCY, "vout_total": zeros + vout_total}
    core = {"frequency": FREQUENCY, "vbg_core": zeros + 1e-14, "vbg_bias": zeros, "zvbg": zeros + zvbg + 0j}
    multiplier = {
        "frequency": FREQUENCY,
        "ym": zeros + ym + 0j,
        "i_mult": zeros + i_mult,
        "i_bias": zeros,
        "x_mult": zeros + x_mult,
        "gx": zeros + gx + 0j,
        "gy": zeros + 0j,
        "zy": zeros + 16e6 + 0j,
    }
    return {"reference": reference, "core": core, "multiplier": multiplier, "scalars": {"r_ohm": 80e3, "ry_ohm": 16e6}}


def test_resistor_term_is_its_thermal_noise_through_the_filter():
    _, terms = model.output_noise(blocks(), KELVIN)
    assert terms["resistor"][0] == pytest.approx(4 * model.BOLTZMANN * KELVIN * 80e3, rel=1e-9)


def test_core_term_follows_the_divider_of_source_and_multiplier():
    # 80 kohm and 20 kohm against an admittance of 1/100 kohm halve the core's voltage
    _, terms = model.output_noise(blocks(zvbg=20e3, ym=1e-5), KELVIN)
    assert terms["core"][0] == pytest.approx(0.25e-14, rel=1e-9)


def test_filter_pole_from_the_multiplier_admittance():
    # 2 nf on 80 kohm: the core's noise is 3 db down at 995 hz
    table = blocks(ym=0.0)
    table["multiplier"]["ym"] = 2j * math.pi * FREQUENCY * 2e-9
    _, terms = model.output_noise(table, KELVIN)
    corner = 1 / (2 * math.pi * 80e3 * 2e-9)
    at = np.interp(math.log(corner), np.log(FREQUENCY), terms["core"])
    assert at == pytest.approx(0.5e-14, rel=0.02)


def test_multiplier_split_adds_up_in_both_orders():
    for x_mult, gx in ((1e-20, 1e-3), (1e-10, 1e-3)):
        _, terms = model.output_noise(blocks(x_mult=x_mult, i_mult=1e-24, gx=gx), KELVIN)
        total = terms["multiplier_x"] + terms["multiplier_i"]
        assert total[0] == pytest.approx(80e3**2 * 1e-24, rel=1e-9)
        assert terms["multiplier_x"][0] == pytest.approx(80e3**2 * min(gx**2 * x_mult, 1e-24), rel=1e-9)


def test_silent_body_stays_out_of_the_comparison():
    table = blocks(vout_total=1e-14)
    table["multiplier"]["gy"] = table["multiplier"]["gy"] + 1e-3
    figures, _ = model.noise_figures(table, KELVIN)
    simulated = 1e-14 + 4 * model.BOLTZMANN * KELVIN * 80e3
    assert figures["noise_error_db"] == pytest.approx(abs(10 * math.log10(simulated / 1e-14)), rel=1e-3)
    assert figures["budget_body_uv"] > 0
    assert figures["noise_uv"] > math.sqrt(simulated * (100e3 - 10)) * 1e6


def test_disagreement_shows_in_both_orders():
    for factor in (4.0, 0.25):
        table = blocks(vout_total=factor * (1e-14 + 4 * model.BOLTZMANN * KELVIN * 80e3))
        figures, _ = model.noise_figures(table, KELVIN)
        assert figures["noise_error_db"] == pytest.approx(10 * math.log10(4), rel=1e-6)


def test_missing_multiplier_admittance_shows():
    table = blocks()
    table["multiplier"]["ym"] = 2j * math.pi * FREQUENCY * 2e-9
    figures, spectra = model.noise_figures(table, KELVIN)
    table["reference"]["vout_total"] = spectra["model"] ** 2
    assert model.noise_figures(table, KELVIN)[0]["noise_error_db"] == pytest.approx(0, abs=1e-6)
    table["multiplier"]["ym"] = table["multiplier"]["ym"] * 0
    assert model.noise_figures(table, KELVIN)[0]["noise_error_db"] > 1.5


def test_frequencies_must_agree():
    table = blocks()
    table["multiplier"]["frequency"] = FREQUENCY * 1.1
    with pytest.raises(model.ModelError):
        model.output_noise(table, KELVIN)


# spread

SCALARS = {"vout_v": 1.2, "vbg_plus_v": 1.207, "vbg_minus_v": 1.193, "input_v": 1e-5,
           "vbg_v": 1.2, "isense_a": 0.0}


def test_opamp_term_is_offset_times_gain():
    offsets = np.array([1e-3, -1e-3, 2e-3, -2e-3])
    core = {"input_v": SCALARS["input_v"] + offsets, "vbg_v": SCALARS["vbg_v"] - 7 * offsets}
    multiplier = {"isense_a": np.full(4, SCALARS["isense_a"])}
    figures = model.spread_figures(SCALARS, 90e3, core, multiplier)
    assert figures["offset_gain"] == pytest.approx(7)
    assert figures["spread_opamp_pct"] == pytest.approx(300 * 7 * np.std(offsets, ddof=1) / 1.2)
    assert figures["spread_core_pct"] == pytest.approx(0, abs=1e-9)


def test_multiplier_term_is_current_through_the_resistance():
    core = {"input_v": np.full(3, SCALARS["input_v"]), "vbg_v": np.full(3, SCALARS["vbg_v"])}
    currents = np.array([-2e-9, 0, 2e-9])
    figures = model.spread_figures(SCALARS, 90e3, core, {"isense_a": currents})
    assert figures["spread_multiplier_pct"] == pytest.approx(300 * 90e3 * 2e-9 / 1.2)
    assert figures["spread_pct"] == pytest.approx(figures["spread_multiplier_pct"])


def test_mean_shift_adds_in_one_sense_for_either_sign():
    core = {"input_v": np.full(3, SCALARS["input_v"]), "vbg_v": np.full(3, SCALARS["vbg_v"])}
    for current, shift_mv in ((-5e-9, 0.45), (5e-9, -0.45)):
        scalars = {**SCALARS, "isense_a": current}
        figures = model.spread_figures(scalars, 90e3, core, {"isense_a": current + np.array([-2e-9, 0, 2e-9])})
        assert figures["shift_mult_mv"] == pytest.approx(shift_mv)
        assert figures["spread_pct"] == pytest.approx(figures["spread_multiplier_pct"] + 100 * 0.45e-3 / 1.2)


def test_one_sample_has_no_sigma():
    core = {"input_v": np.array([0.0]), "vbg_v": np.array([1.2])}
    with pytest.raises(model.ModelError):
        model.spread_figures(SCALARS, 90e3, core, {"isense_a": np.array([0.0])})


# block tables

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency h_re h_im\n1 2 3\n10 2 x\n")
    with pytest.raises(model.ModelError):
        model.read_columns(garbled)
    scalars = tmp_path / "scalars.txt"
    scalars.write_text("r_ohm = 80e3\nry_ohm 16e6\n")
    with pytest.raises(model.ModelError):
        model.read_scalars(scalars)


def test_complex_columns_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    model.write_columns(path, {"frequency": FREQUENCY, "h": FREQUENCY * (1 - 2j)})
    table = model.read_columns(path)
    assert np.allclose(table["h"], FREQUENCY * (1 - 2j))


def test_missing_block_run_fails(tmp_path):
    (tmp_path / "scalars.txt").write_text("r_ohm = 80e3\nry_ohm = 16e6\n")
    with pytest.raises(model.ModelError):
        model.run(tmp_path, 27)


RAW = """Title: test
Plotname: Noise Spectral Density Curves
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xdut.xamp.xm1.msky\tvoltage-density
\t2\tonoise.m.xdut.xamp.xm1.msky.id\tvoltage-density
\t3\tonoise_r.xdut.xfilt.xr.rbody\tvoltage-density
\t4\tonoise_r.xdut.xfilt.xr.rbody_thermal\tvoltage-density
\t5\tonoise_q.xdut.xcore.xq1.qsky\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
0\t1
\t3e-9
\t3e-9
\t4e-9
\t4e-9
\t0
\t5e-9
1\t10
\t0
\t0
\t0
\t0
\t2e-9
\t2e-9
"""


def test_device_power_groups_by_instance(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = characterise.read_raw(path)
    assert characterise.device_power(raw, "xdut.xamp.")[0] == pytest.approx(9e-18)
    assert characterise.device_power(raw, "xdut.xfilt.")[0] == pytest.approx(16e-18)
    assert characterise.device_power(raw, "xdut.xcore.")[1] == pytest.approx(4e-18)
    characterise.check_sum(raw, "test")
    with pytest.raises(model.ModelError):
        characterise.device_power(raw, "xdut.xmult.")


def test_short_or_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(model.ModelError):
        characterise.read_raw(path)
    path.write_text(RAW.replace("\t4e-9\n\t4e-9", "\t4e-9\n\tfour"))
    with pytest.raises(model.ModelError):
        characterise.read_raw(path)
    with pytest.raises(model.ModelError):
        characterise.read_raw(tmp_path / "none.raw")


def test_sum_that_misses_the_total_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5e-9\n1", "\t6e-9\n1"))
    with pytest.raises(model.ModelError):
        characterise.check_sum(characterise.read_raw(path), "test")
