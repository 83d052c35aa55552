"""The MOS-cap array primitive: refusals, sign-off with the kit's tools, its planted fault, its C-V.

Layouts are drawn into pytest's tmp folders (GDS is never committed). Nothing skips: without
$PDK_ROOT the `kit` fixture raises.
"""
from __future__ import annotations

import random
import re
import shutil
from pathlib import Path

import hdl21 as h
import numpy as np
import pytest

import faultlib
from alevel import geom, kit as K
from alevel.blocks.ssls.benches import cv
from alevel.sim import cv as simcv  # the C-V method every MOS capacitor shares
from alevel.primitives import moscap_cv
from alevel.errors import AlevelError, RuleError, ToolError
from alevel.primitives import moscap
from alevel.primitives import ring as ring_mod
from alevel.primitives.base import Characterization
from alevel.primitives.mos import MosSpec
from alevel.signoff import extract_lvs, klayout_drc, magic_drc, netgen_lvs

PART = "primitive moscap"  # where CI counts this file's time (conftest)

G = moscap.GENERATOR


# --------------------------------------------------------------------------- refusals
def _p(**kw) -> dict:
    return {"ring": False} | kw  # no ring: the ring's own size limit stays out of the way


@pytest.mark.parametrize("change, names", [
    ({"w": 0.415}, ("w (unit width)", "difftap.2")),
    ({"w": 14.005}, ("w (unit width", "0.42..14")),
    ({"w": 0.4201}, ("w (unit width)", "grid")),
    ({"l": 0.145}, ("l (unit gate length)", "poly.1a")),
    ({"l": 20.005}, ("l (unit gate length)", "model bins")),
    ({"l": 0.1501}, ("l (unit gate length)", "grid")),
    ({"rows": 0}, ("rows", "1..16")),
    ({"rows": 17}, ("rows", "1..16")),
    ({"cols": 0}, ("cols", "1..16")),
    ({"cols": 17}, ("cols", "1..16")),
    ({"rows": 2.5}, ("rows", "integer")),
    ({"kind": "x"}, ("kind", "'p', 'n'")),
    ({"kind": "nmos"}, ("kind", "'p', 'n'")),
])
def test_refused_naming_the_parameter_and_the_rule(change, names):
    with pytest.raises(RuleError) as e:
        G.make(**_p(**change))
    for n in names:
        assert n in str(e.value), str(e.value)


@pytest.mark.parametrize("change", [
    {"w": 0.42}, {"w": 14.0}, {"l": 0.15}, {"l": 20.0}, {"rows": 1}, {"rows": 16}, {"cols": 1}, {"cols": 16},
    {"kind": "n"}, {"w": 0.1 + 0.32},
])
def test_accepted_at_the_limits(change):
    p = G.make(**_p(**change))
    assert moscap.cell_name(p).startswith(f"moscap_{p.kind}_")


def test_ring_refused_around_an_array_beyond_its_limit():
    """The guard ring takes a content box of at most ring.W_MAX a side: the longest unit that still
    fits in a 16-column ringed array passes, one grid step longer is refused, and without the ring
    it is accepted."""
    def width(l: float) -> float:
        return moscap.footprint(G.params(**_p(l=l, cols=16, dummies=True)))[0]

    lo, hi = 0.15, 20.0  # bisect on the 5 nm grid: width(lo) <= W_MAX < width(hi)
    assert width(lo) <= ring_mod.W_MAX < width(hi)
    while round((hi - lo) / K.GRID) > 1:
        mid = round(round((lo + hi) / 2 / K.GRID) * K.GRID, 3)
        lo, hi = (mid, hi) if width(mid) <= ring_mod.W_MAX else (lo, mid)
    G.make(l=lo, cols=16, dummies=True, ring=True)
    with pytest.raises(RuleError, match=r"ring = True.*ring\.W_MAX"):
        G.make(l=hi, cols=16, dummies=True, ring=True)
    G.make(l=hi, cols=16, dummies=True, ring=False)


