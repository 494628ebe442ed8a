"""`tubas size --start` writes build/size/start.toml in the design file's format, never the design."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from tubas.netlist import load_design
from tubas.size import A_VT, ROLES, mirror_area, write_start

ROOT = Path(__file__).resolve().parent.parent


def test_never_writes_the_design():
    with pytest.raises(ValueError):
        write_start(ROOT / "design" / "dccii.toml", {"M1": (5.0, 0.5, 8)}, [], {})


def test_start_file_reads_as_a_design(tmp_path):
    out = tmp_path / "start.toml"
    write_start(out, {"M1": (5.0, 0.5, 8), "M12": (5.0, 10.0, 10)}, ["a note"],
                {("ss_cold", 1.62, "xn"): 70.0})
    assert load_design(out)["dev"]["M12"] == {"w": 5.0, "l": 10.0, "m": 10}
    with out.open("rb") as f:
        assert tomllib.load(f)["rx_ohm"]["xn ss_cold 1.62"] == 70.0


def test_mirror_area_from_the_kits_matching_constant():
    """sigma(dI/I) = gm/ID sqrt(2) A / sqrt(WL): gm/ID 12, A 5.456 mV um, sigma 0.6 % -> 238 um^2."""
    role = next(r for r in ROLES if r.devices == ("M19", "M20"))
    assert A_VT["nfet_01v8_lvt"] == 5.456e-3
    assert mirror_area(role, "nfet_01v8_lvt", 12) == pytest.approx(
        2 * (12 * 5.456e-3 / role.sigma) ** 2)
    assert mirror_area(role, "nfet_01v8_lvt", 12) == pytest.approx(238.2, rel=1e-3)
