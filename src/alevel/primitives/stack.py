"""Stack: n devices of one kind in series in ONE diffusion, the inner source/drain nodes uncontacted.

    x1: d = D,      g = G (G1), s = n1          every device W = w, L = l, nf = 1, body B
    xk: d = n(k-1), g = G (Gk), s = nk
    xn: d = n(n-1), g = G (Gn), s = S

With the gates joined (split = False) it is one long weak device (a bias or leak device, a slow
pull-up) drawn as n short ones, ports D G S B; with split = True it is a switch stack, each gate its
own pin, ports D G1 .. Gn S B, G1 next to D.

Layout plan (gates vertical along y, the devices side by side along x; y grows upwards; shown for
n = 4 with the gates joined, then split with alternating contacts):

         [=G=================================]            one poly bar, a licon row, li1 pin G
    D |  g1  :  g2  :  g3  :  g4  | S                     one diffusion: licon columns and li1 pins
                                                          D and S on the two end strips only; the
                                                          inner strips (:) are poly.2 wide, no contact
            [G1]        [G3]                              split: a contact pad per gate, above ...
    D |  g1  :  g2  :  g3  :  g4  | S
                  [G2]        [G4]                        ... and below when the pitch needs it

    around it all: a guard ring (ring.draw_ring, met1, pin B): a p+ ring around nfets, an n+ ring in
    its own nwell around pfets; the ring is the devices' body.

The end strips keep the device's own lengths (poly.7 past the outer gates, a licon column clear of
them by licon.11); between gates the diffusion is only poly.2 wide, which no licon column fits: a
stack's inner nodes are small, and that is its point. Split gates with a gate length below one
contact's pad (licon.1 + 2 x licon.8) alternate above and below the diffusion, each pad raised
poly.2 above the end caps of its neighbours; longer gates all take their contacts above.

LVS sees n devices, not one merged device (found with the kit's netgen setup and shown by
experiment; `characterize` repeats it on each instance it is run on: the default instance in the
primitives' sign-off, whose sweep instances stop after LVS). The kit's netgen setup (its "(MOS)
transistors" section) gives nfet_01v8 and pfet_01v8 `permute 1 3` (source and drain swap),
`parallel enable` with `{l critical} {w add}`, a 1 % W/L tolerance, and no `series` property at all;
its first lines set `property parallel none` for everything, and only the resistor sections say
`series enable` (with `{w critical} {l add}`). So netgen merges parallel MOS devices of equal L but
never series ones. Measured on the default instance (nfet, w 0.42, l 0.5,
n 4; netgen 1.5.321): against the 4-device schematic the report's summary reads
`sky130_fd_pr__nfet_01v8 (4) | sky130_fd_pr__nfet_01v8 (4)` and `Number of devices: 4 | Number of
devices: 4`, "Circuits match uniquely"; against a schematic of ONE device of W 0.42, L = 4 x 0.5 = 2 um
it reads `sky130_fd_pr__nfet_01v8 (4) | sky130_fd_pr__nfet_01v8 (1) **Mismatch**`, `Number of
devices: 4 **Mismatch** | Number of devices: 1 **Mismatch**`, and "Final result: Netlists do not
match.". The same holds for a split pfet (l 0.15), for n = 2 and for n = 16 (tests/test_stack.py).
"""
from __future__ import annotations

import random
import re
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import AlevelError, RuleError
from ..geom import Pen, r, sd_column, u
from . import ring
from .base import Characterization, Generator, device_size, grid_uniform, one_of, own_layout, um_name, whole

KINDS = ("n", "p")
N_MIN, N_MAX = 2, 16  # devices in series: one device is not a stack
W_MAX = 20.0  # um: wider is a layout of several rows, not this primitive (as the latch)


@h.paramclass
class StackParams:
    kind = h.Param(dtype=str, default="n",
                   desc="'n': nfet_01v8 in a p+ guard ring; 'p': pfet_01v8 in an n+ guard ring in its nwell")
    w = h.Param(dtype=float, default=0.42,
                desc="width of each device, um; at least difftap.2 = 0.42, at most 20, 5 nm grid")
    l = h.Param(dtype=float, default=0.5,
                desc="gate length of each device, um; at least poly.1a = 0.15, at most 20 (the kit's model "
                     "bins), 5 nm grid; the diffusion with its implant must fit the guard ring's 200 um content")
    n = h.Param(dtype=int, default=4, desc="devices in series, a whole number 2..16")
    split = h.Param(dtype=bool, default=False,
                    desc="False: gates joined (one long weak device, ports D G S B); True: a switch stack, "
                         "each gate its own pin (ports D G1 .. Gn S B, G1 next to D)")


