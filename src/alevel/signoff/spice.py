"""The one reader of SPICE netlists the sign-off and the measurements share: numbers, continuation
lines, comments and `.subckt` blocks, read the way ngspice and Magic write them.

Every netlist the project reads back (Hdl21's schematic, Magic's LVS and R+C netlists, the R+C
netlist the sign-off assembles) goes through here, so a `+` line, a `$` comment or a scale letter is
read one way everywhere.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def number(text: str) -> float:
    """A SPICE value: 0.58f, 1.2e-15, 303.161, 2meg (a unit after the scale letter is ignored)."""
    m = _NUMBER.match(text.strip().strip("'\""))
    if not m:
        raise ToolError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def joined(path: Path) -> list[str]:
    """The file's lines with `+` continuations joined onto the line before (comment lines kept)."""
    return re.sub(r"\n[ \t]*\+", " ", Path(path).read_text(errors="replace")).splitlines()


def statements(path: Path) -> list[tuple[int, list[str]]]:
    """(line number, words) of every statement: continuations joined, `*` lines and `$` comments
    dropped."""
    return statements_of(joined(path))


def statements_of(lines: list[str]) -> list[tuple[int, list[str]]]:
    """`statements` of lines already joined (a deck's text read once)."""
    out = []
    for n, line in enumerate(lines, 1):
        line = re.sub(r"\s\$.*$", "", line).strip()
        if line and not line.startswith("*"):
            out.append((n, line.split()))
    return out


def circuit_statements(text: str) -> list[tuple[int, list[str]]]:
    """`statements_of` a deck's text (continuation lines joined) that make its circuit: those before
    `.end`, outside `.control` ... `.endc` (ngspice's commands, not elements)."""
    out, control = [], False
    for n, words in statements_of(text.splitlines()):
        head = words[0].lower()
        if head == ".end":
            break
        if head in (".control", ".endc"):
            control = head == ".control"
        elif not control:
            out.append((n, words))
    return out


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]  # in their order
    elements: list[list[str]]  # each element line's words, in the file's order


def subckts(path: Path) -> dict[str, Subckt]:
    """{name in lower case: Subckt} of every `.subckt` in a netlist; a `.subckt` inside another is
    an error (neither Magic nor Hdl21 writes one)."""
    out: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for n, words in statements(path):
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ToolError(f"{path} line {n}: a .subckt line without a name")
            if cur is not None:
                raise ToolError(f"{path} line {n}: .subckt {words[1]} inside .subckt {cur.name}")
            cur = Subckt(words[1], tuple(w for w in words[2:] if "=" not in w and w.lower() != "params:"), [])
            out[cur.name.lower()] = cur
        elif head == ".ends":
            cur = None
        elif cur is not None:
            cur.elements.append(words)
    return out


def subckt(path: Path, cell: str) -> Subckt:
    """The `.subckt cell` of a netlist (any case), or a ToolError naming what the file holds."""
    subs = subckts(path)
    if cell.lower() not in subs:
        raise ToolError(f"{path} has no .subckt {cell}: check the cell name passed to the extraction"
                        + (f" (it defines {', '.join(s.name for s in subs.values())})" if subs else ""))
    return subs[cell.lower()]


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a SPICE file, in their order (benches connect by name)."""
    return list(subckt(path, cell).ports)
