"""Sign-off of every primitive: its default instance and a sweep of random sizes.

    python -m alevel.prims --out build/prims --count 100     # make prims
    python -m alevel.prims --out build/ci_prims --count 20   # CI's form (tests/test_prims.py)

For each primitive (library.PRIMITIVES):
  default  the default instance through the whole flow (alevel.cellflow.run_cell: layout, DRC on both
           decks, the ring check where it has rings, LVS with pins and sizes, R+C extraction and its
           checks) and its characterization (the moscap's C-V, the latch's drain capacitances, the
           pair's centroids and capacitance match, the stack's LVS against one device);
  sweep    `count` random parameter sets from the generator's own sampler, seeded (SEED + the
           primitive's place in the library): each is refused before drawing (the error names the
           parameter and the rule or limit) or signed off up to LVS only (cellflow.signoff with
           upto="lvs": DRC both decks, the ring check where the instance has a ring, LVS); no R+C
           extraction, none of its checks and no characterization. An instance that is drawn and then
           fails that sign-off is a failure of the generator.
With every primitive (no --only), the library's test cells (library.TEST_CELLS: `tryout`, the five
primitives placed as cell instances in one block) sign off whole too, into the gallery beside them.
Each instance signs off into its own folder, --out/<primitive>/<instance>/ (the default under its cell
name, sweep instances as NNN_<cell name>: GDS, schematic SPICE, reports). It writes results.json,
summary.txt and gallery.md (a PNG of each default layout with its sign-off line) into --out, and
exits non-zero when anything failed. The planted faults are not here: the tests apply each to a copy
of the source (tests/faults/) and run, on the default instance, the check its file names. Among the
primitives they cover only the checks PLANTED names (LVS, the ring check, the pair's centroid and
capacitance match); NOT_PLANTED says which checks have none.
"""
from __future__ import annotations

import argparse
import json
import random
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cellflow, library, render
from .blockflow import source_commit
from .errors import AlevelError, RuleError
from .kit import Kit, load_kit
from .progress import Progress, clock, say
from .spec.primitives import primitive_limit

SEED = 20261217  # the sweeps' base seed: each primitive's is SEED + its place in the library (seed_of)
# random instances per primitive: in CI, and in make prims (the specification's, spec/primitives.toml [sweep])
COUNT_CI = int(primitive_limit("sweep", "count_ci"))
COUNT_FULL = int(primitive_limit("sweep", "count_full"))

# What a sweep instance is put through, as printed beside its counts: cellflow.signoff(..., upto="lvs")
SWEEP_CHECKS = ("DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, "
                "none of its checks and no characterization")
# The planted faults of the primitives and their test cell (tests/faults/<cell>/<name>.patch, each run
# by the tests on a copy of the source, on the default instance): {cell:name: the checks that must
# catch it}. tests/test_prims.py holds this against the fault files' own headers.
PLANTED = {
    "ring:removed": ("ringcheck",), "ring:gap": ("ringcheck",), "ring:no_contacts_side": ("ringcheck",),
    "latch:cross_cut": ("lvs",), "moscap:gate_open": ("lvs",), "pair:finger_moved": ("centroid",),
    "pair:dummy_removed": ("capmatch",), "stack:inner_short": ("lvs",), "tryout:load_crossed": ("lvs",),
}
PLANTED_CHECKS = {"lvs": "LVS", "ringcheck": "the ring check", "centroid": "the centroid check",
                  "capmatch": "the capacitance match"}
# the primitives' checks that no planted fault of theirs covers (their fault files' checks are PLANTED's)
NOT_PLANTED = ("DRC or the R+C view checks (their planted faults are on a block, not on a primitive), the latch's "
               "capacitance match, the agreement of two methods (the latch's and the pair's capacitances, "
               "the moscap's C-V), the moscap's C-V window and hand factor, or the stack's LVS against one "
               "device")


@dataclass
class Outcome:
    """One sweep instance: refused (with the reason), clean or failed (with the problems)."""

    index: int
    values: dict
    verdict: str  # "refused" | "clean" | "failed"
    cell: str | None = None
    reason: str = ""  # the refusal's message or the failure's problems
    line: str = ""  # the sign-off line


