from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from tubas.ngspice import CONFIG, ROOT
from tubas.sizer.configuration import Point, Row, corners, read_rows, read_sampled_rows

FIELDS = ("w", "l", "m")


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



def study_table(design: dict) -> dict:
    study = design.get("study")
    if not isinstance(study, dict):
        raise ValueError("the design file holds no [study] table")
    return study


def table(design: dict, name: str) -> dict:
    entry = study_table(design).get(name)
    if not isinstance(entry, dict) or not entry:
        raise ValueError(f"the design file holds no [study.{name}] table")
    return entry


def number(entry: dict, key: str, where: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {key} is missing or not a number")
    return value


def names(entry: dict, key: str, where: str) -> tuple[str, ...]:
    value = entry.get(key)
    if not isinstance(value, list) or not all(isinstance(v, str) and v for v in value):
        raise ValueError(f"{where}: {key} is not a list of names")
    return tuple(value)


def parameters(design: dict) -> tuple[Param, ...]:
    """The block's parameters from [study.params] of its design file, each checked against its
    devices: a device the design lacks, a field other than w, l or m, bounds out of order, a
    step that is not positive or a grid outside the bounds is refused."""
    out = []
    for name, entry in table(design, "params").items():
        where = f"parameter {name}"
        if not isinstance(entry, dict):
            raise ValueError(f"{where} is not a table")
        devices = names(entry, "devices", where)
        missing = [d for d in devices if d not in design.get("dev", {})]
        if missing:
            raise ValueError(f"{where}: no device {missing[0]} in the design")
        field = entry.get("field")
        if field not in FIELDS:
            raise ValueError(f"{where}: field {field!r} is not one of {', '.join(FIELDS)}")
        low, high, step = (number(entry, k, where) for k in ("low", "high", "step"))
        if not low < high or not step > 0:
            raise ValueError(f"{where}: bounds {low:g} to {high:g} with step {step:g}")
        grid = entry.get("grid")
        if grid is not None:
            if not isinstance(grid, list) or not grid or any(
                    isinstance(g, bool) or not isinstance(g, int) for g in grid):
                raise ValueError(f"{where}: grid is not a list of whole numbers")
            if grid != sorted(set(grid)) or grid[0] < low or grid[-1] > high:
                raise ValueError(f"{where}: grid {grid} is not ascending inside its bounds")
            grid = tuple(grid)
        out.append(Param(name, devices, field, low, high, step, grid))
    return tuple(out)


def group(params: tuple[Param, ...], name: str) -> dict[str, Param]:
    """A matched group's parameters by field, from the parameters named GROUP_w, _l and _m."""
    found = {p.field: p for p in params if p.name in (f"{name}_{f}" for f in FIELDS)}
    if not found:
        raise ValueError(f"no parameter of the matched group {name}")
    return found


# The study searches around its start (architecture, section 4): each parameter from half to
# twice the start's value, a grid parameter two places either side, inside the bounds above.
# Over the whole bounds no trial of 90 from the start met the screening rows (docs/sizing.md).
AROUND = 2.0


def around(start: dict, params: tuple[Param, ...] | None = None, factor: float = AROUND
           ) -> tuple[Param, ...]:
    """The parameters (the start's design file's, unless given) with their bounds narrowed about
    the start's values, on the same grid."""
    out = []
    for p in parameters(start) if params is None else params:
        v = start["dev"][p.devices[0]][p.field]
        if p.grid:
            i = p.raw(v)
            out.append(replace(p, low=p.grid[max(i - 2, 0)],
                               high=p.grid[min(i + 2, len(p.grid) - 1)]))
            continue
        low = p.low + math.ceil((v / factor - p.low) / p.step - 1e-9) * p.step
        high = p.low + math.floor((v * factor - p.low) / p.step + 1e-9) * p.step
        low, high = max(p.low, min(low, p.high)), min(p.high, max(high, p.low))
        if p.field == "m":
            low, high = int(round(low)), int(round(high))
        out.append(replace(p, low=low, high=high))
    return tuple(out)


def suggest(trial, params: tuple[Param, ...]) -> dict[str, float]:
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


def params_of(design: dict, params: tuple[Param, ...] | None = None) -> dict[str, float]:
    """A design's parameters (its own design file's, unless given) as the sampler holds them,
    each from its first device."""
    return {p.name: p.raw(design["dev"][p.devices[0]][p.field])
            for p in (parameters(design) if params is None else params)}


def device_values(raw: dict[str, float], params: tuple[Param, ...]) -> dict[str, float]:
    """The sampler's values turned into device values."""
    return {p.name: p.value(raw[p.name]) for p in params}


def apply(base: dict, raw: dict[str, float], params: tuple[Param, ...] | None = None) -> dict:
    """A copy of the design with every parameter's devices (of the design file's parameters,
    unless given) set to the sampler's value."""
    design = {k: v for k, v in base.items() if k != "dev"}
    design["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for p in parameters(base) if params is None else params:
        for dev in p.devices:
            design["dev"][dev][p.field] = p.value(raw[p.name])
    return design


# ---- SETTINGS OF THE DESIGN FILE ---------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    """The first objective: how far the worse of the figures' mean -/+ 3 sigma over the study's
    own seeds, at one corner point, reaches past the window (a min or a max alone leaves the
    other side open)."""
    bench: str
    figures: tuple[str, ...]
    window: tuple[float | None, float | None]
    corner: str
    vdd: float
    seeds: tuple[int, ...]


@dataclass(frozen=True)
class Block:
    cell: str
    name: str  # the block in words, for the first line of a design file
    greatest: str  # the row whose greatest value over the points is the second objective
    areas: tuple[str, ...]  # matched groups whose one device's gate area the tables show
    shown: tuple[str, ...]  # parameters the front's table shows
    worst: tuple[str, ...]  # rows whose worst value over the points the trade-off table shows
    spread: Spread


def block_of(design: dict) -> Block:
    """The block's settings from [study.block] and [study.spread] of its design file; a missing
    or garbled entry is refused."""
    entry, where = table(design, "block"), "[study.block]"
    cell, name, greatest = (entry.get(k) for k in ("cell", "name", "greatest"))
    for key, value in (("cell", cell), ("name", name), ("greatest", greatest)):
        if not isinstance(value, str) or not value:
            raise ValueError(f"{where}: {key} is missing")
    lists = {k: names(entry, k, where) if k in entry else () for k in ("areas", "shown", "worst")}
    spread, where = table(design, "spread"), "[study.spread]"
    bench, corner = spread.get("bench"), spread.get("corner")
    if not isinstance(bench, str) or not bench or not isinstance(corner, str) or not corner:
        raise ValueError(f"{where}: bench or corner is missing")
    if "window" in spread and ("min" in spread or "max" in spread):
        raise ValueError(f"{where}: a window and a min or max; name one of them")
    if "window" in spread:
        window = spread["window"]
        if not isinstance(window, list) or len(window) != 2 or any(
                isinstance(w, bool) or not isinstance(w, (int, float)) for w in window) \
                or not window[0] < window[1]:
            raise ValueError(f"{where}: window {window!r} is not a least and a greatest value")
        window = (float(window[0]), float(window[1]))
    elif "min" in spread or "max" in spread:
        if "min" in spread and "max" in spread:
            raise ValueError(f"{where}: a min and a max make a window; name it window")
        side = "min" if "min" in spread else "max"
        limit = float(number(spread, side, where))
        window = (limit, None) if side == "min" else (None, limit)
    else:
        raise ValueError(f"{where}: no window, min or max")
    seeds = spread.get("seeds")
    if not isinstance(seeds, list) or len(set(seeds)) != len(seeds) or len(seeds) < 2 or any(
            isinstance(x, bool) or not isinstance(x, int) for x in seeds):
        raise ValueError(f"{where}: seeds {seeds!r} are not two or more distinct whole numbers")
    return Block(cell, name, greatest, lists["areas"], lists["shown"], lists["worst"],
                 Spread(bench, names(spread, "figures", where), window, corner,
                        float(number(spread, "vdd", where)), tuple(seeds)))


@dataclass(frozen=True)
class Samples:
    """Runs of one bench over fixed mismatch seeds at one point of the configuration."""
    bench: str
    figures: tuple[str, ...]
    point: Point
    seeds: tuple[int, ...]


def spread_samples(block: Block, config: Path = CONFIG) -> Samples:
    """The spread's runs, at its corner as the configuration states it and its own supply."""
    found = {c.name: (c, own) for c, own in corners(config)}
    if block.spread.corner not in found:
        raise ValueError(f"{config}: no corner {block.spread.corner} for the spread's samples")
    corner, own = found[block.spread.corner]
    return Samples(block.spread.bench, block.spread.figures, Point(corner, block.spread.vdd, own),
                   block.spread.seeds)


def block_rows(design: dict, config: Path = CONFIG, sampled: bool = True) -> list[Row]:
    """The rows the block's study holds: those [study] rows names, else every binding row of the
    block's cell in the configuration and its include; then, with sampled, the rows over
    mismatch samples that [study.mismatch] names."""
    wanted = study_table(design).get("rows")
    if wanted is not None and (not isinstance(wanted, list) or not wanted):
        raise ValueError("[study] rows is not a list of row names")
    cell = block_of(design).cell
    rows = read_rows(config, wanted, cell=cell)
    return rows + mismatch_rows(design, config) if sampled else rows


def mismatch_rows(design: dict, config: Path = CONFIG) -> list[Row]:
    """The rows over mismatch samples that [study.mismatch] names, as the configuration states
    them (limit, statistic, corners), each with the guard band of the row its entry names. The
    study runs them over the spread's seeds."""
    named = study_table(design).get("mismatch")
    if named is None:
        return []
    if not isinstance(named, dict) or not named:
        raise ValueError("[study.mismatch] is not a table of rows")
    guard = design_settings(design)[0]
    out = []
    for row in read_sampled_rows(config, list(named), cell=block_of(design).cell):
        entry = named[row.name]
        if not isinstance(entry, dict):
            raise ValueError(f"[study.mismatch] {row.name} is not a table")
        band = entry.get("guard")
        if band is not None and (not isinstance(band, str) or band not in guard):
            raise ValueError(f"[study.mismatch] {row.name}: no band {band!r} in [study.guard]")
        out.append(replace(row, band=band))
    return out


def design_path(cell: str) -> Path:
    return ROOT / "design" / f"{cell}.toml"


def guard_kinds(guard: dict) -> dict[str, str]:
    """Each banded row's kind, ratio or offset, as the design file's bands hold it."""
    kinds = {}
    for name, entry in guard.items():
        if isinstance(entry, dict) and "offset" in entry:
            kinds[name] = "offset"
        elif isinstance(entry, dict) and {"low", "high"} <= set(entry):
            kinds[name] = "ratio"
        else:
            raise ValueError(f"[study.guard] {name} is neither a ratio pair nor an offset")
    if not kinds:
        raise ValueError("the design file holds no [study.guard] bands")
    return kinds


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
    """The gm/ID start's sizes over the committed design (the start leaves some devices out); a
    start that sizes a device the design lacks is another block's and is refused."""
    if not path.is_file():
        raise FileNotFoundError(f"start {path} not found: run `tubas size --start` first")
    with path.open("rb") as f:
        start = tomllib.load(f)
    foreign = [name for name in start.get("dev", {}) if name not in base["dev"]]
    if foreign:
        raise ValueError(f"start {path} sizes {foreign[0]}, a device the design lacks: the start "
                         f"of another block")
    merged = {k: v for k, v in base.items() if k != "dev"}
    merged["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for name, dev in start.get("dev", {}).items():
        merged["dev"].setdefault(name, {}).update(dev)
    return merged
