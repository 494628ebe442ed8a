#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tubas.layout.rules import LAYER  # noqa: E402

# Every point of a ring's tap lies within CONTACT_REACH of a licon1 cut, in x and in y. The
# generator keeps its cuts 0.41 um (one tap height) from the corners of the ring's centre line
# and centres the row along each side, which adds up to half a licon pitch (0.17 um); from the
# tap's outer corner that is 0.41 + 0.205 + 0.17 = 0.785 um, inside 0.80.
CONTACT_REACH = 0.80
# Look this far round a tub for pieces of a p+ ring cut open. The generator draws the p+ ring
# about 0.3 um outside the n-well ring.
SEARCH = 2.0
LISTED = 3  # gate positions named in one failure line


class Refusal(Exception):
    pass


# READING

def load(gds: Path, name: str | None) -> tuple[db.Layout, db.Cell]:
    if not gds.is_file():
        raise Refusal(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise Refusal(f"cannot read {gds}: {str(err).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise Refusal(f"{gds} is empty: it holds no cell")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Refusal(f"{gds} has {len(tops)} top cells "
                          f"({', '.join(c.name for c in tops)}); name one")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise Refusal(f"no cell {name} in {gds}")
    if cell.bbox().empty():
        raise Refusal(f"cell {cell.name} in {gds} is empty")
    return layout, cell


def flat(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYER[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# GEOMETRY

class Ruler:
    def __init__(self, dbu: float):
        self.dbu = dbu

    def um(self, v: float) -> str:
        return f"{v * self.dbu:.3f}"

    def place(self, box: db.Box) -> str:
        return (f"at ({self.um(box.left)}, {self.um(box.bottom)}) um, "
                f"{self.um(box.width())} x {self.um(box.height())} um")

    def point(self, box: db.Box) -> str:
        c = box.center()
        return f"({self.um(c.x)}, {self.um(c.y)})"

    def gates(self, gates: db.Region) -> str:
        boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: (b.left, b.bottom))
        named = ", ".join(self.point(b) for b in boxes[:LISTED])
        more = f" and {len(boxes) - LISTED} more" if len(boxes) > LISTED else ""
        return f"at {named}{more}"


def holes(region: db.Region) -> int:
    return sum(p.holes() for p in region.each())


def filled(region: db.Region) -> db.Region:
    return db.Region([db.Polygon(list(p.each_point_hull())) for p in region.each()])


def hole_of(region: db.Region) -> db.Region:
    """The hole of a one-piece, one-hole ring."""
    ring = next(region.each())
    return db.Region(db.Polygon(list(ring.each_point_hole(0))))


def shape_fault(label: str, region: db.Region) -> str | None:
    pieces, count = region.count(), holes(region)
    if pieces == 1 and count == 1:
        return None
    if count == 0:
        return f"{label} is not closed: pieces {pieces}, holes 0"
    return f"{label} is not one closed ring: pieces {pieces}, holes {count}"


def farthest(tap: db.Region, cuts: db.Region) -> int | None:
    """Largest distance (dbu, in x and in y) from a point of the tap to its nearest cut."""
    if cuts.is_empty():
        return None
    box = tap.bbox()
    lo, hi = 0, max(box.width(), box.height())
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (tap - cuts.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


# RINGS

class Check:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.ruler = Ruler(layout.dbu)
        self.reach = round(CONTACT_REACH / layout.dbu)
        self.search = round(SEARCH / layout.dbu)
        self.layers = {name: flat(layout, cell, name) for name in
                       ("dnwell", "nwell", "diff", "tap", "poly", "licon1", "nsdm", "psdm")}
        self.failures: list[str] = []

    def fail(self, text: str) -> None:
        self.failures.append(text)

    def ring_line(self, label: str, ring: db.Region, gates: db.Region) -> str:
        """The ring's place, pieces and holes, area and perimeter, and the NMOS gates it rings."""
        r, dbu = self.ruler, self.ruler.dbu
        text = (f"{label}: {r.place(ring.bbox())}, pieces {ring.count()}, holes {holes(ring)}, "
                f"area {ring.area() * dbu * dbu:.4f} um2, "
                f"perimeter {ring.perimeter() * dbu:.3f} um")
        if ring.count() == 1 and holes(ring) == 1:
            text += f", NMOS gates inside {gates.inside(hole_of(ring)).count()}"
        return text

    def contacts(self, label: str, tap: db.Region) -> str:
        cuts = self.layers["licon1"].interacting(tap)
        far = farthest(tap, cuts)
        if far is None:
            self.fail(f"{label} has no licon1 contact")
            return ", contacts 0"
        if far > self.reach:
            self.fail(f"{label} is not contacted all round: {self.stretch(tap, cuts)}, "
                      f"{self.ruler.um(far)} um from a contact (limit {CONTACT_REACH:.3f} um)")
        return f", contacts {cuts.count()}, farthest tap {self.ruler.um(far)} um from a contact"

    def stretch(self, tap: db.Region, cuts: db.Region) -> str:
        """The largest uncovered piece, as a length along a ring of the tap's mean width."""
        bare = max((tap - cuts.sized(self.reach)).each(), key=lambda p: p.area())
        width = 2 * tap.area() / tap.perimeter()
        return (f"largest uncovered stretch {self.ruler.um(bare.area() / width)} um "
                f"at {self.ruler.point(bare.bbox())}")

    def tub(self, number: int, dnw: db.Region, gates: db.Region,
            others: list[db.Region]) -> db.Region | None:
        """Print one tub and its rings; return the hole of its p+ ring if it has one."""
        r = self.ruler
        print(f"tub {number}: deep n-well {r.place(dnw.bbox())}, "
              f"NMOS gates inside {gates.inside(dnw).count()}")

        # n-well ring over the deep n-well's edge
        label = f"tub {number} n-well ring"
        band = self.layers["nwell"].interacting(dnw.edges())
        pwell = None
        if band.is_empty():
            print(f"{label}: none")
            self.fail(f"tub {number} has no n-well over its deep n-well's edge")
        else:
            print(self.ring_line(label, band, gates))
            fault = shape_fault(label, band)
            if fault:
                self.fail(fault)
            else:
                pwell = hole_of(band)
                if not (dnw.edges().outside_part(band).is_empty()
                        and pwell.edges().outside_part(dnw).is_empty()):
                    self.fail(f"{label} does not straddle the deep n-well's edge")
                    pwell = None
                else:
                    stray = gates.inside(dnw).not_inside(pwell)
                    if not stray.is_empty():
                        self.fail(f"NMOS gates of tub {number} outside the hole of its n-well "
                                  f"ring: {stray.count()}, {r.gates(stray)}")

        # n+ tap ring inside the n-well ring
        label = f"tub {number} n+ tap ring"
        ntap = (self.layers["tap"] & self.layers["nsdm"]).overlapping(band)
        if ntap.is_empty():
            print(f"{label}: none")
            self.fail(f"tub {number} has no n+ tap ring in its n-well ring")
        else:
            line = self.ring_line(label, ntap, gates)
            fault = shape_fault(label, ntap)
            if fault:
                self.fail(fault)
            elif pwell is not None and not (pwell - hole_of(ntap)).is_empty():
                self.fail(f"{label} does not go round the hole of the n-well ring")
            print(line + self.contacts(label, ntap))

        # p+ guard ring outside the n-well ring
        label = f"tub {number} p+ guard ring"
        outline = filled(band) if not band.is_empty() else dnw
        ptap = self.layers["tap"] & self.layers["psdm"]
        rings = [db.Region(p) for p in ptap.each() if p.holes() == 1]
        rings = [g for g in rings if (outline - hole_of(g)).is_empty()]
        if not rings:
            near = db.Region([p for p in ptap.overlapping(outline.sized(self.search)).each()
                              if not p.is_box()])
            if near.is_empty():
                print(f"{label}: none")
                self.fail(f"tub {number} has no p+ guard ring around its n-well ring")
            else:
                print(self.ring_line(label, near, gates))
                self.fail(shape_fault(label, near)
                          or f"{label} does not go round the n-well ring")
            return None
        guard = min(rings, key=lambda g: hole_of(g).area())
        print(self.ring_line(label, guard, gates) + self.contacts(label, guard))
        if not (guard & self.layers["nwell"]).is_empty():
            self.fail(f"{label} overlaps n-well")
        for other, region in enumerate(others, 1):
            if other != number and (region - hole_of(guard)).is_empty():
                self.fail(f"{label} also rings tub {other}")
        return hole_of(guard)

    def run(self) -> None:
        r = self.ruler
        L = self.layers
        gates = (L["poly"] & L["diff"] & L["nsdm"]) - L["nwell"]
        tubs = sorted((db.Region(p) for p in L["dnwell"].each()),
                      key=lambda t: (t.bbox().left, t.bbox().bottom))
        guarded = db.Region()
        for number, dnw in enumerate(tubs, 1):
            hole = self.tub(number, dnw, gates, tubs)
            if hole is not None:
                guarded += hole

        # NMOS gates
        print(f"NMOS gates: {gates.count()}")
        if not tubs:
            self.fail("no deep n-well: the cell has no tub")
        if gates.is_empty():
            self.fail("no NMOS gate (poly over n+ diff outside n-well)")
        loose = gates.not_inside(L["dnwell"])
        if not loose.is_empty():
            self.fail(f"NMOS gates outside every deep n-well: {loose.count()}, {r.gates(loose)}")
        open_gates = gates.not_inside(guarded)
        if not open_gates.is_empty():
            self.fail(f"NMOS gates outside every p+ guard ring: {open_gates.count()}, "
                      f"{r.gates(open_gates)}")


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print("usage: check_rings.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(Path(argv[1]), argv[2] if len(argv) == 3 else None)
    except Refusal as err:
        print(f"check-rings: {err}")
        print("check-rings: FAIL")
        return 1
    print(f"cell {cell.name} of {argv[1]}; contact reach {CONTACT_REACH:.3f} um")
    check = Check(layout, cell)
    check.run()
    for text in check.failures:
        print(f"FAIL {text}")
    print(f"check-rings: {'FAIL' if check.failures else 'PASS'}")
    return 1 if check.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
