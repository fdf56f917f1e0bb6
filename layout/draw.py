#!/usr/bin/env python3
"""Maydel drawn cells."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "label": (68, 5), "via": (68, 44), "m2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def um(value):
    return int(round(value * 1000))


class Cell:
    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = LAYOUT.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def cut(self, layer, x, y, size=0.17):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, x, y1, y2, layer="m1", width=0.23):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, y, x1, x2, layer="m1", width=0.26):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def via(self, x, y):
        """Via 1 with a vertical first-metal pad and a horizontal second-metal pad."""
        self.cut("via", x, y, 0.15)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def mcon_column(self, x, y1, y2):
        """Local-interconnect strip from y1 to y2 with contacts up to a first-metal strip."""
        count = max(1, int((y2 - y1 - 0.17) / 0.36 + 1e-6) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.cut("mcon", x, start + k * 0.36)
        half = max((count - 1) * 0.18 + 0.145, 0.185)  # 0.083 um2 at least
        self.box("m1", x - 0.115, (y1 + y2) / 2 - half, x + 0.115, (y1 + y2) / 2 + half)

    def label(self, net, x, y):
        self.cell.shapes(LAYOUT.layer(*LAYERS["label"])).insert(db.Text(net, um(x), um(y)))


def mos(c, x, y0, w, l, nets, up=1, p=False, lvt=False, pitch=0.40, far_gates=False):
    """Draw one diffusion with nets = [strip, gate, strip, ..., strip], first strip at x.

    y0 is the diffusion edge on the channel side; up = +1 puts the channel
    above the diffusion, -1 below. Gate contacts face the channel, or the other
    way with far_gates. Returns {net: [(x, y), ...]} with the centre of each
    terminal's first metal.
    """
    d = max(pitch, round((0.14 + l / 2) * 200) / 200)
    far = y0 - up * w
    side, edge, end = (-up, far, y0) if far_gates else (up, y0, far)
    yc = edge + side * (0.32 if p else 0.275)  # gate contacts 0.19 um from n, 0.235 um from p diffusion
    ylo, yhi = min(y0, far), max(y0, far)
    ym = (ylo + yhi) / 2
    xs = [round(x + i * d, 3) for i in range(len(nets))]
    c.box("diff", xs[0] - 0.145, ylo, xs[-1] + 0.145, yhi)
    pins = {}
    for i, (xi, net) in enumerate(zip(xs, nets)):
        if i % 2 == 0:
            count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
            for k in range(count):
                c.cut("licon", xi, ym + (k - (count - 1) / 2) * 0.34)
            half = max(count * 0.34 - 0.17 + 0.16, 0.33) / 2
            c.box("li", xi - 0.085, ym - half, xi + 0.085, ym + half)
            c.mcon_column(xi, ym - half, ym + half)
            pins.setdefault(net, []).append((xi, ym))
        else:
            c.box("poly", xi - l / 2, end - side * 0.13, xi + l / 2, yc)
            c.box("poly", xi - max(l / 2, 0.165), yc - 0.165, xi + max(l / 2, 0.165), yc + 0.165)
            c.cut("licon", xi, yc)
            c.box("li", xi - 0.085, yc - 0.165, xi + 0.085, yc + 0.165)
            c.cut("mcon", xi, yc)
            c.box("m1", xi - 0.115, yc - 0.145, xi + 0.115, yc + 0.145)
            pins.setdefault(net, []).append((xi, yc))
    gates = xs[1::2]
    c.box("npc", gates[0] - 0.2, yc - 0.185, gates[-1] + 0.2, yc + 0.185)
    c.box("psdm" if p else "nsdm", xs[0] - 0.4, ylo - 0.125, xs[-1] + 0.4, yhi + 0.125)  # abuts the next island
    if lvt:
        c.box("lvtn", xs[0] - 0.325, ylo - 0.18, xs[-1] + 0.325, yhi + 0.18)
    return pins


def row(c, y0, up, p, islands):
    """Islands (x, w, l, nets, *flags) on one row, flags "lvt" and "far" (gate
    contacts away from the channel); returns {net: [(x, y), ...]}."""
    pins = {}
    for x, w, l, nets, *flags in islands:
        found = mos(c, x, y0, w, l, nets, up=up, p=p, lvt="lvt" in flags, far_gates="far" in flags)
        for net, places in found.items():
            pins.setdefault(net, []).extend(places)
    return pins


def wire(c, pins, rails, tracks, levels, y_mid, pairs=()):
    """Join pins: rail nets straight to their rail's y, the others by first-metal
    stubs to their second-metal track at y = levels[index].

    A track given as (index, x1, x2) reaches at least from x1 to x2, so that a
    net and its mirror partner run equal lengths. A net given as
    {"below": i, "above": j} takes track i from the row under y_mid and track j
    from the row over it, joined where both rows have a pin in one column. In
    each pair (a, b) on tracks k and k + 1, a's stubs from below and b's from
    above run on to the partner's track, so that both nets have equal stubs."""
    for net, places in pins.items():
        if net in rails:
            for x, y in places:
                c.vline(x, y, rails[net])
            continue
        if net not in tracks:
            continue
        if isinstance(tracks[net], dict):
            for side, index in tracks[net].items():
                group = [(x, y) for x, y in places if (y < y_mid) == (side == "below")]
                run(c, net, group, levels[index], (), pairs)
            for x in {x for x, _ in places}:
                ys = [y for xp, y in places if xp == x]
                if min(ys) < y_mid < max(ys):
                    c.vline(x, min(ys), max(ys))
            continue
        index, *reach = tracks[net] if isinstance(tracks[net], tuple) else (tracks[net],)
        run(c, net, places, levels[index], reach, pairs)


def run(c, net, places, y, reach, pairs):
    """One second-metal track at y with a stub and via from each pin."""
    xs = sorted({x for x, _ in places} | set(reach))
    if len(xs) == 1:
        c.vline(xs[0], min(yp for _, yp in places), max(yp for _, yp in places))
        return
    lower, upper = [a for a, _ in pairs], [b for _, b in pairs]
    for x, yp in places:
        end = y
        if (net in lower and yp < y) or (net in upper and yp > y):
            end = y + (0.56 if yp < y else -0.56)  # on past the partner's track
        c.vline(x, yp, end)
        c.via(x, y)
    c.hline(y, xs[0] - 0.16, xs[-1] + 0.16, layer="m2")


def shields(c, indices, y_track, x1, x2, y_rail):
    """Second-metal VSS lines between track groups, tied down to the rail at both ends."""
    for index in indices:
        y = y_track + 0.4 * index
        c.hline(y, x1 - 0.16, x2 + 0.16, layer="m2")
        c.via(x1, y)
        c.via(x2, y)
    top = y_track + 0.4 * max(indices)
    c.vline(x1, y_rail, top)
    c.vline(x2, y_rail, top)


