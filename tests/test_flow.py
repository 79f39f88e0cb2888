import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "figures.py"

sys.path.insert(0, str(SCRIPT.parent))

import figures  # noqa: E402

DRC = """violation type: Short
\tsrcs: net:_12_ net:_13_
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:byp
\tbbox = ( 41.5, 12.0 ) - ( 41.6, 12.1 ) on Layer met2
"""

ROUTING = """[INFO ANT-0002] Found 1 net violations.
unrouted: byp
antenna_nets 1
unrouted_nets 1
"""

SLOW = """Startpoint: count[0]
    4.0320   slack (MET)
worst slack max 4.0320
worst slack min -0.0153
"""

FAST = """worst slack max -1.25
worst slack min 0.2093
"""


def write(folder, drc=DRC, routing=ROUTING, slow=SLOW, fast=FAST):
    paths = {}
    for name, text in (("drc", drc), ("routing", routing), ("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / name).write_text(text)
        paths[name] = folder / name
    return paths


def run(paths):
    arguments = [f"--{name}={path}" for name, path in paths.items()]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_known_figures(tmp_path):
    result = run(write(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 4",
        "setup_slow_ns = 4.0320",
        "hold_slow_ns = -0.0153",
        "setup_fast_ns = -1.2500",
        "hold_fast_ns = 0.2093",
    ]


def test_clean_route_reads_zero(tmp_path):
    paths = write(tmp_path, drc="", routing="antenna_nets 0\nunrouted_nets 0\n")
    assert figures.figures(**paths)["violations"] == 0


@pytest.mark.parametrize("missing", ["drc", "routing", "slow", "fast"])
def test_missing_report_fails(tmp_path, missing):
    paths = write(tmp_path, **{missing: None})
    result = run(paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


@pytest.mark.parametrize(
    "slow",
    [
        "worst slack max 4.0\n",
        "worst slack max INF\nworst slack min 0.1\n",
        "worst slack max 4.0\nworst slack min --\n",
        "worst slack max 4.0\nworst slack max 3.0\nworst slack min 0.1\n",
    ],
)
def test_unread_slack_fails(tmp_path, slow):
    result = run(write(tmp_path, slow=slow))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "drc, routing",
    [
        ("some text the router never writes\n", "antenna_nets 0\nunrouted_nets 0\n"),
        ("", "antenna_nets 0\n"),
    ],
)
def test_unread_routing_fails(tmp_path, drc, routing):
    with pytest.raises(figures.ReportError):
        figures.figures(**write(tmp_path, drc=drc, routing=routing))
