"""gm/ID tables of the four 1.8 V FET flavours from TUBAS's own ngspice DC sweeps (`tubas gmid`).

One ngspice process per flavour and table corner, each in its own run folder under build/gmid/runs,
at most four at once. A FET table depends on the process and the temperature alone, so corners of
the sign-off configuration that differ only in their passives share one table: tt, ss_cold, ff_hot
(the locked corners) and sf_cold, fs_cold, tt_cold, fs_hot, sf_hot (the crossings). Each deck holds one device per length and source-bulk voltage, all on the same
gate and drain sources, and sweeps Vgs in 10 mV steps at each Vds; ngspice writes one raw file per
Vds, read back through spicelib's RawRead. Per-width quantities go to
build/gmid/CORNER/DEVICE.npz as float32 arrays over (L, Vds, Vsb, Vgs). P devices are stored with
magnitudes (Vsg, Vsd, Vbs, |ID|), so one lookup serves both polarities.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from tubas.header import CORNERS, KIT, Corner, config_corners, kit_root
from tubas.ngspice import CONFIG, ROOT, run_ngspice, write_deck

OUT = ROOT / "build" / "gmid"
W_UM = 5.0  # one finger's width in the sweeps: the design's fingers are 4 to 10 um wide
VGS_STEP = 0.01
VGS_MAX = 1.8
# Vds steps are fine below 0.3 V, where gds changes fastest and where the loop's current sources sit
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.9)
L_ALL = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
MAX_JOBS = 4
# The three corners of the locked specification: check-model needs these alone.
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")
TEMP_NAMES = {-40.0: "cold", 125.0: "hot"}

# The kit's minimum length of each flavour (pfet_01v8_lvt is characterised from 0.35 um).
L_MIN = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}
FLAVOURS = tuple(L_MIN)

# Operating-point quantities of BSIM4 saved per device. The overlap capacitances (cgso, cgdo,
# cgbo) are not in ngspice's cgg, cgd and cdd, so they are saved too and added below.
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cgs", "cdg", "cdd", "cds",
             "csg", "csd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs")
# The intrinsic charge matrix, dQ/dV of gate, drain and source (signed, as BSIM4 gives it): a
# saturated device's drain charge follows its gate (cdg) while its gate barely sees the drain.
CHARGE = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
EXTRINSIC = ("cgso", "cgdo", "cgbo", "capbd", "capbs")
# What a table holds per (L, Vds, Vsb, Vgs): per um of width for currents, conductances and
# capacitances; volts for vth and vdsat.
# cgsw is the gate-source part alone: away from strong inversion the gate couples to the bulk as
# much as to the source, so cgg - cgd is no stand-in for it. csbw is the source junction.
TABLE_KEYS = ("idw", "gmw", "gdsw", "gmbw", "cggw", "cgdw", "cgsw", "cddw", "csbw", "vth", "vdsat",
              *(f"q_{k}" for k in CHARGE + EXTRINSIC))


@dataclass(frozen=True)
class Grid:
    """The sweep's axes; the full tables use the defaults, a test a few points."""
    l: tuple[float, ...] = L_ALL
    vds: tuple[float, ...] = VDS
    vsb: tuple[float, ...] = VSB

    def lengths(self, flavour: str) -> tuple[float, ...]:
        return tuple(l for l in self.l if l >= L_MIN[flavour] - 1e-9)


FULL = Grid()
NVGS = int(round(VGS_MAX / VGS_STEP)) + 1


def table_key(corner: Corner) -> str:
    """The table a corner reads: its process, with cold or hot away from 27 C (tt 27 C is tt)."""
    if corner.temp == 27.0:
        return corner.process
    if corner.temp not in TEMP_NAMES:
        raise ValueError(f"corner {corner.name}: no table temperature name for {corner.temp:g} C")
    return f"{corner.process}_{TEMP_NAMES[corner.temp]}"


def table_corners(config: Path = CONFIG) -> dict[str, Corner]:
    """One sweep corner per process and temperature that the configuration names, in its order.

    The sweep's corner keeps nominal passives, which no FET table sees."""
    out: dict[str, Corner] = {}
    for c in config_corners(config):
        key = table_key(c)
        out.setdefault(key, Corner(key, c.process, c.temp))
    if not out:
        raise ValueError(f"{config}: no corner")
    return out


def is_p(flavour: str) -> bool:
    return flavour.startswith("pfet")


