from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tubas.apf import Point, corner_points
from tubas.header import KIT
from tubas.netlist import includes
from tubas.ngspice import CONFIG, ROOT, bench_body, parse_figures, run_ngspice, write_deck

OUT = ROOT / "build" / "zpath"
CLASSAB = ["push_p", "pull_p", "push_n", "pull_n", "vbias"]

# The class-AB partners' copies (docs/design.md, section 13). M14 and M2 carry what an x port
# sources beyond the feedback device's quiescent current; each gets a P diode in its drain. The
# xp copy M41 sources into z, so that Iz follows Ixp when current is pulled out of xp; the xn copy
# M43 turns at the N mirror M44, M45 and sinks from z.
PARTNER_DEVICES = """\
* M40, M41: P diode in M14's drain and its copy into z (xp pulled: Iz follows Ixp)
XM40 q14 q14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} m={mp} mult={mp}
XM41 z q14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} m={mp} mult={mp}
* M42, M43: P diode in M2's drain and its copy into the N mirror M44, M45, which sinks from z
XM42 q2 q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} m={mp} mult={mp}
XM43 r2 q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} m={mp} mult={mp}
XM44 r2 r2 vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln} m={mn} mult={mn}
XM45 z r2 vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln} m={mn} mult={mn}
"""
PARTNER_SIZES = {"wp": 5, "lp": 0.5, "mp": 4, "wn": 4.5, "ln": 0.75, "mn": 4}


def partner(text: str, sizes: dict[str, float] = PARTNER_SIZES, own_body: bool = False,
            body: str | None = None, fingers: int | None = None) -> str:
    """The conveyor's netlist with the class-AB partners' currents copied to z; with own_body,
    M14 and M2 have their bodies at their sources, as M1's is at y; body "y" puts both in the y
    tub instead. fingers sets M14's and M2's finger count."""
    xp_body = "xp" if own_body else (body or "vss")
    xn_body = "xn" if own_body else (body or "vss")
    out, n = re.subn(r"^XM14\s+vdd\s+a\s+xp\s+vss\s", f"XM14 q14 a xp {xp_body} ", text,
                     flags=re.M)
    out, k = re.subn(r"^XM2\s+vdd\s+a\s+xn\s+vss\s", f"XM2 q2 a xn {xn_body} ", out, flags=re.M)
    if n != 1 or k != 1:
        raise ValueError("the netlist has no M14 and M2 with their drains at vdd")
    if fingers is not None:
        out, n = re.subn(r"^(XM(?:14|2) q\S+ a x[pn] \S+ \S+ .*) m=\d+ mult=\d+",
                         rf"\1 m={fingers} mult={fingers}", out, flags=re.M)
        if n != 2:
            raise ValueError("M14 and M2 carry no finger count")
    if out.count(".ends dccii") != 1:
        raise ValueError("the netlist has no single .ends dccii")
    return out.replace(".ends dccii", PARTNER_DEVICES.format(**sizes) + ".ends dccii")


