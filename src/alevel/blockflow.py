"""One flow for every block: the sign-off every cell gets (alevel.flow.signoff), then the block's
benches on the schematic and the R+C netlist, their independent checks, the block's own analyses,
the open-figures audit and the datasheet. It knows no block by name: a block brings its hooks
(`Block`, in alevel/blocks/<name>/flow.py) and is found through the registry (alevel.blocks).

    python -m alevel.flow BLOCK --out build/BLOCK             # the full set (make BLOCK)
    python -m alevel.flow BLOCK --out build/ci --short        # CI's short form
    python -m alevel.flow BLOCK --upto lvs                    # stop after a sign-off step
    python -m alevel.flow BLOCK --rewrite                     # the datasheet again from results.json

Every step is a gate: the run stops at a DRC error, an LVS mismatch or a tool failure (nothing
after it would be worth reading), and ends non-zero when a figure and its independent check
disagree, or when the open-figures list is not honest. It prints done / total and the time left
while the benches run, and the time of each part at the end.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field, fields
from pathlib import Path

from . import spec as specmod
from .errors import AlevelError
from .cellflow import STEPS, allowed_cores, signoff
from .kit import Kit, load_kit
from .progress import Timer, clock, say
from .signoff import views as viewsmod
from .sim import loads as loadsmod
from .sim import temps as tempsmod
from .sim.runner import run_cases, time_by_kind
from .spec import released  # the release gate lives with the open list it guards


@dataclass
class Report:
    """What a block's run found. A block adds its own analyses' fields in a subclass (Block.report)."""

    cell: str
    out: Path
    short: bool
    files: dict[str, str] = field(default_factory=dict)
    drc: dict[str, dict] = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    views: dict[str, dict] = field(default_factory=dict)  # the sign-off's record of each view (signoff.views)
    view_decks: dict[str, int] = field(default_factory=dict)  # decks read back and found on the view of their label
    load_decks: int = 0  # the cell's instances whose output load was read back from their decks and held
    temp_runs: int = 0  # runs whose temperature was read back from ngspice's log and their decks (sim.temps)
    figures: list[specmod.Figure] = field(default_factory=list)
    crosscheck: list[dict] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    stopped_after: str | None = None  # the --upto step of a partial run
    area_um2: float | None = None
    bbox_um: tuple[float, float] | None = None
    seconds: float = 0.0
    jobs: int = 0
    runs: list[dict] = field(default_factory=list)  # every bench run and all it measured (Block.record)
    audit: list[str] = field(default_factory=list)  # the open-list audit's part of `problems`
    times: list[list] = field(default_factory=list)  # [part, seconds]: where the wall time went
    commit: str = ""  # the source the run was made from (`source_commit`)
    # [bench, method, netlist, nominal|mismatch, runs, seconds of those runs] (sim.runner.time_by_kind)
    bench_times: list[list] = field(default_factory=list)

    def to_json(self) -> dict:
        d = {f.name: getattr(self, f.name) for f in fields(self) if f.name != "out"}
        d["figures"] = [f.to_json() for f in self.figures]
        d["seconds"] = round(self.seconds, 1)
        return d

    @classmethod
    def from_json(cls, d: dict, out: Path) -> "Report":
        figs = []
        for f in d["figures"]:
            f = dict(f)
            f["pass_"] = f.pop("pass")
            figs.append(specmod.Figure(**f))
        names = {f.name for f in fields(cls)}
        kw = {k: v for k, v in d.items() if k in names and k not in ("out", "figures")}
        kw["bbox_um"] = tuple(d["bbox_um"]) if d.get("bbox_um") else None
        return cls(out=out, figures=figs, **kw)


class Block:
    """A block's hooks into the flow. The defaults do nothing; a block overrides what it has."""

    name: str = ""
    table: Path  # its specification table (spec.toml in its folder; the pin beside it)
    report = Report

    def validate(self, sp: specmod.Spec) -> None:
        """Refuse a bad configuration before an hour of benches (e.g. a design-window grid)."""

    def cases(self, sp: specmod.Spec, views: dict[str, Path], short: bool) -> list:
        raise NotImplementedError

    def run_one(self, sp: specmod.Spec):
        """The function that runs one case: run_one(sp)(case, run_dir, kit) -> result."""
        raise NotImplementedError

    def line(self, result) -> str:
        """A finished run in a few words, for the progress line."""
        return ""

    def cost(self, case) -> float:
        """A case's expected run time, relative to the others (the costliest run first; the time left
        is estimated by cost). Every case the same by default."""
        return 1.0

    def again(self, results: list) -> list:
        """Cases that run again as independent checks of the first results (e.g. the slowest
        mismatch sample of each group with the check method)."""
        return []

    def figures(self, results: list, sp: specmod.Spec) -> tuple[list[specmod.Figure], list[dict]]:
        raise NotImplementedError

    def loads(self, sp: specmod.Spec) -> dict[str, tuple[float, str]]:
        """The load the table puts on each output port: {port: (farads, the row that names it)}.
        Every deck of every run is read back against it (alevel.sim.loads). A block must say: an
        empty dict is a block whose outputs the table leaves unloaded."""
        raise NotImplementedError

    def record(self, result) -> dict:
        raise NotImplementedError

    def check_problem(self, check: dict) -> str | None:
        raise NotImplementedError

    def analyses(self, rep: Report, sp: specmod.Spec, kit: Kit, jobs: int, short: bool, timer: Timer) -> None:
        """The block's own analyses after its benches (e.g. the analysis' estimates, a design window); they add to
        the report and its problems, and their times to the timer."""

    def cell_size(self, gds: Path) -> tuple[tuple[float, float], float]:
        raise NotImplementedError

    def write_datasheet(self, rep: Report, sp: specmod.Spec) -> Path:
        raise NotImplementedError

    def summary(self, rep: Report, sp: specmod.Spec) -> str:
        raise NotImplementedError


