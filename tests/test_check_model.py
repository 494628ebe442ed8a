"""check-model's verdict: the 35 % limit, the worst pair, and every way a run can fail to count."""
from __future__ import annotations

from pathlib import Path

import pytest

from tubas import check_model
from tubas.check_model import LIMIT, Pair, judge, worst
from tubas.ngspice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "build" / "netlist" / "dccii.spice"


def pair(error: float, figure: str = "rxp") -> Pair:
    return Pair("tt 1.8 V", figure, "tables", 100.0 * (1 + error), 100.0)


@pytest.mark.parametrize("error", [LIMIT + 0.001, -(LIMIT + 0.001)])
def test_just_past_the_limit_fails(error):
    assert not judge([pair(0.01), pair(error, "ry")])


@pytest.mark.parametrize("error", [LIMIT - 0.001, -(LIMIT - 0.001)])
def test_just_inside_the_limit_passes(error):
    assert judge([pair(0.01), pair(error, "ry")])


def test_worst_is_picked_in_either_order():
    small, large = pair(0.05, "rxp"), pair(-0.20, "rz")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst([pair(0.30, "ry"), pair(-0.31, "rxn")]).figure == "rxn"
    assert worst([pair(-0.31, "rxn"), pair(0.30, "ry")]).figure == "rxn"


def fake_runner(bench_logs: dict[str, str]):
    """An ngspice stand-in that prints the given text for each bench and writes no op.raw."""
    def run(deck: Path) -> str:
        return bench_logs.get(deck.parent.name, "")
    return run


GOOD = {"xport": "rxp = 5.0e+01\nrxn = 5.1e+01\n", "yport": "ry = 4.0e+02\n",
        "zport": "rz = 2.5e+03\n", "itransfer": "bw_p = 5.4e+02\nbw_n = 5.1e+02\n",
        "lead_0.35_2": "rlead = 2.95e+03\n"}


@pytest.mark.parametrize("logs", [
    {**GOOD, "yport": "Doing analysis\n"},           # ry never printed
    {**GOOD, "xport": "rxp = 5.0e+01\nrxn = 5O.0\n"},  # garbled figure
    {**GOOD, "zport": ""},                           # nothing at all
    {**GOOD, "itransfer": "bw_p = 5.4e+02\n"},      # bw_n never printed
    {**GOOD, "lead_0.35_2": "rlead = nan\n"},       # no lead resistance
    GOOD,                                            # benches fine, but no operating point written
])
def test_missing_or_garbled_output_fails(tmp_path, logs):
    args = ["--cell", str(CELL), "--out", str(tmp_path)]
    assert check_model.main(args, runner=fake_runner(logs)) == 1


def test_a_crashing_ngspice_fails(tmp_path):
    def crash(deck: Path) -> str:
        raise RuntimeError("ngspice exited 1")
    assert check_model.main(["--cell", str(CELL), "--out", str(tmp_path)], runner=crash) == 1


def test_wrong_kit_fails(tmp_path):
    assert check_model.main(["--cell", str(CELL), "--out", str(tmp_path), "--kit", "nokit"],
                            runner=run_ngspice) == 1


def test_missing_netlist_fails(tmp_path):
    assert check_model.main(["--cell", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_error_line_in_a_log_fails(tmp_path):
    """ngspice can exit 0 after an error; the runner still refuses the run."""
    deck = tmp_path / "run.sp"
    deck.write_text("* bad\nV1 a 0 1\nR1 a 0 nosuchvalue\n.control\nop\nprint v(b)\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        run_ngspice(deck)
