"""`tubas size --start`: starting sizes of the conveyor from the gm/ID tables.

Each device role gets one gm/ID and one L: gm/ID is the lowest on the role's list whose Vdsat at
ss -40 C leaves 50 mV of margin under the role's headroom at 1.62 V, and the choice is then checked
for gm, gm/gds and fT at ff 125 C. The z-path mirrors (M19/M20, M12/M24, M21/M18) take the L whose
W·L holds their share of alpha's mismatch (design review DR6): sigma(dI/I) = gm/ID · sqrt(2) ·
A_vt / sqrt(W L), with A_vt the kit's sw_mm_vth0 of the flavour (models_global.spice). W follows
from ID/W at that gm/ID and L; the finger width of design/dccii.toml is kept and m rounds up.
The branch currents are the committed design's multiples of the bias current. The result goes to
build/size/start.toml with the equation-level Rx at ss -40 C 1.62 V, ff 125 C 1.62 V and ff 125 C
1.98 V; design/dccii.toml is only read.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from tubas.gmid import Table, load_table
from tubas.model import PORTS, Fet, from_tables, node_capacitance, read_netlist, rx_ssf
from tubas.netlist import load_design, render_cell
from tubas.ngspice import ROOT

# Bench bias current at each corner (docs/design.md section 4, the bias model's output).
IBIAS = {"tt": 4.72e-6, "ss_cold": 3.19e-6, "ff_hot": 7.41e-6}
VCM = 0.9
RX_POINTS = (("ss_cold", 1.62), ("ff_hot", 1.62), ("ff_hot", 1.98))
# The kit's Vth matching constants, V·um (sw_mm_vth0_* in continuous/models_global.spice).
A_VT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3,
        "pfet_01v8_lvt": 10.89e-3}
# alpha's window is 0.97 to 1.02 around a mean near 0.99: 3 sigma within 2 %. xp has one mirror
# on its path (M19/M20), xn two (M12/M24, M21/M18), so each of xn's gets 1/sqrt(2) of the share.
SIGMA_PATH = 0.02 / 3 * 0.9  # 10 % left for the other devices' mismatch
L_STEPS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0)
FT_MIN = 4e9  # signal-path devices: ten times the 400 MHz bandwidth of the x ports
GM_GDS_MIN = 10.0


@dataclass(frozen=True)
class Role:
    name: str
    devices: tuple[str, ...]
    gm_ids: tuple[float, ...]  # candidates, lowest first
    l: float | None  # fixed L, or None: from the mismatch bound
    headroom: float  # |Vds| the role has at ss -40 C 1.62 V (from the op of check-model)
    sigma: float | None = None  # mirror: the pair's sigma(dI/I) target
    signal: bool = False  # in the x-to-z signal path: fT is checked


ROLES = (
    Role("N bias sinks", ("M5", "M25", "M6", "M7", "M16", "M37"), (10, 12, 14, 16, 18, 20), 2.0,
         0.17),
    Role("P bias sources", ("M8", "M9", "M10", "M13", "M35"), (10, 12, 14, 16, 18, 20), 2.0, 0.19),
    Role("xp feedback and its z copy", ("M19", "M20"), (12, 14, 16, 18, 20, 22, 24), None, 0.2,
         sigma=SIGMA_PATH, signal=True),
    Role("xn feedback and its copy", ("M12", "M24"), (12, 14, 16, 18, 20, 22, 24), None, 0.2,
         sigma=SIGMA_PATH / math.sqrt(2), signal=True),
    Role("P mirror of the xn path", ("M21", "M18"), (8, 10, 12, 14, 16, 18, 20), None, 0.21,
         sigma=SIGMA_PATH / math.sqrt(2), signal=True),
    Role("N cascodes", ("M31", "M32", "M33", "M26"), (14, 16, 18), 0.5, 0.45, signal=True),
    Role("P cascodes", ("M28", "M27"), (12, 14, 16), 0.5, 0.45, signal=True),
)
# Kept as designed: the translinear loop and the followers (their ratios set Vx = Vy and M2's
# near-cut-off current, docs/design.md section 3), the cascode-gate diodes, the gate capacitors.
KEEP = ("M1", "M2", "M14", "M3", "M4", "M15", "M34", "M36", "M38", "M39")


def ratio(a: Fet, b: Fet) -> float:
    """Current ratio of two devices on one gate line and one source: (W m / L) over (W m / L)."""
    return (a.w * a.m / a.l) / (b.w * b.m / b.l)


def branch_currents(fets: dict[str, Fet], ib: float) -> dict[str, float]:
    """Each device's current as the committed design's multiple of ibias (mirror ratios)."""
    f = fets
    i = {"M5": ib}
    for n in ("M25", "M6", "M7", "M16", "M37"):
        i[n] = ib * ratio(f[n], f["M5"])
    i["M8"] = i["M25"]
    for n in ("M9", "M10", "M13", "M35"):
        i[n] = i["M8"] * ratio(f[n], f["M8"])
    i["M34"] = i["M35"]
    i["M36"] = i["M37"]
    i["M1"] = i["M3"] = i["M9"]
    i["M4"], i["M15"] = i["M7"], i["M16"]
    i["M2"] = i["M1"] * ratio(f["M2"], f["M1"])  # same Vgs as M1; the body term is left out
    i["M14"] = i["M1"] * ratio(f["M14"], f["M1"])
    i["M12"] = i["M10"] + i["M2"] - i["M7"]  # KCL at xn (docs/design.md section 3)
    i["M19"] = i["M13"] + i["M14"] - i["M16"]
    for n, ref in (("M31", "M12"), ("M24", "M12"), ("M26", "M12"), ("M21", "M12"),
                   ("M28", "M12"), ("M18", "M12"), ("M27", "M12"), ("M32", "M19"),
                   ("M20", "M19"), ("M33", "M19")):
        i[n] = i[ref]
    i["M38"] = i["M39"] = 0.0
    return i


def mirror_area(role: Role, flavour: str, gm_id: float) -> float:
    """W·L (um^2) of each device of a pair so that sigma(dI/I) meets the role's target."""
    return 2 * (gm_id * A_VT[flavour] / role.sigma) ** 2


