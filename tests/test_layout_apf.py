import os
import subprocess
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from tubas.layout import apf, rules
from tubas.layout.primitives import Canvas, cap_mim_m3_1, res_xhigh_po
from tubas.netlist import load_design, write_cell

ROOT = Path(__file__).resolve().parent.parent
METALS = {rules.LAYER[m][0] for m in ("li1", "met1", "met2", "met3", "met4")}


def shapes(cell: gdstk.Cell, layer: str) -> list[tuple[float, float]]:
    """Width and height of each shape of a layer in the cell itself, not in its subcells."""
    found = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == rules.LAYER[layer]:
            (x0, y0), (x1, y1) = p.bounding_box()
            found.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    return sorted(found)


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> tuple[Path, gdstk.Library]:
    folder = tmp_path_factory.mktemp("apf")
    write_cell(folder, "apf", load_design(ROOT / "design" / "apf.toml"))
    lib = apf.build(folder / "apf.spice", folder / "dccii.spice", folder / "apf.gds",
                    folder / "apf.lef")
    return folder, lib


@pytest.fixture(scope="module")
def plan(built) -> apf.Plan:
    folder, _ = built
    core = apf.conveyor(folder / "dccii.spice")
    return apf.draw(Canvas(gdstk.Cell("scratch")), apf.read_netlist(folder / "apf.spice"), core)


def test_conveyor_is_placed_as_a_cell_reference(built):
    _, lib = built
    (top,) = lib.top_level()
    assert top.name == "apf"
    assert [r.cell.name for r in top.references] == ["dccii"]
    assert "dccii" in {c.name for c in lib.cells}
    # none of the conveyor's transistors is copied into the filter's own cell
    assert not shapes(top, "diff") and not shapes(top, "nwell")


def test_top_cell_labels_every_port_on_metal_with_a_pin(built):
    folder, lib = built
    ports = apf.read_netlist(folder / "apf.spice").ports
    assert ports == ["in", "out", "vcm", "vdd", "vss"]
    top = lib.top_level()[0]
    for port in ports:
        labels = [lb for lb in top.labels if lb.text == port]
        assert len(labels) == 1, port
        label = labels[0]
        assert label.layer in METALS and label.texttype == rules.LABEL_DATATYPE, port
        assert any((p.layer, p.datatype) == (label.layer, rules.PIN_DATATYPE)
                   and p.contain(label.origin) for p in top.polygons), port


def test_lef_names_the_filters_ports_only(built):
    folder, _ = built
    text = (folder / "apf.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["in", "out", "vcm", "vdd", "vss"]


def test_resistors_are_drawn_at_the_netlists_w_and_l(built):
    folder, lib = built
    resistors = apf.read_netlist(folder / "apf.spice").resistors
    assert {r.model for r in resistors} == {"res_xhigh_po"} and len(resistors) == 5
    # a dummy at each end of the row, drawn as the units
    bodies = shapes(lib.top_level()[0], "polyres")
    dummies = 2 * [(resistors[0].w, resistors[0].l)]
    assert bodies == sorted([(r.w, r.l) for r in resistors] + dummies)
    assert len(shapes(lib.top_level()[0], "urpm")) == 7
    assert not shapes(lib.top_level()[0], "rpm")


def test_mim_units_are_drawn_at_the_netlists_w_and_l(built):
    folder, lib = built
    (cap,) = apf.read_netlist(folder / "apf.spice").capacitors
    assert cap.model == "cap_mim_m3_1"
    assert shapes(lib.top_level()[0], "capm") == cap.m * [(cap.w, cap.l)]


def test_row_shares_one_centroid_between_dummies(plan):
    names = [s.name for s in plan.slots]
    assert names[0] == names[-1] == apf.DUMMY and apf.DUMMY not in names[1:-1]
    for s in (plan.slots[0], plan.slots[-1]):
        assert s.top == s.bottom == "vss"
    middle = {}
    for s, body in zip(plan.slots, plan.resistors):
        if s.name != apf.DUMMY:
            middle.setdefault(s.name[:2], []).append((body.body[0] + body.body[2]) / 2)
    centroids = {group: sum(xs) / len(xs) for group, xs in middle.items()}
    assert centroids["R2"] == centroids["R3"] == centroids["R1"]
    assert len({(b.body[2] - b.body[0], b.body[3] - b.body[1]) for b in plan.resistors}) == 1


def test_xhigh_width_off_the_kits_fixed_widths_is_refused(built):
    folder, _ = built
    unit = apf.read_netlist(folder / "apf.spice").resistors[0]
    with pytest.raises(ValueError, match="rpm.1d"):
        res_xhigh_po(Canvas(gdstk.Cell("scratch")), replace(unit, w=1.0), 0, 0)


# ---- PRIMITIVES ALONE THROUGH MAGIC --------------------------------------------------------------

# Extract before the DRC run: extracted after `drc style drc(full)`, the resistor was left out of
# Magic's netlist.
MAGIC = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
extract all
ext2spice -o {cell}.spice
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{ puts "WHY $why"; incr n [llength $boxes] }}
puts "MARKERS $n"
quit -noprompt
"""


def magic(folder: Path, cell: gdstk.Cell) -> tuple[list[str], list[str]]:
    """Device lines of Magic's netlist of the cell alone, and the rules its full DRC names."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(folder / f"{cell.name}.gds")
    script = folder / f"{cell.name}.tcl"
    script.write_text(MAGIC.format(gds=f"{cell.name}.gds", cell=cell.name))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                         cwd=folder, capture_output=True, text=True, timeout=120)
    assert "MARKERS" in run.stdout, run.stdout + run.stderr
    why = [line[4:] for line in run.stdout.splitlines() if line.startswith("WHY ")]
    devices = [line for line in (folder / f"{cell.name}.spice").read_text().splitlines()
               if line.startswith("X")]
    return devices, why


def test_res_xhigh_po_alone_is_clean_and_extracts_as_the_kits_fixed_width(built, tmp_path):
    folder, _ = built
    unit = apf.read_netlist(folder / "apf.spice").resistors[0]
    cv = Canvas(gdstk.Cell("xhigh"))
    drawn = res_xhigh_po(cv, replace(unit, r0="a", r1="b"), 0, 0)
    cv.pin("met1", drawn.pads["r0"], "a")
    cv.pin("met1", drawn.pads["r1"], "b")
    devices, why = magic(tmp_path, cv.cell)
    assert not why
    assert devices == [f"X0 a b VSUBS sky130_fd_pr__res_xhigh_po_1p41 l={unit.l:g}"]


def test_cap_mim_m3_1_alone_is_clean_and_extracts_at_its_size(built, tmp_path):
    folder, _ = built
    (cap,) = apf.read_netlist(folder / "apf.spice").capacitors
    cv = Canvas(gdstk.Cell("mim"))
    # tied up through a strap, as the filter draws it
    drawn = cap_mim_m3_1(cv, replace(cap, m=1), 0, 0, (10_000, 10_000 + apf.STRAP))
    cv.pin("met4", drawn.sheet, "top")
    plate = drawn.plate
    cv.pin("met3", (plate[0], plate[1], plate[0] + 300, plate[3]), "bottom")
    devices, why = magic(tmp_path, cv.cell)
    assert not why
    assert devices == [f"X0 top bottom sky130_fd_pr__cap_mim_m3_1 l={cap.l:g} w={cap.w:g}"]
