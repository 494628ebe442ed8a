"""Layout of the conveyor `dccii`, generated from its rendered netlist.

    python -m tubas.layout.dccii build/netlist/dccii.spice build/gds/dccii.gds [build/lef/dccii.lef]

writes the GDS and, from the same drawn cell, its LEF abstract (tubas.layout.lef); with no LEF
path the LEF goes to the lef folder beside the GDS's folder, so that every build that remakes
the GDS (the faults' builds too) remakes the LEF with it.
Sizes and connections come from the netlist, never from this file; which pairs are matched
comes from MATCHED below. Transistors sit in rows by well, each terminal taken by a vertical met2
stub to a horizontal met3 track of its net that runs over its own row, and a vertical met2
trunk per net at the left edge joins that net's tracks in several rows (ports are labelled on
their trunks). Rows from the top: P devices in n-wells tied to their body (vdd first), then one
deep n-well tub for each NMOS body net, y first, each inside its p+ guard ring, and last the
poly resistors over the substrate, in a row of their own. Every transistor row has its tap
strip along its top, so that no diffusion is further from a tap than its own width (LU.2, LU.3);
a resistor row has no diffusion and no tap. The x ports are drawn wide (X_NETS).
"""
from __future__ import annotations

import itertools
import math
import sys
import tempfile
from collections.abc import Iterator
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from tubas.layout.primitives import (BAR, DNW_TO_EDGE, GUARD, STUB_END, STUB_PITCH, STUB_W,
                                     TAP_GAP, TAP_H, RES_SIDE, TRACK_END, TRACK_PITCH, TRACK_W,
                                     Canvas, Fet, Mos, PolyResistor, Resistor, Tub,
                                     deep_nwell_tub, grow, mos, mos_size, name_net, nwell,
                                     overlaps, res_high_po, res_size, stub, tap_strip, to_box,
                                     track, via2, via_array)
from tubas.layout.lef import write_lef
from tubas.layout.rules import LABEL_DATATYPE, LAYER, PIN_DATATYPE, nm

GROUND = "vss"            # the one net that taps the substrate
SUPPLY = "vdd"            # the n-well ring of a tub whose p-well is at GROUND
FEEDBACK_WIRE = ("M12", "g")  # the xn follower's feedback wire: net dn to the gate of M12

# Matched pairs in common centroid, each with a dummy at both ends of its run: the z-port mirrors
# with their cascodes, and the x-port followers of both kinds.
MATCHED = [("M19", "M20"), ("M32", "M33"), ("M12", "M24"), ("M31", "M26"),
           ("M21", "M18"), ("M28", "M27"), ("M2", "M14"), ("M4", "M15")]

# X-port nets: tracks X_TRACKS pitches wide, a stub every X_STUB_PITCH along each of their
# terminals' bars, and a met2 trunk under a met4 strap X_TRUNK_W wide.
X_NETS = ("xp", "xn")
X_TRACKS = 3
X_STUB_PITCH = 1_000
X_TRUNK_W = 1_600

ROW_MAX = 36_000          # nm; rows about as wide as the widest single transistor
SLOT_GAP = 500            # between transistor slots: lvtn.2 and nsd.2 between their markers
RES_GAP = nm("rpm.2")     # between resistor slots, whose edges are their rpm
ROW_LEFT = 700            # row start to its first slot: room for the tap strip's own stub
ROW_RIGHT = 300
SAME_WELL_GAP = 600       # between rows of one well: poly.5 and met1.2 from gate bar to taps
NW_MARGIN = 200           # n-well beyond a row's implants: difftap.8 and difftap.10 with room
TUB_MARGIN = 300          # tub hole beyond the rows inside it: difftap.9 and difftap.11
TRUNK_X0 = 300
TRUNK_RING_ROOM = 3_600   # last trunk to the rows: clears the tub's rings that stick out left


def cards(path: Path) -> Iterator[list[str]]:
    """The words of each netlist line, with comments left out."""
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line and not line.startswith("*"):
            yield line.split()


