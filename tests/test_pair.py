"""The matched pair: refusals just past each limit and acceptance at it, the unit plan of each pattern,
the schematic, sign-off with the kit's own decks (DRC, ring check, LVS), the centroid check on the
generator's GDS, the capacitance terms and their judgment at the specification's limits, the
characterization of the default instance on its real R+C views, and the sweep sampler.

The planted faults (tests/faults/pair/) are run by test_faults.py, not here.
Tests that need the kit or a tool fail (never skip) when it is missing.
"""
PART = "primitive pair"  # where CI counts this file's time (conftest)

import io
import random
import re
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
import pytest

from alevel import cellflow, geom, kit as kitmod
from alevel.errors import AlevelError, RuleError
from alevel.primitives import pair, pair_checks
from alevel.primitives.pair_checks import (
    CAP_MATCH_MAX, CENTROID_MAX, COUPLING_FLOOR, METHODS_AGREE, Term, methods_worst, terms, worst)
from alevel.signoff import centroid
from alevel.sim.node_caps import NodeCaps
from alevel.spec.primitives import primitive_limit

GEN = pair.GENERATOR


def make(**kw):
    return GEN.make(**kw)


def pin_texts(layout: kdb.Layout, top: kdb.Cell) -> list[str]:
    """The texts on the pin purpose (li1, met1, met2): the cell's ports."""
    out = []
    for lay in kitmod.PIN_OF.values():
        i = layout.find_layer(lay.layer, lay.datatype)
        if i is not None:
            out += [t.string for t in kdb.Texts(top.begin_shapes_rec(i)).each()]
    return out


# --------------------------------------------------------------------------- refusals
@pytest.mark.parametrize(
    "change, cause",
    [
        ({"w": 0.415}, r"w \(unit finger width\) = 0.415 um is below rule difftap.2"),
        ({"w": 0.422}, r"w \(unit finger width\) = 0.422 um is off the 5 nm manufacturing grid"),
        ({"w": 20.005}, r"w \(unit finger width, um\) = 20.005 is out of its range 0.42..20"),
        ({"l": 0.145}, r"l \(gate length\) = 0.145 um is below rule poly.1a"),
        ({"l": 0.152}, r"l \(gate length\) = 0.152 um is off the 5 nm manufacturing grid"),
        ({"l": 20.005, "nf": 2, "pattern": "interdigitated"},
         r"l \(gate length\) = 20.005 um is beyond the kit's model bins .*L <= 20 um"),
        ({"nf": 0}, r"nf \(fingers of each device\) = 0 is out of its range 2..16"),
        ({"nf": 1, "pattern": "interdigitated"}, r"nf \(fingers of each device\) = 1 is out of its range 2..16"),
        ({"nf": 3, "pattern": "interdigitated"}, r"nf \(fingers of each device\) = 3 is out of its range: an even number from 2 to 16"),
        ({"nf": 17, "pattern": "interdigitated"}, r"nf \(fingers of each device\) = 17 is out of its range 2..16"),
        ({"nf": 18, "pattern": "interdigitated"}, r"nf \(fingers of each device\) = 18 is out of its range 2..16"),
        ({"nf": 18, "pattern": "crossquad"}, r"nf \(fingers of each device\) = 18 is out of its range 2..16"),
        ({"nf": 2.5}, r"bad parameter value"),
        ({"nf": 6, "pattern": "centroid"},
         r"nf \(fingers of each device\) = 6 with pattern 'centroid' is out of its range: a multiple of 4 from 4 to 16"),
        ({"nf": 6, "pattern": "crossquad"},
         r"nf \(fingers of each device\) = 6 with pattern 'crossquad' is out of its range: a multiple of 4 from 4 to 16"),
        ({"nf": 2, "pattern": "centroid"},
         r"nf \(fingers of each device\) = 2 with pattern 'centroid' is out of its range: a multiple of 4 from 4 to 16"),
        ({"kind": "x"}, r"kind = 'x': must be one of 'n', 'p'"),
        ({"kind": "nokit"}, r"kind = 'nokit': must be one of 'n', 'p'"),
        ({"pattern": "abba"}, r"pattern = 'abba': must be one of 'interdigitated', 'centroid', 'crossquad'"),
        # the guard ring's 200 um content limit, one 5 nm step of l past it (the whole content: the rows
        # with dummies and implant, the straps of joined gates and of the cross-quad): 34 gates in one
        # row, 35 (a dummy in the middle), 18 per row of two
        ({"nf": 16, "l": 5.59, "pattern": "interdigitated"},
         r"nf = 16 fingers of l = 5.59 um, w = 1 um in the interdigitated pattern make the content 200.08 um wide"
         r".* beyond the guard ring's 200 um content limit"),
        ({"nf": 16, "l": 5.575, "pattern": "interdigitated", "mirror": True},
         r"l = 5.575 um, w = 1 um in the interdigitated pattern with the gates joined make the content 200.\d+ um wide"
         r".* 200 um content limit"),
        ({"nf": 16, "l": 5.425, "pattern": "centroid"},
         r"nf = 16 fingers of l = 5.425 um, w = 1 um in the centroid pattern make the content 200.175 um wide"
         r".* beyond the guard ring's 200 um content limit"),
        ({"nf": 16, "l": 5.405, "pattern": "centroid", "mirror": True},
         r"l = 5.405 um, w = 1 um in the centroid pattern with the gates joined make the content 200.\d+ um wide"
         r".* 200 um content limit"),
        ({"nf": 16, "l": 10.68, "pattern": "crossquad"},
         r"nf = 16 fingers of l = 10.68 um, w = 1 um in the crossquad pattern make the content 200.\d+ um wide"
         r".* beyond the guard ring's 200 um content limit"),
        ({"nf": 16, "l": 10.68, "pattern": "crossquad", "mirror": True},
         r"l = 10.68 um, .* crossquad pattern with the gates joined make the content 200.\d+ um wide"),
        ({"nf": 4, "l": 20.0, "pattern": "centroid"},
         r"nf = 4 fingers of l = 20 um, w = 1 um in the centroid pattern .* 200 um content limit"),
    ],
)
def test_refuses_naming_parameter_and_rule(change, cause):
    with pytest.raises(RuleError, match=cause):
        make(**change)