@dataclass
class PrimResult:
    name: str
    default: dict = field(default_factory=dict)  # cellflow.Signoff.to_json() of the default instance
    sweep: list[Outcome] = field(default_factory=list)
    picture: str | None = None
    seconds: float = 0.0  # the work its tasks took (summed over the workers)

    def counts(self) -> dict[str, int]:
        return {v: sum(o.verdict == v for o in self.sweep) for v in ("clean", "refused", "failed")}

    def problems(self) -> list[str]:
        out = [f"{self.name} default: {p}" for p in self.default.get("problems", [])]
        out += [f"{self.name} sweep #{o.index} {o.cell} {o.values}: drawn, then failed sign-off: {o.reason}"
                for o in self.sweep if o.verdict == "failed"]
        return out


# --------------------------------------------------------------------------- the three parts
def sweep_one(gen, index: int, values: dict, out: Path, kit: Kit) -> Outcome:
    try:
        params = gen.make(**values)
    except RuleError as e:
        return Outcome(index, values, "refused", reason=str(e))
    cell = gen.cell_name(params)
    try:
        so = cellflow.signoff(gen, params, out / f"{index:03d}_{cell}", kit, upto="lvs")
    except AlevelError as e:
        return Outcome(index, values, "failed", cell, reason=f"tool error: {e}")
    verdict = "clean" if so.clean else "failed"
    return Outcome(index, values, verdict, cell, "; ".join(so.problems), so.line())


def seed_of(name: str) -> int:
    """A primitive's sweep seed: SEED + its place in the library, so that `--only` draws the same
    instances as the whole run."""
    return SEED + library.PRIMITIVES.index(name)


def seeds_text() -> str:
    """The sweeps' seeds in words: the base seed and each primitive's place in the library."""
    places = ", ".join(f"{n} {i}" for i, n in enumerate(library.PRIMITIVES))
    return f"seed {SEED} + the primitive's place in the library ({places})"


def planted_text() -> str:
    """What the planted faults of the primitives cover, from PLANTED: each check with its faults' cells."""
    by_check: dict[str, dict[str, int]] = {}
    for key, checks in PLANTED.items():
        for check in checks:
            cells = by_check.setdefault(check, {})
            cells[key.split(":")[0]] = cells.get(key.split(":")[0], 0) + 1
    order = list(PLANTED_CHECKS)
    parts = [f"{PLANTED_CHECKS.get(c, c)} ("
             + ", ".join(f"{n}{f' x {k}' if k > 1 else ''}" for n, k in cells.items()) + ")"
             for c, cells in sorted(by_check.items(), key=lambda kv: order.index(kv[0]) if kv[0] in order else 99)]
    listed = ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]
    return (f"The planted faults of the primitives and their test cell (tests/faults/, {len(PLANTED)} of them), "
            f"each applied by the tests to a copy of the source and run on the default instance, cover {listed} "
            f"alone; none covers {NOT_PLANTED}.")


def listed_keys(default: dict) -> list[str]:
    """The open-list keys (figure:<primitive>:<limit>) of a default instance's listed misses."""
    return [m.rsplit("(listed: ", 1)[1].rstrip(")") if "(listed: " in m else m
            for m in default.get("listed_misses", [])]


def verdict_line(results: dict[str, PrimResult]) -> str:
    """The summary's verdict when nothing failed: the listed misses of the default instances named."""
    with_misses = [f"{n} ({len(k)} listed miss{'es' if len(k) > 1 else ''}: {', '.join(k)})"
                   for n, r in results.items() if (k := listed_keys(r.default))]
    swept = any(r.sweep for r in results.values())
    return ("verdict: nothing failed; every default instance clean"
            + (" except " + ", ".join(with_misses) if with_misses else "")
            + ("; every sweep instance clean in DRC, ring check and LVS, or refused" if swept else ""))


def samples(gen, count: int, seed: int) -> list[dict]:
    if gen.sample is None:
        raise AlevelError(f"{gen.name} has no sampler: every primitive must offer random parameter sets")
    rng = random.Random(seed)
    return [gen.sample(rng) for _ in range(count)]


