"""Matched pair: two devices A and B of one kind, the same unit finger and finger count, drawn to match.

    differential pair (mirror = False): A: d = DA, g = GA, s = S, b = B     B: d = DB, g = GB, s = S, b = B
    mirror (mirror = True): the gates joined on one pin G; A: d = DA, g = G ...  B: d = DB, g = G ...
    dummies: one finger at each row end (and one between the middle units of the one-row common centroid),
             tied off: drain, gate and source on S, body on B, so they carry no current (Vgs = 0)

The schematic twin is one device per side (total width w x nf, nf fingers) and one device for all
the dummies (netgen merges parallel devices of equal terminals on both sides, the kit notes).

Fingers come in units of two that share a drain strip (S X DX X S), so that every finger of A and of B
has its gate vertical and each device has as many fingers with its drain on the left as on the
right: a source/drain asymmetry of the process (an angled implant's shadow) then shifts both devices
alike. Units are placed by `pattern`:

    interdigitated  one row, units A B A B ...                      nf even
    centroid        one row, units A B B A / A B A B B A B A ...    nf a multiple of 4: a palindrome of
                    (a dummy between the two middle units)           units has each device's centroid
                                                                     at the row's centre
    crossquad       two rows, units A B ... over B A ...            nf a multiple of 4

Row plan (y grows upwards; shown for the one-row patterns; [==]: a poly bar with its contacts):

    GA  ========================================  li1 rail on A's bar, full width, pin GA
    DA  ----------------------------------------  li1 rail; A's drain strips rise to it, pin DA
        [d]                               [d]     each dummy's poly contact, tied to the S strips beside it
        S  d  S  a DA a  S  b DB b  S ... S d S   one diffusion; S strips carry mcons to the met1 S rail
    S   ========================================  met1 rail through the middle of the row, pin S
        [d]                               [d]     (the dummies' contacts again: top and bottom alike)
    DB  ----------------------------------------  li1 rail; B's drain strips fall to it, pin DB
    GB  ========================================  li1 rail on B's bar, pin GB

    around it all: a guard ring (ring.draw_ring: p+ in the substrate around nfets, n+ in an nwell
    around pfets; met1), the body tap, pin B.

B's half of the routing is A's mirrored across the row's axis: the rails, bars, strips and dummy
contacts of the top half are those of the bottom half reflected, and both bars and all four rails
span the same width, so that both gates and both drains see the same wiring whatever the pattern.
With the gates joined (mirror), met1 straps at both row ends tie GA's rail to GB's.

The cross-quad stacks two such rows (the second with its units in the other order, B A ...) and joins
them in met2: A's drain and gate rails at the left end, B's at the right end, each strap at the same
distance from the rows, so that a half turn maps A's rails and straps onto B's (not the drain strips:
A's rise in the left half of one row and the right half of the other); S straps at both ends.

Its own checks (alevel.signoff.centroid on the GDS, and the pair's node capacitances from its R+C
extraction) are in pair_checks.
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
from .base import Characterization, Generator, device_size, grid_uniform, one_of, own_layout, um_name, whole

PATTERNS = ("interdigitated", "centroid", "crossquad")
KINDS = ("n", "p")
NF_MAX = 16  # fingers per device
W_MAX = 20.0  # um per finger: wider is a layout of more fingers, not this primitive


@h.paramclass
class PairParams:
    kind = h.Param(dtype=str, default="n", desc="'n': two nfet_01v8; 'p': two pfet_01v8")
    w = h.Param(dtype=float, default=1.0,
                desc="width of the unit finger, um; at least difftap.2 = 0.42, at most 20, 5 nm grid")
    l = h.Param(dtype=float, default=0.5,
                desc="gate length of the unit finger, um; at least poly.1a = 0.15, at most 20 (the kit's "
                     "model bins), 5 nm grid")
    nf = h.Param(dtype=int, default=4,
                 desc="fingers of each device, an even whole number 2..16 (a multiple of 4 for the "
                      "centroid and crossquad patterns)")
    pattern = h.Param(dtype=str, default="centroid",
                      desc="'interdigitated' (one row, A B A B), 'centroid' (one row, A B B A) or "
                           "'crossquad' (two rows, A B over B A)")
    mirror = h.Param(dtype=bool, default=False,
                     desc="join the gates on one pin G (a current mirror's pair); otherwise GA and GB")


# --------------------------------------------------------------------------- lengths (dbu)
LC, LCS = r("licon.1"), r("licon.2")
EXT = max(r("poly.7"), r("licon.11") + LC + r("licon.5a"))  # diffusion past the outer gates
SD = max(r("poly.2"), 2 * r("licon.11") + LC)  # diffusion between gates: a licon column clear of both
RAIL = max(r("li.1"), r("ct.1"))  # li1 drain rails: an mcon fits
# gate contacts off the diffusion: licon.14, and Magic keeps a poly contact off the psdm of p-diff
# (licon.9 + psdm.5a, the kit notes)
G_OFF = max(r("licon.14"), r("licon.9") + r("nsd.5a"))
YA = r("licon.8a")  # poly past a licon along y
XA = r("licon.8")  # poly past a licon along x
VIA = r("via.1a")
STRAP = VIA + 2 * r("m2.4")  # met2 strap width


def units(pattern: str, nf: int) -> list[list[str]]:
    """The rows, each a list of tokens: 'A' / 'B' a unit of two fingers sharing a drain, 'D' a dummy."""
    k = nf // 2  # units per device
    if pattern == "interdigitated":
        return [["D", *(("A", "B") * k), "D"]]
    if pattern == "centroid":
        half = [("A", "B")[i % 2] for i in range(k)]  # A B A B ... k units: each device k / 2 of them
        return [["D", *half, "D", *reversed(half), "D"]]
    row = [("A", "B")[i % 2] for i in range(k)]  # crossquad: k units per row, k / 2 of each
    return [["D", *row, "D"], ["D", *(("B" if t == "A" else "A") for t in row), "D"]]


def expand(tokens: list[str]) -> tuple[list[str], list[str]]:
    """(device of each gate: 'A' 'B' 'D', role of each strip: 'S' 'A' (drain DA) 'B' (drain DB)), left to right."""
    gates, strips = [], ["S"]
    for t in tokens:
        if t == "D":
            gates.append("D")
            strips.append("S")
        else:
            gates += [t, t]
            strips += [t, "S"]
    return gates, strips


def diff_length(n_gates: int, l_dbu: int) -> int:
    return 2 * EXT + n_gates * l_dbu + (n_gates - 1) * SD


def check(p: PairParams) -> PairParams:
    one_of(p.kind, KINDS, "kind")
    one_of(p.pattern, PATTERNS, "pattern")
    device_size(p.w, p.l, W_MAX, "w (unit finger width)")
    whole(p.nf, 2, NF_MAX, "nf (fingers of each device)")
    if p.nf % 2:
        raise RuleError(f"nf (fingers of each device) = {p.nf} is out of its range: an even number from 2 to "
                        f"{NF_MAX} (fingers come in pairs around a shared drain, so each device has as many drains "
                        "left as right)")
    if p.pattern != "interdigitated" and p.nf % 4:
        raise RuleError(f"nf (fingers of each device) = {p.nf} with pattern {p.pattern!r} is out of its range: a "
                        f"multiple of 4 from 4 to {NF_MAX} (each device's units split evenly between the two halves "
                        "of a common centroid)")
    # what the ring goes around: the rows with their dummies and implant, and the straps beside them
    # (mirror, crossquad), measured by laying them out in a scratch layout with the drawing code itself
    scratch = geom.new_layout()
    box = _draw_content(scratch.create_cell("content"), p)[2]
    for what, v in (("wide", box.width()), ("high", box.height())):
        if v > u(ring.W_MAX):
            raise RuleError(f"nf = {p.nf} fingers of l = {p.l:g} um, w = {p.w:g} um in the {p.pattern} pattern"
                            f"{' with the gates joined' if p.mirror else ''} make the content {geom.um(v):g} um "
                            f"{what} (dummies, implant and straps), beyond the guard ring's {ring.W_MAX:g} um "
                            "content limit: use fewer fingers, a shorter l or two rows (crossquad)")
    return p


def cell_name(p: PairParams) -> str:
    return f"pair_{p.kind}_w{um_name(p.w)}_l{um_name(p.l)}_nf{p.nf}_{p.pattern}{'_m' if p.mirror else ''}"


def ports(p: PairParams) -> tuple[str, ...]:
    return ("DA", "DB", "G", "S", "B") if p.mirror else ("DA", "DB", "GA", "GB", "S", "B")


def dummy_count(p: PairParams) -> int:
    return sum(t == "D" for row in units(p.pattern, p.nf) for t in row)


def side_spec(p: PairParams, nf: int | None = None):
    from .mos import MosSpec

    return MosSpec(p.kind, p.w, p.l, nf or p.nf, tap=False)


def schematic(p: PairParams) -> h.Module:
    from .mos import hdl21_device

    m = h.Module(name=cell_name(check(p)))
    for port in ports(p):
        setattr(m, port, h.Inout())
    ga, gb = (m.G, m.G) if p.mirror else (m.GA, m.GB)
    m.xa = hdl21_device(side_spec(p))(d=m.DA, g=ga, s=m.S, b=m.B)
    m.xb = hdl21_device(side_spec(p))(d=m.DB, g=gb, s=m.S, b=m.B)
    # the dummies: tied off on S, one device of all their fingers (the layout's merge in parallel)
    m.xdummy = hdl21_device(side_spec(p, dummy_count(p)))(d=m.S, g=m.S, s=m.S, b=m.B)
    return m


# --------------------------------------------------------------------------- layout
@dataclass(frozen=True)
class PairRow:
    """One drawn row, boxes in dbu: rails by name (GA, DA, DB, GB: li1; S: met1); gates and strips
    as planned (left to right); y0: the row's diffusion bottom."""

    gates: tuple[str, ...]
    strips: tuple[str, ...]
    rails: dict[str, kdb.Box]
    y0: int


