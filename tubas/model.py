"""Equation-level port model of the conveyor: Rx, alpha, Ry, Rz and the current bandwidth bw.

The expressions are those of docs/equations.md, written as functions of small-signal parameters.
They are evaluated from two sources of those parameters at one corner point:
(a) the gm/ID tables of tubas.gmid at each device's operating point (ID/W, Vds, Vsb), and
(b) ngspice's own operating point of the netlist (@m[...] of each device).
Both take the DC solution of the netlist in the benches' conditions (y at vcm, x loaded by
10 kohm and z by 1 kohm to vcm) from one ngspice `op` run, read through spicelib's RawRead.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from spicelib import RawRead

from tubas.gmid import Table, load_table
from tubas.header import CORNERS, KIT
from tubas.netlist import includes, instantiated
from tubas.ngspice import ROOT, bench_body, parse_figures, run_ngspice, write_deck

F_REF = 1e6  # the benches' reference frequency, 1 MHz
SUPPLIES_AC = {"vdd", "vss", "0"}  # nodes at AC ground in every bench
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vds", "vbs", "vgs", "cgg", "cgd", "cgs", "cdg", "cdd",
             "cds", "csg", "csd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")

# Device roles of each SSF x port (docs/design.md section 3): the class-AB partner, the SSF's
# follower, the sink that fixes its current, the local feedback device, its cascode, the P source
# into x, and the copies of the feedback device that take their gates from the same node d.
PORTS = {
    "xn": {"partner": "M2", "follower": "M4", "sink": "M7", "feedback": "M12",
           "cascode": "M31", "source": "M10", "node": "dn"},
    "xp": {"partner": "M14", "follower": "M15", "sink": "M16", "feedback": "M19",
           "cascode": "M32", "source": "M13", "node": "dp"},
}
# Translinear loop (Ry, equation (2) of the DCCII paper): diode and its current source per side.
LOOP = {"a": ("M1", "M9"), "b": ("M3", "M6")}
# Copy gain of each port's current into z: feedback device -> copy (-> P mirror input -> output).
COPIES = {"xp": [("M19", "M20")], "xn": [("M12", "M24"), ("M21", "M18")]}


@dataclass(frozen=True)
class Fet:
    """One device of the netlist with its small-signal parameters (SI units, magnitudes)."""
    name: str
    d: str
    g: str
    s: str
    b: str
    flavour: str
    w: float  # one finger, um
    l: float  # um
    m: int
    id: float = 0.0
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    vds: float = 0.0  # |Vds|
    vsb: float = 0.0  # source-bulk reverse bias, >= 0 when the junction is off
    vgs: float = 0.0  # |Vgs|
    cgg: float = 0.0  # whole gate capacitance, overlaps included
    cgd: float = 0.0  # gate-drain capacitance, overlap included
    cdd: float = 0.0  # drain capacitance: intrinsic, gate overlap and drain junction
    cgs: float = 0.0  # gate-source capacitance, overlap included
    csb: float = 0.0  # source junction
    # dQ/dV over (d, g, s, b), intrinsic charges with overlaps and junctions: the bandwidth's
    # network takes this where it is given
    qmat: tuple[tuple[float, ...], ...] | None = None

    @property
    def width(self) -> float:
        return self.w * self.m


FET_LINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+"
                      r"w=(\S+)\s+l=(\S+)\s+m=(\S+)(?:\s+mult=\S+)?\s*$", re.IGNORECASE)


RES_LINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_\w+\s+"
                      r"w=\S+\s+l=\S+\s+m=\S+\s*$", re.IGNORECASE)


def fold_gate_resistors(fets: dict[str, Fet], resistors: list[tuple[str, str, str]]) -> dict[str, Fet]:
    """Join the far node of each resistor that only feeds gates to its near node.

    The lead resistors R38, R39 (2.95 kohm) sit in series with the gate capacitors M38, M39
    (0.64 pF); their corner lies near 85 MHz, so at the model's 1 MHz each capacitor acts on dn or
    dp as if tied there. A resistor whose far node reaches a drain or source is refused."""
    out = dict(fets)
    for name, a, b in resistors:
        far = b if not any(b in (t.d, t.s) for t in out.values()) else a
        near = a if far == b else b
        if any(far in (t.d, t.s) for t in out.values()):
            raise ValueError(f"resistor {name} ({a}, {b}) does not feed gates only")
        out = {k: replace(t, g=near if t.g == far else t.g) for k, t in out.items()}
    return out


@dataclass(frozen=True)
class Lead:
    """A lead network at a follower drain: a gate resistor and the gate capacitors behind it."""
    resistor: str
    far: str  # the node between the resistor and the gates
    w: float  # um
    l: float  # um
    caps: tuple[str, ...]
    ohm: float = 0.0  # at the corner point, from ngspice (with_resistance)


def _subckt_lines(path: Path, cell: str) -> list[str]:
    lines, inside = [], False
    for line in path.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == cell:
            inside = True
            continue
        if not inside or not low or low.startswith("*"):
            continue
        if low.startswith(".ends"):
            break
        lines.append(line.strip())
    return lines


def read_leads(path: Path, cell: str = "dccii") -> dict[str, Lead]:
    """The lead network at each node where a gate resistor starts, keyed by that node."""
    fets = read_netlist(path, cell, fold=False)
    out: dict[str, Lead] = {}
    for line in _subckt_lines(path, cell):
        r = RES_LINE.match(line)
        if not r:
            continue
        name, a, b = r.group(1).upper(), r.group(2).lower(), r.group(3).lower()
        far = b if not any(b in (t.d, t.s) for t in fets.values()) else a
        near = a if far == b else b
        w, l = (float(v) for v in re.search(r"w=(\S+)\s+l=(\S+)", line).groups())
        caps = tuple(n for n, t in fets.items() if t.g == far)
        if not caps:
            raise ValueError(f"resistor {name} feeds no gate")
        out[near] = Lead(name, far, w, l, caps)
    return out


def read_netlist(path: Path, cell: str = "dccii", fold: bool = True) -> dict[str, Fet]:
    """The FETs of one rendered subcircuit, with gate resistors folded; any other line is an error."""
    if fold is False:
        return _read_netlist(path, cell)[0]
    fets, resistors = _read_netlist(path, cell)
    return fold_gate_resistors(fets, resistors)


def _read_netlist(path: Path, cell: str) -> tuple[dict[str, Fet], list[tuple[str, str, str]]]:
    fets: dict[str, Fet] = {}
    resistors: list[tuple[str, str, str]] = []
    for line in _subckt_lines(path, cell):
        r = RES_LINE.match(line)
        if r:
            resistors.append((r.group(1).upper(), r.group(2).lower(), r.group(3).lower()))
            continue
        if instantiated(line):  # a project cell inside, such as the bias cell
            continue
        m = FET_LINE.match(line)
        if not m:
            raise ValueError(f"{path}: line not understood: {line}")
        name, d, g, s, b, flav, w, l, mult = m.groups()
        fets[name.upper()] = Fet(name.upper(), d.lower(), g.lower(), s.lower(), b.lower(), flav,
                                 float(w), float(l), int(mult))
    if not fets:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return fets, resistors


# ---- the equations (docs/equations.md) -----------------------------------------------------------

def cascode_conductance(gds_lo: float, gm_up: float, gmb_up: float, gds_up: float) -> float:
    """Output conductance of a device of conductance gds_lo under a common-gate cascode."""
    return gds_up * gds_lo / (gm_up + gmb_up + gds_up + gds_lo)


def rx_ssf(partner: Fet, follower: Fet, sink: Fet, feedback: Fet, cascode: Fet, source: Fet,
           cd: float, g_extra: float = 0.0, f: float = F_REF) -> complex:
    """Rx of one SSF port (complex, at f).

    1/Rx = (gm2 + gmb2 + gds2) + gds10 + gcas + g4 (1 + (k gm12 - gds4) Zd) + g_extra, with
    g4 = gm4 + gmb4 + gds4, Zd = 1 / (gds4 + gds7 + j w Cd), k = g31 / (g31 + gds12) the share of
    M12's current that reaches x through the cascode (g31 = gm31 + gmb31 + gds31), and gcas the
    cascode's output conductance. A body term counts only where the bulk is not at the source.
    """
    zd = 1 / (follower.gds + sink.gds + 2j * math.pi * f * cd)
    g4 = follower.gm + body(follower) + follower.gds
    g31 = cascode.gm + cascode.gmb + cascode.gds
    k = g31 / (g31 + feedback.gds)
    gcas = cascode_conductance(feedback.gds, cascode.gm, cascode.gmb, cascode.gds)
    y = (partner.gm + body(partner) + partner.gds + source.gds + gcas + g_extra
         + g4 * (1 + (k * feedback.gm - follower.gds) * zd))
    return 1 / y


def feedback_share(follower: Fet, sink: Fet, feedback: Fet, cascode: Fet, cd: float,
                   rx: complex, f: float = F_REF) -> complex:
    """The share of the x current that the feedback device carries: I31 / Ix."""
    zd = 1 / (follower.gds + sink.gds + 2j * math.pi * f * cd)
    g4 = follower.gm + body(follower) + follower.gds
    g31 = cascode.gm + cascode.gmb + cascode.gds
    k = g31 / (g31 + feedback.gds)
    gcas = cascode_conductance(feedback.gds, cascode.gm, cascode.gmb, cascode.gds)
    return (k * feedback.gm * g4 * zd + gcas) * rx


def copy_gain(pairs: list[tuple[Fet, Fet]]) -> float:
    """Product of gm(copy) / gm(reference) along a port's path into z."""
    gain = 1.0
    for ref, copy in pairs:
        gain *= copy.gm / ref.gm
    return gain


