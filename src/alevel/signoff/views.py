"""Which netlist a figure was simulated on.

A figure is labelled by the view its run was given: `sch` (the Hdl21 schematic) or `rcx` (the R+C
extraction of the layout, Magic's, with each capacitance once: alevel.signoff.parasitics). The label
is only a word on a case; this module ties it to files:

  record        the sign-off records each view it writes (GDS, schematic, LVS netlist, R+C netlist,
                Magic's extraction records) with the SHA-256 of its bytes; the GDS is hashed when it
                is drawn and again after the extraction, so the R+C netlist is the extraction of the
                layout that passed DRC and LVS;
  rcx_problems  the R+C netlist is what it claims to be: Magic's extraction of the cell (its header),
                a flat .subckt with the cell's ports, parasitic capacitors (value above 0) and
                resistors, and the same transistors (model, W, L, count) as the LVS netlist that
                matched the schematic (its values are held to Magic's records by parasitics);
  audit         every deck a run wrote (read back from its run folder, after it ran) defines the cell
                under test through exactly one included file, and that file's bytes are the view its
                label names: an R+C figure simulated on the schematic, on the LVS netlist, on a changed
                copy or on nothing found is a problem that names the run, the file and what it is.

Nothing here takes the path a flow passed on as proof: the decks and the files' bytes are read.
"""
from __future__ import annotations

import hashlib
import re
from collections import Counter
from pathlib import Path
from typing import Iterable, Sequence

from ..errors import ToolError
from . import parasitics, spice

# the views a run can be labelled with, and what each is
LABELS = {"sch": "schematic", "rcx": "R+C"}
# the sign-off's name of each recorded file (Signoff.files key), and its label where runs use it
FILES = {"gds": "gds", "schematic": "sch", "lvs_netlist": "lvs", "rcx_netlist": "rcx", "rcx_ext": "ext"}
WHAT = {"gds": "the layout", "sch": "the schematic", "lvs": "Magic's LVS extraction of the layout (no parasitics)",
        "rcx": "the R+C extraction of the layout (each capacitance once)",
        "ext": "Magic's extraction records of the R+C extraction (.ext)"}
_INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.I)
_MAGIC_HEAD = re.compile(r"^\*\s*NGSPICE file created from (\S+)\.ext\b")
MAX_DEPTH = 4  # include nesting followed from a deck


def digest(path: Path) -> str:
    """SHA-256 of a file's bytes."""
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def record(files: dict[str, str]) -> dict[str, dict]:
    """The sign-off's record of its views: {label: {"file", "sha256", "what"}} for each file written."""
    out = {}
    for key, label in FILES.items():
        if key in files:
            p = Path(files[key])
            out[label] = {"file": str(p), "sha256": digest(p), "what": WHAT[label]}
    return out


