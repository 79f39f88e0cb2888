#!/usr/bin/env python3
"""Mismatch statistics of the reference from the run folders of signoff sim.

Each folder is the --out of one `signoff sim` of a bench with mismatch samples. The runs lie in
spec/BENCH/CORNER (nominal) and spec/BENCH/CORNER_sample_N, each with its run.log and run.sp.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
SEED = re.compile(r"^\.option seed=(\d+)\s*$", re.MULTILINE)
RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")


class MismatchError(Exception):
    pass


def read_figures(log, names):
    """The last value printed under each name in a run log; a missing or garbled one fails."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{log}: {match.group(1)} is not a number ({match.group(2)})") from None
            if not math.isfinite(value):
                raise MismatchError(f"{log}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"{log}: no {', '.join(missing)}")
    return found


def read_runs(folder, bench, names):
    """Nominal run and samples of every corner: {corner: {"nominal": figures, "samples": [...]}}."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise MismatchError(f"{root}: no runs of {bench}")
    corners = {}
    for run in sorted(root.iterdir()):
        match = RUN.match(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise MismatchError(f"{run}: no run.log")
        figures = read_figures(log, names)
        corner = corners.setdefault(match.group("corner"), {"nominal": None, "samples": []})
        if match.group("sample") is None:
            corner["nominal"] = figures
            continue
        deck = run / "run.sp"
        seed = SEED.search(deck.read_text()) if deck.is_file() else None
        if not seed:
            raise MismatchError(f"{run}: no seed in run.sp")
        figures["seed"] = int(seed.group(1))
        figures["run"] = str(run)
        corner["samples"].append(figures)
    if not corners:
        raise MismatchError(f"{root}: no corner runs")
    return corners


def merge(folders, bench, names):
    """Runs of several folders (other seeds) pooled by corner; a seed met twice fails."""
    pooled = {}
    for folder in folders:
        for name, corner in read_runs(folder, bench, names).items():
            into = pooled.setdefault(name, {"nominal": None, "samples": []})
            if corner["nominal"] is not None:
                into["nominal"] = corner["nominal"]
            into["samples"].extend(corner["samples"])
    for name, corner in pooled.items():
        seeds = [sample["seed"] for sample in corner["samples"]]
        if len(set(seeds)) != len(seeds):
            raise MismatchError(f"{name}: a seed appears twice")
        if corner["nominal"] is None:
            raise MismatchError(f"{name}: no nominal run")
        if len(seeds) < 2:
            raise MismatchError(f"{name}: fewer than two samples")
    return pooled


def spread(corner):
    """Spread of vout over the samples, and the multiplier's part, vout - vbg."""
    vout = np.array([sample["vout_v"] for sample in corner["samples"]])
    vbg = np.array([sample["vbg_v"] for sample in corner["samples"]])
    nominal = corner["nominal"]["vout_v"]
    mean = float(np.mean(vout))
    sigma = float(np.std(vout, ddof=1))
    shift = mean - nominal
    return {
        "samples": len(vout),
        "mean_v": mean,
        "sigma_pct": 100 * sigma / mean,
        "three_sigma_pct": 300 * sigma / mean,
        "mean_shift_pct": 100 * shift / nominal,
        "total_pct": 300 * sigma / mean + 100 * abs(shift) / nominal,
        "mult_sigma_mv": 1e3 * float(np.std(vout - vbg, ddof=1)),
        "core_sigma_mv": 1e3 * float(np.std(vbg, ddof=1)),
    }


def shift(corner, limit_mv=3.0):
    """Output step when the bypass opens, over the samples, with the sample of the largest."""
    values = np.array([sample["shift_mv"] for sample in corner["samples"]])
    worst = int(np.argmax(values))
    return {
        "samples": len(values),
        "nominal_mv": corner["nominal"]["shift_mv"],
        "min_mv": float(np.min(values)),
        "median_mv": float(np.median(values)),
        "max_mv": float(values[worst]),
        "sigma_mv": float(np.std(values, ddof=1)),
        "above_limit": int(np.sum(values > limit_mv)),
        "worst_seed": corner["samples"][worst]["seed"],
        "worst_run": corner["samples"][worst]["run"],
    }


def show(corners, summarise, keys):
    print("corner " + " ".join(keys))
    for name in sorted(corners):
        figures = summarise(corners[name])
        cells = [f"{figures[key]:.4g}" if isinstance(figures[key], float) else str(figures[key]) for key in keys]
        print(name + " " + " ".join(cells))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("spread", help="spread of vout from the dc bench").add_argument("folder", nargs="+")
    commands.add_parser("shift", help="bypass step from the shift bench").add_argument("folder", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "spread":
            corners = merge(args.folder, "dc", ["vout_v", "vbg_v"])
            keys = ["samples", "mean_v", "sigma_pct", "three_sigma_pct", "mean_shift_pct", "total_pct",
                    "mult_sigma_mv", "core_sigma_mv"]
            return show(corners, spread, keys)
        corners = merge(args.folder, "shift", ["shift_mv"])
        keys = ["samples", "nominal_mv", "min_mv", "median_mv", "max_mv", "sigma_mv", "above_limit", "worst_seed"]
        return show(corners, shift, keys)
    except (MismatchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
