"""Our own guard-ring check, in klayout.db: `python -m alevel.signoff.ringcheck GDS CELL`.

For every device group of the cell (one merged diff polygon that carries gates: poly AND diff) it
finds a ring (a merged tap polygon whose hole holds the whole group) and proves that the ring is

    closed        the tap polygon has a hole around the group (else: open, with the uncovered
                  stretch of its frame; or no ring at all)
    of its kind   nfet group (diff outside nwell): a p+ ring, tap under psdm and off the nwell;
                  pfet group (diff in nwell): an n+ ring, tap under nsdm inside the group's nwell
    contacted     along every edge of the hole: licons under li1 in the band of the ring outside
                  that edge leave no stretch of the edge longer than CONTACT_GAP_MAX uncontacted
                  (and mcons under met1 the same when the ring's net carries met1 over the tap)
    pinned        the ring's net (tap, licon, li1, mcon, met1, via, met2; with any poly, or diff
                  outside a gate, that its licons touch) holds a text on a pin purpose (67/16,
                  68/16, 69/16) on a shape of its metal, over a pin shape

and exits 0 when every group passes, 1 naming what is missing and where (um), 2 on bad input.
The hierarchy is flattened; lengths are in the layout's database units until they are reported.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..errors import ToolError
from ._run import read_gds

# um: every point of the tap lies within 0.5 um of a contact along the ring, so that the ring's
# resistance is set by its contacts, not by the tap diffusion's sheet resistance.
CONTACT_GAP_MAX = 1.0

NEEDS = {"nfet": "p", "pfet": "n"}  # device kind -> ring kind it needs
RING_NAME = {"p": "a p+ ring (tap under psdm, in the substrate)", "n": "an n+ ring (tap under nsdm, in the nwell)"}
PIN_LAYERS = ((kit.LI_PIN, "li1"), (kit.MET1_PIN, "met1"), (kit.MET2_PIN, "met2"))
LABEL_LAYERS = ((kit.LI_LABEL, "li1"), (kit.MET1_LABEL, "met1"), (kit.MET2_LABEL, "met2"))
# the ring's net: which layers each contact layer joins; "sd" is diff outside the gates (a gate
# splits its diff into source and drain: the flood must not cross the channel)
CONNECTS = {"licon": ("tap", "sd", "poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
SIDES = {(0, -1): "bottom", (1, 0): "right", (0, 1): "top", (-1, 0): "left"}  # outward normal -> side
ORDER = ("bottom", "right", "top", "left")


@dataclass
class GroupReport:
    """One device group and its ring. Lengths in um; gaps: the longest contact-free stretch per
    side of the ring (mcon_gaps is None when the ring carries no met1)."""

    kind: str  # "nfet" | "pfet"
    bbox: tuple[float, float, float, float]
    ring_bbox: tuple[float, float, float, float] | None = None
    ring_kind: str | None = None  # "p" | "n" | what the enclosing tap is instead
    pins: list[str] = field(default_factory=list)
    licon_gaps: dict[str, float] = field(default_factory=dict)
    mcon_gaps: dict[str, float] | None = None


@dataclass
class RingReport:
    gds: str
    cell: str
    groups: list[GroupReport] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems

    def __str__(self) -> str:
        rings = {g.ring_bbox for g in self.groups if g.ring_bbox}
        head = (f"ringcheck {self.cell} ({self.gds}): {'PASS' if self.ok else 'FAIL'}, "
                f"{len(self.groups)} device group(s), {len(rings)} ring(s), {len(self.problems)} problem(s)")
        lines = [head]
        for i, g in enumerate(self.groups, 1):
            ring = (f"{g.ring_kind} ring {_fmt_box(g.ring_bbox)}" if g.ring_bbox else "no ring")
            line = f"  group {i}: {g.kind} {_fmt_box(g.bbox)}; {ring}"
            if g.pins:
                line += f"; pin {', '.join(g.pins)}"
            if g.licon_gaps:
                line += "; longest licon gap " + _fmt_gaps(g.licon_gaps)
            if g.mcon_gaps:
                line += "; longest mcon gap " + _fmt_gaps(g.mcon_gaps)
            lines.append(line)
        lines += [f"  FAIL: {p}" for p in self.problems]
        return "\n".join(lines)


def _fmt_box(b: tuple[float, float, float, float] | None) -> str:
    return "-" if b is None else f"({b[0]:g}, {b[1]:g})-({b[2]:g}, {b[3]:g}) um"


def _fmt_gaps(gaps: dict[str, float]) -> str:
    return ", ".join(f"{side} {v:g}" for side, v in gaps.items()) + " um"


# --------------------------------------------------------------------------- input
def _load(gds: str | Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    layout, top = read_gds(gds, cell, "ringcheck")
    if top.bbox().empty():
        raise ToolError(f"ringcheck: cell {cell!r} in {gds} is empty (no shapes, none in its subcells)")
    return layout, top


class _Flat:
    """The cell's layers, flattened and merged."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        lays = {"nwell": kit.NWELL, "diff": kit.DIFF, "tap": kit.TAP, "poly": kit.POLY, "licon": kit.LICON,
                "psdm": kit.PSDM, "nsdm": kit.NSDM, "li1": kit.LI, "mcon": kit.MCON, "met1": kit.MET1,
                "via": kit.VIA1, "met2": kit.MET2}
        self.r = {name: self.region(lay) for name, lay in lays.items()}
        self.r["sd"] = self.r["diff"] - self.r["poly"]

    def _index(self, lay: kit.Layer) -> int | None:
        return self.layout.find_layer(lay.layer, lay.datatype)

    def region(self, lay: kit.Layer) -> kdb.Region:
        i = self._index(lay)
        return kdb.Region() if i is None else kdb.Region(self.cell.begin_shapes_rec(i)).merged()

    def texts(self, lay: kit.Layer) -> list[tuple[str, kdb.Point]]:
        i = self._index(lay)
        if i is None:
            return []
        return [(t.string, kdb.Point(t.x, t.y)) for t in kdb.Texts(self.cell.begin_shapes_rec(i)).each()]

    def um(self, v: float) -> float:
        return round(v * self.dbu, 4)

    def pt(self, x: float, y: float) -> str:
        return f"({self.um(x):g}, {self.um(y):g})"

    def box(self, b: kdb.Box) -> tuple[float, float, float, float]:
        return (self.um(b.left), self.um(b.bottom), self.um(b.right), self.um(b.top))

    def where(self, b: kdb.Box) -> str:
        return _fmt_box(self.box(b))


