from __future__ import annotations

import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from tubas.layout import dccii
from tubas.layout.lef import write_lef
from tubas.layout.primitives import (BAR, TAP_H, Box, Canvas, Capacitor, MimCap, PolyResistor,
                                     Resistor, cap_mim_m3_1, contact_ring, grow, mim_size,
                                     overlaps, res_xhigh_po, to_box, union, via_array,
                                     xhigh_size)
from tubas.layout.rules import LABEL_DATATYPE, LAYER, nm

# The resistor row from the left, the conveyor beyond its right end. R2's units at the ends, R3's
# inside them and R1 in the middle share one centroid, and a dummy closes each end.
ROW = ("R2A", "R3A", "R1", "R3B", "R2B")
DUMMY = "dummy"

# Conveyor ports by role: the x ports that reach R1 and R2, and the z port that is the output
X_PORTS = ("xp", "xn")
Z_PORT = "z"

X_WIRE = 1_600            # met4 width of the x-port wires, as the conveyor's x trunks
STRAP = 1_600             # met4 strap down the MiM column, c's only met4 over the plate
WIRE = 600                # met3 width of the output and ground wires, met2 of vcm
JOINT_W = 500             # met1 width of a series joint under the row
GAP = 500                 # guard ring's outer edge to the conveyor's extent
ROOM = 1_000              # guard ring's inner edge to the passives; clears poly.9 with room
ROOM_RIGHT = 1_800        # ... on the conveyor's side, where the vcm riser runs
RING_OUT = TAP_H + nm("psd.5a")   # guard ring's inner edge to its outer one
PIN_H = 400
SLACK = 100               # room past a spacing rule
OVERLAP = 100             # a wire's reach into the pad or plate it lands on
JOINT_GAP = 300           # met1 joints: head pads to the first line, and line to line
RISER_INSET = 400         # vcm riser to the guard ring's inner edge
TAB_H = 800               # vcm riser's via2 tab over the MiM plate
TIE_W = 1_400             # ground's via patch on the ring's top side ...
TIE_GAP = 600             # ... and its gap to the vcm riser
SPACE = {"met1": nm("met1.2"), "met2": nm("met2.2"), "met3": nm("met3.2"), "met4": nm("met4.2")}


@dataclass
class Instance:
    """A subcircuit instance: its nodes in the order of the subcircuit's ports."""
    name: str
    nodes: list[str]
    cell: str


@dataclass
class Netlist:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)


def read_netlist(path: Path) -> Netlist:
    """The filter's subcircuit: its ports, the conveyor instance, resistors and MiM capacitors."""
    net: Netlist | None = None
    for words in dccii.cards(path):
        if words[0].lower() == ".subckt":
            net = Netlist(words[1], words[2:])
        elif words[0][0] in "Xx" and net is not None:
            nodes, model, size = dccii.instance(words)
            name = words[0][1:]
            if not size:
                net.instances.append(Instance(name, nodes, model))
            elif model.startswith("res_") and len(nodes) == 3:
                net.resistors.append(Resistor(name, *nodes, model=model, **size))
            elif model.startswith("cap_mim") and len(nodes) == 2:
                net.capacitors.append(Capacitor(name, *nodes, model=model, **size))
            else:
                raise ValueError(f"{path}: {words[0]} is neither a subcircuit, a resistor "
                                 "nor a MiM")
    if net is None:
        raise ValueError(f"{path}: no .subckt line")
    return net


# ---- CONVEYOR ------------------------------------------------------------------------------------

@dataclass
class Core:
    """The placed conveyor: its cell, ports in order, extent, each port's pin metal and box, and
    its drawn metal for the clearance checks."""
    cell: gdstk.Cell
    ports: list[str]
    box: Box
    pins: dict[str, tuple[str, Box]]
    shapes: dict[str, list[Box]]


