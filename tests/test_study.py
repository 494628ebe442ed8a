import csv
import json
import math
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import optuna
import pytest

from tubas import study
from tubas.header import CORNERS
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer import (adoption, benchmark, block, configuration, constraints, evaluation, front,
                         proposal, search)
from tubas.sizer.configuration import Point, Row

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
name = "gain"
figure = "ac.gain"
min = 40
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "idd"
figure = "supply.idd"
max = 400
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "beta"
figure = "ac.beta"
min = 0.95
max = 1.02
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "rz"
figure = "zport.rz"
min = 20
stretch = true

[[spec]]
name = "vos"
figure = "offset.vos"
max = 3
samples = 40
statistic = "sigma"
"""


def config(tmp_path: Path, own: str = "", limits: str = LIMITS) -> Path:
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "x.limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "x.toml"
    path.write_text('include = "signoff/x.limits.toml"\n' + own)
    return path


OWN_ROW = """
[[spec]]
name = "damp"
figure = "xstep.damp"
max = 0.2
"""


# ---- ROWS AND POINTS ----

def test_rows_from_the_configuration_and_its_include(tmp_path):
    rows = {r.name: r for r in configuration.read_rows(config(tmp_path, OWN_ROW), cell="dccii")}
    assert set(rows) == {"gain", "idd", "beta", "damp"}  # stretch and sample rows stay out
    assert (rows["gain"].min, rows["gain"].max) == (40.0, None)
    assert (rows["idd"].min, rows["idd"].max) == (None, 400.0)
    assert (rows["beta"].min, rows["beta"].max) == (0.95, 1.02)
    assert rows["beta"].vdds == (1.62, 1.98) and rows["damp"].vdds is None
    assert (rows["damp"].bench, rows["damp"].figure) == ("xstep", "damp")


def test_points_cover_every_corner_at_each_named_supply(tmp_path):
    path = config(tmp_path)
    rows = configuration.read_rows(path, cell="dccii")
    labels = [p.label for p in configuration.read_points(path, rows)]
    assert labels == ["tt vdd=1.62", "tt vdd=1.98", "ss_cold vdd=1.62", "ss_cold vdd=1.98"]


def test_the_project_configuration_gives_thirty_points():
    rows = configuration.read_rows(CONFIG, cell="dccii")
    points = configuration.read_points(CONFIG, rows)
    assert len(points) == 30 and {"damp_p", "rxn", "iy_ramp"} <= {r.name for r in rows}


def test_a_garbled_or_missing_configuration_fails_with_its_path(tmp_path):
    missing = tmp_path / "signoff" / "none.toml"
    with pytest.raises(FileNotFoundError, match=str(missing)):
        configuration.read_rows(missing, cell="dccii")
    with pytest.raises(FileNotFoundError, match="none.toml"):
        study.main(["run", "--config", str(missing), "--trials", "1"])
    garbled = config(tmp_path, "[[spec]\nname = 1")
    with pytest.raises(ValueError, match=str(garbled)):
        configuration.read_rows(garbled, cell="dccii")
    with pytest.raises(ValueError, match=str(garbled)):
        configuration.read_points(garbled, [GAIN])
    path = config(tmp_path)
    (tmp_path / "signoff" / "x.limits.toml").write_text("[[corner]\n")
    with pytest.raises(ValueError, match="x.limits.toml"):
        configuration.read_rows(path, cell="dccii")
    with pytest.raises(ValueError):
        configuration.read_rows(config(tmp_path, '[[spec]]\nname = "bad"\nfigure = "nodot"\nmax = 1\n'), cell="dccii")
    with pytest.raises(ValueError):
        configuration.read_rows(config(tmp_path, '[[spec]]\nname = "bad"\nfigure = "a.b"\n'), cell="dccii")
    with pytest.raises(ValueError):
        configuration.read_rows(config(tmp_path, '[[spec]]\nname = "bad"\nfigure = "a.b"\nmax = "x"\n'), cell="dccii")


# ---- CONSTRAINTS ----

GAIN = Row("gain", "ac", "gain", 40.0, None, None)
IDD = Row("idd", "supply", "idd", None, 400.0, None)
BETA = Row("beta", "ac", "beta", 0.95, 1.02, None)
REQUIRED = {"idd": {"max": 380.0}}


def test_a_figure_just_past_each_limit_misses():
    assert constraints.violation(GAIN, 39.99, {}, {}) > 0 >= constraints.violation(GAIN, 40.01, {}, {})
    assert constraints.violation(BETA, 0.9499, {}, {}) > 0 >= constraints.violation(BETA, 0.9501, {}, {})
    assert constraints.violation(BETA, 1.0201, {}, {}) > 0 >= constraints.violation(BETA, 1.0199, {}, {})


def test_the_required_margin_holds_idd_at_380():
    assert constraints.violation(IDD, 380.5, {}, REQUIRED) > 0 >= constraints.violation(IDD, 379.5, {}, REQUIRED)
    # the miss is a share of the locked limit, not of the required one
    assert constraints.violation(IDD, 384.0, {}, REQUIRED) == pytest.approx(4 / 400)


def test_a_miss_is_a_share_of_the_limit_or_of_the_window():
    assert constraints.violation(GAIN, 36.0, {}, {}) == pytest.approx(0.1)
    assert constraints.violation(BETA, 0.945, {}, {}) == pytest.approx(0.005 / 0.07)


def test_guard_bands_move_the_schematic_value_toward_the_limit():
    rx = Row("rx", "xport", "rx", None, 100.0, None)
    guard = {"rx": {"low": 1.2, "high": 1.5}, "damp": {"offset": 0.03}}
    assert constraints.violation(rx, 66.0, guard, {}) <= 0 < constraints.violation(rx, 67.0, guard, {})
    bw = Row("bw", "itransfer", "bw", 100.0, None, None)
    bw_guard = {"bw": {"low": 0.5, "high": 0.9}}
    assert constraints.violation(bw, 201.0, bw_guard, {}) <= 0 < constraints.violation(bw, 199.0, bw_guard, {})
    damp = Row("damp", "xstep", "damp", None, 0.2, None)
    assert constraints.violation(damp, 0.169, guard, {}) <= 0 < constraints.violation(damp, 0.171, guard, {})


def test_a_guard_band_under_1_never_lets_a_schematic_miss_pass():
    rxn = Row("rxn", "xport", "rxn", None, 100.0, None)
    for band in ({"low": 0.86, "high": 0.96}, {"low": 0.96, "high": 0.86}):
        guard = {"rxn": band}
        assert constraints.violation(rxn, 101.0, guard, {}) > 0
        assert constraints.violation(rxn, 99.0, guard, {}) <= 0


def test_a_guard_band_tightens_the_min_and_the_max_side_in_either_order():
    bw = Row("bw", "itransfer", "bw", 100.0, None, None)
    alpha = Row("alpha", "itransfer", "alpha", 0.97, 1.02, None)
    for low, high in ((0.9, 1.1), (1.1, 0.9)):
        guard = {"bw": {"low": low, "high": high}, "alpha": {"low": low, "high": high}}
        # min row: the lesser of 1 and the ratios
        assert constraints.violation(bw, 112.0, guard, {}) <= 0 < constraints.violation(bw, 110.0, guard, {})
        # both sides of a window row
        assert constraints.violation(alpha, 0.9273, guard, {}) > 0
        assert constraints.violation(alpha, 1.0, guard, {}) > 0
    wide = {"bw": {"low": 1.1, "high": 1.3}, "alpha": {"low": 0.99, "high": 1.01}}
    # a min row with every ratio over 1 is judged on its schematic value
    assert constraints.violation(bw, 100.5, wide, {}) <= 0 < constraints.violation(bw, 99.5, wide, {})
    assert constraints.violation(alpha, 1.0, wide, {}) <= 0 < constraints.violation(alpha, 1.011, wide, {})


def test_the_binding_row_is_the_greatest_miss_in_either_order():
    keys = [("gain", "tt vdd=1.62"), ("idd", "ss_cold vdd=1.98")]
    assert constraints.binding(keys, [0.3, 0.1])[:2] == ("gain", "tt vdd=1.62")
    assert constraints.binding(keys, [0.1, 0.3])[:2] == ("idd", "ss_cold vdd=1.98")
    assert constraints.binding(keys, [-0.2, -0.05])[:2] == ("idd", "ss_cold vdd=1.98")
    with pytest.raises(ValueError):
        constraints.binding(keys, [0.1])


def test_a_missing_value_is_not_a_pass():
    points = [Point(CORNERS["tt"], 1.62)]
    with pytest.raises(KeyError):
        constraints.constraints([GAIN, IDD], points, {("gain", "tt vdd=1.62"): 50.0}, {}, {})


def test_a_failed_trial_scores_past_anything_seen():
    assert constraints.failed_violation([]) >= constraints.FAILED_VIOLATION
    assert constraints.failed_violation([0.2, 5e3, -1.0]) > 5e3
    assert constraints.failed_violation([5e3, 0.2]) == constraints.failed_violation([0.2, 5e3])


def test_a_trial_that_fails_to_run_is_worse_than_every_complete_one(tmp_path, monkeypatch):
    rows = [GAIN, IDD]
    points = [Point(CORNERS["tt"], 1.8)]
    calls = iter([{("gain", "tt vdd=1.8"): 20.0, ("idd", "tt vdd=1.8"): 900.0}, None])

    def fake_evaluate(netlist, rows, points, folder, workers, spread=None, sampled=(), seeds=()):
        values = next(calls)
        if values is None:
            raise evaluation.TrialFailed("ngspice reported errors", 17)
        return evaluation.Figures(values, {f: [1.0, 0.99, 1.01] for f in spread.figures}, 17)

    monkeypatch.setattr(evaluation, "evaluate", fake_evaluate)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    s = optuna.create_study(directions=["minimize"] * 2, sampler=search.sampler_of("tpe", 1))
    s.optimize(search.make_objective(base, rows, points, tmp_path, 1), n_trials=2)
    done, failed = s.trials
    assert "failed" not in done.user_attrs and "ngspice" in failed.user_attrs["failed"]
    assert min(failed.constraints.values()) > 10 * max(done.constraints.values()) - 1e-9
    assert set(done.constraints) == {"gain at tt vdd=1.8", "idd at tt vdd=1.8"}
    assert all(f > d for f, d in zip(failed.values, done.values))
    assert failed.user_attrs["runs"] == 17
    assert done.values == [pytest.approx(constraints.spread_miss(*constraints.spread([1.0, 0.99, 1.01]),
                                                                 (0.97, 1.02))),
                           900.0]
    assert front.best_trial(s.trials).number == done.number


# ---- SCREENING ----

TWO_POINTS = [Point(CORNERS["tt"], 1.62), Point(CORNERS["ss_cold"], 1.62)]


def _screened_study(tmp_path, monkeypatch, trials: list[dict[str, float]], score: str = "front"):
    """Runs one trial per entry of trials, each a map of point label to gain; ss_cold screens."""
    calls = []
    draws = iter(trials)
    current = {}

    def fake_evaluate(netlist, rows, points, folder, workers, spread=None, sampled=(), seeds=()):
        labels = [p.label for p in points]
        if labels == ["ss_cold vdd=1.62"]:
            current.clear()
            current.update(next(draws))
        calls.append(labels)
        values = {}
        for p in points:
            values[("gain", p.label)] = current[p.label]
            values[("idd", p.label)] = current.get("idd", 300.0)
        samples = {f: [1.0, 0.99, 1.01] for f in spread.figures} if spread else {}
        return evaluation.Figures(values, samples, len(points))

    monkeypatch.setattr(evaluation, "evaluate", fake_evaluate)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    s = optuna.create_study(directions=["minimize"] * (2 if score == "front" else 1),
                            sampler=search.sampler_of("random", 1))
    objective = search.make_objective(base, [GAIN, IDD], TWO_POINTS, tmp_path, 1,
                                     screen=[TWO_POINTS[1]], score=score)
    s.optimize(objective, n_trials=len(trials))
    return s.trials, calls


def test_a_trial_that_misses_at_a_screening_point_is_not_run_further(tmp_path, monkeypatch):
    # trial 0 misses gain at the screening point by 0.025; trial 1 runs whole, missing by 0.5
    trials, calls = _screened_study(tmp_path, monkeypatch, [
        {"ss_cold vdd=1.62": 39.0, "tt vdd=1.62": 50.0},
        {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 20.0}])
    assert calls == [["ss_cold vdd=1.62"], ["ss_cold vdd=1.62"], ["tt vdd=1.62"]]
    screened, whole = trials
    assert screened.user_attrs["screened"] and not whole.user_attrs["screened"]
    assert (screened.user_attrs["runs"], whole.user_attrs["runs"]) == (1, 2)
    assert front.summed_violation(whole) == pytest.approx(0.5)
    assert front.summed_violation(screened) > front.summed_violation(whole)
    assert front.best_trial(trials).number == whole.number
    assert front.best_trial(list(reversed(trials))).number == whole.number
    assert "screened out, 1 ngspice runs" in front.trial_note(screened)


def test_two_trials_that_ran_whole_rank_by_their_summed_miss_in_either_order(tmp_path, monkeypatch):
    for misses in ((20.0, 30.0), (30.0, 20.0)):
        trials, _ = _screened_study(tmp_path, monkeypatch, [
            {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": misses[0]},
            {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": misses[1]}])
        assert not any(t.user_attrs["screened"] for t in trials)
        better = min(trials, key=lambda t: front.summed_violation(t))
        assert better.user_attrs["values"]["gain|tt vdd=1.62"] == 30.0
        assert front.best_trial(trials).number == better.number


def test_no_whole_trial_can_sum_past_a_screened_one():
    keys = [("r", str(i)) for i in range(510)]
    whole = [constraints.VIOLATION_CAP] * len(keys)  # the worst a whole trial can be
    screened = constraints.screened_constraints(keys, {k: 1e-6 for k in keys[:49]})
    assert constraints.summed_miss(screened) > constraints.summed_miss(whole)
    failed = [constraints.failed_violation(screened)] * len(keys)
    assert constraints.summed_miss(failed) > constraints.summed_miss(screened)


def test_a_violation_is_capped_at_a_hundred_times_the_limit():
    assert constraints.violation(IDD, 400.0 * 500, {}, {}) == constraints.VIOLATION_CAP
    assert constraints.violation(IDD, 400.0 * 50, {}, {}) == pytest.approx(49.0)


def test_the_screen_points_are_points_of_the_configuration():
    rows = configuration.read_rows(CONFIG, cell="dccii")
    points = configuration.read_points(CONFIG, rows)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    screen = block.screen_points(base, points)
    assert 3 <= len(screen) < len(points) / 2
    assert {"sf_cold_high vdd=1.62", "fs_hot_low vdd=1.98"} <= {p.label for p in screen}
    base["study"]["screen"] = ["nokit vdd=1.8"]
    with pytest.raises(ValueError, match="nokit"):
        block.screen_points(base, points)
    del base["study"]["screen"]
    with pytest.raises(ValueError):
        block.screen_points(base, points)


# ---- CONFIGURATION ----

def test_a_configuration_that_tightens_idd_changes_its_constraint():
    tight = ROOT / "tests" / "cases" / "signoff" / "tight_idd.toml"
    rows = {r.name: r for r in configuration.read_rows(tight, cell="dccii")}
    project = {r.name: r for r in configuration.read_rows(CONFIG, cell="dccii")}
    assert (rows["idd"].max, project["idd"].max) == (300.0, 400.0)
    assert constraints.violation(rows["idd"], 320.0, {}, {}) > 0 >= \
        constraints.violation(project["idd"], 320.0, {}, {})
    labels = [p.label for p in configuration.read_points(tight, list(rows.values()))]
    assert labels == ["tt vdd=1.62", "tt vdd=1.8", "tt vdd=1.98"]


# ---- BENCHMARK SCORE ----

def test_a_trial_that_misses_ranks_behind_every_feasible_one():
    assert constraints.benchmark_score([0.001, -0.5], 100.0, 400.0) > \
        constraints.benchmark_score([-0.1, -0.5], 399.0, 400.0)
    assert constraints.benchmark_score([-0.1, 0.0], 399.0, 400.0) == pytest.approx(399.0 / 400.0)
    assert constraints.benchmark_score([0.25, 0.5], 100.0, 400.0) == pytest.approx(1000.75)


def test_two_feasible_trials_rank_by_supply_current_in_either_order():
    low, high = (constraints.benchmark_score([-0.2], i, 400.0) for i in (300.0, 350.0))
    assert low < high
    high, low = (constraints.benchmark_score([-0.2], i, 400.0) for i in (350.0, 300.0))
    assert low < high


def test_the_benchmark_score_of_a_screened_trial_is_behind_every_whole_one(tmp_path,
                                                                             monkeypatch):
    trials, _ = _screened_study(tmp_path, monkeypatch, [
        {"ss_cold vdd=1.62": 39.9, "tt vdd=1.62": 50.0},
        {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 0.001},
        {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 45.0, "idd": 320.0}], score="benchmark")
    screened, missed, ok = trials
    assert not screened.constraints and screened.user_attrs["violations"]
    assert ok.value == pytest.approx(320.0 / 400.0) and front.feasible(ok)
    assert ok.value < missed.value < screened.value
    assert benchmark.first_feasible_runs(trials) == 1 + 2 + 2


# ---- FINGER GRID ----

def test_every_draw_of_a_matched_group_can_be_laid_out():
    s = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=3))
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    for _ in range(200):
        trial = s.ask()
        design = block.apply(base, block.suggest(trial, block.parameters(base)))
        s.tell(trial, 0.0)
        for dev in ("M19", "M20", "M12", "M24", "M21", "M18", "M31", "M32", "M33", "M26",
                    "M28", "M27", "M4", "M15"):
            m = design["dev"][dev]["m"]
            assert m == 1 or m % 2 == 0, (dev, m)
    drawn = {t.params["n_cascode_m"] for t in s.trials}
    grid = next(p.grid for p in block.parameters(base) if p.name == "n_cascode_m")
    assert grid == (1, 2, 4, 6, 8) and drawn == set(range(len(grid)))


def test_a_grid_parameter_reads_back_the_nearest_grid_value_in_either_direction():
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    p = next(q for q in block.parameters(base) if q.name == "n_cascode_m")
    assert [p.value(p.raw(m)) for m in (1, 2, 3, 4, 5, 7, 8, 12)] == [1, 2, 2, 4, 4, 6, 8, 8]
    assert p.value(p.raw(3)) == 2  # a tie takes the lesser


# ---- MISMATCH SPREAD ----

def test_the_spread_against_a_plain_computation():
    samples = [0.99, 1.01, 0.97, 1.03, 1.0]
    mean = sum(samples) / 5
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / 4)
    low, high = constraints.spread(samples)
    assert (low, high) == pytest.approx((mean - 3 * sigma, mean + 3 * sigma))
    assert sigma == pytest.approx(statistics.stdev(samples))
    with pytest.raises(ValueError):
        constraints.spread([1.0])


def test_the_spread_miss_takes_the_worse_side():
    window = (0.97, 1.02)
    assert constraints.spread_miss(0.96, 1.01, window) == pytest.approx(0.01 / 0.05)
    assert constraints.spread_miss(0.98, 1.04, window) == pytest.approx(0.02 / 0.05)
    assert constraints.spread_miss(0.98, 1.01, window) < 0


def test_a_spread_open_on_one_side_misses_only_past_its_limit():
    assert constraints.spread_miss(-3.0, 5.01, (None, 5.0)) == pytest.approx(0.01 / 5.0)
    assert constraints.spread_miss(-3.0, 4.99, (None, 5.0)) < 0
    assert constraints.spread_miss(0.96, 9.0, (0.97, None)) == pytest.approx(0.01 / 0.97)
    assert constraints.spread_miss(0.98, 9.0, (0.97, None)) < 0
    with pytest.raises(ValueError):
        constraints.spread_miss(0.9, 1.1, (None, None))


# ---- GUARD BANDS ----

def test_guard_bands_take_the_least_and_greatest_ratio_in_either_order():
    labels = ["a", "b"]
    kinds = {"rxp": "ratio", "bw_n": "ratio", "damp_p": "offset"}
    sch = {(n, l): 1.0 for n in kinds for l in labels}
    ext = dict(sch)
    ext[("rxp", "a")], ext[("rxp", "b")] = 1.5, 1.2
    ext[("damp_p", "a")], ext[("damp_p", "b")] = 1.01, 1.03
    bands = constraints.guard_bands(sch, ext, labels, kinds)
    assert bands["rxp"] == {"low": 1.2, "high": 1.5} and bands["damp_p"] == {"offset": 0.03}
    ext[("rxp", "a")], ext[("rxp", "b")] = 1.2, 1.5
    assert constraints.guard_bands(sch, ext, labels, kinds)["rxp"] == {"low": 1.2, "high": 1.5}
    del ext[("bw_n", "b")]
    with pytest.raises(KeyError):
        constraints.guard_bands(sch, ext, labels, kinds)


def test_the_guard_rows_and_their_kind_come_from_the_design_file():
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    kinds = block.guard_kinds(block.design_settings(base)[0])
    assert kinds["rxn"] == "ratio" and kinds["damp_p"] == "offset"
    with pytest.raises(ValueError, match="rxn"):
        block.guard_kinds({"rxn": {"low": 0.9}})
    with pytest.raises(ValueError, match="no \\[study.guard\\]"):
        block.guard_kinds({})


def test_the_guard_reader_fails_on_a_missing_or_garbled_run(tmp_path):
    schematic = tmp_path / "schematic.csv"
    schematic.write_text("row,where,netlist,value\nrxn,tt vdd=1.8,schematic,50.0\n")
    with pytest.raises(FileNotFoundError):
        study.main(["guards", str(tmp_path / "none.csv"), str(schematic)])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,netlist,value\nrxn,tt vdd=1.8,layout,fifty\n")
    with pytest.raises(ValueError):
        study.main(["guards", str(garbled), str(schematic)])
    # a run that lacks points of the configuration
    short = tmp_path / "short.csv"
    short.write_text("row,where,netlist,value\nrxn,tt vdd=1.8,layout,48.0\n")
    with pytest.raises(KeyError):
        study.main(["guards", str(short), str(schematic)])


# ---- PARAMETERS ----

def test_the_committed_design_is_a_point_of_the_parameter_space():
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    values = block.params_of(base)
    again = block.apply(base, values)
    for p in block.parameters(base):
        for dev in p.devices:
            assert again["dev"][dev][p.field] == base["dev"][dev][p.field], (p.name, dev)


# ---- A SECOND SIMULATION ----

def test_the_study_figure_against_signoff_sim(tmp_path):
    """itransfer at tt 1.8 V: the study's run of the netlist against `signoff sim --schematic`."""
    netlist = ROOT / "build" / "netlist" / "dccii.spice"
    ours = evaluation.job(netlist, tmp_path / "run", "itransfer", ["alpha_p", "alpha_n", "bw_n"],
                      CORNERS["tt"], 1.8)
    # signoff sim writes into the folder that make schematic-rows and make rows read, so keep the
    # 30-point run that may be there and put it back afterwards
    folder = ROOT / "build" / "signoff" / "dccii.sim.itransfer"
    kept = tmp_path / "kept"
    if folder.is_dir():
        shutil.copytree(folder, kept)
    try:
        subprocess.run(["signoff", "sim", "signoff/dccii.toml", "itransfer", "--schematic",
                        "--corner", "tt"], cwd=ROOT, check=True, capture_output=True)
        with (folder / "spec" / "values.csv").open() as f:
            theirs = {r["row"]: float(r["value"]) for r in csv.DictReader(f)
                      if r["where"] == "tt vdd=1.8" and r["netlist"] == "schematic"}
    finally:
        if kept.is_dir():
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(kept, folder)
    for name in ("alpha_p", "alpha_n", "bw_n"):
        assert ours[name] == pytest.approx(theirs[name], rel=5e-5), name


