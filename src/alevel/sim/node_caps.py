"""The parasitic capacitance of named nodes of a cell, from its R+C extraction, by two methods that
check each other; for any cell whose nodes to compare are ports of its extracted .subckt.

A node's C is its total parasitic capacitance with every other net at AC ground: to the substrate,
to the other ports and to the nets inside the cell. It is found twice:

    netlist sum   the C lines of the extracted netlist whose one end is on the node's net and the
                  other end off it (DA, DA.n1, DA.t0, ...: extresist splits a net into such nodes);
    ngspice AC    node_caps.sp drives the node with 1 V AC on the extracted wiring alone (the
                  transistor lines taken out, the substrate node VSUBS brought out as a port, every
                  net that is no port's tied to ground) and reads C = -Im(I)/(2 pi f).

The transistors' own capacitances (gate, junctions: in the device models) are not parasitics and
are not counted. A user quotes the figures only when the two methods agree within its own limit
(`agree`). The extraction is read as Magic writes it: one flat .subckt of R, C and device lines,
each net's nodes named after the net.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit
from alevel.signoff import subckt_ports
from alevel.sim import ngspice
from alevel.sim.cv import read_table

DECK = Path(__file__).with_name("node_caps.sp")
TABLE = "node_caps.txt"  # the deck's own result file, in the run folder
FREQ = 1e6  # Hz: the imaginary current's error is (2 pi f R C)^2, below 1e-8 for kilo-ohms and tens of fF
SUBSTRATE = "VSUBS"  # Magic's substrate node: inside the subckt, not a port
GROUND = "0"  # ngspice's ground, global inside a subckt too
INSIDE = "(inside)"  # the couplings' key of the nets inside the cell (no port's), at ground in the AC run

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_PIECE = re.compile(r"\.[nt]\d+$")  # extresist's name for a piece of a net: <net>.n3, <net>.t0
_RESULT = re.compile(r"^\s*cap(\d+)\s*=\s*(\S+)\s*$", re.M)
_COUPLING = re.compile(r"^\s*cc(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.M)


def spice_number(text: str) -> float:
    """A SPICE value: 0.58f, 1.2e-15, 303.161, 2meg (a unit after the scale letter is ignored)."""
    m = _NUMBER.match(text.strip().strip("'\""))
    if not m:
        raise ToolError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def _lines(path: Path) -> list[str]:
    """The netlist's lines with continuations joined and comments ($ ... and * lines) dropped."""
    text = re.sub(r"\n[ \t]*\+", " ", Path(path).read_text(errors="replace"))
    out = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line and not line.lstrip().startswith("*"):
            out.append(line)
    return out


def net_of(node: str, nets: Sequence[str]) -> str:
    """The net a node of the R+C netlist belongs to: DA, DA.n1 and DA.t0 are all DA (one of `nets`);
    a node of no net in `nets` belongs to its own name without extresist's piece suffix."""
    for net in nets:
        if node == net or node.startswith(net + "."):
            return net
    return _PIECE.sub("", node)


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
    ports = tuple(subckt_ports(rcx, cell))  # a ToolError when the file has no .subckt cell
    elements, devices, inside = [], 0, False
    for line in _lines(rcx):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() != cell.lower():
                raise ToolError(f"{rcx} holds .subckt {words[1]} besides {cell}: the method reads a flat extraction")
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head[0] in "xm":
            devices += 1
        elif head[0] in "rc" and len(words) >= 4:
            elements.append(words)
        else:
            raise ToolError(f"{rcx}: unexpected line in .subckt {cell} (R, C and transistors only): {line}")
    x = Extraction(rcx, cell, ports, elements, devices)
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
def netlist_caps(rcx: Path, cell: str, nodes: Sequence[str]) -> dict[str, float]:
    """Total capacitance (F) of each named port's net: the sum of the C lines with one end on it.
    A port no C line touches is an error, not a zero."""
    x = read_extraction(rcx, cell)
    nodes = x.check_nodes(nodes)
    total = {n: 0.0 for n in nodes}
    touched: set[str] = set()
    for w in x.elements:
        if w[0][0].lower() != "c":
            continue
        a, b = x.ends(w)
        value = spice_number(w[3])
        if a == b:
            continue  # both ends on one net: no charge flows when the net moves as one
        for n in nodes:
            if n in (a, b):
                total[n] += value
                touched.add(n)
    untouched = [n for n in nodes if n not in touched]
    if untouched:
        raise ToolError(f"{rcx}: no C line of .subckt {cell} touches {', '.join(untouched)}")
    return total


def netlist_couplings(rcx: Path, cell: str, nodes: Sequence[str]) -> dict[str, dict[str, float]]:
    """The capacitance (F) of each named port's net to each other net held from outside the cell (its
    ports and the substrate), by the netlist sum; what goes to the nets inside the cell is under
    INSIDE. The couplings of a node add up to its netlist_caps total."""
    x = read_extraction(rcx, cell)
    nodes = x.check_nodes(nodes)
    out: dict[str, dict[str, float]] = {n: {} for n in nodes}
    for w in x.elements:
        if w[0][0].lower() != "c":
            continue
        a, b = x.ends(w)
        if a == b:
            continue
        for n, other in ((a, b), (b, a)):
            if n in out:
                key = other if other in x.nets else INSIDE
                out[n][key] = out[n].get(key, 0.0) + spice_number(w[3])
    return out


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
    res = ngspice.run(deck, run_dir, "node_caps", kit, [])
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
    netlist: dict[str, float]  # F, netlist sum
    ac: dict[str, float]  # F, ngspice AC
    # F, each node's coupling to each other held net: netlist sum (with INSIDE) and ngspice AC
    netlist_couplings: dict[str, dict[str, float]] | None = None
    ac_couplings: dict[str, dict[str, float]] | None = None

    def match(self, x: str, y: str) -> float:
        """The match figure of nodes x and y (netlist sum)."""
        return match(self.netlist[x], self.netlist[y])

    def agree(self, tol: float) -> tuple[bool, float]:
        return agree(self.netlist, self.ac, tol)


def measure(rcx: Path, cell: str, nodes: Sequence[str], run_dir: Path, kit: Kit,
            ports: Sequence[str] | None = None) -> NodeCaps:
    caps, couplings = ac_run(rcx, cell, nodes, run_dir, kit, ports)
    return NodeCaps(netlist_caps(rcx, cell, nodes), caps, netlist_couplings(rcx, cell, nodes), couplings)