def test_unknown_parameter_is_refused():
    with pytest.raises(AlevelError, match="pair has no parameter fault; its parameters: kind, w, l, nf, pattern, "
                                          "mirror"):
        make(fault="finger_moved")


ACCEPTED = [
    {"w": 0.42}, {"w": 20.0}, {"l": 0.15}, {"l": 20.0, "nf": 2, "pattern": "interdigitated"},
    {"l": 20.0, "nf": 4, "pattern": "crossquad", "mirror": True}, {"kind": "p", "w": 0.42, "l": 0.15},
    {"nf": 2, "pattern": "interdigitated"}, {"nf": 6, "pattern": "interdigitated", "kind": "p"},
    {"nf": 4, "pattern": "centroid", "mirror": True}, {"nf": 4, "pattern": "crossquad"},
    {"nf": 16, "pattern": "interdigitated"}, {"nf": 16, "pattern": "centroid", "kind": "p"},
    {"nf": 16, "pattern": "crossquad", "mirror": True},
    # one 5 nm step of l inside the ring's content limit (the whole content: the rows with dummies and
    # implant, and the straps of the joined gates and of the cross-quad): an accepted set must draw
    {"nf": 16, "l": 5.585, "pattern": "interdigitated"},
    {"nf": 16, "l": 5.42, "pattern": "centroid"},
    {"nf": 16, "l": 5.4, "pattern": "centroid", "mirror": True},
    {"nf": 16, "l": 5.57, "pattern": "interdigitated", "mirror": True, "kind": "p"},
    {"nf": 16, "l": 10.675, "pattern": "crossquad"},
    {"nf": 16, "l": 10.675, "pattern": "crossquad", "mirror": True, "kind": "p"},
]


@pytest.mark.parametrize("change", ACCEPTED, ids=lambda c: ",".join(f"{k}={v}" for k, v in c.items()))
def test_accepts_each_limit_and_draws_it(change):
    """A set that check() accepts draws (the ring round it included) with exactly its ports as pins."""
    p = make(**change)
    layout = GEN.draw(p)  # the cell lives as long as its layout
    top = layout.cell(pair.cell_name(p))
    assert top is not None and not top.bbox().empty()
    assert sorted(pin_texts(layout, top)) == sorted(pair.ports(p))


# --------------------------------------------------------------------------- plan
PLANS = [("interdigitated", nf) for nf in (2, 4, 6, 16)] + [("centroid", nf) for nf in (4, 8, 12, 16)] + [
    ("crossquad", nf) for nf in (4, 8, 12, 16)]
SWAP = {"A": "B", "B": "A", "D": "D", "S": "S"}


def test_units_of_each_pattern_written_out():
    assert pair.units("interdigitated", 4) == [list("DABABD")]
    assert pair.units("centroid", 4) == [list("DABDBAD")]
    assert pair.units("centroid", 8) == [list("DABABDBABAD")]
    assert pair.units("crossquad", 8) == [list("DABABD"), list("DBABAD")]
    assert pair.expand(list("DABD")) == (list("DAABBD"), list("SSASBSS"))


