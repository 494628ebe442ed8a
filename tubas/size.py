"""`tubas size --start`: starting sizes of the conveyor, chosen for the binding rows.

The z-path mirrors and the cascodes take a gm/ID and an L from the gm/ID tables; each candidate is
judged by the equation model (tubas.model) at every point of the sign-off configuration against
the rows it judges (rxp, rxn, bw_p, bw_n, idd; alpha is printed), with the study's guard bands and
required margins, and the first candidate that meets them all is the start. The bias current and
the lead resistor's value at each point come from ngspice: the bias cell (design/bias.toml)
feeding an N diode of M5's size, under that corner's header. The result goes to
build/size/start.toml; design/dccii.toml is only read.
"""
from __future__ import annotations

import argparse
import itertools
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from tubas.gmid import Table, load_table, table_key
from tubas.model import (F_REF, Fet, Lead, Lookup, from_tables, network, port_bandwidths,
                         port_model, read_leads, read_netlist, transfer)
from tubas.netlist import load_design, render_cell, write_cell
from tubas.ngspice import CONFIG, ROOT, parse_figures, run_ngspice, write_deck
from tubas.sizer import evaluation
from tubas.sizer.block import (Param, block_of, block_rows, design_settings, parameters,
                               screen_points, screened_first)
from tubas.sizer.configuration import Point, Row, read_points, row_points
from tubas.sizer.constraints import binding, constraint_keys, constraints, violation

VCM = 0.9
JOBS = 4  # ngspice runs at once
# The rows the model covers and how it names them
MODELLED = ("rxp", "rxn", "alpha_p", "alpha_n", "bw_p", "bw_n", "idd")
# Rows the start is chosen by. alpha is printed but not judged: from the tables and the hand DC
# estimate the model reads alpha_n 1.5 to 2 % above ngspice at -40 C (0.9835 on ngspice against
# 1.0 for the start of commit 053ee5d), a third of the window, and a start chosen by it took a
# larger P mirror that halved bw_n (docs/sizing.md, "The start").
JUDGED = ("rxp", "rxn", "bw_p", "bw_n", "idd")
HEADROOM_MARGIN = 0.05  # V under the role's headroom at ss -40 C 1.62 V


@dataclass(frozen=True)
class Role:
    name: str
    param: str  # the study's finger count parameter of the role's matched group
    gm_ids: tuple[float, ...]  # candidates, lowest first
    ls: tuple[float, ...]  # candidates, shortest first
    headroom: float  # |Vds| the role has at ss -40 C 1.62 V (from the op of check-model)
    devices: tuple[str, ...] = ()  # the group, from the design file's parameter
    # finger counts on the layout generator's grid, inside the study's bounds
    counts: tuple[int, ...] = ()


# The model's choices of each role; roles() gives each its devices and counts from the design file
CHOICES = (
    Role("N mirror (feedback devices and their z copies)", "n_mirror_m", (12, 14, 16, 18, 20),
         (0.5, 0.75, 1.0), 0.2),
    Role("P mirror of the xn path", "p_mirror_m", (10, 12, 14, 16), (0.5, 0.75, 1.0), 0.21),
    # a cascode of one finger puts a pole at its source under bw_n's need (220 MHz at sf -40 C
    # with the committed mirrors), so the higher gm/ID of more fingers are candidates too
    Role("N cascodes", "n_cascode_m", (14, 18, 22), (0.5,), 0.45),
    Role("P cascodes", "p_cascode_m", (12, 16, 20), (0.5,), 0.45),
)
SOURCE_PARAM = "source_m"  # the P sources, whose fingers set the feedback current


def finger_counts(p: Param) -> tuple[int, ...]:
    """A count parameter's values on the layout generator's grid: its own grid, or one finger and
    the even counts, inside its bounds."""
    if p.grid:
        return tuple(m for m in p.grid if p.low <= m <= p.high)
    return tuple(m for m in range(int(p.low), int(p.high) + 1) if m == 1 or m % 2 == 0)


