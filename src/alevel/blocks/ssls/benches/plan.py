"""Which benches run for ssls, at which corners and on which views; their figures and checks.

`cases()` turns the spec table's corner sets into bench runs, `run()` runs them (one ngspice
thread each, `jobs` at a time, one run folder each), and `figures()` turns what the benches
measured into spec figures, plus the independent checks:

  delay            <-> pattern   the same edges at VDDL 1.2 V in another deck (other history, step)
  delay at 1.0 V   <-> Gear      no pattern runs at the stretch row's VDDL: the same deck, Gear
  static (.tran)   <-> .op       settled currents by two analyses
  pattern (trap)   <-> Gear      bit errors and edge delays with another integration method and step
  powerup, hold    <-> Gear      held level and the edges after it, another method and step
  powerup, hold    <-> waveform  the held level again, from the run's waveform over the row's window
                                 (the table's ramp and 1 us after it, or its 100 us from the delay
                                 limit after IN falls, placed by the waveform's VDDH ramp or IN's
                                 edges); the deck's .meas window read back must cover that window,
                                 and the ramp's (IN's low stretch's) length be the table's
  every run        <-> table     the load ngspice applied on OUT, from the charge Cload took on each
                                 edge of OUT, against the table's load (each deck's text is read back
                                 too, by alevel.sim.loads after the runs)
"""
from __future__ import annotations

from pathlib import Path
from typing import Callable

from alevel import spec as specmod
from alevel.errors import AlevelError
from alevel.kit import Kit
from alevel.sim import checks, loads, ngspice
from alevel.sim.checks import tails
from alevel.sim.runner import run_cases
from alevel.blocks.ssls.benches import delay, held, pattern, static
from alevel.blocks.ssls.benches.common import Case

# how close an independent check must come, per pairing (relative; absolute floor in the unit)
AGREE = {
    "delay~pattern": (0.03, 0.0),  # same edge, same integrator: observed < 0.5 %
    # observed < 2.5 % on the supply; IN's tens of pA differ by up to ~10 % (2 pA) with IN low: VC
    # floats there, and .op puts it where its leakage balances while .tran holds it near VDDL 1 us
    # after the edge, so MP3's subthreshold current into IN differs. 5 pA is 5e-5 of the limit.
    "static~op": (0.05, 5e-12),
    "pattern~gear": (0.03, 0.0),
    "delay~gear": (0.03, 0.0),
    "held~gear": (0.10, 2e-3),  # 100 us of history at another step: observed < 5 %; 2 mV floor
    # the same run's waveform over the row's window: the same time points, so the two differ only
    # where the windows' ends differ (the deck's are set at the drive's input edges, the row's at
    # IN's own edges in the waveform, tens of ps apart: up to 0.3 mV on the hold); 1 mV floor
    "held~wave": (0.01, 1e-3),
    # the ramp's length (IN's low stretch) in the waveform against the table's
    "span": (0.01, 0.0),
    # the load ngspice applied (the charge Cload took over OUT's swing) against the table's load:
    # exact under the trapezoidal rule, Gear's truncation error otherwise; observed < 0.1 %
    "load": (0.01, 0.0),
}


def check_problem(c: dict) -> str | None:
    """What one of ssls's independent checks says against the run, or None (alevel.sim.checks)."""
    return checks.check_problem(c, AGREE)


BENCHES = ("delay", "static", "pattern", "powerup", "hold")


# --------------------------------------------------------------------------- cases
def _row_vddl(sp: specmod.Spec) -> float:
    return sp.conditions["vddl"]


