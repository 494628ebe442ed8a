from __future__ import annotations

from pathlib import Path

import pytest

from tubas import bias
from tubas.apf import Point, corner_points
from tubas.header import CORNERS, Corner

COLD = Corner("cold", "ss", -40.0, "high", "high")
WARM = Corner("warm", "tt", 27.0)


def runner_of(ratios: dict[str, str]):
    """A stand-in for ngspice: the log of each deck prints the idd_ratio given for its corner."""
    def run(deck: Path) -> str:
        corner = deck.parent.name.rsplit("_", 1)[0]
        return f"vbias = 5.8e-01\nidd_ratio = {ratios[corner]}\n"
    return run


def run_check(tmp_path: Path, ratios: dict[str, str], capsys) -> tuple[int, str]:
    code = bias.check_startup(["--out", str(tmp_path / "out"), "--workers", "1"],
                              runner=runner_of(ratios))
    return code, capsys.readouterr().out


COLD_CORNERS = [p.corner.name for p in bias.cold_points(corner_points())]


# ---- THE COLD CORNERS ---------------------------------------------------------------------------

def test_the_cold_corners_are_the_five_at_minus_40():
    assert COLD_CORNERS == ["ss_cold", "sf_cold_low", "sf_cold_high", "fs_cold_high",
                            "tt_cold_high"]


def test_only_the_cold_points_are_kept_in_either_order():
    a, b = Point(COLD, 1.62), Point(WARM, 1.8)
    assert bias.cold_points([a, b]) == [a]
    assert bias.cold_points([b, a]) == [a]


def test_a_configuration_without_a_cold_corner_fails():
    with pytest.raises(ValueError, match="no corner at -40 C"):
        bias.cold_points([Point(CORNERS["tt"], 1.8), Point(CORNERS["ff_hot"], 1.98)])


# ---- THE ROW AT ITS LIMIT -----------------------------------------------------------------------

def test_a_ratio_at_the_limit_passes(tmp_path, capsys):
    code, out = run_check(tmp_path, {c: "0.95" for c in COLD_CORNERS}, capsys)
    assert code == 0 and "5 runs, 0 missed" in out


@pytest.mark.parametrize("late", COLD_CORNERS[:1] + COLD_CORNERS[-1:])
def test_a_ratio_just_past_the_limit_at_one_corner_fails(tmp_path, capsys, late):
    ratios = {c: "1.0" for c in COLD_CORNERS} | {late: "0.9499"}
    code, out = run_check(tmp_path, ratios, capsys)
    assert code == 1
    assert f"check-startup: miss: startup at {late} 1.62 V" in out
    assert f"worst startup at {late} 1.62 V: idd_ratio 0.9499" in out


def test_a_garbled_or_missing_figure_is_a_miss(tmp_path, capsys):
    ratios = {c: "1.0" for c in COLD_CORNERS} | {"ss_cold": "1.0e+00x"}
    code, out = run_check(tmp_path, ratios, capsys)
    assert code == 1 and "miss: startup at ss_cold 1.62 V: no figure" in out

    def silent(deck: Path) -> str:
        return "vbias = 5.8e-01\n"
    code = bias.check_startup(["--out", str(tmp_path / "silent"), "--workers", "1"], runner=silent)
    assert code == 1 and "5 runs, 5 missed" in capsys.readouterr().out


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = bias.check_startup(["--netlist", str(tmp_path / "none.spice"),
                               "--out", str(tmp_path / "out")], runner=runner_of({}))
    assert code == 1
    assert "could not run" in capsys.readouterr().err


def test_a_crashed_run_fails(tmp_path, capsys):
    def crash(deck: Path) -> str:
        raise RuntimeError("ngspice exited 1")
    code = bias.check_startup(["--out", str(tmp_path / "out"), "--workers", "1"], runner=crash)
    assert code == 1 and "no figure, could not run" in capsys.readouterr().out
