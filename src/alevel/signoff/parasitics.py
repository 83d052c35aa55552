"""Each extracted capacitance once: the R+C netlist the sign-off hands on, and its check against
Magic's own extraction records.

Magic's `extresist` adds every coupling capacitance to the ground capacitance of both its nets
(ResReadCapacitor, under ResOpt_Signal, which `extresist all` always sets), and `ext2spice
extresist on` still writes the coupling capacitor as well: a net that keeps its name carries each of
its couplings twice. A net that extresist renames (`killnode`) loses its own capacitance to the
substrate instead. Magic 8.3 has no option that turns this off (the bug report
RTimothyEdwards/magic#550), so Magic's R+C netlist is not simulated as it is written:

  assemble      the R+C netlist is Magic's transistors and resistors from its extresist netlist, with
                its capacitors replaced by those of Magic's capacitance-only netlist of the same
                extraction (`ext2spice` without extresist: each capacitance once, between whole nets).
                A net's capacitance to the substrate is spread over the net's pieces in proportion to
                the capacitance extresist gave each piece (its `.res.ext` rnode records: where the
                net's area is); a coupling between two nets joins the nodes that carry the nets'
                names, where Magic's ext2spice puts it. What stays approximate is that placement
                within a net, not any value.
  cap_problems  the check, which shares no netlist with what it checks: every capacitance of the R+C
                netlist, summed per pair of nets, against Magic's extraction records of the same
                layout (the flat `.ext` file, where each node's capacitance to the substrate and each
                coupling is written once), each within CAP_REL or CAP_ABS.

The extraction is flat (extract_rc.tcl flattens the cell first), so one `.ext` file holds every
record; a hierarchical one (`use` or `merge` records) is refused, not read in part.
"""
from __future__ import annotations

import re
import shlex
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from . import spice

# the check's tolerance on each pair of nets: 0.5 % of the larger value, or 1 aF (ext2spice writes a
# coupling below about 1 aF as 0: one of 0.43 aF in the records was written so)
CAP_REL = 0.005
CAP_ABS = 1e-18  # F
PIECE = re.compile(r"\.[nt]\d+$")  # extresist's name for a piece of a net: <net>.n3, <net>.t0
_HEAD = "* alevel.signoff.parasitics:"  # the assembled netlist's second line begins so


# --------------------------------------------------------------------------- Magic's records
@dataclass(frozen=True)
class ExtCaps:
    """The capacitances of one flat `.ext` file, each once (F)."""
    path: Path
    substrate: str  # the substrate node's name (VSUBS, or the port that taps it)
    nets: tuple[str, ...]  # every node record's name
    alias: dict[str, str]  # each `equiv` name -> its node's name
    pairs: dict[tuple[str, str], float]  # (net, net) sorted -> capacitance; to the substrate included

    def total(self, net: str) -> float:
        return sum(c for k, c in self.pairs.items() if net in k)

    def couplings(self, net: str) -> dict[str, float]:
        """{other net: capacitance} of one net, the substrate among them."""
        out: dict[str, float] = {}
        for (a, b), c in self.pairs.items():
            if net in (a, b):
                other = b if a == net else a
                out[other] = out.get(other, 0.0) + c
        return out


_IGNORED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "port", "device", "fet",
            "attr", "subcap"}