@pytest.mark.parametrize("pattern, nf", PLANS)
def test_unit_plan(pattern, nf):
    rows = pair.units(pattern, nf)
    p = make(pattern=pattern, nf=nf)
    every = [t for row in rows for t in row]
    assert every.count("A") == every.count("B") == nf // 2  # units of two fingers
    for row in rows:
        assert row[0] == row[-1] == "D"  # a dummy at each row end
    if pattern == "interdigitated":
        assert len(rows) == 1 and rows[0][1:-1] == ["A", "B"] * (nf // 2)
    elif pattern == "centroid":
        (row,) = rows
        assert row == row[::-1], row  # a palindrome of units
        assert row.count("D") == 3 and row[len(row) // 2] == "D", row  # and a dummy in the middle
    else:
        assert len(rows) == 2
        assert rows[1] == [SWAP[t] for t in rows[0]], rows  # the rows are each other's A <-> B swap
        for row in rows:
            assert row.count("A") == row.count("B") == nf // 4
    assert pair.dummy_count(p) == every.count("D") == {"interdigitated": 2, "centroid": 3, "crossquad": 4}[pattern]


@pytest.mark.parametrize("pattern, nf", PLANS)
def test_units_share_drains_and_split_drain_sides(pattern, nf):
    left = {"A": 0, "B": 0}
    right = {"A": 0, "B": 0}
    for row in pair.units(pattern, nf):
        gates, strips = pair.expand(row)
        assert len(strips) == len(gates) + 1 and strips[0] == strips[-1] == "S"
        assert gates.count("D") == row.count("D")
        for i, g in enumerate(gates):
            if g == "D":
                assert strips[i] == strips[i + 1] == "S", (i, gates, strips)  # a dummy between S strips
            else:
                assert sorted((strips[i], strips[i + 1])) == sorted(("S", g)), (i, gates, strips)
                left[g] += strips[i] == g
                right[g] += strips[i + 1] == g
        for j, s in enumerate(strips):
            if s != "S":  # a drain strip: the two fingers of one unit of its own device on both sides
                assert 0 < j < len(gates) and gates[j - 1] == gates[j] == s, (j, gates, strips)
    for d in "AB":
        assert left[d] == right[d] == nf // 2, (left, right)


# --------------------------------------------------------------------------- schematic
def netlist(p) -> tuple[list[str], dict[str, list[str]]]:
    """(the subckt's ports, each device's words after its name) of the schematic's SPICE netlist."""
    out = io.StringIO()
    h.netlist(pair.schematic(p), out, fmt="spice")
    text = re.sub(r"\n\+\s*", " ", out.getvalue())
    sub = [ln.split() for ln in text.splitlines() if ln.upper().startswith(".SUBCKT")]
    assert len(sub) == 1, text
    assert sub[0][1] == pair.cell_name(p)
    devices = {ln.split()[0]: ln.split()[1:] for ln in text.splitlines() if ln.lower().startswith("x")}
    return sub[0][2:], devices


def value(words: list[str], name: str) -> float:
    found = [w.split("=", 1)[1].strip("'") for w in words if w.split("=", 1)[0] == name]
    assert len(found) == 1, (name, words)
    return float(found[0])


@pytest.mark.parametrize("kind, mirror, pattern, nf, w, l", [
    ("n", False, "centroid", 4, 1.0, 0.5), ("p", True, "centroid", 8, 0.42, 0.15),
    ("n", True, "interdigitated", 2, 0.5, 0.3), ("p", False, "interdigitated", 6, 2.0, 1.0),
    ("n", False, "crossquad", 16, 0.425, 0.155), ("p", True, "crossquad", 4, 1.0, 0.5)])
def test_schematic_ports_devices_terminals(kind, mirror, pattern, nf, w, l):
    p = make(kind=kind, mirror=mirror, pattern=pattern, nf=nf, w=w, l=l)
    ports, devices = netlist(p)
    assert tuple(ports) == pair.ports(p)
    assert tuple(ports) == (("DA", "DB", "G", "S", "B") if mirror else ("DA", "DB", "GA", "GB", "S", "B"))
    assert sorted(devices) == ["xxa", "xxb", "xxdummy"], devices
    ga, gb = ("G", "G") if mirror else ("GA", "GB")
    model = f"sky130_fd_pr__{'n' if kind == 'n' else 'p'}fet_01v8"
    dummies = pair.dummy_count(p)
    for name, terminals, fingers in (("xxa", ["DA", ga, "S", "B"], nf), ("xxb", ["DB", gb, "S", "B"], nf),
                                     ("xxdummy", ["S", "S", "S", "B"], dummies)):
        words = devices[name]
        assert words[:5] == [*terminals, model], (name, words)  # d g s b, then the device
        assert value(words, "nf") == fingers, (name, words)
        assert value(words, "w") == pytest.approx(w * fingers), (name, words)  # total width
        assert value(words, "l") == pytest.approx(l), (name, words)


# --------------------------------------------------------------------------- centroid check on the GDS
CENTROIDS = [
    dict(), dict(kind="p", mirror=True), dict(nf=16, w=0.425, l=0.155),
    dict(pattern="crossquad"), dict(pattern="crossquad", kind="p", mirror=True, nf=16, w=0.425, l=0.155),
    dict(pattern="crossquad", nf=8, w=2.0, l=1.0),
    dict(pattern="interdigitated"), dict(pattern="interdigitated", w=0.42, l=0.15, nf=2),
    dict(pattern="interdigitated", kind="p", mirror=True, nf=6, w=0.425, l=0.155),
]


@pytest.mark.parametrize("values", CENTROIDS, ids=lambda c: ",".join(f"{k}={v}" for k, v in c.items()) or "default")
def test_centroid_check_on_the_generators_gds(values, tmp_path):
    p = make(**values)
    cell = pair.cell_name(p)
    gds = tmp_path / f"{cell}.gds"
    GEN.draw(p).write(str(gds))
    rep = centroid.measure(gds, cell)
    assert not rep.problems, rep.problems
    assert rep.fingers == {"A": p.nf, "B": p.nf}
    assert rep.dummies == pair.dummy_count(p)
    assert rep.axis == "vertical" and all(g.axis == "vertical" for g in rep.gates), str(rep)
    half = {"left": p.nf // 2, "right": p.nf // 2}
    assert rep.orientation == {"A": half, "B": half}, rep.orientation  # the drain split equal
    assert rep.area["A"] == rep.area["B"]
    if p.pattern == "interdigitated":
        # A B A B ...: B's centroid one unit (two gate pitches) right of A's, in the row
        pitch = geom.um(2 * (geom.u(p.l) + pair.SD))
        assert rep.dx_um == pytest.approx(pitch, abs=1e-9) and rep.dy_um == 0.0, str(rep)
        assert rep.offset_um > CENTROID_MAX * 1e6
        assert centroid.check(gds, cell, judge_centroid=False)[0]
        assert not centroid.check(gds, cell)[0]
    else:
        assert abs(rep.offset_um) < 0.0005, str(rep)  # 0 to the nm
        ok, judged = centroid.check(gds, cell)
        assert ok and judged.judged and judged.limit_um == pytest.approx(0.005), str(judged)


# --------------------------------------------------------------------------- sign-off
SIGNOFF = {
    "interdigitated p mirror": dict(kind="p", pattern="interdigitated", mirror=True),
    "centroid p": dict(kind="p", pattern="centroid"),
    "centroid n mirror": dict(kind="n", pattern="centroid", mirror=True),
    "crossquad n": dict(kind="n", pattern="crossquad"),
    "crossquad p mirror": dict(kind="p", pattern="crossquad", mirror=True),
    "smallest": dict(w=0.42, l=0.15, nf=2, pattern="interdigitated"),
    "nf16 crossquad n mirror": dict(nf=16, pattern="crossquad", mirror=True),
}
# the default instance (n, centroid, no mirror) is signed off by the characterization's run below


@pytest.mark.parametrize("name", list(SIGNOFF))
def test_signoff_drc_ringcheck_lvs(name, kit, tmp_path):
    p = make(**SIGNOFF[name])
    so = cellflow.signoff(GEN, p, tmp_path / pair.cell_name(p), kit, upto="lvs")
    assert set(so.drc) == {"magic", "klayout"}
    for tool, r in so.drc.items():
        assert r["count"] == 0, (tool, r["errors"], r["log"])
    assert so.ringcheck is not None and so.ringcheck["ok"], so.ringcheck
    assert so.lvs and so.lvs["match"], so.lvs.get("summary")
    assert so.clean, so.problems


# --------------------------------------------------------------------------- capacitance terms
def by_what(ts: list[Term]) -> dict[str, Term]:
    found = {t.what: t for t in ts}
    assert len(found) == len(ts), [t.what for t in ts]
    return found


def around(m: float, mean: float = 100.0) -> tuple[float, float]:
    """Two values about `mean` whose mismatch |a - b| / mean is m."""
    return mean - m * mean / 2, mean + m * mean / 2


def test_limits_are_the_specifications():
    assert CENTROID_MAX == primitive_limit("pair", "centroid_offset_max") == 0.005e-6
    assert CAP_MATCH_MAX == primitive_limit("pair", "cap_match_max") == 0.02
    assert COUPLING_FLOOR == primitive_limit("pair", "coupling_floor") == 0.02
    assert METHODS_AGREE == primitive_limit("pair", "methods_agree") == 0.02
    assert centroid.spec_limit_um() == 0.005
    assert pair_checks.terms.__defaults__ == (COUPLING_FLOOR,)


def test_term_at_and_just_past_the_match_limit():
    at = Term("C(DA) / C(DB)", 99.0, 101.0, True)  # 2 / 100: the limit, exactly
    assert at.mismatch == CAP_MATCH_MAX
    past = Term("C(DA) / C(DB)", *around(CAP_MATCH_MAX + 1e-6), True)
    assert past.mismatch == pytest.approx(CAP_MATCH_MAX + 1e-6, rel=1e-9) and past.mismatch > CAP_MATCH_MAX
    # either value may be the larger
    assert Term("x", 101.0, 99.0, True).mismatch == at.mismatch
    assert Term("x", past.b, past.a, True).mismatch == past.mismatch


def test_term_with_nothing_to_compare_raises():
    with pytest.raises(AlevelError, match="nothing to compare"):
        Term("C(DA,X) / C(DB,X)", 0.0, 0.0, True).mismatch
    with pytest.raises(AlevelError, match="no pair nodes"):
        terms({"S": 1.0}, {"S": {"B": 1.0}})
    with pytest.raises(AlevelError, match="no judged term"):
        worst([Term("C(DA,X) / C(DB,X)", 1.0, 2.0, False)])


def test_coupling_judged_from_the_floor_of_the_mean_total():
    """Judged when the twins' mean is at least COUPLING_FLOOR of the two totals' mean (here 100,
    from 90 and 110: DA's own total would judge 1.9 already)."""
    totals = {"DA": 90.0, "DB": 110.0}
    floor = COUPLING_FLOOR * 100.0  # 2.0
    cases = {"AT": (1.5, 2.5), "BELOW": (1.5, 2.499998), "LOW": (1.9, 1.9)}
    couplings = {"DA": {k: a for k, (a, _) in cases.items()}, "DB": {k: b for k, (_, b) in cases.items()}}
    t = by_what(terms(totals, couplings))
    assert (1.5 + 2.5) / 2 == floor
    assert t["C(DA,AT) / C(DB,AT)"].judged
    assert not t["C(DA,BELOW) / C(DB,BELOW)"].judged
    assert not t["C(DA,LOW) / C(DB,LOW)"].judged
    assert t["C(DA) / C(DB)"].judged  # the totals always
    # a coupling below the floor is not the worst, however unequal
    assert worst(terms(totals, couplings)).what == "C(DA,AT) / C(DB,AT)"


def twin_example() -> tuple[dict[str, float], dict[str, dict[str, float]]]:
    totals = {"DA": 100.0, "DB": 104.0, "GA": 50.0, "GB": 51.0}
    couplings = {
        "DA": {"GB": 7.0, "GA": 3.0, "S": 5.0, "DB": 1.0, "B": 84.0},
        "DB": {"GA": 7.7, "GB": 3.3, "S": 5.05, "DA": 1.0, "B": 80.0, "X": 4.2},  # X: on B's side only
        "GA": {"S": 20.0, "DA": 3.0, "DB": 7.7, "B": 19.3},
        "GB": {"S": 22.0, "DB": 3.3, "DA": 7.0, "B": 18.7},
    }
    return totals, couplings


def test_terms_compare_each_coupling_with_its_twin():
    totals, couplings = twin_example()
    t = by_what(terms(totals, couplings))
    pairs = {
        "C(DA) / C(DB)": (100.0, 104.0), "C(GA) / C(GB)": (50.0, 51.0),
        "C(DA,GB) / C(DB,GA)": (7.0, 7.7), "C(DA,GA) / C(DB,GB)": (3.0, 3.3), "C(DA,S) / C(DB,S)": (5.0, 5.05),
        "C(DA,B) / C(DB,B)": (84.0, 80.0), "C(DA,X) / C(DB,X)": (0.0, 4.2),
        "C(GA,S) / C(GB,S)": (20.0, 22.0), "C(GA,DB) / C(GB,DA)": (7.7, 7.0), "C(GA,DA) / C(GB,DB)": (3.0, 3.3),
        "C(GA,B) / C(GB,B)": (19.3, 18.7),
    }
    assert set(t) == set(pairs)  # C(DA,DB) is its own twin: no term
    for what, (a, b) in pairs.items():
        assert (t[what].a, t[what].b) == (a, b), what
    # a net only B's side couples to is compared too: C(DA,X) 0 against 4.2, judged (2.1 >= 2 % of
    # the mean total 102), mismatch 2: the worst
    assert t["C(DA,X) / C(DB,X)"].judged and t["C(DA,X) / C(DB,X)"].mismatch == 2.0
    assert worst(list(t.values())).what == "C(DA,X) / C(DB,X)"


def test_mirror_compares_the_drains_alone_with_g_its_own_twin():
    totals = {"DA": 100.0, "DB": 100.0}
    couplings = {"DA": {"G": 5.0, "S": 10.0, "DB": 1.0}, "DB": {"G": 5.2, "S": 10.0, "DA": 1.0}}
    t = by_what(terms(totals, couplings))
    assert set(t) == {"C(DA) / C(DB)", "C(DA,G) / C(DB,G)", "C(DA,S) / C(DB,S)"}
    assert (t["C(DA,G) / C(DB,G)"].a, t["C(DA,G) / C(DB,G)"].b) == (5.0, 5.2)
    assert pair_checks.nodes(make(mirror=True)) == ("DA", "DB")
    assert pair_checks.nodes(make()) == ("DA", "DB", "GA", "GB")


def test_a_drain_gate_coupling_stands_twice_each_time_against_its_nodes_totals():
    """terms() lists A's nodes in turn, so C(DA,GA) and C(DA,GB) stand under the drains and again under
    the gates, each time judged against that pair of nodes' mean total (the printed line says so)."""
    totals = {"DA": 100.0, "DB": 100.0, "GA": 50.0, "GB": 50.0}
    couplings = {"DA": {"GA": 1.5, "GB": 3.0, "S": 10.0}, "DB": {"GB": 1.5, "GA": 3.0, "S": 10.0},
                 "GA": {"DA": 1.5, "DB": 3.0, "S": 10.0}, "GB": {"DB": 1.5, "DA": 3.0, "S": 10.0}}
    ts = terms(totals, couplings)
    t = by_what(ts)
    assert len(ts) == 8 and {x.what for x in pair_checks.listed_twice(ts)} == {"C(GA,DA) / C(GB,DB)",
                                                                               "C(GA,DB) / C(GB,DA)"}
    # 1.5 fF: under 2 % of the drains' mean total (2.0), at least 2 % of the gates' (1.0)
    assert not t["C(DA,GA) / C(DB,GB)"].judged and t["C(GA,DA) / C(GB,DB)"].judged
    assert t["C(DA,GB) / C(DB,GA)"].judged and t["C(GA,DB) / C(GB,DA)"].judged
    # joined gates: no coupling stands twice
    mirror = terms({"DA": 100.0, "DB": 100.0}, {"DA": {"G": 5.0}, "DB": {"G": 5.0}})
    assert pair_checks.listed_twice(mirror) == []


def swapped(totals, couplings):
    """The same pair with A's and B's values exchanged."""
    tw = pair_checks.twin
    return ({tw(n): v for n, v in totals.items()},
            {tw(n): {tw(o): v for o, v in cc.items()} for n, cc in couplings.items()})


def test_both_orders_give_the_same_terms():
    totals, couplings = twin_example()
    one, two = by_what(terms(totals, couplings)), by_what(terms(*swapped(totals, couplings)))
    assert set(one) == set(two)
    for what in one:
        assert (two[what].a, two[what].b) == (one[what].b, one[what].a), what
        assert two[what].mismatch == pytest.approx(one[what].mismatch, rel=1e-12), what
        assert two[what].judged == one[what].judged, what
    assert worst(list(two.values())).what == worst(list(one.values())).what


def test_worst_is_the_greatest_judged_mismatch():
    ts = [Term("small", *around(0.01), True), Term("great", *around(0.05), True),
          Term("middle", *around(0.03), True), Term("unjudged", *around(0.5), False)]
    assert worst(ts).what == "great"
    assert worst(list(reversed(ts))).what == "great"
    # through terms(): one coupling past the limit among matched ones
    totals = {"DA": 100.0, "DB": 100.0, "GA": 50.0, "GB": 50.0}
    couplings = {"DA": {"S": 10.0, "GB": 4.0}, "DB": {"S": 10.1, "GA": 4.0},
                 "GA": {"S": 30.0, "DB": 4.0}, "GB": {"S": 31.5, "DA": 4.0}}
    w = worst(terms(totals, couplings))
    assert w.what == "C(GA,S) / C(GB,S)" and w.mismatch > CAP_MATCH_MAX


def node_caps_example(d_coupling: float, d_total: float = 0.0, below: float = 0.5) -> NodeCaps:
    """Both methods alike but for DA's coupling to S (10 % of its total) off by d_coupling relative,
    DA's total off by d_total, and a coupling below the floor (1 %) off by `below`."""
    net = {"DA": 100.0, "DB": 100.0}
    ac = {"DA": 100.0 * (1 - d_total), "DB": 100.0}
    ncc = {"DA": {"S": 10.0, "X": 1.0, "B": 89.0}, "DB": {"S": 10.0, "X": 1.0, "B": 89.0}}
    acc = {"DA": {"S": 10.0 * (1 - d_coupling), "X": 1.0 * (1 - below), "B": 89.0},
           "DB": {"S": 10.0, "X": 1.0, "B": 89.0}}
    return NodeCaps(net, ac, ncc, acc)


def test_methods_worst_counts_couplings_past_the_floor():
    assert methods_worst(node_caps_example(0.0)) == pytest.approx(0.0, abs=1e-12)  # X (1 %) not counted
    inside = methods_worst(node_caps_example(0.0199))
    assert inside == pytest.approx(0.0199, rel=1e-9) and inside <= METHODS_AGREE
    past = methods_worst(node_caps_example(METHODS_AGREE + 1e-6))
    assert past == pytest.approx(METHODS_AGREE + 1e-6, rel=1e-6) and past > METHODS_AGREE
    # the totals count too
    assert methods_worst(node_caps_example(0.0, d_total=0.021)) == pytest.approx(0.021, rel=1e-9)
    # a coupling at the floor itself (2 % of the total) is counted
    at_floor = NodeCaps({"DA": 100.0}, {"DA": 100.0}, {"DA": {"S": 2.0, "B": 98.0}}, {"DA": {"S": 1.0, "B": 98.0}})
    assert methods_worst(at_floor) == pytest.approx(0.5)


# --------------------------------------------------------------------------- the judgment in characterize
@pytest.fixture(scope="module")
def default_gds(tmp_path_factory) -> Path:
    p = make()
    gds = tmp_path_factory.mktemp("pair_gds") / f"{pair.cell_name(p)}.gds"
    GEN.draw(p).write(str(gds))
    return gds


def fake_capacitance(ts: list[Term], mworst: float):
    totals = {"DA": 100e-15, "DB": 100e-15, "GA": 50e-15, "GB": 50e-15}
    caps = NodeCaps(totals, dict(totals))

    def capacitance(p, rcx, ext, run_dir, kit):
        return ts, mworst, caps
    return capacitance


@pytest.mark.parametrize("m, mworst, problems, misses", [
    (CAP_MATCH_MAX, METHODS_AGREE, [], []),
    (CAP_MATCH_MAX + 1e-6, METHODS_AGREE, [], ["capacitance match: C(GA,S) / C(GB,S)"]),
    (0.0, METHODS_AGREE + 1e-6, ["capacitances: Magic's records and ngspice AC on the R+C netlist differ"], []),
])
def test_characterize_judges_at_the_limits(m, mworst, problems, misses, default_gds, tmp_path, monkeypatch):
    """The real centroid check on the drawn default, hand-made capacitances: a term exactly at
    CAP_MATCH_MAX passes, one 1e-6 past it is a miss of cap_match_max (which fails the flow unless the
    open-figures list holds it); the methods' agreement 1e-6 past its limit is a problem."""
    a, b = (99.0, 101.0) if m == CAP_MATCH_MAX else around(m)
    # the judgment reads the ratio alone: values in whole units keep the limit exact (2 / 100)
    ts = [Term("C(DA) / C(DB)", 100.0, 100.0, True), Term("C(GA,S) / C(GB,S)", a, b, True),
          Term("C(DA,X) / C(DB,X)", 1.0, 5.0, False)]
    if m == CAP_MATCH_MAX:
        assert ts[1].mismatch == CAP_MATCH_MAX
    monkeypatch.setattr(pair_checks, "capacitance", fake_capacitance(ts, mworst))
    views = {"gds": default_gds, "rcx": tmp_path / "unused", "ext": tmp_path / "unused.ext"}
    ch = pair_checks.characterize(make(), views, tmp_path, None)
    assert len(ch.problems) == len(problems), ch.problems
    for found, want in zip(ch.problems, problems):
        assert found.startswith(want), ch.problems
    assert [k for k in ch.misses] == (["cap_match_max"] if misses else []), ch.misses
    for want in misses:
        assert ch.misses["cap_match_max"].startswith(want), ch.misses
    assert ch.judged == ("cap_match_max",)
    assert ch.figures["worst_term"] == ("C(GA,S) / C(GB,S)" if m else "C(DA) / C(DB)")
    assert ch.figures["centroid_offset_um"] == 0.0
    # no drain-gate coupling among these terms: none is said to stand twice
    assert any(line.endswith("2 of 3 terms judged)") for line in ch.lines), ch.lines


# --------------------------------------------------------------------------- the default instance, real views
@pytest.fixture(scope="module")
def default_run(kit, tmp_path_factory):
    """The default instance through sign-off, R+C extraction and its characterization, once."""
    return cellflow.run_cell("pair", {}, tmp_path_factory.mktemp("pair_default"), kit=kit)


def test_default_instance_signs_off(default_run):
    so = default_run
    assert so.cell == pair.cell_name(make()) == "pair_n_w1_l0p5_nf4_centroid"
    for tool in ("magic", "klayout"):
        assert so.drc[tool]["count"] == 0, (tool, so.drc[tool]["errors"])
    assert so.ringcheck["ok"], so.ringcheck
    assert so.lvs["match"], so.lvs["summary"]
    assert so.clean and not so.stopped_after, so.problems


def test_default_characterization_on_real_views(default_run):
    ch = default_run.characterization
    assert ch, "no characterization"
    f, lines = ch["figures"], ch["lines"]
    assert not ch["problems"], ch["problems"]
    assert f["centroid_judged"] is True
    assert abs(f["centroid_offset_um"]) < 0.0005, f  # 0 to the nm
    assert f["centroid_limit_um"] == pytest.approx(0.005)
    assert f["dummies"] == 3
    assert f["orientation"] == {"A": {"left": 2, "right": 2}, "B": {"left": 2, "right": 2}}
    assert set(f["c_fF"]) == {"DA", "DB", "GA", "GB"}
    for n, c in f["c_fF"].items():
        assert 0.1 < c < 100, (n, f["c_fF"])  # a pair's wiring: fF, not aF or pF
    whats = {t["what"]: t for t in f["terms"]}
    assert whats["C(DA) / C(DB)"]["judged"] and whats["C(GA) / C(GB)"]["judged"]
    assert any(t["judged"] and "," in t["what"] for t in f["terms"]), f["terms"]  # couplings judged too
    # a term past the limit is a miss, and the run is clean only when the open-figures list holds it
    missed = f["cap_mismatch"] > CAP_MATCH_MAX
    assert ("cap_match_max" in ch["misses"]) is missed, (f["cap_mismatch"], ch["misses"])
    if missed:
        shown = default_run.listed_misses
        assert shown and "(listed: figure:pair:cap_match_max)" in shown[0], shown
    assert f["cap_match_limit"] == CAP_MATCH_MAX and f["methods_limit"] == METHODS_AGREE
    assert 0 <= f["methods_worst"] <= METHODS_AGREE, f
    text = "\n".join(lines)
    assert "(limit 5 nm)" in text, lines
    # the printed rules are the code's: which terms are judged (terms) and which the two methods compare
    # (methods_worst), each drain-gate coupling listed twice
    assert re.search(r"worst judged term C\(.*\): .* % \(limit 2 %; the totals always judged, a coupling when the "
                     r"mean of it and its twin is at least 2 % of the two nodes' mean total; the couplings to nets "
                     r"inside the cell summed as one term, \(inside\); C\(DA,DB\) and C\(GA,GB\) not compared \(each its own "
                     r"twin\); (\d+) of (\d+) terms judged, (\d+) distinct: "
                     r"each drain-gate coupling listed twice, once against the drains' totals and once against the "
                     r"gates'\)", text), lines
    judged, n, distinct = map(int, re.search(r"(\d+) of (\d+) terms judged, (\d+) distinct", text).groups())
    assert (judged, n) == (sum(t["judged"] for t in f["terms"]), len(f["terms"]))
    assert distinct == n - sum(t["what"].startswith(("C(GA,DA)", "C(GA,DB)")) for t in f["terms"]) < n
    assert re.search(r"Magic's records and ngspice AC on the R\+C wiring \(transistors taken out, the nets that are no "
                     r"port grounded\) agree within [\d.]+ % \(limit 2 %; compared: each node's total, and each "
                     r"coupling to a port or the substrate at 2 % of that node's total in the records or more; the "
                     r"couplings to nets inside the cell are not compared\)", text), lines


# --------------------------------------------------------------------------- sweep sampler
def test_sample_gives_valid_and_refused_sets():
    rng = random.Random(11)
    clean = refused = 0
    for _ in range(200):
        values = pair.sample(rng)
        try:
            p = GEN.make(**values)
        except AlevelError as e:
            assert isinstance(e, RuleError), e
            assert re.match(r"(kind|pattern|w|l|nf)\b", str(e)), e  # names the parameter
            assert re.search(r"grid|rule|range|required|limit", str(e)), e
            refused += 1
        else:
            layout = GEN.draw(p)
            assert layout.cell(pair.cell_name(p)) is not None
            clean += 1
    assert clean > 100 and refused > 10, (clean, refused)
