"""The guard-ring check (alevel.signoff.ringcheck): clean rings pass, each planted fault fails with
a message that names it, the contact-gap limit holds at its value and fails just past it, bad input
is refused. Every layout is drawn here into tmp_path with alevel.primitives.ring (pure klayout.db:
no Magic, no kit files needed); the planted faults' layouts are drawn by a copy of the source with
the fault's patch applied (tests/faults/ring/, tests/faultlib.py), never by the product.
"""
from __future__ import annotations

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import faultlib
from alevel import geom
from alevel import kit as K
from alevel.errors import RuleError, ToolError
from alevel.geom import u
from alevel.primitives import ring
from alevel.primitives.mos import add_pins, draw_mos
from alevel.signoff.ringcheck import CONTACT_GAP_MAX, check

PART = "primitive ring"  # where CI counts this file's time (conftest)

STEP = round(K.GRID / geom.DBU)


def _write(layout: kdb.Layout, tmp_path: Path, name: str = "x") -> Path:
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def _ring_gds(tmp_path: Path, **kw) -> tuple[Path, str]:
    """The product's ring cell of parameters `kw`."""
    p = ring.GENERATOR.make(**kw)
    return _write(ring.draw(p), tmp_path, ring.cell_name(p)), ring.cell_name(p)


RING_FAULTS = [f.name for f in faultlib.discover() if f.cell == "ring"]


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    """damaged(name, **values) -> (GDS, cell): the ring cell of `values` drawn by a copy of the source
    with tests/faults/ring/<name>.patch applied (a few seconds a copy: each one is built once a module)."""
    made: dict[tuple[str, str], tuple[Path, str]] = {}

    def get(name: str, **values) -> tuple[Path, str]:
        cell = ring.cell_name(ring.GENERATOR.make(**values))
        if (name, cell) not in made:
            work = tmp_path_factory.mktemp(f"{name}_{cell}")
            _, gds = faultlib.damaged_views(faultlib.named(f"ring:{name}"), work, values=values)
            assert gds.stem == cell, (gds, cell)  # the copy names the instance as the product does
            made[name, cell] = gds, cell
        return made[name, cell]

    return get


def _shapes(cell: kdb.Cell, lay: K.Layer) -> kdb.Shapes:
    return cell.shapes(geom.layer(cell.layout(), lay))


def _um(v: int) -> float:
    return geom.um(v)


def _ringed(kind: str, dev_kind: str | None = None, **kw) -> tuple[kdb.Layout, kdb.Cell, ring.RingLayout]:
    """A cell "c": the minimum device of `dev_kind` (default: the one a ring of `kind` guards),
    ringed by draw_ring of `kind` around its bounding box."""
    layout = geom.new_layout()
    cell = layout.create_cell("c")
    box = draw_mos(cell, ring.probe_device(dev_kind or kind)).bbox
    least = ring.smallest_device(kind)  # the content box the ring's parameters accept
    w = kw.pop("content_w", _um(max(box.width(), least[0])))
    h = kw.pop("content_h", _um(max(box.height(), least[1])))
    box = kdb.Box(box.left, box.bottom, box.left + u(w), box.bottom + u(h))
    p = ring.GENERATOR.make(kind=kind, content_w=w, content_h=h, **kw)
    return layout, cell, ring.draw_ring(cell, p, box)


def _problems(path: Path, cell: str) -> str:
    report = check(path, cell)
    assert not report.ok, str(report)
    return "\n".join(report.problems)


# --------------------------------------------------------------------------- clean rings pass
CLEAN = [
    dict(kind="p"), dict(kind="n"),
    dict(kind="p", met1=False), dict(kind="n", met1=False),
    dict(kind="p", tap_w=1.0), dict(kind="n", tap_w=1.0, met1=False),
    dict(kind="p", content_w=40.0, content_h=25.0), dict(kind="n", content_w=25.0, content_h=40.0, tap_w=0.5),
]


@pytest.mark.parametrize("kw", CLEAN, ids=lambda kw: "-".join(f"{k}{v}" for k, v in kw.items()))
def test_clean_ring_passes(tmp_path, kw):
    path, cell = _ring_gds(tmp_path, **kw)
    report = check(path, cell)
    assert report.ok, str(report)
    (g,) = report.groups
    assert g.kind == ("nfet" if kw["kind"] == "p" else "pfet")
    assert g.ring_kind == kw["kind"] and g.pins == ["B"]
    assert list(g.licon_gaps) == ["bottom", "right", "top", "left"]
    assert max(g.licon_gaps.values()) <= CONTACT_GAP_MAX
    met1 = kw.get("met1", True)
    assert (g.mcon_gaps is not None) == met1
    if met1:
        assert list(g.mcon_gaps) == ["bottom", "right", "top", "left"]
    assert "PASS" in str(report)


