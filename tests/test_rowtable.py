"""The nine-point row table: margins in both senses, a missing point fails."""
from pathlib import Path

import pytest

from tubas.rowtable import POINTS, binding_rows, groups, margin, read_values, row_points, table

ROOT = Path(__file__).resolve().parent.parent


def test_margin_of_a_max_and_a_min_row():
    assert margin({"name": "r", "max": 100}, 70) == pytest.approx(0.30)
    assert margin({"name": "r", "min": 100}, 130) == pytest.approx(0.30)
    assert margin({"name": "r", "max": 100}, 101) < 0  # just past the limit
    # a window: the nearer edge counts, whichever it is
    assert margin({"name": "a", "min": 0.97, "max": 1.02}, 0.98) == pytest.approx(0.01 / 0.97)
    assert margin({"name": "a", "min": 0.97, "max": 1.02}, 1.01) == pytest.approx(0.01 / 1.02)


def test_least_margin_is_picked_in_both_orders():
    rows = {"rxp": {"name": "rxp", "max": 100, "unit": "ohm"}}
    for worst_point in (POINTS[0], POINTS[-1]):
        values = {("rxp", p): 50.0 for p in POINTS}
        values[("rxp", worst_point)] = 90.0
        assert f"10.0 % at {worst_point}" in table(rows, values)


def test_missing_point_fails():
    rows = {"rxp": {"name": "rxp", "max": 100}}
    values = {("rxp", p): 50.0 for p in POINTS[1:]}
    with pytest.raises(KeyError):
        table(rows, values)


def test_binding_rows_take_the_locked_file_and_skip_stretch():
    rows = binding_rows(ROOT / "signoff" / "dccii.toml")
    assert {"rxp", "rxn", "idd", "startup", "ring_p", "iy_ramp"} <= set(rows)
    assert "rz" not in rows and "alpha_p_mc" not in rows and "classab_pull_p" not in rows


def test_garbled_csv_fails(tmp_path: Path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nrxp,tt vdd=1.62,abc,ohm,layout\n")
    with pytest.raises(ValueError):
        read_values([bad], "layout")


def test_each_row_is_judged_where_signoff_judges_it():
    config = ROOT / "signoff" / "dccii.toml"
    rows = binding_rows(config)
    assert row_points(config, rows["rxp"])[:3] == ["tt vdd=1.62", "tt vdd=1.8", "tt vdd=1.98"]
    assert len(row_points(config, rows["rxp"])) == 30
    assert row_points(config, rows["ref_yport"])[:3] == ["tt", "ss_cold", "ff_hot"]
    parts = groups(config, rows)
    assert [len(points) for points, _ in parts] == [30, 10]
    assert "ref_yport" in parts[1][1] and "rxp" in parts[0][1]
