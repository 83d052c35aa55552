"""LVS sees the interface and the sizes: damaged copies of every cell's schematic must fail it.

Every cell of the library (ssls and each primitive's default instance) is drawn and netlisted by
its own generator and extracted once, in its declared port order. Copies of its schematic netlist
are then damaged as text, and LVS alone judges each copy:

  - one device's W, and in another copy its L, just past the tolerance that the kit's netgen setup
    declares for that device (read from the setup file), on both sides: a property error;
  - the same change just inside the tolerance: a match;
  - two ports swapped in the schematic's `.subckt` line, and in the layout netlist's: the port order.

netgen merges parallel devices (the fingers of one device, the units of a MOS-cap array) and judges
the merged width, so the damaged device is one that nothing else is in parallel with; where every
device has a parallel twin (the MOS-cap array) the whole parallel group is scaled, which is one
device as netgen compares it. Each case's verdict line goes to <build>/ci_lvs/summary.txt, which
the session prints at its end.

The report parser is fed netgen reports of the project's own inverter cases (tests/cases/lvs_report_*),
each failing on one term alone; the gate's inputs are removed or garbled (a report cut short, a
missing netgen setup, Magic writing no netlist, garbled netlists on the command line).
"""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
import pytest

from alevel import kit as K
from alevel import library
from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit
from alevel.primitives import mos
from alevel.signoff import magic, subckt_ports
from alevel.signoff.lvs import lvs, main as lvs_main
from alevel.signoff.magic import extract_lvs
from alevel.signoff.netgen import (
    MOS_DEVICES, mos_tolerances, netgen_lvs, port_order, read_report, setup_tolerances,
)
from alevel.signoff.results import LvsResult

from conftest import CASES, CI_LVS, ROOT  # noqa: E402  (the session's `kit` fixture comes from conftest too)

PART = "LVS damages"  # where CI counts this file's time (conftest)

PROPERTY = "property errors (sizes)"
ORDER = "port order"
PASS = "LVS clean"
# (id, file damaged, property or ports, tolerance multiple (None: ports swapped), expected failed terms)
DAMAGES = [("original", "schematic", None, None, [])]
for _prop in ("w", "l"):
    for _k in (1.5, -1.5, 0.5, -0.5):
        DAMAGES.append((f"{_prop}{_k:+g}tol", "schematic", _prop, _k, [PROPERTY] if abs(_k) > 1 else []))
# A cell whose two halves are twins (the matched pair: A and B swap with DA/DB and GA/GB) gives netgen a
# symmetry it resolves by property value: a device sized past the tolerance is matched to its twin, so
# its pins fail as well as its sizes. The size damage must fail all the same, with both terms.
TWIN_HALVES = {"pair": "A and B are twins: DA, GA of one are DB, GB of the other"}
PINS = "pins"
DAMAGES += [("sch_ports_swapped", "schematic", "ports", None, [ORDER]),
            ("layout_ports_swapped", "layout netlist", "ports", None, [ORDER])]


# --------------------------------------------------------------------------- netlist text helpers
@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]  # d g s b
    model: str
    params: dict[str, str]


def devices(text: str) -> list[Device]:
    """The MOS instances of a SPICE netlist (Hdl21 writes each over `+` continuation lines)."""
    out = []
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
        if not models:
            continue
        i = models[0]
        params = dict(re.findall(r"(\w+)='?([^'\s]*)'?", " ".join(words[i + 1:])))
        out.append(Device(words[0], tuple(words[1:i]), words[i], params))
    return out


def pick_target(text: str) -> list[Device]:
    """The devices to scale for one device's size change that netgen judges unmerged.

    Devices in parallel (same model, gate, body and source/drain pair) are merged by netgen and
    compared by their summed width; so the target is the first device with no parallel twin, or,
    where every device has one, the smallest parallel group (all of it: one device to netgen)."""
    groups: dict[tuple, list[Device]] = {}
    for d in devices(text):
        dr, g, s, b = d.nodes
        groups.setdefault((d.model, frozenset((dr, s)), g, b), []).append(d)
    assert groups, "no MOS device in the schematic"
    return min(groups.values(), key=len)  # min keeps file order among equals