def test_wide_tap_has_several_licon_rows(tmp_path):
    """tap_w 1.0 holds rows of licons across the ring: the check counts them once per side."""
    path, cell = _ring_gds(tmp_path, kind="p", tap_w=1.0)
    layout = kdb.Layout()
    layout.read(str(path))
    licons = kdb.Region(layout.cell(cell).begin_shapes_rec(layout.find_layer(66, 44)))
    scratch = geom.new_layout()
    lay = ring.draw_ring(scratch.create_cell("s"), ring.GENERATOR.make(kind="p", tap_w=1.0))
    bottom = kdb.Box(lay.tap_inner.left, lay.tap_outer.bottom, lay.tap_inner.right, lay.tap_inner.bottom)
    rows = {b.bottom for b in (q.bbox() for q in licons.each()) if b.inside(bottom)}
    assert len(rows) >= 2
    assert check(path, cell).ok


def test_two_groups_in_one_ring_pass(tmp_path):
    layout = geom.new_layout()
    cell = layout.create_cell("two_in_one")
    dev = ring.probe_device("p")
    a = draw_mos(cell, dev).bbox
    b = draw_mos(cell, dev, kdb.Trans(a.width() + u(1.0), 0)).bbox
    box = a + b
    ring.draw_ring(cell, ring.GENERATOR.make(kind="p", content_w=_um(box.width()), content_h=_um(box.height()),
                                             pin="VSS"), box)
    report = check(_write(layout, tmp_path), "two_in_one")
    assert report.ok, str(report)
    assert len(report.groups) == 2
    assert {g.ring_bbox for g in report.groups} == {report.groups[0].ring_bbox}
    assert all(g.pins == ["VSS"] for g in report.groups)


def test_ring_net_stops_at_the_channel(tmp_path):
    """The ring strapped to the device's source on li1: its net holds pins B and S, never the drain
    across the gate (a diff polygon conducts only outside its gates)."""
    layout = geom.new_layout()
    cell = layout.create_cell("tied")
    dev = draw_mos(cell, ring.probe_device("p"))
    add_pins(cell, dev, {"d": "D", "g": "G", "s": "S"})
    box = dev.bbox
    lay = ring.draw_ring(cell, ring.GENERATOR.make(kind="p", content_w=_um(box.width()),
                                                   content_h=_um(box.height())), box)
    s = dev.rail("s")
    _shapes(cell, K.LI).insert(kdb.Box(s.left, lay.tap_inner.bottom - u(0.1), s.left + geom.r("li.1"), s.top))
    report = check(_write(layout, tmp_path), "tied")
    assert report.ok, str(report)
    assert sorted(report.groups[0].pins) == ["B", "S"], str(report)


def test_two_separately_ringed_groups_pass(tmp_path):
    """An nfet in its p+ ring and a pfet in its n+ ring, side by side in one cell."""
    layout = geom.new_layout()
    cell = layout.create_cell("pair")
    for kind, dx, pin in (("p", 0, "VSS"), ("n", u(20.0), "VDD")):
        box = draw_mos(cell, ring.probe_device(kind), kdb.Trans(dx, 0)).bbox
        ring.draw_ring(cell, ring.GENERATOR.make(kind=kind, content_w=_um(box.width()),
                                                 content_h=_um(box.height()), pin=pin), box)
    report = check(_write(layout, tmp_path), "pair")
    assert report.ok, str(report)
    assert sorted((g.kind, g.ring_kind, tuple(g.pins)) for g in report.groups) == [
        ("nfet", "p", ("VSS",)), ("pfet", "n", ("VDD",))]


