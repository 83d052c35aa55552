"""The MOS primitive: spec refusals, Hdl21 twin, layout, and sign-off with the kit's own decks.

Tests that need the kit or a tool fail (never skip) when it is missing.
"""
from __future__ import annotations

import io
import re
from dataclasses import replace
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
import pytest

from alevel import kit
from alevel.errors import AlevelError, RuleError
from alevel.primitives.mos import MosSpec, add_pins, draw_mos, hdl21_module, land_met1
from alevel.signoff import extract_lvs, klayout_drc, magic_drc, netgen_lvs

PART = "primitive mos (device)"  # where CI counts this file's time (conftest)


@pytest.fixture(scope="module")
def kit_files():
    return kit.load_kit()  # KitError (the test fails) when $PDK_ROOT or a kit file is missing


# --------------------------------------------------------------------------- spec
@pytest.mark.parametrize(
    "change, cause",
    [
        ({"w": 0.4201}, "grid"),
        ({"w": 1.003}, "grid"),
        ({"l": 0.152}, "grid"),
        ({"w": 0.415}, "difftap.2"),
        ({"l": 0.145}, "poly.1a"),
        ({"l": 20.005}, "model bins"),  # just past the longest device the kit's models cover
        ({"nf": 0}, "nf"),
        ({"nf": 2.0}, "nf"),
        ({"nf": 3, "d_rail": False}, "d_rail"),
    ],
)
def test_spec_refuses_and_names_the_cause(change, cause):
    with pytest.raises(RuleError, match=re.escape(cause)):
        MosSpec(**({"kind": "n", "w": 1.0, "l": 0.15} | change))


def test_spec_accepts_the_limits():
    assert MosSpec("p", 0.42, 20.0).l == 20.0
    s = MosSpec("p", 0.42, 0.15, 1)
    assert (s.w, s.l, s.nf) == (0.42, 0.15, 1)
    assert MosSpec("n", 0.1 + 0.32, 0.15) == MosSpec("n", 0.42, 0.15)  # grid value is stored


def test_spec_refuses_unknown_kind():
    with pytest.raises(AlevelError, match="kind"):
        MosSpec("nmos", 1.0, 0.15)


# --------------------------------------------------------------------------- Hdl21 twin
@pytest.mark.parametrize(
    "kind, w, nf, total", [("n", 1.0, 2, "2"), ("p", 0.42, 3, "1.26"), ("n", 0.5, 1, "0.5")]
)
def test_hdl21_twin_has_total_width_in_um(kind, w, nf, total):
    spec = MosSpec(kind, w, 0.25, nf)
    out = io.StringIO()
    h.netlist(hdl21_module(spec, "dut"), out, fmt="spice")
    text = out.getvalue()
    assert f"sky130_fd_pr__{kind}fet_01v8" in text
    assert f"w='{total}' l='0.25' nf='{nf}'" in text


# --------------------------------------------------------------------------- layout
VARIANTS = [
    MosSpec(k, w, l, nf)
    for k, w, l, nf in [
        ("n", 0.42, 0.15, 1),
        ("n", 1.0, 0.25, 2),
        ("n", 2.5, 1.0, 4),
        ("p", 0.42, 0.5, 4),
        ("p", 1.0, 0.15, 2),
        ("p", 2.5, 0.25, 1),
    ]
]


def _new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def test_layout_grid_layers_and_terminals():
    kit_layers = {(v.layer, v.datatype) for v in vars(kit).values() if isinstance(v, kit.Layer)}
    step = round(kit.GRID / 0.001)
    for spec in VARIANTS:
        layout = _new_layout()
        cell = layout.create_cell(spec.name)
        dev = draw_mos(cell, spec, kdb.Trans(kdb.Trans.M0, 1005, -2000))
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            assert (info.layer, info.datatype) in kit_layers
            for shape in cell.shapes(li).each():
                b = shape.box
                assert all(v % step == 0 for v in (b.left, b.bottom, b.right, b.top)), (spec, b)
        assert len(dev.terminals["s"]) == 1 + spec.nf // 2 + 1
        assert len(dev.terminals["d"]) == 1 + (spec.nf + 1) // 2
        assert len(dev.terminals["g"]) == len(dev.terminals["b"]) == 1
        assert dev.bbox.contains(cell.bbox().p1) and dev.bbox.contains(cell.bbox().p2)
    coarse = kdb.Layout()
    coarse.dbu = 0.005
    with pytest.raises(AlevelError, match="dbu"):
        draw_mos(coarse.create_cell("x"), VARIANTS[0])


