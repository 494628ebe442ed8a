"""The topology study's own parts: the W/10 netlist edit, the device list, and its Rx against the
xport bench on the same netlist (a second simulation of the same figure)."""
from pathlib import Path

import pytest

from tests.test_benches import parse_figures, run_bench
from tubas.netlist import load_design, write_cell
from tubas.topology import devices, run_point, tenth_of

ROOT = Path(__file__).resolve().parent.parent
LINES = """.subckt x a b
.param wfb=10
XM12 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w={wfb} l=0.5
XM2 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 m=2
.ends
"""


def test_tenth_cuts_only_the_named_device():
    out = tenth_of(LINES, "M2")
    assert "XM2 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=2" in out
    assert "w={wfb}" in out


def test_tenth_resolves_a_width_parameter():
    assert "w=1 l=0.5" in tenth_of(LINES, "M12")


def test_tenth_of_a_missing_device_fails():
    with pytest.raises(ValueError):
        tenth_of(LINES, "M99")


def test_devices_lists_each_mos_with_its_pins():
    assert devices(LINES) == [("M12", "sky130_fd_pr__nfet_01v8_lvt", "a b 0 0"),
                              ("M2", "sky130_fd_pr__nfet_01v8_lvt", "a b 0 0")]


def test_study_rx_agrees_with_the_xport_bench(tmp_path: Path):
    cell = write_cell(tmp_path, "dccii", load_design(ROOT / "design" / "dccii.toml"))
    study = run_point("dccii", cell, "tt", 1.8)
    bench = parse_figures(run_bench("xport", cell, tmp_path), ["rxp", "rxn"])
    # Same netlist and bias cell, two decks: within 5 %, far tighter than a factor of 2.
    assert study["rxn"] == pytest.approx(bench["rxn"], rel=0.05)
    assert study["rxp"] == pytest.approx(bench["rxp"], rel=0.05)
    # M5's current is the bias cell's output, 4.76 uA at tt (design record, section 12.3)
    assert study["ibias"] == pytest.approx(4.76, rel=0.02)
