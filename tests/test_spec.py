"""The spec table against the brief's own words, the checker's gates (no limit eased, the fixed table
pinned), the open-figures list and its audit against the whole brief, and the release gate."""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from alevel import library
from alevel import spec as specmod
from alevel.blocks.ssls.benches import common, plan
from alevel.errors import AlevelError, SpecError
from alevel.spec import Figure, check, holds
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from alevel.sim import checks  # agreement and mismatch tails, shared by every block

from conftest import BRIEF, CASES


def load_spec(path, pin=SSLS_PIN):
    """The tests' tables are variants of ssls's: its pin bounds their words rows (a table of a block's
    own, with its pin beside it, is held to that pin whatever pin is passed)."""
    return specmod.load_spec(path, pin)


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
    return load_spec(SSLS_TABLE)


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
    # the full run's counts ([[full.mc]]) (200 for delay and power-up, 50 for pattern and hold)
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


# --------------------------------------------------------------------------- no limit is eased
def with_row(text: str, rid: str, **changes) -> str:
    """The table's text with row `rid`'s keys set (a value of None removes the key): one row edited
    as a designer would, the rest of the file as it is."""
    blocks = text.split("[[rows]]")
    for i, b in enumerate(blocks):
        if re.search(rf'^id = "{rid}"$', b, re.M):
            for k, v in changes.items():
                line = "" if v is None else f"{k} = {v!r}".replace("'", '"') + "\n"
                b, n = re.subn(rf"^{k} = .*\n", line, b, count=1, flags=re.M)
                if not n:
                    b = b.replace(f'id = "{rid}"\n', f'id = "{rid}"\n{line}', 1)
            blocks[i] = b
            return "[[rows]]".join(blocks)
    raise AssertionError(f"no row {rid} in the table's text")


def table_file(tmp_path, text: str, name: str = "t.toml") -> Path:
    """The text as a table file; named spec.toml it is a block's own table, with ssls's pin beside it."""
    p = tmp_path / name
    p.write_text(text)
    if name == "spec.toml":
        (tmp_path / "spec.pin.toml").write_text(SSLS_PIN.read_text())
    return p


DRAFT = CASES / "spec_draft.toml"  # not fixed, every limit at its source figure, a min row out_high


def test_the_draft_case_is_valid_and_has_both_senses():
    sp = load_spec(DRAFT)
    assert {r.sense for r in sp.rows.values()} >= {"max", "min"}
    assert sp.row("out_high").sense == "min" and sp.row("delay").sense == "max"


@pytest.mark.parametrize("rid, limit", [
    ("delay", 1.001e-9),  # a max row just past its brief figure, upwards
    ("delay", 2e-9),  # the eased 2 ns limit, once accepted as a revision by 2x
    ("out_high", 1.62 * 0.999),  # a min row just past, downwards
    ("out_high", 0.81),  # by the factor
])
def test_a_limit_eased_against_its_source_is_refused_even_with_a_reason(tmp_path, rid, limit):
    t = table_file(tmp_path, with_row(DRAFT.read_text(), rid, limit=limit, revision="hand analysis (test case)"))
    with pytest.raises(SpecError, match=rf"{t}: row '{rid}': limit .* eases the brief's"):
        load_spec(t)


@pytest.mark.parametrize("rid, limit", [
    ("delay", 0.999e-9), ("delay", 0.5e-9),  # just inside, and exactly the factor of 2
    ("out_high", 1.62 * 1.001), ("out_high", 3.24),
])
def test_a_limit_tightened_within_the_factor_with_a_reason_is_accepted(tmp_path, rid, limit):
    sp = load_spec(table_file(tmp_path, with_row(DRAFT.read_text(), rid, limit=limit, revision="hand analysis (test case)")))
    assert sp.row(rid).limit == limit


@pytest.mark.parametrize("rid, limit", [("delay", 0.499e-9), ("out_high", 3.25)])
def test_a_limit_tightened_past_the_factor_is_refused(tmp_path, rid, limit):
    t = table_file(tmp_path, with_row(DRAFT.read_text(), rid, limit=limit, revision="hand analysis (test case)"))
    with pytest.raises(SpecError, match=f"row '{rid}'.*more than a factor 2"):
        load_spec(t)


@pytest.mark.parametrize("case, message", [
    ("spec_revised_x2.toml", "row 'delay': limit 2e-09 eases the brief's 1e-09"),
    ("spec_revised_x3.toml", "row 'delay': limit 3e-09 eases the brief's 1e-09"),
    ("spec_revised_no_reason.toml", "row 'delay': limit 8e-10 differs .* no revision reason"),
    ("spec_bad_sense.toml", "row 'delay': sense 'maximum'"),
])
def test_bad_tables_are_refused(case, message):
    with pytest.raises(SpecError, match=message):
        load_spec(CASES / case)


