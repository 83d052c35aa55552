"""The cell flow's steps, in this order: layout, DRC (Magic drc(full) and the kit's KLayout deck), the
ring check (our own; only on a cell with rings, `Generator.rings`), LVS with pins and sizes, R+C
extraction with its checks, then a primitive's own characterization. A run stops after the step that
finds a problem (DRC and the ring check are one step) or where it is told (`upto`: the primitives'
sweep instances stop after LVS, without R+C extraction or characterization). The command line
(`python -m alevel.flow`) is alevel.flow; a block's benches follow in the one block flow
(alevel.blockflow), which builds on these steps.
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any

import hdl21 as h

from . import library
from .errors import AlevelError, RuleError, ToolError
from .kit import Kit, load_kit
from .primitives.base import Generator
from .progress import say
from .spec import judge_primitive
from .signoff import extract_rc, klayout_drc, magic_drc
from .signoff import parasitics
from .signoff import views as viewsmod

SIGNOFF_STEPS = ("layout", "drc", "lvs", "pex")
STEPS = SIGNOFF_STEPS + ("sim",)


def allowed_cores() -> int:
    """The cores this process may run on (taskset / CPU affinity), not all the machine has."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # not Linux
        return os.cpu_count() or 1


def parallel(fn, items, jobs: int):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(fn, items))


# --------------------------------------------------------------------------- parameters
def parse_params(gen: Generator, pairs: list[str]) -> dict[str, Any]:
    """NAME=VALUE strings into typed values of the generator's paramclass (errors name the parameter)."""
    types = {n: p.dtype for n, p in gen.params.__params__.items()}
    values: dict[str, Any] = {}
    for pair in pairs:
        name, eq, text = pair.partition("=")
        if not eq or not name:
            raise AlevelError(f"--param {pair!r}: write NAME=VALUE")
        if name not in types:
            raise AlevelError(f"{gen.name} has no parameter {name!r}; its parameters: "
                              + (", ".join(types) or "none"))
        t = types[name]
        try:
            if t is bool:
                if text.lower() not in ("true", "false", "1", "0", "yes", "no", "on", "off"):
                    raise ValueError(text)
                values[name] = text.lower() in ("true", "1", "yes", "on")
            else:
                values[name] = t(text)
        except ValueError:
            raise RuleError(f"{gen.name}: parameter {name} = {text!r} is not a {t.__name__}") from None
    return values


def params_json(p: Any) -> dict[str, Any]:
    return {n: getattr(p, n) for n in type(p).__params__}


# --------------------------------------------------------------------------- steps
def make_views(gen: Generator, params: Any, out: Path) -> tuple[Path, Path]:
    """The schematic netlist (Hdl21) and the GDS of one instance, named by its cell."""
    out.mkdir(parents=True, exist_ok=True)
    cell = gen.cell_name(params)
    sch, gds = out / f"{cell}.sch.spice", out / f"{cell}.gds"
    for stale in (sch, gds):
        stale.unlink(missing_ok=True)
    layout = gen.draw(params)
    if layout.cell(cell) is None:
        raise AlevelError(f"{gen.name}: the layout has no top cell {cell!r}")
    with sch.open("w") as f:
        h.netlist(gen.schematic(params), f, fmt="spice")
    layout.write(str(gds))
    return sch, gds


def run_drc(gds: Path, cell: str, run_dir: Path, kit: Kit) -> dict[str, dict]:
    """Magic drc(full) and the kit's KLayout deck; each tool's count, errors and log."""
    res = {"magic": magic_drc(gds, cell, run_dir, kit), "klayout": klayout_drc(gds, cell, run_dir, kit)}
    return {k: {"count": r.count, "errors": r.errors, "log": str(r.log)} for k, r in res.items()}


def run_ringcheck(gds: Path, cell: str) -> dict:
    from .signoff.ringcheck import check

    rep = check(gds, cell)
    return {"ok": rep.ok, "problems": list(rep.problems), "report": str(rep)}


