"""The latch's drain-node capacitances from its R+C extraction, by two methods that check each other.

With equal sides the extracted capacitance of the two drain nodes must agree within the
specification's CAP_MATCH_MAX (spec/primitives.toml, [latch.cap_match_max]: 5 %), the match figure
being |C_DA - C_DB| / their mean, from Magic's records. Each node's C is its total parasitic (wiring)
capacitance with every other node at AC ground (to the substrate, to S, to the other drain and to
the nets inside the cell); the transistors' own capacitances, in the device models, are not counted.
It is found by the shared method (alevel.sim.node_caps) from two sources that share no netlist:
Magic's extraction records of the layout (the `.ext` file, each capacitance once) and ngspice AC on
the wiring of the R+C netlist that the benches simulate (its transistors taken out, the nets that
are no port grounded). The two totals of each drain must agree within METHODS_AGREE
(spec/primitives.toml, [latch.methods_agree]) before either is quoted: a capacitance that the R+C
netlist counts twice, or drops, makes them differ (the couplings one by one are not compared). A
match past CAP_MATCH_MAX is a miss of the primitive's figure (it fails the flow unless the
open-figures list holds it).
"""
from __future__ import annotations

from pathlib import Path

from alevel.kit import Kit
from alevel.primitives.base import Characterization
from alevel.primitives.latch import PORTS, cell_name
from alevel.sim import node_caps
from alevel.spec.primitives import primitive_limit

CAP_MATCH_MAX = primitive_limit("latch", "cap_match_max")  # |C_DA - C_DB| / mean, equal sides
METHODS_AGREE = primitive_limit("latch", "methods_agree")  # Magic's records against ngspice AC, relative, per node
DRAINS = ("DA", "DB")


def matched(c_da: float, c_db: float, limit: float = CAP_MATCH_MAX) -> bool:
    return node_caps.match(c_da, c_db) <= limit


def agree(a: dict[str, float], b: dict[str, float], tol: float = METHODS_AGREE) -> tuple[bool, float]:
    """The two methods' agreement held to the latch's limit."""
    return node_caps.agree(a, b, tol)


def measure(rcx: Path, ext: Path, cell: str, run_dir: Path, kit: Kit) -> node_caps.NodeCaps:
    """The drain nodes' capacitances by both methods, the extraction held to the latch's ports."""
    return node_caps.measure(rcx, ext, cell, DRAINS, run_dir, kit, PORTS)


def characterize(p, views: dict[str, Path], run_dir: Path, kit: Kit) -> Characterization:
    """The drain-node match of a signed-off latch (views: gds, sch, lvs, rcx, ext)."""
    cell = cell_name(p)
    caps = measure(views["rcx"], views["ext"], cell, run_dir, kit)
    ok, worst = agree(caps.records, caps.ac)
    m = caps.match(*DRAINS)
    fF = {k: {n: v * 1e15 for n, v in d.items()} for k, d in (("records", caps.records), ("ac", caps.ac))}
    equal = p.nfa == p.nfb
    line = (f"extracted wiring C (the transistors' own not counted): DA {fF['records']['DA']:.3f} fF, "
            f"DB {fF['records']['DB']:.3f} fF (Magic's records) / {fF['ac']['DA']:.3f}, {fF['ac']['DB']:.3f} fF "
            f"(ngspice AC on the R+C wiring, transistors taken out): match of the records' figures {m * 100:.2f} %"
            + (f" (limit {CAP_MATCH_MAX * 100:g} %)" if equal else f" (unequal sides {p.nfa}:{p.nfb}: no limit)"))
    problems = []
    if not ok:
        problems.append(f"drain capacitances: Magic's records and ngspice AC on the R+C netlist differ by {worst * 100:.2f} % "
                        f"(allowed {METHODS_AGREE * 100:g} %)")
    misses = {}
    if equal and m > CAP_MATCH_MAX:
        misses["cap_match_max"] = (f"drain capacitances of equal sides differ by {m * 100:.2f} % "
                                   f"(limit {CAP_MATCH_MAX * 100:g} %, the specification's)")
    figures = {"c_da_fF": fF["records"]["DA"], "c_db_fF": fF["records"]["DB"],
               "c_da_ac_fF": fF["ac"]["DA"], "c_db_ac_fF": fF["ac"]["DB"],
               "match": m, "match_limit": CAP_MATCH_MAX if equal else None,
               "methods_worst": worst, "methods_limit": METHODS_AGREE}
    return Characterization([line, f"the two methods agree on DA's and DB's totals within {worst * 100:.3f} % "
                                   f"(limit {METHODS_AGREE * 100:g} %)"],
                            figures, problems, misses, ("cap_match_max",) if equal else ())