def ry_loop(diode_a: Fet, y_a: complex, diode_b: Fet, y_b: complex, y_y: complex = 0) -> complex:
    """Ry = (1/gm1 + Za) || (1/gm3 + Zb), Za = 1/Ya (ro9 with the capacitance at a), and so for b."""
    ga, gb = diode_a.gm + diode_a.gds, diode_b.gm + diode_b.gds
    return 1 / (ga * y_a / (ga + y_a) + gb * y_b / (gb + y_b) + y_y)


def rz_out(g_z: float, c_z: float, f: float = F_REF) -> complex:
    """Rz: the output conductances at z (cascoded copies) with the node's capacitance."""
    return 1 / (g_z + 2j * math.pi * f * c_z)


def drain_pole(partner: Fet, follower: Fet, sink: Fet, feedback: Fet, cascode: Fet, source: Fet,
               cd: float, g_extra: float = 0.0) -> float:
    """The pole (Hz) that the capacitance cd at the follower drain makes in Iz/Ix.

    Iz/Ix = gm_copy g4 / (G (gds4 + gds7 + s Cd) + g4 (k gm12 - gds4)), G = g0 + g4, g0 the
    conductances at x outside the follower (docs/equations.md), so the pole lies at
    (G (gds4 + gds7) + g4 (k gm12 - gds4)) / (2 pi G Cd), near gm12 / (2 pi Cd)."""
    g4 = follower.gm + body(follower) + follower.gds
    g31 = cascode.gm + cascode.gmb + cascode.gds
    k = g31 / (g31 + feedback.gds)
    g0 = (partner.gm + body(partner) + partner.gds + source.gds + g_extra
          + cascode_conductance(feedback.gds, cascode.gm, cascode.gmb, cascode.gds))
    big = g0 + g4
    return ((big * (follower.gds + sink.gds) + g4 * (k * feedback.gm - follower.gds))
            / (2 * math.pi * big * cd))