def conveyor(netlist: Path) -> Core:
    """Build the conveyor with its own generator, and read its pins back from the drawn cell."""
    with tempfile.TemporaryDirectory() as folder:
        lib = dccii.build(netlist, Path(folder) / "conveyor.gds")
    cell = lib.top_level()[0]
    metals = {LAYER[m][0]: m for m in SPACE}
    pins: dict[str, tuple[str, Box]] = {}
    for label in cell.labels:
        if label.texttype != LABEL_DATATYPE:   # a net's name, no port
            continue
        metal = metals[label.layer]
        under = [p for p in cell.polygons if p.layer == label.layer
                 and p.datatype != LAYER[metal][1] and p.contain(label.origin)]
        if not under:
            raise ValueError(f"the conveyor's label {label.text} has no pin shape")
        pins[label.text] = (metal, to_box(under[0]))
    shapes = {m: [to_box(p) for p in cell.get_polygons() if (p.layer, p.datatype) == LAYER[m]]
              for m in SPACE}
    _, ports, _, _ = dccii.read_netlist(netlist)
    return Core(cell, ports, to_box(gdstk.rectangle(*cell.bounding_box())), pins, shapes)


def check_clear(core: Core, metal: str, b: Box, own: list[Box]) -> None:
    """Refuse a wire that would come within its layer's spacing of the conveyor's metal, but for
    the metal of its own net in `own`."""
    near = grow(b, SPACE[metal])
    hit = [s for s in core.shapes[metal] if overlaps(near, s)]
    if not hit:
        return
    rest = gdstk.boolean(gdstk.rectangle((near[0], near[1]), (near[2], near[3])),
                         [gdstk.rectangle((o[0], o[1]), (o[2], o[3])) for o in own], "not")
    found = gdstk.boolean(rest, [gdstk.rectangle((s[0], s[1]), (s[2], s[3])) for s in hit], "and")
    if found:
        raise ValueError(f"the {metal} wire {b} comes too near the conveyor's {metal} at "
                         f"{to_box(found[0])}")


# ---- WIRES ---------------------------------------------------------------------------------------

def stack(cv: Canvas, pad: Box, metal: str) -> None:
    """Via arrays over a head's met1 pad up to `metal`, with a pad of each metal on the way."""
    inner = grow(pad, -max(nm("via.5a"), nm("met2.5"), nm("via2.5"), nm("met3.5"), nm("via3.5")))
    for cut, upper in (("via", "met2"), ("via2", "met3"), ("via3", "met4")):
        via_array(cv, cut, inner)
        cv.rect(upper, pad)
        if upper == metal:
            return


def landing(cv: Canvas, x: int, y: int) -> Box:
    """A via2 where a met3 wire crosses its net's met2 line, with pads on both metals."""
    h = nm("via2.1a") // 2
    e = h + max(nm("via2.5"), nm("met3.5"))
    pad = (x - e, y - e, x + e, y + e)
    cv.rect("via2", (x - h, y - h, x + h, y + h))
    cv.rect("met2", pad)
    cv.rect("met3", pad)
    return pad


@dataclass
class Slot:
    """One unit of the resistor row: its device (or DUMMY), the nets of its top and bottom heads."""
    name: str
    top: str
    bottom: str


def row_slots(net: Netlist, up: set[str]) -> list[Slot]:
    """The row in ROW's order, each unit turned so that the net it takes up to the conveyor or to
    vcm is at its top head; units are all drawn alike, only their heads' nets differ."""
    by_name = {r.name: r for r in net.resistors}
    if sorted(by_name) != sorted(ROW):
        raise ValueError(f"the filter's resistors are {sorted(by_name)}, not the row {sorted(ROW)}")
    slots = [Slot(DUMMY, dccii.GROUND, dccii.GROUND)]
    for name in ROW:
        r = by_name[name]
        if (r.r0 in up) == (r.r1 in up):
            raise ValueError(f"{name}: one head must take {sorted(up)}, the other not")
        slots.append(Slot(name, r.r0, r.r1) if r.r0 in up else Slot(name, r.r1, r.r0))
    slots.append(Slot(DUMMY, dccii.GROUND, dccii.GROUND))
    return slots