@pytest.mark.parametrize("factor", [2.001, 3])
def test_a_table_allowing_a_wider_revision_than_the_brief_is_refused(tmp_path, factor):
    t = table_file(tmp_path, DRAFT.read_text().replace("revision_factor = 2 ", f"revision_factor = {factor} ", 1))
    with pytest.raises(SpecError, match=f"revision_factor {factor:g}"):
        load_spec(t)


@pytest.mark.parametrize("rid", ["powerup", "hold"])
@pytest.mark.parametrize("limit", [0.2, 0.1801, 0.1799, 0.17])
def test_a_row_whose_source_gives_words_keeps_the_pinned_limit(tmp_path, rid, limit):
    """'held low' gives no number: the limit is the fixed table's 0.18 V (10 % of VDDH), eased or
    tightened, with a reason or without."""
    pinned = specmod.load_pin(SSLS_PIN)["rows"][rid]["limit"]
    assert pinned == pytest.approx(0.18) and load_spec(DRAFT).row(rid).limit == pinned
    for reason in ("", "hand analysis (test case)"):
        t = table_file(tmp_path, with_row(DRAFT.read_text(), rid, limit=limit, revision=reason))
        with pytest.raises(SpecError, match=rf"row '{rid}': its source gives words \('held low'\), so its limit is "
                                            rf"the one the fixed table pins, 0.18, not {limit:g}"):
            load_spec(t)


def test_a_words_row_the_fixed_table_does_not_know_is_refused(tmp_path):
    text = DRAFT.read_text() + '\n[[rows]]\nid = "glitch"\nkind = "binding"\ntext = "t"\nfigure = "f"\nsense = "max"\n' \
        'unit = "V"\nbrief_text = "small"\nlimit = 0.5\n'
    with pytest.raises(SpecError, match="row 'glitch': its source gives words .* pins no limit"):
        load_spec(table_file(tmp_path, text))


@pytest.mark.parametrize("change, named", [
    # a limit tightened with its reason passes the eased-limit rule, but the table is fixed
    (lambda t: with_row(t, "delay", limit=0.999e-9, revision="hand analysis (test case)"), "row 'delay': limit: 9.99e-10 (pinned 1e-09)"),
    (lambda t: with_row(t, "static_current", temp=124), "row 'static_current': temp: 124 (pinned 125)"),
    (lambda t: with_row(t, "pattern", levels=[1.2, 1.5, 1.8, 1.5]), "row 'pattern': levels"),
    (lambda t: with_row(t, "delay", conditions="OUT into 10 fF"), "row 'delay': conditions"),
    (lambda t: with_row(t, "dcd", sense="max", limit=1e-9, brief=1e-9), "row 'dcd': sense"),
    (lambda t: t.replace("logic_low = 0.1 ", "logic_low = 0.11 ", 1), "logic_low: 0.11 (pinned 0.1)"),
    (lambda t: t.replace("mc_sigmas = 4.5", "mc_sigmas = 4.4", 1), "mc_sigmas: 4.4 (pinned 4.5)"),
    (lambda t: t.replace('["fs", 125]]', ']', 1), "full.corners"),
    (lambda t: t[:t.rindex("[[rows]]")], "row 'dcd': removed"),
    (lambda t: t + '\n[[rows]]\nid = "area"\nkind = "stretch"\ntext = "t"\nfigure = "f"\nsense = "none"\nunit = "m2"\n'
               'conditions = "c"\nmilestone = "stretch"\n', "row 'area': added"),
])
def test_any_change_of_the_fixed_table_is_refused_by_the_checker(tmp_path, change, named):
    text = SSLS_TABLE.read_text()
    changed = change(text)
    assert changed != text
    t = table_file(tmp_path, changed)
    with pytest.raises(SpecError, match=r"differs from its pin \(spec.pin.toml\): .*" + re.escape(named)):
        load_spec(t)


def test_the_fixed_table_unchanged_loads_and_its_prose_is_not_pinned(tmp_path):
    text = SSLS_TABLE.read_text()
    assert load_spec(table_file(tmp_path, text, "spec.toml")).rows == load_spec(SSLS_TABLE).rows
    reworded = re.sub(r'^milestone = """confirmed: a pattern is correct', 'milestone = """confirmed: a pattern is right',
                      text, count=1, flags=re.M)
    assert reworded != text
    load_spec(table_file(tmp_path, reworded))


def test_removing_the_fixed_stamp_does_not_free_ssls_table(tmp_path):
    text = re.sub(r"^fixed = .*\n", "", SSLS_TABLE.read_text(), count=1, flags=re.M)
    eased = with_row(text, "delay", limit=0.9e-9, revision="hand analysis (test case)")
    for t in (text, eased):
        with pytest.raises(SpecError, match=r"spec.toml: the table is fixed \(its pin: spec.pin.toml\) but .* no `fixed` stamp"):
            load_spec(table_file(tmp_path, t, "spec.toml"))


