#!/usr/bin/env python3
"""Noise and error model of dolquietref, from block runs at one corner.

The core is a Thevenin source at vbg (noise S_core and S_bias,core, impedance Z_vbg), the filter
resistor R runs from vbg to vout, and the multiplier is a Norton source at vout (noise current S_I,
admittance Y_m, C_hf and the buffer gate included). Then

    Z_src = R + Z_vbg          Z_out = 1 / (1/Z_src + Y_m)          H = Z_out / Z_src

    S_out = |H|^2 (S_core + S_bias,core + 4kTR)
          + |Z_out|^2 (S_I,mult + S_I,bias)
          + |Z_out G_y|^2 4kT |Z_y|^2 / R_y

S_I,mult is split into the part that the voltage noise at X explains, |G_x|^2 S_x, and the rest,
the multiplier's current noise. The last term is the body of the vref_y filter resistor, R_y,
which ngspice leaves silent, and G_y carries vref_y into the multiplier's output current.

Untrimmed spread, 3 sigma over the samples of each term, and the multiplier's mean shift in one
sense:

    spread = 3 sqrt(sigma(G_os V_os)^2 + sigma(dV_core)^2 + sigma(R_dc I_mult)^2) + |R_dc I_mult,0|

G_os is the core's gain from op-amp offset to vbg, dV_core what the pnp and resistor ratios leave
at vbg, I_mult the multiplier's imbalance current at vout and R_dc the resistance that it flows
through, Z_src at the lowest frequency.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23

NOISE_BAND = (10.0, 100e3)
LOW_BAND = (0.1, 10.0)


ModelError = measure.MeasureError
read_columns = measure.read_table
column = measure.column
emit = measure.emit


# tables

def write_columns(path, columns):
    names = []
    values = []
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            values += [value.real, value.imag]
        else:
            names.append(name)
            values.append(value)
    rows = np.column_stack(values)
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_scalars(path):
    """name = number lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    scalars = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            scalars[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path}: unparsed line {line!r}") from None
        if not equals or not math.isfinite(scalars[name.strip()]):
            raise ModelError(f"{path}: unparsed line {line!r}")
    return scalars


def scalar(scalars, name):
    if name not in scalars:
        raise ModelError(f"no value {name}")
    return scalars[name]


# arithmetic