# ---- SHARED STORAGE ----

WORKER = """
import sys
import optuna
from tubas.sizer import search

storage, name, worker = sys.argv[1], sys.argv[2], sys.argv[3]
s = search.open_study(storage, name, "tpe", int(worker))

def objective(trial):
    x = trial.suggest_float("x", 0.0, 1.0)
    trial.set_user_attr("worker", worker)
    trial.set_constraint("x", x - 0.5)
    return [(x - 0.3) ** 2, x]

s.optimize(objective, n_trials=6)
"""


def test_two_workers_share_one_sqlite_study(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    script = tmp_path / "worker.py"
    script.write_text(WORKER)
    search.open_study(storage, "shared", "tpe", 0)  # create it once, as `make size` does
    procs = [subprocess.Popen([sys.executable, str(script), storage, "shared", str(w)], cwd=ROOT)
             for w in (1, 2)]
    assert [p.wait(timeout=120) for p in procs] == [0, 0]
    trials = optuna.load_study(study_name="shared", storage=storage).trials
    assert len(trials) == 12 and len({t.number for t in trials}) == 12
    assert sorted(t.user_attrs["worker"] for t in trials) == ["1"] * 6 + ["2"] * 6
    assert all(t.state == optuna.trial.TrialState.COMPLETE for t in trials)


# ---- BENCHMARK AND PROPOSAL ----

def _done(number: int, runs: int, cons: list[float]):
    return optuna.trial.create_trial(
        value=1.0, params={}, distributions={}, user_attrs={"runs": runs},
        system_attrs={f"constraints:c{i}": c for i, c in enumerate(cons)})


def test_runs_to_the_first_feasible_trial_count_in_trial_order():
    trials = [_done(0, 10, [0.5]), _done(1, 12, [0.1, -0.2]), _done(2, 14, [-0.1, -0.3])]
    for t, n in zip(trials, (0, 1, 2)):
        t.number = n
    assert benchmark.first_feasible_runs(trials) == 36
    assert benchmark.first_feasible_runs(list(reversed(trials))) == 36
    assert benchmark.first_feasible_runs(trials[:2]) is None


def test_a_proposal_reads_back_as_the_same_design(tmp_path):
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    text = proposal.design_text(base, ["study x, seed 7, trial 3, storage sqlite:///s.db"])
    again = tomllib.loads(text)
    assert again["dev"] == base["dev"] and again["study"] == base["study"]
    assert "trial 3" in text.split("[dev]")[0]


def test_the_area_law_fit_recovers_pelgrom():
    areas = [10.0, 40.0, 160.0, 640.0]
    k, b = proposal.area_law(areas, [0.06 / math.sqrt(a / 10) for a in areas])
    assert (k, b) == pytest.approx((0.06 * math.sqrt(10), 0.5))
    with pytest.raises(ValueError):
        proposal.area_law([10.0, 10.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        proposal.area_law([10.0], [0.1])


def test_a_mirror_scale_keeps_w_over_l_and_multiplies_the_area():
    # the hand-sized design, whose mirrors the sweep of docs/sizing.md scaled
    base = tomllib.loads((CASE.parent / "design.toml").read_text())
    for scale in (4.0, 21.0):
        d = benchmark.scaled_groups(base, scale)
        for dev in ("M19", "M20", "M12", "M24", "M21", "M18"):
            old, new = base["dev"][dev], d["dev"][dev]
            area = lambda x: x["w"] * x["l"] * x["m"]  # noqa: E731
            assert area(new) / area(old) == pytest.approx(scale, rel=0.05), (dev, scale)
            assert (new["w"] * new["m"] / new["l"]) / (old["w"] * old["m"] / old["l"]) == \
                pytest.approx(1.0, rel=0.1)


def test_the_summed_violation_counts_only_misses():
    trial = _done(0, 10, [0.5, -0.2, 0.25])
    assert front.summed_violation(trial) == pytest.approx(0.75)


def test_a_row_without_at_holds_at_each_corner_own_supply(tmp_path):
    path = config(tmp_path, OWN_ROW)
    rows = {r.name: r for r in configuration.read_rows(path, cell="dccii")}
    points = configuration.read_points(path, list(rows.values()))
    assert [p.label for p in configuration.row_points(rows["damp"], points)] == \
        ["tt vdd=1.8", "ss_cold vdd=1.62"]
    assert "tt vdd=1.8" not in [p.label for p in configuration.row_points(rows["gain"], points)]


def test_a_screened_trial_shows_only_the_violations_it_ran(tmp_path, monkeypatch):
    trials, _ = _screened_study(tmp_path, monkeypatch, [
        {"ss_cold vdd=1.62": 36.0, "tt vdd=1.62": 50.0}])
    assert front.measured_violations(trials[0]) == [pytest.approx(0.1), pytest.approx((300 - 380) / 400)]


def test_the_search_around_the_start_keeps_its_grid_and_the_whole_bounds():
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    start = block.apply(base, {**block.params_of(base), "n_mirror_w": 5.0, "n_mirror_l": 0.5,
                               "n_mirror_m": 4, "source_m": 20, "n_cascode_m": 1,
                               "p_cascode_m": 4})
    near = {p.name: p for p in block.around(start)}
    whole = {p.name: p for p in block.parameters(base)}
    assert (near["n_mirror_l"].low, near["n_mirror_l"].high) == (0.5, 1.0)  # 0.5 um, clipped
    assert (near["n_mirror_m"].low, near["n_mirror_m"].high) == (2, 8)
    assert (near["source_m"].low, near["source_m"].high) == (10, 28)  # 20, within the whole
    assert (near["n_mirror_w"].low, near["n_mirror_w"].high) == (2.5, 8.0)
    assert (near["n_cascode_m"].low, near["n_cascode_m"].high) == (1, 6)  # two places about 2
    assert (near["p_cascode_m"].low, near["p_cascode_m"].high) == (4, 8)  # about 8
    s = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=5))
    for _ in range(100):
        trial = s.ask()
        raw = block.suggest(trial, tuple(near.values()))
        s.tell(trial, 0.0)
        for name, value in block.device_values(raw, tuple(near.values())).items():
            p, g = near[name], whole[name]
            assert g.low <= p.low <= value <= p.high <= g.high, (name, value)
    assert block.params_of(start, tuple(near.values())) == block.params_of(start)


def test_a_benchmark_trial_maps_its_violations_as_a_constrained_one_does(tmp_path, monkeypatch):
    draws = [{"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 36.0}]
    one, _ = _screened_study(tmp_path, monkeypatch, draws, score="benchmark")
    other, _ = _screened_study(tmp_path, monkeypatch, draws)
    rows = [GAIN, IDD]
    assert front.violation_map(one[0], rows, TWO_POINTS) == \
        pytest.approx(front.violation_map(other[0], rows, TWO_POINTS))
    assert front.violation_map(one[0], rows, TWO_POINTS)[("gain", "tt vdd=1.62")] == \
        pytest.approx(0.1)
    with pytest.raises(ValueError):
        front.violation_map(one[0], rows, TWO_POINTS[:1])


def test_the_table_of_a_screened_trial_leaves_its_unrun_points_out(tmp_path, monkeypatch):
    trials, _ = _screened_study(tmp_path, monkeypatch, [
        {"ss_cold vdd=1.62": 36.0, "tt vdd=1.62": 50.0}])
    table = proposal.proposal_table(trials[0], [GAIN, IDD], TWO_POINTS)
    assert "-10.0 % at ss_cold vdd=1.62" in table and "| tt vdd=1.62 |  |  |" in table


# ---- FRONT AND PROPOSAL ----

def _scored(number: int, miss: float, idd: float, cons: list[float], spread: bool = True):
    trial = optuna.trial.create_trial(
        values=[miss, idd], params={}, distributions={},
        user_attrs={"spread": {"alpha_p": [0.9, 1.1], "alpha_n": [0.9, 1.1]}} if spread else {},
        system_attrs={f"constraints:c{i}": c for i, c in enumerate(cons)})
    trial.number = number
    return trial


def test_of_two_front_designs_the_narrower_spread_is_proposed_in_either_order():
    narrow, cheap = _scored(0, 0.9, 378.0, [-0.1]), _scored(1, 1.2, 341.0, [-0.1])
    for trials in ([narrow, cheap], [cheap, narrow]):
        assert [t.number for t in front.pareto_front(trials)] == [0, 1]
        assert front.proposal_of(trials).number == 0
        assert front.best_trial(trials).number == 0


def test_an_infeasible_trial_is_never_on_the_front():
    ok, missed = _scored(0, 1.2, 341.0, [-0.1, -0.2]), _scored(1, 0.5, 300.0, [-0.1, 0.001])
    for trials in ([ok, missed], [missed, ok]):
        assert [t.number for t in front.pareto_front(trials)] == [0]
        assert front.proposal_of(trials).number == 0
    assert front.proposal_of([missed]) is None


def test_a_dominated_trial_is_never_proposed():
    # the same spread at more current, then a wider spread at more current
    best, worse, wider = (_scored(0, 0.9, 350.0, [-0.1]), _scored(1, 0.9, 351.0, [-0.1]),
                          _scored(2, 1.0, 360.0, [-0.1]))
    for trials in ([best, worse, wider], [wider, worse, best]):
        assert [t.number for t in front.pareto_front(trials)] == [0]
        assert front.proposal_of(trials).number == 0
    assert front.dominates((0.9, 350.0), (0.9, 351.0))
    assert not front.dominates((0.9, 350.0), (0.9, 350.0))
    assert not front.dominates((0.9, 352.0), (1.0, 351.0))
    assert not front.dominates((1.0, 351.0), (0.9, 352.0))


def test_a_trial_missing_a_figure_fails():
    ok, bare = _scored(0, 0.9, 350.0, [-0.1]), _scored(1, 0.8, 360.0, [-0.1], spread=False)
    with pytest.raises(ValueError, match="trial 1"):
        front.pareto_front([ok, bare])
    single = optuna.trial.create_trial(value=0.85, params={}, distributions={},
                                       system_attrs={"constraints:c0": -0.1})
    with pytest.raises(ValueError, match="objectives"):
        front.pareto_front([ok, single])
    with pytest.raises(ValueError):
        front.dominates((0.9,), (0.9, 350.0))


CASE = ROOT / "tests" / "cases" / "front" / "study.jsonl"


def test_the_plot_and_the_front_come_from_the_study_records(tmp_path):
    s = search.load_study(str(CASE), "front-case")
    base = tomllib.loads((CASE.parent / "design.toml").read_text())
    committed = front.find_committed(s.trials, base)
    assert committed.number == 0
    plot = tmp_path / "front.png"
    path = proposal.write_proposal(s, base, [GAIN, IDD], TWO_POINTS, str(CASE), 7, tmp_path,
                                committed, plot=plot, command="python -m tubas.study propose")
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and plot.stat().st_size > 10_000
    written = tomllib.loads(path.read_text())
    assert written["dev"]["M12"]["l"] == 3.0  # trial 1's N mirror length
    figures = adoption.check_dominance(tmp_path / "proposal.json")
    assert figures["trial"] == 1 and figures["committed"]["trial"] == 0
    md = (tmp_path / "proposal.md").read_text()
    section = md.split("## The front")[1].split("##")[0]
    assert [line.split("|")[1].strip() for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| trial")] == \
        ["1", "2", "0", "committed (trial 0)"]
    assert "does not dominate the proposal" in md


def test_a_missing_study_fails_with_its_path(tmp_path):
    for storage in (str(tmp_path / "none.jsonl"), f"sqlite:///{tmp_path / 'none.db'}"):
        with pytest.raises(FileNotFoundError, match="none"):
            search.load_study(storage, "front-case")
    assert not (tmp_path / "none.db").exists()
    with pytest.raises(KeyError, match="nokit"):
        search.load_study(str(CASE), "nokit")
    with pytest.raises(FileNotFoundError, match="none.jsonl"):
        study.main(["propose", "--storage", str(tmp_path / "none.jsonl"), "--out",
                    str(tmp_path), "--plot", str(tmp_path / "front.png")])


# ---- ADOPTION ----

def _figures(tmp_path: Path, mine: list[float], theirs: list[float] | None) -> Path:
    path = tmp_path / "proposal.json"
    path.write_text(json.dumps({"trial": 5, "objectives": mine, "committed": None if theirs is None
                                else {"trial": 1, "feasible": True, "objectives": theirs}}))
    return path


def test_adoption_refuses_a_proposal_that_the_committed_design_dominates(tmp_path):
    with pytest.raises(adoption.AdoptionRefused, match="dominates"):
        adoption.check_dominance(_figures(tmp_path, [1.0, 360.0], [1.0, 340.0]))
    with pytest.raises(adoption.AdoptionRefused, match="no committed"):
        adoption.check_dominance(_figures(tmp_path, [1.0, 360.0], None))
    assert adoption.check_dominance(_figures(tmp_path, [0.9, 360.0], [1.0, 340.0]))["trial"] == 5
    with pytest.raises(FileNotFoundError, match="nothing.json"):
        adoption.check_dominance(tmp_path / "nothing.json")


def test_adoption_refuses_a_proposal_the_layout_generator_refuses(tmp_path):
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    odd = block.apply(base, {**block.params_of(base), "n_mirror_m": 5})
    path = tmp_path / "proposal.toml"
    path.write_text(proposal.design_text(odd, ["deliberately odd N mirror finger count"]))
    _figures(tmp_path, [0.9, 360.0], [1.0, 340.0])
    root = tmp_path / "project"
    for sub in ("design", "lef", "docs"):
        (root / sub).mkdir(parents=True)
    kept = (ROOT / "design" / "dccii.toml").read_bytes()
    (root / "design" / "dccii.toml").write_bytes(kept)
    with pytest.raises(adoption.AdoptionRefused, match="netlist and layout"):
        adoption.adopt(path, root=root, scratch=tmp_path / "scratch", log=lambda *a, **k: None)
    assert (root / "design" / "dccii.toml").read_bytes() == kept
    assert not (root / "lef" / "dccii.lef").exists()
    assert "common centroid" in (tmp_path / "scratch-logs" / "netlist-and-layout.txt").read_text()


def test_a_repeated_draw_takes_the_earlier_figures_without_a_run(tmp_path, monkeypatch):
    runs = []

    def fake_evaluate(netlist, rows, points, folder, workers, spread=None, sampled=(), seeds=()):
        runs.append([p.label for p in points])
        values = {(r.name, p.label): (41.0 if r.name == "gain" else 300.0) + len(runs)
                  for r in rows for p in points}
        return evaluation.Figures(values, {f: [1.0, 0.99, 1.01 + 0.01 * len(runs)]
                                           for f in spread.figures}, 1)

    monkeypatch.setattr(evaluation, "evaluate", fake_evaluate)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    s = optuna.create_study(directions=["minimize"] * 2, sampler=search.sampler_of("random", 1))
    for design in (base, base, benchmark.scaled_groups(base, 2)):
        s.enqueue_trial(block.params_of(design))
    s.optimize(search.make_objective(base, [GAIN, IDD], TWO_POINTS, tmp_path, 1), n_trials=3)
    first, again, other = s.trials
    assert len(runs) == 2
    assert again.user_attrs["repeat_of"] == 0 and again.user_attrs["runs"] == 0
    assert again.values == first.values and again.constraints == first.constraints
    assert again.user_attrs["values"] == first.user_attrs["values"]
    assert other.values != first.values and "repeat_of" not in other.user_attrs
    assert "repeat of trial 0" in front.trial_note(again)


def _pearson(xs: list[float], ys: list[float]) -> float:
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    return sxy / math.sqrt(sum((x - mx) ** 2 for x in xs) * sum((y - my) ** 2 for y in ys))


def test_what_moves_the_spread_against_a_hand_correlation():
    trials = search.load_study(str(CASE), "front-case").trials
    ok = [t for t in trials if front.feasible(t)]
    lengths = [t.params["n_mirror_l"] for t in ok]  # 0.5, 3, 2, 2.5 um
    params = block.parameters(tomllib.loads((CASE.parent / "design.toml").read_text()))
    drivers = {d[0]: d for d in proposal.spread_drivers(trials, params)}
    assert list(drivers) == ["n_mirror_l", "follower_m"]  # strongest first; the rest stay put
    _, low, high, spread, supply = drivers["n_mirror_l"]
    assert (low, high) == (0.5, 3.0)
    assert spread == pytest.approx(_pearson(lengths, [t.values[0] for t in ok]))
    assert supply == pytest.approx(_pearson(lengths, [t.values[1] for t in ok]))
    assert spread < -0.9 and supply > 0.9
    again = proposal.spread_drivers(list(reversed(trials)), params)
    assert [d[0] for d in again] == list(drivers)
    assert [d[3] for d in again] == pytest.approx([d[3] for d in drivers.values()])
    assert abs(drivers["follower_m"][3]) < abs(spread)
    with pytest.raises(ValueError, match="three"):
        proposal.spread_drivers(ok[:2], params)


# ---- GUARDS OF TWO LAYOUTS AND RESCORING ----

def test_two_layouts_bands_merge_to_the_wider_in_either_order():
    one = {"rxn": {"low": 0.8593, "high": 0.9615}, "damp_p": {"offset": 0.0093}}
    two = {"rxn": {"low": 1.1729, "high": 1.1974}, "damp_p": {"offset": 0.0022}}
    for bands in ((one, two), (two, one)):
        merged = constraints.merge_guards(*bands)
        assert merged == {"rxn": {"low": 0.8593, "high": 1.1974}, "damp_p": {"offset": 0.0093}}
    assert one["rxn"] == {"low": 0.8593, "high": 0.9615}  # inputs untouched
    with pytest.raises(ValueError, match="rxn"):
        constraints.merge_guards(one, {"rxn": {"offset": 0.1}})


def test_a_tighter_band_in_the_design_takes_a_stored_trial_off_the_front(tmp_path, monkeypatch):
    # trial 0 reads idd 350 uA, trial 1 365 uA, both under the 380 uA margin as run
    trials, _ = _screened_study(tmp_path, monkeypatch, [
        {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 45.0, "idd": 350.0},
        {"ss_cold vdd=1.62": 41.0, "tt vdd=1.62": 45.0, "idd": 365.0}])
    assert all(front.feasible(t) for t in trials)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    base["study"]["guard"] = {"idd": {"low": 1.0, "high": 1.06}}  # 365 x 1.06 > 380
    again = proposal.rescored(trials, base, [GAIN, IDD], TWO_POINTS)
    assert [front.feasible(t) for t in again] == [True, False]
    assert [front.feasible(t) for t in proposal.rescored(list(reversed(trials)), base, [GAIN, IDD],
                                                     TWO_POINTS)] == [False, True]
    assert all(front.feasible(t) for t in trials)  # the stored trials are not touched
    del trials[0].user_attrs["values"]["idd|tt vdd=1.62"]
    with pytest.raises(ValueError, match="idd at tt"):
        proposal.rescored(trials, base, [GAIN, IDD], TWO_POINTS)


def test_only_a_last_line_of_signoff_pass_signs_off():
    assert adoption.signed_off("spec ...\nSIGNOFF PASS dccii: 7 passed; not applicable: lock, goals\n")
    assert adoption.signed_off("SIGNOFF PASS")
    assert not adoption.signed_off("SIGNOFF PASS dccii: 7 passed\nSIGNOFF FAIL dccii (not signed off)")
    assert not adoption.signed_off("SIGNOFF OPEN dccii: all that failed is pending")
    assert not adoption.signed_off("SIGNOFF PASSED")
    assert not adoption.signed_off("")


# ---- KEPT ROWS ----

def test_a_trial_that_misses_a_kept_row_leaves_the_front_in_either_order(tmp_path):
    s = search.load_study(str(CASE), "front-case")
    base = tomllib.loads((CASE.parent / "design.toml").read_text())
    committed = front.find_committed(s.trials, base)
    for missed, proposed in ((1, 2), (2, 1)):
        misses = {0: "", 1: "", 2: "", 3: ""}
        misses[missed] = "classab_push_p 8.04 at fs_hot_high vdd=1.98"
        path = proposal.write_proposal(s, base, [GAIN, IDD], TWO_POINTS, str(CASE), 7, tmp_path,
                                    committed, misses=misses)
        assert json.loads((tmp_path / "proposal.json").read_text())["trial"] == proposed
        section = (tmp_path / "proposal.md").read_text().split("## The front")[1].split("##")[0]
        assert f"| {missed} |" not in section and f"| {proposed} |" in section
        assert "1 missed one and left the front" in (tmp_path / "proposal.md").read_text()
        assert path is not None


def test_kept_rows_are_read_by_name_and_a_missing_one_fails(tmp_path):
    rows = configuration.read_rows(CONFIG, ["classab_push_p"], cell="dccii")
    assert [(r.name, r.bench, r.figure, r.max) for r in rows] == \
        [("classab_push_p", "classab", "push_p", 5.0)]
    assert rows[0].vdds is None  # at each corner's own supply
    with pytest.raises(ValueError, match="nokit_row"):
        configuration.read_rows(CONFIG, ["nokit_row"], cell="dccii")
    base = tomllib.loads((CASE.parent / "design.toml").read_text())
    assert proposal.kept_rows(base) == []


def test_a_kept_row_just_past_its_limit_is_a_miss(tmp_path, monkeypatch):
    rows = configuration.read_rows(CONFIG, ["classab_push_p"], cell="dccii")
    figure = {0: 5.01, 1: 4.99}  # % at every point, the limit 5 %

    def fake_evaluate(netlist, rows, points, folder, workers, spread=None, sampled=(), seeds=()):
        number = int(folder.name)
        return evaluation.Figures({(r.name, p.label): figure[number] for r in rows for p in points},
                                  {}, len(points))

    monkeypatch.setattr(evaluation, "evaluate", fake_evaluate)
    base = tomllib.loads((ROOT / "design" / "dccii.toml").read_text())
    trials = [_scored(0, 0.9, 350.0, [-0.1]), _scored(1, 1.0, 340.0, [-0.1]),
              _scored(2, 0.5, 330.0, [0.2])]
    for t in trials:
        t.params = block.params_of(base)
    for order in (trials, list(reversed(trials))):
        misses = proposal.keep_misses(order, base, rows, CONFIG, tmp_path, 1)
        assert set(misses) == {0, 1}  # the infeasible trial 2 is not run
        assert misses[0].startswith("classab_push_p 5.01 at ") and misses[1] == ""


# ---- REFUSALS (design review DR31) ----------------------------------------------------------------

def test_run_refuses_cmaes_before_it_runs_anything(tmp_path, monkeypatch, capsys):
    from tubas import study as module
    monkeypatch.setattr(module, "OUT", tmp_path / "size")
    monkeypatch.setattr(module, "run_study", lambda *a, **k: pytest.fail("a trial ran"))
    assert module.main(["run", "--sampler", "cmaes", "--storage", f"sqlite:///{tmp_path}/s.db"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "CMA-ES cannot sample a two-objective study" in err[0]
    assert not (tmp_path / "size").exists() and not (tmp_path / "s.db").exists()


def test_benchmark_keeps_cmaes_among_its_samplers():
    from tubas import study as module
    assert "cmaes" in search.SAMPLERS
    assert search.sampler_of("cmaes", 1).__class__.__name__ == "CmaEsSampler"


def test_a_worker_that_loses_the_schema_race_tries_again(monkeypatch, tmp_path):
    import sqlalchemy.exc
    calls = []

    def create(**kwargs):
        calls.append(kwargs["study_name"])
        if len(calls) == 1:
            raise sqlalchemy.exc.IntegrityError("CREATE TYPE studydirection", {}, Exception("dup"))
        return "study"
    monkeypatch.setattr(optuna, "create_study", create)
    assert search.open_study(f"sqlite:///{tmp_path}/s.db", "x", "random", 1) == "study"
    assert calls == ["x", "x"]


def test_a_schema_that_never_comes_fails(monkeypatch, tmp_path):
    import sqlalchemy.exc

    def create(**kwargs):
        raise sqlalchemy.exc.ProgrammingError("CREATE TABLE studies", {}, Exception("dup"))
    monkeypatch.setattr(optuna, "create_study", create)
    with pytest.raises(sqlalchemy.exc.ProgrammingError):
        search.open_study(f"sqlite:///{tmp_path}/s.db", "x", "random", 1)


def test_a_worker_fails_only_its_own_running_trial(tmp_path):
    shared = optuna.create_study(storage=f"sqlite:///{tmp_path}/s.db", study_name="s")
    for name in ("a", "b"):
        t = shared.ask()
        t.set_user_attr("worker", name)
    assert search.fail_stopped(shared, "a") == [0]
    states = [t.state for t in shared.get_trials(deepcopy=False)]
    assert states == [optuna.trial.TrialState.FAIL, optuna.trial.TrialState.RUNNING]


def test_run_names_no_worker_unless_asked(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(study, "OUT", tmp_path / "size")

    def stop(*args, **kwargs):
        seen["worker"] = kwargs.get("worker")
        raise SystemExit(0)
    monkeypatch.setattr(study, "run_study", stop)
    monkeypatch.setattr(study, "start_design", lambda path, base: base)
    with pytest.raises(SystemExit):
        study.main(["run", "--storage", f"sqlite:///{tmp_path}/s.db", "--trials", "1"])
    assert seen["worker"] is None


# ---- BASELINE OF A SHORT STUDY ----

BASELINE = ROOT / "tests" / "cases" / "study_baseline"


def _baseline_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_baseline", BASELINE / "make_baseline.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_short_study_of_the_committed_design_gives_the_baseline_figures(tmp_path):
    """The first trials of a fixed seed on real ngspice, equal to the printed digit to those
    written by make_baseline.py on the code before the split (trials.json). The rows over
    mismatch samples of [study.mismatch] came after the baseline; they add their own values and
    constraints and leave every other figure as it was."""
    expected = json.loads((BASELINE / "trials.json").read_text())["trials"]
    got = _baseline_script().run(tmp_path)
    assert [t["number"] for t in got] == [t["number"] for t in expected]
    later = {"rxp_mc", "rxn_mc"}
    for mine, theirs in zip(got, expected):
        where = f"trial {theirs['number']}"
        for part in ("params", "objectives", "spread", "failed"):
            assert mine[part] == theirs[part], (where, part)
        for part in ("values", "constraints"):
            assert {k: mine[part].get(k) for k in theirs[part]} == theirs[part], (where, part)
            added = {k.split("|")[0].split(" at ")[0] for k in set(mine[part]) - set(theirs[part])}
            assert added == later, (where, part, added)


# ---- THE BLOCK'S TABLE IN ITS DESIGN FILE ----

# The parameter table as tubas/study.py held it in code before it moved to design/dccii.toml
OLD_TABLE = [
    ("n_mirror_w", ("M19", "M20", "M12", "M24"), "w", 2.0, 8.0, 0.5, None),
    ("n_mirror_l", ("M19", "M20", "M12", "M24"), "l", 0.5, 10.0, 0.25, None),
    ("n_mirror_m", ("M19", "M20", "M12", "M24"), "m", 2, 24, 2, None),
    ("p_mirror_w", ("M21", "M18"), "w", 2.0, 8.0, 0.5, None),
    ("p_mirror_l", ("M21", "M18"), "l", 0.5, 8.0, 0.25, None),
    ("p_mirror_m", ("M21", "M18"), "m", 2, 32, 2, None),
    ("n_cascode_m", ("M31", "M32", "M33", "M26"), "m", 1, 8, 1, (1, 2, 4, 6, 8)),
    ("p_cascode_m", ("M28", "M27"), "m", 1, 8, 1, (1, 2, 4, 6, 8)),
    ("follower_m", ("M4", "M15"), "m", 16, 48, 2, None),
    ("source_m", ("M10", "M13"), "m", 10, 28, 1, None),
    ("sink_m", ("M7", "M16"), "m", 2, 6, 1, None),
    ("lead_m", ("M38", "M39"), "m", 1, 6, 1, None),
    ("lead_l", ("R38", "R39"), "l", 1.0, 4.0, 0.25, None),
]


def _committed() -> dict:
    return tomllib.loads((ROOT / "design" / "dccii.toml").read_text())


def test_the_design_file_holds_the_parameter_table_that_was_in_code():
    params = block.parameters(_committed())
    assert [(p.name, p.devices, p.field, p.low, p.high, p.step, p.grid) for p in params] == OLD_TABLE
    assert [type(p.low) for p in params] == [type(row[3]) for row in OLD_TABLE]
    settings = block.block_of(_committed())
    assert (settings.cell, settings.greatest) == ("dccii", "idd")
    assert settings.spread.figures == ("alpha_p", "alpha_n")
    assert settings.spread.window == (0.97, 1.02)
    assert settings.spread.seeds == tuple(range(1001, 1017))
    samples = block.spread_samples(settings, CONFIG)
    assert (samples.bench, samples.point.label, samples.point.corner) == \
        ("itransfer", "tt vdd=1.8", CORNERS["tt"])


def _with(design: dict, table: str, name: str | None, entry) -> dict:
    study = {k: dict(v) if isinstance(v, dict) else v for k, v in design["study"].items()}
    if name is None:
        study[table] = entry
    elif entry is None:
        study[table].pop(name)
    else:
        study[table][name] = entry
    return {**design, "study": study}


@pytest.mark.parametrize("name, entry, says", [
    ("n_mirror_w", {"devices": ["M99"], "field": "w", "low": 2.0, "high": 8.0, "step": 0.5}, "M99"),
    ("n_mirror_w", {"devices": ["M19"], "field": "x", "low": 2.0, "high": 8.0, "step": 0.5}, "field"),
    ("n_mirror_w", {"devices": ["M19"], "field": "w", "low": 8.0, "high": 2.0, "step": 0.5}, "bounds"),
    ("n_mirror_w", {"devices": ["M19"], "field": "w", "low": 2.0, "high": 8.0, "step": 0}, "bounds"),
    ("n_mirror_w", {"devices": ["M19"], "field": "w", "low": 2.0, "high": 8.0}, "step"),
    ("n_mirror_w", {"devices": ["M19"], "field": "w", "low": "2", "high": 8.0, "step": 0.5}, "low"),
    ("n_mirror_w", {"devices": "M19", "field": "w", "low": 2.0, "high": 8.0, "step": 0.5}, "devices"),
    ("n_cascode_m", {"devices": ["M31"], "field": "m", "low": 1, "high": 8, "step": 1,
                     "grid": [1, 2, 4, 6, 10]}, "grid"),
    ("n_cascode_m", {"devices": ["M31"], "field": "m", "low": 1, "high": 8, "step": 1,
                     "grid": [2, 1]}, "grid"),
    ("n_cascode_m", {"devices": ["M31"], "field": "m", "low": 1, "high": 8, "step": 1,
                     "grid": [1.5, 2]}, "grid"),
])
def test_a_garbled_parameter_is_refused(name, entry, says):
    with pytest.raises(ValueError, match=says):
        block.parameters(_with(_committed(), "params", name, entry))


def test_a_design_file_without_its_table_is_refused():
    bare = _committed()
    del bare["study"]["params"]
    with pytest.raises(ValueError, match=r"\[study.params\]"):
        block.parameters(bare)
    with pytest.raises(ValueError, match=r"\[study\]"):
        block.parameters({"dev": bare["dev"]})
    with pytest.raises(ValueError, match=r"\[study.block\]"):
        block.block_of(_with(_committed(), "block", None, {}))


@pytest.mark.parametrize("key, value, says", [
    ("window", [1.02, 0.97], "window"),
    ("window", [0.97], "window"),
    ("seeds", [1001], "seeds"),
    ("seeds", [1001, 1001, 1002], "seeds"),
    ("seeds", [1001, "1002"], "seeds"),
    ("vdd", "1.8", "vdd"),
    ("figures", "alpha_p", "figures"),
    ("corner", None, "corner"),
    ("window", None, "no window"),
    ("max", 5.0, "a window and a min or max"),
])
def test_a_garbled_spread_is_refused(key, value, says):
    design = _with(_committed(), "spread", key, value)
    with pytest.raises(ValueError, match=says):
        block.block_of(design)


def test_the_spread_corner_must_be_a_corner_of_the_configuration():
    design = _with(_committed(), "spread", "corner", "nokit")
    with pytest.raises(ValueError, match="nokit"):
        block.spread_samples(block.block_of(design), CONFIG)


def test_the_rows_a_design_file_names_must_be_rows_of_its_cell():
    design = _committed()
    plain = [r.name for r in configuration.read_rows(CONFIG, cell="dccii")]
    assert [r.name for r in block.block_rows(design, sampled=False)] == plain
    assert [r.name for r in block.block_rows(design)] == plain + ["rxp_mc", "rxn_mc"]
    design["study"]["rows"] = ["rxp", "nokit_row"]
    with pytest.raises(ValueError, match="nokit_row"):
        block.block_rows(design)
    design["study"]["rows"] = ["bias_line"]  # a row of the bias cell
    with pytest.raises(ValueError, match="bias_line"):
        block.block_rows(design)


def test_an_area_sweep_needs_a_stepped_group():
    design = _with(_committed(), "block", "areas", ["n_cascode"])
    with pytest.raises(ValueError, match="n_cascode"):
        benchmark.scaled_groups(design, 2.0)


def test_a_spread_takes_one_limit_or_a_window_and_not_both_limits_bare():
    open_side = _with(_committed(), "spread", "window", None)
    open_side["study"]["spread"]["max"] = 5
    assert block.block_of(open_side).spread.window == (None, 5.0)
    open_side["study"]["spread"]["min"] = 0
    with pytest.raises(ValueError, match="make a window"):
        block.block_of(open_side)


# ---- A SECOND BLOCK: THE BIAS CELL ----

BIAS_CASE = ROOT / "tests" / "cases" / "bias_study"


def test_the_bias_cell_runs_a_short_study_through_the_same_modules(tmp_path):
    """Its own parameter table and rows, two trials at tt and ss_cold on real ngspice."""
    base = tomllib.loads((ROOT / "design" / "bias.toml").read_text())
    config = BIAS_CASE / "config.toml"
    found, rows, points = search.run_study(
        f"sqlite:///{tmp_path / 'bias.db'}", "bias-short", "tpe", 7, 2, 4, [base], base,
        tmp_path, log=lambda *a, **k: None, config=config, screening=False)
    assert [r.name for r in rows] == ["bias_startup", "bias_startup_fast", "bias_line",
                                      "bias_model_match"]
    assert len(points) == 6
    committed, drawn = sorted(found.get_trials(deepcopy=False), key=lambda t: t.number)
    assert not any("failed" in t.user_attrs for t in (committed, drawn))
    assert committed.params == block.params_of(base) == {"r1_l": 7.8, "source_m": 4, "load_m": 2}
    assert drawn.params != committed.params
    # bias_match at tt 1.8 V on the committed cell, and its spread over the 16 seeds
    values = committed.user_attrs["values"]
    assert values["bias_model_match|tt vdd=1.8"] == pytest.approx(0.2251, rel=1e-3)
    assert committed.user_attrs["spread"]["iout_ua"] == pytest.approx([4.246, 5.300], abs=1e-3)
    assert set(committed.constraints) == {f"{r.name} at {p.label}" for r in rows
                                          for p in configuration.row_points(r, points)}
    assert committed.values[1] == max(v for k, v in values.items() if k.startswith("bias_line|"))
    path = proposal.write_proposal(found, base, rows, points, "bias", 7, tmp_path,
                                   front.find_committed(found.trials, base),
                                   command="python -m tubas.study run --block bias")
    md = (tmp_path / "proposal.md").read_text()
    assert "iout_ua mean -/+ 3 sigma" in md and "greatest bias_line" in md
    assert path is not None  # the committed cell meets its rows, so there is a front
    written = tomllib.loads(path.read_text())
    assert written["flavour"] == base["flavour"] and written["dev"]["MS1"]["series"] == 8


def test_a_block_that_has_no_design_file_or_takes_another_blocks_start_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        study.main(["run", "--block", "nokit", "--trials", "1",
                    "--storage", f"sqlite:///{tmp_path}/s.db"])
    conveyor_start = tmp_path / "start.toml"
    conveyor_start.write_text("[dev]\nM19 = {w = 5, l = 0.5, m = 4}\n")
    base = tomllib.loads((ROOT / "design" / "bias.toml").read_text())
    with pytest.raises(ValueError, match="M19"):
        block.start_design(conveyor_start, base)


# ---- ROWS OVER MISMATCH SAMPLES ----

SAMPLED_LIMITS = LIMITS + """
[[spec]]
name = "rx_mc"
figure = "xport.rxn"
max = 90
samples = 40
statistic = "3sigma"
corners = ["ss_cold"]

[[spec]]
name = "beta_mc"
figure = "vtransfer.beta_n"
min = 0.95
samples = 40
statistic = "3sigma"

[[spec]]
name = "alpha_mc"
figure = "itransfer.alpha_n"
min = 0.97
max = 1.02
samples = 40
statistic = "3sigma"

[[spec]]
name = "vos_mc"
figure = "offset.vos_n"
max = 3
samples = 40
statistic = "sigma"

[[spec]]
name = "cold_mc"
figure = "xport.rxn"
max = 90
samples = 40
statistic = "3sigma"
corners = ["nokit"]
"""
RX_MC = Row("rxn_mc", "xport", "rxn", None, 100.0, None, "3sigma", ("ss_cold",), "rxn")
BAND = {"rxn": {"low": 0.8593, "high": 1.1974}}


def _samples(target: float, below: bool = False) -> list[float]:
    """Two samples whose mean + 3 sigma (mean - 3 sigma with below) is target."""
    half = 1.0
    mean = target + (1 if below else -1) * 3 * statistics.stdev([0.0, 2 * half])
    return [mean - half, mean + half]


def test_a_rows_limit_and_corners_come_from_the_configuration(tmp_path):
    path = config(tmp_path, limits=SAMPLED_LIMITS)
    rx, beta = configuration.read_sampled_rows(path, ["rx_mc", "beta_mc"], cell="dccii")
    assert (rx.bench, rx.figure, rx.min, rx.max, rx.corners) == ("xport", "rxn", None, 90.0,
                                                                 ("ss_cold",))
    assert beta.corners == ("tt", "ss_cold") and beta.min == 0.95  # no corners: every corner
    labels = [p.label for p in configuration.read_points(path, [rx])]
    assert labels == ["ss_cold vdd=1.62"]
    for name, says in (("vos_mc", "3sigma rows only"), ("alpha_mc", "one side"),
                       ("cold_mc", "nokit"), ("nokit_mc", "nokit_mc")):
        with pytest.raises(ValueError, match=says):
            configuration.read_sampled_rows(path, [name], cell="dccii")


def test_the_committed_design_holds_rxp_mc_and_rxn_mc_with_their_bands():
    rows = block.mismatch_rows(_committed())
    assert [(r.name, r.max, r.corners, r.band) for r in rows] == \
        [("rxp_mc", 100.0, ("ss_cold",), "rxp"), ("rxn_mc", 100.0, ("ss_cold",), "rxn")]
    points = configuration.read_points(CONFIG, block.block_rows(_committed()))
    assert [p.label for p in configuration.row_points(rows[1], points)] == ["ss_cold vdd=1.62"]
    with pytest.raises(ValueError, match="nokit"):
        block.mismatch_rows(_with(_committed(), "mismatch", "rxn_mc", {"guard": "nokit"}))
    with pytest.raises(ValueError, match="nokit_mc"):
        block.mismatch_rows(_with(_committed(), "mismatch", "nokit_mc", {"guard": "rxn"}))


def test_mean_plus_3_sigma_just_past_the_limit_after_the_band_misses():
    # the band's 1.1974 asks for 100 / 1.1974 = 83.51 ohm on the schematic
    edge = 100.0 / 1.1974
    past = constraints.sample_statistic(RX_MC, _samples(edge * 1.0001))
    inside = constraints.sample_statistic(RX_MC, _samples(edge * 0.9999))
    assert past == pytest.approx(edge * 1.0001)
    assert constraints.violation(RX_MC, past, BAND, {}) > 0 >= \
        constraints.violation(RX_MC, inside, BAND, {})
    # without its band, 100 ohm is the edge
    assert constraints.violation(RX_MC, 100.01, {}, {}) > 0 >= \
        constraints.violation(RX_MC, 99.99, {}, {})
    low_row = Row("beta_mc", "vtransfer", "beta_n", 0.95, None, None, "3sigma")
    assert constraints.sample_statistic(low_row, _samples(0.9499, below=True)) == \
        pytest.approx(0.9499)
    assert constraints.violation(low_row, 0.9499, {}, {}) > 0 >= \
        constraints.violation(low_row, 0.9501, {}, {})
    with pytest.raises(ValueError):
        constraints.sample_statistic(Row("alpha_mc", "itransfer", "alpha_n", 0.97, 1.02, None,
                                         "3sigma"), [1.0, 0.99])
    with pytest.raises(ValueError):
        constraints.sample_statistic(RX_MC, [90.0])


def _fake_runs(monkeypatch, rxn: dict[str, list[float]], missing: int | None = None):
    """ngspice stood in for: rxn at each corner by seed order, alpha near 1, every other figure
    50; the seed missing prints no rxn."""
    seeds = list(range(1001, 1017))

    def fake_job(netlist, folder, bench, names, corner, vdd, seed=None):
        if seed is not None and seed == missing and "rxn" in names:
            raise ValueError("figures not printed: ['rxn']")
        out = {}
        for n in names:
            if n == "rxn" and seed is not None:
                out[n] = rxn[corner.name][seeds.index(seed) % len(rxn[corner.name])]
            else:
                out[n] = 1.0 + 0.001 * (seed or 0) % 3 if n.startswith("alpha") else 50.0
        return out
    monkeypatch.setattr(evaluation, "job", fake_job)


def test_the_worst_corner_of_a_sampled_row_is_taken_in_either_order(monkeypatch, tmp_path):
    two = Row("rxn_mc", "xport", "rxn", None, 100.0, None, "3sigma", ("tt", "ss_cold"), "rxn")
    tt, ss = Point(CORNERS["tt"], 1.8, 1.8), Point(CORNERS["ss_cold"], 1.62, 1.62)
    _fake_runs(monkeypatch, {"tt": [70.0, 72.0], "ss_cold": [90.0, 94.0]})
    for pairs in ([(two, tt), (two, ss)], [(two, ss), (two, tt)]):
        got = evaluation.evaluate(tmp_path / "dccii.spice", [two], [tt, ss], tmp_path, 2,
                                  sampled=pairs, seeds=tuple(range(1001, 1017)))
        keys = constraints.constraint_keys([two], [tt, ss])
        cons = constraints.constraints([two], [tt, ss], got.values, BAND, {})
        assert constraints.binding(keys, cons)[:2] == ("rxn_mc", "ss_cold vdd=1.62")
        assert got.values[("rxn_mc", "ss_cold vdd=1.62")] == \
            pytest.approx(constraints.spread([90.0, 94.0] * 8)[1])
        assert got.runs == 32


def test_the_study_holds_rxn_mc_as_a_constraint_and_a_missing_sample_fails_the_trial(
        monkeypatch, tmp_path):
    base = _committed()
    rows = [IDD, RX_MC]
    points = [Point(CORNERS["tt"], 1.8, 1.8), Point(CORNERS["ss_cold"], 1.62, 1.62)]
    outcomes = []
    for missing in (None, 1005):
        _fake_runs(monkeypatch, {"tt": [70.0], "ss_cold": [78.0, 80.0]}, missing)
        s = optuna.create_study(directions=["minimize"] * 2, sampler=search.sampler_of("random", 1))
        s.optimize(search.make_objective(base, rows, points, tmp_path, 2), n_trials=1)
        outcomes.append(s.trials[0])
    ran, failed = outcomes
    statistic = constraints.spread([78.0, 80.0] * 8)[1]
    assert ran.user_attrs["values"]["rxn_mc|ss_cold vdd=1.62"] == pytest.approx(statistic)
    assert ran.constraints["rxn_mc at ss_cold vdd=1.62"] == \
        pytest.approx((statistic * 1.1974 - 100) / 100)
    assert "rxn_mc at tt vdd=1.8" not in ran.constraints
    assert "failed" not in ran.user_attrs and ran.user_attrs["runs"] == 2 + 16 + 16
    assert "rxn" in failed.user_attrs["failed"] and not front.feasible(failed)
    assert min(failed.constraints.values()) >= constraints.FAILED_VIOLATION
