from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from tubas import datasheet, va
from tubas.ngspice import ROOT

CASE = ROOT / "tests" / "cases" / "datasheet_run"
CONFIG = CASE / "config.toml"


def copy_case(tmp_path: Path) -> Path:
    # the configuration names its locked part from the folder above it, as signoff/ does
    folder = tmp_path / "datasheet_run"
    shutil.copytree(CASE, folder)
    return folder


def tables(folder: Path = CASE) -> datasheet.Tables:
    return datasheet.read_tables(folder, folder / "config.toml")


def summary(name: str, t: datasheet.Tables | None = None) -> datasheet.Summary:
    t = t or tables()
    return next(s for rows in t.rows.values() for s in rows if s.row == name)


# ---- ROWS AND KINDS -----------------------------------------------------------------------------

def test_kinds_follow_the_file_and_the_stretch_key():
    rows = datasheet.config_rows(CONFIG)
    assert rows["rxp"]["kind"] == "binding" and rows["ry"]["kind"] == "stretch"
    assert rows["damp_p"]["kind"] == "own" and rows["bias_startup_fast"]["kind"] == "own stretch"


def test_rows_land_under_their_cells():
    t = tables()
    assert [s.row for s in t.rows["dccii"]] == ["rxp", "ry", "damp_p"]
    assert [s.row for s in t.rows["apf"]] == ["apf_gain"]
    assert [s.row for s in t.rows["bias"]] == ["bias_startup_fast"]


def test_least_typical_greatest_and_margin_of_a_max_row():
    s = summary("rxp")
    assert s.least == (pytest.approx(45.88180123), "tt vdd=1.98")
    assert s.greatest == (pytest.approx(66.212662071), "ss_cold vdd=1.62")
    assert s.typical == pytest.approx(46.918353461)          # tt 1.8 V, not the schematic's 52
    assert s.margin == pytest.approx((100 - 66.212662071) / 100)


def test_a_min_row_takes_its_margin_at_the_least():
    s = summary("bias_startup_fast")
    assert s.margin == pytest.approx((0.99904 - 0.95) / 0.95)
    assert s.typical == pytest.approx(0.99991)


def test_a_row_without_a_limit_has_no_margin():
    s = summary("ry")
    assert s.margin is None and s.limit == "none"


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    spec = {"name": "x", "figure": "b.x", "max": 10, "kind": "own"}
    values = [("tt", 3.0), ("ss_cold", 7.0)][::order]
    s = datasheet.summarise("x", spec, {("x", p): v for p, v in values}, CONFIG)
    assert s.least == (3.0, "tt") and s.greatest == (7.0, "ss_cold")


def test_a_tie_goes_to_the_first_point_of_the_configuration():
    spec = {"name": "x", "figure": "b.x", "max": 10, "kind": "own"}
    s = datasheet.summarise("x", spec, {("x", "ss_cold"): 5.0, ("x", "tt"): 5.0}, CONFIG)
    assert s.least[1] == "tt" and s.greatest[1] == "tt"


def test_mismatch_rows_keep_their_statistic_and_sample_count():
    t = tables()
    mc = {m.row: m for m in t.mismatch}
    assert mc["alpha_p_mc"].statistic == "3sigma" and mc["alpha_p_mc"].samples == 40
    assert mc["alpha_p_mc"].values == pytest.approx((0.9387288242702527, 1.0823176179832474))
    # the high side lies further outside its limit
    assert mc["alpha_p_mc"].margin == pytest.approx((1.02 - 1.0823176179832474) / 1.02)
    assert mc["vos_p"].values == pytest.approx((1.0004297252618812,))


def test_areas_come_from_the_report_with_the_area_row():
    t = tables()
    assert t.areas == {"dccii": pytest.approx(18151.079375), "apf": pytest.approx(27379.018875),
                       "bias": pytest.approx(5939.7255)}
    line = datasheet.areas_table(t.areas, t.area_rows)[2]
    assert line == "| dccii | 18151 | <= 20000 | stretch | 9.2 % |"


