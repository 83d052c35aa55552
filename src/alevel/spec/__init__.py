"""The specification table as data, the checker that holds figures against it, and the one
open-figures list.

A figure is one measured number: a row id, a value in SI units (None when the measurement
found no value: the edge never came, the run printed nothing), and the conditions it was taken at.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..errors import SpecError

HERE = Path(__file__).parent
TABLE = HERE / "ssls.toml"
OPEN_LIST = HERE / "open_figures.toml"
SENSES = ("max", "min", "none")
KINDS = ("binding", "stretch")


@dataclass(frozen=True)
class Row:
    id: str
    kind: str
    text: str
    figure: str
    sense: str
    unit: str
    limit: float | None
    brief: float | None
    brief_text: str
    revision: str
    bench: str
    extra: dict

    @property
    def binding(self) -> bool:
        return self.kind == "binding"

    @property
    def brief_shown(self) -> str:
        return self.brief_text or ("-" if self.brief is None else f"{self.brief:g}")


@dataclass(frozen=True)
class MonteCarlo:
    """Fixed-seed mismatch runs of one bench: seeds 1..samples at each corner, on each netlist."""

    bench: str
    corners: list[tuple[str, int]]
    samples: int
    netlists: list[str]


@dataclass(frozen=True)
class Spec:
    conditions: dict
    ci_corners: list[tuple[str, int]]
    full_corners: list[tuple[str, int]]
    rows: dict[str, Row]
    ci_mc: list[MonteCarlo] = field(default_factory=list)
    full_mc: list[MonteCarlo] = field(default_factory=list)
    window: dict = field(default_factory=dict)  # the design window's grids and corners (issue 6)

    def row(self, row_id: str) -> Row:
        try:
            return self.rows[row_id]
        except KeyError:
            raise SpecError(f"no row {row_id!r} in the spec table (rows: {', '.join(self.rows)})") from None


_ROW_KEYS = {"id", "kind", "text", "figure", "sense", "unit", "limit", "brief", "brief_text", "revision", "bench"}


def load_spec(path: Path = TABLE) -> Spec:
    d = tomllib.loads(Path(path).read_text())
    cond = d["conditions"]
    rows: dict[str, Row] = {}
    for r in d["rows"]:
        row = Row(
            id=r["id"], kind=r["kind"], text=r["text"], figure=r["figure"], sense=r["sense"],
            unit=r["unit"], limit=r.get("limit"), brief=r.get("brief"), brief_text=r.get("brief_text", ""),
            revision=r.get("revision", ""), bench=r.get("bench", ""),
            extra={k: v for k, v in r.items() if k not in _ROW_KEYS},
        )
        _validate(row, cond["revision_factor"])
        if cond.get("fixed") and not (row.extra.get("conditions") and row.extra.get("milestone")):
            raise SpecError(f"{path}: the table is fixed ({cond['fixed']}) but row {row.id!r} lacks its written-out "
                            "`conditions` or its `milestone` verdict")
        if row.id in rows:
            raise SpecError(f"{path}: row {row.id!r} appears twice")
        rows[row.id] = row
    def corners(table: dict) -> list[tuple[str, int]]:
        return [(c, int(t)) for c, t in table["corners"]]

    def mc(table: dict) -> list[MonteCarlo]:
        out = []
        known = {r.bench for r in rows.values()}
        for m in table.get("mc", []):
            bench = m.get("bench")
            if bench not in known:
                raise SpecError(f"{path}: Monte Carlo names bench {bench!r} that no row uses ({sorted(known)})")
            if bad := [c for c, _ in corners(m) if not c.endswith("_mm")]:
                raise SpecError(f"{path}: Monte Carlo corners of {bench} must be mismatch sections (*_mm): {bad}")
            if bad := [n for n in m.get("netlists", []) if n not in ("sch", "rcx")]:
                raise SpecError(f"{path}: Monte Carlo of {bench} on unknown netlist(s) {bad}: sch or rcx")
            if int(m["samples"]) < 2:
                raise SpecError(f"{path}: Monte Carlo of {bench} needs at least 2 samples for a sigma")
            if bench in [o.bench for o in out]:
                raise SpecError(f"{path}: Monte Carlo of {bench} appears twice")
            out.append(MonteCarlo(bench, corners(m), int(m["samples"]), list(m.get("netlists", ["sch"]))))
        return out

    return Spec(cond, corners(d["ci"]), corners(d["full"]), rows, mc(d["ci"]), mc(d["full"]), d.get("window", {}))


def _validate(row: Row, factor: float) -> None:
    where = f"spec row {row.id!r}"
    if row.kind not in KINDS:
        raise SpecError(f"{where}: kind {row.kind!r} is not one of {KINDS}")
    if row.sense not in SENSES:
        raise SpecError(f"{where}: sense {row.sense!r} is not one of {SENSES}")
    if row.sense != "none" and row.limit is None:
        raise SpecError(f"{where}: a {row.sense} row needs a limit")
    if row.brief is None and not row.brief_text and row.sense != "none":
        raise SpecError(f"{where}: give the brief's figure (brief) or its words (brief_text)")
    if row.brief is not None and row.limit is not None and row.limit != row.brief:
        if not row.revision:
            raise SpecError(f"{where}: limit {row.limit:g} differs from the brief's {row.brief:g} with no revision reason")
        if row.brief == 0 or not (1 / factor <= row.limit / row.brief <= factor):
            raise SpecError(
                f"{where}: limit {row.limit:g} is more than a factor {factor:g} from the brief's {row.brief:g}"
            )


# --------------------------------------------------------------------------- figures
@dataclass
class Figure:
    row: str
    value: float | None
    unit: str
    limit: float | None
    corner: str
    temp: float
    vddl: float
    netlist: str  # "sch", "rcx", or "fault:<name>" for a planted fault's view
    what: str = ""  # e.g. "rise", "fall", "IN high"
    pass_: bool | None = None
    extra: dict = field(default_factory=dict)
    drive: str = "1x"  # how IN was driven: 1x (the rows' condition), 2x or ideal
    # the row whose limit holds this figure, when it is not its own row's: the edges that the
    # powerup and hold rows ask for after the held period are held against the delay limit
    against: str | None = None

    def to_json(self) -> dict:
        d = asdict(self)
        d["pass"] = d.pop("pass_")
        return d


def holds(value: float | None, limit: float | None, sense: str) -> bool:
    """Does a figure meet its limit? A missing or non-finite value never does."""
    if sense == "none":
        return True
    if value is None or limit is None or not math.isfinite(value):
        return False
    return value <= limit if sense == "max" else value >= limit


def check(figures: list[Figure], spec: Spec) -> list[Figure]:
    """Set each figure's limit and verdict from the table (the table, not the bench, owns limits)."""
    for f in figures:
        spec.row(f.row)  # the figure's own row must exist
        row = spec.row(f.against or f.row)
        f.limit = row.limit
        f.unit = row.unit
        f.pass_ = holds(f.value, row.limit, row.sense)
    return figures


