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
    _, ports, _ = dccii.read_netlist(netlist)
    assert ports == ["y", "xp", "xn", "z", "ibias", "vdd", "vss"]
    top = lib.top_level()
    assert [c.name for c in top] == ["dccii"]
    labels = {(lb.text, lb.layer, lb.texttype) for lb in top[0].labels}
    for port in ports:
        assert any(t == port and layer in METALS and tt == rules.LABEL_DATATYPE
                   for t, layer, tt in labels), port


def test_every_transistor_is_drawn(built):
    netlist, lib = built
    _, _, fets = dccii.read_netlist(netlist)
    poly = rules.LAYER["poly"]
    fingers = [p for p in lib.top_level()[0].polygons if (p.layer, p.datatype) == poly]
    assert len(fingers) == sum(f.m for f in fets) + len(fets)   # fingers plus one bar each


def test_rule_ids_name_sky130_rules():
    for rule_id, value in rules.RULE.items():
        assert re.fullmatch(r"(difftap|nwell|dnwell|nsd|psd|lvtn|poly|licon|npc|li|ct|met[1-3]"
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
    _, ports, fets = dccii.read_netlist(netlist)
    plan = dccii.draw(dccii.Canvas(gdstk.Cell("scratch")), ports, fets)
    wire = plan.stubs[dccii.FEEDBACK_WIRE]
    assert dccii.FEEDBACK_WIRE == ("M12", "g") and wire.net == "dn"
    assert (wire.row, "dn") in plan.tracks
