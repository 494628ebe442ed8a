"""`make check-model`: the equation-level Rx, Ry, Rz and current bandwidth against ngspice's figures.

At tt 27 C 1.8 V and at the two extreme corner points (ss -40 C 1.62 V, ff 125 C 1.98 V), the
xport, yport, zport and itransfer benches run on the schematic netlist under the corner header,
each in its own folder; one `op` run gives the devices' operating point, and one run of a lone lead
resistor its value at the corner. The equations of tubas.model are
evaluated (a) from the gm/ID tables at that operating point and (b) from ngspice's own
small-signal parameters. Each pair is printed with its error; the check exits non-zero when an
error passes the limit or when any run fails, prints garbage or does not print its figure.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tubas.header import CORNERS, KIT, kit_root
from tubas.model import (from_ngspice, from_tables, op_body, port_model, read_leads, read_netlist,
                         read_op, with_resistance)
from tubas.netlist import includes
from tubas.ngspice import ROOT, bench_body, parse_figures, run_ngspice, write_deck

LIMIT = 0.35
POINTS = (("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98))
BENCHES = {"xport": ["rxp", "rxn"], "yport": ["ry"], "zport": ["rz"], "itransfer": ["bw_p", "bw_n"]}
UNITS = {"rxp": "ohm", "rxn": "ohm", "ry": "kohm", "rz": "kohm", "bw_p": "MHz", "bw_n": "MHz"}
OUT = ROOT / "build" / "check_model"

Runner = Callable[[Path], str]


@dataclass(frozen=True)
class Pair:
    point: str
    figure: str
    source: str  # "tables" (a) or "ngspice op" (b)
    model: float
    ngspice: float

    @property
    def error(self) -> float:
        """Relative error of the equation against the bench figure."""
        return self.model / self.ngspice - 1


def worst(pairs: list[Pair]) -> Pair:
    """The pair of the largest error magnitude."""
    if not pairs:
        raise ValueError("no pairs to judge")
    return max(pairs, key=lambda p: abs(p.error))


def judge(pairs: list[Pair], limit: float = LIMIT) -> bool:
    """True when every pair is within the limit (a limit reached exactly still passes)."""
    return abs(worst(pairs).error) <= limit


def run_point(cell: Path, corner: str, vdd: float, out: Path, kit: str = KIT,
              runner: Runner = run_ngspice) -> list[Pair]:
    """Benches and operating point at one corner point; the pairs of figures."""
    point = f"{corner} {vdd:g} V"
    folder = out / f"{corner}_{vdd:g}"
    sim: dict[str, float] = {}
    for bench, names in BENCHES.items():
        deck = write_deck(folder / bench, f"{bench} at {point}", CORNERS[corner], vdd,
                          includes(cell) + bench_body(bench), kit=kit)
        sim.update(parse_figures(runner(deck), names))
    fets = read_netlist(cell)
    deck = write_deck(folder / "op", f"operating point at {point}", CORNERS[corner], vdd,
                      op_body(fets, cell), kit=kit)
    raw = deck.parent / "op.raw"
    raw.unlink(missing_ok=True)
    runner(deck)
    op = read_op(raw, fets)
    leads = with_resistance(read_leads(cell), CORNERS[corner], vdd, folder, kit, runner)
    models = {"tables": port_model(from_tables(fets, op, corner), leads=leads).figures(),
              "ngspice op": port_model(from_ngspice(fets, op), leads=leads).figures()}
    return [Pair(point, name, source, fig[name], sim[name])
            for name in sim for source, fig in models.items()]


def table(pairs: list[Pair]) -> str:
    rows = ["| point | figure | unit | ngspice AC | equation from | equation | error |",
            "|---|---|---|---|---|---|---|"]
    for p in pairs:
        rows.append(f"| {p.point} | {p.figure} | {UNITS[p.figure]} | {p.ngspice:.4g} | "
                    f"{p.source} | {p.model:.4g} | {100 * p.error:+.1f} % |")
    return "\n".join(rows)


def main(argv: list[str] | None = None, runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas check-model", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", type=Path, default=ROOT / "build" / "netlist" / "dccii.spice")
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--limit", type=float, default=LIMIT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        cell = a.cell.resolve()
        if not cell.is_file():
            raise FileNotFoundError(f"{a.cell} is missing: run `make netlist` first")
        with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
            futures = [pool.submit(run_point, cell, c, v, a.out, a.kit, runner) for c, v in POINTS]
            pairs = [p for f in futures for p in f.result()]
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"check-model: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    text = table(pairs)
    print(text)
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "table.md").write_text(text + "\n")
    w = worst(pairs)
    ok = judge(pairs, a.limit)
    print(f"check-model: worst {w.figure} at {w.point} from {w.source}: {100 * w.error:+.1f} % "
          f"(limit {100 * a.limit:.0f} %), {time.monotonic() - t0:.1f} s: "
          f"{'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
