"""The datasheet's skeleton, the same for every block: each row's worst figure against its limit
(and the margin), the mismatch tails, the independent checks by pairing, the fixed table written out.
A block's datasheet adds its own tables and plots around these."""
from __future__ import annotations

import statistics

from .. import spec as specmod


# --------------------------------------------------------------------------- numbers
def worst(row: specmod.Row, figs: list[specmod.Figure]) -> float | None:
    """The figure nearest to failing: the largest for a max row, the smallest for a min row, the
    largest in size for a reported one; None when any figure is missing (a missing edge is worst)."""
    vals = [f.value for f in figs]
    if not vals or None in vals:
        return None
    if row.sense == "max":
        return max(vals)
    if row.sense == "min":
        return min(vals)
    return max(vals, key=abs)


def worst_figure(row: specmod.Row, figs: list[specmod.Figure]) -> specmod.Figure | None:
    """The figure that `worst` picks (a missing one first)."""
    if not figs:
        return None
    missing = [f for f in figs if f.value is None]
    if missing:
        return missing[0]
    w = worst(row, figs)
    return next(f for f in figs if f.value == w)


def ps(v: float | None) -> str:
    return "none" if v is None else f"{v * 1e12:.0f} ps"


def val(v: float | None, unit: str) -> str:
    if v is None:
        return "none"
    if unit == "s":
        return ps(v)
    if unit == "A":
        return f"{v * 1e9:.3g} nA" if abs(v) >= 1e-10 else f"{v * 1e12:.3g} pA"
    if unit == "V":
        return f"{v * 1e3:.1f} mV"
    return f"{v:g} {unit}"


def limit_text(row: specmod.Row) -> str:
    if row.limit is None:
        return "-"
    lim = val(row.limit, row.unit)
    return lim if row.limit == row.brief or row.brief is None else f"{lim} (revised: {row.revision})"


def brief_text(row: specmod.Row) -> str:
    return row.brief_text or val(row.brief, row.unit)


def where(f: specmod.Figure) -> str:
    return f"{f.corner}/{f.temp:g} C, {f.drive}, {'R+C' if f.netlist == 'rcx' else f.netlist}"


def margin(f: specmod.Figure, sp: specmod.Spec) -> str:
    row = sp.row(f.against or f.row)
    if f.value is None or row.limit is None or row.sense == "none":
        return "-"
    m = row.limit - f.value if row.sense == "max" else f.value - row.limit
    if row.sense == "max" and f.value > 0 and f.value < 0.1 * row.limit:
        return f"the limit is {row.limit / f.value:.0f}x the figure"
    rel = f" ({m / row.limit:.0%} of the limit)" if row.limit else ""
    return val(m, row.unit) + rel


def runs_of(rep, **match) -> list[dict]:
    return [r for r in rep.runs if all(r.get(k) == v for k, v in match.items())]


def nominal(f: specmod.Figure) -> bool:
    return "#" not in f.corner