def read_ext(path: Path) -> ExtCaps:
    """A flat `.ext` file's capacitances: `node` records (capacitance to the substrate), `cap` records
    (couplings), `equiv` (another name of a node), `substrate`, `scale` (attofarads per unit). A line
    that cannot be read, a record of a kind not known here, a hierarchical record (`use`, `merge`), a
    coupling to a node with no record, no `scale` or no `substrate` record is an error."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"Magic's extraction records {path} do not exist: the R+C extraction writes them")
    cscale = substrate = None
    nodes: dict[str, float] = {}
    alias: dict[str, str] = {}
    caps: list[tuple[str, str, float, int]] = []
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise ToolError(f"{path} line {n}: cannot read {line[:80]!r}") from None
        kind = words[0]
        try:
            if kind == "scale":
                cscale = float(words[2]) * 1e-18  # rscale cscale lscale: cscale units are attofarads
            elif kind == "node":
                if words[1] in nodes:
                    raise ToolError(f"{path} line {n}: a second node record of {words[1]}")
                nodes[words[1]] = float(words[3])
            elif kind == "substrate":
                substrate = words[1]
            elif kind == "equiv":
                alias[words[2]] = words[1]
            elif kind == "cap":
                caps.append((words[1], words[2], float(words[3]), n))
            elif kind in ("use", "merge"):
                raise ToolError(f"{path} line {n}: a `{kind}` record: the extraction is hierarchical, and only a "
                                "flat one is read (extract_rc.tcl flattens the cell before extracting it)")
            elif kind not in _IGNORED:
                raise ToolError(f"{path} line {n}: a record of kind {kind!r}, which this reader does not know")
        except (IndexError, ValueError):
            raise ToolError(f"{path} line {n}: cannot read the {kind} record {line[:80]!r}") from None
    if cscale is None:
        raise ToolError(f"{path} has no scale record: not a Magic .ext file")
    if substrate is None:
        raise ToolError(f"{path} has no substrate record: not a Magic .ext file of a whole cell")

    def canon(name: str, n: int) -> str:
        name = alias.get(name, name)
        if name not in nodes and name != substrate:
            raise ToolError(f"{path} line {n}: a capacitance on {name}, which has no node record")
        return name

    pairs: Counter = Counter()
    for name, c in nodes.items():
        if name != substrate and c:
            pairs[tuple(sorted((name, substrate)))] += c * cscale
    for a, b, c, n in caps:
        a, b = canon(a, n), canon(b, n)
        if a != b:
            pairs[tuple(sorted((a, b)))] += c * cscale
    return ExtCaps(path, substrate, tuple(nodes), alias, dict(pairs))


def read_rnodes(path: Path) -> tuple[dict[str, float], set[str]]:
    """extresist's `.res.ext`: ({piece: the capacitance extresist gave it, in its units, its records
    summed}, {nets it renamed (killnode)})."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"extresist's records {path} do not exist: the R+C extraction writes them")
    weights: dict[str, float] = {}
    killed: set[str] = set()
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            words = shlex.split(line)
            if words and words[0] == "rnode":  # a node may have several, some negative: they add up
                weights[words[1]] = weights.get(words[1], 0.0) + float(words[3])
            elif words and words[0] == "killnode":
                killed.add(words[1])
        except (IndexError, ValueError):
            raise ToolError(f"{path} line {n}: cannot read {line[:80]!r}") from None
    return weights, killed


# --------------------------------------------------------------------------- nets and their pieces
def net_of(node: str, nets: set[str] | dict[str, str]) -> str | None:
    """The net a node of an R+C netlist belongs to, among `nets` (a set, or {alias: net}): itself, or
    its name without extresist's piece suffix (.n3, .t0), which drops a generated name's trailing
    `#` (a_3079_163# -> a_3079_163.t0). None when it is none of them."""
    look = nets if isinstance(nets, dict) else {n: n for n in nets}
    for name in (node, PIECE.sub("", node)):
        for cand in (name, name + "#"):
            if cand in look:
                return look[cand]
    return None


def _node_names(words: list[str]) -> list[str]:
    """The node words of an element line: R and C take two; a transistor (X, M) its four terminals."""
    head = words[0][0].lower()
    return words[1:3] if head in "rc" else words[1:5]


def _size(words: list[str]) -> tuple:
    """A transistor line's model, W, L and multiplier."""
    params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[5:] if "=" in w)}
    return (words[5].lower(), *(params.get(k) for k in ("w", "l", "m", "mult")))