def test_sample_is_fixed_by_its_rng_and_reaches_both_paths():
    a = [G.sample(random.Random(3)) for _ in range(2)]
    assert a[0] == a[1]
    rng = random.Random(11)
    refused = accepted = 0
    for _ in range(60):
        try:
            G.make(**G.sample(rng))
            accepted += 1
        except RuleError:
            refused += 1
    assert accepted > refused > 0, (accepted, refused)


# --------------------------------------------------------------------------- schematic and layout
def test_schematic_counts_units_and_dummies():
    p = G.make(rows=2, cols=3, dummies=True)
    text = _netlist(moscap.schematic(p))
    inst = re.findall(r"^x\S+\n\+ (\S+) (\S+) (\S+) (\S+)", text, re.M)
    assert len(inst) == (2 + 2) * (3 + 2)
    assert sum(1 for d, g, s, b in inst if g == "G" and d == s == b == "B") == 6
    assert sum(1 for t in inst if set(t) == {"B"}) == (4 * 5) - 6
    assert "w='2' l='2' nf='1'" in text


def test_layout_on_grid_pins_on_the_pin_purpose():
    p = G.make(rows=2, cols=3, dummies=True, ring=False)
    layout = G.draw(p)
    top = layout.cell(moscap.cell_name(p))
    step = round(K.GRID / geom.DBU)
    for li in layout.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_box():
                b = s.box
                assert all(v % step == 0 for v in (b.left, b.bottom, b.right, b.top)), b
    pin = layout.layer(K.MET1_PIN.layer, K.MET1_PIN.datatype)
    assert sorted(s.text.string for s in top.shapes(pin).each() if s.is_text()) == ["B", "G"]
    # 2 x 3 active units with a ring of dummies: 4 rows of 5 units, one diffusion each
    assert len(geom.region(top, K.DIFF).merged()) == 20


# --------------------------------------------------------------------------- sign-off
def _netlist(module: h.Module) -> str:
    import io

    out = io.StringIO()
    h.netlist(module, out, fmt="spice")
    return out.getvalue()


def _sign_off(p, run_dir: Path, kit, layout: Path | None = None, drc: bool = True):
    """(gds, sch, lay, magic, klayout, lvs) of one instance: the product's layout, or `layout` (drawn
    elsewhere: a patched copy's) held against the product's schematic."""
    run_dir.mkdir(parents=True, exist_ok=True)
    name = moscap.cell_name(p)
    gds = run_dir / f"{name}.gds"
    if layout is None:
        G.draw(p).write(str(gds))
    else:
        shutil.copyfile(layout, gds)
    sch = run_dir / f"{name}.sch.spice"
    sch.write_text(_netlist(moscap.schematic(p)))
    m = magic_drc(gds, name, run_dir, kit) if drc else None
    k = klayout_drc(gds, name, run_dir, kit) if drc else None
    ports = G.ports(p)  # the declared order, never the schematic's
    lay = extract_lvs(gds, name, run_dir, kit, ports)
    return gds, sch, lay, m, k, netgen_lvs(lay, sch, name, run_dir, kit, ports=ports)


@pytest.fixture(scope="module")
def default_views(ci_prims):
    """The default instance as CI's primitive sign-off made it (conftest.ci_prims: DRC on both decks,
    ring check, LVS, R+C extraction, C-V): {gds, sch, lvs, rcx} and its parameters."""
    d = ci_prims["moscap"].default
    assert d["problems"] == [] and d["stopped_after"] is None, d["problems"]
    f = d["files"]
    views = {"gds": Path(f["gds"]), "sch": Path(f["schematic"]), "lvs": Path(f["lvs_netlist"]),
             "rcx": Path(f["rcx_netlist"])}
    return G.make(**d["params"]), views


