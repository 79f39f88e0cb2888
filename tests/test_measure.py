import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"


def probe_runs(gain, driver_impedance, load_impedance):
    """Solve a driver -A.vb behind Zo, a probe, and a load Zi, for both Tian runs."""
    v_forward = []
    i_return = []
    for a, zo, zi in zip(gain, driver_impedance, load_impedance):
        # unknowns va, vb, i (driver side into load side)
        matrix = np.array([[-1, 1, 0], [-1 / zo, -a / zo, -1], [0, -1 / zi, 1]], dtype=complex)
        first = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
        second = np.linalg.solve(matrix, np.array([0, 0, -1], dtype=complex))
        v_forward.append(first[1])
        i_return.append(second[2])
    return np.array(v_forward), np.array(i_return)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    # |T| = 1 gives a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc_gain**2
    f2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossover = math.sqrt(f2)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def test_tian_recovers_loaded_loop_gain():
    frequency = np.logspace(1, 8, 400)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    zo = np.full_like(frequency, 1e3, dtype=complex)
    zi = 1e4 / (1 + 1j * frequency / 1e9)
    v_forward, i_return = probe_runs(gain, zo, zi)
    loop = measure.tian_loop_gain(v_forward, i_return)
    assert np.allclose(loop, gain * zi / (zi + zo), rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 8, 2000)
    expected, crossover = exact_margin(1000.0, 1e3, 1e6)
    margin, found = measure.phase_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)


def test_phase_margin_through_probe_and_sign():
    frequency = np.logspace(1, 8, 2000)
    gain = two_pole(frequency, 1000.0, 1e3, 3e5)
    expected, _ = exact_margin(1000.0, 1e3, 3e5)
    ones = np.ones_like(frequency, dtype=complex)
    v_forward, i_return = probe_runs(gain, 1e-3 * ones, 1e6 * ones)
    margin, _ = measure.phase_margin(frequency, measure.tian_loop_gain(v_forward, i_return))
    assert margin == pytest.approx(expected, abs=0.3)
    # positive feedback of the same magnitude has a negative margin
    flipped, _ = measure.phase_margin(frequency, -gain)
    assert flipped == pytest.approx(expected - 180, abs=0.5)


def test_phase_margin_refuses_loop_without_crossing():
    frequency = np.logspace(1, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e4))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(50, 10.0 + 0j))


def test_box_tc_of_linear_and_curved_outputs():
    temperature = np.linspace(-40, 125, 34)
    linear = 1.2 * (1 + 50e-6 * (temperature - 27))
    assert measure.box_tc_ppm(temperature, linear) == pytest.approx(50, rel=0.005)
    assert measure.box_tc_ppm(temperature, linear[::-1]) == pytest.approx(50, rel=0.005)
    # a bow: box takes max less min whichever end holds them
    bow = 1.2 - 1.2 * 1e-6 * (temperature - 40) ** 2
    span = bow.max() - bow.min()
    assert measure.box_tc_ppm(temperature, bow) == pytest.approx(span / (bow.mean() * 165) * 1e6, rel=1e-9)
    assert measure.box_tc_ppm(temperature[::-1], bow[::-1]) == pytest.approx(
        measure.box_tc_ppm(temperature, bow), rel=1e-12)


def test_box_tc_refuses_bad_sweep():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27, 27, 27], [1.2, 1.2, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([-40, 27, 125], [-1.0, -1.0, -1.0])


def test_settle_time_of_exponential_from_both_sides():
    time = np.linspace(0, 5e-3, 50001)
    tau = 200e-6
    rising = 1.2 * (1 - np.exp(-(time - 1e-3).clip(0) / tau))
    expected = tau * math.log(1.2 / 1e-3)
    assert measure.settle_time(time, rising, 1e-3, start=1e-3, final=1.2) == pytest.approx(expected, rel=1e-3)
    falling = 1.2 + 0.5 * np.exp(-(time - 1e-3).clip(0) / tau)
    assert measure.settle_time(time, falling, 1e-3, start=1e-3, final=1.2) == pytest.approx(
        tau * math.log(0.5 / 1e-3), rel=1e-3)


def test_settle_time_refuses_unsettled_signal():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1000, 1e-3, final=2.0)


def test_rise_time():
    time = np.linspace(0, 10e-6, 101)
    assert measure.rise_time(time, time * 1e5, 0.5) == pytest.approx(5e-6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, time * 0, 0.5)


def test_rise_time_of_second_edge():
    time = np.linspace(0, 10e-3, 10001)
    enable = ((time > 1e-3) & (time < 4e-3)) | (time > 6e-3)
    assert measure.rise_time(time, enable * 1.8, 0.9, edge=1) == pytest.approx(1e-3, abs=2e-6)
    assert measure.rise_time(time, enable * 1.8, 0.9, edge=2) == pytest.approx(6e-3, abs=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, enable * 1.8, 0.9, edge=3)