def run(out: Path, count: int = COUNT_CI, jobs: int | None = None, kit: Kit | None = None,
        names: tuple[str, ...] = library.PRIMITIVES) -> dict[str, PrimResult]:
    t0 = time.time()
    kit = kit or load_kit()
    jobs = jobs or cellflow.allowed_cores()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("results.json", "summary.txt", "gallery.md"):
        (out / stale).unlink(missing_ok=True)
    # the test cells (primitives placed in a block) when every primitive is signed off
    cells = tuple(library.TEST_CELLS) if set(names) == set(library.PRIMITIVES) else ()
    gens = {n: library.generator(n) for n in names + cells}
    results = {n: PrimResult(n) for n in names + cells}

    # one task list over every primitive, so that the workers stay busy
    tasks = []
    for n, gen in gens.items():
        tasks.append(("default", n, None, None))
        if n in names:
            tasks += [("sweep", n, i, v) for i, v in enumerate(samples(gen, count, seed_of(n)))]
    say(f"primitives {', '.join(names)}: {len(tasks)} tasks (default instance, {count} random "
        f"instances each{'; test cells ' + ', '.join(cells) if cells else ''}), {jobs} at a time")
    prog = Progress("primitives", len(tasks))

    def one(task):
        kind, n, a, b = task
        t_task = time.time()
        gen = gens[n]
        # a tool that fails on one task is that task's problem, named in the report; the others go on
        if kind == "default":
            try:
                so = cellflow.run_cell(n, {}, out / n / gen.cell_name(gen.make()), kit=kit)
                res, note = ("default", n, so.to_json()), so.line()
            except AlevelError as e:
                res, note = ("default", n, {"cell": gen.cell_name(gen.make()), "problems": [f"tool error: {e}"]}), str(e)
        else:
            o = sweep_one(gen, a, b, out / n, kit)
            res = ("sweep", n, o)
            note = f"#{a} {o.verdict}" + (f" ({o.reason[:100]})" if o.verdict != "clean" else "")
        prog.step(f"{n} {note}")
        return res + (time.time() - t_task,)

    for kind, n, payload, took in cellflow.parallel(one, tasks, jobs):
        r = results[n]
        r.seconds += took
        if kind == "default":
            r.default = payload
        else:
            r.sweep.append(payload)
    for r in results.values():
        r.sweep.sort(key=lambda o: o.index)
        gds = r.default.get("files", {}).get("gds")
        if gds:
            r.picture = str(render.png(Path(gds), r.default["cell"], out / f"{r.name}.png"))
    write(out, results, count, time.time() - t0, jobs)
    return results


def load(out: Path) -> dict[str, PrimResult]:
    """The results of a finished run, read back from its results.json."""
    path = Path(out) / "results.json"
    if not path.is_file():
        raise AlevelError(f"{path} is missing: the primitives' sign-off did not finish (see its log)")
    d = json.loads(path.read_text())
    out_ = {}
    for n, r in d["primitives"].items():
        res = PrimResult(n, default=r["default"], picture=r.get("picture"), seconds=r.get("seconds", 0.0))
        res.sweep = [Outcome(**o) for o in r["sweep"]]
        out_[n] = res
    return out_


# --------------------------------------------------------------------------- reports
def summary_lines(results: dict[str, PrimResult], count: int) -> list[str]:
    lines = []
    for r in results.values():
        c = r.counts()
        d = r.default
        verdict = 'clean' if not d.get('problems') else 'FAILED'
        listed = d.get("listed_misses", [])
        if listed and verdict == "clean":
            verdict = f"clean but for {len(listed)} listed miss{'es' if len(listed) > 1 else ''}: " + "; ".join(listed)
        if r.name in library.TEST_CELLS:
            lines.append(f"{r.name} (test cell, no sweep): {d.get('cell')}: {verdict}; {clock(r.seconds)} of work")
            continue
        lines.append(f"{r.name}: default {d.get('cell')}: {verdict}; "
                     f"sweep of {count} (seed {seed_of(r.name)}; DRC both decks, ring check where there is a "
                     f"ring, LVS; no R+C extraction, no characterization): {c['clean']} clean, {c['refused']} refused, "
                     f"{c['failed']} failed; {clock(r.seconds)} of work")
    return lines


