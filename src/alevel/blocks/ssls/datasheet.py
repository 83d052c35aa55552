"""The ssls datasheet (Markdown with plots) and the console summary that CI prints.

Both are written from the flow's Report alone (figures, checks, faults and `runs`, the record of
every bench run), so a datasheet can be read against results.json line by line.
"""
from __future__ import annotations

import os
import re
import statistics
from pathlib import Path

from alevel import spec as specmod
from alevel.blocks.ssls import window as wmod
from alevel.blocks.ssls.benches import devices, held, pattern
from alevel.blocks.ssls.benches.common import DRIVES
from alevel.blocks.ssls.hand import HAND_ANALYSIS, HAND_TOL, agrees
from alevel.blocks.ssls import schematic as ssls
from alevel.progress import clock
from alevel.sim import datasheet as sim_ds
from alevel.signoff.views import lines as views_lines
# the skeleton every block's datasheet shares (alevel.sim.datasheet), under the names this one uses
from alevel.sim.datasheet import (brief_text as _brief, fixed_table, limit_text as _limit, margin as _margin,  # noqa: F401
                                  mc_groups, mc_lines, nominal as _nominal, ps as _ps, runs_of as _runs, table_rows,
                                  val as _val, where as _where, worst, worst_figure)


def _key_order(k):
    corner, temp = k[0], k[1]
    return (temp, corner)


