from __future__ import annotations

import cmath
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from tubas import va
from tubas.apf import Point, X_LOAD
from tubas.header import CORNERS, spiceinit
from tubas.ngspice import ROOT, parse_figures, run_ngspice

CASE = ROOT / "tests" / "cases" / "va_run"
CONFIG = CASE / "config.toml"
IDEAL_APF = ROOT / "tests" / "cases" / "ideal_apf.spice"


def case_table() -> dict[str, dict[str, float]]:
    return va.read_run(CASE, CONFIG)[0]


def copy_case(tmp_path: Path) -> Path:
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


@pytest.fixture(scope="module")
def osdi(tmp_path_factory) -> Path:
    assert shutil.which("openvaf"), "openvaf is not on PATH: the model cannot be compiled"
    out = tmp_path_factory.mktemp("va") / "dccii.osdi"
    subprocess.run(["openvaf", str(ROOT / "va" / "dccii.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


# ---- PARAMETERS FROM A RUN ----------------------------------------------------------------------

def test_writer_reads_each_corner_at_its_own_supply():
    table = case_table()
    assert list(table) == ["tt", "ss_cold"]
    # tt's bw_p at 1.8 V, not at 1.62 or 1.98 V; idd likewise
    assert table["tt"]["fa_p"] == pytest.approx(502.928e6)
    assert table["tt"]["idd"] == pytest.approx(224.6715e-6)
    assert table["ss_cold"]["fa_n"] == pytest.approx(360.5482e6)


def test_writer_by_hand_at_tt():
    p = case_table()["tt"]
    w = 2 * math.pi * 1e6
    assert p["rx_p"] == pytest.approx(47.55767)
    assert p["lx_p"] == pytest.approx(26.16214 / w)
    assert p["ry"] == pytest.approx(1 / 1.662223e-6)
    assert p["cy"] == pytest.approx(119.7333e-15)
    assert p["rz"] == pytest.approx(1 / 0.3656399e-6)
    # the offset on 10 kohm carried back to the unloaded source
    assert p["vos_p"] == pytest.approx(9.854612e-3 * (1 + 47.55767 / 10e3))
    # beta freed of the 10 kohm load: |0.9712 - 0.00385j| x |1 + Zx / 10 kohm| over cos(lag)
    b = complex(0.9712054, -3.84715e-3) * (1 + complex(47.55767, 26.16214) / X_LOAD)
    lag = -cmath.phase(b)
    assert p["beta_p"] == pytest.approx(abs(b) / math.cos(lag))
    assert p["fb_p"] == pytest.approx(1e6 / math.tan(lag))
    assert 0.97 < p["beta_p"] < 0.98 and 5e8 < p["fb_p"] < 1e9


def test_alpha_keeps_its_lag_at_one_megahertz():
    # alpha's pole at bw lags atan(1/502.9) = 0.114 deg; the all-pass takes the rest of 0.57 deg
    p = case_table()["tt"]
    a = va.alpha_at(p, "p", 1e6)
    assert a.real == pytest.approx(0.9969317, rel=1e-6)
    assert a.imag == pytest.approx(-9.87499e-3, rel=1e-5)
    assert p["da_p"] == pytest.approx(1.25e-9, rel=0.01)


def test_port_figures_give_back_the_run():
    p = case_table()["ss_cold"]
    f = parse_figures((CASE / "spec" / "apf" / "ss_cold" / "run.log").read_text(), va.PORT_FIGURES)
    got = va.port_figures(p)
    for name in ("zxp", "zxn", "alpha_p", "alpha_n", "beta_p", "beta_n"):
        want = complex(f[f"{name}_re"], f[f"{name}_im"])
        assert abs(got[name] - want) < 1e-9 * max(1.0, abs(want)), name
    assert got["vos_n_mv"] == pytest.approx(f["vos_n_mv"])


def test_a_capacitive_zx_has_no_model():
    fig = parse_figures((CASE / "spec" / "apf" / "tt" / "run.log").read_text(), va.PORT_FIGURES)
    fig["zxn_im"] = -5.0
    with pytest.raises(ValueError, match="R and L only"):
        va.derive(fig, 500e6, 500e6, 200e-6)


def test_an_inverting_alpha_has_no_model():
    fig = parse_figures((CASE / "spec" / "apf" / "tt" / "run.log").read_text(), va.PORT_FIGURES)
    fig["alpha_n_re"] = -fig["alpha_n_re"]
    with pytest.raises(ValueError, match="not a current copy"):
        va.derive(fig, 500e6, 500e6, 200e-6)


# ---- A MISSING OR GARBLED RUN -------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(FileNotFoundError, match="no signoff run"):
        va.read_run(run, CONFIG)


def test_garbled_report_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "report.json").write_text('{"version": "1.6c", "verdict": ')
    with pytest.raises(json.JSONDecodeError):
        va.read_run(run, CONFIG)


@pytest.mark.parametrize("change, words", [
    ({"not_run": ["drc", "lvs"]}, "not a whole run"),
    ({"verdict": "FAIL"}, "verdict is FAIL"),
    ({"checks": {"drc": {}}}, "no spec check"),
])
def test_a_report_that_is_not_a_whole_passing_run_fails(tmp_path, change, words):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report.update(change)
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError, match=words):
        va.read_run(run, CONFIG)


def test_a_report_without_its_checks_fails(tmp_path):
    run = copy_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["checks"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError, match="no 'checks'"):
        va.read_run(run, CONFIG)


def test_a_corner_without_its_apf_log_fails(tmp_path):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "apf" / "ss_cold")
    with pytest.raises(FileNotFoundError, match="did not run at ss_cold"):
        va.read_run(run, CONFIG)