def density(tab: Table, gm_id: float, l: float, vds: float) -> dict[str, float]:
    """Table point at gm/ID; a length past the tables is the 2 um device of the same W/L."""
    l_max = float(tab.l[-1])
    q = dict(tab.at_gmid(gm_id, min(l, l_max), min(max(vds, float(tab.vds[0])), 1.8)))
    if l > l_max:
        q["idw"] *= l_max / l
        q["gdsw"] *= l_max / l
        q["gm_gds"] = q["gmw"] * l_max / l / q["gdsw"]
        q["ft"] *= (l_max / l) ** 2
    return q


def at_current(tab: Table, idw: float, l: float, vds: float) -> dict[str, float]:
    """Table point at a current density (A/um), with the same long-channel scaling as density()."""
    l_max = float(tab.l[-1])
    stretch = max(l / l_max, 1.0)
    q = dict(tab.at_density(idw * stretch, min(l, l_max), min(max(vds, float(tab.vds[0])), 1.8)))
    q["gdsw"] /= stretch
    q["gm_gds"] = q["gmw"] / q["gdsw"]
    q["ft"] /= stretch ** 2
    return q


def choose(role: Role, fets: dict[str, Fet], cur: dict[str, float], cur_ff: dict[str, float],
           tabs: dict) -> tuple[dict, list[str]]:
    """gm/ID, L and new sizes of a role's devices; the notes of its checks."""
    flavour = fets[role.devices[0]].flavour
    ss, ff = tabs[("ss_cold", flavour)], tabs[("ff_hot", flavour)]
    notes: list[str] = []
    # the lowest gm/ID that fits the headroom needs the least mismatch area, and so puts the least
    # gate capacitance on the SSF's node d; a mirror then takes the shortest L that holds it
    ls = [role.l] if role.l else ([fets[role.devices[0]].l] if role.sigma is None else L_STEPS)
    for gm_id in role.gm_ids:
        for l in ls:
            try:
                q = density(ss, gm_id, l, role.headroom)
            except ValueError:
                continue
            if q["vdsat"] + 0.05 > role.headroom:
                continue
            if role.sigma is not None:
                w_ref = cur[role.devices[0]] / q["idw"]
                if w_ref * l < mirror_area(role, flavour, gm_id):
                    continue
            sizes = {}
            for n in role.devices:
                t = fets[n]
                l_n = l if role.l or role.sigma is not None else t.l
                qn = q if l_n == l else density(ss, gm_id, l_n, role.headroom)
                w_total = cur[n] / qn["idw"]
                sizes[n] = (t.w, l_n, max(1, math.ceil(w_total / t.w - 1e-6)))
            ref = role.devices[0]
            w_ref = sizes[ref][0] * sizes[ref][2]
            f = at_current(ff, cur_ff[ref] / w_ref, sizes[ref][1], role.headroom)
            notes.append(f"{role.name}: gm/ID {gm_id} at L {l:g} um, Vdsat {1e3 * q['vdsat']:.0f} mV "
                         f"at ss -40 C (headroom {1e3 * role.headroom:.0f} mV); at ff 125 C "
                         f"gm/gds {f['gm_gds']:.0f}, fT {f['ft'] / 1e9:.1f} GHz")
            if f["gm_gds"] < GM_GDS_MIN:
                notes.append(f"  check: gm/gds {f['gm_gds']:.1f} below {GM_GDS_MIN:g} at ff 125 C")
            if role.signal and f["ft"] < FT_MIN:
                notes.append(f"  check: fT {f['ft'] / 1e9:.2f} GHz below {FT_MIN / 1e9:g} GHz at ff 125 C")
            if role.sigma is not None:
                notes.append(f"  mismatch: W·L {sizes[role.devices[0]][0] * sizes[role.devices[0]][2] * l:.0f}"
                             f" um^2 a device, at least {mirror_area(role, flavour, gm_id):.0f} for "
                             f"sigma(dI/I) {100 * role.sigma:.2f} %")
            return sizes, notes
    raise ValueError(f"{role.name}: no gm/ID of {role.gm_ids} meets the headroom and the area")


