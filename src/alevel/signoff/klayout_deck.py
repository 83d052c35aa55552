"""KLayout: the kit's manufacturing-rule DRC deck, run in batch."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..errors import ToolError
from ..kit import Kit
from ._run import need_file, run_tool
from .results import DrcResult


def klayout_command(gds: Path, cell: str, report: Path, kit: Kit) -> list[str]:
    # Without feol/beol the deck runs no rules at all and reports 0; offgrid adds the
    # grid and angle checks. thr=1: the deck starts 4 threads otherwise.
    return [
        "klayout", "-b", "-r", str(kit.klayout_drc),
        "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd", f"report={report}",
        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1",
    ]


def klayout_drc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> DrcResult:
    """DRC of `cell` in `gds` with the kit's KLayout deck; report run_dir/<cell>.lyrdb."""
    gds = need_file(gds, "GDS")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # Absolute: a relative report lands next to the GDS, not in the run folder.
    report = run_dir / f"{cell}.lyrdb"
    report.unlink(missing_ok=True)
    log = run_dir / f"{cell}.klayout_drc.log"
    code = run_tool(klayout_command(gds, cell, report, kit), run_dir, log, kit)
    if code != 0:
        raise ToolError(f"KLayout DRC deck exited with code {code} on cell {cell} of {gds} "
                        f"(a wrong top_cell does this): see {log}")
    if not report.is_file():
        raise ToolError(f"KLayout DRC deck wrote no report {report}: see {log}")
    errors = parse_lyrdb(report, cell)
    return DrcResult(sum(n for _, n in errors), errors, log)


# Categories that every run of the deck with its rule groups on writes (its first FEOL and BEOL
# checks): a report without them comes from a run that checked no rules (feol/beol unset).
RULE_GROUPS = {"feol": "poly.1a", "beol": "m1.1"}


def parse_lyrdb(report: Path, cell: str) -> list[tuple[str, int]]:
    """(rule description, item count) for each category of a report that has items."""
    report = Path(report)
    if not report.is_file():
        raise ToolError(f"KLayout report {report} does not exist: the deck wrote no report")
    return parse_lyrdb_text(report.read_text(errors="replace"), cell, str(report))


def parse_lyrdb_text(text: str, cell: str, source: str = "KLayout report") -> list[tuple[str, int]]:
    """The counts of a KLayout report database given as text (`source` names it in errors).

    Whatever cannot be read is an error, never a count of 0: text that is not XML or not a report
    database, a report of another cell, one without the deck's rule categories, an item whose
    category the report does not define, a multiplicity that is not a whole number of at least 1."""
    where = f"KLayout report {source}"
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ToolError(f"{where} is not readable XML: {e}") from None
    if root.tag != "report-database":
        raise ToolError(f"{where} is not a KLayout report database (its root is <{root.tag}>)")
    top = root.findtext("top-cell")
    if top != cell:
        raise ToolError(f"{where} is for cell {top!r}, not {cell!r}")
    if root.find("categories") is None or root.find("items") is None:
        raise ToolError(f"{where} has no <categories> or no <items> section: it is cut short or not the deck's")

    descriptions: dict[tuple[str, ...], str] = {}

    def walk(node: ET.Element, prefix: tuple[str, ...]) -> None:
        for cat in node.findall("categories/category"):
            name = cat.findtext("name")
            if not name:
                raise ToolError(f"{where} has a category without a name")
            path = prefix + (name,)
            descriptions[path] = cat.findtext("description") or ".".join(path)
            walk(cat, path)

    walk(root, ())
    missing = [f"{group} ({name})" for group, name in RULE_GROUPS.items() if (name,) not in descriptions]
    if missing:
        raise ToolError(f"{where} holds no category of the deck's {' or '.join(missing)} rules: "
                        "the deck checked no rules of that group (run it with -rd feol=1 -rd beol=1)")
    counts: Counter[str] = Counter()
    for n, item in enumerate(root.findall("items/item"), 1):
        text_cat = item.findtext("category")
        path = _category_path(text_cat or "", where, n)
        if path not in descriptions:
            raise ToolError(f"{where}: item {n} has category {text_cat!r}, which the report does not define")
        mult = (item.findtext("multiplicity") or "1").strip()
        if not re.fullmatch(r"[0-9]+", mult) or int(mult) < 1:
            raise ToolError(f"{where}: item {n} ({text_cat}) has multiplicity {mult!r}, not a whole number >= 1")
        counts[descriptions[path]] += int(mult)
    return sorted(counts.items())


def _category_path(text: str, where: str, n: int) -> tuple[str, ...]:
    """A category path as KLayout writes it: names joined by '.', a name quoted ('m1.2') when it
    holds characters other than letters, digits and '_' (a backslash escapes within quotes)."""
    parts: list[str] = []
    i, text = 0, text.strip()
    while True:
        if text[i:i + 1] == "'":
            j, name = i + 1, []
            while j < len(text) and text[j] != "'":
                if text[j] == "\\" and j + 1 < len(text):
                    j += 1
                name.append(text[j])
                j += 1
            if j >= len(text):
                raise ToolError(f"{where}: item {n} has category {text!r} with an unclosed quote")
            parts.append("".join(name))
            i = j + 1
        else:
            j = text.find(".", i)
            j = len(text) if j < 0 else j
            parts.append(text[i:j])
            i = j
        if not parts[-1]:
            raise ToolError(f"{where}: item {n} has category {text!r}: an empty name")
        if i == len(text):
            return tuple(parts)
        if text[i] != ".":
            raise ToolError(f"{where}: item {n} has category {text!r}: text after a quoted name")
        i += 1
