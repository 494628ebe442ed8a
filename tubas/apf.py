from __future__ import annotations

import argparse
import cmath
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from tubas.header import KIT, Corner, kit_root
from tubas.netlist import includes
from tubas.ngspice import CONFIG, ROOT, bench_body, parse_figures, run_ngspice, write_deck
from tubas.sizer.configuration import corners

FP_LIMIT = 5.0     # %, row apf_fp_error
PHASE_LIMIT = 5.0  # deg, row apf_phase_error
GAIN_LIMIT = 1.0   # dB, the own row apf_gain
BAND = (10e3, 10e6)  # Hz, where the gain is read
SWEEP_FILE = "apf_sweep.txt"
PARTS = ["r1_kohm", "c1_pf", "zxp_re", "zxp_im", "zxn_re", "zxn_im", "alpha_p_re", "alpha_p_im",
         "alpha_n_re", "alpha_n_im", "beta_p_re", "beta_p_im", "beta_n_re", "beta_n_im", "gz_us",
         "cz_ff"]
F_PARTS = 1e6      # Hz, where the bench takes the parts
X_LOAD = 10e3      # ohm, the bench's load on each x port while beta is taken
Z_LOAD = 1e3       # ohm, the bench's load on z while alpha is taken
SWEEP = (10.0, 1e9)  # Hz, the apf bench's sweep
OUT = ROOT / "build" / "check_apf"
NO_CROSSING = "no 90 deg point of the phase"

Runner = Callable[[Path], str]


@dataclass(frozen=True)
class Parts:
    """One R1 unit and C1 from their lone runs, and the second conveyor's port figures, at one
    point. The conveyor's figures are complex at F_PARTS: Zx at each x port, alpha into the
    bench's 1 kohm on z, beta with each x port on its 10 kohm, and the z port's admittance."""
    r1: float                  # ohm
    c1: float                  # F
    zxp: complex = 0j          # ohm
    zxn: complex = 0j          # ohm
    alpha_p: complex = 1 + 0j
    alpha_n: complex = 1 + 0j
    beta_p: complex = 1 + 0j
    beta_n: complex = 1 + 0j
    yz: complex = 0j           # S

    @classmethod
    def from_figures(cls, fig: dict[str, float]) -> "Parts":
        def c(name: str) -> complex:
            return complex(fig[f"{name}_re"], fig[f"{name}_im"])
        parts = cls(fig["r1_kohm"] * 1e3, fig["c1_pf"] * 1e-12, c("zxp"), c("zxn"), c("alpha_p"),
                    c("alpha_n"), c("beta_p"), c("beta_n"),
                    complex(fig["gz_us"] * 1e-6, 2 * math.pi * F_PARTS * fig["cz_ff"] * 1e-15))
        if parts.r1 <= 0 or parts.c1 <= 0:
            raise ValueError(f"R1 and C1 must be positive: {parts}")
        return parts


@dataclass(frozen=True)
class Comparison:
    fp_predicted: float | None   # Hz; None when the predicted phase never moves 90 deg
    fp_simulated: float | None   # Hz; None when the phase never moves 90 deg in the sweep
    phase_predicted: float       # deg at fp_predicted (or at 1 MHz without one)
    phase_simulated: float       # deg at the same frequency
    gain_deviation: float        # dB, greatest |20 log10 |H|| over BAND

    @property
    def fp_error(self) -> float | None:
        """|fp predicted - fp simulated| / fp simulated in %, None where either is missing."""
        if self.fp_predicted is None or self.fp_simulated is None:
            return None
        return 100 * abs(self.fp_predicted - self.fp_simulated) / self.fp_simulated

    @property
    def phase_error(self) -> float:
        return abs(wrap(self.phase_predicted - self.phase_simulated))

    def misses(self, fp_limit: float = FP_LIMIT, phase_limit: float = PHASE_LIMIT,
               gain_limit: float = GAIN_LIMIT) -> list[str]:
        """The comparison's words for each miss; empty when every limit holds."""
        out = []
        if self.fp_simulated is None:
            out.append(f"{NO_CROSSING} between the sweep's ends: the filter is no all-pass")
        if self.fp_predicted is None:
            out.append(f"no fp predicted: the predicted phase never moves 90 deg")
        if self.fp_error is not None and self.fp_error > fp_limit:
            out.append(f"fp error {self.fp_error:.2f} %, past the {fp_limit:g} % limit")
        if self.phase_error > phase_limit:
            out.append(f"phase error {self.phase_error:.2f} deg, past the {phase_limit:g} deg limit")
        if self.gain_deviation > gain_limit:
            out.append(f"gain {self.gain_deviation:.3f} dB off 0 dB, past the {gain_limit:g} dB limit")
        return out


