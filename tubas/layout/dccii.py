"""Layout of the conveyor `dccii`, generated from its rendered netlist.

    python -m tubas.layout.dccii build/netlist/dccii.spice build/gds/dccii.gds [build/lef/dccii.lef]

writes the GDS and, from the same drawn cell, its LEF abstract (tubas.layout.lef); with no LEF
path the LEF goes to the lef folder beside the GDS's folder, so that every build that remakes
the GDS (the faults' builds too) remakes the LEF with it.
Sizes and connections come from the netlist, never from this file. The style is the simple
one of a first layout: transistors in rows by well, each terminal taken by a vertical met2
stub to a horizontal met3 track of its net that runs over its own row, and a vertical met2
trunk per net at the left edge joining that net's tracks in several rows (ports are labelled on
their trunks). Rows from the top: P devices in n-wells tied to their body (vdd first), then the
deep n-well tub whose isolated p-well and n-well ring are both tied to the tub's body net, then
N devices in the substrate tapped to the ground net, and last the poly resistors over the
substrate, in a row of their own. Every transistor row has its tap strip along its top, so that
no diffusion is further from a tap than its own width (LU.2, LU.3); a resistor row has no
diffusion and no tap.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from tubas.layout.primitives import (BAR, STUB_END, STUB_PITCH, STUB_W, TAP_GAP, TAP_H,
                                     RES_SIDE, TRACK_PITCH, Canvas, Fet, Mos, PolyResistor,
                                     Resistor, Tub, deep_nwell_tub, grow, mos, mos_size, nwell,
                                     res_high_po, res_size, stub, tap_strip, track, via2)
from tubas.layout.lef import write_lef
from tubas.layout.rules import nm

GROUND = "vss"            # the one net that taps the substrate
FEEDBACK_WIRE = ("M12", "g")  # the xn follower's feedback wire: net dn to the gate of M12

ROW_MAX = 36_000          # nm; rows about as wide as the widest single transistor
SLOT_GAP = 500            # between transistor slots: lvtn.2 and nsd.2 between their markers
RES_GAP = nm("rpm.2")     # between resistor slots, whose edges are their rpm
ROW_LEFT = 700            # row start to its first slot: room for the tap strip's own stub
ROW_RIGHT = 300
SAME_WELL_GAP = 600       # between rows of one well: poly.5 and met1.2 from gate bar to taps
NW_MARGIN = 200           # n-well beyond a row's implants: difftap.8 and difftap.10 with room
TUB_MARGIN = 300          # tub hole beyond the rows inside it: difftap.9 and difftap.11
TRUNK_X0 = 300
TRUNK_RING_ROOM = 2_500   # last trunk to the rows: clears the tub ring that sticks out left


def read_netlist(path: Path) -> tuple[str, list[str], list[Fet], list[Resistor]]:
    """The subcircuit's name, its ports in order, its transistors and its poly resistors (one
    line each)."""
    name, ports, fets, resistors = "", [], [], []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = nodes.pop().split("__")[-1]
            size = {"w": float(params["w"]), "l": float(params["l"]), "m": int(params.get("m", "1"))}
            if model.startswith("res_") and len(nodes) == 3:
                resistors.append(Resistor(words[0][1:], *nodes, model=model, **size))
            elif len(nodes) == 4:
                fets.append(Fet(words[0][1:], *nodes, model=model, **size))
            else:
                raise ValueError(f"{path}: {words[0]} is neither a transistor nor a resistor")
    if not name:
        raise ValueError(f"{path}: no .subckt line")
    return name, ports, fets, resistors


@dataclass
class Row:
    """One row of transistors in one well: kind "nw" (P in an n-well), "tub" (N in the deep
    n-well tub's p-well) or "sub" (N in the substrate); net is the body net that taps it. A row
    of kind "res" holds poly resistors over the substrate instead."""
    kind: str
    net: str
    fets: list[Fet]
    resistors: list[Resistor] = field(default_factory=list)
    x0: int = 0
    x1: int = 0
    ytop: int = 0          # the diffusions' common top edge
    top: int = 0           # FEOL extent
    bottom: int = 0
    region: tuple[int, int] = (0, 0)   # y span its met3 tracks may use
    mos: list[Mos] = field(default_factory=list)
    bodies: list[PolyResistor] = field(default_factory=list)


def well_of(f: Fet) -> tuple[str, str]:
    """Where a transistor sits, from its body terminal."""
    if f.polarity == "p":
        return "nw", f.b
    return ("sub", f.b) if f.b == GROUND else ("tub", f.b)


def split(items: list, widths: list[int], n: int) -> list[list]:
    """Cut items into n runs of about equal width, keeping their order."""
    target = sum(widths) / n
    runs: list[list] = [[]]
    used = 0
    for item, w in zip(items, widths):
        if runs[-1] and n > 1 and used + w / 2 > target:
            runs.append([])
            used, n = 0, n - 1
        runs[-1].append(item)
        used += w
    return runs


def split_rows(fets: list[Fet], resistors: list[Resistor]) -> list[Row]:
    """Group by well (n-wells with vdd first, then tubs, then the substrate) and cut each group
    into rows of about equal width, keeping the netlist's order; the resistors come last."""
    groups: dict[tuple[str, str], list[Fet]] = {}
    for f in fets:
        groups.setdefault(well_of(f), []).append(f)
    order = {"nw": 0, "tub": 1, "sub": 2}
    tubs = [k for k in groups if k[0] == "tub"]
    if len(tubs) > 1:
        raise ValueError(f"one deep n-well tub is drawn; the netlist asks for {len(tubs)}")
    rows: list[Row] = []
    for kind, net in sorted(groups, key=lambda k: (order[k[0]], k[1] != "vdd", k[1])):
        group = groups[(kind, net)]
        widths = [mos_size(f)[0] + SLOT_GAP for f in group]
        n = 1 if kind == "tub" else math.ceil(sum(widths) / ROW_MAX)
        rows += [Row(kind, net, run) for run in split(group, widths, n)]
    if wells := [r.name for r in resistors if r.b != GROUND]:
        raise ValueError(f"resistors are drawn over the substrate only; {wells} sit in a well")
    if resistors:
        widths = [(res_size(r)[0] + RES_GAP) * r.m for r in resistors]
        n = math.ceil(sum(widths) / ROW_MAX)
        rows += [Row("res", GROUND, [], run) for run in split(resistors, widths, n)]
    return rows


def row_gap(upper: Row, lower: Row) -> int:
    """FEOL-to-FEOL distance between consecutive rows (a tub row's extent is its ring)."""
    if lower.kind == "res":
        # the rpm keeps rpm.7 from the poly above and rpm.6 from its nsdm, the body poly.9 from
        # its poly and diff, and the whole resistor keeps out of an n-well above
        clear = max(nm("rpm.6"), nm("rpm.7"), nm("poly.9") - RES_SIDE)
        if upper.kind == "res":
            clear = max(clear, nm("rpm.2"))
        if upper.kind == "nw":
            clear += NW_MARGIN
        return max(SAME_WELL_GAP, clear)
    if (upper.kind, upper.net) == (lower.kind, lower.net):
        return SAME_WELL_GAP
    if upper.kind == "nw" and lower.kind == "nw":
        return nm("nwell.2a") + 2 * NW_MARGIN
    if "tub" in (upper.kind, lower.kind) and "nw" in (upper.kind, lower.kind):
        return nm("nwell.7") + NW_MARGIN - nm("nwell.5a")
    if "nw" in (upper.kind, lower.kind):
        return max(SAME_WELL_GAP, nm("difftap.9") + NW_MARGIN)
    return SAME_WELL_GAP


@dataclass
class Stub:
    net: str
    x: int
    y: int           # its via1
    row: int


@dataclass
class Plan:
    rows: list[Row]
    stubs: dict[tuple[str, str], Stub]
    tracks: dict[tuple[int, str], int]        # (row, net) -> y
    trunks: dict[str, int]                     # net -> x
    tubs: list[Tub] = field(default_factory=list)


def row_nets(row: Row) -> list[str]:
    """The nets a row's stubs reach, in order of first use."""
    if row.kind == "res":   # no tap: the substrate under the resistors is their body
        nets = [n for r in row.resistors for n in (r.r0, r.r1)]
    else:
        nets = [row.net]
        for f in row.fets:
            nets += [f.d, f.s, f.g]
    return list(dict.fromkeys(nets))


def draw(cv: Canvas, ports: list[str], fets: list[Fet], resistors: list[Resistor]) -> Plan:
    """Place and draw every row and well; return where each terminal's stub lands."""
    rows = split_rows(fets, resistors)
    seen: dict[str, int] = {}
    for row in rows:
        for net in row_nets(row):
            seen[net] = seen.get(net, 0) + 1
    trunk_nets = list(dict.fromkeys([*ports, *(n for n, k in seen.items() if k > 1)]))
    trunks = {net: TRUNK_X0 + i * STUB_PITCH for i, net in enumerate(trunk_nets)}
    x0 = TRUNK_X0 + (len(trunk_nets) - 1) * STUB_PITCH + TRUNK_RING_ROOM

    stubs: dict[tuple[str, str], Stub] = {}
    tracks: dict[tuple[int, str], int] = {}
    tubs: list[Tub] = []
    above = TAP_GAP + TAP_H + nm("psd.5a")       # diffusion top to the tap strip's implant top
    ring = TUB_MARGIN + nm("nwell.6") + nm("nwell.5a")
    floor = 0           # the lowest extent or track drawn so far
    prev: Row | None = None
    for r, row in enumerate(rows):
        nets = row_nets(row)
        need = len(nets) * TRACK_PITCH
        top = floor if prev is None else floor - row_gap(prev, row)   # this row's extent top
        row.x0, x = x0, x0 + ROW_LEFT
        if row.kind == "res":
            row.top = top
            for res in row.resistors:
                for k in range(res.m):
                    body = res_high_po(cv, res, x, top)
                    row.bodies.append(body)
                    name = res.name if k == 0 else f"{res.name}.{k + 1}"
                    for t in ("r0", "r1"):
                        stubs[(name, t)] = Stub(getattr(res, t), *body.landing[t], r)
                    x += body.width + RES_GAP
            row.x1 = x - RES_GAP + ROW_RIGHT
            row.bottom = min(b.bottom for b in row.bodies)
        else:
            depth = max(mos_size(f)[2] for f in row.fets)
            row.ytop = top - above - (ring if row.kind == "tub" else 0)
            row.top, row.bottom = row.ytop + above, row.ytop - depth
            for f in row.fets:
                m = mos(cv, f, x, row.ytop)
                row.mos.append(m)
                for t in "dsg":
                    stubs[(f.name, t)] = Stub(getattr(f, t), *m.landing[t], r)
                x += m.width + SLOT_GAP
            row.x1 = x - SLOT_GAP + ROW_RIGHT
            bar = tap_strip(cv, row.x0, row.x1, row.ytop + TAP_GAP, "n" if row.kind == "nw" else "p")
            stubs[("tap", str(r))] = Stub(row.net, row.x0 + ROW_LEFT // 2 - 50, bar[1] + BAR // 2, r)

        if row.kind == "tub":
            # tracks run over the tub's p-well, which grows down if they need more room
            hole = grow((row.x0, row.bottom, row.x1, row.top), TUB_MARGIN)
            hole = (hole[0], min(hole[1], hole[3] - need), hole[2], hole[3])
            tub = deep_nwell_tub(cv, hole)
            tubs.append(tub)
            row.region = (hole[1], hole[3])
            row.bottom = tub.outer[1]
        else:
            row.region = (min(row.bottom, row.top - need), row.top)
        for k, net in enumerate(nets):
            tracks[(r, net)] = row.region[1] - TRACK_PITCH // 2 - k * TRACK_PITCH
        if row.kind == "tub":   # the ring takes a via1 on its left side, at its net's track
            stubs[("ring", str(r))] = Stub(row.net, tubs[-1].ring_x, tracks[(r, row.net)], r)
        floor = min(row.bottom, row.region[0])
        prev = row

    # n-wells: one per run of consecutive rows with the same body net
    runs: list[list[Row]] = []
    for row in rows:
        if row.kind == "nw" and runs and (runs[-1][-1].kind, runs[-1][-1].net) == ("nw", row.net):
            runs[-1].append(row)
        elif row.kind == "nw":
            runs.append([row])
    for run in runs:
        nwell(cv, grow((x0, min(w.bottom for w in run), max(w.x1 for w in run), run[0].top), NW_MARGIN))
    return Plan(rows, stubs, tracks, trunks, tubs)


def draw_stub(cv: Canvas, plan: Plan, key: tuple[str, str]) -> None:
    """One terminal's met2 stub, from its via1 to the via2 on its net's track in its row."""
    s = plan.stubs[key]
    stub(cv, s.x, s.y, plan.tracks[(s.row, s.net)])


def route(cv: Canvas, plan: Plan, ports: list[str], skip: tuple[str, str]) -> None:
    """Every stub but `skip`, every track, every trunk, and the port labels."""
    for key in plan.stubs:
        if key != skip:
            draw_stub(cv, plan, key)
    for (r, net), y in plan.tracks.items():
        xs = [s.x for s in plan.stubs.values() if s.row == r and s.net == net]
        if net in plan.trunks:
            xs.append(plan.trunks[net])
            via2(cv, plan.trunks[net], y)
        track(cv, y, min(xs), max(xs))
    for net, x in plan.trunks.items():
        ys = [y for (r, n), y in plan.tracks.items() if n == net]
        top = max(ys) + 400
        h = STUB_W // 2
        cv.rect("met2", (x - h, min(ys) - STUB_END, x + h, top + STUB_END))
        if net in ports:
            cv.pin("met2", (x - h, top - STUB_END, x + h, top + STUB_END), net)


def build(netlist: Path, out: Path, lef: Path | None = None) -> gdstk.Library:
    """Draw the cell of `netlist` into the GDS `out`, and its LEF abstract into `lef` if given."""
    name, ports, fets, resistors = read_netlist(netlist)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    cv = Canvas(cell)
    plan = draw(cv, ports, fets, resistors)
    route(cv, plan, ports, skip=FEEDBACK_WIRE)
    draw_stub(cv, plan, FEEDBACK_WIRE)  # the xn follower's feedback wire: dn to M12's gate
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    if lef is not None:
        write_lef(cell, ports, lef, generator="tubas/layout/dccii.py")
    return lib


def main(argv: list[str]) -> int:
    netlist, out = Path(argv[1]), Path(argv[2])
    lef = Path(argv[3]) if len(argv) > 3 else out.parent.parent / "lef" / out.with_suffix(".lef").name
    lib = build(netlist, out, lef)
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"wrote {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