def candidate(netlist: Path, folder: Path, own_body: bool = False) -> Path:
    """A partner-copy candidate beside a copy of the bias cell's netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "dccii.spice"
    out.write_text(partner(netlist.read_text(), own_body=own_body))
    shutil.copy(netlist.parent / "bias.spice", folder / "bias.spice")
    return out


def classab_point(point: Point, netlist: Path, folder: Path, kit: str) -> dict[str, float]:
    deck = write_deck(folder / f"{point.corner.name}_{point.vdd:g}", f"classab at {point.name}",
                      point.corner, point.vdd, includes(netlist) + bench_body("classab"), kit=kit)
    return parse_figures(run_ngspice(deck), CLASSAB)


def classab(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.zpath classab")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "dccii.spice")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        designs = [("committed", a.netlist.resolve()),
                   ("partner copy", candidate(a.netlist.resolve(), a.out / "partner")),
                   ("partner copy, own body", candidate(a.netlist.resolve(), a.out / "body",
                                                        own_body=True))]
        points = corner_points()
        jobs = [(label, net, p) for label, net in designs for p in points]
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(classab_point, p, net,
                                   a.out / "classab" / label.replace(",", "").replace(" ", "_"),
                                   a.kit) for label, net, p in jobs]
            results = [(label, p, f.result()) for (label, _, p), f in zip(jobs, futures)]
    except Exception as e:
        print(f"zpath: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("| design | point | push_p % | pull_p % | push_n % | pull_n % | M5's gate V |")
    print("|---|---|---|---|---|---|---|")
    for label, p, f in results:
        print(f"| {label} | {p.name} | {f['push_p']:.2f} | {f['pull_p']:.2f} | {f['push_n']:.2f} "
              f"| {f['pull_n']:.2f} | {f['vbias']:.3f} |")
    for label, _ in designs:
        worst = {k: max(f[k] for lab, _, f in results if lab == label) for k in CLASSAB[:4]}
        print(f"zpath: {label}: greatest error " + ", ".join(f"{k} {v:.2f} %"
                                                             for k, v in worst.items()))
    print(f"zpath: {len(results)} runs, {time.monotonic() - t0:.1f} s")
    return 0


# ---- RX UNDER MISMATCH (design review DR32) --------------------------------------------------------

RX_FIGURES = ["rxn", "ib", "voff"]
RX_BODY = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vy y 0 {vcm}
Rxp xp cm 10k
Rxn xn cm 10k
Rz z cm 1k
Ixn 0 xn dc 0 ac 1
Vsxn xn pxn 0
Xdut y xp pxn z vdd vss dccii
.option gminsteps=0
.nodeset v(xdut.xbias.e1)=0.6 v(xdut.xbias.n2)=0.6
.option keepopinfo
.control
set num_threads=1
ac lin 1 1meg 1meg
let rxn = abs(v(xn)/i(vsxn))
print rxn
setplot op1
let ib = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let voff = (v(xdut.xbias.n2) - v(xdut.xbias.e1))*1e3
print ib voff
.endc
.end
"""
SEEDS = range(1, 41)
R1_LINE = re.compile(r"^(XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po) w=\S+ l=\S+", re.M)
LOAD_LINE = re.compile(r"^(XM[34] \S+ a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=\S+ l=\S+) m=\d+ mult=\d+",
                       re.M)

# The reference's variants: R1 of four times the width and length (and longer still, for the
# same current), and the amplifier's P load of four times the fingers.
VARIANTS = {
    "committed": {},
    "load x4": {"load": 8},
    "R1 x16 area": {"r1": (1.41, 6.45)},
    "R1 x16 area, same current": {"r1": (1.41, 7.8)},
    "R1 x16 area, same current, load x4": {"r1": (1.41, 7.8), "load": 8},
}


def bias_variant(text: str, r1: tuple[float, float] | None = None, load: int | None = None) -> str:
    out = text
    if r1 is not None:
        out, n = R1_LINE.subn(rf"\1 w={r1[0]:g} l={r1[1]:g}", out)
        if n != 1:
            raise ValueError("the bias netlist has no single R1 line")
    if load is not None:
        out, n = LOAD_LINE.subn(rf"\1 m={load} mult={load}", out)
        if n != 2:
            raise ValueError("the bias netlist has no M3 and M4 load lines")
    return out


def mean_sigma(values: list[float]) -> tuple[float, float]:
    m = sum(values) / len(values)
    return m, (sum((v - m) ** 2 for v in values) / (len(values) - 1)) ** 0.5


def rx_sample(netlist: Path, point: Point, seed: int, folder: Path, kit: str) -> dict[str, float]:
    deck = write_deck(folder / f"{seed}", f"rxn sample {seed}", point.corner, point.vdd,
                      includes(netlist) + RX_BODY, kit=kit, seed=seed)
    return parse_figures(run_ngspice(deck), RX_FIGURES)


