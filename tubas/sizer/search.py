from __future__ import annotations

import math
import shutil
from pathlib import Path

from tubas.netlist import write_cell
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer import evaluation
from tubas.sizer.block import (Param, apply, around, block_of, block_rows, design_settings,
                               parameters, params_of, screen_points, screened_first,
                               spread_samples, suggest)
from tubas.sizer.configuration import Point, Row, read_points, row_points
from tubas.sizer.constraints import (benchmark_score, binding, constraint_keys, constraints,
                                     failed_violation, screened_constraints, spread, spread_miss)
from tubas.sizer.front import OBJECTIVE_COUNT, find_committed, progress, violations_of

OUT = ROOT / "build" / "size"
# A trial that did not run whole scores this on both objectives; it is infeasible all the same.
FAILED_OBJECTIVE = 1e3
SCORES = ("front", "benchmark")
SAMPLERS = ("tpe", "random", "cmaes")


# ---- THE TRIAL ---------------------------------------------------------------------------------

def make_objective(base: dict, rows: list[Row], points: list[Point], out: Path, workers: int,
                   keep_runs: bool = False, screen: list[Point] | None = None,
                   score: str = "front", params: tuple[Param, ...] | None = None,
                   config: Path = CONFIG):
    """The trial function of the block that base's design file describes. score "front" returns
    the two objectives (block.Block) and sets every violation as an Optuna constraint; score
    "benchmark" returns benchmark_score and sets none."""
    if score not in SCORES:
        raise ValueError(f"unknown score {score}")
    block = block_of(base)
    params = parameters(base) if params is None else params
    guard, required = design_settings(base)
    keys = constraint_keys(rows, points)
    screen, rest = screened_first(points, screen or [])
    samples_run = spread_samples(block, config) if score == "front" else None
    # rows over mismatch samples run over the spread's seeds, and only in a trial that runs whole
    plain = [r for r in rows if r.statistic is None]
    sampled = [(r, p) for r in rows if r.statistic is not None for p in row_points(r, points)]
    greatest = next((r for r in rows if r.name == block.greatest), None)
    if greatest is None:
        raise ValueError(f"the second objective's row {block.greatest} is not a row of the study")
    if score == "benchmark" and greatest.max is None:
        raise ValueError(f"the benchmark score needs the row {greatest.name} with its max")

    def objective(trial) -> float | list[float]:
        design = apply(base, suggest(trial, params), params)
        earlier = repeat_of(trial)
        if earlier is not None:
            return repeat(trial, earlier)
        folder = out / "trials" / f"{trial.study.study_name}" / f"{trial.number:04d}"
        netlist = write_cell(folder, block.cell, design)
        runs, screened = 0, False
        value: float | list[float] = [FAILED_OBJECTIVE] * OBJECTIVE_COUNT
        measured: dict[tuple[str, str], float] = {}
        values: dict[tuple[str, str], float] = {}
        try:
            if screen and rest:
                first = evaluation.evaluate(netlist, plain, screen, folder, workers)
                runs += first.runs
                values.update(first.values)
                measured = dict(zip(constraint_keys(plain, screen),
                                    constraints(plain, screen, first.values, guard, required)))
                screened = max(measured.values()) > 0
            if screened:
                cons = screened_constraints(keys, measured)
            else:
                more = evaluation.evaluate(netlist, plain, rest, folder, workers, samples_run,
                                           sampled, block.spread.seeds)
                runs += more.runs
                values.update(more.values)
                cons = constraints(rows, points, values, guard, required)
                if samples_run:
                    spreads = {f: spread(s) for f, s in more.spread.items()}
                    trial.set_user_attr("spread", spreads)
                    value = [max(spread_miss(*spreads[f], block.spread.window)
                                 for f in block.spread.figures),
                             max(v for (n, _), v in values.items() if n == greatest.name)]
            trial.set_user_attr("values", {f"{n}|{w}": v for (n, w), v in values.items()})
        except (evaluation.TrialFailed, KeyError, ValueError) as e:
            seen = [c for t in trial.study.get_trials(deepcopy=False) for c in violations_of(t)]
            cons = [failed_violation(seen)] * len(keys)
            runs += getattr(e, "runs", 0)
            screened = False
            trial.set_user_attr("failed", str(e))
        if score == "benchmark":
            trial.set_user_attr("violations", cons)
            supply = max((v for (n, _), v in values.items() if n == greatest.name),
                         default=math.inf) if "failed" not in trial.user_attrs else math.inf
            value = benchmark_score(cons, supply, greatest.max)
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


# ---- SAMPLERS AND STORAGE ----------------------------------------------------------------------

def sampler_of(kind: str, seed: int, start: dict | None = None,
               params: tuple[Param, ...] | None = None):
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
               params: tuple[Param, ...] | None = None, score: str = "front"):
    """A study of the storage, created on first use; the front takes two objectives, the
    benchmark one."""
    import optuna
    import sqlalchemy.exc
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    count = OBJECTIVE_COUNT if score == "front" else 1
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


def enqueue_starts(study, starts: list[dict], params: tuple[Param, ...] | None = None) -> None:
    """The start designs as the first trials, once: a second worker finds them there."""
    if study.get_trials(deepcopy=False):
        return
    for design in starts:
        study.enqueue_trial(params_of(design, params))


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


# ---- RUNNING A STUDY ---------------------------------------------------------------------------

def run_study(storage: str, name: str, sampler: str, seed: int, trials: int, workers: int,
              starts: list[dict], base: dict, out: Path, log=print, config: Path = CONFIG,
              score: str = "front", screening: bool = True, near_start: bool = True,
              worker: str | None = None):
    """Trials of one study of the block that base's design file describes. near_start searches
    around the first start (around()); otherwise, or with no start, over the whole bounds of the
    design file's parameters. A named worker marks each of its trials with its name and, on
    starting, fails the trial it was running when it was last stopped."""
    rows = block_rows(base, config)
    points = read_points(config, rows)
    screen = screen_points(base, points) if screening else []
    params = around(starts[0]) if near_start and starts else parameters(base)
    study = open_study(storage, name, sampler, seed, starts[0] if starts else None, params,
                       score)
    if worker is not None:
        for number in fail_stopped(study, worker):
            log(f"trial {number}: left running when worker {worker} was stopped, marked failed",
                flush=True)
    enqueue_starts(study, starts, params)
    objective = make_objective(base, rows, points, out, workers, screen=screen, score=score,
                               params=params, config=config)
    greatest = block_of(base).greatest

    def named(trial):
        if worker is not None:
            trial.set_user_attr("worker", worker)
        return objective(trial)
    study.optimize(named, n_trials=trials, n_jobs=1,
                   callbacks=[lambda s, t: log(progress(s, t, greatest), flush=True)])
    return study, rows, points


def committed_trial(storage: str, base: dict, workers: int, out: Path, config: Path = CONFIG,
                    log=print):
    """The committed design run whole once in its own study of the storage, for comparison."""
    name = f"{block_of(base).cell}-committed"
    found = open_study(storage, name, "random", 0)
    if find_committed(found.get_trials(deepcopy=False), base) is None:
        found.enqueue_trial(params_of(base))
        found, *_ = run_study(storage, name, "random", 0, 1, workers, [], base, out, log=log,
                              config=config, screening=False)
    trial = find_committed(found.get_trials(deepcopy=False), base)
    if trial is None:
        raise ValueError("the committed design's run did not complete")
    return trial