def source_commit() -> str:
    """The commit of the source tree the run is made from, "+ changes" when tracked files differ from
    it; "unknown (...)" when git cannot tell (a figure names the run that made it, as far as it can)."""
    import subprocess

    here = Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True,
                              timeout=30)
        if head.returncode != 0:
            return "unknown (not a git checkout)"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here,
                               capture_output=True, text=True, timeout=30)
        return head.stdout.strip() + (" + changes" if dirty.stdout.strip() else "")
    except (OSError, subprocess.TimeoutExpired) as e:
        return f"unknown ({type(e).__name__})"


def load_block_spec(block: Block) -> specmod.Spec:
    return specmod.load_spec(block.table)


def run_block(block: Block, out: Path, short: bool = False, upto: str = "sim", jobs: int | None = None,
              kit: Kit | None = None) -> Report:
    from .library import generator

    t0 = time.time()
    timer = Timer()
    kit = kit or load_kit()
    jobs = jobs or allowed_cores()
    sp = load_block_spec(block)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rep = block.report(block.name, out, short, jobs=jobs, commit=source_commit())
    block.validate(sp)
    form = "short form" if short else "full set"
    say(f"{block.name} ({form}): {jobs} workers, one ngspice thread each ({allowed_cores()} cores allowed to "
        "this process)")
    for stale in ("results.json", "summary.txt", "datasheet.md"):
        (out / stale).unlink(missing_ok=True)

    say(f"{block.name}: schematic, layout, DRC (Magic drc(full), KLayout deck), LVS (netgen, pins and sizes), "
        f"R+C extraction -> {out}")
    gen = generator(block.name)
    t = time.time()
    so = signoff(gen, gen.make(), out, kit, upto=min(upto, "pex", key=STEPS.index))
    timer.part("sign-off (layout, DRC, LVS, R+C)", time.time() - t)
    rep.files, rep.drc, rep.lvs, rep.views = so.files, so.drc, so.lvs, so.views
    rep.problems += so.problems
    rep.bbox_um, rep.area_um2 = block.cell_size(Path(so.files["gds"]))
    say(f"  {so.line()}")
    if so.stopped_after or upto == "pex":
        return finish(block, rep, sp, t0, timer, partial=True, step=so.stopped_after or "pex")

    views = {"sch": Path(so.files["schematic"]), "rcx": Path(so.files["rcx_netlist"])}
    cases = block.cases(sp, views, short)
    counts: dict[str, int] = {}
    for c in cases:
        counts[c.bench] = counts.get(c.bench, 0) + 1
    say(f"benches ({form}): {len(cases)} runs, {jobs} at a time: " + ", ".join(f"{b} {n}" for b, n in counts.items()))
    t = time.time()
    secs: dict[str, float] = {}
    results = run_cases(cases, out / "runs", kit, jobs, block.run_one(sp), block.line, "benches", secs, block.cost)
    again = block.again(results)
    say(f"independent checks of the first results: {len(again)} runs")
    results += run_cases(again, out / "runs", kit, jobs, block.run_one(sp), block.line, "checks", secs, block.cost)
    timer.part(f"benches ({len(cases) + len(again)} runs)", time.time() - t)
    rep.bench_times = time_by_kind(cases + again, secs)
    # what each run simulated, read back from its decks against the sign-off's record of the views
    rep.view_decks, probs = viewsmod.audit(((c.name, c.netlist, out / "runs" / c.name) for c in cases + again),
                                           so.cell, so.views)
    rep.problems += probs
    say("views: decks read back, " + ", ".join(f"{n} on {k}" for k, n in rep.view_decks.items())
        + (f"; {len(probs)} NOT on the view their label names" if probs else ", each on the view its label names"))
    # what each deck hung on the cell's outputs, read back against the table's load
    for port, (want, row) in block.loads(sp).items():
        n, probs = loadsmod.audit(((c.name, out / "runs" / c.name) for c in cases + again), so.cell, port, want, row)
        rep.load_decks += n
        rep.problems += probs
        say(f"loads: decks read back, {n} instances of {so.cell} load {port} with {want * 1e15:g} fF (the {row} "
            f"row's)" + (f"; {len(probs)} problems: {probs[0]}" if probs else ""))
    # the temperature each run simulated at, read back from ngspice's log, against its case's
    rep.temp_runs, probs = tempsmod.audit((c.name, c.temp, out / "runs" / c.name) for c in cases + again)
    rep.problems += probs
    say(f"temperatures: {rep.temp_runs} runs read back from ngspice's logs"
        + (f"; {len(probs)} problems: {probs[0]}" if probs else ", each at its case's temperature"))
    rep.figures, rep.crosscheck = block.figures(results, sp)
    rep.runs = [block.record(r) for r in results]
    # every binding row measured where the table binds it, at the temperature it names
    probs = specmod.uncovered(sp, rep.figures, sp.ci_corners if short else sp.full_corners, list(views),
                              sp.conditions.get("drive"))
    rep.problems += probs
    if probs:
        say(f"coverage: {len(probs)} problems: {probs[0]}")
    rep.problems += [p for p in map(block.check_problem, rep.crosscheck) if p]

    block.analyses(rep, sp, kit, jobs, short, timer)
    return finish(block, rep, sp, t0, timer)


