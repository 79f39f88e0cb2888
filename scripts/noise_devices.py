#!/usr/bin/env python3
"""Output noise of every device of the reference, grouped by block, from a .noise run with device summaries."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, band

SPECTRA = "noise_devices.txt"
LISTING = "noise_devices_listing.txt"

# element kinds that can carry noise sources in ngspice, by first letter
NOISY = "bdmqr"

# blocks by instance path, the first match wins
BLOCKS = [
    ("core op-amp", r"xdut\.xref\.xamp\."),
    ("core pnp and resistors", r"xdut\.xref\.xcore\."),
    ("bias generator", r"xdut\.xref\.xbias\."),
    ("start-up", r"xdut\.xref\.xstart\."),
    ("filter resistor and bypass", r"xdut\.xref\.xfilt\."),
    ("CCII", r"xdut\.xref\.xmult\.xccii\."),
    ("OTA1", r"xdut\.xref\.xmult\.xota1\."),
    ("OTA2", r"xdut\.xref\.xmult\.xota2[a-e]\."),
    ("OTA3", r"xdut\.xref\.xmult\.xota3\."),
    ("OTA4", r"xdut\.xref\.xmult\.xota4\."),
    ("multiplier bias", r"xdut\.xref\.xmult\.xbias\."),
]
OTHER = "other"
ORDER = [name for name, _ in BLOCKS] + [OTHER]

# the device densities must add up to the output density
TOLERANCE = 1e-3


def read_spectra(path):
    """Columns of a wrdata table of the spectrum plot, by name; a repeated name must repeat its column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed row ({error})") from None
    if len(rows) < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: fewer than two rows, or rows that do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        if name in columns:
            if not np.array_equal(columns[name], rows[:, index]):
                raise MeasureError(f"{path}: {name} repeats with other values")
            continue
        columns[name] = rows[:, index]
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def read_elements(path):
    """Names of the elements of an expanded ngspice listing that can make noise."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    elements = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == ":" and words[2][0] in NOISY:
            elements.append(words[2])
    if not elements:
        raise MeasureError(f"{path}: no device that can make noise")
    return elements


def device_densities(spectra, elements):
    """Output noise density of each element and of its flicker source; None for an element with no source.

    ngspice names a MOS device's total onoise.NAME and its sources onoise.NAME.SOURCE, and the
    other kinds onoise_NAME and onoise_NAME_SOURCE.
    """
    densities = {}
    flicker = {}
    for element in elements:
        for separator in (".", "_"):
            name = f"onoise{separator}{element}"
            if name in spectra:
                densities[element] = np.abs(spectra[name])
                flicker[element] = np.abs(spectra.get(f"{name}{separator}1overf", np.zeros_like(spectra[name])))
                break
        else:
            densities[element] = None
            flicker[element] = None

    heard = [density for density in densities.values() if density is not None]
    if not heard:
        raise MeasureError("no device has a noise density in the table")
    total = np.sum(np.square(heard), axis=0)
    output = np.square(spectra["onoise_spectrum"])
    error = np.max(np.abs(total - output) / np.maximum(output, np.finfo(float).tiny))
    if error > TOLERANCE:
        raise MeasureError(
            f"the device densities add up to the output only within {error:.3g}, a device is missing or repeated"
        )
    return densities, flicker


def band_power(frequency, density, low, high):
    """Integral of a density squared from low to high, trapezoidal on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    inside = band(frequency, low, high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {low} to {high} Hz")
    power = np.square(np.asarray(density, dtype=float)[inside])
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[inside])))


def block_of(element):
    path = element.split(".", 1)[1] if "." in element else element
    for name, pattern in BLOCKS:
        if re.match(pattern, path):
            return name
    return OTHER


def block_powers(powers):
    """Power of each block, every block of ORDER present."""
    totals = dict.fromkeys(ORDER, 0.0)
    for element, power in powers.items():
        totals[block_of(element)] += power
    return totals


