#!/usr/bin/env python3
"""Block runs of the noise and error model at the corner that signoff sets, then the model."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dolquietref_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SAMPLES = 20
RUN_LIMIT_S = 900

MOS_SOURCES = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs")
OTHER_SOURCES = ("_1overf", "_thermal", "_ib", "_ic", "_rb", "_rc", "_re")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set")
    return value


# decks

def render(deck, folder, name, header, params=None):
    text = (DECKS / deck).read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header))
    text = text.replace("$SIGNOFF_NETLIST", environment("SIGNOFF_NETLIST"))
    text = text.replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    lines = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title] + lines + [body]))
    return path


def simulate(path):
    """Runs one deck in its folder and returns what it echoed as name = number."""
    log = path.with_suffix(".log")
    environment_one_thread = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S, env=environment_one_thread)
        except subprocess.TimeoutExpired:
            raise model.ModelError(f"{path.name}: timed out after {RUN_LIMIT_S} s") from None
    text = log.read_text()
    if result.returncode != 0:
        raise model.ModelError(f"{path.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "singular matrix" in line.lower():
            raise model.ModelError(f"{path.name}: {line.strip()}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise model.ModelError(f"{path.name}: unparsed value {match.group(0)!r}") from None
    return values


def need(values, names, where):
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise model.ModelError(f"{where}: {name} was not printed")
    return [values[name] for name in names]


def sample_header(folder, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\S+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise model.ModelError("the corner header has no mismatch switch or seed line to set")
    path = folder / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


# raw noise files

def read_raw(path):
    """Vectors of an ascii raw file of real values."""
    if not path.is_file():
        raise model.ModelError(f"{path}: missing")
    lines = path.read_text().split("\n")
    counts = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("No. Variables:"):
            counts["variables"] = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            counts["points"] = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + k].split()[1] for k in range(counts["variables"])]
            index += counts["variables"]
        elif line.startswith("Values:"):
            break
    if not names or "points" not in counts:
        raise model.ModelError(f"{path}: no header")
    try:
        values = [float(line.split()[-1]) for line in lines[index:] if line.strip()]
    except ValueError as error:
        raise model.ModelError(f"{path}: unparsed value ({error})") from None
    if len(values) != counts["points"] * len(names):
        raise model.ModelError(f"{path}: {len(values)} values for {counts['points']} points of {len(names)} vectors")
    table = np.array(values).reshape(counts["points"], len(names))
    return dict(zip(names, table.T))


def device_power(raw, prefix):
    """Summed power density of the devices whose instance path starts with prefix."""
    power = np.zeros_like(raw["frequency"])
    found = 0
    for name, density in raw.items():
        if name.startswith("onoise.m."):
            if name.endswith(MOS_SOURCES):
                continue
            path = name.split(".", 2)[2]
        elif name.startswith(("onoise_r.", "onoise_q.")):
            if name.endswith(OTHER_SOURCES):
                continue
            path = name.split(".", 1)[1]
        else:
            continue
        if path.startswith(prefix):
            power += density**2
            found += 1
    if not found:
        raise model.ModelError(f"no noise source under {prefix}")
    return power


def check_sum(raw, where):
    """The device densities must add up to ngspice's own total."""
    total = raw["onoise_spectrum"] ** 2
    devices = device_power(raw, "")
    if np.max(np.abs(devices / total - 1)) > 1e-6:
        raise model.ModelError(f"{where}: the device densities do not add up to the total")


def complex_table(path, name):
    table = model.read_columns(path)
    return model.column(table, "frequency"), model.column(table, name)


# block runs

def reference_run(folder, header):
    values = simulate(render("reference.sp", folder, "reference", header))
    vout, byp = need(values, ["vout_v", "byp_v"], "reference")
    if byp > 0.1:
        raise model.ModelError(f"reference: byp is {byp:.3g} V, so the filter is not active")
    table = model.read_columns(folder / "reference_noise.txt")
    density = model.column(table, "onoise_spectrum")
    model.write_columns(folder / "reference.txt", {"frequency": model.column(table, "frequency"), "vout_total": density**2})
    return vout