@pytest.mark.parametrize("row, value, printed", [("rxp", 66.212662071, "66.21"),
                                                 ("startup", 1.0000158, "1.000"),
                                                 ("damp_p", 0.0072633891199, "0.007"),
                                                 ("iy_ramp", 28.14795, "28"),
                                                 ("rz", 1988.8317504, "1990"),
                                                 ("bw_n", 165.952, "166.0")])
def test_each_figure_at_its_resolution(row, value, printed):
    assert datasheet.figure(row, value) == printed


# ---- A MISSING OR GARBLED RUN -------------------------------------------------------------------

def test_a_row_missing_at_a_point_fails(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(ln + "\n" for ln in values.read_text().splitlines()
                              if not ln.startswith("rxp,ss_cold vdd=1.8,")))
    with pytest.raises(ValueError, match="rxp has no value at ss_cold vdd=1.8"):
        tables(run)


def test_a_mismatch_row_missing_fails(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(ln + "\n" for ln in values.read_text().splitlines()
                              if not ln.startswith("vos_p,")))
    with pytest.raises(ValueError, match="vos_p is missing"):
        tables(run)


def test_a_garbled_report_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "report.json").write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        tables(run)


@pytest.mark.parametrize("drop", ["figures", "checks", "verdict"])
def test_a_report_without_a_section_fails(tmp_path, drop):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report[drop]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError, match=f"no '{drop}'"):
        tables(run)


def test_a_report_without_an_area_fails(tmp_path):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["bias.area_um2"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError, match="bias.area_um2"):
        tables(run)


def test_a_run_that_left_checks_out_fails(tmp_path):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["not_run"] = ["faults"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError, match="not a whole run"):
        tables(run)


def test_a_missing_values_file_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        tables(run)


# ---- HELD TO THE RUN ----------------------------------------------------------------------------

def written(tmp_path: Path, text_change=None, pending: Path = datasheet.PENDING) -> list[str]:
    """compare's arguments for a datasheet of the case's tables, plots stamped with the design
    files' sha256, and the project's open items."""
    text = "\n".join(datasheet.tables_text(tables()) + datasheet.pending_text())
    if text_change:
        text = text_change(text)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(text)
    plots = tmp_path / "plots"
    stamp(plots, va.design_hash())
    return [str(CASE), "--datasheet", str(sheet), "--plots", str(plots), "--config", str(CONFIG),
            "--pending", str(pending)]


