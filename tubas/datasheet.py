from __future__ import annotations

import argparse
import math
import os
import re
import struct
import sys
import time
import tomllib
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tubas import apf, va
from tubas.header import KIT, kit_root
from tubas.ngspice import CONFIG, ROOT, parse_figures, run_ngspice, write_deck
from tubas.rowtable import limit_text, margin, row_points

OUT = ROOT / "docs" / "datasheet.md"
PLOTS = ROOT / "docs" / "datasheet"
SWEEPS = ROOT / "build" / "datasheet"
PENDING = ROOT / "signoff" / "pending"
LOCKED_CORNERS = ["tt", "ss_cold", "ff_hot"]
TYPICAL = ("tt vdd=1.8", "tt")
CELLS = ["dccii", "apf", "bias"]

# Printed resolution of rows whose figure scatters from run to run past the fourth digit (four
# sign-off runs of one design, HELD_TEXT): the transient peaks and settling figures, and Rz, which
# moves with the extraction's resistor network.
RESOLUTION = {"iy_ramp": 1.0, "damp_p": 0.001, "damp_n": 0.001, "ring_p": 0.001,
              "ring_n": 0.001, "rz": 10.0}
DIGITS = 4

Runner = Callable[[Path], str]


# ---- ROWS OF THE CONFIGURATION ------------------------------------------------------------------

def config_rows(config: Path = CONFIG) -> dict[str, dict]:
    """Every [[spec]] of the configuration and the locked file it includes, with its kind:
    binding or stretch for the locked file's rows, own or own stretch for the project's."""
    def load(path: Path, locked: bool) -> dict[str, dict]:
        with path.open("rb") as fh:
            data = tomllib.load(fh)
        out: dict[str, dict] = {}
        if data.get("include"):
            out.update(load(path.parent.parent / data["include"], True))
        for spec in data.get("spec", []):
            kind = ("binding" if locked else "own") if not spec.get("stretch") else (
                "stretch" if locked else "own stretch")
            out[spec["name"]] = dict(spec, kind=kind)
        return out
    return load(config, False)


def figure(row: str, value: float) -> str:
    """A row's figure at its printed resolution."""
    step = RESOLUTION.get(row)
    if step is None:
        return significant(value)
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{round(value / step) * step:.{decimals}f}"


def significant(value: float) -> str:
    """DIGITS significant digits, trailing zeros kept."""
    text = f"{value:#.{DIGITS}g}"
    return text[:-1] if text.endswith(".") else text


def point_words(point: str) -> str:
    return point.replace(" vdd=", " ") + (" V" if " vdd=" in point else "")


@dataclass(frozen=True)
class Summary:
    row: str
    unit: str
    least: tuple[float, str]
    typical: float
    greatest: tuple[float, str]
    limit: str
    kind: str
    margin: float | None     # least over the points, as a share of the limit


def summarise(name: str, spec: dict, values: dict[tuple[str, str], float],
              config: Path) -> Summary:
    """Least, typical (tt) and greatest of a row over the points where signoff judges it; the
    first point in the configuration's order wins a tie. A missing point is an error."""
    points = row_points(config, spec)
    got = []
    for p in points:
        if (name, p) not in values:
            raise ValueError(f"row {name} has no value at {p} in the run")
        got.append((values[(name, p)], p))
    typical = next((values[(name, p)] for p in TYPICAL if (name, p) in values), None)
    if typical is None:
        raise ValueError(f"row {name} has no value at tt")
    least = min(got, key=lambda t: t[0])
    greatest = max(got, key=lambda t: t[0])
    m = None
    if "min" in spec or "max" in spec:
        m = min(margin(spec, v) for v, _ in got)
    return Summary(name, spec.get("unit", ""), least, typical, greatest,
                   limit_text(spec) or "none", spec["kind"], m)


@dataclass(frozen=True)
class Mismatch:
    row: str
    unit: str
    statistic: str
    samples: int
    where: str
    values: tuple[float, ...]
    limit: str
    kind: str
    margin: float | None


WHERE_SAMPLES = re.compile(r"^(\w+), (\S+) of (\d+) samples$")