def scale(text: str, target: list[Device], prop: str, factor: float) -> tuple[str, list[tuple[str, float, float]]]:
    """`prop` (w or l) of each target instance times `factor`, in the instance's own lines only."""
    changes = []
    for dev in target:
        m = re.search(rf"^{re.escape(dev.name)}\b.*\n(?:[ \t]*\+.*\n)*", text, re.M)
        assert m, f"instance {dev.name} not found"
        block = m.group(0)
        pm = re.search(rf"(?<=\s){prop}='?([0-9.eE+-]+)'?(?=\s)", block)
        assert pm, f"{dev.name} has no {prop}= parameter"
        old = float(pm.group(1))
        new = float(f"{old * factor:.10g}")
        block2 = block[:pm.start()] + f"{prop}='{new:.10g}'" + block[pm.end():]
        text = text[:m.start()] + block2 + text[m.end():]
        changes.append((dev.name, old, new))
    return text, changes


def swap_ports(text: str, cell: str, i: int = 0, j: int = 1) -> str:
    """Ports i and j swapped in the `.subckt cell` line (its continuation lines included)."""
    m = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}\b(.*\n(?:[ \t]*\+.*\n)*)", text, re.M | re.I)
    assert m, f"no .subckt {cell}"
    ports = [w for w in m.group(1).split() if w != "+"]
    assert all("=" not in p for p in ports), ports
    ports[i], ports[j] = ports[j], ports[i]
    head = text[m.start():m.start(1)]
    return text[:m.start()] + head + " " + " ".join(ports) + "\n" + text[m.end():]


# --------------------------------------------------------------------------- every cell, extracted once
@dataclass
class Views:
    family: str
    cell: str
    ports: tuple[str, ...]
    gds: Path
    sch: Path
    layout: Path  # the extraction in the declared order


@pytest.fixture(scope="session")
def views(kit, tmp_path_factory) -> dict[str, Views]:
    """Each cell's schematic and GDS from its generator, and one extraction in its declared order."""
    root = tmp_path_factory.mktemp("lvs_views")
    out = {}
    for family in library.CELLS:
        gen = library.generator(family)
        params = gen.make()
        cell = gen.cell_name(params)
        d = root / cell
        d.mkdir()
        sch, gds = d / f"{cell}.sch.spice", d / f"{cell}.gds"
        with sch.open("w") as f:
            h.netlist(gen.schematic(params), f, fmt="spice")
        gen.draw(params).write(str(gds))
        ports = tuple(gen.ports(params))
        out[family] = Views(family, cell, ports, gds, sch, extract_lvs(gds, cell, d / "extract", kit, ports))
    return out


@dataclass
class Case:
    family: str
    cell: str
    damage: str
    file: str  # which file was damaged
    what: str
    expected: list[str]  # the terms that must fail (empty: a match)
    path: Path
    changed: bool  # the damaged copy differs from the original
    changes: list[tuple[str, float, float]]
    factor: float | None
    result: LvsResult | None = None
    error: str | None = None

    def verdict(self) -> str:
        if self.error is not None:
            return f"ERROR (no verdict): {self.error}"
        r = self.result
        if r.match:
            return PASS
        detail = [l.strip() for l in r.summary_lines if "delta=" in l or "MISMATCH" in l][:2]
        return f"LVS FAILED: {', '.join(r.failed_terms)}" + (f" [{'; '.join(detail)}]" if detail else "")

    def as_expected(self) -> bool:
        return self.error is None and self.changed == (self.damage != "original") \
            and self.result.failed_terms == self.expected

    def line(self) -> str:
        want = PASS if not self.expected else "LVS FAILED: " + ", ".join(self.expected)
        return (f"{'ok  ' if self.as_expected() else 'BAD '} {self.cell}: {self.file} {self.path.name}: {self.what}; "
                f"expected {want}; got {self.verdict()}")


