from __future__ import annotations

import cmath
import math
from pathlib import Path

import pytest

from tubas import apf
from tubas.apf import Comparison, Parts, Point
from tubas.header import CORNERS, model_header, spiceinit
from tubas.ngspice import ROOT, bench_body, run_ngspice

IDEAL_DCCII = ROOT / "tests" / "cases" / "ideal_dccii.sp"
IDEAL_APF = ROOT / "tests" / "cases" / "ideal_apf.spice"
TAU = 20e3 * 8e-12  # the ideal filter's R1 C1


def grid(points_per_decade: int = 50) -> list[float]:
    """The apf bench's sweep, 10 Hz to 1 GHz."""
    n = 8 * points_per_decade
    return [10 * 10 ** (k / points_per_decade) for k in range(n + 1)]


def allpass(f: list[float], tau: float, sign: float = -1.0, phase_deg: float = 0.0) -> list[complex]:
    """sign (1 - s tau) / (1 + s tau), turned by a constant phase."""
    turn = cmath.exp(1j * math.radians(phase_deg))
    return [sign * turn * (1 - 2j * math.pi * x * tau) / (1 + 2j * math.pi * x * tau) for x in f]


IDEAL_PARTS = Parts(20e3, 8e-12, 0.0, 0.0)


# ---- PREDICTION AGAINST THE HAND CALCULATION ------------------------------------------------------

def with_rx(rxp: float, rxn: float) -> Parts:
    """An ideal conveyor with series resistances, beta as the bench reads it on 10 kohm."""
    return Parts(20e3, 8e-12, rxp, rxn, beta_p=10e3 / (10e3 + rxp), beta_n=10e3 / (10e3 + rxn))


def test_predicted_fp_of_plain_parts_is_one_over_two_pi_r_c():
    # 994,718 Hz; the phase moves 90 deg from its value at 10 Hz, 0.001 deg past DC, 2e-5 later
    assert apf.predicted_fp(IDEAL_PARTS) == pytest.approx(994718.4, rel=4e-5)


def test_predicted_fp_with_rx_matches_the_hand_calculation():
    # R1' = 20,050 ohm, R2' = 40,060 ohm: fp = 1 / (2 pi 8 pF sqrt(20,050 x 20,010)) = 993,229 Hz
    assert apf.predicted_fp(with_rx(50.0, 60.0)) == pytest.approx(993229.0, rel=4e-5)


def test_a_common_lag_lowers_fp_by_fp_over_the_pole():
    # alpha lags by atan(1 MHz / 100 MHz) on both paths: the phase gains atan(f / 100 MHz), so the
    # 90 deg point falls by about fp / 100 MHz, to 994,718 x (1 - 0.00995) = 984,820 Hz
    lag = complex(1, -0.01) / abs(complex(1, -0.01))
    p = Parts(20e3, 8e-12, alpha_p=lag, alpha_n=lag)
    assert apf.predicted_fp(p) == pytest.approx(984820.0, rel=3e-4)


def test_predicted_phase_at_fp_is_ninety_degrees_from_its_low_frequency_value():
    p = with_rx(50.0, 60.0)
    low = math.degrees(cmath.phase(apf.predicted_response(p, 1.0)))
    at_fp = math.degrees(cmath.phase(apf.predicted_response(p, apf.predicted_fp(p))))
    assert low == pytest.approx(180.0, abs=0.01)  # -R3/R2 at DC (design review DR8)
    assert apf.wrap(low - at_fp) == pytest.approx(90.0, abs=0.01)


def test_no_prediction_when_r2_does_not_exceed_r1():
    assert apf.predicted_fp(with_rx(30e3, 0.0)) is None


# ---- SIMULATED FP FROM A SWEEP --------------------------------------------------------------------

def test_simulated_fp_of_an_ideal_allpass():
    f = grid()
    assert apf.simulated_fp(f, allpass(f, TAU)) == pytest.approx(1 / (2 * math.pi * TAU), rel=5e-4)


def test_r2_equal_to_r1_gives_no_ninety_degree_point():
    f = grid()
    lowpass = [-1 / (1 + 2j * math.pi * x * TAU) for x in f]
    assert apf.simulated_fp(f, lowpass) is None
    c = apf.compare(IDEAL_PARTS, f, lowpass)
    assert any(apf.NO_CROSSING in m for m in c.misses())
    assert "fp_error" not in "\n".join(apf.figure_lines(c))


@pytest.mark.parametrize("scale, missed", [(1.049, False), (1.051, True)])
def test_fp_error_just_inside_and_just_past_its_limit(scale, missed):
    # the simulated fp lies at predicted / scale, an error of (scale - 1) x 100 %
    f = grid(200)
    c = apf.compare(IDEAL_PARTS, f, allpass(f, TAU * scale))
    assert c.fp_error == pytest.approx(100 * (scale - 1), abs=0.02)
    assert any("past the 5 % limit" in m for m in c.misses()) is missed


