from __future__ import annotations

import gdstk
import pytest

from tests.test_layout_apf import magic
from tubas.layout.bias import STRAP, common_centroid_pnps
from tubas.layout.primitives import (BAR, PNP_EMITTERS, Bipolar, Canvas, Resistor, pnp_05v5,
                                     pnp_size, res_xhigh_po)
from tubas.netlist import load_design
from tubas.ngspice import ROOT


def ring_pin(cv: Canvas, centre: tuple[int, int, int, int], text: str) -> None:
    """A pin on the left side of a ring's met1, whose centre line is given."""
    cv.pin("met1", (centre[0] - BAR // 2, centre[1], centre[0] + BAR // 2, centre[3]), text)


# ---- PNP_05V5 ALONE THROUGH MAGIC ---------------------------------------------------------------

@pytest.mark.parametrize("model", sorted(PNP_EMITTERS.values()))
def test_pnp_alone_is_clean_and_extracts_as_the_kits_device(model, tmp_path):
    cv = Canvas(gdstk.Cell("pnp"))
    drawn = pnp_05v5(cv, Bipolar("Q1", "c", "b", "e", model), 0, 0)
    cv.pin("met1", drawn.emitter, "e")
    ring_pin(cv, drawn.base, "b")
    ring_pin(cv, drawn.collector, "c")
    devices, why = magic(tmp_path, cv.cell)
    assert not why
    assert devices == [f"X0 c b e sky130_fd_pr__{model}"]
    side = pnp_size(drawn.pnp)
    assert drawn.outer == (0, -side, side, 0)


def test_an_emitter_the_kit_does_not_have_is_refused():
    with pytest.raises(ValueError, match="fixed pnp_05v5 emitters"):
        pnp_05v5(Canvas(gdstk.Cell("scratch")), Bipolar("Q1", "c", "b", "e", "pnp_05v5"), 0, 0)


# ---- THE 1:8 PAIR IN COMMON CENTROID ------------------------------------------------------------

UNIT = "pnp_05v5_W3p40L3p40"


def pair(centre_e: str = "e1", ring_e: str = "e2") -> tuple[Bipolar, list[Bipolar]]:
    return (Bipolar("Q1", "vss", "vss", centre_e, UNIT),
            [Bipolar(f"Q2{k}", "vss", "vss", ring_e, UNIT) for k in range(8)])


def test_the_unit_of_one_lies_in_the_middle_and_the_array_is_clean(tmp_path):
    cv = Canvas(gdstk.Cell("pnps"))
    centre, ring = pair()
    drawn = common_centroid_pnps(cv, centre, ring, 0, 0)
    c, r = drawn.centre, drawn.ring
    cv.pin("met3", (c[0], c[3] - STRAP, c[2], c[3]), "e1")
    cv.pin("met3", (r[0], r[1], r[2], r[1] + STRAP), "e2")
    ring_pin(cv, drawn.units[0].collector, "vss")
    devices, why = magic(tmp_path, cv.cell)
    assert not why
    assert sorted(" ".join(line.split()[1:]) for line in devices) == (
        [f"vss vss e1 sky130_fd_pr__{UNIT}"] + [f"vss vss e2 sky130_fd_pr__{UNIT}"] * 8)
    assert drawn.units[4].pnp is centre
    middle = drawn.units[4].outer
    assert (middle[0] + middle[2]) // 2 == (drawn.outer[0] + drawn.outer[2]) // 2
    assert (middle[1] + middle[3]) // 2 == (drawn.outer[1] + drawn.outer[3]) // 2


@pytest.mark.parametrize("bad", ["seven", "shared emitter", "base off ground"])
def test_an_array_that_is_not_the_pair_is_refused(bad):
    centre, ring = pair()
    if bad == "seven":
        ring = ring[:7]
    elif bad == "shared emitter":
        centre, ring = pair("e2", "e2")
    else:
        ring[3] = Bipolar("Q23", "vss", "b", "e2", UNIT)
    with pytest.raises(ValueError):
        common_centroid_pnps(Canvas(gdstk.Cell("scratch")), centre, ring, 0, 0)


# ---- R1 AT ONE OF THE KIT'S FIXED RES_XHIGH_PO WIDTHS ---------------------------------------------

def test_r1_alone_is_clean_and_extracts_as_the_kits_fixed_width(tmp_path):
    size = load_design(ROOT / "design" / "bias.toml")["dev"]["R1"]
    cv = Canvas(gdstk.Cell("r1"))
    unit = Resistor("R1", "n2", "e2", "vss", "res_xhigh_po", size["w"], size["l"], 1)
    drawn = res_xhigh_po(cv, unit, 0, 0)
    cv.pin("met1", drawn.pads["r0"], "n2")
    cv.pin("met1", drawn.pads["r1"], "e2")
    devices, why = magic(tmp_path, cv.cell)
    assert not why
    width = f"{size['w']:.2f}".replace(".", "p")  # Magic names the wrapper by its width
    assert devices == [f"X0 n2 e2 VSUBS sky130_fd_pr__res_xhigh_po_{width} l={size['l']:g}"]