def summarise_mismatch(name: str, spec: dict, records: list[tuple[str, float]]) -> Mismatch:
    """A mismatch row: its statistic over the samples, one figure (or two for 3sigma)."""
    if not records:
        raise ValueError(f"row {name} is missing from the run")
    m = WHERE_SAMPLES.match(records[0][0])
    if not m:
        raise ValueError(f"row {name}: '{records[0][0]}' names no statistic and sample count")
    vals = tuple(v for _, v in records)
    want = 2 if spec.get("statistic") == "3sigma" else 1
    if len(vals) != want:
        raise ValueError(f"row {name}: {len(vals)} figures, not {want}")
    mg = None
    if "min" in spec or "max" in spec:
        mg = min(margin(spec, v) for v in vals)
    return Mismatch(name, spec.get("unit", ""), m.group(2), int(m.group(3)), m.group(1), vals,
                    limit_text(spec) or "none", spec["kind"], mg)


# ---- READING THE RUN ----------------------------------------------------------------------------

@dataclass
class Tables:
    rows: dict[str, list[Summary]]          # by cell
    mismatch: list[Mismatch]
    areas: dict[str, float]                 # um2 by cell
    area_rows: dict[str, dict]              # the area row of a cell that has one
    report: dict


def read_tables(folder: Path, config: Path = CONFIG) -> Tables:
    report = va.read_report(folder, ("version", "verdict", "not_run", "checks", "figures"))
    records = va.read_records(folder / "spec" / "values.csv")
    values = {(r, w): v for r, w, v in records}
    rows: dict[str, list[Summary]] = {c: [] for c in CELLS}
    mismatch = []
    area_rows = {}
    for name, spec in config_rows(config).items():
        if spec["figure"].endswith(".area_um2"):
            area_rows[spec["figure"].split(".")[0]] = spec
            continue
        if "samples" in spec:
            mismatch.append(summarise_mismatch(name, spec,
                                               [(w, v) for r, w, v in records if r == name]))
            continue
        cell = spec.get("cell", "dccii")
        rows.setdefault(cell, []).append(summarise(name, spec, values, config))
    areas = {}
    for cell in CELLS:
        key = f"{cell}.area_um2"
        if key not in report["figures"]:
            raise ValueError(f"report.json has no {key}")
        areas[cell] = float(report["figures"][key])
    return Tables(rows, mismatch, areas, area_rows, report)


# ---- THE DOCUMENT -------------------------------------------------------------------------------

def pct(m: float | None) -> str:
    return "none" if m is None else f"{100 * m:.1f} %"


