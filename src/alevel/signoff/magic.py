"""Magic: DRC with the kit's full deck, extraction for LVS and R+C extraction."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path
from typing import Sequence

from ..errors import ToolError
from ..kit import Kit
from ._run import need_file, run_magic
from . import parasitics, spice
from .results import DrcResult


def magic_drc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> DrcResult:
    """DRC of `cell` in `gds` with drc(full); log in run_dir/<cell>.magic_drc.log."""
    gds = need_file(gds, "GDS")
    name = f"{cell}.magic_drc"
    out = run_magic("drc.tcl", {"gds": gds, "cell": cell}, run_dir, kit, name)
    return parse_drc_log(out, cell, Path(run_dir).resolve() / f"{name}.log")


_DRC_RULE = re.compile(r"ALEVEL_DRC_RULE ([0-9]+) (\S.*)$")
_DRC_TOTAL = re.compile(r"ALEVEL_DRC_TOTAL ([0-9]+)\s*$")
_RESULT_LINES = ("ALEVEL_END",)  # the other result lines drc.tcl prints, with nothing to read


def parse_drc_log(lines: list[str], cell: str, log: Path) -> DrcResult:
    """The count of drc.tcl's output lines (`magic_drc`'s log): one ALEVEL_DRC_RULE <boxes> <rule>
    per rule broken and one ALEVEL_DRC_TOTAL <n>. Any result line that does not read exactly so is
    an error, never a count of 0: a garbled number, a rule without its text, a second total, a
    result line of another name, no total at all."""
    per_rule: Counter[str] = Counter()
    total = None
    for no, line in enumerate(lines, 1):
        line = line.rstrip("\r\n")
        if not line.startswith("ALEVEL_"):
            continue
        if m := _DRC_RULE.match(line):
            boxes = int(m.group(1))
            if boxes == 0:  # `drc listall why` names only rules with error boxes
                raise ToolError(f"Magic DRC log {log} line {no}: rule {m.group(2).strip()!r} broken with 0 error boxes: "
                                f"{line!r}")
            per_rule[m.group(2).strip()] += boxes
        elif m := _DRC_TOTAL.match(line):
            if total is not None:
                raise ToolError(f"Magic DRC log {log} line {no}: a second ALEVEL_DRC_TOTAL line ({line!r}) for {cell}")
            total = int(m.group(1))
        elif line.strip() not in _RESULT_LINES:
            raise ToolError(f"Magic DRC log {log} line {no}: cannot read the result line {line!r} for {cell} "
                            "(drc.tcl prints ALEVEL_DRC_RULE <boxes> <rule> and ALEVEL_DRC_TOTAL <count>)")
    if total is None:
        raise ToolError(f"Magic DRC printed no ALEVEL_DRC_TOTAL line for {cell}; log {log}")
    # Magic's own count is in tiles, not boxes; any error it counts but does not list still fails.
    if total and not per_rule:
        per_rule["errors counted by `drc list count total` but not listed by `drc listall why`"] = total
    return DrcResult(sum(per_rule.values()), sorted(per_rule.items()), log)


def extract_lvs(gds: Path, cell: str, run_dir: Path, kit: Kit, ports: Sequence[str]) -> Path:
    """Extract `cell` for LVS into run_dir/<cell>.lvs.spice, its ports in the declared order `ports`.

    The order comes from the cell's declaration (its generator), never from the schematic under
    test: Magic takes it from a port stub (`.subckt cell P1 P2 ...`) written into run_dir. The
    LVS verdict then compares both `.subckt` lines with the same declaration."""
    gds = need_file(gds, "GDS")
    ports = declared_order(ports, cell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.lvs.spice"
    out.unlink(missing_ok=True)  # a netlist left by an earlier run must not pass for this one
    stub = run_dir / f"{cell}.ports.spice"
    stub.write_text(f"* the declared port order of {cell}: Magic orders the extracted ports by it\n"
                    f".subckt {cell} {' '.join(ports)}\n.ends\n")
    name = f"{cell}.extract_lvs"
    run_magic("extract_lvs.tcl", {"gds": gds, "cell": cell, "out": out, "ports": stub,
                                  "port_names": " ".join(ports)}, run_dir, kit, name)
    _require_ports(out, cell, run_dir / f"{name}.log")
    return out


def declared_order(ports: Sequence[str], cell: str) -> tuple[str, ...]:
    """A declared port order, checked: at least one port, each one SPICE word, none twice (any case)."""
    if isinstance(ports, str):  # "A B" or "A,B" would be taken letter by letter
        raise ToolError(f"the port order of {cell} must be a sequence of names, not the string {ports!r}")
    ports = tuple(ports)
    if not ports:
        raise ToolError(f"no declared port order for {cell}: LVS needs the cell's ports in their order")
    bad = [p for p in ports if not isinstance(p, str) or not re.fullmatch(r"[A-Za-z_][\w\[\]<>.:]*", p)]
    if bad:
        raise ToolError(f"declared ports of {cell} include names that are not SPICE node names: {bad!r}")
    lower = [p.lower() for p in ports]
    twice = sorted({p for p in ports if lower.count(p.lower()) > 1})
    if twice:
        raise ToolError(f"declared ports of {cell} name a port twice (netgen ignores case): {', '.join(twice)}")
    return ports


def extract_rc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> Path:
    """R+C extraction of `cell` into run_dir/<cell>.rcx.spice (an ngspice .subckt). Run after LVS passed.

    Magic writes two netlists of one flat extraction (extract_rc.tcl): its extresist netlist
    (<cell>.magic_rcx.spice: transistors, resistors, capacitors with each coupling counted twice) and
    its capacitance-only netlist (<cell>.cap.spice); the R+C netlist handed on is assembled from the
    two (alevel.signoff.parasitics), each capacitance once. Magic's extraction records <cell>.ext stay
    beside it for the check."""
    gds = need_file(gds, "GDS")
    run_dir = Path(run_dir).resolve()
    out = run_dir / f"{cell}.rcx.spice"
    raw, cap = run_dir / f"{cell}.magic_rcx.spice", run_dir / f"{cell}.cap.spice"
    for stale in (out, raw, cap, run_dir / f"{cell}.ext", run_dir / f"{cell}.res.ext"):
        stale.unlink(missing_ok=True)  # nothing an earlier run left may pass for this one
    name = f"{cell}.extract_rc"
    log = run_dir / f"{name}.log"
    try:
        run_magic("extract_rc.tcl", {"gds": gds, "cell": cell, "raw": raw, "cap": cap}, run_dir, kit, name)
    except ToolError as e:
        shorts = _shorted_ports(log)
        if shorts:
            raise ToolError(f"{e}; ports shorted in the layout of {cell}: {', '.join(shorts)}"
                            " (extresist crashes on shorted ports: fix the layout and pass LVS first)") from None
        raise
    # Two named ports on one net are a layout fault whether or not extresist survived them.
    if shorts := _shorted_ports(log):
        raise ToolError(f"ports shorted in the layout of {cell}: {', '.join(shorts)}; "
                        f"fix the layout and pass LVS before R+C extraction; log {log}")
    for f in (raw, cap):
        _require_ports(f, cell, log)
    parasitics.assemble(raw, cap, run_dir / f"{cell}.res.ext", cell, out)
    return out


def subckt_ports(spice_path: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in their order (benches connect by name)."""
    return spice.subckt_ports(spice_path, cell)


def _require_ports(netlist: Path, cell: str, log: Path) -> None:
    if not netlist.is_file():
        raise ToolError(f"Magic wrote no netlist {netlist} for {cell}; log {log}")
    if not subckt_ports(netlist, cell):
        raise ToolError(
            f"extracted {cell} has no ports ({netlist}): draw pin text on the pin purpose "
            f"(li1 67/16, met1 68/16, with the pin shape); text on the label purpose is not a port"
        )


def _shorted_ports(log: Path) -> list[str]:
    if not log.is_file():
        return []
    found = re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log.read_text(errors="replace"))
    return [f"{a}-{b}" for a, b in dict.fromkeys(found)]