def param(params: tuple[Param, ...], name: str) -> Param:
    found = next((p for p in params if p.name == name), None)
    if found is None:
        raise ValueError(f"the design file has no parameter {name}")
    return found


def roles(params: tuple[Param, ...]) -> tuple[Role, ...]:
    """The four roles with their devices and finger counts from the study's parameters."""
    return tuple(replace(r, devices=param(params, r.param).devices,
                         counts=finger_counts(param(params, r.param))) for r in CHOICES)


# Feedback current: the P sources' finger count, the committed one first, on the study's grid
SOURCE_STEPS = (0, 2, 4, 6)


# ---- BIAS AND LEAD RESISTOR FROM NGSPICE -------------------------------------------------------

@dataclass(frozen=True)
class Passives:
    ibias: float  # A, the reference's output into M5
    i_model: float  # A, all that the reference draws from vdd, its five branches and start-up
    r_lead: float  # ohm


def bias_body(m5: Fet, lead: Lead, reference: Path) -> str:
    """The bias cell into an N diode of M5's size, and a lone lead resistor with 1 uA in it."""
    # Start the reference as the conveyor's benches do: no gmin stepping, e1 and n2 near 0.6 V.
    return (f".include {reference.resolve()}\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            "Xbias ibias vdd vss bias\nVsense ibias nd 0\n"
            f"XM5 nd nd vss vss sky130_fd_pr__{m5.flavour} w={m5.w:g} l={m5.l:g} m={m5.m} "
            f"mult={m5.m}\n"
            "Ilead 0 r dc 1u\n"
            f"XR r 0 vss sky130_fd_pr__res_high_po w={lead.w:g} l={lead.l:g} m=1\n"
            ".option gminsteps=0\n.nodeset v(xbias.e1)=0.6 v(xbias.n2)=0.6\n"
            ".control\nset num_threads=1\nop\n"
            "let ibias_ua = i(vsense)*1e6\nlet imodel_ua = -i(vdd)*1e6\nlet rlead = v(r)/1e-6\n"
            "print ibias_ua imodel_ua rlead\n.endc\n.end\n")


def read_passives(log: str) -> Passives:
    """The bias run's three figures; a missing, garbled or non-positive one raises."""
    f = parse_figures(log, ["ibias_ua", "imodel_ua", "rlead"])
    for name, v in f.items():
        if not v > 0:
            raise ValueError(f"bias run: {name} = {v:g}")
    return Passives(f["ibias_ua"] * 1e-6, f["imodel_ua"] * 1e-6, f["rlead"])


def run_passives(points: list[Point], m5: Fet, lead: Lead, out: Path,
                 runner=run_ngspice) -> dict[str, Passives]:
    """The bias run at each point, one folder a point, at most JOBS at once, on the bias cell
    rendered into out from design/bias.toml."""
    reference = write_cell(out, "bias", load_design(ROOT / "design" / "bias.toml"))

    def one(p: Point) -> Passives:
        deck = write_deck(out / f"{p.corner.name}_{p.vdd:g}", f"start bias at {p.label}", p.corner,
                          p.vdd, bias_body(m5, lead, reference))
        return read_passives(runner(deck))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip((p.label for p in points), pool.map(one, points)))


# ---- OPERATING POINT FROM THE TABLES -----------------------------------------------------------

def ratio(a: Fet, b: Fet) -> float:
    """Current ratio of two devices on one gate line and one source: (W m / L) over (W m / L)."""
    return (a.w * a.m / a.l) / (b.w * b.m / b.l)


