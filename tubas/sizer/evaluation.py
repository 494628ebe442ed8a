from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from tubas.header import Corner
from tubas.netlist import includes
from tubas.ngspice import bench_body, parse_figures, run_ngspice, write_deck
from tubas.sizer.block import Samples
from tubas.sizer.configuration import Point, Row, row_points


class TrialFailed(RuntimeError):
    def __init__(self, message: str, runs: int = 0):
        super().__init__(message)
        self.runs = runs


class Figures(NamedTuple):
    values: dict[tuple[str, str], float]  # (row, point label) -> value
    spread: dict[str, list[float]]  # figure -> its value in each of the spread's samples
    runs: int


def job(netlist: Path, folder: Path, bench: str, names: list[str], corner: Corner, vdd: float,
        seed: int | None = None) -> dict[str, float]:
    deck = write_deck(folder, f"study {bench} {corner.name} vdd={vdd:g}", corner, vdd,
                      includes(netlist) + bench_body(bench), seed=seed)
    return parse_figures(run_ngspice(deck), names)


def evaluate(netlist: Path, rows: list[Row], points: list[Point], folder: Path, workers: int,
             spread: Samples | None = None) -> Figures:
    """Every row at the given points and, with spread, its figures over its mismatch samples.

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
    for seed in spread.seeds if spread else ():
        jobs.append((("sample", seed), spread.bench, list(spread.figures), spread.point.corner,
                     spread.point.vdd, seed, folder / f"sample_{seed}"))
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
    for one, figs in results:
        (kind, where), bench = one[0], one[1]
        if kind == "sample":
            for f in spread.figures:
                samples[f].append(figs[f])
            continue
        for r in rows:
            if r.bench == bench and r.figure in figs:
                values[(r.name, where)] = figs[r.figure]
    return Figures(values, samples, len(jobs))
