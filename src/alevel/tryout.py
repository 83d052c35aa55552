"""tryout: a small block made of the five primitives, each placed as a cell instance, to prove that a
block can place them and still match in LVS with sizes, level by level.

The circuit is the input half of a latched comparator, small but real:

    ring   the guard ring's own cell: its probe nfet, diode-connected (D = G = BIAS, S = VSS), sets BIAS
    moscap nfet MOS-cap array on BIAS (G = BIAS, B = VSS): the bias node's decoupling
    stack  four nfets in series, gates joined on BIAS: the tail current source (one long, weak device)
    pair   nfet input pair, one-row common centroid: GA = INP, GB = INN, S = TAIL, drains XA / XB
    latch  the cross-coupled pfet load on XA / XB, source (its ring) on VDD

    ports: INP INN XA XB BIAS VDD VSS

Each primitive is drawn by its own generator into a cell of the block named as the generator names
it, and its Hdl21 twin is the same-named module: Magic extracts the block hierarchically and netgen
compares each primitive's cell with its module, then the block. The nets run as met2 drops from the
pins to met1 buses above the cells (alevel.primitives.place.Router); two short li1 bridges inside the
ring's cell make its probe a diode (D to G) and tie its source to the ring (S to B).
"""
from __future__ import annotations

import hdl21 as h
import klayout.db as kdb

from . import geom, kit, library
from .geom import Pen, r
from .primitives.base import Generator, new_top
from .primitives.place import Placed, Router, cell_for, place, twin

CELL = "tryout"
PORTS = ("INP", "INN", "XA", "XB", "BIAS", "VDD", "VSS")
GAP = 2 * r("m2.2") + 2 * r("m1.2")  # between placed cells: their rings' met1 and the drops keep clear


@h.paramclass
class TryoutParams:
    """No parameters: the block is one fixed arrangement of each primitive's default-like instance."""


def members() -> list[tuple[str, str, dict]]:
    """(instance name, primitive, parameters) from left to right."""
    return [
        ("xring", "ring", dict(kind="p", content_w=2.0, content_h=2.0)),
        ("xcap", "moscap", dict(kind="n", w=1.0, l=1.0, rows=1, cols=2)),
        ("xtail", "stack", dict(kind="n", w=0.84, l=0.5, n=4)),
        ("xpair", "pair", dict(kind="n", w=1.0, l=0.5, nf=4, pattern="centroid")),
        ("xload", "latch", dict(w=1.0, l=0.15, nfa=2, nfb=2)),
    ]


# (instance, pin) -> block net
CONNECT = {
    "xring": {"D": "BIAS", "G": "BIAS", "S": "VSS", "B": "VSS"},
    "xcap": {"G": "BIAS", "B": "VSS"},
    "xtail": {"D": "TAIL", "G": "BIAS", "S": "VSS", "B": "VSS"},
    "xpair": {"DA": "XA", "DB": "XB", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"},
    "xload": {"DA": "XA", "DB": "XB", "S": "VDD"},
}
# pins joined inside a cell by the block's own li1 (the ring's probe), so not routed to a bus
BRIDGED = {("xring", "D"), ("xring", "S")}


def check(p: TryoutParams) -> TryoutParams:
    return p


def cell_name(_p: TryoutParams) -> str:
    return CELL


def ports(_p: TryoutParams) -> tuple[str, ...]:
    return PORTS


def _gens() -> dict[str, Generator]:
    return {prim: library.generator(prim) for _, prim, _ in members()}


def schematic(p: TryoutParams) -> h.Module:
    gens = _gens()
    m = h.Module(name=CELL)
    nets = {n: h.Inout() for n in PORTS}
    for n, s in nets.items():
        setattr(m, n, s)
    m.TAIL = h.Signal()
    modules: dict[str, h.Module] = {}
    for inst, prim, values in members():
        gen = gens[prim]
        mod = twin(modules, gen, gen.make(**values))
        setattr(m, inst, mod(**{pin: getattr(m, net) for pin, net in CONNECT[inst].items()}))
    return m


def draw(p: TryoutParams) -> kdb.Layout:
    gens = _gens()
    layout, top = new_top(CELL)
    pen = Pen(top, CELL)
    placed: dict[str, Placed] = {}
    x = 0
    for inst, prim, values in members():
        gen = gens[prim]
        params = gen.make(**values)
        box = cell_for(layout, gen, params).bbox()  # its lower left corner goes to (x, 0)
        placed[inst] = place(top, gen, params, kdb.Trans(x - box.left, -box.bottom), inst)
        x = placed[inst].bbox.right + GAP
    _bridge_probe(pen, placed["xring"])
    nets: dict[str, list] = {}
    for inst, conns in CONNECT.items():
        for pin, net in conns.items():
            if (inst, pin) not in BRIDGED:
                nets.setdefault(net, []).append(placed[inst].pin(pin))
    top_y = max(pl.bbox.top for pl in placed.values())
    buses = Router(pen, top_y).route(nets)
    for net, bus in buses.items():
        if net in PORTS:
            pen.pin(net, bus, kit.MET1)
    pen.boundary()
    return layout


def _bridge_probe(pen: Pen, ring: Placed) -> None:
    """li1 inside the ring's cell: the probe's drain strip up to its gate rail (a diode), and its
    source rail down to the ring's li1 (the source on the body, VSS)."""
    d, g, s, b = (ring.pin(n).box for n in ("D", "G", "S", "B"))
    pen.box(kit.LI, d.left, d.top - r("li.1"), d.right, g.bottom + r("li.1"))
    # the ring's li1 lies under its met1 pin (bottom side); the source rail reaches down to it
    x0 = s.center().x - r("li.1") // 2
    pen.box(kit.LI, geom.down(x0), b.top - r("li.1"), geom.down(x0) + r("li.1"), s.bottom + r("li.1"))


GENERATOR = Generator(
    name="tryout", params=TryoutParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="the five primitives placed as cell instances: input half of a latched comparator",
    rings=lambda p: True,
)