@pytest.mark.parametrize("text, message", [
    ("[conditions\nvddh = 1.8\n", "is not valid TOML"),
    ("", "no 'conditions'"),
    ('[conditions]\nrevision_factor = 2\n[[rows]]\nid = "delay"\nkind = "binding"\n', "row 'delay': no 'text'"),
    ('[conditions]\nrevision_factor = 2\n[[rows]]\nid = "delay"\nkind = "binding"\ntext = "t"\nfigure = "f"\n'
     'sense = "max"\nunit = "s"\nlimit = "1 ns"\n', "row 'delay': 'limit' is '1 ns', not a number"),
])
def test_a_garbled_table_is_unreadable_naming_the_file(tmp_path, text, message):
    t = table_file(tmp_path, text)
    with pytest.raises(specmod.SpecUnreadable, match=re.escape(str(t)) + ".*" + re.escape(message)):
        load_spec(t)


@pytest.mark.parametrize("text", ["[rows.delay\n", None])
def test_a_garbled_or_missing_pin_is_unreadable_naming_it(tmp_path, monkeypatch, text):
    pin = tmp_path / "spec.pin.toml"
    if text is not None:
        pin.write_text(text)
    with pytest.raises(specmod.SpecUnreadable, match=f"pin {re.escape(str(pin))} is "
                                                     + ("not valid TOML" if text else "missing")):
        load_spec(DRAFT, pin)
    # a block's own table (its pin beside it) with that pin garbled or gone cannot be judged either
    t = tmp_path / "spec.toml"
    t.write_text(SSLS_TABLE.read_text())
    with pytest.raises(specmod.SpecUnreadable, match=f"pin {re.escape(str(pin))} is "
                                                     + ("not valid TOML" if text else "missing")):
        specmod.load_spec(t)


def _cli(*args: str) -> subprocess.CompletedProcess:
    """The checker's command line; a table to check is given ssls's pin (as load_spec above)."""
    if args[:1] == ("check",) and len(args) == 2:
        args = (*args, "--pin", SSLS_PIN)
    return subprocess.run([sys.executable, "-m", "alevel.spec", *map(str, args)], capture_output=True, text=True,
                          timeout=120)


def test_check_cli_exit_codes(tmp_path):
    ok = _cli("check", SSLS_TABLE)
    assert ok.returncode == 0 and "valid" in ok.stdout and "equal to its pin" in ok.stdout, ok
    assert _cli("check", DRAFT).returncode == 0
    refused = _cli("check", CASES / "spec_revised_x2.toml")
    assert refused.returncode == 1 and f"{CASES / 'spec_revised_x2.toml'}: row 'delay': limit 2e-09 eases" in refused.stderr
    missing = _cli("check", tmp_path / "nope.toml")
    assert missing.returncode == 2 and f"{tmp_path / 'nope.toml'} is missing" in missing.stderr
    garbled = _cli("check", table_file(tmp_path, "[conditions\n"))
    assert garbled.returncode == 2 and f"{tmp_path / 't.toml'} is not valid TOML" in garbled.stderr
    assert _cli("check").returncode == 2  # no table named
    assert _cli("check", tmp_path).returncode == 2  # a folder


def test_check_cli_refuses_a_changed_fixed_table_naming_the_row(tmp_path):
    t = table_file(tmp_path, with_row(SSLS_TABLE.read_text(), "hold", duration=50e-6), "spec.toml")
    r = _cli("check", t)
    assert r.returncode == 1 and "row 'hold': duration: 5e-05 (pinned 0.0001)" in r.stderr, r


def test_the_product_runs_only_on_a_valid_table(sp):
    """The product's table, in its block's folder with its pin beside it, held by the same checker."""
    assert SSLS_TABLE.name == "spec.toml" and specmod.pin_beside(SSLS_TABLE) == SSLS_PIN and sp.conditions["fixed"]
    assert all(r.limit == r.brief for r in sp.rows.values() if r.brief is not None)


def test_unknown_row_is_an_error(sp):
    with pytest.raises(SpecError, match="no row 'nope'"):
        sp.row("nope")


# --------------------------------------------------------------------------- missing values never agree
@pytest.mark.parametrize("value, check", [(None, 1e-9), (1e-9, None), (None, None), (math.nan, 1e-9),
                                          (1e-9, math.nan), (math.inf, math.inf), (1e-9, math.inf)])
def test_agree_with_a_missing_value_on_either_side_is_false(value, check):
    assert checks.agree(value, check, 0.03, 1e-12) is False