def cases(sp: specmod.Spec, views: dict[str, Path], short: bool, benches=BENCHES) -> list[Case]:
    """Every run of the short form (CI) or of the full set (make ssls), on each view in `views`
    (e.g. {"sch": ..., "rcx": ...}); mismatch samples on the netlists the table names for each bench."""
    c = sp.conditions
    corners = sp.ci_corners if short else sp.full_corners
    mc = sp.ci_mc if short else sp.full_mc
    load = sp.row("delay").extra["load"]
    base = dict(vddh=c["vddh"], load=load)
    out: list[Case] = []

    def add(bench: str, corner: str, temp: float, method: str = "main", **kw) -> None:
        for nl, path in views.items():
            out.append(Case(bench, corner, temp, nl, path, **{**base, "vddl": _row_vddl(sp), "method": method, **kw}))

    for bench in benches:
        if bench == "delay":
            for corner, temp in corners:
                for drive in c["drives"]:
                    for vddl in sp.row("delay").extra["vddl"]:
                        add("delay", corner, temp, drive=drive, vddl=vddl)
                for vddl in sp.row("vddl_1v0").extra["vddl"]:
                    for method in ("main", "check"):  # no pattern runs at 1.0 V: Gear is its check
                        add("delay", corner, temp, method, drive=c["drive"], vddl=vddl)
        elif bench == "static":
            # the static row binds at 125 C: every process corner there, plus the corner set
            t_row = sp.row("static_current").extra["temp"]
            points = list(dict.fromkeys(list(corners) + [(k, t_row) for k, _ in corners]))
            for corner, temp in points:
                for method in ("main", "check"):
                    add("static", corner, temp, method, drive=c["drive"])
        elif bench == "pattern":
            for corner, temp in corners:
                add("pattern", corner, temp, drive=c["drive"])
            sch = {k: v for k, v in views.items() if k == "sch"} or views
            for corner, temp in corners:  # the Gear re-run on the schematic: 2x the time of a run
                for nl, path in sch.items():
                    out.append(Case("pattern", corner, temp, nl, path, **base, vddl=_row_vddl(sp),
                                    drive=c["drive"], method="check"))
        elif bench in ("powerup", "hold"):
            row = sp.row(bench)
            temps = [row.extra["temp"]] if "temp" in row.extra else None
            points = corners if temps is None else list(dict.fromkeys((k, temps[0]) for k, _ in corners))
            for corner, temp in points:
                for method in ("main", "check"):
                    add(bench, corner, temp, method, drive=c["drive"])
        else:
            raise AlevelError(f"unknown bench {bench!r}; ssls has {', '.join(BENCHES)}")

    for m in (m for m in mc if m.bench in benches):
        for nl in (n for n in m.netlists if n in views):
            for corner, temp in m.corners:
                for seed in range(1, m.samples + 1):
                    out.append(Case(m.bench, corner, temp, nl, views[nl], **base, vddl=_row_vddl(sp),
                                    drive=c["drive"], seed=seed))
    return out


# mismatch samples that have a "check" method deck, and the figures that rank them
CHECKED_SAMPLES = {"delay": ("tplh", "tphl"), "powerup": ("tplh", "tphl"), "hold": ("tplh", "tphl")}


def worst_sample_checks(results: list) -> list[Case]:
    """The slowest mismatch sample of each group again with the check method (alevel.sim.checks)."""
    return checks.worst_samples(results, CHECKED_SAMPLES)


# --------------------------------------------------------------------------- running
def runner(sp: specmod.Spec) -> Callable:
    settle = sp.row("delay").limit  # OUT must be low once the delay limit has passed

    def run_one(case: Case, run_dir: Path, kit: Kit):
        if case.bench == "delay":
            return delay.run(case, run_dir, kit)
        if case.bench == "static":
            return static.run(case, run_dir, kit)
        if case.bench == "pattern":
            return pattern.run(case, run_dir, kit)
        if case.bench in ("powerup", "hold"):
            return held.run(case, run_dir, kit, settle)
        raise AlevelError(f"unknown bench {case.bench!r}; ssls has {', '.join(BENCHES)}")

    return run_one


def summary_line(r) -> str:
    ps = lambda v: "none" if v is None else f"{v * 1e12:.0f} ps"  # noqa: E731
    b = r.case.bench
    if b == "delay":
        return f"rise {ps(r.meas['tplh'])}, fall {ps(r.meas['tphl'])}"
    if b == "static":
        m = r.meas
        na = lambda v: "none" if v is None else f"{v * 1e9:.3g} nA"  # noqa: E731
        return f"I(VDDH) {na(m['ivddh_high'])}/{na(m['ivddh_low'])}, I(IN) {na(m['iin_high'])}/{na(m['iin_low'])} (IN high/low)"
    if b == "pattern":
        return f"{r.errors} bit errors, worst margin {r.worst_margin * 1e3:.0f} mV"
    m = r.meas
    mv = "none" if m["out_max"] is None else f"{m['out_max'] * 1e3:.1f} mV"
    return f"OUT max {mv}, then rise {ps(m['tplh'])}, fall {ps(m['tphl'])}"


