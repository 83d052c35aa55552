"""The design window of ssls: MP3 (W and L) and the hold capacitor MPC swept around the
chosen point at the corners that bound them, with the 1x drive, on the schematic; each grid point
marked with the rows it fails.

MP3 is bounded from both sides: strong, it bleeds VC into IN while OUTI is still high and the
falling edge slows or never comes (delay, pattern: the brief's planted fault sits there); weak, VC
no longer follows IN's level down, and after power-up (VC near VDDH) MN3 stays on through the first
rising edge (powerup's edges). MPC is bounded too: small, IN's fall couples VC down with it and VC
is not carried up at power-up (delay, powerup); large, VC comes down from VDDH too slowly after the
ramp (powerup's first rising edge).

The grids and the bounding corners are data (spec.toml, [window]); the chosen point must lie on
both panels' grids, and every grid neighbour of it must pass: the sizes sit inside the window, not
on an edge. The short form (CI) runs the chosen point and its neighbours only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from alevel import spec as specmod
from alevel.blocks.ssls.benches import plan
from alevel.blocks.ssls.benches.common import Case
from alevel.blocks.ssls import schematic as ssls
from alevel.progress import say
from alevel.sim import temps
from alevel.errors import AlevelError
from alevel.kit import Kit
from alevel.primitives.mos import MosSpec

PANELS = {
    # panel: (x axis, y axis), both with their units
    "mp3": ("MP3 L (um)", "MP3 W, all fingers (um)"),
    "mpc": ("MP3 L (um)", "MPC gate area (um^2), square"),
}


@dataclass(frozen=True)
class Point:
    panel: str
    x: float  # MP3 L
    y: float  # MP3 total W (panel mp3) or MPC gate area (panel mpc)

    @property
    def name(self) -> str:
        f = lambda v: f"{v:g}".replace(".", "p")  # noqa: E731
        return f"{self.panel}_x{f(self.x)}_y{f(self.y)}"


@dataclass
class Outcome:
    point: Point
    failed: list[str] = field(default_factory=list)  # rows that fail at the point
    worst: dict[str, tuple] = field(default_factory=dict)  # row -> (value, what, corner/temp)

    @property
    def ok(self) -> bool:
        return not self.failed

    def to_json(self) -> dict:
        return {"panel": self.point.panel, "x": self.point.x, "y": self.point.y, "failed": self.failed,
                "worst": {k: list(v) for k, v in self.worst.items()}}


def config(sp: specmod.Spec) -> dict:
    w = sp.window
    if not w:
        raise AlevelError("the spec table has no [window] section: the design window has no grid")
    return w


def mp3_spec(w_total: float, l: float) -> MosSpec:
    """MP3 of total width w_total: one finger up to 1 um, then fingers of 1 um (as the fault's)."""
    nf = max(1, math.ceil(round(w_total, 4) - 1e-9)) if w_total > 1.0 else 1
    return MosSpec("p", round(w_total / nf, 4), l, nf)


def mpc_spec(area: float) -> MosSpec:
    side = round(math.sqrt(area) / 0.005) * 0.005  # a square gate on the 5 nm grid
    return MosSpec("p", round(side, 3), round(side, 3))


def sizes_at(p: Point, chosen: ssls.Sizes | None = None) -> ssls.Sizes:
    """The chosen sizes with MP3 (and MPC) moved to the point."""
    base = chosen or ssls.Sizes()
    if p.panel == "mp3":
        return base.with_(MP3=mp3_spec(p.y, p.x))
    if p.panel == "mpc":
        mp3 = base.specs["MP3"]
        return base.with_(MP3=mp3_spec(mp3.total_w, p.x), MPC=mpc_spec(p.y))
    raise AlevelError(f"unknown window panel {p.panel!r}; panels: {', '.join(PANELS)}")


def chosen_point(panel: str, sizes: ssls.Sizes | None = None) -> Point:
    s = (sizes or ssls.Sizes()).specs
    mp3, mpc = s["MP3"], s["MPC"]
    y = mp3.total_w if panel == "mp3" else round(mpc.total_w * mpc.l, 4)
    return Point(panel, mp3.l, y)


def grid(sp: specmod.Spec, panel: str) -> tuple[list[float], list[float]]:
    w = config(sp)
    xs = [float(v) for v in w["mp3_l"]]
    ys = [float(v) for v in (w["mp3_w"] if panel == "mp3" else w["mpc_area"])]
    return xs, ys


def neighbours(sp: specmod.Spec, p: Point) -> list[Point]:
    """The grid points one step from p along each axis (fewer at a grid's end)."""
    xs, ys = grid(sp, p.panel)
    out = []
    for axis, vals, v in (("x", xs, p.x), ("y", ys, p.y)):
        i = _index(vals, v, f"{p.panel} {axis}")
        for j in (i - 1, i + 1):
            if 0 <= j < len(vals):
                out.append(Point(p.panel, vals[j], p.y) if axis == "x" else Point(p.panel, p.x, vals[j]))
    return out


def _index(vals: list[float], v: float, what: str) -> int:
    for i, u in enumerate(vals):
        if math.isclose(u, v, rel_tol=1e-6):
            return i
    raise AlevelError(f"the chosen point's {what} = {v:g} is not on the window's grid {vals}: "
                      "add it to [window] in spec.toml")


def points(sp: specmod.Spec, short: bool) -> list[Point]:
    """Every grid point of both panels (full), or the chosen point and its neighbours (short)."""
    out: list[Point] = []
    for panel in PANELS:
        c = chosen_point(panel)
        if short:
            out += [c] + neighbours(sp, c)
        else:
            xs, ys = grid(sp, panel)
            _index(xs, c.x, f"{panel} x")
            _index(ys, c.y, f"{panel} y")
            out += [Point(panel, x, y) for y in ys for x in xs]
    return list(dict.fromkeys(out))


def _sizes_key(s: ssls.Sizes) -> tuple:
    return tuple(sorted((k, v.w, v.l, v.nf) for k, v in s.specs.items()))


def validate(sp: specmod.Spec) -> None:
    """Every point's sizes are devices the kit can draw and simulate (grid, rules, model bins):
    checked before any simulation, so that a bad grid fails at once, not after the benches."""
    for p in points(sp, short=False):
        try:
            sizes_at(p)
        except AlevelError as e:
            raise AlevelError(f"design window point {p.name} ([window] in spec.toml): {e}") from None
    for b, k, t in checks(sp):
        Case(b, k, t, "window", Path("x"))  # refuses an unknown corner


def checks(sp: specmod.Spec) -> list[tuple[str, str, int]]:
    """(bench, corner, temp) run at every point: the corners that bound MP3 and MPC."""
    return [(b, k, int(t)) for b, k, t in config(sp)["checks"]]


def cases(sp: specmod.Spec, pts: list[Point], out: Path) -> tuple[list[Case], dict[str, list[Point]]]:
    """The runs of every point; points of the two panels with the same sizes (the chosen MPC row of
    the second panel is the chosen W row of the first) run once and share the result."""
    c = sp.conditions
    load = sp.row("delay").extra["load"]
    all_cases, where, label_of = [], {}, {}
    for p in pts:
        key = _sizes_key(sizes_at(p))
        if key in label_of:
            where[label_of[key]].append(p)
            continue
        d = out / p.name
        d.mkdir(parents=True, exist_ok=True)
        sch = d / "ssls.sch.spice"
        ssls.write_schematic(sch, sizes_at(p))
        label = label_of[key] = f"window:{p.name}"
        where[label] = [p]
        for bench, corner, temp in checks(sp):
            all_cases.append(Case(bench, corner, temp, label, sch, vddl=c["vddl"], vddh=c["vddh"], load=load,
                                  drive=c["drive"]))
    return all_cases, where


def outcomes(results: list, sp: specmod.Spec, where: dict[str, list[Point]]) -> list[Outcome]:
    """Each point with the binding rows it fails (any figure of the row at any bounding corner) and,
    per row, the figure nearest to failing (a missing one first)."""
    figs, _ = plan.figures(results, sp)
    return outcomes_of(figs, sp, where)


def nearness(value: float | None, row: specmod.Row) -> float | None:
    """How near a figure is to failing its row, comparable across rows: 1 at the limit, above 1
    past it (value / limit for a max row, limit / value for a min row); None when it is missing.
    A limit of 0 (bit errors) compares the value itself (its negative for a min row)."""
    if value is None:
        return None
    if not row.limit:
        return value if row.sense != "min" else -value
    if row.sense == "min":
        return math.inf if value <= 0 < row.limit else row.limit / value
    return value / row.limit


def outcomes_of(figs: list[specmod.Figure], sp: specmod.Spec, where: dict[str, list[Point]]) -> list[Outcome]:
    """`outcomes` from checked figures (their netlist is the point's run label)."""
    by_point: dict[str, Outcome] = {label: Outcome(ps[0]) for label, ps in where.items()}
    for f in figs:
        if not sp.row(f.row).binding:
            continue
        o = by_point[f.netlist]
        if not f.pass_ and f.row not in o.failed:
            o.failed.append(f.row)
        prev = o.worst.get(f.row)
        # edges held against another row's limit are compared by their share of that limit
        share = nearness(f.value, sp.row(f.against or f.row))
        if prev is None or (prev[3] is not None and (share is None or share > prev[3])):
            o.worst[f.row] = (f.value, f.what, f"{f.corner}/{f.temp:g}", share)
    return [Outcome(p, o.failed, o.worst) for label, o in by_point.items() for p in where[label]]


def run(sp: specmod.Spec, kit: Kit, out: Path, jobs: int, short: bool) -> tuple[list[Outcome], int, list[dict],
                                                                          tuple[int, list[str]]]:
    """Every point's outcome, the number of runs it took (points of the same sizes run once),
    each run's load from the charge Cload took on OUT's edges against the table's (plan.load_checks:
    the window's runs are the benches' decks, loaded as theirs), and the temperature each run
    simulated at, read back from ngspice's logs (alevel.sim.temps: runs read, problems)."""
    pts = points(sp, short)
    cs, where = cases(sp, pts, out)
    say(f"design window ({'chosen point and its neighbours' if short else 'full grid'}): {len(pts)} points, "
             f"{len(where)} size sets x {len(checks(sp))} bounding runs = {len(cs)} runs")
    results = plan.run(cs, out / "runs", kit, jobs, sp, "window")
    read = temps.audit((c.name, c.temp, out / "runs" / c.name) for c in cs)
    return outcomes(results, sp, where), len(cs), plan.load_checks(results, sp), read


# --------------------------------------------------------------------------- verdicts
def find(outs: list[Outcome], p: Point) -> Outcome | None:
    return next((o for o in outs if o.point == p), None)


def margins(sp: specmod.Spec, outs: list[Outcome]) -> list[dict]:
    """From the chosen point along each axis, both ways: the last passing grid value and the first
    failing one (with the rows it fails), or the grid's end when none fails."""
    res = []
    for panel, (xname, yname) in PANELS.items():
        c = chosen_point(panel)
        xs, ys = grid(sp, panel)
        for axis, vals, name in (("x", xs, xname), ("y", ys, yname)):
            i = _index(vals, c.x if axis == "x" else c.y, f"{panel} {axis}")
            for step, way in ((-1, "down"), (1, "up")):
                last, fail, rows, j = vals[i], None, [], i + step
                while 0 <= j < len(vals):
                    q = Point(panel, vals[j], c.y) if axis == "x" else Point(panel, c.x, vals[j])
                    o = find(outs, q)
                    if o is None:
                        break
                    if not o.ok:
                        fail, rows = vals[j], o.failed
                        break
                    last, j = vals[j], j + step
                res.append({"panel": panel, "axis": name, "way": way, "chosen": vals[i], "last_pass": last,
                            "first_fail": fail, "rows": rows, "grid_end": vals[0 if step < 0 else -1]})
    return res


def problems(sp: specmod.Spec, outs: list[Outcome]) -> list[str]:
    """The window's gates: the chosen point and every grid neighbour pass."""
    out = []
    for panel in PANELS:
        c = chosen_point(panel)
        for q in [c] + neighbours(sp, c):
            o = find(outs, q)
            if o is None:
                out.append(f"design window: no run at {q.name}")
            elif not o.ok:
                what = "the chosen point" if q == c else f"the chosen point's neighbour {q.name}"
                out.append(f"design window: {what} fails {', '.join(o.failed)}: the sizes sit on an edge")
    return out