def test_an_edge_missing_on_both_benches_fails_its_figure_and_its_check(sp):
    from alevel.blocks.ssls.benches.common import Case
    from alevel.blocks.ssls.benches.delay import DelayResult

    case = Case("delay", "fs_mm", -40, "rcx", Path("x"), vddl=1.2, seed=3)
    main = DelayResult(case, {"tplh": 3e-10, "tphl": None}, {"vl_read": 1.2, "in_high": 1.2, "out_high": 1.8}, None)
    gear = DelayResult(case.with_(method="check"), {"tplh": 3e-10, "tphl": None}, {}, None)
    figs, cross = plan.figures([main, gear], sp)
    (fall,) = [f for f in figs if f.row == "delay" and f.what == "fall"]
    assert fall.value is None and fall.pass_ is False
    pair = {c["what"].split()[1]: c for c in cross if c["pairing"] == "delay~gear"}
    assert pair["fall"]["agree"] is False and pair["fall"]["missing"] == "both"
    assert pair["rise"]["agree"] is True and pair["rise"]["missing"] is None


# --------------------------------------------------------------------------- the open list holds the whole brief
def _fig(row, ok):
    f = Figure(row, 1.0, "", None, "tt", 27, 1.2, "sch", "rise")
    f.pass_ = ok
    return f


@pytest.fixture(scope="module")
def met(sp):
    return [_fig(r.id, True) for r in sp.rows.values() if r.binding]


@pytest.fixture(scope="module")
def committed():
    return specmod.load_open()


# every planted fault file the tests hold, caught: what the fault runner passes when all is well
ALL_CAUGHT = {"ssls:mp3_strong": True, "ssls:open_mpc": True, "ssls:short_out_outb": True, "ssls:spacing_cut": True,
              "ring:removed": True, "ring:gap": True, "ring:no_contacts_side": True, "latch:cross_cut": True,
              "moscap:gate_open": True}


def test_the_inventory_holds_what_the_brief_names():
    keys = {i.key for i in specmod.load_inventory()}
    assert {"primitive:pair", "primitive:latch", "primitive:stack", "primitive:moscap", "primitive:ring"} <= keys
    assert {"block:ssls", "block:dsls", "block:schmitt", "block:rail_frontend", "block:ssls_3v3"} <= keys
    assert {"fault:ssls:mp3_strong", "fault:ssls:open_mpc", "fault:ssls:short_out_outb", "fault:ssls:no_guard_ring",
            "fault:ssls:spacing_cut"} <= keys


def test_the_brief_still_names_each_item_of_the_inventory(brief):
    for item in specmod.load_inventory():
        assert " ".join(item.says.split()) in brief, item.key


def test_the_committed_list_is_honest(sp, committed, met):
    assert specmod.audit_open(sp, committed) == []  # the brief's primitives and blocks against the library
    assert specmod.audit_open(sp, committed, met) == []  # and the rows, met at every nominal figure
    assert specmod.audit_open(sp, committed, None, ALL_CAUGHT) == []  # and every planted fault caught
    keys = [o.key for o in committed]
    for k in ("block:dsls", "block:schmitt", "block:rail_frontend",
              "block:ssls_3v3", "fault:ssls:no_guard_ring", "delay"):
        assert k in keys, k
    # the power-up tail is met since each extracted capacitance is counted once (979 ps, full run)
    assert "powerup" not in keys
    # the five primitives are built: none is listed
    assert not [k for k in keys if k.startswith("primitive:")]
    # the pair's capacitance match, missed by its default instance (held by tests/test_prims.py)
    assert "figure:pair:cap_match_max" in keys


def test_an_inventory_item_neither_built_nor_listed_is_a_problem(sp, committed):
    for key in ("primitive:pair", "block:schmitt"):
        # a library without the pair (as before it was built): its primitive must then be listed
        prims = tuple(p for p in library.PRIMITIVES if f"primitive:{p}" != key)
        name = key.split(":")[1]  # its figures' entries go with it
        problems = specmod.audit_open(sp, [o for o in committed if o.key != key and not o.key.startswith(f"figure:{name}:")],
                                      primitives=prims)
        assert problems == [p for p in problems if p.startswith(f"{key} (")] and len(problems) == 1
        assert "is not built" in problems[0] and "not in the open-figures list" in problems[0]


def test_an_item_built_and_listed_is_a_problem(sp, committed):
    for key in ("primitive:latch", "block:ssls"):
        problems = specmod.audit_open(sp, committed + [specmod.OpenFigure(key, "x")])
        assert len(problems) == 1 and problems[0].startswith(f"{key} (") and "is built" in problems[0]
    # built as soon as the library has it
    listed = committed + [specmod.OpenFigure("primitive:pair", "x")]
    problems = specmod.audit_open(sp, listed, primitives=("ring", "moscap", "latch", "pair", "stack"))
    assert len(problems) == 1 and "primitive:pair" in problems[0] and "still stands" in problems[0]