def test_peaking_of_second_order_response():
    frequency = np.logspace(1, 6, 5000)
    quality = 1.0
    s = 1j * frequency / 1e3
    response = 1 / (s * s + s / quality + 1)
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    assert measure.peaking_db(frequency, response) == pytest.approx(expected, abs=0.01)
    assert measure.peaking_db(frequency, 1 / (1 + s)) == 0.0


def test_capacitance_from_current_and_voltage():
    frequency = np.logspace(2, 6, 200)
    voltage = np.full_like(frequency, 0.3 + 0.1j, dtype=complex)
    current = 2j * np.pi * frequency * 2.1e-9 * voltage + voltage / 80e3
    assert measure.capacitance_at(frequency, current, voltage, 1e3) == pytest.approx(2.1e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.capacitance_at(frequency, current, voltage, 10.0)


def test_read_table_combines_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(a) v(a) i_x\n 1 0.5 -0.5 2\n 10 0.25 -0.75 3\n")
    table = measure.read_table(path)
    assert table["v(a)"][1] == 0.25 - 0.75j
    assert list(table["i_x"]) == [2, 3]


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a)\n 1 2\n",
    " frequency v(a)\n 1 2\n 10 x\n",
    " frequency v(a)\n 1 2 3\n 10 2 3\n",
    " frequency v(a)\n 1 nan\n 10 2\n",
])
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt")