def integrate_power(frequency, power, low, high):
    """Integral of a power density from low to high, trapezoidal in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if np.any(frequency <= 0):
        raise ModelError("frequencies must be positive")
    if np.any(power < 0):
        raise ModelError("a power density is negative")
    inside = measure.band(frequency, low, high)
    x = np.log(frequency[inside])
    y = power[inside] * frequency[inside]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def rms(frequency, power, band):
    return math.sqrt(integrate_power(frequency, power, *band))


def error_db(model_rms, transistor_rms):
    """Magnitude of the difference of two rms figures, in dB."""
    if model_rms <= 0 or transistor_rms <= 0:
        raise ModelError("an integrated noise is not positive")
    return abs(20 * math.log10(model_rms / transistor_rms))


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a sigma needs at least two finite samples")
    return float(np.std(values, ddof=1))


# noise

def source_impedance(blocks):
    return blocks["scalars"]["r_ohm"] + column(blocks["core"], "zvbg")


def output_noise(blocks, temperature_k):
    """Power density at vout of each block, from the block tables and scalars."""
    core = blocks["core"]
    multiplier = blocks["multiplier"]
    frequency = column(core, "frequency")
    if not np.allclose(frequency, column(multiplier, "frequency"), rtol=1e-6):
        raise ModelError("the block runs have different frequencies")

    source = source_impedance(blocks)
    output = 1 / (1 / source + column(multiplier, "ym"))
    transfer = np.abs(output / source) ** 2
    impedance = np.abs(output) ** 2
    kt4 = 4 * BOLTZMANN * temperature_k

    voltage_at_x = np.abs(column(multiplier, "gx")) ** 2 * column(multiplier, "x_mult")
    current = column(multiplier, "i_mult")
    body = kt4 * np.abs(column(multiplier, "zy")) ** 2 / blocks["scalars"]["ry_ohm"]
    terms = {
        "core": transfer * column(core, "vbg_core"),
        "bias": transfer * column(core, "vbg_bias") + impedance * column(multiplier, "i_bias"),
        "multiplier_x": impedance * np.minimum(voltage_at_x, current),
        "multiplier_i": impedance * np.maximum(current - voltage_at_x, 0.0),
        "resistor": transfer * kt4 * blocks["scalars"]["r_ohm"],
        "body": impedance * np.abs(column(multiplier, "gy")) ** 2 * body,
    }
    return frequency, terms


def noise_figures(blocks, temperature_k):
    frequency, terms = output_noise(blocks, temperature_k)
    silent = ("body",)
    simulated = sum(value for name, value in terms.items() if name not in silent)
    total = simulated + sum(terms[name] for name in silent)
    transistors = column(blocks["reference"], "vout_total")
    if not np.allclose(frequency, column(blocks["reference"], "frequency"), rtol=1e-6):
        raise ModelError("the reference run has other frequencies")
    figures = {
        "noise_error_db": error_db(rms(frequency, simulated, NOISE_BAND), rms(frequency, transistors, NOISE_BAND)),
        "noise_uv": rms(frequency, total, NOISE_BAND) * 1e6,
        "noise_transistors_uv": rms(frequency, transistors, NOISE_BAND) * 1e6,
        "noise_lf_uv": rms(frequency, total, LOW_BAND) * 1e6,
    }
    for name, value in terms.items():
        figures[f"budget_{name}_uv"] = rms(frequency, value, NOISE_BAND) * 1e6
    spectra = {"frequency": frequency, "transistors": np.sqrt(transistors), "model": np.sqrt(total)}
    spectra.update({name: np.sqrt(value) for name, value in terms.items()})
    return figures, spectra


# spread

def spread_figures(scalars, resistance, core, multiplier):
    """Spread in percent of vout, from the nominal scalars and the mismatch samples."""
    vout = scalar(scalars, "vout_v")
    gain = (scalar(scalars, "vbg_plus_v") - scalar(scalars, "vbg_minus_v")) / 2e-3
    if not 1 < abs(gain) < 1e3:
        raise ModelError(f"the offset gain of the core is {gain:.4g}")
    if resistance <= 0:
        raise ModelError("the resistance at vout is not positive")

    # in closed loop the op-amp's input settles at minus its offset
    opamp = -gain * (column(core, "input_v") - scalar(scalars, "input_v"))
    ratio = column(core, "vbg_v") - scalar(scalars, "vbg_v") - opamp

    # the ammeter's current flows into vout, the multiplier's out of it
    shift = -resistance * scalar(scalars, "isense_a")
    samples = -resistance * (column(multiplier, "isense_a") - scalar(scalars, "isense_a"))

    terms = {"opamp": sample_sigma(opamp), "core": sample_sigma(ratio), "multiplier": sample_sigma(samples)}
    total = 3 * math.sqrt(sum(value**2 for value in terms.values())) + abs(shift)
    figures = {"spread_pct": 100 * total / vout, "offset_gain": gain}
    figures.update({f"spread_{name}_pct": 300 * value / vout for name, value in terms.items()})
    figures["shift_mult_mv"] = shift * 1e3
    figures["resistance_dc_ohm"] = resistance
    return figures


def run(folder, temperature_c):
    folder = Path(folder)
    scalars = read_scalars(folder / "scalars.txt")
    blocks = {
        "reference": read_columns(folder / "reference.txt"),
        "core": read_columns(folder / "core.txt"),
        "multiplier": read_columns(folder / "multiplier.txt"),
        "scalars": {"r_ohm": scalar(scalars, "r_ohm"), "ry_ohm": scalar(scalars, "ry_ohm")},
    }
    noise, spectra = noise_figures(blocks, temperature_c + 273.15)
    resistance = float(np.real(source_impedance(blocks)[0]))
    core = read_columns(folder / "core_samples.txt")
    multiplier = read_columns(folder / "multiplier_samples.txt")
    spread = spread_figures(scalars, resistance, core, multiplier)
    write_columns(folder / "model_noise.txt", spectra)
    for name, value in {**noise, **spread}.items():
        emit(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise and error model from block tables")
    parser.add_argument("folder", help="folder of the block tables")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    args = parser.parse_args(argv)
    try:
        run(args.folder, args.temp)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