@pytest.mark.parametrize("turn, missed", [(4.9, False), (5.1, True), (-5.1, True)])
def test_phase_error_just_inside_and_just_past_its_limit(turn, missed):
    f = grid()
    c = apf.compare(IDEAL_PARTS, f, allpass(f, TAU, phase_deg=turn))
    assert c.phase_error == pytest.approx(abs(turn), abs=0.01)
    assert c.fp_error == pytest.approx(0.0, abs=0.05)
    assert bool(c.misses()) is missed


def test_a_filter_of_the_wrong_sign_misses_by_half_a_turn():
    # Iz taken out of z (design review DR8): +(1 - s tau)/(1 + s tau), the same fp, 180 deg away
    f = grid()
    c = apf.compare(IDEAL_PARTS, f, allpass(f, TAU, sign=1.0))
    assert c.phase_error == pytest.approx(180.0, abs=0.01)
    assert c.misses()


def test_gain_deviation_is_the_greatest_over_the_band():
    f = grid()
    h = allpass(f, TAU)
    h = [v * (0.9 if 1e5 <= x <= 2e5 else 1.0) * (1.2 if x > 2e7 else 1.0) for x, v in zip(f, h)]
    c = apf.compare(IDEAL_PARTS, f, h)
    assert c.gain_deviation == pytest.approx(-20 * math.log10(0.9), abs=1e-6)  # 1.2 lies outside


@pytest.mark.parametrize("loss_db, missed", [(0.99, False), (1.01, True)])
def test_gain_just_inside_and_just_past_its_limit(loss_db, missed):
    f = grid()
    h = [v * 10 ** (-loss_db / 20) for v in allpass(f, TAU)]
    c = apf.compare(IDEAL_PARTS, f, h)
    assert any("past the 1 dB limit" in m for m in c.misses()) is missed


# ---- WORST POINT ----------------------------------------------------------------------------------