def bandwidth(transfer, f_ref: float = F_REF, f_max: float = 20e9, per_decade: int = 40) -> float:
    """The first fall of |transfer| 3 dB below its value at f_ref, as the itransfer bench measures
    it (its grid, then bisection within the step); none up to f_max raises."""
    ref = abs(transfer(f_ref))
    if not ref > 0:
        raise ValueError("no transfer at the reference frequency")
    target = ref / math.sqrt(2)
    steps = int(round(per_decade * math.log10(f_max / f_ref)))
    lo = f_ref
    for i in range(1, steps + 1):
        hi = f_ref * 10 ** (i / per_decade)
        if abs(transfer(hi)) < target:
            for _ in range(40):
                mid = math.sqrt(lo * hi)
                lo, hi = (mid, hi) if abs(transfer(mid)) >= target else (lo, mid)
            return math.sqrt(lo * hi)
        lo = hi
    raise ValueError(f"|Iz/Ix| does not fall 3 dB below its 1 MHz value up to {f_max:g} Hz")


def body(t: Fet) -> float:
    """gmb where the bulk is not tied to the source, else nothing."""
    return t.gmb if t.b != t.s else 0.0


# ---- node sums over the netlist ----------------------------------------------------------------

def node_capacitance(fets: dict[str, Fet], node: str, skip: set[str] = frozenset(),
                     moving: set[str] = frozenset()) -> float:
    """Capacitance from node to AC ground: gates and drains at the node, except devices in skip;
    a gate capacitance to a terminal in `moving` (a node that follows this one) is left out."""
    c = 0.0
    for t in fets.values():
        if t.name in skip:
            continue
        if t.g == node:
            if t.s in moving:  # gate-source part is bootstrapped; keep the gate-drain part
                c += t.cgd if t.d not in moving else 0.0
            else:
                c += t.cgg
        if t.d == node and t.g != node:
            c += t.cdd
    return c


