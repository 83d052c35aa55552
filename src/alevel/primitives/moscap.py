"""MOS-cap array: rows x cols unit MOS capacitors (nfet_01v8 or pfet_01v8), its two plates and its
Hdl21 twin.

    G  plate one: every active unit's gate
    B  plate two: every unit's source, drain and body (and every terminal of a dummy)

Each unit is one draw_mos device (nf 1, no D rail) whose drain strip comes down to its S rail, so
both strips hang from one rail, and whose S rail is joined to its body tap rail: S = D = B.

Plan (y grows upwards). Rows alternate, row 0 mirrored (gate rail down, tap up), row 1 not, and so
on: rows 2k and 2k+1 share one body tap, rows 2k+1 and 2k+2 face each other at their gate rails.

    G    row 2's gate rail (mirrored row)
    ---  gate_gap(): poly.2 between the two poly heads; their npc merged across
    G    row 1's gate rail: li1 over the poly contacts, joined across the row's active units,
         a met1 strip on it running to the G spine
    ==   row 1: units side by side, one diffusion each, both S/D strips down to the S rail
    B    S rail | shared tap (ptap; ntap for p) | S rail: one li1 band on B, a met1 strip on the tap
         rail running to the B spine
    ==   row 0 (mirrored)
    G    row 0's gate rail

    B spine (met1) on the left, G spine (met1) on the right: two combs whose teeth interleave; mcons
    only on each plate's own rails. Units abut along x at draw_mos's bbox (difftap.3 between
    diffusions); the taps of a row are joined into one strip. One nwell covers a pfet array.

Dummies (dummies=True): one ring of units around the active ones (a dummy row under and over the
array, a dummy unit at each end of every row), the same size, with the gate tied by li1 to its
outer strip: every terminal on B. They give the edge units the surroundings of the inner ones. The
schematic carries them too (g = d = s = b = B): netgen keeps them and merges them among themselves
(see `schematic`).

Guard ring (ring=True): `ring.draw_ring` around the array, of the kind that taps the body (an n+ ring
in the nwell around pfets, a p+ ring around nfets), its pin is B and its met1 joins the B spine: the
ring is part of plate B, a closed body tap that collects what the array edge injects.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import AlevelError, RuleError
from ..geom import Pen, r
from ..kit import Kit
from . import ring as ring_mod
from .base import Characterization, Generator, device_size, new_top, one_of, um_name, whole
from .mos import MosLayout, MosSpec, draw_mos, hdl21_device, land_met1

KINDS = ("p", "n")
# um per unit: latch-up rules LU.2 / LU.3 keep every diffusion within 15 um of a tap contact (Magic
# grows 14.915 um from them), and a unit's far diffusion edge lies w + 0.555 um from its row's tap
# licons: Magic passes w = 14.365 and fails 14.5 (measured). 14 keeps a margin; a larger plate is more units.
W_MAX = 14.0
N_MAX = 16  # units per side


@h.paramclass
class MoscapParams:
    """Defaults: the shifter's hold capacitor MPC (a pfet, W 4 L 4: 16 um^2 of gate, gate on VC, the
    rest on VDDH) as an array: 2 x 2 pfet units of W 2 L 2 with dummies and ring. The same gate area
    gives the same C per um^2 of gate; the overlaps (cgdo) follow the total gate width, 8 um here
    against MPC's 4, which the C-V line shows. Four units are the smallest array with an inner
    structure (two rows facing at their gate rails, every active unit with a dummy beside it)."""

    kind = h.Param(dtype=str, default="p",
                   desc="'p': pfet_01v8 units in one nwell (the shifter's MPC); 'n': nfet_01v8 units in the substrate")
    w = h.Param(dtype=float, default=2.0,
                desc="width of ONE unit, um; at least difftap.2 = 0.42, at most 14 (latch-up LU.2/LU.3: the "
                     "diffusion's far edge within 15 um of its row's tap), 5 nm grid")
    l = h.Param(dtype=float, default=2.0,
                desc="gate length of ONE unit, um; at least poly.1a = 0.15, at most 20 (the end of the kit's "
                     "model bins), 5 nm grid")
    rows = h.Param(dtype=int, default=2,
                   desc="rows of active units, a whole number 1..16: the sign-off (extraction, LVS) and every "
                        "bench grow with the unit count, so beyond 16 x 16 = 256 a larger capacitor is better "
                        "made of larger units")
    cols = h.Param(dtype=int, default=2, desc="active units per row, a whole number 1..16 (as rows)")
    dummies = h.Param(dtype=bool, default=True,
                      desc="a ring of dummy units (same size, every terminal on B) around the active ones, so that "
                           "every active unit has a unit beside it on all sides")
    ring = h.Param(dtype=bool, default=True,
                   desc="a guard ring that taps the body (n+ in the nwell for 'p', p+ for 'n') on plate B, "
                        "around an array of at most 200 um a side (ring.W_MAX). On by default: the rows tap "
                        "every unit already, and the ring adds a closed tap at the array's edge that collects "
                        "what the neighbours inject and keeps the well (or substrate) under the array one node; "
                        "off gives the smaller array")


# --------------------------------------------------------------------------- the unit
def unit_spec(p: MoscapParams) -> MosSpec:
    return MosSpec(p.kind, p.w, p.l, 1, tap=True, d_rail=False)


@dataclass(frozen=True)
class Unit:
    """One unit drawn at the origin in its normal orientation (tap below, gate rail above), dbu."""

    dev: MosLayout
    tap: kdb.Box  # the tap diffusion
    npc: kdb.Box
    nwell: kdb.Box | None

    @property
    def g(self) -> kdb.Box:
        return self.dev.rail("g")

    @property
    def s(self) -> kdb.Box:
        return self.dev.rail("s")

    @property
    def b(self) -> kdb.Box:
        return self.dev.rail("b")


@lru_cache(maxsize=None)
def _unit(spec: MosSpec) -> Unit:
    scratch = geom.new_layout()
    cell = scratch.create_cell("unit")
    dev = draw_mos(cell, spec)
    bbox = {lay: geom.region(cell, lay).bbox() for lay in (kit.TAP, kit.NPC, kit.NWELL)}
    return Unit(dev, bbox[kit.TAP], bbox[kit.NPC], None if spec.kind == "n" else bbox[kit.NWELL])


def gate_gap() -> int:
    """dbu between the gate rails of two rows that face each other: the poly heads around the
    contacts keep poly.2 (their npc is merged across, so npc spacing does not bind); li1 and the met1
    landings keep their spacing with room to spare."""
    return max(r("poly.2") + 2 * r("licon.8"), r("li.3"), r("m1.2"))


def spine_w() -> int:
    """dbu: a spine as wide as a met1 landing on a rail."""
    return r("ct.1") + 2 * r("m1.4")


# --------------------------------------------------------------------------- placement
@dataclass(frozen=True)
class Placement:
    """Where each unit sits: columns at x (unit origin), rows at y with their orientation."""

    unit: Unit
    xs: tuple[int, ...]
    ys: tuple[int, ...]
    mirrored: tuple[bool, ...]
    active_rows: range  # row indices of active units
    active_cols: range

    def trans(self, i: int, j: int) -> kdb.Trans:
        return kdb.Trans(kdb.Trans.M0 if self.mirrored[i] else kdb.Trans.R0, self.xs[j], self.ys[i])

    def box(self, i: int, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        """A box given in row i's unit coordinates for y and in absolute x."""
        t = kdb.Trans(kdb.Trans.M0 if self.mirrored[i] else kdb.Trans.R0, 0, self.ys[i])
        return kdb.Box(x0, y0, x1, y1).transformed(t)

    @property
    def extent(self) -> kdb.Box:
        """The units' abutment boxes together (dbu)."""
        bb = self.unit.dev.bbox
        first = bb.transformed(self.trans(0, 0))
        last = bb.transformed(self.trans(len(self.ys) - 1, len(self.xs) - 1))
        return first + last


