"""The latch's drain-node capacitances from its R+C extraction, by two methods that check each other.

With equal sides the extracted capacitance of the two drain nodes must agree within the
specification's CAP_MATCH_MAX (spec/primitives.toml, [latch.cap_match_max]: 5 %), the match figure
being |C_DA - C_DB| / their mean. Each node's C is its total parasitic capacitance with every other
node at AC ground: to the substrate, to S and to the other drain. It is found twice:

    netlist sum   the C lines of the extracted netlist whose one end is on the node (DA, DA.n1,
                  DA.t0, ...: extresist splits a net into such nodes) and the other end off it;
    ngspice AC    latch_caps.sp drives the node with 1 V AC on the extracted wiring alone (the
                  transistor lines taken out) and reads C = -Im(I)/(2 pi f).

The two must agree within METHODS_AGREE (spec/primitives.toml, [latch.methods_agree]) before either
is quoted. The transistors' own capacitances (gate, junctions: in the device models) are not
parasitics and are not counted.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from alevel.sim import ngspice
from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit
from alevel.primitives.base import Characterization
from alevel.primitives.latch import PORTS, cell_name
from alevel.signoff import subckt_ports
from alevel.spec.primitives import primitive_limit

CAP_MATCH_MAX = primitive_limit("latch", "cap_match_max")  # |C_DA - C_DB| / mean, equal sides
METHODS_AGREE = primitive_limit("latch", "methods_agree")  # netlist sum against ngspice AC, relative, per node
FREQ = 1e6  # Hz: the extracted R (hundreds of ohms) against fF shifts the phase by < 1e-6
DRAINS = ("DA", "DB")
SUBSTRATE = "VSUBS"  # Magic's substrate node: inside the subckt, not a port

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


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


def net_of(node: str, nets: tuple[str, ...]) -> str:
    """The net a node of the R+C netlist belongs to: DA, DA.n1 and DA.t0 are all DA."""
    for net in nets:
        if node == net or node.startswith(net + "."):
            return net
    return node


def netlist_caps(rcx: Path, cell: str, nodes: tuple[str, ...] = DRAINS) -> dict[str, float]:
    """Total capacitance (F) of each named net: the sum of the C lines with one end on it."""
    ports = tuple(subckt_ports(rcx, cell))
    missing = [n for n in nodes if n not in ports]
    if missing:
        raise ToolError(f"{rcx}: .subckt {cell} has no port {', '.join(missing)} (ports: {', '.join(ports)})")
    total = {n: 0.0 for n in nodes}
    count = 0
    for line in _lines(rcx):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        a, b = net_of(words[1], ports), net_of(words[2], ports)
        value = spice_number(words[3])
        count += 1
        if a == b:
            continue  # both ends on one net: no charge flows when the net moves as one
        for n in nodes:
            if n in (a, b):
                total[n] += value
    if not count:
        raise ToolError(f"{rcx} has no C lines: was it extracted with capacitance (extract_rc)?")
    return total


def wiring_netlist(rcx: Path, cell: str, out: Path) -> list[str]:
    """Write the extraction without its transistors, with VSUBS as a port; return the port order."""
    ports = subckt_ports(rcx, cell)
    if sorted(ports) != sorted(PORTS):
        raise ToolError(f"{rcx}: .subckt {cell} has ports {', '.join(ports)}, not the latch's {', '.join(PORTS)}")
    body, devices = [], 0
    for line in _lines(rcx):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            line = " ".join(words + ([SUBSTRATE] if SUBSTRATE not in words else []))
        elif head[0] in "xm":
            devices += 1
            continue
        elif head[0] not in "rc" and not head.startswith("."):
            raise ToolError(f"{rcx}: unexpected element {words[0]} in the extracted latch (R, C and devices only)")
        body.append(line)
    if not devices:
        raise ToolError(f"{rcx} has no transistors: not the latch's extraction")
    Path(out).write_text("* written by alevel.primitives.latch_caps: the R+C wiring of "
                         f"{cell}, its {devices} transistors taken out\n" + "\n".join(body) + "\n")
    return [*ports, *([SUBSTRATE] if SUBSTRATE not in ports else [])]


_TABLE = re.compile(r"^(c_da|c_db)\s+(\S+)\s*$", re.M)


def ac_caps(rcx: Path, cell: str, run_dir: Path, kit: Kit) -> dict[str, float]:
    """C (F) of DA and DB by ngspice AC on the wiring alone (latch_caps.sp)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring = run_dir / f"{cell}.wiring.spice"
    order = wiring_netlist(rcx, cell, wiring)
    local = {"DA": "da", "DB": "db", "S": "s", SUBSTRATE: "sub"}
    table = run_dir / "latch_caps.txt"
    table.unlink(missing_ok=True)  # the deck appends to it
    deck = ngspice.render(Path(__file__).with_name("latch_caps.sp"), cell=cell, netlist=wiring, subckt=cell, freq=f"{FREQ:g}",
                          nodes_a=" ".join(f"a_{local[p]}" for p in order),
                          nodes_b=" ".join(f"b_{local[p]}" for p in order),
                          table=table.name, done=ngspice.DONE)
    res = ngspice.run(deck, run_dir, "latch_caps", kit, [])
    if not table.is_file():
        raise ToolError(f"ngspice wrote no result table {table}; log {res.log}")
    found = {k: float(v) for k, v in _TABLE.findall(table.read_text(errors="replace"))}
    if set(found) != {"c_da", "c_db"}:
        raise ToolError(f"latch_caps.sp printed {sorted(found)}, not c_da and c_db; log {res.log}")
    return {"DA": found["c_da"], "DB": found["c_db"]}


