"""Drawn sky130 primitives in gdstk: a multi-finger MOS, a p+ poly resistor, tap strips, wells,
vias and a deep n-well tub inside its p+ guard ring. Everything is computed in integer nanometres on the 5 nm grid; every
rule value comes from tubas.layout.rules by its rule id.

A MOS is drawn with vertical gate fingers over one diffusion shared between fingers; its
source/drain columns alternate s, d, s, d ... from the left. Its three terminals end on met1
bars that span the device's whole slot, so that a met2 stub can land anywhere along them:
  - drain: a met1 bus above the diffusion, fed by a met1 strip on each drain column;
  - source: an li1 bus under the diffusion, fed by the li1 of each source column, with a met1
    bus on top of it, and a met1 strip down each source column to that bus;
  - gate: a poly bar under the source bus that joins every finger, contacted through npc to a
    li1 bar and a met1 bar.
A res_high_po is drawn horizontally, r0 at the left head and r1 at the right one; each head
ends on a met1 bar over its licon slot. A res_xhigh_po is drawn upright, r0 at the top, each
head on a met1 pad over its row of slots. A MiM unit is a capm square on its met3 plate, tied
up through a via3 array to a met4 sheet. A pnp_05v5 is a p+ emitter square in an n-well base
that the pnpid marker covers, with an n+ base ring inside the well and a p+ collector ring
outside it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from tubas.layout.rules import GRID, LABEL_DATATYPE, LAYER, PIN_DATATYPE, nm

Box = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm

STEP = round(GRID * 1000)


def snap(v: float) -> int:
    """Down to the manufacturing grid (x.1b)."""
    return int(v // STEP) * STEP


def grow(b: Box, d: int) -> Box:
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def union(boxes: list[Box]) -> Box:
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def cuts(lo: int, hi: int, size: int, space: int, even: bool = False) -> list[int]:
    """Lower edges of as many cuts of `size` as fit in [lo, hi] at `space` apart, centred; with
    `even`, one fewer when the count is odd, so that none sits on the middle of the span."""
    n = max(1, (hi - lo - size) // (size + space) + 1)
    if even and n % 2 and n > 1:
        n -= 1
    used = n * size + (n - 1) * space
    start = lo + snap((hi - lo - used) / 2)
    return [start + k * (size + space) for k in range(n)]


# Derived sizes. Each is the smallest that its rules allow unless a comment says why it is more.
SD = nm("licon.1") + 2 * max(nm("licon.11"), nm("licon.5c"))   # source/drain column, >= poly.7
assert SD >= nm("poly.7")
BAR = max(nm("via.1a") + 2 * nm("via.4a"),                       # met1 bar a via lands on
          nm("ct.1") + 2 * nm("met1.5"))                         # ... and that holds mcons
TAP_H = nm("licon.1") + 2 * nm("licon.7")                        # tap strip height
STUB_W = max(nm("via2.1a") + 2 * nm("via2.4"),                   # met2 stub width,
             nm("via.1a") + 2 * nm("met2.4")) + 20                   # 10 nm to spare a side
STUB_END = max(nm("via2.1a") // 2 + nm("via2.5"), nm("via.1a") // 2 + nm("met2.5")) + 15
STUB_PITCH = 500          # stubs of one device: STUB_W + met2.2 with room for via.2 and via2.2
TRACK_W = nm("via2.1a") + 2 * nm("met3.5")                       # met3 track width
TRACK_PITCH = 700         # TRACK_W + met3.2 with 30 nm to spare
TRACK_END = nm("via2.1a") // 2 + nm("met3.5") + 15
FEOL_MARGIN = max(nm("lvtn.4b"), nm("nsd.5a"))                   # slot edge to diffusion
D_BUS_GAP = 200           # diffusion top to drain bus; clears poly.8 endcaps with room
S_BUS_GAP = 250           # diffusion bottom to source bus: li.3 from the drain li ends (-20)
G_BAR_GAP = 200           # source bus to gate bar: li.3 and met1.2 with room
TAP_GAP = D_BUS_GAP + BAR + nm("met1.2") - (TAP_H - BAR) // 2 + 20  # diffusion top to tap strip
assert TAP_GAP >= nm("poly.6") and TAP_GAP - nm("nsd.5a") - nm("psd.5a") >= 0
POLY_BAR = nm("licon.1") + 2 * nm("licon.8a")                   # gate poly bar height


@dataclass
class Canvas:
    """A gdstk cell drawn in nanometres."""
    cell: gdstk.Cell

    def rect(self, layer: str, b: Box) -> None:
        num, dt = LAYER[layer]
        assert b[2] > b[0] and b[3] > b[1], (layer, b)
        self.cell.add(gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000),
                                      layer=num, datatype=dt))

    def polygon(self, layer: str, poly: gdstk.Polygon) -> None:
        num, dt = LAYER[layer]
        poly.layer, poly.datatype = num, dt
        self.cell.add(poly)

    def ring(self, layer: str, outer: Box, inner: Box) -> None:
        """A closed ring: the outer box less the inner one."""
        a = gdstk.rectangle((outer[0] / 1000, outer[1] / 1000), (outer[2] / 1000, outer[3] / 1000))
        b = gdstk.rectangle((inner[0] / 1000, inner[1] / 1000), (inner[2] / 1000, inner[3] / 1000))
        for p in gdstk.boolean(a, b, "not"):
            self.polygon(layer, p)

    def pin(self, metal: str, b: Box, text: str) -> None:
        """A port: a pin shape over drawn metal and a label on the metal's label type."""
        num, _ = LAYER[metal]
        self.rect(metal, b)
        self.cell.add(gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000),
                                      layer=num, datatype=PIN_DATATYPE))
        self.cell.add(gdstk.Label(text, ((b[0] + b[2]) / 2000, (b[1] + b[3]) / 2000),
                                  layer=num, texttype=LABEL_DATATYPE))


