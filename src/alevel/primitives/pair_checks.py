"""The matched pair's own checks on its signed-off views: centroids from the GDS, capacitances from the
R+C extraction. Limits are the specification's (spec/primitives.toml, [pair.*]).

    centroid      alevel.signoff.centroid reads the GDS alone: each gate's device from the drain net
                  beside it, the centroid of A's gate area and of B's, every finger's orientation.
                  For the common-centroid patterns (centroid, crossquad) the centroids must lie within
                  CENTROID_MAX of each other; the interdigitated pattern's offset is reported, not
                  judged (it is not a common-centroid pattern). Orientation and device problems fail
                  every pattern.
    capacitance   each pair node's parasitic capacitance in Magic's records of the R+C extraction
                  (.ext; alevel.sim.node_caps) held against its twin: C(DA) against C(DB) and C(GA)
                  against C(GB) in total (always judged), and each coupling to another net against the
                  twin coupling (C(GA,S) against C(GB,S), C(DA,GB) against C(DB,GA), ...), |a - b| / mean
                  within CAP_MATCH_MAX. A coupling is judged on its own when the mean of it and its twin
                  is at least COUPLING_FLOOR of the mean of the two nodes' totals; a smaller one counts
                  only in the total. The couplings to the nets inside the cell (no port's) are summed
                  into one term, (inside); C(DA,DB) and C(GA,GB) are their own twins and not compared.
                  The terms are listed by A's nodes, DA then GA, so a drain-gate coupling stands twice,
                  under the drains (against their totals) and under the gates (against theirs). With the
                  gates joined (mirror) the drains alone are compared (G is one node), their couplings
                  to G included.
    methods       the same nodes by ngspice AC on the R+C netlist's wiring (its transistors taken out,
                  every net that is no port's grounded), which shares no netlist with Magic's records:
                  the two must agree within METHODS_AGREE on each node's total and on each coupling to a
                  port or the substrate that either method puts at COUPLING_FLOOR of the node's records
                  total or more. The AC run has no coupling to a net inside the cell (those nets are at
                  ground, in the totals only), so those couplings are never compared.

A pair drawn symmetric gives equal couplings term by term, so the judged couplings show a broken
symmetry that the totals average away: a dummy left out at one row end takes ~0.9 % off one gate's
total but ~15 % off its coupling to S (the dummies are tied to S).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from alevel.errors import AlevelError
from alevel.kit import Kit
from alevel.primitives.base import Characterization
from alevel.primitives.pair import PairParams, cell_name, ports
from alevel.signoff import centroid
from alevel.sim import node_caps
from alevel.spec.primitives import primitive_limit

CENTROID_MAX = primitive_limit("pair", "centroid_offset_max")  # m
CAP_MATCH_MAX = primitive_limit("pair", "cap_match_max")
COUPLING_FLOOR = primitive_limit("pair", "coupling_floor")
METHODS_AGREE = primitive_limit("pair", "methods_agree")
TWIN = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


def twin(net: str) -> str:
    return TWIN.get(net, net)


def nodes(p: PairParams) -> tuple[str, ...]:
    """The pair nodes compared with their twins: the drains, and the gates unless they are joined."""
    return ("DA", "DB") if p.mirror else ("DA", "DB", "GA", "GB")


@dataclass(frozen=True)
class Term:
    """One figure of A's side against its twin on B's side (F)."""

    what: str
    a: float
    b: float
    judged: bool  # held to CAP_MATCH_MAX on its own

    @property
    def mismatch(self) -> float:
        mean = (self.a + self.b) / 2
        if mean <= 0:
            raise AlevelError(f"{self.what}: {self.a:g} and {self.b:g} F, nothing to compare")
        return abs(self.a - self.b) / mean


def terms(totals: dict[str, float], couplings: dict[str, dict[str, float]],
          floor: float = COUPLING_FLOOR) -> list[Term]:
    """The totals and couplings of each A node (DA, GA when measured) against B's twins."""
    out = []
    for x in ("DA", "GA"):
        y = twin(x)
        if x not in totals or y not in totals:
            continue
        out.append(Term(f"C({x}) / C({y})", totals[x], totals[y], True))
        mean_total = (totals[x] + totals[y]) / 2
        for other in sorted(set(couplings[x]) | {twin(o) for o in couplings[y]}):
            if other in (x, y):
                continue  # C(DA,DB) is its own twin
            a, b = couplings[x].get(other, 0.0), couplings[y].get(twin(other), 0.0)
            judged = (a + b) / 2 >= floor * mean_total
            out.append(Term(f"C({x},{other}) / C({y},{twin(other)})", a, b, judged))
    if not out:
        raise AlevelError(f"no pair nodes among {sorted(totals)}: nothing to compare")
    return out


def listed_twice(ts: list[Term]) -> list[Term]:
    """The drain-gate couplings under the gates: each stands under the drains too (`terms`)."""
    return [t for t in ts if t.what.startswith(("C(GA,DA)", "C(GA,DB)"))]


def worst(ts: list[Term]) -> Term:
    """The judged term with the greatest mismatch."""
    judged = [t for t in ts if t.judged]
    if not judged:
        raise AlevelError("no judged term")
    return max(judged, key=lambda t: t.mismatch)


def methods_worst(caps: node_caps.NodeCaps) -> float:
    """Magic's records against ngspice AC, relative (|a - b| / max): over the nodes' totals and over
    each coupling the AC run measures (to a port or the substrate; the nets inside the cell are at
    ground there) that either method puts at COUPLING_FLOOR of its node's records total or more. This
    floor is the node's own total, not the twins' mean that `terms` judges by."""
    _, w = caps.agree(METHODS_AGREE)
    for x, cc in caps.ac_couplings.items():
        for other, a in cc.items():
            n = caps.records_couplings[x].get(other, 0.0)
            if max(n, a) >= COUPLING_FLOOR * caps.records[x]:
                w = max(w, abs(n - a) / max(n, a))
    return w