def test_a_log_without_a_port_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    log = run / "spec" / "apf" / "tt" / "run.log"
    log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines()
                           if not ln.startswith("gy_us")))
    with pytest.raises(ValueError, match="gy_us"):
        va.read_run(run, CONFIG)


def test_a_row_missing_at_a_corner_fails(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(ln + "\n" for ln in values.read_text().splitlines()
                              if not ln.startswith("bw_n,ss_cold")))
    with pytest.raises(ValueError, match="no bw_n at ss_cold vdd=1.62"):
        va.read_run(run, CONFIG)


def test_a_garbled_values_file_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "values.csv").write_text("bw_p;tt;502\n")
    with pytest.raises(ValueError, match="no row, where, value and netlist columns"):
        va.read_run(run, CONFIG)


# ---- THE TABLE AND ITS COMPARISON ---------------------------------------------------------------

META = {"version": "1.6c", "verdict": "PASS", "commit": "0000000", "sha256": "0" * 64}


def test_table_reads_back_at_its_digits():
    table = case_table()
    read, sha = va.read_lib(va.write_lib(table, META))
    assert sha == "0" * 64 and list(read) == list(table)
    for corner in table:
        for name in va.NAMES:
            assert float(read[corner][name]) == pytest.approx(table[corner][name], rel=1e-3)
    assert va.compare_tables(read, table) == []


@pytest.mark.parametrize("printed, unit", [("47.56", 0.01), ("4.164e-06", 1e-9), ("0.9", 0.1),
                                           ("2.735e+06", 1e3), ("1e+12", 1e12)])
def test_one_count_of_the_last_digit(printed, unit):
    assert va.count(printed) == pytest.approx(unit)


@pytest.mark.parametrize("printed, allowed", [("47.56", 0.04756), ("0.9", 0.1), ("1.002", 0.001002)])
def test_the_tolerance_is_the_greater_of_a_count_and_the_scatter(printed, allowed):
    assert va.tolerance(printed) == pytest.approx(allowed)


