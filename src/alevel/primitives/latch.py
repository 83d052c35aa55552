"""Cross-coupled pfet latch: sides A and B share their source S, each gate is the other side's drain.

    side A: d = DA, g = DB, s = S, b = S        side B: d = DB, g = DA, s = S, b = S

One unit finger (w x l) for both sides; a strength ratio is a finger count (nfa, nfb), never a
second length. The schematic twin is one device per side (total width w x nf, nf fingers).

Layout plan (gates vertical along y, fingers side by side along x; shown for nfa = nfb = 3;
DA/DB: drain strips, S: source strips, gA/gB: gates; [==]: a poly bar with its contacts):

    DA   ==================================================  li1 rail, pin DA
         |          [==========]         |          [=====]  B's bars, contacts in the DA rail
         DA  gA  S   gB  DB  gB  S   gA  DA  gA  S   gB  DB  one diffusion, one npc over each contact row
    S    --------o---------------o---------------o---------  met1 rail on the S strips (mcons)
          [=====]        |          [==========]         |   A's bars, contacts in the DB rail
    DB   ==================================================  li1 rail, pin DB

    around it all: an n+ guard ring in one nwell (ring.draw_ring, kind n, met1, pin S): the body
    tap; the S rail ends on the ring's met1 at both ends.

Fingers come in pairs that share a drain strip, S strips between pairs; pairs alternate A B A B
(B first when A's single finger comes before them).
A side with an odd count has one single finger at one end (A's at the left, B's at the right), so
with equal sides the layout is point-symmetric: a rotation by 180 deg maps A onto B, DA onto DB,
and the two drain nodes see the same parasitics. The cross-coupling is nothing but the two rails.
Each pair's poly bar takes licon.8a's 0.08 um enclosure along y and licon.8 along x, with its
contacts centred between its two gates, so it never widens towards the neighbouring gates (poly.2);
a single finger's bar widens outwards only. The other side's gates stop at their poly.8 end cap.
S strips end li.3 short of both rails.

LVS proves the cross-coupling: a layout that leaves B's gate contacts out of the DA rail (a planted
fault of the tests) leaves B's gates floating and fails it.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import AlevelError, RuleError
from ..geom import Pen, r, sd_column, u
from . import ring
from .base import Characterization, Generator, device_size, grid_uniform, own_layout, um_name, whole

NF_MAX = 16  # fingers per side
W_MAX = 20.0  # um per finger: wider is a layout of several rows, not this primitive
PORTS = ("DA", "DB", "S")


@h.paramclass
class LatchParams:
    w = h.Param(dtype=float, default=1.0,
                desc="width of the unit finger, um; at least difftap.2 = 0.42, at most 20, 5 nm grid")
    l = h.Param(dtype=float, default=0.15,
                desc="gate length of the unit finger, um; at least poly.1a = 0.15, at most 20 (the kit's "
                     "model bins), 5 nm grid")
    nfa = h.Param(dtype=int, default=2, desc="fingers of side A (drain DA, gate DB), a whole number 1..16")
    nfb = h.Param(dtype=int, default=2, desc="fingers of side B (drain DB, gate DA), a whole number 1..16")


# --------------------------------------------------------------------------- lengths (dbu)
LC, LCS = r("licon.1"), r("licon.2")
EXT = max(r("poly.7"), r("licon.11") + LC + r("licon.5a"))  # diffusion past the outer gates
SD = max(r("poly.2"), 2 * r("licon.11") + LC)  # diffusion between gates: a licon column clear of both
BAR_MIN = LC + 2 * r("licon.8")  # a bar's width along x: one contact with licon.8 each side
# gate contacts off the diffusion: licon.14, and Magic keeps a poly contact off the psdm of p-diff
# (licon.9 + psdm.5a, the kit notes)
G_OFF = max(r("licon.14"), r("licon.9") + r("nsd.5a"))


def diff_length(nf: int, l_dbu: int) -> int:
    return 2 * EXT + nf * l_dbu + (nf - 1) * SD


def check(p: LatchParams) -> LatchParams:
    device_size(p.w, p.l, W_MAX, "w (unit finger width)")
    whole(p.nfa, 1, NF_MAX, "nfa (fingers of side A)")
    whole(p.nfb, 1, NF_MAX, "nfb (fingers of side B)")
    # the ring around it takes content up to ring.W_MAX: beyond that it is a floorplan, not a primitive
    span = diff_length(p.nfa + p.nfb, u(p.l)) + 2 * r("nsd.5a")
    if span > u(ring.W_MAX):
        raise RuleError(f"nfa + nfb = {p.nfa + p.nfb} fingers of l = {p.l:g} um make a diffusion "
                        f"{geom.um(span):g} um long (with its implant), beyond the guard ring's "
                        f"{ring.W_MAX:g} um content limit: use fewer fingers or a shorter l")
    return p


def cell_name(p: LatchParams) -> str:
    return f"latch_w{um_name(p.w)}_l{um_name(p.l)}_a{p.nfa}_b{p.nfb}"


def ports(_p: LatchParams) -> tuple[str, ...]:
    return PORTS


def side_specs(p: LatchParams):
    """MosSpec of side A and of side B (w per finger; the twin takes the total width)."""
    from .mos import MosSpec

    return (MosSpec("p", p.w, p.l, p.nfa, tap=False), MosSpec("p", p.w, p.l, p.nfb, tap=False))


def schematic(p: LatchParams) -> h.Module:
    from .mos import hdl21_device

    m = h.Module(name=cell_name(check(p)))
    m.DA, m.DB, m.S = h.Inout(), h.Inout(), h.Inout()
    spec_a, spec_b = side_specs(p)
    m.xa = hdl21_device(spec_a)(d=m.DA, g=m.DB, s=m.S, b=m.S)
    m.xb = hdl21_device(spec_b)(d=m.DB, g=m.DA, s=m.S, b=m.S)
    return m


# --------------------------------------------------------------------------- layout
def plan(nfa: int, nfb: int) -> tuple[list[str], list[str]]:
    """(side of each gate, role of each S/D strip: 'S', 'A' (drain DA) or 'B' (drain DB)), left to right.

    Pairs alternate, starting with the side that did not just come (so that an odd A's single
    finger is followed by a B pair); when one side runs out of pairs the other's follow."""
    gates: list[str] = []
    strips: list[str] = []
    if nfa % 2:
        gates.append("A")
        strips += ["A", "S"]
    pairs = {"A": nfa // 2, "B": nfb // 2}
    turn = "B" if nfa % 2 else "A"
    while pairs["A"] or pairs["B"]:
        side = turn if pairs[turn] else ("A" if turn == "B" else "B")
        pairs[side] -= 1
        if not strips:
            strips.append("S")
        gates += [side, side]
        strips += [side, "S"]
        turn = "A" if side == "B" else "B"
    if nfb % 2:
        if not strips:
            strips.append("S")
        gates.append("B")
        strips.append("B")
    return gates, strips


@dataclass(frozen=True)
class LatchLayout:
    """Boxes in dbu. rails: li1 rail of DA (top) and DB (bottom); s_rail: the met1 S rail;
    content: the devices' extent (what the ring goes around); ring: the ring drawn around it."""

    params: LatchParams
    rails: dict[str, kdb.Box]
    s_rail: kdb.Box
    content: kdb.Box
    ring: ring.RingLayout
    gates: tuple[str, ...]
    strips: tuple[str, ...]


def _row(lo: int, hi: int, mirrored: bool) -> list[int]:
    """Left edges of licons centred in [lo, hi] with licon.8 at both ends; `mirrored` takes the
    grid's rounding from the right, so that the B side is A's image under the 180 deg rotation."""
    enc = r("licon.8")
    xs = geom.row(LC, LCS, hi - lo - 2 * enc)
    if mirrored:
        return [hi - enc - x - LC for x in xs]
    return [lo + enc + x for x in xs]


def draw_latch(cell: kdb.Cell, p: LatchParams) -> LatchLayout:
    """The latch with its ring, drawn into the empty `cell`; the diffusion's lower left corner at (0, 0)."""
    p = check(p)
    if not cell.bbox().empty():
        # the ring goes around the cell's extent: anything already there would be ringed too
        raise AlevelError(f"latch layout: cell {cell.name} is not empty; draw the latch into a cell of its own")
    pen = Pen(cell, "latch")
    w, l = u(p.w), u(p.l)
    gates, strips = plan(p.nfa, p.nfb)
    n = len(gates)
    pitch = l + SD
    width = diff_length(n, l)
    gate_x = [EXT + i * pitch for i in range(n)]
    strip_x = [EXT - r("licon.11") - LC + j * pitch for j in range(n + 1)]

    # S/D licon column across the diffusion, licon.5c all round; the li1 strips are symmetric in y
    # even when the column cannot be (w - column an odd number of grid steps)
    col = sd_column(w)
    ncon, c_lo, column, strip_lo, strip_hi = col.ncon, col.c_lo, col.column, col.strip_lo, col.strip_hi
    g_off = max(G_OFF, r("li.3") - strip_lo)  # S strips end li.3 short of the rails
    bot = (-g_off - LC, -g_off)  # DB row: A's gate contacts
    top = (w + g_off, w + g_off + LC)  # DA row: B's gate contacts

    pen.box(kit.DIFF, 0, 0, width, w)
    imp = r("nsd.5a")
    pen.box(kit.PSDM, -imp, -imp, width + imp, w + imp)

    # gates, bars and their contacts
    ya = r("licon.8a")
    licons: dict[str, list[int]] = {"A": [], "B": []}
    units: list[tuple[str, int, int]] = []  # (side, first gate, last gate)
    i = 0
    while i < n:
        j = i + 1 if i + 1 < n and gates[i + 1] == gates[i] and strips[i + 1] != "S" else i
        units.append((gates[i], i, j))
        i = j + 1
    for side, i, j in units:
        lo, hi = gate_x[i], gate_x[j] + l
        if hi - lo < BAR_MIN:  # a single finger with l below one contact's bar: widen outwards
            lo, hi = (hi - BAR_MIN, hi) if side == "A" else (lo, lo + BAR_MIN)
        row_y = bot if side == "A" else top
        pen.box(kit.POLY, lo, row_y[0] - ya, hi, row_y[1] + ya)
        for k in range(i, j + 1):
            gx = gate_x[k]
            if side == "A":
                pen.box(kit.POLY, gx, row_y[0] - ya, gx + l, w + r("poly.8"))
            else:
                pen.box(kit.POLY, gx, -r("poly.8"), gx + l, row_y[1] + ya)
        xs = _row(lo, hi, mirrored=side == "B")
        licons[side] += xs
        for x in xs:
            pen.box(kit.LICON, x, row_y[0], x + LC, row_y[1])
    npc = r("npc.5")
    for side, row_y in (("A", bot), ("B", top)):
        xs = licons[side]
        pen.box(kit.NPC, min(xs) - npc, row_y[0] - npc, max(xs) + LC + npc, row_y[1] + npc)

    # S/D strips: A's drains rise to the DA rail, B's fall to the DB rail, S strips stay between
    mid = n / 2
    ct = r("ct.1")
    m_lo = geom.down((w - ct) // 2)
    s_strips = []
    for j, (x, role) in enumerate(zip(strip_x, strips)):
        mirrored = role == "B" or (role == "S" and j > mid)
        y0 = w - c_lo - column if mirrored else c_lo
        for k in range(ncon):
            y = y0 + k * (LC + LCS)
            pen.box(kit.LICON, x, y, x + LC, y + LC)
        y_lo, y_hi = {"A": (strip_lo, top[1]), "B": (bot[0], strip_hi), "S": (strip_lo, strip_hi)}[role]
        pen.box(kit.LI, x, y_lo, x + LC, y_hi)
        if role == "S":
            y = w - m_lo - ct if mirrored else m_lo
            s_strips.append(pen.box(kit.MCON, x, y, x + ct, y + ct))

    # the rails span the row, and hold every gate contact with li.5 along x
    left = min(strip_x[0], *(x - r("li.5") for x in licons["A"] + licons["B"]))
    right = width - left
    rails = {"DA": pen.box(kit.LI, left, top[0], right, top[1]),
             "DB": pen.box(kit.LI, left, bot[0], right, bot[1])}

    content = cell.bbox()
    rp = ring.RingParams(kind="n", content_w=geom.um(content.width()), content_h=geom.um(content.height()),
                         tap_w=geom.um(ring.min_width()), met1=True, pin="S")
    rl = ring.draw_ring(cell, rp, content)
    # the met1 S rail through the middle of the diffusion, joined to the ring's left and right sides
    m14 = r("m1.4")
    s_rail = pen.box(kit.MET1, rl.sides[3].left, min(b.bottom for b in s_strips) - m14,
                     rl.sides[1].right, max(b.top for b in s_strips) + m14)
    for name, box in rails.items():
        pen.pin(name, box, kit.LI)
    return LatchLayout(p, rails, s_rail, content, rl, tuple(gates), tuple(strips))


def draw(p: LatchParams) -> kdb.Layout:
    p = check(p)
    return own_layout(cell_name(p), "latch", lambda top: draw_latch(top, p))


def sample(rng: random.Random) -> dict:
    """Random raw parameters for the sweep: mostly valid, some just off the grid or below a rule."""
    v = dict(w=rng.choice([0.42, 0.425, 0.5, 0.84, 1.0, 2.0, grid_uniform(rng, 0.42, 5.0)]),
             l=rng.choice([0.15, 0.15, 0.155, 0.18, 0.25, 0.5, 1.0, grid_uniform(rng, 0.15, 4.0)]),
             nfa=rng.randint(1, 6), nfb=rng.randint(1, 6))
    if rng.random() < 0.5:
        v["nfb"] = v["nfa"]  # equal sides: the case the latch is matched for
    bad = rng.random()
    if bad < 0.08:
        v["w"] = round(v["w"] + 0.002, 3)  # off the grid
    elif bad < 0.14:
        v["w"] = 0.415  # below difftap.2
    elif bad < 0.18:
        v["l"] = 0.145  # below poly.1a
    elif bad < 0.2:
        v["nfa"] = 0
    return v


def characterize(p: LatchParams, views: dict[str, Path], run_dir: Path, kit_: kit.Kit) -> Characterization:
    # imported here: the bench (latch_caps) imports this generator, so the generator reaches its
    # bench only when a characterization is asked for (no import circle at load time)
    from alevel.primitives import latch_caps

    return latch_caps.characterize(p, views, run_dir, kit_)


GENERATOR = Generator(
    name="latch", params=LatchParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="cross-coupled pfet latch: two interdigitated sides on one source rail, in an n+ guard ring",
    rings=lambda p: True, sample=sample, characterize=characterize,
)