# --------------------------------------------------------------------------- lengths (dbu)
LC, LCS = r("licon.1"), r("licon.2")
EXT = max(r("poly.7"), r("licon.11") + LC + r("licon.5a"))  # diffusion past the outer gates
INNER = r("poly.2")  # diffusion between two gates: their poly spacing, no contact
PAD_MIN = LC + 2 * r("licon.8")  # a gate pad's width along x: one licon with licon.8 each side
# gate contacts off the diffusion: licon.14, and Magic keeps a poly contact off the psdm of p-diff
# (licon.9 + psdm.5a, the kit notes)
G_OFF = max(r("licon.14"), r("licon.9") + r("nsd.5a"))
# a pad wider than its gate overhangs towards its neighbours: it sits poly.2 above their end caps
RAISE = r("poly.8") + r("poly.2")


def diff_length(n: int, l_dbu: int) -> int:
    return 2 * EXT + n * l_dbu + (n - 1) * INNER


def alternate(l_dbu: int) -> bool:
    """Split gates alternate above and below the diffusion when a pad is wider than its gate (two
    such pads side by side would break poly.2); a gate of at least PAD_MIN is its own pad."""
    return l_dbu < PAD_MIN


def check(p: StackParams) -> StackParams:
    one_of(p.kind, KINDS, "kind")
    device_size(p.w, p.l, W_MAX, "w (device width)")
    whole(p.n, N_MIN, N_MAX, "n (devices in series)")
    if not isinstance(p.split, bool):
        raise RuleError(f"split = {p.split!r}: True (a gate pin per device) or False (one gate G)")
    # the ring around it takes content up to ring.W_MAX: beyond that it is a floorplan, not a primitive
    span = diff_length(p.n, u(p.l)) + 2 * r("nsd.5a")
    if span > u(ring.W_MAX):
        raise RuleError(f"n = {p.n} devices of l = {p.l:g} um make a diffusion {geom.um(span):g} um long "
                        f"(with its implant), beyond the guard ring's {ring.W_MAX:g} um content limit "
                        "(ring.W_MAX): use fewer devices or a shorter l")
    return p


def cell_name(p: StackParams) -> str:
    return f"stack_{p.kind}_w{um_name(p.w)}_l{um_name(p.l)}_n{p.n}{'_g' if p.split else ''}"


def gate_pins(p: StackParams) -> tuple[str, ...]:
    return tuple(f"G{k}" for k in range(1, p.n + 1)) if p.split else ("G",)


def ports(p: StackParams) -> tuple[str, ...]:
    return ("D", *gate_pins(p), "S", "B")


def device_spec(p: StackParams):
    """The MosSpec of each of the n devices (one finger each)."""
    from .mos import MosSpec

    return MosSpec(p.kind, p.w, p.l, 1, tap=False)


def schematic(p: StackParams) -> h.Module:
    from .mos import hdl21_device

    p = check(p)
    m = h.Module(name=cell_name(p))
    for port in ports(p):
        setattr(m, port, h.Inout())
    nodes = [m.D] + [m.add(h.Signal(name=f"n{k}")) for k in range(1, p.n)] + [m.S]
    spec = device_spec(p)
    for k in range(1, p.n + 1):
        g = getattr(m, f"G{k}" if p.split else "G")
        m.add(hdl21_device(spec)(d=nodes[k - 1], g=g, s=nodes[k], b=m.B), name=f"x{k}")
    return m


# --------------------------------------------------------------------------- layout
@dataclass(frozen=True)
class StackLayout:
    """Boxes in dbu. strips: the li1 of the D and S end strips (their pins); gates: each gate pin's li1
    (G, or G1 .. Gn) with the side of its contacts ('top' or 'bottom'); content: what the ring goes
    around; ring: the ring drawn around it."""

    params: StackParams
    diff: kdb.Box
    strips: dict[str, kdb.Box]
    gates: dict[str, tuple[kdb.Box, str]]
    gate_x: tuple[int, ...]
    content: kdb.Box
    ring: ring.RingLayout


