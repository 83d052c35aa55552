"""ssls's hooks into the one block flow (alevel.blockflow): which benches run where (benches/plan.py),
its figures and independent checks, and its own analyses after the benches: the analysis'
estimates over single-device runs (hand.py) and the design window of MP3 and MPC (window.py); its
datasheet (datasheet.py). The planted faults are not here: the tests apply each to a copy of the
source (tests/faults/ssls/) and run the check that must catch it.

    python -m alevel.flow ssls --out build/ssls            # 15 PVT points, the full mismatch set (make ssls)
    python -m alevel.flow ssls --out build/ci --short      # CI's short form
    python -m alevel.flow ssls --out build/ssls --upto lvs # stop after a sign-off step

The benches drive IN with an inverter of the VDDL domain and run on the schematic and on the R+C
extraction of the layout; each figure has an independent check.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from alevel import blockflow
from alevel import spec as specmod
from alevel.blocks.ssls import TABLE
from alevel.blocks.ssls import hand
from alevel.blocks.ssls import schematic as ssls
from alevel.blocks.ssls import window as windowmod
from alevel.blocks.ssls.benches import devices, leak, plan
from alevel.errors import AlevelError
from alevel.kit import Kit
from alevel.progress import Timer, say
from alevel.sim import loads


@dataclass
class SslsReport(blockflow.Report):
    devices: dict = field(default_factory=dict)  # "corner/temp" -> device -> current (A): the analysis' device runs
    states: dict = field(default_factory=dict)  # "corner/temp" -> state -> device -> terminal currents, caps
    holdnode: dict = field(default_factory=dict)  # MPC's C-V, VC's leakage and capacitance (hand.holdnode)
    hand: list = field(default_factory=list)  # the analysis's estimates beside their simulations
    window: list = field(default_factory=list)  # the design window's points (window.Outcome.to_json)
    window_margins: list = field(default_factory=list)
    # [edges whose charge agrees with the table's load, edges, edges OUT never made (not compared)]
    window_loads: list = field(default_factory=list)
    window_runs: int = 0  # the design window's runs (points of the same sizes run once)

    def to_json(self) -> dict:
        d = super().to_json()
        d["hand"] = [e.to_json() for e in self.hand]
        return d

    @classmethod
    def from_json(cls, d: dict, out: Path) -> "SslsReport":
        rep = super().from_json({k: v for k, v in d.items() if k != "hand"}, out)
        rep.hand = [hand.Estimate(**{k: v for k, v in e.items() if k not in ("ratio", "agrees")})
                    for e in d.get("hand", [])]
        return rep


class SslsBlock(blockflow.Block):
    name = ssls.CELL
    table = TABLE
    report = SslsReport

    def validate(self, sp: specmod.Spec) -> None:
        windowmod.validate(sp)  # a bad window grid fails now, not after an hour of benches

    def cases(self, sp, views, short):
        return plan.cases(sp, views, short)

    def run_one(self, sp):
        return plan.runner(sp)

    def line(self, result) -> str:
        return plan.summary_line(result)

    def cost(self, case) -> float:
        return plan.cost(case)

    def again(self, results):
        return plan.worst_sample_checks(results)

    def figures(self, results, sp):
        return plan.figures(results, sp)

    def record(self, result) -> dict:
        return plan.record(result)

    def loads(self, sp):
        return {"OUT": (sp.row("delay").extra["load"], "delay")}

    def check_problem(self, check):
        return plan.check_problem(check)

    def cell_size(self, gds: Path):
        return cell_size(gds)

    def analyses(self, rep: SslsReport, sp, kit: Kit, jobs: int, short: bool, timer: Timer) -> None:
        t = time.time()
        say("analysis' estimates: single-device runs (device currents and capacitances, MPC's C-V, VC's leakage "
            "and coupling), one-line formulas over them beside the bench figures")
        out = rep.out
        rep.devices = {f"{k}/{t:g}": v for (k, t), v in devices.run(out / "runs" / "devices", kit).items()}
        rep.states = devices.run_states(out / "runs" / "devices", kit)
        want = self.loads(sp)["OUT"][0]
        rep.holdnode = hand.holdnode(out / "runs" / "holdnode", kit, want)
        # the VC-port copy's decks load OUT as the benches do: read back too
        self._read_loads(rep, sp, out / "runs" / "holdnode", "node_*", leak.VCPORT_CELL, "VC's capacitance")
        if not all(c["agree"] for c in rep.holdnode["cv"].values()):
            rep.problems.append("MPC's C-V: the AC and the charge-ramp methods disagree (hand.holdnode)")
        rep.hand = hand.estimates(rep, sp)
        for e in rep.hand:
            est, sim = (None if v is None else f"{v:.3g}" for v in (e.estimate, e.simulated))
            say(f"  {e.what}: estimate {est}, simulated {sim} {e.unit}")
            if not e.agrees:
                rep.problems.append(f"analysis' estimate: {e.what}: estimate {e.estimate} {e.unit} is not within a factor "
                                    f"{hand.HAND_TOL:g} of the bench figure ({e.simulated}, {e.where}): the "
                                    "formula no longer tracks the cell")
        timer.part("analysis' estimates (single-device runs)", time.time() - t)

        t = time.time()
        outs, n_runs, charge, (n_temps, temp_probs) = windowmod.run(sp, kit, out / "window", jobs, short)
        rep.temp_runs += n_temps
        rep.window_runs = n_runs
        rep.problems += temp_probs
        say(f"temperatures (the design window): {n_temps} runs read back from ngspice's logs"
            + (f"; {len(temp_probs)} problems: {temp_probs[0]}" if temp_probs else ", each at its case's temperature"))
        self._read_loads(rep, sp, out / "window" / "runs", "*", ssls.CELL, "the design window")
        bad = [p for p in map(plan.check_problem, charge) if p]
        none = sum(c.get("missing") == "both" for c in charge)  # no edge of OUT: not compared
        rep.window_loads = [sum(c["agree"] for c in charge), len(charge), none]
        rep.problems += bad
        say(f"loads (the design window): from the charge, {rep.window_loads[0]} of {len(charge)} edges within "
            f"{plan.AGREE['load'][0]:.0%} of the table's load, {none} with no edge of OUT (not compared)"
            + (f"; {len(bad)} problems: {bad[0]}" if bad else ""))
        rep.window = [o.to_json() for o in outs]
        rep.window_margins = windowmod.margins(sp, outs) if not short else []
        rep.problems += windowmod.problems(sp, outs)
        timer.part(f"design window ({len(outs)} points, {n_runs} runs)", time.time() - t)

    def _read_loads(self, rep, sp, runs: Path, pattern: str, cell: str, what: str) -> None:
        """The decks of an analysis's runs (folders `pattern` in `runs`) load OUT with the table's
        load (alevel.sim.loads), as the benches' decks do; none found is a problem."""
        want, row = self.loads(sp)["OUT"]
        folders = sorted(p for p in runs.glob(pattern) if p.is_dir())
        n, probs = loads.audit(((f"{runs.name}/{p.name}", p) for p in folders), cell, "OUT", want, row)
        if not folders:
            probs = [f"load: {what} left no run folder in {runs} to read back"]
        rep.load_decks += n
        rep.problems += probs
        say(f"loads ({what}): decks read back, {n} instances of {cell} load OUT with {want * 1e15:g} fF"
            + (f"; {len(probs)} problems: {probs[0]}" if probs else ""))

    def write_datasheet(self, rep, sp):
        from alevel.blocks.ssls.datasheet import write_datasheet

        return write_datasheet(rep, sp)

    def summary(self, rep, sp):
        from alevel.blocks.ssls.datasheet import summary

        return summary(rep, sp)


BLOCK = SslsBlock()


def cell_size(gds: Path) -> tuple[tuple[float, float], float]:
    """Width and height (um) of the written cell's prBoundary, and its area (um^2)."""
    import klayout.db as kdb

    from alevel.blocks.ssls import layout as ssls_layout

    layout = kdb.Layout()
    layout.read(str(gds))
    if layout.cell(ssls.CELL) is None:
        raise AlevelError(f"{gds} holds no cell {ssls.CELL!r}")
    w, h = ssls_layout.size_um(layout)
    return (w, h), round(w * h, 2)


def run_ssls(out: Path, short: bool = False, upto: str = "sim", jobs: int | None = None,
             kit: Kit | None = None) -> SslsReport:
    return blockflow.run_block(BLOCK, out, short, upto, jobs, kit)


def load_report(out: Path, rewrite: bool = True) -> SslsReport:
    return blockflow.load_report(BLOCK, out, rewrite)


def main(argv: list[str] | None = None) -> int:
    return blockflow.main(BLOCK, argv)