def place(p: MoscapParams) -> Placement:
    unit = _unit(unit_spec(p))
    d = 1 if p.dummies else 0
    n_rows, n_cols = p.rows + 2 * d, p.cols + 2 * d
    bb = unit.dev.bbox
    pitch = bb.width()
    xs = tuple(j * pitch - bb.left for j in range(n_cols))
    # row 0 is mirrored (gate rail down, tap up), row 1 normal and so on: rows 2k and 2k+1 share the
    # tap; rows 2k+1 and 2k+2 face each other with their gate rails, gate_gap() apart
    ys = [bb.top]
    for i in range(1, n_rows):
        if i % 2:  # shares the tap of row i-1
            ys.append(ys[-1] - (unit.tap.bottom + unit.tap.top))
        else:
            ys.append(ys[-1] + 2 * unit.g.top + gate_gap())
    mirrored = tuple(i % 2 == 0 for i in range(n_rows))
    return Placement(unit, xs, tuple(ys), mirrored, range(d, d + p.rows), range(d, d + p.cols))


# --------------------------------------------------------------------------- check
def content(pl: Placement) -> kdb.Box:
    """The box (dbu) that holds the array and its two spines: what a ring is drawn around, with
    _ring_keep() to spare."""
    side = r("m1.2") + spine_w()
    return pl.extent.enlarged(side, 0)


