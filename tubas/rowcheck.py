from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tubas.rowtable import binding_rows, limit_text, margin, read_values, row_points

NETLIST = "schematic"
COLUMNS = ("row", "where", "value", "netlist")


class CannotCheck(Exception):
    """An input that leaves some row unjudged: the check fails, it never passes."""


@dataclass
class Row:
    spec: dict
    least: float = math.inf
    point: str = ""
    value: float = math.nan
    misses: list[tuple[str, float]] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.spec["name"]


def missed(spec: dict, value: float) -> bool:
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def schematic_values(paths: list[Path]) -> dict[tuple[str, str], float]:
    """(row, point) -> schematic value from every file; each file must give at least one."""
    values: dict[tuple[str, str], float] = {}
    for path in paths:
        if not path.is_file():
            raise CannotCheck(f"{path} is missing")
        with path.open(newline="") as f:
            header = next(csv.reader(f), None)
        if not header:
            raise CannotCheck(f"{path} is empty")
        absent = [c for c in COLUMNS if c not in header]
        if absent:
            raise CannotCheck(f"{path} has no column {', '.join(absent)}")
        # read_values gives float()'s error, and takes "nan" or "inf" as numbers
        try:
            found = read_values([path], NETLIST)
        except (TypeError, ValueError) as e:
            raise CannotCheck(f"{path} holds a value that is not a number ({e})") from None
        for (name, point), v in found.items():
            if not math.isfinite(v):
                raise CannotCheck(f"{path} holds a value that is not a number "
                                  f"({name} at {point}: {v})")
        if not found:
            raise CannotCheck(f"{path} holds no {NETLIST} values")
        values.update(found)
    return values


def check(rows: dict[str, dict], values: dict[tuple[str, str], float],
          points: list[str] | dict[str, list[str]]) -> list[Row]:
    """Least margin and misses of each row over the points, in the order given; `points` is one
    list for every row or each row's own list."""
    if not rows:
        raise CannotCheck("the configuration has no binding rows")
    where = points if isinstance(points, dict) else {name: points for name in rows}
    if not all(where.get(name) for name in rows):
        raise CannotCheck("the configuration has no corners")
    gaps = []
    for name in rows:
        lacking = [p for p in where[name] if (name, p) not in values]
        if lacking:
            gaps.append(f"row {name} has no {NETLIST} value at {len(lacking)} of {len(where[name])} "
                        f"points, first at {lacking[0]}")
    if gaps:
        raise CannotCheck("\n".join(gaps))
    out = []
    for name, spec in rows.items():
        row = Row(spec)
        for point in where[name]:
            v = values[(name, point)]
            try:
                m = margin(spec, v)
            except (ValueError, ZeroDivisionError) as e:
                raise CannotCheck(f"row {name}: no margin against {limit_text(spec)} "
                                  f"({e})") from None
            # strictly less: a tie keeps the earlier point
            if m < row.least:
                row.least, row.point, row.value = m, point, v
            if missed(spec, v):
                row.misses.append((point, v))
        out.append(row)
    return out


def with_unit(text: str, spec: dict) -> str:
    return f"{text} {spec.get('unit', '')}".rstrip()


def report(rows: list[Row]) -> str:
    wn = max(len(r.name) for r in rows)
    wl = max(len(with_unit(limit_text(r.spec), r.spec)) for r in rows)
    lines = [f"{r.name:<{wn}}  {with_unit(limit_text(r.spec), r.spec):<{wl}}  least margin "
             f"{r.least * 100:6.1f} % at {r.point} ({with_unit(f'{r.value:.4g}', r.spec)})"
             for r in rows]
    for r in rows:
        lines += [f"miss: {r.name} at {p}: {with_unit(f'{v:.4g}', r.spec)} against "
                  f"{limit_text(r.spec)}" for p, v in r.misses]
    met = sum(1 for r in rows if not r.misses)
    lines.append(f"{NETLIST} rows: {met} of {len(rows)} met")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python -m tubas.rowcheck CONFIG VALUES_CSV...", file=sys.stderr)
        return 2
    config, paths = Path(argv[1]), [Path(p) for p in argv[2:]]
    try:
        if not config.is_file():
            raise CannotCheck(f"{config} is missing")
        rows = binding_rows(config)
        rows = check(rows, schematic_values(paths),
                     {name: row_points(config, spec) for name, spec in rows.items()})
    except Exception as e:  # an unreadable configuration is no pass either
        if isinstance(e, CannotCheck):
            reasons = str(e).splitlines()
        else:
            reasons = [f"{type(e).__name__}: {e}"]
        head = f"{NETLIST} rows: FAILED, could not check"
        if len(reasons) == 1:
            text = [f"{head}: {reasons[0]}"]
        else:
            text = [head] + ["  " + r for r in reasons]
        print("\n".join(text), file=sys.stderr)
        return 1
    print(report(rows))
    return 1 if any(r.misses for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