def run_lvs(gds: Path, sch: Path, cell: str, run_dir: Path, kit: Kit, ports: tuple[str, ...]) -> dict:
    """The project's LVS (alevel.signoff.lvs) with the cell's declared port order `ports`
    (its generator's `ports(params)`), never the order of the schematic under test."""
    from .signoff.lvs import lvs

    r = lvs(gds, sch, cell, ports, run_dir, kit)
    return {"match": r.match, "pins_ok": r.pins_ok, "property_errors": r.property_errors,
            "port_order_ok": r.port_order_ok, "netlists_match": r.netlists_match,
            "black_boxes": r.black_boxes, "failed_terms": r.failed_terms,
            "report": str(r.report_path), "netlist": str(r.layout_netlist),
            "summary": r.summary_lines}


@dataclass
class Signoff:
    """What the sign-off of one instance found; `problems` is empty only when every step passed."""

    cell: str
    generator: str
    params: dict[str, Any]
    out: Path
    files: dict[str, str] = field(default_factory=dict)
    drc: dict[str, dict] = field(default_factory=dict)
    ringcheck: dict | None = None
    lvs: dict = field(default_factory=dict)
    # each view written: {label: {file, sha256, what}}, the R+C netlist with its facts (signoff.views)
    views: dict[str, dict] = field(default_factory=dict)
    stopped_after: str | None = None  # the step it stopped after (a gate failed, or --upto)
    problems: list[str] = field(default_factory=list)
    characterization: dict = field(default_factory=dict)
    # the characterization's misses that the open-figures list holds (figure:<primitive>:<limit>)
    listed_misses: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.problems

    def line(self) -> str:
        """One line: DRC per deck, ring check, LVS, extraction."""
        parts = []
        if self.drc:
            parts.append("DRC " + ", ".join(f"{k} {v['count']}" for k, v in self.drc.items()))
        if self.ringcheck is not None:
            parts.append("rings " + ("ok" if self.ringcheck["ok"] else "FAIL"))
        if self.lvs:
            parts.append("LVS " + ("match (pins, sizes)" if self.lvs["match"] else "MISMATCH"))
        if "rcx_netlist" in self.files:
            parts.append("R+C extracted")
        return "; ".join(parts) or "not signed off"

    def to_json(self) -> dict:
        d = asdict(self)
        d["out"] = str(self.out)
        return d


def signoff(gen: Generator, params: Any, out: Path, kit: Kit, upto: str = "pex") -> Signoff:
    """Layout, DRC, ring check (cells with rings), LVS and R+C extraction of one instance into `out`."""
    if upto not in SIGNOFF_STEPS:
        raise AlevelError(f"unknown sign-off step {upto!r}: {', '.join(SIGNOFF_STEPS)}")
    t0 = time.time()
    out = Path(out).resolve()
    cell = gen.cell_name(params)
    so = Signoff(cell, gen.name, params_json(params), out)

    def stop(step: str) -> Signoff:
        so.stopped_after = step if (so.problems or step != "pex") else None
        so.seconds = round(time.time() - t0, 1)
        return so

    sch, gds = make_views(gen, params, out)
    so.files.update(schematic=str(sch), gds=str(gds))
    so.views = viewsmod.record(so.files)  # the GDS hashed as drawn, before DRC and LVS read it
    if upto == "layout":
        return stop("layout")

    so.drc = run_drc(gds, cell, out / "drc", kit)
    for tool, r in so.drc.items():
        if r["count"]:
            so.problems.append(f"DRC ({tool}): {r['count']} errors: {r['errors']}; log {r['log']}")
    if gen.rings(params):
        so.ringcheck = run_ringcheck(gds, cell)
        so.problems += [f"ring check: {p}" for p in so.ringcheck["problems"]]
    if so.problems or upto == "drc":
        return stop("drc")

    so.lvs = run_lvs(gds, sch, cell, out / "lvs", kit, gen.ports(params))
    so.files["lvs_netlist"] = so.lvs["netlist"]
    if not so.lvs["match"]:
        so.problems.append("LVS: " + " | ".join(so.lvs["summary"]))
    if so.problems or upto == "lvs":
        return stop("lvs")

    rcx = extract_rc(gds, cell, out / "pex", kit)
    for src, name in ((Path(so.lvs["netlist"]), "lvs"), (rcx, "rcx")):
        dst = out / f"{cell}.{name}.spice"
        dst.write_text(src.read_text())
        so.files[f"{name}_netlist"] = str(dst)
    # Magic's records of the same extraction, which the R+C netlist's capacitances are held to
    ext, records = out / f"{cell}.rcx.ext", rcx.parent / f"{cell}.ext"
    if not records.is_file():
        raise ToolError(f"Magic wrote no extraction records {records} for {cell}: the R+C netlist cannot be checked")
    ext.write_text(records.read_text())
    so.files["rcx_ext"] = str(ext)
    # What is handed on as the R+C netlist must be the R+C extraction of the layout signed off above:
    # the same GDS bytes, Magic's netlist with parasitics, the transistors that passed LVS.
    drawn = so.views["gds"]["sha256"]
    so.views = viewsmod.record(so.files)
    if so.views["gds"]["sha256"] != drawn:
        so.problems.append(f"R+C view: {gds.name} changed between drawing (DRC, LVS) and the R+C extraction "
                           f"(sha256 {drawn[:12]} then {so.views['gds']['sha256'][:12]})")
    rcx_file, lvs_file = Path(so.files["rcx_netlist"]), Path(so.files["lvs_netlist"])
    so.problems += [f"R+C view: {p}" for p in viewsmod.rcx_problems(rcx_file, lvs_file, cell, gen.ports(params))]
    # each capacitance once: the netlist against Magic's records, which it was not written from
    so.problems += [f"R+C view: {p}" for p in parasitics.cap_problems(rcx_file, Path(so.files["rcx_ext"]), cell)]
    if not so.problems:
        so.views["rcx"]["facts"] = viewsmod.rcx_facts(rcx_file, cell)
        so.views["rcx"]["facts"]["records_pairs"] = len(parasitics.read_ext(Path(so.files["rcx_ext"])).pairs)
    return stop("pex")


