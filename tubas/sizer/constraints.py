from __future__ import annotations

import math
import statistics

from tubas.sizer.configuration import Point, Row, row_points

# A trial that fails to run scores at least this, and ten times the worst violation seen.
FAILED_VIOLATION = 1e3
# Cap each violation at a hundred times its limit, so that a whole trial's summed violation has a
# bound that a screened-out trial can be scored past (design review DR20).
VIOLATION_CAP = 100.0


# ---- VIOLATIONS --------------------------------------------------------------------------------

def guarded(row: Row, value: float, guard: dict) -> tuple[float, float]:
    """The schematic value moved by the extraction guard band: (toward the min, toward the max).

    A row's guard is a ratio pair (extracted over schematic, least and greatest over the points of
    the last extraction) or an offset (the greatest extracted minus schematic). A band only ever
    tightens: a ratio under 1 never lifts the max side and one over 1 never lowers the min side,
    so the margins hold on the schematic value itself as well (design review DR24). A row over
    mismatch samples takes the band of the row it names (Row.band)."""
    g = guard.get(row.band or row.name)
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


# ---- SCREENED TRIALS ---------------------------------------------------------------------------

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


# ---- GUARD BANDS -------------------------------------------------------------------------------

def guard_bands(schematic: dict[tuple[str, str], float], extracted: dict[tuple[str, str], float],
                labels: list[str], kinds: dict[str, str]) -> dict[str, dict[str, float]]:
    """Extracted against schematic at every point, for each row of kinds (block.guard_kinds): the
    least and greatest ratio, or for an offset row, whose values sit near zero, the greatest
    difference. A point missing on either side raises."""
    out: dict[str, dict[str, float]] = {}
    for name, kind in kinds.items():
        pairs = []
        for label in labels:
            if (name, label) not in schematic or (name, label) not in extracted:
                raise KeyError(f"row {name} has no schematic and extracted pair at {label}")
            pairs.append((schematic[(name, label)], extracted[(name, label)]))
        if kind == "offset":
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


def sample_statistic(row: Row, samples: list[float]) -> float:
    """A row over mismatch samples as signoff's 3sigma takes it, on the side the row limits:
    mean + 3 sigma against a max, mean - 3 sigma against a min."""
    if row.statistic != "3sigma":
        raise ValueError(f"row {row.name} is no 3sigma row over samples")
    if (row.min is None) == (row.max is None):
        raise ValueError(f"row {row.name}: a row over samples holds a min or a max")
    low, high = spread(samples)
    return high if row.max is not None else low


def spread_miss(low: float, high: float, window: tuple[float | None, float | None]) -> float:
    """How far the spread reaches past the window, as a share of the window (negative inside); a
    window open on one side takes the share of its one limit, as a row's miss does."""
    lower, upper = window
    if lower is None and upper is None:
        raise ValueError("a spread's window needs a min or a max")
    misses = ([] if lower is None else [lower - low]) + ([] if upper is None else [high - upper])
    scale = upper - lower if lower is not None and upper is not None \
        else abs(lower if lower is not None else upper)
    return max(misses) / scale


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
