"""Each equation of tubas.model against a hand calculation at one point (tests/cases/model_point.toml),
and the whole port model on a small netlist whose devices carry those values."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from tubas.model import (Fet, bandwidth, cascode_conductance, copy_gain, drain_pole, feedback_share,
                         port_model, read_leads, read_netlist, ry_loop, rx_ssf, rz_out)

CASE = Path(__file__).resolve().parent / "cases" / "model_point.toml"


@pytest.fixture(scope="module")
def case() -> dict:
    with CASE.open("rb") as f:
        return tomllib.load(f)


def fet(name: str, d: str, g: str, s: str, b: str, gm: float = 0.0, gmb: float = 0.0,
        gds: float = 0.0, cgg: float = 0.0, cdd: float = 0.0) -> Fet:
    return Fet(name, d, g, s, b, "nfet_01v8_lvt", 5.0, 0.5, 1, gm=gm, gmb=gmb, gds=gds,
               cgg=cgg, cdd=cdd)


def x_devices(c: dict) -> dict[str, Fet]:
    r = c["rx"]
    return {
        "partner": fet("M2", "vdd", "a", "xn", "vss", **r["partner"]),
        "follower": fet("M4", "dn", "b", "xn", "y", **r["follower"]),
        "sink": fet("M7", "dn", "ibias", "vss", "vss", **r["sink"]),
        "feedback": fet("M12", "cn", "dn", "vss", "vss", **r["feedback"]),
        "cascode": fet("M31", "xn", "vcn", "cn", "vss", **r["cascode"]),
        "source": fet("M10", "xn", "pb", "vdd", "vdd", **r["source"]),
    }


def test_rx_at_dc(case):
    d = x_devices(case)
    assert abs(rx_ssf(cd=0.0, f=0.0, **d)) == pytest.approx(case["rx"]["rx_dc"], rel=1e-5)


def test_rx_at_1mhz_with_cd(case):
    d = x_devices(case)
    rx = rx_ssf(cd=case["rx"]["cd"], **d)
    assert abs(rx) == pytest.approx(case["rx"]["rx_1meg"], rel=1e-5)


def test_alpha_share_and_copy_gain(case):
    d = x_devices(case)
    rx = rx_ssf(cd=0.0, f=0.0, **d)
    share = feedback_share(d["follower"], d["sink"], d["feedback"], d["cascode"], 0.0, rx, 0.0)
    assert abs(share) == pytest.approx(case["rx"]["share_dc"], rel=1e-5)
    copy = fet("M24", "cm", "dn", "vss", "vss", gm=case["rx"]["copy_gm"])
    alpha = abs(share) * copy_gain([(d["feedback"], copy)])
    assert alpha == pytest.approx(case["rx"]["alpha_dc"], rel=1e-5)


def test_drain_pole_by_hand(case):
    """The pole that Cd makes, against the hand figure: 1 % catches a factor of 2 or a lost term."""
    d = x_devices(case)
    assert drain_pole(cd=case["pole"]["cd"], **d) == pytest.approx(case["pole"]["f_pole"], rel=0.01)
    assert drain_pole(cd=2 * case["pole"]["cd"], **d) == pytest.approx(case["pole"]["f_pole"] / 2,
                                                                        rel=0.01)


def test_bandwidth_of_one_pole():
    """A single pole at 300 MHz falls 3 dB at 300 MHz; its 1 MHz reference moves that by 6 ppm."""
    fp = 300e6
    assert bandwidth(lambda f: 1 / (1 + 1j * f / fp)) == pytest.approx(fp, rel=1e-4)


def test_no_fall_within_the_sweep_fails():
    with pytest.raises(ValueError):
        bandwidth(lambda f: 1.0)


def test_ry(case):
    r = case["ry"]
    a = fet("M1", "a", "a", "y", "y", **r["diode_a"])
    b = fet("M3", "b", "b", "y", "y", **r["diode_b"])
    assert abs(ry_loop(a, r["gds9"], b, r["gds6"])) == pytest.approx(r["ry"], rel=1e-5)


def test_rz(case):
    r = case["rz"]
    n = r["n_cascode"]
    p = r["p_cascode"]
    g = (cascode_conductance(r["n_lower_gds"], n["gm"], n["gmb"], n["gds"])
         + cascode_conductance(r["p_lower_gds"], p["gm"], p["gmb"], p["gds"]))
    assert abs(rz_out(g, 0.0)) == pytest.approx(r["rz_dc"], rel=1e-5)
    assert abs(rz_out(g, r["cz"])) == pytest.approx(r["rz_1meg"], rel=1e-5)


def test_port_model_finds_the_roles_in_a_netlist(case):
    """port_model on devices named as in the template gives the same Rx as the equation alone."""
    d = x_devices(case)
    fets = {t.name: t for t in d.values()}
    # the xp port and the z path as copies of the xn port's devices
    for n, p in (("M2", "M14"), ("M4", "M15"), ("M7", "M16"), ("M12", "M19"), ("M31", "M32"),
                 ("M10", "M13")):
        t = fets[n]
        fets[p] = Fet(p, t.d.replace("dn", "dp").replace("cn", "cp").replace("xn", "xp"), 
                      t.g.replace("dn", "dp"), t.s.replace("cn", "cp").replace("xn", "xp"),
                      t.b, t.flavour, t.w, t.l, t.m, gm=t.gm, gmb=t.gmb, gds=t.gds)
    r = case["ry"]
    fets |= {"M1": fet("M1", "a", "a", "y", "y", **r["diode_a"]),
             "M9": fet("M9", "a", "pb", "vdd", "vdd", gds=r["gds9"]),
             "M3": fet("M3", "b", "b", "y", "y", **r["diode_b"]),
             "M6": fet("M6", "b", "ibias", "vss", "vss", gds=r["gds6"]),
             "M20": fet("M20", "cz", "dp", "vss", "vss", gm=1e-6, gds=11e-6),
             "M33": fet("M33", "z", "vcn", "cz", "vss", gm=700e-6, gmb=100e-6, gds=10e-6),
             "M24": fet("M24", "cm", "dn", "vss", "vss", gm=1e-6),
             "M21": fet("M21", "p1", "m", "vdd", "vdd", gm=1e-6),
             "M18": fet("M18", "p2", "m", "vdd", "vdd", gm=1e-6, gds=9.4e-6),
             "M27": fet("M27", "z", "vcp", "p2", "vdd", gm=360e-6, gmb=60e-6, gds=17e-6)}
    m = port_model(fets, f=0.0).figures()
    assert m["rxn"] == pytest.approx(case["rx"]["rx_dc"], rel=1e-5)
    assert m["rxp"] == pytest.approx(case["rx"]["rx_dc"], rel=1e-5)
    assert m["ry"] * 1e3 == pytest.approx(r["ry"], rel=1e-5)
    assert m["rz"] * 1e3 == pytest.approx(case["rz"]["rz_dc"], rel=1e-5)


def test_a_gate_resistor_is_folded_into_its_driving_node(tmp_path: Path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt dccii y xp xn z vdd vss\n"
                    "XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 m=32\n"
                    "XM38 vdd dnc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=5.0 m=3\n"
                    "XR38 dn dnc vss sky130_fd_pr__res_high_po w=0.35 l=4.0 m=1\n"
                    ".ends dccii\n")
    fets = read_netlist(cell)
    assert set(fets) == {"M4", "M38"}
    assert fets["M38"].g == "dn" and fets["M38"].d == "vdd"
    # the same with the resistor's terminals the other way round
    cell.write_text(cell.read_text().replace("XR38 dn dnc", "XR38 dnc dn"))
    assert read_netlist(cell)["M38"].g == "dn"


def test_a_resistor_between_drains_is_refused(tmp_path: Path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt dccii y xp xn z vdd vss\n"
                    "XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 m=32\n"
                    "XM7 dm ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=4.0 m=4\n"
                    "XR1 dn dm vss sky130_fd_pr__res_high_po w=0.35 l=4.0 m=1\n"
                    ".ends dccii\n")
    with pytest.raises(ValueError):
        read_netlist(cell)


def test_the_lead_network_is_read_with_its_gates(tmp_path: Path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt dccii y xp xn z vdd vss\n"
                    "XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 m=32\n"
                    "XM38 vdd dnc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=5.0 m=3\n"
                    "XR38 dn dnc vss sky130_fd_pr__res_high_po w=0.35 l=2 m=1\n"
                    ".ends dccii\n")
    lead = read_leads(cell)["dn"]
    assert (lead.resistor, lead.far, lead.w, lead.l, lead.caps) == ("R38", "dnc", 0.35, 2.0, ("M38",))


def test_the_bias_cell_inside_is_passed_over_and_a_stranger_refused(tmp_path: Path):
    cell = tmp_path / "cell.spice"
    text = (".subckt dccii y xp xn z vdd vss\n"
            "Xbias ibias vdd vss bias\n"
            "XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1 mult=1\n"
            ".ends dccii\n")
    cell.write_text(text)
    assert set(read_netlist(cell)) == {"M5"}
    cell.write_text(text.replace("bias\nXM5", "bias_model\nXM5"))
    with pytest.raises(ValueError):
        read_netlist(cell)
