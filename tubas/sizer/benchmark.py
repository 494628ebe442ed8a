from __future__ import annotations

import math
import statistics
from pathlib import Path

from tubas.ngspice import CONFIG
from tubas.sizer.block import apply, block_of, group, parameters, params_of
from tubas.sizer.front import feasible
from tubas.sizer.proposal import tradeoff_table
from tubas.sizer.search import SAMPLERS, open_study, run_study

# ---- BENCHMARK ---------------------------------------------------------------------------------

def first_feasible_runs(trials: list) -> int | None:
    """ngspice runs up to and including the first trial that meets every row, in trial order."""
    runs = 0
    for t in sorted(trials, key=lambda t: t.number):
        runs += t.user_attrs.get("runs", 0)
        if feasible(t):
            return runs
    return None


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


# ---- AREA SWEEP --------------------------------------------------------------------------------

def scaled_groups(base: dict, scale: float) -> dict:
    """The design with the gate area of each matched group that [study.block] areas names times
    scale at the same W/L: fingers and length each times the square root, on the parameters'
    step."""
    params = parameters(base)
    values = params_of(base, params)
    root = math.sqrt(scale)
    for name in block_of(base).areas:
        found = group(params, name)
        m, length = found.get("m"), found.get("l")
        if m is None or length is None or m.grid or length.grid:
            raise ValueError(f"matched group {name} has no stepped length and finger count")
        values[m.name] = max(m.low, m.step * round(values[m.name] * root / m.step))
        values[length.name] = round(values[length.name] * root / length.step) * length.step
    return apply(base, values, params)


def sweep(storage: str, scales: list[float], workers: int, base: dict, out: Path,
          log=print, config: Path = CONFIG) -> str:
    """Every row and the spread at each scale of the matched groups' area (design review DR16's
    estimate for the conveyor's mirrors)."""
    block = block_of(base)
    designs = [scaled_groups(base, k) for k in scales]
    study, rows, _ = run_study(storage, f"{block.cell}-area-sweep", "random", 0, len(designs),
                               workers, designs, base, out, log=log, config=config,
                               screening=False, near_start=False)
    trials = sorted(study.get_trials(deepcopy=False), key=lambda t: t.number)
    head = tradeoff_table(trials, block, rows, count=len(trials)).splitlines()
    ordered = [head[0], head[1]]
    for t in trials:  # in scale order, not by objective
        ordered += [line for line in head[2:] if line.startswith(f"| {t.number} |")]
    return "\n".join(ordered) + "\n"
