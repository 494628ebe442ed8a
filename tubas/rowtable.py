"""Tables of the binding rows at every corner point, from the values.csv that signoff leaves.

`signoff run` leaves build/signoff/dccii/spec/values.csv (extracted netlists); `signoff sim BENCH
--schematic` leaves build/signoff/dccii.sim.BENCH/spec/values.csv. This module writes one markdown
table per netlist kind, a line per corner point, and the least margin of each row against its
limit, for docs/rows.md (`make rows`). A row with a missing point is an error, never a blank.
"""
from __future__ import annotations

import csv
import sys
import tomllib
from pathlib import Path

from tubas.header import config_corners

SUPPLIES = ("1.62", "1.8", "1.98")
# The locked specification's nine points; main() adds the configuration's other corners.
POINTS = [f"{c} vdd={v}" for c in ("tt", "ss_cold", "ff_hot") for v in SUPPLIES]


def binding_rows(config: Path, cell: str = "dccii") -> dict[str, dict]:
    """Every non-stretch row of one cell in the configuration and the files it includes, by name."""
    with config.open("rb") as f:
        data = tomllib.load(f)
    rows: dict[str, dict] = {}
    include = data.get("include")
    if include:
        rows.update(binding_rows(config.parent.parent / include, cell))
    for spec in data.get("spec", []):
        if not spec.get("stretch") and "samples" not in spec and spec.get("cell", cell) == cell:
            rows[spec["name"]] = spec
    return rows


def read_values(paths: list[Path], netlist: str) -> dict[tuple[str, str], float]:
    """(row, point) -> value for one netlist kind ('schematic' or 'layout')."""
    values: dict[tuple[str, str], float] = {}
    for path in paths:
        with path.open() as f:
            for rec in csv.DictReader(f):
                if rec["netlist"] == netlist and rec["value"] != "":
                    values[(rec["row"], rec["where"])] = float(rec["value"])
    return values


def margin(spec: dict, value: float) -> float:
    """Distance inside the limit, as a fraction of the limit (negative outside)."""
    scores = []
    if "min" in spec:
        scores.append((value - spec["min"]) / abs(spec["min"]))
    if "max" in spec:
        scores.append((spec["max"] - value) / abs(spec["max"]))
    if not scores:
        raise ValueError(f"row {spec['name']} has no limit")
    return min(scores)


def limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def config_points(config: Path) -> list[str]:
    """Every corner of the configuration at each supply, in the configuration's order."""
    return [f"{c.name} vdd={v}" for c in config_corners(config) for v in SUPPLIES]


def row_points(config: Path, spec: dict) -> list[str]:
    """Where signoff judges a row: every corner at each supply of its `at`, or each corner at its
    own supply, named by the corner alone, where it has none."""
    corners = [c.name for c in config_corners(config)]
    vdds = spec.get("at", {}).get("vdd")
    if vdds is None:
        return corners
    return [f"{c} vdd={v:g}" for c in corners for v in vdds]


def groups(config: Path, rows: dict[str, dict]) -> list[tuple[list[str], dict[str, dict]]]:
    """The rows gathered by the points they are judged at, in the order of first use."""
    out: list[tuple[list[str], dict[str, dict]]] = []
    for name, spec in rows.items():
        points = row_points(config, spec)
        for have, members in out:
            if have == points:
                members[name] = spec
                break
        else:
            out.append((points, {name: spec}))
    return out


def table(rows: dict[str, dict], values: dict[tuple[str, str], float],
          points: list[str] = POINTS) -> str:
    """A line per corner point, a column per row, and a last line with each row's least margin."""
    names = list(rows)
    lines = ["| point | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1),
             "| unit | " + " | ".join(rows[n].get("unit", "") for n in names) + " |",
             "| limit | " + " | ".join(limit_text(rows[n]) for n in names) + " |"]
    worst: dict[str, tuple[float, str]] = {}
    for point in points:
        cells = []
        for name in names:
            if (name, point) not in values:
                raise KeyError(f"row {name} has no value at {point}")
            v = values[(name, point)]
            m = margin(rows[name], v)
            if name not in worst or m < worst[name][0]:
                worst[name] = (m, point)
            cells.append(f"{v:.4g}")
        lines.append(f"| {point} | " + " | ".join(cells) + " |")
    lines.append("| least margin | " + " | ".join(f"{worst[n][0] * 100:.1f} % at {worst[n][1]}"
                                                   for n in names) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    config, out = Path(argv[1]), Path(argv[2])
    layout_csv = [Path(argv[3])]
    schematic_csv = [Path(p) for p in argv[4:]]
    parts = groups(config, binding_rows(config))
    schematic = read_values(schematic_csv, "schematic")
    layout = read_values(layout_csv, "layout")
    text = ["# Binding rows at every corner point", "",
            "Generated by tubas/rowtable.py (`make rows`) from the values that signoff left; do not",
            "edit. Margin is the distance inside the limit as a share of the limit. Rows judged at",
            "each corner's own supply only have a table of their own.", "",
            "## Schematic (`signoff sim signoff/dccii.toml BENCH --schematic`, each bench)", ""]
    text += [table(rows, schematic, points) for points, rows in parts]
    text += ["", "## After extraction (`signoff run signoff/dccii.toml`)", ""]
    text += [table(rows, layout, points) for points, rows in parts]
    out.write_text("\n".join(text))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
