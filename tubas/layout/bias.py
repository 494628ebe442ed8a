from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from tubas.layout import dccii
from tubas.layout.lef import write_lef
from tubas.layout.primitives import (BAR, STUB_END, STUB_W, TAP_H, TRACK_PITCH, TRACK_W, Bipolar,
                                     Box, Canvas, Capacitor, DrawnPnp, Fet, Resistor,
                                     cap_mim_m3_1, grow, name_net, pnp_05v5, pnp_size, res_xhigh_po,
                                     track, via2, via_array)
from tubas.layout.rules import LAYER, nm

STRAP = 800               # met2 emitter strap along a row, and met3 column strap
GROUND = "vss"


@dataclass
class PnpArray:
    """The drawn 3 x 3 array: its extent, each unit, the centre emitter's met3 column, which rises
    above the array, and the left one of the ring emitters' two met3 columns."""
    outer: Box
    units: list[DrawnPnp]
    centre: Box
    ring: Box


def pitch(p: Bipolar) -> int:
    """Unit pitch: neighbours share one collector ring."""
    return pnp_size(p) - TAP_H - 2 * nm("psd.5a")


def pad_strap(cv: Canvas, pad: Box, y: int, x_lo: int, x_hi: int) -> Box:
    """A met2 strap from x_lo to x_hi at height y, tied to the emitter pad by a via array."""
    strap = (x_lo, y - STRAP // 2, x_hi, y + STRAP // 2)
    cv.rect("met2", strap)
    hold = max(nm("via.5a"), nm("met2.5"))
    via_array(cv, "via", (max(pad[0], x_lo) + hold, strap[1] + hold, min(pad[2], x_hi) - hold,
                          strap[3] - hold))
    return strap


def column(cv: Canvas, x: int, y_lo: int, y_hi: int, at: list[int]) -> Box:
    """A vertical met3 strap at x, with a via2 array on the met2 strap at each height of at."""
    strap = (x - STRAP // 2, y_lo, x + STRAP // 2, y_hi)
    cv.rect("met3", strap)
    hold = max(nm("via2.5"), nm("met3.5"))
    for y in at:
        via_array(cv, "via2", (strap[0] + hold, y - STRAP // 2 + hold, strap[2] - hold,
                               y + STRAP // 2 - hold))
    return strap


def common_centroid_pnps(cv: Canvas, centre: Bipolar, ring: list[Bipolar], x0: int,
                         top: int) -> PnpArray:
    """The centre pnp in the middle of a 3 x 3 array and the eight of `ring` around it, each
    with its base and collector tied to the collector rings, which neighbours share. Each row's
    emitters lie on a met2 strap; met3 columns join the ring's emitters and lift the centre's."""
    if len(ring) != 8:
        raise ValueError(f"a 3 x 3 array takes 8 units around its centre, not {len(ring)}")
    if len({p.model for p in ring + [centre]}) != 1:
        raise ValueError("every unit of the array must be the same kit emitter")
    if {p.b for p in ring + [centre]} | {p.c for p in ring + [centre]} != {GROUND}:
        raise ValueError(f"bases and collectors must all be {GROUND}")
    if len({p.e for p in ring}) != 1 or ring[0].e == centre.e:
        raise ValueError("the eight around the centre share one emitter net, not the centre's")
    step = pitch(centre)
    order = ring[:4] + [centre] + ring[4:]
    units = []
    for k, p in enumerate(order):
        col, row = k % 3, k // 3
        units.append(pnp_05v5(cv, p, x0 + col * step, top - row * step))
    for u in units:
        cy = (u.emitter[1] + u.emitter[3]) // 2
        cv.rect("met1", (u.collector[0] - BAR // 2, cy - BAR // 2, u.base[0] + BAR // 2,
                         cy + BAR // 2))
    # EMITTER STRAPS
    ys = [(u.emitter[1] + u.emitter[3]) // 2 for u in units[::3]]
    xs = [(u.emitter[0] + u.emitter[2]) // 2 for u in units[:3]]
    left, right = units[0].emitter[0], units[2].emitter[2]
    for r in (0, 2):
        for u in units[3 * r:3 * r + 3]:
            pad_strap(cv, u.emitter, ys[r], left, right)
    for u in units[3:6]:
        pad_strap(cv, u.emitter, ys[1], u.emitter[0], u.emitter[2])
    outer = (units[0].outer[0], units[-1].outer[1], units[-1].outer[2], units[0].outer[3])
    lifted = top + 2 * STRAP
    ring_strap = [column(cv, x, ys[2] - STRAP // 2, ys[0] + STRAP // 2, ys) for x in (xs[0], xs[2])]
    # the centre's column rises over the top row's strap to above the array
    centre_strap = column(cv, xs[1], ys[1] - STRAP // 2, lifted, [ys[1]])
    return PnpArray(outer, units, centre_strap, ring_strap[0])


# ---- THE CELL -----------------------------------------------------------------------------------

# The transistors come from the conveyor's generator: rows by well, the NMOS in a deep n-well tub
# inside its p+ guard ring, met2 trunks at the left. The passives sit in a row under the tub,
# from the left the pnp array, R1 and CC; between the two runs a channel of met3 tracks, one for
# each net that joins them, and met4 risers from each passive up to its track.
MATCHED = [("M1", "M2"), ("M3", "M4"), ("MA", "MB")]
CHANNEL = ("vdd", "g", "n2", "e1")      # top to bottom; their risers lie left to right reversed
CHANNEL_TOP = 1_200       # tub's extent to the first track's centre
CHANNEL_BOTTOM = 2_600    # last track's centre to the passives, over the rise of the centre's column;
                          # the pnp wells keep nwell.7 from the tub's deep n-well with it
PASSIVE_GAP = 2_000       # between the passives: poly.9 from R1 with room
RISER = 600               # met4 riser width
TAB = 1_400               # met3 tab beside the MiM's plate for its via3, and its length
PAD = 600                 # landing pads of a via stack
# Inner nets named in the layout, so that the benches' .nodeset finds them after extraction
NAMED = ("e1", "n2")


def read_netlist(path: Path) -> tuple[str, list[str], list[Fet], list[Resistor], list[Capacitor],
                                      list[Bipolar]]:
    name, ports = "", []
    fets, resistors, caps, pnps = [], [], [], []
    for words in dccii.cards(path):
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0][0] in "Xx":
            nodes, model, size = dccii.instance(words)
            label = words[0][1:]
            if model.startswith("pnp_05v5") and len(nodes) == 3:
                pnps.append(Bipolar(label, *nodes, model=model))
            elif model.startswith("res_") and len(nodes) == 3:
                resistors.append(Resistor(label, *nodes, model=model, **size))
            elif model.startswith("cap_mim") and len(nodes) == 2:
                caps.append(Capacitor(label, *nodes, model=model, **size))
            elif len(nodes) == 4 and size:
                fets.append(Fet(label, *nodes, model=model, **size))
            else:
                raise ValueError(f"{path}: {words[0]} is not a device the bias cell draws")
    if not name:
        raise ValueError(f"{path}: no .subckt line")
    return name, ports, fets, resistors, caps, pnps


def stack(cv: Canvas, x: int, y: int, cuts_: tuple[str, ...]) -> None:
    """Vias at (x, y) through the given cut layers, each metal between them a square pad."""
    metal_above = {"via": "met2", "via2": "met3", "via3": "met4"}
    for cut in cuts_:
        via_array(cv, cut, grow((x, y, x, y), PAD // 2 - 130))
        if cut != cuts_[-1]:
            cv.rect(metal_above[cut], grow((x, y, x, y), PAD // 2))


def build(netlist: Path, out: Path, lef: Path | None = None) -> gdstk.Library:
    name, ports, fets, resistors, caps, pnps = read_netlist(netlist)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    cv = Canvas(cell)
    plan = dccii.draw(cv, [*ports, *CHANNEL], fets, [], MATCHED)
    dccii.route(cv, plan, ports, skip=[])
    x0 = min(row.x0 for row in plan.rows)
    tub = plan.tubs[-1]
    bottom = min([tub.outer[1]] + [row.region[0] for row in plan.rows])

    # CHANNEL
    ys = {net: bottom - CHANNEL_TOP - k * TRACK_PITCH for k, net in enumerate(CHANNEL)}
    top = ys[CHANNEL[-1]] - CHANNEL_BOTTOM

    # PASSIVES
    (centre,) = [p for p in pnps if p.e == "e1"]
    array = common_centroid_pnps(cv, centre, [p for p in pnps if p is not centre], x0, top)
    (r1,) = resistors
    rx = array.outer[2] + PASSIVE_GAP
    mid = (array.units[3].emitter[1] + array.units[6].emitter[3]) // 2   # between rows 2 and 3
    drawn_r = res_xhigh_po(Canvas(gdstk.Cell("probe")), r1, rx, 0)
    drop = drawn_r.landing["r1"][1]        # the r1 pad's centre below the slot's top
    drawn_r = res_xhigh_po(cv, r1, rx, mid - drop)
    (cc,) = caps
    cx = drawn_r.x0 + drawn_r.width + PASSIVE_GAP
    mim = cap_mim_m3_1(cv, cc, cx, top)

    # e2: R1's r1 pad across to the right column of the array
    right = array.units[2].emitter
    column_x = (right[0] + right[2]) // 2
    pad_x, pad_y = drawn_r.landing["r1"]
    cv.rect("met2", (column_x - STRAP // 2, pad_y - STRAP // 2, pad_x + PAD // 2, pad_y + STRAP // 2))
    via_array(cv, "via2", (column_x - STRAP // 2 + 100, pad_y - STRAP // 2 + 100,
                           column_x + STRAP // 2 - 100, pad_y + STRAP // 2 - 100))
    stack(cv, pad_x, pad_y, ("via",))

    # RISERS
    risers = {}
    c = array.centre
    risers["e1"] = ((c[0] + c[2]) // 2, c[3] - PAD // 2, ("via3",))
    n2x, n2y = drawn_r.landing["r0"]
    risers["n2"] = (n2x, n2y, ("via", "via2", "via3"))
    sheet = mim.sheet
    risers["g"] = ((sheet[0] + sheet[2]) // 2, sheet[3] - PAD // 2, ())
    plate = mim.plate
    tab = (plate[2] - 100, plate[3] - TAB, plate[2] + TAB, plate[3])
    cv.rect("met3", tab)
    risers["vdd"] = ((tab[0] + tab[2]) // 2 + 50, (tab[1] + tab[3]) // 2, ("via3",))
    for net, (x, y, cut_layers) in risers.items():
        if cut_layers:
            stack(cv, x, y, cut_layers)
        cv.rect("met4", (x - RISER // 2, y - PAD // 2, x + RISER // 2, ys[net] + RISER // 2))
        via_array(cv, "via3", grow((x, ys[net], x, ys[net]), TRACK_W // 2 - 60))
        t = plan.trunks[net]
        track(cv, ys[net], t, x)
        if net in NAMED:
            name_net(cv, "met3", (t + x) // 2, ys[net], net)
        via2(cv, t, ys[net])
        trunk_low = min(y for (r, n), y in plan.tracks.items() if n == net)
        cv.rect("met2", (t - STUB_W // 2, ys[net] - STUB_END, t + STUB_W // 2, trunk_low))

    # vss: the array's collector ring up to the tub's guard ring
    ring = array.units[0].collector
    strap_x = (array.units[0].emitter[0] + array.units[0].emitter[2]) // 2
    guard_y = tub.outer[1] + nm("psd.5a") + TAP_H // 2
    cv.rect("met1", (strap_x - 500, ring[3] - BAR // 2, strap_x + 500, guard_y + BAR // 2))

    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    if lef is not None:
        write_lef(cell, ports, lef, generator="tubas/layout/bias.py")
    return lib


def main(argv: list[str]) -> int:
    netlist, out = Path(argv[1]), Path(argv[2])
    lef = Path(argv[3]) if len(argv) > 3 else out.parent.parent / "lef" / out.with_suffix(".lef").name
    lib = build(netlist, out, lef)
    (bx0, by0), (bx1, by1) = lib.top_level()[0].bounding_box()
    print(f"wrote {out}: {bx1 - bx0:.2f} um x {by1 - by0:.2f} um = {(bx1 - bx0) * (by1 - by0):.0f} um2")
    print(f"wrote {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
