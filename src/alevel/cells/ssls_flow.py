"""The shifter's own flow: after the sign-off that every cell gets (alevel.flow.signoff), its benches
on the schematic and the R+C netlist, the hand analysis, the design window, the open-figures audit
and the datasheet. The planted faults are not here: the tests apply each to a copy of the source
(tests/faults/ssls/) and run the check that must catch it.

    python -m alevel.flow ssls --out build/ssls            # 15 PVT points, the full mismatch set (make ssls)
    python -m alevel.flow ssls --out build/ci --short      # CI's short form
    python -m alevel.flow ssls --out build/ssls --upto lvs # stop after a sign-off step

The benches (which run where: benches/plan.py) drive IN with an inverter of the VDDL domain and run
on the schematic and on the R+C extraction of the layout; each figure has an independent check.

Every step is a gate: the run stops at a DRC error, an LVS mismatch or a tool failure (nothing
after it would be worth reading), and ends non-zero when a figure and its independent check
disagree, or when the open-figures list is not honest.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import hand
from .. import spec as specmod
from .. import window as windowmod
from ..benches import devices, plan
from ..errors import AlevelError
from ..flow import STEPS, allowed_cores, signoff
from ..kit import Kit, load_kit
from ..progress import say
from ..spec import released  # the release gate lives with the open list it guards
from . import ssls, ssls_layout
from .ssls_layout import GENERATOR



@dataclass
class Report:
    cell: str
    out: Path
    short: bool
    files: dict[str, str] = field(default_factory=dict)
    drc: dict[str, dict] = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    figures: list[specmod.Figure] = field(default_factory=list)
    crosscheck: list[dict] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    stopped_after: str | None = None  # the --upto step of a partial run
    area_um2: float | None = None
    bbox_um: tuple[float, float] | None = None
    seconds: float = 0.0
    jobs: int = 0
    runs: list[dict] = field(default_factory=list)  # every bench run and all it measured (plan.record)
    devices: dict = field(default_factory=dict)  # "corner/temp" -> device -> current (A): hand analysis
    states: dict = field(default_factory=dict)  # "corner/temp" -> state -> device -> terminal currents, caps
    holdnode: dict = field(default_factory=dict)  # MPC's C-V, VC's leakage and capacitance (hand.holdnode)
    hand: list = field(default_factory=list)  # the analysis's estimates beside their simulations
    window: list = field(default_factory=list)  # the design window's points (window.Outcome.to_json)
    window_margins: list = field(default_factory=list)
    audit: list[str] = field(default_factory=list)  # the open-list audit's part of `problems`

    def to_json(self) -> dict:
        return {
            "cell": self.cell, "short": self.short, "stopped_after": self.stopped_after, "files": self.files, "drc": self.drc, "lvs": self.lvs,
            "area_um2": self.area_um2, "bbox_um": self.bbox_um,
            "figures": [f.to_json() for f in self.figures], "crosscheck": self.crosscheck,
            "jobs": self.jobs, "runs": self.runs, "devices": self.devices, "states": self.states,
            "holdnode": self.holdnode, "hand": [e.to_json() for e in self.hand], "window": self.window,
            "window_margins": self.window_margins, "audit": self.audit,
            "problems": self.problems,
            "seconds": round(self.seconds, 1),
        }


# --------------------------------------------------------------------------- steps
def cell_size(gds: Path) -> tuple[tuple[float, float], float]:
    """Width and height (um) of the written cell's prBoundary, and its area (um^2)."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    if layout.cell(ssls.CELL) is None:
        raise AlevelError(f"{gds} holds no cell {ssls.CELL!r}")
    w, h = ssls_layout.size_um(layout)
    return (w, h), round(w * h, 2)


# --------------------------------------------------------------------------- driver