# --------------------------------------------------------------------------- rings
def _holes(tap: kdb.Polygon) -> list[kdb.Polygon]:
    if tap.holes() == 0:
        return []
    hull = kdb.Region(kdb.Polygon(list(tap.each_point_hull())))
    return list((hull - kdb.Region(tap)).each())


def _tap_kind(f: _Flat, tap: kdb.Polygon) -> str:
    """'p', 'n', or what the tap is instead (in words)."""
    t = kdb.Region(tap)
    p_imp, n_imp = (t - f.r["psdm"]).is_empty(), (t - f.r["nsdm"]).is_empty()
    if p_imp and not n_imp:
        return "p" if t.interacting(f.r["nwell"]).is_empty() else "p+ tap touching the nwell"
    if n_imp and not p_imp:
        return "n" if (t - f.r["nwell"]).is_empty() else "n+ tap not inside the nwell"
    return "tap under neither psdm nor nsdm alone"


@dataclass
class _Side:
    label: str  # bottom / right / top / left (with its coordinate when two edges face alike), or the edge
    edge: kdb.Edge
    band: kdb.Region  # the ring's tap outside this edge


def _sides(f: _Flat, tap: kdb.Polygon, hole: kdb.Polygon) -> list[_Side]:
    """Each edge of the hole with the band of the ring outside it (the edge extruded outward up to
    the tap's outer boundary, cut to the tap polygon)."""
    pts = list(hole.each_point_hull())
    area2 = sum(a.x * b.y - b.x * a.y for a, b in zip(pts, pts[1:] + pts[:1]))
    sign = 1 if area2 < 0 else -1  # clockwise: the hole is right of each edge, the ring left of it
    depth = 2 * max(tap.bbox().width(), tap.bbox().height())
    tap_r = kdb.Region(tap)
    out: list[_Side] = []
    for e in hole.each_edge():
        dx, dy = e.dx(), e.dy()
        length = math.hypot(dx, dy)
        nx, ny = -dy / length * sign, dx / length * sign  # outward: into the ring

        def slab(d: float) -> kdb.Region:
            off = kdb.Vector(round(nx * d), round(ny * d))
            return kdb.Region(kdb.Polygon([e.p1, e.p2, e.p2 + off, e.p1 + off]))

        band = (slab(depth) & tap_r).overlapping(slab(2))
        name = SIDES.get((round(nx), round(ny))) if dx == 0 or dy == 0 else None
        label = name or f"edge {f.pt(e.p1.x, e.p1.y)}-{f.pt(e.p2.x, e.p2.y)}"
        out.append(_Side(label, e, band))
    out.sort(key=lambda s: (ORDER.index(s.label) if s.label in ORDER else len(ORDER), s.edge.p1.x, s.edge.p1.y))
    names = [s.label for s in out]
    for s in out:
        if names.count(s.label) > 1:  # a rectilinear hole: two edges face the same way
            at = f"y={f.um(s.edge.p1.y):g}" if s.label in ("bottom", "top") else f"x={f.um(s.edge.p1.x):g}"
            s.label = f"{s.label} {at}"
    return out


