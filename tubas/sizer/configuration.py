from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from tubas.header import Corner
from tubas.rowtable import binding_rows


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    min: float | None
    max: float | None
    vdds: tuple[float, ...] | None  # None: the corner's own supply
    # A row over mismatch samples ("3sigma"): its corners, and the row whose guard band it takes
    statistic: str | None = None
    corners: tuple[str, ...] | None = None  # None: every corner
    band: str | None = None  # None: its own name's band

    @property
    def scale(self) -> float:
        """What a miss is divided by: the window of a two-sided row, else the limit itself."""
        if self.min is not None and self.max is not None:
            return self.max - self.min
        return abs(self.min if self.min is not None else self.max)


@dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float
    own_vdd: float | None = None  # the corner's own supply, for a row without `at`

    @property
    def label(self) -> str:
        return f"{self.corner.name} vdd={self.vdd:g}"


def load(config: Path) -> dict:
    if not config.is_file():
        raise FileNotFoundError(f"configuration {config} not found")
    try:
        with config.open("rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"configuration {config} is garbled: {e}") from e


def included(config: Path, data: dict) -> Path | None:
    """The file a configuration includes, named from the project's root as signoff names it."""
    return config.parent.parent / data["include"] if data.get("include") else None


def corner_tables(config: Path) -> list[dict]:
    """The [[corner]] tables of a configuration and its include, the include's first."""
    data = load(config)
    include = included(config, data)
    return (corner_tables(include) if include else []) + data.get("corner", [])


def number(spec: dict, key: str) -> float | None:
    if key not in spec:
        return None
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"row {spec.get('name')}: {key} is not a number")
    return float(value)


def named_specs(config: Path, names: list[str], cell: str) -> dict[str, dict]:
    """Rows of the configuration and its include by name, stretch rows too; a name not found
    raises."""
    data = load(config)
    found: dict[str, dict] = {}
    include = included(config, data)
    if include:
        found.update(named_specs(include, [], cell))
    for spec in data.get("spec", []):
        if spec.get("cell", cell) == cell and "samples" not in spec:
            found[spec.get("name")] = spec
    if not names:
        return found
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{config}: no row {missing[0]} of cell {cell}")
    return {n: found[n] for n in names}


def read_rows(config: Path, names: list[str] | None = None, *, cell: str) -> list[Row]:
    """The binding rows of one cell in a configuration and its include, or the cell's rows named,
    each checked for a figure and a limit."""
    data = load(config)
    include = included(config, data)
    if include:
        load(include)
    rows = []
    specs = binding_rows(config, cell) if names is None else named_specs(config, names, cell)
    for spec in specs.values():
        name, figure = spec.get("name"), spec.get("figure", "")
        if not name or figure.count(".") != 1:
            raise ValueError(f"row {name!r}: figure {figure!r} is not BENCH.NAME")
        low, high = number(spec, "min"), number(spec, "max")
        if low is None and high is None:
            raise ValueError(f"row {name}: no min or max")
        at = spec.get("at", {}).get("vdd")
        if at is not None:
            at = tuple(float(v) for v in (at if isinstance(at, list) else [at]))
        bench, fig = figure.split(".")
        rows.append(Row(name, bench, fig, low, high, at))
    if not rows:
        raise ValueError(f"{config}: no binding row of cell {cell}")
    return rows


def corners(config: Path) -> list[tuple[Corner, float]]:
    """Every corner of the configuration and its include with its own supply, in order."""
    out = []
    for c in corner_tables(config):
        out.append((Corner(c["name"], c["process"], float(c["temp"]), c.get("res", "nom"),
                           c.get("cap", "nom")), float(c["vdd"])))
    return out


def read_sampled_rows(config: Path, names: list[str], *, cell: str) -> list[Row]:
    """Rows of one cell that signoff judges over mismatch samples, by name: the statistic
    3sigma, one limit (mean + 3 sigma against a max, mean - 3 sigma against a min) and the
    corners named, each a corner of the configuration, at its own supply. A name not found, another
    statistic, a window or an unknown corner raises."""
    found: dict[str, dict] = {}

    def gather(path: Path) -> None:
        data = load(path)
        include = included(path, data)
        if include:
            gather(include)
        for spec in data.get("spec", []):
            if spec.get("cell", cell) == cell and "samples" in spec:
                found[spec.get("name")] = spec

    gather(config)
    known = [c.name for c, _ in corners(config)]
    rows = []
    for name in names:
        if name not in found:
            raise ValueError(f"{config}: no row {name} over mismatch samples of cell {cell}")
        spec = found[name]
        if spec.get("statistic") != "3sigma":
            raise ValueError(f"row {name}: statistic {spec.get('statistic')!r}; the study holds "
                             f"3sigma rows only")
        figure = spec.get("figure", "")
        if figure.count(".") != 1:
            raise ValueError(f"row {name!r}: figure {figure!r} is not BENCH.NAME")
        low, high = number(spec, "min"), number(spec, "max")
        if (low is None) == (high is None):
            raise ValueError(f"row {name}: the study holds one side of a row over samples, a min "
                             f"or a max")
        named = spec.get("corners", known)
        if not isinstance(named, list) or not named or any(c not in known for c in named):
            raise ValueError(f"row {name}: corners {named!r} are not corners of {config}")
        bench, fig = figure.split(".")
        rows.append(Row(name, bench, fig, low, high, None, "3sigma", tuple(named)))
    return rows


def read_points(config: Path, rows: list[Row]) -> list[Point]:
    """Every corner of the configuration at each supply that some row names there."""
    points: list[Point] = []
    for corner, own in corners(config):
        vdds = sorted({v for r in rows if r.corners is None or corner.name in r.corners
                       for v in (r.vdds or (own,))})
        points += [Point(corner, v, own) for v in vdds]
    if not points:
        raise ValueError("the configuration names no corner")
    return points


def row_points(row: Row, points: list[Point]) -> list[Point]:
    points = [p for p in points if row.corners is None or p.corner.name in row.corners]
    if row.vdds is None:
        return [p for p in points if p.own_vdd is None or p.vdd == p.own_vdd]
    return [p for p in points if p.vdd in row.vdds]
