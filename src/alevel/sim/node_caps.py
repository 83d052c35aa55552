"""The parasitic capacitance of named nodes of a cell, from its R+C extraction, by two methods that
share no netlist; for any cell whose nodes to compare are ports of its extracted .subckt.

A node's C is its total parasitic capacitance with every other net at AC ground: to the substrate,
to the other ports and to the nets inside the cell. It is found twice:

    Magic's records  the extraction's own `.ext` file (alevel.signoff.parasitics.read_ext), where the
                     node's capacitance to the substrate and each of its couplings is written once:
                     their sum, and each coupling by the net at its other end;
    ngspice AC       node_caps.sp drives the node with 1 V AC on the R+C netlist's wiring alone (the
                     transistor lines taken out, the substrate node brought out as a port, every net
                     that is no port's tied to ground) and reads C = -Im(I)/(2 pi f): the R and C
                     lines of the netlist the benches simulate, read by ngspice. Its couplings are to
                     the ports and the substrate only: what goes to a net inside the cell goes to
                     ground there, counted in the total and in no coupling.

A capacitance counted twice in the R+C netlist, or dropped from it, makes the two differ. The
transistors' own capacitances (gate, junctions: in the device models) are not parasitics and are not
counted. A user quotes the figures only when the two methods agree within its own limit (`agree`).
The R+C netlist is read as the sign-off writes it: one flat .subckt of R, C and device lines, each
net's nodes named after the net.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit
from alevel.signoff import parasitics, spice
from alevel.sim import ngspice
from alevel.sim.cv import read_table

DECK = Path(__file__).with_name("node_caps.sp")
TABLE = "node_caps.txt"  # the deck's own result file, in the run folder
FREQ = 1e6  # Hz: the imaginary current's error is (2 pi f R C)^2, below 1e-8 for kilo-ohms and tens of fF
SUBSTRATE = "VSUBS"  # Magic's substrate node: inside the subckt, not a port
GROUND = "0"  # ngspice's ground, global inside a subckt too
INSIDE = "(inside)"  # the couplings' key of the nets inside the cell (no port's), at ground in the AC run

_RESULT = re.compile(r"^\s*cap(\d+)\s*=\s*(\S+)\s*$", re.M)
_COUPLING = re.compile(r"^\s*cc(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.M)


def net_of(node: str, nets: Sequence[str]) -> str:
    """The net a node of the R+C netlist belongs to: DA, DA.n1 and DA.t0 are all DA (one of `nets`);
    a node of no net in `nets` belongs to its own name without extresist's piece suffix."""
    for net in nets:
        if node == net or node.startswith(net + "."):
            return net
    return parasitics.PIECE.sub("", node)


@dataclass(frozen=True)
class Extraction:
    """The .subckt of one cell in an R+C netlist."""
    path: Path
    cell: str
    ports: tuple[str, ...]  # in their order
    elements: list[list[str]]  # the R and C lines' words
    devices: int  # transistor (X, M) lines

    @property
    def nets(self) -> tuple[str, ...]:
        """The nets held from outside the cell: its ports and the substrate node."""
        return self.ports + (() if SUBSTRATE in self.ports else (SUBSTRATE,))

    def ends(self, words: list[str]) -> tuple[str, str]:
        return net_of(words[1], self.nets), net_of(words[2], self.nets)

    def check_nodes(self, nodes: Sequence[str]) -> tuple[str, ...]:
        nodes = tuple(nodes)
        if not nodes:
            raise AlevelError("no nodes to measure")
        twice = sorted({n for n in nodes if nodes.count(n) > 1})
        if twice:
            raise AlevelError(f"nodes named twice: {', '.join(twice)}")
        missing = [n for n in nodes if n not in self.ports]
        if missing:
            raise ToolError(f"{self.path}: .subckt {self.cell} has no port {', '.join(missing)} "
                            f"(ports: {', '.join(self.ports)})")
        return nodes


def read_extraction(rcx: Path, cell: str) -> Extraction:
    """The cell's .subckt in the R+C netlist rcx: refused when it holds no C lines (not extracted with
    capacitance), no transistors (not a circuit's extraction), another .subckt (not flat), an element
    other than R, C and transistors, or an R joining two nets (its nodes not named after their nets)."""
    rcx = Path(rcx)
    sub = spice.subckt(rcx, cell)  # a ToolError when the file has no .subckt cell
    others = [s.name for k, s in spice.subckts(rcx).items() if k != cell.lower()]
    if others:
        raise ToolError(f"{rcx} holds .subckt {others[0]} besides {cell}: the method reads a flat extraction")
    elements, devices = [], 0
    for words in sub.elements:
        head = words[0].lower()
        if head[0] in "xm":
            devices += 1
        elif head[0] in "rc" and len(words) >= 4:
            elements.append(words)
        else:
            raise ToolError(f"{rcx}: unexpected line in .subckt {cell} (R, C and transistors only): {' '.join(words)}")
    x = Extraction(rcx, cell, sub.ports, elements, devices)
    if not any(w[0][0].lower() == "c" for w in elements):
        raise ToolError(f"{rcx} has no C lines in .subckt {cell}: was it extracted with capacitance (extract_rc)?")
    if not devices:
        raise ToolError(f"{rcx} has no transistors in .subckt {cell}: not a circuit's R+C extraction")
    for w in elements:
        a, b = x.ends(w)
        if w[0][0].lower() == "r" and a != b:
            raise ToolError(f"{rcx}: {w[0]} joins the nets {a} and {b}: the extraction's nodes are not "
                            "named after their nets, so its nets cannot be told apart")
    return x