def test_planted_faults_caught_or_listed_never_both(sp, committed):
    # a fault caught but listed
    listed = committed + [specmod.OpenFigure("fault:ssls:mp3_strong", "x")]
    (p,) = specmod.audit_open(sp, listed, None, ALL_CAUGHT)
    assert "ssls:mp3_strong" in p and "is caught" in p and "still stands" in p
    # not caught and not listed: the brief's fault, and one of the project's own
    for name in ("ssls:open_mpc", "ring:gap"):
        (p,) = specmod.audit_open(sp, committed, None, {**ALL_CAUGHT, name: False})
        assert name in p and "is not caught" in p and "is not in the open-figures list" in p
        assert specmod.audit_open(sp, committed + [specmod.OpenFigure(f"fault:{name}", "x")], None,
                                  {**ALL_CAUGHT, name: False}) == []
    # a fault of the brief that no fault file ran counts as not built
    (p,) = specmod.audit_open(sp, committed, None, {k: v for k, v in ALL_CAUGHT.items() if k != "ssls:spacing_cut"})
    assert "ssls:spacing_cut" in p and "was not run" in p
    # the guard ring of the shifter: listed, and caught once built, then it must go
    (p,) = specmod.audit_open(sp, committed, None, {**ALL_CAUGHT, "ssls:no_guard_ring": True})
    assert "ssls:no_guard_ring" in p and "still stands" in p


@pytest.mark.parametrize("verdicts, message", [
    ({"ssls:mp3_strong": None}, "not True or False"),  # a crash is not a verdict
    ({"ssls:mp3_strong": "caught"}, "not True or False"),
    ({"mp3_strong": True}, "write <cell>:<name>"),
    ({"fault:ssls:mp3_strong": True}, "write <cell>:<name>"),
])
def test_a_malformed_fault_verdict_is_refused(sp, committed, verdicts, message):
    with pytest.raises(SpecError, match=message):
        specmod.audit_open(sp, committed, None, verdicts)


def test_entries_must_name_a_known_kind(sp, committed):
    with pytest.raises(SpecError, match="names no known kind"):
        specmod.audit_open(sp, committed + [specmod.OpenFigure("prim:pair", "x")])
    with pytest.raises(SpecError, match="names no known kind"):
        specmod.audit_open(sp, committed + [specmod.OpenFigure("ssls:delay", "x")])
    for key, message in (("primitive:nope", "names no primitive of the brief's inventory"),
                         ("block:nope", "names no block of the brief's inventory"),
                         ("fault:nocell:x", "names no cell"),
                         ("bogus", "names no row"),
                         ("dcd", "stretch")):
        assert any(message in p for p in specmod.audit_open(sp, committed + [specmod.OpenFigure(key, "x")])), key
    # a fault that neither the brief names nor the runner ran
    assert any("names no planted fault" in p for p in specmod.audit_open(
        sp, committed + [specmod.OpenFigure("fault:ssls:nothing", "x")], None, ALL_CAUGHT))
    # a primitive's figure: a built primitive and a limit of its table
    for key, message in (("figure:nope:cap_match_max", "names no built primitive"),
                         ("figure:latch:nope", "names no limit of latch in the primitives' table"),
                         ("figure:latch:centroid_offset_max", "names no limit of latch")):
        assert any(message in p for p in specmod.audit_open(sp, committed + [specmod.OpenFigure(key, "x")])), key
    with pytest.raises(SpecError, match="names no known kind"):
        specmod.check_key("figure:latch", "here")
    assert specmod.audit_open(sp, committed + [specmod.OpenFigure("figure:latch:cap_match_max", "x")]) == []


LISTED = [specmod.OpenFigure("figure:pair:cap_match_max", "x")]


@pytest.mark.parametrize("misses, judged, default, items, shown, problems", [
    # a miss the list holds: shown, no problem, on the default instance and on any other
    ({"cap_match_max": "C 2.1 %"}, ("cap_match_max",), True, LISTED, ["C 2.1 % (listed: figure:pair:cap_match_max)"], []),
    ({"cap_match_max": "C 2.1 %"}, ("cap_match_max",), False, LISTED, ["C 2.1 % (listed: figure:pair:cap_match_max)"], []),
    # a miss the list does not hold: a problem
    ({"cap_match_max": "C 2.1 %"}, ("cap_match_max",), True, [], [], ["C 2.1 %"]),
    ({"methods_agree": "M 3 %"}, ("cap_match_max", "methods_agree"), True, LISTED, [],
     ["M 3 %", "figure:pair:cap_match_max is met by the default instance but still stands in the open-figures list"]),
    # met on the default instance while listed: the entry must go; on another instance it may be met
    ({}, ("cap_match_max",), True, LISTED, [],
     ["figure:pair:cap_match_max is met by the default instance but still stands in the open-figures list"]),
    ({}, ("cap_match_max",), False, LISTED, [], []),
    # a limit not judged (a latch of unequal sides has no match limit) can be neither met nor missed
    ({}, (), True, LISTED, [], []),
])
def test_a_primitive_s_miss_is_listed_or_a_problem(misses, judged, default, items, shown, problems):
    got = specmod.judge_primitive("pair", misses, judged, default, items)
    assert got == (shown, problems)
    # another primitive's entry says nothing of this one
    assert specmod.judge_primitive("latch", {}, ("cap_match_max",), True, items) == ([], [])


