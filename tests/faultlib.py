"""The planted faults (tests/faults/<cell>/<name>.patch): each one a deliberate bug that a test applies
to a COPY of the source tree, never a switch in the product. This module applies one, builds the
damaged views from the copy, and runs on them the product's own check that must catch it.

A fault file is a patch (`git apply`) whose first lines are a header, read here:

    DELIBERATE TEST BUG: ...             (the first line says so, always)
    fault: what the bug does
    catch: <check>                        (one line per check that must catch it)

and <check> is one of

    lvs                   netgen LVS of the damaged layout against the product's (undamaged) schematic:
                          caught when LVS reports a mismatch (a term: pins, port order, property
                          errors, netlists do not match)
    drc magic|klayout     the named deck on the damaged layout: caught when its count is above 0
    ringcheck             `python -m alevel.signoff.ringcheck GDS CELL` on the damaged layout: exit 1
    centroid              `python -m alevel.signoff.centroid GDS CELL` on the damaged layout (a matched
                          pair's centroids and finger orientation): exit 1
    capmatch              the matched pair's capacitance match (alevel.primitives.pair_checks) on the R+C
                          extraction of the damaged layout: caught when a judged term is past its limit
                          that the undamaged layout's same term is not past (a listed miss of the
                          product is no catch)
    row ROW sch|rcx       ROW's bench at the specification's CI corners on the damaged schematic (sch)
                          or on the R+C extraction of the damaged layout (rcx): caught when ROW fails
                          at one corner at least, with its figure
    views                 the damaged copy's own block flow (sign-off, then its benches cut down to the
                          first nominal run of each view, no analyses, no datasheet): caught when the
                          flow's record of the views finds a problem (a run not on the view its label
                          names, an R+C netlist that is not the extraction of the signed-off layout)
    load                  the damaged copy's own block flow, cut down as for views: caught when the flow
                          finds a wrong load on an output, read back from a deck ("load:" problems) or
                          measured from the charge the output gave it (the independent check "load")
    check PAIRING         the damaged copy's own block flow, cut down to the first nominal run of each
                          bench, method and view: caught when one of the flow's independent checks of
                          that pairing disagrees ("independent check disagrees (PAIRING)")
    temp                  the damaged copy's own block flow, cut down to the first nominal run of each
                          bench, method and view away from ngspice's default 27 C (a deck that lost its
                          temperature runs at 27 C and shows only away from it): caught when the flow
                          finds a run that did not simulate at its case's temperature ("temp:" problems,
                          read back from ngspice's log and the deck)

A catch is the check's own verdict. A patch that no longer applies, a copy that imports the product
instead of itself, a tool that crashes, times out or writes no report: each is an ERROR of the fault's
test, never a catch.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
MARK = "DELIBERATE TEST BUG"
CHECKS = ("lvs", "drc", "ringcheck", "centroid", "capmatch", "row", "views", "load", "temp", "check")
TIMEOUT = 900  # s, for building the damaged views from the copy (a hung copy is an error)


@dataclass(frozen=True)
class Fault:
    cell: str  # the cell of library.CELLS it damages
    name: str  # the file's stem
    path: Path
    what: str
    catches: tuple[tuple[str, ...], ...]  # ("lvs",), ("drc", "magic"), ("row", "delay", "sch"), ...

    @property
    def key(self) -> str:
        return f"{self.cell}:{self.name}"

    @property
    def rel(self) -> str:
        try:
            return str(self.path.relative_to(ROOT))
        except ValueError:  # a test's own case outside the tree
            return str(self.path)


@dataclass
class Verdict:
    """One check on one damaged copy: caught (the check's own failing verdict), or not, or an error."""

    check: str
    caught: bool = False
    error: str | None = None
    line: str = ""  # the check's verdict line

    @property
    def status(self) -> str:
        return "ERROR" if self.error else ("CAUGHT" if self.caught else "NOT CAUGHT")


@dataclass
class Outcome:
    fault: Fault
    verdicts: list[Verdict] = field(default_factory=list)
    error: str | None = None  # the damaged copy could not be built

    @property
    def caught(self) -> bool:
        return self.error is None and bool(self.verdicts) and all(v.caught and not v.error for v in self.verdicts)

    def lines(self) -> list[str]:
        head = f"{self.fault.key:28s} {self.fault.rel}"
        if self.error:
            return [f"{head}\n    ERROR building the damaged copy: {self.error}"]
        return [head] + [f"    {v.check:18s} {v.status}: {v.line or v.error}" for v in self.verdicts]


# --------------------------------------------------------------------------- fault files
def parse(path: Path) -> Fault:
    """The header of one fault file; a file that does not say what it is, or names no check, is refused."""
    lines = path.read_text().splitlines()
    if not lines or MARK not in lines[0]:
        raise ValueError(f"{path}: its first line must say it is a {MARK}")
    what, catches = "", []
    for line in lines:
        if line.startswith(("diff --git", "--- ")):
            break
        if m := re.match(r"fault:\s*(.+)", line):
            what = m.group(1).strip()
        elif m := re.match(r"catch:\s*(.+)", line):
            words = tuple(m.group(1).split())
            ok = (words in (("lvs",), ("ringcheck",), ("centroid",), ("capmatch",), ("views",), ("load",), ("temp",)) or (words[:1] == ("drc",) and len(words) == 2
                  and words[1] in ("magic", "klayout")) or (words[:1] == ("check",) and len(words) == 2)
                  or (words[:1] == ("row",) and len(words) == 3
                  and words[2] in ("sch", "rcx")))
            if not ok:
                raise ValueError(f"{path}: unknown check {' '.join(words)!r} (lvs; drc magic|klayout; ringcheck; "
                                 "centroid; capmatch; row ROW sch|rcx; views; load; temp; check PAIRING)")
            catches.append(words)
    if not what or not catches:
        raise ValueError(f"{path}: the header needs a 'fault:' line and at least one 'catch:' line")
    return Fault(path.parent.name, path.stem, path, what, tuple(catches))


def discover() -> list[Fault]:
    return [parse(p) for p in sorted(FAULTS.glob("*/*.patch"))]


def named(key: str) -> Fault:
    """The fault file of "cell:name"."""
    return parse(FAULTS / key.split(":")[0] / f"{key.split(':')[1]}.patch")


# --------------------------------------------------------------------------- the damaged copy
def copy_tree(dest: Path) -> Path:
    """The source tree (src/) copied to dest/src: the patch's paths are relative to the repository."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT / "src", dest / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return dest


def apply(fault: Fault, dest: Path) -> None:
    """git apply the fault's patch to the copy in dest. The copy is made a repository of its own first:
    inside another work tree (the clone's build folder) git takes a `diff --git` patch's paths from that
    tree's top and skips them, exit 0. A patch that skips or applies no file is an error, never a copy
    left undamaged."""
    git = dict(cwd=dest, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if not (dest / ".git").exists():
        subprocess.run(["git", "init", "-q", "."], check=True, **git)
    r = subprocess.run(["git", "apply", "--verbose", str(fault.path)], **git)
    said = r.stderr + r.stdout
    if r.returncode != 0:
        raise RuntimeError(f"the patch no longer applies to the source: {said.strip()[-400:]}")
    applied = re.findall(r"^Applied patch (\S+) cleanly", said, re.M)
    if "Skipped patch" in said or not applied:
        raise RuntimeError(f"the patch changed nothing in the copy ({said.strip()[-300:] or 'git said nothing'})")


VIEWS = textwrap.dedent("""
    import json, sys
    from pathlib import Path
    import alevel
    from alevel import flow, library
    copy = Path(sys.argv[1]).resolve()
    if copy not in Path(alevel.__file__).resolve().parents:
        sys.exit(f"the damaged copy imported the product instead: {alevel.__file__}")
    gen = library.generator(sys.argv[2])
    sch, gds = flow.make_views(gen, gen.make(**json.loads(sys.argv[4])), Path(sys.argv[3]))
    print("VIEWS", sch, gds)
""")


# The damaged copy's block flow, cut down by the test (not by any switch of the product): its own cases,
# of which the first nominal main run on each view; its analyses and datasheet left out. What is judged
# is the flow's own problems list, as `python -m alevel.flow BLOCK` would end with it.
FLOW = textwrap.dedent("""
    import json, sys
    from pathlib import Path
    import alevel
    from alevel import blockflow, blocks
    copy = Path(sys.argv[1]).resolve()
    if copy not in Path(alevel.__file__).resolve().parents:
        sys.exit(f"the damaged copy imported the product instead: {alevel.__file__}")
    base = type(blocks.block(sys.argv[2]))

    kind = sys.argv[4]

    class Cut(base):
        def cases(self, sp, views, short):
            first = {}
            for c in super().cases(sp, views, short):
                if getattr(c, "seed", None) is not None:
                    continue
                if kind == "temp":  # every bench, method and view, away from ngspice's default 27 C
                    if c.temp != 27:
                        first.setdefault((c.bench, c.method, c.netlist), c)
                elif kind == "check":  # every bench, method and view
                    first.setdefault((c.bench, c.method, c.netlist), c)
                elif getattr(c, "method", "main") == "main":
                    first.setdefault(c.netlist, c)
            return list(first.values())

        def again(self, results):
            return []

        def analyses(self, *args):
            pass

        def write_datasheet(self, rep, sp):
            return rep.out / "datasheet.md"

        def summary(self, rep, sp):
            return "\\n".join(rep.problems)

    rep = blockflow.run_block(Cut(), Path(sys.argv[3]), short=True, jobs=1)
    print("FLOW " + json.dumps({"problems": rep.problems, "view_decks": rep.view_decks, "load_decks": rep.load_decks,
                               "temp_runs": rep.temp_runs, "stopped_after": rep.stopped_after,
                               "runs": [r["name"] for r in rep.runs]}))
""")


# what each flow check counts as its catch among the flow's problems
FLOW_FINDS = {"views": ("views:", "R+C view:"), "load": ("load:", "independent check disagrees (load)"),
              "temp": ("temp:",)}


def flow_verdict(fault: Fault, work: Path, kind: str = "views", pairing: str = "") -> tuple[bool, str]:
    """The damaged copy's cut-down block flow (FLOW); (caught, verdict line) of the check `kind`
    (for "check", of the independent check `pairing`)."""
    copy = work.parent / "tree"
    env = {**os.environ, "PYTHONPATH": str(copy / "src"), "PYTHONDONTWRITEBYTECODE": "1"}
    work.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([sys.executable, "-c", FLOW, str(copy / "src"), fault.cell, str(work / "run"), kind], cwd=work,
                       env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    (work / "flow.log").write_text(r.stdout + r.stderr)
    m = re.search(r"^FLOW (\{.*\})$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise RuntimeError(f"the damaged copy's flow ended without its verdict (exit {r.returncode}): "
                           f"{(r.stderr or r.stdout)[-400:]}")
    d = json.loads(m.group(1))
    finds = [p for p in d["problems"] if p.startswith(FLOW_FINDS[kind] if kind != "check"
                                                        else f"independent check disagrees ({pairing})")]
    if kind == "check":
        if finds:
            return True, f"check {pairing} FAIL: {len(finds)} disagree: " + " | ".join(finds[:3])
        return False, (f"check {pairing} holds (runs {', '.join(d['runs']) or 'none'}; "
                       f"stopped after {d['stopped_after']})")
    if kind == "load":
        if finds:
            read = [p for p in finds if p.startswith("load:")]
            return True, (f"load FAIL: {len(read)} read back from the decks, {len(finds) - len(read)} from the "
                          "charge: " + " | ".join(([read[0]] if read else []) + [p for p in finds if p not in read][:1]))
        return False, (f"loads hold ({d['load_decks']} instances read back; runs {', '.join(d['runs']) or 'none'}; "
                       f"stopped after {d['stopped_after']})")
    if kind == "temp":
        if finds:
            return True, f"temp FAIL: {len(finds)} of {d['temp_runs']} runs read back: " + " | ".join(finds[:4])
        return False, (f"temperatures hold ({d['temp_runs']} runs read back; runs {', '.join(d['runs']) or 'none'}; "
                       f"stopped after {d['stopped_after']})")
    tied = ", ".join(f"{n} decks on {k}" for k, n in d["view_decks"].items()) or "no deck tied to its view"
    if finds:
        return True, f"views FAIL: {len(finds)} problems: " + " | ".join(finds[:2])
    return False, f"views hold ({tied}; runs {', '.join(d['runs']) or 'none'}; stopped after {d['stopped_after']})"


def damaged_views(fault: Fault, work: Path, values: dict | None = None) -> tuple[Path, Path]:
    """Schematic netlist and GDS of one instance of the fault's cell (the default, or `values` for its
    parameters), written by the patched copy."""
    copy = copy_tree(work / "tree")
    apply(fault, copy)
    out = work / "views"
    env = {**os.environ, "PYTHONPATH": str(copy / "src"), "PYTHONDONTWRITEBYTECODE": "1"}
    args = [str(copy / "src"), fault.cell, str(out), json.dumps(values or {})]
    r = subprocess.run([sys.executable, "-c", VIEWS, *args], cwd=work, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    (work / "views.log").write_text(r.stdout + r.stderr)
    m = re.search(r"^VIEWS (\S+) (\S+)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise RuntimeError(f"the damaged copy wrote no views (exit {r.returncode}): {(r.stderr or r.stdout)[-400:]}")
    return Path(m.group(1)), Path(m.group(2))


def nominal_views(cell: str, out: Path) -> tuple[Path, Path]:
    """The product's own views of the cell's default instance (what the damaged layout is held against)."""
    from alevel import flow, library

    gen = library.generator(cell)
    return flow.make_views(gen, gen.make(), out)


# --------------------------------------------------------------------------- the checks
def run_check(check: tuple[str, ...], fault: Fault, damaged: tuple[Path, Path], nominal: tuple[Path, Path],
              work: Path, kit, jobs: int) -> Verdict:
    """The product's check on the damaged views. Exceptions propagate: the caller makes them errors."""
    from alevel import flow, library

    gen = library.generator(fault.cell)
    params = gen.make()
    cell = gen.cell_name(params)
    sch, gds = damaged
    v = Verdict(" ".join(check))
    kind = check[0]
    if kind == "lvs":
        r = flow.run_lvs(gds, nominal[0], cell, work / "lvs", kit, ports=gen.ports(params))
        v.caught = not r["match"]
        final = [l.strip() for l in r["summary"] if "Final result" in l or "Property errors" in l]
        v.line = ("LVS FAILED: " + ", ".join(r["failed_terms"]) if v.caught else "LVS clean") + (
            " | " + " | ".join(dict.fromkeys(final)) if final else "")
        if v.caught and not r["failed_terms"]:
            v.error = "LVS failed but named no term: an unreadable report is not a catch"
    elif kind == "drc":
        deck = check[1]
        if deck == "magic":
            from alevel.signoff import magic_drc as drc
        else:
            from alevel.signoff import klayout_drc as drc
        r = drc(gds, cell, work / f"drc_{deck}", kit)
        v.caught = r.count > 0
        v.line = f"{deck} count {r.count}: " + "; ".join(f"{n} x {rule}" for rule, n in r.errors[:3])
    elif kind == "ringcheck":
        p = subprocess.run([sys.executable, "-m", "alevel.signoff.ringcheck", str(gds), cell], capture_output=True,
                           text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
        lines = [l for l in p.stdout.splitlines() if l.strip()]
        if p.returncode not in (0, 1):
            v.error = f"ring check exit {p.returncode}: {p.stderr.strip()[-300:]}"
        v.caught = p.returncode == 1
        fails = [l.strip() for l in lines if "FAIL:" in l]
        v.line = f"exit {p.returncode}: " + (" | ".join(fails[:2] or lines[:1]) or "no output")
    elif kind == "centroid":
        p = subprocess.run([sys.executable, "-m", "alevel.signoff.centroid", str(gds), cell], capture_output=True,
                           text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
        if p.returncode not in (0, 1):
            v.error = f"centroid check exit {p.returncode}: {p.stderr.strip()[-300:]}"
        v.caught = p.returncode == 1
        lines = [l.strip() for l in p.stdout.splitlines() if l.strip()]
        fails = [l for l in lines if l.startswith("FAIL:")]
        v.line = f"exit {p.returncode}: " + " | ".join((lines[:1] + fails[:2]) or ["no output"])
    elif kind == "capmatch":
        from alevel.primitives import pair_checks
        from alevel.signoff import extract_rc

        def past(g: Path, where: str) -> tuple[list, float, object]:
            rcx = extract_rc(g, cell, work / where, kit)
            ts, mworst, _ = pair_checks.capacitance(params, rcx, rcx.parent / f"{cell}.ext", work / f"{where}_caps", kit)
            return [t for t in ts if t.judged and t.mismatch > pair_checks.CAP_MATCH_MAX], mworst, pair_checks.worst(ts)

        # the product's own default instance may already miss a term (a listed miss of the open list):
        # only a term past the limit that the undamaged layout holds is the damage's catch
        intact = {t.what for t in past(nominal[1], "pex_intact")[0]}
        bad, mworst, w = past(gds, "pex")
        new = [t for t in bad if t.what not in intact]
        v.caught = bool(new)
        v.line = (f"capacitance match FAILS: " + "; ".join(f"{t.what} {t.mismatch * 100:.2f} %" for t in new[:3])
                  if new else f"capacitance match holds past the undamaged layout's misses "
                              f"({', '.join(sorted(intact)) or 'none'}): worst {w.what} {w.mismatch * 100:.2f} %") + (
            f" (limit {pair_checks.CAP_MATCH_MAX * 100:g} %; methods agree within {mworst * 100:.3f} %)")
    elif kind == "row":
        v.caught, v.line = row_fails(check[1], check[2], fault, sch, gds, work, kit, jobs)
    elif kind in FLOW_FINDS:
        v.caught, v.line = flow_verdict(fault, work, kind)
    elif kind == "check":
        v.caught, v.line = flow_verdict(fault, work, kind, check[1])
    else:
        raise ValueError(f"unknown check {check}")
    return v


def row_fails(row: str, netlist: str, fault: Fault, sch: Path, gds: Path, work: Path, kit, jobs: int):
    """ROW's bench at the CI corners on the damaged view; (caught, verdict line)."""
    from alevel import spec as specmod
    from alevel.blocks.ssls.benches import plan
    from alevel.blocks.ssls.benches.common import Case
    from alevel.blocks.ssls import TABLE as SSLS_TABLE
    from alevel.signoff import extract_rc

    sp = specmod.load_spec(SSLS_TABLE)
    r = sp.row(row)
    if netlist == "rcx":
        from alevel import library

        gen = library.generator(fault.cell)
        view = extract_rc(gds, gen.cell_name(gen.make()), work / "pex", kit)
    else:
        view = sch
    c = sp.conditions
    cases = [Case(r.bench, corner, temp, f"fault:{fault.name}", view, vddl=c["vddl"], vddh=c["vddh"],
                  load=sp.row("delay").extra["load"], drive=c["drive"]) for corner, temp in sp.ci_corners]
    figs, _ = plan.figures(plan.run(cases, work / "runs", kit, jobs, sp), sp)
    mine = [f for f in figs if f.row == row]
    if not mine:
        raise RuntimeError(f"the {r.bench} bench gave no figure of row {row!r} on the damaged view")
    failing = [f for f in mine if f.pass_ is False]

    def show(f):
        val = "no value (the edge never came)" if f.value is None else f"{f.value:.4g} {f.unit}"
        return f"{f.what or row} {f.corner}/{f.temp:g}C {val} against {f.limit:g}"

    line = (f"row {row} FAILS at {len(failing)} of {len(mine)} figures: " + "; ".join(map(show, failing[:4]))
            if failing else f"row {row} passes at every CI corner: " + "; ".join(map(show, mine[:4])))
    return bool(failing), line


def run_fault(fault: Fault, work: Path, kit, jobs: int = 1, nominal: dict | None = None) -> Outcome:
    """Apply the fault to a copy, build its views and run every check it names."""
    out = Outcome(fault)
    work.mkdir(parents=True, exist_ok=True)
    try:
        damaged = damaged_views(fault, work)
        nom = (nominal or {}).get(fault.cell) or nominal_views(fault.cell, work / "nominal")
    except Exception as e:  # noqa: BLE001 - any failure to build the copy is this fault's error
        out.error = f"{type(e).__name__}: {e}"
        return out
    for check in fault.catches:
        try:
            out.verdicts.append(run_check(check, fault, damaged, nom, work / ("check_" + "_".join(check)), kit, jobs))
        except Exception as e:  # noqa: BLE001 - a crash is an error of the test, never a catch
            out.verdicts.append(Verdict(" ".join(check), error=f"{type(e).__name__}: {e}"))
    return out


def summary(outcomes: list[Outcome], seconds: float) -> str:
    n = sum(o.caught for o in outcomes)
    lines = [f"==== planted faults: {n} of {len(outcomes)} caught by every check each names, {seconds:.0f} s ===="]
    for o in outcomes:
        lines += o.lines()
    return "\n".join(lines)
