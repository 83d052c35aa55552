"""Our own matched-pair check, read from the GDS alone: `python -m alevel.signoff.centroid GDS CELL`.

For a pair of devices A and B of one kind (drains DA and DB by default) it finds

    the gates      poly AND diff of the cell, its subcells flattened in; the S/D pieces are diff NOT
                   poly, and each gate's neighbours are the pieces that share an edge with it
    the nets       S/D pieces, poly and tap join li1 through licon, li1 joins met1 through mcon,
                   met1 joins met2 through via (overlap with area); a net is named by the texts on
                   the pin purpose (li1 67/16, met1 68/16, met2 69/16) that lie on its metal
    each device    a gate with a neighbour on A's drain net is A's, on B's drain net B's; with
                   neither it is a dummy (counted, in no centroid); with both, or with neighbours
                   that are not one on each of two opposite sides, it is a problem
    orientation    a finger's axis is the direction of its channel width: vertical when its S/D
                   pieces lie left and right of it (for a normal finger, its long axis); every
                   finger must share one axis, and A's fingers must split between drain left and
                   drain right (bottom and top for horizontal fingers) as B's do
    centroids      of each device's gate area: the area-weighted mean of its gates' polygon
                   centroids, exact in dbu (fractions); their distance, dx and dy (B minus A), and
                   each device's gate area, which must be equal

and exits 0 when the centroids lie within the limit (by default the specification's
[pair.centroid_offset_max]) and nothing is wrong, 1 naming each problem, 2 when it cannot judge.
With --no-centroid (interdigitated pairs, not common-centroid) the offset is reported, not judged.
Only the GDS is read: the generator's own view of what it drew is never consulted.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..errors import AlevelError, ToolError
from ._run import read_gds

DEFAULT_DRAINS = {"A": "DA", "B": "DB"}
DEVICES = ("A", "B")
# conductors and the contact layer that joins them (a contact joins every conductor it overlaps with
# area); "sd" is diff outside the gates: a gate splits its diffusion, the channel conducts nothing here
CONDUCTORS = {"sd": None, "poly": kit.POLY, "tap": kit.TAP, "li1": kit.LI, "met1": kit.MET1, "met2": kit.MET2}
CONTACTS = {"licon": (kit.LICON, ("sd", "poly", "tap", "li1")), "mcon": (kit.MCON, ("li1", "met1")),
            "via": (kit.VIA1, ("met1", "met2"))}
PIN_LAYERS = ((kit.LI_PIN, "li1"), (kit.MET1_PIN, "met1"), (kit.MET2_PIN, "met2"))
LABEL_LAYERS = ((kit.LI_LABEL, "li1"), (kit.MET1_LABEL, "met1"), (kit.MET2_LABEL, "met2"))
OPPOSITE = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
AXIS = {"left": "vertical", "right": "vertical", "bottom": "horizontal", "top": "horizontal"}
SIDES_OF = {"vertical": ("left", "right"), "horizontal": ("bottom", "top")}
# float slack of offset_ok only: the limit arrives in metres and is converted to um, which leaves
# ~1e-18 um of rounding; 1e-9 um is a millionth of the database unit, so no layout lies in between
EPS_UM = 1e-9
GRID_CELL = 2000  # dbu: bucket size of the spatial index (a pair is a few hundred shapes)


# --------------------------------------------------------------------------- report
@dataclass
class Gate:
    """One gate (poly over diff). box in um; device "A", "B", "dummy" or "?" (a problem gate);
    axis "vertical"/"horizontal" (None when its S/D pieces are not on two opposite sides);
    drain: the side of its drain piece (left/right or bottom/top), None for dummies and problems;
    nets: the names of its neighbours' nets, side by side (left, right or bottom, top)."""

    box: tuple[float, float, float, float]
    device: str
    axis: str | None
    drain: str | None
    nets: tuple[str, ...]
    area_um2: float