def rx(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.zpath rx")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "dccii.spice")
    ap.add_argument("--corner", default="ss_cold")
    ap.add_argument("--out", type=Path, default=OUT / "rx")
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        point = next(p for p in corner_points() if p.corner.name == a.corner)
        bias = (a.netlist.parent / "bias.spice").read_text()
        jobs = []
        for label, change in VARIANTS.items():
            folder = a.out / label.replace(",", "").replace(" ", "_")
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(a.netlist, folder / "dccii.spice")
            (folder / "bias.spice").write_text(bias_variant(bias, **change))
            jobs += [(label, folder, s) for s in SEEDS]
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(rx_sample, f / "dccii.spice", point, s, f / "runs", a.kit)
                       for _, f, s in jobs]
            got = [(label, fut.result()) for (label, _, _), fut in zip(jobs, futures)]
    except Exception as e:
        print(f"zpath: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"| reference at {point.name} | M5 current uA | its sigma % | amplifier offset sigma mV "
          "| rxn mean ohm | rxn sigma ohm | rxn mean + 3 sigma ohm |")
    print("|---|---|---|---|---|---|---|")
    for label in VARIANTS:
        rows = [f for lab, f in got if lab == label]
        ib, sib = mean_sigma([f["ib"] for f in rows])
        _, soff = mean_sigma([f["voff"] for f in rows])
        r, sr = mean_sigma([f["rxn"] for f in rows])
        print(f"| {label} | {ib:.3f} | {100 * sib / ib:.2f} | {soff:.2f} | {r:.1f} | {sr:.2f} | "
              f"{r + 3 * sr:.1f} |")
    print(f"zpath: {len(got)} runs of {len(SEEDS)} samples each, {time.monotonic() - t0:.1f} s")
    return 0


# ---- CANDIDATES OF THE THIRD ATTEMPT (docs/design.md, section 13.4) -------------------------------

# The N mirror degenerated: each feedback device and its z copy gets a res_high_po to vss, which
# divides the copies' threshold mismatch by 1 + gm Rs. The loop gain gm12 Zd that sets Rx falls by
# the same factor, so M7 and M16 get N cascodes at vcn and the followers M4, M15 (with M3, which
# they copy) a longer channel, to raise Zd.
MIRROR_LINE = r"^XM({dev}) (\S+) (d[np]) vss vss "
DEGENERATED = ("12", "24", "19", "20")


def degenerate(text: str, length: float, width: float = 1.0, cascode_sinks: bool = True,
               follower_l: float | None = None) -> str:
    out = text
    extra = []
    for dev in DEGENERATED:
        out, n = re.subn(MIRROR_LINE.format(dev=dev), rf"XM{dev} \2 \3 s{dev} vss ", out,
                         flags=re.M)
        if n != 1:
            raise ValueError(f"the netlist has no M{dev} with its source at vss")
        extra.append(f"XRS{dev} s{dev} vss vss sky130_fd_pr__res_high_po w={width:g} l={length:g} m=1")
    if cascode_sinks:
        for dev, node in (("7", "dn"), ("16", "dp")):
            out, n = re.subn(rf"^XM{dev} {node} ibias vss vss ", f"XM{dev} k{dev} ibias vss vss ",
                             out, flags=re.M)
            if n != 1:
                raise ValueError(f"the netlist has no M{dev} sinking from {node}")
            extra.append(f"XMC{dev} {node} vcn k{dev} vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 "
                         "m=2 mult=2")
    if follower_l is not None:
        for dev in ("3", "4", "15"):
            out, n = re.subn(rf"^(XM{dev} .*sky130_fd_pr__pfet_01v8_lvt w=\S+) l=\S+",
                             rf"\1 l={follower_l:g}", out, flags=re.M)
            if n != 1:
                raise ValueError(f"the netlist has no P device M{dev}")
    if out.count(".ends dccii") != 1:
        raise ValueError("the netlist has no single .ends dccii")
    return out.replace(".ends dccii", "\n".join(extra) + "\n.ends dccii")


def mirror_size(text: str, w: float, l: float, m: int) -> str:
    """The N mirror (M12, M24, M19, M20) at another W, L and finger count."""
    out = text
    for dev in DEGENERATED:
        out, n = re.subn(rf"^(XM{dev} \S+ d[np] \S+ vss sky130_fd_pr__nfet_01v8_lvt) w=\S+ l=\S+ "
                         rf"m=\d+ mult=\d+", rf"\1 w={w:g} l={l:g} m={m} mult={m}", out, flags=re.M)
        if n != 1:
            raise ValueError(f"the netlist has no N mirror device M{dev}")
    return out