def branch_currents(f: dict[str, Fet], ib: float, look: Lookup, vdd: float) -> dict[str, float]:
    """Each device's current from ibias through the design's mirrors, each copy read from the
    tables at its reference's Vgs and its own Vds (the copies' channel-length modulation is some
    9 % of idd at 125 C); M2 and M14 from M1's Vgs with the body at vss, near cut-off."""
    def diode(t: Fet, i: float) -> float:
        return look.vgs(t, i, look.vgs(t, i, 0.5))

    def mirrored(copy: str, ref: str, i_ref: float, vds_copy: float) -> float:
        # the W m / L ratio, times the reference's own current change from its Vds to the
        # copy's: the tables' Vth of a stand-in longer than 2 um cancels
        t = f[ref]
        vgs = diode(t, i_ref)
        return i_ref * ratio(f[copy], t) * look.current(t, vgs, vds_copy) / look.current(t, vgs, vgs)

    i = {"M5": ib}
    i["M25"] = mirrored("M25", "M5", ib, vdd - 0.75)  # pb: a Vsg below vdd
    i["M8"] = i["M25"]
    i["M37"] = mirrored("M37", "M5", ib, vdd - 0.95)
    i["M36"] = i["M37"]
    i["M35"] = mirrored("M35", "M8", i["M8"], vdd - 0.8)
    i["M34"] = i["M35"]
    i["M9"] = mirrored("M9", "M8", i["M8"], vdd - VCM - 0.53)
    i["M1"] = i["M3"] = i["M9"]
    i["M6"] = mirrored("M6", "M5", ib, VCM - 0.65)
    i["M10"] = mirrored("M10", "M8", i["M8"], vdd - VCM)
    i["M13"] = mirrored("M13", "M8", i["M8"], vdd - VCM)
    i["M7"] = mirrored("M7", "M5", ib, 0.6)  # dn: a Vgs of M12 above vss
    i["M16"] = mirrored("M16", "M5", ib, 0.6)
    i["M4"], i["M15"] = i["M7"], i["M16"]
    vgs1 = diode(f["M1"], i["M1"])
    i["M2"] = look.current(f["M2"], vgs1, vdd - VCM, VCM)
    i["M14"] = look.current(f["M14"], vgs1, vdd - VCM, VCM)
    # x sits a few mV off y where Vsg4 (Vsd near 0.3 V) differs from Vsg3 (a diode); the 10 kohm
    # load then takes up to 1 uA that the feedback device does not carry
    b = VCM - diode(f["M3"], i["M3"])
    i["vx"] = b + look.vgs(f["M4"], i["M4"], 0.3)  # a voltage, carried along for estimate_op
    load = (i["vx"] - VCM) / 10e3
    i["M12"] = i["M10"] + i["M2"] - i["M7"] - load  # KCL at xn (docs/design.md section 3)
    i["M19"] = i["M13"] + i["M14"] - i["M16"] - load
    if i["M12"] <= 0 or i["M19"] <= 0:
        raise ValueError("the P sources carry less than the sinks: no feedback current")
    for n, ref in (("M31", "M12"), ("M24", "M12"), ("M26", "M12"), ("M32", "M19"),
                   ("M20", "M19"), ("M33", "M19")):
        i[n] = i[ref]
    i["M21"] = i["M28"] = i["M24"]
    i["M18"] = i["M27"] = i["M21"] * ratio(f["M18"], f["M21"])
    i["M38"] = i["M39"] = 0.0
    return i


def supply_current(f: dict[str, Fet], cur: dict[str, float]) -> float:
    """The conveyor's static current from vdd: P devices with the source there, N with the drain."""
    return sum(cur[n] for n, t in f.items() if t.d != t.s and "vdd" in (t.s, t.d))