@dataclass
class CentroidReport:
    gds: str
    cell: str
    drains: dict[str, str]
    gates: list[Gate] = field(default_factory=list)
    centroid: dict[str, tuple[float, float] | None] = field(default_factory=dict)  # um, per device
    area: dict[str, float] = field(default_factory=dict)  # um^2 of gate, per device
    offset_um: float | None = None  # |centroid B - centroid A|
    dx_um: float | None = None  # B minus A
    dy_um: float | None = None
    axis: str | None = None  # the fingers' common axis (the majority's, when they differ)
    orientation: dict[str, dict[str, int]] = field(default_factory=dict)  # device -> drain side -> count
    dummies: int = 0
    problems: list[str] = field(default_factory=list)
    limit_um: float | None = None  # set by check() when the offset is judged
    judged: bool = True

    @property
    def fingers(self) -> dict[str, int]:
        return {d: sum(1 for g in self.gates if g.device == d) for d in DEVICES}

    @property
    def ok(self) -> bool:
        """No problem, and (when judged against a limit) the offset within it."""
        if self.problems:
            return False
        if self.judged and self.limit_um is not None:
            return self.offset_um is not None and offset_ok(self.offset_um, self.limit_um)
        return True

    def lines(self) -> list[str]:
        if self.judged and self.limit_um is not None:
            within = self.offset_um is not None and offset_ok(self.offset_um, self.limit_um)
            how = f"offset {_f(self.offset_um)} um {'within' if within else 'beyond'} {self.limit_um:g} um"
        else:
            how = f"offset {_f(self.offset_um)} um (not judged)"
        head = (f"centroid check {self.cell} ({self.gds}): {'PASS' if self.ok else 'FAIL'}, {how}, "
                f"{len(self.problems)} problem(s)")
        n = self.fingers
        out = [head,
               f"  gates: {len(self.gates)} (A {n['A']}, B {n['B']}, dummies {self.dummies}); "
               f"fingers {self.axis or '-'}; drains A = {self.drains['A']}, B = {self.drains['B']}"]
        for d in DEVICES:
            c = self.centroid.get(d)
            where = f"({_f(c[0])}, {_f(c[1])}) um" if c else "-"
            split = ", ".join(f"{k} {v}" for k, v in self.orientation.get(d, {}).items()) or "-"
            out.append(f"  {d}: {n[d]} finger(s), gate area {_f(self.area.get(d, 0.0))} um^2, centroid {where}; "
                       f"drain {split}")
        out.append(f"  centroid offset |B - A| = {_f(self.offset_um)} um (dx {_f(self.dx_um)}, dy {_f(self.dy_um)} um)")
        for i, g in enumerate(self.gates, 1):
            drain = f", drain {g.drain}" if g.drain else ""
            out.append(f"    gate {i} {_box(g.box)}: {g.device}, {g.axis or 'no axis'}{drain}; "
                       f"S/D nets {' | '.join(g.nets) or '-'}")
        out += [f"  FAIL: {p}" for p in self.problems]
        return out

    def __str__(self) -> str:
        return "\n".join(self.lines())


def _f(v: float | None) -> str:
    return "-" if v is None else f"{round(v, 6):g}"


def _box(b: tuple[float, float, float, float]) -> str:
    return f"({_f(b[0])}, {_f(b[1])})-({_f(b[2])}, {_f(b[3])}) um"


def _split_words(split: dict[str, int], lead: bool) -> str:
    """{'left': 2, 'right': 2} -> '2 fingers with the drain left and 2 right' (lead) or '2 and 2'."""
    items = list(split.items())
    if lead:
        n, side = items[0][1], items[0][0]
        parts = [f"{n} finger{'' if n == 1 else 's'} with the drain {side}"] + [f"{v} {k}" for k, v in items[1:]]
    else:
        parts = [str(v) for _, v in items]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def offset_ok(offset_um: float, limit_um: float) -> bool:
    """The offset within the limit, both included (float rounding of the unit conversion aside)."""
    return offset_um <= limit_um + EPS_UM


def spec_limit_um() -> float:
    """The specification's [pair.centroid_offset_max], in um."""
    from ..spec.primitives import primitive_limit

    return round(float(primitive_limit("pair", "centroid_offset_max")) * 1e6, 9)