# Each bench's run time relative to a delay run on the schematic (measured on the short form, one
# ngspice thread a run): it orders the runs, the costliest first, and weighs the time left.
COST = {("delay", "main"): 1.0, ("delay", "check"): 1.4, ("static", "main"): 1.2, ("static", "check"): 0.5,
        ("pattern", "main"): 10.0, ("pattern", "check"): 18.0, ("powerup", "main"): 1.0, ("powerup", "check"): 2.0,
        ("hold", "main"): 1.6, ("hold", "check"): 5.0}
RCX_COST = 2.2  # the same time points cost ~2x on the R+C netlist's ~200 nodes


def cost(case: Case) -> float:
    return COST.get((case.bench, case.method), 1.0) * (RCX_COST if case.netlist == "rcx" else 1.0)


def run(cases_: list[Case], runs: Path, kit: Kit, jobs: int, sp: specmod.Spec, what: str = "benches") -> list:
    """Run every case in runs/<case name>/, `jobs` at a time, the costliest first, printing done /
    total and the time left."""
    return run_cases(cases_, runs, kit, jobs, runner(sp), summary_line, what, cost=cost)


def record(r) -> dict:
    """One run as results.json keeps it: the case and everything it measured (SI units)."""
    c = r.case
    d = {"name": c.name, "bench": c.bench, "method": c.method, "corner": c.label, "temp": c.temp,
         "vddl": c.vddl, "netlist": c.netlist, "drive": c.drive, "seed": c.seed}
    if c.bench == "pattern":
        d.update(errors=r.errors, failed_bits=r.failed_bits, worst_margin=r.worst_margin, vc_settle=list(r.vc_settle),
                 slowest={f"{'rise' if up else 'fall'}@{v:g}": r.worst_delay(up, v)
                          for up in (True, False) for v in sorted(set(pattern.LEVELS))})
    else:
        d.update(r.meas)
        if c.bench == "delay":
            d.update(r.levels)
    raw = getattr(r, "raw", None)
    d["raw"] = None if raw is None else str(raw)
    d["c_load"] = dict(r.c_load)
    return d


# --------------------------------------------------------------------------- figures
def _cross(pairing: str, what: str, value, check, rel=None, floor=None) -> dict:
    return checks.cross(AGREE, pairing, what, value, check, rel, floor)


def _where(case: Case) -> str:
    return f"{case.label}/{case.temp:g}C/{case.vddl:g}V/{case.netlist}/{case.drive}"


def _key(case: Case) -> tuple:
    return (case.corner, case.seed, case.temp, case.netlist, case.drive)


