"""Placing primitives in a block: each as a cell instance with its pins, and its Hdl21 twin as an instance.

    inst = place(top_cell, library.generator("pair"), params, kdb.Trans(x, y))   # layout
    m.xp = twin(modules, gen, params)(DA=..., DB=...)                          # schematic

`place` draws the primitive with its own generator into a cell of the block's layout named as the
generator names it (the same cell name as its Hdl21 module, so that netgen compares block and
primitive level by level), places it, and reads its pins back from the GDS pin purpose: what a block
routes to is what the primitive's sign-off proved, never a second guess of its plan. One parameter
set gives one cell however often it is placed.

`Router` joins pins into nets the plain way a test block needs: a met2 drop from each pin (over a
via, and an mcon and met1 pad when the pin is li1) straight up to a met1 bus per net above every
placed cell; the block's pin is on the bus. Drops keep apart by a column pitch that holds both the
met2 spacing and the met1 pads', so that pads on neighbouring rails of one cell never meet.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import AlevelError
from ..geom import Pen, r
from .base import Generator

METALS = (kit.LI, kit.MET1, kit.MET2)


@dataclass(frozen=True)
class Pin:
    name: str
    metal: kit.Layer
    box: kdb.Box  # in the parent's coordinates


@dataclass(frozen=True)
class Placed:
    name: str  # the instance's name in the block (its schematic instance's too)
    cell: str
    pins: dict[str, Pin]
    bbox: kdb.Box  # in the parent's coordinates

    def pin(self, name: str) -> Pin:
        try:
            return self.pins[name]
        except KeyError:
            raise AlevelError(f"{self.name} ({self.cell}) has no pin {name}; its pins: {', '.join(self.pins)}") from None


def pins_of(cell: kdb.Cell) -> dict[str, Pin]:
    """The cell's pins as its GDS holds them: a text on a metal's pin purpose and the pin shape under it."""
    layout = cell.layout()
    out: dict[str, Pin] = {}
    for metal in METALS:
        li = geom.layer(layout, kit.PIN_OF[metal])
        texts = [s for s in cell.shapes(li).each() if s.is_text()]
        boxes = [s.box for s in cell.shapes(li).each() if s.is_box()]
        for t in texts:
            at = kdb.Point(t.text_trans.disp.x, t.text_trans.disp.y)
            under = [b for b in boxes if b.contains(at)]
            if not under:
                raise AlevelError(f"cell {cell.name}: pin text {t.text_string} on {metal.name} has no pin shape under it")
            if t.text_string in out:
                raise AlevelError(f"cell {cell.name}: pin {t.text_string} is drawn twice")
            out[t.text_string] = Pin(t.text_string, metal, under[0])
    if not out:
        raise AlevelError(f"cell {cell.name} has no pins on the pin purpose")
    return out


def cell_for(layout: kdb.Layout, gen: Generator, params: Any) -> kdb.Cell:
    """The primitive's cell in `layout`, drawn by its own generator the first time it is asked for."""
    geom.check_dbu(layout)
    params = gen.check(params)
    name = gen.cell_name(params)
    target = layout.cell(name)
    if target is None:
        own = gen.draw(params)  # the primitive's own layout, as its sign-off drew it
        target = layout.create_cell(name)
        target.copy_tree(own.cell(name))
    return target


def place(parent: kdb.Cell, gen: Generator, params: Any, at: kdb.Trans, name: str) -> Placed:
    """Place the primitive's cell (drawn once per cell name) in `parent` at `at`."""
    target = cell_for(parent.layout(), gen, params)
    parent.insert(kdb.CellInstArray(target.cell_index(), at))
    pins = {n: Pin(n, p.metal, p.box.transformed(at)) for n, p in pins_of(target).items()}
    return Placed(name, target.name, pins, target.bbox().transformed(at))


def twin(modules: dict[str, h.Module], gen: Generator, params: Any) -> h.Module:
    """The primitive's Hdl21 module, one object per cell name (Hdl21 netlists each module once)."""
    params = gen.check(params)
    name = gen.cell_name(params)
    if name not in modules:
        modules[name] = gen.schematic(params)
    return modules[name]


# --------------------------------------------------------------------------- routing
VIA = r("via.1a")
PAD_X = VIA + 2 * r("via.5a")  # the met1 pad under a via (Pen.via1): via.5a along x
DROP = VIA + 2 * r("m2.4")  # met2 drop width
COLUMN = max(DROP + r("m2.2"), PAD_X + r("m1.2"))  # drop to drop: met2 and the pads' met1 spacing
BUS = max(VIA + 2 * r("via.4a"), r("m1.1"))  # met1 bus width
BUS_PITCH = BUS + r("m1.2")


@dataclass
class Router:
    """Nets of (instance, pin) joined by met2 drops to met1 buses above `top` (dbu)."""

    pen: Pen
    top: int
    columns: list[int] = field(default_factory=list)  # the drops' left edges so far

    def _column(self, pin: Pin) -> int:
        """A drop's left edge over the pin, clear of every drop so far by COLUMN."""
        b = pin.box
        lo, hi = b.left, b.right - DROP
        if pin.metal == kit.LI:  # the mcon (wider than the via) stays on the li1 pin
            lo = b.left + (r("ct.1") - VIA) // 2 - r("m2.4")
            hi = b.right - (r("ct.1") + VIA) // 2 - r("m2.4")
        if hi < lo:  # a narrow pin: the drop centred on it
            c = geom.down(b.center().x - DROP // 2)
            lo = hi = c
        start = geom.down((lo + hi) // 2)
        for step in range(0, 200):
            for x in (start + step * geom.STEP * 4, start - step * geom.STEP * 4):
                if lo <= x <= hi and all(abs(x - c) >= COLUMN for c in self.columns):
                    self.columns.append(x)
                    return x
        raise AlevelError(f"no free column for a drop on pin {pin.name} {pin.box}")

    def _land(self, pin: Pin, x: int) -> kdb.Box:
        """Via (and mcon + pad for li1) at the drop's foot; returns the via box."""
        pen = self.pen
        vx = x + r("m2.4")
        if pin.metal == kit.MET2:
            vy = geom.down(pin.box.center().y - VIA // 2)
            return kdb.Box(vx, vy, vx + VIA, vy + VIA)  # the drop joins the met2 pin itself
        return pen.via1(pin.box, vx, from_li=pin.metal == kit.LI)

    def route(self, nets: dict[str, list[Pin]]) -> dict[str, kdb.Box]:
        """Every net's pins to its bus; returns each net's bus (met1), the block's pin shapes."""
        pen = self.pen
        buses = {}
        y0 = self.top + r("m1.2") + r("m2.2")
        drops: dict[str, list[tuple[int, kdb.Box]]] = {}
        for net, pins in nets.items():
            if not pins:
                raise AlevelError(f"net {net} has no pin")
            drops[net] = []
            for p in pins:
                x = self._column(p)
                drops[net].append((x, self._land(p, x)))
        for k, (net, ds) in enumerate(drops.items()):
            by = y0 + k * BUS_PITCH
            left = min(x for x, _ in ds) + r("m2.4") - r("via.5a")
            right = max(x for x, _ in ds) + r("m2.4") + VIA + r("via.5a")
            bus = pen.box(kit.MET1, left, by, right, by + BUS)
            vy = by + (BUS - VIA) // 2
            for x, via in ds:
                vx = x + r("m2.4")
                pen.box(kit.VIA1, vx, vy, vx + VIA, vy + VIA)
                pen.box(kit.MET2, x, via.bottom - r("m2.5"), x + DROP, vy + VIA + r("m2.5"))
            buses[net] = bus
        return buses
