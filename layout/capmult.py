#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

VDD, VSS = "vdd", "vss"

# device rules, um
SD = 0.5            # contacted source or drain strip
TAP_W = 0.5
TAP_GAP = 0.45
ENDCAP = 0.15
HEAD = 0.3          # poly contact above the diffusion, clear of licon.14
NWELL_MARGIN = 0.4
RES_PITCH = 1.0     # segments 0.65 apart, above poly.9
RES_HEAD = 2.08     # licon slot of 2 um and 0.08 of poly beyond it
MIM_MARGIN = 0.2
MIM_TOP_INSET = 0.195
MIM_VIA_PITCH = 2.0
TAB = 2.0           # mim tabs reach past the bottom plate by more than capm.2b_a
PAD = 0.32

# wiring, um
TRACK_PITCH = 0.7
TRACK_W = 0.4
DROP_W = 0.3
SPINE_PITCH = 0.8
SPINE_W = 0.4
GAP_SAME = 1.0
GAP_OTHER = 2.0
STRIP_GAP = 2.0


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def via1_pad(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("met2", x - DROP_W / 2, y - PAD / 2, x + DROP_W / 2, y + PAD / 2)

    def via2_pad(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - DROP_W / 2, y - 0.185, x + DROP_W / 2, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3_pad(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def column(self, x, y0, y1):
        """licon, li, mcon and met1 up a strip of diffusion or tap; returns the height of the via1 on top"""
        count = max(1, int((y1 - y0 - 0.33) / 0.34 + 1e-9) + 1)
        first = (y0 + y1) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square("licon", x, first + k * 0.34, 0.17)
        low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
        self.box("li", x - 0.085, low, x + 0.085, high)
        cuts = max(1, int((high - low - 0.17) / 0.36 + 1e-9) + 1)
        lowest = (low + high) / 2 - (cuts - 1) * 0.18
        for k in range(cuts):
            self.square("mcon", x, lowest + k * 0.36, 0.17)
        bottom, top = lowest - 0.145, lowest + (cuts - 1) * 0.36 + 0.145
        if top - bottom < PAD:
            bottom, top = (bottom + top - PAD) / 2, (bottom + top + PAD) / 2
        self.box("met1", x - 0.15, bottom, x + 0.15, top)
        self.via1_pad(x, top - PAD / 2)
        return top - PAD / 2

    def row(self, x0, x1, y, via):
        """licon, li, mcon and met1 along a strip of diffusion at height y, with its via1 at x = via"""
        count = max(1, int((x1 - x0 - 0.33) / 0.34 + 1e-9) + 1)
        first = (x0 + x1) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square("licon", first + k * 0.34, y, 0.17)
        left, right = first - 0.165, first + (count - 1) * 0.34 + 0.165
        self.box("li", left, y - 0.085, right, y + 0.085)
        cuts = max(1, int((right - left - 0.17) / 0.36 + 1e-9) + 1)
        leftmost = (left + right) / 2 - (cuts - 1) * 0.18
        for k in range(cuts):
            self.square("mcon", leftmost + k * 0.36, y, 0.17)
        self.box("met1", min(leftmost - 0.145, via - PAD / 2), y - 0.15,
                 max(leftmost + (cuts - 1) * 0.36 + 0.145, via + PAD / 2), y + 0.15)
        self.via1_pad(via, y)
        return y


class Item:
    """A drawn device in its own cell, with pins (terminal, x, y) at the via1 pads that lead up"""

    cache = {}

    def __init__(self, name, kind):
        self.cell = gdstk.Cell(name)
        self.draw = Drawing(self.cell)
        self.kind = kind
        self.pins = []
        self.width = 0.0
        self.height = 0.0
        self.diff_top = 0.0

    @classmethod
    def make(cls, name, kind, build):
        if name not in cls.cache:
            item = cls(name, kind)
            build(item)
            cls.cache[name] = item
        return cls.cache[name]


def mos(kind, width, length, fingers=1):
    """nfet_01v8 or pfet_01v8 with its own body tap at the left, terminals d g s b"""
    if fingers == 1 and width >= 1 and length > 2 * width:
        return mos_long(kind, width, length)
    finger = snap(width / fingers)
    name = f"{kind}fet_w{finger:g}_l{length:g}_f{fingers}".replace(".", "p")

    def build(item):
        draw = item.draw
        x0 = TAP_W + TAP_GAP
        x1 = x0 + SD * (fingers + 1) + length * fingers
        draw.box("diff", x0, 0, x1, finger)
        body, channel = ("nsdm", "psdm") if kind == "p" else ("psdm", "nsdm")
        draw.box(channel, x0 - 0.125, -0.125, x1 + 0.125, finger + 0.125)
        taps = [0.0]
        # a second tap keeps every diffusion within 15 um of one (LU.2)
        if x1 - x0 > 10:
            taps.append(x1 + TAP_GAP)
        for left in taps:
            draw.box("tap", left, 0, left + TAP_W, finger)
            draw.box(body, left - 0.125, -0.125, left + TAP_W + 0.125, finger + 0.125)
            item.pins.append(("b", left + TAP_W / 2, draw.column(left + TAP_W / 2, 0, finger)))
        for k in range(fingers + 1):
            x = x0 + SD / 2 + k * (SD + length)
            item.pins.append(("s" if k % 2 == 0 else "d", x, draw.column(x, 0, finger)))
        contact = finger + HEAD + 0.085
        for k in range(fingers):
            g0 = x0 + SD + k * (SD + length)
            draw.box("poly", g0, -ENDCAP, g0 + length, contact + 0.085 + 0.08)
            count = min(8, int((length - 0.1 - 0.17) / 0.34 + 1e-9) + 1)
            first = g0 + length / 2 - (count - 1) * 0.17
            for j in range(count):
                draw.square("licon", first + j * 0.34, contact, 0.17)
            draw.box("li", first - 0.085, contact - 0.165, first + (count - 1) * 0.34 + 0.085, contact + 0.165)
            draw.box("npc", first - 0.185, contact - 0.185, first + (count - 1) * 0.34 + 0.185, contact + 0.185)
            centre = g0 + length / 2
            draw.square("mcon", centre, contact, 0.17)
            draw.via1_pad(centre, contact)
            item.pins.append(("g", centre, contact))
        item.width = taps[-1] + TAP_W if len(taps) > 1 else x1
        item.height = contact + PAD / 2
        item.diff_top = finger

    return Item.make(name, kind, build)


def mos_long(kind, width, length):
    """a long single gate turned across the row, source below, drain above, gate contact at the right"""
    name = f"{kind}fet_w{width:g}_l{length:g}_long".replace(".", "p")

    def build(item):
        draw = item.draw
        x0 = TAP_W + TAP_GAP
        x1 = x0 + width
        top = 2 * SD + length
        draw.box("diff", x0, 0, x1, top)
        body, channel = ("nsdm", "psdm") if kind == "p" else ("psdm", "nsdm")
        draw.box(channel, x0 - 0.125, -0.125, x1 + 0.125, top + 0.125)
        draw.box("tap", 0, 0, TAP_W, top)
        draw.box(body, -0.125, -0.125, TAP_W + 0.125, top + 0.125)
        item.pins.append(("b", TAP_W / 2, draw.column(TAP_W / 2, 0, top)))
        item.pins.append(("s", x1 - 0.25, draw.row(x0, x1, SD / 2, x1 - 0.25)))
        item.pins.append(("d", x0 + 0.25, draw.row(x0, x1, top - SD / 2, x0 + 0.25)))
        head = x1 + HEAD + 0.085
        draw.box("poly", x0 - ENDCAP, SD, head + 0.165, SD + length)
        count = min(4, int((length - 0.1 - 0.17) / 0.34 + 1e-9) + 1)
        upper = SD + length - 0.25
        for j in range(count):
            draw.square("licon", head, upper - j * 0.34, 0.17)
        lowest = upper - (count - 1) * 0.34
        draw.box("li", head - 0.085, lowest - 0.165, head + 0.085, upper + 0.165)
        draw.box("npc", head - 0.185, lowest - 0.185, head + 0.185, upper + 0.185)
        draw.square("mcon", head, upper, 0.17)
        draw.via1_pad(head, upper)
        item.pins.append(("g", head, upper))
        item.width = head + 0.3
        item.height = top + 0.1
        item.diff_top = top

    return Item.make(name, kind, build)


def resistor(length, height):
    """res_high_po_0p35 as an even number of straight segments joined in li, terminals r1 and r2 on top"""
    count = max(2, 2 * round(length / (2 * height)))
    piece = snap(length / count)
    name = f"res_l{piece:g}_n{count}".replace(".", "p")

    def build(item):
        draw = item.draw
        top = 2 * RES_HEAD + piece
        xs = [RES_PITCH / 2 + k * RES_PITCH for k in range(count)]
        for k, x in enumerate(xs):
            draw.box("poly", x - 0.175, 0, x + 0.175, top)
            draw.box("polyres", x - 0.175, RES_HEAD, x + 0.175, RES_HEAD + piece)
            draw.box("licon", x - 0.095, 0.08, x + 0.095, RES_HEAD)
            draw.box("licon", x - 0.095, RES_HEAD + piece, x + 0.095, top - 0.08)
            draw.box("li", x - 0.175, 0, x + 0.175, RES_HEAD + 0.08)
            draw.box("li", x - 0.175, RES_HEAD + piece - 0.08, x + 0.175, top)
        for k in range(count - 1):
            y0, y1 = (0, RES_HEAD + 0.08) if k % 2 == 0 else (RES_HEAD + piece - 0.08, top)
            draw.box("li", xs[k] - 0.175, y0, xs[k + 1] + 0.175, y1)
        for terminal, x in (("r1", xs[0]), ("r2", xs[-1])):
            base = RES_HEAD + piece + 0.1
            for j in range(5):
                draw.square("mcon", x, base + 0.185 + j * 0.36, 0.17)
            draw.box("met1", x - 0.15, base + 0.04, x + 0.15, base + 1.96)
            draw.via1_pad(x, base + 1.96 - PAD / 2)
            item.pins.append((terminal, x, base + 1.96 - PAD / 2))
        draw.box("rpm", xs[0] - 0.635, -0.2, xs[-1] + 0.635, top + 0.2)
        draw.box("psdm", xs[0] - 0.285, -0.11, xs[-1] + 0.285, top + 0.11)
        draw.box("npc", xs[0] - 0.27, -0.095, xs[-1] + 0.27, top + 0.095)
        item.width = count * RES_PITCH
        item.height = top + 0.2
        item.diff_top = top

    return Item.make(name, "r", build)


def mim_plates(draw, columns, rows, width, length, gap, x=0.0, y=0.0):
    """capm units over one met3 bottom plate, with the top plates joined in met4"""
    pitch_x, pitch_y = width + gap, length + gap
    for i in range(columns):
        for j in range(rows):
            x0, y0 = x + i * pitch_x, y + j * pitch_y
            draw.box("capm", x0, y0, x0 + width, y0 + length)
            draw.box("met4", x0 + MIM_TOP_INSET, y0 + MIM_TOP_INSET,
                     x0 + width - MIM_TOP_INSET, y0 + length - MIM_TOP_INSET)
            across = int((width - 2) / MIM_VIA_PITCH) + 1
            up = int((length - 2) / MIM_VIA_PITCH) + 1
            first_x = x0 + width / 2 - (across - 1) * MIM_VIA_PITCH / 2
            first_y = y0 + length / 2 - (up - 1) * MIM_VIA_PITCH / 2
            for a in range(across):
                for b in range(up):
                    draw.square("via3", first_x + a * MIM_VIA_PITCH, first_y + b * MIM_VIA_PITCH, 0.2)
            if i + 1 < columns:
                draw.box("met4", x0 + width - 1, y0 + length / 2 - 1, x0 + pitch_x + 1, y0 + length / 2 + 1)
            if j + 1 < rows:
                draw.box("met4", x0 + width / 2 - 1, y0 + length - 1, x0 + width / 2 + 1, y0 + pitch_y + 1)
    right = x + columns * pitch_x - gap
    upper = y + rows * pitch_y - gap
    draw.box("met3", x - MIM_MARGIN, y - MIM_MARGIN, right + MIM_MARGIN, upper + MIM_MARGIN)
    return right, upper


def mim(width, length):
    """cap_mim_m3_1 with its top plate in met4, terminals top and bottom above the plate"""
    name = f"mim_w{width:g}_l{length:g}".replace(".", "p")

    def build(item):
        draw = item.draw
        right, upper = mim_plates(draw, 1, 1, width, length, 0)
        reach = upper + MIM_MARGIN + TAB
        draw.box("met3", -MIM_MARGIN, upper, 1.0, reach + 0.3)
        draw.via2_pad(0.4, reach)
        draw.box("met4", right - 2.0, upper - 1.0, right - MIM_TOP_INSET, reach + 0.3)
        draw.via3_pad(right - 1.0, reach)
        draw.via2_pad(right - 1.0, reach)
        item.pins += [("bottom", 0.4, reach), ("top", right - 1.0, reach)]
        item.width = right + MIM_MARGIN
        item.height = reach + 0.3
        item.diff_top = upper

    return Item.make(name, "c", build)


class Placed:
    def __init__(self, item, nets):
        self.item = item
        self.nets = nets
        self.x = self.y = 0.0

    def pins(self):
        for terminal, x, y in self.item.pins:
            yield self.nets[terminal], self.x + x, self.y + y


def nfet(d, g, s, w, l, fingers=1):
    return Placed(mos("n", w, l, fingers), {"d": d, "g": g, "s": s, "b": VSS})


def pfet(d, g, s, w, l, fingers=1):
    return Placed(mos("p", w, l, fingers), {"d": d, "g": g, "s": s, "b": VDD})


def res(a, b, l, height):
    return Placed(resistor(l, height), {"r1": a, "r2": b})


def cap(top, bottom, w, l):
    return Placed(mim(w, l), {"top": top, "bottom": bottom})


class Strip:
    """One row of devices with a channel of net tracks above it. Pins rise on met2 to their
    track, and the tracks run on met3 (met1 under a mim plate) to the spines at the right."""

    def __init__(self, top, y, parts, track="met3", x=0.0):
        self.track = track
        self.draw = draw = Drawing(top)
        cursor, previous = x, None
        for part in parts:
            kind = part.item.kind
            if previous is not None:
                cursor += GAP_SAME if kind == previous and kind in "np" else GAP_OTHER
            part.x, part.y = cursor, y + 1.0
            cursor += part.item.width
            previous = kind
            top.add(gdstk.Reference(part.item.cell, (snap(part.x), snap(part.y))))
        self.right = cursor
        run = []
        for part in parts + [None]:
            if part is not None and part.item.kind == "p":
                run.append(part)
                continue
            if run:
                right = run[-1].x + run[-1].item.width + NWELL_MARGIN
                upper = y + 1.0 + max(p.item.diff_top for p in run) + NWELL_MARGIN
                draw.box("nwell", run[0].x - NWELL_MARGIN, y + 1.0 - NWELL_MARGIN, right, upper)
            run = []
        row_top = y + 1.0 + max(p.item.height for p in parts)
        self.pins = {}
        for part in parts:
            for net, px, py in part.pins():
                self.pins.setdefault(net, []).append((px, py))
        self.tracks = {}
        for k, net in enumerate(sorted(self.pins)):
            self.tracks[net] = row_top + 1.0 + k * TRACK_PITCH
        self.height = row_top + 1.0 + len(self.tracks) * TRACK_PITCH - y

    def wire(self, spines):
        draw = self.draw
        for net, points in self.pins.items():
            ty = self.tracks[net]
            xs = [px for px, _ in points]
            for px, py in points:
                draw.box("met2", px - DROP_W / 2, py, px + DROP_W / 2, ty + 0.2)
                self.via_down(px, ty)
            if net in spines:
                xs.append(spines[net])
                self.via_down(spines[net], ty)
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if x1 - x0 < 2.0:
                x1 = x0 + 2.0
            draw.box(self.track, x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)

    def via_down(self, x, y):
        draw = self.draw
        if self.track == "met3":
            draw.square("via2", x, y, 0.2)
            draw.box("met2", x - DROP_W / 2, y - 0.2, x + DROP_W / 2, y + 0.2)
        else:
            draw.square("via1", x, y, 0.15)
            draw.box("met2", x - DROP_W / 2, y - 0.2, x + DROP_W / 2, y + 0.2)


def scope(block):
    return lambda net: f"{block}.{net}"


def split(width):
    return max(1, math.ceil(width / 10 - 1e-9))


def centroid(first, second):
    """a pair in halves, placed ABBA, where each maker draws one half"""
    return [first(), second(), second(), first()]


# capmult_bias
UNIT_W, UNIT_L = 2, 8               # every nbias diode, tail and sink unit
BIAS_DIODES = 5
PBIAS_W, PBIAS_L = 4, 20            # pbias sources, two in series
PCAS_W, PCAS_L = 0.42, 20
NCAS_W, NCAS_L = 1, 20
OUTTOP_W, OUTTOP_L = 1, 10
OUTBOT_W, OUTBOT_L = 2, 1
CMPAIR_W, CMPAIR_L = 20, 8
CMDEG_L, CMTAIL_L = 766, 750

# ccii
CCII_TAILS = 10
CCII_PAIR_W, CCII_PAIR_L = 80, 2
CASIN_W, CASIN_L = 20, 1
CCII_LOAD_W, CCII_LOAD_L = 40, 2
FOLLOW_W, FOLLOW_L = 24, 1
FOLLOW_SINKS = 4
SINK_CAS_W, SINK_CAS_L = 8, 1
SINK_W, SINK_L = 20, 10
SINK_DEG_L = 1094
BYP_W, BYP_L = 30, 20
BYP_MIM_W = 24
SRC_W, SRC_L = 8.7, 20
SRC_STACK = 4
SRC_CAS_W, SRC_CAS_L = 2, 1

# ota_degenerated
DEG_PAIR_W, DEG_PAIR_L = 20, 8
DEG_R_L = 766
DEG_LOAD_W, DEG_LOAD_L = 16, 5
DEG_LOAD_R_L = 438                  # source degeneration of the load mirror
OTA2_COUNT = 5

# ota
OTA_PAIR_W, OTA_PAIR_L = 40, 4
OTA_LOAD_W, OTA_LOAD_L = 8, 6
OTA_MIRROR_W, OTA_MIRROR_L = 2, 5

# ota_do
DO_TAILS = 8
DO_PAIR_UNITS = 4
DO_PAIR_W, DO_PAIR_L = 20, 4
DO_LOAD_W, DO_LOAD_L = 80, 2
DO_CAS_W, DO_CAS_L = 8, 1
DO_NCAS_W, DO_NCAS_L = 4, 1
DO_MIRROR_W, DO_MIRROR_L = 8, 20

# capmult
DAMP_L = 3.3
BASE_COLUMNS, BASE_ROWS = 5, 4
BASE_W = BASE_L = 50
BASE_GAP = 1.5
HF_COUNT = 120
GATES_PER_STRIP = 14
HF_W, HF_L = 50, 20
ZPOLE_W = 26
HOLD_COUNT, HOLD_W, HOLD_L = 3, 50, 20

# resistor segment lengths, about the height of the devices in the same row
BIAS_SEGMENT = 20
DEG_SEGMENT = 30

PORTS = ["vdd", "vss", "vout", "iout", "vref_y", "ib", "x", "xf", "base"]


def unit(d, g):
    return nfet(d, g, VSS, UNIT_W, UNIT_L)


def bias_block():
    n = scope("bias")
    first = [unit("ib", "ib") for _ in range(BIAS_DIODES)]
    first += [unit("pbias", "ib"), unit("pcas", "ib"), unit("pcas_out", "ib")]
    first += [
        nfet("ncas", "ncas", n("ndiode_mid1"), NCAS_W, NCAS_L),
        nfet(n("ndiode_mid1"), "ncas", n("ndiode_mid2"), NCAS_W, NCAS_L),
        nfet(n("ndiode_mid2"), "ncas", VSS, NCAS_W, NCAS_L),
        nfet("vcm", "vcm", n("cm_source"), CMPAIR_W, CMPAIR_L, split(CMPAIR_W)),
        res(n("cm_source"), n("cm_tail"), CMDEG_L, BIAS_SEGMENT),
    ]
    second = [
        pfet("pbias", "pbias", n("pdiode_mid"), PBIAS_W, PBIAS_L),
        pfet(n("pdiode_mid"), "pbias", VDD, PBIAS_W, PBIAS_L),
        pfet("pcas", "pcas", VDD, PCAS_W, PCAS_L),
        pfet("ncas", "pbias", n("nsource_mid"), PBIAS_W, PBIAS_L),
        pfet(n("nsource_mid"), "pbias", VDD, PBIAS_W, PBIAS_L),
        pfet(n("outcas_mid"), "pcas_out", VDD, OUTTOP_W, OUTTOP_L),
        pfet("pcas_out", "pcas_out", n("outcas_mid"), OUTBOT_W, OUTBOT_L),
        pfet("vcm", "pbias", n("cmsource_mid"), PBIAS_W, PBIAS_L),
        pfet(n("cmsource_mid"), "pbias", VDD, PBIAS_W, PBIAS_L),
        res(n("cm_tail"), VSS, CMTAIL_L, BIAS_SEGMENT),
    ]
    return [first, second]


def ccii_block():
    n = scope("ccii")
    half = CCII_PAIR_W / 2
    load = CCII_LOAD_W / 2
    first = [unit(n("tail"), "ib") for _ in range(CCII_TAILS)]
    first += centroid(lambda: nfet(n("mirror_low"), "xf", n("tail"), half, CCII_PAIR_L, split(half)),
                      lambda: nfet(n("stage"), "vref_y", n("tail"), half, CCII_PAIR_L, split(half)))
    first += [nfet(n("mirror"), "ncas", n("mirror_low"), CASIN_W, CASIN_L, split(CASIN_W))]
    first += [nfet(VDD, n("stage"), n("gate"), FOLLOW_W, FOLLOW_L, split(FOLLOW_W))]
    first += [unit(n("gate"), "ib") for _ in range(FOLLOW_SINKS)]
    first += centroid(lambda: pfet(n("mirror"), n("mirror"), VDD, load, CCII_LOAD_L, split(load)),
                      lambda: pfet(n("stage"), n("mirror"), VDD, load, CCII_LOAD_L, split(load)))

    # x and z copies in common centroid, the sources as stacks
    second = centroid(lambda: nfet("x", "ncas", n("sinkx_drain"), SINK_CAS_W / 2, SINK_CAS_L),
                      lambda: nfet("z", "ncas", n("sinkz_drain"), SINK_CAS_W / 2, SINK_CAS_L))
    second += centroid(lambda: nfet(n("sinkx_drain"), n("gate"), n("sinkx_low"), SINK_W / 2, SINK_L),
                       lambda: nfet(n("sinkz_drain"), n("gate"), n("sinkz_low"), SINK_W / 2, SINK_L))
    second += [
        res(n("sinkx_low"), n("degx_mid"), SINK_DEG_L / 2, BYP_W),
        res(n("sinkz_low"), n("degz_mid"), SINK_DEG_L / 2, BYP_W),
        res(n("degz_mid"), VSS, SINK_DEG_L / 2, BYP_W),
        res(n("degx_mid"), VSS, SINK_DEG_L / 2, BYP_W),
        nfet(VSS, n("sinkx_low"), VSS, BYP_W, BYP_L),
        nfet(VSS, n("sinkz_low"), VSS, BYP_W, BYP_L),
        cap(n("sinkx_low"), VSS, BYP_MIM_W, BYP_MIM_W),
        cap(n("sinkz_low"), VSS, BYP_MIM_W, BYP_MIM_W),
    ]

    # x and z sources as stacks of four, levels 1 and 2 placed xzzx and levels 3 and 4 zxxz
    def source(side, level):
        nets = [n(f"s{side}")] + [n(f"src{side}_mid{k}") for k in range(1, SRC_STACK)] + [VDD]
        return pfet(nets[level - 1], "pbias", nets[level], SRC_W, SRC_L)

    second += [source("x", 1), source("z", 1), source("z", 2), source("x", 2)]
    second += [source("z", 3), source("x", 3), source("x", 4), source("z", 4)]
    second += centroid(lambda: pfet("x", "pcas", n("sx"), SRC_CAS_W / 2, SRC_CAS_L),
                       lambda: pfet("z", "pcas", n("sz"), SRC_CAS_W / 2, SRC_CAS_L))
    return [first, second]


def ota_degenerated(name, inp, inn, out):
    n = scope(name)
    half = DEG_PAIR_W / 2
    row = [unit(n("tail"), "ib") for _ in range(2)]
    row += centroid(lambda: nfet(n("drain_a"), inp, n("source_a"), half, DEG_PAIR_L, split(half)),
                    lambda: nfet(out, inn, n("source_b"), half, DEG_PAIR_L, split(half)))
    row += [
        res(n("source_a"), n("dega_mid"), DEG_R_L / 2, DEG_SEGMENT),
        res(n("source_b"), n("degb_mid"), DEG_R_L / 2, DEG_SEGMENT),
        res(n("degb_mid"), n("tail"), DEG_R_L / 2, DEG_SEGMENT),
        res(n("dega_mid"), n("tail"), DEG_R_L / 2, DEG_SEGMENT),
        res(VDD, n("rload_mid"), DEG_LOAD_R_L / 2, DEG_SEGMENT),
        res(VDD, n("rcopy_mid"), DEG_LOAD_R_L / 2, DEG_SEGMENT),
        res(n("rcopy_mid"), n("copy_src"), DEG_LOAD_R_L / 2, DEG_SEGMENT),
        res(n("rload_mid"), n("load_src"), DEG_LOAD_R_L / 2, DEG_SEGMENT),
    ]
    fingers = split(DEG_LOAD_W)
    row += [
        pfet(n("drain_a"), n("drain_a"), n("load_mid"), DEG_LOAD_W, DEG_LOAD_L, fingers),
        pfet(out, n("drain_a"), n("copy_mid"), DEG_LOAD_W, DEG_LOAD_L, fingers),
        pfet(n("copy_mid"), n("drain_a"), n("copy_src"), DEG_LOAD_W, DEG_LOAD_L, fingers),
        pfet(n("load_mid"), n("drain_a"), n("load_src"), DEG_LOAD_W, DEG_LOAD_L, fingers),
    ]
    return [row]


def ota(name, inp, inn, out):
    n = scope(name)
    half = OTA_PAIR_W / 2
    row = [unit(n("tail"), "ib") for _ in range(2)]
    row += centroid(lambda: nfet(n("drain_a"), inp, n("tail"), half, OTA_PAIR_L, split(half)),
                    lambda: nfet(n("drain_b"), inn, n("tail"), half, OTA_PAIR_L, split(half)))
    row += [
        nfet(n("mirror"), n("mirror"), n("mirror_mid"), OTA_MIRROR_W, OTA_MIRROR_L),
        nfet(out, n("mirror"), n("sink_mid"), OTA_MIRROR_W, OTA_MIRROR_L),
        nfet(n("sink_mid"), n("mirror"), VSS, OTA_MIRROR_W, OTA_MIRROR_L),
        nfet(n("mirror_mid"), n("mirror"), VSS, OTA_MIRROR_W, OTA_MIRROR_L),
    ]

    # diode loads and their copies as stacks, all four about one centre
    def stack(top, gate, middle):
        return (pfet(top, gate, middle, OTA_LOAD_W, OTA_LOAD_L), pfet(middle, gate, VDD, OTA_LOAD_W, OTA_LOAD_L))

    loada = stack(n("drain_a"), n("drain_a"), n("loada_mid"))
    loadb = stack(n("drain_b"), n("drain_b"), n("loadb_mid"))
    copya = stack(out, n("drain_a"), n("copya_mid"))
    copyb = stack(n("mirror"), n("drain_b"), n("copyb_mid"))
    row += [loada[0], loadb[0], copya[0], copyb[0], copyb[1], copya[1], loadb[1], loada[1]]
    return [row]


def ota_do(name, inp, inn, outp, pcas, ncas):
    n = scope(name)
    row = [unit(n("tail"), "ib") for _ in range(DO_TAILS)]
    for _ in range(DO_PAIR_UNITS // 2):
        row += centroid(lambda: nfet(n("drain_a"), inp, n("tail"), DO_PAIR_W, DO_PAIR_L, split(DO_PAIR_W)),
                        lambda: nfet(n("drain_b"), inn, n("tail"), DO_PAIR_W, DO_PAIR_L, split(DO_PAIR_W)))
    row += centroid(lambda: nfet(n("mirror"), ncas, n("mirror_low"), DO_NCAS_W / 2, DO_NCAS_L),
                    lambda: nfet(outp, ncas, n("sink_low"), DO_NCAS_W / 2, DO_NCAS_L))
    row += [
        nfet(n("mirror_low"), n("mirror"), n("mirror_mid"), DO_MIRROR_W, DO_MIRROR_L),
        nfet(n("sink_low"), n("mirror"), n("sink_mid"), DO_MIRROR_W, DO_MIRROR_L),
        nfet(n("sink_mid"), n("mirror"), VSS, DO_MIRROR_W, DO_MIRROR_L),
        nfet(n("mirror_mid"), n("mirror"), VSS, DO_MIRROR_W, DO_MIRROR_L),
    ]
    half = DO_LOAD_W / 2

    def load(drain, gate):
        return lambda: pfet(drain, gate, VDD, half, DO_LOAD_L, split(half))

    loada, loadb = load(n("drain_a"), n("drain_a")), load(n("drain_b"), n("drain_b"))
    copya, copyb = load(n("source_a"), n("drain_a")), load(n("source_b"), n("drain_b"))
    row += [make() for make in (loada, loadb, copya, copyb, copyb, copya, loadb, loada)]
    row += centroid(lambda: pfet(outp, pcas, n("source_a"), DO_CAS_W / 2, DO_CAS_L),
                    lambda: pfet(n("mirror"), pcas, n("source_b"), DO_CAS_W / 2, DO_CAS_L))
    return [row]


def build():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("capmult")
    draw = Drawing(top)

    conveyor = ccii_block()
    conveyor[1].append(res("x", "bottom", DAMP_L, 2))
    bias = bias_block()
    rows = [ota("ota3", "vcm", "v4", "v4")[0] + conveyor[0], conveyor[1]]
    rows += ota_do("ota4", "vcm", "v4", "iout", "pcas_out", "ncas")
    rows += [bias[0] + bias[1] + [cap("z", "vcm", ZPOLE_W, ZPOLE_W)]]
    chain = ota_degenerated("ota1", "vcm", "z", "z")
    for k in range(OTA2_COUNT):
        chain += ota_degenerated(f"ota2{'abcde'[k]}", "vcm", "z", "v4")
    rows += [sum(chain[k:k + 2], []) for k in range(0, len(chain), 2)]

    strips, y = [], 0.0
    for parts in rows:
        strips.append(Strip(top, y, parts))
        y += strips[-1].height + STRIP_GAP

    # c_hf and the vcm holding gates, wired in met1 because the lowest rows lie under the base capacitor
    base_y = y + 2.0
    gates = [nfet(VSS, "vout", VSS, HF_W, HF_L) for _ in range(HF_COUNT)]
    gates += [nfet(VSS, "vcm", VSS, HOLD_W, HOLD_L) for _ in range(HOLD_COUNT)]
    for k in range(0, len(gates), GATES_PER_STRIP):
        strips.append(Strip(top, y, gates[k:k + GATES_PER_STRIP], track="met1"))
        y += strips[-1].height + STRIP_GAP
    right, upper = mim_plates(draw, BASE_COLUMNS, BASE_ROWS, BASE_W, BASE_L, BASE_GAP, 0.0, base_y)

    centres = [base_y + j * (BASE_L + BASE_GAP) + BASE_L / 2 for j in range(BASE_ROWS)]
    bottom_y, top_y = centres[:2]

    # spines
    where = {}
    for strip in strips:
        for net in strip.tracks:
            where.setdefault(net, []).append(strip.tracks[net])
    spined = sorted({net for net, ys in where.items() if len(ys) > 1} | set(PORTS) | {"bottom"})
    start = max(max(s.right for s in strips), right) + 4.0
    spines = {net: start + k * SPINE_PITCH for k, net in enumerate(spined)}
    for strip in strips:
        strip.wire(spines)

    # base capacitor tabs, top plate in met4 and bottom plate in met3
    draw.box("met4", right - 2.0, top_y - 1.0, spines["base"] + 0.3, top_y + 1.0)
    draw.via3_pad(spines["base"], top_y)
    draw.via2_pad(spines["base"], top_y)
    draw.box("met3", right, bottom_y - 1.0, spines["bottom"] + 0.3, bottom_y + 1.0)
    draw.via2_pad(spines["bottom"], bottom_y)
    where.setdefault("base", []).append(top_y)
    where.setdefault("bottom", []).append(bottom_y)

    for net, x in spines.items():
        low, high = min(where[net]) - 0.3, max(where[net]) + 0.3
        draw.box("met2", x - SPINE_W / 2, low, x + SPINE_W / 2, high)
        if net in PORTS:
            draw.label("met2", net, x, high - 0.2)

    lib.add(top, *top.dependencies(True))
    return lib


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/capmult.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)


if __name__ == "__main__":
    main()