@pytest.mark.parametrize("value, differs", [(47.56 * 1.00099, False), (47.56 * 0.99901, False),
                                            (47.56 * 1.00101, True), (47.56 * 0.99899, True),
                                            (47.56 * 2, True)])
def test_a_figure_within_the_scatter_agrees_and_past_it_differs(value, differs):
    committed = {"tt": {n: "1" for n in va.NAMES}}
    committed["tt"]["rx_p"] = "47.56"
    fresh = {"tt": {n: 1.0 for n in va.NAMES}}
    fresh["tt"]["rx_p"] = value
    out = va.compare_tables(committed, fresh)
    assert bool(out) == differs
    if differs:
        assert "rx_p" in out[0]


def test_a_corner_on_one_side_only_differs():
    committed = {"tt": {n: "1" for n in va.NAMES}}
    fresh = {"tt": {n: 1.0 for n in va.NAMES}, "ss_cold": {n: 1.0 for n in va.NAMES}}
    assert va.compare_tables(committed, fresh) == ["ss_cold: in the run, not in the table"]
    assert va.compare_tables(fresh_as_printed(fresh), {"tt": fresh["tt"]}) == [
        "ss_cold: in the table, not in the run"]


def fresh_as_printed(table: dict[str, dict[str, float]]) -> dict[str, dict[str, str]]:
    return {c: {n: va.number(v) for n, v in p.items()} for c, p in table.items()}


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no design sha256"),
    ("* design sha256 " + "0" * 64 + "\n", "no corner"),
    ("* design sha256 " + "0" * 64 + "\n.lib tt\n+ vcm=abc\n.endl tt\n", "could not convert"),
    ("* design sha256 " + "0" * 64 + "\n.lib tt\n+ vcm=0.9\n.endl tt\n", "not the model's"),
])
def test_a_garbled_table_fails(text, words):
    with pytest.raises(ValueError, match=words):
        va.read_lib(text)


def design_copy(tmp_path: Path) -> Path:
    root = tmp_path / "root"
    for name in va.DESIGN_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def test_compare_passes_on_its_own_run_and_fails_on_a_changed_design_file(tmp_path, capsys):
    root = design_copy(tmp_path)
    lib = tmp_path / "dccii.lib"
    assert va.table_command([str(CASE), "--out", str(lib), "--commit", "0000000", "--config",
                             str(CONFIG), "--root", str(root)]) == 0
    args = [str(CASE), "--lib", str(lib), "--config", str(CONFIG), "--root", str(root)]
    assert va.compare_command(args) == 0
    design = root / "design" / "dccii.toml"
    design.write_text(design.read_text() + "\n")
    assert va.compare_command(args) == 1
    assert "describes another design" in capsys.readouterr().out


def test_compare_fails_on_a_stale_figure(tmp_path, capsys):
    root = design_copy(tmp_path)
    lib = tmp_path / "dccii.lib"
    va.table_command([str(CASE), "--out", str(lib), "--commit", "0000000", "--config", str(CONFIG),
                      "--root", str(root)])
    text = lib.read_text()
    assert "+ rx_p=47.56  $ ohm" in text
    lib.write_text(text.replace("+ rx_p=47.56  $ ohm", "+ rx_p=47.62  $ ohm", 1))
    assert va.compare_command([str(CASE), "--lib", str(lib), "--config", str(CONFIG), "--root",
                               str(root)]) == 1
    assert "tt: rx_p 47.56 in the run, 47.62 in the table" in capsys.readouterr().out


def test_compare_fails_without_a_table(tmp_path):
    assert va.compare_command([str(CASE), "--lib", str(tmp_path / "none.lib"), "--config",
                               str(CONFIG)]) == 1


def test_a_missing_design_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="design file"):
        va.design_hash(tmp_path)


# ---- CHECK-VA LIMITS AND THE WORST POINT --------------------------------------------------------

