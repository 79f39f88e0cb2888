#!/usr/bin/env python3
"""gm/ID tables and the pnp's VBE over temperature, from ngspice sweeps of the kit's models."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt": ("tt", 27, "nom", "nom"),
    "slow_cold": ("ss", -40, "high", "high"),
    "fast_hot": ("ff", 125, "low", "low"),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}

WIDTH = 5.0
VDS = 0.6
COLUMNS = ["l_um", "vgs_v", "id_a", "gm_id", "id_w_a_um", "gm_gds", "ft_hz", "cgg_w_f_um"]


def header(corner):
    process, _temp, res, cap = CORNERS[corner]
    rescap = {
        ("nom", "nom"): "res_typical__cap_typical",
        ("high", "high"): "res_high__cap_high",
        ("low", "low"): "res_low__cap_low",
    }[(res, cap)]
    lines = [
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
    ]
    return "\n".join(lines) + "\n"


def mos_deck(corner, device, out):
    polarity, lengths = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    sign = 1 if polarity == "n" else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep of {device} at {corner}", header(corner)]
    lines.append(f".temp {CORNERS[corner][1]}")
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {sign * VDS}")
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        inner = f"@m.xm{index}.m{model}"
        vectors += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * 1.8} {sign * 0.005}",
              f"wrdata {out} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", lengths


def vbe_deck(corner, out):
    lines = [f"vbe of pnp_05v5 at {corner}", header(corner)]
    lines.append("ie1 0 e1 2.5u")
    lines.append("xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40")
    lines.append("ie8 0 e8 2.5u")
    for index in range(8):
        lines.append(f"xq8_{index} 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc temp -40 125 5", f"wrdata {out} v(e1) v(e8)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower() and "fatal" in log.lower():
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.size == 0 or rows.shape[1] != len(names):
        raise RuntimeError(f"{path}: no data or a garbled table")
    return names, rows


def mos_table(corner, device, work):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck, lengths = mos_deck(corner, device, "sweep.txt")
    run(deck, folder)
    names, rows = read_wrdata(folder / "sweep.txt")
    vgs = np.abs(rows[:, 0])
    table = []
    for index, length in enumerate(lengths):
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        current = np.abs(rows[:, names.index(f"{inner}[id]")])
        gm = np.abs(rows[:, names.index(f"{inner}[gm]")])
        gds = np.abs(rows[:, names.index(f"{inner}[gds]")])
        cgg = np.abs(rows[:, names.index(f"{inner}[cgg]")])
        keep = current > 1e-12
        for v, i, g, o, c in zip(vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]):
            table.append([length, v, i, g / i, i / WIDTH, g / o, g / (2 * np.pi * c), c / WIDTH])
    return np.array(table)


def write(path, columns, rows, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def build(out, jobs):
    out = Path(out)
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        work = Path(scratch)

        def one_mos(item):
            corner, device = item
            rows = mos_table(corner, device, work)
            note = (f"generated by scripts/gmid.py from an ngspice sweep of sky130_fd_pr__{device} "
                    f"at {corner}, W = {WIDTH} um, |VDS| = {VDS} V, VSB = 0")
            write(out / corner / f"{device}.csv", COLUMNS, rows, note)
            return f"{corner}/{device}.csv"

        def one_vbe(corner):
            folder = work / f"vbe_{corner}"
            folder.mkdir(parents=True, exist_ok=True)
            run(vbe_deck(corner, "vbe.txt"), folder)
            names, rows = read_wrdata(folder / "vbe.txt")
            vbe1 = rows[:, names.index("v(e1)")]
            vbe8 = rows[:, names.index("v(e8)")]
            table = np.column_stack([rows[:, 0], vbe1, vbe8, vbe1 - vbe8])
            note = (f"generated by scripts/gmid.py: pnp_05v5_W3p40L3p40 at 2.5 uA, one unit and eight "
                    f"units, over temperature at {corner}")
            write(out / corner / "pnp_vbe.csv", ["temp_c", "vbe1_v", "vbe8_v", "dvbe_v"], table, note)
            return f"{corner}/pnp_vbe.csv"

        items = [(corner, device) for corner in CORNERS for device in DEVICES]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            done = list(pool.map(one_mos, items)) + list(pool.map(one_vbe, CORNERS))
    for name in done:
        print(f"wrote {out / name}")


def lookup(folder, corner, device, length, gm_id):
    """Interpolate one row of a table at a gm/ID, for sizing by hand."""
    path = Path(folder) / corner / f"{device}.csv"
    rows = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    rows = rows[np.isclose(rows[:, 0], length)]
    if rows.size == 0:
        raise SystemExit(f"{path}: no sweep at L = {length} um")
    rows = rows[np.argmax(rows[:, 3]):]
    rows = rows[np.argsort(rows[:, 3])]
    if not rows[0, 3] <= gm_id <= rows[-1, 3]:
        raise SystemExit(f"gm/ID {gm_id} is outside {rows[0, 3]:.3g} to {rows[-1, 3]:.3g}")
    values = [np.interp(gm_id, rows[:, 3], rows[:, column]) for column in range(len(COLUMNS))]
    return dict(zip(COLUMNS, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lookup", nargs=4, metavar=("CORNER", "DEVICE", "L_UM", "GM_ID"),
                        help="print the table's row at this gm/ID instead of building")
    args = parser.parse_args(argv)
    if args.lookup:
        corner, device, length, gm_id = args.lookup
        for name, value in lookup(args.out, corner, device, float(length), float(gm_id)).items():
            print(f"{name} = {value:.4g}")
        return 0
    build(args.out, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
