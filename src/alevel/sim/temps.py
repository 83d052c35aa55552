"""The temperature a bench run simulated at, read back after the run from what ngspice did.

A row binds at a temperature (the table's corner sets, or the row's own, e.g. 125 C), and a run's
figure is printed at the temperature of its case. The deck is a template filled in per case, so the
case's temperature reaches ngspice only through the deck; nothing in a figure shows the temperature
it was simulated at. Two readings, after the runs:

  reported  ngspice prints "Doing analysis at TEMP = <t> and TNOM = <tn>" in its log for every
            analysis it runs (op, dc, ac, tran): the circuit temperature it used, whatever set it
            (a .temp line, .options temp, a control block's `option temp`, a template value).
            Every such line of the run's log must name the case's temperature (within
            ngspice.TEMP_TOL); a log without one, or with one that cannot be read, is a problem.
  elements  an element can carry a temperature of its own (`temp=` or `dtemp=` on its line), which
            the circuit temperature does not show: the deck and every file it .includes
            (alevel.signoff.views.included; the kit's .lib is not followed) are read, outside the
            control block, and any such parameter is a problem naming the file and the line.

TNOM is not judged: the kit's device models carry their own (tnom = 30 in every card).
Every problem starts with "temp:" and names the run.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Iterable

from ..errors import ToolError
from ..signoff import spice
from ..signoff.views import included
from .ngspice import temp_problem

_OWN = re.compile(r"^d?temp\s*=", re.I)


def element_temps(deck: Path) -> list[str]:
    """Every element line of the deck and its includes that sets a temperature of its own."""
    out = []
    for path, text in included(deck):
        for n, words in spice.circuit_statements(text):  # a .control block's commands are not elements
            if words[0].startswith("."):
                continue
            # `dtemp=5`, `dtemp = 5` and `dtemp =5` are one parameter to ngspice
            joined = re.sub(r"\s*=\s*", "=", " ".join(words))
            own = [w for w in joined.split()[1:] if _OWN.match(w)]
            if own:
                out.append(f"{path.name} line {n}: {words[0]} sets its own temperature ({', '.join(own)})")
    return out


def read(name: str, want: float, run_dir: Path) -> list[str]:
    """The problems of one run (its folder holds <name>.sp and <name>.log): none when every analysis
    ngspice reported ran at `want` (C) and no element sets its own temperature."""
    run_dir = Path(run_dir)
    log, deck = run_dir / f"{name}.log", run_dir / f"{name}.sp"
    probs = []
    if not log.is_file():
        return [f"temp: run {name}: no ngspice log {log.name} in {run_dir} to read the temperature from"]
    why = temp_problem(log.read_text(errors="replace"), want)
    if why:
        probs.append(f"temp: run {name}: {why} (log {log.name})")
    if not deck.is_file():
        return probs + [f"temp: run {name}: no deck {deck.name} in {run_dir} to read back"]
    try:
        probs += [f"temp: run {name}: {w}; the run names {want:g} C" for w in element_temps(deck)]
    except ToolError as e:
        probs.append(f"temp: run {name}: {e}")
    return probs


def audit(runs: Iterable[tuple[str, float, Path]]) -> tuple[int, list[str]]:
    """(runs read back, problems) over (run name, its case's temperature in C, run folder) triples."""
    n, probs = 0, []
    for name, want, run_dir in runs:
        n += 1
        probs += read(name, want, run_dir)
    return n, probs