def fingers(text: str, heads: dict[str, str], m: int) -> str:
    """Each named device's line, whose start matches its head up to w and l, at m fingers."""
    out = text
    for dev, head in heads.items():
        out, n = re.subn(rf"^({head} w=\S+ l=\S+) m=\d+ mult=\d+", rf"\1 m={m} mult={m}", out,
                         flags=re.M)
        if n != 1:
            raise ValueError(f"the netlist has no {dev} as {head!r}")
    return out


def p_mirror_fingers(text: str, m: int) -> str:
    """The xn path's P mirror (M21, M18) at another finger count."""
    return fingers(text, {f"M{d}": rf"XM{d} \S+ m vdd vdd sky130_fd_pr__pfet_01v8"
                          for d in ("21", "18")}, m)


def source_fingers(text: str, m: int) -> str:
    """The P sources into the x ports (M10, M13) at another finger count."""
    return fingers(text, {f"M{d}": rf"XM{d} {port} pb vdd vdd sky130_fd_pr__pfet_01v8_lvt"
                          for d, port in (("10", "xn"), ("13", "xp"))}, m)

CANDIDATES = {
    "committed": lambda t: t,
    "partner copied, M14 and M2 in the y tub, 8 fingers": lambda t: partner(t, body="y", fingers=8),
    "partner copied, M14 and M2 in the y tub, 16 fingers": lambda t: partner(t, body="y", fingers=16),
    "N mirror degenerated, l 2.5 um": lambda t: degenerate(t, 2.5, cascode_sinks=False),
    "N mirror degenerated, l 10 um, sinks cascoded": lambda t: degenerate(t, 10.0),
    "N mirror degenerated, l 10 um, sinks cascoded, followers l 2 um":
        lambda t: degenerate(t, 10.0, follower_l=2.0),
    "N mirror degenerated, l 20 um, sinks cascoded, followers l 2 um":
        lambda t: degenerate(t, 20.0, follower_l=2.0),
    "N mirror in stronger inversion, w 2 um, l 2 um, 4 fingers": lambda t: mirror_size(t, 2, 2, 4),
    "N mirror in stronger inversion, w 1 um, l 3 um, 4 fingers": lambda t: mirror_size(t, 1, 3, 4),
    "N mirror in stronger inversion, w 2 um, l 4 um, 8 fingers": lambda t: mirror_size(t, 2, 4, 8),
    "P mirror at 4 fingers": lambda t: p_mirror_fingers(t, 4),
    "P mirror at 8 fingers": lambda t: p_mirror_fingers(t, 8),
    "P mirror at 4 fingers, sources at 22 fingers": lambda t: source_fingers(p_mirror_fingers(t, 4), 22),
    "P mirror at 4 fingers, sources at 23 fingers": lambda t: source_fingers(p_mirror_fingers(t, 4), 23),
}
RX_SEEDS = range(1001, 1017)  # the study's 16 samples


def conveyor_study() -> tuple[list, list, object]:
    """The conveyor's binding rows, their points and its spread's samples, as its study runs
    them."""
    from tubas.netlist import load_design
    from tubas.sizer import configuration
    from tubas.sizer.block import block_of, design_path, spread_samples
    rows = configuration.read_rows(CONFIG, cell="dccii")
    design = load_design(design_path("dccii"))
    return rows, configuration.read_points(CONFIG, rows), spread_samples(block_of(design), CONFIG)


def candidate_runs(label: str, netlist: Path, rows, points, spread, out: Path, kit: str,
                   workers: int) -> dict:
    from tubas.sizer import evaluation
    figures = evaluation.evaluate(netlist, rows, points, out / "rows", workers, spread)
    values, samples = figures.values, figures.spread
    ss = next(p for p in corner_points() if p.corner.name == "ss_cold")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        ab = [pool.submit(classab_point, p, netlist, out / "classab", kit) for p in corner_points()]
        rx = [pool.submit(rx_sample, netlist, ss, s, out / "rx", kit) for s in RX_SEEDS]
        ab = [f.result() for f in ab]
        rx = [f.result() for f in rx]
    return {"values": values, "samples": samples, "classab": ab, "rxn": [f["rxn"] for f in rx]}


