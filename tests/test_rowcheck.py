import csv
from pathlib import Path

import pytest

from tubas.rowcheck import main

# LIMITS, PROJECT: a locked file of two corners and three rows, and a project file that includes it
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "rxp"
figure = "xport.rxp"
max = 100
unit = "ohm"
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "psrr_p"
figure = "psrr.psrr_p"
min = 40
unit = "dB"
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "alpha_p"
figure = "itransfer.alpha_p"
min = 0.97
max = 1.02
at = {vdd = [1.62, 1.8, 1.98]}
"""
PROJECT = """include = "signoff/cell.limits.toml"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "damp_p"
figure = "xstep.damp_p"
max = 0.2
at = {vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "classab_push_p"
figure = "classab.push_p"
max = 5
unit = "%"
stretch = true
"""
POINTS = [f"{c} vdd={v}" for c in ("tt", "ss_cold", "sf_cold_low") for v in ("1.62", "1.8", "1.98")]
INSIDE = {"rxp": 50.0, "psrr_p": 60.0, "alpha_p": 1.0, "damp_p": 0.05}
UNITS = {"rxp": "ohm", "psrr_p": "dB", "classab_push_p": "%"}


@pytest.fixture
def config(tmp_path: Path) -> Path:
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cell.limits.toml").write_text(LIMITS)
    path = tmp_path / "signoff" / "cell.toml"
    path.write_text(PROJECT)
    return path


def write_values(path: Path, values: dict[tuple[str, str], object]) -> Path:
    """Schematic values as signoff writes them, each with a layout copy far outside every limit."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        for (name, point), v in values.items():
            out.writerow([name, point, v, UNITS.get(name, ""), "schematic"])
            out.writerow([name, point, 1e9, UNITS.get(name, ""), "layout"])
    return path


def bench_files(folder: Path, changed: dict[tuple[str, int], object] | None = None) -> list[Path]:
    """The limits file's rows in one values.csv and the project's in another, all inside the
    limits but for the values changed (row, index into POINTS); the stretch row is far outside."""
    values = {(n, p): v for n, v in INSIDE.items() for p in POINTS}
    values.update({("classab_push_p", p): 32.0 for p in POINTS})
    for (name, index), v in (changed or {}).items():
        values[(name, POINTS[index])] = v
    own = ("damp_p", "classab_push_p")
    locked = {k: v for k, v in values.items() if k[0] not in own}
    project = {k: v for k, v in values.items() if k[0] in own}
    return [write_values(folder / "a" / "values.csv", locked),
            write_values(folder / "b" / "values.csv", project)]


def run(capsys, config: Path, paths: list[Path]) -> tuple[int, str, str]:
    code = main(["rowcheck", str(config), *map(str, paths)])
    got = capsys.readouterr()
    return code, got.out, got.err


def row_line(out: str, name: str) -> str:
    return next(line for line in out.splitlines() if line.startswith(f"{name} "))


# ROWS AGAINST THEIR LIMITS

def test_every_row_inside_passes_and_stretch_is_left_out(config, tmp_path, capsys):
    code, out, _ = run(capsys, config, bench_files(tmp_path))
    assert code == 0
    assert out.splitlines()[-1] == "schematic rows: 4 of 4 met"
    assert "classab_push_p" not in out and "miss" not in out


@pytest.mark.parametrize(("value", "code"), [(39.99, 1), (40.0, 0), (40.01, 0)])
def test_min_row_at_its_limit(config, tmp_path, capsys, value, code):
    got, out, _ = run(capsys, config, bench_files(tmp_path, {("psrr_p", 4): value}))
    assert got == code
    assert f"at {POINTS[4]}" in row_line(out, "psrr_p")
    assert (f"miss: psrr_p at {POINTS[4]}: 39.99 dB against >= 40" in out) == (code == 1)


@pytest.mark.parametrize(("value", "code"), [(100.01, 1), (100.0, 0), (99.99, 0)])
def test_max_row_at_its_limit(config, tmp_path, capsys, value, code):
    got, out, _ = run(capsys, config, bench_files(tmp_path, {("rxp", 7): value}))
    assert got == code
    assert f"at {POINTS[7]}" in row_line(out, "rxp")
    assert out.splitlines()[-1] == f"schematic rows: {4 - code} of 4 met"


@pytest.mark.parametrize(("value", "code"), [(0.969, 1), (0.971, 0), (1.019, 0), (1.021, 1)])
def test_two_sided_row_misses_on_either_side(config, tmp_path, capsys, value, code):
    got, out, _ = run(capsys, config, bench_files(tmp_path, {("alpha_p", 2): value}))
    assert got == code
    assert f"at {POINTS[2]}" in row_line(out, "alpha_p")
    assert (f"miss: alpha_p at {POINTS[2]}" in out) == (code == 1)


def test_project_row_is_checked(config, tmp_path, capsys):
    code, out, _ = run(capsys, config, bench_files(tmp_path, {("damp_p", 8): 0.25}))
    assert code == 1
    assert f"miss: damp_p at {POINTS[8]}" in out


# LEAST MARGIN

@pytest.mark.parametrize("worst", [0, 8])
def test_least_of_two_misses_in_both_orders(config, tmp_path, capsys, worst):
    other = 8 - worst
    code, out, _ = run(capsys, config,
                       bench_files(tmp_path, {("rxp", worst): 110.0, ("rxp", other): 101.0}))
    assert code == 1
    assert row_line(out, "rxp").endswith(f"-10.0 % at {POINTS[worst]} (110 ohm)")
    misses = [line for line in out.splitlines() if line.startswith("miss: rxp")]
    assert len(misses) == 2
    assert out.splitlines()[-1] == "schematic rows: 3 of 4 met"


def test_tie_keeps_the_first_point(config, tmp_path, capsys):
    code, out, _ = run(capsys, config, bench_files(tmp_path, {("rxp", 3): 90.0, ("rxp", 6): 90.0}))
    assert code == 0
    assert row_line(out, "rxp").endswith(f"10.0 % at {POINTS[3]} (90 ohm)")


# INPUTS THAT CANNOT BE CHECKED

def test_missing_point_fails(config, tmp_path, capsys):
    paths = bench_files(tmp_path)
    lines = paths[0].read_text().splitlines(keepends=True)
    paths[0].write_text("".join(line for line in lines if not line.startswith(f"rxp,{POINTS[5]},")))
    code, out, err = run(capsys, config, paths)
    assert code == 1 and out == ""
    assert f"row rxp has no schematic value at 1 of 9 points, first at {POINTS[5]}" in err


@pytest.mark.parametrize(("value", "message"), [
    ("abc", "holds a value that is not a number"),
    ("nan", "holds a value that is not a number"),
    ("", f"row rxp has no schematic value at 1 of 9 points, first at {POINTS[1]}"),
])
def test_garbled_value_fails(config, tmp_path, capsys, value, message):
    code, out, err = run(capsys, config, bench_files(tmp_path, {("rxp", 1): value}))
    assert code == 1 and out == ""
    assert message in err


def test_missing_file_fails(config, tmp_path, capsys):
    paths = bench_files(tmp_path)
    paths[1].unlink()
    code, out, err = run(capsys, config, paths)
    assert code == 1 and out == ""
    assert f"{paths[1]} is missing" in err


@pytest.mark.parametrize(("text", "message"), [
    ("", "is empty"),
    ("row,where,value,unit,netlist\n", "holds no schematic values"),
    ("row,where,value,unit\nrxp,tt vdd=1.62,50,ohm\n", "has no column netlist"),
])
def test_empty_or_short_file_fails(config, tmp_path, capsys, text, message):
    paths = bench_files(tmp_path)
    paths[1].write_text(text)
    code, out, err = run(capsys, config, paths)
    assert code == 1 and out == ""
    assert message in err


# ROWS AT THE CORNER'S OWN SUPPLY

ONE_SUPPLY = """
[[spec]]
name = "ref_yport"
figure = "yport.vbias"
min = 0.3
unit = "V"
"""


def own_supply_files(folder: Path, value: float, corners=("tt", "ss_cold", "sf_cold_low")) -> list[Path]:
    """bench_files with a row that has no `at`, judged at each corner alone."""
    return bench_files(folder) + [write_values(folder / "c" / "values.csv",
                                               {("ref_yport", c): value for c in corners})]


@pytest.mark.parametrize(("value", "code"), [(0.2999, 1), (0.3, 0)])
def test_a_row_without_supplies_is_judged_at_each_corner(config, tmp_path, capsys, value, code):
    config.write_text(PROJECT + ONE_SUPPLY)
    got, out, _ = run(capsys, config, own_supply_files(tmp_path, value))
    assert got == code
    assert out.splitlines()[-1] == f"schematic rows: {5 - code} of 5 met"
    assert ("miss: ref_yport at tt: 0.2999 V against >= 0.3" in out) == (code == 1)


def test_a_row_without_supplies_missing_a_corner_cannot_be_checked(config, tmp_path, capsys):
    config.write_text(PROJECT + ONE_SUPPLY)
    code, _, err = run(capsys, config, own_supply_files(tmp_path, 0.5, ("tt", "ss_cold")))
    assert code == 1
    assert "row ref_yport has no schematic value at 1 of 3 points, first at sf_cold_low" in err