def test_hierarchy_is_flattened(tmp_path, damaged):
    """The ring cell placed turned by 90 degrees in a parent: still found whole; its planted open
    left side (the no_contacts_side patch, on a copy) then faces down."""
    p = ring.GENERATOR.make(kind="n")
    for fault, ok in ((None, True), ("no_contacts_side", False)):
        if fault is None:
            layout = ring.draw(p)
        else:
            layout = kdb.Layout()
            layout.read(str(damaged(fault, kind="n")[0]))
        child = layout.cell(ring.cell_name(p))
        top = layout.create_cell("top")
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Trans.R90, kdb.Vector(u(10), u(5)))))
        report = check(_write(layout, tmp_path, f"top{ok}"), "top")
        assert report.ok == ok, str(report)
        if not ok:
            assert len(report.problems) == 2, str(report)  # licons and mcons
            assert all("its bottom side" in text for text in report.problems), str(report)


def test_sampled_ring_cells_pass(tmp_path):
    """The ring generator's own cells for random parameter sets that ring.check accepts (seed 7)."""
    rng = random.Random(7)
    checked = 0
    for _ in range(60):
        try:
            p = ring.GENERATOR.make(**ring.sample(rng))
        except RuleError:
            continue
        path = _write(ring.draw(p), tmp_path, ring.cell_name(p))
        report = check(path, ring.cell_name(p))
        assert report.ok, f"{p}\n{report}"
        checked += 1
        if checked == 10:
            break
    assert checked == 10


# --------------------------------------------------------------------------- planted faults
# Each ring fault's words in the ring check's message: a fault file added without its words here fails.
FAULT_WORDS = {
    "removed": ["no ring", "no tap polygon surrounds it"],
    "gap": ["is not closed", "left side at x = ", "(0.44 um)"],
    "no_contacts_side": ["left side", "is not contacted", "licons (under li1) (it has none)"],
}


def test_every_ring_fault_has_its_words():
    assert sorted(RING_FAULTS) == sorted(FAULT_WORDS)


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("met1", [True, False])
@pytest.mark.parametrize("fault", RING_FAULTS)
def test_ring_faults_fail(damaged, fault, kind, met1):
    """Each ring fault's patch, applied to a copy, draws a cell that the ring check fails with the
    words that name the fault, for each kind of ring, with and without met1."""
    path, cell = damaged(fault, kind=kind, met1=met1)
    text = _problems(path, cell)
    for w in FAULT_WORDS[fault]:
        assert w in text, f"{fault}: {w!r} not in\n{text}"
    if fault == "no_contacts_side":
        assert ("mcons (under met1) (it has none)" in text) == met1, text
        assert text.count("\n") + 1 == (2 if met1 else 1), text  # the left side alone


def test_pfet_in_p_ring_is_the_wrong_kind(tmp_path):
    layout, _, _ = _ringed("p", dev_kind="n")
    text = _problems(_write(layout, tmp_path), "c")
    assert "wrong kind: it is a p+ ring" in text and "a pfet group needs an n+ ring" in text, text


def test_nfet_in_n_ring_is_the_wrong_kind(tmp_path):
    """An n+ ring around the nfet, its nwell cut back to the ring so the nfet stays in the substrate."""
    layout, cell, lay = _ringed("n", dev_kind="p")
    nwell = _shapes(cell, K.NWELL)
    donut = kdb.Region(nwell) - kdb.Region(lay.tap_inner.enlarged(-geom.r("difftap.10"), -geom.r("difftap.10")))
    nwell.clear()
    nwell.insert(donut)
    text = _problems(_write(layout, tmp_path), "c")
    assert "wrong kind: it is an n+ ring" in text and "an nfet group needs a p+ ring" in text, text


def test_nfet_under_the_n_rings_nwell_fails(tmp_path):
    """draw_ring "n" as is around the nfet: its n+ diff sits in the ring's nwell, which is no device."""
    layout, _, _ = _ringed("n", dev_kind="p")
    text = _problems(_write(layout, tmp_path), "c")
    assert "not all under psdm: neither a pfet_01v8 nor an nfet_01v8" in text, text


def test_n_ring_in_another_nwell_fails(tmp_path):
    """The pfet keeps its own nwell, the n+ ring sits in a separate nwell around it."""
    layout, cell, lay = _ringed("n")
    nwell = _shapes(cell, K.NWELL)
    scratch = geom.new_layout()
    own = kdb.Region(draw_mos(scratch.create_cell("s"), ring.probe_device("n")).bbox)
    own = kdb.Region(nwell) & own  # the pfet's own nwell, inside its bounding box
    donut = kdb.Region(nwell) - kdb.Region(lay.tap_inner.enlarged(-geom.r("difftap.10"), -geom.r("difftap.10")))
    nwell.clear()
    nwell.insert(donut + own)
    text = _problems(_write(layout, tmp_path), "c")
    assert "an n+ ring in another nwell than the group's diff" in text, text


