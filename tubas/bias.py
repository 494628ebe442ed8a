from __future__ import annotations

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tubas.apf import Point, corner_points, crossing_points
from tubas.header import KIT, kit_root
from tubas.ngspice import CONFIG, ROOT, bench_body, parse_figures, run_ngspice, write_deck

SUPPLIES = (1.62, 1.8, 1.98)
OUT = ROOT / "build" / "check_bias"
NETLIST = ROOT / "build" / "netlist" / "bias.spice"
DESIGN = ROOT / "design" / "bias.toml"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

Runner = Callable[[Path], str]


@dataclass(frozen=True)
class Row:
    """One figure of one bench held to one limit. With each_supply the bench runs at 1.62, 1.8 and
    1.98 V at every corner; otherwise at the corner's own supply."""
    name: str
    bench: str
    figure: str
    limit: float
    is_min: bool
    unit: str = ""
    each_supply: bool = False
    shows: tuple[str, ...] = ()   # the bench's other figures, printed beside the row's


    def misses(self, value: float) -> bool:
        return value < self.limit if self.is_min else value > self.limit

    @property
    def bound(self) -> str:
        return f"{'at least' if self.is_min else 'at most'} {self.limit:g}{' ' + self.unit if self.unit else ''}"


# The locked rows bias_startup and bias_line, and the own rows of the architecture's section 3.3
ROWS = [
    Row("bias_startup", "startup", "iout_ratio", 0.95, True, shows=("iout_ua",)),
    Row("startup_slow", "startup_slow", "iout_ratio", 0.95, True),
    Row("startup_fast", "startup_fast", "iout_ratio", 0.95, True),
    Row("bias_line", "line", "line_change", 5.0, False, "%"),
    Row("model_match", "bias_match", "model_error", 5.0, False, "%", each_supply=True,
        shows=("iout_ua", "model_ua")),
    Row("startup_path", "startup_path", "startup_share", 1.0, False, "%", shows=("startup_na",)),
]


@dataclass(frozen=True)
class Result:
    row: Row
    point: Point
    value: float | None    # None when the run failed or did not print its figure
    note: str = ""         # what stopped the run
    shown: tuple[tuple[str, float], ...] = ()

    @property
    def missed(self) -> bool:
        return self.value is None or self.row.misses(self.value)

    def words(self) -> str:
        if self.value is None:
            return f"{self.row.name} at {self.point.name}: no figure, {self.note}"
        return (f"{self.row.name} at {self.point.name}: {self.row.figure} {self.value:.4g}"
                f"{' ' + self.row.unit if self.row.unit else ''}, limit {self.row.bound}")


# ---- HAND CALCULATION ---------------------------------------------------------------------------

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def area_ratio(design: dict) -> float:
    """Q2's emitter area over Q1's, every unit one kit emitter."""
    q1, q2 = design["dev"]["Q1"], design["dev"]["Q2"]
    return (q2["w"] * q2["l"] * q2["m"]) / (q1["w"] * q1["l"] * q1["m"])


def ptat_current(temp_c: float, area_ratio: float, r1: float) -> float:
    """I = Vt ln(N) / R1: the two emitters at equal voltage, the area branch's excess Vbe on R1."""
    return thermal_voltage(temp_c) * math.log(area_ratio) / r1


# ---- READING A RUN ------------------------------------------------------------------------------

def judge(row: Row, point: Point, log: str) -> Result:
    """The row's figure from a bench log; a missing, repeated or garbled figure is a miss."""
    try:
        value = parse_figures(log, [row.figure])[row.figure]
    except ValueError as e:
        return Result(row, point, None, str(e))
    shown = []
    for name in row.shows:
        try:
            shown.append((name, parse_figures(log, [name])[name]))
        except ValueError:
            pass  # an information figure, judged by no limit
    return Result(row, point, value, shown=tuple(shown))


def run_row(row: Row, point: Point, netlist: Path | list[Path], out: Path, kit: str = KIT,
            runner: Runner = run_ngspice) -> Result:
    folder = out / row.bench / f"{point.corner.name}_{point.vdd:g}"
    netlists = netlist if isinstance(netlist, list) else [netlist]
    body = "".join(f".include {n}\n" for n in netlists) + bench_body(row.bench)
    try:
        deck = write_deck(folder, f"{row.bench} at {point.name}", point.corner, point.vdd, body,
                          kit=kit)
        log = runner(deck)
    except Exception as e:  # a run that cannot finish is a miss, never a pass
        return Result(row, point, None, f"could not run: {type(e).__name__}: {' '.join(str(e).split())[:300]}")
    return judge(row, point, log)