# --------------------------------------------------------------------------- reading netlists
def _subckts(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name (lower case): (ports, element lines as words)} of every .subckt in a netlist."""
    return {k: (list(v.ports), v.elements) for k, v in spice.subckts(path).items()}


def _instance(words: list[str]) -> tuple[str, dict[str, str]]:
    """(model or subckt, {parameter: value}) of an X line: the last word before the first k=v."""
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if not plain:
        raise ToolError(f"cannot read the instance line {' '.join(words)!r}")
    return plain[-1], {k.lower(): v.strip("'\"") for k, v in params.items()}


def transistors(path: Path, cell: str) -> Counter:
    """The transistors of `cell` in a netlist, flattened through its own subcircuits: a Counter of
    (model, W, L) in um, each finger a device as Magic writes them."""
    subs = _subckts(path)
    if cell.lower() not in subs:
        raise ToolError(f"{path} has no .subckt {cell}")

    def walk(name: str, depth: int) -> Counter:
        if depth > 20:
            raise ToolError(f"{path}: subcircuits nested deeper than 20 under {cell}")
        found: Counter = Counter()
        for words in subs[name][1]:
            head = words[0][0].lower()
            if head not in "xm":
                continue
            model, params = _instance(words)
            if model.lower() in subs:
                found += walk(model.lower(), depth + 1)
                continue
            try:
                w, l = spice.number(params["w"]), spice.number(params["l"])
            except KeyError as e:
                raise ToolError(f"{path}: transistor {words[0]} of {name} has no {e.args[0]}=") from None
            mult = int(round(spice.number(params.get("m", "1")) * spice.number(params.get("mult", "1"))))
            found[(model.lower(), round(w, 6), round(l, 6))] += mult
        return found

    return walk(cell.lower(), 0)


def rcx_facts(rcx: Path, cell: str) -> dict:
    """What the R+C netlist holds: its parasitic capacitors (count, sum), resistors, transistors."""
    subs = _subckts(rcx)
    body = subs.get(cell.lower(), ([], []))[1]
    caps = [spice.number(w[3]) for w in body if w[0][0].lower() == "c" and len(w) >= 4]
    res = [w for w in body if w[0][0].lower() == "r" and len(w) >= 4]
    return {"capacitors": len(caps), "nonzero_capacitors": sum(c > 0 for c in caps), "cap_sum_fF": sum(caps) * 1e15,
            "resistors": len(res), "transistors": sum(transistors(rcx, cell).values()) if cell.lower() in subs else 0,
            "subckts": len(subs)}


def rcx_problems(rcx: Path, lvs: Path, cell: str, ports: Sequence[str]) -> list[str]:
    """Why the file handed on as the R+C netlist of `cell` is not Magic's R+C extraction of the layout
    whose LVS netlist is `lvs` (empty when it is)."""
    rcx, lvs = Path(rcx), Path(lvs)
    head = next((l for l in spice.joined(rcx) if l.strip()), "")
    m = _MAGIC_HEAD.match(head)
    if not m or m.group(1).lower() != cell.lower():
        return [f"{rcx.name} does not open as Magic's netlist of {cell} ('* NGSPICE file created from {cell}.ext'): "
                f"it opens {head[:80]!r}"]
    subs = _subckts(rcx)
    if list(subs) != [cell.lower()]:
        return [f"{rcx.name} is not one flat .subckt {cell}: it defines {', '.join(subs) or 'none'}"]
    got_ports, body = subs[cell.lower()]
    probs = []
    odd = [w[0] for w in body if w[0][0].lower() not in "rcxm"]
    if odd:
        probs.append(f"{rcx.name}: .subckt {cell} holds elements other than R, C and transistors: {', '.join(odd[:5])}")
    if {p.lower() for p in got_ports} != {p.lower() for p in ports}:
        probs.append(f"{rcx.name}: .subckt {cell} has the ports {' '.join(got_ports)}, the cell declares {' '.join(ports)}")
    f = rcx_facts(rcx, cell)
    if not f["nonzero_capacitors"]:
        probs.append(f"{rcx.name} holds no parasitic capacitance above 0 ({f['capacitors']} C lines): not extracted "
                     "with capacitance")
    if not f["resistors"]:
        probs.append(f"{rcx.name} holds no parasitic resistor: not extracted with resistance (extresist)")
    got, want = transistors(rcx, cell), transistors(lvs, cell)
    if not want:
        probs.append(f"{lvs.name} holds no transistor of {cell}: the R+C netlist has nothing to be held to")
    elif got != want:
        diff = [f"{m.split('__')[-1]} W {w:g} L {l:g}: {got.get(k, 0)} in the R+C netlist, {want.get(k, 0)} in LVS"
                for k in sorted(set(got) | set(want)) if got.get(k, 0) != want.get(k, 0) for m, w, l in [k]]
        probs.append(f"{rcx.name}: its transistors are not those of the layout that passed LVS ({lvs.name}): "
                     + "; ".join(diff[:4]))
    return probs


# --------------------------------------------------------------------------- what a run simulated
def included(deck: Path) -> list[tuple[Path, str]]:
    """The deck and every file it includes (.include, followed through nested includes up to
    MAX_DEPTH), each once in the order ngspice reads them, with its text (continuation lines joined).
    A .lib line loads a section of the kit's model library and is not followed. An included file
    that does not exist is a ToolError naming it."""
    deck = Path(deck).resolve()
    out: list[tuple[Path, str]] = []
    seen: set[Path] = set()

    def visit(path: Path, depth: int) -> None:
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise ToolError(f"{deck.name} includes {path}, which does not exist")
        text = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace"))
        out.append((path, text))
        if depth >= MAX_DEPTH:
            return
        for line in text.splitlines():
            if m := _INCLUDE.match(line):
                inc = Path(next(g for g in m.groups() if g))
                visit(inc if inc.is_absolute() else (path.parent / inc).resolve(), depth + 1)

    visit(deck, 0)
    return out


def definitions(deck: Path, cell: str) -> list[Path]:
    """The files a deck includes (`included`) that define .subckt `cell`; the deck itself when it
    defines it inline. A cell given through a .lib line is not found, and an audit that finds no
    definition fails."""
    pat = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.I | re.M)
    return [path for path, text in included(deck) if pat.search(text)]


def audit(runs: Iterable[tuple[str, str, Path]], cell: str, views: dict[str, dict]) -> tuple[dict[str, int], list[str]]:
    """Each run (name, label, run folder) against the sign-off's record of its views: every deck in
    the folder must define `cell` through exactly one file, whose bytes are the view the label names.
    Returns the decks checked per label and the problems (each names the run and the file)."""
    counts: dict[str, int] = {}
    probs: list[str] = []
    by_sha = {v["sha256"]: (label, v) for label, v in views.items()}  # what a wrong file is, when it is a view
    cache: dict[Path, str] = {}

    def sha(p: Path) -> str:
        if p not in cache:
            cache[p] = digest(p)
        return cache[p]

    for name, label, folder in runs:
        want = views.get(label)
        if label not in LABELS or want is None:
            probs.append(f"views: run {name} is labelled {label!r}, which names no view the sign-off wrote "
                         f"({', '.join(l for l in LABELS if l in views)})")
            continue
        decks = sorted(Path(folder).glob("*.sp"))
        if not decks:
            probs.append(f"views: run {name} left no deck in {folder}: what it simulated cannot be told")
            continue
        for deck in decks:
            try:
                defs = definitions(deck, cell)
            except ToolError as e:
                probs.append(f"views: run {name}: {e}")
                continue
            if len(defs) != 1:
                probs.append(f"views: run {name} ({label}): {deck.name} defines .subckt {cell} through "
                             f"{len(defs)} files ({', '.join(p.name for p in defs) or 'none found'}), not one")
                continue
            got = sha(defs[0])
            if got != want["sha256"]:
                is_view = by_sha.get(got, (None, None))[1]
                what = (f"which is {is_view['what']}" if is_view else
                        "a file the sign-off did not write, or one changed since")
                probs.append(f"views: run {name} is labelled {label}, {want['what']} ({Path(want['file']).name}, "
                             f"sha256 {want['sha256'][:12]}), but its deck {deck.name} simulated {defs[0].name} "
                             f"(sha256 {got[:12]}), {what}: its figures are not {LABELS[label]} figures")
                continue
            counts[label] = counts.get(label, 0) + 1
    return counts, probs


def lines(views: dict[str, dict], decks: dict[str, int]) -> list[str]:
    """The views' record for a summary: each file's hash, the R+C netlist's contents, decks tied."""
    out = []
    for label in ("sch", "rcx"):
        v = views.get(label)
        if not v:
            continue
        s = f"{label}: {Path(v['file']).name} sha256 {v['sha256'][:12]}"
        if label == "rcx" and "facts" in v:
            f = v["facts"]
            gds = views.get("gds", {})
            s += (f", the R+C extraction of {Path(gds.get('file', '?')).name} (sha256 {gds.get('sha256', '?')[:12]}, "
                  f"unchanged since DRC and LVS): {f['transistors']} transistors as in the LVS netlist, "
                  f"{f['capacitors']} C ({f['cap_sum_fF']:.2f} fF summed), {f['resistors']} R"
                  + (f"; every capacitance, summed per pair of nets, Magic's records' ({f['records_pairs']} pairs, "
                     f"each once) within {parasitics.CAP_REL * 100:g} % or {parasitics.CAP_ABS * 1e18:g} aF"
                     if "records_pairs" in f else ""))
        s += f"; simulated by {decks.get(label, 0)} decks (each run's decks read back: the one file defining the cell)"
        out.append(s)
    return out
