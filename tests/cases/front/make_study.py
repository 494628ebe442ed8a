#!/usr/bin/env python3
# Writes study.jsonl beside this file: a six-trial study of two objectives on the rows gain and idd
# at two points, for the tests of the front, the proposal and the plot (tests/test_study.py), and
# design.toml, the design its trial 0 stands for. Generated input; run again after a change to the
# study's records and commit all three.
import math
import sys
import tomllib
from pathlib import Path

import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.storages.journal import JournalFileBackend

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from tubas.header import CORNERS  # noqa: E402
from tubas.sizer import block, constraints, search  # noqa: E402
from tubas.sizer.configuration import Point, Row  # noqa: E402

NAME = "front-case"
ROWS = [Row("gain", "ac", "gain", 40.0, None, None), Row("idd", "supply", "idd", None, 400.0, None)]
POINTS = [Point(CORNERS["tt"], 1.62), Point(CORNERS["ss_cold"], 1.62)]

# TRIALS
# spread past the window, greatest idd, least gain, n_mirror_l, follower_m, state
TRIALS = [
    (0.80, 340.2, 45.0, None, None, "whole"),  # the committed design
    (0.55, 372.0, 43.0, 3.0, 30, "whole"),     # front, narrowest spread
    (0.62, 351.0, 44.0, 2.0, 34, "whole"),     # front
    (0.62, 365.0, 44.5, 2.5, 28, "whole"),     # dominated by trial 2
    (0.30, 330.0, 39.0, 4.0, 40, "whole"),     # misses gain
    (None, None, 30.0, 6.0, 40, "screened"),   # screened out at ss_cold
]


def distributions(base: dict) -> dict:
    out = {}
    for p in block.parameters(base):
        if p.grid:
            out[p.name] = IntDistribution(0, len(p.grid) - 1)
        elif p.field == "m":
            out[p.name] = IntDistribution(int(p.low), int(p.high), step=int(p.step))
        else:
            out[p.name] = FloatDistribution(p.low, p.high, step=p.step)
    return out


def record(base: dict, number: int, miss, idd, gain, mirror_l, followers, state):
    params = block.params_of(base)
    if mirror_l is not None:
        params["n_mirror_l"] = mirror_l
        params["follower_m"] = followers
    guard, required = block.design_settings(base)
    keys = constraints.constraint_keys(ROWS, POINTS)
    if state == "screened":
        values = {("gain", POINTS[1].label): gain, ("idd", POINTS[1].label): 300.0}
        measured = dict(zip(constraints.constraint_keys(ROWS, POINTS[1:]),
                            constraints.constraints(ROWS, POINTS[1:], values, guard, required)))
        cons = constraints.screened_constraints(keys, measured)
        objectives = [search.FAILED_OBJECTIVE] * 2
        attrs = {"screened": True, "runs": 2}
    else:
        values = {}
        for p in POINTS:
            values[("gain", p.label)] = gain + (1.0 if p is POINTS[0] else 0.0)
            values[("idd", p.label)] = idd - (5.0 if p is POINTS[0] else 0.0)
            for other, figure in (("bw_p", 300.0), ("bw_n", 290.0), ("damp_p", 0.1),
                                  ("damp_n", 0.12)):
                values[(other, p.label)] = figure
        cons = constraints.constraints(ROWS, POINTS, values, guard, required)
        # a symmetric spread about 0.995 that reaches miss shares of the window past it
        half = 0.025 + miss * 0.05
        spread = {"alpha_p": [0.995 - half, 0.995 + half],
                  "alpha_n": [0.995 - half + 0.002, 0.995 + half - 0.002]}
        settings = block.block_of(base).spread
        objectives = [constraints.spread_miss(*spread["alpha_p"], settings.window), idd]
        assert math.isclose(objectives[0], miss, abs_tol=1e-9)
        attrs = {"screened": False, "runs": 4 + len(settings.seeds), "spread": spread}
    attrs["values"] = {f"{n}|{w}": v for (n, w), v in values.items()}
    return optuna.trial.create_trial(
        values=objectives, params=params, distributions=distributions(base), user_attrs=attrs,
        system_attrs={f"constraints:{r} at {w}": c for (r, w), c in zip(keys, cons)})


def main() -> None:
    path = HERE / "study.jsonl"
    path.unlink(missing_ok=True)
    design = HERE / "design.toml"
    if not design.is_file():
        design.write_text((ROOT / "design" / "dccii.toml").read_text())
    base = tomllib.loads(design.read_text())
    storage = optuna.storages.JournalStorage(JournalFileBackend(str(path)))
    s = optuna.create_study(study_name=NAME, storage=storage, directions=["minimize"] * 2)
    for n, entry in enumerate(TRIALS):
        s.add_trial(record(base, n, *entry))
    print(f"wrote {path}: {len(s.trials)} trials")


if __name__ == "__main__":
    main()