def draw_stack(cell: kdb.Cell, p: StackParams) -> StackLayout:
    """The stack with its ring, drawn into the empty `cell`; the diffusion's lower left corner at (0, 0)."""
    p = check(p)
    if not cell.bbox().empty():
        # the ring goes around the cell's extent: anything already there would be ringed too
        raise AlevelError(f"stack layout: cell {cell.name} is not empty; draw the stack into a cell of its own")
    pen = Pen(cell, "stack")
    w, l, n = u(p.w), u(p.l), p.n
    width = diff_length(n, l)
    pitch = l + INNER
    gate_x = [EXT + i * pitch for i in range(n)]
    diff = pen.box(kit.DIFF, 0, 0, width, w)
    imp = r("nsd.5a")
    pen.box(kit.NSDM if p.kind == "n" else kit.PSDM, -imp, -imp, width + imp, w + imp)

    # the end strips: a licon column across the diffusion, licon.5c all round, li1 over it with li.5
    # at its ends (symmetric in y even when the column cannot be)
    col = sd_column(w)
    strip_lo, strip_hi = col.strip_lo, col.strip_hi
    strips = {}
    for name, x in (("D", EXT - r("licon.11") - LC), ("S", width - EXT + r("licon.11"))):
        for y in col.ys():
            pen.box(kit.LICON, x, y, x + LC, y + LC)
        strips[name] = pen.box(kit.LI, x, strip_lo, x + LC, strip_hi)

    # gate contacts: their row off the diffusion by G_OFF, its li1 li.3 clear of the end strips' li1
    ya, li5, npc = r("licon.8a"), r("li.5"), r("npc.5")
    alt = p.split and alternate(l)
    off = max(G_OFF, strip_hi - w + r("li.3") + (li5 if p.split else 0))
    if alt:
        off = max(off, RAISE + ya)
    top = (w + off, w + off + LC)  # licon rows, y
    bot = (-off - LC, -off)
    gates: dict[str, tuple[kdb.Box, str]] = {}
    licons: dict[str, list[int]] = {"top": [], "bottom": []}
    if not p.split:
        lo, hi = gate_x[0], gate_x[-1] + l
        pen.box(kit.POLY, lo, top[0] - ya, hi, top[1] + ya)  # the bar joining every gate
        for gx in gate_x:
            pen.box(kit.POLY, gx, -r("poly.8"), gx + l, top[0])
        xs = [lo + r("licon.8") + x for x in geom.row(LC, LCS, hi - lo - 2 * r("licon.8"))]
        licons["top"] = xs
        for x in xs:
            pen.box(kit.LICON, x, top[0], x + LC, top[1])
        gates["G"] = (pen.box(kit.LI, xs[0] - li5, top[0], xs[-1] + LC + li5, top[1]), "top")
    else:
        for k, gx in enumerate(gate_x):
            side = "bottom" if alt and k % 2 else "top"
            row_y = top if side == "top" else bot
            if alt:  # a pad of PAD_MIN centred on the gate (the grid's rounding to the left)
                lo = gx - geom.down((PAD_MIN - l) // 2)
                hi = lo + PAD_MIN
            else:
                lo, hi = gx, gx + l
            pen.box(kit.POLY, lo, row_y[0] - ya, hi, row_y[1] + ya)
            if side == "top":
                pen.box(kit.POLY, gx, -r("poly.8"), gx + l, row_y[0])
            else:
                pen.box(kit.POLY, gx, row_y[1], gx + l, w + r("poly.8"))
            xs = [lo + r("licon.8") + x for x in geom.row(LC, LCS, hi - lo - 2 * r("licon.8"))]
            licons[side] += xs
            for x in xs:
                pen.box(kit.LICON, x, row_y[0], x + LC, row_y[1])
            # li1 over the pad's licons, li.5 beyond them along y (clear of the neighbours' pads along x)
            gates[f"G{k + 1}"] = (pen.box(kit.LI, xs[0], row_y[0] - li5, xs[-1] + LC, row_y[1] + li5), side)
    for side, row_y in (("top", top), ("bottom", bot)):
        xs = licons[side]
        if xs:  # one npc over each contact row
            pen.box(kit.NPC, min(xs) - npc, row_y[0] - npc, max(xs) + LC + npc, row_y[1] + npc)

    # the ring around it all, its content at least the ring's own smallest (ring.check)
    content = cell.bbox()
    ring_kind = "p" if p.kind == "n" else "n"
    dw, dh = ring.smallest_device(ring_kind)
    grow_x = geom.up(max(0, dw - content.width()) // 2)
    grow_y = geom.up(max(0, dh - content.height()) // 2)
    content = content.enlarged(grow_x, grow_y)
    rp = ring.RingParams(kind=ring_kind, content_w=geom.um(content.width()), content_h=geom.um(content.height()),
                         tap_w=geom.um(ring.min_width()), met1=True, pin="B")
    rl = ring.draw_ring(cell, rp, content)
    for name, box in strips.items():
        pen.pin(name, box, kit.LI)
    for name, (box, _) in gates.items():
        pen.pin(name, box, kit.LI)
    return StackLayout(p, diff, strips, gates, tuple(gate_x), content, rl)


def draw(p: StackParams) -> kdb.Layout:
    p = check(p)
    return own_layout(cell_name(p), "stack", lambda top: draw_stack(top, p))


def sample(rng: random.Random) -> dict:
    """Random raw parameters for the sweep: mostly valid (n 2..16, both kinds, split or not, w and l on
    and off their usual values), some just off the grid, below a rule or with n out of its range."""
    v = dict(kind=rng.choice(KINDS), w=rng.choice([0.42, 0.425, 0.5, 0.84, 1.0, 2.0, grid_uniform(rng, 0.42, 5.0)]),
             l=rng.choice([0.15, 0.155, 0.18, 0.25, 0.265, 0.27, 0.5, 1.0, grid_uniform(rng, 0.15, 4.0)]),
             n=rng.randint(N_MIN, N_MAX), split=rng.random() < 0.5)
    bad = rng.random()
    if bad < 0.06:
        v["w"] = round(v["w"] + 0.002, 3)  # off the grid
    elif bad < 0.1:
        v["l"] = round(v["l"] + 0.003, 3)  # off the grid
    elif bad < 0.14:
        v["w"] = 0.415  # below difftap.2
    elif bad < 0.17:
        v["l"] = 0.145  # below poly.1a
    elif bad < 0.2:
        v["n"] = rng.choice([0, 1, 17])
    elif bad < 0.23:  # 16 long devices: at the guard ring's content limit, or just past it
        v.update(n=N_MAX, l=rng.choice([12.25, 12.255]))
    return v


# --------------------------------------------------------------------------- characterization
_CIRCUITS = re.compile(r"^Circuit 1:\s*(\S+)\s*\|\s*Circuit 2:\s*(\S+)\s*$")


def device_counts(report: Path, cell: str, model: str) -> dict:
    """The top cell's summary in a netgen report: the device-count lines quoted, and the counts of
    `model` and of all devices on each side (circuit 1: the layout, circuit 2: the schematic)."""
    lines = Path(report).read_text(errors="replace").splitlines()
    for i, line in enumerate(lines):
        m = _CIRCUITS.match(line.strip())
        if not (m and i and lines[i - 1].strip() == "Subcircuit summary:"
                and {m.group(1).lower(), m.group(2).lower()} == {cell.lower()}):
            continue
        block = []
        for row in lines[i + 2:]:
            if row.startswith("---"):
                break
            block.append(row.rstrip())
        out = {"lines": [], "model": [None, None], "devices": [None, None]}
        for row in block:
            left, _, right = row.partition("|")
            for side, text in enumerate((left, right)):
                text = text.strip()
                if mm := re.match(rf"{re.escape(model)} \((?:\d+->)?(\d+)\)", text):
                    out["model"][side] = int(mm.group(1))
                elif mm := re.match(r"Number of devices: (\d+)", text):
                    out["devices"][side] = int(mm.group(1))
            if model in row or "Number of devices" in row:
                out["lines"].append(" | ".join(" ".join(t.split()) for t in (left, right)))
        if None in out["devices"]:
            raise AlevelError(f"netgen report {report}: the summary of {cell} has no 'Number of devices' "
                              "on both sides")
        return out
    raise AlevelError(f"netgen report {report} has no subcircuit summary of {cell}")


def merged_schematic(p: StackParams, path: Path) -> Path:
    """An LVS probe: the cell as ONE device of W = w, L = n x l (never simulated: L may lie past the
    model bins), its gate on G (split: on G1, the other gate ports left open)."""
    import sky130_hdl21 as s130

    prim = s130.primitives.NMOS_1p8V_STD if p.kind == "n" else s130.primitives.PMOS_1p8V_STD
    m = h.Module(name=cell_name(p))
    for port in ports(p):
        setattr(m, port, h.Inout())
    g = m.G1 if p.split else m.G
    m.x1 = prim(s130.MosParams(w=p.w, l=round(p.n * p.l, 4), nf=1))(d=m.D, g=g, s=m.S, b=m.B)
    with Path(path).open("w") as f:
        h.netlist(m, f, fmt="spice")
    return Path(path)


def series_finding(p: StackParams, layout_netlist: Path, sch: Path, run_dir: Path, kit_: kit.Kit) -> dict:
    """netgen on the extracted layout against the schematic (n devices) and against one merged device."""
    from ..signoff import netgen_lvs

    cell, model = cell_name(p), device_spec(p).model
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    res = netgen_lvs(layout_netlist, sch, cell, run_dir / "schematic", kit_, ports=ports(p))
    merged_sch = merged_schematic(p, run_dir / f"{cell}.merged.sch.spice")
    merged = netgen_lvs(layout_netlist, merged_sch, cell, run_dir / "merged", kit_, ports=ports(p))
    return {"model": model, "n": p.n,
            "schematic": {"match": res.match, "final": res.final_line, "report": str(res.report_path),
                          **device_counts(res.report_path, cell, model)},
            "merged": {"match": merged.match, "final": merged.final_line, "failed": merged.failed_terms,
                       "report": str(merged.report_path), "netlist": str(merged_sch),
                       **device_counts(merged.report_path, cell, model)}}


def characterize(p: StackParams, views: dict[str, Path], run_dir: Path, kit_: kit.Kit) -> Characterization:
    """What LVS makes of the stack (views: lvs, sch): n devices on both sides against the schematic,
    and no match against one device of length n x l (there only the match is checked: the device
    counts of that run are printed, not judged)."""
    f = series_finding(p, views["lvs"], views["sch"], run_dir, kit_)
    s, m = f["schematic"], f["merged"]
    problems = []
    if not s["match"]:
        problems.append(f"LVS against the schematic does not match: {s['final']} ({s['report']})")
    if s["model"] != [p.n, p.n] or s["devices"] != [p.n, p.n]:
        problems.append(f"LVS against the schematic counts {s['model']} {f['model']} and {s['devices']} devices "
                        f"(layout, schematic), not {p.n} on both sides ({s['report']})")
    if m["match"]:
        problems.append(f"the layout matches ONE device of L = {p.n} x {p.l:g} um: netgen merged the series "
                        f"devices ({m['report']})")
    lines = [f"LVS against the schematic: {s['final'].removeprefix('Final result: ')} "
             + "; ".join(s["lines"]),
             f"against one device of L = {round(p.n * p.l, 4):g} um: "
             + ("MATCH (the series devices were merged)" if m["match"] else
                "netgen reports no match (the check requires only that): "
                + ", ".join(m["failed"]) + "; " + "; ".join(m["lines"]))]
    figures = {"devices_layout": s["devices"][0], "devices_schematic": s["devices"][1],
               "model_counts": s["model"], "schematic_match": s["match"],
               "merged_devices_layout": m["devices"][0], "merged_devices_schematic": m["devices"][1],
               "merged_match": m["match"], "merged_failed_terms": m["failed"],
               "count_lines": s["lines"], "merged_count_lines": m["lines"]}
    return Characterization(lines, figures, problems)


GENERATOR = Generator(
    name="stack", params=StackParams, check=check, cell_name=cell_name, schematic=schematic, draw=draw,
    ports=ports, what="stacked series devices in one diffusion, the inner nodes uncontacted, gates joined or "
                      "split, in a guard ring",
    rings=lambda p: True, sample=sample, characterize=characterize,
)
