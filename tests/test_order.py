"""Single items and order: a gate fed many values fails on the one just past its limit wherever it
stands, and every helper that picks a worst, least or greatest value picks the right one.

The inputs are synthetic (figures, bench results and waveforms built here): no simulation runs.
Each helper is fed unequal values in both orders, so that a min put for a max (or the reverse) or a
pick by position fails. The DRC gate's two decks run for real on small layouts drawn here, each
broken just past a rule that only one deck checks.
"""
from __future__ import annotations

import statistics
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import hdl21 as h
import klayout.db as kdb
import numpy as np
import pytest

from alevel import flow
from alevel import kit as K
from alevel import spec as specmod
from alevel.blocks.ssls import window as wmod
from alevel.blocks.ssls.benches import held, pattern, plan, static
from alevel.sim import cv as simcv  # the C-V method every MOS capacitor shares
from alevel.primitives import latch_caps, moscap_cv
from alevel.blocks.ssls.benches.common import Case
from alevel.blocks.ssls.benches.delay import DelayResult
from alevel.blocks.ssls import datasheet as ds
from alevel.primitives import mos
from alevel.primitives.base import Generator
from alevel.spec import Figure
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from alevel.sim import checks  # agreement and mismatch tails, shared by every block

DUT = Path("ssls.sch.spice")
PAST, INSIDE = 1.001, 0.999  # just past / just inside a max limit (a min limit: the reverse)


@pytest.fixture(scope="module")
def sp():
    return specmod.load_spec(SSLS_TABLE)


def with_sense(sp: specmod.Spec, row_id: str, sense: str) -> specmod.Spec:
    """The table with one row's sense changed: every row of ssls's table is a max row, and each
    helper must judge a min row the other way round."""
    rows = dict(sp.rows)
    rows[row_id] = replace(rows[row_id], sense=sense)
    return replace(sp, rows=rows)


def fig(row: str, value, corner: str = "tt", temp: float = 27, netlist: str = "sch", what: str = "fall",
        **kw) -> Figure:
    return Figure(row, value, "", None, corner, temp, 1.2, netlist, what, **kw)


def row_line(lines: list[str], row_id: str) -> list[str]:
    """The cells of a table line that starts with the row id."""
    (line,) = [l for l in lines if l.startswith(f"| {row_id} |")]
    return [c.strip() for c in line.strip().strip("|").split("|")]


# --------------------------------------------------------------------------- a check over corners
@pytest.mark.parametrize("sense", ["max", "min"])
@pytest.mark.parametrize("where", [0, 7, 14])  # the first, a middle and the last of the 15 corners
@pytest.mark.parametrize("past", [True, False])
def test_one_corner_just_past_fails_the_row_wherever_it_stands(sp, sense, where, past):
    """15 corners fed values (not pass flags): all well inside but one, which sits just past the
    limit (a max row just above, a min row just below) or just inside. Only that figure fails, and
    with it the row's verdict (the table line, the open-list audit); just inside, all pass. The
    table names that corner as the worst in either case: it is the nearest to failing."""
    s = with_sense(sp, "delay", sense)
    lim = s.row("delay").limit
    corners = s.full_corners
    assert len(corners) == 15
    # the rest unequal and well inside: a max row 30..86 % of the limit, a min row 2..3.4x it
    rest = [(0.3 + 0.04 * i) if sense == "max" else (2.0 + 0.1 * i) for i in range(len(corners))]
    edge = (PAST if past else INSIDE) if sense == "max" else (INSIDE if past else PAST)
    values = [lim * (edge if i == where else r) for i, r in enumerate(rest)]
    figs = specmod.check([fig("delay", v, k, t, "rcx") for v, (k, t) in zip(values, corners)], s)

    assert [not f.pass_ for f in figs] == [past and i == where for i in range(len(figs))]
    planted = figs[where]
    assert ds.worst_figure(s.row("delay"), figs) is planted
    cells = row_line(ds.table_rows(SimpleNamespace(figures=figs), s), "delay")
    assert cells[-1] == ("FAIL" if past else "pass")
    assert cells[5].startswith(f"{planted.corner}/{planted.temp:g} C"), cells
    problems = [p for p in specmod.audit_open(s, [], figs) if "'delay'" in p]
    if past:
        assert len(problems) == 1 and f"{planted.corner}/{planted.temp:g}C/rcx" in problems[0], problems
    else:
        assert problems == []