def name_net(cv: Canvas, metal: str, x: int, y: int, text: str) -> None:
    """A text on the metal's drawing type, which Magic reads as the net's name: no port, so the
    LEF and the port checks, which read the label type, do not see it."""
    num, dt = LAYER[metal]
    cv.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=num, texttype=dt))


def to_box(p: gdstk.Polygon) -> Box:
    """A polygon's bounding box in nm."""
    (x0, y0), (x1, y1) = p.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def overlaps(a: Box, b: Box) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def via1(cv: Canvas, x: int, y: int) -> None:
    h = nm("via.1a") // 2
    cv.rect("via", (x - h, y - h, x + h, y + h))


def via2(cv: Canvas, x: int, y: int) -> None:
    h = nm("via2.1a") // 2
    cv.rect("via2", (x - h, y - h, x + h, y + h))


def stub(cv: Canvas, x: int, y_from: int, y_to: int) -> None:
    """A vertical met2 stub from a via1 at y_from to a via2 on a met3 track at y_to."""
    lo, hi = min(y_from, y_to), max(y_from, y_to)
    lo, hi = lo - STUB_END, max(hi + STUB_END, lo + 2 * STUB_END + 100)  # met2.6 area
    cv.rect("met2", (x - STUB_W // 2, lo, x + STUB_W // 2, hi))
    via1(cv, x, y_from)
    via2(cv, x, y_to)


def track(cv: Canvas, y: int, x_lo: int, x_hi: int, width: int = TRACK_W) -> None:
    """A horizontal met3 track through the via2s at x_lo and x_hi; long enough for met3.6."""
    x_hi = max(x_hi, x_lo + 700)
    cv.rect("met3", (x_lo - TRACK_END, y - width // 2, x_hi + TRACK_END, y + width // 2))


def via_array(cv: Canvas, cut: str, b: Box) -> Box:
    """As many square cuts of licon1, mcon, via, via2 or via3 as fit in the box b, which already
    holds their enclosures; returns the box that the cuts span."""
    size, space = {"licon1": (nm("licon.1"), nm("licon.2")), "mcon": (nm("ct.1"), nm("ct.2")),
                   "via": (nm("via.1a"), nm("via.2")), "via2": (nm("via2.1a"), nm("via2.2")),
                   "via3": (nm("via3.1"), nm("via3.2"))}[cut]
    xs, ys = cuts(b[0], b[2], size, space), cuts(b[1], b[3], size, space)
    for x in xs:
        for y in ys:
            cv.rect(cut, (x, y, x + size, y + size))
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


@dataclass
class Fet:
    """What a netlist line says of one transistor."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float   # one finger's width, um
    l: float   # um
    m: int     # fingers

    @property
    def polarity(self) -> str:
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self) -> bool:
        return self.model.endswith("_lvt")


@dataclass
class Mos:
    """A drawn transistor: its slot, its FEOL extent, and where each terminal's via1 may land."""
    fet: Fet
    x0: int
    width: int
    top: int                       # FEOL top (lvtn / implant over the diffusion)
    bottom: int                    # FEOL bottom (npc of the gate bar)
    landing: dict[str, tuple[int, int]] = field(default_factory=dict)  # terminal -> via1 point


def check_fet(f: Fet) -> None:
    """Sizes the kit can model and draw."""
    if f.w * 1000 < nm("difftap.2"):
        raise ValueError(f"{f.name}: w={f.w} is below difftap.2; no model would bin it")
    if f.polarity == "p" and f.lvt and f.l * 1000 < nm("poly.1b"):
        raise ValueError(f"{f.name}: an lvt pfet needs l >= {nm('poly.1b') / 1000} um (poly.1b)")
    if f.w * 1000 > nm("LU.2") - 2000:
        raise ValueError(f"{f.name}: w={f.w} too wide for one tap strip (LU.2, LU.3)")


def mos_size(f: Fet) -> tuple[int, int, int]:
    """Slot width, FEOL height above the diffusion top, FEOL depth below it (nm)."""
    w, l = snap(f.w * 1000), snap(f.l * 1000)
    diffw = f.m * l + (f.m + 1) * SD
    width = max(diffw + 2 * FEOL_MARGIN, 3 * STUB_PITCH)
    gate_centre = w + S_BUS_GAP + BAR + G_BAR_GAP + BAR // 2
    depth = gate_centre + POLY_BAR // 2 + (nm("licon.15") - nm("licon.8a"))
    return width, FEOL_MARGIN, depth


def mos(cv: Canvas, f: Fet, x0: int, ytop: int) -> Mos:
    """Draw one transistor in the slot starting at x0, its diffusion's top edge at ytop."""
    check_fet(f)
    w, l = snap(f.w * 1000), snap(f.l * 1000)
    width, _, depth = mos_size(f)
    diffw = f.m * l + (f.m + 1) * SD
    dx = x0 + snap((width - diffw) / 2)
    ybot = ytop - w
    diff = (dx, ybot, dx + diffw, ytop)
    cv.rect("diff", diff)
    cv.rect("psdm" if f.polarity == "p" else "nsdm", grow(diff, nm("nsd.5a")))
    if f.lvt:
        cv.rect("lvtn", grow(diff, nm("lvtn.4b")))

    # bars: drain above, source and gate below
    d_bus = (x0, ytop + D_BUS_GAP, x0 + width, ytop + D_BUS_GAP + BAR)
    s_top = ybot - S_BUS_GAP
    s_bus_y = (s_top - BAR, s_top)
    g_c = s_top - BAR - G_BAR_GAP - BAR // 2
    cv.rect("met1", d_bus)
    cv.rect("met1", (x0, s_bus_y[0], x0 + width, s_bus_y[1]))
    cv.rect("met1", (x0, g_c - BAR // 2, x0 + width, g_c + BAR // 2))

    # source/drain columns
    licon_ys = cuts(ybot + nm("licon.5c"), ytop - nm("licon.5c"), nm("licon.1"), nm("licon.2"))
    li_lo, li_hi = licon_ys[0] - nm("li.5"), licon_ys[-1] + nm("licon.1") + nm("li.5")
    mcon_ys = cuts(licon_ys[0], licon_ys[-1] + nm("licon.1"), nm("ct.1"), nm("ct.2"))
    s_cols = []
    for i in range(f.m + 1):
        cx = dx + i * (SD + l) + (SD - nm("licon.1")) // 2
        for y in licon_ys:
            cv.rect("licon1", (cx, y, cx + nm("licon.1"), y + nm("licon.1")))
        if i % 2 == 0:   # source: li1 and met1 down to the source bus
            s_cols.append(cx)
            cv.rect("li1", (cx, s_bus_y[0], cx + nm("li.1"), li_hi))
            for y in mcon_ys:
                cv.rect("mcon", (cx, y, cx + nm("ct.1"), y + nm("ct.1")))
            m1_hi = mcon_ys[-1] + nm("ct.1") + nm("met1.5")
            cv.rect("met1", (cx - nm("met1.4"), s_bus_y[0], cx + nm("ct.1") + nm("met1.4"), m1_hi))
        else:            # drain: li1 in the column, met1 up to the drain bus
            cv.rect("li1", (cx, li_lo, cx + nm("li.1"), li_hi))
            for y in mcon_ys:
                cv.rect("mcon", (cx, y, cx + nm("ct.1"), y + nm("ct.1")))
            m1_lo = mcon_ys[0] - nm("met1.5")
            cv.rect("met1", (cx - nm("met1.4"), m1_lo, cx + nm("ct.1") + nm("met1.4"), d_bus[3]))
    s_li = (s_cols[0], s_bus_y[0], s_cols[-1] + nm("li.1"), s_bus_y[1])
    cv.rect("li1", s_li)
    my = s_bus_y[0] + (BAR - nm("ct.1")) // 2
    for x in cuts(s_li[0], s_li[2], nm("ct.1"), nm("ct.2")):
        cv.rect("mcon", (x, my, x + nm("ct.1"), my + nm("ct.1")))

    # gate fingers joined by a poly bar under the source bus
    bar = (dx + SD, g_c - POLY_BAR // 2, dx + diffw - SD, g_c + POLY_BAR // 2)
    if bar[2] - bar[0] < POLY_BAR:   # one short finger: widen the bar to hold its contact
        c = snap((bar[0] + bar[2]) / 2)
        bar = (c - POLY_BAR // 2, bar[1], c + POLY_BAR // 2, bar[3])
    for j in range(f.m):
        fx = dx + SD + j * (SD + l)
        cv.rect("poly", (fx, bar[1], fx + l, ytop + nm("poly.8")))
    cv.rect("poly", bar)
    lx = cuts(bar[0] + nm("licon.8a"), bar[2] - nm("licon.8a"), nm("licon.1"), nm("licon.2"))
    ly = g_c - nm("licon.1") // 2
    for x in lx:
        cv.rect("licon1", (x, ly, x + nm("licon.1"), ly + nm("licon.1")))
    cv.rect("npc", grow(bar, nm("licon.15") - nm("licon.8a")))
    g_li = (lx[0] - nm("li.5"), g_c - BAR // 2, lx[-1] + nm("licon.1") + nm("li.5"), g_c + BAR // 2)
    cv.rect("li1", g_li)
    for x in cuts(g_li[0] + nm("met1.5"), g_li[2] - nm("met1.5"), nm("ct.1"), nm("ct.2")):
        cv.rect("mcon", (x, ly, x + nm("ct.1"), ly + nm("ct.1")))

    xc = x0 + snap(width / 2)
    landing = {"d": (xc - STUB_PITCH, d_bus[1] + BAR // 2),
               "s": (xc, s_bus_y[0] + BAR // 2),
               "g": (xc + STUB_PITCH, g_c)}
    return Mos(f, x0, width, ytop + FEOL_MARGIN, ytop - depth, landing)


def tap_strip(cv: Canvas, x0: int, x1: int, ybot: int, kind: str) -> tuple[int, int, int, int]:
    """A p+ ("p") or n+ ("n") tap strip from x0 to x1 with its bottom at ybot: tap, implant,
    licons, li1, mcons and a met1 bar. Returns the met1 bar."""
    tap = (x0, ybot, x1, ybot + TAP_H)
    cv.rect("tap", tap)
    cv.rect("psdm" if kind == "p" else "nsdm", grow(tap, nm("psd.5a")))
    ly = ybot + nm("licon.7")
    lx = cuts(x0 + nm("licon.7"), x1 - nm("licon.7"), nm("licon.1"), nm("licon.2"))
    for x in lx:
        cv.rect("licon1", (x, ly, x + nm("licon.1"), ly + nm("licon.1")))
    by = ybot + (TAP_H - BAR) // 2
    li = (lx[0] - nm("li.5"), by, lx[-1] + nm("licon.1") + nm("li.5"), by + BAR)
    cv.rect("li1", li)
    for x in cuts(li[0] + nm("met1.5"), li[2] - nm("met1.5"), nm("ct.1"), nm("ct.2")):
        cv.rect("mcon", (x, ly, x + nm("ct.1"), ly + nm("ct.1")))
    bar = (x0, by, x1, by + BAR)
    cv.rect("met1", bar)
    return bar


def nwell(cv: Canvas, b: Box) -> None:
    assert b[2] - b[0] >= nm("nwell.1") and b[3] - b[1] >= nm("nwell.1")
    cv.rect("nwell", b)


# Deep n-well tub: the n-well ring straddles the deep n-well's edge (nwell.5a outside,
# nwell.6 inside); an n+ tap ring runs along the middle of the n-well ring. Outside it a p+ tap
# ring, the guard ring against the substrate, keeps RING_GAP from the n-well.
TUB_BAND = nm("nwell.5a") + nm("nwell.6")
TUB_TAP_IN = (TUB_BAND - TAP_H) // 2          # hole edge to the tap ring's inner edge
TUB_CENTRE = TUB_TAP_IN + TAP_H // 2          # hole edge to the ring's centre line
assert TUB_TAP_IN >= nm("difftap.10")
RING_GAP = 300            # n-well to the p+ ring's tap: difftap.11 with room for the psdm
GUARD = RING_GAP + TAP_H + nm("psd.5a")       # n-well's outer edge to the p+ ring's outer edge
DNW_TO_EDGE = nm("nwell.5a") + GUARD          # deep n-well's edge to the tub's outer edge


@dataclass
class Tub:
    outer: Box          # the p+ ring's outer edge (its psdm): the tub's whole extent
    well: Box           # the n-well ring's outer edge
    hole: Box           # the isolated p-well: the n-well ring's inner edge
    ring_x: int         # centre line of the n-well ring's left side, where its met1 takes a via
    guard_x: int        # centre line of the p+ ring's left side


def contact_ring(cv: Canvas, inner: Box, kind: str, even: bool = False) -> Box:
    """A closed tap ring whose inner edge is `inner`: n+ ("n") or p+ ("p") tap, its implant,
    licons all round, li1 and met1. With `even`, each side's contacts leave the side's middle
    free. Returns the ring's centre line."""
    outer = grow(inner, TAP_H)
    cv.ring("tap", outer, inner)
    implant = "nsdm" if kind == "n" else "psdm"
    cv.ring(implant, grow(outer, nm("nsd.5a")), grow(inner, -nm("nsd.5a")))
    m_in, m_out = grow(inner, (TAP_H - BAR) // 2), grow(inner, (TAP_H + BAR) // 2)
    cv.ring("li1", m_out, m_in)
    cv.ring("met1", m_out, m_in)
    c = grow(inner, TAP_H // 2)
    keep = TAP_H                        # keep contacts out of the corners (li.5, licon.7)
    sides = [(c[0] + keep, c[2] - keep, True, c[1]), (c[0] + keep, c[2] - keep, True, c[3]),
             (c[1] + keep, c[3] - keep, False, c[0]), (c[1] + keep, c[3] - keep, False, c[2])]
    for lo, hi, horizontal, at in sides:
        for cut, size, space in (("licon1", nm("licon.1"), nm("licon.2")),
                                 ("mcon", nm("ct.1"), nm("ct.2"))):
            for q in cuts(lo, hi, size, space, even):
                x, y = (q, at - size // 2) if horizontal else (at - size // 2, q)
                cv.rect(cut, (x, y, x + size, y + size))
    return c


def deep_nwell_tub(cv: Canvas, hole: Box) -> Tub:
    """A deep n-well under `hole`, its n-well ring n+ tapped all round, and the p+ guard ring
    outside it."""
    dnw = grow(hole, nm("nwell.6"))
    assert dnw[2] - dnw[0] >= nm("dnwell.2") and dnw[3] - dnw[1] >= nm("dnwell.2")
    cv.rect("dnwell", dnw)
    well = grow(dnw, nm("nwell.5a"))
    cv.ring("nwell", well, hole)
    ring = contact_ring(cv, grow(hole, TUB_TAP_IN), "n")
    guard = contact_ring(cv, grow(well, RING_GAP), "p")
    return Tub(grow(well, GUARD), well, hole, ring[0], guard[0])


# P+ poly resistor (res_high_po, xhrpoly in Magic). The polyres marker spans the body from slot
# to slot, which is the l that Magic extracts: its xpc head takes licon.8a of the marker at each
# end and its device line adds both back (l=l+0.16).
HEAD = nm("licon.1c") + nm("licon.8a")          # poly beyond the body at each end
RES_H = max(nm("rpm.1a"), nm("rpm.1b") + 2 * nm("rpm.3"))   # rpm height
RES_SIDE = (RES_H - nm("rpm.1b")) // 2          # body side to the rpm's edge


@dataclass
class Resistor:
    """What a netlist line says of one poly resistor."""
    name: str
    r0: str
    r1: str
    b: str
    model: str
    w: float   # um
    l: float   # body length, um
    m: int     # copies in parallel


@dataclass
class PolyResistor:
    """A drawn resistor: its slot, its FEOL extent (the rpm), its body, and each head's via1."""
    res: Resistor
    x0: int
    width: int
    top: int
    bottom: int
    body: Box
    landing: dict[str, tuple[int, int]] = field(default_factory=dict)  # terminal -> via1 point
    pads: dict[str, Box] = field(default_factory=dict)                 # terminal -> head's met1


def check_resistor(r: Resistor) -> None:
    """Resistors the heads below can contact and Magic can extract."""
    if r.model != "res_high_po":
        raise ValueError(f"{r.name}: {r.model} is not drawn; only res_high_po is")
    if round(r.w * 1000) != nm("rpm.1b"):
        raise ValueError(f"{r.name}: w={r.w}; a head holds one licon slot only at "
                         f"w={nm('rpm.1b') / 1000} um (rpm.1b)")
    if snap(r.l * 1000) <= 2 * nm("licon.8a"):
        raise ValueError(f"{r.name}: l={r.l} leaves Magic no body between its heads")


def res_size(r: Resistor) -> tuple[int, int]:
    """Slot width and height (nm): the rpm's."""
    return snap(r.l * 1000) + 2 * HEAD + 2 * nm("rpm.3"), RES_H


def res_high_po(cv: Canvas, r: Resistor, x0: int, top: int) -> PolyResistor:
    """Draw one p+ poly resistor in the slot starting at x0, its rpm's top edge at top."""
    check_resistor(r)
    w, l = snap(r.w * 1000), snap(r.l * 1000)
    width, height = res_size(r)
    cy = top - height // 2
    px = x0 + nm("rpm.3")
    poly = (px, cy - w // 2, px + l + 2 * HEAD, cy + w // 2)
    body = (px + HEAD, poly[1], px + HEAD + l, poly[3])
    cv.rect("rpm", (x0, top - height, x0 + width, top))
    cv.rect("poly", poly)
    cv.rect("polyres", body)
    cv.rect("psdm", grow(poly, nm("rpm.4")))
    cv.rect("npc", grow(poly, nm("rpm.5")))

    # heads: one licon slot each, from the body's end outwards
    landing = {}
    h = nm("licon.1b") // 2
    for term, lo in (("r0", body[0] - nm("licon.1c")), ("r1", body[2])):
        hi = lo + nm("licon.1c")
        cv.rect("licon1", (lo, cy - h, hi, cy + h))
        cv.rect("li1", (lo - nm("li.5"), cy - h - nm("li.5"), hi + nm("li.5"), cy + h + nm("li.5")))
        xs = cuts(lo, hi, nm("ct.1"), nm("ct.2"))
        my = cy - nm("ct.1") // 2
        for x in xs:
            cv.rect("mcon", (x, my, x + nm("ct.1"), my + nm("ct.1")))
        cv.rect("met1", (xs[0] - nm("met1.5"), cy - BAR // 2,
                         xs[-1] + nm("ct.1") + nm("met1.5"), cy + BAR // 2))
        landing[term] = ((lo + hi) // 2, cy)
    return PolyResistor(r, x0, width, top, top - height, body, landing)


# P+ poly resistor of 2 kohm/sq (res_xhigh_po, uhrpoly in Magic), drawn upright: r0 at the top
# head, r1 at the bottom one. Magic reads it under urpm with neither rpm nor a psdm requirement,
# and takes only the kit's fixed widths, each with its count of head slots (rpm.1i to rpm.1k).
# The polyres marker spans the body from slot to slot, as for res_high_po above.
XHIGH_SLOTS = {nm("rpm.1b"): 1, nm("rpm.1d"): 2, nm("rpm.1e"): 4, nm("rpm.1f"): 8}


def check_xhigh(r: Resistor) -> None:
    """res_xhigh_po at one of the kit's fixed widths."""
    if r.model != "res_xhigh_po":
        raise ValueError(f"{r.name}: {r.model} is not a res_xhigh_po")
    if round(r.w * 1000) not in XHIGH_SLOTS:
        widths = ", ".join(f"{w / 1000}" for w in XHIGH_SLOTS)
        raise ValueError(f"{r.name}: w={r.w}; res_xhigh_po is drawn at w = {widths} um only "
                         "(rpm.1b, rpm.1d to rpm.1f)")
    if snap(r.l * 1000) <= 2 * nm("licon.8a"):
        raise ValueError(f"{r.name}: l={r.l} leaves Magic no body between its heads")


def xhigh_size(r: Resistor) -> tuple[int, int]:
    """Slot width and height (nm): the urpm's."""
    w, l = snap(r.w * 1000), snap(r.l * 1000)
    return max(nm("urpm.1a"), w + 2 * nm("rpm.3")), l + 2 * HEAD + 2 * nm("rpm.3")


def res_xhigh_po(cv: Canvas, r: Resistor, x0: int, top: int) -> PolyResistor:
    """Draw one res_xhigh_po upright in the slot starting at x0, its urpm's top edge at top.
    Each head's met1 pad is its landing box; the landing point is the pad's centre."""
    check_xhigh(r)
    w, l = snap(r.w * 1000), snap(r.l * 1000)
    width, height = xhigh_size(r)
    cx = x0 + snap(width / 2)
    poly_top = top - nm("rpm.3")
    poly = (cx - w // 2, poly_top - l - 2 * HEAD, cx - w // 2 + w, poly_top)
    body = (poly[0], poly[1] + HEAD, poly[2], poly[3] - HEAD)
    cv.rect("urpm", (x0, top - height, x0 + width, top))
    cv.rect("poly", poly)
    cv.rect("polyres", body)
    cv.rect("psdm", grow(poly, nm("rpm.4")))
    cv.rect("npc", grow(poly, nm("rpm.5")))

    # heads: slots side by side across the width, from the body's end outwards
    xs = cuts(poly[0] + nm("licon.8"), poly[2] - nm("licon.8"), nm("licon.1b"), nm("licon.2c"))
    assert len(xs) == XHIGH_SLOTS[w], (r.name, len(xs))
    landing, pads = {}, {}
    for term, lo in (("r0", body[3]), ("r1", body[1] - nm("licon.1c"))):
        hi = lo + nm("licon.1c")
        for x in xs:
            cv.rect("licon1", (x, lo, x + nm("licon.1b"), hi))
        li = grow((xs[0], lo, xs[-1] + nm("licon.1b"), hi), nm("li.5"))
        cv.rect("li1", li)
        pad = grow(via_array(cv, "mcon", li), nm("met1.5"))
        cv.rect("met1", pad)
        pads[term] = pad
        landing[term] = ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
    return PolyResistor(r, x0, width, top, top - height, body, landing, pads)


# MiM capacitor (cap_mim_m3_1): capm over its met3 bottom plate, and a via3 array over the capm
# up to met4, the top plate's connection. Magic extracts w and l from the capm.
# Tie a sensitive top plate up through a met4 strap, not a whole sheet: Magic's sky130 deck counts
# met4 over met3 across the capm as wiring capacitance between the plates (84 aF/um2, near 4 % of
# the MiM's own), though the capm between them shields it.


@dataclass
class Capacitor:
    """What a netlist line says of one MiM capacitor: c0 is the top plate (capm side), c1 the
    met3 bottom plate."""
    name: str
    c0: str
    c1: str
    model: str
    w: float   # um
    l: float   # um
    m: int     # copies in parallel


@dataclass
class MimCap:
    """A drawn MiM unit: its met3 bottom plate (the slot), its capm and its met4 over the capm."""
    cap: Capacitor
    plate: Box
    capm: Box
    sheet: Box


def check_mim(c: Capacitor) -> None:
    if c.model != "cap_mim_m3_1":
        raise ValueError(f"{c.name}: {c.model} is not drawn; only cap_mim_m3_1 is")
    if min(c.w, c.l) * 1000 < nm("capm.1"):
        raise ValueError(f"{c.name}: w={c.w}, l={c.l}; capm is at least {nm('capm.1') / 1000} um "
                         "wide (capm.1)")


def mim_size(c: Capacitor) -> tuple[int, int]:
    """Slot width and height (nm): the bottom plate's."""
    return snap(c.w * 1000) + 2 * nm("capm.3"), snap(c.l * 1000) + 2 * nm("capm.3")


def cap_mim_m3_1(cv: Canvas, c: Capacitor, x0: int, top: int,
                 strap: tuple[int, int] | None = None) -> MimCap:
    """Draw one MiM unit in the slot starting at x0, its bottom plate's top edge at top. The met4
    covers the capm, or only its part between the strap's x0 and x1 where one is given."""
    check_mim(c)
    width, height = mim_size(c)
    plate = (x0, top - height, x0 + width, top)
    capm = grow(plate, -nm("capm.3"))
    sheet = capm
    if strap is not None:
        sheet = (max(capm[0], strap[0]), capm[1], min(capm[2], strap[1]), capm[3])
        if sheet[2] - sheet[0] < nm("via3.1") + 2 * nm("capm.4"):
            raise ValueError(f"{c.name}: the strap {strap} leaves no via3 over the capm")
    cv.rect("met3", plate)
    cv.rect("capm", capm)
    via_array(cv, "via3", grow(sheet, -nm("capm.4")))
    cv.rect("met4", sheet)
    return MimCap(c, plate, capm, sheet)


# Vertical pnp (pnp_05v5): the emitter is a p+ diffusion square in an n-well that the pnpid
# marker turns into Magic's pnp base; an n+ tap ring in the well contacts the base and a p+ tap
# ring outside the well contacts the collector, which is the substrate. Magic extracts the
# kit's fixed-size device from the emitter's area alone, so only the kit's two emitters are drawn.
PNP_EMITTERS = {3400: "pnp_05v5_W3p40L3p40", 680: "pnp_05v5_W0p68L0p68"}
EMITTER_GAP = 400         # emitter to the base ring's tap: both implants' enclosures and 150 nm
# n-well to the collector ring's tap: neighbours in an array share that ring, so their wells
# stand 2 COLLECTOR_GAP + TAP_H apart (nwell.2a), with 20 nm to spare a side
COLLECTOR_GAP = max(RING_GAP, (nm("nwell.2a") - TAP_H) // 2 + 20)


@dataclass
class Bipolar:
    """What a netlist line says of one pnp: its collector, base and emitter nets and its model."""
    name: str
    c: str
    b: str
    e: str
    model: str


@dataclass
class DrawnPnp:
    """A drawn pnp: its whole extent (the collector ring's implant), the emitter's met1 pad and
    the centre lines of the base and collector rings."""
    pnp: Bipolar
    outer: Box
    emitter: Box
    base: Box
    collector: Box


def emitter_side(p: Bipolar) -> int:
    sides = {model: side for side, model in PNP_EMITTERS.items()}
    if p.model not in sides:
        raise ValueError(f"{p.name}: {p.model} is not one of the kit's fixed pnp_05v5 emitters "
                         f"({', '.join(sorted(sides))})")
    return sides[p.model]


def pnp_size(p: Bipolar) -> int:
    """Side of the drawn square (nm), the collector ring's implant included."""
    return emitter_side(p) + 2 * (EMITTER_GAP + TAP_H + nm("difftap.10") + COLLECTOR_GAP + TAP_H
                                  + nm("psd.5a"))


def pnp_05v5(cv: Canvas, p: Bipolar, x0: int, top: int) -> DrawnPnp:
    """Draw one pnp in the square slot whose top left corner is (x0, top)."""
    side = emitter_side(p)
    size = pnp_size(p)
    lo = (size - side) // 2
    emitter = (x0 + lo, top - lo - side, x0 + lo + side, top - lo)
    cv.rect("diff", emitter)
    cv.rect("psdm", grow(emitter, nm("psd.5a")))
    li = grow(via_array(cv, "licon1", grow(emitter, -nm("licon.5c"))), nm("li.5"))
    cv.rect("li1", li)
    pad = grow(via_array(cv, "mcon", grow(li, -nm("met1.5"))), nm("met1.5"))
    cv.rect("met1", pad)
    base_in = grow(emitter, EMITTER_GAP)
    base = contact_ring(cv, base_in, "n")
    well = grow(base_in, TAP_H + nm("difftap.10"))
    nwell(cv, well)
    cv.rect("pnpid", well)
    # Leave the middle of each side of the collector ring without a contact. A licon on the
    # unit's centre line lets Magic's extresist give one unit of an array a collector node apart
    # from its neighbours', and merge the two in an order that changes from run to run; the
    # merge can drop the name already written for that unit's collector, leaving it unconnected
    # in the resistive netlist.
    collector = contact_ring(cv, grow(well, COLLECTOR_GAP), "p", even=True)
    outer = grow(well, COLLECTOR_GAP + TAP_H + nm("psd.5a"))
    assert outer == (x0, top - size, x0 + size, top), (outer, x0, top, size)
    return DrawnPnp(p, outer, pad, base, collector)