SIGNOFF = [  # kind, w, l, rows, cols, dummies, ring: minimum unit, odd row counts (a tap row at the edge)
    ("n", 0.42, 0.15, 1, 1, False, False),
    ("p", 0.5, 1.0, 2, 3, True, False),
    ("n", 1.0, 0.5, 3, 2, True, True),
    ("p", moscap.W_MAX, 0.25, 1, 2, False, True),  # the widest unit: the latch-up rules' tap reach
]


@pytest.mark.parametrize("case", SIGNOFF, ids=lambda c: "_".join(map(str, c)))
def test_signoff_clean(case, kit, tmp_path):
    kind, w, l, rows, cols, dummies, ring = case
    p = G.make(kind=kind, w=w, l=l, rows=rows, cols=cols, dummies=dummies, ring=ring)
    *_, m, k, lvs = _sign_off(p, tmp_path, kit)
    assert m.count == 0, m
    assert k.count == 0, k
    assert lvs.match, lvs


def test_default_signed_off_and_dummies_compared(default_views, kit, tmp_path):
    """The default instance is clean (fixture); netgen compares its dummies too: a schematic with one
    dummy less fails on the merged width, one without dummies on the device count."""
    p, views = default_views
    sch = views["sch"].read_text()
    first = re.search(r"^xxd\S*\n(\+.*\n)+", sch, re.M)
    assert first, "no dummy in the schematic"
    less = tmp_path / "less.spice"
    less.write_text(sch.replace(first.group(0), ""))
    r = netgen_lvs(views["lvs"], less, moscap.cell_name(p), tmp_path / "less", kit, ports=G.ports(p))
    assert not r.match and r.property_errors, r
    none = tmp_path / "none.spice"
    none.write_text(re.sub(r"^xxd\S*\n(\+.*\n)+", "", sch, flags=re.M))
    r = netgen_lvs(views["lvs"], none, moscap.cell_name(p), tmp_path / "none", kit, ports=G.ports(p))
    assert not r.match and r.port_order_ok, r  # the dummies' count, not the port order


@pytest.mark.parametrize("kw", [{}, {"kind": "n", "rows": 1, "cols": 1, "dummies": False, "ring": False}],
                         ids=["default", "n_1x1"])
def test_planted_gate_open_fails_lvs(kw, kit, tmp_path):
    """One gate opened (tests/faults/moscap/gate_open.patch, applied to a copy of the source): the
    copy's layout of the instance against the product's schematic fails LVS on a term of its own."""
    fault = faultlib.named("moscap:gate_open")
    assert fault.catches == (("lvs",),)
    p = G.make(**kw)
    _, gds = faultlib.damaged_views(fault, tmp_path / "copy", values=kw)
    assert gds.stem == moscap.cell_name(p), gds  # the copy drew this instance
    *_, lvs = _sign_off(p, tmp_path / "lvs", kit, layout=gds, drc=False)
    assert not lvs.match, lvs
    assert set(lvs.failed_terms) - {"port order"}, lvs  # a net term, not only the order


# --------------------------------------------------------------------------- C-V
@pytest.fixture(scope="module")
def line(ci_prims):
    """The default's characterization as the flow ran it (alevel.flow.run_cell -> characterize)."""
    return Characterization(**ci_prims["moscap"].default["characterization"])


def test_cv_datasheet_line(line):
    assert not line.problems, line.problems
    assert line.lines[0].startswith("C(Vgb = -0.6 V, the shifter's bias): tt/27 sch ")
    for label in ("tt/27", "ss/-40", "ff/125"):
        assert label in line.lines[0]
        run = line.figures["runs"][label]
        for view in ("sch", "rcx"):
            ok, worst = simcv.agree(run[view]["c_ac"], run[view]["c_tran"])
            assert ok, (label, view, worst)
        # the extraction adds wiring to the same devices: more C at every bias
        assert np.all(np.array(run["rcx"]["c_ac"]) > np.array(run["sch"]["c_ac"]))