@pytest.fixture(scope="session")
def damages(views, kit, tmp_path_factory) -> dict[tuple[str, str], Case]:
    """Every damage of DAMAGES on every cell, judged by LVS alone; the summary written once with all."""
    t0 = time.time()
    root = tmp_path_factory.mktemp("lvs_damages")
    tolerances = setup_tolerances(kit.netgen_setup)
    summary = CI_LVS / "summary.txt"
    summary.unlink(missing_ok=True)  # a summary of an earlier session must not stand for this one
    cases: dict[tuple[str, str], Case] = {}
    for family, v in views.items():
        original = v.sch.read_text()
        target = pick_target(original)
        model = target[0].model
        d = root / v.cell
        d.mkdir()
        for damage, file, prop, k, expected in DAMAGES:
            if family in TWIN_HALVES and expected == [PROPERTY]:
                expected = [PINS, PROPERTY]
            layout, text, changes, factor = v.layout, original, [], None
            if prop in ("w", "l"):
                tol = tolerances[model][prop]
                factor = 1 + k * tol
                text, changes = scale(original, target, prop, factor)
                names = ", ".join(t.name for t in target)
                what = (f"{prop.upper()} of {names} ({model.removeprefix('sky130_fd_pr__')}) x {factor:.4g} "
                        f"({k:+g} x the setup's tolerance {tol:g})")
                path = d / f"{damage}.sch.spice"
            elif file == "schematic" and prop == "ports":
                text = swap_ports(original, v.cell)
                what = f"ports {v.ports[0]} and {v.ports[1]} swapped in the .subckt line"
                path = d / f"{damage}.sch.spice"
            elif prop == "ports":  # the layout netlist's .subckt line
                lay_text = v.layout.read_text()
                layout = d / f"{damage}.lvs.spice"
                layout.write_text(swap_ports(lay_text, v.cell))
                what = f"ports {v.ports[0]} and {v.ports[1]} swapped in the .subckt line"
                path = layout
            else:
                what, path = "none (the generator's own netlist)", d / "original.sch.spice"
            changed = (layout.read_text() != v.layout.read_text()) if file == "layout netlist" else text != original
            sch = v.sch if file == "layout netlist" else path
            if file == "schematic":
                path.write_text(text)
            case = Case(family, v.cell, damage, file, what, expected, path, changed, changes, factor)
            try:
                case.result = netgen_lvs(layout, sch, v.cell, d / damage, kit, ports=v.ports)
            except AlevelError as e:  # an error is no verdict: the case fails its test
                case.error = str(e)
            cases[family, damage] = case
    seconds = time.time() - t0
    tol_text = "; ".join(f"{dev.removeprefix('sky130_fd_pr__')} W {t['w']:g} L {t['l']:g}"
                         for dev, t in mos_tolerances(kit).items())
    good = sum(c.as_expected() for c in cases.values())
    lines = [f"{len(cases)} damaged copies of {len(views)} cells judged by LVS alone "
             f"(tolerances from the kit's netgen setup: {tol_text}); {good} as expected; {seconds:.1f} s"]
    lines += [c.line() for c in cases.values()]
    CI_LVS.mkdir(parents=True, exist_ok=True)
    summary.write_text("\n".join(lines) + "\n")
    return cases


@pytest.mark.parametrize("damage", [d[0] for d in DAMAGES])
@pytest.mark.parametrize("family", list(library.CELLS))
def test_lvs_damage(family, damage, damages):
    c = damages[family, damage]
    assert c.error is None, c.line()
    if damage != "original":
        assert c.changed, f"the damage changed nothing: {c.line()}"
    else:
        assert not c.changed
    for name, old, new in c.changes:  # the size moved by exactly the factor, nothing else
        assert new != old and new / old == pytest.approx(c.factor, rel=1e-9), (name, old, new)
    assert c.result.failed_terms == c.expected, c.line()
    assert c.result.match == (not c.expected)


