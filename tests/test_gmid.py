"""A gm/ID table point against a direct ngspice operating point at the same bias.

The sweep is the product's (tubas.gmid.run_sweep) on a small grid, so the test runs in seconds; the
direct point is a second, separate simulation of one device. 3 % catches a factor of 2, a gm/gds
swap, and leaves room for the table's linear steps in Vds.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from tubas.gmid import CORNER_NAMES, Grid, load_table, run_sweep, table_corners, table_key
from tubas.header import CORNERS
from tubas.ngspice import parse_figures, run_ngspice, write_deck

GRID = Grid(l=(0.35, 0.5, 1.0), vds=(0.3, 0.6, 0.9), vsb=(0.0, 0.9))
# The sweep's own finger width: the tables are per um at 5 um fingers, and the kit's narrow-width
# terms move a 4 um pfet_01v8_lvt's current by 3 % at the same Vgs. A per-width slip still shows
# as a factor of 5.
W, L = 5.0, 0.5


def direct_point(folder: Path, flavour: str, vgs: float, vds: float, vsb: float) -> dict:
    """ID, gm, gds of one device at one bias, from its own `op` run (magnitudes)."""
    s = -1.0 if flavour.startswith("p") else 1.0
    dev = f"m.x1.msky130_fd_pr__{flavour}"
    body = (f"Vg g 0 {s * vgs:g}\nVd d 0 {s * vds:g}\nVb b 0 {-s * vsb:g}\n"
            f"X1 d g 0 b sky130_fd_pr__{flavour} w={W:g} l={L:g}\n"
            ".control\nset num_threads=1\nop\n"
            f"let id = abs(@{dev}[id])\nlet gm = @{dev}[gm]\nlet gds = @{dev}[gds]\n"
            "print id gm gds\n.endc\n.end\n")
    deck = write_deck(folder, f"direct point of {flavour}", CORNERS["tt"], 1.8, body, options="")
    return parse_figures(run_ngspice(deck), ["id", "gm", "gds"])


@pytest.mark.parametrize("flavour, vgs, vds, vsb", [
    ("nfet_01v8_lvt", 0.553, 0.6, 0.0),   # moderate inversion, as the feedback device M12
    ("nfet_01v8_lvt", 0.847, 0.9, 0.9),   # strong inversion with the body reverse-biased
    ("pfet_01v8_lvt", 0.627, 0.3, 0.0),   # P at low Vsd
])
def test_table_point_matches_direct_op(tmp_path, flavour, vgs, vds, vsb):
    run_sweep("tt", flavour, out=tmp_path / "tables", grid=GRID)
    table = load_table("tt", flavour, out=tmp_path / "tables")
    ref = direct_point(tmp_path / "direct", flavour, vgs, vds, vsb)
    # look the point up by its gm/ID, as the sizing does, and by its current density
    q = table.at_gmid(ref["gm"] / ref["id"], L, vds, vsb)
    assert q["vgs"] == pytest.approx(vgs, abs=3e-3)
    assert q["idw"] * W == pytest.approx(ref["id"], rel=0.03)
    assert q["gm_gds"] == pytest.approx(ref["gm"] / ref["gds"], rel=0.03)
    d = table.at_density(ref["id"] / W, L, vds, vsb)
    assert d["gmw"] * W == pytest.approx(ref["gm"], rel=0.03)
    assert d["gdsw"] * W == pytest.approx(ref["gds"], rel=0.03)


def test_lookup_outside_the_table_fails(tmp_path):
    run_sweep("tt", "nfet_01v8_lvt", out=tmp_path, grid=GRID)
    table = load_table("tt", "nfet_01v8_lvt", out=tmp_path)
    with pytest.raises(ValueError):
        table.at_gmid(10.0, 2.0, 0.6)  # L beyond the grid
    with pytest.raises(ValueError):
        table.at_gmid(60.0, 0.5, 0.6)  # gm/ID above the weak-inversion limit


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_table("tt", "nfet_01v8", out=tmp_path)


def test_a_table_for_every_process_and_temperature_of_the_configuration():
    """Corners that differ only in their passives share a table; the locked three keep their keys."""
    from tubas.header import config_corners
    from tubas.ngspice import CONFIG
    keys = table_corners()
    assert set(CORNER_NAMES) <= set(keys)
    assert set(keys) == {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold", "tt_cold", "fs_hot", "sf_hot"}
    for c in config_corners(CONFIG):
        assert (keys[table_key(c)].process, keys[table_key(c)].temp) == (c.process, c.temp)
    with pytest.raises(ValueError):
        table_key(CORNERS["tt"].__class__("warm", "tt", 60.0))


def test_a_point_between_two_vsb_steps_is_read_at_its_current_density(tmp_path):
    # a cascode source 0.3 V over its bulk, between the grid's 0 and 0.9 V
    flavour, vgs, vds, vsb = "nfet_01v8_lvt", 0.6, 0.6, 0.3
    run_sweep("tt", flavour, out=tmp_path / "tables", grid=GRID)
    table = load_table("tt", flavour, out=tmp_path / "tables")
    ref = direct_point(tmp_path / "direct", flavour, vgs, vds, vsb)
    d = table.at_density(ref["id"] / W, L, vds, vsb)
    assert d["gmw"] * W == pytest.approx(ref["gm"], rel=0.01)
    assert d["gdsw"] * W == pytest.approx(ref["gds"], rel=0.01)
    assert d["vgs"] == pytest.approx(vgs, abs=0.01)
    q = table.at_gmid(ref["gm"] / ref["id"], L, vds, vsb)
    assert q["idw"] * W == pytest.approx(ref["id"], rel=0.03)
    # the curves blended at one Vgs, the reading before, sit 7 % low in gm here
    blended = table._at_density(ref["id"] / W, L, vds, vsb)
    assert blended["gmw"] * W / ref["gm"] < 0.95