def test_loop_command_prints_margin_and_fails_on_missing_table(tmp_path):
    frequency = np.logspace(1, 8, 800)
    gain = two_pole(frequency, 1000.0, 1e3, 1e6)
    ones = np.ones_like(frequency, dtype=complex)
    v_forward, i_return = probe_runs(gain, 1e-3 * ones, 1e6 * ones)
    path = tmp_path / "loop.txt"
    with open(path, "w") as handle:
        handle.write(" frequency v_forward v_forward i_return i_return\n")
        for f, v, i in zip(frequency, v_forward, i_return):
            handle.write(f" {f:.9e} {v.real:.9e} {v.imag:.9e} {i.real:.9e} {i.imag:.9e}\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "loop", str(path), "--name", "pm_deg"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(exact_margin(1000.0, 1e3, 1e6)[0], abs=0.3)
    result = subprocess.run([sys.executable, str(SCRIPT), "loop", str(tmp_path / "none.txt"), "--name", "pm_deg"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_integrated_noise_of_white_and_rc_densities():
    frequency = np.logspace(1, 5, 2001)
    assert measure.integrate_density(frequency, np.full_like(frequency, 1e-7), 10, 1e5) == pytest.approx(
        1e-7 * math.sqrt(1e5 - 10), rel=1e-9)
    corner = 1e3
    density = 1e-6 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1e-6 * math.sqrt(corner * (math.atan(1e5 / corner) - math.atan(10 / corner)))
    assert measure.integrate_density(frequency, density, 10, 1e5) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.integrate_density(frequency, density, 1, 1e5)


def test_noise_command_integrates_and_samples(tmp_path):
    frequency = np.logspace(1, 5, 401)
    density = 30e-9 * np.sqrt(1 + 1e3 / frequency)
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, d in zip(frequency, density):
            handle.write(f" {f:.9e} {d:.9e}\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "noise", str(tmp_path / "noise.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    expected = 30e-9 * math.sqrt((1e5 - 10) + 1e3 * math.log(1e4))
    assert figures["vn_int_uv"] == pytest.approx(expected * 1e6, rel=2e-3)
    assert figures["vn_10k_nv"] == pytest.approx(30 * math.sqrt(1.1), rel=1e-3)
    result = subprocess.run([sys.executable, str(SCRIPT), "noise", str(tmp_path / "missing.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "vn_int_uv" not in result.stdout


def test_rise_of_shelf_and_of_falling_response():
    frequency = np.logspace(1, 6, 401)
    shelf = (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e5)
    expected = 20 * math.log10(abs(shelf[-1]) / abs(shelf[np.argmin(abs(frequency - 1e3))]))
    assert expected == pytest.approx(19.91, abs=0.01)
    assert measure.rise_db(frequency, shelf, 1e3, 1e6) == pytest.approx(expected, abs=1e-6)
    # the inverse falls everywhere
    assert measure.rise_db(frequency, 1 / shelf, 1e3, 1e6) == 0.0


def test_rise_takes_the_largest_climb_from_a_dip():
    frequency = np.array([1e3, 1e4, 1e5, 3e5, 1e6])
    assert measure.rise_db(frequency, [1, 0.5, 2, 0.25, 1], 1e3, 1e6) == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert measure.rise_db(frequency, [1, 0.25, 2, 0.5, 1], 1e3, 1e6) == pytest.approx(20 * math.log10(8), abs=1e-9)
    # only the band counts
    assert measure.rise_db(frequency, [0.01, 0.5, 0.4, 0.3, 0.2], 1e4, 1e6) == 0.0


def test_rise_refuses_bad_band_and_zero_response():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.rise_db(frequency, np.ones(31), 10, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.rise_db(frequency, np.zeros(31), 1e3, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.rise_db(frequency[::-1], np.ones(31), 1e3, 1e6)


def write_filter_table(path, frequency, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for k, f in enumerate(frequency):
            values = " ".join(f"{columns[name][k].real:.12e} {columns[name][k].imag:.12e}" for name in names)
            handle.write(f" {f:.12e} {values}\n")


def run_filter(path):
    result = subprocess.run([sys.executable, str(SCRIPT), "filter", str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures


def test_filter_command_takes_the_multiplier_alone(tmp_path):
    # 100 pf base with twenty times its current returned through one pole at 150 khz
    frequency = np.logspace(1, 6, 401)
    s = 2j * np.pi * frequency
    pole = 1 / (1 + 1j * frequency / 150e3)
    vbg = np.ones_like(frequency, dtype=complex)
    vout = vbg / (1 + s * 80e3 * 300e-12)
    columns = {"vbg": vbg, "v(vout)": vout, "i_base": s * 100e-12 * vout, "i_iout": s * 20 * 100e-12 * pole * vout}
    write_filter_table(tmp_path / "filter.txt", frequency, columns)
    code, figures = run_filter(tmp_path / "filter.txt")
    assert code == 0
    real = lambda f: 1 / (1 + (f / 150e3) ** 2)  # noqa: E731
    assert figures["ceq_1k_nf"] == pytest.approx(0.1 * (1 + 20 * real(1e3)), rel=1e-4)
    assert figures["ceq_100k_nf"] == pytest.approx(0.1 * (1 + 20 * real(1e5)), rel=1e-4)
    assert figures["ceq_ratio"] == pytest.approx((1 + 20 * real(1e5)) / (1 + 20 * real(1e3)), rel=1e-4)
    assert figures["rise_db"] == 0.0 and figures["peaking_db"] == 0.0

    # out+ swapped: a negative capacitor, refused
    columns["i_iout"] = -columns["i_iout"]
    write_filter_table(tmp_path / "swapped.txt", frequency, columns)
    code, figures = run_filter(tmp_path / "swapped.txt")
    assert code != 0 and "ceq_ratio" not in figures

    # no out+ column
    del columns["i_iout"]
    write_filter_table(tmp_path / "short.txt", frequency, columns)
    code, figures = run_filter(tmp_path / "short.txt")
    assert code != 0 and "ceq_1k_nf" not in figures


def write_time_table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for k, t in enumerate(time):
            handle.write(f" {t:.9e} " + " ".join(f"{columns[name][k]:.9e}" for name in columns) + "\n")


def run_startup(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), "startup", str(path), *options],
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures


def test_startup_command_times_from_enable_or_from_a_given_moment(tmp_path):
    # en at 0.1 ms, then a disturbance at 2 ms that the output and core recover from
    time = np.linspace(0, 5e-3, 20001)
    tau = 200e-6
    step = np.exp(-(time - 2e-3).clip(0) / tau) * (time >= 2e-3)
    columns = {"en": np.where(time >= 0.1e-3, 1.8, 0.0), "vout": 1.2 - 0.3 * step,
               "vbg": 1.2 - 0.6 * step, "i_bias": np.full_like(time, 250e-9)}
    path = tmp_path / "startup.txt"
    write_time_table(path, time, columns)
    settle = tau * math.log(0.3 / 1e-3)
    core = tau * math.log(0.6 / 0.012)

    code, figures = run_startup(path, "--start", "2e-3")
    assert code == 0
    assert figures["settle_ms"] == pytest.approx(settle * 1e3, rel=1e-3)
    assert figures["core_ms"] == pytest.approx(core * 1e3, rel=1e-3)
    assert figures["bias_ms"] == 0.0

    code, figures = run_startup(path)
    assert code == 0
    assert figures["settle_ms"] == pytest.approx((settle + 1.9e-3) * 1e3, rel=1e-3)

    # a start after the end, and a table without the core column
    code, figures = run_startup(path, "--start", "6e-3")
    assert code != 0 and "settle_ms" not in figures
    del columns["vbg"]
    write_time_table(path, time, columns)
    code, figures = run_startup(path, "--start", "2e-3")
    assert code != 0 and "core_ms" not in figures
