"""Magic: DRC with the kit's full deck, extraction for LVS and R+C extraction."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from ..errors import ToolError
from ..kit import Kit
from ._run import need_file, run_magic
from .results import DrcResult


def magic_drc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> DrcResult:
    """DRC of `cell` in `gds` with drc(full); log in run_dir/<cell>.magic_drc.log."""
    gds = need_file(gds, "GDS")
    name = f"{cell}.magic_drc"
    out = run_magic("drc.tcl", {"gds": gds, "cell": cell}, run_dir, kit, name)
    per_rule: Counter[str] = Counter()
    total = None
    for line in out:
        if m := re.match(r"ALEVEL_DRC_RULE (\d+) (.*)$", line):
            per_rule[m.group(2).strip()] += int(m.group(1))
        elif m := re.match(r"ALEVEL_DRC_TOTAL (\d+)", line):
            total = int(m.group(1))
    log = Path(run_dir).resolve() / f"{name}.log"
    if total is None:
        raise ToolError(f"Magic DRC printed no ALEVEL_DRC_TOTAL line for {cell}; log {log}")
    # Magic's own count is in tiles, not boxes; any error it counts but does not list still fails.
    if total and not per_rule:
        per_rule["errors counted by `drc list count total` but not listed by `drc listall why`"] = total
    return DrcResult(sum(per_rule.values()), sorted(per_rule.items()), log)


def extract_lvs(gds: Path, cell: str, run_dir: Path, kit: Kit, schematic_spice: Path | None = None) -> Path:
    """Extract `cell` for LVS into run_dir/<cell>.lvs.spice; with a schematic, in its port order."""
    gds = need_file(gds, "GDS")
    schematic = need_file(schematic_spice, "schematic netlist") if schematic_spice else ""
    run_dir = Path(run_dir).resolve()
    out = run_dir / f"{cell}.lvs.spice"
    out.unlink(missing_ok=True)  # a netlist left by an earlier run must not pass for this one
    name = f"{cell}.extract_lvs"
    run_magic("extract_lvs.tcl", {"gds": gds, "cell": cell, "out": out, "schematic": schematic},
              run_dir, kit, name)
    _require_ports(out, cell, run_dir / f"{name}.log")
    return out


def extract_rc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> Path:
    """R+C extraction of `cell` into run_dir/<cell>.rcx.spice (an ngspice .subckt). Run after LVS passed."""
    gds = need_file(gds, "GDS")
    run_dir = Path(run_dir).resolve()
    out = run_dir / f"{cell}.rcx.spice"
    out.unlink(missing_ok=True)
    name = f"{cell}.extract_rc"
    log = run_dir / f"{name}.log"
    try:
        run_magic("extract_rc.tcl", {"gds": gds, "cell": cell, "out": out}, run_dir, kit, name)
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
    _require_ports(out, cell, log)
    return out


def subckt_ports(spice_path: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in their order (benches connect by name)."""
    text = Path(spice_path).read_text(errors="replace")
    # Join continuation lines first: Hdl21 writes one port per `+` line.
    lines = re.sub(r"\n[ \t]*\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    raise ToolError(f"{spice_path} has no .subckt {cell}: check the cell name passed to the extraction")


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