# --------------------------------------------------------------------------- input
def _load(gds: str | Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    layout, top = read_gds(gds, cell, "centroid check")
    return layout, top


def _check_drains(drains: dict[str, str]) -> dict[str, str]:
    if not isinstance(drains, dict) or sorted(drains) != sorted(DEVICES):
        raise AlevelError(f"centroid check: drains must name the drain pin of A and of B "
                          f"(e.g. {{'A': 'DA', 'B': 'DB'}}), not {drains!r}")
    if any(not isinstance(v, str) or not v for v in drains.values()) or drains["A"] == drains["B"]:
        raise AlevelError(f"centroid check: A's and B's drain pins must be two different names, not {drains!r}")
    return {d: drains[d] for d in DEVICES}


class _Index:
    """Polygons of one layer with a bucket grid over their bounding boxes."""

    def __init__(self, polys: list[kdb.Polygon]):
        self.polys = polys
        self.boxes = [p.bbox() for p in polys]
        self.grid: dict[tuple[int, int], list[int]] = {}
        for i, b in enumerate(self.boxes):
            for key in _cells(b):
                self.grid.setdefault(key, []).append(i)

    def near(self, b: kdb.Box) -> list[int]:
        """Indices of the polygons whose boxes touch b, in order."""
        found = {i for key in _cells(b) for i in self.grid.get(key, ())}
        return sorted(i for i in found if self.boxes[i].touches(b))


def _cells(b: kdb.Box):
    for gx in range(b.left // GRID_CELL, b.right // GRID_CELL + 1):
        for gy in range(b.bottom // GRID_CELL, b.top // GRID_CELL + 1):
            yield gx, gy


def _overlap(a: kdb.Polygon, b: kdb.Polygon) -> bool:
    """a and b share area (touching edges or corners is not a connection)."""
    if a.is_box() and b.is_box():
        return a.bbox().overlaps(b.bbox())
    return not (kdb.Region(a) & kdb.Region(b)).is_empty()


class _Nets:
    """Union-find over the merged polygons of every conductor and contact layer."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout, self.cell = layout, cell
        self.regions: dict[str, kdb.Region] = {}
        for name, lay in CONDUCTORS.items():
            if lay is not None:
                self.regions[name] = self.region(lay)
        self.regions["diff"] = self.region(kit.DIFF)
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        self.idx = {name: _Index(list(self.regions[name].each())) for name in CONDUCTORS}
        self.parent: dict[tuple[str, int], tuple[str, int]] = {}
        for name, (lay, joins) in CONTACTS.items():
            for k, c in enumerate(self.region(lay).each()):
                node = (name, k)
                for other in joins:
                    for i in self.idx[other].near(c.bbox()):
                        if _overlap(c, self.idx[other].polys[i]):
                            self.union(node, (other, i))
        self.names: dict[tuple[str, int], set[str]] = {}
        self.pins: dict[str, list[tuple[tuple[str, int], str, kdb.Point]]] = {}  # name -> (root, layer, at)
        self.stray: list[str] = []  # pin texts on no metal
        for lay, metal in PIN_LAYERS:
            for text, p in self.texts(lay):
                hits = [i for i in self.idx[metal].near(kdb.Box(p, p)) if self.idx[metal].polys[i].inside(p)]
                if not hits:
                    self.stray.append(f"{text!r} on {lay.name} {lay.layer}/{lay.datatype} at {self.pt(p)} um "
                                      f"lies on no {metal} shape")
                    continue
                root = self.find((metal, hits[0]))
                self.names.setdefault(root, set()).add(text)
                self.pins.setdefault(text, []).append((root, lay.name, p))

    def region(self, lay: kit.Layer) -> kdb.Region:
        i = self.layout.find_layer(lay.layer, lay.datatype)
        return kdb.Region() if i is None else kdb.Region(self.cell.begin_shapes_rec(i)).merged()

    def texts(self, lay: kit.Layer) -> list[tuple[str, kdb.Point]]:
        i = self.layout.find_layer(lay.layer, lay.datatype)
        if i is None:
            return []
        out = [(t.string, kdb.Point(t.x, t.y)) for t in kdb.Texts(self.cell.begin_shapes_rec(i)).each()]
        return sorted(out, key=lambda t: (t[0], t[1].x, t[1].y))

    def find(self, n: tuple[str, int]) -> tuple[str, int]:
        root = n
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while n != root:  # path compression
            self.parent[n], n = root, self.parent.get(n, n)
        return root

    def union(self, a: tuple[str, int], b: tuple[str, int]) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            lo, hi = sorted((ra, rb))  # the smaller node is the root: the same result in any order
            self.parent[hi] = lo

    def net_names(self, node: tuple[str, int]) -> set[str]:
        return self.names.get(self.find(node), set())

    def um(self, v: float) -> float:
        return v * self.layout.dbu

    def pt(self, p: kdb.Point) -> str:
        return f"({_f(self.um(p.x))}, {_f(self.um(p.y))})"

    def box(self, b: kdb.Box) -> tuple[float, float, float, float]:
        return (self.um(b.left), self.um(b.bottom), self.um(b.right), self.um(b.top))


# --------------------------------------------------------------------------- geometry
def _moments(poly: kdb.Polygon) -> tuple[int, int, int]:
    """(2 x area, 6 x area x cx, 6 x area x cy) of a polygon, exact integers in dbu; holes subtract."""
    def ring(pts: list[kdb.Point]) -> tuple[int, int, int]:
        a2 = mx = my = 0
        for p, q in zip(pts, pts[1:] + pts[:1]):
            cross = p.x * q.y - q.x * p.y
            a2 += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        return (a2, mx, my) if a2 >= 0 else (-a2, -mx, -my)

    a2, mx, my = ring(list(poly.each_point_hull()))
    for h in range(poly.holes()):
        ha2, hmx, hmy = ring(list(poly.each_point_hole(h)))
        a2, mx, my = a2 - ha2, mx - hmx, my - hmy
    return a2, mx, my


def _side(nx: float, ny: float) -> str:
    if abs(nx) >= abs(ny):
        return "right" if nx > 0 else "left"
    return "top" if ny > 0 else "bottom"


def _neighbours(nets: _Nets, gate: kdb.Polygon) -> dict[str, list[int]]:
    """Side of the gate -> S/D pieces that share an edge with it there (a 1 dbu slab outside each
    hull edge of the gate, overlapped with the pieces)."""
    pts = list(gate.each_point_hull())
    area2 = sum(a.x * b.y - b.x * a.y for a, b in zip(pts, pts[1:] + pts[:1]))
    sign = 1 if area2 < 0 else -1  # clockwise hull: the gate is right of each edge, outside is left
    sd = nets.idx["sd"]
    near = sd.near(gate.bbox())
    out: dict[str, list[int]] = {}
    for e in gate.each_edge(0):
        length = math.hypot(e.dx(), e.dy())
        nx, ny = -e.dy() / length * sign, e.dx() / length * sign
        off = kdb.Vector(round(nx), round(ny))
        slab = kdb.Region(kdb.Polygon([e.p1, e.p2, e.p2 + off, e.p1 + off]))
        for i in near:
            if not (slab & kdb.Region(sd.polys[i])).is_empty():
                side = out.setdefault(_side(nx, ny), [])
                if i not in side:
                    side.append(i)
    return out


# --------------------------------------------------------------------------- the check
def measure(gds: str | Path, cell: str, drains: dict[str, str] | None = None) -> CentroidReport:
    """Devices, orientation and gate-area centroids of the matched pair in `cell` of `gds`.

    Raises ToolError when it cannot judge: no GDS, not a GDS, no such cell, no gate in the cell,
    a drain pin that is on no net, a drain net that no gate touches."""
    drains = _check_drains(dict(DEFAULT_DRAINS if drains is None else drains))
    layout, top = _load(gds, cell)
    nets = _Nets(layout, top)
    report = CentroidReport(str(gds), cell, drains)
    gates = sorted((nets.regions["poly"] & nets.regions["diff"]).each(),
                   key=lambda g: (g.bbox().bottom, g.bbox().left, g.bbox().top, g.bbox().right))
    if not gates:
        raise ToolError(f"centroid check: cell {cell!r} in {gds} has no gate (no poly over diff): "
                        "there is no device to judge")
    for d, name in drains.items():
        if name not in nets.pins:
            pins = sorted(nets.pins)
            labels = [f"{text!r} on {lay.name}" for lay, _ in LABEL_LAYERS for text, _p in nets.texts(lay)
                      if text == name]
            hint = f"; it is only a label ({', '.join(labels)}): labels are not ports" if labels else ""
            stray = [s for s in nets.stray if s.startswith(repr(name))]
            hint += f"; {'; '.join(stray)}" if stray else ""
            raise ToolError(f"centroid check: drain pin {name!r} of {d} is not in {cell!r}: no text {name!r} on a "
                            f"pin purpose (li1 67/16, met1 68/16, met2 69/16) lies on its metal{hint}; "
                            f"pins found: {', '.join(pins) or 'none'}")
    for name, where in sorted(nets.pins.items()):
        roots = sorted({r for r, _, _ in where})
        if len(roots) > 1 and name in drains.values():
            spots = ", ".join(f"{lay} {nets.pt(p)}" for _, lay, p in where)
            report.problems.append(f"pin {name} names {len(roots)} nets that are not connected in the layout "
                                   f"(texts at {spots} um)")
    for root in sorted(nets.names):
        both = set(drains.values()) <= nets.names[root]
        if both:
            report.problems.append(f"one net carries both drain pins {drains['A']} and {drains['B']}: "
                                   "A's and B's drains are shorted")

    touched = {d: False for d in DEVICES}
    moments: dict[str, list[int]] = {d: [0, 0, 0] for d in DEVICES}
    axes: list[tuple[int, str]] = []
    for g in gates:
        where = _box(nets.box(g.bbox()))
        a2, mx, my = _moments(g)
        sides = _neighbours(nets, g)
        pieces = {s: ps for s, ps in sides.items() if ps}
        on = {s: set().union(*(nets.net_names(("sd", i)) for i in ps)) for s, ps in pieces.items()}
        has = {d: [s for s in on if drains[d] in on[s]] for d in DEVICES}
        for d in DEVICES:
            touched[d] |= bool(has[d])
        order = sorted(pieces, key=lambda s: ("left", "bottom", "right", "top").index(s))
        names = tuple(",".join(sorted(on[s])) or "(no pin)" for s in order)
        axis = None
        if len(pieces) == 2 and OPPOSITE[order[0]] == order[1] and all(len(ps) == 1 for ps in pieces.values()):
            axis = AXIS[order[0]]
            if pieces[order[0]] == pieces[order[1]]:
                axis = None
                report.problems.append(f"gate {where}: its two sides are one S/D piece (source and drain joined "
                                       "in the diffusion)")
        elif not pieces:
            report.problems.append(f"gate {where}: no S/D piece beside it (poly over diff with no diffusion "
                                   "on either side)")
        else:
            desc = "; ".join(f"{s}: {len(pieces[s])} piece(s)" for s in order)
            report.problems.append(f"gate {where}: its S/D pieces are not one on each of two opposite sides "
                                   f"({desc})")
        device, drain = "?", None
        if has["A"] and has["B"]:
            report.problems.append(f"gate {where}: it touches both drains, {drains['A']} and {drains['B']} "
                                   f"(S/D nets {' | '.join(names)})")
        elif has["A"] or has["B"]:
            d = "A" if has["A"] else "B"
            if len(has[d]) > 1:
                report.problems.append(f"gate {where}: {drains[d]} on both of its sides (source and drain shorted)")
            elif axis is not None:
                device, drain = d, has[d][0]
        elif axis is not None:
            device = "dummy"
        if device in DEVICES:
            for k in range(3):
                moments[device][k] += (a2, mx, my)[k]
        if axis is not None:
            axes.append((len(report.gates), axis))
        report.gates.append(Gate(nets.box(g.bbox()), device, axis, drain, names,
                                 a2 / 2 * nets.um(1) ** 2))
    report.dummies = sum(1 for g in report.gates if g.device == "dummy")
    for d in DEVICES:
        if not touched[d]:
            raise ToolError(f"centroid check: device {d} has no gate in {cell!r}: no gate's S/D piece is on the "
                            f"net of its drain pin {drains[d]} ({len(gates)} gate(s) found)")

    # orientation: one axis for every finger; A's drain sides split as B's
    count = {a: sum(1 for _, x in axes if x == a) for a in ("vertical", "horizontal")}
    report.axis = "horizontal" if count["horizontal"] > count["vertical"] else ("vertical" if axes else None)
    for i, a in axes:
        if a != report.axis:
            g = report.gates[i]
            report.problems.append(f"rotated finger {_box(g.box)} ({g.device}): {a}, while {count[report.axis]} "
                                   f"of the {len(axes)} fingers are {report.axis}")
    for d in DEVICES:
        split: dict[str, int] = {}
        for axis in ("vertical", "horizontal"):
            mine = [g for g in report.gates if g.device == d and g.axis == axis]
            if mine or axis == report.axis:
                for s in SIDES_OF[axis]:
                    split[s] = sum(1 for g in mine if g.drain == s)
        report.orientation[d] = split
    if report.orientation["A"] != report.orientation["B"]:
        report.problems.append(f"the fingers' orientation differs between the devices: "
                               f"A has {_split_words(report.orientation['A'], True)}, "
                               f"B {_split_words(report.orientation['B'], False)}")

    # centroids, exact: sum(6 A c) / (3 sum(2 A))
    cent: dict[str, tuple[Fraction, Fraction] | None] = {}
    for d in DEVICES:
        a2, mx, my = moments[d]
        report.area[d] = a2 / 2 * nets.um(1) ** 2
        if a2 == 0:
            cent[d] = None
            report.centroid[d] = None
            report.problems.append(f"device {d} has no finger the check could place (each gate on its drain "
                                   f"{drains[d]} is a problem above): no centroid")
            continue
        cent[d] = (Fraction(mx, 3 * a2), Fraction(my, 3 * a2))
        report.centroid[d] = (nets.um(float(cent[d][0])), nets.um(float(cent[d][1])))
    if moments["A"][0] and moments["B"][0] and moments["A"][0] != moments["B"][0]:
        report.problems.append(f"gate areas differ: A {_f(report.area['A'])} um^2, B {_f(report.area['B'])} um^2")
    if cent["A"] and cent["B"]:
        dx, dy = cent["B"][0] - cent["A"][0], cent["B"][1] - cent["A"][1]
        report.dx_um, report.dy_um = nets.um(float(dx)), nets.um(float(dy))
        report.offset_um = nets.um(math.sqrt(float(dx * dx + dy * dy)))
    return report


def check(gds: str | Path, cell: str, limit_um: float | None = None, drains: dict[str, str] | None = None,
          judge_centroid: bool = True) -> tuple[bool, CentroidReport]:
    """(ok, report): ok when no problem is found and, with judge_centroid, the centroid offset is
    within limit_um (default: the specification's [pair.centroid_offset_max] in um)."""
    report = measure(gds, cell, drains)
    report.judged = judge_centroid
    report.limit_um = spec_limit_um() if limit_um is None else float(limit_um)
    return report.ok, report


def _parse_drains(text: str) -> dict[str, str]:
    out: dict[str, str] = {}
    for item in text.split(","):
        key, eq, name = item.partition("=")
        if not eq or key.strip() not in DEVICES or key.strip() in out:
            raise AlevelError(f"centroid check: --drains takes A=NAME,B=NAME (e.g. A=DA,B=DB), not {text!r}")
        out[key.strip()] = name.strip()
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m alevel.signoff.centroid",
        description="Matched-pair check from the GDS: devices by their drain pins, every finger of one "
                    "orientation with the drains split alike, A's and B's gate-area centroids within the "
                    "limit. Exit 0 pass, 1 fail, 2 cannot judge.")
    ap.add_argument("gds", help="the GDS file")
    ap.add_argument("cell", help="the cell to check (its hierarchy is flattened)")
    ap.add_argument("--limit", type=float, default=None,
                    help="centroid offset limit in um (default: the specification's pair.centroid_offset_max)")
    ap.add_argument("--drains", default=None, help="drain pins of A and B, as A=DA,B=DB (the default)")
    ap.add_argument("--no-centroid", action="store_true",
                    help="judge devices and orientation only; report the offset (interdigitated pairs)")
    args = ap.parse_args(argv)
    try:
        drains = _parse_drains(args.drains) if args.drains else None
        ok, report = check(args.gds, args.cell, args.limit, drains, judge_centroid=not args.no_centroid)
    except AlevelError as e:
        print(str(e), file=sys.stderr)
        return 2
    print(report)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
