"""The stack (n devices in series in one diffusion): refusals, cell names, the schematic's chain, the
layout's plan (contacts on the end strips only, gates joined or split), sign-off with the kit's own
decks, what netgen makes of series devices (n devices, never one merged), and the planted inner short.

Tests that need the kit or a tool fail (never skip) when it is missing.
"""
from __future__ import annotations

import io
import random
import re

import hdl21 as h
import klayout.db as kdb
import pytest

import faultlib
from alevel import cellflow, geom, kit as kitmod, library
from alevel.errors import RuleError
from alevel.primitives import stack
from alevel.signoff import extract_lvs, netgen_lvs

PART = "primitive stack"  # where CI counts this file's time (conftest)

GEN = stack.GENERATOR


def make(**kw):
    return GEN.make(**kw)


# --------------------------------------------------------------------------- refusals
@pytest.mark.parametrize(
    "change, cause",
    [
        ({"w": 0.415}, r"w \(device width\) = 0.415 um is below rule difftap.2"),
        ({"w": 0.422}, r"w \(device width\) = 0.422 um is off the 5 nm manufacturing grid"),
        ({"w": 20.005}, r"w \(device width, um\) = 20.005 is out of its range 0.42..20"),
        ({"l": 0.145}, r"l \(gate length\) = 0.145 um is below rule poly.1a"),
        ({"l": 0.152}, r"l \(gate length\) = 0.152 um is off the 5 nm manufacturing grid"),
        ({"l": 20.005}, r"l \(gate length\) = 20.005 um is beyond the kit's model bins"),
        ({"n": 1}, r"n \(devices in series\) = 1 is out of its range 2..16"),
        ({"n": 17}, r"n \(devices in series\) = 17 is out of its range 2..16"),
        ({"n": 2.5}, r"bad parameter value"),
        ({"kind": "x"}, r"kind = 'x': must be one of 'n', 'p'"),
        # 16 devices of 12.255 um: 200.01 um of diffusion and implant, past the ring's 200 um content
        ({"n": 16, "l": 12.255}, r"n = 16 devices of l = 12.255 um make a diffusion 200.01 um long .* "
                                 r"200 um content limit \(ring.W_MAX\)"),
    ],
)
def test_refuses_naming_parameter_and_rule(change, cause):
    with pytest.raises(RuleError, match=cause):
        make(**change)


@pytest.mark.parametrize(
    "change",
    [{"w": 0.42}, {"w": 20.0}, {"l": 0.15}, {"l": 20.0, "n": 9}, {"n": 2}, {"n": 16}, {"n": 16, "l": 12.25},
     {"kind": "p", "split": True, "n": 16, "l": 0.15}, {"split": True, "n": 16, "l": 12.25}],
)
def test_accepts_each_limit_and_draws_it(change):
    p = make(**change)
    layout = GEN.draw(p)  # the cell lives as long as its layout
    top = layout.cell(stack.cell_name(p))
    assert top is not None and not top.bbox().empty()


# --------------------------------------------------------------------------- names and ports
@pytest.mark.parametrize("values, name, ports", [
    ({}, "stack_n_w0p42_l0p5_n4", ("D", "G", "S", "B")),
    ({"kind": "p", "w": 1.0, "l": 0.15, "n": 3, "split": True}, "stack_p_w1_l0p15_n3_g",
     ("D", "G1", "G2", "G3", "S", "B")),
    ({"w": 0.425, "l": 12.25, "n": 16}, "stack_n_w0p425_l12p25_n16", ("D", "G", "S", "B")),
])
def test_cell_names_and_declared_ports(values, name, ports):
    p = make(**values)
    assert stack.cell_name(p) == name
    assert GEN.ports(p) == ports
    # the library reads the name back into these parameters, and so into the declared order
    assert library.declared_ports(name) == ports


def netlist_devices(p) -> list[list[str]]:
    out = io.StringIO()
    h.netlist(stack.schematic(p), out, fmt="spice")
    text = re.sub(r"\n\+\s*", " ", out.getvalue())
    return [line.split() for line in text.splitlines() if line.startswith("x") and "sky130_fd_pr" in line]


@pytest.mark.parametrize("values", [{}, {"kind": "p", "split": True, "l": 0.15}, {"n": 2}, {"n": 16, "split": True}])
def test_schematic_is_n_devices_in_series(values):
    p = make(**values)
    devices = netlist_devices(p)
    assert len(devices) == p.n
    model = f"sky130_fd_pr__{p.kind}fet_01v8"
    chain = ["D"] + [f"n{k}" for k in range(1, p.n)] + ["S"]
    for k, d in enumerate(devices, 1):
        assert d[0] == f"xx{k}", d
        assert d[1:6] == [chain[k - 1], f"G{k}" if p.split else "G", chain[k], "B", model], d
        assert f"w='{p.w:g}'" in d and f"l='{p.l:g}'" in d and "nf='1'" in d, d