# --------------------------------------------------------------------------- the static rows
def _static(ivddh_high, ivddh_low, iin_high, iin_low) -> static.StaticResult:
    return static.StaticResult(Case("static", "ff", 125, "sch", DUT), {
        "ivddh_high": ivddh_high, "ivddh_low": ivddh_low, "iin_high": iin_high, "iin_low": iin_low,
        "out_high": 1.8, "out_low": 0.0})


@pytest.mark.parametrize("row", ["static_current", "input_current"])
@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("sign", [1, -1])  # a current out of the pin counts as much as one into it
def test_static_row_with_only_one_state_just_past_fails(sp, row, state, sign):
    lim = sp.row(row).limit
    key = {"static_current": "ivddh", "input_current": "iin"}[row] + f"_{state}"
    for factor, fails in ((PAST, True), (INSIDE, False)):
        meas = {"ivddh_high": 0.5 * lim, "ivddh_low": 0.4 * lim, "iin_high": 0.3 * lim, "iin_low": -0.2 * lim}
        meas[key] = sign * factor * lim
        figs, _ = plan.figures([_static(**meas)], sp)
        mine = [f for f in figs if f.row == row]
        assert {f.what: f.pass_ for f in mine} == {"IN high": state != "high" or not fails,
                                                  "IN low": state != "low" or not fails}
        assert all(f.pass_ for f in figs if f.row != row)
        w = ds.worst_figure(sp.row(row), mine)
        assert w.what == f"IN {state}" and w.value == pytest.approx(factor * lim)
        cells = row_line(ds.table_rows(SimpleNamespace(figures=figs), sp), row)
        assert cells[-1] == ("FAIL" if fails else "pass")
        assert any(f"'{row}' fails IN {state}" in p for p in specmod.audit_open(sp, [], figs)) is fails


# --------------------------------------------------------------------------- after the held period
@pytest.mark.parametrize("bench", ["powerup", "hold"])
@pytest.mark.parametrize("edge", ["tplh", "tphl"])
def test_edge_after_the_held_period_just_past_the_delay_limit_fails(sp, bench, edge):
    """The edges the powerup and hold rows ask for after the held period are held against the delay
    limit: one of them just past it fails that figure and the row's edges line; just inside passes."""
    lim = sp.row("delay").limit
    for factor, fails in ((PAST, True), (INSIDE, False)):
        meas = {"out_max": 0.05, "tplh": 0.4 * lim, "tphl": 0.6 * lim}
        meas[edge] = factor * lim
        r = held.HeldResult(Case(bench, "tt", 125, "sch", DUT), meas, None)
        figs, _ = plan.figures([r], sp)
        edges = {f.what: f for f in figs if f.against == "delay"}
        name = {"tplh": "rise after", "tphl": "fall after"}[edge]
        assert edges[name].limit == lim and edges[name].pass_ is not fails
        assert all(f.pass_ for f in figs if f is not edges[name])
        assert ds.worst_figure(sp.row("delay"), list(edges.values())) is edges[name]
        (line,) = [l for l in ds.table_rows(SimpleNamespace(figures=figs), sp) if l.startswith(f"| {bench}: edges after")]
        assert line.rstrip().endswith("FAIL |" if fails else "pass |") and f"({name})" in line
        assert row_line(ds.table_rows(SimpleNamespace(figures=figs), sp), bench)[-1] == ("FAIL" if fails else "pass")


# --------------------------------------------------------------------------- one DRC deck of two
@h.paramclass
class DrcCase:
    """A drawn nfet with a loose poly pad beside its diffusion and a met1 bar above it."""

    gap = h.Param(dtype=float, desc="poly pad to the diffusion, um (poly.4: 0.075)", default=0.075)
    bar = h.Param(dtype=float, desc="met1 bar length, um (on the 5 nm grid or not)", default=1.005)


CELL = "order_drc"
SPEC = mos.MosSpec("n", 1.0, 0.15)


def _draw(p: DrcCase, **_) -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = mos.DBU
    cell = ly.create_cell(CELL)
    mos.draw_mos(cell, SPEC)
    um = lambda v: round(v / mos.DBU)  # noqa: E731
    diff = kdb.Region(cell.begin_shapes_rec(ly.layer(K.DIFF.layer, K.DIFF.datatype))).bbox()
    top = cell.bbox().top
    cell.shapes(ly.layer(K.POLY.layer, K.POLY.datatype)).insert(
        kdb.Box(diff.right + um(p.gap), diff.bottom, diff.right + um(p.gap) + um(0.5), diff.top))
    cell.shapes(ly.layer(K.MET1.layer, K.MET1.datatype)).insert(kdb.Box(0, top + um(1.0), um(p.bar), top + um(1.5)))
    return ly


