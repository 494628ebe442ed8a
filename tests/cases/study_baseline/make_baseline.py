#!/usr/bin/env python3
# Writes trials.json beside this file: the first trials of a short study of the committed conveyor
# at their printed digits, which tests/test_study.py holds across changes of the sizer's code.
# Generated once on the study code of tubas/study.py before its split; run it again only to move
# the baseline on purpose, and say so in the commit.
import json
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from tubas.sizer import search  # noqa: E402
from tubas.netlist import load_design  # noqa: E402

CONFIG = HERE / "config.toml"
# The sizes of the committed design when the baseline was written, so that a later change of
# design/dccii.toml's [dev] does not move the figures; everything else comes from the design file.
SIZES = HERE / "design.toml"
SAMPLER, SEED, TRIALS, WORKERS = "tpe", 7, 6, 4


def base_design() -> dict:
    base = load_design(ROOT / "design" / "dccii.toml")
    base["dev"] = load_design(SIZES)["dev"]
    return base


def printed(value: float) -> str:
    return f"{value:.4g}"


def figures(trial) -> dict:
    """A trial's parameters, objectives, constraints, values and spread at their printed digits."""
    attrs = trial.user_attrs
    return {"number": trial.number,
            "params": {k: f"{v:g}" for k, v in sorted(trial.params.items())},
            "objectives": [printed(v) for v in trial.values],
            "constraints": {k: printed(v) for k, v in sorted(trial.constraints.items())},
            "values": {k: printed(v) for k, v in sorted(attrs.get("values", {}).items())},
            "spread": {k: [printed(v) for v in pair]
                       for k, pair in sorted(attrs.get("spread", {}).items())},
            "failed": attrs.get("failed", "")}


def run(folder: Path) -> list[dict]:
    """The short study: the committed design as trial 0, then draws around it, every trial whole."""
    base = base_design()
    found, _, _ = search.run_study(f"sqlite:///{folder / 'baseline.db'}", "baseline", SAMPLER, SEED,
                                  TRIALS, WORKERS, [base], base, folder, log=lambda *a, **k: None,
                                  config=CONFIG, screening=False, near_start=True)
    return [figures(t) for t in sorted(found.get_trials(deepcopy=False), key=lambda t: t.number)]


def main() -> None:
    with tempfile.TemporaryDirectory(prefix="tubas-baseline-") as scratch:
        trials = run(Path(scratch))
    path = HERE / "trials.json"
    path.write_text(json.dumps({"written_by": "tests/cases/study_baseline/make_baseline.py",
                                "sampler": SAMPLER, "seed": SEED, "trials": trials},
                               indent=1) + "\n")
    print(f"wrote {path}: {len(trials)} trials")


if __name__ == "__main__":
    main()