# --------------------------------------------------------------------------- the two methods
def _held(ext: parasitics.ExtCaps, nodes: Sequence[str], ports: Sequence[str]) -> tuple[str, ...]:
    """The nodes, each a net of Magic's records, or an error naming what the records hold."""
    nodes = tuple(nodes)
    if not nodes:
        raise AlevelError("no nodes to measure")
    missing = [n for n in nodes if n not in ports]
    if missing:
        raise ToolError(f"{ext.path}: {', '.join(missing)} is no port of the cell (ports: {', '.join(ports)})")
    unknown = [n for n in nodes if n not in ext.nets]
    if unknown:
        raise ToolError(f"{ext.path} holds no node record of {', '.join(unknown)}: not the records of this cell")
    return nodes


def records_couplings(ext_path: Path, nodes: Sequence[str], ports: Sequence[str]) -> dict[str, dict[str, float]]:
    """The capacitance (F) of each named port's net to each other net held from outside the cell (the
    ports and the substrate), from Magic's records (`.ext`, each capacitance once); what goes to the
    nets inside the cell is under INSIDE. A node with no capacitance at all is an error, not a zero."""
    ext = parasitics.read_ext(ext_path)
    nodes = _held(ext, nodes, ports)
    held = set(ports) | {ext.substrate}
    out: dict[str, dict[str, float]] = {}
    for n in nodes:
        out[n] = {}
        for other, c in ext.couplings(n).items():
            key = other if other in held else INSIDE
            out[n][key] = out[n].get(key, 0.0) + c
        if not sum(out[n].values()) > 0:
            raise ToolError(f"{ext.path}: no capacitance of {n} in Magic's records")
    return out


def records_caps(ext_path: Path, nodes: Sequence[str], ports: Sequence[str]) -> dict[str, float]:
    """Total capacitance (F) of each named port's net in Magic's records: to the substrate and every
    coupling, each once."""
    return {n: sum(cc.values()) for n, cc in records_couplings(ext_path, nodes, ports).items()}


def wiring_netlist(rcx: Path, cell: str, out: Path, ports: Sequence[str] | None = None) -> list[str]:
    """Write the extraction without its transistors, with VSUBS (when the netlist has it) as a port
    and every node of a net that is no port's tied to ground; return the port order. `ports`, when
    given, is the port set the .subckt must have."""
    x = read_extraction(rcx, cell)
    if ports is not None and sorted(x.ports) != sorted(ports):
        raise ToolError(f"{rcx}: .subckt {cell} has ports {', '.join(x.ports)}, not {', '.join(ports)}")
    named = {n for w in x.elements for n in w[1:3]}
    substrate = SUBSTRATE not in x.ports and any(net_of(n, x.nets) == SUBSTRATE for n in named)
    order = [*x.ports, *([SUBSTRATE] if substrate else [])]

    def held(node: str) -> str:
        return node if net_of(node, x.nets) in order else GROUND

    body, grounded = [], set()
    for w in x.elements:
        a, b = held(w[1]), held(w[2])
        grounded |= {net_of(n, x.nets) for n, h in ((w[1], a), (w[2], b)) if h == GROUND}
        if a == b == GROUND:
            continue  # inside the grounded nets: nothing the measured nodes see
        body.append(" ".join([w[0], a, b, *w[3:]]))
    Path(out).write_text(
        f"* written by alevel.sim.node_caps: the R+C wiring of {cell}, its {x.devices} transistors taken "
        f"out, {len(grounded)} nets that are no port's tied to ground{': ' if grounded else ''}"
        f"{' '.join(sorted(grounded))}\n"
        + " ".join([".subckt", cell, *order]) + "\n" + "\n".join(body) + "\n.ends\n")
    return order


def ac_caps(rcx: Path, cell: str, nodes: Sequence[str], run_dir: Path, kit: Kit,
            ports: Sequence[str] | None = None) -> dict[str, float]:
    """C (F) of each named port by ngspice AC on the wiring alone (node_caps.sp): one copy of the
    wiring per node, that node driven with 1 V AC and every other port at AC ground, in one run."""
    return ac_run(rcx, cell, nodes, run_dir, kit, ports)[0]