def footprint(p: MoscapParams) -> tuple[float, float]:
    """(width, height) in um of the box a guard ring is drawn around."""
    box = content(place(p)).enlarged(_ring_keep(), _ring_keep())
    return geom.um(box.width()), geom.um(box.height())


def check(p: MoscapParams) -> MoscapParams:
    one_of(p.kind, KINDS, "kind")
    what_w, what_l = "w (unit width)", "l (unit gate length)"
    # the values as given in the messages (on_grid returns the grid value, with its float noise)
    device_size(p.w, p.l, W_MAX, what_w, what_l)
    whole(p.rows, 1, N_MAX, "rows")
    whole(p.cols, 1, N_MAX, "cols")
    for name in ("dummies", "ring"):
        if not isinstance(getattr(p, name), bool):
            raise RuleError(f"{name} = {getattr(p, name)!r}: True or False")
    if p.ring:
        fw, fh = footprint(p)
        if max(fw, fh) > ring_mod.W_MAX + 1e-9:
            raise RuleError(f"ring = True: the array takes {fw:g} x {fh:g} um, beyond the guard ring's content "
                            f"box limit of {ring_mod.W_MAX:g} um a side (ring.W_MAX); use fewer or smaller units, "
                            "or ring = False")
    return p


def cell_name(p: MoscapParams) -> str:
    return (f"moscap_{p.kind}_w{um_name(p.w)}_l{um_name(p.l)}_{p.rows}x{p.cols}"
            f"{'_d' if p.dummies else ''}{'_r' if p.ring else ''}")


def ports(p: MoscapParams) -> tuple[str, ...]:
    return ("G", "B")


def schematic(p: MoscapParams) -> h.Module:
    """Each active unit one device (g = G, d = s = b = B); each dummy the same device with every
    terminal on B. netgen merges parallel devices of one size on both sides alike (the actives into
    one, the dummies into another), and it keeps a device whose terminals are all on one net, so the
    dummies are compared (by count and size) like any device."""
    check(p)
    m = h.Module(name=cell_name(p))
    m.G, m.B = h.Inout(), h.Inout()
    pl = place(p)
    dev = hdl21_device(unit_spec(p))
    for i in range(len(pl.ys)):
        for j in range(len(pl.xs)):
            active = i in pl.active_rows and j in pl.active_cols
            inst = dev(d=m.B, g=m.G if active else m.B, s=m.B, b=m.B)
            setattr(m, f"{'xu' if active else 'xd'}{i}_{j}", inst)
    return m