def _longest_gap(e: kdb.Edge, contacts: kdb.Region) -> tuple[float, float, float]:
    """(length, t0, t1) in dbu of the longest stretch of edge e, its ends included, that no
    contact covers when projected onto it; t from e.p1."""
    length = math.hypot(e.dx(), e.dy())
    ux, uy = e.dx() / length, e.dy() / length
    spans = []
    for poly in contacts.each():
        ts = [(p.x - e.p1.x) * ux + (p.y - e.p1.y) * uy for p in poly.each_point_hull()]
        lo, hi = max(0.0, min(ts)), min(length, max(ts))
        if hi > lo:
            spans.append((lo, hi))
    best, reach = (0.0, 0.0, 0.0), 0.0
    for lo, hi in sorted(spans) + [(length, length)]:
        if lo - reach > best[0]:
            best = (lo - reach, reach, lo)
        reach = max(reach, hi)
    return best


def _union(regions) -> kdb.Region:
    out = kdb.Region()
    for r in regions:
        out += r
    return out


def _net(f: _Flat, tap: kdb.Polygon) -> dict[str, kdb.Region]:
    """The ring's net, layer by layer: flooded from the tap polygon through the contact layers."""
    net = {name: kdb.Region() for name in f.r}
    seed = kdb.Region(tap)
    net["tap"] = seed
    count = -1
    while count != (count := sum(r.count() for r in net.values())):  # each pass only adds: it ends
        for via, layers in CONNECTS.items():
            net[via] = f.r[via].overlapping(_union(net[lay] for lay in layers))
        for lay in {lay for layers in CONNECTS.values() for lay in layers}:
            vias = _union(net[via] for via, layers in CONNECTS.items() if lay in layers)
            net[lay] = f.r[lay].overlapping(vias) + (seed if lay == "tap" else kdb.Region())
    net["tap"] = net["tap"].merged()
    return net


@dataclass
class _Ring:
    """What the check found on one ring (shared by the groups inside it)."""

    pins: list[str] = field(default_factory=list)
    licon_gaps: dict[str, float] = field(default_factory=dict)
    mcon_gaps: dict[str, float] | None = None
    problems: list[str] = field(default_factory=list)


