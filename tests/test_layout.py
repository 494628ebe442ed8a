"""The conveyor's layout generator: it runs on the netlist of the committed design and labels
every port on metal in the top cell; the rule table names each value by a sky130 rule id."""
import re
from pathlib import Path

import gdstk
import pytest

from tubas.layout import dccii, rules
from tubas.netlist import load_design, render_cell

ROOT = Path(__file__).resolve().parent.parent
METALS = {rules.LAYER[m][0] for m in ("li1", "met1", "met2", "met3")}


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> tuple[Path, gdstk.Library]:
    folder = tmp_path_factory.mktemp("layout")
    netlist = folder / "dccii.spice"
    netlist.write_text(render_cell("dccii", load_design(ROOT / "design" / "dccii.toml")))
    return netlist, dccii.build(netlist, folder / "dccii.gds")


def test_top_cell_labels_every_port_on_metal(built):
    netlist, lib = built
    _, ports, _, _ = dccii.read_netlist(netlist)
    assert ports == ["y", "xp", "xn", "z", "ibias", "vdd", "vss"]
    top = lib.top_level()
    assert [c.name for c in top] == ["dccii"]
    labels = {(lb.text, lb.layer, lb.texttype) for lb in top[0].labels}
    for port in ports:
        assert any(t == port and layer in METALS and tt == rules.LABEL_DATATYPE
                   for t, layer, tt in labels), port


def test_every_transistor_is_drawn(built):
    netlist, lib = built
    _, _, fets, resistors = dccii.read_netlist(netlist)
    poly = rules.LAYER["poly"]
    shapes = [p for p in lib.top_level()[0].polygons if (p.layer, p.datatype) == poly]
    # fingers plus one bar for each transistor, and one strip for each resistor
    assert len(shapes) == sum(f.m for f in fets) + len(fets) + sum(r.m for r in resistors)


def test_every_resistor_is_drawn_with_its_body_length(built):
    netlist, lib = built
    _, _, _, resistors = dccii.read_netlist(netlist)
    assert {r.name for r in resistors} == {"R38", "R39"}
    marker = rules.LAYER["polyres"]
    bodies = [p.bounding_box() for p in lib.top_level()[0].polygons
              if (p.layer, p.datatype) == marker]
    drawn = sorted((round(x1 - x0, 3), round(y1 - y0, 3)) for (x0, y0), (x1, y1) in bodies)
    assert drawn == sorted((r.l, r.w) for r in resistors for _ in range(r.m))


def test_rule_ids_name_sky130_rules():
    for rule_id, value in rules.RULE.items():
        assert re.fullmatch(r"(difftap|nwell|dnwell|nsd|psd|lvtn|poly|licon|npc|rpm|li|ct|met[1-3]"
                            r"|via2?|LU)\.\d+[a-z]?", rule_id), rule_id
        assert value > 0, rule_id
        area = rule_id in ("li.6", "met1.6", "met2.6", "met3.6")
        assert area or round(value * 1000) % 5 == 0, rule_id   # lengths on the 5 nm grid


def test_lvt_pfet_under_its_minimum_length_is_refused(tmp_path: Path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt t a b\nXM1 a b a b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 m=1\n.ends\n")
    with pytest.raises(ValueError, match="poly.1b"):
        dccii.build(netlist, tmp_path / "short.gds")


def test_feedback_wire_joins_dn_to_the_gate_of_m12(built):
    netlist, _ = built
    _, ports, fets, resistors = dccii.read_netlist(netlist)
    plan = dccii.draw(dccii.Canvas(gdstk.Cell("scratch")), ports, fets, resistors)
    wire = plan.stubs[dccii.FEEDBACK_WIRE]
    assert dccii.FEEDBACK_WIRE == ("M12", "g") and wire.net == "dn"
    assert (wire.row, "dn") in plan.tracks