def write(out: Path, results: dict[str, PrimResult], count: int, seconds: float, jobs: int) -> None:
    problems = [p for r in results.values() for p in r.problems()]
    commit = source_commit()
    data = {"count": count, "seed": SEED, "seconds": round(seconds, 1), "jobs": jobs, "commit": commit,
            "problems": problems,
            "primitives": {n: {"default": r.default, "counts": r.counts(), "seconds": round(r.seconds, 1),
                               "sweep": [o.__dict__ for o in r.sweep], "picture": r.picture}
                           for n, r in results.items()}}
    (out / "results.json").write_text(json.dumps(data, indent=1, default=str))
    lines = [f"==== alevel primitives: {count} random instances each, {seeds_text()}, "
             f"{seconds:.0f} s on {jobs} workers, commit {commit} ===="]
    lines += summary_lines(results, count)
    lines += [f"PROBLEM: {p}" for p in problems] or [verdict_line(results)]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    (out / "gallery.md").write_text(gallery(results, count, seconds, jobs, commit))


def gallery(results: dict[str, PrimResult], count: int, seconds: float, jobs: int, commit: str = "") -> str:
    md = ["# alevel primitives: gallery", "",
          f"Written by `make prims` (`python -m alevel.prims`): each primitive's default instance with its "
          f"sign-off line and, where it has one, its characterization, and a sweep of {count} random parameter "
          f"sets, {seeds_text()}, each refused before drawing or signed off up to LVS only ({SWEEP_CHECKS}); "
          f"{seconds:.0f} s on {jobs} workers, at commit {commit or source_commit()}. {planted_text()}", ""]
    for r in results.values():
        gen = library.generator(r.name)
        d = r.default
        md += [f"## {r.name}: {gen.what}", ""]
        if r.picture:
            md += [f"![{d.get('cell')}]({Path(r.picture).name})", ""]
        params = ", ".join(f"{k} = {v}" for k, v in d.get("params", {}).items())
        md += [f"Default instance `{d.get('cell')}` ({params or 'no parameters'}).", ""]
        so = cellflow.Signoff(d.get("cell", "?"), r.name, d.get("params", {}), Path("."), d.get("files", {}),
                          d.get("drc", {}), d.get("ringcheck"), d.get("lvs", {}))
        md += [f"- sign-off: {so.line()}"]
        md += [f"- {line}" for line in d.get("characterization", {}).get("lines", [])]
        md += [f"- LISTED MISS: {m}" for m in d.get("listed_misses", [])]
        md += [f"- PROBLEM: {p}" for p in d.get("problems", [])]
        c = r.counts()
        if r.name in library.TEST_CELLS:
            md += ["", "A test cell: signed off whole (each primitive's cell compared level by level in LVS); "
                       "no sweep.", ""]
            continue
        md += ["", f"Sweep (seed {seed_of(r.name)}; {SWEEP_CHECKS}): {c['clean']} clean, {c['refused']} refused "
                   f"before drawing, {c['failed']} failed.", ""]
        refusals = sorted({o.reason for o in r.sweep if o.verdict == "refused"})
        if refusals:
            md += ["Refusals (each names the parameter and the rule or limit):", ""]
            md += [f"- {m}" for m in refusals]
            md += [""]
        failed = [o for o in r.sweep if o.verdict == "failed"]
        md += [f"- FAILED #{o.index} `{o.cell}` {o.values}: {o.reason}" for o in failed]
        if failed:
            md += [""]
    return "\n".join(md) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alevel.prims", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=Path("build/prims"))
    ap.add_argument("--count", type=int, default=COUNT_FULL, help="random instances per primitive")
    ap.add_argument("--jobs", type=int, default=None, help="instances signed off at a time (default: all cores)")
    ap.add_argument("--only", default=",".join(library.PRIMITIVES), help="comma-separated primitives")
    a = ap.parse_args(argv)
    try:
        if a.count < 0:
            raise AlevelError(f"--count {a.count}: a count of instances is >= 0")
        names = tuple(n for n in a.only.split(",") if n)
        for n in names:
            if n not in library.PRIMITIVES:
                raise AlevelError(f"{n!r} is not a primitive; primitives: {', '.join(library.PRIMITIVES)}")
        run(a.out, a.count, a.jobs, names=names)
    except AlevelError as e:
        print(f"alevel: error: {e}", file=sys.stderr)
        return 2
    text = (a.out / "summary.txt").read_text()
    print(text, end="")
    return 1 if "PROBLEM:" in text else 0


if __name__ == "__main__":
    sys.exit(main())