def estimate_op(f: dict[str, Fet], cur: dict[str, float], look: Lookup, vdd: float
                ) -> dict[str, dict[str, float]]:
    """Each device's ID, |Vds|, Vbs and |Vgs| from node voltages that the tables' Vgs give
    (y, x and z at vcm, the loop's own bias lines from their diodes); a hand estimate of the DC
    point, fixed-point iterated where a Vsb enters."""
    v = {"vdd": vdd, "vss": 0.0, "y": VCM, "xp": cur["vx"], "xn": cur["vx"], "z": VCM}
    v["ibias"] = look.vgs(f["M5"], cur["M5"], 0.5)
    v["ibias"] = look.vgs(f["M5"], cur["M5"], v["ibias"])
    sg8 = look.vgs(f["M8"], cur["M8"], 0.6)
    v["pb"] = vdd - look.vgs(f["M8"], cur["M8"], sg8)
    v["vcn"] = look.vgs(f["M34"], cur["M34"], 0.5)
    v["vcn"] = look.vgs(f["M34"], cur["M34"], v["vcn"])
    sg36 = look.vgs(f["M36"], cur["M36"], 0.5)
    v["vcp"] = vdd - look.vgs(f["M36"], cur["M36"], sg36)
    v["a"] = VCM + look.vgs(f["M1"], cur["M1"], look.vgs(f["M1"], cur["M1"], 0.5))
    v["b"] = VCM - look.vgs(f["M3"], cur["M3"], look.vgs(f["M3"], cur["M3"], 0.5))
    for port, fb, cas, node, mid in (("xn", "M12", "M31", "dn", "cn"), ("xp", "M19", "M32", "dp", "cp")):
        c = 0.2
        for _ in range(4):
            c = max(0.05, v["vcn"] - look.vgs(f[cas], cur[cas], v[port] - c, c))
        v[mid] = c
        v[node] = look.vgs(f[fb], cur[fb], c)
    v["cz"] = v["cp"]
    p1 = vdd - 0.25
    for _ in range(4):
        p1 = min(vdd - 0.05, v["vcp"] + look.vgs(f["M28"], cur["M28"], 0.3, vdd - p1))
    v["p1"] = p1
    v["m"] = vdd - look.vgs(f["M21"], cur["M21"], vdd - p1)
    # The xn copy's cascode M26 has its drain at m, a Vsg below vdd, and at 1.62 V it leaves M24
    # less Vds than M12 has: solve the branch for cm and its current, then the P output side.
    for _ in range(2):
        def excess(cm: float) -> float:
            return (look.current(f["M24"], v["dn"], cm)
                    - look.current(f["M26"], v["vcn"] - cm, v["m"] - cm, cm))
        lo, hi = 0.0, min(v["vcn"], v["m"])
        for _ in range(16):  # 10 uV
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
        v["cm"] = 0.5 * (lo + hi)
        i_copy = look.current(f["M24"], v["dn"], v["cm"])
        for n in ("M24", "M26", "M21", "M28"):
            cur[n] = i_copy
        v["m"] = vdd - look.vgs(f["M21"], i_copy, vdd - v["p1"])
    sg = vdd - v["m"]

    def excess_p(p2: float) -> float:
        return (look.current(f["M18"], sg, vdd - p2)
                - look.current(f["M27"], p2 - v["vcp"], p2 - VCM, vdd - p2))
    lo, hi = max(v["vcp"], VCM), vdd
    for _ in range(16):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if excess_p(mid) > 0 else (lo, mid)
    v["p2"] = 0.5 * (lo + hi)
    cur["M18"] = cur["M27"] = look.current(f["M18"], sg, vdd - v["p2"])
    v["dnc"], v["dpc"] = v["dn"], v["dp"]
    op = {}
    for n, t in f.items():
        if t.d == t.s:  # gate capacitor to vdd
            op[n] = {"id": 0.0, "vds": 0.0, "vbs": 0.0, "vgs": abs(v[t.d] - v[t.g])}
            continue
        op[n] = {"id": cur[n], "vds": abs(v[t.d] - v[t.s]), "vbs": -abs(v[t.s] - v[t.b]),
                 "vgs": abs(v[t.g] - v[t.s])}
    return op


# ---- THE MODEL AT ONE POINT --------------------------------------------------------------------

