"""The planted faults (tests/faults/<cell>/*.patch), each applied to a copy of the source and caught by
the product's own check that its header names (tests/faultlib.py). CI runs the whole fixed list on
every design and prints each fault with its file and the verdict line of each check.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import faultlib
from conftest import CI_FAULTS, ci_jobs

from alevel.blocks.ssls import TABLE as SSLS_TABLE

PART = "planted faults"  # where CI counts this file's time (conftest)

# The fixed list: every fault of every design. A file removed, renamed or added without its entry
# here fails, so nothing that gates is chosen by count or chance.
EXPECTED = {
    "ssls:mp3_strong": {"row delay sch", "lvs"},  # the brief: MP3 as strong as MN3 -> delay row
    "ssls:open_mpc": {"lvs", "row powerup rcx"},  # the brief: hold capacitor opened -> power-up row and LVS
    "ssls:short_out_outb": {"lvs"},  # the brief: OUT shorted to OUTB -> LVS
    "ssls:spacing_cut": {"drc magic", "drc klayout"},  # CI's spacing cut, judged by both decks
    # a figure labelled R+C (or schematic) simulated on another netlist, wherever the flow goes wrong:
    # where it chooses the views, where the sign-off writes the R+C netlist, where a bench includes it
    "ssls:rcx_view_lvs": {"views"},
    "ssls:sch_view_rcx": {"views"},
    "ssls:rcx_written_from_lvs": {"views"},
    "ssls:bench_includes_schematic": {"views"},
    # each extracted capacitance once: Magic's own R+C netlist handed on, and the assembly grounding
    # each coupling again, both held to Magic's records by the sign-off
    "ssls:rcx_caps_twice": {"views"},
    "ssls:assembly_couplings_grounded": {"views"},
    # OUT's load as the table says: a resistor in series (only the deck read back sees it) and the
    # load capacitor altered before the run (only the charge it took sees it)
    "ssls:load_through_resistor": {"load"},
    "ssls:load_altered_before_run": {"load"},
    # the temperature a run simulated at as its case says: set again in a control block after the
    # deck's .temp line (only what ngspice reports running at shows it)
    "ssls:temp_set_in_control": {"temp"},
    # the held level over the row's window: the hold's .meas window starting 50 us late (only the deck's
    # window read back sees it), the power-up ramp 1 us long (only its length in the waveform does)
    "ssls:hold_window_starts_late": {"check window"},
    "ssls:powerup_ramp_short": {"check span"},
    "ring:removed": {"ringcheck"},  # the brief: a removed guard ring -> a layout check of our own
    "ring:gap": {"ringcheck"},
    "ring:no_contacts_side": {"ringcheck"},
    "latch:cross_cut": {"lvs"},  # a net opened in the layout
    "moscap:gate_open": {"lvs"},  # a net opened in the layout
    "pair:finger_moved": {"centroid"},  # one of A's units in B's place -> the centroid check
    "pair:dummy_removed": {"capmatch"},  # a dummy removed on one side -> the capacitance match
    "stack:inner_short": {"lvs"},  # an inner node contacted and shorted to the rail -> LVS
    "tryout:load_crossed": {"lvs"},  # a placed instance wired to the wrong nets -> the block's LVS
}
# What each verdict line must say besides failing: the term or rule that caught it (a wiring fault is
# not a sizing one, the spacing cut is met1 spacing on both decks, the ring's cause is named).
WORDS = {
    ("ssls:mp3_strong", "lvs"): ("property errors (sizes)",),
    ("ssls:mp3_strong", "row delay sch"): ("row delay FAILS",),
    ("ssls:open_mpc", "lvs"): ("netlists do not match",),
    ("ssls:open_mpc", "row powerup rcx"): ("row powerup FAILS",),
    ("ssls:short_out_outb", "lvs"): ("LVS FAILED",),
    ("ssls:spacing_cut", "drc magic"): ("met1.2",),
    ("ssls:spacing_cut", "drc klayout"): ("m1.2",),
    ("ssls:rcx_view_lvs", "views"): ("views FAIL", "labelled rcx", "which is Magic's LVS extraction"),
    ("ssls:sch_view_rcx", "views"): ("views FAIL", "labelled sch", "which is the R+C extraction"),
    ("ssls:rcx_written_from_lvs", "views"): ("views FAIL", "R+C view", "no parasitic capacitance"),
    ("ssls:bench_includes_schematic", "views"): ("views FAIL", "labelled rcx", "which is the schematic"),
    ("ssls:rcx_caps_twice", "views"): ("views FAIL", "R+C view", "differ from Magic's records", "each once"),
    ("ssls:assembly_couplings_grounded", "views"): ("views FAIL", "R+C view", "differ from Magic's records"),
    ("ssls:load_through_resistor", "load"): ("load FAIL", "2 read back", "0 from the charge", "not a capacitor", "Rload out lo 1k"),
    ("ssls:load_altered_before_run", "load"): ("load FAIL", "0 read back", "independent check disagrees (load)",
                                               "10 fF against the table's 20 fF"),
    ("ssls:temp_set_in_control", "temp"): ("temp FAIL: 4 of", "temp: run hold_sch_", "temp: run hold_check_rcx_",
                                           "at 27 C, not at the 125 C the run names"),
    ("ssls:hold_window_starts_late", "check window"): ("check window FAIL: 4 disagree", "hold .meas window of OUT held",
                                                      "the deck's 50.03 to 100 us must cover the row's 0.03"),
    ("ssls:powerup_ramp_short", "check span"): ("check span FAIL: 4 disagree", "powerup: VDDH's ramp in the waveform",
                                                "1 us against the table's 10 us"),
    ("ring:removed", "ringcheck"): ("exit 1", "no ring"),
    ("ring:gap", "ringcheck"): ("exit 1", "not closed"),
    ("ring:no_contacts_side", "ringcheck"): ("exit 1", "left side", "not contacted"),
    ("latch:cross_cut", "lvs"): ("netlists do not match",),
    ("moscap:gate_open", "lvs"): ("LVS FAILED",),
    ("pair:finger_moved", "centroid"): ("exit 1", "beyond"),
    ("pair:dummy_removed", "capmatch"): ("capacitance match FAILS", "C(GA,S)"),
    ("stack:inner_short", "lvs"): ("LVS FAILED",),
    ("tryout:load_crossed", "lvs"): ("netlists do not match",),
}
NOT_WORDS = {("ssls:open_mpc", "lvs"): "property errors", ("ssls:short_out_outb", "lvs"): "property errors"}
FAULTS = faultlib.discover()


@pytest.fixture(scope="session")
def planted(kit) -> dict[str, faultlib.Outcome]:
    """Every planted fault on its own copy, `ci_jobs()` at a time; the summary CI prints."""
    t0 = time.time()
    out = CI_FAULTS
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").unlink(missing_ok=True)
    jobs = ci_jobs()
    cells = sorted({f.cell for f in FAULTS})
    nominal = {c: faultlib.nominal_views(c, out / "nominal" / c) for c in cells}

    def one(f: faultlib.Fault) -> faultlib.Outcome:
        return faultlib.run_fault(f, out / f.cell / f.name, kit, jobs=jobs, nominal=nominal)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outcomes = list(ex.map(one, FAULTS))
    (out / "summary.txt").write_text(faultlib.summary(outcomes, time.time() - t0) + "\n")
    return {o.fault.key: o for o in outcomes}


def test_the_list_is_the_fixed_one():
    got = {f.key: {" ".join(c) for c in f.catches} for f in FAULTS}
    assert got == EXPECTED
    assert set(WORDS) == {(k, c) for k, cs in EXPECTED.items() for c in cs}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.key)
def test_each_fault_file_says_it_is_a_deliberate_bug(fault):
    head = fault.path.read_text().splitlines()[:5]
    assert faultlib.MARK in head[0]
    assert "never part of the product" in head[0]


@pytest.mark.parametrize("key", sorted(EXPECTED))
def test_planted_fault_is_caught_by_each_check_it_names(planted, key):
    o = planted[key]
    assert o.error is None, "\n".join(o.lines())
    assert {v.check for v in o.verdicts} == EXPECTED[key]
    assert o.caught, "\n".join(o.lines())
    for v in o.verdicts:
        assert v.line, v  # each catch has the check's own verdict line
        for w in WORDS[(key, v.check)]:
            assert w in v.line, (key, v.check, w, v.line)
        if (key, v.check) in NOT_WORDS:
            assert NOT_WORDS[(key, v.check)] not in v.line, (key, v.check, v.line)


def test_no_fault_switch_in_the_product():
    """No generator, flow, bench or CLI takes a fault: no fault parameter, flag or branch in src/."""
    import re

    import alevel

    pat = re.compile(r"\bfaults?\s*=(?!=)|\bfault\s*:\s*(str|bool|int|None|Optional)|--faults?\b|"
                     r"\bif\s+(not\s+)?fault\b|\bfault\s*(==|!=)|\bFAULTS\b|def \w+\([^)]*\bfault\b")
    hits = [f"{p}:{n}: {l.strip()}" for p in Path(alevel.__file__).parent.rglob("*.py")
            for n, l in enumerate(p.read_text().splitlines(), 1) if pat.search(l)]
    assert not hits, hits


# --------------------------------------------------------------------------- the runner's own gates
def _fault_file(tmp_path: Path, cell: str, body: str, header: str | None = None) -> faultlib.Fault:
    d = tmp_path / "faults" / cell
    d.mkdir(parents=True, exist_ok=True)
    p = d / "case.patch"
    header = header if header is not None else (f"{faultlib.MARK}: a case of the runner's own test; never part of "
                                                "the product.\nfault: test case\ncatch: ringcheck\n")
    p.write_text(header + "\n" + body)
    return faultlib.parse(p)


def test_a_patch_that_no_longer_applies_is_an_error(tmp_path, kit):
    body = ("--- a/src/alevel/primitives/ring.py\n+++ b/src/alevel/primitives/ring.py\n@@ -1,3 +1,3 @@\n"
            " this line is not in the file\n-nor is this one\n+but this would be\n and this\n")
    o = faultlib.run_fault(_fault_file(tmp_path, "ring", body), tmp_path / "w", kit)
    assert not o.caught and o.error and "no longer applies" in o.error


def test_a_patch_that_damages_nothing_is_not_caught(tmp_path, kit):
    """A patch that changes no drawn shape (a comment) passes the ring check: not a catch."""
    import difflib

    rel = "src/alevel/primitives/ring.py"
    src = (faultlib.ROOT / rel).read_text().splitlines(keepends=True)
    i = next(k for k, l in enumerate(src) if l.startswith("def draw(p: RingParams)"))
    new = src[:i + 1] + ["    # a comment: the layout is unchanged\n"] + src[i + 1:]
    body = "".join(difflib.unified_diff(src, new, f"a/{rel}", f"b/{rel}"))
    o = faultlib.run_fault(_fault_file(tmp_path, "ring", body), tmp_path / "w", kit)
    assert o.error is None, o.lines()
    assert [v.status for v in o.verdicts] == ["NOT CAUGHT"] and not o.caught


@pytest.mark.parametrize("header, match", [
    ("fault: no mark\ncatch: lvs\n", "first line must say"),
    (f"{faultlib.MARK}\ncatch: lvs\n", "needs a 'fault:' line"),
    (f"{faultlib.MARK}\nfault: x\n", "needs a 'fault:' line and at least one 'catch:'"),
    (f"{faultlib.MARK}\nfault: x\ncatch: drc calibre\n", "unknown check"),
    (f"{faultlib.MARK}\nfault: x\ncatch: row delay\n", "unknown check"),
])
def test_a_fault_file_that_does_not_say_what_it_is_is_refused(tmp_path, header, match):
    with pytest.raises(ValueError, match=match):
        _fault_file(tmp_path, "ring", "--- a/x\n+++ b/x\n", header=header)


def test_a_check_that_crashes_is_an_error_not_a_catch(tmp_path, kit, monkeypatch):
    body = (faultlib.FAULTS / "ring" / "removed.patch").read_text().split("\n\n", 1)[1]
    f = _fault_file(tmp_path, "ring", body)

    def crash(*a, **k):
        raise RuntimeError("ring check crashed (planted)")

    monkeypatch.setattr(faultlib, "run_check", crash)
    o = faultlib.run_fault(f, tmp_path / "w", kit)
    assert [v.status for v in o.verdicts] == ["ERROR"] and not o.caught


def test_the_open_list_holds_every_brief_fault_not_caught_and_no_caught_one(planted):
    """The brief's planted faults against the one open list: each fault file caught by every check it
    names leaves the list; a fault of the brief not built (the guard ring removed from ssls, which has
    no ring yet) or not caught stands in it."""
    from alevel import spec as specmod

    caught = {k: o.caught for k, o in planted.items()}
    assert specmod.audit_open(specmod.load_spec(SSLS_TABLE), specmod.load_open(), None, caught) == []
    # the same audit bites when a caught fault is listed, and when one is neither caught nor listed
    items = specmod.load_open()
    listed = [o for o in items if o.key.startswith("fault:")]
    assert listed, "the brief's guard-ring fault on ssls is not built: it must be listed"
    probs = specmod.audit_open(specmod.load_spec(SSLS_TABLE), items, None, {**caught, listed[0].key[6:]: True})
    assert any(listed[0].key[6:] in p for p in probs), probs
    probs = specmod.audit_open(specmod.load_spec(SSLS_TABLE), items, None, {**caught, "ssls:open_mpc": False})
    assert any("open_mpc" in p for p in probs), probs
