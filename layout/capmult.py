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
VIA_BELOW = {"met1": "via1", "met3": "via2"}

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
TRACK_PITCH = 1.0
TRACK_W = 0.4
DROP_W = 0.3
SPINE_PITCH = 1.0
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

    def column(self, x, y0, y1, pitch=0.34):
        """licon, li, mcon and met1 up a strip of diffusion or tap; returns the via1 point at its top"""
        span = y1 - y0 - 0.16
        count = max(1, int((span - 0.17) / pitch + 1e-9) + 1)
        first = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square("licon", x, first + k * pitch, 0.17)
        li0, li1 = first - 0.085 - 0.08, first + (count - 1) * pitch + 0.085 + 0.08
        self.box("li", x - 0.085, li0, x + 0.085, li1)
        cuts = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-9) + 1)
        low = (li0 + li1) / 2 - (cuts - 1) * 0.18
        for k in range(cuts):
            self.square("mcon", x, low + k * 0.36, 0.17)
        m0, m1 = low - 0.145, low + (cuts - 1) * 0.36 + 0.145
        if m1 - m0 < PAD:
            m0, m1 = (m0 + m1 - PAD) / 2, (m0 + m1 + PAD) / 2
        self.box("met1", x - 0.15, m0, x + 0.15, m1)
        top = m1 - PAD / 2
        self.via1_pad(x, top)
        return top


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
    """nfet_01v8 or pfet_01v8 with its own body tap at the left; terminals d g s b"""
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


def resistor(length, height):
    """res_high_po_0p35 as an even number of straight segments joined in li; terminals r1 r2 on top"""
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
            for y0 in (0.08, RES_HEAD + piece):
                draw.box("licon", x - 0.095, y0, x + 0.095, y0 + 2.0)
                draw.box("li", x - 0.175, y0 - 0.08 if y0 > 1 else 0, x + 0.175, y0 + 2.08 if y0 > 1 else RES_HEAD + 0.08)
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


def mim_plates(draw, columns, rows, width, length, gap):
    """capm units over one met3 bottom plate, with the top plates joined in met4"""
    pitch_x, pitch_y = width + gap, length + gap
    for i in range(columns):
        for j in range(rows):
            x0, y0 = i * pitch_x, j * pitch_y
            draw.box("capm", x0, y0, x0 + width, y0 + length)
            draw.box("met4", x0 + MIM_TOP_INSET, y0 + MIM_TOP_INSET,
                     x0 + width - MIM_TOP_INSET, y0 + length - MIM_TOP_INSET)
            nx = int((width - 2) / MIM_VIA_PITCH) + 1
            ny = int((length - 2) / MIM_VIA_PITCH) + 1
            fx = x0 + width / 2 - (nx - 1) * MIM_VIA_PITCH / 2
            fy = y0 + length / 2 - (ny - 1) * MIM_VIA_PITCH / 2
            for a in range(nx):
                for b in range(ny):
                    draw.square("via3", fx + a * MIM_VIA_PITCH, fy + b * MIM_VIA_PITCH, 0.2)
            if i + 1 < columns:
                draw.box("met4", x0 + width - 1, y0 + length / 2 - 1, x0 + pitch_x + 1, y0 + length / 2 + 1)
            if j + 1 < rows:
                draw.box("met4", x0 + width / 2 - 1, y0 + length - 1, x0 + width / 2 + 1, y0 + pitch_y + 1)
    right = columns * pitch_x - gap
    upper = rows * pitch_y - gap
    draw.box("met3", -MIM_MARGIN, -MIM_MARGIN, right + MIM_MARGIN, upper + MIM_MARGIN)
    return right, upper


def mim(width, length):
    """cap_mim_m3_1, top plate through met4; terminals top and bottom on top"""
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
    track; tracks run on met3 (or met1 under a mim plate) and end on the spines at the right."""

    def __init__(self, top, y, parts, track="met3", x=0.0):
        self.top, self.parts, self.track = top, parts, track
        draw = Drawing(top)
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
                draw.box("nwell", run[0].x - NWELL_MARGIN, y + 1.0 - NWELL_MARGIN, run[-1].x + run[-1].item.width + NWELL_MARGIN,
                         y + 1.0 + max(p.item.diff_top for p in run) + NWELL_MARGIN)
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
        self.y = y
        self.draw = draw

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