# --------------------------------------------------------------------------- layout
def draw(p: MoscapParams) -> kdb.Layout:
    p = check(p)
    layout, top = new_top(cell_name(p))
    pen = Pen(top, "moscap")
    pl = place(p)
    unit = pl.unit
    spec = unit_spec(p)
    n_rows, n_cols = len(pl.ys), len(pl.xs)
    g, s, b = unit.g, unit.s, unit.b
    strips = (unit.dev.terminals["s"][1], unit.dev.terminals["d"][0])  # left, right

    for i in range(n_rows):
        for j in range(n_cols):
            draw_mos(top, spec, pl.trans(i, j))
            x = pl.xs[j]
            # the drain strip comes down to the S rail: both strips hang from one rail
            right = strips[1]
            pen.box(kit.LI, *_xy(pl.box(i, x + right.left, s.top, x + right.right, right.bottom)))
            if not (i in pl.active_rows and j in pl.active_cols):
                # dummy: gate rail tied by li1 to its outer strip (left half: left strip)
                st = strips[0] if 2 * j + 1 <= n_cols else strips[1]
                pen.box(kit.LI, *_xy(pl.box(i, x + st.left, st.top, x + st.right, g.bottom)))
        x0, x1 = pl.xs[0], pl.xs[-1]
        # S rail, tap rail and the track between them: one li1 band on B over the whole row
        pen.box(kit.LI, *_xy(pl.box(i, x0 + s.left, b.bottom, x1 + s.right, s.top)))
        # the taps of a row joined into one strip
        pen.box(kit.TAP, *_xy(pl.box(i, x0 + unit.tap.left, unit.tap.bottom, x1 + unit.tap.right, unit.tap.top)))

    # npc merged across two gate rails that face each other (the heads are gate_gap() apart)
    for i in range(1, n_rows - 1, 2):
        for x in pl.xs:
            lo = pl.box(i, x + unit.npc.left, unit.npc.bottom, x + unit.npc.right, unit.npc.top)
            hi = pl.box(i + 1, x + unit.npc.left, unit.npc.bottom, x + unit.npc.right, unit.npc.top)
            pen.box(kit.NPC, lo.left, lo.bottom, lo.right, hi.top)

    if p.kind == "p":  # one nwell over the array: the gaps at the facing gate rails are under nwell.2a
        nw = kdb.Box()
        for i in (0, n_rows - 1):
            for j in (0, n_cols - 1):
                nw += unit.nwell.transformed(pl.trans(i, j))
        pen.box(kit.NWELL, *_xy(nw))

    extent = pl.extent
    side = r("m1.2")
    sw = spine_w()
    g_spine = kdb.Box(extent.right + side, extent.bottom, extent.right + side + sw, extent.top)
    b_spine = kdb.Box(extent.left - side - sw, extent.bottom, extent.left - side, extent.top)

    # G: each active row's gate rails joined on li1, landed on met1, and the met1 run to the G spine
    for i in pl.active_rows:
        cols = list(pl.active_cols)
        rail = pl.box(i, pl.xs[cols[0]] + g.left, g.bottom, pl.xs[cols[-1]] + g.right, g.top)
        pen.box(kit.LI, *_xy(rail))
        m1 = land_met1(top, rail)
        pen.box(kit.MET1, m1.left, m1.bottom, g_spine.right, m1.top)
    # B: each tap rail (one per pair of rows) landed on met1, and the met1 run to the B spine
    taps = sorted({(bx.bottom, bx.top): bx for bx in
                   (pl.box(i, pl.xs[0] + b.left, b.bottom, pl.xs[-1] + b.right, b.top) for i in range(n_rows))}.items())
    for _, rail in taps:
        m1 = land_met1(top, rail)
        pen.box(kit.MET1, b_spine.left, m1.bottom, m1.right, m1.top)
    pen.box(kit.MET1, *_xy(g_spine))
    pen.box(kit.MET1, *_xy(b_spine))
    pen.pin("G", g_spine)

    if p.ring:
        box = content(pl)
        if box != top.bbox():
            raise AlevelError(f"moscap layout: drawn {top.bbox()} outside the planned box {box}")
        box = box.enlarged(_ring_keep(), _ring_keep())
        rp = ring_mod.RingParams(kind="n" if p.kind == "p" else "p", content_w=geom.um(box.width()),
                                 content_h=geom.um(box.height()), tap_w=geom.um(ring_mod.min_width()),
                                 met1=True, pin="B")
        rl = ring_mod.draw_ring(top, rp, box)
        left = rl.sides[3]
        pen.box(kit.MET1, left.left, b_spine.bottom, b_spine.right, b_spine.top)  # the ring joins plate B
        # the ring's implant is the row taps' kind: close the gaps between them (nsd.2), so that a tap
        # row at the array's edge merges with the ring instead of leaving a sliver
        imp = pen.shapes(kit.NSDM if p.kind == "p" else kit.PSDM)
        half = r("nsd.2") // 2
        closed = kdb.Region(imp).merged().sized(half).sized(-half)
        imp.clear()
        imp.insert(closed)
    else:
        pen.pin("B", b_spine)
    pen.boundary()
    return layout