def test_damage_target_is_one_device_to_netgen(views):
    """The scaled devices have no parallel twin outside the group (netgen would merge it in)."""
    for v in views.values():
        text = v.sch.read_text()
        target = pick_target(text)
        keys = {(d.model, frozenset((d.nodes[0], d.nodes[2])), d.nodes[1], d.nodes[3]) for d in target}
        assert len(keys) == 1
        others = [d for d in devices(text) if d not in target
                  and (d.model, frozenset((d.nodes[0], d.nodes[2])), d.nodes[1], d.nodes[3]) in keys]
        assert others == [], (v.cell, others)


# --------------------------------------------------------------------------- the declared order
def test_declared_ports_of_every_cell():
    for family in library.CELLS:
        gen = library.generator(family)
        p = gen.make()
        assert library.declared_ports(gen.cell_name(p)) == tuple(gen.ports(p))
    ring = library.generator("ring")
    for kw in (dict(pin="VSS"), dict(met1=False), dict(met1=False, pin="X_1"), dict(kind="n", content_w=3.5)):
        p = ring.make(**kw)
        assert library.declared_ports(ring.cell_name(p)) == ("D", "G", "S", p.pin)
    latch = library.generator("latch")
    p = latch.make(nfa=1, nfb=3, w=0.5)
    assert library.declared_ports(latch.cell_name(p)) == ("DA", "DB", "S")


@pytest.mark.parametrize("name", ["nosuch", "SSLS", "latch_w100_l0p15_a2_b2", "ring_p_2x2_t0p29_B",
                                  "moscap_p_w2_l2_2x2_d_r_x", ""])
def test_declared_ports_unknown_cell(name):
    with pytest.raises(AlevelError, match="unknown cell"):
        library.declared_ports(name)


@pytest.mark.parametrize("declared, sch, lay, ok", [
    (("IN", "OUT"), ["IN", "OUT"], ["in", "out"], True),  # Magic may keep the drawn case
    (("IN", "OUT"), ["OUT", "IN"], ["IN", "OUT"], False),
    (("IN", "OUT"), ["IN", "OUT"], ["OUT", "IN"], False),
    (("IN", "OUT"), ["IN"], ["IN", "OUT"], False),
    (("IN", "OUT"), ["IN", "OUT"], ["IN", "OUT", "X"], False),
])
def test_port_order(declared, sch, lay, ok):
    got, lines = port_order(declared, sch, lay)
    assert got is ok
    if not ok:
        assert any("MISMATCH" in l and " ".join(declared) in l for l in lines), lines


def test_extraction_takes_the_declared_order_not_the_schematics(views, kit, tmp_path):
    """ssls with IN and OUT swapped in its schematic's .subckt line: the extraction keeps IN OUT VDDH
    VSS, and LVS fails on the port order alone (netgen alone would match them by name)."""
    v = views["ssls"]
    swapped = tmp_path / "ssls.sch.spice"
    swapped.write_text(swap_ports(v.sch.read_text(), v.cell))
    assert subckt_ports(swapped, v.cell)[:2] == ["OUT", "IN"]
    r = lvs(v.gds, swapped, v.cell, v.ports, tmp_path / "run", kit)
    assert [p.upper() for p in subckt_ports(r.layout_netlist, v.cell)] == list(v.ports)
    assert not r.match and r.failed_terms == [ORDER], str(r)
    alone = netgen_lvs(r.layout_netlist, swapped, v.cell, tmp_path / "netgen", kit)
    assert alone.failed_terms == ["port order not checked (no declared order given)"]  # netgen's terms pass