def views(so: Signoff) -> dict[str, Path]:
    """The files a characterization reads: gds, sch, lvs, rcx; each must still be, byte for byte, the
    view the sign-off recorded under that name (an R+C figure is never made from another file)."""
    f = so.files
    out = {"gds": Path(f["gds"]), "sch": Path(f["schematic"]), "lvs": Path(f["lvs_netlist"]),
           "rcx": Path(f["rcx_netlist"]), "ext": Path(f["rcx_ext"])}
    for label, path in out.items():
        rec = so.views.get(label)
        if rec is None or viewsmod.digest(path) != rec["sha256"]:
            raise AlevelError(f"{so.cell}: the {label} view handed to the characterization ({path.name}) is not "
                              f"{viewsmod.WHAT.get(label, label)} the sign-off recorded"
                              + ("" if rec is None else f" ({Path(rec['file']).name}, sha256 {rec['sha256'][:12]})"))
    return out


def run_cell(name: str, values: dict[str, Any], out: Path, upto: str = "sim", kit: Kit | None = None) -> Signoff:
    """A primitive instance through sign-off and its characterization; summary.txt and results.json in out."""
    gen = library.generator(name)
    params = gen.make(**values)  # refused here, before anything is drawn
    kit = kit or load_kit()
    out = Path(out).resolve()
    for stale in ("results.json", "summary.txt"):
        (out / stale).unlink(missing_ok=True)
    say(f"{gen.name}: {gen.cell_name(params)} -> {out}")
    so = signoff(gen, params, out, kit, upto=min(upto, "pex", key=STEPS.index))
    say(f"  {so.line()}")
    if not so.stopped_after and upto == "sim" and gen.characterize is not None:
        say(f"{gen.name}: characterization")
        ch = gen.characterize(params, views(so), out / "char", kit)
        # a figure beyond its limit fails the run unless the open-figures list holds it (listed miss)
        listed, unlisted = judge_primitive(gen.name, ch.misses, ch.judged, default=params == gen.make())
        so.characterization = {"lines": ch.lines, "figures": ch.figures, "problems": ch.problems,
                               "misses": ch.misses, "judged": list(ch.judged)}
        so.listed_misses = listed
        so.problems += [f"{gen.name}: {p}" for p in ch.problems + unlisted]
    (out / "results.json").write_text(json.dumps(so.to_json(), indent=1, default=str))
    lines = [f"{so.cell} ({gen.name}, {', '.join(f'{k}={v}' for k, v in so.params.items())})", f"  {so.line()}"]
    lines += [f"  {line}" for line in so.characterization.get("lines", [])]
    lines += [f"  LISTED MISS: {m}" for m in so.listed_misses]
    if so.stopped_after:
        lines.append(f"  stopped after {so.stopped_after}")
    lines += [f"  PROBLEM: {p}" for p in so.problems]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    return so
