"""`tubas size --start`: its file, its finger counts, its bias run and its judgement of the rows."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from tubas.model import Fet, read_leads, read_netlist
from tubas.netlist import load_design, write_cell
from tubas.size import (MODELLED, Worst, finger_counts, judge, meets, read_passives, role_sizes,
                        roles, run_passives, write_start)
from tubas.ngspice import CONFIG
from tubas.sizer.block import Param, block_rows, parameters
from tubas.sizer.configuration import read_points

ROOT = Path(__file__).resolve().parent.parent
DESIGN = load_design(ROOT / "design" / "dccii.toml")
PARAM = {p.name: p for p in parameters(DESIGN)}
ROLES = roles(parameters(DESIGN))
# the study's parameter of each matched group
GROUPS = {"M19": "n_mirror_m", "M21": "p_mirror_m", "M31": "n_cascode_m", "M28": "p_cascode_m"}


def fet(name: str, m: int = 4) -> Fet:
    return Fet(name, "d", "g", "vss", "vss", "nfet_01v8_lvt", 5.0, 0.5, m)


def test_never_writes_the_design():
    with pytest.raises(ValueError):
        write_start(ROOT / "design" / "dccii.toml", {"M1": fet("M1")}, [], [])


def test_start_file_reads_as_a_design(tmp_path):
    out = tmp_path / "start.toml"
    write_start(out, {"M1": fet("M1", 8), "M12": fet("M12", 10)}, ["a note"],
                [Worst("bw_n", "sf_cold_high vdd=1.62", 300.0, -0.1)])
    assert load_design(out)["dev"]["M12"] == {"w": 5.0, "l": 0.5, "m": 10}
    assert "#   bw_n 300 at sf_cold_high vdd=1.62: -0.100" in out.read_text()


# ---- FINGER COUNTS ON THE GRID ------------------------------------------------------------------

@pytest.mark.parametrize("role", ROLES, ids=lambda r: r.devices[0])
def test_each_roles_counts_lie_on_the_grid_and_inside_the_study(role):
    p = PARAM[GROUPS[role.devices[0]]]
    assert set(p.devices) == set(role.devices)
    assert role.counts and all(p.low <= m <= p.high for m in role.counts)
    if "mirror" in p.name:
        assert all(m == 1 or m % 2 == 0 for m in role.counts)
    else:
        assert set(role.counts) <= set(p.grid)
    lengths = PARAM.get(p.name[:-1] + "l")
    if lengths is not None:
        assert all(lengths.low <= x <= lengths.high for x in role.ls)


def test_a_roles_counts_follow_its_parameter_in_the_design_file():
    """Mirror counts one or even inside the bounds, a grid parameter's own grid inside them."""
    stepped = Param("g_m", ("MA",), "m", 1, 7, 1)
    gridded = Param("c_m", ("MB",), "m", 2, 6, 1, (1, 2, 4, 6, 8))
    assert finger_counts(stepped) == (1, 2, 4, 6)
    assert finger_counts(gridded) == (2, 4, 6)
    table = {k: v for k, v in DESIGN["study"]["params"].items() if k != "p_cascode_m"}
    with pytest.raises(ValueError, match="p_cascode_m"):
        roles(parameters({**DESIGN, "study": {**DESIGN["study"], "params": table}}))


def test_followers_stay_even_and_sources_inside_the_study():
    """The start leaves M4 and M15 as designed (even); the P sources move by even steps."""
    from tubas.size import SOURCE_STEPS
    assert not {"M4", "M15"} & {n for r in ROLES for n in r.devices}
    dev = load_design(ROOT / "design" / "dccii.toml")["dev"]
    assert dev["M4"]["m"] % 2 == 0 and dev["M4"]["m"] == dev["M15"]["m"]
    src = PARAM["source_m"]
    assert all(src.low <= dev["M10"]["m"] + s <= src.high for s in SOURCE_STEPS)


class Stub:
    """A table that answers every gm/ID with one density and Vdsat."""
    def __init__(self, idw: float, vdsat: float = 0.1):
        self.q = {"idw": idw, "vdsat": vdsat}

    def at_gmid(self, gm_id, l, vds, vsb=0.0):
        return self.q


class Look:
    def __init__(self, tab):
        self.tabs = {"nfet_01v8_lvt": tab}


@pytest.mark.parametrize("fingers, expected", [(2.9, 4), (3.0, 4), (4.01, 6), (0.4, 2)])
def test_mirror_count_rounds_up_to_even(fingers, expected):
    role = ROLES[0]
    f = {n: fet(n) for n in role.devices}
    cur = {n: fingers * 5.0 * 1e-6 for n in role.devices}  # 1 uA/um: this many 5 um fingers
    assert role_sizes(role, f, cur, Look(Stub(1e-6)), 12, 0.5)[1] == expected


def test_cascode_count_rounds_up_onto_its_list():
    role = next(r for r in ROLES if r.devices[0] == "M31")
    f = {n: fet(n) for n in role.devices}
    cur = {n: 2.5 * 5e-6 for n in role.devices}
    assert role_sizes(role, f, cur, Look(Stub(1e-6)), 14, 0.5)[1] == 4


