"""Each bench on the ideal conveyor of tests/cases prints the figure that its values give.

The header is the corner header of tubas.header (the kit's continuous models at tt, vdd = 1.8 V,
vcm = 0.9 V); the deck follows without its title line and with $ROOT resolved, as signoff runs it.
"""
from __future__ import annotations

import math
import subprocess
from pathlib import Path

import pytest

from tubas.header import CORNERS, model_header, spiceinit
from tubas.netlist import includes, load_design, write_cell
from tubas.ngspice import bench_body, parse_figures

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal_dccii.sp"
ZSIGN = ROOT / "tests" / "cases" / "ideal_dccii_zsign.sp"
VDD, VCM = 1.8, 0.9
RX_LOAD, RZ_LOAD = 10e3, 1e3  # the bench loads of the locked header: 10 kohm on x, 1 kohm on z
F_REF = 1e6  # the figures' reference frequency, 1 MHz

# The ideal conveyor's chosen values (tests/cases/ideal_dccii.sp).
RXP, RXN = 50.0, 60.0
BETA_P, BETA_N = 0.99, 0.985
VOS_P, VOS_N = 2e-3, -3e-3
ALPHA_P, ALPHA_N = 0.99, 0.98
FP_P, FP_N = 400e6, 250e6
K_P, K_N = 1e-3, 2e-3
RZ, RY = 100e3, 200e3
IDD_CELL = 200e-6
VBIAS = 0.55  # V, M5's gate (node ibias), which every bench prints as vbias
TAU_LAG = 200e-6  # the supply current follows vdd through this lag
RAMP, SETTLE = 1e-3, 100e-6



def run_deck(body: str, cell: Path, folder: Path) -> str:
    """Run header, cell (with the cells it instantiates) and deck body in its own folder with
    ngspice; its log."""
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "run.sp"
    deck.write_text(f"* {folder.name}\n{model_header(CORNERS['tt'], VDD, VCM)}"
                    f"{includes(cell)}{body}")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def run_bench(bench: str, cell: Path, folder: Path) -> str:
    """A bench as signoff runs it: its title line dropped, $ROOT the project's folder."""
    return run_deck(bench_body(bench), cell, folder)


def load(r_port: float, r_load: float) -> float:
    """The divider that a port resistance makes with its bench load."""
    return r_load / (r_load + r_port)


def f_3db(fp: float) -> float:
    """Where a first-order pole at fp falls 3 dB below its value at F_REF."""
    return fp * math.sqrt((1 + (F_REF / fp) ** 2) * 10 ** 0.3 - 1)


def alpha_seen(alpha: float, fp: float) -> float:
    """In-phase part of Iz/Ix at F_REF: the pole and the share of the current that Rz leaves z."""
    return alpha / (1 + (F_REF / fp) ** 2) * load(RZ_LOAD, RZ)


def classab_error(alpha: float) -> float:
    """Error of the DC change in Iz against the change in the driven pin's current, in percent:
    the z load sees alpha times the pin's change, less the share that Rz takes."""
    return (1 - alpha * load(RZ_LOAD, RZ)) * 100


def lag_after_ramp() -> float:
    """A first-order lag of tau on a 0-to-1 ramp of RAMP, SETTLE after the ramp's end."""
    at_end = 1 - TAU_LAG / RAMP * (1 - math.exp(-RAMP / TAU_LAG))
    return 1 - (1 - at_end) * math.exp(-SETTLE / TAU_LAG)


def bias_supply_current(folder: Path) -> tuple[float, float]:
    """Supply current (A) and output current of the bias model alone, iout held at 0.6 V."""
    body = (f".include {ROOT / 'benches' / 'bias_model.sp'}\n"
            "Vdd vdd 0 {vdd}\nVo o 0 0.6\nXbias o vdd 0 bias_model\n"
            ".control\nset num_threads=1\nop\nlet bias_idd = -i(vdd)*1e6\n"
            "let bias_iout = i(vo)*1e6\nprint bias_idd bias_iout\n.endc\n.end\n")
    # an empty subcircuit file stands in for the cell, which this deck does not use
    empty = folder / "none.sp"
    empty.write_text("* no cell\n")
    figs = parse_figures(run_deck(body, empty, folder), ["bias_idd", "bias_iout"])
    return figs["bias_idd"], figs["bias_iout"]


