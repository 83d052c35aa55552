"""The ssls datasheet (Markdown with plots) and the console summary that CI prints."""
from __future__ import annotations

import os
from pathlib import Path

from . import spec as specmod
from .cells import ssls

# First-cut sizing, by hand, before any simulation (numbers: KIT_NOTES on-currents at |Vgs| = 1.8 V,
# tt/27 C, L = 0.15: nfet 476 uA/um, pfet 183 uA/um; Cox of the 4.1 nm 1.8 V oxide ~ 8.4 fF/um^2).
HAND_ESTIMATE = """\
**Falling edge (IN 1.2 V -> 0) is a ratio fight.** MN3 sees only VC on its gate, about the IN-high level
less the step that IN couples onto VC through MN3's own Cgs: with ~4 fF of Cgs against ~15-20 fF of MPC
(2 x 2 um, depleted at |Vgs| = 0.6 V, about half its 34 fF of Cox) VC starts the fight near 1.0 V.
Scaled from 476 uA/um at 1.8 V with (Vgs - Vt)^1.3 and Vt ~ 0.45 V, MN3 (W 3, L 0.15) sinks ~0.5 mA;
MP1 (W 0.42, L 0.35, ~78 uA/um at L 0.35) sources ~33 uA: a ratio above 10, so OUTI falls in about
10 ps (~5 fF x 0.9 V / 0.5 mA). The edge is then set by the latch pull-up MP2 alone charging OUTB
(gates of MP1, MN1, MP3, MP4, MN4 and three drains: ~13 fF before wiring) to mid-rail, then the
output inverter into 20 fF (MN4, ~0.4 mA: ~50 ps).

*First cut* MP2 = W 0.42, L 0.35 (~33 uA), like MP1: 13 fF x 0.9 V / 33 uA ~ 0.35 ns, **0.45-0.5 ns in
all**, and the schematic agreed (0.52 ns tt). The R+C netlist did not: the OUTB track that runs across
the cell to five gates about doubles OUTB's capacitance, and the falling edge became 0.92 ns at tt and
1.14 ns at ss/-40 C, over the limit. *Second cut*: MP2 = W 0.84, L 0.25 (~90 uA, still >= 0.25 um for
leakage): ~25 fF x 0.9 V / 90 uA ~ 0.25 ns, **~0.3 ns schematic, ~0.5 ns after extraction**.

**Rising edge** is MN2 against MP2: with MP2 now stronger, MN2 grows to W 2 (~0.44 mA at Vgs 1.2 V
against ~90 uA, a ratio near 5; the fs corner, fast pfet and slow nfet, is the hard one). OUTB falls
in ~50 ps, then MP4 (W 1.5, L 0.25, ~0.17 mA) charges 20 fF to mid-rail: ~0.1 ns plus slope.
**Estimate ~0.2-0.25 ns.**

**MP3 / MPC.** MP3 (W 0.42, L 1, body at VDDH) gives ~10 uA with Vsg = 1.2 V: it tops VC up by 0.3 V
into ~20 fF in ~0.6 ns, far inside a 10 ns bit at 100 Mb/s, yet over the falling edge it bleeds only
~0.1-0.2 V off VC. MP3 sized as MN3 (W 3, L 0.15: >100 uA) empties VC towards |Vtp| within ~0.1 ns and
MN3 then loses the fight: the planted fault must fail the delay row.

**Leakage at ff/125 C.** Every pfet that is off with VDDH across it (MP1 or MP2, MP4) is >= 0.25 um long:
34 pA/um instead of 149 nA/um at L 0.15 (KIT_NOTES), under 0.1 nA together; the nfets (0.18 nA/um,
3.7 um in all) add < 0.7 nA. **Static VDDH current < 1 nA**, against 100 nA. IN drives only gates and the
sources of MN3 and MP3, whose channels are off or carry no current once VC has settled.

**Output buffer.** One inverter (MP4/MN4) from OUTB drives the OUT pin in the VDDH domain: the 20 fF load
stays off the latch, so the ratio fight sees only internal nodes, and the rising edge (OUTB falls first)
costs one stage only. The latch node is then OUTI; OUT = not OUTB = OUTI.

**Peer.** The issue gives 1.01 ns for the kit's dual-supply `lsbuf_lh_isowell_tap` at VDDL 1.2 V into
20 fF at sf/-40 C; ssls should beat it without the VDDL pin.
"""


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