def row_points(row: Row, points: list[Point]) -> list[Point]:
    if not row.each_supply:
        return points
    seen, out = set(), []
    for p in points:
        for v in SUPPLIES:
            if (p.corner.name, v) not in seen:
                seen.add((p.corner.name, v))
                out.append(Point(p.corner, v))
    return out


# ---- HEADROOM -----------------------------------------------------------------------------------

# The devices whose saturation voltage or threshold bounds a node, with their flavour's key in
# design/bias.toml
BOUNDING = {"MA": "p", "MB": "p", "MO": "p", "M1": "n_input", "M2": "n_input", "M4": "p",
            "M5": "n", "M6": "p", "MS3": "n"}
NODES = ("e1", "n2", "e2", "t", "a", "g", "nb", "s")


def headroom_body(netlist: Path, design: dict) -> str:
    """The startup_path bench's circuit at its operating point, printing every node of NODES, the
    output, and each bounding device's Vgs, Vdsat and Vth."""
    lines = [f"let v_{n} = v(xdut.{n})" for n in NODES] + ["let v_iout = v(iout)"]
    for dev, key in BOUNDING.items():
        probe = f"@m.xdut.x{dev.lower()}.msky130_fd_pr__{design['flavour'][key]}"
        lines += [f"let {q}_{dev.lower()} = abs({probe}[{q}])" for q in ("vgs", "vdsat", "vth")]
    names = [ln.split()[1] for ln in lines]
    prints = [f"print {n}" for n in names]
    bench = bench_body("startup_path")
    head, control = bench.split(".control\n", 1)
    return (f".include {netlist}\n{head}.control\nset num_threads=1\nop\n" + "\n".join(lines + prints)
            + "\n.endc\n.end\n")


def headroom_names(design: dict) -> list[str]:
    return ([f"v_{n}" for n in NODES] + ["v_iout"]
            + [f"{q}_{d.lower()}" for d in BOUNDING for q in ("vgs", "vdsat", "vth")])


def windows(f: dict[str, float], vdd: float) -> list[tuple[str, str, float, float | None, float]]:
    """Each node with what it is, its voltage and its window in V; a low of None is vss, where
    the node may sit."""
    t = f["v_t"]
    return [
        ("e1", "Q1's emitter, M2's gate", f["v_e1"], f["vgs_m2"] + f["vdsat_m5"],
         vdd - f["vdsat_ma"]),
        ("n2", "R1's top, M1's gate", f["v_n2"], f["vgs_m1"] + f["vdsat_m5"], vdd - f["vdsat_mb"]),
        ("t", "tail", t, f["vdsat_m5"], f["v_a"] - f["vdsat_m1"]),
        ("a", "load diode", f["v_a"], t + f["vdsat_m1"], vdd - f["vdsat_m4"]),
        ("g", "amplifier output, P gates", f["v_g"], t + f["vdsat_m2"], vdd - f["vdsat_m4"]),
        ("nb", "tail diode", f["v_nb"], None, vdd - f["vdsat_m6"]),
        ("s", "start-up switch gate", f["v_s"], None, f["vth_ms3"]),
        ("iout", "output into the load diode", f["v_iout"], None, vdd - f["vdsat_mo"]),
    ]


