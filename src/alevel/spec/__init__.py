"""The specification table as data, the checker that holds figures against it, the one open-figures
list with its audit against the brief's inventory, and the release gate.

A figure is one measured number: a row id, a value in SI units (None when the measurement
found no value: the edge never came, the run printed nothing), and the conditions it was taken at.

    python -m alevel.spec check TABLE   # 0 valid, 1 refused (naming the row and why), 2 unreadable
    python -m alevel.spec open [LIST]   # the open-figures list with its count
"""
from __future__ import annotations

import math
import re
import subprocess
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..errors import AlevelError, SpecError

HERE = Path(__file__).parent
OPEN_LIST = HERE / "open_figures.toml"
INVENTORY = HERE / "brief_inventory.toml"
SENSES = ("max", "min", "none")
KINDS = ("binding", "stretch")
# "Any revision needs a reason and is limited to a factor of 2" (the brief): no table may allow more.
BRIEF_REVISION_FACTOR = 2
# Keys of the fixed table that the pin leaves out: the stamp that says when it was fixed and each
# row's verdict are prose; every limit and every condition is pinned.
UNPINNED_CONDITIONS = ("fixed",)
UNPINNED_ROW_KEYS = ("milestone",)


class SpecUnreadable(SpecError):
    """A table, pin, list or inventory that cannot be read at all: missing, not TOML, or without a
    section or key it must have. (A readable table whose content is refused is a SpecError.)"""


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
    window: dict = field(default_factory=dict)  # the design window's grids and corners

    def row(self, row_id: str) -> Row:
        try:
            return self.rows[row_id]
        except KeyError:
            raise SpecError(f"no row {row_id!r} in the spec table (rows: {', '.join(self.rows)})") from None