def output_conductance(fets: dict[str, Fet], node: str, skip: set[str] = frozenset()) -> float:
    """Sum over devices whose drain is at node: a cascoded device counts with its cascode."""
    drains = {t.d: t for t in fets.values()}
    g = 0.0
    for t in fets.values():
        if t.d != node or t.name in skip:
            continue
        lower = drains.get(t.s) if t.s not in SUPPLIES_AC else None
        if lower is not None and lower.name != t.name:
            g += cascode_conductance(lower.gds, t.gm, body(t), t.gds)
        else:
            g += t.gds
    return g


# ---- the whole conveyor's small-signal network (current bandwidth) -------------------------------
# Every device as gm, gmb and gds from drain to source with its charge matrix (BSIM4's intrinsic
# transcapacitances, overlaps, junctions). Take the matrix whole: a saturated follower's drain
# charge follows its gate (cdg), and the gate nodes b and vcn move at a few hundred MHz, so two-
# terminal capacitors put bw at 0.4 of ngspice's. Without a matrix (hand cases) a device is cgd
# from gate to drain, cgs to source, the rest of cgg to bulk, cdd - cgd from drain to bulk and csb.
# A gate capacitor (drain, source and bulk on one node) is cgg alone; the lead resistors sit
# between their nodes. The bench's conditions: y, vdd and vss at AC ground, each x port loaded by
# 10 kohm and z by 1 kohm, a unit current into the driven x port.
AC_GROUND = {"vdd", "vss", "0", "y"}
R_X_LOAD = 10e3  # the benches' loads to vcm: x ports, z
R_Z_LOAD = 1e3