def test_a_declared_port_drawn_only_as_a_label_is_not_a_port(kit, tmp_path):
    """Magic's readspice would make a port of a label named in the stub: only pins are ports."""
    spec = mos.MosSpec("n", 1.0, 0.15)
    ly = kdb.Layout()
    ly.dbu = mos.DBU
    cell = ly.create_cell(spec.name)
    dev = mos.draw_mos(cell, spec)
    mos.add_pins(cell, dev)
    c = dev.rail("d").center()
    cell.shapes(ly.layer(K.LI_LABEL.layer, K.LI_LABEL.datatype)).insert(kdb.Text("X", kdb.Trans(c.x, c.y)))
    gds = tmp_path / "dev.gds"
    ly.write(str(gds))
    lay = extract_lvs(gds, spec.name, tmp_path, kit, ("D", "G", "S", "B", "X"))
    assert [p.upper() for p in subckt_ports(lay, spec.name)] == ["D", "G", "S", "B"]
    sch = tmp_path / "dev.sch.spice"
    m = h.Module(name=spec.name)
    m.d, m.g, m.s, m.b, m.x = h.Inout(), h.Inout(), h.Inout(), h.Inout(), h.Inout()
    m.dev = mos.hdl21_device(spec)(d=m.d, g=m.g, s=m.s, b=m.b)
    with sch.open("w") as f:
        h.netlist(m, f, fmt="spice")
    r = netgen_lvs(lay, sch, spec.name, tmp_path, kit, ports=("D", "G", "S", "B", "X"))
    assert not r.match and ORDER in r.failed_terms, str(r)


# --------------------------------------------------------------------------- the command line
def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "alevel.signoff.lvs", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_cli_full_match_and_swapped_ports(views, tmp_path):
    v = views["ssls"]
    ok = _cli(v.gds, v.sch, v.cell, "--run-dir", tmp_path / "ok")
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert ok.stdout.startswith("LVS clean: ssls")
    swapped = tmp_path / "swapped.sch.spice"
    swapped.write_text(swap_ports(v.sch.read_text(), v.cell))
    bad = _cli(v.gds, swapped, v.cell, "--run-dir", tmp_path / "bad")
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert bad.stdout.startswith("LVS FAILED: ssls: port order"), bad.stdout
    assert "schematic .subckt line gives (OUT IN VDDH VSS)" in bad.stdout