def rows_table(summaries: list[Summary]) -> list[str]:
    out = ["| row | unit | least | at | typical | greatest | at | limit | kind | margin |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for s in summaries:
        out.append(f"| {s.row} | {s.unit} | {figure(s.row, s.least[0])} | "
                   f"{point_words(s.least[1])} | {figure(s.row, s.typical)} | "
                   f"{figure(s.row, s.greatest[0])} | {point_words(s.greatest[1])} | {s.limit} | "
                   f"{s.kind} | {pct(s.margin)} |")
    return out


def mismatch_table(rows: list[Mismatch]) -> list[str]:
    out = ["| row | unit | statistic | samples | at | low | high | limit | kind | margin |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for m in rows:
        low = figure(m.row, m.values[0])
        high = figure(m.row, m.values[-1]) if len(m.values) > 1 else "none"
        out.append(f"| {m.row} | {m.unit} | {m.statistic} | {m.samples} | {m.where} | {low} | "
                   f"{high} | {m.limit} | {m.kind} | {pct(m.margin)} |")
    return out


def areas_table(areas: dict[str, float], limits: dict[str, dict]) -> list[str]:
    out = ["| cell | area um2 | limit | kind | margin |", "|---|---|---|---|---|"]
    for c, a in areas.items():
        spec = limits.get(c)
        if spec is None:
            out.append(f"| {c} | {a:.0f} | none | none | none |")
        else:
            out.append(f"| {c} | {a:.0f} | {limit_text(spec)} | {spec['kind']} | "
                       f"{pct(margin(spec, a))} |")
    return out


def model_table(lib: Path = va.LIB) -> list[str]:
    cards, _ = va.read_lib(lib.read_text())
    for c in LOCKED_CORNERS:
        if c not in cards:
            raise ValueError(f"the model's table has no corner {c}")
    out = ["| parameter | unit | " + " | ".join(LOCKED_CORNERS) + " |",
           "|---|---|" + "---|" * len(LOCKED_CORNERS)]
    for name, unit in va.PARAMS:
        out.append(f"| {name} | {unit or '-'} | " + " | ".join(cards[c][name]
                                                            for c in LOCKED_CORNERS) + " |")
    return out


def pending_rows(path: Path = PENDING) -> list[str]:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return [ln.rstrip() for ln in path.read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]


def header(report: dict, commit: str) -> list[str]:
    return ["# dccii datasheet", "",
            f"Generated by `make datasheet` (`python -m tubas.datasheet write`) from the whole run "
            f"`signoff run signoff/dccii.toml` at commit {commit}, signoff {report['version']}, "
            f"verdict SIGNOFF {report['verdict']}; do not edit. `make check-datasheet` holds its "
            "tables to CI's own run and its plots to the design files as committed.", ""]


def describe(lib: Path = va.LIB) -> list[str]:
    """Description, pins and operating conditions; DC levels of the x ports from the model."""
    from tubas.bias import area_ratio
    from tubas.netlist import load_design
    n = area_ratio(load_design(ROOT / "design" / "bias.toml"))
    cards, _ = va.read_lib(lib.read_text())
    tt = cards["tt"]
    vos_p, vos_n = float(tt["vos_p"]) * 1e3, float(tt["vos_n"]) * 1e3
    return [
        "## Description", "",
        "The class-AB translinear-loop second-generation differential current conveyor (DCCII) "
        "of the DCCII paper, with super-source-follower x ports, on sky130 at one 1.8 V supply "
        "with signal ground at 0.9 V. Currents are taken into the terminals: Vxp = Vxn = Vy and "
        "Iz = Ixp - Ixn. Its PTAT bias reference (cell bias) sits inside it. With it come the "
        "paper's first-order all-pass filter (cell apf) and the reference on its own.", "",
        "## Pins", "",
        "| cell | pin | role | DC level |", "|---|---|---|---|",
        "| dccii | y | voltage input, high impedance | driven, signal ground 0.9 V |",
        f"| dccii | xp | voltage follower of y, current input | y plus {vos_p:.1f} mV at tt |",
        f"| dccii | xn | voltage follower of y, current input | y plus {vos_n:.1f} mV at tt |",
        "| dccii | z | current output, Iz = Ixp - Ixn | set by its load |",
        "| dccii | vdd | supply | 1.62 to 1.98 V |",
        "| dccii | vss | ground | 0 V |",
        "| apf | in | filter input, at y | signal ground 0.9 V |",
        "| apf | out | filter output, at z, loaded inside by R3; output impedance R3 in parallel "
        "with Rz, about 40 kohm; the figures hold with no load beyond R3, so a following stage "
        "needs a buffer | 0.9 V nominal; mismatch moves it by R3 times z's DC offset current |",
        "| apf | vcm | signal ground for R2, R3 and C1 | 0.9 V |",
        "| apf | vdd, vss | supply, ground | as dccii |",
        "| bias | iout | mirrored PTAT current, into an N diode | the diode's gate |",
        "| bias | vdd, vss | supply, ground | as dccii |", "",
        "## Operating conditions", "",
        "| condition | value |", "|---|---|",
        "| supply | 1.62 to 1.98 V |",
        "| temperature | -40 to 125 C |",
        "| signal ground | 0.9 V at every supply |",
        "| x-port load | 0.2 pF rated on each x port |",
        "| y input and x-port current range | characterised for small signals about 0.9 V only; "
        "no input range is measured |",
        f"| bias current's law | I = Vt ln(N) / R1, N = {n:g} (Q2's pnp_05v5 emitter area over "
        "Q1's), R1 of res_xhigh_po |",
        "| process corners | tt, ss and ff with their passives, and the crossing corners of the "
        "sign-off configuration |", ""]


def tables_text(t: Tables) -> list[str]:
    out = ["## Rows", "",
           "Each row over the points where signoff judges it, on the extracted netlists: least, "
           "typical (tt, 1.8 V where the row runs at three supplies) and greatest, with the point "
           "of each. Margin is the least distance inside the limit over the points, as a share of "
           "the limit; a negative margin is a miss. Binding and own rows gate the sign-off; "
           "stretch rows are measured and printed.", ""]
    for cell in CELLS:
        out += [f"### {cell}", ""] + rows_table(t.rows.get(cell, [])) + [""]
    out += ["## Mismatch rows", "", "Fixed-seed mismatch samples at the corner each row names.", ""]
    out += mismatch_table(t.mismatch) + [""]
    out += ["## Areas", "", "Bounding box of each drawn cell.", ""] + areas_table(t.areas, t.area_rows) + [""]
    out += ["## Verilog-A model at the locked corners", "",
            "The parameters of va/dccii.va in va/dccii.lib (docs/va.md), as printed there.", ""]
    out += model_table() + [""]
    return out


# ---- PLOTS --------------------------------------------------------------------------------------

CONVEYOR_BODY = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 dc {vcm} ac 0
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixp 0 xp dc 0 ac 1
Ixn 0 xn dc 0 ac 0
Vsxp xp pxp 0
Vsxn xn pxn 0
Vsz z pz 0
Xdut y pxp pxn pz vdd vss dccii
.option gminsteps=0
.nodeset v(xdut.xbias_e1)=0.6 v(xdut.xbias_n2)=0.6
.option keepopinfo
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
setplot op1
let vbias = v(xdut.ibias)
print vbias
setplot ac1
let alpha_p = mag(i(vsz)/i(vsxp))
let zxp = mag(v(xp)/i(vsxp))
wrdata xp_drive.txt alpha_p zxp
alter ixp acmag=0
alter ixn acmag=1
ac dec 20 10k 10g
let alpha_n = mag(-i(vsz)/i(vsxn))
let zxn = mag(v(xn)/i(vsxn))
wrdata xn_drive.txt alpha_n zxn
alter ixn acmag=0
alter vy acmag=1
ac dec 20 10k 10g
let beta_p = mag(v(xp)/v(y))
let beta_n = mag(v(xn)/v(y))
wrdata y_drive.txt beta_p beta_n
.endc
.end
"""

REFERENCE_BODY = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsense iout load 0
Xload load load vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1 mult=1
Xdut iout vdd vss bias
.option gminsteps=0
.nodeset v(xdut.e1)=0.6 v(xdut.n2)=0.6
.control
set num_threads=1
op
let iout_ua = i(vsense)*1e6
print iout_ua
.endc
.end
"""
TEMPERATURES = list(range(-40, 126, 15))


FIXED_WIDTH = re.compile(r"sky130_fd_pr__res_(x?high)_po_(\d+)p(\d+) l=")


def extracted(folder: Path, cell: str) -> Path:
    """The run's extracted netlist of a cell, with Magic's fixed-width resistor names written back
    as the kit's resistors at the width each name gives, which the corner header loads."""
    src = folder / "netlists" / f"{cell}.spice"
    if not src.is_file():
        raise FileNotFoundError(f"{src} is missing: the run extracted no {cell}")
    text = FIXED_WIDTH.sub(r"sky130_fd_pr__res_\1_po w=\2.\3 l=", src.read_text())
    out = SWEEPS / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def read_columns(path: Path, names: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    """wrdata's single-scale file: frequency, then one column each."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the sweep was not written")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0][0] != "frequency" or lines[0][1:] != names:
        raise ValueError(f"{path}: header is not frequency {' '.join(names)}")
    f, cols = [], {n: [] for n in names}
    for row in lines[1:]:
        vals = [float(v) for v in row]
        if len(vals) != len(names) + 1 or not all(math.isfinite(v) for v in vals):
            raise ValueError(f"{path}: a garbled line: {' '.join(row)}")
        f.append(vals[0])
        for n, v in zip(names, vals[1:]):
            cols[n].append(v)
    return f, cols


def conveyor_sweep(corner: str, netlist: Path, kit: str, runner: Runner) -> dict:
    point = next(p for p in apf.corner_points() if p.corner.name == corner)
    folder = SWEEPS / f"conveyor_{corner}"
    for name in ("xp_drive.txt", "xn_drive.txt", "y_drive.txt"):
        (folder / name).unlink(missing_ok=True)
    deck = write_deck(folder, f"conveyor sweeps at {point.name}", point.corner, point.vdd,
                      f".include {netlist}\n" + CONVEYOR_BODY, kit=kit)
    vbias = parse_figures(runner(deck), ["vbias"])["vbias"]
    if vbias < va.REF_FLOOR:
        raise RuntimeError(f"conveyor sweeps at {point.name}: the reference is off ({vbias:.3f} V)")
    f, xp = read_columns(folder / "xp_drive.txt", ["alpha_p", "zxp"])
    _, xn = read_columns(folder / "xn_drive.txt", ["alpha_n", "zxn"])
    _, y = read_columns(folder / "y_drive.txt", ["beta_p", "beta_n"])
    return {"f": f, **xp, **xn, **y}


def reference_sweep(corner: str, netlist: Path, kit: str, runner: Runner) -> list[float]:
    """The reference's output current in uA at each of TEMPERATURES, one operating point each."""
    point = next(p for p in apf.corner_points() if p.corner.name == corner)
    out = []
    for t in TEMPERATURES:
        at = type(point.corner)(point.corner.name, point.corner.process, float(t),
                                point.corner.res, point.corner.cap)
        deck = write_deck(SWEEPS / f"reference_{corner}" / f"{t}", f"reference at {t} C", at,
                          point.vdd, f".include {netlist}\n" + REFERENCE_BODY, kit=kit)
        out.append(parse_figures(runner(deck), ["iout_ua"])["iout_ua"])
    return out


def alpha_samples(folder: Path) -> tuple[list[float], list[float]]:
    """alpha_p and alpha_n of each mismatch sample of the run's itransfer bench."""
    runs = sorted((folder / "spec" / "itransfer").glob("tt_sample_*"))
    if not runs:
        raise FileNotFoundError("the run holds no itransfer mismatch samples")
    a_p, a_n = [], []
    for r in runs:
        fig = parse_figures((r / "run.log").read_text(), ["alpha_p", "alpha_n"])
        a_p.append(fig["alpha_p"])
        a_n.append(fig["alpha_n"])
    return a_p, a_n


def save(fig, path: Path, sha: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Description": f"design sha256 {sha}"})


def png_text(path: Path) -> dict[str, str]:
    """The tEXt chunks of a PNG file; a file that is not a PNG raises."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG file")
    out, k = {}, 8
    while k + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[k:k + 8])
        body = data[k + 8:k + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            out[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            out[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        k += 12 + length
    return out


PLOT_FILES = ["transfer.png", "zx.png", "filter.png", "reference.png", "alpha.png"]
AGREE = 0.5  # %, a sweep at 1 MHz against the run's own row there


def cross_check(conv: dict[str, dict], values: dict[tuple[str, str], float]) -> list[str]:
    """Each sweep at 1 MHz against the sign-off run's row at the same point: Zx against rxp and
    rxn, |alpha| and |beta| against their in-phase rows."""
    out = []
    pairs = [("zxp", "rxp"), ("zxn", "rxn"), ("alpha_p", "alpha_p"), ("alpha_n", "alpha_n"),
             ("beta_p", "beta_p"), ("beta_n", "beta_n")]
    for corner, d in conv.items():
        point = next(p for p in apf.corner_points() if p.corner.name == corner)
        k = min(range(len(d["f"])), key=lambda i: abs(math.log10(d["f"][i]) - 6))
        if abs(d["f"][k] / 1e6 - 1) > 1e-6:
            raise ValueError(f"the sweep at {corner} has no point at 1 MHz")
        where = f"{corner} vdd={point.vdd:g}"
        for sweep, row in pairs:
            if (row, where) not in values:
                raise ValueError(f"the run has no {row} at {where}")
            run = values[(row, where)]
            off = 100 * abs(d[sweep][k] / run - 1)
            if off > AGREE:
                out.append(f"{sweep} at 1 MHz, {where}: {d[sweep][k]:.5g} in the sweep, "
                           f"{run:.5g} in the run, {off:.2f} % apart")
    return out


def make_plots(folder: Path, kit: str, runner: Runner, workers: int) -> dict[str, float]:
    """The datasheet's plots from the run's extracted netlists; figures the text quotes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sha = va.design_hash()
    dccii, bias = extracted(folder, "dccii"), extracted(folder, "bias")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        conv = {c: pool.submit(conveyor_sweep, c, dccii, kit, runner) for c in LOCKED_CORNERS}
        ref = {c: pool.submit(reference_sweep, c, bias, kit, runner) for c in LOCKED_CORNERS}
        conv = {c: f.result() for c, f in conv.items()}
        ref = {c: f.result() for c, f in ref.items()}
    values = {(r, w): v for r, w, v in va.read_records(folder / "spec" / "values.csv")}
    apart = cross_check(conv, values)
    if apart:
        raise RuntimeError("the sweeps disagree with the run: " + "; ".join(apart))
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    points = {p.corner.name: p for p in apf.corner_points()}

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    for c, d in conv.items():
        db = lambda v: [20 * math.log10(x) for x in v]  # noqa: E731
        top.semilogx(d["f"], db(d["alpha_p"]), color=colours[c], label=f"alpha_p {c}")
        top.semilogx(d["f"], db(d["alpha_n"]), color=colours[c], ls="--", label=f"alpha_n {c}")
        bottom.semilogx(d["f"], db(d["beta_p"]), color=colours[c], label=f"beta_p {c}")
        bottom.semilogx(d["f"], db(d["beta_n"]), color=colours[c], ls="--", label=f"beta_n {c}")
    top.set_ylabel("|Iz/Ix| dB, z on 1 kohm")
    bottom.set_ylabel("|Vx/Vy| dB, x on 10 kohm")
    bottom.set_xlabel("frequency Hz")
    for ax in (top, bottom):
        ax.set_ylim(-12, 6)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7, ncol=3)
    save(fig, PLOTS / "transfer.png", sha)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7, 4))
    for c, d in conv.items():
        ax.loglog(d["f"], d["zxp"], color=colours[c], label=f"xp {c}")
        ax.loglog(d["f"], d["zxn"], color=colours[c], ls="--", label=f"xn {c}")
    ax.axhline(100, color="k", lw=0.8, ls=":")
    ax.set_xlabel("frequency Hz")
    ax.set_ylabel("|Zx| ohm, y at signal ground")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    save(fig, PLOTS / "zx.png", sha)
    plt.close(fig)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    fps = {}
    for c in LOCKED_CORNERS:
        f, h = apf.read_sweep(folder / "spec" / "apf" / c / apf.SWEEP_FILE)
        fps[c] = apf.simulated_fp(f, h)
        top.semilogx(f, [20 * math.log10(abs(v)) for v in h], color=colours[c], label=c)
        bottom.semilogx(f, apf.unwrapped_phase(h), color=colours[c], label=c)
    top.set_ylabel("|Vout/Vin| dB")
    top.set_ylim(-20, 6)
    bottom.set_ylabel("phase deg")
    bottom.set_xlabel("frequency Hz")
    for ax in (top, bottom):
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
    save(fig, PLOTS / "filter.png", sha)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7, 4))
    for c, i in ref.items():
        corner = points[c].corner
        ax.plot(TEMPERATURES, i, "o-", color=colours[c],
                label=f"{corner.process}, passives {corner.res}, {points[c].vdd:g} V")
    ax.set_xlabel("temperature C")
    ax.set_ylabel("iout uA into an N diode")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, PLOTS / "reference.png", sha)
    plt.close(fig)

    a_p, a_n = alpha_samples(folder)
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.hist([a_p, a_n], bins=16, label=["alpha_p", "alpha_n"])
    for edge in (0.97, 1.02):
        ax.axvline(edge, color="k", lw=0.8, ls=":")
    ax.set_xlabel("alpha at 1 MHz, z on 1 kohm")
    ax.set_ylabel(f"samples of {len(a_p)}")
    ax.legend(fontsize=8)
    save(fig, PLOTS / "alpha.png", sha)
    plt.close(fig)

    return {"iout_tt_27": interpolate(TEMPERATURES, ref["tt"], 27.0),
            **{f"fp_{c}": fps[c] for c in LOCKED_CORNERS}}


