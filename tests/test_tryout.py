"""Placing primitives in a block: the placement helpers (alevel.primitives.place) and the test block
`tryout`, made of all five primitives as cell instances, signed off whole (DRC on both decks, ring
check, LVS with sizes level by level, R+C extraction). Its planted fault (a placed instance wired to
the wrong nets) runs with the others in test_faults.py.

Tests that need the kit or a tool fail (never skip) when it is missing.
"""
from __future__ import annotations

import re

import hdl21 as h
import klayout.db as kdb
import pytest

from alevel import cellflow, geom, kit as kitmod, library, tryout
from alevel.errors import AlevelError
from alevel.geom import Pen
from alevel.primitives import place

PART = "block tryout"  # where CI counts this file's time (conftest)


@pytest.fixture(scope="module")
def signed(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("tryout")
    return cellflow.run_cell("tryout", {}, out, kit=kit)


def test_the_block_places_all_five_primitives():
    assert {prim for _, prim, _ in tryout.members()} == set(library.PRIMITIVES)
    layout = tryout.draw(tryout.TryoutParams())
    top = layout.cell(tryout.CELL)
    children = {layout.cell(i.cell_index).name for i in top.each_inst()}
    want = {library.generator(p).cell_name(library.generator(p).make(**v)) for _, p, v in tryout.members()}
    assert children == want and len(list(top.each_inst())) == 5
    # the cells are the primitives' own drawings, not copies of their shapes into the block
    for _, prim, values in tryout.members():
        gen = library.generator(prim)
        params = gen.make(**values)
        own_layout = gen.draw(params)  # held: its cells live as long as it does
        own = own_layout.cell(gen.cell_name(params))
        mine = layout.cell(gen.cell_name(params))
        assert mine.bbox() == own.bbox()
        for lay in (kitmod.DIFF, kitmod.POLY, kitmod.LI, kitmod.MET1):
            assert (geom.region(mine, lay) ^ geom.region(own, lay)).is_empty(), (prim, lay.name)


def test_schematic_instances_are_the_primitives_modules():
    m = tryout.schematic(tryout.TryoutParams())
    names = {inst.of.name for inst in m.instances.values()}
    assert names == {library.generator(p).cell_name(library.generator(p).make(**v)) for _, p, v in tryout.members()}
    assert [p.name for p in m.ports.values()] == list(tryout.PORTS)


def test_the_block_signs_off(signed):
    assert signed.clean, signed.problems
    assert signed.drc["magic"]["count"] == 0 and signed.drc["klayout"]["count"] == 0
    assert signed.ringcheck["ok"]
    assert signed.lvs["match"] and signed.lvs["port_order_ok"]
    assert "rcx_netlist" in signed.files


def test_lvs_compares_each_primitive_then_the_block(signed):
    """netgen matches each placed primitive's cell with its module, then the block with its 5 instances."""
    report = open(signed.lvs["report"]).read()
    for _, prim, values in tryout.members():
        gen = library.generator(prim)
        cell = gen.cell_name(gen.make(**values))
        assert re.search(rf"Circuit 1: {cell}\s+\|Circuit 2: {cell}", report), cell
    block = report[report.index(f"Subcircuit summary:\nCircuit 1: {tryout.CELL} "):]
    assert re.search(r"Number of devices: 5\s+\|Number of devices: 5", block)
    assert "Netlists match uniquely" in block and "Final result: Circuits match uniquely." in report
    assert "Property errors" not in report


# --------------------------------------------------------------------------- the placement helpers
def _ring(values=None):
    gen = library.generator("ring")
    return gen, gen.make(**(values or {}))


def test_place_reads_pins_back_from_the_cell_and_moves_them():
    layout = geom.new_layout()
    top = layout.create_cell("top")
    gen, p = _ring()
    a = place.place(top, gen, p, kdb.Trans(0, 0), "a")
    b = place.place(top, gen, p, kdb.Trans(10_000, 2_000), "b")
    assert a.cell == b.cell == gen.cell_name(p)
    assert len([c for c in layout.each_cell() if c.name == a.cell]) == 1  # one cell, placed twice
    assert set(a.pins) == set(gen.ports(p))
    for n in a.pins:
        assert b.pins[n].box == a.pins[n].box.moved(10_000, 2_000) and b.pins[n].metal == a.pins[n].metal
    assert a.pins["B"].metal == kitmod.MET1 and a.pins["D"].metal == kitmod.LI
    with pytest.raises(AlevelError, match="has no pin X"):
        a.pin("X")


def test_pins_of_refuses_a_cell_without_pins_or_a_text_without_its_shape():
    layout = geom.new_layout()
    c = layout.create_cell("bare")
    Pen(c, "t").box(kitmod.LI, 0, 0, 500, 500)
    with pytest.raises(AlevelError, match="no pins"):
        place.pins_of(c)
    c.shapes(geom.layer(layout, kitmod.LI_PIN)).insert(kdb.Text("A", kdb.Trans(100, 100)))
    with pytest.raises(AlevelError, match="pin text A .* has no pin shape"):
        place.pins_of(c)


def test_twin_is_one_module_per_cell():
    gen, p = _ring()
    modules: dict = {}
    assert place.twin(modules, gen, p) is place.twin(modules, gen, gen.make())
    other = place.twin(modules, gen, gen.make(kind="n"))
    assert other is not modules[gen.cell_name(p)] and len(modules) == 2
    assert isinstance(other, h.Module)


def test_router_keeps_drops_a_column_apart_and_refuses_a_net_without_pins():
    layout = geom.new_layout()
    top = layout.create_cell("top")
    pen = Pen(top, "t")
    rail = place.Pin("X", kitmod.LI, pen.box(kitmod.LI, 0, 0, 5_000, 170))
    r = place.Router(pen, 1_000)
    xs = [r._column(rail) for _ in range(4)]
    assert all(abs(a - b) >= place.COLUMN for i, a in enumerate(xs) for b in xs[i + 1:])
    with pytest.raises(AlevelError, match="no free column"):
        for _ in range(20):
            r._column(rail)
    with pytest.raises(AlevelError, match="net N has no pin"):
        place.Router(pen, 1_000).route({"N": []})