@pytest.fixture(scope="module")
def bias(tmp_path_factory) -> tuple[float, float]:
    return bias_supply_current(tmp_path_factory.mktemp("bias"))


def expected(bench: str) -> dict[str, float]:
    """Each bench's figures on the ideal conveyor, in the rows' units; the ideal conveyor holds no
    reference, so its supply current is its own."""
    figures = {
        "xport": {"rxp": RXP, "rxn": RXN},
        "itransfer": {"alpha_p": alpha_seen(ALPHA_P, FP_P), "alpha_n": alpha_seen(ALPHA_N, FP_N),
                      "bw_p": f_3db(FP_P) / 1e6, "bw_n": f_3db(FP_N) / 1e6},
        "vtransfer": {"beta_p": BETA_P * load(RXP, RX_LOAD), "beta_n": BETA_N * load(RXN, RX_LOAD)},
        "supply": {"idd": IDD_CELL * 1e6},
        "psrr": {"psrr_p": -20 * math.log10(K_P * load(RXP, RX_LOAD)),
                 "psrr_n": -20 * math.log10(K_N * load(RXN, RX_LOAD))},
        "rampup": {"idd_ratio": lag_after_ramp()},
        "zport": {"rz": RZ / 1e3},
        "yport": {"ry": RY / 1e3},
        "offset": {"vos_p": VOS_P * 1e3 * load(RXP, RX_LOAD), "vos_n": VOS_N * 1e3 * load(RXN, RX_LOAD)},
        "classab": {"push_p": classab_error(ALPHA_P), "pull_p": classab_error(ALPHA_P),
                    "push_n": classab_error(ALPHA_N), "pull_n": classab_error(ALPHA_N)},
    }[bench]
    return {**figures, "vbias": VBIAS}


def test_bias_model_sources_its_current(bias):
    """The bench-side reference gives about 4.7 uA at tt 27 C, from three branches of the supply."""
    bias_idd, bias_iout = bias
    assert bias_iout == pytest.approx(4.7, rel=0.02)
    assert bias_idd == pytest.approx(3 * bias_iout, rel=0.02)


@pytest.mark.parametrize("bench", ["xport", "itransfer", "vtransfer", "supply", "psrr", "rampup",
                                   "zport", "yport", "offset", "classab"])
def test_bench_on_ideal_conveyor(bench, tmp_path):
    want = expected(bench)
    got = parse_figures(run_bench(bench, IDEAL, tmp_path), list(want))
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=0.02), f"{bench}.{name}"


@pytest.mark.parametrize("rest_p, rest_n", [(1.3e-6, -1.3e-6), (-1.3e-6, 1.3e-6)])
def test_classab_subtracts_the_pins_current_at_rest(rest_p, rest_n, tmp_path):
    """A standing 1.3 uA into each x node, about what a 10 kohm load on the driven port carried at
    rest on the extracted conveyor, must leave every figure at its hand value; a pin current
    left unsubtracted would move it by 3.25 points, with the sign of the port."""
    lines = bench_body("classab").splitlines(keepends=True)
    at = next(i for i, line in enumerate(lines) if line.startswith("Xdut "))
    lines.insert(at, f"Irestp 0 xp dc {rest_p:g}\nIrestn 0 xn dc {rest_n:g}\n")
    got = parse_figures(run_deck("".join(lines), IDEAL, tmp_path), list(expected("classab")))
    for name, value in expected("classab").items():
        if name != "vbias":
            assert got[name] == pytest.approx(value, abs=0.01), name


def test_rampup_catches_a_slow_start():
    """The ideal conveyor's lagging supply current must read below the startup row's 0.95."""
    assert expected("rampup")["idd_ratio"] < 0.95


def test_swapped_z_sign_leaves_the_alpha_window(tmp_path):
    got = parse_figures(run_bench("itransfer", ZSIGN, tmp_path), ["alpha_p", "alpha_n"])
    for name in ("alpha_p", "alpha_n"):
        assert not 0.97 <= got[name] <= 1.02, f"{name} = {got[name]} with the z sign swapped"