DRC_GEN = Generator(CELL, DrcCase, lambda p: p, lambda p: CELL, lambda p: mos.hdl21_module(SPEC, CELL), _draw,
                    lambda p: ("d", "g", "s", "b"), "a device beside a poly pad and a met1 bar (DRC gate test)")


@pytest.mark.parametrize("params, broken", [
    # poly.4 (poly to diffusion) is checked by Magic only; the manufacturing grid by KLayout only
    (dict(gap=K.rule("poly.4") - K.GRID, bar=1.0 + K.GRID), "magic"),
    (dict(gap=K.rule("poly.4"), bar=1.0 + K.GRID / 5), "klayout"),  # 1 nm off the grid
    (dict(gap=K.rule("poly.4"), bar=1.0 + K.GRID), None),  # both just inside: clean
], ids=["magic-only", "klayout-only", "clean"])
def test_one_deck_failing_fails_the_drc_gate(kit, tmp_path, params, broken):
    """The flow's DRC gate runs both decks; either one finding an error stops the run there, the
    other's clean count notwithstanding."""
    so = flow.signoff(DRC_GEN, DrcCase(**params), tmp_path / "so", kit, upto="pex" if broken else "drc")
    counts = {deck: r["count"] for deck, r in so.drc.items()}
    assert set(counts) == {"magic", "klayout"}
    if broken is None:
        assert counts == {"magic": 0, "klayout": 0} and so.problems == [], so.problems
        return
    other = ({"magic", "klayout"} - {broken}).pop()
    assert counts[broken] > 0 and counts[other] == 0, so.drc
    assert len(so.problems) == 1 and so.problems[0].startswith(f"DRC ({broken})"), so.problems
    want = "poly.4" if broken == "magic" else "OFFGRID"
    assert any(want in rule for rule, _ in so.drc[broken]["errors"]), so.drc[broken]["errors"]
    assert so.stopped_after == "drc" and not so.lvs and "lvs_netlist" not in so.files


# --------------------------------------------------------------------------- worst, least, greatest
@pytest.mark.parametrize("sense, pick", [("max", max), ("min", min), ("none", lambda vs: max(vs, key=abs))])
def test_worst_figure_in_both_orders(sp, sense, pick):
    row = replace(sp.row("delay"), sense=sense)
    vals = [0.4e-9, -0.9e-9, 0.7e-9] if sense == "none" else [0.4e-9, 0.9e-9, 0.7e-9]
    for order in (vals, vals[::-1], vals[1:] + vals[:1]):
        figs = [fig("delay", v, corner=c) for v, c in zip(order, ("tt", "ss", "ff"))]
        w = ds.worst_figure(row, figs)
        assert w.value == pick(vals) and w is next(f for f in figs if f.value == pick(vals))
        assert ds.worst(row, figs) == pick(vals)
    # a missing figure is the worst, wherever it stands
    for i in range(3):
        figs = [fig("delay", None if j == i else v) for j, v in enumerate(vals)]
        assert ds.worst_figure(row, figs) is figs[i] and ds.worst(row, figs) is None


def test_pattern_worst_delay_in_both_orders():
    case = Case("pattern", "tt", 27, "sch", DUT)
    edges = [pattern.Edge(1, True, 1.2, 3e-10), pattern.Edge(3, True, 1.2, 5e-10), pattern.Edge(5, True, 1.5, 9e-10),
             pattern.Edge(2, False, 1.2, 8e-10), pattern.Edge(4, False, 1.2, 2e-10)]
    for order in (edges, edges[::-1]):
        r = pattern.PatternResult(case, 0, [], 0.1, order, None)
        assert r.worst_delay(True, 1.2) == 5e-10  # not the 1.5 V edge, not the fall
        assert r.worst_delay(False, 1.2) == 8e-10
        assert r.worst_delay(True, 1.5) == 9e-10
        assert r.worst_delay(True, 1.8) is None  # no such edge
    gone = edges + [pattern.Edge(6, False, 1.2, None)]
    for order in (gone, gone[::-1]):
        assert pattern.PatternResult(case, 0, [], 0.1, order, None).worst_delay(False, 1.2) is None