def finish(block: Block, rep: Report, sp: specmod.Spec, t0: float | None, timer: Timer | None = None,
           partial: bool = False, step: str | None = None) -> Report:
    if t0 is not None:
        rep.seconds = time.time() - t0
    rep.stopped_after = step if partial else None
    if not partial:
        rep.problems = [p for p in rep.problems if p not in rep.audit]
        rep.audit = audit(rep, sp)
        rep.problems += rep.audit
    t = time.time()
    if not partial:
        block.write_datasheet(rep, sp)  # first: a plot without its waveform is a problem of the run
    if timer is not None:
        timer.part("datasheet and audit", time.time() - t)
        rep.times = [[name, round(s, 1)] for name, s in timer.parts]
    (rep.out / "results.json").write_text(json.dumps(rep.to_json(), indent=1))
    (rep.out / "summary.txt").write_text(block.summary(rep, sp) + "\n")
    if t0 is not None:
        say(f"{block.name}: {clock(rep.seconds)} wall time, {rep.jobs} workers, {len(rep.runs)} bench runs")
        if timer is not None:
            for line in timer.lines():
                say(line)
        if rep.bench_times:
            say("where the benches' time went (seconds of the runs, added up over the workers):")
            for bench, method, netlist, kind, n, s in rep.bench_times:
                say(f"  {bench:<10s} {method:<6s} {netlist:<7s} {kind:<9s} {n:5d} runs {clock(s):>14s}")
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


def load_report(block: Block, out: Path, rewrite: bool = True) -> Report:
    """The Report of a finished run, read back from its results.json: the datasheet can be written
    again (after the analysis text, the open list or the datasheet's form changed) without
    simulating again. The run folders must still be there for the plots. `rewrite` False: the run
    as it ended, every problem it found kept (the tests read CI's run so)."""
    out = Path(out).resolve()
    path = out / "results.json"
    if not path.is_file():
        raise AlevelError(f"{path} is missing: run the flow first (make {block.name})")
    d = json.loads(path.read_text())
    if d.get("stopped_after"):
        raise AlevelError(f"{path} is of a run stopped after {d['stopped_after']}: it has no figures to write up")
    rep = block.report.from_json(d, out)
    if rewrite:  # problems the datasheet found last time are found again (or not) as it is written anew
        rep.problems = [p for p in rep.problems if not p.startswith("datasheet:")]
    return rep


def main(block: Block, argv: list[str] | None = None) -> int:
    """A block's options; alevel.flow.main passes `python -m alevel.flow BLOCK ...` on to here."""
    ap = argparse.ArgumentParser(prog=f"python -m alevel.flow {block.name}", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=Path("build") / block.name)
    ap.add_argument("--short", action="store_true", help="CI's short form: the CI corners and mismatch seeds")
    ap.add_argument("--upto", choices=STEPS, default="sim", help="stop after this step")
    ap.add_argument("--jobs", type=int, default=None, help="simulations at a time (default: all cores)")
    ap.add_argument("--rewrite", action="store_true",
                    help="write the datasheet and summary of the run in --out again from its results.json "
                         "(audit the open list anew), without simulating")
    a = ap.parse_args(argv)
    try:
        if a.rewrite:
            rep = finish(block, load_report(block, a.out), load_block_spec(block), None)
        else:
            rep = run_block(block, a.out, short=a.short, upto=a.upto, jobs=a.jobs)
    except AlevelError as e:
        print(f"alevel: error: {e}", file=sys.stderr)
        return 2
    print((rep.out / "summary.txt").read_text(), end="")
    return 1 if rep.problems else 0
