from __future__ import annotations

import argparse
import cmath
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tubas import apf
from tubas.apf import F_PARTS, X_LOAD, Z_LOAD, Point, corner_points
from tubas.header import KIT, kit_root
from tubas.netlist import includes
from tubas.ngspice import (CONFIG, ROOT, bench_body, parse_figures, run_ngspice, spice_options,
                           write_deck)

LIB = ROOT / "va" / "dccii.lib"
OSDI = ROOT / "build" / "va" / "dccii.osdi"
RUN = ROOT / "build" / "signoff" / "dccii"
OUT = ROOT / "build" / "check_va"
MODULE = "dccii_va"
MODEL = "dccii_model"
DIGITS = 4           # significant digits of the table
# Magic's resistance extraction is not repeatable shape for shape: four sign-off runs of one
# conveyor gave port figures up to 1.9e-4 apart (Cz at sf_cold_low, docs/va.md). Hold a figure
# to five times that or one count of its last digit, whichever is greater.
SCATTER = 1e-3
REF_FLOOR = 0.3      # V, M5's gate; the rows ref_* hold the same floor

# check-va limits (architecture, section 3.4)
FP_LIMIT = 1.0       # %, fp of the model's filter against the transistors'
PHASE_LIMIT = 1.0    # deg, phase at the transistors' fp
GAIN_LIMIT = 0.2     # dB, |H| from fp/100 to 10 fp
PORT_LIMIT = 1.0     # % of a port figure's magnitude, and deg of its phase, against the table

# Files that make the conveyor the table describes: its sizes, templates, layout generators and
# the three benches whose figures the table is written from.
DESIGN_FILES = ["design/dccii.toml", "design/bias.toml", "templates/dccii.spice.j2",
                "templates/bias.spice.j2", "tubas/netlist.py", "tubas/layout/dccii.py",
                "tubas/layout/bias.py", "tubas/layout/primitives.py", "tubas/layout/rules.py",
                "benches/apf.sp", "benches/itransfer.sp", "benches/supply.sp"]

# Parameters of va/dccii.va in the table's order, with their units
PARAMS = [("vcm", "V"), ("vos_p", "V"), ("vos_n", "V"), ("iz0", "A"), ("idd", "A"),
          ("ry", "ohm"), ("cy", "F"), ("beta_p", ""), ("beta_n", ""), ("fb_p", "Hz"),
          ("fb_n", "Hz"), ("rx_p", "ohm"), ("rx_n", "ohm"), ("lx_p", "H"), ("lx_n", "H"),
          ("alpha_p", ""), ("alpha_n", ""), ("fa_p", "Hz"), ("fa_n", "Hz"), ("da_p", "s"),
          ("da_n", "s"), ("rz", "ohm"), ("cz", "F")]
NAMES = [n for n, _ in PARAMS]
NO_POLE = 1e12       # Hz, the model's default: a figure with no lag at 1 MHz keeps no pole

# Figures of the apf bench's second conveyor, read from each corner's log
PORT_FIGURES = apf.PARTS + ["vos_p_mv", "vos_n_mv", "vz_mv", "iz_dc_na", "gy_us", "cy_ff"]

Runner = Callable[[Path], str]


# ---- PARAMETERS FROM THE PORT FIGURES -----------------------------------------------------------

def lag_pole(k: complex) -> tuple[float, float]:
    """Gain and pole frequency of one pole that gives k at F_PARTS; no lag keeps no pole."""
    if k.real <= 0:
        raise ValueError(f"a transfer of {k:.4g} at 1 MHz: not a follower's")
    lag = -cmath.phase(k)
    if lag <= 0:
        return abs(k), NO_POLE
    return abs(k) / math.cos(lag), F_PARTS / math.tan(lag)