def _retext(layout: kdb.Layout, cell: str, to: dict[tuple[int, int], tuple[int, int] | None], shapes: bool) -> None:
    """Move the texts of each pin layer to another layer (None: delete them); `shapes`: delete the pin shapes."""
    c = layout.cell(cell)
    for (ln, dt), dest in to.items():
        i = layout.find_layer(ln, dt)
        if i is None:
            continue
        for s in list(c.shapes(i).each()):
            if s.is_text():
                if dest is not None:
                    c.shapes(layout.layer(*dest)).insert(s.text)
                s.delete()
            elif shapes:
                s.delete()


@pytest.mark.parametrize("met1", [True, False])
def test_ring_without_pin_text_fails(tmp_path, met1):
    path, cell = _ring_gds(tmp_path, met1=met1)
    layout = kdb.Layout()
    layout.read(str(path))
    _retext(layout, cell, {(67, 16): None, (68, 16): None}, shapes=False)
    text = _problems(_write(layout, tmp_path, "nopin"), cell)
    assert "is connected to no pin" in text and "labels are not ports" not in text, text


@pytest.mark.parametrize("met1, label", [(True, (68, 5)), (False, (67, 5))])
def test_ring_pin_on_label_purpose_only_fails(tmp_path, met1, label):
    path, cell = _ring_gds(tmp_path, met1=met1)
    layout = kdb.Layout()
    layout.read(str(path))
    pin = (label[0], 16)
    _retext(layout, cell, {pin: label}, shapes=True)
    text = _problems(_write(layout, tmp_path, "label"), cell)
    assert "is connected to no pin" in text, text
    assert f"'B' on {'met1' if met1 else 'li1'}.label {label[0]}/5" in text and "labels are not ports" in text, text


