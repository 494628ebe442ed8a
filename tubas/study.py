from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from copy import deepcopy
from dataclasses import dataclass, replace
from pathlib import Path

from tubas.header import CORNERS, Corner
from tubas.netlist import includes, load_design, write_cell
from tubas.ngspice import CONFIG, ROOT, bench_body, parse_figures, run_ngspice, write_deck
from tubas.rowtable import binding_rows

DESIGN = ROOT / "design" / "dccii.toml"
OUT = ROOT / "build" / "size"

# MISMATCH OBJECTIVE
# The study's own seeds; signoff's samples use seeds 1 to 40 and stay a check on the result.
SEEDS = tuple(range(1001, 1017))
ALPHA_WINDOW = (0.97, 1.02)
ALPHA_FIGURES = ("alpha_p", "alpha_n")

# A trial that fails to run scores at least this, and ten times the worst violation seen.
FAILED_VIOLATION = 1e3
FAILED_OBJECTIVE = 1e3
# Cap each violation at a hundred times its limit, so that a whole trial's summed violation has a
# bound that a screened-out trial can be scored past (design review DR20).
VIOLATION_CAP = 100.0


# ---- ROWS AND POINTS ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    min: float | None
    max: float | None
    vdds: tuple[float, ...] | None  # None: the corner's own supply

    @property
    def scale(self) -> float:
        """What a miss is divided by: the window of a two-sided row, else the limit itself."""
        if self.min is not None and self.max is not None:
            return self.max - self.min
        return abs(self.min if self.min is not None else self.max)


@dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float
    own_vdd: float | None = None  # the corner's own supply, for a row without `at`

    @property
    def label(self) -> str:
        return f"{self.corner.name} vdd={self.vdd:g}"


def _load(config: Path) -> dict:
    if not config.is_file():
        raise FileNotFoundError(f"configuration {config} not found")
    try:
        with config.open("rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"configuration {config} is garbled: {e}") from e


def _corners(config: Path) -> list[dict]:
    """The [[corner]] tables of a configuration and its include, the include's first."""
    data = _load(config)
    include = data.get("include")
    return (_corners(config.parent.parent / include) if include else []) + data.get("corner", [])


def _number(spec: dict, key: str) -> float | None:
    if key not in spec:
        return None
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"row {spec.get('name')}: {key} is not a number")
    return float(value)


def named_specs(config: Path, names: list[str], cell: str = "dccii") -> dict[str, dict]:
    """Rows of the configuration and its include by name, stretch rows too; a name not found
    raises."""
    data = _load(config)
    found: dict[str, dict] = {}
    if data.get("include"):
        found.update(named_specs(config.parent.parent / data["include"], [], cell))
    for spec in data.get("spec", []):
        if spec.get("cell", cell) == cell and "samples" not in spec:
            found[spec.get("name")] = spec
    if not names:
        return found
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{config}: no row {missing[0]} to keep")
    return {n: found[n] for n in names}


def read_rows(config: Path = CONFIG, names: list[str] | None = None) -> list[Row]:
    """The binding rows of a configuration and its include, or the rows named, each checked for
    a figure and a limit."""
    data = _load(config)
    if data.get("include"):
        _load(config.parent.parent / data["include"])
    rows = []
    specs = binding_rows(config) if names is None else named_specs(config, names)
    for spec in specs.values():
        name, figure = spec.get("name"), spec.get("figure", "")
        if not name or figure.count(".") != 1:
            raise ValueError(f"row {name!r}: figure {figure!r} is not BENCH.NAME")
        low, high = _number(spec, "min"), _number(spec, "max")
        if low is None and high is None:
            raise ValueError(f"row {name}: no min or max")
        at = spec.get("at", {}).get("vdd")
        if at is not None:
            at = tuple(float(v) for v in (at if isinstance(at, list) else [at]))
        bench, fig = figure.split(".")
        rows.append(Row(name, bench, fig, low, high, at))
    if not rows:
        raise ValueError(f"{config}: no binding row")
    return rows


def read_points(config: Path = CONFIG, rows: list[Row] | None = None) -> list[Point]:
    """Every corner of the configuration at each supply that some row names."""
    rows = read_rows(config) if rows is None else rows
    points: list[Point] = []
    for c in _corners(config):
        corner = Corner(c["name"], c["process"], float(c["temp"]), c.get("res", "nom"),
                        c.get("cap", "nom"))
        own = float(c["vdd"])
        vdds = sorted({v for r in rows for v in (r.vdds or (own,))})
        points += [Point(corner, v, own) for v in vdds]
    if not points:
        raise ValueError("the configuration names no corner")
    return points


def row_points(row: Row, points: list[Point]) -> list[Point]:
    if row.vdds is None:
        return [p for p in points if p.own_vdd is None or p.vdd == p.own_vdd]
    return [p for p in points if p.vdd in row.vdds]


# ---- CONSTRAINTS -------------------------------------------------------------------------------

def guarded(row: Row, value: float, guard: dict) -> tuple[float, float]:
    """The schematic value moved by the extraction guard band: (toward the min, toward the max).

    A row's guard is a ratio pair (extracted over schematic, least and greatest over the points of
    the last extraction) or an offset (the greatest extracted minus schematic). A band only ever
    tightens: a ratio under 1 never lifts the max side and one over 1 never lowers the min side,
    so the margins hold on the schematic value itself as well (design review DR24)."""
    g = guard.get(row.name)
    if g is None:
        return value, value
    if "offset" in g:
        return value + min(g["offset"], 0.0), value + max(g["offset"], 0.0)
    ratios = (1.0, g["low"], g["high"])
    moved = (value * min(ratios), value * max(ratios))
    return min(moved), max(moved)


def violation(row: Row, value: float, guard: dict, required: dict) -> float:
    """The row's miss at one point as a share of its limit (window): 0 or less is met.

    required may hold a tighter max or min for the row (its required margin); the share is always
    taken of the locked limit."""
    low_side, high_side = guarded(row, value, guard)
    misses = []
    need = required.get(row.name, {})
    if row.min is not None:
        limit = max(row.min, need.get("min", row.min))
        misses.append((limit - low_side) / row.scale)
    if row.max is not None:
        limit = min(row.max, need.get("max", row.max))
        misses.append((high_side - limit) / row.scale)
    return min(max(misses), VIOLATION_CAP)


def constraint_keys(rows: list[Row], points: list[Point]) -> list[tuple[str, str]]:
    return [(r.name, p.label) for r in rows for p in row_points(r, points)]


def constraints(rows: list[Row], points: list[Point], values: dict[tuple[str, str], float],
                guard: dict, required: dict) -> list[float]:
    """One violation per row and point, in constraint_keys order; a missing value raises."""
    by_name = {r.name: r for r in rows}
    out = []
    for name, label in constraint_keys(rows, points):
        if (name, label) not in values:
            raise KeyError(f"row {name} has no value at {label}")
        out.append(violation(by_name[name], values[(name, label)], guard, required))
    return out


def failed_violation(seen: list[float]) -> float:
    """What each constraint of a trial that failed to run scores: past anything seen so far."""
    worst = max((v for v in seen if math.isfinite(v)), default=0.0)
    return max(FAILED_VIOLATION, 10.0 * worst)


def binding(keys: list[tuple[str, str]], cons: list[float]) -> tuple[str, str, float]:
    """The row and point with the greatest violation (the least margin); ties keep the first."""
    if not cons or len(keys) != len(cons):
        raise ValueError("constraints and keys differ in length")
    i = max(range(len(cons)), key=lambda k: (cons[k], -k))
    return keys[i][0], keys[i][1], cons[i]


# Rows whose extracted figure the study foresees from the schematic one (design review DR16).
GUARD_RATIO = ("rxp", "rxn", "alpha_p", "alpha_n", "beta_p", "beta_n", "bw_p", "bw_n", "idd")
GUARD_OFFSET = ("damp_p", "damp_n")


def guard_bands(schematic: dict[tuple[str, str], float], extracted: dict[tuple[str, str], float],
                labels: list[str]) -> dict[str, dict[str, float]]:
    """Extracted against schematic at every point: the least and greatest ratio, or the greatest
    difference for the damping rows, whose values sit near zero. A point missing on either
    side raises."""
    out: dict[str, dict[str, float]] = {}
    for name in GUARD_RATIO + GUARD_OFFSET:
        pairs = []
        for label in labels:
            if (name, label) not in schematic or (name, label) not in extracted:
                raise KeyError(f"row {name} has no schematic and extracted pair at {label}")
            pairs.append((schematic[(name, label)], extracted[(name, label)]))
        if name in GUARD_OFFSET:
            out[name] = {"offset": round(max(e - s for s, e in pairs), 4)}
        else:
            if any(s == 0 for s, _ in pairs):
                raise ValueError(f"row {name} is 0 on the schematic; no ratio")
            ratios = [e / s for s, e in pairs]
            out[name] = {"low": round(min(ratios), 4), "high": round(max(ratios), 4)}
    return out


