"""netgen: layout-versus-schematic with the kit's setup (pins, device sizes)."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from typing import Sequence

from ..errors import ToolError
from ..kit import Kit
from ._run import need_file, run_tool
from .magic import subckt_ports
from .results import LvsResult

FINAL_PREFIX = "Final result:"
PASS_LINE = "Final result: Circuits match uniquely."
LOG_END = "LVS Done."  # netgen's last line on stdout when the comparison ran to its end
# netgen exits 0 on every mismatch; these lines are the only sign of one, each of its term.
# MISMATCH_MARK inside a pin table is the pins' term, anywhere else (device counts) the netlists'.
MISMATCH_MARK = "**Mismatch**"
NETLIST_MARKS = ("do not match", "NET mismatches", "DEVICE mismatches", MISMATCH_MARK)
PIN_MARKS = ("failed pin matching", "(no matching pin)", "with port errors")
PROPERTY_MARKS = ("Property errors were found", "with property errors", "had property errors")
_PROPERTY_DELTA = re.compile(r"\(delta=[^)]*cutoff=")  # one property of one device off its tolerance
# Only the kit's device models may be compared as black boxes (their insides are models).
MODEL_PREFIX = "sky130_fd_pr__"
_BLACK_BOX = (
    re.compile(r"cell (\S+) is a placeholder, treated as a black box"),
    re.compile(r"Circuit \d+ cell (\S+) and Circuit \d+ cell (\S+) are black boxes"),
    re.compile(r"Circuit (\S+) contains no devices"),
)
_SUMMARY = ("Final result", "Netlists", "Property errors", "Mismatch", "no matching", "failed", "delta=")


def netgen_lvs(layout_spice: Path, schematic_spice: Path, cell: str, run_dir: Path, kit: Kit,
               ports: Sequence[str] | None = None) -> LvsResult:
    """Compare `.subckt cell` of both netlists; report run_dir/<cell>.lvs.out (+ .json).

    With `ports` (the cell's declared order) both `.subckt` lines must give that order; without
    it the port order is not judged and the result does not match (see LvsResult)."""
    layout = need_file(layout_spice, "layout netlist")
    schematic = need_file(schematic_spice, "schematic netlist")
    # netgen reads a missing setup file without a word and compares with its defaults (no size tolerance).
    setup = need_file(kit.netgen_setup, "the kit's netgen setup")
    order = None
    if ports is not None:  # before netgen: a netlist without `.subckt cell` is bad input, not a mismatch
        order = port_order(ports, subckt_ports(schematic, cell), subckt_ports(layout, cell))
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}.lvs.out"
    report.unlink(missing_ok=True)  # a report left by an earlier run must not pass for this one
    log = run_dir / f"{cell}.netgen_lvs.log"
    cmd = ["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
           str(setup), str(report), "-json"]
    code = run_tool(cmd, run_dir, log, kit)
    logtext = log.read_text(errors="replace")
    if code != 0 or not report.is_file():
        # netgen exits 0 and writes no report on a missing cell, netlist or setup file,
        # and when both cells come from one file ("Cannot compare!").
        hints = [l.strip() for l in logtext.splitlines()
                 if re.search(r"Cannot |rror|does not exist|No such", l)][:3]
        raise ToolError(f"netgen wrote no LVS report for {cell} (exit {code}): "
                        f"{' | '.join(hints) or 'no error printed'}; log {log}")
    if LOG_END not in logtext:
        raise ToolError(f"netgen stopped before its end line {LOG_END!r} for {cell}; log {log}")
    if problems := read_problems(logtext):
        raise ToolError(f"netgen could not read every line of the netlists of {cell}: {' | '.join(problems[:4])}; "
                        f"log {log}")
    r = read_report(report.read_text(errors="replace"), report, logtext, order)
    return dataclasses.replace(r, layout_netlist=layout)


_READING = re.compile(r"^Reading netlist file (\S+)")
# What netgen says, and goes on, when a netlist line means nothing to it: the comparison that
# follows is of another circuit than the file's.
_READ_PROBLEM = re.compile(r"Ignoring line starting with token|Missing \.ENDS|read with \d+ warnings?\b|^Error")


def read_problems(log_text: str) -> list[str]:
    """Lines of a netgen log saying that a netlist was not read as written, each with its file."""
    problems, current = [], "?"
    lines = log_text.splitlines()
    for i, line in enumerate(lines):
        if m := _READING.match(line):
            current = m.group(1)
        elif _READ_PROBLEM.search(line):
            detail = lines[i + 1].strip() if i + 1 < len(lines) and lines[i + 1].startswith("line number") else ""
            problems.append(f"{current}: {line.strip()}" + (f" ({detail})" if detail else ""))
    return problems


def port_order(declared: Sequence[str], schematic: Sequence[str], layout: Sequence[str]) -> tuple[bool, list[str]]:
    """Both `.subckt` lines against the declared order, names compared without case (Magic keeps the
    drawn case): (ok, summary lines naming each order)."""
    want = [p.lower() for p in declared]
    lines, ok = [], True
    for side, got in (("schematic", schematic), ("layout", layout)):
        if [p.lower() for p in got] == want:
            lines.append(f"port order of the {side} .subckt line is the declared one: {' '.join(got)}")
        else:
            ok = False
            lines.append(f"port order MISMATCH: the {side} .subckt line gives ({' '.join(got) or 'no ports'}), "
                         f"the cell declares ({' '.join(declared)})")
    return ok, lines


def read_report(text: str, report: Path | str, log_text: str = "",
                order: tuple[bool, list[str]] | None = None) -> LvsResult:
    """Judge a netgen report (and its run's log) term by term; `order` from port_order().

    A report without its final line (`Final result: ...`) was cut short or is not a netgen report:
    it is judged by nothing, so it is an error."""
    finals = [l.strip() for l in text.splitlines() if l.strip().startswith(FINAL_PREFIX)]
    if not finals:
        raise ToolError(f"netgen report {report} has no {FINAL_PREFIX!r} line: it was cut short or is not "
                        "a netgen LVS report; run LVS again")
    final = finals[-1]
    if "Not checked" in final:  # e.g. "cell X has no elements and/or nodes.  Not checked."
        raise ToolError(f"netgen did not compare the cells ({report}): {final}")
    both = text + "\n" + log_text
    black_boxes = sorted({name for rx in _BLACK_BOX for m in rx.finditer(both) for name in m.groups()
                          if not name.lower().startswith(MODEL_PREFIX)})
    pins, rest = _split_pin_tables(text)
    pins_ok = not any(mark in text for mark in PIN_MARKS) and MISMATCH_MARK not in pins
    property_errors = any(mark in both for mark in PROPERTY_MARKS) or bool(_PROPERTY_DELTA.search(both))
    # The final line decides with nothing in the report against it; a pin failure is the pins' term.
    netlists_match = (final == PASS_LINE or "pin matching" in final) \
        and not any(mark in rest for mark in NETLIST_MARKS)
    summary = [l.rstrip() for l in text.splitlines() if any(k in l for k in _SUMMARY)]
    summary += [f"black box not allowed (not a {MODEL_PREFIX}* model): {b}" for b in black_boxes]
    order_ok = None
    if order is not None:
        order_ok, lines = order
        summary += lines
    return LvsResult(netlists_match, pins_ok, property_errors, Path(report), summary, black_boxes,
                     order_ok, final)


def _split_pin_tables(text: str) -> tuple[str, str]:
    """(the report's "Subcircuit pins:" tables, everything else)."""
    pins, rest = [], []
    in_table = False
    for line in text.splitlines():
        if line.strip() == "Subcircuit pins:":
            in_table, opened = True, False
        if in_table:
            pins.append(line)
            if line.startswith("---"):
                if opened and "|" not in line:  # the closing rule under the table's rows
                    in_table = False
                opened = True
        else:
            rest.append(line)
    return "\n".join(pins), "\n".join(rest)


# --------------------------------------------------------------------------- the kit's tolerances
MOS_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
_SET_LIST = re.compile(r"^\s*set\s+(\w+)\s+\{\s*\}\s*$")
_LAPPEND = re.compile(r"^\s*lappend\s+(\w+)\s+(.+?)\s*$")
_FOREACH = re.compile(r"^\s*foreach\s+(\w+)\s+\$(\w+)\s*\{")
# property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}   (or a device named in place of $dev)
_TOLERANCE = re.compile(r'^\s*property\s+["{]-circuit([12])\s+(\$?[\w]+)["}]\s+tolerance\s+(.*)$')
_TOL_PAIR = re.compile(r"\{\s*(\w+)\s+([-+0-9.eE]+)\s*\}")


def setup_tolerances(setup: Path) -> dict[str, dict[str, float]]:
    """Every `property ... tolerance {name value} ...` of a netgen setup file: device -> {property: tolerance}.

    The kit's setup sets tolerances inside `foreach dev $devices` loops over lists built with
    `set devices {}` / `lappend devices ...`; a tolerance given for circuit 1 and circuit 2 alike is
    the device's; where they differ the larger is kept (a size change must pass both to be judged)."""
    setup = Path(setup)
    if not setup.is_file():
        raise ToolError(f"the kit's netgen setup {setup} does not exist: its size tolerances cannot be read")
    lists: dict[str, list[str]] = {}
    loop: tuple[str, list[str]] | None = None  # (loop variable, the devices it runs over)
    found: dict[str, dict[str, float]] = {}
    for n, line in enumerate(setup.read_text(errors="replace").splitlines(), 1):
        if m := _SET_LIST.match(line):
            lists[m.group(1)] = []
        elif m := _LAPPEND.match(line):
            lists.setdefault(m.group(1), []).extend(m.group(2).split())
        elif m := _FOREACH.match(line):
            loop = (m.group(1), list(lists.get(m.group(2), [])))
        elif m := _TOLERANCE.match(line):
            who = m.group(2)
            if who.startswith("$"):
                if loop is None or who[1:] != loop[0]:
                    raise ToolError(f"{setup}:{n}: tolerance for {who} outside a loop over it: cannot read {line.strip()!r}")
                devices = loop[1]
            else:
                devices = [who]
            pairs = _TOL_PAIR.findall(m.group(3))
            if not pairs:
                raise ToolError(f"{setup}:{n}: unparsed tolerance line {line.strip()!r}")
            for dev in devices:
                tol = found.setdefault(dev, {})
                for name, value in pairs:
                    tol[name.lower()] = max(tol.get(name.lower(), 0.0), float(value))
    return found


def mos_tolerances(kit: Kit, devices: Sequence[str] = MOS_DEVICES) -> dict[str, dict[str, float]]:
    """The W and L tolerance (a fraction) the kit's netgen setup declares for each MOS device used here."""
    every = setup_tolerances(kit.netgen_setup)
    out = {}
    for dev in devices:
        tol = every.get(dev, {})
        missing = [k for k in ("w", "l") if k not in tol]
        if missing:
            raise ToolError(f"the kit's netgen setup {kit.netgen_setup} declares no {' or '.join(missing)} "
                            f"tolerance for {dev}: LVS would not judge its sizes")
        if not all(0 < tol[k] < 1 for k in ("w", "l")):
            raise ToolError(f"{kit.netgen_setup}: tolerance of {dev} {tol} is not a fraction between 0 and 1")
        out[dev] = {"w": tol["w"], "l": tol["l"]}
    return out