def table_rows(rep, sp: specmod.Spec) -> list[str]:
    """One line per row: brief, limit, worst figure with where it was taken, margin, verdict."""
    lines = ["| row | kind | brief | limit | worst figure | at | margin | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for row in sp.rows.values():
        figs = [f for f in rep.figures if f.row == row.id]
        if not figs:
            verdict = "not benched (open list)" if row.binding else "not benched"
            lines.append(f"| {row.id} | {row.kind} | {brief_text(row)} | {limit_text(row)} | - | - | - | {verdict} |")
            continue
        own = [f for f in figs if f.against is None]
        w = worst_figure(row, own)
        verdict = "reported" if row.sense == "none" else ("pass" if all(f.pass_ for f in figs) else "FAIL")
        lines.append(f"| {row.id} | {row.kind} | {brief_text(row)} | {limit_text(row)} | {val(w.value, row.unit)} "
                     f"({w.what}) | {where(w)} | {margin(w, sp)} | {verdict} |")
        edges = [f for f in figs if f.against is not None]
        if edges:
            d = sp.row(edges[0].against)
            e = worst_figure(d, edges)
            lines.append(f"| {row.id}: edges after | {row.kind} | - | {limit_text(d)} (the {d.id} limit) | "
                         f"{val(e.value, d.unit)} ({e.what}) | {where(e)} | {margin(e, sp)} | "
                         f"{'pass' if all(f.pass_ for f in edges) else 'FAIL'} |")
    return lines


def mc_groups(rep) -> dict[tuple, list[specmod.Figure]]:
    """Mismatch samples grouped by (row, corner, temp, netlist, what); the tails (plan.tails) apart."""
    groups: dict[tuple, list[specmod.Figure]] = {}
    for f in rep.figures:
        if not nominal(f) and not f.extra.get("tail"):
            groups.setdefault((f.row, f.corner.split("#")[0], f.temp, f.netlist, f.what), []).append(f)
    return groups


def mc_lines(rep, sp: specmod.Spec) -> list[str]:
    """Mismatch samples: n, mean, sigma, worst, and mean + k sigma with its margin to the limit."""
    k, n_gate = sp.conditions["mc_sigmas"], sp.conditions["mc_gate_samples"]
    out = [f"| row | corner | netlist | what | n (fixed seeds) | mean | sigma | worst | mean {chr(177)} {k:g} sigma | "
           f"limit | margin of the tail | gates (n >= {n_gate}) | samples failing |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (row_id, corner, temp, nl, what), figs in sorted(mc_groups(rep).items(), key=lambda kv: tuple(map(str, kv[0]))):
        row = sp.row(figs[0].against or row_id)
        vals = [f.value for f in figs if f.value is not None]
        missing = len(figs) - len(vals)
        fails = f"{sum(not f.pass_ for f in figs)}" + (f" ({missing} without a value)" if missing else "")
        head = f"| {row_id} | {corner}/{temp:g} C | {'R+C' if nl == 'rcx' else nl} | {what} | {len(figs)} |"
        if len(vals) < 2 or row.sense == "none":
            out.append(head + " - | - | - | - | - | - | - | " + fails + " |")
            continue
        mean, sd = statistics.fmean(vals), statistics.stdev(vals)
        w = max(vals) if row.sense != "min" else min(vals)
        tail = mean + k * sd if row.sense != "min" else mean - k * sd
        margin = (row.limit - tail if row.sense == "max" else tail - row.limit) if row.limit is not None else None
        v = lambda x: val(x, row.unit)  # noqa: E731
        rel = "" if margin is None or not row.limit else f" ({margin / row.limit:.0%})"
        out.append(head + f" {v(mean)} | {v(sd)} | {v(w)} | {v(tail)} | {val(row.limit, row.unit)} | "
                   f"{'-' if margin is None else v(margin) + rel} | {'yes' if len(figs) >= n_gate else 'no (reported)'} | "
                   f"{fails} |")
    return out


def check_lines(rep, names: dict[str, str], pairings: dict, no_gap: tuple[str, ...] = ()) -> list[str]:
    """The independent checks, per pairing: how many, how many agree, the widest relative gap.
    `names` says each pairing in words, `pairings` is the block's (tolerance, floor) per pairing;
    the pairings in `no_gap` compare states, not numbers (no gap is quoted)."""
    out = []
    for pairing in dict.fromkeys(c["pairing"] for c in rep.crosscheck):
        cs = [c for c in rep.crosscheck if c["pairing"] == pairing]
        rel, floor = pairings.get(pairing, (0.0, 0.0))
        gaps = [abs(c["value"] - c["check"]) / abs(c["check"]) for c in cs
                if pairing not in no_gap and c["value"] is not None and c["check"]]
        g = f", widest relative gap {max(gaps):.2%}" if gaps else ""
        if floor and gaps and max(gaps) > rel:  # values near zero: they agree by the floor
            g += f" (a value near zero, within the absolute floor of {floor:g})"
        none = sum(c.get("missing") == "both" for c in cs)
        g += (f"; {none} with no value on either side (not compared: the figure has no value and fails its row)"
              if none else "")
        out.append(f"{names.get(pairing, pairing)}: {sum(c['agree'] for c in cs)} of {len(cs)} agree{g}")
    return out


def fixed_table(sp: specmod.Spec) -> list[str]:
    """Each row with its conditions written out and its limit: the brief's and the one in force."""
    c = sp.conditions
    fixed = c.get("fixed")
    out = [(f"Confirmed and fixed: {fixed}. This table is held to it: the table's checker refuses a change of "
            "a limit or a condition (it holds the table to its pin, a copy kept beside it), and "
            "`tests/test_table_fixed.py` fails on any change of its conditions, its full run's corners or its rows, "
            "the milestone text included." if fixed else
            "Not fixed yet: the first milestone confirms or revises it."), "",
           "| row | kind | conditions | brief | limit | milestone 1 |", "|---|---|---|---|---|---|"]
    for row in sp.rows.values():
        verdict = row.extra.get("milestone", "-")
        out.append(f"| {row.id} | {row.kind} | {row.extra.get('conditions', row.text)} | {brief_text(row)} | {limit_text(row)} | "
                   f"{verdict} |")
    return out


def bench_time_lines(rep, top: int = 12) -> list[str]:
    """Where the benches' time went: each kind of run, its count and the seconds of its runs (added up
    over the workers), most first; the kinds after the first `top` in one line (results.json has all)."""
    from ..progress import clock

    rows = rep.bench_times
    out = [f"  {b} {m} {nl} {kind}: {n} runs, {clock(t)}" for b, m, nl, kind, n, t in rows[:top]]
    if len(rows) > top:
        rest = rows[top:]
        out.append(f"  {len(rest)} other kinds: {sum(r[4] for r in rest)} runs, {clock(sum(r[5] for r in rest))}")
    return out
