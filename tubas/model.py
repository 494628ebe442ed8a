"""Equation-level port model of the conveyor: Rx (each SSF port), alpha, Ry and Rz.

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
from tubas.ngspice import ROOT, bench_body, run_ngspice, write_deck

F_REF = 1e6  # the benches' reference frequency, 1 MHz
SUPPLIES_AC = {"vdd", "vss", "0"}  # nodes at AC ground in every bench
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vds", "vbs", "vgs", "cgg", "cgd", "cdd", "cgso", "cgdo",
             "cgbo", "capbd")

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


def read_netlist(path: Path, cell: str = "dccii") -> dict[str, Fet]:
    """The FETs of one rendered subcircuit, with gate resistors folded; any other line is an error."""
    fets: dict[str, Fet] = {}
    resistors: list[tuple[str, str, str]] = []
    inside = False
    for line in path.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == cell:
            inside = True
            continue
        if not inside or not low or low.startswith("*"):
            continue
        if low.startswith(".ends"):
            break
        r = RES_LINE.match(line.strip())
        if r:
            resistors.append((r.group(1).upper(), r.group(2).lower(), r.group(3).lower()))
            continue
        m = FET_LINE.match(line.strip())
        if not m:
            raise ValueError(f"{path}: line not understood: {line}")
        name, d, g, s, b, flav, w, l, mult = m.groups()
        fets[name.upper()] = Fet(name.upper(), d.lower(), g.lower(), s.lower(), b.lower(), flav,
                                 float(w), float(l), int(mult))
    if not fets:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return fold_gate_resistors(fets, resistors)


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


@dataclass
class PortModel:
    rxp: complex
    rxn: complex
    ry: complex
    rz: complex
    alpha_p: complex
    alpha_n: complex

    def figures(self) -> dict[str, float]:
        """The bench rows' figures: rxp, rxn in ohm; ry, rz in kohm; alpha as |Iz/Ix|."""
        return {"rxp": abs(self.rxp), "rxn": abs(self.rxn), "ry": abs(self.ry) / 1e3,
                "rz": abs(self.rz) / 1e3, "alpha_p": abs(self.alpha_p),
                "alpha_n": abs(self.alpha_n)}


def port_model(fets: dict[str, Fet], f: float = F_REF) -> PortModel:
    """Rx of both ports, Ry, Rz and alpha from the devices' small-signal parameters."""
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
    return PortModel(rx["xp"], rx["xn"], ry, rz, alpha["xp"], alpha["xn"])


# ---- sources of the small-signal parameters ------------------------------------------------------
# ngspice gives a P device's vds, vgs and vbs with the polarity of an N device (vbs < 0 is a
# reverse-biased source junction for both), so Vsb is -vbs for every device.

def instance(t: Fet) -> str:
    return f"m.xdut.x{t.name.lower()}.msky130_fd_pr__{t.flavour}"


def op_body(fets: dict[str, Fet], cell: Path) -> str:
    """The benches' DC conditions (the xport deck up to its control block), then `op`."""
    text = bench_body("xport")
    dc = text.split(".control", 1)[0]
    lines = [f".include {cell}", dc.rstrip(), ".control", "set num_threads=1"]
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


def from_ngspice(fets: dict[str, Fet], op: dict[str, dict[str, float]]) -> dict[str, Fet]:
    """(b): every device with ngspice's own small-signal parameters."""
    out = {}
    for name, t in fets.items():
        v = op[name]
        out[name] = replace(t, id=abs(v["id"]), gm=v["gm"], gds=v["gds"], gmb=v["gmbs"],
                            vds=abs(v["vds"]), vsb=-v["vbs"],
                            vgs=abs(v["vgs"]),
                            cgg=v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"],
                            cgd=-v["cgd"] + v["cgdo"], cdd=v["cdd"] + v["cgdo"] + v["capbd"])
    return out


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
        vds = float(np.clip(abs(v["vds"]), tab.vds[0], tab.vds[-1]))
        vsb = float(np.clip(-v["vbs"], tab.vsb[0], tab.vsb[-1]))
        l_max = float(tab.l[-1])
        stretch = max(t.l / l_max, 1.0)  # 1 within the tables
        width = t.width / stretch  # the stand-in's width at min(L, 2 um)
        l = min(t.l, l_max)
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
                            cgd=q["cgdw"] * width * stretch, cdd=q["cddw"] * width * stretch)
    return out
