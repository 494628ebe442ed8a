from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from tubas.netlist import load_design
from tubas.ngspice import CONFIG, ROOT
from tubas.sizer import configuration
from tubas.sizer.adoption import AdoptionRefused, adopt
from tubas.sizer.benchmark import benchmark, sweep
from tubas.sizer.block import block_rows, design_path, design_settings, guard_kinds, start_design
from tubas.sizer.constraints import guard_bands, merge_guards
from tubas.sizer.front import find_committed
from tubas.sizer.proposal import kept_misses, write_proposal
from tubas.sizer.search import OUT, SAMPLERS, committed_trial, load_study, run_study

# The block the Makefile sizes; any other block writes under build/size/blocks/BLOCK
BLOCK = "dccii"
STUDY_TRIALS = 150  # `make`: within half an hour on 8 cores (docs/sizing.md)
# the start and four CMA-ES generations of 11 over the conveyor's 13 parameters
BENCHMARK_TRIALS = 45


# ---- COMMAND -----------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tubas size")
    sub = ap.add_subparsers(dest="command", required=True)

    def common(p, storage: bool = True):
        p.add_argument("--block", default=BLOCK,
                       help="the cell whose design file, design/BLOCK.toml, holds the study's "
                            "table")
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
    run.add_argument("--from-committed", action="store_true",
                     help="start from the committed design instead of the gm/ID start")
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
    sw = sub.add_parser("sweep", help="the gate area of the matched groups of [study.block] areas "
                                      "scaled at the same W/L")
    sw.add_argument("--scales", type=float, nargs="+", default=[1, 2, 4, 8, 21])
    common(sw)
    gd = sub.add_parser("guards", help="extraction guard bands from signoff's values.csv files")
    gd.add_argument("extracted", type=Path, help="values.csv of a whole signoff run")
    gd.add_argument("schematic", type=Path, nargs="+", help="values.csv of signoff sim --schematic")
    gd.add_argument("--with", dest="merge", type=Path, default=None,
                    help="a design file whose [study.guard] the new bands are merged with")
    common(gd, storage=False)
    pr = sub.add_parser("propose", help="write the proposal and the plot of the front again from "
                                        "a study's storage")
    pr.add_argument("--seed", type=int, default=7)
    pr.add_argument("--name", default=None)
    pr.add_argument("--plot", type=Path, default=ROOT / "docs" / "front.png")
    pr.add_argument("--out", type=Path, default=None, help="folder of proposal.md and .toml")
    common(pr)
    ad = sub.add_parser("adopt", help="sign the proposal off in a scratch clone, then write it as "
                                      "its block's design file with the LEFs and docs/rows.md")
    ad.add_argument("proposal", type=Path, nargs="?", default=OUT / "proposal.toml")
    a = ap.parse_args(argv)
    # Refuse before anything runs: Optuna's CMA-ES takes one objective, and `run` has two (design
    # review DR31); `benchmark` scores each trial once and runs it.
    if a.command == "run" and a.sampler == "cmaes":
        print("size run: CMA-ES cannot sample a two-objective study; use --sampler tpe or random, "
              "or CMA-ES under `benchmark`, which scores one objective", file=sys.stderr)
        return 2
    if a.command == "adopt":
        try:
            written = adopt(a.proposal)
        except AdoptionRefused as e:
            print(f"adopt: refused, the design file left as it was: {e}", file=sys.stderr)
            return 1
        print(f"adopted {a.proposal} as {written.relative_to(ROOT)} after SIGNOFF PASS in the "
              f"scratch clone; the LEFs and docs/rows.md written")
        return 0
    base = load_design(design_path(a.block))
    rows = block_rows(base, a.config)
    points = configuration.read_points(a.config, rows)
    if a.command == "guards":
        from tubas.rowtable import read_values
        kinds = guard_kinds(design_settings(load_design(a.merge) if a.merge else base)[0])
        bands = guard_bands(read_values(a.schematic, "schematic"),
                            read_values([a.extracted], "layout"), [p.label for p in points],
                            kinds)
        if a.merge is not None:
            bands = merge_guards(design_settings(load_design(a.merge))[0], bands)
        print("[study.guard]")
        for name, entry in bands.items():
            print(f"{name} = {{" + ", ".join(f"{k} = {v:g}" for k, v in entry.items()) + "}")
        return 0
    out = OUT if a.block == BLOCK else OUT / "blocks" / a.block
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    if a.command == "benchmark":
        text = benchmark(a.storage or f"sqlite:///{out / 'benchmark.db'}", a.trials, a.seeds,
                         a.workers, start_design(a.start, base), base, out, config=a.config,
                         samplers=tuple(a.samplers), near_start=not a.whole_bounds)
        print(text + f"\n{a.trials} trials a study in {time.time() - t0:.0f} s")
        return 0
    if a.command == "sweep":
        text = sweep(a.storage or f"sqlite:///{out / 'sweep.db'}", a.scales, a.workers, base, out,
                     config=a.config)
        (out / "sweep.md").write_text(text)
        print(text)
        return 0
    storage = a.storage or f"sqlite:///{out / 'study.db'}"
    if a.command == "propose":
        out = a.out or out
        found = load_study(storage, a.name or f"{a.block}-tpe-seed{a.seed}")
        committed = find_committed(found.get_trials(deepcopy=False), base)
        if committed is None and storage.startswith("sqlite:///"):
            try:
                committed = find_committed(
                    load_study(storage, f"{a.block}-committed").get_trials(deepcopy=False), base)
            except KeyError:
                committed = None
        out.mkdir(parents=True, exist_ok=True)
        path = write_proposal(found, base, rows, points, storage, a.seed, out, committed,
                              plot=a.plot, command="python -m tubas.study propose",
                              misses=kept_misses(found, base, rows, points, a.config, out,
                                                 a.workers))
        print(f"wrote {path or 'no proposal'}, {out / 'proposal.md'} and {a.plot}")
        return 0 if path else 1
    name = a.name or f"{a.block}-{a.sampler}-seed{a.seed}"
    start = base if a.from_committed else start_design(a.start, base)
    starts = [start, base] if a.with_committed and not a.from_committed else [start]
    study, rows, points = run_study(storage, name, a.sampler, a.seed, a.trials, a.workers, starts,
                                    base, out, config=a.config, near_start=not a.whole_bounds,
                                    worker=a.worker)
    print(f"{a.trials} trials in {time.time() - t0:.0f} s")
    committed = find_committed(study.get_trials(deepcopy=False), base) \
        or committed_trial(storage, base, a.workers, out, a.config)
    command = "make" if a.block == BLOCK else f"python -m tubas.study run --block {a.block}"
    path = write_proposal(study, base, rows, points, storage, a.seed, out, committed,
                          plot=out / "front.png", command=command,
                          misses=kept_misses(study, base, rows, points, a.config, out, a.workers))
    print((out / "proposal.md").read_text())
    if path is None:
        print("size: no trial meets every binding row with its margins; nothing to propose",
              file=sys.stderr)
        return 1
    print(f"wrote {path} and {out / 'proposal.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