# --------------------------------------------------------------------------- layout plan
def shapes(top, lay) -> kdb.Region:
    return geom.region(top, lay)


@pytest.mark.parametrize("values", [{}, {"split": True, "l": 0.15}, {"kind": "p", "split": True, "l": 0.5, "n": 5},
                                    {"n": 2, "w": 2.0}])
def test_contacts_only_on_the_end_strips(values):
    """On the diffusion, licons sit in two columns only (the D and S end strips); the inner strips
    are poly.2 wide and bare; one diffusion carries all n gates, every gate vertical."""
    p = make(**values)
    layout = GEN.draw(p)
    top = layout.cell(stack.cell_name(p))
    diff = shapes(top, kitmod.DIFF)
    assert diff.count() == 1
    gates = shapes(top, kitmod.POLY) & diff
    assert gates.count() == p.n
    for g in gates.each():
        assert g.bbox().width() == geom.u(p.l) and g.bbox().height() == geom.u(p.w)
    gx = sorted(g.bbox().left for g in gates.each())
    assert all(b - a == geom.u(p.l) + geom.r("poly.2") for a, b in zip(gx, gx[1:]))
    on_diff = shapes(top, kitmod.LICON) & diff
    columns = sorted({b.bbox().left for b in on_diff.each()})
    d = diff.bbox()
    assert len(columns) == 2
    assert columns[0] < gx[0] and columns[1] > gx[-1] + geom.u(p.l)
    assert columns[0] - d.left >= geom.r("licon.5a") and d.right - columns[1] - geom.r("licon.1") >= geom.r("licon.5a")


@pytest.mark.parametrize("l, alternates", [(0.15, True), (0.265, True), (0.27, False), (1.0, False)])
def test_split_gates_alternate_only_when_the_pad_is_wider_than_the_gate(l, alternates):
    p = make(split=True, l=l, n=5)
    layout = geom.new_layout()  # kept referenced while its cell is drawn
    lay = stack.draw_stack(layout.create_cell("s"), p)
    sides = [lay.gates[f"G{k}"][1] for k in range(1, p.n + 1)]
    assert stack.alternate(geom.u(l)) is alternates
    if alternates:
        assert sides == ["top", "bottom", "top", "bottom", "top"]
    else:
        assert set(sides) == {"top"}


def test_pins_on_li1_and_the_ring_pin_on_met1():
    p = make(kind="p", split=True, n=3)
    layout = GEN.draw(p)
    top = layout.cell(stack.cell_name(p))
    texts = {}
    for lay in (kitmod.LI_PIN, kitmod.MET1_PIN):
        for s in top.shapes(geom.layer(layout, lay)).each():
            if s.is_text():
                texts[s.text.string] = lay.name
    assert texts == {"D": "li1.pin", "G1": "li1.pin", "G2": "li1.pin", "G3": "li1.pin", "S": "li1.pin",
                     "B": "met1.pin"}


# --------------------------------------------------------------------------- sign-off
SIGNOFF = {
    "default": {},
    "split pfet": {"kind": "p", "split": True, "l": 0.15},
    "n=2": {"n": 2},
    "n=16": {"n": 16},
}


