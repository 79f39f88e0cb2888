import sys
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import capmult  # noqa: E402


def placed(rows):
    cell = gdstk.Cell("scratch")
    parts, y = [], 0.0
    for row in rows:
        strip = capmult.Strip(cell, y, row)
        y += strip.height + capmult.STRIP_GAP
        parts += row
    return parts


def centre(parts, kind, terminal, nets):
    chosen = [p for p in parts if p.item.kind == kind and p.nets.get(terminal) in nets]
    assert chosen, f"no {kind} device with {terminal} on {nets}"
    return sum(p.x + p.item.width / 2 for p in chosen) / len(chosen)


def assert_common_centre(parts, kind, terminal, *groups):
    centres = [centre(parts, kind, terminal, set(nets)) for nets in groups]
    assert max(centres) - min(centres) < 0.01, centres


def test_degenerated_ota():
    parts = placed(capmult.ota_degenerated("o", "vcm", "z", "v4"))
    assert_common_centre(parts, "n", "g", ["vcm"], ["z"])
    assert_common_centre(parts, "p", "d", ["o.drain_a", "o.load_mid"], ["v4", "o.copy_mid"])
    assert_common_centre(parts, "r", "r1", ["o.source_a", "o.dega_mid"], ["o.source_b", "o.degb_mid"])
    assert_common_centre(parts, "r", "r2", ["o.rload_mid", "o.load_src"], ["o.rcopy_mid", "o.copy_src"])


def test_ota():
    parts = placed(capmult.ota("o", "vcm", "v4", "v4"))
    assert_common_centre(parts, "n", "g", ["vcm"], ["v4"])
    assert_common_centre(parts, "p", "d", ["o.drain_a", "o.loada_mid"], ["o.drain_b", "o.loadb_mid"],
                         ["v4", "o.copya_mid"], ["o.mirror", "o.copyb_mid"])
    assert_common_centre(parts, "n", "d", ["o.mirror", "o.mirror_mid"], ["v4", "o.sink_mid"])


def test_ota_do():
    parts = placed(capmult.ota_do("o", "vcm", "v4", "iout", "pcas_out", "ncas"))
    assert_common_centre(parts, "n", "g", ["vcm"], ["v4"])
    assert_common_centre(parts, "p", "d", ["o.drain_a"], ["o.drain_b"], ["o.source_a"], ["o.source_b"])
    assert_common_centre(parts, "p", "d", ["iout"], ["o.mirror"])
    assert_common_centre(parts, "n", "d", ["o.mirror", "o.mirror_low", "o.mirror_mid"],
                         ["iout", "o.sink_low", "o.sink_mid"])


def test_conveyor():
    parts = placed(capmult.ccii_block())
    assert_common_centre(parts, "n", "g", ["xf"], ["vref_y"])
    assert_common_centre(parts, "p", "d", ["ccii.mirror"], ["ccii.stage"])
    assert_common_centre(parts, "n", "d", ["x"], ["z"])
    assert_common_centre(parts, "n", "d", ["ccii.sinkx_drain"], ["ccii.sinkz_drain"])
    assert_common_centre(parts, "r", "r1", ["ccii.sinkx_low", "ccii.degx_mid"], ["ccii.sinkz_low", "ccii.degz_mid"])
    stack = range(1, capmult.SRC_STACK)
    assert_common_centre(parts, "p", "d", ["ccii.sx"] + [f"ccii.srcx_mid{k}" for k in stack],
                         ["ccii.sz"] + [f"ccii.srcz_mid{k}" for k in stack])
    assert_common_centre(parts, "p", "d", ["x"], ["z"])


def test_conveyor_bypass_capacitors_are_a_pair():
    parts = placed(capmult.ccii_block())
    index = [k for k, p in enumerate(parts) if p.item.kind == "c"]
    assert len(index) == 2 and index[1] == index[0] + 1
    first, second = (parts[k] for k in index)
    assert (first.nets["top"], second.nets["top"]) == ("ccii.sinkx_low", "ccii.sinkz_low")
    assert first.item is second.item and first.y == second.y


def test_every_port_is_labelled_on_metal():
    lib = capmult.build()
    top = next(cell for cell in lib.cells if cell.name == "capmult")
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    for port in capmult.PORTS:
        assert labels.get(port) == capmult.TEXT["met2"]