def test_open_list_rows_against_the_figures(sp, met):
    binding = [r.id for r in sp.rows.values() if r.binding]
    everything_open = [specmod.OpenFigure(r, "x") for r in binding]
    audit = lambda items, figs: specmod.audit_open(sp, items, figs, inventory=[])  # noqa: E731
    assert audit([], met) == []
    # a met row that stays listed is an error
    assert any("still stands" in p for p in audit(everything_open, met))
    # an unmet or unbenched row that is not listed is an error
    figs = [f for f in met if f.row != "pattern"] + [_fig("pattern", False)]
    assert any("'pattern' fails" in p for p in audit([], figs))
    assert any("'hold' has no figure" in p for p in audit([], [f for f in met if f.row != "hold"]))
    # no figures at all: every binding row is unbenched
    assert len([p for p in audit([], []) if "has no figure" in p]) == len(binding)


def _tail(ok, row="delay"):
    f = Figure(row, 1.1e-9, "", None, "fs_mm#tail", -40, 1.2, "rcx", "fall, mean + 4.5 sigma of 200", extra={"tail": True})
    f.pass_ = ok
    return f


def test_open_list_entry_scoped_to_mismatch_tails(sp, met):
    entry = [specmod.OpenFigure("hold", "x", scope="tail")]
    audit = lambda items, figs: specmod.audit_open(sp, items, figs, inventory=[])  # noqa: E731
    # a failing tail: listed with scope tail is honest; unlisted is not
    assert audit(entry, met + [_tail(False, "hold")]) == []
    assert any("'hold' fails" in p for p in audit([], met + [_tail(False, "hold")]))
    # a run without tails (CI's 8 seeds) can neither meet nor miss the entry
    assert audit(entry, met) == []
    # the tail met: the entry must go
    assert any("every mismatch tail" in p for p in audit(entry, met + [_tail(True, "hold")]))
    # a nominal figure failing is not covered by a tail-scoped entry
    bad = [f for f in met if f.row != "hold"] + [_fig("hold", False)]
    assert any("for that scope" in p for p in audit(entry, bad))


def _draw(**kw):
    d = dict(what="fall", corner="fs_mm", temp=-40, netlist="rcx", drive="1x", seeds=[300, 329], n=30,
             mean=0.696e-9, sigma=0.101e-9, worst=0.961e-9, tail=1.150e-9, other_bench_worst=1.144e-9)
    return {**d, **kw}


def test_the_delay_tail_stands_by_its_review_draw(sp, committed, met):
    (entry,) = [o for o in committed if o.key == "delay"]
    # the draw on the R+C netlist that counts each capacitance once (seeds 300-329, the delay bench)
    committed_draw = {k: v for k, v in _draw(mean=0.6171e-9, sigma=0.08874e-9, worst=0.849e-9, tail=1.0164e-9).items()
                      if k != "other_bench_worst"}
    assert entry.scope == "tail" and entry.draw == committed_draw
    k = sp.conditions["mc_sigmas"]
    assert entry.draw["mean"] + k * entry.draw["sigma"] == pytest.approx(entry.draw["tail"], rel=1e-3)
    assert entry.draw["tail"] > sp.row("delay").limit
    # the run's fixed seeds meeting the tail cannot close what the draw found; failing, they are covered
    assert specmod.audit_open(sp, [entry], met + [_tail(True)], inventory=[]) == []
    assert specmod.audit_open(sp, [entry], met + [_tail(False)], inventory=[]) == []
    # a nominal figure failing is still the row's own problem
    assert any("for that scope" in p for p in specmod.audit_open(
        sp, [entry], [f for f in met if f.row != "delay"] + [_fig("delay", False)], inventory=[]))


@pytest.mark.parametrize("draw, message", [
    (_draw(mean=0.5e-9, sigma=0.1e-9, tail=0.95e-9, worst=0.8e-9, other_bench_worst=0.81e-9), "meets the limit"),
    (_draw(tail=1.0e-9), "is not its mean + 4.5 sigma"),
    (_draw(seeds=[300, 319], n=20, tail=1.1505e-9), "judges no tail"),
])
def test_a_draw_that_meets_the_limit_or_does_not_add_up_is_a_problem(sp, draw, message):
    entry = specmod.OpenFigure("delay", "x", "tail", draw)
    assert any(message in p for p in specmod.audit_open(sp, [entry], inventory=[]))


