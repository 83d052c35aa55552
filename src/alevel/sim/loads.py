"""What a bench hangs on the cell's output, found twice: read back from the deck ngspice read, and
measured from the charge its load capacitor took.

A row is measured into the load its table names (e.g. an output into 20 fF). A deck is a template
filled in per case, so only the deck a run wrote says what that run loaded the output with, and only
the waveform says what the cell drove.

  read back   the deck and every file it .includes (alevel.signoff.views.included; the kit's .lib is
              not followed) are read after the run. For every instance of the cell (an X line whose
              subckt is the cell), its output port's net is found by the port order of the one file
              that defines the cell. The net is followed through 0 V voltage sources (a current probe
              is a wire). Every other element on it must be a capacitor with a plain value to a net
              that a voltage source holds (ground or a supply); the sum of those is the load, held to
              the table's within LOAD_REL. Anything else on the output (a resistor, a source, another
              subcircuit, a value that is an expression, a parameter the reader does not know, a
              second instance of the cell, the output tied to another of the instance's ports) is a
              problem that names the deck and the line: a load that cannot be read is not a load
              that holds. The .control block's commands are not elements.
  charge      `from_charge`: the current of the load capacitor as ngspice computed it (its @C[i],
              saved by the deck), integrated over a window in which the output makes a full edge,
              over the change of the output's voltage: the capacitance ngspice applied, whatever the
              deck's text says (an expression, a scale, a multiplier). ngspice's trapezoidal rule
              integrates a capacitor's charge exactly over its own time points, so the two agree to
              rounding; under Gear, to its truncation error. The block pairs it with the table's load
              as an independent check (the block's pairing "load"). It sees the one capacitor the
              deck names; that nothing else hangs on the output is the read-back's part. (A 0 V
              source between the output and its load would measure the whole pin current, but it
              made ngspice's KLU solver stop with "timestep too small" on a delay deck that runs
              without it, and the benches' figures must not depend on the probe.)

Every problem starts with "load:" so that a run's problems name the cause.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np

from ..errors import ToolError
from ..signoff import spice
from ..signoff.views import included

LOAD_REL = 1e-3  # the deck's written value against the table's (a deck writes it to 6 digits)
GROUND = ("0", "gnd")
SWING_MIN = 0.1  # V: a window in which the output moves less tells no capacitance (no value)
END_SLACK = 1e-9  # of the run's length: a window may end this close past the last time point


@dataclass
class Found:
    """The load on one instance's output in one deck."""

    deck: Path
    instance: str
    net: str
    farads: float = 0.0
    parts: list[str] = field(default_factory=list)  # "Cload 20 fF to 0", each capacitor counted
    problems: list[str] = field(default_factory=list)