def _stepped(b: list[int], outs: list[float], vl: float = 1.2):
    """IN and OUT that hold each bit's level over the whole bit (OUT at outs[k] in bit k)."""
    t, vin, vout = [0.0], [0.0], [0.0]
    for k, (bit, o) in enumerate(zip(b, outs)):
        t0 = pattern.T0 + k * pattern.TBIT
        t += [t0 + 2e-12, t0 + pattern.TBIT - 0.5e-12]
        vin += [bit * vl] * 2
        vout += [o] * 2
    return np.array(t), np.array(vin), np.array(vout)


@pytest.mark.parametrize("least, other", [(0.05, 0.10), (-0.02, 0.10)])
def test_pattern_least_margin_in_both_orders(least, other):
    """The pattern's worst sample margin is the least of all bits' margins, wherever that bit is."""
    b = [1, 0, 1, 0, 1, 0, 1, 0]
    vddh = 1.8
    for i, j in ((0, 5), (5, 0), (2, 7), (7, 2)):
        margins = [0.18] * len(b)
        margins[i], margins[j] = least, other
        outs = [pattern.HIGH * vddh + m if bit else pattern.LOW * vddh - m for bit, m in zip(b, margins)]
        errors, failed, margin, _ = pattern.analyse_wave(*_stepped(b, outs), vddh, b)
        assert margin == pytest.approx(least, abs=1e-9), (i, j, margin)
        assert failed == ([i] if least < 0 else []) and errors == len(failed)


@pytest.mark.parametrize("sense", ["max", "min"])
def test_tails_in_both_senses_and_orders(sp, sense):
    """Mean + 4.5 sigma of a max row, mean - 4.5 sigma of a min row; the order of the samples and
    of the groups changes nothing."""
    s = with_sense(sp, "delay", sense)
    n, k = s.conditions["mc_gate_samples"], s.conditions["mc_sigmas"]
    vals = [0.5e-9 + 0.01e-9 * ((7 * i) % n) for i in range(n)]
    mean, sd = statistics.fmean(vals), statistics.stdev(vals)
    want = mean + k * sd if sense == "max" else mean - k * sd
    for order in (vals, vals[::-1]):
        group = [fig("delay", v, f"fs_mm#{i + 1}", -40, "rcx") for i, v in enumerate(order)]
        other = [fig("delay", 2 * v, f"ss_mm#{i + 1}", -40, "rcx") for i, v in enumerate(order)]
        for figs in (group + other, other + group):
            tails = {t.corner: t for t in checks.tails(figs, s)}
            assert tails["fs_mm#tail"].value == pytest.approx(want, rel=1e-12)
            assert tails["ss_mm#tail"].value == pytest.approx(2 * want if sense == "max" else 2 * mean - k * 2 * sd)
    # the edges after a held period are judged by the row they are held against (delay), not their own
    edges = [fig("powerup", v, f"sf_mm#{i + 1}", -40, "sch", "fall after", against="delay") for i, v in enumerate(vals)]
    (t,) = checks.tails(edges, s)
    assert t.value == pytest.approx(want, rel=1e-12) and t.against == "delay"


@pytest.mark.parametrize("sense", ["max", "min"])
def test_mc_lines_worst_and_tail_in_both_orders(sp, sense):
    s = with_sense(sp, "delay", sense)
    n, k = s.conditions["mc_gate_samples"], s.conditions["mc_sigmas"]
    vals = [0.5e-9 + 0.01e-9 * ((11 * i) % n) for i in range(n)]
    mean, sd = statistics.fmean(vals), statistics.stdev(vals)
    for order in (vals, vals[::-1]):
        figs = specmod.check([fig("delay", v, f"fs_mm#{i + 1}", -40, "rcx") for i, v in enumerate(order)], s)
        (line,) = [l for l in ds.mc_lines(SimpleNamespace(figures=figs), s)[2:]]
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        assert cells[7] == ds._val(max(vals) if sense == "max" else min(vals), "s"), cells
        assert cells[8] == ds._val(mean + k * sd if sense == "max" else mean - k * sd, "s"), cells
        assert cells[5] == ds._val(mean, "s")


