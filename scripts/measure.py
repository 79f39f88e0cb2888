#!/usr/bin/env python3
"""Figures of the benches, computed from the tables that ngspice writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), complex where a name repeats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (has {', '.join(table)})")
    return table[name]


def tian_loop_gain(v_forward, i_return):
    """Loop gain from the two runs of a Tian probe.

    v_forward is the voltage on the load side of the probe with 1 V injected in series, and
    i_return the current from the driver side into the load side with 1 A injected into the
    load side.
    """
    voltage_gain = (1 - v_forward) / v_forward
    current_gain = -i_return / (i_return + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees where |T| falls through one, and that frequency.

    A loop that is AC-coupled (the multiplier's) rises through one first, so the margin is
    taken at the first fall that follows a frequency where |T| is above one.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop_gain)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    above = np.nonzero(magnitude > 1)[0]
    if len(above) == 0:
        raise MeasureError(f"loop gain never reaches one (largest {magnitude.max():.3g})")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    falls = falls[falls >= above[0]]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through one")
    k = falls[0]
    strongest = np.argmax(magnitude[: k + 1])
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    # negative feedback has T near 0 degrees where |T| is largest, so the margin is to -180;
    # that phase is taken between -270 and 90 degrees, which leaves positive feedback
    # (T near 180 degrees) with a negative margin
    peak = phase[strongest]
    turn = math.ceil((peak - math.pi / 2) / (2 * math.pi))
    margin = math.degrees(at_crossover - 2 * math.pi * turn) + 180.0
    return margin, crossover


def box_tc_ppm(temperature, voltage):
    """Temperature coefficient by the box method, in ppm per degree."""
    temperature = np.asarray(temperature, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    span = temperature.max() - temperature.min()
    if len(voltage) < 3 or span <= 0:
        raise MeasureError("a temperature sweep needs three points and a span")
    mean = voltage.mean()
    if mean <= 0:
        raise MeasureError("the output is not positive")
    return (voltage.max() - voltage.min()) / (mean * span) * 1e6


def settle_time(time, value, band, start=0.0, final=None):
    """Time after start from which value stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("times must rise")
    if band <= 0:
        raise MeasureError("the band must be positive")
    if final is None:
        final = value[-1]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the run")
    # interpolate the last crossing into the band
    edge = final + math.copysign(band, value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    moment = time[last] + share * (time[last + 1] - time[last])
    return max(moment - start, 0.0)


def rise_time(time, value, level, edge=1):
    """Time at which value rises through level for the edge-th time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = list(np.nonzero((value[:-1] < level) & (value[1:] >= level))[0] + 1)
    if value[0] >= level:
        rises.insert(0, 0)
    if len(rises) < edge:
        raise MeasureError(f"rises through {level:.4g} only {len(rises)} times, not {edge}")
    k = rises[edge - 1]
    if k == 0:
        return time[0]
    share = (level - value[k - 1]) / (value[k] - value[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def peaking_db(frequency, response):
    """Largest rise of |H| above its value at the first frequency, in dB (0 if none)."""
    magnitude = np.abs(np.asarray(response))
    if magnitude[0] <= 0:
        raise MeasureError("the response is zero at the first frequency")
    return max(20 * math.log10(magnitude.max() / magnitude[0]), 0.0)


def band(frequency, low, high):
    """Points of a rising sweep from low to high, which must lie inside it."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"{low} to {high} Hz is not inside the sweep")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def rise_db(frequency, response, low, high):
    """Largest rise of |H| in dB going up in frequency between low and high (0 if it never rises)."""
    frequency = np.asarray(frequency, dtype=float)
    inside = band(frequency, low, high)
    magnitude = np.abs(np.asarray(response))[inside]
    if len(magnitude) < 2 or np.any(magnitude <= 0):
        raise MeasureError("the response is zero or has fewer than two points in the band")
    level = 20 * np.log10(magnitude)
    return max(float(np.max(level - np.minimum.accumulate(level))), 0.0)


def capacitance(frequency, current, voltage):
    """Capacitance seen by a current into a node, Im(I/V)/omega, at every frequency."""
    admittance = np.asarray(current) / np.asarray(voltage)
    return np.imag(admittance) / (2 * math.pi * np.asarray(frequency, dtype=float))


def capacitance_at(frequency, current, voltage, at):
    """The same at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    value = capacitance(frequency, current, voltage)
    return float(np.interp(math.log(at), np.log(frequency), value))


def integrate_density(frequency, density, low, high):
    """Root of the integral of a noise density squared from low to high, trapezoidal on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = band(frequency, low, high)
    power = density[inside] ** 2
    points = frequency[inside]
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))))


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command_loop(args):
    for path, name in zip(args.table, args.name):
        table = read_table(path)
        frequency = column(table, "frequency")
        gain = tian_loop_gain(column(table, args.v_forward), column(table, args.i_return))
        margin, crossover = phase_margin(frequency, gain)
        emit(name, margin)
        emit(name.replace("_deg", "_crossover_hz"), crossover)
        emit(name.replace("_deg", "_dc_gain_db"), 20 * math.log10(abs(gain[0])))