@pytest.mark.parametrize("tail_ok, sample_ok, stays", [(False, True, True), (True, False, True), (True, True, False)])
def test_a_draw_stays_while_its_tail_or_any_sample_misses(sp, tail_ok, sample_ok, stays):
    """Both orders of the two figures that can hold a draw open: the tail and the worst sample."""
    lim = sp.row("delay").limit
    tail = lim * (0.99 if tail_ok else 1.01)
    mean, sigma = tail - 4.5 * 0.05e-9, 0.05e-9
    d = _draw(mean=mean, sigma=sigma, tail=tail, worst=lim * (0.99 if sample_ok else 1.01), other_bench_worst=lim * 0.9)
    problems = specmod.audit_open(sp, [specmod.OpenFigure("delay", "x", "tail", d)], inventory=[])
    assert (not any("meets the limit" in p for p in problems)) is stays


@pytest.mark.parametrize("sense, mean, sigma, tail", [("max", 0.8, 0.1, 1.25), ("min", 0.8, 0.1, 0.35)])
def test_a_draws_tail_takes_the_rows_sense(sp, sense, mean, sigma, tail):
    """mean + k sigma for a max row, mean - k sigma for a min row: the other one is refused."""
    from dataclasses import replace

    s = replace(sp, rows={**sp.rows, "delay": replace(sp.row("delay"), sense=sense, limit=1.0, brief=1.0)})
    other = mean - 4.5 * sigma if sense == "max" else mean + 4.5 * sigma
    for t, ok in ((tail, True), (other, False)):
        d = _draw(mean=mean, sigma=sigma, tail=t, worst=1.0, other_bench_worst=1.0)
        problems = specmod.judge_draw(s, specmod.OpenFigure("delay", "x", "tail", d))
        assert (not any("is not its mean" in p for p in problems)) is ok, (sense, t)


# --------------------------------------------------------------------------- the list as a file
def _open_file(tmp_path, text):
    p = tmp_path / "open.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("text, error, message", [
    ('[[open]]\nkey = "delay"\nwhy = "x"\nscope = "nominal"\n', SpecError, "scope 'nominal'"),
    ('[[open]]\nkey = "primitive:pair"\nwhy = "x"\nscope = "tail"\n', SpecError, "only a row's entry has a scope"),
    ('[[open]]\nkey = "prim:pair"\nwhy = "x"\n', SpecError, "names no known kind"),
    ('[[open]]\nkey = "fault:ssls"\nwhy = "x"\n', SpecError, "names no known kind"),
    ('[[open]]\nkey = "delay"\nwhy = "x"\n[[open]]\nkey = "delay"\nwhy = "y"\n', SpecError, "stands twice"),
    ('[[open]]\nkey = "delay"\nwhy = " "\n', SpecError, "says no why"),
    ('[[open]]\nkey = "delay"\nwhy = "x"\ndraw = { n = 30 }\n', SpecError, "give it scope"),
    ('[[open]]\nkey = "delay"\nwhy = "x"\nscope = "tail"\ndraw = { n = 30 }\n', specmod.SpecUnreadable, "no 'what'"),
    ('[[open]]\nrow = "delay"\nwhy = "x"\n', specmod.SpecUnreadable, "no 'key'"),
    ('[[open]]\nkey = "delay"\nrow = "delay"\nwhy = "x"\n', specmod.SpecUnreadable, "unknown key(s) ['row']"),
    ('[[opne]]\nkey = "delay"\nwhy = "x"\n', specmod.SpecUnreadable, "unknown table(s) ['opne']"),
    ('[[open]\nkey = "delay"\n', specmod.SpecUnreadable, "is not valid TOML"),
])
def test_a_garbled_or_wrong_open_list_is_refused_naming_the_file(tmp_path, text, error, message):
    p = _open_file(tmp_path, text)
    with pytest.raises(error, match=re.escape(str(p)) + ".*" + re.escape(message)):
        specmod.load_open(p)


def test_a_missing_open_list_is_unreadable(tmp_path):
    with pytest.raises(specmod.SpecUnreadable, match=f"open-figures list {re.escape(str(tmp_path / 'x.toml'))} is missing"):
        specmod.load_open(tmp_path / "x.toml")


def test_open_cli_prints_the_list_or_exits_2(tmp_path):
    r = _cli("open")
    assert r.returncode == 0 and r.stdout.startswith(f"open-figures list: {len(specmod.load_open())} entries")
    bad = _cli("open", _open_file(tmp_path, "[[open]\n"))
    assert bad.returncode == 2 and f"{tmp_path / 'open.toml'} is not valid TOML" in bad.stderr
    refused = _cli("open", _open_file(tmp_path, '[[open]]\nkey = "prim:pair"\nwhy = "x"\n'))
    assert refused.returncode == 1 and "names no known kind" in refused.stderr