def test_window_worst_in_both_orders(sp):
    """The window keeps, per row and point, the figure nearest to failing: the largest share of the
    limit for a max row, the smallest value for a min row, a missing one first; the edges after the
    held period compete with the held level by their share of the delay limit."""
    p = wmod.Point("mp3", 0.5, 0.42)
    where = {"window:a": [p]}

    def worst(figs, s):
        (o,) = wmod.outcomes_of(specmod.check(figs, s), s, where)
        return o.worst

    lim = sp.row("delay").limit
    d = [fig("delay", v * lim, k, t, "window:a") for v, (k, t) in ((0.6, ("ss", -40)), (0.9, ("fs", -40)), (0.7, ("tt", 27)))]
    for order in (d, d[::-1]):
        assert worst(order, sp)["delay"][:3] == (0.9 * lim, "fall", "fs/-40")
        assert worst(order, with_sense(sp, "delay", "min"))["delay"][:3] == (0.6 * lim, "fall", "ss/-40")
        gone = order + [fig("delay", None, "ff", 125, "window:a")]
        for o2 in (gone, gone[::-1]):
            assert worst(o2, sp)["delay"][0] is None
    # powerup: the held level (V, against 0.18 V) and the fall after (s, against the delay limit)
    lvl = sp.row("powerup").limit
    for held_share, edge_share, want in ((0.5, 0.8, "fall after"), (0.8, 0.5, "OUT held")):
        figs = [fig("powerup", held_share * lvl, "ss", -40, "window:a", "OUT held"),
                fig("powerup", edge_share * lim, "ss", -40, "window:a", "fall after", against="delay")]
        for order in (figs, figs[::-1]):
            assert worst(order, sp)["powerup"][1] == want


def test_window_nearness_sides():
    row = specmod.load_spec(SSLS_TABLE).row("delay")
    assert wmod.nearness(1.001e-9, row) > 1 > wmod.nearness(0.999e-9, row)
    low = replace(row, sense="min")
    assert wmod.nearness(0.999e-9, low) > 1 > wmod.nearness(1.001e-9, low)
    assert wmod.nearness(None, row) is None


def test_moscap_worst_cv_in_both_orders(kit):
    """The moscap line quotes the worst AC-vs-charge disagreement of all its runs."""
    from alevel.primitives.moscap import GENERATOR

    p = GENERATOR.make()
    vgb = moscap_cv.bias_points()
    diffs = {("sch", "tt", 27.0): 0.001, ("rcx", "tt", 27.0): 0.002, ("sch", "ss", -40.0): 0.004,
             ("rcx", "ss", -40.0): 0.0005, ("sch", "ff", 125.0): 0.003, ("rcx", "ff", 125.0): 0.0015}
    for keys in (list(diffs), list(diffs)[::-1]):
        cvs = {}
        for view, corner, temp in keys:
            c = np.full(len(vgb), 10e-15) * (1.1 if view == "rcx" else 1.0)
            cvs[(view, corner, temp)] = moscap_cv.CV(view, corner, temp, vgb, c, c * (1 + diffs[(view, corner, temp)]))
        out = moscap_cv.summarize(p, cvs, kit)
        assert out.figures["methods_worst"] == pytest.approx(0.004 / 1.004, rel=1e-9)
        assert "agree within 0.40 %" in out.lines[-1]


def test_cv_agree_worst_point_in_both_orders():
    a = np.ones(5)
    for i in (0, 4):
        b = np.ones(5)
        b[i], b[4 - i] = 1.01, 1.002
        ok, worst = simcv.agree(a, b)
        assert worst == pytest.approx(0.01 / 1.01) and ok is (worst <= simcv.AGREE)
        assert simcv.agree(b, a)[1] == pytest.approx(worst)


def test_latch_caps_agree_worst_node_in_both_orders():
    for da, db in ((1.01, 1.002), (1.002, 1.01)):
        ok, worst = latch_caps.agree({"DA": 1.0, "DB": 1.0}, {"DA": da, "DB": db})
        assert worst == pytest.approx(0.01 / 1.01)
        assert latch_caps.agree({"DA": da, "DB": db}, {"DA": 1.0, "DB": 1.0})[1] == pytest.approx(worst)


def test_slowest_mismatch_sample_is_checked_in_both_orders():
    def res(seed, rise, fall):
        return DelayResult(Case("delay", "fs_mm", -40, "rcx", DUT, seed=seed), {"tplh": rise, "tphl": fall}, {}, Path("r"))

    rs = [res(1, 4e-10, 6e-10), res(2, 7e-10, 3e-10), res(3, 5e-10, 6.5e-10)]  # seed 2's rise is the slowest edge
    for order in (rs, rs[::-1]):
        assert [c.seed for c in plan.worst_sample_checks(order)] == [2]