def derive(fig: dict[str, float], bw_p: float, bw_n: float, idd: float,
           vcm: float = 0.9) -> dict[str, float]:
    """The model's parameters from one corner's figures.

    fig holds the apf bench's second conveyor (complex Zx, alpha into 1 kohm, beta on 10 kohm, Yz,
    Yy at 1 MHz, the DC offsets and the current into z); bw_p and bw_n are itransfer's -3 dB
    frequencies in Hz, idd the supply current in A. alpha and beta are freed of the bench loads
    they were taken with. beta keeps one pole that gives its lag at 1 MHz; alpha's pole sits at
    bw, and the rest of its lag at 1 MHz goes to a first-order all-pass (the z copies' delay)."""
    need = [n for n in PORT_FIGURES if n not in fig]
    if need:
        raise ValueError(f"figures missing: {need}")
    w = 2 * math.pi * F_PARTS

    def c(name: str) -> complex:
        return complex(fig[f"{name}_re"], fig[f"{name}_im"])

    out = {"vcm": vcm}
    yz = complex(fig["gz_us"] * 1e-6, w * fig["cz_ff"] * 1e-15)
    gy = fig["gy_us"] * 1e-6
    if yz.real <= 0 or gy <= 0:
        raise ValueError(f"y or z conductance not positive: gy {gy:g} S, gz {yz.real:g} S")
    out["ry"], out["cy"] = 1 / gy, max(0.0, fig["cy_ff"] * 1e-15)
    out["rz"], out["cz"] = 1 / yz.real, max(0.0, fig["cz_ff"] * 1e-15)
    for side, bw in (("p", bw_p), ("n", bw_n)):
        zx = c(f"zx{side}")
        if zx.real <= 0 or zx.imag < 0:
            raise ValueError(f"Zx{side} {zx:.4g} ohm at 1 MHz: the model holds R and L only")
        out[f"rx_{side}"], out[f"lx_{side}"] = zx.real, zx.imag / w
        out[f"beta_{side}"], out[f"fb_{side}"] = lag_pole(c(f"beta_{side}") * (X_LOAD + zx) / X_LOAD)
        if not bw > 0:
            raise ValueError(f"bw_{side} {bw:g} Hz is not positive")
        a = c(f"alpha_{side}") * (1 + Z_LOAD * yz)
        if a.real <= 0:
            raise ValueError(f"alpha_{side} {a:.4g} at 1 MHz: not a current copy")
        pole = math.atan(F_PARTS / bw)
        rest = -cmath.phase(a) - pole
        out[f"alpha_{side}"] = abs(a) * math.hypot(1, F_PARTS / bw)
        out[f"fa_{side}"] = bw
        out[f"da_{side}"] = math.tan(rest / 2) / (math.pi * F_PARTS) if rest > 0 else 0.0
        # the offset on 10 kohm, back to the unloaded source
        out[f"vos_{side}"] = fig[f"vos_{side}_mv"] * 1e-3 * (1 + zx.real / X_LOAD)
    out["iz0"] = fig["iz_dc_na"] * 1e-9 - fig["vz_mv"] * 1e-3 / out["rz"]
    if not idd > 0:
        raise ValueError(f"idd {idd:g} A is not positive")
    out["idd"] = idd
    return {n: out[n] for n in NAMES}


def alpha_at(p: dict[str, float], side: str, f: float) -> complex:
    """The model's alpha at f, as the bench reads it into 1 kohm."""
    s = 1j * f
    yz = 1 / p["rz"] + 2j * math.pi * f * p["cz"]
    half = math.pi * f * p[f"da_{side}"]
    return (p[f"alpha_{side}"] / (1 + s / p[f"fa_{side}"]) * (1 - 1j * half) / (1 + 1j * half)
            / (1 + Z_LOAD * yz))


def beta_at(p: dict[str, float], side: str, f: float) -> complex:
    """The model's beta at f, as the bench reads it on 10 kohm."""
    zx = p[f"rx_{side}"] + 2j * math.pi * f * p[f"lx_{side}"]
    return p[f"beta_{side}"] / (1 + 1j * f / p[f"fb_{side}"]) * X_LOAD / (X_LOAD + zx)


def port_figures(p: dict[str, float]) -> dict[str, complex | float]:
    """What the port set-ups should read on the model at 1 MHz and at DC."""
    w = 2 * math.pi * F_PARTS
    out: dict[str, complex | float] = {}
    for side in ("p", "n"):
        out[f"zx{side}"] = complex(p[f"rx_{side}"], w * p[f"lx_{side}"])
        out[f"alpha_{side}"] = alpha_at(p, side, F_PARTS)
        out[f"beta_{side}"] = beta_at(p, side, F_PARTS)
        out[f"vos_{side}_mv"] = p[f"vos_{side}"] * 1e3 / (1 + p[f"rx_{side}"] / X_LOAD)
    out["yy"] = complex(1 / p["ry"], w * p["cy"])
    out["yz"] = complex(1 / p["rz"], w * p["cz"])
    out["idd_ua"] = p["idd"] * 1e6
    return out