def run_ssls(out: Path, short: bool = False, upto: str = "sim", jobs: int | None = None,
             kit: Kit | None = None) -> Report:
    t0 = time.time()
    kit = kit or load_kit()
    jobs = jobs or allowed_cores()
    sp = specmod.load_spec()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rep = Report(ssls.CELL, out, short, jobs=jobs)
    windowmod.validate(sp)  # a bad window grid fails now, not after an hour of benches
    say(f"ssls ({'short form' if short else 'full set'}): {jobs} workers, one ngspice thread each "
        f"({allowed_cores()} cores allowed to this process)")
    for stale in ("results.json", "summary.txt", "datasheet.md"):
        (out / stale).unlink(missing_ok=True)

    # the sign-off every cell gets: layout, DRC, LVS, R+C extraction (alevel.flow.signoff)
    say(f"ssls: schematic, layout, DRC (Magic drc(full), KLayout deck), LVS (netgen, pins and sizes), "
        f"R+C extraction -> {out}")
    so = signoff(GENERATOR, GENERATOR.make(), out, kit, upto=min(upto, "pex", key=STEPS.index))
    rep.files, rep.drc, rep.lvs = so.files, so.drc, so.lvs
    rep.problems += so.problems
    rep.bbox_um, rep.area_um2 = cell_size(Path(so.files["gds"]))
    say(f"  {so.line()}")
    if so.stopped_after or upto == "pex":
        return _finish(rep, sp, t0, partial=True, step=so.stopped_after or "pex")
    sch = Path(so.files["schematic"])

    views = {"sch": sch, "rcx": Path(so.files["rcx_netlist"])}
    cases = plan.cases(sp, views, short)
    counts = {b: sum(c.bench == b for c in cases) for b in plan.BENCHES}
    say(f"benches ({'short form' if short else 'full set'}): {len(cases)} runs, {jobs} at a time: "
        + ", ".join(f"{b} {n}" for b, n in counts.items()))
    results = plan.run(cases, out / "runs", kit, jobs, sp)
    again = plan.worst_sample_checks(results)
    say(f"the slowest mismatch sample of each group again with the check method: {len(again)} runs")
    results += plan.run(again, out / "runs", kit, jobs, sp)
    rep.figures, rep.crosscheck = plan.figures(results, sp)
    rep.runs = [plan.record(r) for r in results]
    rep.problems += [p for p in map(plan.check_problem, rep.crosscheck) if p]

    say("hand analysis: device currents and capacitances, MPC's C-V, VC's leakage and coupling")
    rep.devices = {f"{k}/{t:g}": v for (k, t), v in devices.run(out / "runs" / "devices", kit).items()}
    rep.states = devices.run_states(out / "runs" / "devices", kit)
    rep.holdnode = hand.holdnode(out / "runs" / "holdnode", kit)
    if not all(c["agree"] for c in rep.holdnode["cv"].values()):
        rep.problems.append("MPC's C-V: the AC and the charge-ramp methods disagree (hand.holdnode)")
    rep.hand = hand.estimates(rep, sp)
    for e in rep.hand:
        est, sim = (None if v is None else f"{v:.3g}" for v in (e.estimate, e.simulated))
        say(f"  {e.what}: estimate {est}, simulated {sim} {e.unit}")
        if not e.agrees:
            rep.problems.append(f"hand analysis: {e.what}: estimate {e.estimate} {e.unit} is not within a factor "
                                f"{hand.HAND_TOL:g} of the simulation ({e.simulated}, {e.where}): the analysis no "
                                "longer explains the cell")

    outs = windowmod.run(sp, kit, out / "window", jobs, short)
    rep.window = [o.to_json() for o in outs]
    rep.window_margins = windowmod.margins(sp, outs) if not short else []
    rep.problems += windowmod.problems(sp, outs, short)
    return _finish(rep, sp, t0)


def _finish(rep: Report, sp: specmod.Spec, t0: float | None, partial: bool = False, step: str | None = None) -> Report:
    if t0 is not None:
        rep.seconds = time.time() - t0
        say(f"ssls: {rep.seconds:.0f} s wall time, {rep.jobs} workers")
    rep.stopped_after = step if partial else None
    if not partial:
        rep.problems = [p for p in rep.problems if p not in rep.audit]
        rep.audit = audit(rep, sp)
        rep.problems += rep.audit
    from .ssls_datasheet import summary, write_datasheet

    if not partial:
        write_datasheet(rep, sp)  # first: a plot without its waveform is a problem of the run
    (rep.out / "results.json").write_text(json.dumps(rep.to_json(), indent=1))
    (rep.out / "summary.txt").write_text(summary(rep, sp) + "\n")
    return rep


