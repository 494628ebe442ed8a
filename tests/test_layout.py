"""The conveyor's layout generator: it runs on the netlist of the committed design and labels
every port on metal in the top cell; the rule table names each value by a sky130 rule id."""
import re
from pathlib import Path

import gdstk
import pytest

from tubas.layout import dccii, rules
from tubas.layout.primitives import Mos
from tubas.netlist import load_design, write_cell

ROOT = Path(__file__).resolve().parent.parent
METALS = {rules.LAYER[m][0] for m in ("li1", "met1", "met2", "met3", "met4")}


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> tuple[Path, gdstk.Library]:
    folder = tmp_path_factory.mktemp("layout")
    netlist = write_cell(folder, "dccii", load_design(ROOT / "design" / "dccii.toml"))
    return netlist, dccii.build(netlist, folder / "dccii.gds")


def test_top_cell_labels_every_port_on_metal(built):
    netlist, lib = built
    _, ports, _, _ = dccii.read_netlist(netlist)
    assert ports == ["y", "xp", "xn", "z", "vdd", "vss"]
    top = lib.top_level()
    assert [c.name for c in top] == ["dccii"]
    labels = {(lb.text, lb.layer, lb.texttype) for lb in top[0].labels}
    for port in ports:
        assert any(t == port and layer in METALS and tt == rules.LABEL_DATATYPE
                   for t, layer, tt in labels), port


@pytest.fixture(scope="module")
def plan(built) -> dccii.Plan:
    netlist, _ = built
    _, ports, fets, resistors = dccii.read_netlist(netlist)
    return dccii.draw(dccii.Canvas(gdstk.Cell("scratch")), ports, fets, resistors)


def test_every_transistor_is_drawn(built, plan):
    netlist, lib = built
    _, _, fets, resistors = dccii.read_netlist(netlist)
    slots = [m.fet for row in plan.rows for m in row.mos]
    fingers: dict[str, int] = {}
    for f in slots:
        if not dccii.is_dummy(f):
            fingers[dccii.device(f.name)] = fingers.get(dccii.device(f.name), 0) + f.m
    assert fingers == {f.name: f.m for f in fets}
    poly = rules.LAYER["poly"]
    shapes = [p for p in lib.top_level()[0].polygons if (p.layer, p.datatype) == poly]
    # fingers plus one bar for each slot, and one strip for each resistor
    assert len(shapes) == sum(f.m + 1 for f in slots) + sum(r.m for r in resistors)


def centroid(row_of: list[tuple[dccii.Row, Mos]], name: str) -> tuple[float, float]:
    units = [(m.x0 + m.width / 2, row.ytop, m.fet.m) for row, m in row_of
             if dccii.device(m.fet.name) == name and not dccii.is_dummy(m.fet)]
    total = sum(n for _, _, n in units)
    return (sum(x * n for x, _, n in units) / total, sum(y * n for _, y, n in units) / total)


def test_matched_pairs_share_their_centroid_between_dummies(plan):
    row_of = [(row, m) for row in plan.rows for m in row.mos]
    fingers = {m.fet.name: m.fet.m for _, m in row_of}
    for a, b in dccii.MATCHED:
        ax, ay = centroid(row_of, a)
        bx, by = centroid(row_of, b)
        if fingers.get(f"{a}.2"):
            assert abs(ax - bx) <= 5 and abs(ay - by) <= 5, (a, b)
        else:   # one finger each: AB side by side is all that the count allows
            slot = next(m.width for _, m in row_of if m.fet.name == f"{a}.1") + dccii.SLOT_GAP
            assert abs(bx - ax) == slot and ay == by, (a, b)
        for row in plan.rows:
            names = [dccii.device(m.fet.name) for m in row.mos]
            if a in names:
                first = names.index(a) if names.index(a) < names.index(b) else names.index(b)
                last = len(names) - 1 - min(names[::-1].index(a), names[::-1].index(b))
                assert names[first - 1] == "dummy" and names[last + 1] == "dummy", (a, names)
                assert set(names[first:last + 1]) == {a, b}


def test_unequal_pair_is_drawn_unmatched(tmp_path: Path, capsys):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt t a b c\n"
                       "XM19 a b c c sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4\n"
                       "XM20 c b c c sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2\n.ends\n")
    _, ports, fets, resistors = dccii.read_netlist(netlist)
    plan = dccii.draw(dccii.Canvas(gdstk.Cell("scratch")), ports, fets, resistors)
    assert [m.fet.name for row in plan.rows for m in row.mos] == ["M19", "M20"]
    assert "M19 and M20 differ" in capsys.readouterr().err


def test_every_nmos_sits_in_a_tub_of_its_body_net(plan):
    assert len(plan.tubs) == 2
    for row in plan.rows:
        for m in row.mos:
            if m.fet.polarity == "n":
                assert row.kind == "tub" and row.net == m.fet.b
                hole = next(t.hole for t in plan.tubs
                            if t.hole[0] <= m.x0 and m.x0 + m.width <= t.hole[2]
                            and t.hole[1] <= m.bottom and m.top <= t.hole[3])
                assert hole
    rings = {plan.stubs[k].net for k in plan.stubs if k[0] == "ring"}
    guards = {plan.stubs[k].net for k in plan.stubs if k[0] == "guard"}
    assert rings == {"y", "vdd"} and guards == {"vss"}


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
        assert re.fullmatch(r"(difftap|nwell|dnwell|nsd|psd|lvtn|poly|licon|npc|u?rpm|capm|li|ct|met[1-4]"
                            r"|via[23]?|LU)\.\d+[a-z]?", rule_id), rule_id
        assert value > 0, rule_id
        area = rule_id in ("li.6", "met1.6", "met2.6", "met3.6")
        assert area or round(value * 1000) % 5 == 0, rule_id   # lengths on the 5 nm grid


def test_lvt_pfet_under_its_minimum_length_is_refused(tmp_path: Path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt t a b\nXM1 a b a b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 m=1\n.ends\n")
    with pytest.raises(ValueError, match="poly.1b"):
        dccii.build(netlist, tmp_path / "short.gds")


def test_feedback_wire_joins_dn_to_the_gate_of_m12(plan):
    keys = dccii.feedback_keys(plan)
    assert dccii.FEEDBACK_WIRE == ("M12", "g") and sorted(keys) == [("M12.1", "g"), ("M12.2", "g")]
    for key in keys:
        wire = plan.stubs[key]
        assert wire.net == "dn" and (wire.row, "dn") in plan.tracks
