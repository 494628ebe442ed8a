import os
import re
import subprocess
from pathlib import Path

import pytest

from tests.cases import rings

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "check_rings.py"
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
REACH = 800  # nm, CONTACT_REACH of the script


def check(*args: str | Path) -> tuple[int, str]:
    run = subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                         timeout=60)
    return run.returncode, run.stdout + run.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory) -> dict[str, Path]:
    return rings.write(tmp_path_factory.mktemp("rings"), REACH)


def test_reach_is_the_scripts():
    assert re.search(rf"^CONTACT_REACH = {REACH / 1000:.2f}$", SCRIPT.read_text(), re.M)


@pytest.mark.parametrize("name", ["good", "contact_gap_inside"])
def test_clean_tub_passes(cases, name):
    status, out = check(cases[name])
    assert status == 0, out
    assert out.splitlines()[-1] == "check-rings: PASS"
    for ring in ("n-well ring", "n+ tap ring", "p+ guard ring"):
        assert re.search(rf"^tub 1 {re.escape(ring)}: .*pieces 1, holes 1, .*NMOS gates inside 1",
                         out, re.M), ring


@pytest.mark.parametrize("name, words", [
    ("p_ring_gap", ["tub 1 p+ guard ring is not closed"]),
    ("n_ring_gap", ["tub 1 n+ tap ring is not closed"]),
    ("nmos_outside", ["NMOS gates outside every deep n-well: 1",
                      "NMOS gates outside every p+ guard ring: 1"]),
    ("no_dnwell", ["no deep n-well", "NMOS gates outside every deep n-well: 1"]),
    ("contact_gap_past", ["tub 1 p+ guard ring is not contacted all round",
                          "largest uncovered stretch 0.020 um"]),
    ("no_nmos", ["no NMOS gate"]),
    ("missing", ["no GDS at"]),
    ("garbled", ["cannot read"]),
    ("empty", ["is empty"]),
])
def test_fault_fails(cases, name, words):
    status, out = check(cases[name])
    assert status != 0, out
    assert out.splitlines()[-1] == "check-rings: FAIL"
    for w in words:
        assert w in out, w


def test_missing_cell_fails(cases):
    status, out = check(cases["good"], "dccii")
    assert status != 0 and "no cell dccii" in out and out.splitlines()[-1] == "check-rings: FAIL"


def test_ring_area_and_perimeter_by_hand(cases):
    _, out = check(cases["good"], "tub")
    found = re.search(r"^tub 1 n\+ tap ring: .*area ([\d.]+) um2, perimeter ([\d.]+) um", out, re.M)
    assert found, out
    # hole 4 x 3 um, the tap ring from 0.51 to 0.92 um outside it: 5.84 x 4.84 less 5.02 x 4.02
    assert rings.n_tap_ring() == ((-920, -920, 4920, 3920), (-510, -510, 4510, 3510))
    assert float(found[1]) == pytest.approx(5.84 * 4.84 - 5.02 * 4.02, abs=1e-4)      # 8.0852
    assert float(found[2]) == pytest.approx(2 * (5.84 + 4.84) + 2 * (5.02 + 4.02), abs=1e-3)
