"""nfet_01v8 / pfet_01v8: one spec, its Hdl21 twin and its layout, from the same numbers.

Layout plan (gates vertical, fingers side by side along x; y grows upwards):

    G   li1 rail on the gate contacts (poly bar joining all gates, npc)
    D   li1 rail; the D strips hang from it
    ==  diffusion, nf gates, S/D strips alternating S D S D ...
    S   li1 rail; the S strips rise from it
    B   li1 rail on the body tap strip (ptap for n, ntap in the nwell for p)

The four rails span the device, so a cell routes to any of them from the side or drops mcon/met1 on
them (`land_met1`); neighbouring rails are spaced so that their met1 landings keep m1.2 as well.
Devices abut along x into a row: `MosLayout.bbox` carries half the diff spacing on each side.

A device with one drain strip (nf <= 2) may leave out its D rail (`MosSpec.d_rail`): the D rail
crosses every gate between the diffusion and the gate contacts, so it couples drain to gate
(about 0.15 fF for W 0.42 L 1, Magic) and holds the gate contacts ~0.4 um off the diffusion.
Without it the G rail comes down to li.3 over the strips and the cell lands on the drain strip.
"""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb
import sky130_hdl21 as s130

from .. import kit
from ..errors import AlevelError, RuleError
from .. import geom
from ..geom import DBU, down, r, sd_column, u, up


# --------------------------------------------------------------------------- spec
KINDS = ("n", "p")


@dataclass(frozen=True)
class MosSpec:
    """A 1.8 V core device. w is the width of ONE finger (um), l the gate length (um)."""

    kind: str  # "n" (nfet_01v8) or "p" (pfet_01v8)
    w: float
    l: float
    nf: int = 1
    tap: bool = True  # draw the body tap rail; without it the cell must tap the body itself
    d_rail: bool = True  # draw the D rail; without it (nf <= 2) the cell lands on the drain strip

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise AlevelError(
                f"unknown device kind {self.kind!r}: use 'n' (nfet_01v8) or 'p' (pfet_01v8)"
            )
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise RuleError(f"nf = {self.nf!r}: the number of fingers is a whole number >= 1")
        if not self.d_rail and self.nf > 2:
            raise RuleError(f"nf = {self.nf} has {(self.nf + 1) // 2} drain strips: only a device "
                            "with one (nf <= 2) can leave out its D rail (d_rail=False)")
        what_w, what_l = "w (width per finger)", "l (gate length)"
        w = kit.at_least(kit.on_grid(self.w, what_w), "difftap.2", what_w)
        l = kit.at_most_model_l(kit.at_least(kit.on_grid(self.l, what_l), "poly.1a", what_l), what_l)
        # store the grid value so that 0.1 + 0.32 and 0.42 make the same device
        object.__setattr__(self, "w", round(w, 4))
        object.__setattr__(self, "l", round(l, 4))

    @property
    def total_w(self) -> float:
        return round(self.w * self.nf, 4)

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.kind}fet_01v8"

    @property
    def name(self) -> str:
        """A cell name that tells the device, e.g. nfet_w1_l0p15_nf2."""
        w, l = (f"{v:g}".replace(".", "p") for v in (self.w, self.l))
        return f"{self.kind}fet_w{w}_l{l}_nf{self.nf}"


# --------------------------------------------------------------------------- Hdl21 twin
def hdl21_device(spec: MosSpec) -> h.ExternalModuleCall:
    """The kit primitive for the spec; connect it with d=, g=, s=, b=.

    sky130-hdl21 wants plain floats in um (an SI value is emitted unscaled) and the TOTAL width
    when nf > 1 (the kit notes)."""
    prim = s130.primitives.NMOS_1p8V_STD if spec.kind == "n" else s130.primitives.PMOS_1p8V_STD
    return prim(s130.MosParams(w=spec.total_w, l=spec.l, nf=spec.nf))


def hdl21_module(spec: MosSpec, name: str | None = None) -> h.Module:
    """The device alone in a module with ports d g s b: the schematic twin of `draw_mos`."""
    m = h.Module(name=name or spec.name)
    m.d, m.g, m.s, m.b = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    m.x = hdl21_device(spec)(d=m.d, g=m.g, s=m.s, b=m.b)
    return m


# --------------------------------------------------------------------------- layout
@dataclass(frozen=True)
class MosLayout:
    """Where a drawn device can be reached. Boxes are li1, in dbu, in the cell's coordinates.

    terminals["s"] / ["d"]: the rail first, then each S (D) strip from left to right; without
    a D rail (d_rail=False) terminals["d"] is the one drain strip alone, so rail("d") is the strip;
    terminals["g"] / ["b"]: the gate rail / the tap rail (no "b" box without a tap).
    bbox: the abutment box: same-kind devices placed box to box keep every spacing rule."""

    spec: MosSpec
    terminals: dict[str, tuple[kdb.Box, ...]]
    bbox: kdb.Box

    def rail(self, terminal: str) -> kdb.Box:
        return self.terminals[terminal][0]