def instance(words: list[str]) -> tuple[list[str], str, dict[str, float]]:
    """An X line's nodes, its model or subcircuit (without the kit's prefix), and its w, l and m
    where it gives them."""
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    model = nodes.pop().split("__")[-1]
    size = {k: float(params[k]) for k in ("w", "l") if k in params}
    if size:
        size["m"] = int(params.get("m", "1"))
    return nodes, model, size


def read_netlist(path: Path) -> tuple[str, list[str], list[Fet], list[Resistor]]:
    """The subcircuit's name, its ports in order, its transistors and its poly resistors (one
    line each)."""
    name, ports, fets, resistors = "", [], [], []
    for words in cards(path):
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0][0] in "Xx":
            nodes, model, size = instance(words)
            if is_subcell(words):
                continue
            if not {"w", "l"} <= set(size):
                raise ValueError(f"{path}: {words[0]} gives no w and l")
            if model.startswith("res_") and len(nodes) == 3:
                resistors.append(Resistor(words[0][1:], *nodes, model=model, **size))
            elif len(nodes) == 4:
                fets.append(Fet(words[0][1:], *nodes, model=model, **size))
            else:
                raise ValueError(f"{path}: {words[0]} is neither a transistor nor a resistor")
    if not name:
        raise ValueError(f"{path}: no .subckt line")
    return name, ports, fets, resistors


def is_subcell(words: list[str]) -> bool:
    """An X line of one of the project's own cells: no kit prefix and no size."""
    nodes = [w for w in words[1:] if "=" not in w]
    return "__" not in nodes[-1] and not any("=" in w for w in words[1:])


@dataclass
class Subcell:
    """An instance of one of the project's cells: its nodes in the order of the cell's ports."""
    name: str
    nodes: list[str]
    cell: str


def subcells(path: Path) -> list[Subcell]:
    """The instances of the project's own cells in a netlist."""
    return [Subcell(words[0][1:], words[1:-1], words[-1])
            for words in cards(path) if words[0][0] in "Xx" and is_subcell(words)]


@dataclass
class Row:
    """One row of transistors in one well: kind "nw" (P in an n-well) or "tub" (N in a deep
    n-well tub's p-well); net is the body net that taps it. A row of kind "res" holds poly
    resistors over the substrate instead. Its transistors are the drawn slots: whole devices,
    units of a matched device (named M19.1, M19.2) and dummies."""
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
    """Where a transistor sits, from its body terminal: every NMOS is in a tub."""
    return ("nw" if f.polarity == "p" else "tub"), f.b


def ring_net(body: str) -> str:
    """The net of a tub's n-well ring: the tub's own body net, or the supply for a tub at ground.
    The y tub's ring sits at y, so that no junction of it joins y to vdd while the supply is down."""
    return SUPPLY if body == GROUND else body


def device(name: str) -> str:
    """The netlist device a drawn slot belongs to."""
    return name.split(".")[0]


def is_dummy(f: Fet) -> bool:
    return f.name.startswith("dummy.")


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


def slots_width(fets: list[Fet]) -> int:
    return sum(mos_size(f)[0] + SLOT_GAP for f in fets)


def common_centroid(a: Fet, b: Fet, dummies: Iterator[int]) -> list[list[Fet]]:
    """The rows of one matched pair: ABBA of half-size units where the run fits in a row, else
    AB over BA in two rows; AB where each has one finger. A dummy of one finger closes each
    run at both ends; every slot has the same orientation."""
    def unit(f: Fet, k: int, m: int) -> Fet:
        return replace(f, name=f"{f.name}.{k}", m=m)
    if a.m == 1:
        runs = [[unit(a, 1, 1), unit(b, 1, 1)]]
    elif a.m % 2:
        raise ValueError(f"{a.name}: an odd finger count {a.m} > 1 has no common centroid here")
    else:
        h = a.m // 2
        a1, a2, b1, b2 = unit(a, 1, h), unit(a, 2, h), unit(b, 1, h), unit(b, 2, h)
        runs = [[a1, b1, b2, a2]]
        if slots_width(runs[0]) > ROW_MAX:
            runs = [[a1, b1], [b2, a2]]
    rows = []
    for run in runs:
        left, right = (replace(a, name=f"dummy.{next(dummies)}", d=a.b, g=a.b, s=a.b, m=1)
                       for _ in range(2))
        rows.append([left, *run, right])
    return rows


