from __future__ import annotations

import math

from tubas.sizer.block import params_of
from tubas.sizer.configuration import Point, Row
from tubas.sizer.constraints import VIOLATION_CAP, constraint_keys, summed_miss

# The front's two objectives (design review DR21), both minimised: the worse spread of the
# block's figures past their window as a share of it, and the greatest value of one row over the
# points (block.Block).
OBJECTIVE_COUNT = 2


# ---- A TRIAL'S VIOLATIONS ----------------------------------------------------------------------

def violations_of(trial) -> list[float]:
    """A trial's violations: its constraints, or for a benchmark trial the user attribute that
    holds them (the benchmark gives no sampler constraints)."""
    if trial.constraints:
        return list(trial.constraints.values())
    return list(trial.user_attrs.get("violations", []))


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
    if len(values) == OBJECTIVE_COUNT and feasible(trial) and "spread" not in trial.user_attrs:
        raise ValueError(f"trial {trial.number} holds no spread")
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
    """The front's design of narrowest spread, the lesser second objective on a tie (DR28); None
    without a feasible trial."""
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


def find_committed(trials: list, base: dict):
    """The committed design's complete trial among trials, the last one run, else None."""
    wanted = params_of(base)
    same = [t for t in trials if t.values is not None and t.params == wanted]
    return max(same, key=lambda t: t.number) if same else None


# ---- WORDS -------------------------------------------------------------------------------------

def objective_text(trial, greatest: str) -> str:
    """A trial's objectives in words; greatest names the row of the second."""
    values = trial.values
    if len(values) == OBJECTIVE_COUNT:
        return f"spread {values[0]:+.3f}, {greatest} {values[1]:.4g}"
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


def progress(study, trial, greatest: str) -> str:
    trials = [t for t in study.get_trials(deepcopy=False) if violations_of(t)]
    best = best_trial(trials)
    n_ok = sum(feasible(t) for t in trials)
    margin = -max(measured_violations(best))
    if trial.user_attrs.get("screened") or "failed" in trial.user_attrs:
        how = f"worst {trial.user_attrs.get('binding')}"
    else:
        how = f"{objective_text(trial, greatest)}, binding {trial.user_attrs.get('binding')}"
    front = f"front {len(pareto_front(trials))}; " if len(best.values) > 1 else ""
    return (f"trial {trial.number}: {trial_note(trial)}, {how}; feasible {n_ok} of "
            f"{len(trials)}; {front}best trial {best.number}: {objective_text(best, greatest)}, "
            f"margin {100 * margin:+.1f} %")