def test_vc_settle_worst_in_both_orders():
    tb = pattern.TBIT
    for settle in ([0.2 * tb, 1.001 * tb], [1.001 * tb, 0.2 * tb]):
        assert plan._worst_settle(settle) == 1.001 * tb and not plan.recharged(settle)
    for settle in ([0.2 * tb, 0.999 * tb], [0.999 * tb, 0.2 * tb]):
        assert plan._worst_settle(settle) == 0.999 * tb and plan.recharged(settle)


def test_datasheet_widest_gaps_in_both_orders():
    """The static table's worst gap between .tran and .op, and each pairing's widest relative gap."""
    def run(method, **m):
        return {"bench": "static", "method": method, "corner": "tt", "temp": 27, "netlist": "sch", "seed": None, **m}

    base = dict(ivddh_high=1e-9, ivddh_low=1e-9, iin_high=1e-12, iin_low=-1e-12)
    for big, small in (("ivddh_high", "iin_low"), ("iin_low", "ivddh_high")):
        main = dict(base)
        main[big] *= 1.03
        main[small] *= 1.01
        rep = SimpleNamespace(runs=[run("main", **main), run("check", **base)])
        (line,) = [l for l in ds.static_table(rep, specmod.load_spec(SSLS_TABLE)) if l.startswith("| tt |")]
        assert line.rstrip().endswith("| 3.0% |"), line
    for order in ((1.01, 1.03, 1.02), (1.03, 1.02, 1.01)):
        rep = SimpleNamespace(crosscheck=[{"pairing": "delay~gear", "what": "x", "value": v * 1e-9, "check": 1e-9,
                                           "agree": True} for v in order])
        (line,) = ds.check_lines(rep)
        assert "widest relative gap 3.00%" in line, line


def test_datasheet_largest_duty_cycle_distortion_in_both_orders(tmp_path):
    from alevel.blocks.ssls.flow import SslsReport as Report

    sp = specmod.load_spec(SSLS_TABLE)
    for vals in ((20e-12, -70e-12, 50e-12), (50e-12, -70e-12, 20e-12)):
        rep = Report("ssls", tmp_path, True, jobs=1)
        rep.figures = specmod.check([fig("dcd", v, c, 27, "sch", "rise-fall") for v, c in zip(vals, ("tt", "ss", "ff"))], sp)
        text = ds.write_datasheet(rep, sp).read_text()
        assert "the largest in size is -70 ps at ss/27 C" in text, [l for l in text.splitlines() if "Duty" in l]


def test_hand_largest_leakage_paths_in_both_orders():
    """The static estimates name the three largest paths by magnitude, largest first."""
    from alevel.blocks.ssls import hand
    from alevel.blocks.ssls.benches import devices

    sp = specmod.load_spec(SSLS_TABLE)

    def state(currents):
        return {n: {"i": {t: currents.get(n, {}).get(t, 0.0) for t in devices.TERMINALS}, "c": {}}
                for n in devices.ssls.CONNECTIONS}

    for a, b in ((-5e-10, 3e-10), (3e-10, -5e-10)):
        st = state({"MP2": {"s": a}, "MP4": {"s": b}, "MN4": {"d": 2e-10}, "MPC": {"d": 1e-10}})
        key = f"{hand.LEAK_CORNER[0]}/{hand.LEAK_CORNER[1]:g}"
        rep = SimpleNamespace(short=True, states={key: {"IN high": st, "IN low": st}}, runs=[
            {"bench": "static", "corner": hand.LEAK_CORNER[0], "temp": hand.LEAK_CORNER[1], "method": "main",
             "seed": None, "netlist": "sch", "ivddh_high": 1e-9, "ivddh_low": 1e-9, "iin_high": 1e-12, "iin_low": 1e-12}])
        (e,) = [e for e in hand.static_estimates(rep, sp) if e.key == "ivddh_high"]
        named = e.how.split("largest: ")[1].split(", ")
        big, mid = ("MP2", "MP4") if abs(a) > abs(b) else ("MP4", "MP2")
        assert [n.split()[0] for n in named] == [big, mid, "MN4"], e.how


def test_held_decks_take_the_highest_out(kit, tmp_path):
    """The held level is OUT's highest point in the held period (a MIN would hide a bump)."""
    dut = tmp_path / "ssls.sch.spice"
    dut.write_text(".subckt ssls IN OUT VDDH VSS\n.ends\n")
    for bench in ("powerup", "hold"):
        text = held.deck(Case(bench, "tt", 27, "sch", dut), kit, 1e-9)
        (line,) = [l for l in text.splitlines() if l.startswith(".meas") and " out_max " in f" {l} "]
        assert " MAX v(out) " in f" {line} ", line