def estimate_rx(fets: dict[str, Fet], corner: str, vdd: float, tabs: dict,
                port: str = "xn") -> float:
    """Equation-level |Rx| of one port from the tables, with a hand estimate of its DC point."""
    cur = branch_currents(fets, IBIAS[corner])
    r = PORTS[port]
    tab = lambda n: tabs[(corner, fets[n].flavour)]  # noqa: E731

    def vgs(n: str, vds: float, vsb: float) -> float:
        t = fets[n]
        stretch = max(t.l / float(tab(n).l[-1]), 1.0)
        return tab(n).at_density(cur[n] / (t.width / stretch), min(t.l, float(tab(n).l[-1])),
                                 vds, vsb)["vgs"]

    vcn = vgs("M34", 0.3, 0.0)
    vcn = vgs("M34", vcn, 0.0)
    fb, cas = r["feedback"], r["cascode"]
    cn = 0.2
    for _ in range(4):  # cn = vcn - Vgs31(Vsb = cn); d = Vgs12(Vds = cn)
        cn = max(0.05, vcn - vgs(cas, VCM - cn, cn))
    d = vgs(fb, cn, 0.0)
    op = {}
    for n, vds, vsb in ((r["partner"], vdd - VCM, VCM if fets[r["partner"]].b == "vss" else 0.0),
                        (r["follower"], VCM - d, 0.0), (r["sink"], d, 0.0), (fb, cn, 0.0),
                        (cas, VCM - cn, cn), (r["source"], vdd - VCM, 0.0)):
        op[n] = {"id": cur[n], "vds": vds, "vbs": -vsb, "vgs": 0.0}
    node = r["node"]
    caps = {n: t for n, t in fets.items() if (t.g == node or t.d == node) and n not in op}
    for n, t in caps.items():
        if t.d == t.s:  # gate capacitor to vdd
            op[n] = {"id": 0.0, "vds": 0.0, "vbs": 0.0, "vgs": vdd - d}
        else:  # a copy of the feedback device
            op[n] = {"id": cur[n], "vds": cn, "vbs": 0.0, "vgs": d}
    sub = from_tables({n: fets[n] for n in op}, op, corner,
                      {fl: tabs[(corner, fl)] for fl in {fets[n].flavour for n in op}})
    cd = node_capacitance(sub, node)
    return abs(rx_ssf(sub[r["partner"]], sub[r["follower"]], sub[r["sink"]], sub[fb], sub[cas],
                      sub[r["source"]], cd))