def split_rows(fets: list[Fet], resistors: list[Resistor],
               matched: list[tuple[str, str]] = MATCHED) -> list[Row]:
    """Group by well (n-wells with vdd first, then the tubs with y first) and cut each group into
    rows of about equal width, keeping the netlist's order. A matched pair is one block that is
    never cut; a pair that takes two rows has them to itself. The resistors come last."""
    by_name = {f.name: f for f in fets}
    present = [pair for pair in matched if pair[0] in by_name or pair[1] in by_name]
    if half := [pair for pair in present if pair[0] not in by_name or pair[1] not in by_name]:
        raise ValueError(f"the netlist holds only one device of the matched pairs {half}")
    pair_of: dict[str, tuple[Fet, Fet]] = {}
    for names in present:
        a, b = (by_name[n] for n in names)
        if (a.model, a.w, a.l, a.m, a.b) != (b.model, b.w, b.l, b.m, b.b):
            # Draw what the netlist asks for: an unequal pair is a design fault for the rows to
            # catch, so it is laid out unmatched rather than refused.
            print(f"warning: {a.name} and {b.name} differ in model, size or body; "
                  "drawn without common centroid", file=sys.stderr)
            continue
        pair_of[a.name] = pair_of[b.name] = (a, b)
    groups: dict[tuple[str, str], list[list[list[Fet]]]] = {}
    dummies = itertools.count(1)
    placed: set[str] = set()
    for f in fets:
        if f.name in placed:
            continue
        if f.name in pair_of:
            a, b = pair_of[f.name]
            block = common_centroid(a, b, dummies)
            placed |= {a.name, b.name}
        else:
            block = [[f]]
            placed.add(f.name)
        groups.setdefault(well_of(f), []).append(block)
    order = {"nw": 0, "tub": 1}
    rows: list[Row] = []
    for kind, net in sorted(groups, key=lambda k: (order[k[0]], k[1] != SUPPLY, k[1] == GROUND, k[1])):
        blocks = groups[(kind, net)]
        rows += [Row(kind, net, r) for blk in blocks if len(blk) > 1 for r in blk]
        single = [blk[0] for blk in blocks if len(blk) == 1]
        widths = [slots_width(run) for run in single]
        if single:
            n = math.ceil(sum(widths) / ROW_MAX)
            rows += [Row(kind, net, [f for run in part for f in run]) for part in split(single, widths, n)]
    if wells := [r.name for r in resistors if r.b != GROUND]:
        raise ValueError(f"resistors are drawn over the substrate only; {wells} sit in a well")
    if resistors:
        widths = [(res_size(r)[0] + RES_GAP) * r.m for r in resistors]
        n = math.ceil(sum(widths) / ROW_MAX)
        rows += [Row("res", GROUND, [], run) for run in split(resistors, widths, n)]
    return rows


def same_well(upper: Row, lower: Row) -> bool:
    return upper.kind != "res" and (upper.kind, upper.net) == (lower.kind, lower.net)


