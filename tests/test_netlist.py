"""The conveyor's netlist renders from the committed design, ports in the symbol's order."""
import re
from pathlib import Path

import pytest

from tubas.netlist import load_design, render_cell

ROOT = Path(__file__).resolve().parent.parent


def test_ports_in_symbol_order():
    text = render_cell("dccii", load_design(ROOT / "design" / "dccii.toml"))
    assert re.search(r"^\.subckt dccii y xp xn z ibias vdd vss$", text, re.M)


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