def wrap(deg: float) -> float:
    """An angle in (-180, 180]."""
    w = math.fmod(deg, 360.0)
    if w <= -180:
        w += 360
    elif w > 180:
        w -= 360
    return w


# ---- PREDICTION ---------------------------------------------------------------------------------

def far_pole(k: complex, f: float) -> complex:
    """A figure taken as k at F_PARTS, carried to f as one far pole that gives k's phase lag there;
    a figure with no lag stays as it is."""
    lag = -cmath.phase(k)
    if lag <= 0:
        return k
    ratio = math.tan(lag) * f / F_PARTS  # f / f_pole
    return abs(k) * math.sqrt(1 + math.tan(lag) ** 2) / (1 + 1j * ratio)


def predicted_response(p: Parts, f: float) -> complex:
    """Vout/Vin of the filter of docs/apf.md, the conveyor taken as its port figures.

    With currents into the terminals, Ixp = -beta_p Vin / (R1 + Zxp + 1/(s C1)),
    Ixn = -beta_n Vin / (2 R1 + Zxn) and Vout = -(alpha_p Ixp - alpha_n Ixn) (R3 || 1/Yz), R3 = 2 R1.
    beta and alpha are first freed of the bench loads they were taken with; Zx is carried over f
    as a resistance and an inductance, Yz as a conductance and a capacitance. An ideal conveyor
    (Zx = 0, alpha = beta = 1, Yz = 0) gives (R3/R2) (s C1 (R2 - R1) - 1) / (1 + s C1 R1)."""
    s = 2j * math.pi * f
    zxp = p.zxp.real + 1j * p.zxp.imag * f / F_PARTS
    zxn = p.zxn.real + 1j * p.zxn.imag * f / F_PARTS
    yz = p.yz.real + 1j * p.yz.imag * f / F_PARTS
    beta_p = far_pole(p.beta_p * (X_LOAD + p.zxp) / X_LOAD, f)
    beta_n = far_pole(p.beta_n * (X_LOAD + p.zxn) / X_LOAD, f)
    alpha_p = far_pole(p.alpha_p * (1 + Z_LOAD * p.yz), f)
    alpha_n = far_pole(p.alpha_n * (1 + Z_LOAD * p.yz), f)
    r3 = 2 * p.r1
    ixp = -beta_p * s * p.c1 / (1 + s * p.c1 * (p.r1 + zxp))
    ixn = -beta_n / (2 * p.r1 + zxn)
    return -(alpha_p * ixp - alpha_n * ixn) * r3 / (1 + r3 * yz)


def predicted_fp(p: Parts, points_per_decade: int = 2000) -> float | None:
    """Where the predicted phase has moved 90 deg from its value at the sweep's first point, over
    the apf bench's sweep; None if it never does."""
    n = round(math.log10(SWEEP[1] / SWEEP[0]) * points_per_decade)
    f = [SWEEP[0] * 10 ** (k / points_per_decade) for k in range(n + 1)]
    return simulated_fp(f, [predicted_response(p, x) for x in f])


# ---- SIMULATED RESPONSE -------------------------------------------------------------------------