def row_gap(upper: Row, lower: Row) -> int:
    """FEOL-to-FEOL distance between consecutive rows (a tub's extent is its p+ ring)."""
    if lower.kind == "res":
        # the rpm keeps rpm.7 from the poly above and rpm.6 from its nsdm, the body poly.9 from
        # its poly and diff, and the whole resistor keeps out of an n-well above
        clear = max(nm("rpm.6"), nm("rpm.7"), nm("poly.9") - RES_SIDE)
        if upper.kind == "res":
            clear = max(clear, nm("rpm.2"))
        if upper.kind == "nw":
            clear += NW_MARGIN
        return max(SAME_WELL_GAP, clear)
    if same_well(upper, lower):
        return SAME_WELL_GAP
    if upper.kind == "nw" and lower.kind == "nw":
        return nm("nwell.2a") + 2 * NW_MARGIN
    if upper.kind == "tub" and lower.kind == "tub":
        return nm("dnwell.3") - 2 * DNW_TO_EDGE
    if "tub" in (upper.kind, lower.kind) and "nw" in (upper.kind, lower.kind):
        return nm("nwell.7") + NW_MARGIN - DNW_TO_EDGE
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


def row_nets(row: Row, first_in_tub: bool = False) -> list[str]:
    """The nets a row's stubs reach, in order of first use; the first row of a tub also takes
    its two rings' nets."""
    if row.kind == "res":   # no tap: the substrate under the resistors is their body
        nets = [n for r in row.resistors for n in (r.r0, r.r1)]
    else:
        nets = [row.net]
        if first_in_tub:
            nets += [ring_net(row.net), GROUND]
        for f in row.fets:
            nets += [f.d, f.s, f.g]
    return list(dict.fromkeys(nets))


def pitches(net: str) -> int:
    return X_TRACKS if net in X_NETS else 1


def track_width(net: str) -> int:
    return TRACK_W if net not in X_NETS else X_TRACKS * TRACK_PITCH - (TRACK_PITCH - TRACK_W)


def trunk_width(net: str) -> int:
    return X_TRUNK_W if net in X_NETS else STUB_W


