#!/usr/bin/env python3
import os
import sys

import gdstk

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), psdm=(94, 20), nsdm=(93, 44), lvtn=(125, 44),
             poly=(66, 20), npc=(95, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
             via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
             via4=(71, 44), m5=(72, 20), capm=(89, 44))
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut between METALS[i] and METALS[i+1]: size, spacing, enclosure used here (>= both metals' rule)
CUTS = [("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.085), ("via2", 0.20, 0.20, 0.085),
        ("via3", 0.20, 0.20, 0.09), ("via4", 0.80, 0.80, 0.31)]
GRID = 0.005
C1, C2 = 14.2, 24.7                  # MIM sides (um), as in netlist/vco_core.spice


class Canvas:
    """Rectangles in um; place() gives a view whose local (x, y) maps to (ox + sx x, oy + sy y)."""

    def __init__(self, shapes=None, ox=0.0, oy=0.0, sx=1, sy=1):
        self.shapes, self.ox, self.oy, self.sx, self.sy = ([] if shapes is None else shapes), ox, oy, sx, sy

    def place(self, ox, oy, sx=1, sy=1):
        return Canvas(self.shapes, self.ox + self.sx * ox, self.oy + self.sy * oy, self.sx * sx, self.sy * sy)

    def rect(self, layer, x0, y0, x1, y1):
        xs = sorted((self.ox + self.sx * x0, self.ox + self.sx * x1))
        ys = sorted((self.oy + self.sy * y0, self.oy + self.sy * y1))
        self.shapes.append((layer, xs[0], ys[0], xs[1], ys[1]))

    def cuts(self, cut, x0, y0, x1, y1):
        """An array of cuts centred in the box shrunk by the cut's enclosure."""
        _, size, space, margin = next(c for c in CUTS if c[0] == cut)
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        nx, ny = int((x1 - x0 + space) / (size + space) + 1e-9), int((y1 - y0 + space) / (size + space) + 1e-9)
        assert nx > 0 and ny > 0, (cut, x0, y0, x1, y1)
        bx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
        by = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = bx + i * (size + space), by + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Metals lo..hi over one box, joined by arrays of cuts."""
        a, b = METALS.index(lo), METALS.index(hi)
        for i in range(a, b + 1):
            self.rect(METALS[i], x0, y0, x1, y1)
        for i in range(a, b):
            self.cuts(CUTS[i][0], x0, y0, x1, y1)


def contacted_strip(c, x, y0, y1, layer="diff"):
    """licon column on a 0.30 um diffusion or tap strip centred at x, li over it, mcon and a met1 strip."""
    n = int((y1 - y0 - 0.24 + 0.17) / 0.34)
    base = y0 + (y1 - y0 - n * 0.34 + 0.17) / 2
    for j in range(n):
        c.rect("licon", x - 0.085, base + j * 0.34, x + 0.085, base + j * 0.34 + 0.17)
    c.rect("li", x - 0.085, y0, x + 0.085, y1)
    n = int((y1 - y0 - 0.12 + 0.19) / 0.36)
    base = y0 + (y1 - y0 - n * 0.36 + 0.19) / 2
    for j in range(n):
        c.rect("mcon", x - 0.085, base + j * 0.36, x + 0.085, base + j * 0.36 + 0.17)
    c.rect("m1", x - 0.14, y0, x + 0.14, y1)


def via1_column(c, x, y0, y1):
    c.rect("m2", x - 0.14, y0, x + 0.14, y1)
    c.cuts("via1", x - 0.16, y0, x + 0.16, y1)


SD, H = 0.30, 10.0  # diffusion strip between gates; finger width


def fingers(c, nf, l, pmos, dummy=False):
    """A row of nf gates of length l on a 10 um diffusion, local x from 0 (outer tap), y 0..10.
    Gate bar (poly, li, met1) below the diffusion. Returns (strip centres, gate x span, right tap centre).
    With dummy, an extra gate next to the outer strip is tied by li to that strip at the top."""
    pitch = SD + l
    d0 = 1.01                                   # tap 0.20..0.61, 0.40 to the diffusion
    n_strip = nf + 1 + dummy
    d1 = d0 + n_strip * SD + (n_strip - 1) * l
    tap_c = (0.405, d1 + 0.605)
    strips = [d0 + k * pitch + SD / 2 for k in range(n_strip)]
    gates = [d0 + k * pitch + SD for k in range(dummy, n_strip - 1)]
    c.rect("diff", d0, 0, d1, H)
    for t in tap_c:
        c.rect("tap", t - 0.205, 0, t + 0.205, H)
        contacted_strip(c, t, 0, H)
    c.rect("psdm" if pmos else "nsdm", d0 - 0.2, -0.125, d1 + 0.2, H + 0.125)
    for t in tap_c:
        c.rect("nsdm" if pmos else "psdm", t - 0.33 if t < d0 else d1 + 0.2, -0.125, t + 0.33 if t > d1 else d0 - 0.2, H + 0.125)
    for x in strips:
        contacted_strip(c, x, 0, H)
    for g in gates:
        c.rect("poly", g, -0.5, g + l, H + 0.13)
        c.rect("licon", g + l / 2 - 0.085, -0.81, g + l / 2 + 0.085, -0.64)
        c.rect("mcon", g + l / 2 - 0.085, -0.81, g + l / 2 + 0.085, -0.64)
    g0, g1 = gates[0], gates[-1] + l
    c.rect("poly", g0, -0.95, g1, -0.5)
    c.rect("npc", g0 - 0.05, -1.0, g1 + 0.05, -0.45)
    c.rect("li", g0, -0.95, g1, -0.5)
    if dummy:
        g = d0 + SD
        c.rect("poly", g, -0.13, g + l, H + 0.8)
        c.rect("licon", g + l / 2 - 0.085, H + 0.49, g + l / 2 + 0.085, H + 0.66)
        c.rect("npc", g + l / 2 - 0.185, H + 0.39, g + l / 2 + 0.185, H + 0.76)
        c.rect("li", strips[0] - 0.085, H, strips[0] + 0.085, H + 0.8)
        c.rect("li", strips[0] - 0.085, H + 0.35, g + l / 2 + 0.085, H + 0.8)
    return strips, (g0, g1), tap_c, d1


def pmos_half(c, dummy):
    """15 fingers of 10 um, l 0.35, lvt, in one n-well tapped to the source. Outer strip = source.
    Met2: source bus y 3.3..6.7, drain bus 7.0..9.6 stacked to met5; gates stacked to met5 below."""
    strips, (g0, g1), taps, d1 = fingers(c, 15, 0.35, True, dummy)
    width = d1 + 0.81 + 0.2
    c.rect("nwell", 0, -0.2, width, H + 0.2)
    c.rect("lvtn", 1.01, -0.18, d1, H + 0.18)
    real = strips[1:] if dummy else strips
    sources = real[0::2] + ([strips[0]] if dummy else []) + list(taps)
    drains = real[1::2]
    for x in sources:
        via1_column(c, x, 3.3, 6.7)
    for x in drains:
        via1_column(c, x, 7.0, 9.6)
    c.rect("m2", min(sources) - 0.14, 3.3, max(sources) + 0.14, 6.7)
    c.stack("m2", "m5", drains[0] - 0.14, 7.0, drains[-1] + 0.14, 9.6)
    c.stack("m1", "m5", g0, -2.3, g1, -0.45)
    return width


def varactor(c):
    """25 nfet fingers of 10 um, l 0.5, source and drain strips all on vtune: met1 strips joined by a
    met1 bar below the diffusion. Gate bar on top (the drawing is flipped), p-taps on both sides."""
    strips, (g0, g1), taps, d1 = fingers(c, 25, 0.5, False)
    for x in strips:
        c.rect("m1", x - 0.14, H, x + 0.14, H + 1.6)
    c.rect("m1", strips[0] - 0.14, H + 0.5, strips[-1] + 0.14, H + 1.6)
    c.rect("m1", g0, -2.3, g1, -0.45)
    return strips, (g0, g1), taps, d1


def mim(c, x0, y0, w, l, to_m5=False):
    """cap_mim_m3_1: capm w x l over a met3 bottom plate (0.2 um wider), via3 to a met4 top plate.
    With to_m5, rows of via4 every 4 um join the top plate to met5; via3 rows keep clear of them
    (with via4 drawn over the via3 of a capm, Magic's extraction left the top plate unconnected)."""
    c.rect("capm", x0, y0, x0 + w, y0 + l)
    c.rect("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    c.rect("m4", x0, y0, x0 + w, y0 + l)
    rows4 = [y0 + 1.2 + 4.0 * k for k in range(int((l - 2.4) / 4.0) + 1)] if to_m5 else []
    if to_m5:
        c.rect("m5", x0, y0, x0 + w, y0 + l)
        for y in rows4:
            c.cuts("via4", x0, y - 0.31, x0 + w, y + 0.8 + 0.31)
    # via3 at a 0.8 um pitch, 0.3 um or more inside the capm
    n_x, n_y = int(w / 0.8), int(l / 0.8)
    bx, by = x0 + (w - n_x * 0.8 + 0.6) / 2, y0 + (l - n_y * 0.8 + 0.6) / 2
    for j in range(n_y):
        y = by + j * 0.8
        if any(y + 0.2 > v - 0.6 and y < v + 1.4 for v in rows4):
            continue
        for i in range(n_x):
            c.rect("via3", bx + i * 0.8, y, bx + i * 0.8 + 0.2, y + 0.2)


def left_half(c):
    """The p side, x < 0. Nets: tp tn sp vbpa vbpb vtune vss (the pair's middle is drawn apart)."""
    # pair halves: pos1 = A (XMp) outer with dummy, pos2 = B (XMn) flipped upside down
    w_b = 12.07
    x_b = -0.635 - w_b
    w_a = pmos_half(c.place(x_b - 1.27 - 12.72, 0), dummy=True)
    assert abs(w_a - 12.72) < 1e-6
    assert abs(pmos_half(c.place(x_b, H, 1, -1), dummy=False) - w_b) < 1e-6
    # C1p: tp over sp, right edge at x -29; plate stretched down for the via3 row to C2p's top plate
    mim(c, -29 - C1, -4.5, C1, C1, to_m5=True)
    c.rect("m3", -29.2 - C1, -5.9, -28.8, -4.5)
    # C2p: sp over vss, top edge at y -7.5; top plate up to C1p's plate; bottom plate down to the vss bus
    mim(c, -46, -7.5 - C2, C2, C2)
    c.rect("m4", -28.8 - C1, -7.5, -29.2, -5.1)
    c.cuts("via3", -28.8 - C1, -5.9, -29.2, -5.1)
    c.rect("m3", -46.2, -44.5, -45.8 + C2, -7.5 - C2)
    # coupling caps (tp over vbpX) and their varactors below
    for name, x0 in (("vbpb", -91), ("vbpa", -134)):
        mim(c, x0, -15, 40, 40, to_m5=True)
        xc = x0 + 20
        v = c.place(xc - 10.96, -27.9 + H, 1, -1)        # gate bar on top, vtune bar below
        strips, _, taps, _ = varactor(v)
        # gate: met1 bar up to the coupling cap's bottom plate
        c.stack("m1", "m3", xc - 3, -17.45, xc + 3, -15.6)
        c.rect("m3", xc - 3, -17.45, xc + 3, -15.0)
        c.label(name, "m3", xc, -16.5)
        # vtune: met1 bar (y -29.5..-28.4) to the met2 bus
        c.rect("m1", xc - 2, -29.5, xc + 2, -28.4)
        c.cuts("via1", xc - 2, -29.5, xc + 2, -28.4)
        c.rect("m2", xc - 2, -47.5, xc + 2, -28.4)
        # substrate taps down to the vss bus
        for t in taps:
            tx = xc - 10.96 + t
            c.rect("m1", tx - 0.2, -44.5, tx + 0.2, -27.9)
            c.stack("m1", "m3", tx - 0.2, -44.5, tx + 0.2, -42.5)
    # tp plane over the coupling caps and C1p
    c.rect("m5", -134, -15, -28.9, 25)
    c.label("tp", "m5", -71, 20)


class Top(Canvas):
    def __init__(self):
        super().__init__()
        self.texts = []

    def label(self, text, layer, x, y):
        self.texts.append((text, layer, x, y))


def draw():
    left = Top()
    left_half(left)
    top = Top()
    top.shapes = list(left.shapes) + [(l, -x1, y0, -x0, y1) for l, x0, y0, x1, y1 in left.shapes]
    swap = {"tp": "tn", "vbpa": "vbna", "vbpb": "vbnb"}
    top.texts = left.texts + [(swap[t], l, -x, y) for t, l, x, y in left.texts]
    # across the pair: tank strips on met5, sources on met3 (A = XMp at both ends, B = XMn inside)
    top.rect("m5", -28.9, 6.4, 26.0, 12.6)             # tp: A drains, B gates
    top.rect("m5", -26.0, -2.6, 28.9, 3.6)             # tn: B drains, A gates
    top.rect("m3", -28.8, 5.3, 26.43, 6.3)             # sp to C1p's bottom plate
    top.rect("m3", -26.43, 3.7, 28.8, 4.7)             # sn to C1n's bottom plate
    x_a, x_b = (-26.695, -13.975), (-12.705, -0.635)   # well spans, left side
    for lo, hi in (x_a, (-x_a[1], -x_a[0])):
        top.cuts("via2", lo + 0.4, 5.3, hi - 0.4, 6.3)
    for lo, hi in (x_b, (-x_b[1], -x_b[0])):
        top.cuts("via2", lo + 0.4, 3.7, hi - 0.4, 4.7)
    top.label("sp", "m3", -27.8, 5.8)
    top.label("sn", "m3", 27.8, 4.2)
    # buses
    top.rect("m3", -125.5, -44.5, 125.5, -42.5)
    top.rect("m2", -116, -47.5, 116, -45.5)
    top.label("vss", "m3", 0, -43.5)
    top.label("vtune", "m2", 0, -46.5)
    return top


def main(path):
    """Each layer's rectangles merged into polygons (cuts and capm kept as drawn), labels on type 5."""
    top = draw()
    cell = gdstk.Cell("vco_core")
    snap = lambda v: round(round(v / GRID) * GRID, 3)
    for name, (n, t) in LAYER.items():
        boxes = [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=n, datatype=t)
                 for layer, x0, y0, x1, y1 in top.shapes if layer == name]
        if boxes:
            cuts = name in ("licon", "mcon", "capm") or name.startswith("via")
            cell.add(*(boxes if cuts else gdstk.boolean(boxes, [], "or", layer=n, datatype=t)))
    for text, layer, x, y in top.texts:
        cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=5))
    lib = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds")
