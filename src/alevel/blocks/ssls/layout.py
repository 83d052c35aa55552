"""ssls layout: the level shifter of `alevel.blocks.ssls.schematic` placed and routed on li1 and met1 only.

Floorplan (y up). Every device is `draw_mos` of its MosSpec, most of them without a D rail (see
DRAWN). The pfets are mirrored (gate rails down), the nfets are not (gate rails up), and the two
rows are aligned on their gate rails, which face each other across a channel just wide enough for
poly.2 (0.31 um). MPC stands turned at the right end, its gate rail upright:

    ============================= VDDH (met1) ==============================
    |  MP4     :  MP2     :  MP1     |  MP3     |   | MPC (turned; W 4 L 4: |
    |  OUT d   Z  OUTB s  Z  OUTI d  |  IN  VC--+-s-+-- its gate rail on the |
    |  OUTB g==Z  OUTI g  Z==OUTB g=====OUTB g  | p | left, drain, source   |
    |    C1       |          C3                 | i | and well at VDDH)     |
    |  OUTB g     IN g--+    OUTB g     VC g----+-n-+--                     |
    |  OUT d      OUTB d|    OUTI d=====OUTI d  | e |                       |
    |  MN4        MN2  IN    MN1        MN3     |   |                       |
    ============================== VSS (met1) ==============================

  OUTB  li1 but for one met1 strap: MP4's gate rail, a Z (rail end, an upright li1 in the
        MP4|MP2 passage, the lower end of MP2's left strip), MP2's right strip, a Z down the MP2|MP1
        passage to MP1's gate rail, on to MP3's; C1 joins MP4's gate to MN4's, C3 MP1's to MN1's
        across the channel; the OUTB strap rises from MN2's drain strip to the first Z.
  OUTI  one met1 shape at the MP2|MP1 passage: from the end of MP2's gate rail up over the Z's
        upright (the one OUTB-OUTI crossing) to MP1's drain strip, and down to MN1's drain drawn
        out under it; a met1 bridge from MN1's drain to MN3's drain strip.
  IN    MN2's gate drawn out right, down the MN2|MN1 passage into MN1's source strip, MN1's source
        on to MN3's first source strip (li1); the IN strap (met1, the pin) from MN3's last source
        strip up to MP3's IN strip.
  VC    MP3's VC strip and MN3's gate on an upright li1 spine, on into MPC's gate rail.
  OUT   the OUT strap (met1, the pin) on the drain strips of MP4 and MN4.

After R+C extraction the delays are set by the capacitance of OUTB, OUTI and IN, and above all by
their coupling to each other: so OUTB and OUTI meet only at the one crossing of the latch, IN
crosses OUTB twice (the OUTB strap over MN2's gate, the IN strap over MP3's), no two of the three
run side by side, and the devices' own drain rails, which cross their gates, are left out wherever
the routing can land on a drain strip instead. Straps land on strips at the end next to the gate
rail, so that little met1 runs beside the gate poly. Supplies are the met1 rails with a met1 drop
onto each tap rail; sources at a supply join their tap rail by li1. Internal nets carry text on
the label purpose (OUTB, OUTI, VC on li1) so that extracted names match the schematic's; IN, OUT,
VDDH and VSS are met1 shapes with text on the pin purpose.

This module also holds the flow's view of the cell (`GENERATOR`): the schematic from
`alevel.blocks.ssls.schematic`, the layout from here. Each sign-off gate proves that it sees a broken cell on
planted faults that the tests apply to a copy of this source (tests/faults/ssls/), never here.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import klayout.db as kdb

import hdl21 as h

from alevel import geom, kit
from alevel.errors import AlevelError, RuleError
from alevel.geom import DBU, STEP, Pen, bridge, down, r, u, up
from alevel.primitives.base import Generator
from alevel.primitives.mos import MosLayout, MosSpec, draw_mos
from alevel.blocks.ssls.schematic import CELL, CONNECTIONS, PORTS, Sizes, schematic

PFET_ROW = ("MP4", "MP2", "MP1", "MP3")  # left to right; MPC stands turned at the right end
NFET_ROW = ("MN4", "MN2", "MN1", "MN3")
# How each device is drawn: MosSpec tap / d_rail, and "swap" (the drawn drain carries the
# schematic's source net and the other way round; netgen permutes them). A D rail crosses every
# gate of its device, so it couples drain to gate and holds the gate contacts off the diffusion:
# only MN1 keeps it, as the OUTI li1 that the OUTI met1 lands on. Without its rail a drain strip
# couples to the gate a third as much as the source strips and rail do (Magic: 0.03 against
# 0.09 fF), so swapped, the net that must stay apart from the gate takes the drain side: OUTB in
# MP2 (OUTI on its gate), IN in MP3 (OUTB on its gate). Sources at IN and the swapped OUTB have no
# tap rail beside them, nor has MN1 (it sits higher than the VSS rail): their bodies are tapped by
# the neighbours, as is MPC's, which shares the one nwell.
DRAWN = {
    "MP4": dict(d_rail=False),
    "MP2": dict(d_rail=False, tap=False, swap=True),
    "MP1": dict(d_rail=False),
    "MP3": dict(d_rail=False, tap=False, swap=True),
    "MN4": dict(d_rail=False),
    "MN2": dict(d_rail=False),
    "MN1": dict(tap=False),
    "MN3": dict(d_rail=False, tap=False),
    "MPC": dict(tap=False),
}


LI_W, LI_S = r("li.1"), r("li.3")
CT = r("ct.1")  # mcon side
M1_ENC, M1_END = r("m1.4"), r("m1.5")  # met1 over mcon: all round, and on two opposite sides
M1_W = r("m1.1")
CT_S = r("ct.2")
# An upright li1 between two devices' rail ends keeps li.3 from both.
PASS = LI_S + LI_W + LI_S
# Facing gate rails: their poly bars (licon.8 past the rails) keep poly.2.
CHANNEL = r("poly.2") + 2 * r("licon.8")
# Power rails as wide as the standard cells' (0.48 um): room for the whole cell's current.
RAIL_W = u(0.48)


def _probe(spec: MosSpec, trans: kdb.Trans) -> MosLayout:
    """Where draw_mos would put the device's rails, without drawing it into the cell."""
    scratch = geom.new_layout()
    return draw_mos(scratch.create_cell("probe"), spec, trans)