def x_stubs(m: Mos) -> list[int]:
    """Where the extra stubs of an x-port terminal land along its bar: every X_STUB_PITCH,
    clear of the device's own three stubs."""
    xc = m.landing["s"][0]
    xs = range(m.x0 + STUB_PITCH // 2, m.x0 + m.width - STUB_PITCH // 2 + 1, X_STUB_PITCH)
    return [x for x in xs if abs(x - xc) > 2 * STUB_PITCH]


def draw(cv: Canvas, ports: list[str], fets: list[Fet], resistors: list[Resistor],
         matched: list[tuple[str, str]] = MATCHED) -> Plan:
    """Place and draw every row, well and tub; return where each terminal's stub lands. Each net
    of `ports` gets a trunk, and so does every net that reaches more than one row."""
    rows = split_rows(fets, resistors, matched)
    firsts = [r for r, row in enumerate(rows)
              if row.kind == "tub" and not (r and same_well(rows[r - 1], row))]
    seen: dict[str, int] = {}
    for r, row in enumerate(rows):
        for net in row_nets(row, r in firsts):
            seen[net] = seen.get(net, 0) + 1
    trunk_nets = list(dict.fromkeys([*ports, *(n for n, k in seen.items() if k > 1)]))
    trunks: dict[str, int] = {}
    x = TRUNK_X0
    for i, net in enumerate(trunk_nets):
        if i:
            prev = trunk_width(trunk_nets[i - 1])
            x += max(STUB_PITCH, (prev + trunk_width(net)) // 2 + nm("met4.2") + 100)
        trunks[net] = x
    x0 = x + trunk_width(trunk_nets[-1]) // 2 + TRUNK_RING_ROOM

    stubs: dict[tuple[str, str], Stub] = {}
    tracks: dict[tuple[int, str], int] = {}
    tubs: list[Tub] = []
    above = TAP_GAP + TAP_H + nm("psd.5a")       # diffusion top to the tap strip's implant top
    band = TUB_MARGIN + nm("nwell.6") + nm("nwell.5a") + GUARD   # tub extent to its hole's rows
    floor = 0           # the lowest extent or track drawn so far
    prev: Row | None = None
    tub_rows: list[int] = []
    for r, row in enumerate(rows):
        nets = row_nets(row, r in firsts)
        need = sum(pitches(n) for n in nets) * TRACK_PITCH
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
            row.ytop = top - above - (band if r in firsts else 0)
            row.top, row.bottom = row.ytop + above, row.ytop - depth
            for f in row.fets:
                m = mos(cv, f, x, row.ytop)
                row.mos.append(m)
                if f.d in X_NETS and f.s in X_NETS:
                    raise ValueError(f"{f.name}: both its drain and source are x-port nets")
                for t in "dsg":
                    net = getattr(f, t)
                    stubs[(f.name, t)] = Stub(net, *m.landing[t], r)
                    if net in X_NETS and t != "g":
                        for k, sx in enumerate(x_stubs(m)):
                            stubs[(f.name, f"{t}.{k + 1}")] = Stub(net, sx, m.landing[t][1], r)
                x += m.width + SLOT_GAP
            row.x1 = x - SLOT_GAP + ROW_RIGHT
            bar = tap_strip(cv, row.x0, row.x1, row.ytop + TAP_GAP, "n" if row.kind == "nw" else "p")
            stubs[("tap", str(r))] = Stub(row.net, row.x0 + ROW_LEFT // 2 - 50, bar[1] + BAR // 2, r)

        row.region = (min(row.bottom, row.top - need), row.top)
        y = row.region[1]
        for net in nets:
            h = pitches(net) * TRACK_PITCH
            tracks[(r, net)] = y - h // 2
            y -= h
        floor = row.region[0]
        if row.kind == "tub":
            tub_rows.append(r)
            last = r + 1 == len(rows) or not same_well(row, rows[r + 1])
            if last:
                # one tub round the run of rows of this body net, their tracks inside its hole
                inside = [rows[k] for k in tub_rows]
                hole = grow((x0, floor, max(w.x1 for w in inside), inside[0].top), TUB_MARGIN)
                tub = deep_nwell_tub(cv, hole)
                tubs.append(tub)
                first = tub_rows[0]
                stubs[("ring", str(first))] = Stub(ring_net(row.net), tub.ring_x,
                                                   tracks[(first, ring_net(row.net))], first)
                stubs[("guard", str(first))] = Stub(GROUND, tub.guard_x, tracks[(first, GROUND)], first)
                floor = tub.outer[1]
                tub_rows = []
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


def feedback_keys(plan: Plan) -> list[tuple[str, str]]:
    """The gate stubs of every drawn unit of the feedback device."""
    name, t = FEEDBACK_WIRE
    return [k for k in plan.stubs if device(k[0]) == name and k[1] == t]


def crossing(cv: Canvas, x: int, y: int, net: str) -> None:
    """A trunk meets one of its tracks: via2 there, and for an x net arrays of via2 and via3
    over the whole crossing, into the met4 strap."""
    if net not in X_NETS:
        via2(cv, x, y)
        return
    half_x, half_y = X_TRUNK_W // 2, track_width(net) // 2
    box = (x - half_x, y - half_y, x + half_x, y + half_y)
    via_array(cv, "via2", grow(box, -max(nm("via2.5"), nm("met3.5"))))
    via_array(cv, "via3", grow(box, -max(nm("via3.5"), nm("met4.3"))))


def route(cv: Canvas, plan: Plan, ports: list[str], skip: list[tuple[str, str]]) -> None:
    """Every stub but those in `skip`, every track, every trunk, and the port labels."""
    for key in plan.stubs:
        if key not in skip:
            draw_stub(cv, plan, key)
    for (r, net), y in plan.tracks.items():
        xs = [s.x for s in plan.stubs.values() if s.row == r and s.net == net]
        if net in plan.trunks:
            t = plan.trunks[net]
            xs += [t, t - trunk_width(net) // 2 + TRACK_END, t + trunk_width(net) // 2 - TRACK_END]
            crossing(cv, t, y, net)
        track(cv, y, min(xs), max(xs), track_width(net))
    for net, x in plan.trunks.items():
        ys = [y for (r, n), y in plan.tracks.items() if n == net]
        top = max(ys) + 400 + track_width(net) // 2
        h = trunk_width(net) // 2
        end = max(STUB_END, track_width(net) // 2)
        cv.rect("met2", (x - h, min(ys) - end, x + h, top + STUB_END))
        metal = "met2"
        if net in X_NETS:
            metal = "met4"
            cv.rect("met4", (x - h, min(ys) - end, x + h, top + STUB_END))
        if net in ports:
            cv.pin(metal, (x - h, top - STUB_END, x + h, top + STUB_END), net)


# ---- SUBCELLS ------------------------------------------------------------------------------------
# A subcell sits under the rows, left edges aligned. Each of its ports rises on met2 from its pin
# to a met3 wire of its own in the gap above it, and the conveyor's trunk of the same net comes
# down to the same wire.
SUBCELL_TOP_GAP = 2_000   # the conveyor's extent to the first wire
SUBCELL_GAP = 2_500       # the last wire to the subcell's extent; clears the rows' wells with room
# Inner nets of a subcell that the benches name, with a text in this cell's top cell on the
# subcell's own metal. Under a layout fault signoff names nets by the top cell's labels only, and
# the benches' v(xdut.xbias.e1) reaches the net xbias_e1; so the text is the instance's name and
# the net's, as signoff flattens a matched netlist's names.
NAMED = {"bias": ("e1", "n2")}


def subckt_ports(path: Path) -> list[str]:
    """The ports of a netlist's subcircuit, in order."""
    for words in cards(path):
        if words[0].lower() == ".subckt":
            return words[2:]
    raise ValueError(f"{path}: no .subckt line")


def subcell_layout(sub: Subcell, netlist: Path) -> gdstk.Cell:
    """A subcell drawn by its own generator from its netlist beside this one."""
    from tubas.layout import bias   # it draws its rows with this module
    builders = {"bias": bias.build}
    if sub.cell not in builders:
        raise ValueError(f"{sub.name}: no layout generator draws the cell {sub.cell}")
    source = netlist.parent / f"{sub.cell}.spice"
    if not source.is_file():
        raise FileNotFoundError(f"{source} is missing: the subcell {sub.name} is drawn from it")
    with tempfile.TemporaryDirectory() as folder:
        lib = builders[sub.cell](source, Path(folder) / f"{sub.cell}.gds")
    return lib[sub.cell]


def pin_boxes(cell: gdstk.Cell) -> dict[str, tuple[int, tuple[int, int, int, int]]]:
    """Each port label of a cell: its layer and the pin shape under it."""
    found = {}
    for label in cell.labels:
        if label.texttype != LABEL_DATATYPE:
            continue
        under = [p for p in cell.polygons if p.layer == label.layer
                 and p.datatype == PIN_DATATYPE and p.contain(label.origin)]
        if not under:
            raise ValueError(f"{cell.name}: the label {label.text} has no pin shape")
        found[label.text] = (label.layer, to_box(under[0]))
    return found


def named_points(cell: gdstk.Cell) -> dict[str, tuple[int, int, int]]:
    """Each net-name text of a cell (on a drawing type): its layer and point."""
    return {label.text: (label.layer, round(label.origin[0] * 1000), round(label.origin[1] * 1000))
            for label in cell.labels if label.texttype != LABEL_DATATYPE}


def place_subcells(cv: Canvas, plan: Plan, netlist: Path) -> list[gdstk.Cell]:
    """Place each subcell under the conveyor and wire its ports to the conveyor's trunks."""
    placed = []
    for sub in subcells(netlist):
        child = subcell_layout(sub, netlist)
        pins = pin_boxes(child)
        ports = subckt_ports(netlist.parent / f"{sub.cell}.spice")
        if sorted(pins) != sorted(ports) or len(ports) != len(sub.nodes):
            raise ValueError(f"{sub.name}: the cell {sub.cell} has pins {sorted(pins)} for "
                             f"ports {ports}, and the instance names {len(sub.nodes)} nodes")
        (cx0, cy0), _ = cv.cell.bounding_box()
        (sx0, _), (_, sy1) = child.bounding_box()
        wires = {net: round(cy0 * 1000) - SUBCELL_TOP_GAP - k * TRACK_PITCH
                 for k, net in enumerate(sub.nodes)}
        top = min(wires.values()) - SUBCELL_GAP
        dx, dy = round((cx0 - sx0) * 1000), top - round(sy1 * 1000)
        cv.cell.add(gdstk.Reference(child, (dx / 1000, dy / 1000)))
        placed.append(child)
        rises = []
        for port, net in zip(ports, sub.nodes):
            if net not in plan.trunks:
                raise ValueError(f"{sub.name}: its net {net} has no trunk in the conveyor")
            layer, b = pins[port]
            if layer != LAYER["met2"][0]:
                raise ValueError(f"{sub.name}: its pin {port} is not on met2")
            px = (b[0] + b[2]) // 2 + dx
            y = wires[net]
            rise = (b[0] + dx, b[1] + dy, b[2] + dx, y + STUB_END)
            cv.rect("met2", rise)
            via2(cv, px, y)
            tx = plan.trunks[net]
            lowest = min(ty for (r, n), ty in plan.tracks.items() if n == net)
            drop = (tx - STUB_W // 2, y - STUB_END, tx + STUB_W // 2, lowest)
            cv.rect("met2", drop)
            via2(cv, tx, y)
            track(cv, y, min(px, tx), max(px, tx))
            rises += [(net, rise), (net, drop)]
        # the rises and the trunks' drops of different nets keep met2 spacing
        for (a, p), (b_net, q) in itertools.combinations(rises, 2):
            if a != b_net and overlaps(grow(p, nm("met2.2")), q):
                raise ValueError(f"{sub.name}: the met2 of {a} comes too near that of {b_net}")
        # texts on the nets that the benches name: the trunk's met2 for the subcell's port nets,
        # a square of the subcell's own metal for its inner nets
        for net in sub.nodes:
            if net not in ("vdd", "vss"):
                name_net(cv, "met2", plan.trunks[net], wires[net] + STUB_END + 200, net)
        points = named_points(child)
        for inner in NAMED.get(sub.cell, ()):
            if inner not in points:
                raise ValueError(f"{sub.cell} names no net {inner} in its layout")
            layer, x, y = points[inner]
            metal = next(m for m in ("met1", "met2", "met3", "met4") if LAYER[m][0] == layer)
            half = TRACK_W // 2
            cv.rect(metal, (x + dx - half, y + dy - half, x + dx + half, y + dy + half))
            name_net(cv, metal, x + dx, y + dy, f"x{sub.name}_{inner}".lower())
    return placed


def build(netlist: Path, out: Path, lef: Path | None = None) -> gdstk.Library:
    """Draw the cell of `netlist` into the GDS `out`, and its LEF abstract into `lef` if given."""
    name, ports, fets, resistors = read_netlist(netlist)
    inner = [n for sub in subcells(netlist) for n in sub.nodes if n not in ports]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    cv = Canvas(cell)
    # A subcell's nets take their trunks before the supplies', where ibias had its port's trunk.
    supplies = [n for n in ports if n in (SUPPLY, GROUND)]
    trunks = [n for n in ports if n not in supplies] + inner + supplies
    plan = draw(cv, list(dict.fromkeys(trunks)), fets, resistors)
    route(cv, plan, ports, skip=feedback_keys(plan))
    for key in feedback_keys(plan):   # the xn follower's feedback wire: dn to M12's gate
        draw_stub(cv, plan, key)
    for child in place_subcells(cv, plan, netlist):
        lib.add(child, *child.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    if lef is not None:
        # the abstract covers the subcells' metal too, but none of their labels
        flat = gdstk.Cell(name)
        flat.add(*cell.get_polygons(), *cell.labels)
        write_lef(flat, ports, lef, generator="tubas/layout/dccii.py")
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