def _ps(v: float | None) -> str:
    return "none" if v is None else f"{v * 1e12:.0f} ps"


def _val(v: float | None, unit: str) -> str:
    if v is None:
        return "none"
    if unit == "s":
        return _ps(v)
    if unit == "A":
        return f"{v * 1e9:.3g} nA"
    return f"{v:.3g} {unit}"


def _limit(row: specmod.Row) -> str:
    if row.limit is None:
        return "-"
    lim = _val(row.limit, row.unit)
    return lim if row.limit == row.brief or row.brief is None else f"{lim} (revised: {row.revision})"


def delay_table(rep, sp: specmod.Spec, row_id: str) -> list[str]:
    row = sp.row(row_id)
    figs = [f for f in rep.figures if f.row == row_id and "#" not in f.corner]
    keys = sorted({(f.corner, f.temp, f.vddl) for f in figs}, key=lambda k: (k[2], k[1], k[0]))
    lines = [f"| corner | temp | VDDL | rise sch | rise R+C | fall sch | fall R+C | limit (brief) | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, temp, vddl in keys:
        cell = {(f.what, f.netlist): f for f in figs if (f.corner, f.temp, f.vddl) == (corner, temp, vddl)}
        ok = all(f.pass_ for f in cell.values())
        vals = [_ps(cell[(e, n)].value) if (e, n) in cell else "-" for e in ("rise", "fall") for n in ("sch", "rcx")]
        lines.append(f"| {corner} | {temp:g} C | {vddl:g} V | " + " | ".join(vals)
                     + f" | {_limit(row)} ({row.brief_shown if row.brief is None else _val(row.brief, row.unit)}) | {'pass' if ok else 'FAIL'} |")
    return lines


def mc_lines(rep, sp: specmod.Spec) -> list[str]:
    """Mismatch samples, one line per corner and edge: count, mean, sigma, worst against the limit."""
    import statistics

    lim = sp.row("delay").limit
    groups: dict[tuple, list] = {}
    for f in rep.figures:
        if f.row == "delay" and "#" in f.corner:
            groups.setdefault((f.corner.split("#")[0], f.temp, f.what), []).append(f)
    out = []
    for (corner, temp, edge), figs in sorted(groups.items()):
        vals = [f.value for f in figs if f.value is not None]
        missing = len(figs) - len(vals)
        if vals:
            mean, sd = statistics.fmean(vals), statistics.pstdev(vals)
            out.append(f"mismatch {corner}/{temp:g} C {edge}: {len(figs)} samples (fixed seeds), mean {_ps(mean)}, "
                       f"sigma {sd * 1e12:.1f} ps, worst {_ps(max(vals))}; limit {_ps(lim)}; "
                       f"{sum(not f.pass_ for f in figs)} fail" + (f", {missing} without an edge" if missing else ""))
        else:
            out.append(f"mismatch {corner}/{temp:g} C {edge}: {len(figs)} samples, no edge at all")
    return out


def summary(rep, sp: specmod.Spec) -> str:
    """What CI prints: sign-off, the figures against their limits, faults, open list, problems."""
    out = [f"==== alevel ssls ({'short form' if rep.short else 'full corners'}) in {rep.seconds:.0f} s ===="]
    if rep.area_um2 is not None:
        out.append(f"cell {rep.bbox_um[0]} x {rep.bbox_um[1]} um = {rep.area_um2} um^2")
    if rep.drc:
        out.append("DRC: " + ", ".join(f"{k} {v['count']}" for k, v in rep.drc.items()))
    if rep.lvs:
        out.append(f"LVS: {'circuits match uniquely, pins match, no property errors' if rep.lvs['match'] else 'MISMATCH'}")
    for row_id in ("delay", "vddl_1v0"):
        if any(f.row == row_id for f in rep.figures):
            r = sp.row(row_id)
            out.append(f"-- {row_id} ({r.kind}): {r.text}")
            out += delay_table(rep, sp, row_id)
    out += mc_lines(rep, sp)
    dcd = [f for f in rep.figures if f.row == "dcd" and f.value is not None]
    if dcd:
        w = max(dcd, key=lambda f: abs(f.value))
        out.append(f"-- dcd (stretch, reported): rising minus falling delay, largest {_ps(w.value)} at "
                   f"{w.corner}/{w.temp:g} C/{w.netlist}")
    if rep.crosscheck:
        delays = [c for c in rep.crosscheck if "level" not in c["what"]]
        worst = max((abs(c["meas"] - c["wave"]) / abs(c["wave"]) for c in delays
                     if c["meas"] is not None and c["wave"] is not None), default=0.0)
        bad = sum(not c["agree"] for c in rep.crosscheck)
        out.append(f"independent check: {len(delays)} delays by .meas and from the waveform (worst gap {worst:.2%}), "
                   f"{len(rep.crosscheck) - len(delays)} deck levels read back; {bad} disagree")
    for name, checks in rep.faults.items():
        for chk, caught in checks.items():
            out.append(f"planted fault {name:18s} -> {chk:6s} {'CAUGHT' if caught else 'NOT CAUGHT'}: {rep.fault_notes.get(name, '')[:150]}")
    out.append("open-figures list (src/alevel/spec/open_figures.toml):")
    for o in specmod.load_open():
        out.append(f"  OPEN {o.row}: {o.why}")
    for p in rep.problems:
        out.append(f"PROBLEM: {p}")
    if rep.problems:
        out.append("verdict: FAIL")
    elif rep.stopped_after:
        out.append(f"verdict: stopped after {rep.stopped_after} as asked: clean so far, no figures measured")
    else:
        out.append("verdict: pass")
    return "\n".join(out)


def _plots(rep, sp: specmod.Spec) -> list[str]:
    os.environ.setdefault("MPLCONFIGDIR", str(rep.out / ".mpl"))  # CI runs with an empty HOME
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .ngspice import read_raw

    from .benches.delay import T_FALL, T_RISE

    made = []
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for nl, style in (("sch", "-"), ("rcx", "--")):
        raw = next(iter(sorted((rep.out / "runs").glob(f"delay_{nl}_tt_27C_1p2V/*.raw"))), None)
        if raw is None:
            continue
        w = read_raw(raw)
        t = w["time"]
        for ax, t0, title in ((axes[0], T_RISE, "rising edge"), (axes[1], T_FALL, "falling edge")):
            win = (t > t0 - 0.2e-9) & (t < t0 + 1.3e-9)
            tp = (t[win] - t0) * 1e12
            if nl == "sch":
                ax.plot(tp, w["v(in)"][win], "k-", lw=1, label="IN")
            ax.plot(tp, w["v(out)"][win], style, lw=1.3, label=f"OUT ({'schematic' if nl == 'sch' else 'R+C'})")
            ax.set_title(f"{title}, tt/27 C, VDDL 1.2 V, 20 fF", fontsize=9)
            ax.set_xlabel("ps after the IN edge starts")
            ax.axhline(0.9, color="grey", lw=0.5)
            ax.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="right", fontsize=8)
    fig.tight_layout(); fig.savefig(rep.out / "delay_wave.png", dpi=110); plt.close(fig)
    made.append("delay_wave.png")

    figs = [f for f in rep.figures if f.row == "delay" and f.netlist == "rcx" and f.value is not None]
    if figs:
        keys = sorted({(f.corner, f.temp) for f in figs}, key=lambda k: (k[1], k[0]))
        fig, ax = plt.subplots(figsize=(8, 3.5))
        x = range(len(keys))
        for i, edge in enumerate(("rise", "fall")):
            vals = [next((f.value * 1e9 for f in figs if (f.corner, f.temp) == k and f.what == edge), 0) for k in keys]
            ax.bar([xi + (i - 0.5) * 0.4 for xi in x], vals, 0.4, label=f"{edge} (R+C)")
        ax.axhline(sp.row("delay").limit * 1e9, color="r", lw=1, label="limit")
        ax.set_xticks(list(x), [f"{c}/{t}C" for c, t in keys], rotation=30)
        ax.set_ylabel("delay (ns)"); ax.set_title("edge delays into 20 fF at VDDL 1.2 V, R+C netlist")
        ax.legend(); fig.tight_layout(); fig.savefig(rep.out / "delay_corners.png", dpi=110); plt.close(fig)
        made.append("delay_corners.png")
    return made


