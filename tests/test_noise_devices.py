import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
SCRIPT = SCRIPTS / "noise_devices.py"

sys.path.insert(0, str(SCRIPTS))

import noise_devices  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(-1, 5, 301)

OPAMP = "m.xdut.xref.xamp.xm3.msky130_fd_pr__pfet_01v8"
PNP = "q.xdut.xref.xcore.xq2_7.qsky130_fd_pr__pnp_05v5_w0p68l0p68"
OTA3 = "r.xdut.xref.xmult.xota3.xrdeg.x0.rbody"
BODY = "b.xdut.xref.xbias.xry1.x0.brbody"
PIN = "r.xpins.xen.rs"


def white(level):
    return np.full_like(FREQUENCY, level)


# densities: the op-amp device with flicker of 1 uV/rtHz at 1 Hz and 20 nV/rtHz white
FLICKER = 1e-6 / np.sqrt(FREQUENCY)
DEVICES = {
    OPAMP: (".", {"": np.hypot(FLICKER, 20e-9), "id": white(20e-9), "1overf": FLICKER}),
    PNP: ("_", {"": white(10e-9), "ic": white(10e-9)}),
    OTA3: ("_", {"": white(30e-9), "thermal": white(30e-9), "1overf": white(0.0)}),
    PIN: ("_", {"": white(0.0), "thermal": white(0.0)}),
}


def write_run(folder, devices=DEVICES, listed=None, spectrum=None, garble=False):
    folder.mkdir(parents=True, exist_ok=True)
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [FREQUENCY, FREQUENCY, white(1.0)]
    for element, (separator, sources) in devices.items():
        for source, density in sources.items():
            names.append(f"onoise{separator}{element}" + (f"{separator}{source}" if source else ""))
            columns.append(density)
    total = np.sqrt(sum(sources[""] ** 2 for _, sources in devices.values()))
    names.append("onoise_spectrum")
    columns.append(total if spectrum is None else spectrum)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T]
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    (folder / noise_devices.SPECTRA).write_text("\n".join(lines) + "\n")

    listed = list(devices) + [BODY] if listed is None else listed
    listing = ["\t* run at tt", ""]
    listing += [f"  {100 + index} : {element} a b model" for index, element in enumerate(listed)]
    listing += ["  200 : c.xdut.xref.cw_vbg xdut.xref.vbg 0 30f", "  201 : .model xdut.xref.xbias.x0:reshead r"]
    (folder / noise_devices.LISTING).write_text("\n".join(listing) + "\n")
    return folder


def run(folder, *arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(folder), *arguments], capture_output=True, text=True, cwd="/"
    )


def test_band_power_of_white_and_flicker_densities():
    assert noise_devices.band_power(FREQUENCY, white(20e-9), 10, 1e5) == pytest.approx(400e-18 * (1e5 - 10), rel=1e-9)
    assert noise_devices.band_power(FREQUENCY, FLICKER, 0.1, 10) == pytest.approx(1e-12 * math.log(100), rel=1e-3)
    with pytest.raises(MeasureError):
        noise_devices.band_power(FREQUENCY, white(1.0), 0.01, 10)
    with pytest.raises(MeasureError):
        noise_devices.band_power(FREQUENCY, white(1.0), 10, 1)


@pytest.mark.parametrize(
    "element, block",
    [
        ("m.xdut.xref.xamp.xm1.msky130_fd_pr__nfet_01v8", "core op-amp"),
        ("q.xdut.xref.xcore.xq1_0.qsky130_fd_pr__pnp_05v5_w0p68l0p68", "core pnp and resistors"),
        ("r.xdut.xref.xcore.xr1a.x0.rbody", "core pnp and resistors"),
        ("b.xdut.xref.xbias.xry8.x0.brbody", "bias generator"),
        ("m.xdut.xref.xstart.xm2.msky130_fd_pr__nfet_01v8", "start-up"),
        ("r.xdut.xref.xfilt.xrfilt.x0.rbody", "filter resistor and bypass"),
        ("m.xdut.xref.xmult.xccii.xsrcx1.msky130_fd_pr__nfet_01v8", "CCII"),
        ("m.xdut.xref.xmult.xota1.xload1.msky130_fd_pr__pfet_01v8", "OTA1"),
        ("m.xdut.xref.xmult.xota2a.xina.msky130_fd_pr__nfet_01v8", "OTA2"),
        ("m.xdut.xref.xmult.xota2e.xina.msky130_fd_pr__nfet_01v8", "OTA2"),
        ("m.xdut.xref.xmult.xota3.xina.msky130_fd_pr__nfet_01v8", "OTA3"),
        ("m.xdut.xref.xmult.xota4.xina.msky130_fd_pr__nfet_01v8", "OTA4"),
        ("m.xdut.xref.xmult.xbias.xm1.msky130_fd_pr__nfet_01v8", "multiplier bias"),
        ("r.xdut.xref.xmult.xdamp.x0.rbody", "other"),
        ("m.xbyp.xbuf.x0.msky130_fd_pr__nfet_01v8", "other"),
        ("r.xpins.xen.rs", "other"),
    ],
)
def test_block_of_instance_path(element, block):
    assert noise_devices.block_of(element) == block