def model_point(f: dict[str, Fet], leads: dict[str, Lead], look: Lookup, key: str, vdd: float,
                bias: Passives) -> dict[str, float]:
    """The modelled rows' figures at one point, in the rows' units."""
    cur = branch_currents(f, bias.ibias, look, vdd)
    op = estimate_op(f, cur, look, vdd)
    sub = from_tables(f, op, key, dict(look.tabs))
    leads = {n: replace(ld, ohm=bias.r_lead) for n, ld in leads.items()}
    pm = port_model(sub)
    net = network(sub, leads)
    bw = port_bandwidths(sub, leads)
    return {"rxp": abs(pm.rxp), "rxn": abs(pm.rxn),
            "alpha_p": transfer(net, "xp", F_REF).real, "alpha_n": transfer(net, "xn", F_REF).real,
            "bw_p": bw["xp"] / 1e6, "bw_n": bw["xn"] / 1e6,
            "idd": (supply_current(f, cur) + bias.i_model) * 1e6}


# ---- JUDGEMENT ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    row: str
    point: str
    value: float
    violation: float  # after the guard band and the required margin; 0 or less is met


def judge(rows: list[Row], values: dict[tuple[str, str], float], guard: dict,
          required: dict) -> list[Worst]:
    """Each modelled row's worst point over the values given (row, point label) -> value."""
    out = []
    for r in rows:
        keys = [k for k in values if k[0] == r.name]
        if not keys:
            raise ValueError(f"row {r.name}: no values")
        _, point, worst = binding(keys, [violation(r, values[k], guard, required) for k in keys])
        out.append(Worst(r.name, point, values[(r.name, point)], worst))
    return out


def meets(worst: list[Worst]) -> bool:
    """Every judged row met (alpha's figures are carried along unjudged)."""
    return all(w.violation <= 0 for w in worst if w.row in JUDGED)


# ---- THE SEARCH --------------------------------------------------------------------------------

def role_sizes(role: Role, f: dict[str, Fet], cur: dict[str, float], ss: Lookup, gm_id: float,
               l: float) -> tuple[float, int, float] | None:
    """(finger width, finger count, Vdsat) of a role at a gm/ID and L, or None where the headroom
    at ss -40 C 1.62 V does not hold it. The finger width of the design is kept; the count rounds
    up onto the role's grid."""
    ref = f[role.devices[0]]
    tab = ss.tabs[ref.flavour]
    try:
        q = tab.at_gmid(gm_id, l, role.headroom)
    except ValueError:
        return None
    if q["vdsat"] + HEADROOM_MARGIN > role.headroom:
        return None
    fingers = max(cur[n] for n in role.devices) / q["idw"] / ref.w
    m = next((c for c in role.counts if c >= fingers - 1e-6), None)
    if m is None:
        return None
    return ref.w, m, q["vdsat"]


def candidates(f: dict[str, Fet], cur_ss: dict[str, float], ss: Lookup, sized: tuple[Role, ...]):
    """Every choice of the four roles, lowest gm/ID and shortest L first."""
    per_role = []
    for role in sized:
        opts = []
        for l, gm_id in itertools.product(role.ls, role.gm_ids):
            s = role_sizes(role, f, cur_ss, ss, gm_id, l)
            if s is not None:
                opts.append((role, gm_id, l) + s)
        if not opts:
            raise ValueError(f"{role.name}: no gm/ID of {role.gm_ids} fits the headroom")
        per_role.append(opts)
    return itertools.product(*per_role)


def apply_choice(f: dict[str, Fet], choice) -> dict[str, Fet]:
    out = dict(f)
    for role, _gm_id, l, w, m, _vdsat in choice:
        for n in role.devices:
            out[n] = replace(out[n], w=w, l=l, m=m)
    return out


@dataclass
class Start:
    fets: dict[str, Fet]
    notes: list[str]
    worst: list[Worst]
    tried: int
    confirmed: bool | None = None  # the ngspice pass at the screening points; None: not run