# --------------------------------------------------------------------------- sign-off
def _signoff_gds(tmp_path: Path) -> Path:
    """TOP: every variant in its own cell with met1 landings and an abutted row (all clean);
    planted_li_gap: one device with an li1 shape 0.10 um from its gate rail (li.3 is 0.17)."""
    layout = _new_layout()
    names = []
    for i, spec in enumerate(VARIANTS):
        cell = layout.create_cell(spec.name)
        dev = draw_mos(cell, spec)
        for t in "sdgb":  # alternately the rails and the strips of S and D
            for box in dev.terminals[t][1:] if (t in "sd" and i % 2) else dev.terminals[t][:1]:
                land_met1(cell, box)
        names.append(cell.name)
    row = layout.create_cell("row")
    left = draw_mos(row, VARIANTS[4])
    draw_mos(row, VARIANTS[4], kdb.Trans(left.bbox.width(), 0))
    names.append("row")
    top = layout.create_cell("TOP")
    y = 0
    for n in names:  # one column, 3 um apart: nothing interacts
        c = layout.cell(n)
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(-c.bbox().left, y - c.bbox().bottom)))
        y += c.bbox().height() + 3000
    bad = layout.create_cell("planted_li_gap")
    g = draw_mos(bad, VARIANTS[0]).rail("g")
    bad.shapes(layout.layer(kit.LI.layer, kit.LI.datatype)).insert(
        kdb.Box(g.left, g.top + 100, g.right, g.top + 270)
    )
    gds = tmp_path / "mos.gds"
    layout.write(str(gds))
    return gds


def test_magic_drc_clean_and_sees_a_planted_gap(tmp_path, kit_files):
    gds = _signoff_gds(tmp_path)
    assert magic_drc(gds, "TOP", tmp_path / "top", kit_files).count == 0
    bad = magic_drc(gds, "planted_li_gap", tmp_path / "bad", kit_files)
    assert bad.count > 0 and any("li.3" in rule for rule, _ in bad.errors), bad


def test_klayout_drc_clean(tmp_path, kit_files):
    r = klayout_drc(_signoff_gds(tmp_path), "TOP", tmp_path, kit_files)
    assert r.count == 0, r


PORTS = ("d", "g", "s", "b")  # the device twin's declared order (Hdl21's terminals)
LVS_CASES = [MosSpec("n", 1.0, 0.15, 1), MosSpec("n", 0.42, 0.15, 4), MosSpec("p", 1.0, 0.25, 3)]


def _device_lvs(tmp_path, spec, kit_files):
    """Draw the device with its pins, write its Hdl21 twin, extract and compare: (gds, sch, lay, result)."""
    layout = _new_layout()
    cell = layout.create_cell(spec.name)
    add_pins(cell, draw_mos(cell, spec))
    gds = tmp_path / "dev.gds"
    layout.write(str(gds))
    sch = tmp_path / "sch.spice"
    with open(sch, "w") as f:
        h.netlist(hdl21_module(spec, spec.name), f, fmt="spice")
    lay = extract_lvs(gds, spec.name, tmp_path / "x", kit_files, PORTS)
    return gds, sch, lay, netgen_lvs(lay, sch, spec.name, tmp_path / "x", kit_files, ports=PORTS)


@pytest.mark.parametrize("spec", LVS_CASES, ids=lambda s: s.name)
def test_lvs_matches_hdl21_twin(tmp_path, spec, kit_files):
    _, sch, lay, r = _device_lvs(tmp_path, spec, kit_files)
    assert r.match, r
    # the width convention matters: a twin written with the per-finger width must not pass
    if spec.nf > 1:
        wrong = tmp_path / "wrong.spice"
        wrong.write_text(sch.read_text().replace(f"w='{spec.total_w:g}'", f"w='{spec.w:g}'"))
        assert wrong.read_text() != sch.read_text()
        r = netgen_lvs(lay, wrong, spec.name, tmp_path / "w", kit_files, ports=PORTS)
        assert not r.match and r.property_errors, r


# --------------------------------------------------------------------------- without the D rail
RAILLESS = [
    MosSpec("n", 0.42, 0.15, 1, d_rail=False),
    MosSpec("p", 0.84, 0.25, 2, d_rail=False),
    MosSpec("p", 0.42, 1.0, 1, d_rail=False),
]


def test_without_d_rail_the_gate_row_sits_on_the_strips():
    def u(name: str) -> int:
        return round(kit.rule(name) / 0.001)

    for spec in RAILLESS:
        layout = _new_layout()
        dev = draw_mos(layout.create_cell(spec.name), spec)
        railed = draw_mos(layout.create_cell("railed"), replace(spec, d_rail=True))
        (strip,) = dev.terminals["d"]
        assert dev.rail("d") == strip
        # as close to the diffusion (y 0 .. w) as li.3 and the poly contact's own rules allow
        contact = u("licon.14") if spec.kind == "n" else u("licon.9") + u("nsd.5a")
        w = round(spec.w / 0.001)
        assert dev.rail("g").bottom == max(strip.top + u("li.3"), w + contact)
        assert dev.rail("g").bottom < railed.rail("g").bottom  # shorter gates outside the diffusion


@pytest.mark.parametrize("spec", RAILLESS, ids=lambda s: s.name)
def test_without_d_rail_drc_clean_and_lvs_match(tmp_path, spec, kit_files):
    gds, _, _, r = _device_lvs(tmp_path, spec, kit_files)
    assert magic_drc(gds, spec.name, tmp_path / "m", kit_files).count == 0
    assert klayout_drc(gds, spec.name, tmp_path / "k", kit_files).count == 0
    assert r.match, r