def test_blocks_add_every_device_once():
    powers = {OPAMP: 1.0, PNP: 2.0, OTA3: 4.0, "m.xdut.xref.xmult.xota3.xinb.msky130_fd_pr__nfet_01v8": 8.0, PIN: 16.0}
    blocks = noise_devices.block_powers(powers)
    assert list(blocks) == noise_devices.ORDER
    assert blocks["core op-amp"] == 1.0
    assert blocks["core pnp and resistors"] == 2.0
    assert blocks["OTA3"] == 12.0
    assert blocks["other"] == 16.0
    assert sum(blocks.values()) == 31.0


def expected_powers(low, high):
    white_band = high - low
    return {
        OPAMP: 1e-12 * math.log(high / low) + 400e-18 * white_band,
        PNP: 100e-18 * white_band,
        OTA3: 900e-18 * white_band,
    }


@pytest.mark.parametrize("low, high", [(10, 1e5), (0.1, 10)])
def test_survey_shares_and_order(tmp_path, low, high):
    folder = write_run(tmp_path / "run")
    rows = noise_devices.survey(
        noise_devices.read_spectra(folder / noise_devices.SPECTRA),
        noise_devices.read_elements(folder / noise_devices.LISTING),
        low,
        high,
    )
    expected = expected_powers(low, high)
    ranked = sorted(expected, key=expected.get, reverse=True)
    assert [row["device"] for row in rows[:3]] == ranked
    for row in rows[:3]:
        assert row["power"] == pytest.approx(expected[row["device"]], rel=1e-3)
    opamp = next(row for row in rows if row["device"] == OPAMP)
    assert opamp["flicker"] == pytest.approx(1e-12 * math.log(high / low), rel=1e-3)
    assert {row["device"]: row["silent"] is not None for row in rows} == {
        OPAMP: False,
        PNP: False,
        OTA3: False,
        PIN: True,
        BODY: True,
    }


def test_order_of_the_listing_does_not_pick_the_top(tmp_path):
    forward = write_run(tmp_path / "forward", listed=[PNP, OTA3, OPAMP, PIN, BODY])
    backward = write_run(tmp_path / "backward", listed=[BODY, PIN, OPAMP, OTA3, PNP])
    tops = []
    for folder in (forward, backward):
        result = run(folder, "--low", "10", "--high", "1e5", "--top", "1")
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        tops.append(lines[lines.index(next(line for line in lines if line.startswith("top 1 "))) + 1].split()[0])
    assert tops == ["xmult.xota3.xrdeg.x0.rbody"] * 2


def test_report_and_table(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run(folder, "--low", "10", "--high", "1e5")
    assert result.returncode == 0, result.stderr
    expected = expected_powers(10, 1e5)
    total = sum(expected.values())
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["vn_int_uv"]) == pytest.approx(math.sqrt(total) * 1e6, rel=1e-3)
    assert figures["devices"] == "5"
    assert figures["silent devices"] == "2"
    share = next(line for line in result.stdout.splitlines() if line.startswith("OTA3 "))
    assert float(share.split()[1]) == pytest.approx(100 * expected[OTA3] / total, abs=0.05)
    assert BODY in result.stdout and "behavioural" in result.stdout

    with open(folder / "noise_devices.csv") as handle:
        table = list(csv.DictReader(handle))
    assert [row["device"] for row in table[:3]] == sorted(expected, key=expected.get, reverse=True)
    assert sum(float(row["share_pct"]) for row in table) == pytest.approx(100, abs=0.01)
    assert float(table[0]["noise_uv"]) == pytest.approx(math.sqrt(expected[OTA3]) * 1e6, rel=1e-3)


def test_device_left_out_of_the_listing_fails(tmp_path):
    folder = write_run(tmp_path / "run", listed=[PNP, OTA3, PIN, BODY])
    result = run(folder, "--low", "10", "--high", "1e5")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "add up" in result.stderr


def test_output_spectrum_that_is_not_the_sum_fails(tmp_path):
    folder = write_run(tmp_path / "run", spectrum=white(2e-9))
    assert run(folder, "--low", "10", "--high", "1e5").returncode != 0


@pytest.mark.parametrize("damage", ["spectra", "listing", "garbled", "band"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    folder = write_run(tmp_path / "run", garble=damage == "garbled")
    if damage == "spectra":
        (folder / noise_devices.SPECTRA).unlink()
    if damage == "listing":
        (folder / noise_devices.LISTING).write_text("\t* run at tt\n")
    high = "1e6" if damage == "band" else "1e5"
    result = run(folder, "--low", "10", "--high", high)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (folder / "noise_devices.csv").exists()
