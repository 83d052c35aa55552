"""The independent checks and the mismatch tails, for any block.

A block pairs each figure with a second measurement of it (another deck, another analysis, another
integration method and step) and names each pairing with how close the two must come (its
`pairings`: relative tolerance and an absolute floor). Its mismatch samples become one figure per
group: mean + k sigma (mean - k sigma for a min row) of the samples, k and the least group size
that gates from the block's own table ([conditions] mc_sigmas, mc_gate_samples).
"""
from __future__ import annotations

import statistics

from .. import spec as specmod

LEVEL_TOL = 0.01  # a deck's own levels read back from its waveform (relative)


def agree(value: float | None, check: float | None, rel: float, floor: float = 0.0) -> bool:
    """A figure and its independent check agree when both are there, finite, and differ by at most
    rel x |check| (or by the floor, for values near zero). A missing value on either side, or on
    both, is a disagreement: a check that measured nothing confirms nothing. (A figure that is
    missing also fails its own row: `spec.holds` never passes None.)"""
    if value is None or check is None:
        return False
    if not (abs(value) < float("inf") and abs(check) < float("inf")):  # inf or NaN
        return False
    return abs(value - check) <= max(rel * abs(check), floor)


def cross(pairings: dict, pairing: str, what: str, value, check, rel=None, floor=None) -> dict:
    """One independent check; `missing` names the side(s) that measured nothing ("value", "check",
    "both" or None), so that a report can say why it disagrees. A pairing the block does not name is
    held to LEVEL_TOL."""
    r, f = pairings.get(pairing, (LEVEL_TOL, 0.0))
    r = r if rel is None else rel
    f = f if floor is None else floor
    gone = [side for side, v in (("value", value), ("check", check)) if v is None]
    return {"pairing": pairing, "what": what, "value": value, "check": check, "agree": agree(value, check, r, f),
            "missing": "both" if len(gone) == 2 else (gone[0] if gone else None)}


def check_problem(c: dict, pairings: dict) -> str | None:
    """What an independent check says against the run, or None. Two benches that both measured no
    value of a FIGURE (the edge never came on either) do not agree (nothing was compared), but they
    are no disagreement either: the figure itself has no value, so it fails its row, which the
    specification judges (a binding row's miss stands in the open-figures list or fails the run).
    Every other check that does not agree is a problem, a value missing on one side included."""
    if c["agree"]:
        return None
    if c.get("missing") == "both" and c["pairing"] in pairings:
        return None
    return f"independent check disagrees ({c['pairing']}): {c['what']}: {c['value']} vs {c['check']}"


def worst_samples(results: list, ranked: dict[str, tuple[str, ...]]) -> list:
    """The independent check of the mismatch figures: in every group of samples (bench, corner,
    temperature, netlist and the case's other conditions), the sample nearest to failing (its
    largest ranked measure; one that measured nothing first) runs again with the check method. A
    tail is built from the samples, so the one that sets its worst is the one checked. `ranked`
    names, per bench, the measures that rank its samples (largest = worst)."""
    groups: dict[tuple, list] = {}
    for r in results:
        c = r.case
        if c.seed is not None and c.method == "main" and c.bench in ranked:
            groups.setdefault(c.with_(seed=None).name, []).append(r)

    def slowest(r) -> float:
        vals = [r.meas.get(k) for k in ranked[r.case.bench]]
        return float("inf") if None in vals else max(vals)

    return [max(rs, key=slowest).case.with_(method="check") for rs in groups.values()]


def tails(figs: list[specmod.Figure], sp: specmod.Spec) -> list[specmod.Figure]:
    """Mean + k sigma (mean - k sigma for a min row) of each group of mismatch samples, as a figure
    of its row: a binding row holds under mismatch when its tail does. A tail gates only where a
    group has at least `mc_gate_samples` (below that, sigma is too uncertain: CI's 8 seeds)."""
    k, n_gate = sp.conditions["mc_sigmas"], sp.conditions["mc_gate_samples"]
    groups: dict[tuple, list[specmod.Figure]] = {}
    for f in figs:
        if "#" in f.corner and not f.extra.get("tail"):
            groups.setdefault((f.row, f.corner.split("#")[0], f.temp, f.vddl, f.netlist, f.drive, f.what, f.against),
                              []).append(f)
    out = []
    for (row_id, corner, temp, vddl, netlist, drive, what, against), group in groups.items():
        if len(group) < n_gate:
            continue
        vals = [f.value for f in group]
        row = sp.row(against or row_id)
        if None in vals or row.sense == "none":
            value = None if None in vals else statistics.fmean(vals)
        else:
            m, sd = statistics.fmean(vals), statistics.stdev(vals)
            value = m + k * sd if row.sense == "max" else m - k * sd
        out.append(specmod.Figure(row_id, value, "", None, f"{corner}#tail", temp, vddl, netlist,
                                  f"{what}, mean {'+' if row.sense != 'min' else '-'} {k:g} sigma of {len(group)}",
                                  drive=drive, against=against, extra={"tail": True, "n": len(group)}))
    return out