def silence(element, density, power):
    """Why an element makes no noise in the band, or None."""
    if element[0] == "b" and element.rsplit(".", 1)[-1].startswith("br"):
        return "voltage-dependent resistor, which ngspice turns into a behavioural source without noise"
    if element[0] == "b":
        return "behavioural source, which makes no noise in ngspice"
    if density is None:
        return "no noise source in ngspice"
    if power <= 0:
        return "zero density in the band"
    return None


def survey(spectra, elements, low, high):
    """Rows of every device, loudest first, each with its block, power, flicker power and silence."""
    frequency = spectra["frequency"]
    densities, flicker = device_densities(spectra, elements)
    rows = []
    for element in elements:
        density = densities[element]
        power = 0.0 if density is None else band_power(frequency, density, low, high)
        flicker_power = 0.0 if density is None else band_power(frequency, flicker[element], low, high)
        rows.append(
            {
                "device": element,
                "block": block_of(element),
                "power": power,
                "flicker": flicker_power,
                "silent": silence(element, density, power),
            }
        )
    rows.sort(key=lambda row: row["power"], reverse=True)
    if sum(row["power"] for row in rows) <= 0:
        raise MeasureError(f"no device makes noise from {low} to {high} Hz")
    return rows


def short_name(element):
    """Instance path without the DUT's prefix and the kit's inner device."""
    name = element.split(".", 1)[1] if "." in element else element
    name = re.sub(r"^xdut\.xref\.", "", name)
    return re.sub(r"\.[mq]sky130_fd_pr__\w+$", "", name)


def percent(part, whole):
    return 100.0 * part / whole if whole > 0 else 0.0


def report(rows, low, high, top):
    total = sum(row["power"] for row in rows)
    blocks = block_powers({row["device"]: row["power"] for row in rows})
    flicker = block_powers({row["device"]: row["flicker"] for row in rows})
    lines = [f"vn_int_uv = {math.sqrt(total) * 1e6:.6g}", f"devices = {len(rows)}", ""]

    lines.append(f"{'block, ' + f'{low:g} to {high:g} Hz':36} {'share %':>8} {'uV':>8} {'flicker %':>10}")
    for name in ORDER:
        lines.append(
            f"{name:36} {percent(blocks[name], total):8.1f} {math.sqrt(blocks[name]) * 1e6:8.2f} "
            f"{percent(flicker[name], blocks[name]):10.0f}"
        )

    lines += ["", f"{'top ' + str(top) + ' devices':36} {'block':26} {'share %':>8} {'uV':>8} {'flicker %':>10}"]
    for row in rows[:top]:
        lines.append(
            f"{short_name(row['device']):36} {row['block']:26} {percent(row['power'], total):8.1f} "
            f"{math.sqrt(row['power']) * 1e6:8.2f} {percent(row['flicker'], row['power']):10.0f}"
        )

    silent = [row for row in rows if row["silent"]]
    lines += ["", f"silent devices = {len(silent)}"]
    for row in silent:
        lines.append(f"  {row['device']} ({row['block']}): {row['silent']}")
    return "\n".join(lines)


def write_table(path, rows):
    total = sum(row["power"] for row in rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "noise_uv", "share_pct", "flicker_pct", "silent"])
        for row in rows:
            writer.writerow(
                [
                    row["device"],
                    row["block"],
                    f"{math.sqrt(row['power']) * 1e6:.6g}",
                    f"{percent(row['power'], total):.4g}",
                    f"{percent(row['flicker'], row['power']):.4g}",
                    row["silent"] or "",
                ]
            )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help=f"run folder of the noise_devices bench, holding {SPECTRA} and {LISTING}")
    parser.add_argument("--low", type=float, required=True, help="band start in Hz")
    parser.add_argument("--high", type=float, required=True, help="band end in Hz")
    parser.add_argument("--top", type=int, default=10, help="devices listed")
    parser.add_argument("--table", help="table of every device (default FOLDER/noise_devices.csv)")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        rows = survey(read_spectra(folder / SPECTRA), read_elements(folder / LISTING), args.low, args.high)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(args.table or folder / "noise_devices.csv", rows)
    print(report(rows, args.low, args.high, args.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
