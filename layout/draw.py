#!/usr/bin/env python3
"""pulley-bias core layouts"""

import sys
from pathlib import Path

import gdstk

GRID = 0.005
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met4": (71, 5)}

COLUMN = 0.29
STUB = 0.28
TRACK = 0.34
TRACK_PITCH = 0.7
SPINE = 0.34
SPINE_PITCH = 0.8
GAP = 1.4
# Spacing at which facing body taps of neighbours fall on each other
SHARED_TAP = -2 * (0.18 + COLUMN / 2)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def stack(low, high, size, space):
    """Centres of as many cuts as fit between low and high."""
    pitch = size + space
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    # Snap the first centre alone, or rounding each one may close a pitch by a grid step
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [snap(first + i * pitch) for i in range(count)]


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y0, y1):
        """A column of licons, li, mcons and met1 between y0 and y1; returns the met1 extent."""
        licons = stack(y0, y1, 0.17, 0.17)
        for y in licons:
            self.cut("licon", x, y, 0.17)
        mcons = stack(y0, y1, 0.17, 0.19)
        for y in mcons:
            self.cut("mcon", x, y, 0.17)
        self.rect("li", x - 0.085, min(licons[0] - 0.165, mcons[0] - 0.085),
                  x + 0.085, max(licons[-1] + 0.165, mcons[-1] + 0.085))
        centre = (y0 + y1) / 2
        low = min(mcons[0] - 0.145, centre - 0.17)
        high = max(mcons[-1] + 0.145, centre + 0.17)
        return low, high

    def via1(self, x, y):
        self.cut("via", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        self.rect("met2", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.rect("met2", x - STUB / 2, y - 0.185, x + STUB / 2, y + 0.185)
        self.rect("met3", x - 0.19, y - TRACK / 2, x + 0.19, y + TRACK / 2)

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)
        self.rect("met3", x - 0.19, y - TRACK / 2, x + 0.19, y + TRACK / 2)
        self.rect("met4", x - SPINE / 2, y - 0.19, x + SPINE / 2, y + 0.19)

    def label(self, text, x, y):
        number, texttype = TEXT["met4"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


class Device:
    def __init__(self):
        self.pins = []
        self.box = None
        self.blocks = []

    def pin(self, net, x, y, side, via=True):
        self.pins.append((net, snap(x), snap(y), side, via))


# Devices
# Every builder takes the lower-left corner of its box and returns a Device whose pins
# leave upward or downward on met2 into the channel of their side.

def mos(kind, cols, gates, body, w, l, lvt=False, source=None):
    """Fingers on one diffusion: cols are the nets of the nf + 1 columns, gates of the nf fingers.
    Columns on the source net (the first column's unless given) join a met1 bar below, every other
    column leaves upward."""
    source = source or cols[0]
    nf = len(gates)

    def build(lay, left, base):
        dev = Device()
        n_type = kind == "n"
        implant, tap_implant = ("nsdm", "psdm") if n_type else ("psdm", "nsdm")
        x0 = left + 0.74
        y0 = base + 1.32
        pitch = l + COLUMN
        width = nf * l + (nf + 1) * COLUMN

        def column(k):
            return x0 + k * pitch + COLUMN / 2

        # Diffusion and fingers
        lay.rect("diff", x0, y0, x0 + width, y0 + w)
        lay.rect(implant, x0 - 0.135, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
        for k in range(nf):
            gx = x0 + COLUMN + k * pitch
            lay.rect("poly", gx, y0 - 0.13, gx + l, y0 + w + 0.2)
        if lvt:
            lay.rect("lvtn", x0 + COLUMN - 0.18, y0 - 0.18, x0 + width - COLUMN + 0.18, y0 + w + 0.18)

        # Gate bars above the diffusion, one for each run of fingers on one net
        gy = y0 + w + 0.375
        groups = []
        for k, net in enumerate(gates):
            if groups and groups[-1][0] == net:
                groups[-1][2] = k
            else:
                groups.append([net, k, k])
        contacts = []
        for net, first, last in groups:
            fx0 = x0 + COLUMN + first * pitch
            fx1 = x0 + COLUMN + last * pitch + l
            centre = (fx0 + fx1) / 2
            bx0, bx1 = min(fx0, centre - 0.185), max(fx1, centre + 0.185)
            lay.rect("poly", bx0, gy - 0.175, bx1, gy + 0.175)
            licons = stack(bx0 + 0.05, bx1 - 0.05, 0.17, 0.17)
            for x in licons:
                lay.cut("licon", x, gy, 0.17)
            contacts += licons
            lay.rect("li", licons[0] - 0.165, gy - 0.085, licons[-1] + 0.165, gy + 0.085)

            # An end dummy ties its gate on li to the outer column, which carries the same net
            edge = 0 if first == 0 else nf if last == nf - 1 else None
            if len(groups) > 1 and edge is not None and cols[edge] == net:
                ex = column(edge)
                lay.rect("li", ex - 0.085, y0 + w - 0.2, ex + 0.085, gy + 0.085)
                lay.rect("li", min(ex - 0.085, licons[0] - 0.165), gy - 0.085,
                         max(ex + 0.085, licons[-1] + 0.165), gy + 0.085)
                continue
            single = len(groups) == 1
            reach = licons[-1] + 0.085 if single else fx1 - 0.2
            for x in stack(licons[0] - 0.085, reach, 0.17, 0.19):
                lay.cut("mcon", x, gy, 0.17)
            right = column(last + 1) + 0.13 if single else fx1 - 0.14
            lay.rect("met1", column(first) - 0.13, gy - 0.13, right, gy + 0.13)

            # Leave from a source column under the bar, which carries no met2, else from mid-finger
            under = range(first, last + 2 if single else last + 1)
            free = [column(k) for k in under if cols[k] == source]
            if not free:
                assert l >= 1, f"gate {net} has no free column to leave from"
            dev.pin(net, free[0] if free else (fx0 + fx1) / 2, gy, "up")
        lay.rect("npc", contacts[0] - 0.185, gy - 0.185, contacts[-1] + 0.185, gy + 0.185)

        # Source and drain columns
        sbar = (y0 - 0.62, y0 - 0.34)
        sources = []
        for k, net in enumerate(cols):
            cx = column(k)
            low, high = lay.contacts(cx, y0 + 0.06, y0 + w - 0.06)
            if net == source:
                lay.rect("met1", cx - 0.13, sbar[0], cx + 0.13, high)
                sources.append(cx)
            else:
                lay.rect("met1", cx - 0.13, low, cx + 0.13, high)
                for vy in stack(low, high, 0.34, 0.16):
                    lay.via1(cx, vy)
                lay.rect("met2", cx - 0.13, low, cx + 0.13, high)
                dev.pin(net, cx, high, "up", via=False)
        lay.rect("met1", sources[0] - 0.13, sbar[0], sources[-1] + 0.13, sbar[1])

        # Body taps at the left, and at the right of a wide device for latch-up
        taps = [x0 - 0.27 - COLUMN / 2]
        if width > 12:
            taps.append(x0 + width + 0.27 + COLUMN / 2)
        for tx in taps:
            lay.rect("tap", tx - COLUMN / 2, y0, tx + COLUMN / 2, y0 + w)
            if tx < x0:
                lay.rect(tap_implant, tx - COLUMN / 2 - 0.125, y0 - 0.125, x0 - 0.135, y0 + w + 0.125)
            else:
                lay.rect(tap_implant, x0 + width + 0.135, y0 - 0.125, tx + COLUMN / 2 + 0.125, y0 + w + 0.125)
            _, tap_top = lay.contacts(tx, y0 + 0.12, y0 + w - 0.12)
            if body == source:
                lay.rect("met1", tx - 0.13, sbar[0], tx + 0.13, tap_top)
                lay.rect("met1", min(tx, sources[0]) - 0.13, sbar[0], max(tx, sources[-1]) + 0.13, sbar[1])
            else:
                lay.rect("met1", tx - 0.13, y0 - 1.12, tx + 0.13, tap_top)
                dev.pin(body, tx, y0 - 0.95, "down")
        right = max(taps[-1] + COLUMN / 2, x0 + width)
        if not n_type:
            lay.rect("nwell", taps[0] - COLUMN / 2 - 0.18, y0 - 0.18, right + 0.18,
                     max(y0 + w + 0.18, y0 + 0.66))

        dev.pin(source, sources[min(1, len(sources) - 1)], (sbar[0] + sbar[1]) / 2, "down")
        dev.box = (left, base, right + 0.18, y0 + w + 0.6)
        return dev
    return build


def fet(kind, drain, gate, source, body, w, l, nf=1, lvt=False):
    """A plain device of nf fingers sharing one source net."""
    cols = [source if k % 2 == 0 else drain for k in range(nf + 1)]
    return mos(kind, cols, [gate] * nf, body, w, l, lvt)


def dummy(kind, net, w, l, lvt=False):
    """A device shorted to one net, for the ends of a matched row."""
    return mos(kind, [net, net], [net], net, w, l, lvt)


def resistors(segments, w):
    """Straight res_high_po segments side by side, each a (bottom net, top net, length).
    Neighbours that share a net at one end are joined there on met1. Nets that begin with an
    underscore are internal to the string and get no pin."""
    def build(lay, left, base):
        dev = Device()
        pitch = w + 0.5
        head = 2.08
        slots = stack(0.08, w - 0.08, 0.19, 0.33) if w > 0.6 else [w / 2]
        y0 = base + 0.8
        x0 = left + 0.6
        tallest = max(length for _, _, length in segments)
        count = len(segments)
        for k, (_, _, length) in enumerate(segments):
            px = x0 + k * pitch
            y1 = y0 + 2 * head + length
            lay.rect("poly", px, y0, px + w, y1)
            lay.rect("polyres", px, y0 + head, px + w, y1 - head)
            for low, high in ((y0 + 0.08, y0 + head), (y1 - head, y1 - 0.08)):
                for sx in slots:
                    lay.rect("licon", px + sx - 0.095, low, px + sx + 0.095, high)
                lay.rect("li", px, low - 0.08, px + w, high + 0.08)
                for sx in stack(0, w, 0.17, 0.19):
                    for sy in stack(low, high, 0.17, 0.19):
                        lay.cut("mcon", px + sx, sy, 0.17)
                half = max(0.15, w / 2 - 0.03)
                lay.rect("met1", px + w / 2 - half, low - 0.05, px + w / 2 + half, high + 0.05)
        y_top = y0 + 2 * head + tallest
        x_end = x0 + (count - 1) * pitch + w
        lay.rect("rpm", x0 - 0.46, y0 - 0.2, x_end + 0.46, y_top + 0.2)
        lay.rect("psdm", x0 - 0.5, y0 - 0.25, x_end + 0.5, y_top + 0.25)
        lay.rect("npc", x0 - 0.095, y0 - 0.095, x_end + 0.095, y_top + 0.095)

        # Joints and pins
        for end in (0, 1):
            k = 0
            while k < count:
                net = segments[k][end]
                last = k
                while last + 1 < count and segments[last + 1][end] == net:
                    last += 1
                xs = [x0 + j * pitch + w / 2 for j in (k, last)]
                if end == 0:
                    eys = [y0 + head / 2]
                else:
                    eys = [y0 + head + segments[j][2] + head / 2 for j in range(k, last + 1)]
                ey = eys[0]
                if last > k:
                    lay.rect("met1", xs[0] - 0.15, min(eys) - 0.3, xs[1] + 0.15, max(eys) + 0.3)
                if not net.startswith("_"):
                    dev.pin(net, xs[0], ey, "up" if end else "down")
                k = last + 1
        dev.box = (left, base, x_end + 0.6, y_top + 0.8)
        return dev
    return build


def chain(nets, lengths, prefix):
    """Segments of a serpentine: nets[k] lies at the joint before segment k (None inside)."""
    joints = [net if net is not None else f"_{prefix}{k}" for k, net in enumerate(nets)]
    segments = []
    for k, length in enumerate(lengths):
        low, high = joints[k], joints[k + 1]
        segments.append((low, high, length) if k % 2 == 0 else (high, low, length))
    return segments


def mim(top, bottom, side):
    """A cap_mim_m3_1 square of the given side with its plates brought down as pins."""
    def build(lay, left, base):
        dev = Device()
        x0, y0 = left + 0.5, base + 3.0
        lay.rect("met3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
        lay.rect("capm", x0, y0, x0 + side, y0 + side)

        # Top plate on one met4 strip down the middle, then to met2 clear of the bottom plate
        # Magic books met4 over the met3 plate as wiring between the plates, 84 aF/um2 on top of
        # the device, so the strip covers 2% of the plate where a full cover would add 0.6 pF.
        tx = x0 + side / 2
        lay.rect("met4", tx - 0.7, y0 - 2.6, tx + 0.7, y0 + side - 0.2)
        for x in (tx - 0.5, tx + 0.5):
            for y in stack(y0 + 0.4, y0 + side - 0.4, 0.2, 0.8):
                lay.cut("via3", x, y, 0.2)
        lay.cut("via3", tx, y0 - 2.3, 0.2)
        lay.rect("met3", tx - 0.3, y0 - 2.55, tx + 0.3, y0 - 2.05)
        lay.cut("via2", tx, y0 - 2.3, 0.2)
        lay.rect("met2", tx - 0.2, y0 - 2.55, tx + 0.2, y0 - 2.05)
        dev.pin(top, tx, y0 - 2.3, "down", via=False)

        # Bottom plate tab on met3
        bx = tx - 2.0
        lay.rect("met3", bx - 0.3, y0 - 1.55, bx + 0.3, y0)
        lay.cut("via2", bx, y0 - 1.3, 0.2)
        lay.rect("met2", bx - 0.2, y0 - 1.55, bx + 0.2, y0 - 1.05)
        dev.pin(bottom, bx, y0 - 1.3, "down", via=False)

        # Keep spines off the plate, and the channel above 1.34 um clear of the cap (capm.11)
        dev.blocks.append((x0 - 0.14, y0 - 2.6, x0 + side + 0.14, y0 + side + 0.14))
        dev.box = (left, base, x0 + side + 0.6, y0 + side + 1.0)
        return dev
    return build


def ntap(lay, dev, x0, x1, ty, net):
    """An n+ tap strip at height ty between x0 and x1, on met1 and pinned to net."""
    lay.rect("tap", x0 + 0.5, ty - 0.145, x1 - 0.5, ty + 0.145)
    lay.rect("nsdm", x0 + 0.375, ty - 0.27, x1 - 0.375, ty + 0.27)
    licons = stack(x0 + 0.56, x1 - 0.56, 0.17, 0.17)
    for x in licons:
        lay.cut("licon", x, ty, 0.17)
    lay.rect("li", licons[0] - 0.165, ty - 0.085, licons[-1] + 0.165, ty + 0.085)
    for x in stack(licons[0], licons[-1], 0.17, 0.19):
        lay.cut("mcon", x, ty, 0.17)
    lay.rect("met1", x0 + 0.5, ty - 0.13, x1 - 0.5, ty + 0.13)
    dev.pin(net, x0 + 0.8, ty, "up")


def pocket(inner, ring_net, guard_net=None):
    """An isolated p-well over deep n-well around one device, the ring tapped to ring_net.
    With guard_net, a closed p+ ring in the substrate round the n-well ring, tapped to guard_net."""
    def build(lay, left, base):
        margin = 3.0
        dev = inner(lay, left + margin + 2.03, base + margin + 2.03)
        x0, y0, x1, y1 = dev.box
        hole = (x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
        deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
        outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
        lay.rect("dnwell", *deep)
        lay.rect("nwell", outer[0], outer[1], hole[0], outer[3])
        lay.rect("nwell", hole[2], outer[1], outer[2], outer[3])
        lay.rect("nwell", outer[0], outer[1], outer[2], hole[1])
        lay.rect("nwell", outer[0], hole[3], outer[2], outer[3])

        # Ring tap along the top
        ntap(lay, dev, outer[0], outer[2], (hole[3] + outer[3]) / 2, ring_net)
        if guard_net is not None:
            guard(lay, dev, outer, guard_net)
        dev.box = (left, base, outer[2] + margin, outer[3] + margin)
        return dev
    return build


def welled(inner, net):
    """An n-well under one device, tapped to net along the top."""
    def build(lay, left, base):
        margin = 1.5
        dev = inner(lay, left + margin, base + margin)
        x0, y0, x1, y1 = dev.box
        ty = y1 + 0.6
        outer = (x0 - 0.4, y0 - 0.4, x1 + 0.4, ty + 0.6)
        lay.rect("nwell", *outer)

        # Tap along the top
        ntap(lay, dev, x0, x1, ty, net)
        dev.box = (left, base, outer[2] + margin, outer[3] + margin)
        return dev
    return build


def abreast(builders, space):
    """Devices side by side at the given spacing, as one device. At 0 their n-wells merge, at
    SHARED_TAP their facing taps merge too, which keeps long diffusions within 15 um of a tap."""
    def build(lay, left, base):
        dev = Device()
        boxes = []
        x = left
        for builder in builders:
            inner = builder(lay, x, base)
            dev.pins += inner.pins
            dev.blocks += inner.blocks
            boxes.append(inner.box)
            x = inner.box[2] + space
        dev.box = (left, base, max(b[2] for b in boxes), max(b[3] for b in boxes))
        return dev
    return build


def guarded(inner, net):
    """A device inside a closed p+ tap ring tied to net."""
    def build(lay, left, base):
        margin = 1.1
        dev = inner(lay, left + margin, base + margin)
        outer = dev.box
        guard(lay, dev, outer, net)
        dev.box = (left, base, outer[2] + margin, outer[3] + margin)
        return dev
    return build


def guard(lay, dev, outer, net):
    """A closed p+ tap ring 0.6 um outside the n-well edge, contacted on every side."""
    inset = 0.6 + COLUMN / 2
    x0, y0, x1, y1 = outer[0] - inset, outer[1] - inset, outer[2] + inset, outer[3] + inset
    half = COLUMN / 2

    # Horizontal sides
    for y in (y0, y1):
        lay.rect("tap", x0 - half, y - half, x1 + half, y + half)
        lay.rect("psdm", x0 - half - 0.125, y - half - 0.125, x1 + half + 0.125, y + half + 0.125)
        licons = stack(x0 + 0.2, x1 - 0.2, 0.17, 0.17)
        for x in licons:
            lay.cut("licon", x, y, 0.17)
        for x in stack(licons[0], licons[-1], 0.17, 0.19):
            lay.cut("mcon", x, y, 0.17)
        lay.rect("li", x0 - 0.085, y - 0.085, x1 + 0.085, y + 0.085)
        lay.rect("met1", x0 - 0.13, y - 0.13, x1 + 0.13, y + 0.13)

    # Vertical sides
    for x in (x0, x1):
        lay.rect("tap", x - half, y0 - half, x + half, y1 + half)
        lay.rect("psdm", x - half - 0.125, y0 - half - 0.125, x + half + 0.125, y1 + half + 0.125)
        licons = stack(y0 + 0.4, y1 - 0.4, 0.17, 0.17)
        for y in licons:
            lay.cut("licon", x, y, 0.17)
        for y in stack(licons[0], licons[-1], 0.17, 0.19):
            lay.cut("mcon", x, y, 0.17)
        lay.rect("li", x - 0.085, y0 - 0.085, x + 0.085, y1 + 0.085)
        lay.rect("met1", x - 0.13, y0 - 0.13, x + 0.13, y1 + 0.13)
    dev.pin(net, x0 + 0.8, y0, "down")


# Placement and routing
# Each row has a channel of met3 tracks above and below it. Every net runs on a met4 spine
# to the right of the rows, with a via3 down to each of its tracks.

def channel(devices, side):
    nets = sorted({net for dev in devices for net, _, _, s, _ in dev.pins if s == side})
    return nets, 0.6 + len(nets) * TRACK_PITCH


def draw(name, rows, ports):
    lay = Layout(name)
    channels = []
    y = 0.0
    right = 0.0
    for row in rows:
        scratch = Layout("scratch")
        probe = []
        x = 0.0
        for build in row:
            dev = build(scratch, x, 0.0)
            probe.append(dev)
            x = dev.box[2] + GAP
        _, below = channel(probe, "down")
        base = y + below
        devices = []
        x = 0.0
        for build in row:
            dev = build(lay, x, base)
            devices.append(dev)
            x = dev.box[2] + GAP
        right = max(right, x)
        top = max(d.box[3] for d in devices)
        bottom = min(d.box[1] for d in devices)
        up_nets, above = channel(devices, "up")
        down_nets, _ = channel(devices, "down")
        channels.append((devices, "down", bottom, down_nets))
        channels.append((devices, "up", top, up_nets))
        y = top + above + 0.6

    # Tracks, one for each net in each channel
    tracks = []
    for devices, side, edge, names in channels:
        sign = 1 if side == "up" else -1
        for i, net in enumerate(names):
            ty = edge + sign * (0.6 + i * TRACK_PITCH)
            pins = [(x, py, via) for dev in devices for n, x, py, s, via in dev.pins if n == net and s == side]
            tracks.append((net, ty, pins))

    # Spines near the middle of each net's pins, clear of each other
    reach, middle = {}, {}
    for net, ty, pins in tracks:
        low, high = reach.get(net, (ty, ty))
        reach[net] = (min(low, ty), max(high, ty))
        middle.setdefault(net, []).extend(x for x, _, _ in pins)
    for net in ports:
        if net not in reach:
            reach[net] = (y - 2.0, y - 1.0)
            middle[net] = [right]
    blocks = [b for devices, _, _, _ in channels for dev in devices for b in dev.blocks]
    spine, placed = {}, []
    for net in sorted(reach, key=lambda n: reach[n][0] - reach[n][1]):
        low, high = reach[net][0] - 0.19, max(reach[net][1] + 0.19, reach[net][0] + 0.81)
        xs = sorted(middle[net])
        want = xs[len(xs) // 2]
        for step in range(2000):
            x = snap(want + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1))
            if x < 0.5:
                continue
            clear = all(abs(x - px) >= SPINE_PITCH or high + 0.4 <= plow or low >= phigh + 0.4
                        for px, plow, phigh in placed)
            free = all(x + SPINE / 2 + 0.4 <= bx0 or x - SPINE / 2 - 0.4 >= bx1
                       or high + 0.4 <= by0 or low >= by1 + 0.4 for bx0, by0, bx1, by1 in blocks)
            if clear and free:
                break
        spine[net] = x
        placed.append((x, low, high))

    for net, ty, pins in tracks:
        xs = [p[0] for p in pins] + [spine[net]]
        x0, x1 = min(xs) - 0.19, max(max(xs) + 0.19, min(xs) + 0.57)
        lay.rect("met3", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
        for x, py, via in pins:
            if via:
                lay.via1(x, py)
            lay.rect("met2", x - STUB / 2, min(py, ty), x + STUB / 2, max(py, ty))
            lay.via2(x, ty)
        lay.via3(spine[net], ty)
    # Label every net on its spine, so that the extracted netlist keeps the schematic's names
    for net, (low, high) in reach.items():
        sx = spine[net]
        top = max(high + 0.19, low + 0.81)
        lay.rect("met4", sx - SPINE / 2, low - 0.19, sx + SPINE / 2, top)
        lay.label(net, sx, (low + high) / 2)
    return lay


# Cells

def pb_hold():
    row = [fet("n", "out", "hold_g", "vpw", "VSS", 7.5, 0.5, nf=4),
           mos("n", ["vpw", "vpw", "vpw"], ["hold_gb", "hold_gb"], "VSS", 11, 0.5),
           fet("n", "hold_gb", "hold_g", "VSS", "VSS", 0.42, 0.15),
           fet("p", "hold_gb", "hold_g", "VDD", "VDD", 1, 0.15)]
    return draw("pb_hold", [row], ["VDD", "VSS", "hold_g", "out", "vpw"])


def pb_ota():
    # Matched groups
    input_pair = guarded(abreast([dummy("n", "VSS", 20, 2, lvt=True),
                                  fet("n", "left", "inp", "src1", "VSS", 20, 2, lvt=True),
                                  fet("n", "right", "inn", "src2", "VSS", 20, 2, lvt=True),
                                  fet("n", "right", "inn", "src2", "VSS", 20, 2, lvt=True),
                                  fet("n", "left", "inp", "src1", "VSS", 20, 2, lvt=True),
                                  dummy("n", "VSS", 20, 2, lvt=True)], 0.6), "VSS")
    degeneration = resistors([("src1", "dega", 55.135), ("src2", "degb", 55.135),
                              ("tail", "degb", 55.135), ("tail", "dega", 55.135)], 1.41)
    limit_pair = abreast([dummy("p", "ltail", 20, 1, lvt=True),
                          fet("p", "lsink", "sense", "lsa", "ltail", 20, 1, nf=2, lvt=True),
                          fet("p", "clamp", "vlim", "lsb", "ltail", 20, 1, nf=4, lvt=True),
                          fet("p", "lsink", "sense", "lsa", "ltail", 20, 1, nf=2, lvt=True),
                          dummy("p", "ltail", 20, 1, lvt=True)], 0)

    # Loads and copies in pairs of fingers, left and right side A B B A
    mirror = abreast([mos("p", [drain_a, "VDD", drain_b], gates, "VDD", 2, 8, lvt=True, source="VDD")
                      for drain_a, drain_b, gates in [("left", "right", ["left", "right"]),
                                                      ("fold", "drive", ["left", "right"]),
                                                      ("drive", "fold", ["right", "left"]),
                                                      ("right", "left", ["right", "left"])]], SHARED_TAP)
    fold = abreast([mos("n", ["fold", "VSS", "drive"], ["fold"] * 2, "VSS", 4, 8, source="VSS"),
                    mos("n", ["drive", "VSS", "fold"], ["fold"] * 2, "VSS", 4, 8, source="VSS")], SHARED_TAP)

    # Mirrors on one diffusion each, a one-finger side at an end
    tail = mos("n", ["tgate"] + ["VSS", "tail"] * 4 + ["VSS", "tgate"], ["tgate"] * 10, "VSS", 2, 2,
               source="VSS")
    clamp = mos("n", ["tgate"] + ["VSS", "out"] * 4 + ["VSS", "clamp", "VSS", "right"]
                + ["VSS", "out"] * 4 + ["VSS"], ["clamp"] * 21, "VSS", 2, 1, lvt=True, source="VSS")
    sink = mos("n", ["split"] + ["VSS", "out"] * 7, ["drive"] * 14, "VSS", 10, 0.5,
               source="VSS")
    output = mos("p", ["gate"] + ["VDD", "out"] * 7, ["gate"] * 14, "VDD", 14, 0.35,
                 source="VDD")
    copies_of_pgate = abreast([mos("p", ["pgate", "VDD", "tgate", "VDD", "split", "VDD", "split", "VDD"],
                                   ["pgate"] * 7, "VDD", 2, 2, source="VDD"),
                               fet("p", "ltail", "pgate", "VDD", "VDD", 2, 2, nf=7),
                               fet("p", "ltail", "pgate", "VDD", "VDD", 2, 2, nf=7)], SHARED_TAP)

    rows = [
        # NMOS mirrors of ngate, tgate and clamp
        [mos("n", ["ngate", "VSS", "pfeed"], ["ngate"] * 2, "VSS", 2, 2, source="VSS"),
         fet("n", "clamp", "ngate", "VSS", "VSS", 2, 2, nf=4),
         fet("n", "clamp", "ngate", "VSS", "VSS", 0.42, 2),
         tail,
         clamp,
         fet("n", "kgate", "nbias", "VSS", "VSS", 1, 1),
         fet("n", "kgate", "on_b", "VSS", "VSS", 0.42, 0.15),
         fet("n", "ngate", "on_b", "VSS", "VSS", 1, 0.15)],
        # PMOS copies of pgate, the start-up kick and the bleeders
        [copies_of_pgate,
         fet("p", "nfeed", "pbias", "VDD", "VDD", 2, 1),
         fet("n", "pgate", "kickn", "kdrain", "VSS", 1, 0.5),
         fet("n", "kickn", "kgate", "VSS", "VSS", 0.42, 0.15),
         fet("p", "kickn", "kgate", "VDD", "VDD", 0.42, 0.15),
         fet("p", "pgate", "on", "VDD", "VDD", 1, 0.15),
         fet("p", "gate", "on", "VDD", "VDD", 2, 0.15),
         fet("p", "vfloor", "pgate", "VDD", "VDD", 2, 4),
         mos("n", ["left", "VSS", "right"], ["ngate"] * 2, "VSS", 2, 8, source="VSS")],
        # Loads and their copies, and the switches
        [mirror,
         fet("n", "nfeed", "on", "ngate", "VSS", 1, 0.15),
         fet("n", "pgate", "on", "pfeed", "VSS", 1, 0.15),
         fet("n", "kdrain", "on", "VSS", "VSS", 1, 0.15),
         mos("n", ["vfloor", "VSS", "split"], ["on_b"] * 2, "VSS", 1, 0.15, source="VSS"),
         fet("n", "drive", "on_b", "VSS", "VSS", 2, 0.15),
         mos("n", ["follow_well", "VSS", "follow_out"], ["preset_b"] * 2, "VSS", 0.42, 0.15, source="VSS"),
         fet("n", "follow_tail", "preset_b", "VSS", "VSS", 0.42, 0.15),
         fet("p", "follow_up", "preset", "VDD", "VDD", 0.42, 0.15)],
        # Fold mirror, limit sink, the kick's sense and the follower's mirrors, tail and switch
        [fold,
         fet("n", "lsink", "lsink", "VSS", "VSS", 4, 2, nf=4, lvt=True),
         mos("n", ["gate", "VSS", "split"], ["split"] * 2, "VSS", 4, 1, source="VSS"),
         fet("p", "kgate", "pgate", "VDD", "VDD", 4, 2),
         fet("p", "follow_src", "pgate", "VDD", "VDD", 8, 2, nf=6),
         fet("p", "follow_tail", "preset_b", "follow_src", "VDD", 4, 0.15),
         mos("p", ["follow_up", "VDD", "drive", "VDD", "drive", "VDD"], ["follow_up"] * 5, "VDD",
             8, 0.5, source="VDD"),
         mos("n", ["follow_up", "VSS", "follow_well"], ["follow_well"] * 2, "VSS", 4, 0.5, source="VSS"),
         mos("n", ["follow_out", "VSS", "drive", "VSS", "drive", "VSS"], ["follow_out"] * 5, "VSS",
             4, 0.5, source="VSS"),
         fet("n", "out", "on_b", "VSS", "VSS", 4, 0.15)],
        # Input pair in its guard ring, the output stage, the limit pair and the follower pair
        [input_pair,
         fet("n", "miller", "preset", "out", "VSS", 4, 0.15),
         output,
         sink,
         fet("n", "flmid", "flmid", "VSS", "VSS", 10, 0.5),
         fet("n", "vfloor", "vfloor", "flmid", "VSS", 10, 0.5),
         fet("n", "VDD", "vfloor", "drive", "VSS", 10, 0.5),
         limit_pair,
         resistors([("lsa", "ltail", 10.6), ("lsb", "ltail", 10.6)], 1.41),
         fet("p", "follow_well", "well", "follow_tail", "VDD", 20, 0.5),
         fet("p", "follow_out", "out", "follow_tail", "VDD", 20, 0.5)],
        # Miller capacitor, degeneration in ABBA and the nulling resistor
        [mim("drive", "miller", 83.5),
         degeneration,
         resistors([("miller", "out", 36)], 1.41)],
    ]
    ports = ["VDD", "VSS", "on", "on_b", "preset", "preset_b", "run", "run_b", "nbias", "pbias",
             "inp", "inn", "vlim", "out", "sense", "well"]
    return draw("pb_ota", rows, ports)


def pb_det():
    def chain_of(nets, count, length, prefix):
        return chain([nets[0]] + [None] * (count - 1) + [nets[1]], [length] * count, prefix)

    copies = []
    for index, (net, source) in enumerate([("b", "sb1"), ("b", "sb2"), ("fb", "sr"), ("nref", "sn"),
                                           ("b", "sb3"), ("b", "sb4")]):
        copies.append(fet("p", net, "pref", source, "VDD", 8, 1))
    degeneration = []
    for source in ("sb1", "sb2", "sr", "sn", "sb3", "sb4"):
        degeneration += chain_of(("VDD", source), 8, 61.74, source)
    narrow = (degeneration + chain_of(("snr", "VSS"), 4, 61.735, "snr")
              + chain_of(("snc", "VSS"), 4, 61.735, "snc")
              + chain(["hdr", None, None, None, "detect", None, None, None, "ftr"], [76.8] * 8, "load"))
    divider_k = chain(["a"] + [None] * 19 + ["t"] + [None] * 27 + ["c"], [61.76] * 20 + [60.91] * 28, "k")
    divider_r = chain(["b", None, None, None, "t2", None, None, None, "VSS"], [60.55] * 4 + [64.35] * 4, "r")

    def matched(kind, drain, gate, source, body, fingers, w, l):
        """Fingers of one device with a dummy at each end, shorted to the source."""
        cols = [source, source] + [drain if k % 2 else source for k in range(1, fingers + 1)] + [source]
        return mos(kind, cols, [source] + [gate] * fingers + [source], body, w, l)

    rows = [
        # Degenerated reference copies between dummies, and the power-down switches
        [dummy("p", "VDD", 8, 1), *copies, dummy("p", "VDD", 8, 1),
         fet("n", "fb", "nbias", "VSS", "VSS", 1, 1),
         fet("n", "pref", "nbias", "VSS", "VSS", 1, 1),
         fet("n", "VDD", "fb", "pref", "VSS", 4, 1),
         fet("p", "pref", "en", "VDD", "VDD", 0.42, 0.15),
         fet("n", "nref", "en_b", "VSS", "VSS", 0.42, 0.15),
         fet("p", "t", "en", "VDD", "VDD", 0.42, 0.15),
         fet("n", "t2", "en_b", "VSS", "VSS", 0.42, 0.15),
         fet("p", "hdr", "en_b", "VDD", "VDD", 2, 0.15),
         fet("n", "ftr", "en", "VSS", "VSS", 0.5, 0.15)],
        # The drops and the output pair, each in its own well or pocket, next to the dividers
        [dummy("n", "VSS", 4, 1),
         fet("n", "nref", "nref", "snr", "VSS", 4, 1),
         fet("n", "c", "nref", "snc", "VSS", 4, 1),
         dummy("n", "VSS", 4, 1),
         pocket(fet("n", "VDD", "VDD", "a", "a", 25, 0.25, nf=5), "VDD", "VSS"),
         matched("p", "c", "c", "a", "a", 4, 25, 0.35),
         matched("p", "detect", "t", "VDD", "VDD", 4, 25, 0.35),
         matched("p", "VSS", "VSS", "b", "b", 16, 25, 0.35),
         pocket(matched("n", "detect", "t2", "VSS", "pw", 12, 20, 1), "VDD", "VSS")],
        [welled(resistors(divider_k, 0.5), "VDD"), resistors(divider_r, 0.5)],
        [resistors(narrow, 0.35)],
    ]
    ports = ["VDD", "VSS", "en", "en_b", "nbias", "pw", "detect"]
    return draw("pb_det", rows, ports)


CELLS = {"pb_ota": pb_ota, "pb_det": pb_det, "pb_hold": pb_hold}


def main(folder, names):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        print(f"drawing {name}")
        lay = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(lay.cell)
        library.write_gds(Path(folder) / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
