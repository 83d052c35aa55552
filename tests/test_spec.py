"""The spec table against the brief's own words, the checker's gates, and the open-figures audit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from alevel import spec as specmod
from alevel.benches import common, plan
from alevel.errors import SpecError
from alevel.spec import Figure, audit_open, check, holds, load_spec

from conftest import BRIEF, CASES


@pytest.fixture(scope="module")
def brief() -> str:
    if not BRIEF.is_file():
        raise FileNotFoundError(f"the brief {BRIEF} is missing: CI lays ../shared beside the clone")
    return " ".join(BRIEF.read_text().split())  # the brief wraps lines anywhere


def grab(text: str, pattern: str) -> tuple[float, ...]:
    m = re.search(pattern, text)
    assert m, f"the brief no longer says: {pattern}"
    return tuple(float(g) for g in m.groups())


@pytest.fixture(scope="module")
def sp():
    return load_spec()


def test_table_holds_the_briefs_numbers(brief, sp):
    c = sp.conditions
    ns, ff, vl = grab(brief, r"each edge delay of ([\d.]+) ns or less into ([\d.]+) fF at VDDL ([\d.]+) V")
    row = sp.row("delay")
    assert (row.brief, row.extra["load"], row.extra["vddl"]) == (pytest.approx(ns * 1e-9), pytest.approx(ff * 1e-15), [vl])

    na, temp = grab(brief, r"static VDDH current of ([\d.]+) nA or less in either state at (-?[\d]+) C")
    row = sp.row("static_current")
    assert (row.brief, row.extra["temp"]) == (pytest.approx(na * 1e-9), temp)

    (na,) = grab(brief, r"input pin current of ([\d.]+) nA or less once IN has settled")
    assert sp.row("input_current").brief == pytest.approx(na * 1e-9)

    rate, lo, hi = grab(brief, r"a correct ([\d.]+) Mb/s pattern with VDDL swept from ([\d.]+) to ([\d.]+) V")
    row = sp.row("pattern")
    assert (row.extra["rate"], row.extra["vddl"], row.brief) == (rate * 1e6, [lo, hi], 0)

    (us,) = grab(brief, r"OUT held low during a ([\d.]+) us VDDH ramp with IN low")
    assert sp.row("powerup").extra["ramp"] == pytest.approx(us * 1e-6)

    us, temp = grab(brief, r"OUT held low through ([\d.]+) us with IN low at (-?[\d]+) C")
    row = sp.row("hold")
    assert (row.extra["duration"], row.extra["temp"]) == (pytest.approx(us * 1e-6), temp)

    tmin, tmax = grab(brief, r"over (-?[\d]+) to (-?[\d]+) C")
    assert (c["temp_min"], c["temp_max"]) == (tmin, tmax)
    vin, vddh = grab(brief, r"translates IN from a ([\d.]+) V domain to a ([\d.]+) V VDDH domain")
    assert (c["vddl"], c["vddh"]) == (vin, vddh)
    (v10,) = grab(brief, r"VDDL down to ([\d.]+) V")
    assert sp.row("vddl_1v0").extra["vddl"] == [v10]
    (factor,) = grab(brief, r"by a factor of (\d+) at most")
    assert c["revision_factor"] == factor


def test_every_row_of_the_brief_stays(brief, sp):
    m = re.search(r"It has (\w+) binding rows", brief)
    assert m, "the brief no longer counts its binding rows"
    n = {"five": 5, "six": 6, "seven": 7}[m.group(1)]
    binding = [r for r in sp.rows.values() if r.binding]
    assert len(binding) == n
    stretch = {r.id for r in sp.rows.values() if not r.binding}
    assert stretch == {"vddl_1v0", "dcd"}  # "VDDL down to 1.0 V and duty-cycle distortion are stretch rows"
    for r in binding:  # no revision yet: the limit in force is the brief's figure
        assert r.limit == r.brief or (r.brief is None and r.brief_text), r.id


def test_code_uses_the_tables_values(sp):
    c = sp.conditions
    # CI runs typical and both ends of the temperature range; the full set is 15 PVT points
    temps = {t for _, t in sp.ci_corners}
    assert "tt" in {k for k, _ in sp.ci_corners}
    assert {c["temp_min"], c["temp_max"]} <= temps
    assert sorted(sp.full_corners) == sorted((k, t) for k in common.CORNERS for t in (c["temp_min"], 27, c["temp_max"]))
    # the benches take VDDH, VDDL, the load and the drive from the table
    cases = plan.cases(sp, {"sch": Path("x")}, short=True)
    nominal = [k for k in cases if k.bench != "delay" or k.vddl in sp.row("delay").extra["vddl"]]
    assert {(k.vddh, k.load, k.vddl) for k in nominal} == {(1.8, 20e-15, 1.2)}
    assert {k.vddl for k in cases if k.bench == "delay"} == {1.2, 1.0}
    assert c["drive"] == "1x" and {k.drive for k in cases if k.bench != "delay"} == {"1x"}
    assert common.EDGE == c["ideal_edge"] == 50e-12
    # Monte Carlo: mismatch sections at the corners that bound each bench, fixed seeds 1..N, and the
    # counts of issue 6 in the full run (200 for delay and power-up, 50 for pattern and hold)
    bounding = {"delay": ({"ss_mm", "fs_mm"}, c["temp_min"]), "powerup": ({"ss_mm", "sf_mm"}, c["temp_min"]),
                "pattern": ({"ss_mm", "fs_mm"}, c["temp_min"]), "hold": ({"ss_mm", "ff_mm"}, sp.row("hold").extra["temp"])}
    full = {"delay": 200, "powerup": 200, "pattern": 50, "hold": 50}
    for mcs in (sp.ci_mc, sp.full_mc):
        assert {m.bench for m in mcs} == set(bounding)
        for m in mcs:
            assert {k for k, _ in m.corners} == bounding[m.bench][0] and {t for _, t in m.corners} == {bounding[m.bench][1]}
    assert {m.bench: m.samples for m in sp.full_mc} == full
    assert {m.samples for m in sp.ci_mc} == {8}
    assert {m.bench: m.netlists for m in sp.full_mc} == {m.bench: m.netlists for m in sp.ci_mc}
    # a tail gates only with enough samples: CI's 8 are reported, the full run's gate
    assert c["mc_sigmas"] == 4.5 and 8 < c["mc_gate_samples"] <= 50
    # logic low of the held rows: 10 % of VDDH
    assert sp.row("powerup").limit == pytest.approx(c["logic_low"] * c["vddh"])
    assert sp.row("hold").limit == pytest.approx(c["logic_low"] * c["vddh"])
    # the edges after the held periods are held against the delay row
    assert sp.row("powerup").extra["edges_against"] == sp.row("hold").extra["edges_against"] == "delay"


# --------------------------------------------------------------------------- the gates bite
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("netlist", ["sch", "rcx"])
def test_delay_gate_just_past_the_limit_fails(sp, edge, netlist):
    lim = sp.row("delay").limit
    figs = [Figure("delay", v, "s", None, "tt", 27, 1.2, netlist, edge) for v in (lim * 0.999, lim, lim * 1.001)]
    assert [f.pass_ for f in check(figs, sp)] == [True, True, False]


def test_min_gate_both_sides():
    assert holds(1.001, 1.0, "min") and holds(1.0, 1.0, "min") and not holds(0.999, 1.0, "min")
    assert holds(0.999, 1.0, "max") and not holds(1.001, 1.0, "max")


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_figure_never_passes(value):
    assert not holds(value, 1.0, "max") and not holds(value, 1.0, "min")


def test_checker_takes_the_limit_from_the_table_not_the_bench(sp):
    (f,) = check([Figure("delay", 1.5e-9, "s", 10e-9, "tt", 27, 1.2, "sch", "fall")], sp)
    assert f.limit == 1e-9 and not f.pass_


@pytest.mark.parametrize("case, message", [
    ("spec_revised_x3.toml", "more than a factor 2"),
    ("spec_revised_no_reason.toml", "no revision reason"),
    ("spec_bad_sense.toml", "sense"),
])
def test_bad_tables_are_refused(case, message):
    with pytest.raises(SpecError, match=message):
        load_spec(CASES / case)


def test_revision_within_factor_2_is_accepted():
    sp = load_spec(CASES / "spec_revised_x2.toml")
    assert sp.row("delay").limit == 2e-9 and sp.row("delay").brief == 1e-9


def test_unknown_row_is_an_error(sp):
    with pytest.raises(SpecError, match="no row 'nope'"):
        sp.row("nope")


# --------------------------------------------------------------------------- the open list is honest
def _fig(row, ok):
    f = Figure(row, 1.0, "", None, "tt", 27, 1.2, "sch", "rise")
    f.pass_ = ok
    return f


def test_open_list_audit(sp):
    binding = [r.id for r in sp.rows.values() if r.binding]
    met = [_fig(r, True) for r in binding]
    everything_open = [specmod.OpenFigure(r, "x") for r in binding]
    assert audit_open(sp, [], met, {}) == []
    # a met row that stays listed is an error
    assert any("still stands" in p for p in audit_open(sp, everything_open, met, {}))
    # an unmet or unbenched row that is not listed is an error
    figs = [f for f in met if f.row != "pattern"] + [_fig("pattern", False)]
    assert any("'pattern' fails" in p for p in audit_open(sp, [], figs, {}))
    assert any("'hold' has no figure" in p for p in audit_open(sp, [], [f for f in met if f.row != "hold"], {}))
    # stretch rows and unknown rows do not belong in the list
    assert any("stretch" in p for p in audit_open(sp, [specmod.OpenFigure("dcd", "x")], met, {}))
    assert any("names no row" in p for p in audit_open(sp, [specmod.OpenFigure("bogus", "x")], met, {}))
    # planted faults: uncaught must be listed, caught must not be
    assert any("not caught" in p for p in audit_open(sp, [], met, {"f": {"lvs": False}}))
    assert any("still listed" in p for p in audit_open(sp, [specmod.OpenFigure("fault:f:lvs", "x")], met, {"f": {"lvs": True}}))


def test_open_list_entry_scoped_to_mismatch_tails(sp):
    binding = [r.id for r in sp.rows.values() if r.binding]
    met = [_fig(r, True) for r in binding]

    def tail(ok):
        f = Figure("delay", 1.1e-9, "", None, "fs_mm#tail", -40, 1.2, "rcx", "fall, mean + 4.5 sigma of 200",
                   extra={"tail": True})
        f.pass_ = ok
        return f

    entry = [specmod.OpenFigure("delay", "x", scope="tail")]
    # a failing tail: listed with scope tail is honest; unlisted is not
    assert audit_open(sp, entry, met + [tail(False)], {}) == []
    assert any("'delay' fails" in p for p in audit_open(sp, [], met + [tail(False)], {}))
    # a run without tails (CI's 8 seeds) can neither meet nor miss the entry
    assert audit_open(sp, entry, met, {}) == []
    # the tail met: the entry must go
    assert any("every mismatch tail" in p for p in audit_open(sp, entry, met + [tail(True)], {}))
    # a nominal figure failing is not covered by a tail-scoped entry
    bad = [f for f in met if f.row != "delay"] + [_fig("delay", False)]
    assert any("for that scope" in p for p in audit_open(sp, entry, bad, {}))


def test_open_list_refuses_an_unknown_scope(tmp_path):
    t = tmp_path / "open.toml"
    t.write_text('[[open]]\nrow = "delay"\nwhy = "x"\nscope = "nominal"\n')
    with pytest.raises(SpecError, match="scope"):
        specmod.load_open(t)


def test_committed_open_list_loads_and_names_real_rows(sp):
    items = specmod.load_open()
    for o in items:
        assert o.row.startswith("fault:") or sp.row(o.row).binding


def test_datasheet_reports_the_worst_figure_of_each_sense(sp):
    """min reported for max (or the reverse) would hide a failing corner."""
    from dataclasses import replace

    from alevel.cells.ssls_datasheet import worst

    figs = [Figure("delay", v, "s", None, "tt", 27, 1.2, "sch", "rise") for v in (0.3e-9, 0.6e-9, 0.5e-9)]
    row = sp.row("delay")
    assert worst(row, figs) == 0.6e-9
    assert worst(replace(row, sense="min"), figs) == 0.3e-9
    assert worst(sp.row("dcd"), figs + [Figure("dcd", -0.7e-9, "s", None, "tt", 27, 1.2, "sch")]) == -0.7e-9
    assert worst(row, figs + [Figure("delay", None, "s", None, "ss", -40, 1.2, "sch", "fall")]) is None