def judged(rows, values: dict) -> list[str]:
    """Rows past their limit on the schematic, before the guard bands, with where."""
    missed = []
    for r in rows:
        for (name, where), v in values.items():
            if name == r.name and ((r.min is not None and v < r.min)
                                   or (r.max is not None and v > r.max)):
                missed.append(f"{name} {v:.4g} at {where}")
    return missed


def candidates(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="tubas.zpath candidates")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "dccii.spice")
    ap.add_argument("--out", type=Path, default=OUT / "candidates")
    ap.add_argument("--only", nargs="+", default=None, help="labels of CANDIDATES to run")
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    from tubas.sizer import constraints
    t0 = time.monotonic()
    rows, points, spread = conveyor_study()
    text = a.netlist.read_text()
    failed = 0
    lines = ["| candidate | alpha_p mean -/+ 3 sigma | alpha_n mean -/+ 3 sigma | least bw_p, bw_n MHz "
             "| greatest idd uA | greatest damp | rxn mean + 3 sigma at ss_cold ohm "
             "| greatest classab push_p, pull_p, push_n, pull_n % | rows past their limit |",
             "|---|---|---|---|---|---|---|---|---|"]
    unknown = [label for label in a.only or [] if label not in CANDIDATES]
    if unknown:
        print(f"zpath: no candidate {unknown[0]!r}", file=sys.stderr)
        return 2
    for label, make in CANDIDATES.items():
        if a.only and label not in a.only:
            continue
        folder = a.out / re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
        folder.mkdir(parents=True, exist_ok=True)
        try:
            net = folder / "dccii.spice"
            net.write_text(make(text))
            shutil.copy(a.netlist.parent / "bias.spice", folder / "bias.spice")
            got = candidate_runs(label, net, rows, points, spread, folder, a.kit, a.workers)
        except Exception as e:
            print(f"zpath: {label}: FAILED, could not run: {type(e).__name__}: "
                  f"{str(e).splitlines()[0]}", file=sys.stderr)
            lines.append(f"| {label} | failed | | | | | | | {type(e).__name__} |")
            failed += 1
            continue
        v = got["values"]
        ap_lo, ap_hi = constraints.spread(got["samples"]["alpha_p"])
        an_lo, an_hi = constraints.spread(got["samples"]["alpha_n"])
        least = lambda n: min(x for (k, _), x in v.items() if k == n)  # noqa: E731
        most = lambda n: max(x for (k, _), x in v.items() if k == n)  # noqa: E731
        ab = {k: max(f[k] for f in got["classab"]) for k in CLASSAB[:4]}
        _, rx_hi = constraints.spread(got["rxn"])
        missed = judged(rows, v)
        lines.append(f"| {label} | {ap_lo:.3f} to {ap_hi:.3f} | {an_lo:.3f} to {an_hi:.3f} | "
                     f"{least('bw_p'):.0f}, {least('bw_n'):.0f} | {most('idd'):.1f} | "
                     f"{max(most('damp_p'), most('damp_n')):.3f} | {rx_hi:.1f} | "
                     + ", ".join(f"{ab[k]:.1f}" for k in CLASSAB[:4]) + " | "
                     + (f"{len(missed)}: {'; '.join(missed[:3])}" if missed else "none") + " |")
        print(lines[-1], flush=True)
    print("\n".join(lines))
    print(f"zpath: {time.monotonic() - t0:.0f} s" + (f", {failed} candidates FAILED to run"
                                                     if failed else ""))
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    commands = {"classab": classab, "rx": rx, "candidates": candidates}
    if args[:1] and args[0] in commands:
        return commands[args[0]](args[1:])
    print("usage: python -m tubas.zpath {classab,rx,candidates} [options]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