def test_a_count_past_the_study_or_a_lost_headroom_is_no_choice():
    role = ROLES[0]
    f = {n: fet(n) for n in role.devices}
    cur = {n: 30 * 5e-6 for n in role.devices}
    assert role_sizes(role, f, cur, Look(Stub(1e-6)), 12, 0.5) is None
    cur = {n: 5e-6 for n in role.devices}
    assert role_sizes(role, f, cur, Look(Stub(1e-6, vdsat=0.16)), 12, 0.5) is None


# ---- BIAS RUN -----------------------------------------------------------------------------------

# The bias cell at tt 1.8 V: its output into M5, and its five branches and start-up path from vdd
GOOD = "ibias_ua = 4.757e+00\nimodel_ua = 2.348e+01\nrlead = 4.694e+03\n"


def test_bias_run_is_read():
    p = read_passives(GOOD)
    assert (p.ibias, p.i_model, p.r_lead) == pytest.approx((4.757e-6, 23.48e-6, 4694.0))


def test_the_bias_run_is_the_bias_cells_own(tmp_path):
    """At tt 1.8 V the start takes 4.76 uA into M5 (design record, section 12.3) and the bias
    cell's five branches from vdd, where the bench model drew three."""
    cell = write_cell(tmp_path, "dccii", load_design(ROOT / "design" / "dccii.toml"))
    (tt,) = [p for p in read_points(CONFIG, block_rows(DESIGN)) if p.label == "tt vdd=1.8"]
    fets = read_netlist(cell)
    got = run_passives([tt], fets["M5"], next(iter(read_leads(cell).values())), tmp_path / "bias")
    p = got[tt.label]
    assert p.ibias == pytest.approx(4.76e-6, rel=0.02)
    assert p.i_model == pytest.approx(5 * p.ibias, rel=0.03)


@pytest.mark.parametrize("log", [
    "",                                               # nothing printed
    GOOD.replace("rlead = 4.694e+03\n", ""),          # a figure missing
    GOOD.replace("4.757e+00", "4.7b7"),               # garbled
    GOOD.replace("4.757e+00", "-4.757e+00"),          # the loop went the wrong way
    GOOD + "ibias_ua = 4.8\n",                        # printed twice
])
def test_a_missing_or_garbled_bias_run_fails(log):
    with pytest.raises(ValueError):
        read_passives(log)


# ---- JUDGEMENT ----------------------------------------------------------------------------------

# Bands of the committed layout at commit afe1aca, held here so that a new design file does not
# move the edges below
GUARD = {"bw_n": {"low": 0.4111, "high": 0.4897}, "rxp": {"low": 0.9828, "high": 1.0432}}
REQUIRED = {"idd": {"max": 380}}


@pytest.fixture(scope="module")
def settings():
    rows = {r.name: r for r in block_rows(DESIGN) if r.name in MODELLED}
    return rows, GUARD, REQUIRED


def test_the_model_covers_every_row_it_names(settings):
    assert set(settings[0]) == set(MODELLED)


@pytest.mark.parametrize("row, at_edge", [("bw_n", 100 / 0.4111), ("idd", 380.0), ("rxp", 100 / 1.0432)])
def test_just_past_a_rows_limit_with_its_margin_misses(settings, row, at_edge):
    rows, guard, required = settings
    r = rows[row]
    past = at_edge * (0.999 if r.min is not None else 1.001)
    inside = at_edge * (1.001 if r.min is not None else 0.999)
    assert not meets(judge([r], {(row, "tt vdd=1.8"): past, (row, "ff_hot vdd=1.98"): inside},
                           guard, required))
    assert meets(judge([r], {(row, "tt vdd=1.8"): inside}, guard, required))


def test_alpha_is_carried_but_not_judged(settings):
    rows, guard, required = settings
    assert not meets(judge([rows["bw_n"]], {("bw_n", "a"): 200.0}, guard, required))
    assert meets(judge([rows["alpha_n"]], {("alpha_n", "a"): 0.9}, guard, required))


def test_worst_point_in_either_order(settings):
    rows, guard, required = settings

    def worst(row: str, values: dict[str, float]) -> Worst:
        (w,) = judge([rows[row]], {(row, p): v for p, v in values.items()}, guard, required)
        return w

    low, high = {"a vdd=1.62": 250.0}, {"b vdd=1.8": 400.0}
    for values in ({**low, **high}, {**high, **low}):
        w = worst("bw_n", values)
        assert (w.point, w.value) == ("a vdd=1.62", 250.0)
    # a max row: the greater value is the worse
    for values in ({"a": 300.0, "b": 350.0}, {"b": 350.0, "a": 300.0}):
        assert worst("idd", values).point == "b"
    # a window: the value nearer an edge is the worse
    for values in ({"a": 0.975, "b": 1.0}, {"b": 1.0, "a": 0.975}):
        assert worst("alpha_n", values).point == "a"


def test_a_row_without_values_is_not_judged_met(settings):
    rows, guard, required = settings
    with pytest.raises(ValueError, match="bw_n"):
        judge([rows["bw_n"]], {("idd", "a"): 300.0}, guard, required)
