from pathlib import Path

import pytest

from tubas.screen import Point, crossing_points, misses, report, run_point, worst_points

ROOT = Path(__file__).resolve().parent.parent
LABELS = [p.label for p in crossing_points()]


def test_forty_distinct_points_with_corner_names():
    points = crossing_points()
    assert len(points) == 40 and len(set(points)) == 40
    assert Point("sf", -40.0, "low", 1.62).label == "sf_cold_low vdd=1.62"
    assert Point("fs", 125.0, "high", 1.98).corner == "fs_hot_high"


@pytest.mark.parametrize("where", [0, -1])
def test_worst_point_of_a_max_row_in_both_orders(where):
    rows = {"rxp": {"name": "rxp", "max": 100}}
    values = {("rxp", label): 50.0 for label in LABELS}
    values[("rxp", LABELS[where])] = 99.0
    (w,) = worst_points(rows, values, LABELS)
    assert (w.side, w.label, w.value, w.met) == ("max", LABELS[where], 99.0, True)


@pytest.mark.parametrize("low, high", [(3, 30), (30, 3)])
def test_a_window_row_names_a_worst_point_on_each_side(low, high):
    rows = {"beta_p": {"name": "beta_p", "min": 0.95, "max": 1.02}}
    values = {("beta_p", label): 0.97 for label in LABELS}
    values[("beta_p", LABELS[low])] = 0.9499      # just past the lower limit
    values[("beta_p", LABELS[high])] = 1.0199     # just inside the upper one
    lo, hi = worst_points(rows, values, LABELS)
    assert (lo.side, lo.label, lo.met) == ("min", LABELS[low], False)
    assert (hi.side, hi.label, hi.met) == ("max", LABELS[high], True)
    assert misses(rows, values, LABELS) == [("beta_p", LABELS[low], 0.9499)]


def test_a_missing_point_or_a_row_without_limit_fails():
    rows = {"rxp": {"name": "rxp", "max": 100}}
    values = {("rxp", label): 50.0 for label in LABELS[1:]}
    with pytest.raises(KeyError):
        worst_points(rows, values, LABELS)
    values[("rxp", LABELS[0])] = 50.0
    with pytest.raises(ValueError):
        worst_points({"ry": {"name": "ry"}}, {("ry", lb): 1.0 for lb in LABELS}, LABELS)


def test_report_names_the_kept_corners_and_the_misses():
    rows = {"idd": {"name": "idd", "max": 400, "unit": "uA"}}
    values = {("idd", label): 300.0 for label in LABELS}
    values[("idd", "fs_hot_low vdd=1.98")] = 401.0
    text = report(rows, values, LABELS, Path("dccii.spice"))
    assert "Corners where some row is worst: fs_hot_low." in text
    assert "- idd = 401 at fs_hot_low vdd=1.98" in text


def test_a_bench_that_does_not_print_a_needed_figure_fails(tmp_path):
    cell = ROOT / "tests" / "cases" / "ideal_dccii.sp"
    point = Point("sf", -40.0, "low", 1.62)
    got = run_point(point, cell, {"xport": ["rxp", "rxn"]}, tmp_path)
    assert got == pytest.approx({"xport.rxp": 50.0, "xport.rxn": 60.0}, rel=0.02)
    with pytest.raises(ValueError):
        run_point(point, cell, {"xport": ["rxp", "rx_missing"]}, tmp_path)


# ---- INNER NETS OF A FLAT NETLIST ----------------------------------------------------------------

def test_inner_nets_take_the_flat_names_of_an_extracted_netlist():
    from tubas.screen import flat_names
    body = ".nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6\nlet vbias = v(xdut.ibias)\n"
    assert flat_names(body) == (".nodeset v(xdut.xbias_e1)=0.6 v(xdut.xbias_n2)=0.6\n"
                                "let vbias = v(xdut.ibias)\n")


def test_a_schematic_instantiates_the_bias_cell_and_an_extracted_netlist_does_not(tmp_path):
    from tubas.screen import is_flat
    schematic = tmp_path / "dccii.spice"
    schematic.write_text(".subckt dccii y xp xn z vdd vss\nXbias ibias vdd vss bias\n.ends\n")
    extracted = tmp_path / "flat.spice"
    extracted.write_text(".subckt dccii y xp xn z vdd vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert not is_flat(schematic) and is_flat(extracted)
