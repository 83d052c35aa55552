"""The project's LVS: Magic's extraction in the cell's declared port order, netgen with the kit's setup.

    python -m alevel.signoff.lvs GDS SCHEMATIC CELL [--run-dir DIR] [--ports P1,P2,...]

compares any layout with any schematic netlist. It exits 0 only on a full match: both `.subckt`
lines in the cell's declared port order, pins, devices and their sizes within the tolerance of the
kit's netgen setup, no black box but the kit's device models. It exits 1 on a mismatch, naming each
term that failed (port order, pins, property errors (sizes), netlists do not match, black box), and
2 when it cannot run (a missing or unreadable file, an unknown cell, a garbled netlist, a missing
tool or kit file), naming the file and what is wrong.

The declared order is the one the cell's generator gives (alevel.library.declared_ports: the order
its symbol, its benches and a later Liberty view use); --ports gives it for a cell the library does
not make. netgen matches pins by name, not by order, and Magic would order the extracted ports as
the schematic under test does: so the order is taken from the declaration and both `.subckt` lines
are compared with it.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Sequence

from ..errors import AlevelError, ToolError
from ..kit import Kit, load_kit
from ._run import need_file
from .magic import declared_order, extract_lvs, subckt_ports
from .netgen import netgen_lvs
from .results import LvsResult


def lvs(gds: Path, schematic: Path, cell: str, ports: Sequence[str], run_dir: Path, kit: Kit) -> LvsResult:
    """Extract `cell` from `gds` in the declared order `ports` and compare it with `schematic`.

    Writes into run_dir: the port stub, Magic's netlist <cell>.lvs.spice, netgen's report
    <cell>.lvs.out and the logs. Bad input (a missing file, a netlist without `.subckt cell`, a
    netlist netgen cannot read) and a tool that gives no verdict raise ToolError."""
    gds = need_file(gds, "GDS")
    schematic = need_file(schematic, "schematic netlist")
    ports = declared_order(ports, cell)
    subckt_ports(schematic, cell)  # no `.subckt cell` in it: bad input, before any tool runs
    layout = extract_lvs(gds, cell, run_dir, kit, ports)
    return netgen_lvs(layout, schematic, cell, run_dir, kit, ports=ports)


def _ports_of(cell: str, given: str | None) -> tuple[str, ...]:
    from .. import library

    if given is None:
        return library.declared_ports(cell)  # AlevelError naming the cell when the library has none
    ports = tuple(p.strip() for p in given.split(","))
    try:
        declared = library.declared_ports(cell)
    except AlevelError:
        return ports  # a cell the library does not make: --ports is its declaration
    if [p.lower() for p in ports] != [p.lower() for p in declared]:
        raise AlevelError(f"--ports {','.join(ports)} differs from the order the library declares for {cell}: "
                          f"{','.join(declared)} (the generator's declaration is the cell's; --ports is for "
                          "cells the library does not make)")
    return ports


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alevel.signoff.lvs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", type=Path, help="the layout (GDS)")
    ap.add_argument("schematic", type=Path, help="the schematic netlist (SPICE, with .subckt CELL)")
    ap.add_argument("cell", help="the cell: the GDS's top cell and the schematic's subckt")
    ap.add_argument("--run-dir", type=Path, default=None, help="run folder (default build/lvs/CELL)")
    ap.add_argument("--ports", default=None, metavar="P1,P2,...",
                    help="the declared port order of a cell the library does not make")
    a = ap.parse_args(argv)  # a usage error exits 2
    try:
        ports = _ports_of(a.cell, a.ports)
        kit = load_kit()
        run_dir = a.run_dir or Path("build") / "lvs" / a.cell
        r = lvs(a.gds, a.schematic, a.cell, ports, run_dir, kit)
    except (AlevelError, OSError) as e:
        print(f"alevel.signoff.lvs: cannot run: {e}", file=sys.stderr)
        return 2
    if r.match:
        print(f"LVS clean: {a.cell}: ports {' '.join(ports)} in the declared order on both sides; "
              f"pins, devices and sizes match ({r.report_path})")
        return 0
    print(f"LVS FAILED: {a.cell}: {', '.join(r.failed_terms)} ({r.report_path})")
    for line in r.summary_lines:
        print(f"  {line}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