# ---- THE TABLE ----------------------------------------------------------------------------------

def design_hash(root: Path = ROOT) -> str:
    """sha256 over the design files' names and contents; a missing file is an error."""
    h = hashlib.sha256()
    for name in DESIGN_FILES:
        path = root / name
        if not path.is_file():
            raise FileNotFoundError(f"design file {name} is missing")
        h.update(name.encode() + b"\0" + hashlib.sha256(path.read_bytes()).hexdigest().encode())
    return h.hexdigest()


def number(v: float) -> str:
    """A figure at the table's digits."""
    return f"{v:.{DIGITS}g}"


def lib_section(corner: str, p: dict[str, float]) -> str:
    """One corner's .lib section: the model card and the dccii subcircuit around it."""
    lines = [f".lib {corner}", f".model {MODEL} {MODULE}"]
    for name, unit in PARAMS:
        lines.append(f"+ {name}={number(p[name])}" + (f"  $ {unit}" if unit else ""))
    lines += [".subckt dccii y xp xn z vdd vss", f"N1 y xp xn z vdd vss {MODEL}", ".ends dccii",
              f".endl {corner}", ""]
    return "\n".join(lines)


def write_lib(table: dict[str, dict[str, float]], meta: dict[str, str]) -> str:
    head = [
        "* dccii: the Verilog-A model's parameters at each corner of the sign-off configuration",
        "* Generated by `python -m tubas.va table` (make va-table) from a whole signoff run; do not edit.",
        f"* run: signoff {meta['version']}, verdict {meta['verdict']}, commit {meta['commit']}, "
        f"`signoff run signoff/dccii.toml`",
        f"* design sha256 {meta['sha256']}",
        "* over " + " ".join(DESIGN_FILES),
        "* In a deck: `pre_osdi build/va/dccii.osdi` in the control block (make views), then",
        "* .lib va/dccii.lib CORNER, which defines the subcircuit dccii y xp xn z vdd vss.",
        "*",
        "* corners: " + " ".join(table),
        "",
    ]
    return "\n".join(head) + "\n".join(lib_section(c, p) for c, p in table.items())


PARAM_LINE = re.compile(r"^\+\s*(\w+)=(\S+)(\s+\$.*)?$")


def read_lib(text: str) -> tuple[dict[str, dict[str, str]], str]:
    """Each corner's parameters as printed, and the design sha256; a garbled table raises."""
    sha = re.search(r"^\* design sha256 ([0-9a-f]{64})$", text, re.M)
    if not sha:
        raise ValueError("the table names no design sha256")
    table: dict[str, dict[str, str]] = {}
    corner = None
    for k, line in enumerate(text.splitlines(), 1):
        if line.startswith(".lib "):
            corner = line.split()[1]
            if corner in table:
                raise ValueError(f"corner {corner} twice")
            table[corner] = {}
        elif line.startswith(".endl"):
            corner = None
        elif line.startswith("+"):
            m = PARAM_LINE.match(line)
            if not m or corner is None:
                raise ValueError(f"line {k} not understood: {line}")
            float(m.group(2))  # ValueError on anything but a number
            table[corner][m.group(1)] = m.group(2)
    if not table:
        raise ValueError("the table holds no corner")
    for corner, p in table.items():
        if list(p) != NAMES:
            raise ValueError(f"corner {corner}: parameters {list(p)} are not the model's {NAMES}")
    return table, sha.group(1)


def count(printed: str) -> float:
    """One count of a figure's last printed significant digit."""
    v = float(printed)
    if v == 0:
        return 10.0 ** -(DIGITS + 12)
    mantissa = printed.lower().split("e")[0].lstrip("+-")
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    exponent = int(printed.lower().split("e")[1]) if "e" in printed.lower() else 0
    return 10.0 ** (exponent - decimals)


