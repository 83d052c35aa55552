"""ssls layout: the level shifter of `alevel.cells.ssls` placed and routed on li1 and met1 only.

Floorplan (y up). Every device is `draw_mos` of its MosSpec. The pfets are mirrored so that their
taps face the VDDH rail and their gates the routing channel; the nfets are not (taps at the VSS
rail, gates up). Devices that share a drain or a gate stand in one column:

    ============================== VDDH (met1) ===============================
    |  MP4   |  MP1  |  MP2  |   MP3    |      MPC       |  pfets: one nwell, taps up
    |        |       |       |          |                |
      ------------ T1 OUTB (li1) ------------            |  li1 tracks of the channel;
                 ---------- T2 OUTI (li1) --------  gate-+--< VC branch (met1)
                         ---- T3 IN (li1) ----
    |  MN4   |  MN1  |  MN2  |   MN3    |    (MPC hangs lower; nothing under it)
    =============================== VSS (met1) ===============================

  C1 MP4/MN4  output inverter OUTB -> OUT: gates to T1 by li1 stubs, drains by the OUT strap
  C2 MP1/MN1  inverter OUTB -> OUTI: gates to T1 by li1 stubs, drains by a strap onto T2
  C3 MP2/MN2  drains (OUTB) by a strap onto T1; MP2's gate hops over T1 to T2 (the
              cross-coupling); MN2's gate (IN) rises to T3 by li1
  C4 MP3/MN3  three met1 straps: IN (MP3 source - T3 - MN3 source), OUTI (MN3 drain up to T2)
              and VC (MP3 drain - MN3 gate, with a branch along to MPC's gate)
  MPC         gate VC; drain, source and well at VDDH

A strap is vertical met1 with mcons where it lands on li1; the tracks and stubs are li1, so met1
crosses li1 freely and nothing needs met2. Sources (and MPC's drain) at a supply are joined to
the device's own tap rail by li1, so each supply is one met1 rail with mcons on the tap rails.
The latch pair MP1/MP2 sits side by side in the same orientation. Internal nets carry text on
the label purpose (OUTB on T1, OUTI on T2, VC on its strap) so that extracted names match the
schematic's; IN, OUT, VDDH and VSS are met1 shapes with text on the pin purpose.

Planted layout faults (`FAULTS`) make each sign-off gate prove that it sees a broken cell.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..errors import AlevelError, RuleError
from ..primitives.mos import DBU, MosLayout, draw_mos
from .ssls import CELL, CONNECTIONS, Sizes

# name -> what the fault does and which gate must catch it
FAULTS: dict[str, str] = {
    "short_out_outb": "li1 track OUTB (T1) runs on under the OUT strap with an mcon: OUT shorted "
                      "to OUTB -> netgen LVS fails",
    "open_mpc": "the met1 branch from the VC strap to MPC's gate is cut (0.3 um gap): MPC's gate "
                "floats -> netgen LVS fails",
    "spacing_cut": "the IN strap grows a met1 tab to 0.10 um from the OUTI strap -> Magic DRC "
                   "met1.2 (KLayout m1.2)",
}

PFET_ROW = ("MP4", "MP1", "MP2", "MP3", "MPC")  # left to right, abutted, one nwell
NFET_ROW = ("MN4", "MN1", "MN2", "MN3")  # each under its column partner


def _u(um: float) -> int:
    return round(um / DBU)


def _r(name: str) -> int:
    return _u(kit.rule(name))


_STEP = _u(kit.GRID)
LI_W, LI_S = _r("li.1"), _r("li.3")
CT = _r("ct.1")  # mcon side
M1_ENC, M1_END = _r("m1.4"), _r("m1.5")  # met1 over mcon: all round, and on two opposite sides
M1_S = _r("m1.2")
CT_S = _r("ct.2")
STRAP_W = CT + 2 * M1_ENC  # a vertical met1 strap is just wide enough to hold its mcons
STRAP_PITCH = STRAP_W + M1_S
TRACK_PITCH = LI_W + LI_S  # li1 tracks of the channel
IMPLANT_GAP = _r("nsd.2")  # separate devices of a row: implants merge (abut) or keep nsd.2
# Power rails as wide as the standard cells' (0.48 um): room for the whole cell's current.
RAIL_W = _u(0.48)
CUT = _u(0.3)  # the open in "open_mpc": more than m1.2, so Magic sees two pieces
SPACING_CUT = _u(0.10)  # the met1 gap of "spacing_cut" (m1.2 is 0.14)


def _down(v: int) -> int:
    return v // _STEP * _STEP


def _layer(layout: kdb.Layout, layer: kit.Layer) -> int:
    return layout.layer(layer.layer, layer.datatype)


def _probe(spec, trans: kdb.Trans) -> MosLayout:
    """Where draw_mos would put the device's rails, without drawing it into the cell."""
    scratch = kdb.Layout()
    scratch.dbu = DBU
    return draw_mos(scratch.create_cell("probe"), spec, trans)