def _need(ok: bool, what: str) -> None:
    if not ok:
        raise RuleError(f"ssls layout does not fit these sizes: {what}")


def _check_sizes(specs: dict[str, MosSpec]) -> None:
    placed = PFET_ROW + NFET_ROW + ("MPC",)
    if sorted(placed) != sorted(specs):
        raise AlevelError(f"ssls layout places {placed}; the sizes name {sorted(specs)}")
    for row, kind in ((PFET_ROW + ("MPC",), "p"), (NFET_ROW, "n")):
        wrong = [n for n in row if specs[n].kind != kind]
        if wrong:
            raise AlevelError(f"ssls layout: {wrong} must be {kind}fets (their row is the {kind}fet row)")


def _drawn(name: str, spec: MosSpec) -> tuple[MosSpec, bool]:
    """The spec as drawn and whether its drain and source roles are swapped."""
    opts = dict(DRAWN[name])
    swap = opts.pop("swap", False)
    # MP3's IN and VC reach their neighbours sideways only from single end strips (one finger);
    # wider, its drain rail carries VC and its source strips IN
    if name == "MP3" and spec.nf > 1:
        opts.pop("d_rail")
        swap = False
    return replace(spec, **opts), swap


def draw(sizes: Sizes | None = None) -> kdb.Layout:
    """The ssls layout (top cell `ssls`, dbu 0.001) for `sizes`."""
    sizes = sizes or Sizes()
    _check_sizes(sizes.specs)
    drawn = {n: _drawn(n, s) for n, s in sizes.specs.items()}
    specs = {n: d[0] for n, d in drawn.items()}
    swap3 = drawn["MP3"][1]
    _need(specs["MP1"].nf == 1, "MP1 with one finger (OUTI lands on its end strip)")
    _need(specs["MP2"].nf == 2, "MP2 with two fingers (OUTB on its two end strips)")
    _need(specs["MN3"].nf == 2, "MN3 with two fingers (IN on its two end strips)")
    layout = geom.new_layout()
    top = layout.create_cell(CELL)
    pen = Pen(top, CELL)
    dev: dict[str, MosLayout] = {}
    # pfets mirrored (gate rail down); MP1 and a swapped MP3 also left-right, so that MP1's drain
    # faces MP2 and MP3's IN strip faces MP1; nfets upright; MPC turned, its gate rail upright
    orient = {n: kdb.Trans.M0 for n in PFET_ROW} | {n: kdb.Trans.R0 for n in NFET_ROW}
    orient |= {"MP1": kdb.Trans.R180, "MPC": kdb.Trans.R90}
    if swap3:
        orient["MP3"] = kdb.Trans.R180
    gn = -CHANNEL  # the p gate rails' bottom is y = 0, the n gate rails' top y = gn

    def probe(name: str) -> MosLayout:
        return _probe(specs[name], kdb.Trans(orient[name], 0, 0))

    def place(name: str, x: int, at=lambda p: p.rail("g")) -> MosLayout:
        """Draw `name` with the box `at` of it starting at x and its gate rail on the channel."""
        p = probe(name)
        g = p.rail("g")
        dy = -g.bottom if specs[name].kind == "p" else gn - g.top
        dev[name] = draw_mos(top, specs[name], kdb.Trans(orient[name], x - at(p).left, dy))
        return dev[name]

    def rails(d: MosLayout) -> tuple[int, int]:  # the x span shared by every rail of a device
        return d.rail("g").left, d.rail("g").right

    def mcon_low(strip: kdb.Box) -> kdb.Box:  # on a strip's lower end
        return pen.box(kit.MCON, strip.left, strip.bottom, strip.left + CT, strip.bottom + CT)

    def mcon_high(strip: kdb.Box) -> kdb.Box:  # on a strip's upper end
        return pen.box(kit.MCON, strip.left, strip.top - CT, strip.left + CT, strip.top)

    g, dr, src = (lambda d: d.rail("g")), (lambda d: d.rail("d")), (lambda d: d.rail("s"))

    # ---- the rows, each device placed by the strap or passage that reaches it. MP4|MP2 and
    # MP2|MP1 leave a passage for an OUTB Z, MN4|MN2 one for OUTB, MN2|MN1 one for IN; MP1|MP3
    # abut (their gates join)
    mp4 = place("MP4", 0, at=lambda p: p.bbox)
    m_out = dr(mp4).left  # OUT strap on MP4's drain strip and MN4's
    mn4 = place("MN4", m_out, at=lambda p: p.rail("d"))
    xz1 = rails(mp4)[1] + LI_S  # upright of the MP4|MP2 Z
    # OUTB strap on the Z's upright, as far from MP2's gate (OUTI) as MN4 lets MN2 go
    p2 = probe("MN2")
    m_outb = max(xz1, mn4.bbox.right + dr(p2).left - p2.bbox.left)
    mn2 = place("MN2", m_outb, at=lambda p: p.rail("d"))
    mp2 = place("MP2", rails(mp4)[1] + PASS)
    mp1 = place("MP1", rails(mp2)[1] + PASS)
    mp3 = place("MP3", mp1.bbox.right, at=lambda p: p.bbox)
    m_outi = rails(mp2)[1] - CT
    x_in = rails(mn2)[1] + LI_S  # IN upright, as far from the OUTI drop as it goes
    # MN1 starts under the MP2|MP1 Z's upright: the C3 join carries it on down to MN1's gate,
    # clear of the OUTI drop
    xz2 = rails(mp2)[1] + LI_S
    mn1 = place("MN1", max(xz2, up(m_outi + CT + M1_ENC)))
    # MP2's OUTB strips (left, right), MP3's IN strip and its VC box
    ob_l, ob_r = mp2.terminals["s"][1], mp2.terminals["s"][-1]
    in_p, vc_p = (mp3.terminals["d"][0], mp3.terminals["s"][-1]) if swap3 else \
        (mp3.terminals["s"][1], dr(mp3))
    m_in = in_p.left  # IN strap on MP3's IN strip and MN3's last source strip
    mn3 = place("MN3", m_in, at=lambda p: p.terminals["s"][-1])
    _need(mn4.bbox.right <= mn2.bbox.left and mn1.bbox.right <= mn3.bbox.left,
          "MN4|MN2 and MN1|MN3 side by side")
    _need(xz1 <= m_outb and x_in + LI_W + LI_S <= m_outi, "the OUTB strap and the IN passage")

    # ---- MPC: gate rail upright beside the VC spine, its top drain strip under the VDDH rail
    x_spine = rails(mp3)[1] + LI_S
    x_gate = x_spine + LI_W + LI_S
    vddh_bottom = max(d.rail("b").bottom for d in dev.values() if d.terminals["b"]) - M1_ENC
    mpc_probe = probe("MPC")
    dy = vddh_bottom + M1_ENC - mpc_probe.terminals["d"][1].bottom
    dev["MPC"] = mpc = draw_mos(top, specs["MPC"],
                                kdb.Trans(orient["MPC"], x_gate - g(mpc_probe).left, dy))
    _need(g(mpc).bottom <= g(mn3).bottom, "MPC's gate rail reaches down to MN3's gate")

    # ---- one nwell over the pfet row and on over MPC; implants joined across the passages
    row_nw = kdb.Region(top.shapes(geom.layer(layout, kit.NWELL))) & kdb.Region(
        kdb.Box(-10**9, -10**9, mpc.bbox.left, 10**9))
    nw = row_nw.bbox()
    pen.box(kit.NWELL, nw.left, nw.bottom, mpc.bbox.right, nw.top)
    for imp in (kit.NSDM, kit.PSDM):
        bridge(pen, imp, r("nsd.2"))
    # one npc over both rows' gate contacts and the channel (npc spacing between facing rows)
    npc = kdb.Region(top.shapes(geom.layer(layout, kit.NPC))) & kdb.Region(
        kdb.Box(-10**9, -10**9, mpc.bbox.left, 10**9))
    nb = npc.bbox()
    pen.box(kit.NPC, nb.left, nb.bottom, nb.right, nb.top)

    # ---- supplies: sources at a supply joined to their tap rail by li1; mcons on every tap rail
    # under a met1 drop from the supply rail
    vss_top = min(dev[n].rail("b").top for n in NFET_ROW if dev[n].terminals["b"]) + M1_ENC
    left, right = min(d.bbox.left for d in dev.values()), max(d.bbox.right for d in dev.values())
    vddh = pen.box(kit.MET1, left, vddh_bottom, right, vddh_bottom + RAIL_W)
    vss = pen.box(kit.MET1, left, vss_top - RAIL_W, right, vss_top)
    _need(all(vss.top < src(dev[n]).bottom for n in NFET_ROW if not dev[n].terminals["b"]),
          "the VSS rail below the tapless nfets")
    for name, d in dev.items():
        if not d.terminals["b"]:
            continue
        supply = "VDDH" if d.spec.kind == "p" else "VSS"
        s, b = d.rail("s"), d.rail("b")
        if CONNECTIONS[name][2] == supply:
            pen.li(s.left, min(s.bottom, b.bottom), s.right, max(s.top, b.top))
        n = (b.width() - 2 * M1_END + CT_S) // (CT + CT_S)
        x0 = down(b.left + (b.width() - n * CT - (n - 1) * CT_S) // 2)
        for k in range(n):
            pen.mcon(b, x0 + k * (CT + CT_S))
        lo, hi = x0 - M1_END, x0 + n * CT + (n - 1) * CT_S + M1_END
        if supply == "VDDH":
            pen.box(kit.MET1, lo, b.bottom - M1_ENC, hi, vddh.top)
        else:
            pen.box(kit.MET1, lo, vss.bottom, hi, b.top + M1_ENC)
    # MP2 (swapped, no tap): its drain strip is the VDDH source, a met1 drop from the rail
    c = mcon_high(dr(mp2))
    pen.box(kit.MET1, c.left - M1_ENC, c.bottom - M1_END, c.right + M1_ENC, vddh.top)
    # MPC: drain and source at VDDH; its top drain strip joins the source rail and takes the mcons
    ms, md = src(mpc), mpc.terminals["d"][1]
    pen.li(md.right, md.bottom, ms.left, md.top)
    n = (md.width() - 2 * M1_END + CT_S) // (CT + CT_S)
    for k in range(n):
        pen.mcon(md, md.left + M1_END + k * (CT + CT_S))

    # ---- OUTB, all li1 but for the OUTB strap (MN2's drain up to the first Z)
    # Z at MP4|MP2: MP4's gate rail, up the passage, into the lower end of MP2's left strip
    link_lo = ob_l.bottom
    pen.li(rails(mp4)[1], g(mp4).bottom, xz1 + LI_W, g(mp4).top)
    pen.li(xz1, g(mp4).bottom, xz1 + LI_W, link_lo + LI_W)
    z1 = pen.li(xz1, link_lo, ob_l.right, link_lo + LI_W)
    # Z at MP2|MP1: the lower end of MP2's right strip, down the passage, MP1's gate rail
    pen.li(ob_r.left, link_lo, xz2 + LI_W, link_lo + LI_W)
    pen.li(xz2, g(mp1).bottom, xz2 + LI_W, link_lo + LI_W)
    pen.li(xz2, g(mp1).bottom, rails(mp1)[0], g(mp1).top)
    # MP1's gate rail on to MP3's; MP4's gate down to MN4's (C1), MP1's to MN1's (C3)
    pen.li(rails(mp1)[1], g(mp1).bottom, rails(mp3)[0], g(mp1).top)
    j1 = max(rails(mn4)[0], rails(mp4)[0])
    _need(j1 + LI_W <= m_out - M1_ENC, "the C1 join clear of the OUT strap")
    pen.li(j1, g(mn4).bottom, j1 + LI_W, g(mp4).top)
    pen.li(rails(mn1)[0], g(mn1).bottom, rails(mn1)[0] + LI_W, g(mp1).top)
    # the OUTB strap: MN2's drain strip, from its upper end (the least met1 beside MN2's gates,
    # IN), up across MN2's gate rail to the first Z
    c_t, c_b = pen.mcon(z1, m_outb), mcon_high(dr(mn2))
    _need(c_b.left == m_outb, "MN2's drain strip under the OUTB strap")
    pen.box(kit.MET1, m_outb - M1_ENC, c_b.bottom - M1_END, m_outb + CT + M1_ENC, c_t.top + M1_END)

    # ---- OUTI: MN1's drain drawn out left under the drop; one met1 shape joins MP2's gate, MP1's
    # drain strip (over the MP2|MP1 Z, under the Z's link) and MN1's drain; a met1 bridge over
    # MN3's first source strip joins MN1's drain to MN3's
    mn1_d = pen.li(m_outi, dr(mn1).bottom, rails(mn1)[0], dr(mn1).top)
    c_g = pen.mcon(g(mp2), m_outi)
    c_n = pen.mcon(mn1_d, m_outi)
    d1 = dr(mp1)  # its drain strip
    c_d = mcon_low(d1)
    gap_lo, gap_hi = g(mp2).top, link_lo
    _need(gap_hi - gap_lo >= M1_W + 2 * STEP, "room for met1 between MP2's gate rail and the Zs")
    mid_lo = gap_lo + down((gap_hi - gap_lo - M1_W) // 2)
    mid_hi = mid_lo + M1_W
    _need(c_d.bottom >= mid_lo and c_g.top <= mid_hi, "the OUTI bar between the contacts")
    pen.box(kit.MET1, m_outi - M1_ENC, c_n.bottom - M1_END, m_outi + CT + M1_ENC, mid_hi)
    pen.box(kit.MET1, m_outi - M1_ENC, mid_lo, d1.left + CT + M1_ENC, mid_hi)
    pen.box(kit.MET1, d1.left - M1_ENC, mid_lo, d1.left + CT + M1_ENC, c_d.top + M1_END)
    d3 = dr(mn3)  # its drain strip
    c_1 = pen.mcon(dr(mn1), rails(mn1)[1] - CT)
    c_3 = pen.box(kit.MCON, d3.left, c_1.bottom, d3.right, c_1.top)
    _need(d3.contains(c_3.p1) and d3.contains(c_3.p2), "MN3's drain strip level with MN1's drain")
    pen.box(kit.MET1, c_1.left - M1_END, c_1.bottom - M1_ENC, c_3.right + M1_END, c_1.top + M1_ENC)

    # ---- IN: MN2's gate drawn out right, down the MN2|MN1 passage into MN1's source strip; MN1's
    # source on to MN3's first source strip; the IN strap from MN3's last source strip to MP3's IN
    # strip, both on their ends next to the gates
    pen.li(rails(mn2)[1], g(mn2).bottom, x_in + LI_W, g(mn2).top)
    s1 = mn1.terminals["s"][1]
    pen.li(x_in, s1.top - LI_W, x_in + LI_W, g(mn2).top)
    pen.li(x_in, s1.top - LI_W, s1.right, s1.top)
    pen.li(rails(mn1)[1], src(mn1).bottom, mn3.terminals["s"][1].right, src(mn1).top)
    c_p = mcon_low(in_p)
    c_n3 = mcon_high(mn3.terminals["s"][-1])
    strap_in = pen.box(kit.MET1, m_in - M1_ENC, c_n3.bottom - M1_END, m_in + CT + M1_ENC,
                       c_p.top + M1_END)

    # ---- VC: MP3's drain and MN3's gate on the spine; on into MPC's gate rail
    vc_y = (vc_p.bottom, vc_p.bottom + LI_W)
    spine = pen.li(x_spine, g(mn3).bottom, x_spine + LI_W, vc_y[1])
    x_end = x_gate + LI_W
    pen.li(vc_p.right, vc_y[0], x_end, vc_y[1])
    pen.li(rails(mn3)[1], g(mn3).bottom, x_end, g(mn3).top)

    # ---- OUT: the drain strips of MP4 and MN4
    c_o = (mcon_low(dr(mp4)), mcon_high(dr(mn4)))
    _need(c_o[0].left == c_o[1].left, "MN4's drain strip under MP4's")
    out = pen.box(kit.MET1, m_out - M1_ENC, c_o[1].bottom - M1_END, m_out + CT + M1_ENC,
                  c_o[0].top + M1_END)

    # ---- names: internal nets on the label purpose, ports on the pin purpose
    pen.text(kit.LI_LABEL, "OUTB", src(mp2).center())
    pen.text(kit.LI_LABEL, "OUTI", dr(mn1).center())
    pen.text(kit.LI_LABEL, "VC", spine.center())
    pen.pin("IN", strap_in)
    pen.pin("OUT", out)
    pen.pin("VDDH", vddh)
    pen.pin("VSS", vss)

    bbox = top.bbox()
    pen.box(kit.BOUNDARY, bbox.left, bbox.bottom, bbox.right, bbox.top)
    return layout


def write_gds(path: Path | str, sizes: Sizes | None = None) -> Path:
    """Write draw(sizes) to `path` (GDS); returns the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(sizes).write(str(path))
    return path


def size_um(layout: kdb.Layout) -> tuple[float, float]:
    """Width and height (um) of the ssls cell's prBoundary."""
    top = layout.cell(CELL)
    box = kdb.Region(top.shapes(geom.layer(layout, kit.BOUNDARY))).bbox()
    return round(box.width() * DBU, 3), round(box.height() * DBU, 3)


# --------------------------------------------------------------------------- the flow's view of ssls
@h.paramclass
class SslsParams:
    """ssls has no parameters: its sizes are its design (`alevel.blocks.ssls.schematic.Sizes`)."""


GENERATOR = Generator(
    name=CELL, params=SslsParams, check=lambda p: p, cell_name=lambda p: CELL,
    schematic=lambda p: schematic(), draw=lambda p: draw(), ports=lambda p: PORTS,
    what="single-supply level shifter, IN from a 1.2 V domain to VDDH 1.8 V with no VDDL pin (block)",
)