# --------------------------------------------------------------------------- the assembly
def assemble(raw: Path, cap: Path, res_ext: Path, cell: str, out: Path) -> dict:
    """Write the R+C netlist `out` of `cell`: the transistors and resistors of Magic's extresist netlist
    `raw`, the capacitances of Magic's capacitance-only netlist `cap` of the same extraction, each
    once (see the module's text). Return what was done: nets, pieces, capacitors written."""
    r, c = spice.subckt(raw, cell), spice.subckt(cap, cell)
    if [p.lower() for p in r.ports] != [p.lower() for p in c.ports]:
        raise ToolError(f"{raw.name} and {cap.name} give .subckt {cell} different ports: "
                        f"{' '.join(r.ports)} / {' '.join(c.ports)}: not one extraction")
    # the capacitance-only netlist: every net (a node of any of its lines) and its capacitances
    nets: set[str] = set(c.ports)
    pairs: Counter = Counter()
    c_devices = []
    for words in c.elements:
        head = words[0][0].lower()
        nets.update(_node_names(words))
        if head == "c":
            a, b = words[1], words[2]
            if a != b:
                pairs[tuple(sorted((a, b)))] += spice.number(words[3])
        elif head in "xm":
            c_devices.append(words)
        else:
            raise ToolError(f"{cap.name}: .subckt {cell} holds {words[0]}: the capacitance-only netlist has "
                            "transistors and capacitors only")
    # Magic's extresist netlist: its transistors and resistors kept, its capacitors dropped
    kept, r_devices, pieces = [], [], defaultdict(list)
    raw_caps: list[list[str]] = []
    for words in r.elements:
        head = words[0][0].lower()
        if head == "c":
            raw_caps.append(words)
            continue
        if head not in "rxm":
            raise ToolError(f"{raw.name}: .subckt {cell} holds {words[0]}: R, C and transistors only")
        kept.append(words)
        if head in "xm":
            r_devices.append(words)
    owner: dict[str, str] = {}
    for words in kept + raw_caps:
        for node in _node_names(words):
            if node in owner:
                continue
            net = net_of(node, nets)
            if net is None:
                raise ToolError(f"{raw.name}: node {node} of .subckt {cell} belongs to no net of {cap.name}")
            owner[node] = net
            pieces[net].append(node)
    # the two netlists are one extraction: the same transistors in the same order on the same nets
    if len(r_devices) != len(c_devices):
        raise ToolError(f"{raw.name} has {len(r_devices)} transistors, {cap.name} {len(c_devices)}: not one extraction")
    # (their S/D areas may differ: without extresist ext2spice adds a net's other diffusion to one device;
    # the transistor lines handed on are the extresist netlist's, as before)
    for rw, cw in zip(r_devices, c_devices):
        got = [owner[n] for n in _node_names(rw)]
        if got != _node_names(cw) or _size(rw) != _size(cw):
            raise ToolError(f"{raw.name} {rw[0]} ({' '.join(got)}) is not {cap.name} {cw[0]} "
                            f"({' '.join(_node_names(cw))}): not one extraction")
    # the substrate: the one node that the capacitors of extresist's pieces (nodes not named as a net)
    # go to in its netlist; Magic writes couplings between the nodes named as nets only
    weights, killed = read_rnodes(res_ext)
    sub_ends = {w[2] if w[1] not in nets else w[1] for w in raw_caps if (w[1] in nets) != (w[2] in nets)}
    if len(sub_ends) > 1:
        raise ToolError(f"{raw.name}: extresist's pieces have capacitors to {', '.join(sorted(sub_ends))}, not to one "
                        "substrate node")
    substrate = owner.get(next(iter(sub_ends)), next(iter(sub_ends))) if sub_ends else None

    def anchor(net: str) -> str:
        """The node that carries the net's name; a renamed net's piece with the most capacitance."""
        if net in owner or not pieces[net]:
            return net
        return max(pieces[net], key=lambda p: (weights.get(p, 0.0), p))

    lines, written = [], 0
    for (a, b), value in sorted(pairs.items()):
        if value == 0:
            continue
        spread = b if b == substrate else a if a == substrate else None
        if spread is None:
            lines.append((anchor(a), anchor(b), value))
            continue
        net, sub = (a, b) if spread == b else (b, a)
        share = {p: max(weights[p], 0.0) for p in pieces[net] if p in weights}
        total = sum(share.values())
        if total <= 0:
            share = {p: 1.0 for p in share} or {anchor(net): 1.0}
            total = len(share)
        for p, w in sorted(share.items()):
            if w > 0:
                lines.append((p, anchor(sub), value * w / total))
    body = [" ".join(w) for w in kept]
    for a, b, value in lines:
        body.append(f"C{written} {a} {b} {value * 1e15:.6g}f")
        written += 1
    head = spice.joined(raw)[0]
    out = Path(out)
    out.write_text(
        f"{head}\n{_HEAD} Magic's transistors and resistors from its extresist netlist ({raw.name}); "
        f"every capacitance of the same extraction once, from Magic's capacitance-only netlist ({cap.name}):\n"
        "* a net's capacitance to the substrate spread over its pieces as extresist spread its area "
        f"({res_ext.name}), each coupling between the nodes named after its nets.\n"
        f".subckt {r.name} {' '.join(r.ports)}\n" + "\n".join(body) + "\n.ends\n")
    return {"nets": len(nets), "pieces": len(owner), "renamed": len(killed), "capacitors": written,
            "magic_capacitors": len(raw_caps), "substrate": substrate}