def test_cv_at_the_bias_against_one_device(line, default_views, kit, tmp_path):
    """Independent estimate: the existing MPC bench (cv.py, its own deck) of ONE unit device at the same
    Vgb (VC = 1.2 V, well at 1.8 V), times the active unit count."""
    p, _ = default_views
    one = cv.run(tmp_path, kit, "tt", 27, MosSpec("p", p.w, p.l), step=0.3)
    estimate = one.c_at(moscap_cv.VDDH + moscap_cv.VGB_BIAS) * p.rows * p.cols
    c = line.figures["runs"]["tt/27"]["sch"]["c_bias"]
    assert moscap_cv.within(c, estimate, 2.0), (c, estimate)
    assert abs(c / estimate - 1) < 0.02, (c, estimate)  # same model and sizes: closer still
    assert not moscap_cv.within(c, 3 * estimate, 2.0)  # the check can fail


def test_cv_checks_fail_on_wrong_curves(line, default_views, kit):
    p, _ = default_views
    run = line.figures["runs"]["tt/27"]["sch"]
    assert not simcv.agree(run["c_ac"], 2 * np.array(run["c_tran"]))[0]
    assert not moscap_cv.within(run["c_strong"], 3 * moscap_cv.cox_wl(p, kit), moscap_cv.HAND_FACTOR)
    # the same runs, with the extraction's C doubled: the rcx / sch window is broken
    vgb = np.array(line.figures["vgb"])
    cvs = {}
    for label, r in line.figures["runs"].items():
        corner, temp = label.split("/")
        for view in ("sch", "rcx"):
            k = 2.0 if view == "rcx" else 1.0
            cvs[(view, corner, float(temp))] = moscap_cv.CV(view, corner, float(temp), vgb,
                                                           k * np.array(r[view]["c_ac"]), k * np.array(r[view]["c_tran"]))
    bad = moscap_cv.summarize(p, cvs, kit)
    assert any("rcx / sch" in x for x in bad.problems), bad.problems


def test_cv_bench_refuses_a_netlist_without_the_plates(tmp_path, kit):
    net = tmp_path / "x.spice"
    net.write_text(".subckt moscap_x A B\n.ends\n")
    with pytest.raises(ToolError, match="G and B"):
        moscap_cv.run(net, "moscap_x", tmp_path, kit, "tt", 27, "p")
    with pytest.raises(AlevelError, match="corner"):
        moscap_cv.run(net, "moscap_x", tmp_path, kit, "xx", 27, "p")


def test_cv_gates_just_past_each_limit(line, default_views, kit):
    """Each gate of the C-V line just inside and just past its limit, on both sides: the rcx / sch window
    at the bias (1.0..1.5), the hand estimate's factor (2) in strong inversion, the methods' agreement."""
    p, _ = default_views
    est = moscap_cv.cox_wl(p, kit)
    f = moscap_cv.HAND_FACTOR
    for k, ok in ((f * 0.999, True), (f * 1.001, False), (1 / f * 1.001, True), (1 / f * 0.999, False)):
        assert moscap_cv.within(k * est, est, f) is ok, k
    a = moscap_cv.AGREE  # the MOS-cap check's own limit (spec/primitives.toml)
    assert simcv.agree([1.0], [1.0 + 0.999 * a], a)[0] and not simcv.agree([1.0], [1.0 / (1 - 1.001 * a)], a)[0]
    vgb = np.array(line.figures["vgb"])
    lo, hi = moscap_cv.RCX_WINDOW
    for ratio, ok in ((lo * 1.001, True), (lo * 0.999, False), (hi * 0.999, True), (hi * 1.001, False)):
        cvs = {}
        for label, r in line.figures["runs"].items():
            corner, temp = label.split("/")
            c = np.array(r["sch"]["c_ac"])
            for view, k in (("sch", 1.0), ("rcx", ratio)):
                cvs[(view, corner, float(temp))] = moscap_cv.CV(view, corner, float(temp), vgb, k * c, k * c)
        window = [x for x in moscap_cv.summarize(p, cvs, kit).problems if "rcx / sch" in x]
        assert (not window) is ok, (ratio, window)