def comparison(fp_diff: float = 0.0, phase: float = 0.0, gain: float = 0.0) -> va.FilterComparison:
    return va.FilterComparison(1e6, 1e6 * (1 + fp_diff / 100), phase, gain)


@pytest.mark.parametrize("fp_diff, missed", [(0.99, False), (1.01, True)])
def test_fp_just_inside_and_just_past_its_limit(fp_diff, missed):
    assert bool(comparison(fp_diff=fp_diff).misses()) == missed


@pytest.mark.parametrize("phase, missed", [(0.99, False), (1.01, True)])
def test_phase_just_inside_and_just_past_its_limit(phase, missed):
    assert bool(comparison(phase=phase).misses()) == missed


@pytest.mark.parametrize("gain, missed", [(0.199, False), (0.201, True)])
def test_gain_just_inside_and_just_past_its_limit(gain, missed):
    assert bool(comparison(gain=gain).misses()) == missed


def test_a_model_filter_with_no_crossing_misses():
    c = va.FilterComparison(1e6, None, 0.0, 0.0)
    assert c.misses() == ["the model's filter never moves 90 deg"]
    assert c.badness() == math.inf


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    a = (Point(CORNERS["tt"], 1.8), comparison(fp_diff=0.5, gain=0.05))     # 0.5 of a limit
    b = (Point(CORNERS["ss_cold"], 1.62), comparison(gain=0.15))            # 0.75 of a limit
    assert va.worst([a, b][::order])[0].corner.name == "ss_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        va.worst([])


def test_filters_compared_by_hand():
    # two all-pass filters whose fp differ by 0.5 %: the phase at the first's fp differs by
    # 2 atan(1.005) - 90 deg = 0.2865 deg, and |H| not at all
    f = [10 * 10 ** (k / 200) for k in range(8 * 200 + 1)]

    def allpass(fp: float) -> list[complex]:
        return [-(1 - 1j * x / fp) / (1 + 1j * x / fp) for x in f]
    c = va.compare_filters(f, allpass(1e6), f, allpass(1.005e6))
    assert c.fp_difference == pytest.approx(0.5, abs=0.002)
    assert c.phase_difference == pytest.approx(90 - math.degrees(2 * math.atan(1 / 1.005)),
                                               abs=0.002)
    assert c.gain_difference < 1e-9


@pytest.mark.parametrize("scale, missed", [(1.009, False), (1.011, True)])
def test_a_port_figure_just_inside_and_just_past_its_limit(scale, missed):
    p = case_table()["tt"]
    want = va.port_figures(p)
    read = {}
    for name in ("zxp", "zxn", "alpha_p", "alpha_n", "beta_p", "beta_n", "yy", "yz"):
        v = complex(want[name]) * (scale if name == "zxn" else 1)
        read[f"{name}_re"], read[f"{name}_im"] = v.real, v.imag
    for name in ("vos_p_mv", "vos_n_mv", "idd_ua"):
        read[name] = float(want[name])
    rows = {r[0]: r[3] for r in va.port_misses(read, p)}
    assert bool(rows["zxn"]) == missed
    assert not any(m for n, m in rows.items() if n != "zxn")


@pytest.mark.parametrize("name", ["zxp", "alpha_n", "yz"])
def test_a_port_figure_of_the_wrong_sense_misses(name):
    p = case_table()["tt"]
    want = va.port_figures(p)
    read = {}
    for n in ("zxp", "zxn", "alpha_p", "alpha_n", "beta_p", "beta_n", "yy", "yz"):
        v = complex(want[n])
        v = v.conjugate() if n == name == "zxp" else (-v if n == name else v)
        read[f"{n}_re"], read[f"{n}_im"] = v.real, v.imag
    for n in ("vos_p_mv", "vos_n_mv", "idd_ua"):
        read[n] = float(want[n])
    rows = {r[0]: r[3] for r in va.port_misses(read, p)}
    assert "phase" in rows[name]