def read_sweep(path: Path) -> tuple[list[float], list[complex]]:
    """Frequencies and Vout of wrdata's single-scale file (header line, then f, re, im)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the sweep was not written")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0][0] != "frequency":
        raise ValueError(f"{path}: no wrdata header line")
    f, h = [], []
    for cols in lines[1:]:
        if len(cols) != 3:
            raise ValueError(f"{path}: a line of {len(cols)} columns, not 3: {' '.join(cols)}")
        freq, re, im = (float(c) for c in cols)
        if not all(math.isfinite(v) for v in (freq, re, im)):
            raise ValueError(f"{path}: a value that is not finite")
        if f and freq <= f[-1]:
            raise ValueError(f"{path}: frequencies do not rise at {freq}")
        f.append(freq)
        h.append(complex(re, im))
    if len(f) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return f, h


def unwrapped_phase(h: list[complex]) -> list[float]:
    """Phase in degrees, continuous from the first point."""
    out = [math.degrees(cmath.phase(h[0]))]
    for v in h[1:]:
        out.append(out[-1] + wrap(math.degrees(cmath.phase(v)) - out[-1]))
    return out


def log_interpolate(f: list[float], y: list[float], target: float) -> float | None:
    """The first frequency where y reaches target, linear in log f; None if it never does."""
    for k in range(1, len(f)):
        a, b = y[k - 1] - target, y[k] - target
        if a == 0:
            return f[k - 1]
        if a * b <= 0:
            t = a / (a - b)
            return math.exp(math.log(f[k - 1]) + t * (math.log(f[k]) - math.log(f[k - 1])))
    return None


def value_at(f: list[float], y: list[float], freq: float) -> float:
    """y at freq, linear in log f; outside the sweep is an error."""
    if not f[0] <= freq <= f[-1]:
        raise ValueError(f"{freq:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    for k in range(1, len(f)):
        if freq <= f[k]:
            t = (math.log(freq) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
            return y[k - 1] + t * (y[k] - y[k - 1])
    return y[-1]


def simulated_fp(f: list[float], h: list[complex]) -> float | None:
    """Where the phase has moved 90 deg from its value at the sweep's first point."""
    ph = unwrapped_phase(h)
    shift = [abs(p - ph[0]) for p in ph]
    return log_interpolate(f, shift, 90.0)


def compare(p: Parts, f: list[float], h: list[complex]) -> Comparison:
    """The prediction against the simulated response at one point."""
    fp_pred = predicted_fp(p)
    at = fp_pred if fp_pred is not None and f[0] <= fp_pred <= f[-1] else 1e6
    ph = unwrapped_phase(h)
    phase_sim = value_at(f, ph, at)
    phase_pred = math.degrees(cmath.phase(predicted_response(p, at)))
    band = [abs(20 * math.log10(abs(v))) for fr, v in zip(f, h) if BAND[0] <= fr <= BAND[1]]
    if not band:
        raise ValueError("the sweep holds no point inside the gain band")
    return Comparison(fp_pred, simulated_fp(f, h), phase_pred, phase_sim, max(band))


def figure_lines(c: Comparison) -> list[str]:
    """What the bench prints: each figure as 'name = number'; a missing fp prints its words."""
    lines = []
    if c.fp_error is not None:
        lines.append(f"fp_error = {c.fp_error:.4f}")
    lines.append(f"phase_error = {c.phase_error:.4f}")
    if c.fp_simulated is not None:
        lines.append(f"fp_sim_mhz = {c.fp_simulated / 1e6:.6f}")
    if c.fp_predicted is not None:
        lines.append(f"fp_pred_mhz = {c.fp_predicted / 1e6:.6f}")
    lines.append(f"gain_dev = {c.gain_deviation:.4f}")
    return lines + [f"miss: {m}" for m in c.misses()]


def judge_folder(folder: Path, log: str) -> Comparison:
    """The comparison from one run of the apf bench: its log's parts and its sweep file."""
    parts = Parts.from_figures(parse_figures(log, PARTS))
    f, h = read_sweep(folder / SWEEP_FILE)
    return compare(parts, f, h)