def audit(rep: Report, sp: specmod.Spec) -> list[str]:
    """The open-figures list against the run's figures (and the brief's primitives and blocks against
    the library; the planted faults are audited by the tests' fault runner); after a release, every
    miss. The release gate fails closed: when it cannot tell, that is a problem of the run, and every
    miss is judged as after a release."""
    open_items = specmod.load_open()
    out = specmod.audit_open(sp, open_items, rep.figures)
    try:
        strict, why = released(), "a release exists"
    except AlevelError as e:
        out.append(str(e))
        strict, why = True, "the release gate cannot tell whether a release exists"
    if strict:
        if open_items:
            out.append(f"{why} but the open-figures list holds {len(open_items)} entries")
        out += [f"binding figure misses its limit: {f.row} {f.what} {f.corner}/{f.temp:g}C/{f.netlist}"
                for f in rep.figures if sp.row(f.row).binding and not f.pass_]
    return out


def load_report(out: Path) -> Report:
    """The Report of a finished run, read back from its results.json: the datasheet can be written
    again (after the analysis text, the open list or the datasheet's form changed) without
    simulating again. The run folders must still be there for the plots."""
    from ..hand import Estimate

    out = Path(out).resolve()
    path = out / "results.json"
    if not path.is_file():
        raise AlevelError(f"{path} is missing: run the flow first (make ssls)")
    d = json.loads(path.read_text())
    if d.get("stopped_after"):
        raise AlevelError(f"{path} is of a run stopped after {d['stopped_after']}: it has no figures to write up")
    figs = []
    for f in d["figures"]:
        f = dict(f)
        f["pass_"] = f.pop("pass")
        figs.append(specmod.Figure(**f))
    hand_est = [Estimate(**{k: v for k, v in e.items() if k not in ("ratio", "agrees")}) for e in d.get("hand", [])]
    rep = Report(d["cell"], out, d["short"], files=d["files"], drc=d["drc"], lvs=d["lvs"], figures=figs,
                 crosscheck=d["crosscheck"], problems=d["problems"],
                 area_um2=d["area_um2"], bbox_um=tuple(d["bbox_um"]) if d["bbox_um"] else None, seconds=d["seconds"],
                 jobs=d["jobs"], runs=d["runs"], devices=d.get("devices", {}), states=d.get("states", {}),
                 holdnode=d.get("holdnode", {}), hand=hand_est, window=d.get("window", []),
                 window_margins=d.get("window_margins", []), audit=d.get("audit", []))
    # problems the datasheet found last time are found again (or not) as it is written anew
    rep.problems = [p for p in rep.problems if not p.startswith("datasheet:")]
    return rep


def main(argv: list[str] | None = None) -> int:
    """The shifter's options; alevel.flow.main passes `python -m alevel.flow ssls ...` on to here."""
    ap = argparse.ArgumentParser(prog="python -m alevel.flow ssls", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=Path("build/ssls"))
    ap.add_argument("--short", action="store_true", help="CI's short form: the CI corners and mismatch seeds")
    ap.add_argument("--upto", choices=STEPS, default="sim", help="stop after this step")
    ap.add_argument("--jobs", type=int, default=None, help="simulations at a time (default: all cores)")
    ap.add_argument("--rewrite", action="store_true",
                    help="write the datasheet and summary of the run in --out again from its results.json "
                         "(audit the open list anew), without simulating")
    a = ap.parse_args(argv)
    try:
        if a.rewrite:
            rep = _finish(load_report(a.out), specmod.load_spec(), None)
        else:
            rep = run_ssls(a.out, short=a.short, upto=a.upto, jobs=a.jobs)
    except AlevelError as e:
        print(f"alevel: error: {e}", file=sys.stderr)
        return 2
    print((rep.out / "summary.txt").read_text(), end="")
    return 1 if rep.problems else 0