def search(fets: dict[str, Fet], leads: dict[str, Lead], points: list[Point], rows: list[Row],
           passives: dict[str, Passives], tables: dict[str, dict[str, Table]], guard: dict,
           required: dict, params: tuple[Param, ...], limit: int = 400,
           screen: list[Point] | None = None) -> Start:
    """The first choice (source count, then the roles' gm/ID and L) that meets every modelled
    row at every point; the least-missing one when none does. A candidate is judged first at the
    screen points ([study] screen of the design file) and at the rest only if it holds there."""
    looks = {k: Lookup(t) for k, t in tables.items()}
    ss_point = next(p for p in points if p.corner.name == "ss_cold" and p.vdd == 1.62)
    src = param(params, SOURCE_PARAM)
    sized_roles = roles(params)
    first, rest = screened_first(points, screen or [])
    best: Start | None = None
    tried = 0
    for step in SOURCE_STEPS:
        m_src = fets[src.devices[0]].m + step
        if m_src > src.high:
            break
        base = {n: replace(t, m=m_src) if n in src.devices else t for n, t in fets.items()}
        ss = looks["ss_cold"]
        cur_ss = branch_currents(base, passives[ss_point.label].ibias, ss, ss_point.vdd)
        for choice in candidates(base, cur_ss, ss, sized_roles):
            tried += 1
            sized = apply_choice(base, choice)
            values = {}
            try:
                for stage in (first, rest) if first else (rest,):
                    for p in stage:
                        fig = model_point(sized, leads, looks[table_key(p.corner)],
                                          table_key(p.corner), p.vdd, passives[p.label])
                        for r in rows:
                            if p in row_points(r, points):
                                values[(r.name, p.label)] = fig[r.name]
                    worst = judge(rows, values, guard, required)
                    if not meets(worst):
                        break
            except ValueError:
                continue  # a DC estimate off the tables: not a start
            notes = [f"{role.name}: gm/ID {gm_id:g} at L {l:g} um, {m} fingers of {w:g} um, "
                     f"Vdsat {1e3 * vdsat:.0f} mV at ss -40 C (headroom {1e3 * role.headroom:.0f} mV)"
                     for role, gm_id, l, w, m, vdsat in choice]
            notes.append(f"P sources {', '.join(src.devices)}: {m_src} fingers (committed "
                         f"{fets[src.devices[0]].m})")
            found = Start(sized, notes, worst, tried)
            if meets(worst):
                return found
            if best is None or max(w.violation for w in worst) < max(w.violation for w in best.worst):
                best = found
            if tried >= limit:
                break
        if tried >= limit:
            break
    if best is None:
        raise ValueError("no candidate could be judged at every point")
    best.tried = tried
    return best


def ngspice_pass(base: dict, sized: dict[str, Fet], config: Path, out: Path,
                 workers: int = JOBS) -> tuple[bool, list[str]]:
    """The start on ngspice once, at the study's screening points ([study] screen of the design
    file), before it is enqueued (design review DR26): each binding row's worst value there,
    judged with its guard band and margin. (every row met, a line a row)"""
    rows = block_rows(base, config, sampled=False)
    points = read_points(config, rows)
    screen = screen_points(base, points)
    guard, required = design_settings(base)
    design = {k: v for k, v in base.items() if k != "dev"}
    design["dev"] = {n: dict(d) for n, d in base["dev"].items()}
    for n, t in sized.items():
        design["dev"][n].update(w=t.w, l=t.l, m=t.m)
    folder = out / "confirm"
    netlist = write_cell(folder, block_of(base).cell, design)
    values, _, runs = evaluation.evaluate(netlist, rows, screen, folder, workers)
    cons = dict(zip(constraint_keys(rows, screen),
                    constraints(rows, screen, values, guard, required)))
    lines = [f"ngspice at the {len(screen)} screening points ({runs} runs):"]
    for r in rows:
        worst, where = max((cons[(r.name, p.label)], p.label) for p in row_points(r, screen))
        lines.append(f"  {r.name:<8} {values[(r.name, where)]:>10.4g} at {where:<22} "
                     f"{'meets' if worst <= 0 else 'MISSES'}, violation {worst:+.3f}")
    return max(cons.values()) <= 0, lines


# ---- THE START ---------------------------------------------------------------------------------

