from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from tubas.sizer.configuration import Point

# ---- MISMATCH OBJECTIVE ------------------------------------------------------------------------

# The study's own seeds; signoff's samples use seeds 1 to 40 and stay a check on the result.
SEEDS = tuple(range(1001, 1017))
ALPHA_WINDOW = (0.97, 1.02)
ALPHA_FIGURES = ("alpha_p", "alpha_n")


# ---- PARAMETERS --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Param:
    name: str
    devices: tuple[str, ...]
    field: str  # w, l or m
    low: float
    high: float
    step: float
    grid: tuple[int, ...] | None = None  # the values allowed, where no single step gives them

    def value(self, raw: float) -> float:
        """The device value of what the sampler drew: a grid parameter draws an index."""
        return self.grid[int(raw)] if self.grid else raw

    def raw(self, value: float) -> float:
        """What the sampler holds for a device value, put on the grid or step and clipped."""
        if self.grid:
            near = lambda v: min(range(len(self.grid)),  # noqa: E731
                                 key=lambda i: (abs(self.grid[i] - v), i))
            return min(max(near(value), near(self.low)), near(self.high))
        value = self.low + round((value - self.low) / self.step) * self.step
        value = min(max(value, self.low), self.high)
        return int(value) if self.field == "m" else round(value, 4)


# Matched devices share one parameter. The bounds hold the gm/ID start (build/size/start.toml) and
# the committed design; branch currents move through the finger counts of sources and sinks.
# The layout generator draws a matched pair in common centroid from one finger or an even count
# (design review DR25), so the four matched groups' counts are drawn on that grid only.
CASCODE_GRID = (1, 2, 4, 6, 8)
PARAMS = (
    Param("n_mirror_w", ("M19", "M20", "M12", "M24"), "w", 2.0, 8.0, 0.5),
    Param("n_mirror_l", ("M19", "M20", "M12", "M24"), "l", 0.5, 10.0, 0.25),
    Param("n_mirror_m", ("M19", "M20", "M12", "M24"), "m", 2, 24, 2),
    Param("p_mirror_w", ("M21", "M18"), "w", 2.0, 8.0, 0.5),
    Param("p_mirror_l", ("M21", "M18"), "l", 0.5, 8.0, 0.25),
    Param("p_mirror_m", ("M21", "M18"), "m", 2, 32, 2),
    Param("n_cascode_m", ("M31", "M32", "M33", "M26"), "m", 1, 8, 1, CASCODE_GRID),
    Param("p_cascode_m", ("M28", "M27"), "m", 1, 8, 1, CASCODE_GRID),
    Param("follower_m", ("M4", "M15"), "m", 16, 48, 2),
    Param("source_m", ("M10", "M13"), "m", 10, 28, 1),
    Param("sink_m", ("M7", "M16"), "m", 2, 6, 1),
    Param("lead_m", ("M38", "M39"), "m", 1, 6, 1),
    Param("lead_l", ("R38", "R39"), "l", 1.0, 4.0, 0.25),
)


# The study searches around its start (architecture, section 4): each parameter from half to
# twice the start's value, a grid parameter two places either side, inside the bounds above.
# Over the whole bounds no trial of 90 from the start met the screening rows (docs/sizing.md).
AROUND = 2.0


def around(start: dict, params: tuple[Param, ...] = PARAMS, factor: float = AROUND
           ) -> tuple[Param, ...]:
    """The parameters with their bounds narrowed about the start's values, on the same grid."""
    out = []
    for p in params:
        v = start["dev"][p.devices[0]][p.field]
        if p.grid:
            i = p.raw(v)
            out.append(replace(p, low=p.grid[max(i - 2, 0)], high=p.grid[min(i + 2, len(p.grid) - 1)]))
            continue
        low = p.low + math.ceil((v / factor - p.low) / p.step - 1e-9) * p.step
        high = p.low + math.floor((v * factor - p.low) / p.step + 1e-9) * p.step
        low, high = max(p.low, min(low, p.high)), min(p.high, max(high, p.low))
        if p.field == "m":
            low, high = int(round(low)), int(round(high))
        out.append(replace(p, low=low, high=high))
    return tuple(out)


def suggest(trial, params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """One draw of every parameter, as the sampler holds it (an index for a grid parameter)."""
    out = {}
    for p in params:
        if p.grid:
            out[p.name] = trial.suggest_int(p.name, p.raw(p.low), p.raw(p.high))
        elif p.field == "m":
            out[p.name] = trial.suggest_int(p.name, int(p.low), int(p.high), step=int(p.step))
        else:
            out[p.name] = trial.suggest_float(p.name, p.low, p.high, step=p.step)
    return out


def params_of(design: dict, params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """A design's parameters as the sampler holds them, each from its first device."""
    return {p.name: p.raw(design["dev"][p.devices[0]][p.field]) for p in params}


def device_values(raw: dict[str, float], params: tuple[Param, ...] = PARAMS) -> dict[str, float]:
    """The sampler's values turned into device values."""
    return {p.name: p.value(raw[p.name]) for p in params}


def apply(base: dict, raw: dict[str, float], params: tuple[Param, ...] = PARAMS) -> dict:
    """A copy of the design with every parameter's devices set to the sampler's value."""
    design = {k: v for k, v in base.items() if k != "dev"}
    design["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for p in params:
        for dev in p.devices:
            design["dev"][dev][p.field] = p.value(raw[p.name])
    return design


# ---- SETTINGS OF THE DESIGN FILE ---------------------------------------------------------------

def design_settings(design: dict) -> tuple[dict, dict]:
    """The extraction guard bands and required margins that the design file carries."""
    study = design.get("study", {})
    return study.get("guard", {}), study.get("required", {})


def screen_points(design: dict, points: list[Point]) -> list[Point]:
    """The points where rows were worst, as [study] screen of the design file names them."""
    labels = design.get("study", {}).get("screen")
    if not isinstance(labels, list) or not labels:
        raise ValueError("the design file names no [study] screen points")
    by_label = {p.label: p for p in points}
    unknown = [label for label in labels if label not in by_label]
    if unknown:
        raise ValueError(f"screen point {unknown[0]!r} is not a point of the configuration")
    return [by_label[label] for label in labels]


def screened_first(points: list[Point], screen: list[Point]) -> tuple[list[Point], list[Point]]:
    """The screen points that are points of the run, and the others in their order."""
    first = [p for p in screen if p in points]
    return first, [p for p in points if p not in first]


def start_design(path: Path, base: dict) -> dict:
    """The gm/ID start's sizes over the committed design (the start leaves some devices out)."""
    if not path.is_file():
        raise FileNotFoundError(f"start {path} not found: run `tubas size --start` first")
    with path.open("rb") as f:
        start = tomllib.load(f)
    merged = {k: v for k, v in base.items() if k != "dev"}
    merged["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for name, dev in start.get("dev", {}).items():
        merged["dev"].setdefault(name, {}).update(dev)
    return merged