def tolerance(printed: str) -> float:
    """How far a run's figure may lie from a printed one: one count of its last digit, or the
    extraction's scatter allowance, whichever is greater."""
    return max(count(printed), SCATTER * abs(float(printed)))


def compare_tables(committed: dict[str, dict[str, str]],
                   fresh: dict[str, dict[str, float]]) -> list[str]:
    """Where the fresh run's figures differ from the committed table (tolerance())."""
    out = []
    for corner in sorted(set(committed) | set(fresh)):
        if corner not in fresh:
            out.append(f"{corner}: in the table, not in the run")
            continue
        if corner not in committed:
            out.append(f"{corner}: in the run, not in the table")
            continue
        for name in NAMES:
            printed, value = committed[corner][name], fresh[corner][name]
            if abs(value - float(printed)) > tolerance(printed) * (1 + 1e-9):
                out.append(f"{corner}: {name} {number(value)} in the run, {printed} in the table")
    return out


# ---- A WHOLE SIGNOFF RUN ------------------------------------------------------------------------

def read_report(folder: Path, sections: tuple[str, ...] = ("version", "verdict", "not_run",
                                                          "checks")) -> dict:
    """report.json of a whole run whose verdict is PASS or OPEN; anything else raises."""
    path = folder / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: no signoff run")
    report = json.loads(path.read_text())
    for key in sections:
        if key not in report:
            raise ValueError(f"{path}: no '{key}'")
    if report["not_run"]:
        raise ValueError(f"not a whole run: {', '.join(report['not_run'])} not run")
    if report["verdict"] not in ("PASS", "OPEN"):
        raise ValueError(f"the run's verdict is {report['verdict']}")
    if "spec" not in report["checks"]:
        raise ValueError(f"{path}: no spec check")
    return report


def read_records(path: Path) -> list[tuple[str, str, float]]:
    """(row, where, value) of signoff's values.csv for the extracted netlists, in file order."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    out = []
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(
                reader.fieldnames):
            raise ValueError(f"{path}: no row, where, value and netlist columns")
        for rec in reader:
            if rec["netlist"] == "layout":
                out.append((rec["row"], rec["where"], float(rec["value"])))
    return out


def read_run(folder: Path, config: Path = CONFIG) -> tuple[dict[str, dict[str, float]], dict[str, str]]:
    """The table from a whole signoff run's folder (report.json, spec/values.csv and the apf
    bench's log at each corner), and the run's version and verdict."""
    report = read_report(folder)
    values = {(r, w): v for r, w, v in read_records(folder / "spec" / "values.csv")}
    table = {}
    for point in corner_points(config):
        name, where = point.corner.name, f"{point.corner.name} vdd={point.vdd:g}"

        def row(r: str) -> float:
            if (r, where) not in values:
                raise ValueError(f"values.csv has no {r} at {where}")
            return values[(r, where)]
        log = folder / "spec" / "apf" / name / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing: the apf bench did not run at {name}")
        fig = parse_figures(log.read_text(), PORT_FIGURES)
        table[name] = derive(fig, row("bw_p") * 1e6, row("bw_n") * 1e6, row("idd") * 1e-6)
    return table, {"version": str(report["version"]), "verdict": report["verdict"]}


def git_commit(root: Path = ROOT) -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                             capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise RuntimeError(f"no git commit under {root}") from e
    return out


def table_command(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.va table")
    ap.add_argument("run", type=Path, nargs="?", default=RUN, help="a whole signoff run's folder")
    ap.add_argument("--out", type=Path, default=LIB)
    ap.add_argument("--commit", help="the commit the run was made at (default: HEAD of its tree)")
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--root", type=Path, default=ROOT, help="where the design files are")
    a = ap.parse_args(argv)
    try:
        table, meta = read_run(a.run, a.config)
        meta["commit"] = a.commit or git_commit(a.run.resolve().parents[2])
        meta["sha256"] = design_hash(a.root)
    except Exception as e:
        print(f"va-table: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(write_lib(table, meta))
    print(f"va-table: {len(table)} corners from {a.run} written to {a.out}")
    return 0


def compare_command(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.va compare")
    ap.add_argument("run", type=Path, nargs="?", default=RUN, help="a whole signoff run's folder")
    ap.add_argument("--lib", type=Path, default=LIB)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--root", type=Path, default=ROOT, help="where the design files are")
    a = ap.parse_args(argv)
    try:
        committed, sha = read_lib(a.lib.read_text())
        fresh, _ = read_run(a.run, a.config)
        current = design_hash(a.root)
    except Exception as e:
        print(f"va-table: FAILED, could not compare: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    misses = compare_tables(committed, fresh)
    if sha != current:
        misses.append(f"design sha256 {current[:12]} of the files as committed, {sha[:12]} in the "
                      "table: the table describes another design")
    for m in misses:
        print(f"va-table: {m}")
    n = len(committed) * len(NAMES)
    print(f"va-table: {n} figures at {len(committed)} corners against {a.run}: "
          f"{'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


# ---- CHECK-VA: THE FILTER -----------------------------------------------------------------------

FILTER_BODY = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vin in 0 dc {vcm} ac 1
Xdut in out cm vdd vss apf
.option gminsteps=0
"""
SWEEP_FILE = "filter_sweep.txt"
DC_WINDOW = 0.1      # V about signal ground, for out and R2's middle at the operating point
TRANSISTOR_START = ".nodeset v(xdut.x1.xbias.e1)=0.6 v(xdut.x1.xbias.n2)=0.6\n"