def instance(flavour: str, il: int, ib: int) -> str:
    """ngspice's name of the BSIM4 device inside the kit's subcircuit of one sweep instance."""
    return f"m.xl{il}b{ib}.msky130_fd_pr__{flavour}"


def sweep_body(flavour: str, grid: Grid = FULL) -> str:
    """The deck after the header: sources, one device per (L, Vsb), and one DC sweep per Vds."""
    sign = -1.0 if is_p(flavour) else 1.0  # P: gate and drain below the source, bulk above it
    lines = ["Vg g 0 0", f"Vd d 0 {sign * grid.vds[0]:g}"]
    for ib, vsb in enumerate(grid.vsb):
        lines.append(f"Vb{ib} b{ib} 0 {-sign * vsb:g}")
    for il, l in enumerate(grid.lengths(flavour)):
        for ib in range(len(grid.vsb)):
            lines.append(f"Xl{il}b{ib} d g 0 b{ib} sky130_fd_pr__{flavour} w={W_UM:g} l={l:g}")
    lines += [".control", "set num_threads=1"]
    for il in range(len(grid.lengths(flavour))):
        for ib in range(len(grid.vsb)):
            name = instance(flavour, il, ib)
            lines.append("save " + " ".join(f"@{name}[{p}]" for p in OP_PARAMS))
    for k, vds in enumerate(grid.vds):
        lines += [f"alter vd dc={sign * vds:g}",
                  f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                  f"write dc{k}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweeps(folder: Path, flavour: str, grid: Grid = FULL) -> dict[str, np.ndarray]:
    """The raw files of one run as per-width arrays over (L, Vds, Vsb, Vgs)."""
    ls = grid.lengths(flavour)
    nvgs = NVGS
    out = {k: np.zeros((len(ls), len(grid.vds), len(grid.vsb), nvgs)) for k in TABLE_KEYS}
    for k in range(len(grid.vds)):
        raw = RawRead(str(folder / f"dc{k}.raw"), verbose=False)
        names = {n.lower(): n for n in raw.get_trace_names()}

        def trace(il: int, ib: int, p: str) -> np.ndarray:
            key = f"@{instance(flavour, il, ib)}[{p}]".lower()
            # ngspice names a current i(...) and a voltage v(...), the others bare
            found = [names[n] for n in (key, f"i({key})", f"v({key})") if n in names]
            if len(found) != 1:
                raise KeyError(f"{folder}: trace {key} missing from dc{k}.raw")
            wave = np.real(np.asarray(raw.get_trace(found[0]).get_wave(), dtype=complex))
            if wave.shape != (nvgs,):
                raise ValueError(f"{folder}: {key} has {wave.shape} points, not {nvgs}")
            return wave

        for il in range(len(ls)):
            for ib in range(len(grid.vsb)):
                t = {p: trace(il, ib, p) for p in OP_PARAMS}
                s = (il, k, ib)
                out["idw"][s] = np.abs(t["id"]) / W_UM
                out["gmw"][s] = t["gm"] / W_UM
                out["gdsw"][s] = t["gds"] / W_UM
                out["gmbw"][s] = t["gmbs"] / W_UM
                out["cggw"][s] = (t["cgg"] + t["cgso"] + t["cgdo"] + t["cgbo"]) / W_UM
                out["cgdw"][s] = (-t["cgd"] + t["cgdo"]) / W_UM
                out["cgsw"][s] = (-t["cgs"] + t["cgso"]) / W_UM
                out["csbw"][s] = t["capbs"] / W_UM
                for p in CHARGE + EXTRINSIC:
                    out[f"q_{p}"][s] = t[p] / W_UM
                out["cddw"][s] = (t["cdd"] + t["cgdo"] + t["capbd"]) / W_UM
                out["vth"][s] = np.abs(t["vth"])
                out["vdsat"][s] = np.abs(t["vdsat"])
    return out


def run_sweep(corner: str, flavour: str, out: Path = OUT, kit: str = KIT,
              grid: Grid = FULL) -> Path:
    """One flavour at one table corner: run its deck in its own folder and write the table."""
    where = CORNERS[corner] if corner in CORNERS else table_corners()[corner]
    folder = out / "runs" / f"{corner}_{flavour}"
    for old in folder.glob("dc*.raw"):
        old.unlink()
    # the sweep's supply value does not enter the deck; the header's vdd is the nominal 1.8 V
    deck = write_deck(folder, f"gmid sweep of {flavour} at {corner}", where, 1.8,
                      sweep_body(flavour, grid), kit=kit, options="")
    run_ngspice(deck)
    arrays = read_sweeps(folder, flavour, grid)
    table = out / corner / f"{flavour}.npz"
    table.parent.mkdir(parents=True, exist_ok=True)
    np.savez(table, l=np.array(grid.lengths(flavour), dtype=np.float32),
             vds=np.array(grid.vds, dtype=np.float32), vsb=np.array(grid.vsb, dtype=np.float32),
             vgs=np.arange(NVGS, dtype=np.float32) * VGS_STEP,
             temp=np.float32(where.temp), w=np.float32(W_UM),
             **{k: v.astype(np.float32) for k, v in arrays.items()})
    return table


def build_tables(corners: tuple[str, ...] = CORNER_NAMES, flavours: tuple[str, ...] = FLAVOURS,
                 out: Path = OUT, kit: str = KIT, jobs: int = MAX_JOBS) -> list[Path]:
    """All tables, one ngspice process per flavour and corner, at most `jobs` at once."""
    kit_root(kit)  # a missing kit fails before any run starts
    work = [(c, f) for c in corners for f in flavours]
    jobs = max(1, min(jobs, MAX_JOBS, os.cpu_count() or 1))
    t0 = time.monotonic()
    done: list[Path] = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sweep, c, f, out, kit): (c, f) for c, f in work}
        for fut in as_completed(futures):
            c, f = futures[fut]
            path = fut.result()  # a failed run raises here and ends the build
            done.append(path)
            print(f"gmid: {len(done)}/{len(work)} {c} {f} -> {path} "
                  f"({time.monotonic() - t0:.1f} s)", flush=True)
    return done