def network(fets: dict[str, Fet], leads: dict[str, Lead]):
    """The nodes and the stamps of the network, to be solved at any frequency by transfer()."""
    gate_of = {n: ld.far for ld in leads.values() for n in ld.caps}
    nodes: list[str] = []

    def idx(n: str) -> int | None:
        if n in AC_GROUND:
            return None
        if n not in nodes:
            nodes.append(n)
        return nodes.index(n)

    g_stamps: list[tuple[int | None, int | None, int | None, int | None, float]] = []
    c_stamps: list[tuple[int | None, int | None, float]] = []
    q_stamps: list[tuple[int | None, int | None, float]] = []
    for t in fets.values():
        d, gt, src, b = idx(t.d), idx(gate_of.get(t.name, t.g)), idx(t.s), idx(t.b)
        if t.d == t.s:  # gate capacitor
            c_stamps.append((gt, d, t.cgg))
            continue
        # current from d to s: gm (vg - vs) + gmb (vb - vs) + gds (vd - vs)
        g_stamps += [(d, src, gt, src, t.gm), (d, src, b, src, t.gmb), (d, src, d, src, t.gds)]
        if t.qmat is not None:
            terms = (d, gt, src, b)
            for i, row in enumerate(t.qmat):
                for j, c in enumerate(row):
                    q_stamps.append((terms[i], terms[j], c))
            continue
        c_stamps += [(gt, d, t.cgd), (gt, src, t.cgs), (gt, b, max(t.cgg - t.cgd - t.cgs, 0.0)),
                     (d, b, max(t.cdd - t.cgd, 0.0)), (src, b, t.csb)]
    for near, ld in leads.items():
        if not ld.ohm > 0:
            raise ValueError(f"lead {ld.resistor}: no resistance")
        a, b = idx(near), idx(ld.far)
        g_stamps.append((a, b, a, b, 1 / ld.ohm))
    for port in ("xp", "xn"):
        g_stamps.append((idx(port), None, idx(port), None, 1 / R_X_LOAD))
    g_stamps.append((idx("z"), None, idx("z"), None, 1 / R_Z_LOAD))
    n = len(nodes)
    g_mat = np.zeros((n, n))
    c_mat = np.zeros((n, n))
    def stamp(mat, out_p, out_m, in_p, in_m, value):
        for row, sr in ((out_p, 1), (out_m, -1)):
            for col, sc in ((in_p, 1), (in_m, -1)):
                if row is not None and col is not None:
                    mat[row, col] += sr * sc * value

    for out_p, out_m, in_p, in_m, g in g_stamps:
        stamp(g_mat, out_p, out_m, in_p, in_m, g)
    for a, b, c in c_stamps:  # a two-terminal capacitor drives and senses the same pair
        stamp(c_mat, a, b, a, b, c)
    for row, col, c in q_stamps:
        if row is not None and col is not None:
            c_mat[row, col] += c
    return nodes, g_mat, c_mat


def transfer(net, port: str, f: float) -> complex:
    """Iz/Ix of the network with a unit current into x, both currents into the terminals; for
    xn the bench's sign (-Iz/Ixn)."""
    nodes, g_mat, c_mat = net
    rhs = np.zeros(len(nodes), dtype=complex)
    rhs[nodes.index(port)] = 1.0
    v = np.linalg.solve(g_mat + 2j * math.pi * f * c_mat, rhs)
    ix = 1.0 - v[nodes.index(port)] / R_X_LOAD  # the load lies outside the terminal
    iz = -v[nodes.index("z")] / R_Z_LOAD
    return complex(iz / ix if port == "xp" else -iz / ix)


@dataclass
class PortModel:
    rxp: complex
    rxn: complex
    ry: complex
    rz: complex
    alpha_p: complex
    alpha_n: complex
    bw_p: float | None = None  # Hz, with the lead networks given
    bw_n: float | None = None

    def figures(self) -> dict[str, float]:
        """The bench rows' figures: rxp, rxn in ohm; ry, rz in kohm; alpha as |Iz/Ix|; bw in MHz."""
        out = {"rxp": abs(self.rxp), "rxn": abs(self.rxn), "ry": abs(self.ry) / 1e3,
               "rz": abs(self.rz) / 1e3, "alpha_p": abs(self.alpha_p),
               "alpha_n": abs(self.alpha_n)}
        if self.bw_p is not None and self.bw_n is not None:
            out |= {"bw_p": self.bw_p / 1e6, "bw_n": self.bw_n / 1e6}
        return out


def port_bandwidths(fets: dict[str, Fet], leads: dict[str, Lead]) -> dict[str, float]:
    """bw of each port's |Iz/Ix| (Hz); each follower drain must have its lead network."""
    for port, r in PORTS.items():
        lead = leads.get(r["node"])
        if lead is None or not lead.ohm > 0:
            raise ValueError(f"{port}: no lead resistance at {r['node']}")
    net = network(fets, leads)
    return {port: bandwidth(lambda f, p=port: transfer(net, p, f)) for port in PORTS}