@pytest.fixture(scope="module")
def signed(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("stack")
    made: dict[str, tuple] = {}

    def get(name: str):
        if name not in made:
            p = make(**SIGNOFF[name])
            made[name] = (p, cellflow.signoff(GEN, p, root / stack.cell_name(p), kit))
        return made[name]

    return get


@pytest.mark.parametrize("name", list(SIGNOFF))
def test_signoff_drc_ringcheck_lvs(name, signed):
    p, so = signed(name)
    assert so.drc["magic"]["count"] == 0, so.drc["magic"]
    assert so.drc["klayout"]["count"] == 0, so.drc["klayout"]
    assert so.ringcheck is not None and so.ringcheck["ok"], so.ringcheck
    assert so.lvs["match"] and so.lvs["port_order_ok"], so.lvs["summary"]
    assert not so.problems and so.stopped_after is None and "rcx_netlist" in so.files, so.problems


def test_kit_setup_merges_parallel_mos_but_not_series(kit):
    """What the module's docstring says of the kit's netgen setup: the MOS section enables parallel
    merging only; `series enable` appears in the resistor sections alone."""
    text = kit.netgen_setup.read_text()
    mos = text.split("# (MOS) transistors")[1].split("# Extended drain MOSFET")[0]
    assert "lappend devices sky130_fd_pr__nfet_01v8\n" in mos and "lappend devices sky130_fd_pr__pfet_01v8\n" in mos
    assert "parallel enable" in mos and "series" not in mos
    assert 0 <= text.find("property parallel none") < text.index("set devices {}")  # before every device section
    resistors = text.split("# (MOS) transistors")[0]
    assert "series enable" in resistors and "{l add}" in resistors


@pytest.mark.parametrize("name", list(SIGNOFF))
def test_lvs_sees_n_devices_never_one_merged(name, signed, kit):
    """The series finding on each signed-off instance: against its schematic both sides count n
    devices and match; against ONE device of length n x l LVS fails on its netlists (n against 1)."""
    p, so = signed(name)
    f = stack.series_finding(p, so.out / f"{so.cell}.lvs.spice", so.out / f"{so.cell}.sch.spice",
                             so.out / "series", kit)
    s, m = f["schematic"], f["merged"]
    assert s["match"] and s["final"] == "Final result: Circuits match uniquely.", s
    assert s["devices"] == [p.n, p.n] and s["model"] == [p.n, p.n], s
    assert f"Number of devices: {p.n} | Number of devices: {p.n}" in s["lines"], s["lines"]
    assert not m["match"] and "netlists do not match" in m["failed"], m
    assert m["devices"] == [p.n, 1] and m["model"] == [p.n, 1], m
    assert "l='" + f"{round(p.n * p.l, 4):g}" + "'" in (so.out / "series" / f"{so.cell}.merged.sch.spice").read_text()


def test_characterize_quotes_the_counts(signed, kit):
    p, so = signed("split pfet")
    ch = GEN.characterize(p, cellflow.views(so), so.out / "char", kit)
    assert not ch.problems, ch.problems
    assert ch.figures["devices_layout"] == ch.figures["devices_schematic"] == p.n
    assert ch.figures["merged_match"] is False
    assert re.search(rf"Circuits match uniquely\. sky130_fd_pr__pfet_01v8 \({p.n}\) \| sky130_fd_pr__pfet_01v8 "
                     rf"\({p.n}\); Number of devices: {p.n} \| Number of devices: {p.n}", ch.lines[0]), ch.lines
    assert ch.lines[1].startswith(f"against one device of L = {round(p.n * p.l, 4):g} um: netgen reports no match "
                                  "(the check requires only that): "), ch.lines


def test_a_merged_match_is_a_problem(signed, kit, monkeypatch):
    """The gate bites: were the merged device to match, characterize names it a problem."""
    p, so = signed("default")
    real = stack.series_finding

    def merged_matches(*a, **kw):
        f = real(*a, **kw)
        f["merged"]["match"] = True
        return f

    monkeypatch.setattr(stack, "series_finding", merged_matches)
    ch = stack.characterize(p, cellflow.views(so), so.out / "char_bite", kit)
    assert any("matches ONE device" in x for x in ch.problems), ch.problems


def test_inner_short_fails_lvs(kit, tmp_path):
    """The inner node shorted to S (tests/faults/stack/inner_short.patch, applied to a copy of the
    source): the copy's default layout against the product's schematic fails LVS."""
    p = make()
    fault = faultlib.named("stack:inner_short")
    assert fault.catches == (("lvs",),)
    sch_dir = tmp_path / "nominal"
    sch, _ = cellflow.make_views(GEN, p, sch_dir)
    _, gds = faultlib.damaged_views(fault, tmp_path / "copy")
    assert gds.stem == stack.cell_name(p), gds  # the copy drew this instance
    ports = GEN.ports(p)
    lay = extract_lvs(gds, stack.cell_name(p), tmp_path / "lvs", kit, ports)
    lvs = netgen_lvs(lay, sch, stack.cell_name(p), tmp_path / "lvs", kit, ports=ports)
    assert not lvs.match
    assert "netlists do not match" in lvs.failed_terms, lvs


# --------------------------------------------------------------------------- sweep sampler
def test_sample_gives_valid_and_refused_sets():
    rng = random.Random(7)
    clean = refused = 0
    kinds, splits, ns = set(), set(), set()
    for _ in range(80):
        try:
            p = GEN.make(**stack.sample(rng))
        except RuleError as e:
            assert re.search(r"grid|rule|range", str(e)), e
            refused += 1
        else:
            layout = GEN.draw(p)
            assert layout.cell(stack.cell_name(p)) is not None
            kinds.add(p.kind), splits.add(p.split), ns.add(p.n)
            clean += 1
    assert clean > 55 and refused > 5, (clean, refused)
    assert kinds == {"n", "p"} and splits == {True, False} and min(ns) == 2 and max(ns) >= 14, (kinds, splits, ns)