def test_pin_text_without_pin_shape_fails(tmp_path):
    path, cell = _ring_gds(tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    c = layout.cell(cell)
    for s in list(c.shapes(layout.find_layer(68, 16)).each()):
        if not s.is_text():
            s.delete()
    assert "is connected to no pin" in _problems(_write(layout, tmp_path, "noshape"), cell)


def test_licons_without_li1_do_not_count(tmp_path):
    """The left side's li1 cut away: its licons join nothing, the side is not contacted."""
    layout, cell, lay = _ringed("p", met1=False)
    left = kdb.Box(lay.tap_outer.left, lay.tap_outer.bottom, lay.tap_inner.left, lay.tap_outer.top)
    li = _shapes(cell, K.LI)
    for s in list(li.each()):
        if s.is_box() and s.box.inside(left):
            s.delete()
    text = _problems(_write(layout, tmp_path), "c")
    assert "its left side" in text and "licons (under li1) (it has none)" in text, text


# --------------------------------------------------------------------------- the contact-gap limit
def _band(lay: ring.RingLayout, side: str) -> tuple[kdb.Box, bool, int, int]:
    """The ring's tap beside one side of its hole: (band, along x?, edge start, edge length), dbu."""
    o, i = lay.tap_outer, lay.tap_inner
    return {
        "bottom": (kdb.Box(i.left, o.bottom, i.right, i.bottom), True, i.left, i.width()),
        "top": (kdb.Box(i.left, i.top, i.right, o.top), True, i.left, i.width()),
        "left": (kdb.Box(o.left, i.bottom, i.left, i.top), False, i.bottom, i.height()),
        "right": (kdb.Box(i.right, i.bottom, o.right, i.top), False, i.bottom, i.height()),
    }[side]


def _pattern(length: int, size: int, space: int, gap: int, at_end: bool) -> list[int]:
    """Lower edges (dbu from the edge's start) of contacts at the rules' pitch whose longest
    contact-free stretch is `gap`: at the edge's start (at_end) or in its middle."""
    margin = 110  # dbu from each end of the edge: well below the limit
    if at_end:
        ts = [gap]
    else:
        ts = [margin]
        while ts[-1] + 2 * size + space <= length // 2:
            ts.append(ts[-1] + size + space)
        ts.append(ts[-1] + size + gap)
    while ts[-1] + 2 * size + space <= length - margin:
        ts.append(ts[-1] + size + space)
    assert length - ts[-1] - size < gap
    return ts


def _regap(cell: kdb.Cell, lay: ring.RingLayout, contact: K.Layer, side: str, gap: int, at_end: bool) -> None:
    """Redraw the contacts of one side of the ring with `gap` as their longest contact-free stretch."""
    band, along_x, start, length = _band(lay, side)
    shapes = _shapes(cell, contact)
    rows = set()
    size = geom.r("licon.1") if contact == K.LICON else geom.r("ct.1")
    space = geom.r("licon.2") if contact == K.LICON else geom.r("ct.2")
    for s in list(shapes.each()):
        if s.is_box() and s.box.inside(band):
            rows.add((s.box.bottom, s.box.top) if along_x else (s.box.left, s.box.right))
            s.delete()
    assert rows
    for t in _pattern(length, size, space, gap, at_end):
        for lo, hi in rows:
            a = start + t
            shapes.insert(kdb.Box(a, lo, a + size, hi) if along_x else kdb.Box(lo, a, hi, a + size))


LIMIT = u(CONTACT_GAP_MAX)
JUST_PAST = LIMIT + STEP  # 1.005 um: one grid step past the limit


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
@pytest.mark.parametrize("at_end", [False, True], ids=["middle", "end"])
def test_contact_gap_limit(tmp_path, contact, side, at_end):
    """The longest contact-free stretch of one side: CONTACT_GAP_MAX passes, one grid step more fails."""
    layer = K.LICON if contact == "licon" else K.MCON
    for gap, ok in ((LIMIT, True), (JUST_PAST, False)):
        layout, cell, lay = _ringed("p", content_w=6.0, content_h=4.0)
        _regap(cell, lay, layer, side, gap, at_end)
        report = check(_write(layout, tmp_path, f"{contact}_{side}_{gap}"), "c")
        (g,) = report.groups
        gaps = g.licon_gaps if contact == "licon" else g.mcon_gaps
        assert gaps[side] == pytest.approx(_um(gap)), str(report)
        assert report.ok == ok, str(report)
        if not ok:
            (text,) = report.problems
            what = "licons (under li1)" if contact == "licon" else "mcons (under met1)"
            assert f"its {side} side" in text and f"{what} leave {_um(gap):g} um uncontacted" in text, text
            assert f"(at most {CONTACT_GAP_MAX:g} um)" in text


def _lattice_ring(cell: kdb.Cell, hole: kdb.Region, width: int) -> kdb.Region:
    """A p+ ring of `width` around the rectilinear or 45-degree `hole`, with licons on a lattice
    wherever one fits under its li1, and a pin B; returns the licons."""
    tap = hole.sized(width) - hole
    li = tap.sized(-geom.r("licon.5c"))
    _shapes(cell, K.TAP).insert(tap)
    _shapes(cell, K.PSDM).insert(tap.sized(geom.r("nsd.5a")))
    _shapes(cell, K.LI).insert(li)
    size, pitch = geom.r("licon.1"), geom.r("licon.1") + geom.r("licon.2")
    b = tap.bbox()
    licons = kdb.Region()
    for x in range(b.left, b.right, pitch):
        for y in range(b.bottom, b.top, pitch):
            c = kdb.Region(kdb.Box(x, y, x + size, y + size))
            if (c - li).is_empty():
                licons += c
    _shapes(cell, K.LICON).insert(licons)
    _shapes(cell, K.LI_PIN).insert(li)
    geom.Pen(cell, "test").text(K.LI_PIN, "B", next(next(li.each()).each_point_hull()))  # on li1's edge
    return licons


def _probe(cell: kdb.Cell, x: int, y: int) -> None:
    draw_mos(cell, ring.probe_device("p"), kdb.Trans(x, y))


def test_rectilinear_hole_sides(tmp_path):
    """An L-shaped ring: six sides, the two that face up are told apart by their coordinate; one
    left without licons fails by its name."""
    hole = kdb.Region(kdb.Polygon([kdb.Point(*map(u, xy)) for xy in
                                   [(0, 0), (6, 0), (6, 2), (3, 2), (3, 4), (0, 4)]]))
    for strip in (False, True):
        layout = geom.new_layout()
        cell = layout.create_cell("L")
        licons = _lattice_ring(cell, hole, u(0.75))
        _probe(cell, u(0.5), u(0.5))
        if strip:  # the licons above the lower top side (y = 2, x 3.75..6.75)
            cut = kdb.Region(kdb.Box(u(3.75), u(2), u(6.75), u(2.75)))
            shapes = _shapes(cell, K.LICON)
            shapes.clear()
            shapes.insert(licons - licons.overlapping(cut))
        report = check(_write(layout, tmp_path, f"L{strip}"), "L")
        (g,) = report.groups
        assert set(g.licon_gaps) == {"bottom", "right x=3", "right x=6", "top y=2", "top y=4", "left"}, str(report)
        assert report.ok != strip, str(report)
        if strip:
            (text,) = report.problems
            assert "its top y=2 side (3, 2)-(6, 2) um is not contacted" in text, text


def test_45_degree_hole_sides(tmp_path):
    """A ring with 45-degree corners: its slanted sides are named by their ends, and checked too."""
    hole = kdb.Region(kdb.Polygon([kdb.Point(*map(u, xy)) for xy in
                                   [(1, 0), (5, 0), (6, 1), (6, 4), (5, 5), (1, 5), (0, 4), (0, 1)]]))
    for strip in (False, True):
        layout = geom.new_layout()
        cell = layout.create_cell("oct")
        licons = _lattice_ring(cell, hole, u(1.0))
        _probe(cell, u(2), u(2))
        if strip:  # every licon beyond the upper right slanted side
            cut = kdb.Region(kdb.Polygon([kdb.Point(*map(u, xy)) for xy in [(5, 5), (6, 4), (8, 6), (7, 7)]]))
            shapes = _shapes(cell, K.LICON)
            shapes.clear()
            shapes.insert(licons - licons.overlapping(cut))
        report = check(_write(layout, tmp_path, f"oct{strip}"), "oct")
        (g,) = report.groups
        slanted = [s for s in g.licon_gaps if s.startswith("edge ")]
        assert len(slanted) == 4 and len(g.licon_gaps) == 8, str(report)
        assert report.ok != strip, str(report)
        if strip:
            (text,) = report.problems
            assert "its edge (6, 4)-(5, 5) side" in text or "its edge (5, 5)-(6, 4) side" in text, text


# --------------------------------------------------------------------------- bad input
@pytest.fixture()
def cells_gds(tmp_path) -> Path:
    """Cells: `ringed` (the default ring cell), `empty`, `bare` (a ring without devices), in one GDS."""
    p = ring.GENERATOR.make()
    layout = ring.draw(p)
    layout.cell(ring.cell_name(p)).name = "ringed"
    layout.create_cell("empty")
    ring.draw_ring(layout.create_cell("bare"), p)
    return _write(layout, tmp_path, "cells")


def test_input_errors_raise(tmp_path, cells_gds):
    with pytest.raises(ToolError, match="does not exist"):
        check(tmp_path / "missing.gds", "ringed")
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(ToolError, match="is not a GDS file"):
        check(text, "ringed")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(cells_gds.read_bytes()[:200])
    with pytest.raises(ToolError, match="cannot read GDS"):
        check(cut, "ringed")
    with pytest.raises(ToolError, match=r"cell 'nosuch' is not in .*its cells: bare, empty, ringed"):
        check(cells_gds, "nosuch")
    with pytest.raises(ToolError, match="'empty' .* is empty"):
        check(cells_gds, "empty")


def test_cell_without_devices_fails(cells_gds):
    report = check(cells_gds, "bare")
    assert not report.ok and report.groups == []
    (text,) = report.problems
    assert text.startswith("no devices in bare")


def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "alevel.signoff.ringcheck", *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_cli_exit_codes(tmp_path, cells_gds, damaged):
    ok = _cli(cells_gds, "ringed")
    assert ok.returncode == 0 and "PASS" in ok.stdout, ok.stdout + ok.stderr
    path, cell = damaged("gap")  # the default instance, cut by the gap patch on a copy
    bad = _cli(path, cell)
    assert bad.returncode == 1 and "is not closed" in bad.stdout, bad.stdout + bad.stderr
    bare = _cli(cells_gds, "bare")
    assert bare.returncode == 1 and "no devices" in bare.stdout, bare.stdout + bare.stderr
    for args, words in (((tmp_path / "missing.gds", "ringed"), "does not exist"),
                        ((cells_gds, "nosuch"), "its cells: bare, empty, ringed"),
                        ((cells_gds, "empty"), "is empty")):
        err = _cli(*args)
        assert err.returncode == 2 and words in err.stderr and not err.stdout, err.stdout + err.stderr