def start_sizes(design: Path = ROOT / "design" / "dccii.toml") -> tuple[dict, list[str], dict]:
    """New sizes of every device, the notes of each role's choice, and Rx at the three points."""
    netlist = ROOT / "build" / "size" / "design.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render_cell("dccii", load_design(design)))
    fets = read_netlist(netlist)
    tabs = {(c, f): load_table(c, f) for c in ("ss_cold", "ff_hot")
            for f in {t.flavour for t in fets.values()}}
    cur = branch_currents(fets, IBIAS["ss_cold"])
    cur_ff = branch_currents(fets, IBIAS["ff_hot"])
    sizes = {n: (t.w, t.l, t.m) for n, t in fets.items()}
    notes: list[str] = []
    for role in ROLES:
        new, n = choose(role, fets, cur, cur_ff, tabs)
        sizes.update(new)
        notes += n
    sized = {n: replace(t, w=sizes[n][0], l=sizes[n][1], m=sizes[n][2]) for n, t in fets.items()}
    rx = {}
    for corner, vdd in RX_POINTS:
        for port in ("xp", "xn"):
            rx[(corner, vdd, port)] = estimate_rx(sized, corner, vdd, tabs, port)
    return sizes, notes, rx


def write_start(path: Path, sizes: dict, notes: list[str], rx: dict) -> None:
    if path.resolve() == (ROOT / "design" / "dccii.toml").resolve():
        raise ValueError("tubas size never writes design/dccii.toml")
    lines = ["# Starting sizes from `tubas size --start` (tubas/size.py): gm/ID per role from the",
             "# gm/ID tables (make gmid). Not the committed design: design/dccii.toml changes only",
             "# through `make adopt`.", "#"]
    lines += [f"# {n}" for n in notes]
    lines += ["#", "# Equation-level Rx (tubas.model, tables at a hand estimate of the DC point):"]
    for (corner, vdd, port), value in rx.items():
        lines.append(f"#   {port} at {corner} {vdd:g} V: {value:.1f} ohm")
    lines.append("[dev]")
    for n, (w, l, m) in sizes.items():
        lines.append(f"{n:<3} = {{w = {w:g}, l = {l:g}, m = {m}}}")
    lines.append("")
    lines.append("[rx_ohm]")
    for (corner, vdd, port), value in rx.items():
        lines.append(f'"{port} {corner} {vdd:g}" = {value:.2f}')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tubas size", description=__doc__.split("\n")[0])
    ap.add_argument("--start", action="store_true", help="starting sizes from the gm/ID tables")
    ap.add_argument("--design", type=Path, default=ROOT / "design" / "dccii.toml")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "size" / "start.toml")
    a = ap.parse_args(argv)
    if not a.start:
        ap.error("only --start is built so far (the Optuna refinement is a later step)")
    try:
        sizes, notes, rx = start_sizes(a.design)
        write_start(a.out, sizes, notes, rx)
    except (ValueError, FileNotFoundError, KeyError) as e:
        print(f"size: FAILED: {e}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    for (corner, vdd, port), value in rx.items():
        print(f"Rx {port} at {corner} {vdd:g} V: {value:.1f} ohm")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
