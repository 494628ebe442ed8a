from __future__ import annotations

import csv
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tubas.header import Corner
from tubas.netlist import includes, instantiated
from tubas.ngspice import CONFIG, bench_body, parse_figures, run_ngspice, write_deck
from tubas.rowtable import binding_rows, limit_text

# CROSSINGS: every process, both temperature extremes, both passive sides, both supply ends
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 125.0)
PASSIVES = ("low", "high")
SUPPLY_ENDS = (1.62, 1.98)


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    passives: str
    vdd: float

    @property
    def corner(self) -> str:
        """The corner's name as the configuration would give it, e.g. sf_cold_low."""
        heat = "cold" if self.temp < 27 else "hot"
        return f"{self.process}_{heat}_{self.passives}"

    @property
    def label(self) -> str:
        return f"{self.corner} vdd={self.vdd:g}"

    @property
    def header_corner(self) -> Corner:
        """The model header's corner: the process, temperature and one side for res and cap."""
        return Corner(self.corner, self.process, self.temp, self.passives, self.passives)


def crossing_points() -> list[Point]:
    return [Point(p, t, r, v) for p, t, r, v in
            itertools.product(PROCESSES, TEMPS, PASSIVES, SUPPLY_ENDS)]


def bench_figures(rows: dict[str, dict]) -> dict[str, list[str]]:
    """The figures each bench must print for the rows, by bench name."""
    need: dict[str, list[str]] = {}
    for spec in rows.values():
        bench, figure = spec["figure"].split(".", 1)
        need.setdefault(bench, [])
        if figure not in need[bench]:
            need[bench].append(figure)
    return need


INNER = re.compile(r"\b(xdut)\.(x\w+)\.(\w+)\b", re.IGNORECASE)


def flat_names(body: str) -> str:
    """A bench's inner nets as a flat extracted netlist names them: xdut.xbias.e1 becomes
    xdut.xbias_e1, as signoff rewrites them for its own runs. Left as written, ngspice drops the
    nodesets with a warning, and the extracted conveyor's reference settled at 0.09 V at tt -40 C."""
    return INNER.sub(r"\1.\2_\3", body)


def is_flat(netlist: Path) -> bool:
    """An extracted netlist: it instantiates none of the project's cells."""
    return not instantiated(netlist.read_text())


def run_point(point: Point, netlist: Path, need: dict[str, list[str]], runs: Path) -> dict[str, float]:
    """Every needed figure at one point; a bench that fails to run or print raises."""
    corner = point.header_corner
    figures: dict[str, float] = {}
    flat = is_flat(netlist)
    for bench, names in need.items():
        folder = runs / f"{point.corner}_{point.vdd:g}" / bench
        body = bench_body(bench)
        deck = write_deck(folder, f"screen {bench} {point.label}", corner, point.vdd,
                          includes(netlist) + (flat_names(body) if flat else body))
        got = parse_figures(run_ngspice(deck), names)
        figures.update({f"{bench}.{k}": v for k, v in got.items()})
    return figures


@dataclass(frozen=True)
class Worst:
    row: str
    side: str        # "min" or "max": the limit that the value lies nearest to or past
    value: float
    label: str
    met: bool


def worst_points(rows: dict[str, dict], values: dict[tuple[str, str], float],
                 labels: list[str]) -> list[Worst]:
    """For each row and each of its limits, the point whose value lies nearest to or past it.

    Ties keep the first point in the order of labels. A row with no value at some point raises."""
    out: list[Worst] = []
    for name, spec in rows.items():
        series = []
        for label in labels:
            if (name, label) not in values:
                raise KeyError(f"row {name} has no value at {label}")
            series.append((values[(name, label)], label))
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"row {name} has no limit")
        if "min" in spec:
            value, label = min(series, key=lambda vl: vl[0])
            out.append(Worst(name, "min", value, label, value >= spec["min"]))
        if "max" in spec:
            value, label = max(series, key=lambda vl: vl[0])
            out.append(Worst(name, "max", value, label, value <= spec["max"]))
    return out


def misses(rows: dict[str, dict], values: dict[tuple[str, str], float],
           labels: list[str]) -> list[tuple[str, str, float]]:
    """Every (row, point, value) outside its row's limits."""
    out = []
    for name, spec in rows.items():
        for label in labels:
            v = values[(name, label)]
            if ("min" in spec and v < spec["min"]) or ("max" in spec and v > spec["max"]):
                out.append((name, label, v))
    return out


def report(rows: dict[str, dict], values: dict[tuple[str, str], float], labels: list[str],
           netlist: Path, flat: bool = False) -> str:
    worst = worst_points(rows, values, labels)
    kept = sorted({w.label.split()[0] for w in worst})
    lines = ["# Screening run at the crossings", "",
             f"Generated by tubas/screen.py (`make screen`) on {netlist.name}, "
             f"{'extracted' if flat else 'schematic'}; do not edit.",
             "Points: every process, -40 and 125 C, both passive sides, 1.62 and 1.98 V "
             f"({len(labels)} points).", "",
             "| row | unit | limit | side | worst value | at | met |", "|---|---|---|---|---|---|---|"]
    for w in worst:
        spec = rows[w.row]
        lines.append(f"| {w.row} | {spec.get('unit', '')} | {limit_text(spec)} | {w.side} | "
                     f"{w.value:.4g} | {w.label} | {'yes' if w.met else 'no'} |")
    lines += ["", "Corners where some row is worst: " + ", ".join(kept) + ".", ""]
    missed = misses(rows, values, labels)
    if missed:
        lines += ["Misses:", ""] + [f"- {r} = {v:.4g} at {p}" for r, p, v in missed]
    else:
        lines.append("No row misses its limit at any point.")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    netlist, out = Path(argv[1]), Path(argv[2])
    workers = int(argv[3]) if len(argv) > 3 else os.cpu_count() or 1
    out.mkdir(parents=True, exist_ok=True)
    rows = binding_rows(CONFIG)
    need = bench_figures(rows)
    points = crossing_points()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_point, p, netlist, need, out / "runs") for p in points]
        results = [f.result() for f in futures]
    labels = [p.label for p in points]
    values = {(name, p.label): figs[spec["figure"]]
              for p, figs in zip(points, results) for name, spec in rows.items()}
    with (out / "values.csv").open("w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["row", "where", "value"])
        for (name, label), v in values.items():
            writer.writerow([name, label, f"{v:.6g}"])
    text = report(rows, values, labels, netlist, flat=is_flat(netlist))
    (out / "screen.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