def _element(words: list[str]) -> tuple[list[str], list[str]]:
    """(nodes, the rest) of an element line as far as the reader needs: an X line's nodes are its
    words between the name and the subckt (parameters `a=b` and `params:` left out); a C, R, L, V or
    I line has two nodes. Other elements return every word after the name as `nodes`, so that any
    mention of the net counts as a connection (the reader does not judge them: fail closed)."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
        return plain[:-1], plain[-1:]
    if kind in "crlvi":
        return words[1:3], words[3:]
    return words[1:], []


def _subckt_of(words: list[str]) -> str:
    return _element(words)[1][0].lower() if words[0][0].lower() == "x" and _element(words)[1] else ""


def _zero_source(rest: list[str]) -> bool:
    """A voltage source of 0 V DC and nothing else: a current probe, a wire for the load."""
    words = [w.lower() for w in rest]
    if words[:1] == ["dc"]:
        words = words[1:]
    if len(words) != 1:
        return False
    try:
        return spice.number(words[0]) == 0.0
    except ToolError:
        return False


def read(deck: Path, cell: str, port: str) -> list[Found]:
    """The load on `port` of every instance of `cell` in the deck. A deck that cannot be read (a
    missing include, no or several files defining the cell, no instance) gives one Found whose
    problems say so."""
    deck = Path(deck)
    try:
        files = included(deck)
    except ToolError as e:
        return [Found(deck, "?", "?", problems=[str(e)])]
    top: list[list[str]] = []  # the element lines outside any .subckt, of the deck and its includes
    defining: list[tuple[Path, str]] = []
    for path, text in files:
        depth = 0
        for _, words in spice.circuit_statements(text):  # a .control block's commands are not elements
            head = words[0].lower()
            if head == ".subckt":
                depth += 1
                if len(words) > 1 and words[1].lower() == cell.lower():
                    defining.append((path, words[1]))
            elif head == ".ends":
                depth = max(0, depth - 1)
            elif depth == 0 and not head.startswith("."):
                top.append(words)
    if len(defining) != 1:
        return [Found(deck, "?", "?", problems=[
            f"{deck.name} defines .subckt {cell} through {len(defining)} files "
            f"({', '.join(p.name for p, _ in defining) or 'none found'}), not one: its ports cannot be told"])]
    ports = [p.lower() for p in spice.subckt_ports(defining[0][0], cell)]
    if port.lower() not in ports:
        return [Found(deck, "?", "?", problems=[f"{defining[0][0].name}: .subckt {cell} has no port {port}"])]
    duts = [w for w in top if _subckt_of(w) == cell.lower()]
    if not duts:
        return [Found(deck, "?", "?", problems=[f"{deck.name} has no instance of {cell}"])]
    held = set(GROUND)  # ground, and every net a voltage source holds against it
    for w in top:
        if w[0][0].lower() == "v":
            nodes_v = {n.lower() for n in _element(w)[0]}
            if nodes_v & set(GROUND):
                held |= nodes_v
    out = []
    for dut in duts:
        nodes = [n.lower() for n in _element(dut)[0]]
        f = Found(deck, dut[0], "?")
        out.append(f)
        if len(nodes) != len(ports):
            f.problems.append(f"{deck.name}: {dut[0]} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            continue
        f.net = nodes[ports.index(port.lower())]
        net = {f.net}
        grown = True
        while grown:  # follow the probes: 0 V sources are wires
            grown = False
            for w in top:
                if w[0][0].lower() == "v":
                    a, b = (n.lower() for n in _element(w)[0][:2])
                    if (a in net) != (b in net) and _zero_source(_element(w)[1]):
                        net |= {a, b}
                        grown = True
        if net & held:
            f.problems.append(f"{deck.name}: {port} of {dut[0]} (net {f.net}) is tied to a source or to ground")
            continue
        others = [p for p, n in zip(ports, nodes) if n in net and p != port.lower()]
        if others:
            f.problems.append(f"{deck.name}: {port} of {dut[0]} (net {f.net}) is also its port {', '.join(others)}")
            continue
        for w in top:
            if w is dut:
                continue
            nodes_w, rest = _element(w)
            on = [n for n in nodes_w if n.lower() in net]
            if not on:
                continue
            kind, line = w[0][0].lower(), " ".join(w)
            if kind == "v" and _zero_source(rest):
                continue
            if kind != "c" or len(on) != 1:
                what = ("another instance of " + cell) if _subckt_of(w) == cell.lower() else "an element that is not a capacitor to ground or a supply"
                f.problems.append(f"{deck.name}: on {port} of {dut[0]}: {what}: {line}")
                continue
            other = next(n for n in nodes_w if n.lower() not in net).lower()
            if other not in held:
                f.problems.append(f"{deck.name}: on {port} of {dut[0]}: {w[0]} goes to net {other}, which no "
                                  f"voltage source holds (not a load to ground or a supply): {line}")
                continue
            if len(rest) != 1:
                f.problems.append(f"{deck.name}: on {port} of {dut[0]}: {w[0]} has words the reader does not "
                                  f"judge after its value: {line}")
                continue
            try:
                c = spice.number(rest[0])
            except ToolError:
                f.problems.append(f"{deck.name}: on {port} of {dut[0]}: {w[0]}'s value {rest[0]!r} is not a "
                                  f"number: {line}")
                continue
            f.farads += c
            f.parts.append(f"{w[0]} {c * 1e15:g} fF to {other}")
    return out


def fF(c: float) -> str:
    return f"{c * 1e15:.4g} fF"


def audit(runs: Iterable[tuple[str, Path]], cell: str, port: str, want: float, row: str,
          rel: float = LOAD_REL) -> tuple[int, list[str]]:
    """Every deck of every run (name, run folder) loads `port` of each instance of `cell` with
    `want` farads (the table's, of `row`), within `rel`. Returns the instances read and the
    problems; a run without a deck is a problem."""
    n, probs = 0, []
    for name, folder in runs:
        decks = sorted(Path(folder).glob("*.sp"))
        if not decks:
            probs.append(f"load: run {name} left no deck in {folder}: its load cannot be told")
            continue
        for deck in decks:
            for f in read(deck, cell, port):
                if f.problems:
                    probs += [f"load: run {name}: {p}" for p in f.problems]
                    continue
                if abs(f.farads - want) > rel * abs(want):
                    probs.append(f"load: run {name}: {deck.name} loads {port} of {f.instance} with {fF(f.farads)} "
                                 f"({'; '.join(f.parts) or 'nothing'}), the table's {row} row {fF(want)}: "
                                 "its figures are not the rows' figures")
                    continue
                n += 1
    return n, probs


def swing(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float | None:
    """How far the output moved from t0 to t1 (V); None when the window is not inside the run."""
    end = t[-1] + END_SLACK * (t[-1] - t[0])  # a run's last time point is tstop to rounding
    if not (t[0] <= t0 < t1 <= end):
        return None
    return float(np.interp(min(t1, float(t[-1])), t, v) - np.interp(t0, t, v))


def from_charge(t: np.ndarray, i: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float | None:
    """The capacitance the output drove from t0 to t1: the load capacitor's current `i` (into it)
    integrated over the window, over the change of the output's voltage `v`. None when the output
    moved less than SWING_MIN (no edge: nothing to tell) or the window is not inside the run."""
    dv = swing(t, v, t0, t1)
    if dv is None or abs(dv) < SWING_MIN:
        return None
    t1 = min(t1, float(t[-1]))
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    q = float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)  # trapezoidal, over the run's own points
    return q / dv
