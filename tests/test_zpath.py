import pytest

from tubas import zpath

NETLIST = """.subckt dccii y xp xn z vdd vss
XM2 vdd a xn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1 mult=1
XM14 vdd a xp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1 mult=1
.ends dccii
"""


def test_the_partners_drains_move_to_their_diodes():
    out = zpath.partner(NETLIST)
    assert "XM14 q14 a xp vss " in out and "XM2 q2 a xn vss " in out
    assert "XM41 z q14 vdd vdd" in out and "XM45 z r2 vss vss" in out
    assert out.index("XM45") < out.index(".ends dccii")


def test_own_bodies_sit_at_the_ports():
    out = zpath.partner(NETLIST, own_body=True)
    assert "XM14 q14 a xp xp " in out and "XM2 q2 a xn xn " in out


@pytest.mark.parametrize("text", [NETLIST.replace("XM14 vdd", "XM14 q9"), NETLIST.replace("XM2 ", "XM7 "),
                                  NETLIST.replace(".ends dccii", "")])
def test_a_netlist_without_the_partners_fails(text):
    with pytest.raises(ValueError):
        zpath.partner(text)


BIAS = """.subckt bias iout vdd vss
XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.6 m=1
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2
XM4 g a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2
.ends bias
"""


def test_the_reference_variants_change_only_their_lines():
    out = zpath.bias_variant(BIAS, r1=(1.41, 7.8), load=8)
    assert "XR1 n2 e2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.8 m=1" in out
    assert out.count("m=8 mult=8") == 2
    assert zpath.bias_variant(BIAS) == BIAS


@pytest.mark.parametrize("change", [{"r1": (1.41, 7.8)}, {"load": 8}])
def test_a_reference_without_its_lines_fails(change):
    with pytest.raises(ValueError):
        zpath.bias_variant(".subckt bias iout vdd vss\n.ends bias\n", **change)


def test_mean_and_sample_sigma_by_hand():
    # 1, 2, 3, 4: mean 2.5, sample variance 5/3
    m, s = zpath.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert m == 2.5 and s == pytest.approx((5 / 3) ** 0.5)