def sparse_options() -> str:
    """The configuration's spice options without KLU. Solve the filter decks with ngspice's own
    sparse solver: under KLU the transistors' filter at fs_cold_high 1.62 V settled with R2's
    middle at -2.4e9 V, where res_xhigh_po's voltage coefficient turns its resistance negative,
    and the schematic is too small for KLU to save time."""
    return " ".join(w for w in spice_options().split() if w.lower() != "klu")


def filter_control(osdi: Path | None) -> str:
    """The sweep of the apf bench; the model's side loads the compiled model first."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # keep the operating point beside the sweep
    lines.insert(0, ".option keepopinfo")
    if osdi is not None:
        lines.append(f"pre_osdi {osdi}")
    lines += ["ac dec 50 10 1g", "let hre = real(v(out))", "let him = imag(v(out))",
              f"wrdata {SWEEP_FILE} hre him"]
    lines += ["setplot op1", "let vout = v(out)", "let vr2 = v(xdut.r2)", "print vout vr2"]
    if osdi is None:
        lines += ["let vbias = v(xdut.x1.ibias)", "print vbias"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class FilterComparison:
    fp_transistors: float | None   # Hz
    fp_model: float | None         # Hz
    phase_difference: float        # deg at the transistors' fp
    gain_difference: float         # dB, greatest over fp/100 to 10 fp

    @property
    def fp_difference(self) -> float | None:
        if self.fp_transistors is None or self.fp_model is None:
            return None
        return 100 * abs(self.fp_model - self.fp_transistors) / self.fp_transistors

    def misses(self) -> list[str]:
        out = []
        if self.fp_transistors is None:
            out.append("the transistors' filter never moves 90 deg")
        if self.fp_model is None:
            out.append("the model's filter never moves 90 deg")
        if self.fp_difference is not None and self.fp_difference > FP_LIMIT:
            out.append(f"fp {self.fp_difference:.3f} % off, past the {FP_LIMIT:g} % limit")
        if self.phase_difference > PHASE_LIMIT:
            out.append(f"phase at fp {self.phase_difference:.3f} deg off, past the "
                       f"{PHASE_LIMIT:g} deg limit")
        if self.gain_difference > GAIN_LIMIT:
            out.append(f"|H| {self.gain_difference:.3f} dB off, past the {GAIN_LIMIT:g} dB limit")
        return out

    def badness(self) -> float:
        fp = math.inf if self.fp_difference is None else self.fp_difference / FP_LIMIT
        return max(fp, self.phase_difference / PHASE_LIMIT, self.gain_difference / GAIN_LIMIT)


def compare_filters(f: list[float], h_transistors: list[complex], f_model: list[float],
                    h_model: list[complex]) -> FilterComparison:
    """The model's sweep against the transistors' over the same frequencies."""
    if f != f_model:
        raise ValueError("the two sweeps do not share their frequencies")
    fp_t = apf.simulated_fp(f, h_transistors)
    fp_m = apf.simulated_fp(f, h_model)
    at = fp_t if fp_t is not None else F_PARTS
    ph_t, ph_m = apf.unwrapped_phase(h_transistors), apf.unwrapped_phase(h_model)
    phase = abs(apf.wrap(apf.value_at(f, ph_m, at) - apf.value_at(f, ph_t, at)))
    band = [abs(20 * math.log10(abs(m) / abs(t))) for x, t, m in zip(f, h_transistors, h_model)
            if at / 100 <= x <= 10 * at]
    if not band:
        raise ValueError("no point of the sweep between fp/100 and 10 fp")
    return FilterComparison(fp_t, fp_m, phase, max(band))


def worst(results: list[tuple[Point, FilterComparison]]) -> tuple[Point, FilterComparison]:
    """The point of the greatest difference as a share of its limit; a missing fp is the worst."""
    if not results:
        raise ValueError("no points to judge")
    return max(results, key=lambda item: item[1].badness())


def characterise(point: Point, netlists: list[Path], folder: Path, kit: str,
                 runner: Runner) -> dict[str, float]:
    """The model's parameters at one point from the transistors: the apf bench's port figures,
    itransfer's bandwidths and the supply bench's current."""
    logs = {}
    for bench, names in (("apf", PORT_FIGURES + ["vbias"]), ("itransfer", ["bw_p", "bw_n", "vbias"]),
                         ("supply", ["idd", "vbias"])):
        sub = folder / bench
        deck = write_deck(sub, f"{bench} at {point.name}", point.corner, point.vdd,
                          includes(*netlists) + bench_body(bench), kit=kit)
        logs[bench] = parse_figures(runner(deck), names)
        if logs[bench]["vbias"] < REF_FLOOR:
            raise RuntimeError(f"{bench} at {point.name}: the reference is off "
                               f"(M5's gate {logs[bench]['vbias']:.3f} V)")
    return derive(logs["apf"], logs["itransfer"]["bw_p"] * 1e6, logs["itransfer"]["bw_n"] * 1e6,
                  logs["supply"]["idd"] * 1e-6)


def run_filter(point: Point, folder: Path, conveyor: str, osdi: Path | None, kit: str,
               runner: Runner) -> tuple[list[float], list[complex]]:
    """The filter's sweep with the conveyor given as deck text (includes or the model)."""
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    start = TRANSISTOR_START if osdi is None else ""
    deck = write_deck(folder, f"filter at {point.name}", point.corner, point.vdd,
                      conveyor + FILTER_BODY + start + filter_control(osdi), kit=kit,
                      options=sparse_options())
    log = runner(deck)
    dc = parse_figures(log, ["vout", "vr2"])
    if max(abs(dc["vout"] - 0.9), abs(dc["vr2"] - 0.9)) > DC_WINDOW:
        raise RuntimeError(f"filter at {point.name}: a false operating point, out at "
                           f"{dc['vout']:.4g} V and R2's middle at {dc['vr2']:.4g} V")
    if osdi is None:
        vbias = parse_figures(log, ["vbias"])["vbias"]
        if vbias < REF_FLOOR:
            raise RuntimeError(f"filter at {point.name}: the reference is off (M5's gate "
                               f"{vbias:.3f} V)")
    return apf.read_sweep(folder / SWEEP_FILE)