def capacitance(p: PairParams, rcx: Path, ext: Path, run_dir: Path,
                kit: Kit) -> tuple[list[Term], float, node_caps.NodeCaps]:
    """(terms, methods' worst difference, the measurement) of a pair's R+C extraction."""
    caps = node_caps.measure(rcx, ext, cell_name(p), nodes(p), run_dir, kit, ports=ports(p))
    ts = terms(caps.records, caps.records_couplings)
    return ts, methods_worst(caps), caps


def characterize(p: PairParams, views: dict[str, Path], run_dir: Path, kit: Kit) -> Characterization:
    cell = cell_name(p)
    lines, problems, figures = [], [], {}
    judge = p.pattern != "interdigitated"
    limit_um = CENTROID_MAX * 1e6
    ok, rep = centroid.check(views["gds"], cell, limit_um=limit_um, judge_centroid=judge)
    ca, cb = rep.centroid.get("A"), rep.centroid.get("B")
    lines.append(f"centroids (from the GDS): A ({ca[0]:.4f}, {ca[1]:.4f}) um, B ({cb[0]:.4f}, {cb[1]:.4f}) um, "
                 f"offset {rep.offset_um * 1000:.1f} nm"
                 + (f" (limit {limit_um * 1000:g} nm)" if judge else
                    " (interdigitated: not a common-centroid pattern, reported, not judged)"))
    split = {d: rep.orientation.get(d, {}) for d in ("A", "B")}
    lines.append(f"fingers {rep.axis}: A {rep.fingers['A']}, B {rep.fingers['B']}, dummies {rep.dummies}; "
                 "drain sides " + "; ".join(f"{d} " + ", ".join(f"{k} {v}" for k, v in s.items())
                                            for d, s in split.items()))
    if not ok:
        problems += [f"centroid check: {q}" for q in rep.problems] or [
            f"centroid offset {rep.offset_um * 1000:.2f} nm beyond the specification's {limit_um * 1000:g} nm"]
    figures.update(centroid_a_um=ca, centroid_b_um=cb, centroid_offset_um=rep.offset_um,
                   centroid_judged=judge, centroid_limit_um=limit_um, dummies=rep.dummies,
                   orientation=split)

    ts, mworst, caps = capacitance(p, views["rcx"], views["ext"], run_dir, kit)
    w = worst(ts)
    fF = {n: v * 1e15 for n, v in caps.records.items()}
    totals = [t for t in ts if "," not in t.what]
    lines.append("C (Magic's records of the R+C extraction): " + ", ".join(f"{n} {v:.3f} fF" for n, v in fF.items()) + "; totals "
                 + ", ".join(f"{t.what} {t.mismatch * 100:.2f} %" for t in totals))
    twice = listed_twice(ts)
    own = " and ".join(f"C({x},{twin(x)})" for x in ("DA", "GA") if x in caps.records)  # their own twins
    lines.append(f"worst judged term {w.what}: {w.a * 1e15:.4f} / {w.b * 1e15:.4f} fF, {w.mismatch * 100:.2f} % "
                 f"(limit {CAP_MATCH_MAX * 100:g} %; the totals always judged, a coupling when the mean of it and its "
                 f"twin is at least {COUPLING_FLOOR * 100:g} % of the two nodes' mean total; the couplings to nets "
                 f"inside the cell summed as one term, (inside); {own} not compared (each its own twin); "
                 f"{sum(t.judged for t in ts)} of {len(ts)} terms judged"
                 + (f", {len(ts) - len(twice)} distinct: each drain-gate coupling listed twice, once against the "
                    f"drains' totals and once against the gates'" if twice else "") + ")")
    lines.append(f"Magic's records and ngspice AC on the R+C wiring (transistors taken out, the nets that are no "
                 f"port grounded) agree within {mworst * 100:.4f} % (limit {METHODS_AGREE * 100:g} %; compared: each "
                 f"node's total, and each coupling to a port or the substrate at {COUPLING_FLOOR * 100:g} % of that "
                 f"node's total in the records or more; the couplings to nets inside the cell are not compared)")
    bad = [t for t in ts if t.judged and t.mismatch > CAP_MATCH_MAX]
    misses = {}
    if bad:
        misses["cap_match_max"] = "; ".join(
            f"capacitance match: {t.what} {t.a * 1e15:.4f} / {t.b * 1e15:.4f} fF differ by "
            f"{t.mismatch * 100:.2f} % (limit {CAP_MATCH_MAX * 100:g} %, the specification's)" for t in bad)
    if mworst > METHODS_AGREE:
        problems.append(f"capacitances: Magic's records and ngspice AC on the R+C netlist differ by {mworst * 100:.3f} % "
                        f"(allowed {METHODS_AGREE * 100:g} %)")
    figures.update(c_fF=fF, c_ac_fF={n: v * 1e15 for n, v in caps.ac.items()},
                   terms=[{"what": t.what, "a_fF": t.a * 1e15, "b_fF": t.b * 1e15, "judged": t.judged,
                           "mismatch": t.mismatch} for t in ts],
                   worst_term=w.what, cap_mismatch=w.mismatch, cap_match_limit=CAP_MATCH_MAX,
                   methods_worst=mworst, methods_limit=METHODS_AGREE)
    return Characterization(lines, figures, problems, misses, ("cap_match_max",))