def core_run(folder, header):
    values = simulate(render("core.sp", folder, "core", header))
    need(values, ["vbg_v", "input_v", "vbg_plus_v", "vbg_minus_v"], "core")

    at_vbg = read_raw(folder / "core_noise.raw")
    check_sum(at_vbg, "core at vbg")
    frequency = at_vbg["frequency"]
    other, impedance = complex_table(folder / "core_impedance.txt", "zvbg")
    if not np.allclose(other, frequency, rtol=1e-6):
        raise model.ModelError("core: the analyses have different frequencies")
    table = {
        "frequency": frequency,
        "vbg_core": sum(device_power(at_vbg, f"{block}.") for block in ("xamp", "xcore", "xstart")),
        "vbg_bias": device_power(at_vbg, "xbias."),
        "zvbg": impedance,
    }
    model.write_columns(folder / "core.txt", table)
    return values


def multiplier_run(folder, header, vout):
    values = simulate(render("multiplier.sp", folder, "multiplier", header, {"vout_level": vout}))
    (current,) = need(values, ["isense_a"], "multiplier")

    at_output = read_raw(folder / "multiplier_current.raw")
    at_x = read_raw(folder / "multiplier_x.raw")
    check_sum(at_output, "multiplier current")
    check_sum(at_x, "multiplier x")
    frequency = at_output["frequency"]
    transfers = {}
    for name in ("ym", "gx", "gy", "zy"):
        other, transfers[name] = complex_table(folder / f"multiplier_{name}.txt", name)
        if not np.allclose(other, frequency, rtol=1e-6):
            raise model.ModelError("multiplier: the analyses have different frequencies")

    # the sense resistor is 1 ohm, so a volt at its ends is an ampere
    table = {
        "frequency": frequency,
        "i_mult": device_power(at_output, "xdut."),
        "i_bias": device_power(at_output, "xbias."),
        "x_mult": device_power(at_x, "xdut."),
        **transfers,
    }
    model.write_columns(folder / "multiplier.txt", table)

    # the body of the vref_y filter is the low-frequency resistance at vref_y
    body = float(np.real(transfers["zy"][0]))
    if body <= 0:
        raise model.ModelError("multiplier: the resistance at vref_y is not positive")
    return current, body


def resistor_run(folder, header, vout):
    values = simulate(render("resistor.sp", folder, "resistor", header, {"vout_level": vout}))
    (current,) = need(values, ["isense_a"], "resistor")
    if current <= 0:
        raise model.ModelError("resistor: no current through the filter resistor")
    return 0.01 / current


def seeds():
    """Seeds 1 to 20, or to the count that a run outside sign-off sets with --at samples=N."""
    text = os.environ.get("SIGNOFF_SAMPLES", str(SAMPLES))
    try:
        count = float(text)
    except ValueError:
        count = 0.0
    if count != int(count) or count < 2:
        raise model.ModelError(f"the sample count {text!r} is not a whole number of at least 2")
    return range(1, int(count) + 1)


def mismatch_runs(folder, deck, stem, names, params=None):
    """One deck at every seed, its printed figures gathered into a table."""
    samples = {"seed": [], **{name: [] for name in names}}
    for seed in seeds():
        path = render(deck, folder, f"{stem}_seed_{seed}", sample_header(folder, seed), params)
        values = need(simulate(path), names, f"{stem} seed {seed}")
        samples["seed"].append(seed)
        for name, value in zip(names, values):
            samples[name].append(value)
    table = {key: np.array(value, dtype=float) for key, value in samples.items()}
    model.write_columns(folder / f"{stem}_samples.txt", table)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        temperature = float(environment("SIGNOFF_TEMP"))
        folder.mkdir(parents=True, exist_ok=True)

        vout = reference_run(folder, header)
        core = core_run(folder, header)
        current, body = multiplier_run(folder, header, vout)
        resistance = resistor_run(folder, header, vout)
        mismatch_runs(folder, "core_mismatch.sp", "core", ["vbg_v", "input_v"])
        mismatch_runs(folder, "multiplier_mismatch.sp", "multiplier", ["isense_a"], {"vout_level": vout})

        scalars = {"vout_v": vout, "isense_a": current, "r_ohm": resistance, "ry_ohm": body}
        scalars.update({name: core[name] for name in ("vbg_v", "input_v", "vbg_plus_v", "vbg_minus_v")})
        (folder / "scalars.txt").write_text("".join(f"{name} = {value:.12g}\n" for name, value in scalars.items()))
        for name in ("vout_v", "r_ohm", "ry_ohm"):
            model.emit(name.replace("_v", "_level_v") if name == "vout_v" else name, scalars[name])
        model.run(folder, temperature)
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