@pytest.mark.parametrize("log", [
    "rxp = 50.0\n",                         # rxn missing
    "rxp = 50.0\nrxn = 6O.0\n",             # letter O for zero
    "rxp = 50.0\nrxn =\n",                  # no value
    "rxp = 50.0\nrxn = 60.0 ohm\n",         # a unit after the number
    "rxp = 50.0\nrxn = nan\n",              # not finite
    "rxp = 50.0\nrxn = 60.0\nrxn = 61.0\n",  # printed twice
    "",                                     # nothing printed
])
def test_parser_refuses_missing_or_garbled_figures(log):
    with pytest.raises(ValueError):
        parse_figures(log, ["rxp", "rxn"])


def test_parser_reads_ngspice_print_lines():
    log = "Doing analysis\nrxp = 5.000000e+01\nf3db_p               =  4.0e+08\nrxn = 6.0e+01\n"
    assert parse_figures(log, ["rxp", "rxn"]) == {"rxp": 50.0, "rxn": 60.0}


def test_parser_reads_meas_lines_without_their_place():
    log = ("iy_ramp             =  2.243202e+00 at=  0.000000e+00\n"
           "xp_end              =  9.056904e-01 from=  1.800000e-07 to=  2.200020e-07\n")
    assert parse_figures(log, ["iy_ramp", "xp_end"]) == {"iy_ramp": 2.243202, "xp_end": 0.9056904}
    with pytest.raises(ValueError):
        parse_figures("iy_ramp = 2.2 at=\n", ["iy_ramp"])  # a place with no value


def test_xstep_reports_an_oscillating_port(tmp_path):
    """The first sizing's x ports oscillate after a step (docs/design.md, section 8): the xstep
    bench must print a ring far above its 1 mV row, and the committed design's must stay under it."""
    unstable = tmp_path / "dccii.spice"
    unstable.write_text((ROOT / "tests" / "cases" / "dccii_unstable.spice").read_text())
    write_cell(tmp_path, "bias", load_design(ROOT / "design" / "bias.toml"))
    bad = parse_figures(run_bench("xstep", unstable, tmp_path), ["ring_p", "ring_n"])
    assert bad["ring_p"] > 10 and bad["ring_n"] > 10
    good_dir = tmp_path / "good"
    cell = write_cell(good_dir, "dccii", load_design(ROOT / "design" / "dccii.toml"))
    good = parse_figures(run_bench("xstep", cell, good_dir), ["ring_p", "ring_n"])
    assert good["ring_p"] < 1 and good["ring_n"] < 1


def tank_damping(zeta_tank: float) -> float:
    """Second extreme over the first of the ideal ring case's port after a current step.

    The tank is 0.2 pF, the resistance that sets zeta_tank, and 3.167 uH with 50 ohm in series;
    consecutive extremes of a damped sine differ by exp(-pi zeta / sqrt(1 - zeta^2))."""
    cx, lx, rs = 0.2e-12, 3.167e-6, 50.0
    g = 2 * zeta_tank / math.sqrt(lx / cx)
    wn = math.sqrt((1 + g * rs) / (lx * cx))
    zeta = (rs / lx + g / cx) / (2 * wn)
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta_p, zeta_n", [(0.3, 1.5), (0.44, 0.48), (0.48, 0.44)])
def test_xstep_damping_of_an_ideal_tank(zeta_p, zeta_n, tmp_path):
    """damp_p and damp_n against the tank's damping ratio; 0.44 lies just past the 0.2 limit
    (a damping ratio of 0.46), 0.48 just inside, and the two ports swap them."""
    case = (ROOT / "tests" / "cases" / "ideal_dccii_ring.sp").read_text()
    cell = tmp_path / "ring.sp"
    cell.write_text(case.replace("zeta_p=0.3 zeta_n=1.5", f"zeta_p={zeta_p} zeta_n={zeta_n}"))
    got = parse_figures(run_bench("xstep", cell, tmp_path), ["damp_p", "damp_n"])
    for name, zeta in (("damp_p", zeta_p), ("damp_n", zeta_n)):
        want = tank_damping(zeta)
        if want == 0.0:
            assert got[name] < 1e-3, name
        else:
            assert got[name] == pytest.approx(want, rel=0.03), name
        assert (got[name] > 0.2) == (zeta < 0.46), name