def write_datasheet(rep, sp: specmod.Spec) -> Path:
    plots = _plots(rep, sp) if rep.figures else []
    sizes = ssls.Sizes()
    L = ["# ssls - single-supply level shifter, SKY130 1.8 V", "",
         "IN from a low domain (1.2 V nominal, no VDDL pin) to OUT in the VDDH = 1.8 V domain. "
         "Ports `IN OUT VDDH VSS`; internal nets OUTB, VC, OUTI as in the article (refs/000, Figure 7).", "",
         f"Generated by `make ssls` ({'short form' if rep.short else 'full corner set'}); every figure below is measured.", "",
         "## Hand estimate (first cut)", "", HAND_ESTIMATE, "",
         "## Devices", "", "| device | type | W/finger (um) | fingers | W total (um) | L (um) | d g s b |", "|---|---|---|---|---|---|---|"]
    for d in sizes.devices():
        L.append(f"| {d.name} | {d.spec.model.split('__')[1]} | {d.spec.w:g} | {d.spec.nf} | {d.spec.total_w:g} | {d.spec.l:g} | {d.d} {d.g} {d.s} {d.b} |")
    L += ["", "## Layout and sign-off", ""]
    if rep.area_um2 is not None:
        L.append(f"- cell: {rep.bbox_um[0]} x {rep.bbox_um[1]} um = **{rep.area_um2} um^2** (no guard ring yet)")
    for k, v in rep.drc.items():
        L.append(f"- DRC {k}: **{v['count']}** errors")
    if rep.lvs:
        L.append(f"- LVS (netgen, pins and sizes): **{'match' if rep.lvs['match'] else 'MISMATCH'}**")
    L += ["", "## Figures against the specification", "",
          "| row | kind | brief | limit | measured (worst) | verdict |", "|---|---|---|---|---|---|"]
    for row in sp.rows.values():
        figs = [f for f in rep.figures if f.row == row.id]
        if figs:
            w = worst(row, figs)
            verdict = "reported" if row.sense == "none" else "pass" if all(f.pass_ for f in figs) else "FAIL"
        else:
            w, verdict = None, "not benched yet (open list)" if row.binding else "not benched yet"
        brief = row.brief_text or _val(row.brief, row.unit)
        L.append(f"| {row.id}: {row.text} | {row.kind} | {brief} | {_limit(row)} | {_val(w, row.unit) if figs else '-'} | {verdict} |")
    for row_id in ("delay", "vddl_1v0"):
        if any(f.row == row_id for f in rep.figures):
            L += ["", f"### {row_id}: {sp.row(row_id).text}", ""] + delay_table(rep, sp, row_id)
    if mc := mc_lines(rep, sp):
        L += ["", "### Mismatch (schematic)", ""] + [f"- {m}" for m in mc]
    if rep.crosscheck:
        L += ["", f"Each delay was measured twice, by ngspice `.meas` and from the waveform in Python, and each "
              f"deck's IN-high and OUT-high levels were read back from its waveform; "
              f"{sum(c['agree'] for c in rep.crosscheck)} of {len(rep.crosscheck)} checks agree."]
    for p in plots:
        L += ["", f"![{p}]({p})"]
    if rep.faults:
        L += ["", "## Planted faults", "", "| fault | check | caught | note |", "|---|---|---|---|"]
        for name, checks in rep.faults.items():
            for chk, caught in checks.items():
                L.append(f"| {name} | {chk} | {'yes' if caught else 'NO'} | {rep.fault_notes.get(name, '')[:200]} |")
    L += ["", "## Open figures", ""] + [f"- **{o.row}**: {o.why}" for o in specmod.load_open()]
    if rep.problems:
        L += ["", "## Problems", ""] + [f"- {p}" for p in rep.problems]
    path = rep.out / "datasheet.md"
    path.write_text("\n".join(L) + "\n")
    return path