@dataclass(frozen=True)
class PairLayout:
    params: PairParams
    rows: tuple[PairRow, ...]
    pins: dict[str, kdb.Box]
    content: kdb.Box
    ring: ring.RingLayout


def _licon_row(lo: int, hi: int) -> list[int]:
    """Left edges of licons centred in [lo, hi] with licon.8 of poly at both ends."""
    return [lo + XA + x for x in geom.row(LC, LCS, hi - lo - 2 * XA)]


def row_height(w: int) -> tuple[int, dict[str, int]]:
    """The y plan of one row above its diffusion (0..w): each level's lower edge, and the row's top
    extent (the npc over the gate contacts). The bottom half is the top half mirrored about w/2."""
    col = sd_column(w)
    strip_lo, strip_hi = col.strip_lo, col.strip_hi
    dummy = max(w + G_OFF, strip_hi + r("li.3"))  # the dummies' poly contacts
    da = dummy + LC + r("li.3")  # the drain rail
    ga = da + RAIL + r("li.3")  # the gate contacts and their li1 rail
    top = ga + LC + r("npc.5")
    return top, {"licons": col.ys(), "strip_lo": strip_lo, "strip_hi": strip_hi, "dummy": dummy,
                 "da": da, "ga": ga}


def _draw_row(pen: Pen, p: PairParams, tokens: list[str], y0: int) -> PairRow:
    w, l = u(p.w), u(p.l)
    gates, strips = expand(tokens)
    n = len(gates)
    pitch = l + SD
    width = diff_length(n, l)
    gate_x = [EXT + i * pitch for i in range(n)]
    strip_x = [EXT - r("licon.11") - LC + j * pitch for j in range(n + 1)]
    _, y = row_height(w)

    def mirrored(lo: int, hi: int) -> tuple[int, int]:
        return w - hi, w - lo

    def box(lay, x0, lo, x1, hi, bottom=False):
        if bottom:
            lo, hi = mirrored(lo, hi)
        return pen.box(lay, x0, y0 + lo, x1, y0 + hi)

    pen.box(kit.DIFF, 0, y0, width, y0 + w)
    imp = r("nsd.5a")
    pen.box(kit.PSDM if p.kind == "p" else kit.NSDM, -imp, y0 - imp, width + imp, y0 + w + imp)

    # S/D licon columns
    for x in strip_x:
        for yy in y["licons"]:
            pen.box(kit.LICON, x, y0 + yy, x + LC, y0 + yy + LC)

    # the two bars span the active gates, the same width for A and B
    active = [i for i, g in enumerate(gates) if g != "D"]
    bar_lo, bar_hi = gate_x[active[0]], gate_x[active[-1]] + l
    bar_licons = _licon_row(bar_lo, bar_hi)
    npc = r("npc.5")
    rails: dict[str, kdb.Box] = {}
    for side, bottom in (("A", False), ("B", True)):
        g = y["ga"]
        box(kit.POLY, bar_lo, g - YA, bar_hi, g + LC + YA, bottom)
        for x in bar_licons:
            box(kit.LICON, x, g, x + LC, g + LC, bottom)
        box(kit.NPC, bar_licons[0] - npc, g - npc, bar_licons[-1] + LC + npc, g + LC + npc, bottom)
        left, right = strip_x[0], strip_x[-1] + LC
        rails["G" + side] = box(kit.LI, left, g, right, g + LC, bottom)
        rails["D" + side] = box(kit.LI, left, y["da"], right, y["da"] + RAIL, bottom)

    # gates: A's rise to the top bar, B's fall to the bottom bar, dummies end at their contacts
    end = r("poly.8")
    pad = max(l, LC + 2 * XA)
    for gx, g in zip(gate_x, gates):
        if g == "A":
            pen.box(kit.POLY, gx, y0 - end, gx + l, y0 + y["ga"])
        elif g == "B":
            pen.box(kit.POLY, gx, y0 + w - y["ga"], gx + l, y0 + w + end)
        else:
            d = y["dummy"]
            pen.box(kit.POLY, gx, y0 + w - d, gx + l, y0 + d)
            px = gx + geom.down((l - pad) // 2)
            cx = gx + geom.down((l - LC) // 2)
            for bottom in (False, True):
                box(kit.POLY, px, d - YA, px + pad, d + LC + YA, bottom)
                box(kit.LICON, cx, d, cx + LC, d + LC, bottom)
                box(kit.NPC, cx - npc, d - npc, cx + LC + npc, d + LC + npc, bottom)

    # strips: drains of A up to the DA rail, of B down to the DB rail; S strips stay on the diffusion
    # unless a dummy is beside them: then they reach its contacts (top and bottom) and join them
    ct = r("ct.1")
    m_lo = geom.down((w - ct) // 2)
    s_mcons = []
    for j, (x, role) in enumerate(zip(strip_x, strips)):
        if role == "A":
            box(kit.LI, x, y["strip_lo"], x + LC, y["da"] + RAIL)
        elif role == "B":
            box(kit.LI, x, y["strip_lo"], x + LC, y["da"] + RAIL, bottom=True)
        else:
            beside = [i for i in (j - 1, j) if 0 <= i < n and gates[i] == "D"]
            reach = y["dummy"] + LC if beside else y["strip_hi"]
            pen.box(kit.LI, x, y0 + w - reach, x + LC, y0 + reach)
            s_mcons.append(pen.box(kit.MCON, x, y0 + m_lo, x + ct, y0 + m_lo + ct))
    # each dummy's contacts joined to the S strips on both sides of it, top and bottom
    for i, g in enumerate(gates):
        if g == "D":
            d = y["dummy"]
            for bottom in (False, True):
                box(kit.LI, strip_x[i], d, strip_x[i + 1] + LC, d + LC, bottom)

    m14, m15 = r("m1.4"), r("m1.5")
    rails["S"] = pen.box(kit.MET1, min(b.left for b in s_mcons) - m15, y0 + m_lo - m14,
                         max(b.right for b in s_mcons) + m15, y0 + m_lo + ct + m14)
    return PairRow(tuple(gates), tuple(strips), rails, y0)


def draw_pair(cell: kdb.Cell, p: PairParams) -> PairLayout:
    """The pair with its ring, drawn into the empty `cell`; the first row's diffusion at (0, 0)."""
    p = check(p)
    if not cell.bbox().empty():
        raise AlevelError(f"pair layout: cell {cell.name} is not empty; draw the pair into a cell of its own")
    rows, pins, content = _draw_content(cell, p)
    pen = Pen(cell, "pair")
    rk = "p" if p.kind == "n" else "n"
    rp = ring.RingParams(kind=rk, content_w=geom.um(content.width()), content_h=geom.um(content.height()),
                         tap_w=geom.um(ring.min_width()), met1=True, pin="B")
    rl = ring.draw_ring(cell, rp, content)
    for name, b in pins.items():
        pen.pin(name, b, _metal_of(cell, b, name))
    return PairLayout(p, tuple(rows), pins, content, rl)


def _draw_content(cell: kdb.Cell, p: PairParams) -> tuple[list[PairRow], dict[str, kdb.Box], kdb.Box]:
    """The rows and their straps (everything but the ring) into `cell`; (rows, pin boxes, extent)."""
    pen = Pen(cell, "pair")
    w = u(p.w)
    top, y = row_height(w)
    tokens = units(p.pattern, p.nf)
    # rows from the top down: the second row's top extent (its GA npc) npc.2 below the first's bottom
    pitch = 2 * top - w + max(r("npc.2"), r("poly.2"), r("li.3"))
    rows = [_draw_row(pen, p, t, -k * pitch) for k, t in enumerate(tokens)]
    pins: dict[str, kdb.Box] = {}

    if len(rows) == 1:
        row = rows[0]
        for name in ("DA", "DB", "S") + (() if p.mirror else ("GA", "GB")):
            pins[name] = row.rails[name]
        if p.mirror:
            pins["G"] = _join_gates_one_row(pen, row)
    else:
        pins.update(_join_rows(pen, rows, p.mirror))
    return rows, pins, cell.bbox()


def _metal_of(cell: kdb.Cell, b: kdb.Box, name: str) -> kit.Layer:
    """The layer a pin box was drawn on (the rails are li1, the S rail met1, straps met2)."""
    layout = cell.layout()
    for lay in (kit.MET2, kit.MET1, kit.LI):
        shapes = cell.shapes(geom.layer(layout, lay))
        if any(s.is_box() and s.box == b for s in shapes.each()):
            return lay
    raise AlevelError(f"pair layout: pin {name} {b} is on no metal it drew")


def _join_gates_one_row(pen: Pen, row: PairRow) -> kdb.Box:
    """Mirror: met1 straps at both row ends from GB's rail to GA's, clear of the met1 S rail."""
    ga, gb, s = row.rails["GA"], row.rails["GB"], row.rails["S"]
    m14, ct = r("m1.4"), r("ct.1")
    strap_w = ct + 2 * m14
    straps = []
    for left in (True, False):
        x0 = s.left - r("m1.2") - strap_w if left else s.right + r("m1.2")
        for rail in (ga, gb):  # li1 rail out to the strap, an mcon under it
            if left:
                pen.box(kit.LI, x0, rail.bottom, rail.left, rail.top)
            else:
                pen.box(kit.LI, rail.right, rail.bottom, x0 + strap_w, rail.top)
            cy = geom.down(rail.center().y - ct // 2)
            pen.box(kit.MCON, x0 + m14, cy, x0 + m14 + ct, cy + ct)
        straps.append(pen.box(kit.MET1, x0, gb.bottom - m14 - r("m1.5"), x0 + strap_w, ga.top + m14 + r("m1.5")))
    return straps[0]


def _join_rows(pen: Pen, rows: list[PairRow], mirror: bool) -> dict[str, kdb.Box]:
    """Cross-quad: A's rails joined at the left end, B's at the right, in met2 over via stacks; the S
    rails by met1 straps at both ends, outside the others. Returns the pin boxes."""
    top, bot = rows
    left = min(rw.rails["GA"].left for rw in rows)
    right = max(rw.rails["GA"].right for rw in rows)
    gap = max(r("m2.2"), r("m1.2") + 2 * (r("via.5a") - r("m2.4")), r("li.3"))
    step = STRAP + gap
    pins: dict[str, kdb.Box] = {}
    y_lo = min(rw.rails["GB"].bottom for rw in rows)
    y_hi = max(rw.rails["GA"].top for rw in rows)
    # the drain strap nearest the rows, the gate strap outside it: the same on both sides
    for side, (d, g), sign in (("A", ("DA", "GA"), -1), ("B", ("DB", "GB"), +1)):
        for k, net in enumerate((d, g)):
            if sign < 0:
                sx = left - r("li.3") - (k + 1) * step + gap
            else:
                sx = right + r("li.3") + k * step
            vias = []
            for rw in rows:
                rail = rw.rails[net]
                vx = sx + r("m2.4")
                lo, hi = (vx - r("via.5a"), rail.left) if sign < 0 else (rail.right, vx + VIA + r("via.5a"))
                pen.box(kit.LI, lo, rail.bottom, hi, rail.top)
                vias.append(pen.via1(rail, vx, from_li=True))
            ylo = min(v.bottom for v in vias) - r("m2.5")
            yhi = max(v.top for v in vias) + r("m2.5")
            pins[net] = pen.box(kit.MET2, sx, ylo, sx + STRAP, yhi)
    if mirror:
        # one met2 bar over the top joins the two gate straps
        ga, gb = pins.pop("GA"), pins.pop("GB")
        yb = max(ga.top, gb.top)
        pins["G"] = pen.box(kit.MET2, ga.left, yb, gb.right, yb + STRAP)
        pen.box(kit.MET2, ga.left, ga.top - STRAP, ga.right, yb)
        pen.box(kit.MET2, gb.left, gb.top - STRAP, gb.right, yb)
    # S: both rows' met1 rails out to met1 straps beyond the gate straps, both ends
    sw = r("ct.1") + 2 * r("m1.4")
    pad_out = r("via.5a") - r("m2.4")  # the met1 pads under the vias reach past their strap
    outer_l = min(b.left for b in pins.values()) - pad_out - r("m1.2") - sw
    outer_r = max(b.right for b in pins.values()) + pad_out + r("m1.2")
    for x0 in (outer_l, outer_r):
        for rw in rows:
            s = rw.rails["S"]
            pen.box(kit.MET1, min(x0, s.left), s.bottom, max(x0 + sw, s.right), s.top)
        lo = min(rw.rails["S"].bottom for rw in rows)
        hi = max(rw.rails["S"].top for rw in rows)
        pen.box(kit.MET1, x0, lo, x0 + sw, hi)
    pins["S"] = top.rails["S"]
    return pins


def draw(p: PairParams) -> kdb.Layout:
    p = check(p)
    return own_layout(cell_name(p), "pair", lambda top: draw_pair(top, p))


def sample(rng: random.Random) -> dict:
    """Random raw parameters for the sweep: mostly valid, some just off the grid or past a limit."""
    pattern = rng.choice(PATTERNS)
    nf = rng.choice([4, 8] if pattern != "interdigitated" else [2, 4, 6, 8])
    v = dict(kind=rng.choice(KINDS), w=rng.choice([0.42, 0.5, 1.0, 2.0, grid_uniform(rng, 0.42, 4.0)]),
             l=rng.choice([0.15, 0.18, 0.5, 1.0, grid_uniform(rng, 0.15, 2.0)]), nf=nf, pattern=pattern,
             mirror=rng.random() < 0.3)
    bad = rng.random()
    if bad < 0.06:
        v["w"] = round(v["w"] + 0.002, 3)  # off the grid
    elif bad < 0.1:
        v["l"] = 0.145  # below poly.1a
    elif bad < 0.14:
        v["nf"] = 3  # odd
    elif bad < 0.18 and pattern != "interdigitated":
        v["nf"] = 6  # not a multiple of 4
    return v


def characterize(p: PairParams, views: dict[str, Path], run_dir: Path, kit_: kit.Kit) -> Characterization:
    # imported here: the checks (pair_checks) import this generator, so the generator reaches them
    # only when a characterization is asked for (no import circle at load time)
    from alevel.primitives import pair_checks

    return pair_checks.characterize(p, views, run_dir, kit_)


GENERATOR = Generator(
    name="pair", params=PairParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="matched pair: two devices in units of two fingers, interdigitated, common centroid or "
                      "cross-quad, with tied-off dummies, in a guard ring",
    rings=lambda p: True, sample=sample, characterize=characterize,
)
