"""Run a block's bench cases: one ngspice thread each, `jobs` at a time, each case in its own run
folder (runs/<case name>/), with done / total and the time left printed as they finish."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, Sequence

from ..kit import Kit
from ..progress import Progress


def run_cases(cases: Sequence, runs: Path, kit: Kit, jobs: int, run_one: Callable, line: Callable,
              what: str = "runs") -> list:
    """Run every case (anything with a unique `.name`) with run_one(case, run_dir, kit); results in
    the cases' order. `line(result)` is the progress line's summary of a finished run."""
    names = [c.name for c in cases]
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise ValueError(f"two cases share a run folder: {', '.join(dup[:5])}")
    prog = Progress(what, len(cases))

    def go(case):
        r = run_one(case, Path(runs) / case.name, kit)
        prog.step(f"{case.name}: {line(r)}")
        return r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(go, cases))