def test_cli_size_past_tolerance_exits_1(views, kit, tmp_path, capsys):
    v = views["ring"]
    text = v.sch.read_text()
    target = pick_target(text)
    tol = mos_tolerances(kit)[target[0].model]["w"]
    wide, _ = scale(text, target, "w", 1 + 1.5 * tol)
    sch = tmp_path / "wide.sch.spice"
    sch.write_text(wide)
    assert lvs_main([str(v.gds), str(sch), v.cell, "--run-dir", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"LVS FAILED: {v.cell}: {PROPERTY}") and "delta=" in out, out


def test_cli_ports_option_for_a_cell_the_library_does_not_make(tmp_path, capsys):
    # a device cell of the mos generator (not a library cell): its order comes from --ports
    spec = mos.MosSpec("p", 0.42, 0.15)
    ly = kdb.Layout()
    ly.dbu = mos.DBU
    cell = ly.create_cell(spec.name)
    mos.add_pins(cell, mos.draw_mos(cell, spec))
    gds = tmp_path / "dev.gds"
    ly.write(str(gds))
    sch = tmp_path / "dev.sch.spice"
    with sch.open("w") as f:
        h.netlist(mos.hdl21_module(spec), f, fmt="spice")
    assert lvs_main([str(gds), str(sch), spec.name, "--run-dir", str(tmp_path / "a"), "--ports", "d,g,s,b"]) == 0
    assert lvs_main([str(gds), str(sch), spec.name, "--run-dir", str(tmp_path / "b"), "--ports", "g,d,s,b"]) == 1
    assert "port order" in capsys.readouterr().out
    assert lvs_main([str(gds), str(sch), spec.name, "--run-dir", str(tmp_path / "c")]) == 2
    assert f"unknown cell '{spec.name}'" in capsys.readouterr().err


def _garbled_body(text: str) -> str:
    lines = text.splitlines(keepends=True)
    i = next(n for n, l in enumerate(lines) if l.lower().startswith(".ends"))
    return "".join(lines[:i] + ["%% this line means nothing to a SPICE reader ((( \n"] + lines[i:])


@pytest.mark.parametrize("bad", ["missing_gds", "missing_schematic", "unknown_cell", "no_subckt", "garbled_line",
                                 "no_ends", "binary", "library_cell_other_ports", "empty_ports", "not_a_gds"])
def test_cli_cannot_run_exits_2(bad, views, tmp_path, capsys):
    v = views["ssls"]
    gds, sch, cell, extra = v.gds, v.sch, v.cell, []
    text = v.sch.read_text()
    if bad == "missing_gds":
        gds, named = tmp_path / "absent.gds", "absent.gds"
    elif bad == "missing_schematic":
        sch, named = tmp_path / "absent.spice", "absent.spice"
    elif bad == "unknown_cell":
        cell, named = "no_such_cell", "no_such_cell"
    elif bad == "not_a_gds":
        gds, named = tmp_path / "junk.gds", "junk.gds"
        gds.write_text("not a GDS stream\n")
    else:
        sch, named = tmp_path / f"{bad}.spice", f"{bad}.spice"
        if bad == "no_subckt":
            sch.write_text("this is not a SPICE netlist\n")
        elif bad == "garbled_line":
            sch.write_text(_garbled_body(text))
        elif bad == "no_ends":
            sch.write_text(re.sub(r"(?im)^\.ends.*$", "", text))
        elif bad == "binary":
            sch.write_bytes(b"\x00\x01\x02 .subckt\xff\xfe" + bytes(range(256)))
        elif bad == "library_cell_other_ports":
            sch.write_text(text)
            extra, named = ["--ports", "OUT,IN,VDDH,VSS"], "differs from the order the library declares"
        elif bad == "empty_ports":
            sch.write_text(text)
            cell, extra, named = "other_cell", ["--ports", ""], "not SPICE node names"
    code = lvs_main([str(gds), str(sch), cell, "--run-dir", str(tmp_path / "run"), *extra])
    err = capsys.readouterr().err
    assert code == 2, err
    assert err.startswith("alevel.signoff.lvs: cannot run:") and named in err, err


def test_cli_missing_tool_exits_2(views, tmp_path, monkeypatch, capsys):
    v = views["ring"]
    monkeypatch.setenv("PATH", str(tmp_path))  # no magic, no netgen
    assert lvs_main([str(v.gds), str(v.sch), v.cell, "--run-dir", str(tmp_path / "run")]) == 2
    assert "magic is not on PATH" in capsys.readouterr().err


def test_cli_missing_kit_exits_2(views, tmp_path, monkeypatch, capsys):
    v = views["ring"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert lvs_main([str(v.gds), str(v.sch), v.cell, "--run-dir", str(tmp_path / "run")]) == 2
    assert "not found" in capsys.readouterr().err


def test_cli_usage_error_exits_2(capsys):
    with pytest.raises(SystemExit) as e:
        lvs_main(["only_one_argument"])
    assert e.value.code == 2


# --------------------------------------------------------------------------- the gate's inputs removed
def test_magic_writing_no_netlist_is_an_error(views, kit, tmp_path, monkeypatch):
    v = views["latch"]
    stale = tmp_path / f"{v.cell}.lvs.spice"
    shutil.copy(v.layout, stale)  # a netlist of an earlier run must not pass for this one
    monkeypatch.setattr(magic, "run_magic", lambda *a, **k: [])
    with pytest.raises(ToolError, match="Magic wrote no netlist"):
        extract_lvs(v.gds, v.cell, tmp_path, kit, v.ports)
    with pytest.raises(ToolError, match="Magic wrote no netlist"):
        lvs(v.gds, v.sch, v.cell, v.ports, tmp_path, kit)


class _NoSetupKit(Kit):
    """The kit, but its netgen setup is a file that does not exist."""

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / "no_such_setup.tcl"


def test_missing_netgen_setup_is_an_error(views, kit, tmp_path):
    nokit = _NoSetupKit(kit.name, kit.root)
    v = views["ring"]
    with pytest.raises(ToolError, match="netgen setup .*no_such_setup.tcl does not exist"):
        netgen_lvs(v.layout, v.sch, v.cell, tmp_path, nokit, ports=v.ports)
    with pytest.raises(ToolError, match="no_such_setup.tcl does not exist"):
        mos_tolerances(nokit)
    with pytest.raises(ToolError, match="does not exist"):
        lvs(v.gds, v.sch, v.cell, v.ports, tmp_path / "full", nokit)


def test_tolerances_are_read_from_the_setup(kit, tmp_path):
    tol = mos_tolerances(kit)
    assert set(tol) == set(MOS_DEVICES)
    for t in tol.values():
        assert set(t) == {"w", "l"} and all(0 < x < 0.1 for x in t.values()), t
    # another value in a copy of the setup is read as it stands, not typed here
    text = kit.netgen_setup.read_text()
    assert "tolerance {w 0.01} {l 0.01}" in text
    other = tmp_path / "wider.tcl"
    other.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.023} {l 0.031}"))
    got = setup_tolerances(other)
    assert got["sky130_fd_pr__nfet_01v8"] == {"w": 0.023, "l": 0.031}
    assert got["sky130_fd_pr__pfet_01v8"] == {"w": 0.023, "l": 0.031}


@pytest.mark.parametrize("garble", ["no_mos_tolerance", "unparsed_tolerance", "no_list"])
def test_setup_without_mos_tolerance_is_an_error(garble, kit, tmp_path):
    text = kit.netgen_setup.read_text()
    mos_block = re.compile(r"(lappend devices sky130_fd_pr__nfet_01v8\n(?:.*\n)*?)(?=#----)")
    block = mos_block.search(text)
    assert block, "the kit's setup has no MOS list"
    if garble == "no_mos_tolerance":
        new = re.sub(r".*tolerance.*\n", "", block.group(1))
        match = "declares no w or l tolerance for sky130_fd_pr__nfet_01v8"
    elif garble == "unparsed_tolerance":
        new = block.group(1).replace("tolerance {w 0.01} {l 0.01}", "tolerance w 0.01 l 0.01", 1)
        match = "unparsed tolerance line"
    else:  # the loop runs over a list that was never built
        new = block.group(1).replace("foreach dev $devices", "foreach dev $mosdevices", 1)
        match = "declares no w or l tolerance"
    assert new != block.group(1)
    kitdir = tmp_path / "nokit" / "libs.tech" / "netgen"
    kitdir.mkdir(parents=True)
    setup = kitdir / "nokit_setup.tcl"
    setup.write_text(text.replace(block.group(1), new))
    broken = Kit("nokit", tmp_path / "nokit")
    with pytest.raises(ToolError, match=match):
        mos_tolerances(broken)


# --------------------------------------------------------------------------- each term alone
ORDER_OK = (True, ["port order of both .subckt lines is the declared one"])


def _report(name: str, order=ORDER_OK) -> LvsResult:
    path = CASES / f"lvs_report_{name}.out"
    return read_report(path.read_text(), path, "", order)


def test_clean_report_matches():
    r = _report("clean")
    assert r.match and r.failed_terms == [] and r.final_line == "Final result: Circuits match uniquely."


@pytest.mark.parametrize("name, term", [
    ("property", PROPERTY),  # "Circuits match uniquely" with property errors
    ("pins", "pins"),
    ("blackbox", "black box"),
    ("netlists", "netlists do not match"),
])
def test_each_term_fails_alone(name, term):
    r = _report(name)
    assert not r.match and r.failed_terms == [term], r.failed_terms


def test_port_order_fails_alone():
    order = port_order(("A", "Y", "VPWR", "VGND"), ["Y", "A", "VPWR", "VGND"], ["A", "Y", "VPWR", "VGND"])
    r = _report("clean", order)
    assert not r.match and r.failed_terms == [ORDER]
    assert any("schematic .subckt line gives (Y A VPWR VGND)" in l for l in r.summary_lines)


def test_no_declared_order_does_not_match():
    r = _report("clean", None)
    assert not r.match and r.port_order_ok is None


def test_each_sign_of_property_errors_fails_alone():
    """The report's summary line, its per-device delta line and the run's log each fail it alone."""
    text = (CASES / "lvs_report_property.out").read_text()
    signs = re.compile(r"(?im)^.*(property errors|delta=).*$")
    assert len(signs.findall(text)) >= 3
    bare = signs.sub("", text)
    assert read_report(bare, "bare", "", ORDER_OK).failed_terms == []  # every sign gone: sizes clean
    for m in signs.finditer(text):  # one sign put back at a time
        one = bare.replace("Subcircuit pins:", m.group(0) + "\nSubcircuit pins:", 1)
        assert read_report(one, "one", "", ORDER_OK).failed_terms == [PROPERTY], m.group(0)
    log = "Final result: \nCircuits match uniquely.\nProperty errors were found.\nLVS Done.\n"
    assert read_report(bare, "bare", log, ORDER_OK).failed_terms == [PROPERTY]


@pytest.mark.parametrize("name, match", [
    ("truncated", "has no 'Final result:' line"),
    ("not_checked", "did not compare"),
])
def test_report_without_a_verdict_is_an_error(name, match):
    with pytest.raises(ToolError, match=match):
        _report(name)


def test_empty_report_is_an_error():
    with pytest.raises(ToolError, match="has no 'Final result:' line"):
        read_report("", "empty.out", "", ORDER_OK)


def test_real_report_cut_before_its_final_line_is_an_error(damages):
    report = damages["ssls", "original"].result.report_path
    lines = report.read_text().splitlines()
    last = max(i for i, l in enumerate(lines) if l.startswith("Final result:"))
    with pytest.raises(ToolError, match="has no 'Final result:' line"):
        read_report("\n".join(lines[:last]), report, "", ORDER_OK)


def test_netgen_log_without_its_end_is_an_error(views, kit, tmp_path, monkeypatch):
    """netgen stopped before "LVS Done." (killed, crashed mid-run): no verdict."""
    from alevel.signoff import netgen as netgen_mod

    real = netgen_mod.run_tool

    def cut_log(cmd, run_dir, log, kit):
        code = real(cmd, run_dir, log, kit)
        log.write_text(log.read_text().replace("LVS Done.", ""))
        return code

    monkeypatch.setattr(netgen_mod, "run_tool", cut_log)
    v = views["ring"]
    with pytest.raises(ToolError, match="stopped before its end line"):
        netgen_lvs(v.layout, v.sch, v.cell, tmp_path, kit, ports=v.ports)


def test_lvs_result_terms_each_alone():
    base = LvsResult(True, True, False, Path("r.out"), [], [], True, "Final result: Circuits match uniquely.")
    assert base.match
    for change, term in ((dict(netlists_match=False), "netlists do not match"), (dict(pins_ok=False), "pins"),
                         (dict(property_errors=True), PROPERTY), (dict(black_boxes=["x"]), "black box"),
                         (dict(port_order_ok=False), ORDER)):
        r = dataclasses.replace(base, **change)
        assert not r.match and r.failed_terms == [term]