def port_model(fets: dict[str, Fet], f: float = F_REF,
               leads: dict[str, Lead] | None = None) -> PortModel:
    """Rx of both ports, Ry, Rz and alpha from the devices' small-signal parameters; with the
    lead networks, the current bandwidth of each port too."""
    rx: dict[str, complex] = {}
    alpha: dict[str, complex] = {}
    for port, r in PORTS.items():
        dev = {k: fets[v] for k, v in r.items() if k != "node"}
        cd = node_capacitance(fets, r["node"])
        # conductances at x beyond the roles (none in the present netlist)
        roles = {v for k, v in r.items() if k != "node"}
        g_extra = output_conductance(fets, port, skip=roles)
        rx[port] = rx_ssf(dev["partner"], dev["follower"], dev["sink"], dev["feedback"],
                          dev["cascode"], dev["source"], cd, g_extra, f)
        share = feedback_share(dev["follower"], dev["sink"], dev["feedback"], dev["cascode"],
                               cd, rx[port], f)
        alpha[port] = share * copy_gain([(fets[a], fets[b]) for a, b in COPIES[port]])
    ys = {}
    for node, (diode, _) in LOOP.items():
        # a and b follow y through their diodes; the x ports follow y through the followers
        moving = {"y", "xp", "xn", "a", "b"}
        g = output_conductance(fets, node, skip={diode})
        c = node_capacitance(fets, node, skip={diode}, moving=moving)
        ys[node] = g + 2j * math.pi * f * c
    # junctions of the y tubs to drains at AC ground
    c_y = sum(t.cdd - t.cgd for t in fets.values()
              if t.b == "y" and t.d not in {"a", "b", "y", "xp", "xn"} and t.s != "y")
    ry = ry_loop(fets[LOOP["a"][0]], ys["a"], fets[LOOP["b"][0]], ys["b"],
                 2j * math.pi * f * max(c_y, 0.0))
    rz = rz_out(output_conductance(fets, "z"), node_capacitance(fets, "z"), f)
    bw = port_bandwidths(fets, leads) if leads is not None else {"xp": None, "xn": None}
    return PortModel(rx["xp"], rx["xn"], ry, rz, alpha["xp"], alpha["xn"], bw["xp"], bw["xn"])


# ---- sources of the small-signal parameters ------------------------------------------------------
# ngspice gives a P device's vds, vgs and vbs with the polarity of an N device (vbs < 0 is a
# reverse-biased source junction for both), so Vsb is -vbs for every device.

def instance(t: Fet) -> str:
    return f"m.xdut.x{t.name.lower()}.msky130_fd_pr__{t.flavour}"