def comparison(fp_sim: float | None, phase_sim: float = 90.0) -> Comparison:
    return Comparison(1e6, fp_sim, 90.0, phase_sim, 0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_both_orders(order):
    a = (Point(CORNERS["tt"], 1.8), comparison(1.02e6))
    b = (Point(CORNERS["ss_cold"], 1.62), comparison(1.04e6))
    results = [a, b] if order == 0 else [b, a]
    assert apf.worst(results)[0].corner.name == "ss_cold"


@pytest.mark.parametrize("order", [0, 1])
def test_a_point_with_no_crossing_is_worse_than_any_error(order):
    a = (Point(CORNERS["tt"], 1.8), comparison(1.3e6, phase_sim=70.0))
    b = (Point(CORNERS["ff_hot"], 1.98), comparison(None))
    results = [a, b] if order == 0 else [b, a]
    assert apf.worst(results)[0].corner.name == "ff_hot"


# ---- MISSING OR GARBLED INPUT ---------------------------------------------------------------------

def write_sweep(folder: Path, lines: list[str]) -> Path:
    path = folder / apf.SWEEP_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        apf.read_sweep(tmp_path / apf.SWEEP_FILE)


@pytest.mark.parametrize("lines", [
    [],
    [" 1.0e3 -1 0", " 2.0e3 -1 0"],                                        # no header
    [" frequency hre him", " 1.0e3 -1 0", " 2.0e3 -1"],                    # a short line
    [" frequency hre him", " 1.0e3 -1 0", " 2.0e3 -1 nan"],                # not finite
    [" frequency hre him", " 1.0e3 -1 0", " 1.0e3 -1 0"],                  # not rising
    [" frequency hre him", " 1.0e3 -1 zero", " 2.0e3 -1 0"],               # not a number
])
def test_garbled_sweep_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        apf.read_sweep(write_sweep(tmp_path, lines))


def test_a_run_without_its_parts_fails(tmp_path):
    write_sweep(tmp_path, [" frequency hre him", " 1.0e3 -1 0", " 2.0e6 1 0"])
    with pytest.raises(ValueError):
        apf.judge_folder(tmp_path, "".join(f"{name} = 1.0\n" for name in apf.PARTS[:-1]))


def test_check_fails_when_a_run_crashes(tmp_path):
    def crash(deck: Path) -> str:
        raise RuntimeError("ngspice exited 1")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    assert apf.check(["--netlist", str(netlist), "--out", str(tmp_path / "out")], runner=crash) == 1


def test_check_fails_on_a_kit_that_is_not_installed(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    assert apf.check(["--netlist", str(netlist), "--kit", "nokit", "--out", str(tmp_path)]) == 1


# ---- SECOND SIMULATION: THE BENCH ON THE IDEAL CONVEYOR -------------------------------------------

def test_bench_on_the_ideal_conveyor_matches_the_closed_form(tmp_path):
    # The ideal conveyor's alpha and beta (0.99 and 0.99 at xp, 0.98 and 0.985 at xn) weight the two
    # paths, so fp is 1 / (2 pi C sqrt(R1' (R2' k - R1'))), k = 0.9801 / 0.9653: 978.3 kHz, where
    # Rx alone would give 993.2 kHz. Its Rz of 100 kohm stands beside R3, so the gain is
    # 0.98 x 0.985 x (40k || 100k) / 40,060 ohm, 0.6885 or 3.24 dB under 0 dB, past the gain row.
    body = bench_body("apf").replace(str(ROOT / "build" / "netlist" / "apf_lone.spice"),
                                     str(IDEAL_APF))
    (tmp_path / ".spiceinit").write_text(spiceinit())
    deck = tmp_path / "run.sp"
    deck.write_text(f"* apf on the ideal conveyor\n{model_header(CORNERS['tt'], 1.8, 0.9)}"
                    f".include {IDEAL_DCCII}\n.include {IDEAL_APF}\n{body}")
    c = apf.judge_folder(tmp_path, run_ngspice(deck))
    assert c.fp_predicted == pytest.approx(978328.0, rel=0.005)
    assert c.fp_simulated == pytest.approx(978328.0, rel=0.01)
    assert c.fp_error < 0.5
    assert c.gain_deviation == pytest.approx(-20 * math.log10(0.6885), abs=0.01)
    assert [m.split(",")[1] for m in c.misses()] == [" past the 1 dB limit"]


# ---- RES_XHIGH_PO'S FALSE POINT IN THE FILTER (docs/design.md, section 13.5) ----

FALSE_POINT = ROOT / "tests" / "cases" / "apf_false_point" / "state.ic"


def _from_false_point(tmp_path: Path) -> dict[str, float]:
    from tubas.ngspice import parse_figures, write_deck
    from tubas.netlist import includes
    built = ROOT / "build" / "netlist"
    point = next(p for p in apf.corner_points() if p.corner.name == "fs_cold_high")
    top = bench_body("apf").split(".control")[0]
    body = (includes(built / "apf.spice") + top + FALSE_POINT.read_text()
            + ".control\nset num_threads=1\ntran 0.05u 20u uic\n"
            "meas tran xn_end find v(xdut.xn) at=19u\nmeas tran r2_end find v(xdut.r2) at=19u\n"
            "print xn_end r2_end\n.endc\n.end\n")
    deck = write_deck(tmp_path, "apf from the false point", point.corner, point.vdd, body)
    return parse_figures(run_ngspice(deck), ["xn_end", "r2_end"])


def test_the_false_point_case_starts_far_outside_the_rails():
    text = FALSE_POINT.read_text()
    assert text.startswith("* Written by make_state.py")
    assert ".ic v(xdut.r2)=-2.36" in text and ".ic v(xdut.xn)=1.541" in text


# Listed miss: a transient of the committed filter started at the false point keeps it, so only
# the operating point's own method can keep a deck off it.
@pytest.mark.xfail(strict=True, reason="a transient started at res_xhigh_po's false point at "
                   "fs_cold_high 1.62 V keeps it (docs/design.md, section 13.5)")
def test_the_filter_leaves_the_false_point(tmp_path):
    got = _from_false_point(tmp_path)
    assert abs(got["xn_end"] - 0.9) < 0.05, f"xn stays at {got['xn_end']:.3f} V"


def _bench_at(tmp_path: Path, corner: str, fingers: int) -> str:
    from tubas.netlist import includes
    from tubas.ngspice import write_deck
    from tubas.zpath import p_mirror_fingers
    built = ROOT / "build" / "netlist"
    for name in ("apf", "bias"):
        (tmp_path / f"{name}.spice").write_text((built / f"{name}.spice").read_text())
    (tmp_path / "dccii.spice").write_text(p_mirror_fingers((built / "dccii.spice").read_text(),
                                                           fingers))
    point = next(p for p in apf.corner_points() if p.corner.name == corner)
    deck = write_deck(tmp_path / "run", f"apf at {corner}", point.corner, point.vdd,
                      includes(tmp_path / "apf.spice") + bench_body("apf"))
    return run_ngspice(deck)


def test_the_bench_leaves_the_false_point_by_gmin_stepping(tmp_path):
    from tubas.ngspice import parse_figures
    log = _bench_at(tmp_path, "fs_cold_high", 4)
    assert "operating point: false point" in log
    got = parse_figures(log, ["vos_n_mv", "vz_mv", "r1_kohm"])
    assert abs(got["vos_n_mv"]) < 50 and abs(got["vz_mv"]) < 50


def test_the_bench_keeps_a_true_point_as_found(tmp_path):
    log = _bench_at(tmp_path, "tt", 4)
    assert "operating point: false point" not in log