# --------------------------------------------------------------------------- reading
def read_toml(path: Path, what: str) -> dict:
    """A TOML file as a dict; a missing, unreadable or garbled file is a SpecUnreadable naming it."""
    path = Path(path)
    if not path.is_file():
        raise SpecUnreadable(f"{what} {path} is " + ("not a file" if path.exists() else "missing"))
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SpecUnreadable(f"{what} {path} is not valid TOML: {e}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise SpecUnreadable(f"{what} {path} cannot be read: {e}") from None


def _is_number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _need(d: dict, key: str, kind, where: str):
    """d[key], which must be there and of the given type(s)."""
    if not isinstance(d, dict) or key not in d:
        raise SpecUnreadable(f"{where}: no {key!r}")
    v = d[key]
    ok = _is_number(v) if kind == "number" else isinstance(v, kind)
    if not ok:
        want = "a number" if kind == "number" else getattr(kind, "__name__", str(kind))
        raise SpecUnreadable(f"{where}: {key!r} is {v!r}, not {want}")
    return v


def _optional_number(r: dict, key: str, where: str) -> float | None:
    v = r.get(key)
    if v is not None and not _is_number(v):
        raise SpecUnreadable(f"{where}: {key!r} is {v!r}, not a number")
    return v


_ROW_KEYS = {"id", "kind", "text", "figure", "sense", "unit", "limit", "brief", "brief_text", "revision", "bench"}


def _row(r, i: int, path: Path) -> Row:
    where = f"{path}: row #{i + 1}"
    if not isinstance(r, dict):
        raise SpecUnreadable(f"{where} is not a table")
    rid = _need(r, "id", str, where)
    where = f"{path}: row {rid!r}"
    strs = {k: _need(r, k, str, where) for k in ("kind", "text", "figure", "sense", "unit")}
    for k in ("brief_text", "revision", "bench"):
        if not isinstance(r.get(k, ""), str):
            raise SpecUnreadable(f"{where}: {k!r} is {r[k]!r}, not a string")
    return Row(id=rid, **strs, limit=_optional_number(r, "limit", where), brief=_optional_number(r, "brief", where),
               brief_text=r.get("brief_text", ""), revision=r.get("revision", ""), bench=r.get("bench", ""),
               extra={k: v for k, v in r.items() if k not in _ROW_KEYS})


def pin_beside(table: Path) -> Path:
    """A block's fixed table keeps its limits and conditions pinned in a file of its own beside it
    (spec.toml -> spec.pin.toml; the pin's header says why)."""
    table = Path(table)
    return table.with_name(f"{table.stem}.pin.toml")


def load_pin(path: Path) -> dict:
    """The fixed table's pinned conditions, corners and rows ({"conditions", "full", "rows"})."""
    d = read_toml(path, "the fixed table's pin")
    for key in ("conditions", "full", "rows"):
        _need(d, key, dict, str(path))
    _need(d["full"], "corners", list, f"{path}: [full]")
    return d


def fixed_view(d: dict) -> dict:
    """What the pin holds of a table as read from its TOML: conditions, the full run's corners, rows."""
    return {
        "conditions": {k: v for k, v in d["conditions"].items() if k not in UNPINNED_CONDITIONS},
        "full": {"corners": d["full"]["corners"]},
        "rows": {r["id"]: {k: v for k, v in r.items() if k != "id" and k not in UNPINNED_ROW_KEYS} for r in d["rows"]},
    }


def pin_differences(got, want, where: str = "") -> list[str]:
    """Every place where a table differs from its pin, named (a key added or gone, a value changed)."""
    if isinstance(got, dict) and isinstance(want, dict):
        out = [f"{where}{k}: added (not pinned)" for k in got if k not in want]
        out += [f"{where}{k}: removed" + ("" if isinstance(want[k], dict) else f" (pinned {want[k]!r})")
                for k in want if k not in got]
        for k in want:
            if k in got:
                out += pin_differences(got[k], want[k], f"{where}{k}.")
        return out
    where = where.rstrip(".")
    if isinstance(got, list) and isinstance(want, list):
        if len(got) != len(want):
            return [f"{where}: {got!r} (pinned {want!r})"]
        diffs = [d for i, (g, w) in enumerate(zip(got, want)) for d in pin_differences(g, w, f"{where}[{i}].")]
        return [f"{where}: {got!r} (pinned {want!r})"] if diffs else []
    same_kind = (_is_number(got) and _is_number(want)) or type(got) is type(want)
    return [] if same_kind and got == want else [f"{where}: {got!r} (pinned {want!r})"]


def _holds_pin(cond: dict, pin: Path) -> bool:
    """A table is held to its pin when it says it is fixed, or when it has a pin: removing the
    `fixed` stamp does not free a block's table."""
    return bool(cond.get("fixed")) or Path(pin).is_file()


def load_spec(path: Path, pin: Path | None = None) -> Spec:
    """Read and validate a table: any limit eased against its source figure, a words row off its
    pinned limit, or a fixed table changed is refused (SpecError naming the file, the row and why);
    a missing or garbled file is a SpecUnreadable. The product never runs on a refused table.
    `pin`: the fixed table's pin (default: the one beside the table, `pin_beside`)."""
    path = Path(path)
    beside = pin_beside(path)
    pin_path = Path(pin) if pin is not None else beside
    d = read_toml(path, "the specification table")
    cond = _need(d, "conditions", dict, str(path))
    raw_rows = _need(d, "rows", list, str(path))
    if not raw_rows:
        raise SpecUnreadable(f"{path}: the table has no rows")
    rows_in = [_row(r, i, path) for i, r in enumerate(raw_rows)]
    factor = _need(cond, "revision_factor", "number", f"{path}: [conditions]")
    if not 1 <= factor <= BRIEF_REVISION_FACTOR:
        raise SpecError(f"{path}: revision_factor {factor:g}: the brief limits any revision to a factor of "
                        f"{BRIEF_REVISION_FACTOR} at most")
    # a fixed table, or a block's table with its pin beside it, is held to the pin (a held table
    # whose pin is missing cannot be judged: unreadable); words rows are bounded by the pin's limits
    held = _holds_pin(cond, beside)
    pin = (load_pin(pin_path) if held or pin is not None or pin_path.is_file()
           else {"conditions": {}, "full": {}, "rows": {}})
    rows: dict[str, Row] = {}
    for row in rows_in:
        _validate(row, factor, pin["rows"].get(row.id), f"{path}: row {row.id!r}", pin_path.name)
        if cond.get("fixed") and not (row.extra.get("conditions") and row.extra.get("milestone")):
            raise SpecError(f"{path}: the table is fixed ({cond['fixed']}) but row {row.id!r} lacks its written-out "
                            "`conditions` or its `milestone` verdict")
        if row.id in rows:
            raise SpecError(f"{path}: row {row.id!r} appears twice")
        rows[row.id] = row
    for section in ("ci", "full"):
        _need(_need(d, section, dict, str(path)), "corners", list, f"{path}: [{section}]")
    if held:
        if not cond.get("fixed"):
            raise SpecError(f"{path}: the table is fixed (its pin: {pin_path.name}) but [conditions] has no `fixed` stamp")
        diffs = pin_differences(fixed_view(d), fixed_view_of_pin(pin))
        if diffs:
            raise SpecError(f"{path}: the table is fixed ({cond['fixed']}) and differs from its pin ({pin_path.name}): "
                            + "; ".join(_name_rows(diffs)))

    def corners(table: dict, where: str) -> list[tuple[str, int]]:
        cs = _need(table, "corners", list, where)
        out = []
        for c in cs:
            if not (isinstance(c, list) and len(c) == 2 and isinstance(c[0], str) and _is_number(c[1])):
                raise SpecUnreadable(f"{where}: corner {c!r} is not [\"<corner>\", <temperature>]")
            out.append((c[0], int(c[1])))
        return out

    def mc(table: dict, where: str) -> list[MonteCarlo]:
        out = []
        known = {r.bench for r in rows.values()}
        runs = table.get("mc", [])
        if not (isinstance(runs, list) and all(isinstance(m, dict) for m in runs)):
            raise SpecUnreadable(f"{where}: mc must be [[mc]] tables")
        for m in runs:
            bench = m.get("bench")
            if bench not in known:
                raise SpecError(f"{where}: Monte Carlo names bench {bench!r} that no row uses ({sorted(known)})")
            here = f"{where}: Monte Carlo of {bench}"
            cs = corners(m, here)
            if bad := [c for c, _ in cs if not c.endswith("_mm")]:
                raise SpecError(f"{here}: its corners must be mismatch sections (*_mm): {bad}")
            if bad := [n for n in m.get("netlists", []) if n not in ("sch", "rcx")]:
                raise SpecError(f"{here}: unknown netlist(s) {bad}: sch or rcx")
            samples = _need(m, "samples", "number", here)
            if int(samples) < 2:
                raise SpecError(f"{here}: needs at least 2 samples for a sigma")
            if bench in [o.bench for o in out]:
                raise SpecError(f"{here}: appears twice")
            out.append(MonteCarlo(bench, cs, int(samples), list(m.get("netlists", ["sch"]))))
        return out

    return Spec(cond, corners(d["ci"], f"{path}: [ci]"), corners(d["full"], f"{path}: [full]"), rows,
                mc(d["ci"], f"{path}: [ci]"), mc(d["full"], f"{path}: [full]"), d.get("window", {}))


def fixed_view_of_pin(pin: dict) -> dict:
    return {"conditions": pin["conditions"], "full": {"corners": pin["full"]["corners"]}, "rows": pin["rows"]}


def _name_rows(diffs: list[str]) -> list[str]:
    """'rows.delay.limit: ...' -> "row 'delay': limit: ..." (row ids hold no dot or colon)."""
    out = []
    for d in diffs:
        m = re.match(r"rows\.([^.:]+)([.:])(.*)$", d, re.S)
        out.append(d if m is None else f"row {m[1]!r}" + (f": {m[3]}" if m[2] == "." else f":{m[3]}"))
    return out


def _validate(row: Row, factor: float, pinned: dict | None, where: str, pin_name: str = "its pin") -> None:
    """Refuse a row whose limit is eased against its source figure (a max row above the brief's
    figure, a min row below it), revised without a reason or by more than the factor, or whose
    source gives words and whose limit is not the one the fixed table pins."""
    if row.kind not in KINDS:
        raise SpecError(f"{where}: kind {row.kind!r} is not one of {KINDS}")
    if row.sense not in SENSES:
        raise SpecError(f"{where}: sense {row.sense!r} is not one of {SENSES}")
    for name, v in (("limit", row.limit), ("brief", row.brief)):
        if v is not None and not math.isfinite(v):
            raise SpecError(f"{where}: {name} {v!r} is not a finite number")
    if row.sense == "none":
        if row.limit is not None:
            raise SpecError(f"{where}: a row that gates nothing (sense none) takes no limit, has {row.limit:g}")
        return
    if row.limit is None:
        raise SpecError(f"{where}: a {row.sense} row needs a limit")
    if row.brief is None:
        if not row.brief_text:
            raise SpecError(f"{where}: give the brief's figure (brief) or its words (brief_text)")
        # The source gives words: nothing numeric to hold the limit against but the fixed table's.
        want = None if pinned is None else pinned.get("limit")
        if want is None:
            raise SpecError(f"{where}: its source gives words ({row.brief_text!r}) and the fixed table pins no limit "
                            f"for it ({pin_name}): nothing bounds it")
        if row.limit != want:
            raise SpecError(f"{where}: its source gives words ({row.brief_text!r}), so its limit is the one the fixed "
                            f"table pins, {want:g}, not {row.limit:g}")
        return
    if row.limit == row.brief:
        return
    eased = row.limit > row.brief if row.sense == "max" else row.limit < row.brief
    if eased:
        side = "above" if row.sense == "max" else "below"
        raise SpecError(f"{where}: limit {row.limit:g} eases the brief's {row.brief:g}: a {row.sense} row's limit "
                        f"may not be {side} its source figure (a limit may only be tightened)")
    if not row.revision:
        raise SpecError(f"{where}: limit {row.limit:g} differs from the brief's {row.brief:g} with no revision reason")
    if row.brief == 0 or not (1 / factor <= row.limit / row.brief <= factor):
        raise SpecError(f"{where}: limit {row.limit:g} is more than a factor {factor:g} from the brief's {row.brief:g}")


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


def uncovered(spec: Spec, figures: list[Figure], corners, netlists, drive: str | None) -> list[str]:
    """Where a binding row has no figure though the table binds it there: at every process corner of
    the run's corner set, at the row's own temperature where it names one (`temp`, e.g. 125 C) and at
    the corner's otherwise, on every netlist, with the rows' drive (None: any) and no mismatch
    sample. A figure at another temperature does not stand in for it. Problems start with
    "coverage:"."""
    have = {(f.row, f.corner, float(f.temp), f.netlist) for f in figures
            if "#" not in f.corner and (drive is None or f.drive == drive)}
    out = []
    for row in (r for r in spec.rows.values() if r.binding):
        t_row = row.extra.get("temp")
        want = dict.fromkeys((k, float(t_row if t_row is not None else t), nl) for k, t in corners for nl in netlists)
        miss = [w for w in want if (row.id, *w) not in have]
        if miss:
            at = f" (the row binds at {t_row:g} C)" if t_row is not None else ""
            out.append(f"coverage: row {row.id!r} has no figure at " + ", ".join(
                f"{k}/{t:g}C/{nl}" for k, t, nl in miss[:6]) + (f" and {len(miss) - 6} more" if len(miss) > 6 else "")
                + at)
    return out


# --------------------------------------------------------------------------- open figures
SCOPES = ("all", "tail")
# an entry's key: a bare row id of the table the audit is given (a block's; with more than one block
# with rows, a row key will need its block), or <kind>:<name> (fault:<cell>:<name>)
KEY_PARTS = {"primitive": 2, "block": 2, "fault": 3, "figure": 3}
_NAME = re.compile(r"[A-Za-z0-9_]+$")
_DRAW_NUMBERS = ("temp", "n", "mean", "sigma", "tail")
_DRAW_OPTIONAL = ("worst", "other_bench_worst")
_DRAW_STRINGS = ("what", "corner", "netlist", "drive")


def key_kind(key: str) -> str:
    """'row' for a bare row id, else the part before the first colon."""
    head, sep, _ = key.partition(":")
    return head if sep else "row"


@dataclass(frozen=True)
class OpenFigure:
    key: str  # a row id, primitive:<name>, block:<name>, fault:<cell>:<name> or figure:<primitive>:<limit>
    why: str
    # "tail": only the row's mismatch tails (mean + 4.5 sigma) stand open; a run that gates no tail
    # (CI's 8 seeds) can neither meet nor miss such an entry
    scope: str = "all"
    # what a review draw of other mismatch seeds found (a tail entry of a row): its figures hold the
    # entry open, the run's fixed seeds cannot close it
    draw: dict | None = field(default=None, compare=False, hash=False)

    @property
    def row(self) -> str:  # the datasheet names an entry by its row
        return self.key

    @property
    def kind(self) -> str:
        return key_kind(self.key)

    def covers(self, f: "Figure") -> bool:
        return self.scope == "all" or bool(f.extra.get("tail"))


def check_key(key: str, where: str) -> None:
    """An entry's key must name a known kind: a row id, primitive:<name>, block:<name>,
    fault:<cell>:<name> or figure:<primitive>:<limit> (a limit of the primitives' table that the
    primitive's default instance misses); anything else is refused."""
    kind = key_kind(key)
    parts = key.split(":")
    if kind == "row":
        ok = bool(_NAME.match(key))
    else:
        ok = kind in KEY_PARTS and len(parts) == KEY_PARTS[kind] and all(_NAME.match(p) for p in parts[1:])
    if not ok:
        raise SpecError(f"{where}: key {key!r} names no known kind: a row id of the table, primitive:<name>, "
                        "block:<name>, fault:<cell>:<name> or figure:<primitive>:<limit>")


def _draw(d, where: str) -> dict:
    if not isinstance(d, dict):
        raise SpecUnreadable(f"{where}: draw is {d!r}, not a table")
    for k in _DRAW_STRINGS:
        _need(d, k, str, f"{where}: draw")
    for k in _DRAW_NUMBERS:
        _need(d, k, "number", f"{where}: draw")
    for k in _DRAW_OPTIONAL:
        if k in d:
            _need(d, k, "number", f"{where}: draw")
    seeds = _need(d, "seeds", list, f"{where}: draw")
    if not (len(seeds) == 2 and all(isinstance(s, int) and not isinstance(s, bool) for s in seeds)):
        raise SpecUnreadable(f"{where}: draw seeds {seeds!r}: write [first, last]")
    if seeds[1] - seeds[0] + 1 != d["n"]:
        raise SpecError(f"{where}: the draw's seeds {seeds[0]}-{seeds[1]} are {seeds[1] - seeds[0] + 1} samples, "
                        f"not n = {d['n']}")
    if d["sigma"] < 0:
        raise SpecError(f"{where}: the draw's sigma {d['sigma']:g} is negative")
    if unknown := set(d) - set(_DRAW_STRINGS + _DRAW_NUMBERS + _DRAW_OPTIONAL + ("seeds",)):
        raise SpecUnreadable(f"{where}: draw has unknown key(s) {sorted(unknown)}")
    return dict(d)


def load_open(path: Path = OPEN_LIST) -> list[OpenFigure]:
    """The open-figures list. Garbled or missing: SpecUnreadable naming the file; an entry of no known
    kind, twice, with an unknown scope or a draw where none belongs: SpecError."""
    path = Path(path)
    d = read_toml(path, "the open-figures list")
    if unknown := set(d) - {"open"}:
        raise SpecUnreadable(f"{path}: unknown table(s) {sorted(unknown)}; the list is [[open]] entries")
    raw = d.get("open", [])
    if not isinstance(raw, list):
        raise SpecUnreadable(f"{path}: `open` must be a list of [[open]] entries")
    items, seen = [], set()
    for i, o in enumerate(raw):
        where = f"{path}: entry #{i + 1}"
        if not isinstance(o, dict):
            raise SpecUnreadable(f"{where} is not a table")
        key = _need(o, "key", str, where)
        where = f"{path}: entry {key!r}"
        if unknown := set(o) - {"key", "why", "scope", "draw"}:
            raise SpecUnreadable(f"{where}: unknown key(s) {sorted(unknown)} (an entry has key, why, scope, draw)")
        why = _need(o, "why", str, where)
        if not why.strip():
            raise SpecError(f"{where}: says no why")
        check_key(key, where)
        scope = o.get("scope", "all")
        if scope not in SCOPES:
            raise SpecError(f"{where}: has scope {scope!r}; scopes: {', '.join(SCOPES)}")
        if scope != "all" and key_kind(key) != "row":
            raise SpecError(f"{where}: only a row's entry has a scope")
        draw = None
        if "draw" in o:
            if scope != "tail":
                raise SpecError(f"{where}: a draw holds a row's mismatch tail open: give it scope = \"tail\"")
            draw = _draw(o["draw"], where)
        if key in seen:
            raise SpecError(f"{where}: stands twice")
        seen.add(key)
        items.append(OpenFigure(key, why, scope, draw))
    return items


@dataclass(frozen=True)
class BriefItem:
    """One primitive, block or planted fault that the brief names, by the key the audit finds it by."""

    key: str
    what: str
    says: str

    @property
    def kind(self) -> str:
        return key_kind(self.key)

    @property
    def name(self) -> str:
        return self.key.split(":", 1)[1]


def load_inventory(path: Path = INVENTORY) -> list[BriefItem]:
    path = Path(path)
    d = read_toml(path, "the brief's inventory")
    if unknown := set(d) - {"brief"}:
        raise SpecUnreadable(f"{path}: unknown table(s) {sorted(unknown)}; the inventory is [[brief]] items")
    raw = d.get("brief")
    if not isinstance(raw, list) or not raw:
        raise SpecUnreadable(f"{path}: no [[brief]] items")
    out, seen = [], set()
    for i, b in enumerate(raw):
        where = f"{path}: item #{i + 1}"
        key = _need(b, "key", str, where)
        where = f"{path}: item {key!r}"
        check_key(key, where)
        if key_kind(key) == "row":
            raise SpecError(f"{where}: the brief's rows are the table's; the inventory holds primitives, blocks and faults")
        if key in seen:
            raise SpecError(f"{where}: stands twice")
        seen.add(key)
        out.append(BriefItem(key, _need(b, "what", str, where), _need(b, "says", str, where)))
    return out


def _caught(caught_faults) -> dict[str, bool] | None:
    """The fault runner's verdicts, {"<cell>:<name>": caught}; a verdict must be a plain True or False
    (a crash or a time-out is a failure of the runner, never a verdict)."""
    if caught_faults is None:
        return None
    if not isinstance(caught_faults, dict):
        raise SpecError(f"caught faults must be a dict {{'<cell>:<name>': bool}}, got {type(caught_faults).__name__}")
    for k, v in caught_faults.items():
        parts = k.split(":") if isinstance(k, str) else []
        if len(parts) != 2 or not all(_NAME.match(p) for p in parts):
            raise SpecError(f"caught fault {k!r}: write <cell>:<name> (the fault file's folder and stem)")
        if type(v) is not bool:
            raise SpecError(f"caught fault {k!r}: verdict {v!r} is not True or False")
    return dict(caught_faults)


def judge_draw(spec: Spec, o: OpenFigure) -> list[str]:
    """A draw entry against its own figures: they must be consistent (the tail is mean + k sigma, or
    mean - k sigma for a min row), drawn from enough samples to judge a tail, and still miss the
    limit (the tail, or a sample on either bench); a draw that meets it means the entry must go."""
    row, d = spec.rows[o.key], o.draw
    k, n_gate = spec.conditions["mc_sigmas"], spec.conditions["mc_gate_samples"]
    sign = 1 if row.sense == "max" else -1
    tail = d["mean"] + sign * k * d["sigma"]
    out = []
    if abs(tail - d["tail"]) > 0.005 * abs(d["tail"]):
        out.append(f"open-figures entry {o.key!r}: the draw's tail {d['tail']:g} is not its mean "
                   f"{'+' if sign > 0 else '-'} {k:g} sigma = {tail:g}")
    if d["n"] < n_gate:
        out.append(f"open-figures entry {o.key!r}: a draw of {d['n']} samples judges no tail (at least {n_gate})")
    samples = [d[s] for s in _DRAW_OPTIONAL if s in d]
    if holds(d["tail"], row.limit, row.sense) and all(holds(v, row.limit, row.sense) for v in samples):
        out.append(f"row {o.key!r}: the draw written in its entry meets the limit {row.limit:g} (tail {d['tail']:g}"
                   + "".join(f", {s} {d[s]:g}" for s in _DRAW_OPTIONAL if s in d) + "): the entry must go")
    return out


def audit_open(spec: Spec, open_items: list[OpenFigure], figures: list[Figure] | None = None,
               caught_faults: dict[str, bool] | None = None, *, inventory: list[BriefItem] | None = None,
               primitives=None, cells=None) -> list[str]:
    """Problems with the open list; empty when the list is honest.

    Always: every entry names a known row, primitive, block or fault; every primitive and block
    of the brief's inventory is built (in alevel.library) or listed, never both; a draw entry's
    figures still miss the limit.
    With `figures` (the flow's run): every binding row without a figure, or with a failing one,
    must stand in the list; a listed row whose figures all pass (and that has figures) is an error.
    With `caught_faults` (the tests' fault runner: {"<cell>:<name>": caught by its check}): every
    planted fault of the inventory or of the runner that is not caught must be listed, and one that
    is caught must not be; a fault of the inventory that was not run counts as not caught.
    """
    problems: list[str] = []
    listed = {o.key: o for o in open_items}
    inv = load_inventory() if inventory is None else inventory
    inv_keys = {i.key: i for i in inv}
    if primitives is None or cells is None:
        from .. import library

        primitives = library.PRIMITIVES if primitives is None else primitives
        cells = library.CELLS if cells is None else cells
    caught = _caught(caught_faults)

    # every entry names something known
    for o in open_items:
        check_key(o.key, f"open-figures entry {o.key!r}")
        if o.kind == "row":
            if o.key not in spec.rows:
                problems.append(f"open-figures entry {o.key!r} names no row of the table")
            elif not spec.rows[o.key].binding:
                problems.append(f"open-figures entry {o.key!r} is a stretch row: stretch rows gate nothing")
            elif o.draw is not None:
                problems += judge_draw(spec, o)
        elif o.kind in ("primitive", "block"):
            if o.key not in inv_keys:
                problems.append(f"open-figures entry {o.key!r} names no {o.kind} of the brief's inventory")
        elif o.kind == "figure":
            _, prim, limit = o.key.split(":")
            if prim not in primitives:
                problems.append(f"open-figures entry {o.key!r} names no built primitive")
            elif limit not in _primitive_limits().get(prim, {}):
                problems.append(f"open-figures entry {o.key!r} names no limit of {prim} in the primitives' table")
        else:  # fault:<cell>:<name>
            cell = o.key.split(":")[1]
            if cell not in cells and f"block:{cell}" not in inv_keys:
                problems.append(f"open-figures entry {o.key!r} names no cell of the library or the brief")
            elif o.key not in inv_keys and caught is not None and o.key[len("fault:"):] not in caught:
                problems.append(f"open-figures entry {o.key!r} names no planted fault: none in the brief's "
                                "inventory, none run")

    # the brief's primitives and blocks: built or listed, never both
    for item in inv:
        if item.kind == "fault":
            continue
        where = "alevel.library.PRIMITIVES" if item.kind == "primitive" else "alevel.library.CELLS"
        built = item.name in (primitives if item.kind == "primitive" else cells)
        if built and item.key in listed:
            problems.append(f"{item.key} ({item.what}) is built (in {where}) but still stands in the open-figures list")
        if not built and item.key not in listed:
            problems.append(f"{item.key} ({item.what}) is not built (not in {where}) and not in the open-figures list")

    # planted faults: caught, or listed, never both
    if caught is not None:
        keys = [i.key for i in inv if i.kind == "fault"]
        keys += [f"fault:{c}" for c in caught if f"fault:{c}" not in inv_keys]
        for key in keys:
            name = key[len("fault:"):]
            verdict = caught.get(name)
            what = f" ({inv_keys[key].what})" if key in inv_keys else ""
            if verdict and key in listed:
                problems.append(f"planted fault {name}{what} is caught by its check but {key!r} still stands in "
                                "the open-figures list")
            if not verdict and key not in listed:
                why = "was not run (no fault file ran)" if verdict is None else "is not caught by its check"
                problems.append(f"planted fault {name}{what} {why} and {key!r} is not in the open-figures list")

    # the rows against the run's figures
    if figures is not None:
        problems += _audit_rows(spec, listed, figures)
    return problems


def _audit_rows(spec: Spec, listed: dict[str, OpenFigure], figures: list[Figure]) -> list[str]:
    problems = []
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
        if entry is not None and entry.draw is None:  # a draw's entry is judged by its draw
            scoped = [f for f in figs if entry.covers(f)]
            if scoped and all(f.pass_ for f in scoped):
                what = "every figure" if entry.scope == "all" else "every mismatch tail"
                problems.append(f"row {row.id!r} is met at {what} but still stands in the open-figures list")
    return problems


def _primitive_limits() -> dict:
    from .primitives import load_primitive_limits  # the primitives' table reads this package's errors

    return load_primitive_limits()


def judge_primitive(name: str, misses: dict[str, str], judged, default: bool,
                    open_items: list[OpenFigure] | None = None) -> tuple[list[str], list[str]]:
    """(listed misses, problems) of one primitive instance's characterization against the open list.

    misses: {limit name: what missed it}; judged: the limits the characterization held its figures
    to. A miss whose figure:<name>:<limit> stands in the list is a listed miss (printed, not a failure);
    any other miss is a problem. On the default instance, which the list's figure entries are about, a
    listed figure that was judged and met is a problem: the entry must go."""
    items = load_open() if open_items is None else open_items
    listed = {o.key for o in items if o.kind == "figure"}
    shown, problems = [], []
    for limit, what in misses.items():
        key = f"figure:{name}:{limit}"
        if key in listed:
            shown.append(f"{what} (listed: {key})")
        else:
            problems.append(what)
    if default:
        for key in sorted(listed):
            _, prim, limit = key.split(":")
            if prim == name and limit in judged and limit not in misses:
                problems.append(f"{key} is met by the default instance but still stands in the open-figures list")
    return shown, problems


def open_report(path: Path = OPEN_LIST) -> str:
    """The open-figures list as CI prints it: its count, then one line per entry, key and why."""
    items = load_open(path)
    lines = [f"open-figures list: {len(items)} {'entry' if len(items) == 1 else 'entries'}"]
    for o in items:
        scope = f" [{o.scope}{', review draw' if o.draw else ''}]" if o.scope != "all" else ""
        lines.append(f"  OPEN {o.key}{scope}: {o.why}")
    return "\n".join(lines)


# --------------------------------------------------------------------------- the release gate
def released(repo: Path = HERE) -> bool:
    """alevel is released once a v* tag exists: from then on a miss fails CI and the open list must
    be empty. The gate fails closed: when git is missing or cannot read the tags, whether a release
    exists is unknown, and that is an error naming the cause, never "not released"."""
    cmd = ["git", "tag", "--list", "v*"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=repo, timeout=60)
    except FileNotFoundError:
        raise AlevelError("the release gate cannot run: git is not on PATH (it reads the v* tags)") from None
    except OSError as e:
        raise AlevelError(f"the release gate cannot run: git could not be started in {repo}: {e}") from None
    except subprocess.TimeoutExpired:
        raise AlevelError(f"the release gate cannot run: `{' '.join(cmd)}` in {repo} did not end in 60 s") from None
    if p.returncode != 0:
        raise AlevelError(f"the release gate cannot read the tags: `{' '.join(cmd)}` in {repo} exited "
                          f"{p.returncode}: {p.stderr.strip() or 'no message'}")
    return bool(p.stdout.split())
