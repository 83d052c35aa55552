"""The latch's drain-node capacitances from its R+C extraction, by two methods that check each other.

With equal sides the extracted capacitance of the two drain nodes must agree within the
specification's CAP_MATCH_MAX (spec/primitives.toml, [latch.cap_match_max]: 5 %), the match figure
being |C_DA - C_DB| / their mean. Each node's C is its total parasitic capacitance with every other
node at AC ground (to the substrate, to S and to the other drain), found by the shared method
(alevel.sim.node_caps) twice: the sum of the extracted netlist's C lines on the node, and ngspice AC
on the extracted wiring alone. The two must agree within METHODS_AGREE (spec/primitives.toml,
[latch.methods_agree]) before either is quoted.
"""
from __future__ import annotations

from pathlib import Path

from alevel.kit import Kit
from alevel.primitives.base import Characterization
from alevel.primitives.latch import PORTS, cell_name
from alevel.sim import node_caps
from alevel.spec.primitives import primitive_limit

CAP_MATCH_MAX = primitive_limit("latch", "cap_match_max")  # |C_DA - C_DB| / mean, equal sides
METHODS_AGREE = primitive_limit("latch", "methods_agree")  # netlist sum against ngspice AC, relative, per node
DRAINS = ("DA", "DB")


def matched(c_da: float, c_db: float, limit: float = CAP_MATCH_MAX) -> bool:
    return node_caps.match(c_da, c_db) <= limit


def agree(a: dict[str, float], b: dict[str, float], tol: float = METHODS_AGREE) -> tuple[bool, float]:
    """The two methods' agreement held to the latch's limit."""
    return node_caps.agree(a, b, tol)


def measure(rcx: Path, cell: str, run_dir: Path, kit: Kit) -> node_caps.NodeCaps:
    """The drain nodes' capacitances by both methods, the extraction held to the latch's ports."""
    return node_caps.measure(rcx, cell, DRAINS, run_dir, kit, PORTS)


def characterize(p, views: dict[str, Path], run_dir: Path, kit: Kit) -> Characterization:
    """The drain-node match of a signed-off latch (views: gds, sch, lvs, rcx)."""
    cell = cell_name(p)
    caps = measure(views["rcx"], cell, run_dir, kit)
    ok, worst = agree(caps.netlist, caps.ac)
    m = caps.match(*DRAINS)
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