def interpolate(x: list[float], y: list[float], at: float) -> float:
    for k in range(1, len(x)):
        if x[k - 1] <= at <= x[k]:
            return y[k - 1] + (y[k] - y[k - 1]) * (at - x[k - 1]) / (x[k] - x[k - 1])
    raise ValueError(f"{at} lies outside {x[0]} to {x[-1]}")


def plots_text(commit: str, quoted: dict[str, float]) -> list[str]:
    sha = va.design_hash()[:12]
    made = (f"`make datasheet` on the extracted netlists of the run at commit {commit}, design "
            f"sha256 {sha}")
    fp = ", ".join(f"{quoted[f'fp_{c}'] / 1e6:.3f} MHz at {c}" for c in LOCKED_CORNERS)
    return [
        "## Plots", "",
        "![current and voltage transfer](datasheet/transfer.png)", "",
        "Current transfer |Iz/Ix| of each x port with z on 1 kohm, and voltage transfer |Vx/Vy| "
        f"with each x port on 10 kohm, at the three locked corners. {made}.", "",
        "![x-port impedance](datasheet/zx.png)", "",
        f"|Zx| of each x port with y at signal ground; the dotted line is the rxp and rxn limit, "
        f"which holds at 1 MHz. {made}.", "",
        "![all-pass filter](datasheet/filter.png)", "",
        f"The all-pass filter's magnitude and phase, the apf bench's sweep of the run; fp {fp}. "
        f"{made}.", "",
        "![reference current](datasheet/reference.png)", "",
        "The bias cell's output current into an N diode of the conveyor's M5 size, one operating "
        "point each 15 C, at the process, passives and supply of each locked corner; "
        f"{quoted['iout_tt_27']:.2f} uA at tt 27 C. {made}.", "",
        "![alpha over mismatch](datasheet/alpha.png)", "",
        "alpha_p and alpha_n of each fixed-seed mismatch sample of the run's itransfer bench at "
        f"tt; the dotted lines are the 0.97 to 1.02 window. {made}.", ""]