def run_point(point: Point, netlists: list[Path], apf_netlist: Path, osdi: Path, out: Path,
              kit: str, runner: Runner) -> tuple[dict[str, float], FilterComparison]:
    folder = out / f"{point.corner.name}_{point.vdd:g}"
    params = characterise(point, netlists + [apf_netlist], folder, kit, runner)
    f_t, h_t = run_filter(point, folder / "transistors", includes(*netlists, apf_netlist), None,
                          kit, runner)
    model = folder / "model" / "dccii_model.spice"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(lib_section(point.corner.name, params))
    conveyor = f".lib {model} {point.corner.name}\n.include {apf_netlist}\n"
    f_m, h_m = run_filter(point, folder / "model", conveyor, osdi, kit, runner)
    return params, compare_filters(f_t, h_t, f_m, h_m)


# ---- CHECK-VA: THE PORTS ------------------------------------------------------------------------

PORTS_BODY = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 dc {vcm} ac 0
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0 ac 0
Ixn 0 xn dc 0 ac 0
Iz 0 z dc 0 ac 0
Vsxp xp pxp 0
Vsxn xn pxn 0
Vsz z pz 0
Xdut y pxp pxn pz vdd vss dccii
.control
set num_threads=1
pre_osdi {osdi}
op
let vos_p_mv = (v(xp) - v(y))*1e3
let vos_n_mv = (v(xn) - v(y))*1e3
let idd_ua = -i(vdd)*1e6
print vos_p_mv vos_n_mv idd_ua
alter ixp acmag=1
ac lin 1 1meg 1meg
let zxp_re = real(v(xp)/i(vsxp))
let zxp_im = imag(v(xp)/i(vsxp))
let alpha_p_re = real(i(vsz)/i(vsxp))
let alpha_p_im = imag(i(vsz)/i(vsxp))
print zxp_re zxp_im alpha_p_re alpha_p_im
alter ixp acmag=0
alter ixn acmag=1
ac lin 1 1meg 1meg
let zxn_re = real(v(xn)/i(vsxn))
let zxn_im = imag(v(xn)/i(vsxn))
let alpha_n_re = real(-i(vsz)/i(vsxn))
let alpha_n_im = imag(-i(vsz)/i(vsxn))
print zxn_re zxn_im alpha_n_re alpha_n_im
alter ixn acmag=0
alter vy acmag=1
ac lin 1 1meg 1meg
let beta_p_re = real(v(xp)/v(y))
let beta_p_im = imag(v(xp)/v(y))
let beta_n_re = real(v(xn)/v(y))
let beta_n_im = imag(v(xn)/v(y))
let yy_re = real(-i(vy)/v(y))
let yy_im = imag(-i(vy)/v(y))
print beta_p_re beta_p_im beta_n_re beta_n_im yy_re yy_im
alter vy acmag=0
alter iz acmag=1
ac lin 1 1meg 1meg
let yz_re = real(i(vsz)/v(z))
let yz_im = imag(i(vsz)/v(z))
print yz_re yz_im
.endc
.end
"""
PORT_NAMES = ["vos_p_mv", "vos_n_mv", "idd_ua", "zxp_re", "zxp_im", "alpha_p_re", "alpha_p_im",
              "zxn_re", "zxn_im", "alpha_n_re", "alpha_n_im", "beta_p_re", "beta_p_im",
              "beta_n_re", "beta_n_im", "yy_re", "yy_im", "yz_re", "yz_im"]
VOS_FLOOR = 0.01     # mV, where an offset's 1 % would be under the simulator's tolerance


def port_misses(read: dict[str, float], p: dict[str, float]) -> list[tuple[str, str, str, str]]:
    """(figure, model reads, table gives, miss or empty) for each port figure at 1 MHz and DC."""
    want = port_figures(p)
    rows = []
    for name in ("zxp", "zxn", "alpha_p", "alpha_n", "beta_p", "beta_n", "yy", "yz"):
        got, exp = complex(read[f"{name}_re"], read[f"{name}_im"]), complex(want[name])
        size = 100 * abs(abs(got) / abs(exp) - 1)
        turn = abs(apf.wrap(math.degrees(cmath.phase(got) - cmath.phase(exp))))
        miss = []
        if size > PORT_LIMIT:
            miss.append(f"magnitude {size:.2f} % off")
        if turn > PORT_LIMIT:
            miss.append(f"phase {turn:.2f} deg off")
        rows.append((name, f"{got.real:.5g}{got.imag:+.5g}j", f"{exp.real:.5g}{exp.imag:+.5g}j",
                     ", ".join(miss)))
    for name in ("vos_p_mv", "vos_n_mv", "idd_ua"):
        got, exp = read[name], float(want[name])
        off = abs(got - exp)
        bad = off > max(abs(exp) * PORT_LIMIT / 100, VOS_FLOOR if name != "idd_ua" else 0.0)
        rows.append((name, f"{got:.5g}", f"{exp:.5g}", f"{off:.3g} off" if bad else ""))
    return rows


def check_ports(lib: Path, corner: str, osdi: Path, out: Path, kit: str, runner: Runner,
                config: Path = CONFIG) -> list[tuple[str, str, str, str]]:
    committed, _ = read_lib(lib.read_text())
    if corner not in committed:
        raise ValueError(f"the table has no corner {corner}")
    params = {n: float(v) for n, v in committed[corner].items()}
    point = next(p for p in corner_points(config) if p.corner.name == corner)
    folder = out / f"ports_{corner}"
    deck = write_deck(folder, f"ports at {point.name}", point.corner, point.vdd,
                      f".lib {lib.resolve()} {corner}\n" + PORTS_BODY.replace("{osdi}", str(osdi)),
                      kit=kit)
    return port_misses(parse_figures(runner(deck), PORT_NAMES), params)


def check(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.va check")
    ap.add_argument("--netlist", type=Path, action="append",
                    help="the conveyor's netlists (default: build/netlist/dccii.spice)")
    ap.add_argument("--apf", type=Path, default=ROOT / "build" / "netlist" / "apf.spice")
    ap.add_argument("--osdi", type=Path, default=OSDI)
    ap.add_argument("--lib", type=Path, default=LIB)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    netlists = [n.resolve() for n in (a.netlist or [ROOT / "build" / "netlist" / "dccii.spice"])]
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        for n in netlists + [a.apf, ROOT / "build" / "netlist" / "apf_lone.spice"]:
            if not n.is_file():
                raise FileNotFoundError(f"{n} is missing: run `make netlist` first")
        if not a.osdi.is_file():
            raise FileNotFoundError(f"{a.osdi} is missing: run `make views` first")
        if not a.lib.is_file():
            raise FileNotFoundError(f"{a.lib} is missing: the parameter table")
        osdi = a.osdi.resolve()
        points = corner_points(a.config)
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(run_point, p, netlists, a.apf.resolve(), osdi, a.out, a.kit,
                                   runner) for p in points]
            results = [(p, fut.result()[1]) for p, fut in zip(points, futures)]
        ports = check_ports(a.lib, "tt", osdi, a.out, a.kit, runner, a.config)
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"check-va: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    text = filter_table(results) + "\n\n" + ports_table(ports)
    print(text)
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "table.md").write_text(text + "\n")
    missed = [f"{p.name}: {m}" for p, c in results for m in c.misses()]
    missed += [f"tt ports: {name} {m}" for name, _, _, m in ports if m]
    for m in missed:
        print(f"check-va: miss: {m}")
    wp, wc = worst(results)
    fp = "none" if wc.fp_difference is None else f"{wc.fp_difference:.3f} %"
    held = sum(1 for *_, m in ports if not m)
    print(f"check-va: worst filter at {wp.name}: fp {fp}, phase {wc.phase_difference:.3f} deg, "
          f"|H| {wc.gain_difference:.3f} dB (limits {FP_LIMIT:g} %, {PHASE_LIMIT:g} deg, "
          f"{GAIN_LIMIT:g} dB); {held} of {len(ports)} port figures at tt within "
          f"{PORT_LIMIT:g} % and {PORT_LIMIT:g} deg of the table; {len(results)} points, "
          f"{time.monotonic() - t0:.1f} s: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


def filter_table(results: list[tuple[Point, FilterComparison]]) -> str:
    def num(v: float | None, scale: float = 1.0, digits: int = 4) -> str:
        return "none" if v is None else f"{v / scale:.{digits}f}"
    rows = ["| point | fp transistors MHz | fp model MHz | fp difference % | phase at fp deg | "
            "greatest |H| difference dB |", "|---|---|---|---|---|---|"]
    for p, c in results:
        rows.append(f"| {p.name} | {num(c.fp_transistors, 1e6)} | {num(c.fp_model, 1e6)} | "
                    f"{num(c.fp_difference, 1, 3)} | {c.phase_difference:.3f} | "
                    f"{c.gain_difference:.4f} |")
    return "\n".join(rows)


def ports_table(rows: list[tuple[str, str, str, str]]) -> str:
    out = ["| figure at tt | model | table | miss |", "|---|---|---|---|"]
    out += [f"| {n} | {got} | {exp} | {m or 'none'} |" for n, got, exp, m in rows]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    commands = {"table": table_command, "compare": compare_command, "check": check}
    if args[:1] and args[0] in commands:
        return commands[args[0]](args[1:])
    print("usage: python -m tubas.va {table,compare,check} [options]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