# ---- THE CHECK THAT CANNOT RUN ------------------------------------------------------------------

def test_check_fails_without_the_compiled_model(tmp_path, capsys):
    assert va.check(["--osdi", str(tmp_path / "none.osdi"), "--out", str(tmp_path)]) == 1
    assert "make views" in capsys.readouterr().err


def test_check_fails_on_a_kit_that_is_not_installed(tmp_path, capsys):
    assert va.check(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_check_fails_when_a_run_crashes(tmp_path, osdi):
    def crash(deck: Path) -> str:
        raise RuntimeError("ngspice exited 1")
    assert va.check(["--osdi", str(osdi), "--out", str(tmp_path)], runner=crash) == 1


# ---- THE MODEL AGAINST A HAND CALCULATION -------------------------------------------------------

def test_model_in_an_ideal_filter_matches_the_hand_calculation(tmp_path, osdi):
    # alpha 0.98, beta 0.97 and Rx 50 ohm on both ports, no pole, no inductance, Yz and Yy nil:
    # H = (a b R3 / R2') (s C (R2 - R1) - 1) / (1 + s C R1') with R1' = 20,050, R2' = 40,050 ohm,
    # so |H(0)| = 0.98 x 0.97 x 40,000 / 40,050 = 0.949413 and the phase moves 90 deg at
    # 1 / (2 pi 8 pF sqrt(20,000 x 20,050)) = 993,477 Hz
    p = {n: 0.0 for n in va.NAMES}
    p.update(vcm=0.9, idd=200e-6, ry=1e15, rz=1e15, beta_p=0.97, beta_n=0.97, fb_p=1e15,
             fb_n=1e15, rx_p=50.0, rx_n=50.0, alpha_p=0.98, alpha_n=0.98, fa_p=1e15, fa_n=1e15)
    (tmp_path / "model.lib").write_text(va.lib_section("ideal", p))
    (tmp_path / ".spiceinit").write_text(spiceinit())
    deck = tmp_path / "run.sp"
    deck.write_text(
        "* the model in the ideal filter\n"
        f".lib {tmp_path / 'model.lib'} ideal\n.include {IDEAL_APF}\n"
        "Vdd vdd 0 1.8\nVss vss 0 0\nVcm cm 0 0.9\nVin in 0 dc 0.9 ac 1\n"
        "Xdut in out cm vdd vss apf\n"
        f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\npre_osdi {osdi}\n"
        "ac dec 200 10 1g\nlet hre = real(v(out))\nlet him = imag(v(out))\n"
        "wrdata sweep.txt hre him\nop\nlet idd_ua = -i(vdd)*1e6\nprint idd_ua\n.endc\n.end\n")
    log = run_ngspice(deck)
    from tubas import apf
    f, h = apf.read_sweep(tmp_path / "sweep.txt")
    assert abs(h[0]) == pytest.approx(0.949413, rel=1e-5)
    assert apf.simulated_fp(f, h) == pytest.approx(993477.0, rel=2e-4)
    assert parse_figures(log, ["idd_ua"])["idd_ua"] == pytest.approx(200.0)


# ---- PORTS IN THE SYMBOL'S ORDER ----------------------------------------------------------------

def test_model_and_table_ports_are_the_conveyors_in_order(tmp_path):
    import re
    from tubas.netlist import load_design, write_cell
    netlist = write_cell(tmp_path, "dccii", load_design(ROOT / "design" / "dccii.toml")).read_text()
    ports = re.search(r"^\.subckt dccii (.*)$", netlist, re.M).group(1).split()
    module = re.search(r"module dccii_va\(([^)]*)\)", (ROOT / "va" / "dccii.va").read_text())
    assert [p.strip() for p in module.group(1).split(",")] == ports
    lib = (ROOT / "va" / "dccii.lib").read_text()
    assert set(re.findall(r"^\.subckt dccii (.*)$", lib, re.M)) == {" ".join(ports)}