# --------------------------------------------------------------------------- the check
def netlist_pairs(rcx: Path, cell: str, ext: ExtCaps) -> tuple[dict[tuple[str, str], float], list[str]]:
    """The R+C netlist's capacitors summed per pair of the .ext file's nets, and the problems of
    reading it that way (a node of no net, a capacitor with both ends on one net)."""
    names = {n: n for n in (*ext.nets, ext.substrate)}
    names.update({a: ext.alias[a] for a in ext.alias})
    pairs: Counter = Counter()
    probs = []
    for words in spice.subckt(rcx, cell).elements:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            probs.append(f"{rcx.name}: cannot read the capacitor line {' '.join(words)!r}")
            continue
        ends = [net_of(n, names) for n in words[1:3]]
        if None in ends:
            probs.append(f"{rcx.name}: {words[0]} is on {' '.join(words[1:3])}, a node of no net of {ext.path.name}")
            continue
        a, b = ends
        if a == b:
            probs.append(f"{rcx.name}: {words[0]} has both ends on {a}, which Magic's records do not hold")
            continue
        pairs[tuple(sorted((a, b)))] += spice.number(words[3])
    return dict(pairs), probs


def cap_problems(rcx: Path, ext_path: Path, cell: str) -> list[str]:
    """Why the R+C netlist's capacitances are not Magic's records, each once (empty when they are):
    per pair of nets (the substrate one of them), the netlist's sum against the `.ext` file's within
    CAP_REL of the larger or CAP_ABS, whichever is greater; each net's totals are named with them."""
    rcx, ext = Path(rcx), read_ext(ext_path)
    got, probs = netlist_pairs(rcx, cell, ext)
    bad = []
    for k in sorted(set(got) | set(ext.pairs)):
        a, b = got.get(k, 0.0), ext.pairs.get(k, 0.0)
        if abs(a - b) > max(CAP_ABS, CAP_REL * max(abs(a), abs(b))):
            bad.append(k)
    if bad:
        nets = sorted({n for k in bad for n in k if n != ext.substrate}) or [ext.substrate]

        def tot(d: dict, n: str) -> float:
            return sum(v for k, v in d.items() if n in k)
        probs.append(
            f"{rcx.name}: {len(bad)} of {len(set(got) | set(ext.pairs))} capacitances differ from Magic's records "
            f"({ext.path.name}, each once; allowed {CAP_REL * 100:g} % or {CAP_ABS * 1e18:g} aF): "
            + "; ".join(f"C({a},{b}) {got.get((a, b), 0.0) * 1e15:.4f} fF in the netlist, "
                        f"{ext.pairs.get((a, b), 0.0) * 1e15:.4f} fF in the records" for a, b in bad[:6])
            + ("; ..." if len(bad) > 6 else "")
            + ". Net totals, netlist / records: "
            + ", ".join(f"{n} {tot(got, n) * 1e15:.4f} / {tot(ext.pairs, n) * 1e15:.4f} fF" for n in nets[:6]))
    return probs
