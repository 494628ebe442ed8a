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