def figures(results: list, sp: specmod.Spec) -> tuple[list[specmod.Figure], list[dict]]:
    """Spec figures of the main runs, and the independent checks of each against its other run."""
    figs: list[specmod.Figure] = []
    cross: list[dict] = []
    fig = lambda row, value, case, what, **kw: specmod.Figure(  # noqa: E731
        row, value, "", None, case.label, case.temp, case.vddl, case.netlist, what, drive=case.drive, **kw)
    delay_vddl = sp.row("delay").extra["vddl"]
    mains = {}
    check_runs = {}
    for r in results:
        (mains if r.case.method == "main" else check_runs)[(r.case.bench, r.case.vddl) + _key(r.case)] = r

    for (bench, vddl, *_), r in mains.items():
        c = r.case
        if bench == "delay":
            row = "delay" if c.vddl in delay_vddl else "vddl_1v0"
            for key, edge in (("tplh", "rise"), ("tphl", "fall")):
                figs.append(fig(row, r.meas[key], c, edge))
            # the deck's VDDL always; IN and OUT at their rails by the end of a bit where the row
            # binds (at VDDL 1.0 V a slow drive may still be on its way: a stretch figure)
            reads = [("vl_read", c.vddl)] + ([("in_high", c.vddl), ("out_high", c.vddh)] if row == "delay" else [])
            for key, want in reads:
                cross.append(_cross("level", f"{key} read back {_where(c)}", r.levels[key], want))
            k = check_runs.get((bench, vddl) + _key(c))
            if k is not None:
                for key, edge in (("tplh", "rise"), ("tphl", "fall")):
                    cross.append(_cross("delay~gear", f"delay {edge} {_where(c)}: trap vs Gear", r.meas[key], k.meas[key]))
            if row == "delay" and c.drive == sp.conditions["drive"]:
                t_r, t_f = r.meas["tplh"], r.meas["tphl"]
                figs.append(fig("dcd", None if None in (t_r, t_f) else t_r - t_f, c, "rise-fall"))
                p = mains.get(("pattern", c.vddl) + _key(c))
                if p is not None:
                    for key, rising, edge in (("tplh", True, "rise"), ("tphl", False, "fall")):
                        cross.append(_cross("delay~pattern", f"delay {edge} {_where(c)} vs the pattern's slowest "
                                            f"{edge} at {c.vddl:g} V", r.meas[key], p.worst_delay(rising, c.vddl)))
        elif bench == "static":
            for state in ("high", "low"):
                figs.append(fig("static_current", r.figure(f"ivddh_{state}"), c, f"IN {state}"))
                figs.append(fig("input_current", r.figure(f"iin_{state}"), c, f"IN {state}"))
            # the windows hold the states they are meant to: OUT = IN
            hi, lo = r.meas["out_high"], r.meas["out_low"]
            ok = hi is not None and lo is not None and hi >= sp.conditions["logic_high"] * c.vddh \
                and lo <= sp.conditions["logic_low"] * c.vddh
            cross.append({"pairing": "state", "what": f"static windows hold OUT high/low {_where(c)}",
                          "value": hi, "check": lo, "agree": ok})
            k = check_runs.get((bench, vddl) + _key(c))
            if k is not None:
                for m in ("ivddh_high", "ivddh_low", "iin_high", "iin_low"):
                    cross.append(_cross("static~op", f"{m} {_where(c)}: .tran average vs .op", r.meas[m], k.meas[m]))
        elif bench == "pattern":
            figs.append(fig("pattern", float(r.errors), c, "PRBS7, VDDL " + "/".join(f"{v:g}" for v in pattern.LEVELS),
                            extra={"failed_bits": r.failed_bits[:20], "worst_margin": r.worst_margin}))
            # the analysis's design check: MP3 brings VC down to IN's level within one bit of IN high
            # after each step down of VDDL (hand.py, section 5)
            cross.append({"pairing": "vc_recharge", "what": f"VC within {pattern.VC_SETTLE * 1e3:g} mV of IN in "
                          f"one bit after each VDDL step down {_where(c)}", "value": _worst_settle(r.vc_settle),
                          "check": pattern.TBIT, "agree": recharged(r.vc_settle)})
            k = check_runs.get((bench, vddl) + _key(c))
            if k is not None:
                cross.append(_cross("pattern~gear", f"pattern bit errors {_where(c)}: trap vs Gear",
                                    float(r.errors), float(k.errors), rel=0.0))
                for rising, edge in ((True, "rise"), (False, "fall")):
                    cross.append(_cross("pattern~gear", f"pattern slowest {edge} at {c.vddl:g} V {_where(c)}: trap vs Gear",
                                        r.worst_delay(rising, c.vddl), k.worst_delay(rising, c.vddl)))
        elif bench in ("powerup", "hold"):
            m = r.meas
            figs.append(fig(bench, m["out_max"], c, "OUT held"))
            cross += window_checks(r, sp)
            against = sp.row(bench).extra.get("edges_against", "delay")
            figs.append(fig(bench, m["tplh"], c, "rise after", against=against))
            figs.append(fig(bench, m["tphl"], c, "fall after", against=against))
            k = check_runs.get((bench, vddl) + _key(c))
            if k is not None:
                for key in ("out_max", "tplh", "tphl"):
                    cross.append(_cross("held~gear", f"{bench} {key} {_where(c)}: trap vs Gear", m[key], k.meas[key],
                                        floor=AGREE["held~gear"][1] if key == "out_max" else 0.0))
    # the held level of every check run too, read from its own waveform over the row's window
    cross += [x for r in check_runs.values() if r.case.bench in ("powerup", "hold") for x in window_checks(r, sp)]
    cross += load_checks(results, sp)
    figs += tails(figs, sp)
    return specmod.check(figs, sp), cross