@dataclass
class Table:
    """One flavour at one corner: per-width quantities over (L, Vds, Vsb, Vgs)."""
    flavour: str
    corner: str
    l: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    vgs: np.ndarray
    data: dict[str, np.ndarray]

    def curves(self, l: float, vds: float, vsb: float) -> dict[str, np.ndarray]:
        """Each quantity over Vgs at one (L, Vds, Vsb), linear between the grid's points."""
        idx_w: list[tuple[tuple[int, int, int], float]] = [((0, 0, 0), 1.0)]
        for axis, (grid, x) in enumerate(((self.l, l), (self.vds, vds), (self.vsb, vsb))):
            if not grid[0] - 1e-6 <= x <= grid[-1] + 1e-6:
                raise ValueError(f"{self.flavour} {self.corner}: {('L', 'Vds', 'Vsb')[axis]} = "
                                 f"{x:g} outside the table's {grid[0]:g} to {grid[-1]:g}")
            i = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2)) if len(grid) > 1 else 0
            t = 0.0 if len(grid) == 1 else float(np.clip((x - grid[i]) / (grid[i + 1] - grid[i]), 0, 1))
            nxt = []
            for idx, wt in idx_w:
                a = list(idx); a[axis] = i
                nxt.append((tuple(a), wt * (1 - t)))
                if t > 0:
                    b = list(idx); b[axis] = i + 1
                    nxt.append((tuple(b), wt * t))
            idx_w = nxt
        return {k: sum(wt * arr[idx].astype(float) for idx, wt in idx_w)
                for k, arr in self.data.items()}

    def _across_vsb(self, lookup, vsb: float) -> dict[str, float]:
        """A lookup between two Vsb points of the grid, made at each and interpolated linearly.

        Read the neighbours at the same current density or gm/ID and blend what they give: the
        curves blended at one Vgs, as curves() does, mix devices whose Vth differs by the body
        effect, and read gm and gds 3 to 9 % low and Vgs 10 to 40 mV low between Vsb 0.15 and
        0.45 V (tests/test_gmid.py)."""
        grid = self.vsb
        if len(grid) == 1 or any(abs(vsb - g) < 1e-9 for g in grid):
            return lookup(vsb)
        i = int(np.clip(np.searchsorted(grid, vsb) - 1, 0, len(grid) - 2))
        t = float((vsb - grid[i]) / (grid[i + 1] - grid[i]))
        lo, hi = lookup(float(grid[i])), lookup(float(grid[i + 1]))
        q = {k: (1 - t) * lo[k] + t * hi[k] for k in lo}
        q["gm_id"] = q["gmw"] / q["idw"]
        q["gm_gds"] = q["gmw"] / q["gdsw"]
        q["ft"] = q["gmw"] / (2 * np.pi * q["cggw"])
        return q

    def at_gmid(self, gm_id: float, l: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
        """ID/W, gm/gds, fT, Vgs and Vdsat where gm/ID equals gm_id (on the branch above its peak)."""
        if not self.vsb[0] - 1e-6 <= vsb <= self.vsb[-1] + 1e-6:
            self.curves(l, vds, vsb)  # raises with the axis named
        return self._across_vsb(lambda v: self._at_gmid(gm_id, l, vds, v), vsb)

    def _at_gmid(self, gm_id: float, l: float, vds: float, vsb: float) -> dict[str, float]:
        c = self.curves(l, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            gmid = c["gmw"] / c["idw"]
        peak = int(np.nanargmax(np.where(c["idw"] > 1e-12, gmid, -np.inf)))
        branch = slice(peak, len(self.vgs))
        g = gmid[branch]
        if not g[-1] <= gm_id <= g[0]:
            raise ValueError(f"{self.flavour} {self.corner}: gm/ID = {gm_id:g} outside "
                             f"{g[-1]:.2f} to {g[0]:.2f} at L = {l:g}")
        vgs = float(np.interp(gm_id, g[::-1], self.vgs[branch][::-1]))
        return self._at_vgs(c, vgs)

    def at_density(self, idw: float, l: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
        """Every quantity at the Vgs where ID/W equals idw (A/um)."""
        if not self.vsb[0] - 1e-6 <= vsb <= self.vsb[-1] + 1e-6:
            self.curves(l, vds, vsb)  # raises with the axis named
        return self._across_vsb(lambda v: self._at_density(idw, l, vds, v), vsb)

    def _at_density(self, idw: float, l: float, vds: float, vsb: float) -> dict[str, float]:
        c = self.curves(l, vds, vsb)
        log_i = np.log(np.maximum(c["idw"], 1e-30))
        # keep the part of the curve where the current rises with Vgs
        rising = np.concatenate(([True], np.diff(log_i) > 0))
        start = int(np.max(np.nonzero(~rising)[0])) if not rising.all() else 0
        xs, vg = log_i[start:], self.vgs[start:]
        if not xs[0] <= np.log(idw) <= xs[-1]:
            raise ValueError(f"{self.flavour} {self.corner}: ID/W = {idw:g} A/um outside the table")
        return self._at_vgs(c, float(np.interp(np.log(idw), xs, vg)))

    def at_vgs(self, vgs: float, l: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
        return self._at_vgs(self.curves(l, vds, vsb), vgs)

    def _at_vgs(self, c: dict[str, np.ndarray], vgs: float) -> dict[str, float]:
        q = {k: float(np.interp(vgs, self.vgs, v)) for k, v in c.items()}
        q["vgs"] = vgs
        q["gm_id"] = q["gmw"] / q["idw"]
        q["gm_gds"] = q["gmw"] / q["gdsw"]
        q["ft"] = q["gmw"] / (2 * np.pi * q["cggw"])
        return q


def load_table(corner: str, flavour: str, out: Path = OUT) -> Table:
    path = out / corner / f"{flavour}.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make gmid` first")
    z = np.load(path)
    return Table(flavour, corner, z["l"], z["vds"], z["vsb"], z["vgs"],
                 {k: z[k] for k in TABLE_KEYS})


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="tubas gmid", description=__doc__.split("\n")[0])
    p.add_argument("--corner", action="append", choices=tuple(table_corners()),
                   help="one table corner (repeatable); every one of the configuration by default")
    p.add_argument("--device", action="append", choices=FLAVOURS,
                   help="one flavour (repeatable); all four by default")
    p.add_argument("--crossings", action="store_true",
                   help="only the table corners past the three locked ones")
    p.add_argument("--out", type=Path, default=OUT)
    p.add_argument("--kit", default=KIT)
    p.add_argument("--jobs", type=int, default=MAX_JOBS)
    a = p.parse_args(argv)
    t0 = time.monotonic()
    try:
        corners = tuple(a.corner or table_corners())
        if a.crossings:
            corners = tuple(c for c in corners if c not in CORNER_NAMES)
        paths = build_tables(corners, tuple(a.device or FLAVOURS),
                             a.out, a.kit, a.jobs)
    except (RuntimeError, FileNotFoundError, KeyError, ValueError) as e:
        print(f"gmid: FAILED: {e}", file=sys.stderr)
        return 1
    size = sum(p.stat().st_size for p in paths)
    print(f"gmid: {len(paths)} tables, {size / 1e6:.1f} MB, in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