def op_body(fets: dict[str, Fet], cell: Path) -> str:
    """The benches' DC conditions (the xport deck up to its control block), then `op`."""
    text = bench_body("xport")
    dc = text.split(".control", 1)[0]
    lines = [includes(cell).rstrip(), dc.rstrip(), ".control", "set num_threads=1"]
    for t in fets.values():
        lines.append("save " + " ".join(f"@{instance(t)}[{p}]" for p in OP_PARAMS))
    lines += ["op", "write op.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def read_op(raw_path: Path, fets: dict[str, Fet]) -> dict[str, dict[str, float]]:
    """Each device's saved parameters from the op raw file; a missing trace raises."""
    raw = RawRead(str(raw_path), verbose=False)
    names = {n.lower(): n for n in raw.get_trace_names()}
    out: dict[str, dict[str, float]] = {}
    for t in fets.values():
        vals = {}
        for p in OP_PARAMS:
            key = f"@{instance(t)}[{p}]".lower()
            found = [names[n] for n in (key, f"i({key})", f"v({key})") if n in names]
            if len(found) != 1:
                raise KeyError(f"{raw_path}: trace {key} missing")
            v = float(np.real(np.asarray(raw.get_trace(found[0]).get_wave(), dtype=complex))[0])
            if not math.isfinite(v):
                raise ValueError(f"{raw_path}: {key} = {v}")
            vals[p] = v
        out[t.name] = vals
    return out


def lead_body(lead: Lead) -> str:
    """A lone copy of a lead resistor with 1 uA through it: its resistance at the corner."""
    return ("Ilead 0 r dc 1u\n"
            f"XR r 0 0 sky130_fd_pr__res_high_po w={lead.w:g} l={lead.l:g} m=1\n"
            ".control\nset num_threads=1\nop\nlet rlead = v(r)/1e-6\nprint rlead\n.endc\n.end\n")


def with_resistance(leads: dict[str, Lead], corner, vdd: float, folder: Path, kit: str = KIT,
                    runner=run_ngspice) -> dict[str, Lead]:
    """Each lead network with its resistor's value at the corner (one ngspice run a geometry)."""
    ohm: dict[tuple[float, float], float] = {}
    for lead in leads.values():
        key = (lead.w, lead.l)
        if key not in ohm:
            deck = write_deck(folder / f"lead_{lead.w:g}_{lead.l:g}", f"lead resistor at {corner.name}",
                              corner, vdd, lead_body(lead), kit=kit)
            ohm[key] = parse_figures(runner(deck), ["rlead"])["rlead"]
            if not ohm[key] > 0:
                raise ValueError(f"lead resistor {lead.resistor}: {ohm[key]} ohm")
    return {n: replace(ld, ohm=ohm[(ld.w, ld.l)]) for n, ld in leads.items()}


def run_op(cell: Path, corner: str, vdd: float, folder: Path, kit: str = KIT
           ) -> tuple[dict[str, Fet], dict[str, dict[str, float]]]:
    """ngspice's operating point of the netlist at one corner point."""
    fets = read_netlist(cell)
    deck = write_deck(folder, f"operating point at {corner} {vdd:g} V", CORNERS[corner], vdd,
                      op_body(fets, cell), kit=kit)
    raw = folder / "op.raw"
    raw.unlink(missing_ok=True)
    run_ngspice(deck)
    return fets, read_op(raw, fets)


def charge_matrix(q: dict[str, float], area: float = 1.0, width: float = 1.0
                  ) -> tuple[tuple[float, ...], ...]:
    """dQ/dV over (d, g, s, b) from BSIM4's signed intrinsic capacitances (times area) with the
    overlaps and junctions (times width); each row and column sums to zero."""
    g, d, s_ = (q["cgg"], q["cgd"], q["cgs"]), (q["cdg"], q["cdd"], q["cds"]), (q["csg"], q["csd"], q["css"])
    m = np.zeros((4, 4))  # order d, g, s, b
    cols = (1, 0, 2)  # g, d, s columns of BSIM's rows
    for row, vals in ((1, g), (0, d), (2, s_)):
        for col, v in zip(cols, vals):
            m[row, col] = v * area
        m[row, 3] = -sum(m[row, :3])
    m[3, :] = -m[:3, :].sum(axis=0)
    for a, b, c in ((1, 2, q["cgso"]), (1, 0, q["cgdo"]), (1, 3, q["cgbo"]), (0, 3, q["capbd"]),
                    (2, 3, q["capbs"])):
        c *= width
        m[a, a] += c
        m[b, b] += c
        m[a, b] -= c
        m[b, a] -= c
    return tuple(tuple(float(x) for x in r) for r in m)


def from_ngspice(fets: dict[str, Fet], op: dict[str, dict[str, float]]) -> dict[str, Fet]:
    """(b): every device with ngspice's own small-signal parameters."""
    out = {}
    for name, t in fets.items():
        v = op[name]
        out[name] = replace(t, id=abs(v["id"]), gm=v["gm"], gds=v["gds"], gmb=v["gmbs"],
                            vds=abs(v["vds"]), vsb=-v["vbs"],
                            vgs=abs(v["vgs"]),
                            cgg=v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"],
                            cgd=-v["cgd"] + v["cgdo"], cdd=v["cdd"] + v["cgdo"] + v["capbd"],
                            cgs=-v["cgs"] + v["cgso"], csb=v["capbs"], qmat=charge_matrix(v))
    return out


class Lookup:
    """Table lookups of one corner. A device longer than the tables' longest L is read as the
    device of that L and the same W/L (long-channel scaling, from_tables)."""

    def __init__(self, tabs: dict[str, Table]):
        self.tabs = tabs

    @staticmethod
    def stand_in(t: Fet, tab: Table) -> tuple[float, float, float]:
        """(stretch, width, l) of a device's stand-in in a table: stretch is 1 within the
        tables, the width is the stand-in's at min(L, longest L)."""
        l_max = float(tab.l[-1])
        stretch = max(t.l / l_max, 1.0)
        return stretch, t.width / stretch, min(t.l, l_max)

    @staticmethod
    def clip(tab: Table, vds: float, vsb: float) -> tuple[float, float]:
        """Vds and Vsb held within the table's grid."""
        return (min(max(vds, float(tab.vds[0])), float(tab.vds[-1])),
                min(max(vsb, float(tab.vsb[0])), float(tab.vsb[-1])))

    def vgs(self, t: Fet, i: float, vds: float, vsb: float = 0.0) -> float:
        tab = self.tabs[t.flavour]
        _, width, l = self.stand_in(t, tab)
        vds, vsb = self.clip(tab, vds, vsb)
        return tab.at_density(i / width, l, vds, vsb)["vgs"]

    def current(self, t: Fet, vgs: float, vds: float, vsb: float = 0.0) -> float:
        tab = self.tabs[t.flavour]
        stretch, _, l = self.stand_in(t, tab)
        vds, vsb = self.clip(tab, vds, vsb)
        # log-linear between the 10 mV steps, as at_density reads Vgs back; linear would add up
        # to 3 % in moderate inversion at -40 C
        idw = tab.curves(l, vds, vsb)["idw"]
        return float(np.exp(np.interp(vgs, tab.vgs, np.log(np.maximum(idw, 1e-30))))) * t.width / stretch


def from_tables(fets: dict[str, Fet], op: dict[str, dict[str, float]], corner: str,
                tables: dict[str, Table] | None = None) -> dict[str, Fet]:
    """(a): every device with the gm/ID tables' parameters at its ID/W, Vds and Vsb.

    Vds and Vsb are held within the tables' grid (Vds from 0.05 V, Vsb 0 to 0.9 V). A device longer
    than the tables' 2 um is read as the 2 um device of the same W/L (long-channel scaling): the
    same current and gm, gds times 2 um / L (the Early voltage grows with L), gate capacitance
    times (L / 2 um)^2 (its area over the stand-in's), drain capacitance times L / 2 um (its width
    over the stand-in's). A device with no drain current (the gate capacitors M38, M39) is used
    only as a capacitor, at its Vgs.
    """
    tables = tables if tables is not None else {}
    out = {}
    for name, t in fets.items():
        if t.flavour not in tables:
            tables[t.flavour] = load_table(corner, t.flavour)
        tab = tables[t.flavour]
        v = op[name]
        vds, vsb = Lookup.clip(tab, abs(v["vds"]), -v["vbs"])
        stretch, width, l = Lookup.stand_in(t, tab)
        if t.d == t.s:  # a gate capacitor: drain, source (and bulk) on one node
            q = tab.at_vgs(min(abs(v["vgs"]), float(tab.vgs[-1])), l, vds, vsb)
            out[name] = replace(t, id=abs(v["id"]), vgs=abs(v["vgs"]), vds=abs(v["vds"]),
                                cgg=q["cggw"] * width * stretch ** 2, cgd=0.0, cdd=0.0)
            continue
        q = tab.at_density(abs(v["id"]) / width, l, vds, vsb)
        out[name] = replace(t, id=abs(v["id"]), gm=q["gmw"] * width,
                            gds=q["gdsw"] * width / stretch, gmb=q["gmbw"] * width,
                            vds=abs(v["vds"]), vsb=vsb, vgs=q["vgs"],
                            cgg=q["cggw"] * width * stretch ** 2,
                            cgd=q["cgdw"] * width * stretch, cdd=q["cddw"] * width * stretch,
                            cgs=q["cgsw"] * width * stretch ** 2, csb=q["csbw"] * width * stretch,
                            qmat=charge_matrix({k[2:]: v for k, v in q.items() if k.startswith("q_")},
                                               width * stretch ** 2, width * stretch))
    return out
