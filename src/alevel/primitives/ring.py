"""Guard ring: a closed tap ring around a content box, its one pin, and its Hdl21 twin.

    kind "p": a p+ tap ring in the substrate, around nfets (the ring is their body, VSS)
    kind "n": an n+ tap ring inside one nwell that covers the ring and its content, around pfets

Plan, from the content box outwards (every length from kit.RULES):

    content box | CLEAR | tap (width) with one or more rows of licons along every side, li1 over
    it, mcons and met1 over that (met1 = True) | implant (nsd.5a) | nwell (difftap.10, n only)

The implant ring reaches in to the content box, so that a content implant of the same kind merges
with it instead of leaving a gap under nsd.2. Contacts keep off the ring's corners, so that those
of two sides keep their spacing; along a side they sit at the rules' pitch (licon.1 + licon.2,
ct.1 + ct.2). The pin is the bottom side's top metal, on the pin purpose.

`draw_ring` draws into any cell around any box: a cell that rings its devices (the latch, the MOS-cap
array) measures its content and calls it; the ring check (alevel.signoff.ringcheck) proves the result.

The ring's own cell (`draw`, `schematic`) rings one minimum device of the kind it guards, centred in
the content box, with pins D G S on its rails: netgen cannot compare a cell without devices, and with
one LVS proves that the ring is that device's body (its only tap) and the ring check has a device to find.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from functools import lru_cache

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import RuleError
from ..geom import Pen, r, u
from .base import Generator, in_range, new_top, one_of, um_name

KINDS = ("p", "n")
W_MAX = 200.0  # um, content box side: beyond it a ring is a floorplan matter, not a primitive's
WIDTH_MAX = 5.0  # um, tap width


@h.paramclass
class RingParams:
    kind = h.Param(dtype=str, default="p",
                   desc="'p': p+ tap ring in the substrate (around nfets); 'n': n+ tap ring in an nwell (around pfets)")
    content_w = h.Param(dtype=float, default=2.0,
                        desc="content box width, um; at least one device's footprint, at most 200, 5 nm grid")
    content_h = h.Param(dtype=float, default=2.0,
                        desc="content box height, um; at least one device's footprint, at most 200, 5 nm grid")
    tap_w = h.Param(dtype=float, default=0.29,
                    desc="tap width, um; at least licon.1 + 2 x licon.5c = 0.29 (one licon row), at most 5")
    met1 = h.Param(dtype=bool, default=True, desc="met1 over the li1 ring (mcons along every side)")
    pin = h.Param(dtype=str, default="B", desc="the ring's port name")


def clearance() -> int:
    """dbu from the content box to the tap: any content shape at the box keeps every rule to the
    ring (diff/tap and li1, met1 spacing; the ring's implant enclosure)."""
    return max(r("difftap.3"), r("li.3"), r("m1.2"), r("nsd.5a"), r("poly.4"), r("difftap.11"))


def min_width() -> int:
    """dbu: a tap that holds one licon row with licon.5c on both sides."""
    return r("licon.1") + 2 * r("licon.5c")


@lru_cache(maxsize=None)
def smallest_device(kind: str) -> tuple[int, int]:
    """(width, height) dbu of the smallest device a ring of `kind` guards: the ring cell's own probe."""
    from .mos import draw_mos  # mos draws with geom; imported here to keep the module light

    scratch = geom.new_layout()
    d = draw_mos(scratch.create_cell("probe"), probe_device(kind))
    return d.bbox.width(), d.bbox.height()


def probe_device(kind: str):
    """The minimum device a ring of `kind` guards, without a tap of its own (the ring is its tap);
    one finger needs no D rail: its drain strip is the D pin."""
    from .mos import MosSpec

    return MosSpec("n" if kind == "p" else "p", kit.rule("difftap.2"), kit.rule("poly.1a"), tap=False,
                   d_rail=False)


def check(p: RingParams) -> RingParams:
    one_of(p.kind, KINDS, "kind")
    for name in ("content_w", "content_h", "tap_w"):
        kit.on_grid(getattr(p, name), name)
    dw, dh = smallest_device(p.kind)
    dev = "nfet_01v8" if p.kind == "p" else "pfet_01v8"
    for name, least in (("content_w", dw), ("content_h", dh)):
        v = getattr(p, name)
        if u(v) < least:
            raise RuleError(f"{name} = {v:g} um: the content box is smaller than one device (the smallest "
                            f"{dev}, W {kit.rule('difftap.2'):g} L {kit.rule('poly.1a'):g}, takes "
                            f"{geom.um(dw):g} x {geom.um(dh):g} um)")
        in_range(v, geom.um(least), W_MAX, f"{name} (um)")
    if u(p.tap_w) < min_width():
        raise RuleError(f"tap_w = {p.tap_w:g} um is below licon.1 + 2 x licon.5c = {geom.um(min_width()):g} um "
                        "(a tap that holds one row of licons)")
    in_range(p.tap_w, geom.um(min_width()), WIDTH_MAX, "tap_w (um)")
    if not p.pin or not p.pin.isidentifier():
        raise RuleError(f"pin = {p.pin!r}: a port name is a letter followed by letters, digits or _")
    if p.pin.lower() == "m1":
        # the cell name of a li1-only ring pinned m1 would be that of a met1 ring pinned B (cell_name)
        raise RuleError(f"pin = {p.pin!r}: a port name other than m1 (the cell's name marks a met1 ring with it)")
    return p


def cell_name(p: RingParams) -> str:
    pin = "" if p.pin == "B" else f"_{p.pin}"
    return (f"ring_{p.kind}_{um_name(p.content_w)}x{um_name(p.content_h)}_t{um_name(p.tap_w)}"
            f"{'_m1' if p.met1 else ''}{pin}")


def ports(p: RingParams) -> tuple[str, ...]:
    return ("D", "G", "S", p.pin)


def schematic(p: RingParams) -> h.Module:
    """The ring's cell: one minimum device whose body is the ring's pin."""
    from .mos import hdl21_device

    m = h.Module(name=cell_name(check(p)))
    for port in ports(p):
        setattr(m, port, h.Inout())
    m.x = hdl21_device(probe_device(p.kind))(d=m.D, g=m.G, s=m.S, b=getattr(m, p.pin))
    return m


# --------------------------------------------------------------------------- layout
@dataclass(frozen=True)
class RingLayout:
    """Boxes in dbu, in the cell's coordinates. sides: the top metal of each side (bottom, right, top,
    left); tap_outer / tap_inner: the tap ring's edges; extent: everything drawn (nwell included)."""

    params: RingParams
    tap_outer: kdb.Box
    tap_inner: kdb.Box
    sides: tuple[kdb.Box, ...]
    pin: kdb.Box
    extent: kdb.Box


def _loop(pen: Pen, lay: kit.Layer, outer: kdb.Box, inner: kdb.Box) -> list[kdb.Box]:
    """A closed rectangular loop as four boxes: bottom and top full width, left and right between."""
    return [pen.box(lay, outer.left, outer.bottom, outer.right, inner.bottom),
            pen.box(lay, inner.right, inner.bottom, outer.right, inner.top),
            pen.box(lay, outer.left, inner.top, outer.right, outer.top),
            pen.box(lay, outer.left, inner.bottom, inner.left, inner.top)]


def _contacts(pen: Pen, lay: kit.Layer, size: int, space: int, inset: int, outer: kdb.Box,
              inner: kdb.Box) -> None:
    """Rows of square contacts along each side of the loop outer-inner, at the rules' pitch, kept
    `inset` off the inner corners."""
    band = (inner.left - outer.left)  # loop width (the same on every side)
    across = geom.row(size, space, band)
    along_x = geom.row(size, space, inner.width() - 2 * inset)
    along_y = geom.row(size, space, inner.height() - 2 * inset)
    for a in across:
        for x in along_x:  # bottom, top
            pen.box(lay, inner.left + inset + x, outer.bottom + a, inner.left + inset + x + size, outer.bottom + a + size)
            pen.box(lay, inner.left + inset + x, inner.top + a, inner.left + inset + x + size, inner.top + a + size)
        for y in along_y:  # left, right
            pen.box(lay, outer.left + a, inner.bottom + inset + y, outer.left + a + size, inner.bottom + inset + y + size)
            pen.box(lay, inner.right + a, inner.bottom + inset + y, inner.right + a + size, inner.bottom + inset + y + size)


def draw_ring(cell: kdb.Cell, p: RingParams, content: kdb.Box | None = None) -> RingLayout:
    """Draw the ring of `p` around `content` (dbu; default: the box (0, 0, content_w, content_h)) into `cell`."""
    check(p)
    pen = Pen(cell, "ring")
    content = content if content is not None else kdb.Box(0, 0, u(p.content_w), u(p.content_h))
    inner = content.enlarged(clearance(), clearance())
    width = u(p.tap_w)
    outer = inner.enlarged(width, width)
    enc = r("licon.5c")  # tap beside the licon rows, across the ring
    li_in, li_out = inner.enlarged(enc, enc), outer.enlarged(-enc, -enc)
    m1_in, m1_out = li_in.enlarged(-r("m1.4"), -r("m1.4")), li_out.enlarged(r("m1.4"), r("m1.4"))

    _loop(pen, kit.TAP, outer, inner)
    implant = kit.PSDM if p.kind == "p" else kit.NSDM
    imp = r("nsd.5a")
    _loop(pen, implant, outer.enlarged(imp, imp), content)
    _contacts(pen, kit.LICON, r("licon.1"), r("licon.2"), r("licon.2"), li_out, li_in)
    sides = _loop(pen, kit.LI, li_out, li_in)
    metal = kit.LI
    if p.met1:
        _contacts(pen, kit.MCON, r("ct.1"), r("ct.2"), r("ct.2"), li_out, li_in)
        sides = _loop(pen, kit.MET1, m1_out, m1_in)
        metal = kit.MET1
    extent = outer.enlarged(imp, imp)
    if p.kind == "n":
        nw = r("difftap.10")
        extent = outer.enlarged(nw, nw)
        pen.box(kit.NWELL, extent.left, extent.bottom, extent.right, extent.top)
    pin = sides[0]
    pen.pin(p.pin, pin, metal)
    return RingLayout(p, outer, inner, tuple(sides), pin, extent)


def draw(p: RingParams) -> kdb.Layout:
    """The ring around its probe device (centred in the content box), in a cell named cell_name(p)."""
    from .mos import add_pins, draw_mos

    p = check(p)
    layout, top = new_top(cell_name(p))
    spec = probe_device(p.kind)
    scratch = geom.new_layout()
    box = draw_mos(scratch.create_cell("probe"), spec).bbox
    content = kdb.Box(0, 0, u(p.content_w), u(p.content_h))
    dx = geom.down(content.center().x - box.center().x)
    dy = geom.down(content.center().y - box.center().y)
    add_pins(top, draw_mos(top, spec, kdb.Trans(dx, dy)), {"d": "D", "g": "G", "s": "S"})
    draw_ring(top, p, content)
    Pen(top, "ring").boundary()
    return layout


def sample(rng: random.Random) -> dict:
    """Random raw parameters for the sweep: mostly valid, some off the grid or below a rule."""
    v = dict(kind=rng.choice(KINDS), content_w=round(rng.uniform(0.5, 12.0), 2),
             content_h=round(rng.uniform(0.5, 12.0), 2),
             tap_w=round(rng.choice([0.29, 0.29, 0.34, 0.5, 0.75, 1.0, rng.uniform(0.2, 1.2)]), 3),
             met1=rng.random() < 0.7)
    return v


GENERATOR = Generator(
    name="ring", params=RingParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="guard ring: p+ tap in the substrate or n+ tap in its nwell, around a content box",
    rings=lambda p: True, sample=sample,
)
