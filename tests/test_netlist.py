"""The conveyor's netlist renders from the committed design, ports in the symbol's order."""
import re
from pathlib import Path

import pytest

from tubas.netlist import includes, instantiated, load_design, render_cell, write_cell

ROOT = Path(__file__).resolve().parent.parent


def test_ports_in_symbol_order():
    text = render_cell("dccii", load_design(ROOT / "design" / "dccii.toml"))
    assert re.search(r"^\.subckt dccii y xp xn z vdd vss$", text, re.M)


def test_the_conveyor_holds_the_bias_cell_but_not_its_text():
    text = render_cell("dccii", load_design(ROOT / "design" / "dccii.toml"))
    assert re.search(r"^Xbias ibias vdd vss bias$", text, re.M)
    assert not re.search(r"^\.subckt bias\b", text, re.M)
    assert instantiated(text) == ["bias"]


def test_includes_take_each_cell_inside_from_beside_once(tmp_path: Path):
    apf = write_cell(tmp_path, "apf", load_design(ROOT / "design" / "apf.toml"))
    assert sorted(p.name for p in tmp_path.iterdir()) == ["apf.spice", "bias.spice", "dccii.spice"]
    lines = includes(tmp_path / "dccii.spice", apf).splitlines()
    assert lines == [f".include {tmp_path.resolve() / c}.spice" for c in ("dccii", "apf", "bias")]


def test_a_cell_inside_without_its_netlist_fails(tmp_path: Path):
    cell = tmp_path / "dccii.spice"
    cell.write_text(render_cell("dccii", load_design(ROOT / "design" / "dccii.toml")))
    with pytest.raises(FileNotFoundError):
        includes(cell)


def test_every_device_has_a_role_comment():
    lines = render_cell("dccii", load_design(ROOT / "design" / "dccii.toml")).splitlines()
    for i, line in enumerate(lines):
        if line.startswith(("XM", "XR")):
            assert lines[i - 1].startswith("* " + line.split()[0][1:] + ":"), line


def test_design_without_length_fails(tmp_path: Path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[dev]\nM1 = {w = 1.0, m = 1}\n")
    with pytest.raises(ValueError):
        load_design(bad)


def test_device_missing_from_design_fails(tmp_path: Path):
    design = load_design(ROOT / "design" / "dccii.toml")
    del design["dev"]["M12"]
    with pytest.raises(Exception):
        render_cell("dccii", design)
