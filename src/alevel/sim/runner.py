"""Run a block's bench cases: one ngspice thread each, `jobs` at a time, each case in its own run
folder (runs/<case name>/), with done / total and the time left printed as they finish."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, Sequence

from ..kit import Kit
from ..progress import Progress


def run_cases(cases: Sequence, runs: Path, kit: Kit, jobs: int, run_one: Callable, line: Callable,
              what: str = "runs", seconds: dict | None = None, cost: Callable | None = None) -> list:
    """Run every case (anything with a unique `.name`) with run_one(case, run_dir, kit); results in
    the cases' order. `line(result)` is the progress line's summary of a finished run; `seconds`, when
    given, gets each case's wall time by its name (where the time goes). `cost(case)`, when given,
    is a case's expected run time (relative): the costliest start first, so that the workers do not
    wait on one long run at the end, and the time left is estimated by cost, not by count."""
    names = [c.name for c in cases]
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise ValueError(f"two cases share a run folder: {', '.join(dup[:5])}")
    costs = [float(cost(c)) if cost else 1.0 for c in cases]
    order = sorted(range(len(cases)), key=lambda i: -costs[i])  # stable: equal costs keep their order
    prog = Progress(what, len(cases), sum(costs))

    def go(i):
        case = cases[i]
        t0 = time.time()
        r = run_one(case, Path(runs) / case.name, kit)
        if seconds is not None:
            seconds[case.name] = time.time() - t0
        prog.step(f"{case.name}: {line(r)}", costs[i])
        return i, r

    out: list = [None] * len(cases)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for i, r in ex.map(go, order):
            out[i] = r
    return out


def time_by_kind(cases: Sequence, seconds: dict) -> list[list]:
    """[bench, method, netlist, nominal|mismatch, runs, seconds] per kind of run, most time first: where
    a run's time went (the seconds of runs that ran at the same time add up)."""
    agg: dict[tuple, list] = {}
    for c in cases:
        if c.name not in seconds:
            continue
        k = (c.bench, c.method, c.netlist.split(":")[0], "nominal" if c.seed is None else "mismatch")
        a = agg.setdefault(k, [0, 0.0])
        a[0] += 1
        a[1] += seconds[c.name]
    return sorted(([*k, n, round(t, 1)] for k, (n, t) in agg.items()), key=lambda r: -r[-1])