def command_tc(args):
    table = read_table(args.table)
    emit(args.name, box_tc_ppm(column(table, "temp-sweep"), column(table, args.vector)))


def command_filter(args):
    table = read_table(args.table)
    frequency = column(table, "frequency")
    response = column(table, args.output) / column(table, args.input)
    emit("peaking_db", peaking_db(frequency, response))
    emit("rise_db", rise_db(frequency, response, 1e3, 1e6))

    # the multiplier alone: base capacitor and out+ currents, c_hf and the load left out
    current = column(table, args.base) + column(table, args.returned)
    voltage = column(table, args.output)
    low = capacitance_at(frequency, current, voltage, 1e3)
    high = capacitance_at(frequency, current, voltage, 1e5)
    if low <= 0:
        raise MeasureError(f"the multiplier is not a capacitor at 1 kHz ({low * 1e9:.4g} nF)")
    emit("ceq_1k_nf", low * 1e9)
    emit("ceq_100k_nf", high * 1e9)
    emit("ceq_ratio", high / low)


def command_startup(args):
    table = read_table(args.table)
    time = column(table, "time")
    if args.start is None:
        start = rise_time(time, column(table, args.enable), args.enable_level, args.edge)
    elif time[0] <= args.start <= time[-1]:
        start = args.start
    else:
        raise MeasureError(f"the start {args.start:.4g} s is outside the run")
    emit("settle_ms", settle_time(time, column(table, args.output), 1e-3, start) * 1e3)
    emit("core_ms", settle_time(time, column(table, args.core), 0.01 * abs(column(table, args.core)[-1]), start) * 1e3)
    bias = column(table, args.bias)
    emit("bias_ms", settle_time(time, bias, 0.05 * abs(bias[-1]), start) * 1e3)


def command_noise(args):
    spectrum = read_table(args.table)
    frequency = column(spectrum, "frequency")
    density = np.abs(column(spectrum, "onoise_spectrum"))
    emit("vn_int_uv", integrate_density(frequency, density, 10, 100e3) * 1e6)
    emit("vn_10k_nv", float(np.interp(math.log(1e4), np.log(frequency), density)) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="phase margin from a Tian probe's two runs")
    loop.add_argument("table", nargs="+")
    loop.add_argument("--name", nargs="+", required=True)
    loop.add_argument("--v-forward", default="v_forward")
    loop.add_argument("--i-return", default="i_return")
    loop.set_defaults(run=command_loop)

    tc = commands.add_parser("tc", help="box-method temperature coefficient")
    tc.add_argument("table")
    tc.add_argument("--name", default="tc_ppm")
    tc.add_argument("--vector", default="v(vout)")
    tc.set_defaults(run=command_tc)

    filtered = commands.add_parser("filter", help="peaking and C_eq of the output filter")
    filtered.add_argument("table")
    filtered.add_argument("--input", default="vbg")
    filtered.add_argument("--output", default="v(vout)")
    filtered.add_argument("--base", default="i_base", help="current into the base capacitor")
    filtered.add_argument("--returned", default="i_iout", help="current into OTA4 out+")
    filtered.set_defaults(run=command_filter)

    startup = commands.add_parser("startup", help="settling times after enable")
    startup.add_argument("table")
    startup.add_argument("--enable", default="en")
    startup.add_argument("--enable-level", type=float, default=0.8)
    startup.add_argument("--edge", type=int, default=1, help="which rise of enable to time from")
    startup.add_argument("--start", type=float, help="time from this moment in seconds, not from enable")
    startup.add_argument("--output", default="vout")
    startup.add_argument("--core", default="vbg")
    startup.add_argument("--bias", default="i_bias")
    startup.set_defaults(run=command_startup)

    noise = commands.add_parser("noise", help="integrated output noise and its density at 10 kHz")
    noise.add_argument("table")
    noise.set_defaults(run=command_noise)

    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if isinstance(args.table, list):
        if len(args.table) != len(args.name):
            parser.error("give one name for each table")
        args.table = [str(folder / path) for path in args.table]
    else:
        args.table = str(folder / args.table)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