def post() -> int:
    """The apf bench's post script: reads the run in $SIGNOFF_DIR and prints the figures."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    c = judge_folder(folder, (folder / "run.log").read_text())
    print("\n".join(figure_lines(c)))
    return 0


# ---- CHECK-APF ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: Corner
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.corner.name} {self.vdd:g} V"


def corner_points(config: Path = CONFIG) -> list[Point]:
    """Each corner of the sign-off configuration at its own supply (the apf rows have no `at`)."""
    return [Point(corner, vdd) for corner, vdd in corners(config)]


def crossing_points() -> list[Point]:
    """Every process, -40 and 125 C, both passive sides and both supply ends (tubas.screen)."""
    from tubas import screen
    return [Point(p.header_corner, p.vdd) for p in screen.crossing_points()]


def run_point(point: Point, netlists: list[Path], out: Path, kit: str = KIT,
              runner: Runner = run_ngspice) -> Comparison:
    folder = out / f"{point.corner.name}_{point.vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    body = includes(*netlists) + bench_body("apf")
    deck = write_deck(folder, f"apf at {point.name}", point.corner, point.vdd, body, kit=kit)
    return judge_folder(folder, runner(deck))


def worst(results: list[tuple[Point, Comparison]]) -> tuple[Point, Comparison]:
    """The point of the greatest error as a share of its limit; a missing fp is the worst."""
    def badness(item: tuple[Point, Comparison]) -> float:
        c = item[1]
        fp = math.inf if c.fp_error is None else c.fp_error / FP_LIMIT
        return max(fp, c.phase_error / PHASE_LIMIT)
    if not results:
        raise ValueError("no points to judge")
    return max(results, key=badness)


def table(results: list[tuple[Point, Comparison]]) -> str:
    def num(v: float | None, scale: float = 1.0, digits: int = 3) -> str:
        return "none" if v is None else f"{v / scale:.{digits}f}"
    rows = ["| point | fp predicted MHz | fp simulated MHz | fp error % | phase error deg | "
            "gain deviation dB |", "|---|---|---|---|---|---|"]
    for p, c in results:
        rows.append(f"| {p.name} | {num(c.fp_predicted, 1e6, 4)} | {num(c.fp_simulated, 1e6, 4)} "
                    f"| {num(c.fp_error, 1, 2)} | {c.phase_error:.2f} | {c.gain_deviation:.3f} |")
    return "\n".join(rows)


def check(argv: list[str], runner: Runner = run_ngspice) -> int:
    ap = argparse.ArgumentParser(prog="tubas.apf check")
    ap.add_argument("--netlist", type=Path, action="append",
                    help="cell netlists to include, each with the cells it instantiates "
                         "(default: build/netlist/dccii.spice, apf.spice)")
    ap.add_argument("--config", type=Path, default=CONFIG)
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--crossings", action="store_true",
                    help="the 40 crossing points of tubas.screen instead of the configuration's")
    a = ap.parse_args(argv)
    netlists = a.netlist or [ROOT / "build" / "netlist" / f"{c}.spice" for c in ("dccii", "apf")]
    t0 = time.monotonic()
    try:
        kit_root(a.kit)
        for n in netlists + [ROOT / "build" / "netlist" / "apf_lone.spice"]:
            if not n.is_file():
                raise FileNotFoundError(f"{n} is missing: run `make netlist` first")
        points = crossing_points() if a.crossings else corner_points(a.config)
        with ThreadPoolExecutor(max_workers=max(1, a.workers)) as pool:
            futures = [pool.submit(run_point, p, [n.resolve() for n in netlists], a.out, a.kit,
                                   runner) for p in points]
            results = [(p, fut.result()) for p, fut in zip(points, futures)]
    except Exception as e:  # a check that cannot run fails, whatever stopped it
        print(f"check-apf: FAILED, could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    text = table(results)
    print(text)
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "table.md").write_text(text + "\n")
    missed = [(p, m) for p, c in results for m in c.misses()]
    for p, m in missed:
        print(f"check-apf: {p.name}: {m}")
    wp, wc = worst(results)
    err = "none" if wc.fp_error is None else f"{wc.fp_error:.2f} %"
    print(f"check-apf: worst at {wp.name}: fp error {err}, phase error {wc.phase_error:.2f} deg "
          f"(limits {FP_LIMIT:g} %, {PHASE_LIMIT:g} deg), {len(results)} points, "
          f"{time.monotonic() - t0:.1f} s: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args[:1] == ["post"]:
        return post()
    if args[:1] == ["check"]:
        return check(args[1:])
    print("usage: python -m tubas.apf {post,check} [options]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