def draw_mos(cell: kdb.Cell, spec: MosSpec, trans: kdb.Trans | None = None) -> MosLayout:
    """Draw the device into `cell` (placed by `trans`, in dbu) and return its terminals."""
    layout = cell.layout()
    geom.check_dbu(layout)
    trans = trans or kdb.Trans()
    extent = kdb.Box()

    def put(layer: kit.Layer, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        nonlocal extent
        box = kdb.Box(x0, y0, x1, y1)
        extent += box
        box = box.transformed(trans)
        cell.shapes(geom.layer(layout, layer)).insert(box)
        return box

    is_p = spec.kind == "p"
    w, l, nf = u(spec.w), u(spec.l), spec.nf
    lc, lcs = r("licon.1"), r("licon.2")
    li5 = r("li.5")
    rail_h = max(r("li.1"), r("ct.1"))  # an mcon fits on every rail
    # rails next to each other: li spacing, and room for both met1 landings (m1.4 each side)
    track = max(r("li.3"), r("m1.2") + 2 * r("m1.4"))

    # x: diffusion past the outer gates and between gates holds a licon column clear of the gates
    ext = max(r("poly.7"), r("licon.11") + lc + r("licon.5a"))
    sd = max(r("poly.2"), 2 * r("licon.11") + lc)
    pitch = l + sd
    width = 2 * ext + nf * l + (nf - 1) * sd
    gate_x = [ext + i * pitch for i in range(nf)]
    strip_x = [ext - r("licon.11") - lc + j * pitch for j in range(nf + 1)]  # licon left edges
    left, right = strip_x[0], strip_x[-1] + lc  # every rail spans this

    # y: the S/D licon column (sd_column); this device's li1 strips end li.5 past the column's ends
    col = sd_column(w)
    ncon, c_lo = col.ncon, col.c_lo
    enc = r("licon.5c")  # the tap strip's licon enclosure across it
    c_hi = c_lo + col.column
    strip_lo, strip_hi = c_lo - li5, c_hi + li5
    s_rail = (strip_lo - r("li.3") - rail_h, strip_lo - r("li.3"))  # clear of the D strips
    d_rail = (strip_hi + r("li.3"), strip_hi + r("li.3") + rail_h)  # clear of the S strips
    g_lo = max(
        d_rail[1] + track if spec.d_rail else strip_hi + r("li.3"),
        w + r("licon.14"),
        # Magic keeps a poly contact off the psdm of p-diff (licon.9 + psdm.5a, the kit notes)
        w + (r("licon.9") + r("nsd.5a") if is_p else 0),
    )
    g_hi = g_lo + lc

    diff_imp, tap_imp = (kit.NSDM, kit.PSDM) if not is_p else (kit.PSDM, kit.NSDM)
    imp = r("nsd.5a")  # nsd.5a = psd.5a
    # half the diff spacing on each side, so abutted devices keep difftap.3; implants and nwell
    # reach the edge so that they merge with the neighbour's instead of leaving a nsd.2 gap
    margin = max(up((r("difftap.3") + 1) // 2), imp)
    if is_p:
        margin = max(margin, r("difftap.8"), r("difftap.10"))

    # diffusion, implant, gates, gate contacts
    put(kit.DIFF, 0, 0, width, w)
    put(diff_imp, -margin, -imp, width + margin, w + imp)
    g_licons = []
    for gx in gate_x:
        put(kit.POLY, gx, -r("poly.8"), gx + l, g_lo)
        lx = gx + down((l - lc) // 2)
        put(kit.LICON, lx, g_lo, lx + lc, g_hi)
        g_licons.append(lx)
    put(
        kit.POLY,
        min(gate_x[0], g_licons[0] - r("licon.8a")),
        g_lo - r("licon.8"),
        max(gate_x[-1] + l, g_licons[-1] + lc + r("licon.8a")),
        g_hi + r("licon.8"),
    )
    npc = r("npc.5")
    put(kit.NPC, g_licons[0] - npc, g_lo - npc, g_licons[-1] + lc + npc, g_hi + npc)
    g_rail = put(kit.LI, left, g_lo, right, g_hi)

    # S/D strips: contacts, li strips hanging from their rail
    strips: dict[str, list[kdb.Box]] = {"s": [], "d": []}
    for j, x in enumerate(strip_x):
        for k in range(ncon):
            y = c_lo + k * (lc + lcs)
            put(kit.LICON, x, y, x + lc, y + lc)
        if j % 2 == 0:
            strips["s"].append(put(kit.LI, x, s_rail[0], x + lc, strip_hi))
        else:
            d_top = d_rail[1] if spec.d_rail else strip_hi
            strips["d"].append(put(kit.LI, x, strip_lo, x + lc, d_top))
    terminals = {"s": (put(kit.LI, left, s_rail[0], right, s_rail[1]), *strips["s"])}
    if spec.d_rail:
        terminals["d"] = (put(kit.LI, left, d_rail[0], right, d_rail[1]), *strips["d"])
    else:
        terminals["d"] = tuple(strips["d"])
    terminals["g"] = (g_rail,)

    # body tap strip under the S rail; the implants of diff and tap meet at y = -imp
    if spec.tap:
        tenc = r("licon.7")
        b_hi = min(s_rail[0] - track, -r("difftap.3") - enc)
        b_lo = b_hi - lc
        tap_lo = b_lo - enc  # licon.7 along the strip, licon.5c across it
        put(kit.TAP, 0, tap_lo, width, b_hi + enc)
        put(tap_imp, -margin, tap_lo - imp, width + margin, -imp)
        nb = (width - 2 * tenc + lcs) // (lc + lcs)
        x0 = down((width - nb * lc - (nb - 1) * lcs) // 2)
        for k in range(nb):
            x = x0 + k * (lc + lcs)
            put(kit.LICON, x, b_lo, x + lc, b_hi)
        terminals["b"] = (put(kit.LI, left, b_lo, right, b_hi),)
    else:
        terminals["b"] = ()

    if is_p:
        nw_lo = (tap_lo - r("difftap.10")) if spec.tap else -r("difftap.8")
        put(kit.NWELL, -margin, nw_lo, width + margin, w + r("difftap.8"))
    bbox = kdb.Box(-margin, extent.bottom, width + margin, extent.top).transformed(trans)
    return MosLayout(spec, terminals, bbox)


# --------------------------------------------------------------------------- helpers for cells
def land_met1(cell: kdb.Cell, li_box: kdb.Box, count: int | None = None) -> kdb.Box:
    """Drop mcons along the long side of an li1 box (as many as fit, or at most `count`) and cover
    them with met1; returns the met1 box (dbu)."""
    layout = cell.layout()
    geom.check_dbu(layout)
    ct, cts = r("ct.1"), r("ct.2")
    horizontal = li_box.width() >= li_box.height()
    along = li_box.width() if horizontal else li_box.height()
    across = li_box.height() if horizontal else li_box.width()
    if across < ct or along < ct:
        raise RuleError(
            f"li1 box {across * DBU:g} x {along * DBU:g} um holds no mcon"
            f" (rule ct.1: {ct * DBU:g} um)"
        )
    # mcons keep m1.5 from the ends of the li box, so met1 stays over its li1 (unless m1.6 needs
    # more) and the landings on all rails and strips of a device keep m1.2 together
    n = max(1, (along - 2 * r("m1.5") + cts) // (ct + cts))
    n = n if count is None else max(1, min(n, count))
    span = n * ct + (n - 1) * cts
    a0 = down((along - span) // 2)
    c0 = down((across - ct) // 2)
    # met1: m1.4 all round, m1.5 at the ends, long enough for m1.6 (area)
    m_across = ct + 2 * r("m1.4")
    m_along = max(span + 2 * r("m1.5"), up(-(-round(kit.rule("m1.6") / DBU**2) // m_across)))
    m0 = down(a0 + (span - m_along) // 2)

    def box(a_lo: int, c_lo: int, a_len: int, c_len: int) -> kdb.Box:
        if horizontal:
            return kdb.Box(li_box.left + a_lo, li_box.bottom + c_lo, li_box.left + a_lo + a_len,
                           li_box.bottom + c_lo + c_len)
        return kdb.Box(li_box.left + c_lo, li_box.bottom + a_lo, li_box.left + c_lo + c_len,
                       li_box.bottom + a_lo + a_len)

    for k in range(n):
        cell.shapes(geom.layer(layout, kit.MCON)).insert(box(a0 + k * (ct + cts), c0, ct, ct))
    met1 = box(m0, c0 - r("m1.4"), m_along, m_across)
    cell.shapes(geom.layer(layout, kit.MET1)).insert(met1)
    return met1


def add_pins(
    cell: kdb.Cell,
    device: MosLayout,
    names: dict[str, str] | None = None,
    layer: kit.Layer = kit.LI,
) -> None:
    """Mark terminal rails as ports: pin shape and text on the pin purpose (the kit notes: labels on the
    label purpose are not ports). Default names D G S B on the li1 rails."""
    layout = cell.layout()
    pin = geom.layer(layout, kit.PIN_OF[layer])
    for t, name in (names or {"d": "D", "g": "G", "s": "S", "b": "B"}).items():
        box = device.rail(t)
        cell.shapes(pin).insert(box)
        cell.shapes(pin).insert(kdb.Text(name, kdb.Trans(box.center().x, box.center().y)))