def headroom(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.bias headroom")
    ap.add_argument("--netlist", type=Path, default=NETLIST)
    ap.add_argument("--design", type=Path, default=DESIGN)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--corner", default="ss_cold")
    ap.add_argument("--vdd", type=float, default=1.62)
    ap.add_argument("--out", type=Path, default=OUT / "headroom")
    a = ap.parse_args(argv)
    from tubas.netlist import load_design
    try:
        design = load_design(a.design)
        corner = {c.corner.name: c.corner for c in corner_points(a.config)}[a.corner]
        deck = write_deck(a.out, f"bias headroom at {a.corner} {a.vdd:g} V", corner, a.vdd,
                          headroom_body(a.netlist.resolve(), design))
        f = parse_figures(runner(deck), headroom_names(design))
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"headroom: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    rows = ["| node | what | V | window low | window high | margin |", "|---|---|---|---|---|---|"]
    least = math.inf
    for name, what, v, low, high in windows(f, a.vdd):
        margin = high - v if low is None else min(v - low, high - v)
        least = min(least, margin)
        shown = "vss" if low is None else f"{low:.3f}"
        rows.append(f"| {name} | {what} | {v:.3f} | {shown} | {high:.3f} | {margin:.3f} |")
    print("\n".join(rows))
    print(f"headroom: least margin {least:.3f} V at {a.corner} {a.vdd:g} V: "
          f"{'PASS' if least > 0 else 'FAIL'}")
    return 0 if least > 0 else 1


# ---- CHECK-BIAS ---------------------------------------------------------------------------------

def table(results: list[Result]) -> str:
    rows = ["| row | point | figure | value | limit | | beside |", "|---|---|---|---|---|---|---|"]
    for r in results:
        value = "none" if r.value is None else f"{r.value:.4g}"
        beside = ", ".join(f"{name} {v:.4g}" for name, v in r.shown)
        rows.append(f"| {r.row.name} | {r.point.name} | {r.row.bench}.{r.row.figure} | {value} "
                    f"| {r.row.bound} | {'miss' if r.missed else 'met'} | {beside} |")
    return "\n".join(rows)


def worst(results: list[Result], row: Row) -> Result:
    """The row's result nearest to its limit or past it; a missing figure is the worst."""
    mine = [r for r in results if r.row == row]
    if not mine:
        raise ValueError(f"no results for {row.name}")

    def badness(r: Result) -> float:
        if r.value is None:
            return math.inf
        return -r.value if row.is_min else r.value
    return max(mine, key=badness)


def check(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.bias check")
    ap.add_argument("--netlist", type=Path, default=NETLIST)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--rows", nargs="+", choices=[r.name for r in ROWS],
                    help="only these rows (default: all)")
    ap.add_argument("--crossings", action="store_true",
                    help="the 40 crossing points of tubas.screen instead of the configuration's")
    a = ap.parse_args(argv)
    rows = [r for r in ROWS if not a.rows or r.name in a.rows]
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        if not a.netlist.is_file():
            raise FileNotFoundError(f"{a.netlist} is missing: run `make netlist` first")
        points = crossing_points() if a.crossings else corner_points(a.config)
        jobs = [(row, p) for row in rows for p in row_points(row, points)]
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(run_row, row, p, a.netlist.resolve(), a.out, a.kit, runner)
                       for row, p in jobs]
            results = [f.result() for f in futures]
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"check-bias: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    text = table(results)
    print(text)
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "table.md").write_text(text + "\n")
    for r in results:
        if r.missed:
            print(f"check-bias: miss: {r.words()}")
    for row in rows:
        print(f"check-bias: worst {worst(results, row).words()}")
    missed = [r for r in results if r.missed]
    print(f"check-bias: {len(results)} runs at {len(points)} points, {len(missed)} missed, "
          f"{time.monotonic() - t0:.1f} s: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


# ---- CHECK-STARTUP -------------------------------------------------------------------------------
# The locked startup row on the conveyor's schematic at the -40 C corners: the conveyor's twin of
# the fault startup_removed (design review DR30). The hot corners start without the path, and
# the whole row at all 30 points one after another would take 20 to 25 minutes.
CONVEYOR = ROOT / "build" / "netlist" / "dccii.spice"
STARTUP = Row("startup", "rampup", "idd_ratio", 0.95, True, shows=("vbias",))
COLD = -40.0


def cold_points(points: list[Point]) -> list[Point]:
    """The points at the cold end of the temperature range, in the configuration's order."""
    cold = [p for p in points if p.corner.temp == COLD]
    if not cold:
        raise ValueError(f"the configuration has no corner at {COLD:g} C")
    return cold


def check_startup(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.bias startup")
    ap.add_argument("--netlist", type=Path, default=CONVEYOR)
    ap.add_argument("--bias-netlist", type=Path, default=NETLIST)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "check_startup")
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        for n in (a.netlist, a.bias_netlist):
            if not n.is_file():
                raise FileNotFoundError(f"{n} is missing: run `make netlist` first")
        points = cold_points(corner_points(a.config))
        netlists = [a.bias_netlist.resolve(), a.netlist.resolve()]
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(run_row, STARTUP, p, netlists, a.out, a.kit, runner)
                       for p in points]
            results = [f.result() for f in futures]
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"check-startup: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(table(results))
    missed = [r for r in results if r.missed]
    for r in missed:
        print(f"check-startup: miss: {r.words()}")
    print(f"check-startup: worst {worst(results, STARTUP).words()}")
    print(f"check-startup: {len(results)} runs, {len(missed)} missed, "
          f"{time.monotonic() - t0:.1f} s: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args[:1] == ["check"]:
        return check(args[1:])
    if args[:1] == ["headroom"]:
        return headroom(args[1:])
    if args[:1] == ["startup"]:
        return check_startup(args[1:])
    print("usage: python -m tubas.bias {check,headroom,startup} [options]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