HELD_TEXT = [
    "## Held to the run", "",
    "In `make test`, after `signoff run`, `make check-datasheet` writes the tables above again "
    "from CI's own run and fails where a least, typical, greatest, mismatch, area or model "
    "figure lies further from the one printed here than 0.1 % of it or one count of its last "
    "digit, whichever is greater; where the open items below differ from signoff/pending; or "
    "where a plot's design sha256 differs from the design files as committed. The points where "
    "figures fall and the margins follow from the figures and are not compared. Magic's "
    "resistance extraction is not repeatable shape for shape, and four sign-off runs of one "
    "design (clean clones of commits 179ad8b, dc3091a and 1f5a405, and the tree of 293f3f5) "
    "scattered iy_ramp by up to 0.15 uA, damp_p by 0.0002, ring_p and ring_n by 0.0001 mV and "
    "rz by 3.4 kohm; those rows are printed in whole uA, in thousandths and in tens of kohm.", ""]


def pending_text() -> list[str]:
    return ["## Open items", "", "signoff/pending as it stands, row for row.", "", "```text"] + \
        pending_rows() + ["```", ""]


def write_command(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.datasheet write")
    ap.add_argument("run", type=Path, nargs="?", default=va.RUN)
    ap.add_argument("--commit", help="the commit the run was made at (default: HEAD)")
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        tables = read_tables(a.run)
        commit = a.commit or va.git_commit()
        quoted = make_plots(a.run, a.kit, runner, a.workers)
        text = header(tables.report, commit) + describe() + tables_text(tables) + \
            plots_text(commit, quoted) + HELD_TEXT + pending_text()
    except Exception as e:
        print(f"datasheet: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    OUT.write_text("\n".join(text))
    print(f"datasheet: {OUT} and {len(PLOT_FILES)} plots in {time.monotonic() - t0:.0f} s")
    return 0


# ---- HELD TO THE RUN ----------------------------------------------------------------------------

HELD = {"least", "typical", "greatest", "low", "high", "area um2", "tt", "ss_cold", "ff_hot"}


def parse_tables(text: str) -> dict[tuple[str, str, str], str]:
    """{(section, row key, column): cell} of every markdown table under a ## or ### heading."""
    out: dict[tuple[str, str, str], str] = {}
    section, columns = "", None
    for line in text.splitlines():
        if line.startswith("#"):
            section, columns = line.lstrip("#").strip(), None
            continue
        if not line.startswith("|"):
            columns = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if columns is None:
            columns = cells
            continue
        if set("".join(cells)) <= set("-"):
            continue
        if len(cells) != len(columns):
            raise ValueError(f"a table line of {len(cells)} cells under {len(columns)} columns: "
                             f"{line}")
        for col, cell in zip(columns[1:], cells[1:]):
            out[(section, cells[0], col)] = cell
    return out


def compare_text(committed: str, fresh: str) -> list[str]:
    """Where the committed datasheet's figures differ from the fresh ones, by va.tolerance()."""
    old, new = parse_tables(committed), parse_tables(fresh)
    out = []
    for key in sorted(set(old) | set(new)):
        if key[2] not in HELD:
            continue
        where = f"{key[0]}: {key[1]} {key[2]}"
        if key not in old:
            out.append(f"{where}: in the run, not in the datasheet")
        elif key not in new:
            out.append(f"{where}: in the datasheet, not in the run")
        elif old[key] != new[key]:
            try:
                off = abs(float(new[key]) - float(old[key]))
                allowed = va.tolerance(old[key])
            except ValueError:
                out.append(f"{where}: {new[key]} in the run, {old[key]} in the datasheet")
                continue
            if off > allowed * (1 + 1e-9):
                out.append(f"{where}: {new[key]} in the run, {old[key]} in the datasheet")
    return out


def pending_block(text: str) -> list[str]:
    m = re.search(r"^## Open items\n.*?```text\n(.*?)```", text, re.S | re.M)
    if not m:
        raise ValueError("the datasheet has no open items")
    return [ln.rstrip() for ln in m.group(1).splitlines()]


def compare_command(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.datasheet compare")
    ap.add_argument("run", type=Path, nargs="?", default=va.RUN)
    ap.add_argument("--datasheet", type=Path, default=OUT)
    ap.add_argument("--plots", type=Path, default=PLOTS)
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--pending", type=Path, default=PENDING)
    ap.add_argument("--root", type=Path, default=ROOT, help="where the design files are")
    a = ap.parse_args(argv)
    try:
        committed = a.datasheet.read_text()
        tables = read_tables(a.run, a.config)
        fresh = "\n".join(tables_text(tables))
        misses = compare_text(committed, fresh)
        if pending_block(committed) != pending_rows(a.pending):
            misses.append("the open items differ from signoff/pending as it stands")
        sha = va.design_hash(a.root)
        for name in PLOT_FILES:
            said = png_text(a.plots / name).get("Description", "")
            if said != f"design sha256 {sha}":
                misses.append(f"plot {name} says '{said}', not the design files' sha256 "
                              f"{sha[:12]}: it was made from another design")
    except Exception as e:
        print(f"datasheet: FAILED, could not compare: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for m in misses:
        print(f"datasheet: {m}")
    held = sum(1 for k in parse_tables(fresh) if k[2] in HELD)
    print(f"datasheet: {held} figures and {len(PLOT_FILES)} plots against {a.run}: "
          f"{'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    commands = {"write": write_command, "compare": compare_command}
    if args[:1] and args[0] in commands:
        return commands[args[0]](args[1:])
    print("usage: python -m tubas.datasheet {write,compare} [options]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