def test_open_report_counts_and_lists_each_entry(tmp_path):
    items = specmod.load_open()
    lines = specmod.open_report().splitlines()
    assert lines[0] == f"open-figures list: {len(items)} entries" and len(lines) == len(items) + 1
    for o, line in zip(items, lines[1:]):
        assert line.startswith(f"  OPEN {o.key}") and line.endswith(o.why)
    one = _open_file(tmp_path, '[[open]]\nkey = "delay"\nwhy = "x"\n')
    assert specmod.open_report(one) == "open-figures list: 1 entry\n  OPEN delay: x"
    empty = _open_file(tmp_path, "")
    assert specmod.open_report(empty) == "open-figures list: 0 entries"


def test_a_garbled_inventory_is_refused_naming_the_file(tmp_path):
    for text, error, message in (("[[brief]\n", specmod.SpecUnreadable, "not valid TOML"),
                                 ("", specmod.SpecUnreadable, "no [[brief]] items"),
                                 ('[[brief]]\nkey = "delay"\nwhat = "w"\nsays = "s"\n', SpecError, "the table's"),
                                 ('[[brief]]\nkey = "primitive:pair"\nwhat = "w"\n', specmod.SpecUnreadable, "no 'says'")):
        p = _open_file(tmp_path, text)
        with pytest.raises(error, match=re.escape(str(p)) + ".*" + re.escape(message)):
            specmod.load_inventory(p)


# --------------------------------------------------------------------------- the release gate fails closed
@pytest.fixture
def fake_git(tmp_path, monkeypatch):
    """A `git` on PATH that prints $FAKE_GIT_OUT and $FAKE_GIT_ERR and exits $FAKE_GIT_RC."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    git = bin_ / "git"
    git.write_text('#!/bin/sh\nprintf "%s" "$FAKE_GIT_OUT"\nprintf "%s" "$FAKE_GIT_ERR" >&2\nexit "$FAKE_GIT_RC"\n')
    git.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_))  # this git and no other

    def set_(out="", err="", rc=0):
        monkeypatch.setenv("FAKE_GIT_OUT", out)
        monkeypatch.setenv("FAKE_GIT_ERR", err)
        monkeypatch.setenv("FAKE_GIT_RC", str(rc))

    set_()
    return set_


def test_released_reads_the_tags(fake_git):
    fake_git(out="v1.0\n")
    assert specmod.released() is True
    fake_git(out="")
    assert specmod.released() is False


def test_released_fails_closed_when_git_cannot_read_the_tags(fake_git):
    fake_git(err="fatal: not a git repository", rc=128)
    with pytest.raises(AlevelError, match="cannot read the tags: .* exited 128: fatal: not a git repository"):
        specmod.released()


def test_released_fails_closed_without_git(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(AlevelError, match="git is not on PATH"):
        specmod.released()


def test_released_in_this_checkout_answers():
    assert specmod.released() in (True, False)  # the clone has git and its tags


def test_the_flows_audit_fails_closed(sp, met, fake_git, tmp_path):
    from alevel import blockflow as ssls_flow  # the one block flow audits every block's run

    assert ssls_flow.released is specmod.released
    rep = ssls_flow.Report("ssls", tmp_path, True, figures=list(met))
    fake_git(out="")
    assert ssls_flow.audit(rep, sp) == []
    fake_git(err="fatal: bad object", rc=128)
    problems = ssls_flow.audit(rep, sp)
    assert any("cannot read the tags" in p for p in problems)
    assert any("cannot tell whether a release exists" in p for p in problems)
    fake_git(out="v1.0\n")
    assert any("a release exists but the open-figures list holds" in p for p in ssls_flow.audit(rep, sp))


def test_datasheet_reports_the_worst_figure_of_each_sense(sp):
    """min reported for max (or the reverse) would hide a failing corner."""
    from dataclasses import replace

    from alevel.blocks.ssls.datasheet import worst

    figs = [Figure("delay", v, "s", None, "tt", 27, 1.2, "sch", "rise") for v in (0.3e-9, 0.6e-9, 0.5e-9)]
    row = sp.row("delay")
    assert worst(row, figs) == 0.6e-9
    assert worst(replace(row, sense="min"), figs) == 0.3e-9
    assert worst(sp.row("dcd"), figs + [Figure("dcd", -0.7e-9, "s", None, "tt", 27, 1.2, "sch")]) == -0.7e-9
    assert worst(row, figs + [Figure("delay", None, "s", None, "ss", -40, 1.2, "sch", "fall")]) is None
