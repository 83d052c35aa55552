"""One flow for every cell: layout, DRC, ring check, LVS, R+C extraction, then what the cell measures.

    python -m alevel.flow latch --param nfa=2 --param nfb=2     # any primitive instance -> build/latch/
    python -m alevel.flow ring --param kind=n --upto lvs        # stop after a sign-off step
    python -m alevel.flow BLOCK                                 # a block (alevel.blocks): sign-off, then its benches
    python -m alevel.flow BLOCK --short                         #   and datasheet (alevel.blockflow)
    python -m alevel.flow --list                                # the cells and their parameters

Every cell goes through the same steps with the same code (`signoff`): its generator writes the
schematic (Hdl21) and the GDS; Magic drc(full) and the kit's KLayout deck must find no error; the
ring check (our own) runs on every cell that carries guard rings; netgen must match the extraction
with pins and sizes; Magic's R+C extraction follows. Each step is a gate: the run stops at the first
that fails, and nothing after it is written as if it had passed. A primitive's default figures
(`characterize`) come last; a block's benches, analyses and datasheet follow in the one block flow
(alevel.blockflow), with the block's own hooks from its folder (alevel/blocks/<name>/).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import blockflow, library
from .blocks import BLOCKS, block
# the cell flow's steps live in alevel.cellflow; this module is its command line (and names them
# for the callers that reach them here)
from .cellflow import (SIGNOFF_STEPS, STEPS, Signoff, allowed_cores, make_views, params_json,  # noqa: F401
                       parallel, parse_params, run_cell, run_drc, run_lvs, run_ringcheck, signoff, views)
from .errors import AlevelError


def listing() -> str:
    lines = []
    for name in library.CELLS:
        gen = library.generator(name)
        lines.append(f"{name}: {gen.what}")
        for pname, desc, default in gen.describe():
            lines.append(f"    {pname} (default {default!r}): {desc}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alevel.flow", description=__doc__, add_help=False,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", nargs="?", help="the cell to build: " + ", ".join(library.CELLS))
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="a parameter of the cell (repeat; --list shows them)")
    ap.add_argument("--out", type=Path, default=None, help="output folder (default build/CELL)")
    ap.add_argument("--upto", choices=STEPS, default="sim", help="stop after this step")
    ap.add_argument("--list", action="store_true", help="list the cells and their parameters")
    ap.add_argument("-h", "--help", action="store_true")
    a, rest = ap.parse_known_args(argv)
    try:
        if a.list:
            print(listing())
            return 0
        if a.cell is None or (a.help and a.cell not in BLOCKS):
            ap.print_help()
            return 0 if a.help else 2
        gen = library.generator(a.cell)  # an unknown cell lists the known ones
        out = a.out or Path("build") / a.cell
        if a.cell in BLOCKS:
            if a.param:
                raise AlevelError(f"{a.cell} takes no --param: its sizes are its design (alevel/blocks/{a.cell}/)")
            return blockflow.main(block(a.cell), ["--out", str(out), "--upto", a.upto] + (["--help"] if a.help else []) + rest)
        if rest:
            raise AlevelError(f"{a.cell}: unknown option(s) {' '.join(rest)}")
        so = run_cell(gen.name, parse_params(gen, a.param), out, a.upto)
    except AlevelError as e:
        print(f"alevel: error: {e}", file=sys.stderr)
        return 2
    print((so.out / "summary.txt").read_text(), end="")
    return 1 if so.problems else 0


if __name__ == "__main__":
    sys.exit(main())