# --------------------------------------------------------------------------- the gates
def match(c_da: float, c_db: float) -> float:
    """|C_DA - C_DB| / mean(C_DA, C_DB)."""
    if not (c_da > 0 and c_db > 0):
        raise AlevelError(f"drain capacitances {c_da:g}, {c_db:g} F: both must be positive to compare")
    return abs(c_da - c_db) / ((c_da + c_db) / 2)


def matched(c_da: float, c_db: float, limit: float = CAP_MATCH_MAX) -> bool:
    return match(c_da, c_db) <= limit


def agree(a: dict[str, float], b: dict[str, float], tol: float = METHODS_AGREE) -> tuple[bool, float]:
    """(every node within tol, worst relative difference) of two methods' capacitances."""
    if set(a) != set(b) or not a:
        raise AlevelError(f"the two methods measured different nodes: {sorted(a)} and {sorted(b)}")
    worst = max(abs(a[n] - b[n]) / max(abs(a[n]), abs(b[n])) for n in a)
    return worst <= tol, worst


@dataclass(frozen=True)
class LatchCaps:
    netlist: dict[str, float]  # F, netlist sum
    ac: dict[str, float]  # F, ngspice AC

    @property
    def match(self) -> float:
        return match(self.netlist["DA"], self.netlist["DB"])

    @property
    def agree(self) -> tuple[bool, float]:
        return agree(self.netlist, self.ac)


def measure(rcx: Path, cell: str, run_dir: Path, kit: Kit) -> LatchCaps:
    return LatchCaps(netlist_caps(rcx, cell), ac_caps(rcx, cell, run_dir, kit))


def characterize(p, views: dict[str, Path], run_dir: Path, kit: Kit) -> Characterization:
    """The drain-node match of a signed-off latch (views: gds, sch, lvs, rcx)."""
    cell = cell_name(p)
    caps = measure(views["rcx"], cell, run_dir, kit)
    ok, worst = caps.agree
    m = caps.match
    fF = {k: {n: v * 1e15 for n, v in d.items()} for k, d in (("netlist", caps.netlist), ("ac", caps.ac))}
    equal = p.nfa == p.nfb
    line = (f"DA {fF['netlist']['DA']:.3f} fF, DB {fF['netlist']['DB']:.3f} fF (netlist sum) / "
            f"{fF['ac']['DA']:.3f}, {fF['ac']['DB']:.3f} fF (ngspice AC): match {m * 100:.2f} %"
            + (f" (limit {CAP_MATCH_MAX * 100:g} %)" if equal else f" (unequal sides {p.nfa}:{p.nfb}: no limit)"))
    problems = []
    if not ok:
        problems.append(f"drain capacitances: the netlist sum and ngspice AC differ by {worst * 100:.2f} % "
                        f"(allowed {METHODS_AGREE * 100:g} %)")
    if equal and m > CAP_MATCH_MAX:
        problems.append(f"drain capacitances of equal sides differ by {m * 100:.2f} % "
                        f"(limit {CAP_MATCH_MAX * 100:g} %, the specification's)")
    figures = {"c_da_fF": fF["netlist"]["DA"], "c_db_fF": fF["netlist"]["DB"],
               "c_da_ac_fF": fF["ac"]["DA"], "c_db_ac_fF": fF["ac"]["DB"],
               "match": m, "match_limit": CAP_MATCH_MAX if equal else None,
               "methods_worst": worst, "methods_limit": METHODS_AGREE}
    return Characterization([line, f"methods agree within {worst * 100:.3f} % (limit {METHODS_AGREE * 100:g} %)"],
                            figures, problems)
