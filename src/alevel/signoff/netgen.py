"""netgen: layout-versus-schematic with the kit's setup (pins, device sizes)."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import ToolError
from ..kit import Kit
from ._run import need_file, run_tool
from .results import LvsResult

PASS_LINE = "Final result: Circuits match uniquely."
# netgen exits 0 on every mismatch; these lines are the only sign of one.
FAIL_MARKS = ("Property errors were found", "do not match", "Mismatch", "failed pin matching")
PIN_MARKS = ("failed pin matching", "(no matching pin)")
# Only the kit's device models may be compared as black boxes (their insides are models).
MODEL_PREFIX = "sky130_fd_pr__"
_BLACK_BOX = (
    re.compile(r"cell (\S+) is a placeholder, treated as a black box"),
    re.compile(r"Circuit \d+ cell (\S+) and Circuit \d+ cell (\S+) are black boxes"),
    re.compile(r"Circuit (\S+) contains no devices"),
)
_SUMMARY = ("Final result", "Netlists", "Property errors", "Mismatch", "no matching", "failed", "delta=")


def netgen_lvs(layout_spice: Path, schematic_spice: Path, cell: str, run_dir: Path, kit: Kit) -> LvsResult:
    """Compare `.subckt cell` of both netlists; report run_dir/<cell>.lvs.out (+ .json)."""
    layout = need_file(layout_spice, "layout netlist")
    schematic = need_file(schematic_spice, "schematic netlist")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}.lvs.out"
    report.unlink(missing_ok=True)  # a report left by an earlier run must not pass for this one
    log = run_dir / f"{cell}.netgen_lvs.log"
    cmd = ["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
           str(kit.netgen_setup), str(report), "-json"]
    code = run_tool(cmd, run_dir, log, kit)
    logtext = log.read_text(errors="replace")
    if code != 0 or not report.is_file():
        # netgen exits 0 and writes no report on a missing cell, netlist or setup file,
        # and when both cells come from one file ("Cannot compare!").
        hints = [l.strip() for l in logtext.splitlines()
                 if re.search(r"Cannot |rror|does not exist|No such", l)][:3]
        raise ToolError(f"netgen wrote no LVS report for {cell} (exit {code}): "
                        f"{' | '.join(hints) or 'no error printed'}; log {log}")

    text = report.read_text(errors="replace")
    both = text + "\n" + logtext
    black_boxes = sorted({name for rx in _BLACK_BOX for m in rx.finditer(both) for name in m.groups()
                          if not name.lower().startswith(MODEL_PREFIX)})
    pins_ok = not any(mark in text for mark in PIN_MARKS)
    property_errors = "Property errors were found" in text or "with property errors" in text
    match = (PASS_LINE in text and not any(mark in text for mark in FAIL_MARKS)
             and pins_ok and not property_errors and not black_boxes)
    summary = [l.rstrip() for l in text.splitlines() if any(k in l for k in _SUMMARY)]
    summary += [f"black box not allowed (not a {MODEL_PREFIX}* model): {b}" for b in black_boxes]
    return LvsResult(match, pins_ok, property_errors, report, summary, black_boxes)