# ---- FLOORPLAN AND ROUTING -----------------------------------------------------------------------

@dataclass
class Plan:
    slots: list[Slot]
    resistors: list[PolyResistor]     # in the row's order, dummies too
    mims: list[MimCap]
    ring: Box                          # the guard ring's inner edge
    top: int                           # the cell's top edge, where the pins are


def draw(cv: Canvas, net: Netlist, core: Core) -> Plan:
    """Draw the passives left of the conveyor in their guard ring, and route every net."""
    (placed,) = net.instances
    if placed.cell != core.cell.name or len(placed.nodes) != len(core.ports):
        raise ValueError(f"{placed.name} is no instance of the conveyor {core.cell.name}")
    port_net = dict(zip(core.ports, placed.nodes))
    xp, xn = (port_net[p] for p in X_PORTS)
    out = port_net[Z_PORT]
    (cap,) = net.capacitors
    c, vcm = cap.c0, cap.c1
    slots = row_slots(net, {xp, xn, out, vcm})
    unit = net.resistors[0]
    if any((r.model, r.w, r.l, r.m) != (unit.model, unit.w, unit.l, 1) for r in net.resistors):
        raise ValueError("the row's units differ in model or size, or have m > 1")
    pitch = xhigh_size(unit)[0] + nm("urpm.2")
    plate_w, plate_h = mim_size(cap)
    unit_pitch = plate_h - 2 * nm("capm.3") + nm("capm.2a")
    core_left, core_bottom, _, _ = core.box
    # measure a head's met1 pad on a scratch unit
    probe = res_xhigh_po(Canvas(gdstk.Cell("probe")), unit, 0, 0).pads["r0"]
    head_drop = -(probe[1] + probe[3]) // 2        # rpm top edge to the top head's centre
    pad_half = (probe[3] - probe[1]) // 2

    # HEIGHTS from the top: the ground wire on the ring's top side clears the conveyor's met3,
    # then the output and xn wires, then the heads with the xp wire
    _, vss_pin = core.pins["vss"]
    reach = vss_pin[2] + SPACE["met3"] + WIRE
    core_met3_top = max(b[3] for b in core.shapes["met3"] if b[0] < reach)
    y_ring = core_met3_top + SPACE["met3"] + WIRE // 2 + SLACK
    ring_in_top = y_ring - TAP_H // 2
    y_cross = y_ring - WIRE - SPACE["met3"] - SLACK
    y_head = y_cross - X_WIRE // 2 - SPACE["met4"] - pad_half - SLACK
    res_top = y_head + head_drop
    assert ring_in_top - res_top >= nm("poly.9")

    ring_in_right = core_left - GAP - RING_OUT
    row_right = ring_in_right - ROOM_RIGHT
    row_left = row_right - len(slots) * pitch + nm("urpm.2")

    # RESISTOR ROW
    by_name = {r.name: r for r in net.resistors}
    units = [by_name[s.name] if s.name != DUMMY
             else replace(unit, name=f"{DUMMY}.{k}", r0=s.top, r1=s.bottom, b=dccii.GROUND)
             for k, s in enumerate(slots)]
    bodies = [res_xhigh_po(cv, r, row_left + k * pitch, res_top) for k, r in enumerate(units)]
    top_pad = [b.pads["r0"] for b in bodies]
    bottom_pad = [b.pads["r1"] for b in bodies]
    pad_floor = bottom_pad[0][1]

    # series joints under the row on met1, the narrower span nearer the row
    spans: dict[str, list[int]] = {}
    for k, s in enumerate(slots):
        if s.name != DUMMY and s.bottom != c:
            spans.setdefault(s.bottom, []).append(k)
    levels = sorted(spans.values(), key=lambda ends: max(ends) - min(ends))
    for level, ends in enumerate(levels):
        if len(ends) != 2:
            raise ValueError(f"a series joint under the row joins {len(ends)} heads")
        line_top = pad_floor - JOINT_GAP - level * (JOINT_W + JOINT_GAP)
        line_bottom = line_top - JOINT_W
        for k in ends:
            cv.rect("met1", (bottom_pad[k][0], line_bottom, bottom_pad[k][2], pad_floor + OVERLAP))
        cv.rect("met1", (bottom_pad[ends[0]][0], line_bottom, bottom_pad[ends[1]][2], line_top))
    joints_floor = pad_floor - JOINT_GAP - len(levels) * (JOINT_W + JOINT_GAP)

    # MIM COLUMN: units one above the other on one met3 plate, tied by one met4 strap under R1
    (c_slot,) = [k for k, s in enumerate(slots) if s.bottom == c]
    c_pad = bottom_pad[c_slot]
    c_x = (c_pad[0] + c_pad[2]) // 2
    strap = (c_x - STRAP // 2, c_x + STRAP // 2)
    plate_top = min(joints_floor, pad_floor - nm("capm.2b")) - JOINT_GAP
    col_x0 = ring_in_right - ROOM - plate_w
    mims = [cap_mim_m3_1(cv, cap, col_x0, plate_top - k * unit_pitch, strap)
            for k in range(cap.m)]
    plate = union([m.plate for m in mims])
    tie = union([m.sheet for m in mims])
    cv.rect("met3", plate)
    cv.rect("met4", tie)

    # GUARD RING round the passives, tied to ground
    ring_in = (min(row_left, col_x0) - ROOM, plate[1] - ROOM, ring_in_right, ring_in_top)
    contact_ring(cv, ring_in, "p")
    top = ring_in_top + RING_OUT

    # dummies: both heads to the ring's nearer side on met1
    for k, side in ((0, ring_in[0] - TAP_H // 2), (len(slots) - 1, ring_in[2] + TAP_H // 2)):
        for pad in (top_pad[k], bottom_pad[k]):
            y = (pad[1] + pad[3]) // 2
            lo, hi = sorted((side, (pad[0] + pad[2]) // 2))
            cv.rect("met1", (lo - BAR // 2, y - BAR // 2, hi + BAR // 2, y + BAR // 2))

    # c: R1's bottom head straight down to the MiM strap on met4
    stack(cv, c_pad, "met4")
    cv.rect("met4", (c_pad[0], tie[3] - OVERLAP, c_pad[2], c_pad[3]))

    # vcm: its heads joined on met2 to a riser along the ring's inner side, down to a tab of the
    # plate and up to the top edge for its pin
    vcm_slots = [k for k, s in enumerate(slots) if s.top == vcm]
    riser = (ring_in[2] - RISER_INSET - WIRE, plate[3] + SLACK, ring_in[2] - RISER_INSET, top)
    for k in vcm_slots:
        stack(cv, top_pad[k], "met2")
    cv.rect("met2", (top_pad[vcm_slots[0]][0], y_head - WIRE // 2, riser[2], y_head + WIRE // 2))
    cv.rect("met2", riser)
    tab = (riser[0], riser[1], riser[2], riser[1] + TAB_H)
    cv.rect("met3", (plate[2] - WIRE, plate[3] - OVERLAP, riser[2], tab[3]))
    via_array(cv, "via2", grow(tab, -max(nm("via2.5"), nm("met3.5"))))
    cv.pin("met2", (riser[0], top - PIN_H, riser[2], top), vcm)

    # the row's order must let each wire out without a crossing on its metal
    (xp_slot,) = [k for k, s in enumerate(slots) if s.top == xp]
    (xn_slot,) = [k for k, s in enumerate(slots) if s.top == xn]
    (out_slot,) = [k for k, s in enumerate(slots) if s.top == out]
    if not (xn_slot < xp_slot and out_slot < xp_slot < min(vcm_slots)):
        raise ValueError("the row must hold xn and the output left of xp, and vcm right of it")

    # x ports on met4: xp at the heads' height, xn above it, each down its conveyor strap
    wires: list[tuple[str, Box, list[Box]]] = []
    for port, k, y in (("xp", xp_slot, y_head), ("xn", xn_slot, y_cross)):
        metal, pin = core.pins[port]
        if metal != "met4":
            raise ValueError(f"the conveyor's {port} pin is on {metal}, not on its met4 strap")
        stack(cv, top_pad[k], "met4")
        left = (top_pad[k][0] + top_pad[k][2]) // 2 - X_WIRE // 2
        strap = [(pin[0], core_bottom, pin[2], pin[3])]
        wires += [("met4", (left, top_pad[k][1], left + X_WIRE, y + X_WIRE // 2), []),
                  ("met4", (left, y - X_WIRE // 2, pin[2], y + X_WIRE // 2), strap),
                  ("met4", (pin[0], pin[1], pin[2], y + X_WIRE // 2), strap)]

    # output: met3 up from its head and over to the z trunk
    stack(cv, top_pad[out_slot], "met3")
    left = (top_pad[out_slot][0] + top_pad[out_slot][2]) // 2 - WIRE // 2
    _, z_pin = core.pins[Z_PORT]
    z_x = (z_pin[0] + z_pin[2]) // 2
    wires += [("met3", (left, top_pad[out_slot][1], left + WIRE, y_cross + WIRE // 2), []),
              ("met3", (left, y_cross - WIRE // 2, z_x + WIRE // 2, y_cross + WIRE // 2), [])]

    # ground: vias on the ring's top side, over to the vss trunk on met3
    vss_x = (vss_pin[0] + vss_pin[2]) // 2
    on_ring = (riser[0] - TIE_GAP - TIE_W, y_ring - BAR // 2, riser[0] - TIE_GAP, y_ring + BAR // 2)
    via_array(cv, "via", grow(on_ring, -nm("via.4a")))
    cv.rect("met2", grow(on_ring, nm("met2.5")))
    via_array(cv, "via2", on_ring)
    wires.append(("met3", (on_ring[0] - nm("met3.5"), y_ring - WIRE // 2, vss_x + WIRE // 2,
                           y_ring + WIRE // 2), []))
    for metal, b, own in wires:
        check_clear(core, metal, b, own)
        cv.rect(metal, b)

    # PINS: the trunks of the conveyor's ports that are the filter's, carried up to the top edge
    landings = {Z_PORT: y_cross, "vss": y_ring}
    for port, apf_net in port_net.items():
        metal, pin = core.pins[port]
        if apf_net not in net.ports or metal != "met2":
            continue
        trunk = [(pin[0], core_bottom, pin[2], pin[3])]
        column = (pin[0], pin[1], pin[2], top)
        check_clear(core, "met2", column, trunk)
        cv.rect("met2", column)
        if port in landings:
            pad = landing(cv, (pin[0] + pin[2]) // 2, landings[port])
            check_clear(core, "met2", pad, trunk)
            check_clear(core, "met3", pad, [])
        cv.pin("met2", (pin[0], top - PIN_H, pin[2], top), apf_net)
    return Plan(slots, bodies, mims, ring_in, top)


def build(netlist: Path, conveyor_netlist: Path, out: Path,
          lef: Path | None = None) -> gdstk.Library:
    """Draw the filter of `netlist` round the conveyor of `conveyor_netlist`, placed as a cell
    reference, into the GDS `out`, and its LEF abstract into `lef` if given."""
    net = read_netlist(netlist)
    core = conveyor(conveyor_netlist)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(net.name)
    lib.add(core.cell, *core.cell.dependencies(True))
    cell.add(gdstk.Reference(core.cell))
    draw(Canvas(cell), net, core)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    if lef is not None:
        # The abstract covers the conveyor's metal too, but none of its labels, which name its
        # own ports and not the filter's.
        flat = gdstk.Cell(net.name)
        flat.add(*cell.get_polygons(), *cell.labels)
        write_lef(flat, net.ports, lef, generator="tubas/layout/apf.py")
    return lib


def main(argv: list[str]) -> int:
    netlist, conveyor_netlist, out, lef = (Path(a) for a in argv[1:5])
    lib = build(netlist, conveyor_netlist, out, lef)
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"wrote {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