# --------------------------------------------------------------------------- tables
def device_table(rep) -> list[str]:
    """The currents the analysis quotes: each device alone at fixed terminal voltages chosen for its
    edge (devices.py; constants, not the voltages it sees in the cell's runs)."""
    if not rep.devices:
        return []
    corners = list(rep.devices)
    lines = ["**Device currents** (`benches/devices.py`: each device alone at fixed terminal voltages chosen for "
             "the edge; uA into the drain, negative = a pfet sourcing)", "",
             "| edge | device and bias | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for b in devices.biases():
        vals = [rep.devices[c].get(b.key) for c in corners]
        lines.append(f"| {b.edge} | {b.what} | " + " | ".join("none" if v is None else f"{v * 1e6:.1f}" for v in vals) + " |")
    return lines


def delay_table(rep, sp: specmod.Spec, row_id: str) -> list[str]:
    row = sp.row(row_id)
    figs = [f for f in rep.figures if f.row == row_id and _nominal(f)]
    drives = [d for d in DRIVES if any(f.drive == d for f in figs)]
    keys = sorted({(f.corner, f.temp) for f in figs}, key=_key_order)
    head = "| corner | temp | " + " | ".join(f"{d} rise sch | {d} rise R+C | {d} fall sch | {d} fall R+C" for d in drives) + " | verdict |"
    lines = [head, "|" + "---|" * (3 + 4 * len(drives))]
    for corner, temp in keys:
        cell = {(f.drive, f.what, f.netlist): f for f in figs if (f.corner, f.temp) == (corner, temp)}
        vals = [_ps(cell[k].value) if k in cell else "-" for d in drives for e in ("rise", "fall") for k in ((d, e, "sch"), (d, e, "rcx"))]
        ok = all(f.pass_ for f in cell.values())
        lines.append(f"| {corner} | {temp:g} C | " + " | ".join(vals) + f" | {'pass' if ok else 'FAIL'} |")
    lines.append(f"\nLimit {_limit(row)} (brief: {_brief(row)}); VDDL {', '.join(f'{v:g} V' for v in row.extra['vddl'])}, "
                 f"load {row.extra['load'] * 1e15:g} fF.")
    return lines


def pin_table(rep, sp: specmod.Spec) -> list[str]:
    """What the IN pin asks of its driver on each edge (delay bench, VDDL 1.2 V, 1x drive)."""
    vddl = sp.conditions["vddl"]
    runs = [r for r in _runs(rep, bench="delay", method="main", drive=sp.conditions["drive"], vddl=vddl)
            if r["seed"] is None]
    lines = ["| corner | temp | netlist | charge into IN, rising edge | C = Q / VDDL | peak current in | "
             "charge out of IN, falling edge | peak current out |", "|---|---|---|---|---|---|---|---|"]
    for r in sorted(runs, key=lambda r: (r["temp"], r["corner"], r["netlist"])):
        q_r, q_f = r.get("q_rise"), r.get("q_fall")
        fc = lambda q: "none" if q is None else f"{q * 1e15:.1f} fC"  # noqa: E731
        ua = lambda i: "none" if i is None else f"{abs(i) * 1e6:.0f} uA"  # noqa: E731
        cap = "none" if q_r is None else f"{q_r / vddl * 1e15:.1f} fF"
        lines.append(f"| {r['corner']} | {r['temp']:g} C | {r['netlist']} | {fc(q_r)} | {cap} | {ua(r.get('ipk_rise'))} | "
                     f"{fc(None if q_f is None else -q_f)} | {ua(r.get('ipk_fall'))} |")
    return lines


def static_table(rep, sp: specmod.Spec) -> list[str]:
    lines = ["| corner | temp | netlist | I(VDDH) IN high | I(VDDH) IN low | I(IN) IN high | I(IN) IN low | "
             "same by .op (worst gap) |", "|---|---|---|---|---|---|---|---|"]
    runs = _runs(rep, bench="static", method="main")
    checks = {(r["corner"], r["temp"], r["netlist"]): r for r in _runs(rep, bench="static", method="check")}
    a = lambda v: _val(v, "A")  # noqa: E731
    for r in sorted(runs, key=lambda r: (r["temp"], r["corner"], r["netlist"])):
        k = checks.get((r["corner"], r["temp"], r["netlist"]))
        gap = "-"
        if k:
            gaps = [abs(r[m] - k[m]) / abs(k[m]) for m in ("ivddh_high", "ivddh_low", "iin_high", "iin_low")
                    if r.get(m) is not None and k.get(m)]
            gap = f"{max(gaps):.1%}" if gaps else "-"
        lines.append(f"| {r['corner']} | {r['temp']:g} C | {r['netlist']} | {a(r['ivddh_high'])} | {a(r['ivddh_low'])} | "
                     f"{a(r['iin_high'])} | {a(r['iin_low'])} | {gap} |")
    lines.append("\nCurrents are signed here (I(IN) < 0: out of the pin); the rows hold their magnitudes.")
    return lines


def pattern_table(rep) -> list[str]:
    levels = sorted(set(pattern.LEVELS))
    lines = ["| corner | temp | netlist | method | bit errors | worst sample margin | "
             + " | ".join(f"slowest rise / fall at {v:g} V" for v in levels) + " |",
             "|" + "---|" * (6 + len(levels))]
    for r in sorted((r for r in _runs(rep, bench="pattern") if r["seed"] is None),
                    key=lambda r: (r["temp"], r["corner"], r["netlist"], r["method"])):
        sl = r["slowest"]
        cells = [f"{_ps(sl[f'rise@{v:g}'])} / {_ps(sl[f'fall@{v:g}'])}" for v in levels]
        lines.append(f"| {r['corner']} | {r['temp']:g} C | {r['netlist']} | {'trap' if r['method'] == 'main' else 'Gear'} | "
                     f"{r['errors']} | {r['worst_margin'] * 1e3:.0f} mV | " + " | ".join(cells) + " |")
    return lines


def held_table(rep, bench: str) -> list[str]:
    vc = "VC at the end of the ramp + 1 us" if bench == "powerup" else "VC at the start / end of the hold"
    lines = [f"| corner | temp | netlist | method | highest OUT | {vc} | rise after | fall after |",
             "|---|---|---|---|---|---|---|---|"]
    for r in sorted((r for r in _runs(rep, bench=bench) if r["seed"] is None),
                    key=lambda r: (r["temp"], r["corner"], r["netlist"], r["method"])):
        v = (f"{r['vc_end']:.3f} V" if bench == "powerup" and r.get("vc_end") is not None
             else f"{r.get('vc_start') or 0:.3f} / {r.get('vc_end') or 0:.3f} V")
        lines.append(f"| {r['corner']} | {r['temp']:g} C | {r['netlist']} | {'trap' if r['method'] == 'main' else 'Gear'} | "
                     f"{_val(r['out_max'], 'V')} | {v} | {_ps(r['tplh'])} | {_ps(r['tphl'])} |")
    return lines


CHECK_NAMES = {
    "delay~pattern": "delay bench vs the pattern bench's edges at VDDL 1.2 V",
    "static~op": "settled currents: .tran average vs .op",
    "pattern~gear": "pattern: trapezoidal vs Gear and another step",
    "delay~gear": "delay at VDDL 1.0 V (no pattern there) and the slowest mismatch sample of each group: "
                  "trapezoidal vs Gear and half the step",
    "held~gear": "power-up and hold (and the slowest mismatch sample of each group): trapezoidal vs Gear and "
                 "another step",
    "held~wave": "power-up and hold, every run: the figure (.meas over the deck's window) against OUT's highest "
                 "level in the run's waveform over the row's window (the ramp's start, found from VDDH, to 1 us after "
                 "its end; the delay limit after IN falls to where IN starts to rise)",
    "window": "power-up and hold, every run: the deck's .meas window, read back, covers the row's window in the waveform",
    "span": "power-up and hold, every run: VDDH's ramp, and IN's low stretch, in the waveform against the table's",
    "level": "deck levels read back from the waveform (VDDL; at VDDL 1.2 V also IN high = VDDL, OUT high = VDDH; VDDH "
             "at the end of the power-up window)",
    "state": "the static windows hold the states they are meant to",
    "load": "OUT's load in every bench run with a waveform, from the charge Cload took on each edge of OUT, "
            "against the table's",
    "vc_recharge": "design check: VC within 50 mV of IN after one bit of IN high, after each VDDL step down"}


CHECKS_ARE = ("Each pairing sets a figure against another deck (the pattern's edges), another analysis (.op), "
              "another integration method and step (Gear), or another reading of the same run (the deck's levels, "
              "the states, the load's charge, VC's recharge, the held level over the row's window), all on the same netlist and the same models: they "
              "catch mistakes of integration, decks and measurement, not errors of the models or the netlist.")


def check_lines(rep) -> list[str]:
    """ssls's independent checks, per pairing (alevel.sim.datasheet.check_lines)."""
    from alevel.blocks.ssls.benches.plan import AGREE

    return sim_ds.check_lines(rep, CHECK_NAMES, AGREE, no_gap=("state", "vc_recharge", "window"))


def _num(v: float | None, unit: str) -> str:
    if v is None:
        return "none"
    if unit == "F":
        return f"{v * 1e15:.1f} fF"
    return _val(v, unit)


def _estimates(rep) -> list[dict]:
    return [e if isinstance(e, dict) else e.to_json() for e in rep.hand]


def _and(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _at(d: dict) -> str:
    """The corner of the bench run an estimate is held against (from its `where`)."""
    m = re.search(r"(\w+/-?[\d.]+) C\b", d["where"])
    return m.group(1) if m else "?"


def analysis_intro(rep) -> list[str]:
    """What the analysis' estimates are, counted from this run's own list (rep.hand)."""
    est = _estimates(rep)
    out = ["Every estimate in this section is computed by this run, after its benches: a one-line formula over "
           "single-device ngspice runs (each device netlisted by Hdl21 as the schematic is, its drain and source "
           "areas, so its junctions, included; each device alone at fixed terminal voltages chosen for its edge, "
           "`benches/devices.py`, not the voltages it sees in the cell's runs; every device alone at the node "
           "voltages of the two settled states, for its currents, operating-point capacitances and charges; MPC "
           "alone, for its C-V; each device on VC alone, for VC's leakage, `benches/cv.py`, `benches/leak.py`) and "
           "over AC runs of VC in a copy of the schematic (its capacitance)."]
    if not est:
        return out + ["", "This run made no estimates."]
    groups: dict[str, list[str]] = {}
    for d in est:
        base = re.sub(r", \w+/-?[\d.]+ C$", "", d["what"])
        groups.setdefault(base, []).append(_at(d))
    listed = "; ".join(f"{base}{',' if ',' in base else ''} at {_and(list(dict.fromkeys(ats)))} C"
                       for base, ats in groups.items())
    alone = [d for d in est if d["key"] == "mpc_inversion"]
    cell = len(est) - len(alone)
    para = (f"This run makes {len(est)} estimates: {listed}. "
            + (f"Of these, {cell} are each held against one figure of a whole-cell bench run on the schematic with "
               "the 1x drive; MPC's inversion capacitance is held against the C-V run of MPC alone, not against the "
               "cell. " if alone else "Each is held against one figure of a whole-cell bench run on the schematic "
               "with the 1x drive. ")
            + "None is made for the R+C netlist, the pattern's bit errors, OUT's level during power-up and hold, "
              "VDDL 1.0 V, the duty-cycle distortion or mismatch.")
    gate = (f"The flow reports a problem, and the run fails, when an estimate or its figure is missing, or the two "
            f"differ in sign or by more than a factor of {HAND_TOL:g}. This holds for every estimate, the settled "
            "currents' included, however small they are.")
    return out + ["", para, "", gate, "", "The numbers in the prose below (the device currents it quotes, the R+C "
                  "slowdown, the wiring's capacitances, the studies it names) are fixed text from earlier runs, "
                  "compared with nothing; the table after it is what this run computed."]


def estimate_lines(rep) -> list[str]:
    if not rep.hand:
        return []
    out = [f"**Estimates from single-device runs against the whole-cell benches** (a problem of the run when one "
           f"is not within a factor {HAND_TOL:g} of its figure, or of the other sign)", "",
           "| section | quantity | estimate | simulated | ratio | how it was estimated | simulated by |",
           "|---|---|---|---|---|---|---|"]
    for d in _estimates(rep):
        ratio = "-" if d["ratio"] is None else f"{d['ratio']:.2f}"
        flag = " **(off)**" if not d["agrees"] else ""
        out.append(f"| {d['section']} | {d['what']} | {_num(d['estimate'], d['unit'])} | {_num(d['simulated'], d['unit'])} | "
                   f"{ratio}{flag} | {d['how']} | {d['where']} |")
    return out


def holdnode_lines(rep) -> list[str]:
    hn = rep.holdnode
    if not hn:
        return []
    out = ["**The held node VC** (`benches/cv.py`, `benches/leak.py`)", "",
           f"MPC alone (W x L = {ssls.Sizes().specs['MPC'].total_w:g} x {ssls.Sizes().specs['MPC'].l:g} um, source, drain "
           f"and well at VDDH): Cox x W x L = {hn['cox_wl'] * 1e15:.1f} fF.", "",
           "| corner | C at VC = 1.2 V (hold) | C at VC = 0 (inversion) | C(1.2 V) / Cox W L | AC vs charge ramp |",
           "|---|---|---|---|---|"]
    for key, c in hn["cv"].items():
        out.append(f"| {key} C | {c['c_hold'] * 1e15:.1f} fF | {c['c_inv'] * 1e15:.1f} fF | {c['c_hold'] / hn['cox_wl']:.2f} | "
                   f"{'agree' if c['agree'] else 'DISAGREE'} ({c['worst']:.2%}) |")
    share = [c["c_hold"] / hn["cox_wl"] for c in hn["cv"].values()]
    out += ["", "At the hold bias (VC - VDDH = -0.6 V) MPC's channel is at the edge of inversion: it gives only "
            f"{min(share):.0%} to {max(share):.0%} of its oxide capacitance, more when hot (lower threshold).", "",
            "| corner | VC's leakage paths at the hold bias (into VC) | total | C_VC in the circuit | to VDDH |",
            "|---|---|---|---|---|"]
    for key, lk in hn["leak"].items():
        nd = hn["node"].get(key, {})
        paths = ", ".join(f"{k} {v * 1e12:+.2f} pA" for k, v in lk["paths"].items())
        cvc = f"{nd['c_vc'] * 1e15:.1f} fF" if nd else f"{lk['c_parts'] * 1e15:.1f} fF (devices)"
        cx = f"{nd['c_x'] * 1e15:.1f} fF" if nd else "-"
        out.append(f"| {key} C | {paths} | {lk['total'] * 1e12:+.2f} pA | {cvc} | {cx} |")
    for key, nd in hn["node"].items():
        if key not in hn["leak"]:
            out.append(f"| {key} C | - | - | {nd['c_vc'] * 1e15:.1f} fF | {nd['c_x'] * 1e15:.1f} fF |")
    chan = [lk["paths"]["mp3_channel"] for lk in hn["leak"].values() if lk["paths"].get("mp3_channel") is not None]
    carries = (f"carries at most {max(map(abs, chan)):.0e} A in size (the model's own split of its current)" if chan
               else "carries next to nothing")
    out += ["", "The kit's 1.8 V models carry no gate tunnelling (igcmod = igbmod = 0), so MPC's and MN3's gate "
            "paths are zero in simulation; MP3's channel is off the wrong way (gate 0.6 V above its source) and "
            f"{carries}. MP3's drain junction in the VDDH well is the one path: VC drifts up, "
            "towards VDDH, which keeps MN3 on and cannot flip OUT."]
    return out


def window_lines(rep, sp: specmod.Spec) -> list[str]:
    checks = ", ".join(f"{b} {k}/{t:g} C" for b, k, t in wmod.checks(sp))
    out = [f"MP3 and the hold capacitor MPC swept around the chosen sizes on the schematic with the 1x drive; each "
           f"point runs {checks}, and fails where any binding row fails there (figure: `window.png`). The chosen "
           f"point and every grid neighbour must pass.", ""]
    if rep.window_margins:
        out += ["| panel | axis | way | chosen | still passes at | first fails at | rows failing there |",
                "|---|---|---|---|---|---|---|"]
        for m in rep.window_margins:
            fail = "none on the grid (ends at " + f"{m['grid_end']:g})" if m["first_fail"] is None else f"{m['first_fail']:g}"
            out.append(f"| {m['panel']} | {m['axis']} | {m['way']} | {m['chosen']:g} | {m['last_pass']:g} | {fail} | "
                       f"{', '.join(m['rows']) or '-'} |")
    else:
        out.append("Short form: the chosen point and its grid neighbours only: "
                   + "; ".join(f"{o['panel']} L {o['x']:g} / {o['y']:g}: {'pass' if not o['failed'] else 'FAILS ' + ', '.join(o['failed'])}"
                               for o in rep.window))
    return out


# --------------------------------------------------------------------------- console summary
def summary(rep, sp: specmod.Spec) -> str:
    """What CI prints: sign-off, each row's worst figure, faults, checks, open list, problems."""
    out = [f"==== alevel ssls ({'short form' if rep.short else 'full set'}) in {rep.seconds:.0f} s"
           f"{f' on {rep.jobs} cores' if rep.jobs else ''}, commit {rep.commit or 'unknown'} ===="]
    if rep.times:
        out.append("time by part: " + "; ".join(f"{name} {clock(s)}" for name, s in rep.times))
    if rep.bench_times:
        out += ["where the benches' time went (each kind of run, its seconds added up over the workers):"]
        out += sim_ds.bench_time_lines(rep)
    if rep.area_um2 is not None:
        out.append(f"cell {rep.bbox_um[0]} x {rep.bbox_um[1]} um = {rep.area_um2} um^2")
    if rep.drc:
        out.append("DRC: " + ", ".join(f"{k} {v['count']}" for k, v in rep.drc.items()))
    if rep.lvs:
        out.append(f"LVS: {'circuits match uniquely, pins match, no property errors' if rep.lvs['match'] else 'MISMATCH'}")
    out += [f"netlist {l}" for l in views_lines(rep.views, rep.view_decks)]
    if rep.load_decks:
        out.append(f"loads: {rep.load_decks} instances of the cell in the runs' decks read back, each loading OUT "
                   f"with the table's {sp.row('delay').extra['load'] * 1e15:g} fF"
                   + ("" if not any(p.startswith("load:") for p in rep.problems) else " but for the problems below"))
    if rep.temp_runs:
        bad = sum(p.startswith("temp:") for p in rep.problems)
        out.append(f"temperatures: {rep.temp_runs} runs (bench and design window) read back from ngspice's logs, "
                   + ("each at its case's temperature" if not bad else f"{bad} problems below"))
    if getattr(rep, "window_loads", None):
        from alevel.blocks.ssls.benches.plan import AGREE

        wl = rep.window_loads
        out.append(f"loads (the design window): from the charge, {wl[0]} of {wl[1]} edges within "
                   f"{AGREE['load'][0]:.0%} of the table's load" + (f", {wl[2]} with no edge of OUT (not compared)"
                                                                     if len(wl) > 2 and wl[2] else ""))
    if rep.figures:
        out.append(f"figures: {len(rep.figures)} (IN driven by the {sp.conditions['drive']} inverter of the VDDL "
                   f"domain unless a figure says otherwise); each row's worst:")
        out += table_rows(rep, sp)
        out += ["mismatch:"] + mc_lines(rep, sp)[2:]
    if rep.crosscheck:
        out += ["independent checks (each against another deck, analysis, integration method or reading of the same "
                "netlist and models):"] + [f"  {l}" for l in check_lines(rep)]
    out.append(specmod.open_report())
    for p in rep.problems:
        out.append(f"PROBLEM: {p}")
    if rep.problems:
        out.append("verdict: FAIL")
    elif rep.stopped_after:
        out.append(f"verdict: stopped after {rep.stopped_after} as asked: clean so far, no figures measured")
    else:
        out.append("verdict: pass")
    return "\n".join(out)


# --------------------------------------------------------------------------- plots
def _plots(rep, sp: specmod.Spec) -> list[tuple[str, str]]:
    os.environ.setdefault("MPLCONFIGDIR", str(rep.out / ".mpl"))  # CI runs with an empty HOME
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from alevel.blocks.ssls.benches.delay import T_FALL, T_RISE
    from alevel.sim.ngspice import read_raw

    made: list[tuple[str, str]] = []
    nodes = [("v(in)", "IN (driven)", "k"), ("v(out)", "OUT", "C0"), ("v(xdut.outb)", "OUTB", "C1"),
             ("v(xdut.outi)", "OUTI", "C2"), ("v(xdut.vc)", "VC", "C3")]

    def raw_of(**match) -> Path | None:
        r = next((r for r in _runs(rep, **match) if r.get("raw")), None)
        return None if r is None or not Path(r["raw"]).is_file() else Path(r["raw"])

    def need_raw(what: str, **match) -> Path | None:
        """A plot's waveform; its absence is a problem of the run, never an empty plot."""
        raw = raw_of(**match)
        if raw is None:
            rep.problems.append(f"datasheet: no waveform for the {what} plot ({match})")
        return raw

    # both edges, schematic and R+C, at typical and at the slowest cold corner
    corner = [("tt", 27), ("ss", -40)]
    fig, axes = plt.subplots(2, 2, figsize=(10, 6.5), sharey=True)
    for i, (cn, temp) in enumerate(corner):
        for nl, style in (("sch", "-"), ("rcx", "--")):
            raw = need_raw("edges", bench="delay", method="main", corner=cn, temp=temp, netlist=nl,
                           drive=sp.conditions["drive"], vddl=sp.conditions["vddl"], seed=None)
            if raw is None:
                continue
            w = read_raw(raw)
            t = w["time"]
            for ax, t0, title in ((axes[i][0], T_RISE, "rising edge"), (axes[i][1], T_FALL, "falling edge")):
                win = (t > t0 - 0.2e-9) & (t < t0 + 1.3e-9)
                for key, label, color in nodes:
                    if key in w:
                        ax.plot((t[win] - t0) * 1e12, w[key][win], style, color=color, lw=1.1,
                                label=f"{label} ({'sch' if nl == 'sch' else 'R+C'})")
                ax.set_title(f"{title}, {cn}/{temp} C, VDDL 1.2 V, 1x drive, 20 fF", fontsize=9)
                ax.grid(alpha=0.3)
    for ax in axes[1]:
        ax.set_xlabel("ps after the drive's input edge starts")
    for ax in (axes[0][0], axes[1][0]):
        ax.set_ylabel("V")
    if axes[0][1].lines:
        axes[0][1].legend(fontsize=6, ncol=2, loc="right")
    fig.tight_layout()
    fig.savefig(rep.out / "delay_wave.png", dpi=100)
    plt.close(fig)
    made.append(("delay_wave.png", "Both edges with the 1x drive: IN at the pin, OUT, OUTB, OUTI and VC; "
                 "solid schematic, dashed R+C."))

    figs = [f for f in rep.figures if f.row == "delay" and f.netlist == "rcx" and f.drive == sp.conditions["drive"] and _nominal(f)]
    if figs:
        keys = sorted({(f.corner, f.temp) for f in figs}, key=_key_order)
        fig, ax = plt.subplots(figsize=(9, 3.5))
        for i, edge in enumerate(("rise", "fall")):
            vals = [next((f.value * 1e9 for f in figs if (f.corner, f.temp) == k and f.what == edge and f.value), 0) for k in keys]
            ax.bar([x + (i - 0.5) * 0.4 for x in range(len(keys))], vals, 0.4, label=f"{edge} (R+C)")
        ax.axhline(sp.row("delay").limit * 1e9, color="r", lw=1, label="limit")
        ax.set_xticks(range(len(keys)), [f"{c}/{t}C" for c, t in keys], rotation=30)
        ax.set_ylabel("delay (ns)")
        ax.set_title("edge delays into 20 fF at VDDL 1.2 V, 1x drive, R+C netlist")
        ax.legend()
        fig.tight_layout()
        fig.savefig(rep.out / "delay_corners.png", dpi=100)
        plt.close(fig)
        made.append(("delay_corners.png", "Delays of the R+C netlist at every corner run."))

    def long_plot(bench: str, name: str, title: str, caption: str, cn: str, temp: float, extra=(),
                  only=None, vc_axis: bool = False) -> None:
        raw = raw_of(bench=bench, method="main", corner=cn, temp=temp, netlist="rcx", seed=None) or \
            need_raw(bench, bench=bench, method="main", corner=cn, temp=temp, netlist="sch", seed=None)
        if raw is None:
            return
        w = read_raw(raw)
        t = w["time"]
        fig, ax = plt.subplots(figsize=(9, 3.5))
        for key, label, color in list(extra) + nodes:
            if key in w and (only is None or key in only) and not (vc_axis and key == "v(xdut.vc)"):
                ax.plot(t * 1e6, w[key], color=color, lw=1, label=label)
        if vc_axis and "v(xdut.vc)" in w:  # VC's drift is millivolts: its own axis
            ax2 = ax.twinx()
            ax2.plot(t * 1e6, w["v(xdut.vc)"] * 1e3, color="C3", lw=1.2, label="VC (right axis)")
            ax2.set_ylabel("VC (mV)", color="C3")
            ax2.legend(fontsize=7, loc="center right")
        ax.set_xlabel("us")
        ax.set_ylabel("V")
        ax.set_title(f"{title}, {cn}/{temp:g} C, {'R+C' if 'rcx' in raw.name else 'schematic'}", fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, ncol=3, loc="center left")
        fig.tight_layout()
        fig.savefig(rep.out / name, dpi=100)
        plt.close(fig)
        made.append((name, caption))

    long_plot("powerup", "powerup.png", f"VDDH ramp 0 -> 1.8 V in {held.RAMP * 1e6:g} us with IN held low",
              "Power-up: VC follows VDDH through MPC, OUT stays low; then one rising and one falling edge.",
              "ss", -40, extra=[("v(vddh)", "VDDH", "C4")])
    long_plot("hold", "hold.png", f"IN low for {held.DURATION * 1e6:g} us",
              "Hold at 125 C: OUT stays low while VC drifts by its leakage (right axis); then the next two edges.",
              "ff", 125, vc_axis=True)
    long_plot("pattern", "pattern.png", "PRBS7 at 100 Mb/s, VDDL stepped 1.2/1.5/1.8/1.5/1.2 V",
              "The pattern with its VDDL steps (the drive's supply steps with it); VC follows IN's high level.",
              "ss", -40, extra=[("v(vl)", "VDDL", "C5")], only=("v(vl)", "v(in)", "v(out)", "v(xdut.vc)"))

    hn = rep.holdnode
    if hn and hn.get("cv"):
        fig, ax = plt.subplots(figsize=(6.5, 3.5))
        for key, c in hn["cv"].items():
            ax.plot(c["vc"], [v * 1e15 for v in c["c_ac"]], label=f"{key} C (AC)")
            ax.plot(c["vc"], [v * 1e15 for v in c["c_tran"]], "k:", lw=0.8)
        ax.axhline(hn["cox_wl"] * 1e15, color="grey", lw=0.8, ls="--", label="Cox W L")
        ax.axvline(1.2, color="r", lw=0.8, label="hold bias")
        ax.set_xlabel("VC (V), VDDH = 1.8 V")
        ax.set_ylabel("C of MPC (fF)")
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(rep.out / "mpc_cv.png", dpi=100)
        plt.close(fig)
        made.append(("mpc_cv.png", "MPC's C-V alone (dotted: the charge-ramp method); VC holds at 1.2 V."))
    if rep.window:
        fig, axes = plt.subplots(1, 2, figsize=(12, 4.2))
        for ax, (panel, (xl, yl)) in zip(axes, wmod.PANELS.items()):
            c = wmod.chosen_point(panel)
            for o in (o for o in rep.window if o["panel"] == panel):
                ok = not o["failed"]
                ax.scatter(o["x"], o["y"], marker="o" if ok else "x", color="g" if ok else "r", s=40)
                if not ok:
                    ax.annotate(",".join(r[:5] for r in o["failed"]), (o["x"], o["y"]), fontsize=6,
                                xytext=(3, 3), textcoords="offset points")
            ax.scatter(c.x, c.y, marker="*", s=220, facecolor="none", edgecolor="k", label="chosen")
            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlabel(xl)
            ax.set_ylabel(yl)
            ax.legend(fontsize=7)
            ax.set_title(f"window {panel}: green: no binding row fails at the {len(wmod.checks(sp))} bounding runs\n"
                         "(schematic, 1x drive); red: fails (rows named)", fontsize=8)
        fig.tight_layout()
        fig.savefig(rep.out / "window.png", dpi=100)
        plt.close(fig)
        made.append(("window.png", "The design window of MP3 and MPC (schematic, 1x drive, bounding corners)."))

    groups = mc_groups(rep)
    if groups:
        n = len(groups)
        cols = 4
        rows = -(-n // cols)
        fig, axes = plt.subplots(rows, cols, figsize=(12, 2.6 * rows), squeeze=False)
        for ax, ((row_id, corner, temp, nl, what), figs) in zip(axes.flat, sorted(groups.items(), key=lambda kv: tuple(map(str, kv[0])))):
            row = sp.row(figs[0].against or row_id)
            scale, unit = (1e12, "ps") if row.unit == "s" else (1e3, "mV") if row.unit == "V" else (1, row.unit)
            vals = [f.value * scale for f in figs if f.value is not None]
            ax.hist(vals, bins=min(12, max(3, len(vals) // 2)), color="C0")
            if row.limit is not None and row.limit * scale <= 1.5 * max(vals or [0]):
                ax.axvline(row.limit * scale, color="r", lw=1)
            ax.set_title(f"{row_id} {what}, {corner}/{temp:g} C, {'R+C' if nl == 'rcx' else nl}", fontsize=8)
            ax.set_xlabel(unit, fontsize=8)
        for ax in list(axes.flat)[n:]:
            ax.axis("off")
        fig.tight_layout()
        fig.savefig(rep.out / "mismatch.png", dpi=90)
        plt.close(fig)
        made.append(("mismatch.png", "Mismatch samples (fixed seeds, 1x drive); red: the limit."))
    return made


# --------------------------------------------------------------------------- the datasheet
def write_datasheet(rep, sp: specmod.Spec) -> Path:
    plots = _plots(rep, sp) if rep.figures else []
    c = sp.conditions
    d1 = c["drive_1x"]
    sizes = ssls.Sizes()
    from alevel.blocks.ssls.benches.plan import AGREE

    wl = getattr(rep, "window_loads", None) or []
    window_charge = (f"in the design window's runs ({wl[0]} of {wl[1]} edges within {AGREE['load'][0]:.0%} of it"
                     + (f", {wl[2]} with no edge of OUT, not compared" if len(wl) > 2 and wl[2] else "") + ")"
                     if wl else "in the design window's runs (not recorded in this run's results)")
    L = ["# ssls - single-supply level shifter, SKY130 1.8 V", "",
         "IN from a low domain (1.2 V nominal, 1.2 to 1.8 V in use, no VDDL pin) to OUT in the VDDH = 1.8 V "
         "domain. Ports `IN OUT VDDH VSS`; internal nets OUTB, VC, OUTI as in Figure 7 (\"The single-supply "
         "level shifter\") of \"Reducing system complexity by using a single-supply logic-level shifter\", "
         "with MN1's source moved from VSS to IN (see the analysis).", "",
         f"Generated by `make ssls` ({'short form' if rep.short else 'full set'}, at commit {rep.commit or 'unknown'}, "
         f"{rep.seconds:.0f} s on {rep.jobs} cores, one ngspice thread each). The bench figures below are measured "
         "by ngspice on the schematic (sch) and on Magic's R+C extraction of the layout (R+C), and the file each "
         "bench run simulated is read back from its deck and held to the view its label names (the netlists' "
         "hashes under \"Layout and sign-off\"). The design window runs on its own resized copies of the "
         "schematic, the analysis simulates single devices (and VC in a copy of the schematic), and the figures "
         "quoted under \"Open figures\" come from runs outside this one.", "",
         "**Conditions of every row**: IN driven by an inverter of the VDDL domain, its supply = VDDL (the "
         f"**1x drive**: nfet_01v8 W {d1['nfet_w']:g} / pfet_01v8 W {d1['pfet_w']:g}, L {d1['l']:g} um, the size of "
         "the smallest standard inverter; its input has 50 ps edges). A 2x inverter and an ideal source with "
         f"{c['ideal_edge'] * 1e12:g} ps edges are extra cases. OUT loaded with "
         f"{sp.row('delay').extra['load'] * 1e15:g} fF: each deck's load is read back after the run "
         f"({rep.load_decks} instances of the cell, in the bench runs', the design window's and the VC capacitance "
         "runs' decks), and measured from the charge the load capacitor took on OUT's edges in the bench runs "
         f"with a waveform (the independent check \"load\" below) and {window_charge}; the .op check of the "
         "static currents and the VC capacitance runs (AC) have no such measure. Each run's temperature is "
         f"read back from what ngspice reports for its analyses ({rep.temp_runs} bench and design-window runs, each "
         "at its case's) and from its deck (no element of its own temperature). Delays from 50 % of IN at the "
         f"pin to 50 % of OUT. A sampled 1 is OUT >= {c['logic_high']:.0%} of VDDH, a low (held) OUT is <= {c['logic_low']:.0%} of VDDH.", "",
         "## Figures against the specification", ""]
    L += table_rows(rep, sp) if rep.figures else ["(no figures: the run stopped before the benches)"]
    L += ["", "## The table, fixed at milestone 1", ""] + fixed_table(sp)
    L += ["", "## Analysis (estimates computed by this run: one-line formulas over single-device ngspice runs and "
          "AC runs of VC, beside the whole-cell bench figures)", ""] + analysis_intro(rep) + ["", HAND_ANALYSIS, ""]
    L += estimate_lines(rep) + [""] + holdnode_lines(rep) + [""] + device_table(rep) + ["",
          "## Devices", "", "| device | type | W/finger (um) | fingers | W total (um) | L (um) | d g s b |",
          "|---|---|---|---|---|---|---|"]
    for d in sizes.devices():
        L.append(f"| {d.name} | {d.spec.model.split('__')[1]} | {d.spec.w:g} | {d.spec.nf} | {d.spec.total_w:g} | "
                 f"{d.spec.l:g} | {d.d} {d.g} {d.s} {d.b} |")
    L += ["", "## Layout and sign-off", ""]
    if rep.area_um2 is not None:
        L.append(f"- cell: {rep.bbox_um[0]} x {rep.bbox_um[1]} um = **{rep.area_um2} um^2** (no guard ring yet: open list)")
    for k, v in rep.drc.items():
        L.append(f"- DRC {k}: **{v['count']}** errors")
    if rep.lvs:
        L.append(f"- LVS (netgen, pins and sizes): **{'match' if rep.lvs['match'] else 'MISMATCH'}**")
    L += [f"- netlist {l}" for l in views_lines(rep.views, rep.view_decks)]
    if any(f.row in ("delay", "vddl_1v0") for f in rep.figures):
        for row_id in ("delay", "vddl_1v0"):
            if any(f.row == row_id for f in rep.figures):
                L += ["", f"## {row_id}: {sp.row(row_id).text}", ""] + delay_table(rep, sp, row_id)
        L += ["", "## The IN pin: what it asks of its driver (VDDL 1.2 V, 1x drive, 2 ns after each edge)", ""]
        L += pin_table(rep, sp)
    if _runs(rep, bench="static"):
        L += ["", "## static_current and input_current: settled currents (from 1 us after the edge, averaged over 1 us)", ""]
        L += static_table(rep, sp)
    if _runs(rep, bench="pattern"):
        L += ["", f"## pattern: {sp.row('pattern').text}", ""] + pattern_table(rep)
    for bench in ("powerup", "hold"):
        if _runs(rep, bench=bench):
            L += ["", f"## {bench}: {sp.row(bench).text}", ""] + held_table(rep, bench)
    if rep.window:
        L += ["", "## Design window: MP3 and MPC", ""] + window_lines(rep, sp)
    if mc_groups(rep):
        L += ["", "## Mismatch (fixed seeds, 1x drive)", ""] + mc_lines(rep, sp)
    dcd = [f for f in rep.figures if f.row == "dcd" and f.value is not None and _nominal(f)]
    if dcd:
        w = max(dcd, key=lambda f: abs(f.value))
        mm = any(f.row == "dcd" and not _nominal(f) for f in rep.figures)
        L += ["", f"**Duty-cycle distortion** (stretch, reported): rising minus falling delay at 100 Mb/s; at the "
              f"nominal corners the largest in size is {_ps(w.value)} at {_where(w)}"
              + (" (the mismatch samples' largest is in the first table)." if mm else ".")]
    if rep.crosscheck:
        L += ["", "## Independent checks", "", CHECKS_ARE, ""] + [f"- {l}" for l in check_lines(rep)]
    for name, caption in plots:
        L += ["", f"![{name}]({name})", "", f"*{caption}*"]
    L += ["", "## Planted faults", "", "Not run by this flow: each planted fault of the brief is a patch of the "
          "source in the tests (tests/faults/ssls/), applied to a copy of the tree; CI runs the check that must catch "
          "it on the damaged copy and prints each verdict (`make test`)."]
    L += ["", "## Open figures", ""] + [f"- **{o.row}**: {o.why}" for o in specmod.load_open()]
    if rep.problems:
        L += ["", "## Problems", ""] + [f"- {p}" for p in rep.problems]
    path = rep.out / "datasheet.md"
    path.write_text("\n".join(L) + "\n")
    return path
