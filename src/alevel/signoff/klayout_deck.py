"""KLayout: the kit's manufacturing-rule DRC deck, run in batch."""
from __future__ import annotations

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


def parse_lyrdb(report: Path, cell: str) -> list[tuple[str, int]]:
    """(rule description, item count) for each category of a report that has items."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"KLayout report {report} is not readable XML: {e}") from None
    top = root.findtext("top-cell")
    if top != cell:
        raise ToolError(f"KLayout report {report} is for cell {top!r}, not {cell!r}")

    descriptions: dict[str, str] = {}

    def walk(node: ET.Element, prefix: str) -> None:
        for cat in node.findall("categories/category"):
            path = f"{prefix}'{cat.findtext('name')}'"
            descriptions[path] = cat.findtext("description") or path.strip("'")
            walk(cat, path + ".")

    walk(root, "")
    counts: Counter[str] = Counter()
    for item in root.findall("items/item"):
        cat = item.findtext("category") or ""
        counts[descriptions.get(cat, cat.strip("'"))] += int(item.findtext("multiplicity") or 1)
    return sorted(counts.items())
