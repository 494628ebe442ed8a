import cmath
import math
from pathlib import Path

import pytest

from tubas.header import CORNERS
from tubas.loop import LIMIT_DEG, Margin, broken_netlist, least, run_point
from tubas.netlist import load_design, write_cell

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ideal_dccii_loop.sp"
CX, RLOAD = 0.2e-12, 10e3          # the bench's load on each x port
GM4, RD, CD = 200e-6, 100e3, 1e-12  # the case's follower and drain node


def loop_gain(w: float, gm12: float) -> complex:
    zd = RD / (1 + 1j * w * RD * CD)
    zx = 1 / (1 / RLOAD + GM4 + 1j * w * CX)
    return gm12 * zd * GM4 * zx


def margin_by_hand(gm12: float) -> float:
    """180 deg plus the phase of T where |T| falls through 1 (bisection on log frequency)."""
    lo, hi = 1e3, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop_gain(mid, gm12)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(loop_gain(lo, gm12)))


def test_margins_of_an_ideal_loop_match_the_hand_calculation(tmp_path):
    got = {m.port: m for m in run_point(CASE.read_text(), CORNERS["tt"], 1.8, tmp_path)}
    assert got["n"].pm == pytest.approx(margin_by_hand(500e-6), abs=1.0)
    assert got["p"].pm == pytest.approx(margin_by_hand(5e-3), abs=1.0)
    assert got["n"].t0 == pytest.approx(abs(loop_gain(2 * math.pi * 1e3, 500e-6)), rel=0.02)
    assert got["n"].met and not got["p"].met  # about 80 deg and 37 deg against 48


@pytest.mark.parametrize("first", [True, False])
def test_least_margin_in_both_orders(first):
    low = Margin("tt vdd=1.8", "n", LIMIT_DEG - 0.1, 150.0, 100.0)   # just past the limit
    high = Margin("ff_hot vdd=1.98", "p", 60.0, 190.0, 170.0)
    pair = [low, high] if first else [high, low]
    assert least(pair) is low and not low.met and high.met


def test_positive_feedback_counts_before_any_margin():
    flipped = Margin("tt vdd=1.8", "n", 90.0, 150.0, -100.0)
    fine = Margin("tt vdd=1.8", "p", 50.0, 150.0, 100.0)
    assert least([fine, flipped]) is flipped and not flipped.met
    with pytest.raises(ValueError):
        least([])


def test_a_netlist_without_the_follower_fails():
    text = CASE.read_text().replace("XM15 dp", "XM15 dq")
    with pytest.raises(ValueError):
        broken_netlist(text)


def test_a_loop_whose_gain_never_reaches_one_fails(tmp_path):
    weak = CASE.read_text().replace("Gfn xn y dn y 500u", "Gfn xn y dn y 1n")
    with pytest.raises(RuntimeError):
        run_point(weak, CORNERS["tt"], 1.8, tmp_path)


def test_the_committed_conveyor_runs_with_its_bias_cell(tmp_path):
    """The conveyor holds the bias cell; the loop's deck takes its netlist from beside the cell's."""
    cell = write_cell(tmp_path / "cell", "dccii", load_design(ROOT / "design" / "dccii.toml"))
    margins = run_point(cell.read_text(), CORNERS["tt"], 1.8, tmp_path / "run", cell.parent)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert f".include {(cell.parent / 'bias.spice').resolve()}" in deck
    assert all(m.met for m in margins)
    with pytest.raises(FileNotFoundError):
        run_point(cell.read_text(), CORNERS["tt"], 1.8, tmp_path / "alone", tmp_path / "run")