def start_sizes(design: Path = ROOT / "design" / "dccii.toml", config: Path = CONFIG,
                out: Path = ROOT / "build" / "size", confirmed: bool = True) -> Start:
    with design.open("rb") as fh:
        settings = tomllib.load(fh)
    netlist = out / "design.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render_cell(block_of(settings).cell, load_design(design)))
    fets = read_netlist(netlist)
    leads = read_leads(netlist)
    guard, required = design_settings(settings)
    every = block_rows(settings, config)
    rows = [r for r in every if r.name in MODELLED]
    if {r.name for r in rows} != set(MODELLED):
        raise ValueError(f"{config}: modelled rows missing: {set(MODELLED) - {r.name for r in rows}}")
    points = read_points(config, every)
    keys = sorted({table_key(p.corner) for p in points})
    flavours = {t.flavour for t in fets.values()}
    tables = {k: {fl: load_table(k, fl) for fl in flavours} for k in keys}
    passives = run_passives(points, fets["M5"], next(iter(leads.values())), out / "bias")
    screen = screen_points(settings, points)
    start = search(fets, leads, points, rows, passives, tables, guard, required,
                   parameters(settings), screen=screen)
    if confirmed:
        start.confirmed, lines = ngspice_pass(load_design(design), start.fets, config, out)
        start.notes += lines
    start.notes.insert(0, f"bias from the bias cell: {min(b.ibias for b in passives.values()) * 1e6:.2f}"
                          f" to {max(b.ibias for b in passives.values()) * 1e6:.2f} uA over the "
                          f"{len(points)} points")
    return start


def write_start(path: Path, fets: dict[str, Fet], notes: list[str], worst: list[Worst]) -> None:
    if path.resolve() == (ROOT / "design" / "dccii.toml").resolve():
        raise ValueError("tubas size never writes design/dccii.toml")
    lines = ["# Starting sizes from `tubas size --start` (tubas/size.py), chosen for the binding rows",
             "# that the equation model covers. Not the committed design: design/dccii.toml changes",
             "# only through `make adopt`.", "#"]
    lines += [f"# {n}" for n in notes]
    lines += ["#", "# Model's worst value of each row over the points, and its violation after the",
              "# guard band and required margin (0 or less is met):"]
    lines += [f"#   {w.row} {w.value:.4g} at {w.point}: {w.violation:+.3f}"
              + ("" if w.row in JUDGED else " (not judged)") for w in worst]
    lines.append("[dev]")
    for n, t in fets.items():
        lines.append(f"{n:<3} = {{w = {t.w:g}, l = {t.l:g}, m = {t.m}}}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="tubas size", description=__doc__.split("\n")[0])
    ap.add_argument("--start", action="store_true", help="starting sizes from the gm/ID tables")
    ap.add_argument("--design", type=Path, default=ROOT / "design" / "dccii.toml")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "size" / "start.toml")
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--model-only", action="store_true",
                    help="leave out the ngspice pass at the screening points")
    a = ap.parse_args(argv)
    if not a.start:
        ap.error("`tubas size --start` is the start; the study is `tubas size run`")
    try:
        start = start_sizes(a.design, a.config, confirmed=not a.model_only)
        write_start(a.out, start.fets, start.notes, start.worst)
    except (ValueError, FileNotFoundError, KeyError, RuntimeError) as e:
        print(f"size: FAILED: {e}", file=sys.stderr)
        return 1
    print("\n".join(start.notes))
    for w in start.worst:
        print(f"{w.row:<8} worst {w.value:.4g} at {w.point}: violation {w.violation:+.3f}"
              + ("" if w.row in JUDGED else " (not judged)"))
    ok = meets(start.worst)
    verdict = "every judged row met in the model" if ok else \
        "MISS: no candidate meets every judged row in the model"
    if start.confirmed is not None:
        # the study starts from it all the same: a start is a point to search from
        verdict += ("; every row met on ngspice at the screening points" if start.confirmed else
                    "; on ngspice some row misses at the screening points")
    print(f"{start.tried} candidates judged; {verdict}")
    print(f"wrote {a.out}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