def _check_ring(f: _Flat, tap: kdb.Polygon, hole: kdb.Polygon, kind: str) -> _Ring:
    ring = _Ring()
    name = f"the {'p+' if kind == 'p' else 'n+'} ring {f.where(tap.bbox())}"
    net = _net(f, tap)
    limit = CONTACT_GAP_MAX / f.dbu
    licons = f.r["licon"].inside(f.r["li1"])
    met1 = not net["met1"].overlapping(kdb.Region(tap)).is_empty()
    mcons = f.r["mcon"].inside(f.r["li1"]).inside(net["met1"]) if met1 else None
    ring.mcon_gaps = {} if met1 else None
    for side in _sides(f, tap, hole):
        e = side.edge
        for what, contacts, gaps in (("licons (under li1)", licons, ring.licon_gaps),
                                     ("mcons (under met1)", mcons, ring.mcon_gaps)):
            if contacts is None or gaps is None:
                continue
            gap, t0, t1 = _longest_gap(e, contacts.overlapping(side.band) & side.band)
            gaps[side.label] = f.um(gap)
            if gap > limit + 1e-6:
                ux, uy = e.dx() / math.hypot(e.dx(), e.dy()), e.dy() / math.hypot(e.dx(), e.dy())
                a = f.pt(e.p1.x + ux * t0, e.p1.y + uy * t0)
                b = f.pt(e.p1.x + ux * t1, e.p1.y + uy * t1)
                none = " (it has none)" if abs(gap - math.hypot(e.dx(), e.dy())) < 1e-6 else ""
                ring.problems.append(
                    f"{name}: its {side.label} side {f.pt(e.p1.x, e.p1.y)}-{f.pt(e.p2.x, e.p2.y)} um is not "
                    f"contacted: {what}{none} leave {f.um(gap):g} um uncontacted from {a} to {b} um "
                    f"(at most {CONTACT_GAP_MAX:g} um)")
    metals = {"li1": net["li1"], "met1": net["met1"], "met2": net["met2"]}
    for lay, metal in PIN_LAYERS:
        shapes = f.region(lay)
        for text, p in f.texts(lay):
            if any(q.inside(p) for q in metals[metal].each()) and any(q.inside(p) for q in shapes.each()):
                if text not in ring.pins:
                    ring.pins.append(text)
    if not ring.pins:
        labels = [f"{text!r} on {lay.name} {lay.layer}/{lay.datatype}" for lay, metal in LABEL_LAYERS
                  for text, p in f.texts(lay) if any(q.inside(p) for q in metals[metal].each())]
        hint = f" (only the label(s) {', '.join(labels)}: labels are not ports)" if labels else ""
        ring.problems.append(
            f"{name} is connected to no pin: its net (tap, li1, met1, met2) carries no text on a pin "
            f"purpose (li1 67/16, met1 68/16, met2 69/16) over a pin shape{hint}")
    return ring


def _open_at(f: _Flat, tap: kdb.Polygon) -> str:
    """Where the frame of an open ring (its tap's bounding box outline) is not covered by its tap."""
    b = tap.bbox()
    outline = kdb.Region(b) - kdb.Region(b.enlarged(-1, -1))
    spots = []
    for q in (outline - kdb.Region(tap)).each():
        s = q.bbox()
        if s.width() <= 1 and s.left in (b.left, b.right - 1):
            side, x = ("left", b.left) if s.left == b.left else ("right", b.right)
            spots.append(f"its {side} side at x = {f.um(x):g}, y {f.um(s.bottom):g}..{f.um(s.top):g} um "
                         f"({f.um(s.height()):g} um)")
        elif s.height() <= 1 and s.bottom in (b.bottom, b.top - 1):
            side, y = ("bottom", b.bottom) if s.bottom == b.bottom else ("top", b.top)
            spots.append(f"its {side} side at y = {f.um(y):g}, x {f.um(s.left):g}..{f.um(s.right):g} um "
                         f"({f.um(s.width()):g} um)")
        else:
            spots.append(f"{f.where(s)}")
    return "; ".join(spots) if spots else f"somewhere inside {f.where(b)} (its outline is covered)"