# --------------------------------------------------------------------------- open figures
SCOPES = ("all", "tail")


@dataclass(frozen=True)
class OpenFigure:
    row: str  # a spec row id, or "fault:<name>:<check>" for a planted fault not yet caught by that check
    why: str
    # "tail": only the row's mismatch tails (mean + 4.5 sigma) stand open; a run that gates no tail
    # (CI's 8 seeds) can neither meet nor miss such an entry
    scope: str = "all"

    def covers(self, f: "Figure") -> bool:
        return self.scope == "all" or bool(f.extra.get("tail"))


def load_open(path: Path = OPEN_LIST) -> list[OpenFigure]:
    if not Path(path).is_file():
        raise SpecError(f"the open-figures list {path} is missing")
    d = tomllib.loads(Path(path).read_text())
    items = [OpenFigure(o["row"], o["why"], o.get("scope", "all")) for o in d.get("open", [])]
    seen = set()
    for o in items:
        if o.row in seen:
            raise SpecError(f"{path}: {o.row!r} stands twice")
        if o.scope not in SCOPES:
            raise SpecError(f"{path}: {o.row!r} has scope {o.scope!r}; scopes: {', '.join(SCOPES)}")
        seen.add(o.row)
    return items


def audit_open(spec: Spec, open_items: list[OpenFigure], figures: list[Figure],
               caught_faults: dict[str, dict[str, bool]]) -> list[str]:
    """Problems with the open list against what was measured; empty when the list is honest.

    - every binding row without a figure, or with a failing one, must stand in the list;
    - a row in the list whose figures all pass (and that has figures) is an error too;
    - a planted-fault check that is listed but already catches its fault is an error, and one
      that is not caught must be listed.
    """
    problems = []
    listed = {o.row: o for o in open_items}
    by_row: dict[str, list[Figure]] = {}
    for f in figures:
        by_row.setdefault(f.row, []).append(f)
    for row in spec.rows.values():
        if not row.binding:
            continue
        figs = by_row.get(row.id, [])
        entry = listed.get(row.id)
        if not figs:
            if entry is None or entry.scope != "all":
                problems.append(f"binding row {row.id!r} has no figure but is not in the open-figures list")
            continue
        uncovered = [f for f in figs if not f.pass_ and (entry is None or not entry.covers(f))]
        if uncovered:
            problems.append(f"binding row {row.id!r} fails " + ", ".join(
                f"{f.what or f.row} {f.corner}/{f.temp:g}C/{f.netlist}" for f in uncovered)
                + " but is not in the open-figures list" + (" for that scope" if entry else ""))
        if entry is not None:
            scoped = [f for f in figs if entry.covers(f)]
            if scoped and all(f.pass_ for f in scoped):
                what = "every figure" if entry.scope == "all" else "every mismatch tail"
                problems.append(f"row {row.id!r} is met at {what} but still stands in the open-figures list")
    for fault, checks in caught_faults.items():
        for chk, caught in checks.items():
            key = f"fault:{fault}:{chk}"
            if not caught and key not in listed:
                problems.append(f"planted fault {fault!r} is not caught by {chk} and is not in the open list")
            if caught and key in listed:
                problems.append(f"planted fault {fault!r} is caught by {chk} but {key!r} is still listed")
    for o in open_items:
        if o.row.startswith("fault:"):
            parts = o.row.split(":")
            if len(parts) != 3:
                raise SpecError(f"open-figures entry {o.row!r}: write fault:<name>:<check>")
        elif o.row not in spec.rows:
            problems.append(f"open-figures entry {o.row!r} names no row of the table")
        elif not spec.rows[o.row].binding:
            problems.append(f"open-figures entry {o.row!r} is a stretch row: stretch rows gate nothing")
    return problems