def merge_guards(*bands: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Bands of several extractions as one: the least low, the greatest high and offset of each
    row, so that the band covers every layout it came from."""
    out: dict[str, dict[str, float]] = {}
    for band in bands:
        for name, entry in band.items():
            kept = out.setdefault(name, dict(entry))
            if set(kept) != set(entry):
                raise ValueError(f"row {name} is a ratio in one band and an offset in another")
            for key, value in entry.items():
                kept[key] = min(kept[key], value) if key == "low" else max(kept[key], value)
    return out


# ---- MISMATCH SPREAD ---------------------------------------------------------------------------

def spread(samples: list[float]) -> tuple[float, float]:
    """mean - 3 sigma and mean + 3 sigma, sigma with n - 1 as signoff's statistic takes it."""
    if len(samples) < 2:
        raise ValueError("a spread needs two samples or more")
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


def spread_miss(low: float, high: float, window: tuple[float, float] = ALPHA_WINDOW) -> float:
    """How far the spread reaches past the window, as a share of the window (negative inside)."""
    width = window[1] - window[0]
    return max(window[0] - low, high - window[1]) / width


# ---- PARAMETERS --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Param:
    name: str
    devices: tuple[str, ...]
    field: str  # w, l or m
    low: float
    high: float
    step: float
    grid: tuple[int, ...] | None = None  # the values allowed, where no single step gives them

    def value(self, raw: float) -> float:
        """The device value of what the sampler drew: a grid parameter draws an index."""
        return self.grid[int(raw)] if self.grid else raw

    def raw(self, value: float) -> float:
        """What the sampler holds for a device value, put on the grid or step and clipped."""
        if self.grid:
            near = lambda v: min(range(len(self.grid)),  # noqa: E731
                                 key=lambda i: (abs(self.grid[i] - v), i))
            return min(max(near(value), near(self.low)), near(self.high))
        value = self.low + round((value - self.low) / self.step) * self.step
        value = min(max(value, self.low), self.high)
        return int(value) if self.field == "m" else round(value, 4)


# Matched devices share one parameter. The bounds hold the gm/ID start (build/size/start.toml) and
# the committed design; branch currents move through the finger counts of sources and sinks.
# The layout generator draws a matched pair in common centroid from one finger or an even count
# (design review DR25), so the four matched groups' counts are drawn on that grid only.
CASCODE_GRID = (1, 2, 4, 6, 8)
PARAMS = (
    Param("n_mirror_w", ("M19", "M20", "M12", "M24"), "w", 2.0, 8.0, 0.5),
    Param("n_mirror_l", ("M19", "M20", "M12", "M24"), "l", 0.5, 10.0, 0.25),
    Param("n_mirror_m", ("M19", "M20", "M12", "M24"), "m", 2, 24, 2),
    Param("p_mirror_w", ("M21", "M18"), "w", 2.0, 8.0, 0.5),
    Param("p_mirror_l", ("M21", "M18"), "l", 0.5, 8.0, 0.25),
    Param("p_mirror_m", ("M21", "M18"), "m", 2, 32, 2),
    Param("n_cascode_m", ("M31", "M32", "M33", "M26"), "m", 1, 8, 1, CASCODE_GRID),
    Param("p_cascode_m", ("M28", "M27"), "m", 1, 8, 1, CASCODE_GRID),
    Param("follower_m", ("M4", "M15"), "m", 16, 48, 2),
    Param("source_m", ("M10", "M13"), "m", 10, 28, 1),
    Param("sink_m", ("M7", "M16"), "m", 2, 6, 1),
    Param("lead_m", ("M38", "M39"), "m", 1, 6, 1),
    Param("lead_l", ("R38", "R39"), "l", 1.0, 4.0, 0.25),
)


# The study searches around its start (architecture, section 4): each parameter from half to
# twice the start's value, a grid parameter two places either side, inside the bounds above.
# Over the whole bounds no trial of 90 from the start met the screening rows (docs/sizing.md).
AROUND = 2.0


def around(start: dict, params: tuple[Param, ...] = PARAMS, factor: float = AROUND
           ) -> tuple[Param, ...]:
    """The parameters with their bounds narrowed about the start's values, on the same grid."""
    out = []
    for p in params:
        v = start["dev"][p.devices[0]][p.field]
        if p.grid:
            i = p.raw(v)
            out.append(replace(p, low=p.grid[max(i - 2, 0)], high=p.grid[min(i + 2, len(p.grid) - 1)]))
            continue
        low = p.low + math.ceil((v / factor - p.low) / p.step - 1e-9) * p.step
        high = p.low + math.floor((v * factor - p.low) / p.step + 1e-9) * p.step
        low, high = max(p.low, min(low, p.high)), min(p.high, max(high, p.low))
        if p.field == "m":
            low, high = int(round(low)), int(round(high))
        out.append(replace(p, low=low, high=high))
    return tuple(out)


def suggest(trial, params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """One draw of every parameter, as the sampler holds it (an index for a grid parameter)."""
    out = {}
    for p in params:
        if p.grid:
            out[p.name] = trial.suggest_int(p.name, p.raw(p.low), p.raw(p.high))
        elif p.field == "m":
            out[p.name] = trial.suggest_int(p.name, int(p.low), int(p.high), step=int(p.step))
        else:
            out[p.name] = trial.suggest_float(p.name, p.low, p.high, step=p.step)
    return out


def params_of(design: dict, params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """A design's parameters as the sampler holds them, each from its first device."""
    return {p.name: p.raw(design["dev"][p.devices[0]][p.field]) for p in params}


def device_values(raw: dict[str, float], params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """The sampler's values turned into device values."""
    return {p.name: p.value(raw[p.name]) for p in params}


def apply(base: dict, raw: dict[str, float], params: tuple[Param, ...] = PARAMS) -> dict:
    """A copy of the design with every parameter's devices set to the sampler's value."""
    design = {k: v for k, v in base.items() if k != "dev"}
    design["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for p in params:
        for dev in p.devices:
            design["dev"][dev][p.field] = p.value(raw[p.name])
    return design


# ---- RUNS --------------------------------------------------------------------------------------

class TrialFailed(RuntimeError):
    def __init__(self, message: str, runs: int = 0):
        super().__init__(message)
        self.runs = runs


def _job(netlist: Path, folder: Path, bench: str, names: list[str], corner: Corner, vdd: float,
         seed: int | None = None) -> dict[str, float]:
    deck = write_deck(folder, f"study {bench} {corner.name} vdd={vdd:g}", corner, vdd,
                      includes(netlist) + bench_body(bench), seed=seed)
    return parse_figures(run_ngspice(deck), names)


def evaluate(netlist: Path, rows: list[Row], points: list[Point], folder: Path, workers: int,
             samples: bool = True
             ) -> tuple[dict[tuple[str, str], float], dict[str, list[float]], int]:
    """Every row at the given points and, with samples, alpha over the study's mismatch samples
    at tt 1.8 V.

    Every run goes ahead even when one fails; then the trial fails as a whole."""
    jobs = []
    for p in points:
        benches: dict[str, list[str]] = {}
        for r in rows:
            if p in row_points(r, points):
                benches.setdefault(r.bench, [])
                if r.figure not in benches[r.bench]:
                    benches[r.bench].append(r.figure)
        for bench, names in benches.items():
            jobs.append((("point", p.label), bench, names, p.corner, p.vdd, None,
                         folder / f"{p.corner.name}_{p.vdd:g}" / bench))
    for seed in SEEDS if samples else ():
        jobs.append((("sample", seed), "itransfer", list(ALPHA_FIGURES), CORNERS["tt"], 1.8, seed,
                     folder / f"sample_{seed}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_job, netlist, f, b, n, c, v, s) for _, b, n, c, v, s, f in jobs]
        results, errors = [], []
        for job, fut in zip(jobs, futures):
            try:
                results.append((job, fut.result()))
            except (RuntimeError, ValueError, OSError) as e:
                errors.append(f"{job[1]} at {job[0][1]}: {str(e).splitlines()[0]}")
    if errors:
        raise TrialFailed(f"{len(errors)} of {len(jobs)} runs failed; first: {errors[0]}",
                          len(jobs))
    values: dict[tuple[str, str], float] = {}
    spread_samples: dict[str, list[float]] = {f: [] for f in ALPHA_FIGURES} if samples else {}
    for job, figs in results:
        (kind, where), bench = job[0], job[1]
        if kind == "sample":
            for f in ALPHA_FIGURES:
                spread_samples[f].append(figs[f])
            continue
        for r in rows:
            if r.bench == bench and r.figure in figs:
                values[(r.name, where)] = figs[r.figure]
    return values, spread_samples, len(jobs)


# ---- SCREENING ---------------------------------------------------------------------------------

def screen_points(design: dict, points: list[Point]) -> list[Point]:
    """The points where rows were worst, as [study] screen of the design file names them."""
    labels = design.get("study", {}).get("screen")
    if not isinstance(labels, list) or not labels:
        raise ValueError("the design file names no [study] screen points")
    by_label = {p.label: p for p in points}
    unknown = [label for label in labels if label not in by_label]
    if unknown:
        raise ValueError(f"screen point {unknown[0]!r} is not a point of the configuration")
    return [by_label[label] for label in labels]


def unrun_violation(keys: int, run: int) -> float:
    """What each constraint that a screened-out trial never ran scores. Together they reach
    twice the greatest summed violation a whole trial can have (every constraint at the cap), so
    a screened-out trial ranks behind every trial that ran whole."""
    return 2.0 * VIOLATION_CAP * keys / max(keys - run, 1)


def screened_constraints(keys: list[tuple[str, str]],
                         measured: dict[tuple[str, str], float]) -> list[float]:
    """A screened-out trial's violations: as measured where it ran, past every whole trial else."""
    unrun = unrun_violation(len(keys), len(measured))
    return [measured.get(k, unrun) for k in keys]


# ---- SCORES ------------------------------------------------------------------------------------

# The benchmark's one score for every sampler (design review DR27)
MISS_SCORE = 1000.0


def summed_miss(cons: list[float]) -> float:
    return sum(max(c, 0.0) for c in cons)


def benchmark_score(cons: list[float], supply: float, supply_limit: float) -> float:
    """1000 plus the summed normalised miss for a trial that misses a row, else the greatest
    supply current as a share of its 400 uA limit."""
    miss = summed_miss(cons)
    return MISS_SCORE + miss if miss > 0 else supply / supply_limit


# ---- STUDY -------------------------------------------------------------------------------------

STUDY_TRIALS = 150  # `make`: within half an hour on 8 cores (docs/sizing.md)

# The study's two objectives (design review DR21), both minimised: the worse of alpha_p's and
# alpha_n's mean -/+ 3 sigma past the window over SEEDS, as a share of the window, and the greatest
# supply current over the points in uA. A trial that did not run whole scores FAILED_OBJECTIVE on
# both; it is infeasible all the same.
OBJECTIVES = ("alpha spread past the window", "greatest idd (uA)")
SCORES = ("front", "benchmark")


def design_settings(design: dict) -> tuple[dict, dict]:
    """The extraction guard bands and required margins that the design file carries."""
    study = design.get("study", {})
    return study.get("guard", {}), study.get("required", {})


def violations_of(trial) -> list[float]:
    """A trial's violations: its constraints, or for a benchmark trial the user attribute that
    holds them (the benchmark gives no sampler constraints)."""
    if trial.constraints:
        return list(trial.constraints.values())
    return list(trial.user_attrs.get("violations", []))


def make_objective(base: dict, rows: list[Row], points: list[Point], out: Path, workers: int,
                   keep_runs: bool = False, screen: list[Point] | None = None,
                   score: str = "front", params: tuple[Param, ...] = PARAMS):
    """The trial function. score "front" returns the two objectives of OBJECTIVES and sets every
    violation as an Optuna constraint; score "benchmark" returns benchmark_score and sets none."""
    if score not in SCORES:
        raise ValueError(f"unknown score {score}")
    guard, required = design_settings(base)
    keys = constraint_keys(rows, points)
    screen = [p for p in (screen or []) if p in points]
    rest = [p for p in points if p not in screen]
    supply_row = next((r for r in rows if r.name == "idd"), None)
    if score == "benchmark" and (supply_row is None or supply_row.max is None):
        raise ValueError("the benchmark score needs the idd row with its max")

    def objective(trial) -> float | list[float]:
        design = apply(base, suggest(trial, params), params)
        earlier = repeat_of(trial)
        if earlier is not None:
            return repeat(trial, earlier)
        folder = out / "trials" / f"{trial.study.study_name}" / f"{trial.number:04d}"
        netlist = write_cell(folder, "dccii", design)
        runs, screened = 0, False
        value: float | list[float] = [FAILED_OBJECTIVE] * len(OBJECTIVES)
        measured: dict[tuple[str, str], float] = {}
        values: dict[tuple[str, str], float] = {}
        try:
            if screen and rest:
                first, _, n = evaluate(netlist, rows, screen, folder, workers, samples=False)
                runs += n
                values.update(first)
                measured = dict(zip(constraint_keys(rows, screen),
                                    constraints(rows, screen, first, guard, required)))
                screened = max(measured.values()) > 0
            if screened:
                cons = screened_constraints(keys, measured)
            else:
                more, samples, n = evaluate(netlist, rows, rest, folder, workers,
                                            samples=score == "front")
                runs += n
                values.update(more)
                cons = constraints(rows, points, values, guard, required)
                if samples:
                    spreads = {f: spread(s) for f, s in samples.items()}
                    trial.set_user_attr("spread", spreads)
                    value = [max(spread_miss(*spreads[f]) for f in ALPHA_FIGURES),
                             max(v for (n, _), v in values.items() if n == "idd")]
            trial.set_user_attr("values", {f"{n}|{w}": v for (n, w), v in values.items()})
        except (TrialFailed, KeyError, ValueError) as e:
            seen = [c for t in trial.study.get_trials(deepcopy=False) for c in violations_of(t)]
            cons = [failed_violation(seen)] * len(keys)
            runs += getattr(e, "runs", 0)
            screened = False
            trial.set_user_attr("failed", str(e))
        if score == "benchmark":
            trial.set_user_attr("violations", cons)
            supply = max((v for (n, _), v in values.items() if n == "idd"), default=math.inf) \
                if "failed" not in trial.user_attrs else math.inf
            value = benchmark_score(cons, supply, supply_row.max)
        else:
            for (row, where), v in zip(keys, cons):
                trial.set_constraint(f"{row} at {where}", v)
        trial.set_user_attr("runs", runs)
        trial.set_user_attr("screened", screened)
        # a screened-out trial is bound where it missed, not at a point it never ran
        row, where, worst = binding(list(measured), list(measured.values())) if screened \
            else binding(keys, cons)
        trial.set_user_attr("binding", f"{row} at {where}")
        if not keep_runs and "failed" not in trial.user_attrs:
            shutil.rmtree(folder, ignore_errors=True)
        return value

    return objective


# TPE draws a parameter set again now and then (31 of 240 trials in the study of docs/sizing.md).
# Every run is deterministic, so a repeated draw takes the earlier trial's figures and runs
# nothing; a trial that failed to run is run again.
REPEATED_ATTRS = ("values", "spread", "screened", "binding", "violations")


def repeat_of(trial):
    """The earliest complete trial of the study with the same parameters, not a failed one."""
    import optuna
    for t in trial.study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if t.params == trial.params and "failed" not in t.user_attrs:
            return t
    return None


def repeat(trial, earlier) -> float | list[float]:
    for name, value in earlier.constraints.items():
        trial.set_constraint(name, value)
    for name in REPEATED_ATTRS:
        if name in earlier.user_attrs:
            trial.set_user_attr(name, earlier.user_attrs[name])
    trial.set_user_attr("runs", 0)
    trial.set_user_attr("repeat_of", earlier.number)
    return list(earlier.values) if len(earlier.values) > 1 else earlier.value


def violation_map(trial, rows: list[Row], points: list[Point]) -> dict[tuple[str, str], float]:
    """(row, point label) -> violation, from the named constraints or, for a benchmark trial,
    from the list kept in constraint_keys order."""
    keys = constraint_keys(rows, points)
    if trial.constraints:
        return {(r, w): trial.constraints[f"{r} at {w}"] for r, w in keys}
    kept = trial.user_attrs.get("violations", [])
    if len(kept) != len(keys):
        raise ValueError(f"trial {trial.number} holds {len(kept)} violations for {len(keys)} keys")
    return dict(zip(keys, kept))


def measured_violations(trial) -> list[float]:
    """The violations a trial ran. A screened-out trial's unrun constraints sit above the cap,
    which no measured one passes, so they are left out."""
    cons = violations_of(trial)
    if not trial.user_attrs.get("screened"):
        return cons
    return [c for c in cons if c <= VIOLATION_CAP]


def feasible(trial) -> bool:
    cons = violations_of(trial)
    return bool(cons) and max(cons) <= 0.0


def summed_violation(trial) -> float:
    return summed_miss(violations_of(trial))


# ---- PARETO FRONT ------------------------------------------------------------------------------

def objectives(trial) -> tuple[float, ...]:
    """A complete trial's objective values; a trial without them, or a whole trial of the two
    objectives without its spread, is refused."""
    values = trial.values
    if not values or any(v is None or math.isnan(v) for v in values):
        raise ValueError(f"trial {trial.number} holds no objective values")
    if len(values) == len(OBJECTIVES) and feasible(trial) and "spread" not in trial.user_attrs:
        raise ValueError(f"trial {trial.number} holds no alpha spread")
    return tuple(values)


def dominates(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
    """a is no worse than b in every objective and better in one (all minimised)."""
    if len(a) != len(b):
        raise ValueError(f"{len(a)} objectives against {len(b)}")
    return all(x <= y for x, y in zip(a, b)) and any(x < y for x, y in zip(a, b))


def pareto_front(trials: list) -> list:
    """The feasible trials that no other feasible trial dominates, narrowest spread first."""
    ok = [t for t in trials if t.values is not None and feasible(t)]
    figures = {t.number: objectives(t) for t in ok}
    front = [t for t in ok if not any(dominates(figures[o.number], figures[t.number])
                                      for o in ok)]
    return sorted(front, key=lambda t: (figures[t.number], t.number))


def proposal_of(trials: list):
    """The front's design of narrowest alpha spread, the lesser supply current on a tie (DR28);
    None without a feasible trial."""
    front = pareto_front(trials)
    return front[0] if front else None


def best_trial(trials: list):
    """The proposal of the front, or for one objective the feasible trial with the least value;
    with no feasible trial, the trial of least summed violation (a trial screened out sums past
    every whole one, and a failed one past both)."""
    done = [t for t in trials if t.values is not None and violations_of(t)]
    if not done:
        return None
    ok = [t for t in done if feasible(t)]
    if ok and len(ok[0].values) > 1:
        return proposal_of(done)
    if ok:
        return min(ok, key=lambda t: (t.value, t.number))
    return min(done, key=lambda t: (summed_violation(t), t.number))


def objective_text(trial) -> str:
    values = trial.values
    if len(values) == len(OBJECTIVES):
        return f"spread {values[0]:+.3f}, idd {values[1]:.1f} uA"
    return f"objective {values[0]:.3f}"


def trial_note(trial) -> str:
    if "repeat_of" in trial.user_attrs:
        return f"repeat of trial {trial.user_attrs['repeat_of']}, 0 ngspice runs"
    if "failed" in trial.user_attrs:
        how = "failed"
    elif trial.user_attrs.get("screened"):
        how = "screened out"
    else:
        how = "ran whole"
    return f"{how}, {trial.user_attrs.get('runs', 0)} ngspice runs"


def progress(study, trial) -> str:
    trials = [t for t in study.get_trials(deepcopy=False) if violations_of(t)]
    best = best_trial(trials)
    n_ok = sum(feasible(t) for t in trials)
    margin = -max(measured_violations(best))
    if trial.user_attrs.get("screened") or "failed" in trial.user_attrs:
        how = f"worst {trial.user_attrs.get('binding')}"
    else:
        how = f"{objective_text(trial)}, binding {trial.user_attrs.get('binding')}"
    front = f"front {len(pareto_front(trials))}; " if len(best.values) > 1 else ""
    return (f"trial {trial.number}: {trial_note(trial)}, {how}; feasible {n_ok} of "
            f"{len(trials)}; {front}best trial {best.number}: {objective_text(best)}, margin "
            f"{100 * margin:+.1f} %")


SAMPLERS = ("tpe", "random", "cmaes")


def sampler_of(kind: str, seed: int, start: dict | None = None,
               params: tuple[Param, ...] = PARAMS):
    import optuna
    if kind == "tpe":
        # the sampler reads each trial's constraints as set_constraint left them
        return optuna.samplers.TPESampler(seed=seed)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    if kind == "cmaes":
        # Centre the search on the start through x0, which Optuna marks deprecated since 4.9
        # but still honours in 5.x; no other argument sets the mean.
        import warnings
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", FutureWarning)
            return optuna.samplers.CmaEsSampler(x0=params_of(start, params) if start else None,
                                                seed=seed, warn_independent_sampling=False)
    raise ValueError(f"unknown sampler {kind}")


SCHEMA_TRIES = 3


def open_study(storage: str, name: str, sampler: str, seed: int, start: dict | None = None,
               params: tuple[Param, ...] = PARAMS, score: str = "front"):
    """A study of the storage, created on first use; the front takes two objectives, the
    benchmark one."""
    import optuna
    import sqlalchemy.exc
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    count = len(OBJECTIVES) if score == "front" else 1
    # Workers that start together on an empty PostgreSQL database race to create Optuna's tables
    # and types, and the loser's CREATE fails on a duplicate key. Try again: the tables are there
    # the second time.
    for attempt in range(SCHEMA_TRIES):
        try:
            return optuna.create_study(study_name=name, storage=storage,
                                       directions=["minimize"] * count,
                                       sampler=sampler_of(sampler, seed, start, params),
                                       load_if_exists=True)
        except (sqlalchemy.exc.IntegrityError, sqlalchemy.exc.ProgrammingError):
            if attempt == SCHEMA_TRIES - 1:
                raise


def enqueue_starts(study, starts: list[dict], params: tuple[Param, ...] = PARAMS) -> None:
    """The start designs as the first trials, once: a second worker finds them there."""
    if study.get_trials(deepcopy=False):
        return
    for design in starts:
        study.enqueue_trial(params_of(design, params))


def start_design(path: Path, base: dict) -> dict:
    """The gm/ID start's sizes over the committed design (the start leaves some devices out)."""
    if not path.is_file():
        raise FileNotFoundError(f"start {path} not found: run `tubas size --start` first")
    with path.open("rb") as f:
        start = tomllib.load(f)
    merged = {k: v for k, v in base.items() if k != "dev"}
    merged["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for name, dev in start.get("dev", {}).items():
        merged["dev"].setdefault(name, {}).update(dev)
    return merged


def fail_stopped(study, worker: str) -> list[int]:
    """Mark failed the trials that this worker left running when it was stopped: a worker runs
    one trial at a time, so any trial still running under its name is one it can no longer end.
    The numbers of the trials so marked."""
    import optuna
    storage = study._storage  # Optuna gives a trial's state change only through its storage
    stopped = []
    for t in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        if t.user_attrs.get("worker") == worker:
            storage.set_trial_state_values(t._trial_id, optuna.trial.TrialState.FAIL)
            stopped.append(t.number)
    return stopped


def run_study(storage: str, name: str, sampler: str, seed: int, trials: int, workers: int,
              starts: list[dict], base: dict, out: Path, log=print, config: Path = CONFIG,
              score: str = "front", screening: bool = True, near_start: bool = True,
              worker: str | None = None):
    """Trials of one study. near_start searches around the first start (around()); otherwise, or
    with no start, over the whole bounds of PARAMS. A named worker marks each of its trials
    with its name and, on starting, fails the trial it was running when it was last stopped."""
    rows = read_rows(config)
    points = read_points(config, rows)
    screen = screen_points(base, points) if screening else []
    params = around(starts[0]) if near_start and starts else PARAMS
    study = open_study(storage, name, sampler, seed, starts[0] if starts else None, params,
                       score)
    if worker is not None:
        for number in fail_stopped(study, worker):
            log(f"trial {number}: left running when worker {worker} was stopped, marked failed",
                flush=True)
    enqueue_starts(study, starts, params)
    objective = make_objective(base, rows, points, out, workers, screen=screen, score=score,
                               params=params)

    def named(trial):
        if worker is not None:
            trial.set_user_attr("worker", worker)
        return objective(trial)
    study.optimize(named, n_trials=trials, n_jobs=1,
                   callbacks=[lambda s, t: log(progress(s, t), flush=True)])
    return study, rows, points


# ---- KEPT ROWS ---------------------------------------------------------------------------------

# Stretch rows that the committed design meets and that the study does not run, named in
# [study] keep of the design file. A proposal must meet them too: they run on the schematic for
# every feasible trial when the proposal is written, and a trial that misses one leaves the front.
def kept_rows(base: dict, config: Path = CONFIG) -> list[Row]:
    names = base.get("study", {}).get("keep", [])
    return read_rows(config, names) if names else []


def kept_misses(study, base: dict, rows: list[Row], points: list[Point], config: Path,
                out: Path, workers: int) -> dict[int, str] | None:
    """keep_misses over a study's trials rescored under the design file's bands; None when the
    design file keeps no row."""
    keep = kept_rows(base, config)
    if not keep:
        return None
    trials = rescored(study.get_trials(deepcopy=False), base, rows, points)
    return keep_misses(trials, base, keep, config, out, workers)


def keep_misses(trials: list, base: dict, rows: list[Row], config: Path, out: Path,
                workers: int) -> dict[int, str]:
    """Each feasible trial's kept rows on the schematic: trial number -> the first row it misses
    with its worst value, or '' where it keeps them all."""
    points = read_points(config, rows)
    out_map: dict[int, str] = {}
    for t in trials:
        if t.values is None or not feasible(t):
            continue
        folder = out / "keep" / f"{t.number:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = write_cell(folder, "dccii", apply(base, {p.name: t.params[p.name]
                                                           for p in PARAMS}))
        values, _, _ = evaluate(netlist, rows, points, folder, workers, samples=False)
        note = ""
        for r in rows:
            worst, where = max((violation(r, values[(r.name, q.label)], {}, {}), q.label)
                               for q in row_points(r, points))
            if worst > 0 and not note:
                note = f"{r.name} {values[(r.name, where)]:.4g} at {where}"
        out_map[t.number] = note
        shutil.rmtree(folder, ignore_errors=True)
    return out_map


# ---- PROPOSAL AND ADOPTION ---------------------------------------------------------------------

# Comments that design_text writes above each table of [study]
STUDY_NOTES = {
    "study": ["Margins that the sizing study requires of the schematic at every corner point, the run",
              "that gave the guard bands, the points where each trial runs first (design review DR20), and",
              "the stretch rows that the committed design meets and a proposal must keep."],
    "required": ["idd keeps 20 uA under its row, first held for the real bias cell against the bench",
                 "model; the cell is inside the conveyor now and the margin stays."],
    "guard": ["Extracted over schematic value, least and greatest over the corner points; the",
              "damping rows take the greatest difference (`python -m tubas.study guards --with",
              "design/dccii.toml`, which keeps the wider band of two layouts). Wire resistance took rxn under",
              "1 on the committed layout and to 1.17 to 1.20 on trial 199's; the study scales a limit only",
              "toward tightening."],
}


def design_text(design: dict, provenance: list[str]) -> str:
    """A design file: the committed file's form, with the study's provenance in its comments."""
    lines = ["# Sizes of the conveyor. w is one finger's width in um, l the length in um, m the number",
             "# of fingers. Written by `make adopt` (tubas/study.py) from the sizing study's proposal:"]
    lines += [f"#   {p}" for p in provenance]
    lines += ["# docs/design.md gives the reasons for the topology; docs/sizing.md for the sizes.", "[dev]"]
    for n, d in design["dev"].items():
        lines.append(f"{n:<3} = {{w = {d['w']:g}, l = {d['l']:g}, m = {int(d['m'])}}}")
    study = design.get("study", {})
    if study:
        lines += [""] + [f"# {c}" for c in STUDY_NOTES["study"]] + ["[study]"]
        for k, v in study.items():
            if not isinstance(v, dict):
                lines.append(f"{k} = {json.dumps(v)}")
        for k, v in study.items():
            if isinstance(v, dict):
                lines += [""] + [f"# {c}" for c in STUDY_NOTES.get(k, [])] + [f"[study.{k}]"]
                for row, entry in v.items():
                    if isinstance(entry, dict):
                        inner = ", ".join(f"{a} = {json.dumps(b)}" for a, b in entry.items())
                        lines.append(f"{row} = {{{inner}}}")
                    else:
                        lines.append(f"{row} = {json.dumps(entry)}")
    return "\n".join(lines) + "\n"


def proposal_table(trial, rows: list[Row], points: list[Point]) -> str:
    values = {tuple(k.split("|")): v for k, v in trial.user_attrs["values"].items()}
    names = [r.name for r in rows]
    lines = ["| point | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
    for p in points:
        cells = []
        for r in rows:
            v = values.get((r.name, p.label))
            cells.append("" if v is None else f"{v:.4g}")
        lines.append(f"| {p.label} | " + " | ".join(cells) + " |")
    least = least_margins(trial, rows, points)
    lines.append("| least margin | " + " | ".join(least[r.name] for r in rows) + " |")
    return "\n".join(lines) + "\n"


def gate_area(values: dict[str, float], prefix: str) -> float:
    """W L m of one device of a matched group, um^2."""
    return values[f"{prefix}_w"] * values[f"{prefix}_l"] * values[f"{prefix}_m"]


def tradeoff_table(trials: list, count: int = 8) -> str:
    """The complete trials with the least objective: mirror area against spread, bandwidth,
    supply current and damping (schematic values, the greatest or least over the points)."""
    done = [t for t in trials if t.values is not None and "spread" in t.user_attrs]
    done.sort(key=lambda t: (not feasible(t), t.values, t.number))
    lines = ["| trial | meets every row | N mirror W L (um2) | P mirror W L (um2) | alpha_p spread | "
             "alpha_n spread | least bw_p, bw_n (MHz) | greatest idd (uA) | greatest damp |",
             "|---|---|---|---|---|---|---|---|---|"]
    for t in done[:count]:
        v: dict[str, list[float]] = {}
        for key, value in t.user_attrs["values"].items():
            v.setdefault(key.split("|")[0], []).append(value)
        sp = t.user_attrs["spread"]
        lines.append(
            f"| {t.number} | {'yes' if feasible(t) else 'no'} | "
            f"{gate_area(t.params, 'n_mirror'):.0f} | {gate_area(t.params, 'p_mirror'):.0f} | "
            f"{sp['alpha_p'][0]:.3f} to {sp['alpha_p'][1]:.3f} | "
            f"{sp['alpha_n'][0]:.3f} to {sp['alpha_n'][1]:.3f} | "
            f"{min(v['bw_p']):.0f}, {min(v['bw_n']):.0f} | {max(v['idd']):.0f} | "
            f"{max(v['damp_p'] + v['damp_n']):.3f} |")
    return "\n".join(lines) + "\n"


def area_law(areas: list[float], sigmas: list[float]) -> tuple[float, float]:
    """Least-squares fit of log sigma = log k - b log area: (k, b); b is 0.5 for Pelgrom's law."""
    if len(areas) != len(sigmas) or len(areas) < 2 or min(areas + sigmas) <= 0:
        raise ValueError("the fit needs two or more positive pairs")
    xs, ys = [math.log(a) for a in areas], [math.log(s) for s in sigmas]
    mx, my = statistics.fmean(xs), statistics.fmean(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("the fit needs two areas or more")
    b = -sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return math.exp(my + b * mx), b


def xp_area_law(trials: list) -> tuple[float, float, int]:
    """alpha_p's sigma against the N mirror's gate area over the complete trials."""
    done = [t for t in trials if t.values is not None and "spread" in t.user_attrs]
    areas = [gate_area(t.params, "n_mirror") for t in done]
    sigmas = [(t.user_attrs["spread"]["alpha_p"][1] - t.user_attrs["spread"]["alpha_p"][0]) / 6
              for t in done]
    k, b = area_law(areas, sigmas)
    return k, b, len(done)


def least_margins(trial, rows: list[Row], points: list[Point]) -> dict[str, str]:
    """Each row's least margin over its points, as a share of the limit, with its point; a point
    that a screened-out trial never ran reads 'not run'."""
    out = {}
    values = trial.user_attrs.get("values", {})
    cons = violation_map(trial, rows, points)
    for r in rows:
        run = [(cons[(r.name, p.label)], p.label) for p in row_points(r, points)
               if f"{r.name}|{p.label}" in values]
        if not run:
            out[r.name] = "not run"
            continue
        worst = max(run)
        out[r.name] = f"{-100 * worst[0]:.1f} % at {worst[1]}"
    return out


def comparison_table(proposed, committed, rows: list[Row], points: list[Point]) -> str:
    """Least margin of every row for the proposal beside the committed design."""
    mine, theirs = least_margins(proposed, rows, points), least_margins(committed, rows, points)
    lines = [f"| row | trial {proposed.number} of the study | committed design |", "|---|---|---|"]
    lines += [f"| {r.name} | {mine[r.name]} | {theirs[r.name]} |" for r in rows]
    return "\n".join(lines) + "\n"


def front_table(front: list, committed=None) -> str:
    """The front's designs, narrowest spread first, with the committed design's row below."""
    lines = ["| trial | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | spread past the window "
             "| greatest idd (uA) | N mirror W L (um2) | P mirror W L (um2) | follower fingers |",
             "|---|---|---|---|---|---|---|---|"]

    def line(t, name: str) -> str:
        sp, (miss, idd) = t.user_attrs["spread"], objectives(t)
        v = device_values(t.params)
        return (f"| {name} | {sp['alpha_p'][0]:.3f} to {sp['alpha_p'][1]:.3f} | "
                f"{sp['alpha_n'][0]:.3f} to {sp['alpha_n'][1]:.3f} | {miss:.3f} | {idd:.1f} | "
                f"{gate_area(v, 'n_mirror'):.0f} | {gate_area(v, 'p_mirror'):.0f} | "
                f"{v['follower_m']:.0f} |")

    lines += [line(t, str(t.number)) for t in front]
    if committed is not None:
        lines.append(line(committed, f"committed (trial {committed.number})"))
    return "\n".join(lines) + "\n"


def spread_drivers(trials: list) -> list[tuple[str, float, float, float, float]]:
    """Each parameter's range over the feasible trials and its correlation with the spread past
    the window and with idd, strongest on the spread first; a parameter that stays put is left
    out. A correlation over the trials, not a derivative."""
    ok = [t for t in trials if t.values is not None and feasible(t)]
    if len(ok) < 3:
        raise ValueError(f"{len(ok)} feasible trials; a correlation needs three or more")
    figures = [objectives(t) for t in ok]
    out = []
    for p in PARAMS:
        xs = [p.value(t.params[p.name]) for t in ok]
        if min(xs) == max(xs):
            continue
        out.append((p.name, min(xs), max(xs),
                    statistics.correlation(xs, [f[0] for f in figures]),
                    statistics.correlation(xs, [f[1] for f in figures])))
    return sorted(out, key=lambda d: (-abs(d[3]), d[0]))


def drivers_table(trials: list) -> str:
    lines = ["| parameter | range over the feasible trials | with the spread | with idd |",
             "|---|---|---|---|"]
    lines += [f"| {n} | {lo:g} to {hi:g} | {c:+.2f} | {ci:+.2f} |"
              for n, lo, hi, c, ci in spread_drivers(trials)]
    return "\n".join(lines) + "\n"


def plot_front(trials: list, path: Path, caption: str, committed=None,
               idd_margin: float | None = None) -> Path:
    """alpha's spread against supply current: every feasible trial, the front, the proposal and
    the committed design, as a PNG, with the study's idd margin as a line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    front = pareto_front(trials)
    if not front:
        raise ValueError("no feasible trial, so no front to plot")
    ok = [t for t in trials if t.values is not None and feasible(t)]
    fig, ax = plt.subplots(figsize=(7.0, 4.8), dpi=100)
    ax.scatter([objectives(t)[1] for t in ok], [objectives(t)[0] for t in ok], s=14,
               color="0.65", label=f"feasible trials ({len(ok)})")
    ax.plot([objectives(t)[1] for t in front], [objectives(t)[0] for t in front], "o-",
            color="tab:blue", label=f"front ({len(front)})")
    ax.scatter([objectives(front[0])[1]], [objectives(front[0])[0]], s=120, facecolors="none",
               edgecolors="tab:green", linewidths=2, label=f"proposal (trial {front[0].number})")
    if committed is not None:
        ax.scatter([objectives(committed)[1]], [objectives(committed)[0]], marker="*", s=160,
                   color="tab:red", label=f"committed design (trial {committed.number})")
    if idd_margin is not None:
        ax.axvline(idd_margin, color="0.4", linestyle="--", linewidth=1,
                   label=f"idd margin of the study ({idd_margin:g} uA)")
    ax.set_xlabel("greatest supply current over the points (uA)")
    ax.set_ylabel("alpha's mean -/+ 3 sigma past its window\n(share of the window, worse of p and n)")
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, caption, fontsize=7, wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def rescored(trials: list, base: dict, rows: list[Row], points: list[Point]) -> list:
    """The trials with every whole trial's constraints worked out again from its schematic values
    under the guard bands and margins the design file holds now; a screened-out or failed trial
    is kept as it was (a tighter band keeps it infeasible). Copies; the storage is not touched."""
    guard, required = design_settings(base)
    keys = constraint_keys(rows, points)
    out = []
    for t in trials:
        stored = t.user_attrs.get("values", {})
        if t.values is None or t.user_attrs.get("screened") or "failed" in t.user_attrs \
                or not t.constraints:
            out.append(t)
            continue
        values = {tuple(k.split("|")): v for k, v in stored.items()}
        missing = [k for k in keys if k not in values]
        if missing:
            raise ValueError(f"trial {t.number} holds no value of {missing[0][0]} at {missing[0][1]}")
        cons = constraints(rows, points, values, guard, required)
        copy = deepcopy(t)
        copy.system_attrs = {**{k: v for k, v in t.system_attrs.items()
                                if not k.startswith("constraints:")},
                             **{f"constraints:{r} at {w}": c for (r, w), c in zip(keys, cons)}}
        out.append(copy)
    return out


def find_committed(trials: list, base: dict):
    """The committed design's complete trial among trials, the last one run, else None."""
    wanted = params_of(base)
    same = [t for t in trials if t.values is not None and t.params == wanted]
    return max(same, key=lambda t: t.number) if same else None


def write_proposal(study, base: dict, rows: list[Row], points: list[Point], storage: str,
                   seed: int, out: Path, committed=None, plot: Path | None = None,
                   command: str = "make", misses: dict[int, str] | None = None) -> Path | None:
    """proposal.toml, proposal.md and proposal.json from the front's design of narrowest spread,
    and the plot of the front. With no feasible trial, proposal.md shows the trial of least
    summed violation, no proposal.toml is written, and None returns."""
    every = rescored(study.get_trials(deepcopy=False), base, rows, points)
    if committed is not None:
        committed = rescored([committed], base, rows, points)[0]
    # misses holds the kept rows' result of each feasible trial; one that misses leaves the front
    dropped = {n: m for n, m in (misses or {}).items() if m}
    trials = [t for t in every if t.number not in dropped]
    trial = best_trial(trials)
    if trial is None:
        raise ValueError(f"study {study.study_name} holds no complete trial")
    ok = feasible(trial)
    path = out / "proposal.toml"
    summary = out / "proposal.json"
    for old in (path, summary):
        old.unlink(missing_ok=True)
    spreads = trial.user_attrs.get("spread", {})
    spread_text = ", ".join(f"{f} {lo:.4f} to {hi:.4f}" for f, (lo, hi) in spreads.items())
    shown = storage.replace(f"sqlite:///{ROOT}/", "sqlite:///")
    front = pareto_front(trials)
    if ok:
        design = apply(base, {k: trial.params[k] for k in (p.name for p in PARAMS)})
        kept = " and the kept rows" if misses is not None else ""
        provenance = [f"study {study.study_name}, seed {seed}, trial {trial.number} of "
                      f"{len(every)}, storage {shown}; trials that meet every row{kept}: "
                      f"{sum(feasible(t) for t in trials)}, on the front: {len(front)}",
                      f"alpha spread over the study's {len(SEEDS)} samples at tt: {spread_text}"]
        path.write_text(design_text(design, provenance))
        figures = {"study": study.study_name, "storage": shown, "trial": trial.number,
                   "objectives": list(objectives(trial)),
                   "committed": None if committed is None else
                   {"trial": committed.number, "feasible": feasible(committed),
                    "objectives": list(objectives(committed))}}
        summary.write_text(json.dumps(figures, indent=1) + "\n")
        head = f"Written by tubas/study.py (`{command}`) from trial {trial.number} of study " \
               f"{study.study_name}, the front's design of narrowest alpha spread; do not edit."
    else:
        head = (f"Written by tubas/study.py (`{command}`) from study {study.study_name}; do not "
                f"edit. No trial of {len(every)} meets every binding row with its margins, so "
                f"there is no proposal; the table is trial {trial.number}, the one of least summed "
                f"violation ({trial_note(trial)}).")
    if misses is not None:
        kept = ", ".join(base.get("study", {}).get("keep", []))
        head += (f" The kept rows ({kept}) ran on the schematic for {len(misses)} feasible trials; "
                 f"{len(dropped)} missed one and left the front.")
    md = ["# Sizing proposal", "", head, "",
          "Schematic values on the study's continuous-model header. Margin is after the extraction "
          "guard bands and required margins of design/dccii.toml, as a share of the limit.", "",
          proposal_table(trial, rows, points)]
    if spreads:
        md += ["", f"alpha over the study's mismatch samples at tt 1.8 V (mean -/+ 3 sigma): "
                   f"{spread_text}."]
    if committed is not None:
        verdict = ""
        if ok and committed.number != trial.number:
            verdict = (" The committed design dominates the proposal, so it stays."
                       if dominates(objectives(committed), objectives(trial)) else
                       " The committed design does not dominate the proposal.")
        inside = any(t.number == committed.number and t.params == committed.params
                     for t in trials)
        where = "this study" if inside else "study dccii-committed"
        md += ["", "## Beside the committed design", "",
               f"Least margin of each row over the points; the committed design is trial "
               f"{committed.number} of {where}, run whole.{verdict}", "",
               comparison_table(trial, committed, rows, points)]
    if front:
        md += ["", "## The front", "",
               f"The feasible trials that no other feasible trial dominates in alpha's spread and "
               f"supply current, {len(front)} of {sum(feasible(t) for t in trials)} feasible and "
               f"{len(every)} trials.", "", front_table(front, committed)]
        if plot is not None:
            caption = (f"Generated by `{command}` (tubas/study.py) from study {study.study_name} "
                       f"in {shown}, {len(every)} trials; do not edit.")
            margin = design_settings(base)[1].get("idd", {}).get("max")
            plot_front(trials, plot, caption, committed, margin)
            md += ["", f"Plot: {plot}."]
        try:
            drivers = drivers_table(trials)
        except ValueError as e:
            drivers = f"No correlation: {e}.\n"
        md += ["", "## What moves the spread", "",
               "Correlation of each parameter with the spread past the window and with the "
               "greatest idd over the feasible trials, strongest first; a correlation, not a "
               "derivative.", "", drivers]
    md += ["", "## Trade-off of the best trials", "", tradeoff_table(trials)]
    try:
        k, b, n = xp_area_law(trials)
        law = f"alpha_p's sigma against the gate area A of each N mirror device over {n} " \
              f"complete trials: {k:.3g} / A^{b:.2f} (A in um2)"
        if b < 0.1:
            # Over a narrow span of areas other parameters set the spread; no reach is drawn
            md += ["", f"{law}; with an exponent under 0.1 the area does not set the spread "
                       f"over these trials, so no area for the window is drawn from it."]
        else:
            md += ["", f"{law}; the window asks for sigma 0.0083 or less at a centred mean, "
                       f"which this law reaches at A = {(k / 0.0083) ** (1 / b):.0f} um2."]
    except ValueError as e:
        md += ["", f"No area law for alpha_p's sigma: {e}."]
    (out / "proposal.md").write_text("\n".join(md) + "\n")
    return path if ok else None


def committed_trial(storage: str, base: dict, workers: int, out: Path, config: Path = CONFIG,
                    log=print):
    """The committed design run whole once in its own study of the storage, for comparison."""
    name = "dccii-committed"
    found = open_study(storage, name, "random", 0)
    if find_committed(found.get_trials(deepcopy=False), base) is None:
        found.enqueue_trial(params_of(base))
        found, *_ = run_study(storage, name, "random", 0, 1, workers, [], base, out, log=log,
                              config=config, screening=False)
    trial = find_committed(found.get_trials(deepcopy=False), base)
    if trial is None:
        raise ValueError("the committed design's run did not complete")
    return trial


def open_storage(storage: str):
    """An existing study storage to read: an SQLite URL or an Optuna journal file (.jsonl); a
    missing file fails with its path, where Optuna would create an empty one."""
    import optuna
    if storage.startswith("sqlite:///"):
        path = Path(storage[len("sqlite:///"):])
        if not path.is_file():
            raise FileNotFoundError(f"study storage {path} not found")
        return storage
    if storage.endswith(".jsonl"):
        path = Path(storage)
        if not path.is_file():
            raise FileNotFoundError(f"study storage {path} not found")
        from optuna.storages.journal import JournalFileBackend
        return optuna.storages.JournalStorage(JournalFileBackend(str(path)))
    return storage


def load_study(storage: str, name: str):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        return optuna.load_study(study_name=name, storage=open_storage(storage))
    except KeyError:
        raise KeyError(f"no study {name} in {storage}") from None


# ---- ADOPTION ----------------------------------------------------------------------------------

class AdoptionRefused(RuntimeError):
    pass


def _step(cmd: list[str], cwd: Path, what: str, logs: Path, log=print) -> str:
    """One command of the adoption; its output goes to logs/WHAT.txt, and a failure refuses."""
    log(f"adopt: {what}: {' '.join(cmd)}", flush=True)
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    text = done.stdout + done.stderr
    logs.mkdir(parents=True, exist_ok=True)
    (logs / (what.replace(" ", "-") + ".txt")).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise AdoptionRefused(f"{what} failed in the scratch clone {cwd}:\n{tail}")
    return text


def check_dominance(summary: Path) -> dict:
    """The proposal's and the committed design's objectives from proposal.json; refused when the
    committed design is missing, is the proposal, or dominates it."""
    if not summary.is_file():
        raise FileNotFoundError(f"proposal figures {summary} not found: run the study or propose")
    figures = json.loads(summary.read_text())
    mine, theirs = figures.get("objectives"), (figures.get("committed") or {}).get("objectives")
    if not mine or not theirs:
        raise AdoptionRefused(f"{summary} holds no committed design's figures to compare")
    if figures["committed"]["trial"] == figures["trial"]:
        raise AdoptionRefused("the proposal is the committed design")
    if figures["committed"].get("feasible") and dominates(tuple(theirs), tuple(mine)):
        raise AdoptionRefused(f"the committed design (spread {theirs[0]:.3f}, idd {theirs[1]:.1f} "
                              f"uA) dominates the proposal (spread {mine[0]:.3f}, idd "
                              f"{mine[1]:.1f} uA)")
    return figures


def share_venv(venv: Path, target: Path) -> None:
    """An environment for the scratch clone on the project's installed packages: its own
    pyvenv.cfg and a python link, the project's lib linked, and .done newer than the clone's
    pyproject.toml. Link no whole .venv: a make in the clone would then rebuild the project's own
    environment from the clone. Python run with -m in the clone imports the clone's tubas."""
    if not (venv / "pyvenv.cfg").is_file():
        raise FileNotFoundError(f"no environment at {venv}: run make venv first")
    (target / "bin").mkdir(parents=True)
    shutil.copyfile(venv / "pyvenv.cfg", target / "pyvenv.cfg")
    (target / "bin" / "python").symlink_to((venv / "bin" / "python").resolve())
    (target / "lib").symlink_to((venv / "lib").resolve())
    (target / ".done").touch()


def signed_off(text: str) -> bool:
    """Only a last line that opens with SIGNOFF PASS is signed off ('SIGNOFF PASS dccii: ...')."""
    lines = text.strip().splitlines()
    return bool(lines) and lines[-1].split(":")[0].split()[:2] == ["SIGNOFF", "PASS"]


def adopt(proposal: Path, root: Path = ROOT, scratch: Path = OUT / "adopt",
          venv: Path = ROOT / ".venv", log=print, rows: bool = True) -> None:
    """Sign the proposal off in a scratch clone of the repository's HEAD and only then write it
    into root as design/dccii.toml, with its LEF and docs/rows.md (design review DR25)."""
    check_dominance(proposal.with_suffix(".json"))
    load_design(proposal)  # a proposal without w, l, m on some device is refused
    logs = scratch.parent / f"{scratch.name}-logs"
    for old in (scratch, logs):
        shutil.rmtree(old, ignore_errors=True)
    scratch.parent.mkdir(parents=True, exist_ok=True)
    _step(["git", "clone", "--quiet", str(ROOT), str(scratch)], scratch.parent, "clone", logs, log)
    share_venv(venv, scratch / ".venv")
    shutil.copyfile(proposal, scratch / "design" / "dccii.toml")
    _step(["make", "netlist", "layout"], scratch, "netlist and layout", logs, log)
    # the filter places the conveyor, so its abstract changes with it
    lefs = sorted((scratch / "build" / "lef").glob("*.lef"))
    for lef in lefs:
        shutil.copyfile(lef, scratch / "lef" / lef.name)
    text = _step(["signoff", "run", "signoff/dccii.toml"], scratch, "signoff run", logs, log)
    if not signed_off(text):
        last = text.strip().splitlines()[-1] if text.strip() else "nothing"
        raise AdoptionRefused(f"signoff run in the scratch clone {scratch} ended {last!r}")
    if rows:
        _step(["make", "rows-table"], scratch, "rows table", logs, log)
    shutil.copyfile(proposal, root / "design" / "dccii.toml")
    for lef in lefs:
        shutil.copyfile(scratch / "lef" / lef.name, root / "lef" / lef.name)
    if rows:
        shutil.copyfile(scratch / "docs" / "rows.md", root / "docs" / "rows.md")


# ---- BENCHMARK ---------------------------------------------------------------------------------

def first_feasible_runs(trials: list) -> int | None:
    """ngspice runs up to and including the first trial that meets every row, in trial order."""
    runs = 0
    for t in sorted(trials, key=lambda t: t.number):
        runs += t.user_attrs.get("runs", 0)
        if feasible(t):
            return runs
    return None


BENCHMARK_TRIALS = 45  # the start and four CMA-ES generations of 11 over the 13 parameters


def benchmark_row(kind: str, seed: int, trials: list) -> tuple[str, int | None]:
    """One study's line of the benchmark table, and its runs to the first feasible design."""
    done = [t for t in trials if t.value is not None]
    if not done:
        raise ValueError(f"benchmark study {kind} seed {seed} holds no complete trial")
    ok = [t for t in done if feasible(t)]
    first = first_feasible_runs(done)
    whole = [t for t in done if not t.user_attrs.get("screened") and "failed" not in t.user_attrs]
    best = min(done, key=lambda t: (t.value, t.number))
    first_trial = next((t.number for t in sorted(done, key=lambda t: t.number) if feasible(t)),
                       None)
    line = (f"| {kind} | {seed} | {len(done)} | {len(whole)} | "
            f"{sum(t.user_attrs.get('runs', 0) for t in done)} | "
            f"{'none' if first is None else f'{first} (trial {first_trial})'} | {len(ok)} | "
            f"{best.value:.4g} (trial {best.number}) |")
    return line, first


def benchmark(storage: str, trials: int, seeds: list[int], workers: int, start: dict,
              base: dict, out: Path, log=print, config: Path = CONFIG,
              samplers: tuple[str, ...] = SAMPLERS, near_start: bool = True) -> str:
    """TPE, random sampling and CMA-ES from the same start on one score, the same trial count
    and seeds, with screening; the committed design is never enqueued.

    The samplers alternate seed by seed, and the table is written after each study, so that a
    run cut short still compares like with like. A study found in the storage is filled up to
    the trial count; a trial left running by a stopped run is marked failed first."""
    import optuna
    lines = ["| sampler | seed | trials | ran whole | ngspice runs | ngspice runs to the first "
             "design that meets every row | feasible trials | best score |",
             "|---|---|---|---|---|---|---|---|"]
    firsts: dict[str, list[int | None]] = {k: [] for k in samplers}
    text = ""
    for seed in seeds:
        for kind in samplers:
            name = f"benchmark-{kind}-seed{seed}"
            study = open_study(storage, name, kind, seed, start, score="benchmark")
            for t in study.get_trials(deepcopy=False,
                                      states=(optuna.trial.TrialState.RUNNING,)):
                study.tell(t.number, state=optuna.trial.TrialState.FAIL)
            complete = [t for t in study.get_trials(deepcopy=False) if t.value is not None]
            study, *_ = run_study(storage, name, kind, seed, max(trials - len(complete), 0),
                                  workers, [start], base, out, log=log, config=config,
                                  score="benchmark", near_start=near_start)
            line, first = benchmark_row(kind, seed, study.get_trials(deepcopy=False))
            lines.append(line)
            firsts[kind].append(first)
            found = {k: [v for v in vs if v is not None] for k, vs in firsts.items()}
            tail = [f"- {k}: {len(v)} of {len(firsts[k])} studies found a design that meets every "
                    f"row" + (f", after {statistics.fmean(v):.0f} ngspice runs on average"
                              if v else "") for k, v in found.items()]
            text = "\n".join(lines + [""] + tail) + "\n"
            (out / "benchmark.md").write_text(text)
    return text


# ---- MIRROR AREA SWEEP -------------------------------------------------------------------------

def scaled_mirrors(base: dict, scale: float) -> dict:
    """The design with both z-path mirrors' gate area times scale at the same W/L: fingers and
    length each times the square root, on the parameters' grid."""
    values = params_of(base)
    root = math.sqrt(scale)
    for group in ("n_mirror", "p_mirror"):
        values[f"{group}_m"] = max(2, 2 * round(values[f"{group}_m"] * root / 2))
        values[f"{group}_l"] = round(values[f"{group}_l"] * root * 4) / 4
    return apply(base, values)


def sweep(storage: str, scales: list[float], workers: int, base: dict, out: Path,
          log=print) -> str:
    """Every row and alpha's spread at each mirror scale: design review DR16's estimate."""
    designs = [scaled_mirrors(base, k) for k in scales]
    study, *_ = run_study(storage, "dccii-mirror-sweep", "random", 0, len(designs), workers,
                          designs, base, out, log=log, screening=False, near_start=False)
    trials = sorted(study.get_trials(deepcopy=False), key=lambda t: t.number)
    head = tradeoff_table(trials, count=len(trials)).splitlines()
    ordered = [head[0], head[1]]
    for t in trials:  # in scale order, not by objective
        ordered += [line for line in head[2:] if line.startswith(f"| {t.number} |")]
    return "\n".join(ordered) + "\n"


# ---- COMMAND -----------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tubas size")
    sub = ap.add_subparsers(dest="command", required=True)

    def common(p, storage: bool = True):
        p.add_argument("--config", type=Path, default=CONFIG,
                       help="sign-off configuration whose rows and corners the study takes")
        p.add_argument("--workers", type=int, default=os.cpu_count() or 1)
        if storage:
            p.add_argument("--storage", default=None, help="an SQLAlchemy URL; default SQLite in "
                                                           "build/size")

    run = sub.add_parser("run", help="run trials from the start and write the proposal")
    run.add_argument("--trials", type=int, default=STUDY_TRIALS)
    run.add_argument("--seed", type=int, default=7)
    run.add_argument("--sampler", choices=SAMPLERS, default="tpe")
    run.add_argument("--name", default=None, help="the study's name in its storage")
    run.add_argument("--start", type=Path, default=OUT / "start.toml")
    run.add_argument("--with-committed", action="store_true",
                     help="enqueue the committed design as the second trial")
    run.add_argument("--whole-bounds", action="store_true",
                     help="search the whole bounds of the parameters, not around the start")
    # No default name: two workers of one host under the host's name would each fail the
    # other's running trial when one of them starts.
    run.add_argument("--worker", default=None,
                     help="this worker's own name in a shared study; started again under the "
                          "same name, it fails the trial it was running when it was stopped")
    common(run)
    bm = sub.add_parser("benchmark", help="TPE, random sampling and CMA-ES from the start")
    bm.add_argument("--trials", type=int, default=BENCHMARK_TRIALS)
    bm.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    bm.add_argument("--samplers", nargs="+", choices=SAMPLERS, default=list(SAMPLERS))
    bm.add_argument("--start", type=Path, default=OUT / "start.toml")
    bm.add_argument("--whole-bounds", action="store_true",
                    help="search the whole bounds of the parameters, not around the start")
    common(bm)
    sw = sub.add_parser("sweep", help="both z-path mirrors' gate area scaled at the same W/L")
    sw.add_argument("--scales", type=float, nargs="+", default=[1, 2, 4, 8, 21])
    common(sw)
    gd = sub.add_parser("guards", help="extraction guard bands from signoff's values.csv files")
    gd.add_argument("extracted", type=Path, help="values.csv of a whole signoff run")
    gd.add_argument("schematic", type=Path, nargs="+", help="values.csv of signoff sim --schematic")
    gd.add_argument("--config", type=Path, default=CONFIG)
    gd.add_argument("--with", dest="merge", type=Path, default=None,
                    help="a design file whose [study.guard] the new bands are merged with")
    pr = sub.add_parser("propose", help="write the proposal and the plot of the front again from "
                                        "a study's storage")
    pr.add_argument("--seed", type=int, default=7)
    pr.add_argument("--name", default=None)
    pr.add_argument("--plot", type=Path, default=ROOT / "docs" / "front.png")
    pr.add_argument("--out", type=Path, default=OUT, help="folder of proposal.md and .toml")
    common(pr)
    ad = sub.add_parser("adopt", help="sign the proposal off in a scratch clone, then write it as "
                                      "design/dccii.toml with lef/dccii.lef and docs/rows.md")
    ad.add_argument("proposal", type=Path, nargs="?", default=OUT / "proposal.toml")
    a = ap.parse_args(argv)
    # Refuse before anything runs: Optuna's CMA-ES takes one objective, and `run` has two (design
    # review DR31); `benchmark` scores each trial once and runs it.
    if a.command == "run" and a.sampler == "cmaes":
        print("size run: CMA-ES cannot sample a two-objective study; use --sampler tpe or random, "
              "or CMA-ES under `benchmark`, which scores one objective", file=sys.stderr)
        return 2
    if a.command == "guards":
        from tubas.rowtable import read_values
        rows = read_rows(a.config)
        labels = [p.label for p in read_points(a.config, rows)]
        bands = guard_bands(read_values(a.schematic, "schematic"),
                            read_values([a.extracted], "layout"), labels)
        if a.merge is not None:
            bands = merge_guards(design_settings(load_design(a.merge))[0], bands)
        print("[study.guard]")
        for name, entry in bands.items():
            print(f"{name} = {{" + ", ".join(f"{k} = {v:g}" for k, v in entry.items()) + "}")
        return 0
    if a.command == "adopt":
        try:
            adopt(a.proposal)
        except AdoptionRefused as e:
            print(f"adopt: refused, design/dccii.toml left as it was: {e}", file=sys.stderr)
            return 1
        print(f"adopted {a.proposal} as design/dccii.toml after SIGNOFF PASS in the scratch clone; "
              f"lef/dccii.lef and docs/rows.md written")
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    base = load_design(DESIGN)
    rows = read_rows(a.config)
    points = read_points(a.config, rows)
    t0 = time.time()
    if a.command == "benchmark":
        text = benchmark(a.storage or f"sqlite:///{OUT / 'benchmark.db'}", a.trials, a.seeds,
                         a.workers, start_design(a.start, base), base, OUT, config=a.config,
                         samplers=tuple(a.samplers), near_start=not a.whole_bounds)
        print(text + f"\n{a.trials} trials a study in {time.time() - t0:.0f} s")
        return 0
    if a.command == "sweep":
        text = sweep(a.storage or f"sqlite:///{OUT / 'sweep.db'}", a.scales, a.workers, base, OUT)
        (OUT / "sweep.md").write_text(text)
        print(text)
        return 0
    storage = a.storage or f"sqlite:///{OUT / 'study.db'}"
    if a.command == "propose":
        found = load_study(storage, a.name or f"dccii-tpe-seed{a.seed}")
        committed = find_committed(found.get_trials(deepcopy=False), base)
        if committed is None and storage.startswith("sqlite:///"):
            try:
                committed = find_committed(
                    load_study(storage, "dccii-committed").get_trials(deepcopy=False), base)
            except KeyError:
                committed = None
        a.out.mkdir(parents=True, exist_ok=True)
        path = write_proposal(found, base, rows, points, storage, a.seed, a.out, committed,
                              plot=a.plot, command="python -m tubas.study propose",
                              misses=kept_misses(found, base, rows, points, a.config, a.out,
                                                 a.workers))
        print(f"wrote {path or 'no proposal'}, {a.out / 'proposal.md'} and {a.plot}")
        return 0 if path else 1
    name = a.name or f"dccii-{a.sampler}-seed{a.seed}"
    start = start_design(a.start, base)
    starts = [start, base] if a.with_committed else [start]
    study, rows, points = run_study(storage, name, a.sampler, a.seed, a.trials, a.workers, starts,
                                    base, OUT, config=a.config, near_start=not a.whole_bounds,
                                    worker=a.worker)
    print(f"{a.trials} trials in {time.time() - t0:.0f} s")
    committed = find_committed(study.get_trials(deepcopy=False), base) \
        or committed_trial(storage, base, a.workers, OUT, a.config)
    path = write_proposal(study, base, rows, points, storage, a.seed, OUT, committed,
                          plot=OUT / "front.png",
                          misses=kept_misses(study, base, rows, points, a.config, OUT, a.workers))
    print((OUT / "proposal.md").read_text())
    if path is None:
        print("size: no trial meets every binding row with its margins; nothing to propose",
              file=sys.stderr)
        return 1
    print(f"wrote {path} and {OUT / 'proposal.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