# --------------------------------------------------------------------------- check
def check(gds: str | Path, cell: str) -> RingReport:
    """The ring check of `cell` in `gds`. Raises ToolError on bad input (no file, not a GDS,
    no such cell, an empty cell); a cell without devices is a failed report."""
    layout, top = _load(gds, cell)
    f = _Flat(layout, top)
    report = RingReport(str(gds), cell)
    gates = f.r["poly"] & f.r["diff"]
    groups = sorted(f.r["diff"].overlapping(gates).each(), key=lambda g: (g.bbox().bottom, g.bbox().left))
    if not groups:
        report.problems.append(f"no devices in {cell}: no diff polygon carries a gate (poly over diff), "
                               "so there is nothing the ring check could prove")
        return report
    taps = list(f.r["tap"].each())
    kinds = [_tap_kind(f, t) for t in taps]
    holes = [_holes(t) for t in taps]
    rings: dict[tuple[int, int], _Ring] = {}
    for g in groups:
        gr = kdb.Region(g)
        kind = "pfet" if (gr - f.r["nwell"]).is_empty() else "nfet"
        rep = GroupReport(kind, f.box(g.bbox()))
        report.groups.append(rep)
        where = f"{kind} group {f.where(g.bbox())}"
        if kind == "nfet" and not gr.overlapping(f.r["nwell"]).is_empty():
            report.problems.append(f"{where}: its diff straddles the nwell edge")
        implant = "psdm" if kind == "pfet" else "nsdm"
        if not (gr - f.r[implant]).is_empty():
            report.problems.append(f"{where}: its diff is {'in' if kind == 'pfet' else 'outside'} the nwell but "
                                   f"not all under {implant}: neither a pfet_01v8 nor an nfet_01v8")
        need = NEEDS[kind]
        well = f.r["nwell"].covering(gr) if kind == "pfet" else kdb.Region()

        def right(i: int) -> bool:
            if kinds[i] != need:
                return False
            return need == "p" or (kdb.Region(taps[i]) - well).is_empty()

        around = [(i, j, h) for i in range(len(taps)) for j, h in enumerate(holes[i])
                  if not kdb.Region(h).covering(gr).is_empty()]
        around.sort(key=lambda a: a[2].area())  # innermost first
        good = [a for a in around if right(a[0])]
        if good:
            i, j, hole = good[0]
            if (i, j) not in rings:
                rings[i, j] = _check_ring(f, taps[i], hole, need)
                report.problems += rings[i, j].problems
            ring = rings[i, j]
            rep.ring_bbox, rep.ring_kind = f.box(taps[i].bbox()), need
            rep.pins, rep.licon_gaps, rep.mcon_gaps = ring.pins, ring.licon_gaps, ring.mcon_gaps
            continue
        if around:
            i = around[0][0]
            rep.ring_bbox, rep.ring_kind = f.box(taps[i].bbox()), kinds[i]
            there = RING_NAME.get(kinds[i], f"a {kinds[i]}")
            if kinds[i] == need:  # an n+ ring, but not in the group's nwell
                there = "an n+ ring in another nwell than the group's diff"
            report.problems.append(f"{where}: its ring {f.where(taps[i].bbox())} is the wrong kind: it is "
                                   f"{there}; {'an' if kind == 'nfet' else 'a'} {kind} group needs {RING_NAME[need]}")
            continue
        partial = [i for i in range(len(taps)) if right(i) and g.bbox().inside(taps[i].bbox())]
        if partial:
            i = max(partial, key=lambda k: taps[k].area())
            rep.ring_bbox, rep.ring_kind = f.box(taps[i].bbox()), need
            report.problems.append(f"{where}: its {'p+' if need == 'p' else 'n+'} ring {f.where(taps[i].bbox())} "
                                   f"is not closed: the tap leaves open {_open_at(f, taps[i])}")
            continue
        report.problems.append(f"{where}: no ring: no tap polygon surrounds it (it needs {RING_NAME[need]})")
    return report


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m alevel.signoff.ringcheck",
        description="Guard-ring check: every device group ringed by a closed tap ring of the right kind, "
                    "contacted along every side and connected to its pin. Exit 0 pass, 1 fail, 2 bad input.")
    ap.add_argument("gds", help="the GDS file")
    ap.add_argument("cell", help="the cell to check (its hierarchy is flattened)")
    args = ap.parse_args(argv)
    try:
        report = check(args.gds, args.cell)
    except ToolError as e:
        print(str(e), file=sys.stderr)
        return 2
    print(report)
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