def rail(c, net, x1, x2, y, tap=None):
    """Horizontal first-metal rail of 0.48 um centred at y, over a substrate ("p") or well ("n") tap."""
    c.box("m1", x1, y - 0.24, x2, y + 0.24)
    if tap:
        c.box("tap", x1, y - 0.205, x2, y + 0.205)
        c.box("psdm" if tap == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        c.box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
        count = int((x2 - x1 - 0.41) / 0.34) + 1
        x0 = (x1 + x2) / 2 - (count - 1) * 0.17
        for k in range(count):
            c.cut("licon", x0 + k * 0.34, y)
        count = int((x2 - x1 - 0.41) / 0.36) + 1
        x0 = (x1 + x2) / 2 - (count - 1) * 0.18
        for k in range(count):
            c.cut("mcon", x0 + k * 0.36, y)
    c.label(net, (x1 + x2) / 2, y)


def resistor(c, x, y, length):
    """Vertical res_high_po, 1.41 um wide, body from y to y + length, with two
    0.19 x 2.0 um contact slots and first metal at each end. Implants and
    the rpm marker are drawn by the caller over the whole array."""
    c.box("poly", x - 0.705, y - 2.08, x + 0.705, y + length + 2.08)
    c.box("polyres", x - 0.705, y, x + 0.705, y + length)
    for y1, y2 in ((y - 2.0, y), (y + length, y + length + 2.0)):
        for dx in (-0.355, 0.355):
            c.box("licon", x + dx - 0.095, y1, x + dx + 0.095, y2)
    for t0, t1 in ((y - 2.08, y + 0.08), (y + length - 0.08, y + length + 2.08)):
        c.box("li", x - 0.705, t0, x + 0.705, t1)
        for dx in (-0.54, -0.18, 0.18, 0.54):
            for k in range(6):
                c.cut("mcon", x + dx, t0 + 0.18 + k * 0.36)
        c.box("m1", x - 0.655, t0 + 0.035, x + 0.655, t1 - 0.035)


def strip_resistor(c, x, y, length):
    """Vertical res_high_po, 0.35 um wide, body from y to y + length, with one
    0.19 x 2.0 um contact slot and first metal at each end. Implants and the
    rpm marker are drawn by the caller over the whole array."""
    c.box("poly", x - 0.175, y - 2.08, x + 0.175, y + length + 2.08)
    c.box("polyres", x - 0.175, y, x + 0.175, y + length)
    for y1, y2 in ((y - 2.0, y), (y + length, y + length + 2.0)):
        c.box("licon", x - 0.095, y1, x + 0.095, y2)
    for t0, t1 in ((y - 2.08, y + 0.08), (y + length - 0.08, y + length + 2.08)):
        c.box("li", x - 0.175, t0, x + 0.175, t1)
        for k in range(6):
            c.cut("mcon", x, t0 + 0.18 + k * 0.36)
        c.box("m1", x - 0.175, t0 + 0.035, x + 0.175, t1 - 0.035)


def implants(c, x1, y1, x2, y2):
    """rpm, psdm and npc over a poly resistor array whose poly spans the box."""
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        c.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def via2(c, x, y):
    """Via 2 with a second-metal pad that fits a track and a third-metal pad."""
    c.cut("via2", x, y, 0.2)
    c.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    c.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(c, x, y):
    """Via 3 with third- and fourth-metal pads."""
    c.cut("via3", x, y, 0.2)
    c.box("m3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    c.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def drop(c, x, ys):
    """Third-metal line at x through every y in ys, with a via 2 at each."""
    c.vline(x, min(ys) - 0.165, max(ys) + 0.165, layer="m3", width=0.3)
    for y in ys:
        via2(c, x, y)


def stack(c, x, y):
    """First metal up to third metal at one point."""
    c.via(x, y)
    via2(c, x, y)


def mim(c, x, y, side, tap=None):
    """cap_mim_m3_1 of side x side with its corner at (x, y): the bottom plate on
    third metal, the top plate on fourth metal over a via 3 array.

    With tap = "top" or "bottom", the top plate is reached instead by a 1 x 0.5 um
    fourth-metal pad over two vias at the middle of that edge. Magic counts
    fourth metal over the capm as wiring capacitance to the bottom plate, on
    top of the device's own: about 4% for a fully covered plate.
    """
    c.box("capm", x, y, x + side, y + side)
    c.box("m3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    if tap:
        edge, inward = (y, 1) if tap == "bottom" else (y + side, -1)
        c.box("m4", x + side / 2 - 0.5, edge, x + side / 2 + 0.5, edge + inward * 0.5)
        for dx in (-0.25, 0.25):
            c.cut("via3", x + side / 2 + dx, edge + inward * 0.27, 0.2)
        return
    c.box("m4", x, y, x + side, y + side)
    count = int((side - 0.68) / 1.0) + 1
    start = side / 2 - (count - 1) * 0.5
    for i in range(count):
        for j in range(count):
            c.cut("via3", x + start + i, y + start + j, 0.2)


def strings(c, x0, ya, length, y_rail):
    """A common-centroid pair of five-segment res_high_po strings, P and N,
    with a dummy segment at each end, bodies from ya to ya + length.

    Array columns 0..12 at 2 um hold D P N P N N D P N P P N D, so that both
    strings have their centroid at column 6. Five segments a side cannot share
    a centroid in ten neighbouring columns, hence the dummy in the middle.
    Each string runs from its lowest column up, linked alternately at the top
    and bottom pads: P links in first metal beyond the pads, N links in
    second metal over them. The dummies go to the VSS rail at y_rail.
    Returns the x of each string's columns, first to last, and the y of the
    bottom and top pads.
    """
    order = "DPNPNNDPNPPND"
    columns = {kind: [x0 + 2.0 * i for i, k in enumerate(order) if k == kind] for kind in "PN"}
    right = x0 + 2.0 * (len(order) - 1)
    yb, yt = ya - 1.0, ya + length + 1.0
    ylow, yhigh = ya - 2.35, ya + length + 2.35
    for i in range(len(order)):
        resistor(c, x0 + 2.0 * i, ya, length)
    implants(c, x0 - 0.705, ya - 2.08, right + 0.705, ya + length + 2.08)

    # end dummies to VSS down the sides
    for xd, xs in ((x0, x0 - 1.2), (right, right + 1.2)):
        c.vline(xs, y_rail, yhigh + 0.6, width=0.4)
        for y in (yb, yt):
            c.hline(y, min(xd, xs), max(xd, xs), width=0.4)

    # Tie the middle dummy over the top P links to the right side, and under
    # the array on second metal to the VSS rail, because P links cross it below
    # and N links above.
    xm = x0 + 2.0 * order.index("D", 1)
    c.vline(xm, yt, yhigh + 0.6, width=0.5)
    c.hline(yhigh + 0.6, xm - 0.25, right + 1.4, width=0.4)
    for dy in (-0.5, 0, 0.5):
        c.via(xm, yb + dy)
    c.vline(xm, y_rail, yb, layer="m2", width=0.26)
    c.via(xm, y_rail)

    # links between successive segments, top and bottom in turn
    for kind in "PN":
        chain = columns[kind]
        for k, (a, b) in enumerate(zip(chain, chain[1:])):
            y = yt if k % 2 == 0 else yb
            if kind == "P":
                ylink = yhigh if y == yt else ylow
                c.hline(ylink, a - 0.25, b + 0.25, width=0.3)
                for x in (a, b):
                    c.vline(x, min(y, ylink), max(y, ylink), width=0.5)
            else:
                c.hline(y, a - 0.3, b + 0.3, layer="m2", width=1.4)
                for x in (a, b):
                    for dy in (-0.5, 0, 0.5):
                        c.via(x, y + dy)
    return columns, yb, yt


def dac(name, wp, wn, length):
    """Two reference inverters under a common-centroid pair of strings."""
    c = Cell(name)

    # reference inverters: drvp, D, VREF, DB, drvn at x = 2.0 .. 4.0
    yn = 1.5 + wn
    yp = yn + 1.3
    pn = mos(c, 2.0, yn, wn, 0.15, ["drvp", "D", "VREFN", "DB", "drvn"], up=1, pitch=0.5)
    pp = mos(c, 2.0, yp, wp, 0.35, ["drvp", "D", "VREFP", "DB", "drvn"], up=-1, p=True, lvt=True, pitch=0.5)
    for net in ("drvp", "D", "DB", "drvn"):
        (x, y1), (_, y2) = pn[net][0], pp[net][0]
        c.vline(x, y1, y2)
        c.label(net, x, (y1 + y2) / 2)
    yrefp = yp + wp + 0.6
    yvdda = yrefp + 0.8
    rail(c, "VSS", -1.5, 2.0 * 12 + 1.5, 0, tap="p")
    rail(c, "VREFN", 1.6, 4.4, 0.9)
    c.vline(3.0, 0.9, pn["VREFN"][0][1])
    rail(c, "VREFP", 1.6, 4.4, yrefp)
    c.vline(3.0, pp["VREFP"][0][1], yrefp)
    rail(c, "VDDA", 1.6, 4.4, yvdda, tap="n")
    c.box("nwell", 1.4, yp - 0.18, 4.6, yvdda + 0.385)

    # resistor array
    columns, yb, yt = strings(c, 0.0, yvdda + 3.0, length, 0)

    # drivers to the first segments, on second metal
    for net, kind in (("drvp", "P"), ("drvn", "N")):
        x = columns[kind][0]
        c.via(x, pp[net][0][1])
        c.vline(x, pp[net][0][1], yb, layer="m2", width=0.26)
        c.via(x, yb)
    c.label("OUTP" if name == "dac" else "SUMP", columns["P"][-1], yt)
    c.label("OUTN" if name == "dac" else "SUMN", columns["N"][-1], yt)
    return c


def comparator():
    """Clock buffer at the left, the StrongARM latch mirrored about x = 0 with its
    input pair common-centroid (fingers A A B B B B A A between dummies, gate
    contacts below), the output buffers and SR latch halves outside it, and the
    tail switch at the right. Inverter-like pairs share columns between the rows."""
    c = Cell("comparator")
    yn = 4.6
    ytr = yn + 0.9  # track 0
    yp = ytr + 0.4 * 14 + 1.0
    array = ["tail", "INP", "xa", "INP", "tail", "INN", "xb", "INN", "tail",
             "INN", "xb", "INN", "tail", "INP", "xa", "INP", "tail"]
    dummy = ["VSS", "VSS", "VSS"]
    pins = row(c, yn, 1, False, [
        (-14.4, 0.6, 0.15, ["clkb", "CLK", "VSS"]),                 # XC1N
        (-12.8, 1, 0.15, ["clki", "clkb", "VSS"]),                  # XC2N
        (-11.2, 1, 0.15, ["VSS", "setp", "sp", "OUTN", "OUTP"]),    # XS1NA, XS1NB
        (-8.8, 0.5, 0.15, ["setp", "lnb", "VSS", "ln", "lnb"]),     # XB2PN, XB1NN
        (-6.4, 2, 0.15, ["ln", "lp", "xa"]),                        # XM3
        (-4.8, 2, 0.3, dummy),
        (-3.2, 2, 0.3, array, "far"),                               # XM1, XM2, gates below
        (4.0, 2, 0.3, dummy),
        (5.6, 2, 0.15, ["xb", "ln", "lp"]),                         # XM4
        (7.2, 0.5, 0.15, ["lpb", "lp", "VSS", "lpb", "setn"]),      # XB1PN, XB2NN
        (9.6, 1, 0.15, ["OUTN", "OUTP", "sn", "setn", "VSS"]),      # XS2NB, XS2NA
        (12.4, 2, 0.15, ["VSS", "clki", "tail"]),                   # XMT
    ])
    top = row(c, yp, -1, True, [
        (-14.4, 0.7, 0.35, ["clkb", "CLK", "VDDD"], "lvt"),        # XC1P
        (-12.8, 2, 0.15, ["clki", "clkb", "VDDD"]),                 # XC2P
        (-11.2, 1, 0.15, ["VDDD", "setp", "OUTP", "OUTN", "VDDD"]), # XS1PA, XS1PB
        (-8.8, 1, 0.15, ["setp", "lnb", "VDDD", "ln", "lnb"]),      # XB2PP, XB1NP
        (-6.4, 2, 0.15, ["ln", "lp", "VDDD"]),                      # XM5
        (-4.8, 1, 0.15, ["ln", "clki", "VDDD", "clki", "xa"]),      # XM7, XM9
        (3.2, 1, 0.15, ["xb", "clki", "VDDD", "clki", "lp"]),       # XM10, XM8
        (5.6, 2, 0.15, ["VDDD", "ln", "lp"]),                       # XM6
        (7.2, 1, 0.15, ["lpb", "lp", "VDDD", "lpb", "setn"]),       # XB1PP, XB2NP
        (9.6, 1, 0.15, ["VDDD", "OUTP", "OUTN", "setn", "VDDD"]),   # XS2PB, XS2PA
    ])
    for net, places in top.items():
        pins.setdefault(net, []).extend(places)
    yvdd = yp + 2.8
    rail(c, "VSS", -15.6, 14.1, 0, tap="p")
    rail(c, "VDDD", -15.0, 11.8, yvdd, tap="n")
    c.box("nwell", -15.2, yp - 0.18, 12.0, yvdd + 0.385)
    # Mirror partners take neighbouring tracks with equal reaches, between VSS shields.
    tracks = {"tail": (0, -13.2, 13.2), "xa": 2, "xb": (3, -2.4), "ln": 5, "lp": 6,
              "lnb": 8, "lpb": 8, "clkb": 8, "setp": 9, "setn": 9, "OUTP": 11, "OUTN": 12, "clki": 14, "CLK": 0}
    inputs = {net: pins.pop(net) for net in ("INP", "INN")}
    levels = [ytr + 0.4 * i for i in range(15)]
    wire(c, pins, {"VSS": 0, "VDDD": yvdd}, tracks, levels, ytr, pairs=[("xa", "xb"), ("ln", "lp"), ("OUTP", "OUTN")])
    shields(c, [1, 4, 7, 10, 13], ytr, -15.3, 13.7, 0)
    # Input gates face away from the drains. Both inputs take second-metal lines
    # across the pair between VSS lines, each reached by four equal drops. The
    # inner INN drops are flanked by INP's, the outer INP drops by open field, so
    # INN's line runs on, to give both inputs the same capacitance.
    yg = inputs["INN"][0][1]
    for k, (net, reach) in enumerate((("INP", 2.96), ("INN", 3.4))):
        y = yg - 0.75 - 0.4 * k
        c.hline(y, -reach, reach, layer="m2")
        for x, _ in inputs[net]:
            c.vline(x, yg - 1.31, yg)
            c.via(x, y)
        c.label(net, inputs[net][0][0], yg - 0.4)
    for y in (yg - 0.35, yg - 1.55):
        c.hline(y, -4.16, 4.16, layer="m2")
        c.via(-4.0, y)
        c.via(4.0, y)
    # Run XMT's source strip up to the p gate row in first metal, and past its
    # gate contact in local interconnect. It then stands between clki and setn
    # as clkb does between clki and setp, so that clki couples to both alike.
    c.vline(12.4, yn, yp - 0.32)
    c.box("li", 12.315, yn - 0.5, 12.485, yn + 0.6)
    for net, x in (("OUTP", -9.6), ("OUTN", 9.6), ("clki", 12.8), ("setp", -8.8), ("setn", 8.8)):
        c.label(net, x, yn + 0.5)
    c.label("CLK", -14.0, (yn + yp) / 2)
    return c


def local(c, pins, net, x_out, x_in):
    """An inverter-like output: one first-metal line from the n to the p drain at
    x_out, and a jog along each gate-contact row to the next stage's gates at x_in."""
    ys = [y for x, y in pins[net] if x == x_out]
    c.vline(x_out, min(ys), max(ys))
    for x, y in pins[net]:
        if x == x_in:
            c.hline(y, min(x, x_out), max(x, x_out), width=0.23)
    pins[net] = [(x, y) for x, y in pins[net] if x != x_in]


def retimer():
    """Clock chain in the middle, the QB path (D, m1, s1, QB, DOUT) flowing out
    to the left and the Q path (DB, m2, s2, Q, doutn) mirrored to the right.
    Each stage's output joins the next gate by a jog at the gate-contact rows;
    only the clock phases take second-metal tracks. In the C2MOS stacks the n
    and p clock gates share a column, so each phase has a track for each row."""
    c = Cell("retimer")
    yn = 2.2
    yp = yn + 2.0
    pins = row(c, yn, 1, False, [
        (-10.89, 1, 0.15, ["DOUT", "QB", "VSS"]),                   # XON
        (-9.29, 1, 0.15, ["QB", "s1", "VSS"]),                      # XQBN
        (-7.69, 0.5, 0.15, ["s1", "ck1", "ns1", "m1", "VSS"]),      # XS1NC, XS1ND
        (-5.29, 0.42, 0.15, ["m1", "ck2", "nm1", "D", "VSS"]),      # XM1NC, XM1ND
        (-2.89, 0.6, 0.3, ["VSS", "CLK", "c1"]),                    # XC1N
        (-1.29, 0.42, 0.5, ["VSS", "c1", "c2"]),                     # XC2N
        (0.49, 0.8, 0.25, ["VSS", "c2", "ck1"]),                    # XC3N
        (2.09, 1, 0.15, ["VSS", "ck1", "ck2"]),                     # XC4N
        (3.69, 0.42, 0.15, ["VSS", "DB", "nm2", "ck2", "m2"]),      # XM2ND, XM2NC
        (6.09, 0.5, 0.15, ["VSS", "m2", "ns2", "ck1", "s2"]),       # XS2ND, XS2NC
        (8.49, 1, 0.15, ["VSS", "s2", "Q"]),                        # XQN
        (10.09, 1, 0.15, ["VSS", "Q", "doutn"]),                    # XDN
    ])
    top = row(c, yp, -1, True, [
        (-10.89, 2, 0.15, ["DOUT", "QB", "VDDD"]),                  # XOP
        (-9.29, 2, 0.15, ["QB", "s1", "VDDD"]),                     # XQBP
        (-7.69, 1.5, 0.15, ["s1", "ck2", "ps1", "m1", "VDDD"]),     # XS1PC, XS1PD
        (-5.29, 0.84, 0.15, ["m1", "ck1", "pm1", "D", "VDDD"]),     # XM1PC, XM1PD
        (-2.89, 0.7, 0.52, ["VDDD", "CLK", "c1"], "lvt"),          # XC1P
        (-1.29, 0.84, 0.21, ["VDDD", "c1", "c2"]),                   # XC2P
        (0.49, 1.6, 0.25, ["VDDD", "c2", "ck1"]),                   # XC3P
        (2.09, 2, 0.15, ["VDDD", "ck1", "ck2"]),                    # XC4P
        (3.69, 0.84, 0.15, ["VDDD", "DB", "pm2", "ck1", "m2"]),     # XM2PD, XM2PC
        (6.09, 1.5, 0.15, ["VDDD", "m2", "ps2", "ck2", "s2"]),      # XS2PD, XS2PC
        (8.49, 2, 0.15, ["VDDD", "s2", "Q"]),                       # XQP
        (10.09, 2, 0.15, ["VDDD", "Q", "doutn"]),                   # XDP
    ])
    for net, places in top.items():
        pins.setdefault(net, []).extend(places)
    # Join the implants across the gap after the short delay stage XC2
    c.box("nsdm", -0.2, yn - 0.545, 0.2, yn + 0.125)
    c.box("psdm", -0.2, yp - 0.125, 0.2, yp + 0.965)
    yvdd = yp + 3.0
    rail(c, "VSS", -11.5, 11.5, 0, tap="p")
    rail(c, "VDDD", -11.5, 11.5, yvdd, tap="n")
    c.box("nwell", -11.7, yp - 0.18, 11.7, yvdd + 0.385)
    for net, x_out, x_in in (("c1", -2.09, -0.89), ("c2", -0.49, 0.89), ("ck1", 1.29, 2.49),
                             ("m1", -5.29, -6.49), ("s1", -7.69, -8.89), ("QB", -9.29, -10.49),
                             ("m2", 5.29, 6.49), ("s2", 7.69, 8.89), ("Q", 9.29, 10.49)):
        local(c, pins, net, x_out, x_in)
    # Clock tracks along the gate contacts and outside the rows, so that the two
    # phases, which swing in opposite ways, run apart: ck1 along the n gate
    # contacts and over the p row, ck2 under the n row and along the p contacts.
    levels = [yn + 0.275, yn - 1.45, yp - 0.32, yp + 2.45]
    tracks = {"ck1": {"below": 0, "above": 3}, "ck2": {"below": 1, "above": 2},
              "c1": 0, "c2": 0, "m1": 0, "m2": 0, "s1": 0, "s2": 0, "QB": 0, "Q": 0, "D": 0, "DB": 0, "DOUT": 0, "doutn": 0, "CLK": 0}
    ymid = (yn + yp) / 2
    wire(c, pins, {"VSS": 0, "VDDD": yvdd}, tracks, levels, ymid)
    for net, x in (("DOUT", -10.89), ("QB", -9.29), ("D", -4.09), ("CLK", -2.49), ("DB", 4.09), ("Q", 9.29)):
        c.label(net, x, ymid)
    return c


def bias():
    """NMOS pair XMN0 and XMN1 sharing a source, PMOS fingers mirrored about
    XMP0 in the order XMP1 XMP2 | XMP0 | XMP2 XMP1, each row between dummy
    islands. Every finger has one contact strip on either side before its
    diffusion ends, so all see the same stress. Islands sit 0.8 um apart,
    where their implants abut."""
    c = Cell("bias")
    yn = 5.5
    ytr = yn + 0.9
    yp = ytr + 0.6 * 3 + 1.0
    pins = row(c, yn, 1, False, [
        (-5.36, 4, 2, ["VSS", "VSS", "VSS"]),
        (-2.28, 4, 2, ["IBIAS", "IBIAS", "VSS", "IBIAS", "pref"]),  # XMN0, XMN1
        (3.08, 4, 2, ["VSS", "VSS", "VSS"]),
    ])
    top = row(c, yp, -1, True, [
        (-9.58, 4, 2, ["VDDA", "VDDA", "VDDA"]),
        (-6.5, 4, 2, ["IB1", "pref", "VDDA", "pref", "IB2"]),       # XMP1, XMP2
        (-1.14, 4, 2, ["pref", "pref", "VDDA"]),                    # XMP0
        (1.94, 4, 2, ["IB2", "pref", "VDDA", "pref", "IB1"]),       # XMP2, XMP1
        (7.3, 4, 2, ["VDDA", "VDDA", "VDDA"]),
    ])
    for net, places in top.items():
        pins.setdefault(net, []).extend(places)

    # Draw one lvtn over the whole row, since per-island markers would sit closer than their spacing rule
    c.box("lvtn", -9.905, yp - 0.18, 9.905, yp + 4.18)
    yvdda = yp + 4.8
    rail(c, "VSS", -10.0, 10.0, 0, tap="p")
    rail(c, "VDDA", -10.0, 10.0, yvdda, tap="n")
    c.box("nwell", -10.2, yp - 0.18, 10.2, yvdda + 0.385)

    # Tracks at 0.6 um, so that via pads of two rows may share a column
    levels = [ytr + 0.6 * i for i in range(4)]
    wire(c, pins, {"VSS": 0, "VDDA": yvdda}, {"IBIAS": 0, "pref": 1, "IB1": 2, "IB2": 3}, levels, ytr)
    ym = yn - 2
    for net, x, y in (("IBIAS", -2.28, ym), ("pref", 2.28, ym), ("IB1", -6.5, yp + 2), ("IB2", -1.94, yp + 2)):
        c.label(net, x, y)
    return c


def weave(strips, gates):
    """Net list [strip, gate, strip, ..., strip] for mos()."""
    return [net for pair in zip(strips, gates) for net in pair] + strips[-1:]


def ota():
    """The n row over VSS and the p row under VDDA face a channel of second-metal
    tracks, the n row's below the p row's, which third-metal drops join. The
    Miller capacitors and nulling resistors sit above, mirrored about x = 0, and
    the common-mode sense strings, their bypass capacitors and the CMFB
    degeneration resistor below. The input pair is common-centroid between
    dummies with its gates below, the other pairs alternate drains along one
    diffusion, and the CMFB pair is four islands A B B A."""
    c = Cell("ota")
    yn = 12.6
    yp = yn + 9.0
    yvdd = yp + 10.8

    # n row: CMFB pair, its tails, bias diode, tail, input pair, output sinks
    dummy = ["VSS", "VSS", "VSS"]
    pair = ["tail", "INP", "d1", "INP", "tail", "INN", "d2", "INN", "tail",
            "INN", "d2", "INN", "tail", "INP", "d1", "INP", "tail"]
    sinks = ["VSS" if j % 2 else ("OUTP" if j % 4 == 0 else "OUTN") for j in range(11)]
    pins = row(c, yn, 1, False, [
        (-21.0, 5, 0.5, ["cmc", "cms", "sc1"], "lvt"),             # XMC1
        (-19.4, 5, 0.5, ["sc2", "VCM", "cmd"], "lvt"),             # XMC2
        (-17.8, 5, 0.5, ["cmd", "VCM", "sc2"], "lvt"),             # XMC2
        (-16.2, 5, 0.5, ["sc1", "cms", "cmc"], "lvt"),             # XMC1
        (-14.2, 7.5, 1, ["sc1", "IBN", "VSS", "IBN", "sc2"]),       # XMTC1, XMTC2
        (-10.84, 5, 1, ["IBN", "IBN", "VSS"]),                      # XMB
        (-8.76, 10, 1, weave(["VSS", "tail"] * 2 + ["VSS"], ["IBN"] * 4)),  # XMT
        (-2.44, 10, 0.5, dummy, "lvt"),
        (-0.84, 10, 0.5, pair, "lvt", "far"),                       # XM1, XM2
        (6.36, 10, 0.5, dummy, "lvt"),
        (8.36, 11, 1, weave(sinks, ["IBN"] * 10)),                  # XMN1, XMN2
    ])
    # join the lvtn of neighbouring islands
    c.box("lvtn", -21.325, yn - 5.18, -15.075, yn + 0.18)
    c.box("lvtn", -2.765, yn - 10.18, 7.485, yn + 0.18)

    # p row: CMFB loads, first-stage loads, output sources
    loads = ["VDDA" if j % 2 else ("d1" if j % 4 == 0 else "d2") for j in range(9)]
    sources = ["VDDA" if j % 2 else ("OUTP" if j % 4 == 0 else "OUTN") for j in range(25)]
    gates = ["d1" if sources[k if k % 2 == 0 else k + 1] == "OUTP" else "d2" for k in range(24)]
    top = row(c, yp, -1, True, [
        (-23.84, 7.5, 1, ["cmc", "cmc", "VDDA", "cmd", "cmd", "cmd", "VDDA", "cmc", "cmc"], "lvt"),  # XMD1, XMD2
        (-17.92, 10, 1, weave(loads, ["cmc"] * 8), "lvt"),         # XML1, XML2
        (-6.88, 10, 1, weave(sources, gates), "lvt"),              # XMP1, XMP2
    ])
    c.box("lvtn", -24.165, yp - 0.18, 24.165, yp + 10.18)
    rail(c, "VSS", -22.0, 22.0, 0, tap="p")
    rail(c, "VDDA", -24.4, 24.4, yvdd, tap="n")
    c.box("nwell", -24.6, yp - 0.18, 24.6, yvdd + 0.385)

    # input gates below the pair on two lines between VSS lines, as in the comparator
    inputs = {net: pins.pop(net) for net in ("INP", "INN")}
    middle = 2.36
    yg = inputs["INN"][0][1]
    for k, (net, half) in enumerate((("INP", 2.96), ("INN", 3.4))):
        y = yg - 0.75 - 0.4 * k
        c.hline(y, middle - half, middle + half, layer="m2")
        for x, _ in inputs[net]:
            c.vline(x, yg - 1.31, yg)
            c.via(x, y)
        c.label(net, inputs[net][0][0], yg - 0.4)
    for y in (yg - 0.35, yg - 1.55):
        c.hline(y, -1.8, 6.52, layer="m2")
        c.via(-1.64, y)
        c.via(6.36, y)

    # Second-metal tracks, the n row's under the p row's, joined by third-metal drops
    drops = {"OUTP": -31.2, "OUTN": 31.2, "d1": -2.0, "d2": 2.0, "cmc": -14.6, "cmd": -19.8,
             "cms": -4.0, "sc1": -17.4, "sc2": -16.6}
    reach = {"OUTP": (-31.2, 31.2), "OUTN": (-31.2, 31.2), "d1": (-2.0, 4.76), "d2": (-2.0, 4.76),
             "cms": (-4.0,), "cmd": (-19.8,), "cmc": (-14.6,)}
    lower = ["VCM", "cms", "sc1", "sc2", "cmd", "cmc", "IBN", "tail", "d1", "d2", "OUTP", "OUTN"]
    upper = ["OUTP", "OUTN", "d1", "d2", "cmc", "cmd"]
    ylow = {net: yn + 0.9 + 0.42 * i for i, net in enumerate(lower)}
    yhigh = {net: yp - 0.9 - 0.42 * j for j, net in enumerate(upper)}
    for nets, heights, found, rails in ((lower, ylow, pins, {"VSS": 0}), (upper, yhigh, top, {"VDDA": yvdd})):
        tracks = {net: (i, *reach.get(net, ())) for i, net in enumerate(nets)}
        wire(c, found, rails, tracks, list(heights.values()), yn)
    for net in ("cmc", "cmd"):
        drop(c, drops[net], [ylow[net], yhigh[net]])

    # Miller capacitors and nulling resistors, mirrored
    ycap = yvdd + 2.1
    side = 25.35
    inner = 4.0
    yr = ycap + 2.3
    for sign, out, drain in ((-1, "OUTP", "d1"), (1, "OUTN", "d2")):
        mim(c, min(sign * inner, sign * (inner + side)), ycap, side, tap="bottom")
        xr = drops[drain]
        resistor(c, xr, yr, 3.14)
        stack(c, xr, yr - 1.4)
        drop(c, xr, [ylow[drain], yhigh[drain], yr - 1.4])
        stack(c, xr, yr + 4.54)
        c.box("m3", xr, yr + 4.54 - 0.165, sign * (inner - 0.14), yr + 4.54 + 0.165)
        xo = drops[out]
        c.box("m4", sign * (inner + side / 2), ycap, xo + sign * 0.165, ycap + 0.5)
        via3(c, xo, ycap + 0.25)
        drop(c, xo, [ylow[out], yhigh[out]])
        c.vline(xo, yhigh[out], ycap + 0.25, layer="m3", width=0.3)
    implants(c, -2.705, yr - 2.08, 2.705, yr + 5.22)

    # Common-mode sense strings below, seven segments a side, with cms in the middle
    segment = 28.57
    ys = -3.58 - segment
    ybottom, ytop = ys - 1.4, ys + segment + 1.4
    for sign, sense in ((-1, "SENSEP"), (1, "SENSEN")):
        xs = [sign * (6.5 + k) for k in range(7)]
        for x in xs:
            strip_resistor(c, x, ys, segment)
        for k in range(6):
            c.hline(ybottom if k % 2 == 0 else ytop, xs[k], xs[k + 1], width=0.35)
        stack(c, xs[0], ytop)
        c.box("m3", xs[0], -2.6, sign * 5.5, ytop + 0.165)
        stack(c, xs[6], ybottom)
        via3(c, xs[6], ybottom)
        c.box("m3", xs[6] - 0.25, ybottom - 0.25, xs[6] + 0.25, ybottom + 0.25)
        xc = sign * 3.0
        c.box("m4", xc - 0.25, ybottom - 0.25, xc + 0.25, -2.5)
        c.box("m4", xc, ybottom - 0.25, xs[6] + sign * 0.25, ybottom + 0.25)
        mim(c, min(sign * 0.8, sign * 5.65), -7.35, 4.85)
        c.label(sense, xs[6], ybottom)
    c.box("m3", -0.8, -7.35, 0.8, -2.5)
    drop(c, drops["cms"], [ylow["cms"]])
    c.vline(drops["cms"], -2.5, ylow["cms"], layer="m3", width=0.3)

    # CMFB degeneration between the tails
    yd = ys - 0.62
    resistor(c, -17.0, yd, 29.19)
    for net, y in (("sc1", -2.2), ("sc2", yd - 1.4)):
        stack(c, drops[net], y)
        drop(c, drops[net], [ylow[net], y])
    implants(c, -17.705, yd - 2.08, 12.675, -1.5)

    # labels on first metal
    for net, places in (("OUTP", pins["OUTP"]), ("OUTN", pins["OUTN"]), ("d1", pins["d1"]),
                        ("d2", pins["d2"]), ("IBN", pins["IBN"]), ("VCM", pins["VCM"])):
        c.label(net, *places[0])
    return c

# Trim units along the bank's unit row, left to right, each named by the node of
# its bit: each side's two- and four-unit bits are mirrored about the middle, and
# the one-unit bits meet at it.
UNITS = [("P", "u2p"), ("N", "u2n"), ("P", "u1p"), ("N", "u2n"), ("P", "u2p"), ("N", "u1n"), ("P", "u0p"),
         ("N", "u0n"), ("N", "u1n"), ("P", "u2p"), ("N", "u2n"), ("P", "u1p"), ("N", "u2n"), ("P", "u2p")]
# Third-metal tracks that join each bit's units, from the lowest up
NODES = {"u0p": 0, "u0n": 1, "u1p": 2, "u1n": 3, "u2p": 4, "u2n": 5}
# Switch channel under the bank, each trim bit beside its inverse. VGN and VGP
# keep 0.5 um from their neighbours, where via 2 pads meet a passing track.
TRACKS = {"TRIM2": 0.6, "trim2b": 1.0, "TRIM1": 1.4, "trim1b": 1.8, "TRIM0": 2.2, "trim0b": 2.6,
          "VGN": 3.0, "VGP": 3.5}


def piece_side(unit):
    """Side of the fixed pieces, two a side, which hold 0.755 / 0.07 units at typical.

    The kit's MIM is ca (w + dw) (l + dw), with dw = 0.15 um at typical and
    0.15 +- 0.095 um at the cap corners. A small piece follows dw further than
    its share of the area, so the fixed part is drawn as two large pieces, which
    keep the corner's edge term near that of a single plate. Rounded to 0.01 um.
    """
    return round((0.755 / 0.07 / 2) ** 0.5 * (unit + 0.15) - 0.15, 2)


def mirrored(c, x, y, w, nets, step, lvt=False):
    """mos() with its first strip at x and the others to the right (step = 1)
    or mirrored to the left (step = -1), on a row with the channel below."""
    first = x if step > 0 else x - 0.4 * (len(nets) - 1)
    return mos(c, first, y, w, 0.15, nets if step > 0 else nets[::-1], up=-1, lvt=lvt)


def feed(c, pads_p, pads_n, yb, x_a, x_b):
    """VGP and VGN from the strings' bottom pads to the switch channel, on third metal under the strings.

    x_a, where VGP comes down, must lie nearer the strings than x_b, because
    VGN rises to its track from under VGP's line and must stay clear of it.
    """
    for x in pads_p:
        stack(c, x, yb + 0.5)
    for x in pads_n:
        stack(c, x, yb - 0.5)
    for pads, x, y, track in ((pads_p, x_a, yb + 0.5, TRACKS["VGP"]), (pads_n, x_b, yb - 0.5, TRACKS["VGN"])):
        c.hline(y, pads[0] - 0.165, x + 0.165, layer="m3", width=0.3)
        if track != y:
            c.vline(x, track, y, layer="m3", width=0.33)
        via2(c, x, track)


def bank(c, x0, unit, width, reach):
    """Both sides' trim banks in one MIM array, with the switches under it and
    the inverters of the trim bits at the left end of the switch row.

    Rows from the bottom: dummies, the units in the order of UNITS, the fixed
    row, dummies, with a dummy column at each end. The fixed row holds the four
    pieces P N N P, each centred over two unit columns, and two rows of
    unit-sized dummies beside them. Bottom plates reach the OUTN or OUTP line
    (second metal) in the gap to their right, and those lines rise to two
    buses over the array, under the pieces where these span a gap. P pieces
    reach the VGP track (fourth metal) under the fixed row, N pieces the VGN
    track over it, and each unit's top plate runs down its gap, past the
    dummies, to the third-metal track of its bit. Each bit has one switch and
    one tie-off a side, all under the middle of the array with side P mirrored
    to the left of side N. Bit k's switch is one finger, 2**k times width wide,
    so the switch row is four times width tall. The dummies are tied on fourth
    metal along the top and the ends, and on third metal along the bottom and
    beside the pieces. reach gives the x where VGP and VGN come in from the
    strings. Returns the right edge.
    """
    piece = piece_side(unit)
    pitch_x, pitch_y = unit + 4.0, unit + 2.0
    y_switch = 3.8
    levels = {node: y_switch + 4 * width + 1.0 + 0.8 * index for index, node in enumerate(NODES)}
    y0 = max(levels.values()) + 1.8  # keeps capm.11's 1.34 um from the dummies to the highest track
    xc = x0 + 7 * pitch_x + unit + 2.0

    def X(j):
        return x0 + (j + 1) * pitch_x

    def Y(r):
        return y0 + r * pitch_y

    def middle(r):
        return Y(r) + unit / 2

    def bottom(side, x, right, y):
        if side == "P":
            c.box("m3", x, y - 0.3, right + 1.765, y + 0.3)
            via2(c, right + 1.6, y)
        else:
            c.box("m3", x, y - 0.3, right + 0.865, y + 0.3)
            via2(c, right + 0.7, y)

    def dummy(j, y):
        right = X(j) + unit
        mim(c, X(j), y, unit)
        c.box("m3", right, y + unit / 2 - 0.3, right + 0.69, y + unit / 2 + 0.3)
        c.box("m4", right - 0.5, y + unit / 2 - 0.3, right + 0.665, y + unit / 2 + 0.3)
        via3(c, right + 0.5, y + unit / 2)

    # size the fixed row for a piece or two rows of dummies
    y_fixed = Y(2)
    height = max(piece, unit + pitch_y)
    y_top = y_fixed + height + pitch_y - unit
    fillers = (y_fixed, y_fixed + height - unit)
    tracks = {"P": y_fixed - 1.0, "N": y_top - 1.0}
    stubs = {"P": [], "N": []}
    x_vgp, x_vgn = X(0) - 2.0, X(13) + unit + 3.35
    y_outn = y_top + unit + 1.9
    y_outp = y_outn + 1.0

    # draw the dummy ring and the dummies beside the pieces, each tied to itself
    for j in range(-1, 15):
        if j in (-1, 14):
            rows = (Y(0), Y(1)) + fillers + (y_top,)
        elif j in (0, 1, 2, 11, 12, 13):
            rows = (Y(0),) + fillers + (y_top,)
        else:
            rows = (Y(0), y_top)
        for y in rows:
            dummy(j, y)

    # place the fixed pieces, P N N P, each over two unit columns
    for j, side in ((3, "P"), (5, "N"), (7, "N"), (9, "P")):
        right = X(j + 1) + unit
        x, low = X(j) + (pitch_x + unit - piece) / 2, y_fixed + (height - piece) / 2
        xm = x + piece / 2
        track = tracks[side]
        mim(c, x, low, piece, tap="bottom" if side == "P" else "top")
        bottom(side, x + piece, right, low + piece / 2)
        edge = low if side == "P" else low + piece
        c.vline(xm, min(edge, track), max(edge, track), layer="m4", width=0.4)
        stubs[side].append(xm)

    # place the units and take each down to its bit's track
    ends = {node: [] for node in NODES}
    for j, (side, node) in enumerate(UNITS):
        right, xm, xd = X(j) + unit, X(j) + unit / 2, X(j) + unit + 2.6
        mim(c, X(j), Y(1), unit, tap="bottom")
        bottom(side, right, right, middle(1))
        c.vline(xm, Y(1) - 1.2, Y(1), layer="m4", width=0.4)
        c.hline(Y(1) - 1.0, xm - 0.2, right + 2.8, layer="m4", width=0.4)
        c.vline(xd, levels[node], Y(1) - 0.8, layer="m4", width=0.4)
        via3(c, xd, levels[node])
        ends[node].append(xd)

    # place each bit's switch and tie-off under the middle, side P to the left
    pins = {}
    for side, step in (("P", -1), ("N", 1)):
        for bit in range(3):
            node = f"u{bit}{side.lower()}"
            xs = xc + step * (0.75 + 2.9 * bit)
            xd, xt = xs + step * 0.8, xs + step * 1.4
            w = width * 2 ** bit
            found = mirrored(c, xs, y_switch, w, ["VG" + side, f"TRIM{bit}", node], step, lvt=True)
            tie = mirrored(c, xt, y_switch, 0.42, [node, f"trim{bit}b", "VSS"], step)
            c.hline(tie[node][0][1], min(xd, xt) - 0.115, max(xd, xt) + 0.115)
            for net in ("VG" + side, f"TRIM{bit}"):
                pins.setdefault(net, []).extend(found[net])
            for net in (f"trim{bit}b", "VSS"):
                pins.setdefault(net, []).extend(tie[net])

            # raise the drain to its track on second metal
            top = y_switch + w - 0.3
            c.via(xd, top)
            c.vline(xd, top, levels[node], layer="m2", width=0.3)
            via2(c, xd, levels[node])
            ends[node].append(xd)
            c.label(node, xd, top)

    # Tie the substrate in a column between the two sides and down to the rail,
    # because the widest switches reach further than LU.2's 15 um from the rail.
    top = y_switch + 4 * width
    c.box("tap", xc - 0.205, y_switch, xc + 0.205, top)
    c.box("psdm", xc - 0.35, y_switch - 0.125, xc + 0.35, top + 0.125)
    c.box("li", xc - 0.085, y_switch, xc + 0.085, top)
    count = int((top - y_switch - 0.33) / 0.34) + 1
    for k in range(count):
        c.cut("licon", xc, (y_switch + top) / 2 + (k - (count - 1) / 2) * 0.34)
    c.mcon_column(xc, y_switch + 0.1, top - 0.1)
    c.vline(xc, 0, y_switch + 0.5)

    # join each bit's units and switch on third metal
    for node, places in ends.items():
        c.hline(levels[node], min(places) - 0.19, max(places) + 0.19, layer="m3", width=0.32)

    # draw the inverters of the trim bits, p row over n row, and their VDDA rail
    yp = y_switch + 1.4
    y_vdda = yp + 1.64
    for k in range(3):
        x = X(0) - 1.0 + 1.6 * k
        for found in (mos(c, x, y_switch, 0.42, 0.15, ["VSS", f"TRIM{k}", f"trim{k}b"], up=-1),
                      mos(c, x, yp, 0.84, 0.15, ["VDDA", f"TRIM{k}", f"trim{k}b"], up=-1, p=True)):
            for net, places in found.items():
                pins.setdefault(net, []).extend(places)
    rail(c, "VDDA", X(0) - 1.5, X(0) + 3.5, y_vdda, tap="n")
    c.box("nwell", X(0) - 1.7, yp - 0.18, X(0) + 3.7, y_vdda + 0.385)

    # run gates and sources down to the channel
    channel = {net: index for index, net in enumerate(TRACKS)}
    channel["VGN"] = (channel["VGN"], reach[1], x_vgn)
    channel["VGP"] = (channel["VGP"], reach[0], x_vgp)
    wire(c, pins, {"VSS": 0, "VDDA": y_vdda}, channel, list(TRACKS.values()), y_switch)
    for net in ("TRIM0", "TRIM1", "TRIM2", "trim0b", "trim1b", "trim2b"):
        c.label(net, *pins[net][0])

    # raise the output lines in every gap to the buses
    for j in range(14):
        right = X(j) + unit
        c.vline(right + 0.7, middle(1) - 0.3, y_outp + 0.15, layer="m2", width=0.3)
        c.vline(right + 1.6, middle(1) - 0.3, y_outn, layer="m2", width=0.3)
        via2(c, right + 1.6, y_outn)
    end = X(13) + unit
    c.hline(y_outn, X(0) + unit + 1.4, end + 2.8, layer="m3", width=0.5)
    c.hline(y_outp, X(0) + unit + 0.55, end + 2.5, layer="m2", width=0.3)
    via2(c, end + 2.6, y_outn)
    c.via(end + 2.6, y_outn)
    c.label("OUTN", end + 2.6, y_outn)
    c.via(end + 2.3, y_outp)
    c.label("OUTP", end + 2.3, y_outp)

    # join the virtual-ground tracks down to the channel
    c.hline(tracks["P"], x_vgp - 0.25, max(stubs["P"]) + 0.5, layer="m4", width=0.5)
    c.hline(tracks["N"], min(stubs["N"]) - 0.5, x_vgn + 0.2, layer="m4", width=0.5)
    for x, y, top, w in ((x_vgp, TRACKS["VGP"], tracks["P"], 0.5), (x_vgn, TRACKS["VGN"], tracks["N"], 0.4)):
        c.vline(x, y, top + 0.25, layer="m4", width=w)
        via3(c, x, y)
        via2(c, x, y)
        c.box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # join the dummies and take them to the VSS rail
    c.hline(y_top + unit / 2, X(-1), X(14) + unit, layer="m4", width=0.6)
    c.hline(middle(0), X(-1) - 1.0, X(14) + unit + 0.69, layer="m3", width=0.6)
    for y in fillers:
        for first, last in ((-1, 2), (11, 14)):
            c.hline(y + unit / 2, X(first) + unit / 2, X(last) + unit / 2, layer="m3", width=0.6)
    for j in (-1, 14):
        c.vline(X(j) + unit / 2, middle(0), y_top + unit / 2, layer="m4", width=1.0)
    stack(c, X(-1) - 0.7, middle(0))
    c.vline(X(-1) - 0.7, 0, middle(0), width=0.4)
    return X(14) + unit + 1.0


def network2():
    """R2 strings at the left, the C2 bank to their right."""
    c = Cell("network2")
    unit = 6.0
    columns, yb, yt = strings(c, 2.0, 4.0, 85.64, 0)
    x_end = 2.0 + 2.0 * 12 + 1.4
    feed(c, columns["P"][:1], columns["N"][:1], yb, x_end + 1.2, x_end + 2.4)
    right = bank(c, x_end + 4.0, unit, 7, (x_end + 1.2, x_end + 2.4))
    rail(c, "VSS", 0.0, right, 0, tap="p")
    for net, kind, index, y in (("VGP", "P", 0, yb), ("VGN", "N", 0, yb), ("INP", "P", -1, yt), ("INN", "N", -1, yt)):
        c.label(net, columns[kind][index], y)
    return c


def network1():
    """Resonator arm A, Rc, arm B and Rin from the left, then the C1 bank.

    Arm A runs from XRN and XRP at its bottom pads to mp and mn at its top,
    arm B from there down to the virtual grounds, as does Rin from INP and INN.
    Rc hangs between the two arms' top ends.
    """
    c = Cell("network1")
    unit = 5.38
    ya, length = 4.0, 85.64
    arm_a, yb, yt = strings(c, 2.0, ya, length, 0)
    arm_b, _, _ = strings(c, 36.0, ya, length, 0)
    inputs, _, _ = strings(c, 64.0, ya, length, 0)

    # place Rc between dummies, its top pad level with the strings'
    xr = 31.0
    yc = yt - 1.0 - 26.5
    for x in (xr - 2.0, xr, xr + 2.0):
        resistor(c, x, yc, 26.5)
    implants(c, xr - 2.705, yc - 2.08, xr + 2.705, yc + 28.58)
    for y in (yc - 1.0, yt):
        c.hline(y, 27.2, xr - 2.0, width=0.4)
        c.hline(y, xr + 2.0, 34.8, width=0.4)

    # join mp and mn across the top on third metal
    for x in (arm_a["P"][-1], arm_b["P"][-1], xr):
        stack(c, x, yt + 0.5)
    c.hline(yt + 0.5, arm_a["P"][-1] - 0.165, arm_b["P"][-1] + 0.165, layer="m3", width=0.3)
    for x in (arm_a["N"][-1], arm_b["N"][-1]):
        stack(c, x, yt - 0.5)
    c.hline(yt - 0.5, arm_a["N"][-1] - 0.165, arm_b["N"][-1] + 0.165, layer="m3", width=0.3)
    stack(c, xr - 0.4, yc - 1.0)
    c.vline(xr - 0.4, yc - 1.0, yt - 0.5, layer="m3", width=0.3)

    x_end = 64.0 + 2.0 * 12 + 1.4
    feed(c, [arm_b["P"][0], inputs["P"][0]], [arm_b["N"][0], inputs["N"][0]], yb, x_end + 1.2, x_end + 2.4)
    right = bank(c, x_end + 4.0, unit, 5, (x_end + 1.2, x_end + 2.4))
    rail(c, "VSS", 0.0, right, 0, tap="p")
    for net, columns, kind, index, y in (
            ("XRN", arm_a, "P", 0, yb), ("XRP", arm_a, "N", 0, yb), ("mp", arm_b, "P", -1, yt),
            ("mn", arm_b, "N", -1, yt), ("VGP", inputs, "P", 0, yb), ("VGN", inputs, "N", 0, yb),
            ("INP", inputs, "P", -1, yt), ("INN", inputs, "N", -1, yt)):
        c.label(net, columns[kind][index], y)
    return c


def summer():
    """Rs1 and Rs2 as two common-centroid string pairs side by side over one
    VSS rail, their tops level so that the summing node runs short."""
    c = Cell("summer")
    long, short = 26.1, 15.18
    ya = 3.0
    x2 = 26.65  # rpm spacing 0.84 um, the VSS side lines overlap
    rail(c, "VSS", -1.5, x2 + 2.0 * 12 + 1.5, 0, tap="p")

    # Rs1 at the left, Rs2 raised to the same top
    first, yb1, yt = strings(c, 0.0, ya, long, 0)
    second, yb2, _ = strings(c, x2, ya + long - short, short, 0)

    # inputs on second metal from the bottom edge to the first pads
    ypin = -0.7
    for net, columns, yb, kind in (("X1P", first, yb1, "P"), ("X1N", first, yb1, "N"),
                                   ("X2P", second, yb2, "P"), ("X2N", second, yb2, "N")):
        x = columns[kind][0]
        c.via(x, yb)
        c.vline(x, ypin, yb, layer="m2")
        c.via(x, ypin)
        c.label(net, x, ypin)

    # Join the last pads on first-metal tracks over the array, SUMP under SUMN,
    # between VSS shields at equal gaps, so that both nets see the same load.
    # The lower shield also keeps SUMP off the top P links. Every riser runs up
    # to the SUMN track, so that each net crosses the other once.
    right = x2 + 2.0 * 12 + 1.4
    yshield = yt + 1.95
    ysump = yshield + 0.83
    ysumn = ysump + 1.5
    ytop = ysumn + 0.83
    for y in (yshield, ytop):
        c.hline(y, -1.4, right, width=0.4)
    for x in (-1.2, right - 0.2):
        c.vline(x, yshield, ytop, width=0.4)
    for net, kind, y in (("SUMP", "P", ysump), ("SUMN", "N", ysumn)):
        xs = [first[kind][-1], second[kind][-1]]
        for x in xs:
            c.via(x, yt)
            c.vline(x, yt, ysumn + 0.13, layer="m2")
            c.via(x, y)
        c.hline(y, xs[0] - 0.16, xs[1] + 0.16)
        c.label(net, (xs[0] + xs[1]) / 2, y)
    return c


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    cells = [comparator(), retimer(), dac("dac", 3.0, 0.7, 83.9), dac("dac_k0", 2.0, 1.2, 127.82), bias(), ota(),
             summer(), network1(), network2()]
    for c in cells:
        c.cell.write(str(out / f"{c.cell.name}.gds"))


if __name__ == "__main__":
    main()
