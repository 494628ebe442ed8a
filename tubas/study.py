from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from tubas.netlist import load_design
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer.adoption import AdoptionRefused, adopt
from tubas.sizer.benchmark import BENCHMARK_TRIALS, benchmark, sweep
from tubas.sizer.block import design_settings, start_design
from tubas.sizer.configuration import read_points, read_rows
from tubas.sizer.constraints import guard_bands, merge_guards
# tubas/zpath.py takes evaluate, read_points and read_rows from here
from tubas.sizer.evaluation import evaluate  # noqa: F401
from tubas.sizer.front import find_committed
from tubas.sizer.proposal import kept_misses, write_proposal
from tubas.sizer.search import (OUT, SAMPLERS, STUDY_TRIALS, committed_trial, load_study,
                                run_study)

DESIGN = ROOT / "design" / "dccii.toml"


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