WINDOW_SLACK = 1e-9  # s: the deck's .meas window may fall short of the row's by this at either end


def window_checks(r, sp: specmod.Spec) -> list[dict]:
    """A held run's level read a second time, from its waveform over the row's window as the run
    applied it (held.row_window), against the figure; the deck's .meas window against that window;
    and the ramp's length (powerup) or IN's low stretch (hold) in the waveform against the table's.
    A run without a waveform, or one that does not show the window, measures nothing: every check
    of it disagrees."""
    c = r.case
    row = sp.row(c.bench)
    settle = sp.row("delay").limit
    raw = getattr(r, "raw", None)
    w = (held.row_window(c.bench, ngspice.read_raw(raw), row.extra, c.vddl, c.vddh, settle, sp.conditions["logic_low"])
         if raw else {})
    deck = held.meas_window(Path(raw).with_suffix(".sp")) if raw else None
    us = lambda v: "?" if v is None else f"{v * 1e6:.4g}"  # noqa: E731
    where = _where(c) + ("" if c.method == "main" else " (check)")
    wf, wt = w.get("from"), w.get("to")
    out = [_cross("held~wave", f"{c.bench} OUT held {where}: .meas over the deck's window vs the waveform over the "
                  f"row's ({us(wf)} to {us(wt)} us)", r.meas.get("out_max"), w.get("out_max"))]
    covers = None not in (deck, wf, wt) and deck[0] <= wf + WINDOW_SLACK and deck[1] >= wt - WINDOW_SLACK
    out.append({"pairing": "window", "what": f"{c.bench} .meas window of OUT held {where}: the deck's "
                f"{us(deck and deck[0])} to {us(deck and deck[1])} us must cover the row's {us(wf)} to {us(wt)} us in "
                "the waveform", "value": deck and deck[0], "check": wf, "agree": bool(covers),
                "missing": {(True, True): None, (False, True): "value", (True, False): "check"}.get(
                    (deck is not None, wf is not None), "both")})
    span, what = (row.extra["ramp"], "VDDH's ramp") if c.bench == "powerup" else (row.extra["duration"], "IN low")
    out.append(_cross("span", f"{c.bench}: {what} in the waveform {where}: {us(w.get('span'))} us against the "
                      f"table's {span * 1e6:g} us", w.get("span"), span))
    if c.bench == "powerup":
        out.append(_cross("level", f"VDDH at the end of the power-up window read back {where}", w.get("level"), c.vddh))
    return out


def load_edges(case: Case) -> tuple[str, ...]:
    """OUT's edges whose charge each run measures: every deck but the .op check of the static
    currents, which has no waveform."""
    return () if (case.bench, case.method) == ("static", "check") else ("rise", "fall")


def load_checks(results: list, sp: specmod.Spec) -> list[dict]:
    """Every run's load, from the charge Cload took on each edge of OUT, against the table's (the
    delay row's load, every row's condition). A run that measured none disagrees, unless its
    waveform shows that OUT never made the edge (it moved less than loads.SWING_MIN in the window:
    no charge can tell the load there; not compared, as two benches that both saw no edge: the
    run's own figures say what failed)."""
    want = sp.row("delay").extra["load"]
    out = []
    for r in results:
        c = r.case
        for edge in load_edges(c):
            value = r.c_load.get(edge)
            got = "nothing" if value is None else f"{value * 1e15:.4g} fF"
            x = _cross("load", f"OUT's load from the charge on its {edge} edge, {c.bench} "
                       f"{'' if c.method == 'main' else 'check '}{_where(c)}: {got} against the table's "
                       f"{want * 1e15:g} fF", value, want)
            moved = r.c_load.get(f"{edge}_swing")
            if value is None and moved is not None and abs(moved) < loads.SWING_MIN:
                x["missing"] = "both"
                x["what"] += f" (OUT moved {moved * 1e3:.0f} mV: no edge, not compared)"
            out.append(x)
    return out


def _worst_settle(settle) -> float | None:
    return None if not settle or None in settle else max(settle)


def recharged(settle) -> bool:
    """Every step down of VDDL saw VC within VC_SETTLE of IN after at most one bit of IN high."""
    w = _worst_settle(settle)
    return w is not None and w <= pattern.TBIT