class _Pen:
    """Draws boxes (dbu) into one cell; the routing helpers of this layout."""

    def __init__(self, cell: kdb.Cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer: kit.Layer, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(x0, y0, x1, y1)
        if b.empty() or b.width() == 0 or b.height() == 0:
            raise AlevelError(f"ssls layout: empty {layer.name} box {b}")
        self.cell.shapes(_layer(self.layout, layer)).insert(b)
        return b

    def text(self, layer: kit.Layer, name: str, at: kdb.Point) -> None:
        self.cell.shapes(_layer(self.layout, layer)).insert(kdb.Text(name, kdb.Trans(at.x, at.y)))

    def pin(self, name: str, met1: kdb.Box) -> None:
        """A port: pin shape and text on the pin purpose (KIT_NOTES: labels are not ports)."""
        self.box(kit.MET1_PIN, met1.left, met1.bottom, met1.right, met1.top)
        self.text(kit.MET1_PIN, name, met1.center())

    def mcon(self, li: kdb.Box, m: int) -> kdb.Box:
        """An mcon with its left edge at x = m, centred across the horizontal li1 box `li`."""
        y = _down(li.center().y - CT // 2)
        c = kdb.Box(m, y, m + CT, y + CT)
        if not li.contains(c.p1) or not li.contains(c.p2):
            raise RuleError(f"ssls layout: mcon {c} does not fit on li1 {li} (mcon must sit on li1)")
        return self.box(kit.MCON, c.left, c.bottom, c.right, c.top)

    def strap(
        self, m: int, lands: list[tuple[kdb.Box, str]], reach: tuple[int, int] | None = None
    ) -> kdb.Box:
        """A vertical met1 strap over the mcon column x = m .. m + CT, with an mcon on each li1 box of
        `lands`. An end lands either "v" (the strap runs m1.5 past the mcon) or "h" (a pad m1.5 wide
        to the sides, m1.4 past the end: for an end next to the tap rail, whose met1 is only
        m1.2 + 2 * m1.4 away). `reach` extends the strap to cover a y range (a branch)."""
        ends = []
        for li, pad in lands:
            c = self.mcon(li, m)
            if pad == "h":
                self.box(kit.MET1, m - M1_END, c.bottom - M1_ENC, m + CT + M1_END, c.top + M1_ENC)
                ends += [c.bottom - M1_ENC, c.top + M1_ENC]
            else:
                ends += [c.bottom - M1_END, c.top + M1_END]
        lo, hi = min(ends), max(ends)
        if reach:
            lo, hi = min(lo, reach[0]), max(hi, reach[1])
        return self.box(kit.MET1, m - M1_ENC, lo, m + CT + M1_ENC, hi)

    def stub(self, x: int, a: kdb.Box, b: kdb.Box) -> kdb.Box:
        """A vertical li1 stub x .. x + li.1 joining the horizontal li1 boxes a and b across their gap."""
        for li in (a, b):
            if x < li.left or x + LI_W > li.right:
                raise RuleError(f"ssls layout: li1 stub at x = {x} misses li1 {li}")
        lo, hi = sorted((a, b), key=lambda bx: bx.bottom)
        return self.box(kit.LI, x, lo.bottom, x + LI_W, hi.top)


def _check_fault(fault: str | None) -> None:
    if fault is not None and fault not in FAULTS:
        raise AlevelError(
            f"unknown ssls layout fault {fault!r}; known faults: "
            + "; ".join(f"{k} ({v})" for k, v in FAULTS.items())
        )


def _need(ok: bool, what: str) -> None:
    if not ok:
        raise RuleError(f"ssls layout does not fit these sizes: {what}")


def draw(sizes: Sizes | None = None, fault: str | None = None) -> kdb.Layout:
    """The ssls layout (top cell `ssls`, dbu 0.001) for `sizes`, optionally with a planted fault."""
    _check_fault(fault)
    sizes = sizes or Sizes()
    specs = sizes.specs
    if sorted(PFET_ROW + NFET_ROW) != sorted(specs):
        raise AlevelError(f"ssls layout places {PFET_ROW + NFET_ROW}; the sizes name {sorted(specs)}")
    for row, kind in ((PFET_ROW, "p"), (NFET_ROW, "n")):
        wrong = [n for n in row if specs[n].kind != kind]
        if wrong:
            raise AlevelError(f"ssls layout: {wrong} must be {kind}fets (their row is the {kind}fet row)")
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    pen = _Pen(top)
    dev: dict[str, MosLayout] = {}

    # ---- pfet row: mirrored (tap on top), abutted, tap rails on one line (bottom at y = 0)
    x = 0
    for name in PFET_ROW:
        m = _probe(specs[name], kdb.Trans(kdb.Trans.M0, 0, 0))
        dev[name] = draw_mos(top, specs[name], kdb.Trans(kdb.Trans.M0, x - m.bbox.left, -m.rail("b").bottom))
        x += m.bbox.width()
    latch_pfets = [dev[n] for n in PFET_ROW if n != "MPC"]  # MPC's column has no channel under it

    # ---- channel: three li1 tracks under the lowest gate rail of the columns C1..C4
    t1_top = min(d.rail("g").bottom for d in latch_pfets) - LI_S
    ty = [(t1_top - LI_W - k * TRACK_PITCH, t1_top - k * TRACK_PITCH) for k in range(3)]

    # ---- nfet row: tap rails on one line, the tallest gate rail li.3 under the lowest track
    nprobe = {n: _probe(specs[n], kdb.Trans()) for n in NFET_ROW}
    reach = max(p.rail("g").top - p.rail("b").bottom for p in nprobe.values())
    yb = ty[2][0] - LI_S - reach

    def nfet_at(name: str, dx: int) -> None:
        dev[name] = draw_mos(top, specs[name], kdb.Trans(dx, yb - nprobe[name].rail("b").bottom))

    # MN3 starts where MP3 starts, so that the three C4 straps land on both; MN2 and MN1 abut it
    nfet_at("MN3", dev["MP3"].rail("g").left - nprobe["MN3"].rail("g").left)
    nfet_at("MN2", dev["MN3"].bbox.left - nprobe["MN2"].bbox.right)
    nfet_at("MN1", dev["MN2"].bbox.left - nprobe["MN1"].bbox.right)
    # MN4 centred under MP4, but apart from MN1 by nsd.2 at least (its implants stand alone)
    p4 = nprobe["MN4"].bbox
    dx = _down(dev["MP4"].bbox.center().x - p4.center().x)
    nfet_at("MN4", min(dx, dev["MN1"].bbox.left - IMPLANT_GAP - p4.right))

    # ---- one nwell over the pfet row: fill under the shorter devices of C1..C4 (MPC has its own)
    nw = kdb.Region(top.shapes(_layer(layout, kit.NWELL)))
    span = kdb.Box(latch_pfets[0].bbox.left, -10**9, latch_pfets[-1].bbox.right, 10**9)
    fill = (nw & kdb.Region(span)).bbox()
    pen.box(kit.NWELL, fill.left, fill.bottom, fill.right, fill.top)

    # ---- supplies: sources at a supply joined to the tap rail by li1, mcons on every tap rail
    for name, d in dev.items():
        drain, _, source, _ = CONNECTIONS[name]
        supply = "VDDH" if d.spec.kind == "p" else "VSS"
        s, b = d.rail("s"), d.rail("b")
        if source == supply:
            pen.box(kit.LI, s.left, min(s.bottom, b.bottom), s.right, max(s.top, b.top))
        if drain == supply:  # MPC: each drain strip joined to the source rail across li.3
            for strip in d.terminals["d"][1:]:
                lo, hi = (strip.top, s.bottom) if s.bottom >= strip.top else (s.top, strip.bottom)
                pen.box(kit.LI, strip.left, lo, strip.right, hi)
        n = (b.width() + CT_S) // (CT + CT_S)
        x0 = _down(b.left + (b.width() - n * CT - (n - 1) * CT_S) // 2)
        for k in range(n):
            pen.mcon(b, x0 + k * (CT + CT_S))
    left = min(d.bbox.left for d in dev.values())
    right = max(d.bbox.right for d in dev.values())
    vddh_b = {dev[n].rail("b").bottom for n in PFET_ROW}
    vss_b = {dev[n].rail("b").top for n in NFET_ROW}
    _need(len(vddh_b) == 1 and len(vss_b) == 1, "the tap rails of each row on one line")
    vddh_bottom = vddh_b.pop() - M1_ENC
    vddh = pen.box(kit.MET1, left, vddh_bottom, right, vddh_bottom + RAIL_W)
    vss_top = vss_b.pop() + M1_ENC
    vss = pen.box(kit.MET1, left, vss_top - RAIL_W, right, vss_top)

    mp4, mp1, mp2, mp3, mpc = (dev[n] for n in PFET_ROW)
    mn4, mn1, mn2, mn3 = (dev[n] for n in NFET_ROW)
    g, dr, src = (lambda d: d.rail("g")), (lambda d: d.rail("d")), (lambda d: d.rail("s"))

    # ---- C4 (MP3/MN3) strap columns: IN left, VC right, OUTI between
    m_in = max(src(mp3).left, src(mn3).left)
    m_vc = min(dr(mp3).right, g(mn3).right) - CT
    m_outi = _down((m_in + m_vc) // 2)
    _need(m_outi - m_in >= STRAP_PITCH and m_vc - m_outi >= STRAP_PITCH,
          "MP3/MN3 are too narrow for the IN, OUTI and VC straps side by side")
    # ---- C1 (MP4/MN4): OUT strap at the left end of both drain rails, gate stubs at the right ends
    m_out = max(dr(mp4).left, dr(mn4).left)
    # ---- C2 (MP1/MN1): OUTI strap at the right end of both drain rails, gate stubs at the left
    m_drn1 = min(dr(mp1).right, dr(mn1).right) - CT
    _need(max(g(mp1).left, g(mn1).left) + LI_W + LI_S <= m_drn1, "MP1/MN1 gate stubs clear of T2")
    # ---- C3 (MP2/MN2): OUTB strap at the right end of the drains, MP2's gate hop at the left
    m_drn2 = min(dr(mp2).right, dr(mn2).right) - CT
    m_hop = g(mp2).left
    _need(m_drn2 - m_hop >= STRAP_PITCH and m_hop - m_drn1 >= STRAP_PITCH,
          "C3 straps (MP2 gate hop, OUTB drains) keep m1.2 from each other and from C2's")
    x_in2 = g(mn2).right - LI_W  # MN2's gate stub up to T3

    # the three tracks, each from its leftmost to its rightmost connection
    x_t1 = (min(g(mp4).right, g(mn4).right) - LI_W, g(mp3).left + LI_W)
    t1 = pen.box(kit.LI, x_t1[0], ty[0][0], x_t1[1], ty[0][1])  # OUTB
    t2 = pen.box(kit.LI, m_drn1, ty[1][0], m_outi + CT, ty[1][1])  # OUTI
    t3 = pen.box(kit.LI, x_in2, ty[2][0], m_in + CT, ty[2][1])  # IN

    # OUTB: gates of MP4 MN4 MP1 MN1 MP3 onto T1 by li1, MP2/MN2 drains by the C3 strap
    pen.stub(g(mp4).right - LI_W, g(mp4), t1)
    pen.stub(g(mn4).right - LI_W, g(mn4), t1)
    pen.stub(g(mp1).left, g(mp1), t1)
    pen.stub(g(mn1).left, g(mn1), t1)
    pen.stub(g(mp3).left, g(mp3), t1)
    pen.strap(m_drn2, [(dr(mp2), "v"), (t1, "v"), (dr(mn2), "v")])
    # OUTI: MP1/MN1 drains, MP2's gate (hop over T1) and MN3's drain, all on T2
    pen.strap(m_drn1, [(dr(mp1), "v"), (t2, "v"), (dr(mn1), "v")])
    pen.strap(m_hop, [(g(mp2), "v"), (t2, "v")])
    outi = pen.strap(m_outi, [(t2, "v"), (dr(mn3), "v")])
    # IN: MN2's gate by li1 to T3; the IN strap joins T3 and the sources of MP3 and MN3
    pen.stub(x_in2, g(mn2), t3)
    strap_in = pen.strap(m_in, [(src(mp3), "h"), (t3, "v"), (src(mn3), "h")])
    # OUT: the drains of MP4 and MN4
    out = pen.strap(m_out, [(dr(mp4), "v"), (dr(mn4), "v")])
    # VC: MP3's drain to MN3's gate, and a met1 branch along to the left end of MPC's gate rail
    gc = g(mpc)
    yc = gc.center().y
    branch = (yc - STRAP_W // 2, yc + STRAP_W // 2)
    _need(gc.left >= m_vc + CT + M1_ENC + M1_S, "MPC's gate rail clear of the VC strap")
    strap_vc = pen.strap(m_vc, [(dr(mp3), "v"), (g(mn3), "v")], reach=branch)
    pen.mcon(gc, gc.left)
    b0, b1 = m_vc - M1_ENC, gc.left + CT + M1_END
    if fault == "open_mpc":
        mid = _down((b0 + b1) // 2)
        pen.box(kit.MET1, b0, branch[0], mid - CUT // 2, branch[1])
        pen.box(kit.MET1, mid + CUT // 2, branch[0], b1, branch[1])
    else:
        pen.box(kit.MET1, b0, branch[0], b1, branch[1])

    # ---- planted faults on the routing
    if fault == "short_out_outb":
        _need(t1.left - m_out >= CT, "room for T1 to run on under the OUT strap")
        pen.mcon(pen.box(kit.LI, m_out, t1.bottom, t1.left, t1.top), m_out)
    elif fault == "spacing_cut":
        lo, hi = max(strap_in.bottom, outi.bottom), min(strap_in.top, outi.top)
        _need(hi - lo >= _u(0.4), "IN and OUTI straps side by side for 0.4 um")
        mid = _down((lo + hi) // 2)
        pen.box(kit.MET1, strap_in.right, mid - _u(0.2), outi.left - SPACING_CUT, mid + _u(0.2))

    # ---- names: internal nets on the label purpose, ports on the pin purpose
    pen.text(kit.LI_LABEL, "OUTB", t1.center())
    pen.text(kit.LI_LABEL, "OUTI", t2.center())
    pen.text(kit.MET1_LABEL, "VC", strap_vc.center())
    pen.pin("IN", strap_in & kdb.Box(strap_in.left, t3.bottom, strap_in.right, t1.top))
    pen.pin("OUT", out & kdb.Box(out.left, g(mn4).top, out.right, g(mp4).bottom))
    pen.pin("VDDH", vddh)
    pen.pin("VSS", vss)

    bbox = top.bbox()
    pen.box(kit.BOUNDARY, bbox.left, bbox.bottom, bbox.right, bbox.top)
    return layout


def write_gds(path: Path | str, sizes: Sizes | None = None, fault: str | None = None) -> Path:
    """Write draw(sizes, fault) to `path` (GDS); returns the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(sizes, fault).write(str(path))
    return path


def size_um(layout: kdb.Layout) -> tuple[float, float]:
    """Width and height (um) of the ssls cell's prBoundary."""
    top = layout.cell(CELL)
    box = kdb.Region(top.shapes(_layer(layout, kit.BOUNDARY))).bbox()
    return round(box.width() * DBU, 3), round(box.height() * DBU, 3)
