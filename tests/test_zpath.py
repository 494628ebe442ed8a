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


# ---- CANDIDATES OF THE THIRD ATTEMPT ----

MIRROR = """.subckt dccii y xp xn z vdd vss
XM3 b b y y sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=16 mult=16
XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=28 mult=28
XM15 dp b xp y sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=28 mult=28
XM7 dn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4 mult=4
XM16 dp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4 mult=4
XM12 cn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.75 m=4 mult=4
XM24 cm dn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.75 m=4 mult=4
XM19 cp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.75 m=4 mult=4
XM20 cz dp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.75 m=4 mult=4
XM21 p1 m vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=2 mult=2
XM18 p2 m vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=2 mult=2
.ends dccii
"""


def test_degeneration_puts_a_resistor_under_each_mirror_device():
    out = zpath.degenerate(MIRROR, 10.0, follower_l=2.0)
    for dev in ("12", "24", "19", "20"):
        assert f"XRS{dev} s{dev} vss vss sky130_fd_pr__res_high_po w=1 l=10 m=1" in out
    assert "XM12 cn dn s12 vss " in out and "XM20 cz dp s20 vss " in out
    assert "XM7 k7 ibias vss vss " in out and "XMC7 dn vcn k7 vss " in out
    assert "XMC16 dp vcn k16 vss " in out
    assert "XM4 dn b xn y sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=28" in out
    assert "XM3 b b y y sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=16" in out
    assert out.index("XRS20") < out.index(".ends dccii")


def test_degeneration_without_cascodes_leaves_the_sinks():
    out = zpath.degenerate(MIRROR, 2.5, cascode_sinks=False)
    assert "XM7 dn ibias vss vss " in out and "XMC7" not in out
    assert "l=1 m=28" in out


@pytest.mark.parametrize("text", [MIRROR.replace("XM24 cm dn vss", "XM24 cm dn s9"),
                                  MIRROR.replace("XM16 dp ibias", "XM16 dq ibias"),
                                  MIRROR.replace(".ends dccii", "")])
def test_a_netlist_without_the_mirror_fails_degeneration(text):
    with pytest.raises(ValueError):
        zpath.degenerate(text, 10.0)


def test_mirror_sizes_change_the_four_devices_only():
    out = zpath.mirror_size(MIRROR, 2, 4, 8)
    assert out.count("w=2 l=4 m=8 mult=8") == 4
    assert "XM7 dn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4 mult=4" in out
    out = zpath.p_mirror_fingers(MIRROR, 8)
    assert out.count("w=7.5 l=0.5 m=8 mult=8") == 2
    with pytest.raises(ValueError):
        zpath.p_mirror_fingers(MIRROR.replace("XM18 p2 m", "XM18 p2 q"), 8)
    with pytest.raises(ValueError):
        zpath.mirror_size(MIRROR.replace("XM19 cp dp", "XM19 cp dq"), 2, 4, 8)


def test_partner_fingers_and_the_y_tub():
    out = zpath.partner(NETLIST, body="y", fingers=8)
    assert "XM14 q14 a xp y sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8" in out
    assert "XM2 q2 a xn y sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8" in out


class _Row:
    def __init__(self, name, low, high):
        self.name, self.min, self.max = name, low, high


def test_rows_just_past_their_limits_are_listed():
    rows = [_Row("rxn", None, 100.0), _Row("bw_n", 100.0, None)]
    values = {("rxn", "a"): 100.01, ("rxn", "b"): 99.99, ("bw_n", "a"): 99.9, ("bw_n", "b"): 100.1}
    missed = zpath.judged(rows, values)
    assert missed == ["rxn 100 at a", "bw_n 99.9 at a"]
    assert zpath.judged(rows, {("rxn", "a"): 99.0}) == []


def test_the_sources_change_their_finger_count_only():
    text = ("XM10 xn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=21 mult=21\n"
            "XM13 xp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=21 mult=21\n")
    out = zpath.source_fingers(text, 22)
    assert out.count("w=10 l=2 m=22 mult=22") == 2
    with pytest.raises(ValueError):
        zpath.source_fingers(text.replace("XM13 xp", "XM13 xq"), 22)


def test_the_candidates_take_the_conveyors_rows_points_and_spread():
    from tubas.netlist import load_design
    from tubas.sizer import block
    rows, points, spread = zpath.conveyor_study()
    committed = load_design(block.design_path("dccii"))
    assert [r.name for r in rows] == [r.name for r in block.block_rows(committed, sampled=False)]
    assert len(points) == 30
    assert spread.bench == "itransfer" and spread.point.label == "tt vdd=1.8"
    assert len(spread.seeds) == 16


def test_a_candidates_rows_run_with_the_conveyors_spread(monkeypatch, tmp_path):
    from tubas.sizer import evaluation
    seen = []

    def fake_evaluate(netlist, rows, points, folder, workers, spread=None, sampled=(), seeds=()):
        seen.append(spread)
        return evaluation.Figures({("rxp", "tt vdd=1.8"): 60.0}, {"alpha_p": [1.0]}, 3)

    def fake_classab(point, netlist, folder, kit):
        return {k: 1.0 for k in zpath.CLASSAB}

    monkeypatch.setattr(evaluation, "evaluate", fake_evaluate)
    monkeypatch.setattr(zpath, "classab_point", fake_classab)
    monkeypatch.setattr(zpath, "rx_sample", lambda *a: {"rxn": 80.0, "ib": 3.0, "voff": 0.0})
    got = zpath.candidate_runs("probe", tmp_path / "dccii.spice", [], [], "the spread", tmp_path,
                               zpath.KIT, 1)
    assert seen == ["the spread"]
    assert got["values"] == {("rxp", "tt vdd=1.8"): 60.0} and got["samples"] == {"alpha_p": [1.0]}
    assert len(got["classab"]) == 10 and got["rxn"] == [80.0] * 16