def stamp(folder: Path, sha: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for name in datasheet.PLOT_FILES:
        fig, ax = plt.subplots(figsize=(1, 1))
        datasheet.save(fig, folder / name, sha)
        plt.close(fig)


def test_compare_passes_on_its_own_run(tmp_path):
    assert datasheet.compare_command(written(tmp_path)) == 0


def test_a_stale_figure_fails(tmp_path, capsys):
    args = written(tmp_path, lambda t: t.replace("| rxp | ohm | 45.88 |", "| rxp | ohm | 45.98 |"))
    assert datasheet.compare_command(args) == 1
    assert "rxp least: 45.88 in the run, 45.98 in the datasheet" in capsys.readouterr().out


def test_a_figure_within_the_scatter_passes(tmp_path):
    args = written(tmp_path, lambda t: t.replace("| rxp | ohm | 45.88 |", "| rxp | ohm | 45.90 |"))
    assert datasheet.compare_command(args) == 0


def test_a_row_missing_from_the_datasheet_fails(tmp_path, capsys):
    args = written(tmp_path, lambda t: "\n".join(ln for ln in t.splitlines()
                                                 if not ln.startswith("| apf_gain |")))
    assert datasheet.compare_command(args) == 1
    assert "apf_gain least: in the run, not in the datasheet" in capsys.readouterr().out


def test_open_items_that_differ_fail(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(datasheet.PENDING.read_text() + "own:extra   one more open item here\n")
    assert datasheet.compare_command(written(tmp_path, pending=pending)) == 1
    assert "open items differ" in capsys.readouterr().out


def test_a_plot_of_another_design_fails(tmp_path, capsys):
    args = written(tmp_path)
    stamp(Path(args[args.index("--plots") + 1]), "0" * 64)
    assert datasheet.compare_command(args) == 1
    assert "made from another design" in capsys.readouterr().out


def test_a_missing_plot_fails(tmp_path):
    args = written(tmp_path)
    (Path(args[args.index("--plots") + 1]) / "zx.png").unlink()
    assert datasheet.compare_command(args) == 1


def test_a_datasheet_without_open_items_fails(tmp_path):
    args = written(tmp_path, lambda t: t.split("## Open items")[0])
    assert datasheet.compare_command(args) == 1


def test_a_garbled_table_line_fails():
    with pytest.raises(ValueError, match="cells under"):
        datasheet.parse_tables("## Rows\n| row | least |\n|---|---|\n| rxp | 1 | 2 |\n")


def test_png_text_reads_what_save_wrote(tmp_path):
    stamp(tmp_path, "ab" * 32)
    assert datasheet.png_text(tmp_path / "alpha.png")["Description"] == "design sha256 " + "ab" * 32


def test_a_file_that_is_no_png_fails(tmp_path):
    (tmp_path / "x.png").write_text("text")
    with pytest.raises(ValueError, match="not a PNG"):
        datasheet.png_text(tmp_path / "x.png")


# ---- THE PLOTS' FIGURES BY A SECOND ROUTE -------------------------------------------------------

def test_reference_sweep_at_27_c_against_the_ptat_law():
    # the sweep's own points straddle 27 C; linear in T between them, as Vt ln(N) / R1 is
    assert datasheet.interpolate([20.0, 35.0], [4.648683, 4.881205], 27.0) == pytest.approx(
        4.648683 + (4.881205 - 4.648683) * 7 / 15)
    with pytest.raises(ValueError):
        datasheet.interpolate([20.0, 35.0], [1.0, 2.0], 40.0)


def test_read_columns_refuses_a_garbled_sweep(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(" frequency alpha_p zxp\n 1e4 1.0\n")
    with pytest.raises(ValueError, match="garbled"):
        datasheet.read_columns(path, ["alpha_p", "zxp"])
    path.write_text(" frequency beta_p\n 1e4 1.0\n")
    with pytest.raises(ValueError, match="header"):
        datasheet.read_columns(path, ["alpha_p", "zxp"])


def sweep(f_mhz: list[float], **cols: list[float]) -> dict:
    return {"f": [x * 1e6 for x in f_mhz], **cols}


@pytest.mark.parametrize("zxp, apart", [(46.918353461 * 1.0049, False), (46.918353461 * 1.0051, True)])
def test_a_sweep_at_one_megahertz_against_the_run(zxp, apart):
    values = {("rxp", "tt vdd=1.8"): 46.918353461, ("rxn", "tt vdd=1.8"): 57.9,
              ("alpha_p", "tt vdd=1.8"): 1.002, ("alpha_n", "tt vdd=1.8"): 0.9934,
              ("beta_p", "tt vdd=1.8"): 0.9734, ("beta_n", "tt vdd=1.8"): 0.9716}
    d = sweep([0.5, 1.0, 2.0], zxp=[0, zxp, 0], zxn=[0, 57.9, 0], alpha_p=[0, 1.002, 0],
              alpha_n=[0, 0.9934, 0], beta_p=[0, 0.9734, 0], beta_n=[0, 0.9716, 0])
    out = datasheet.cross_check({"tt": d}, values)
    assert bool(out) == apart
    if apart:
        assert out[0].startswith("zxp at 1 MHz, tt vdd=1.8")


def test_a_sweep_without_one_megahertz_fails():
    d = sweep([0.5, 2.0], zxp=[0, 0])
    with pytest.raises(ValueError, match="no point at 1 MHz"):
        datasheet.cross_check({"tt": d}, {})
