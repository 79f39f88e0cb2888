import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def parsed(path, parse, *arguments):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return parse(path.read_text(), *arguments)
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


def single(text, pattern, label):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{label}: {len(found)} matching lines, expected one")
    return found[0]


def worst_slack(text, side):
    value = single(text, rf"^worst slack {side} (\S+)\s*$", f"worst slack {side}")
    try:
        slack = float(value)
    except ValueError:
        raise ReportError(f"worst slack {side}: '{value}' is no number") from None
    # OpenSTA gives INF where no path is constrained
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise ReportError(f"worst slack {side}: '{value}' is no timed path")
    return slack


def drc_count(text):
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    # the router leaves the report empty when it is clean
    if count == 0 and text.strip():
        raise ReportError("detailed-route DRC report holds no violation entries but is not empty")
    return count


def routing_count(text):
    return sum(int(single(text, rf"^{name} (\d+)\s*$", name)) for name in ("antenna_nets", "unrouted_nets"))


def figures(drc, routing, slow, fast):
    return {
        "violations": parsed(drc, drc_count) + parsed(routing, routing_count),
        "setup_slow_ns": parsed(slow, worst_slack, "max"),
        "hold_slow_ns": parsed(slow, worst_slack, "min"),
        "setup_fast_ns": parsed(fast, worst_slack, "max"),
        "hold_fast_ns": parsed(fast, worst_slack, "min"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--routing", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    arguments = parser.parse_args()

    try:
        values = figures(arguments.drc, arguments.routing, arguments.slow, arguments.fast)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