def ac_run(rcx: Path, cell: str, nodes: Sequence[str], run_dir: Path, kit: Kit,
           ports: Sequence[str] | None = None) -> tuple[dict[str, float], dict[str, dict[str, float]]]:
    """(C of each node, its coupling to each other held port) by one ngspice AC run: the coupling to
    port j is the current that the driven node sends into j's grounding source, Im(I)/(2 pi f)."""
    nodes = read_extraction(rcx, cell).check_nodes(nodes)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring = run_dir / f"{cell}.wiring.spice"
    order = wiring_netlist(rcx, cell, wiring, ports)
    copies, pairs = [], []
    for k, node in enumerate(nodes):
        copies.append(f"* copy {k}: {node} driven, " + ", ".join(p for p in order if p != node) + " at AC ground")
        copies.append(f"X{k} " + " ".join(f"n{k}_{j}" for j in range(len(order))) + f" {cell}")
        for j, port in enumerate(order):
            name, ac = (f"Vd{k}", 1) if port == node else (f"Vg{k}_{j}", 0)
            copies.append(f"{name} n{k}_{j} 0 DC 0 AC {ac}")
            if port != node:
                pairs.append(f"{k}_{j}")
    table = run_dir / TABLE
    table.unlink(missing_ok=True)  # the deck appends to it
    deck = ngspice.render(DECK, cell=cell, netlist=wiring, nodes=" ".join(nodes), copies="\n".join(copies),
                          indices=" ".join(str(k) for k in range(len(nodes))), pairs=" ".join(pairs), freq=f"{FREQ:g}",
                          table=table.name, done=ngspice.DONE)
    # the wiring netlist holds capacitors and resistors alone and the deck sets no temperature:
    # ngspice's default 27 C, read back
    res = ngspice.run(deck, run_dir, "node_caps", kit, [], temp=27.0)
    text = read_table(table, res.log)
    found = {int(k): float(v) for k, v in _RESULT.findall(text)}
    coupled = {(int(k), int(j)): float(v) for k, j, v in _COUPLING.findall(text)}
    silent = [n for k, n in enumerate(nodes) if k not in found]
    if silent:
        raise ToolError(f"{DECK.name} printed no capacitance of {', '.join(silent)} ({table}); log {res.log}")
    caps = {n: found[k] for k, n in enumerate(nodes)}
    empty = [f"{n} {c:g} F" for n, c in caps.items() if not 0 < c < math.inf]
    if empty:
        raise ToolError(f"ngspice AC found no capacitance on {', '.join(empty)} ({table}); log {res.log}")
    lost = [p for p in pairs if tuple(map(int, p.split("_"))) not in coupled]
    if lost:
        raise ToolError(f"{DECK.name} printed no coupling of {', '.join(lost)} ({table}); log {res.log}")
    couplings = {n: {order[j]: coupled[(k, j)] for j in range(len(order)) if order[j] != n}
                 for k, n in enumerate(nodes)}
    return caps, couplings


# --------------------------------------------------------------------------- the comparisons
def match(a: float, b: float) -> float:
    """|a - b| / mean(a, b) of two capacitances, both positive."""
    if not (0 < a < math.inf and 0 < b < math.inf):
        raise AlevelError(f"capacitances {a:g}, {b:g} F: both must be positive to compare")
    return abs(a - b) / ((a + b) / 2)


def agree(m1: dict[str, float], m2: dict[str, float], tol: float) -> tuple[bool, float]:
    """(every node within tol, worst relative difference |a - b| / max(a, b)) of two methods'
    capacitances of the same nodes."""
    if set(m1) != set(m2) or not m1:
        raise AlevelError(f"the two methods measured different nodes: {sorted(m1)} and {sorted(m2)}")
    bad = [n for n in m1 if not (0 < m1[n] < math.inf and 0 < m2[n] < math.inf)]
    if bad:
        raise AlevelError("capacitances not both positive, nothing to compare: "
                          + ", ".join(f"{n} {m1[n]:g} and {m2[n]:g} F" for n in bad))
    worst = max(abs(m1[n] - m2[n]) / max(m1[n], m2[n]) for n in m1)
    return worst <= tol, worst


@dataclass(frozen=True)
class NodeCaps:
    records: dict[str, float]  # F, Magic's records (.ext)
    ac: dict[str, float]  # F, ngspice AC on the R+C netlist
    # F, each node's coupling to each other held net: Magic's records (with INSIDE) and ngspice AC
    records_couplings: dict[str, dict[str, float]] | None = None
    ac_couplings: dict[str, dict[str, float]] | None = None

    def match(self, x: str, y: str) -> float:
        """The match figure of nodes x and y (Magic's records)."""
        return match(self.records[x], self.records[y])

    def agree(self, tol: float) -> tuple[bool, float]:
        return agree(self.records, self.ac, tol)


def measure(rcx: Path, ext: Path, cell: str, nodes: Sequence[str], run_dir: Path, kit: Kit,
            ports: Sequence[str] | None = None) -> NodeCaps:
    """Both methods on the named nodes: Magic's records `ext` and ngspice AC on the R+C netlist `rcx`."""
    caps, couplings = ac_run(rcx, cell, nodes, run_dir, kit, ports)
    held = tuple(ports) if ports is not None else read_extraction(rcx, cell).ports
    recs = records_couplings(ext, nodes, held)
    return NodeCaps({n: sum(cc.values()) for n, cc in recs.items()}, caps, recs, couplings)