def _ring_keep() -> int:
    """dbu between the array's outermost shape and the box the ring is drawn around: the ring's implant
    reaches in to that box, and a poly contact keeps licon.9 from psdm (the npc around it gives npc.5)."""
    return geom.up(max(0, r("licon.9") - r("npc.5")))


def _xy(b: kdb.Box) -> tuple[int, int, int, int]:
    return b.left, b.bottom, b.right, b.top


# --------------------------------------------------------------------------- sweep
def _grid(v: float) -> float:
    return round(round(v / kit.GRID) * kit.GRID, 3)


# one parameter just past a limit: (name, value); the sweep's refusal path
_BAD = (("w", 0.415), ("w", 0.4201), ("l", 0.145), ("l", 0.1501), ("l", 20.005), ("rows", 0), ("cols", 17),
        ("w", round(W_MAX + kit.GRID, 3)))


def sample(rng: random.Random) -> dict:
    """Random raw parameters for the sweep: mostly valid (units of 0.42..4 um, arrays up to 4 x 4), one
    in five with one parameter just past a limit (off the grid, below a rule, out of its range)."""
    v = dict(kind=rng.choice(KINDS), w=_grid(rng.choice([0.42, 1.0, 2.0, rng.uniform(0.42, 4.0)])),
             l=_grid(rng.choice([0.15, 0.5, 2.0, rng.uniform(0.15, 4.0)])), rows=rng.randint(1, 4),
             cols=rng.randint(1, 4), dummies=rng.random() < 0.6, ring=rng.random() < 0.6)
    if rng.random() < 0.2:
        name, value = rng.choice(_BAD)
        v[name] = value
    return v


def characterize(params: MoscapParams, views: dict[str, Path], run_dir: Path, kit: Kit) -> Characterization:
    """The datasheet line: C-V of the schematic and the R+C extraction (moscap_cv.py, beside this file)."""
    # imported here: the bench imports this generator, so the generator reaches its bench only when a
    # characterization is asked for (no import circle at load time)
    from alevel.primitives.moscap_cv import characterize as cv_line

    return cv_line(params, views, run_dir, kit)


GENERATOR = Generator(
    name="moscap", params=MoscapParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="array of unit MOS capacitors: gates on G; sources, drains and body on B; optional dummies and ring",
    rings=lambda p: bool(p.ring), sample=sample, characterize=characterize,
)
