from pathlib import Path

import gdstk

from tubas.layout.rules import LAYER, nm

Box = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm

# Drawn the way tubas.layout.primitives draws a tub, in nm
HOLE: Box = (0, 0, 4000, 3000)                       # the isolated p-well
TAP_H = nm("licon.1") + 2 * nm("licon.7")            # 410, tap ring width
BAND = nm("nwell.5a") + nm("nwell.6")                # n-well ring width
TAP_IN = (BAND - TAP_H) // 2                         # hole edge to the n+ tap ring
GUARD_OUT = 300                                      # n-well ring to the p+ ring
CUT, PITCH = nm("licon.1"), nm("licon.1") + nm("licon.2")
GAP = 150                                            # one minimum tap width (difftap.1)
GATE: Box = (1400, 1000, 1550, 1500)                 # poly over diff


def grow(b: Box, d: int) -> Box:
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def n_tap_ring() -> tuple[Box, Box]:
    return grow(HOLE, TAP_IN + TAP_H), grow(HOLE, TAP_IN)


def guard_ring() -> tuple[Box, Box]:
    inner = grow(HOLE, BAND + GUARD_OUT)
    return grow(inner, TAP_H), inner


class Case:
    def __init__(self):
        self.cell = gdstk.Cell("tub")

    def rect(self, layer: str, b: Box) -> gdstk.Polygon:
        num, dt = LAYER[layer]
        return gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000),
                               layer=num, datatype=dt)

    def add(self, layer: str, b: Box) -> None:
        self.cell.add(self.rect(layer, b))

    def ring(self, layer: str, outer: Box, inner: Box, cut: Box | None = None) -> None:
        num, dt = LAYER[layer]
        shape = gdstk.boolean(self.rect(layer, outer), self.rect(layer, inner), "not",
                              layer=num, datatype=dt)
        if cut:
            shape = gdstk.boolean(shape, self.rect(layer, cut), "not", layer=num, datatype=dt)
        self.cell.add(*shape)

    def contacts(self, outer: Box, inner: Box, gap: int | None = None) -> None:
        """licon1 along the ring's centre line, corners kept one tap width clear; with gap, the
        bottom side's row opens that far edge to edge in its middle."""
        c = grow(inner, TAP_H // 2)
        keep = TAP_H
        sides = [(c[0] + keep, c[2] - keep, True, c[1]), (c[0] + keep, c[2] - keep, True, c[3]),
                 (c[1] + keep, c[3] - keep, False, c[0]), (c[1] + keep, c[3] - keep, False, c[2])]
        for k, (lo, hi, horizontal, at) in enumerate(sides):
            for p in row(lo, hi, gap if k == 0 else None):
                x, y = (p, at - CUT // 2) if horizontal else (at - CUT // 2, p)
                self.add("licon1", (x, y, x + CUT, y + CUT))

    def tub(self, dnwell: bool = True, n_cut: Box | None = None) -> None:
        if dnwell:
            self.add("dnwell", grow(HOLE, nm("nwell.6")))
        self.ring("nwell", grow(HOLE, BAND), HOLE)
        outer, inner = n_tap_ring()
        self.ring("tap", outer, inner, n_cut)
        self.ring("nsdm", grow(outer, nm("nsd.5a")), grow(inner, -nm("nsd.5a")))
        self.contacts(outer, inner)

    def guard(self, p_cut: Box | None = None, gap: int | None = None) -> None:
        outer, inner = guard_ring()
        self.ring("tap", outer, inner, p_cut)
        self.ring("psdm", grow(outer, nm("psd.5a")), grow(inner, -nm("psd.5a")))
        self.contacts(outer, inner, gap)

    def nmos(self, gate: Box) -> None:
        diff = (gate[0] - 400, gate[1], gate[2] + 400, gate[3])
        self.add("diff", diff)
        self.add("poly", (gate[0], gate[1] - nm("poly.8"), gate[2], gate[3] + nm("poly.8")))
        self.add("nsdm", grow(diff, nm("nsd.5a")))

    def write(self, path: Path) -> Path:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        lib.write_gds(path)
        return path


def row(lo: int, hi: int, gap: int | None = None) -> list[int]:
    """Lower edges of a row of cuts centred in [lo, hi], as primitives.cuts places them, with
    one space widened to gap in the middle when gap is given."""
    space = nm("licon.2")
    extra = (gap or space) - space
    n = (hi - lo - extra + space) // PITCH
    start = lo + (hi - lo - extra + space - n * PITCH) // 10 * 5
    places = [start + i * PITCH for i in range(n)]
    return [p + extra if i >= n // 2 else p for i, p in enumerate(places)]


def build(dnwell: bool = True, n_cut: Box | None = None, p_cut: Box | None = None,
          gap: int | None = None, gates: tuple[Box, ...] = (GATE,)) -> Case:
    case = Case()
    case.tub(dnwell, n_cut)
    case.guard(p_cut, gap)
    for gate in gates:
        case.nmos(gate)
    return case


def across(ring: tuple[Box, Box]) -> Box:
    """A gap of one minimum tap width through the bottom side of a ring."""
    outer, inner = ring
    mid = (HOLE[0] + HOLE[2]) // 2
    return (mid - GAP // 2, outer[1] - 10, mid + GAP // 2, inner[1] + 10)


def write(folder: Path, reach: int) -> dict[str, Path]:
    """Every case as a GDS in folder; reach (nm) is the check's contact reach."""
    folder.mkdir(parents=True, exist_ok=True)
    beside = guard_ring()[0][2] + 2000
    cases = {
        "good": build(),
        "p_ring_gap": build(p_cut=across(guard_ring())),
        "n_ring_gap": build(n_cut=across(n_tap_ring())),
        "nmos_outside": build(gates=(GATE, (beside, 1000, beside + 150, 1500))),
        "no_dnwell": build(dnwell=False),
        # a gap in the p+ ring's contacts, edge to edge, just past and just inside twice the reach
        "contact_gap_past": build(gap=2 * reach + 20),
        "contact_gap_inside": build(gap=2 * reach - 20),
        "no_nmos": build(gates=()),
    }
    paths = {name: case.write(folder / f"{name}.gds") for name, case in cases.items()}
    paths["missing"] = folder / "missing.gds"
    paths["garbled"] = folder / "garbled.gds"
    # a GDS whose records break off into junk after its header
    paths["garbled"].write_bytes(paths["good"].read_bytes()[:200] + bytes(range(7, 250, 3)) * 8)
    paths["empty"] = folder / "empty.gds"
    gdstk.Library().write_gds(paths["empty"])
    return paths
