from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from tubas.header import Corner
from tubas.netlist import includes
from tubas.ngspice import bench_body, parse_figures, run_ngspice, write_deck
from tubas.sizer.block import Samples
from tubas.sizer.configuration import Point, Row, row_points
from tubas.sizer.constraints import sample_statistic


class TrialFailed(RuntimeError):
    def __init__(self, message: str, runs: int = 0):
        super().__init__(message)
        self.runs = runs


class Figures(NamedTuple):
    values: dict[tuple[str, str], float]  # (row, point label) -> value, or a sampled row's statistic
    spread: dict[str, list[float]]  # figure -> its value in each of the spread's samples
    runs: int


def job(netlist: Path, folder: Path, bench: str, names: list[str], corner: Corner, vdd: float,
        seed: int | None = None) -> dict[str, float]:
    deck = write_deck(folder, f"study {bench} {corner.name} vdd={vdd:g}", corner, vdd,
                      includes(netlist) + bench_body(bench), seed=seed)
    return parse_figures(run_ngspice(deck), names)


def evaluate(netlist: Path, rows: list[Row], points: list[Point], folder: Path, workers: int,
             spread: Samples | None = None, sampled: list[tuple[Row, Point]] = (),
             seeds: tuple[int, ...] = ()) -> Figures:
    """Every row at the given points (rows over samples left out) and, with spread, its figures
    over its mismatch samples; each (row, point) of sampled over the seeds, its statistic among
    the values.

    Every run goes ahead even when one fails; then the trial fails as a whole."""
    if sampled and not seeds:
        raise ValueError("rows over mismatch samples need the study's seeds")
    jobs = []
    for p in points:
        benches: dict[str, list[str]] = {}
        for r in rows:
            if r.statistic is None and p in row_points(r, points):
                benches.setdefault(r.bench, [])
                if r.figure not in benches[r.bench]:
                    benches[r.bench].append(r.figure)
        for bench, names in benches.items():
            jobs.append((("point", p.label, None), bench, names, p.corner, p.vdd, None,
                         folder / f"{p.corner.name}_{p.vdd:g}" / bench))
    for seed in spread.seeds if spread else ():
        jobs.append((("sample", f"seed {seed}", seed), spread.bench, list(spread.figures),
                     spread.point.corner, spread.point.vdd, seed, folder / f"sample_{seed}"))
    # one run a bench, point and seed for every sampled row that reads it
    grouped: dict[tuple[str, str], tuple[Point, list[str]]] = {}
    for r, p in sampled:
        names = grouped.setdefault((r.bench, p.label), (p, []))[1]
        if r.figure not in names:
            names.append(r.figure)
    for (bench, label), (p, names) in grouped.items():
        for seed in seeds:
            jobs.append((("row sample", label, seed), bench, names, p.corner, p.vdd, seed,
                         folder / f"{bench}_{p.corner.name}_{p.vdd:g}_seed{seed}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, netlist, f, b, n, c, v, s) for _, b, n, c, v, s, f in jobs]
        results, errors = [], []
        for one, fut in zip(jobs, futures):
            try:
                results.append((one, fut.result()))
            except (RuntimeError, ValueError, OSError) as e:
                errors.append(f"{one[1]} at {one[0][1]}: {str(e).splitlines()[0]}")
    if errors:
        raise TrialFailed(f"{len(errors)} of {len(jobs)} runs failed; first: {errors[0]}",
                          len(jobs))
    values: dict[tuple[str, str], float] = {}
    samples: dict[str, list[float]] = {f: [] for f in spread.figures} if spread else {}
    drawn: dict[tuple[str, str, str], list[float]] = {}
    for one, figs in results:
        (kind, where, _), bench = one[0], one[1]
        if kind == "sample":
            for f in spread.figures:
                samples[f].append(figs[f])
        elif kind == "row sample":
            for f, v in figs.items():
                drawn.setdefault((bench, where, f), []).append(v)
        else:
            for r in rows:
                if r.statistic is None and r.bench == bench and r.figure in figs:
                    values[(r.name, where)] = figs[r.figure]
    for r, p in sampled:
        values[(r.name, p.label)] = sample_statistic(r, drawn[(r.bench, p.label, r.figure)])
    return Figures(values, samples, len(jobs))
