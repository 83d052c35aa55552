"""Geometry helpers that every layout generator uses: units, rules in database units, grid snapping,
layer lookup and a pen that draws boxes, texts and pins into one cell.

Every alevel layout has dbu = 0.001 um; lengths inside the generators are integers in dbu, so that
sums and differences stay exact and on the 5 nm grid.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from . import kit
from .errors import AlevelError, RuleError

DBU = 0.001  # um per database unit: every layout in alevel uses it
STEP = round(kit.GRID / DBU)  # manufacturing grid step in dbu


def u(um: float) -> int:
    """Micrometres to dbu."""
    return round(um / DBU)


def um(dbu: int) -> float:
    """dbu to micrometres (rounded to the dbu, for messages and reports)."""
    return round(dbu * DBU, 3)


def r(name: str) -> int:
    """The named design rule of `kit.RULES`, in dbu."""
    return u(kit.rule(name))


def up(v: int) -> int:
    """Snap up to the manufacturing grid."""
    return -(-v // STEP) * STEP


def down(v: int) -> int:
    """Snap down to the manufacturing grid."""
    return v // STEP * STEP


def layer(layout: kdb.Layout, lay: kit.Layer) -> int:
    return layout.layer(lay.layer, lay.datatype)


def check_dbu(layout: kdb.Layout) -> None:
    if abs(layout.dbu - DBU) > 1e-12:
        raise AlevelError(f"layout.dbu is {layout.dbu}: alevel draws with dbu = {DBU} um")


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def region(cell: kdb.Cell, lay: kit.Layer) -> kdb.Region:
    """The merged shapes of one layer of a cell, its subcells included."""
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layer(layout, lay))).merged()


class Pen:
    """Draws boxes (dbu) into one cell. `who` names the generator in its error messages."""

    def __init__(self, cell: kdb.Cell, who: str):
        check_dbu(cell.layout())
        self.cell = cell
        self.layout = cell.layout()
        self.who = who

    def shapes(self, lay: kit.Layer) -> kdb.Shapes:
        return self.cell.shapes(layer(self.layout, lay))

    def box(self, lay: kit.Layer, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(x0, y0, x1, y1)
        if b.empty() or b.width() == 0 or b.height() == 0:
            raise AlevelError(f"{self.who} layout: empty {lay.name} box {b}")
        self.shapes(lay).insert(b)
        return b

    def li(self, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        """An li1 box from any two opposite corners."""
        return self.box(kit.LI, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def text(self, lay: kit.Layer, name: str, at: kdb.Point) -> None:
        self.shapes(lay).insert(kdb.Text(name, kdb.Trans(at.x, at.y)))

    def pin(self, name: str, box: kdb.Box, metal: kit.Layer = kit.MET1) -> None:
        """A port: pin shape and text on the pin purpose (the kit notes: labels are not ports)."""
        pin = kit.PIN_OF[metal]
        self.box(pin, box.left, box.bottom, box.right, box.top)
        self.text(pin, name, box.center())

    def mcon(self, li: kdb.Box, x: int) -> kdb.Box:
        """An mcon with its left edge at x, centred across the horizontal li1 box `li`."""
        ct = r("ct.1")
        y = down(li.center().y - ct // 2)
        c = kdb.Box(x, y, x + ct, y + ct)
        if not li.contains(c.p1) or not li.contains(c.p2):
            raise RuleError(f"{self.who} layout: mcon {c} does not fit on li1 {li} (mcon must sit on li1)")
        return self.box(kit.MCON, c.left, c.bottom, c.right, c.top)

    def via1(self, on: kdb.Box, vx: int, from_li: bool) -> kdb.Box:
        """A via1 with its left edge at vx, centred across the horizontal box `on` (li1, with an mcon
        under the via; or met1), on a met1 pad that holds the via (via.4a, via.5a along x), the mcon
        (m1.4) and m1.6's area; returns the via box (a met2 shape over it lands there)."""
        via, ct = r("via.1a"), r("ct.1")
        cy = on.center().y
        vy = down(cy - via // 2)
        lo, hi = vy - r("via.4a"), vy + via + r("via.4a")
        if from_li:
            mx, my = vx - (ct - via) // 2, down(cy - ct // 2)
            self.box(kit.MCON, mx, my, mx + ct, my + ct)
            lo, hi = min(lo, my - r("m1.4")), max(hi, my + ct + r("m1.4"))
        self.box(kit.MET1, vx - r("via.5a"), down(lo), vx + via + r("via.5a"), up(hi))
        return self.box(kit.VIA1, vx, vy, vx + via, vy + via)

    def boundary(self) -> kdb.Box:
        """The prBoundary over everything drawn so far."""
        b = self.cell.bbox()
        return self.box(kit.BOUNDARY, b.left, b.bottom, b.right, b.top)


def bridge(pen: Pen, lay: kit.Layer, gap: int) -> None:
    """Fill every horizontal gap narrower than `gap` between two boxes of `lay`, over the height
    they share: devices set apart for a passage keep one implant and one well."""
    boxes = [s.box for s in pen.shapes(lay).each() if s.is_box()]
    for a in boxes:
        for b in boxes:
            lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
            if 0 < b.left - a.right < gap and hi > lo:
                pen.box(lay, a.right, lo, b.left, hi)


@dataclass(frozen=True)
class SdColumn:
    """The S/D licon column across a diffusion of width w (dbu), centred, licon.5c all round (so
    licon.5a / 5c hold either way): ncon licons from c_lo, `column` long; the li1 strip over it
    reaches li.5 past its ends, strip_lo..strip_hi, symmetric about w / 2 even when the column
    cannot be (w - column an odd number of grid steps)."""

    ncon: int
    c_lo: int
    column: int
    strip_lo: int
    strip_hi: int

    def ys(self) -> list[int]:
        """The licons' lower edges."""
        return [self.c_lo + k * (r("licon.1") + r("licon.2")) for k in range(self.ncon)]


def sd_column(w: int) -> SdColumn:
    lc, lcs = r("licon.1"), r("licon.2")
    ncon = (w - 2 * r("licon.5c") + lcs) // (lc + lcs)
    column = ncon * lc + (ncon - 1) * lcs
    c_lo = down((w - column) // 2)
    strip_lo = c_lo - r("li.5")
    return SdColumn(ncon, c_lo, column, strip_lo, w - strip_lo)


def row(size: int, space: int, span: int, count: int | None = None) -> list[int]:
    """Lower edges of `count` squares of `size` at `space` (default: as many as fit in `span`),
    centred in the span on the grid; none when not one fits."""
    n = (span + space) // (size + space) if count is None else count
    if n <= 0 or span < size:
        return []
    used = n * size + (n - 1) * space
    x0 = down((span - used) // 2)
    return [x0 + k * (size + space) for k in range(n)]
