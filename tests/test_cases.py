"""The checker's cases (../shared/cases/<case>/, laid beside the clone read-only): a break is a patch
that a test applies to a copy of the source (tests/faultlib.py), never to the product; the product's
own check must fail on the copy and name the cause. A case with a known answer instead (its README's
table) is held against the product's own run. A case that cannot be read or applied is an error of
its test, never a pass.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import faultlib
from conftest import BUILD, ROOT

PART = "checker's cases"  # where CI counts this file's time (conftest)

SHARED_CASES = ROOT.parent / "shared" / "cases"


def case_fault(name: str, cell: str, check: tuple[str, ...]) -> faultlib.Fault:
    patch = SHARED_CASES / name / "break.patch"
    assert patch.is_file(), f"the checker's case {name} is missing ({patch}): CI lays ../shared beside the clone"
    first = patch.read_text().splitlines()[0]
    assert faultlib.MARK in first, f"{patch}: its first line does not say it is a deliberate test bug"
    return faultlib.Fault(cell, name, patch, first, (check,))


def test_c_rcx_view_a_post_layout_figure_on_the_schematic_fails(kit):
    """c-rcx-view: the block flow hands the schematic to every case named rcx. The flow's record of the
    views (alevel.signoff.views) finds each such run's deck on the schematic and fails the run."""
    o = faultlib.run_fault(case_fault("c-rcx-view", "ssls", ("views",)), BUILD / "ci_cases" / "c-rcx-view", kit)
    print("\n".join(o.lines()))
    assert o.error is None and o.caught, "\n".join(o.lines())
    line = o.verdicts[0].line
    for words in ("views FAIL", "labelled rcx", "simulated ssls.sch.spice", "which is the schematic",
                  "its figures are not R+C figures"):
        assert words in line, (words, line)


def test_c_load_half_the_tables_load_on_out_fails_naming_it(kit):
    """c-load: every ssls deck gets half the table's load on OUT (10 fF for 20 fF). The copy's own block
    flow reads each deck back and finds 10 fF on OUT against the delay row's 20 fF, and the charge the
    load capacitor took on OUT's edges gives 10 fF against the same; both name the load."""
    o = faultlib.run_fault(case_fault("c-load", "ssls", ("load",)), BUILD / "ci_cases" / "c-load", kit)
    print("\n".join(o.lines()))
    assert o.error is None and o.caught, "\n".join(o.lines())
    line = o.verdicts[0].line
    for words in ("load FAIL", "2 read back from the decks, 4 from the charge", "loads OUT of Xdut with 10 fF",
                  "the table's delay row 20 fF", "independent check disagrees (load)", "10 fF against the table's 20 fF"):
        assert words in line, (words, line)


def test_c_static_temp_settled_currents_simulated_at_27_C_fail_naming_the_temperature(kit):
    """c-static-temp: both static-current decks (the .tran bench and its .op check) simulate at 27 C
    whatever their case names. The copy's own block flow reads back the temperature ngspice reports
    for each run's analyses and finds 27 C against the case's, on every static run away from 27 C (in
    the full flow the analysis' estimates of the settled currents at ff/125 C, ~30x above the 27 C
    figures, disagree as well; the cut-down flow runs no analyses)."""
    o = faultlib.run_fault(case_fault("c-static-temp", "ssls", ("temp",)), BUILD / "ci_cases" / "c-static-temp", kit)
    print("\n".join(o.lines()))
    assert o.error is None and o.caught, "\n".join(o.lines())
    line = o.verdicts[0].line
    for words in ("temp FAIL: 4 of", "temp: run static_", "temp: run static_check_", "at 27 C, not at the -40 C the run names"):
        assert words in line, (words, line)
    # the static runs alone: every other bench's decks keep their temperature
    assert re.findall(r"temp: run (\w+?)_", line) == ["static"] * 4, line


def test_c_powerup_window_out_measured_after_the_ramp_only_fails_naming_the_window(kit):
    """c-powerup-window: the power-up deck measures OUT's highest level from the end of the ramp, not
    from its start. The copy's own block flow reads OUT a second time from each run's waveform over
    the row's window (the start of the ramp, found from VDDH in the waveform, to 1 us after its end)
    and the deck's .meas window back: on each view and method of the cut-down flow's power-up runs
    the waveform's reading disagrees with the figure, and the deck's window does not cover the row's."""
    o = faultlib.run_fault(case_fault("c-powerup-window", "ssls", ("check", "held~wave")),
                           BUILD / "ci_cases" / "c-powerup-window", kit)
    print("\n".join(o.lines()))
    assert o.error is None and o.caught, "\n".join(o.lines())
    line = o.verdicts[0].line
    for words in ("check held~wave FAIL: 4 disagree", "powerup OUT held tt/27C/1.2V/sch/1x",
                  "powerup OUT held tt/27C/1.2V/rcx/1x", "vs the waveform over the row's (0 to 11 us)"):
        assert words in line, (words, line)
    # the figure as the break measures it (after the ramp: OUT near 0) against the waveform's (tens of mV)
    got = [(float(a), float(b)) for a, b in re.findall(r"\): ([-\d.e+]+) vs ([-\d.e+]+)", line)]
    assert got and all(abs(a) < 1e-3 and b > 5e-3 for a, b in got), got
    flow_log = (BUILD / "ci_cases" / "c-powerup-window" / "check_check_held~wave" / "flow.log").read_text()
    assert "independent check disagrees (window): powerup .meas window of OUT held tt/27C/1.2V/sch/1x" in flow_log


def known_answer(name: str) -> tuple[dict[str, float], float]:
    """({net: total capacitance in fF}, relative tolerance) from a case's README: its table's rows
    `| net | ... | total |` and its `within N %`."""
    readme = SHARED_CASES / name / "README.md"
    assert readme.is_file(), f"the checker's case {name} is missing ({readme}): CI lays ../shared beside the clone"
    text = readme.read_text()
    rows = {net: float(total) for net, total in re.findall(r"^\|\s*(\w+)\s*\|.*\|\s*([\d.]+) fF\s*\|\s*$", text, re.M)}
    tol = re.search(r"within (\d+(?:\.\d+)?) %", text)
    assert rows and tol, f"{readme}: no table of totals or no tolerance to read"
    return rows, float(tol.group(1)) / 100


def test_c_double_count_each_capacitance_once(ci_prims):
    """c-double-count: the latch's default instance (w 1, l 0.15, nfa 2, nfb 2), CI's own run of it.
    Its drain capacitances, as reported (Magic's records and ngspice AC on the R+C netlist) and as the
    R+C netlist that benches simulate holds them (summed per net), are the case's known answer within
    its tolerance; Magic's own extresist netlist beside it, which counts the couplings twice, fails the
    sign-off's check."""
    from alevel.signoff import parasitics

    want, tol = known_answer("c-double-count")
    assert set(want) == {"DA", "DB"}, want
    d = ci_prims["latch"].default
    assert d["params"] == {"w": 1.0, "l": 0.15, "nfa": 2, "nfb": 2}, d["params"]
    f = d["characterization"]["figures"]
    rcx, ext = Path(d["files"]["rcx_netlist"]), Path(d["files"]["rcx_ext"])
    got, probs = parasitics.netlist_pairs(rcx, d["cell"], parasitics.read_ext(ext))
    assert probs == [], probs
    for net, c in want.items():
        netlist = sum(v for k, v in got.items() if net in k) * 1e15
        for what, value in (("Magic's records", f[f"c_{net.lower()}_fF"]), ("ngspice AC", f[f"c_{net.lower()}_ac_fF"]),
                            ("the R+C netlist summed", netlist)):
            print(f"c-double-count: C({net}) {value:.4f} fF by {what}, known answer {c} fF")
            assert abs(value - c) <= tol * c, (net, what, value, c)
    magic = rcx.parent / "pex" / f"{d['cell']}.magic_rcx.spice"
    bad = parasitics.cap_problems(magic, ext, d["cell"])
    assert bad and "DA 1.4590 / 0.7439 fF" in bad[0], bad


def test_every_case_folder_is_run_by_a_test_here():
    """A case folder that no test of this file names would be skipped silently: each one laid beside
    the clone must be named by a test (its break through case_fault, its known answer through
    known_answer), and each one named must be there."""
    assert SHARED_CASES.is_dir(), f"the checker's cases are missing ({SHARED_CASES}): CI lays ../shared beside the clone"
    laid = sorted(p.name for p in SHARED_CASES.iterdir() if p.is_dir())
    named = sorted(set(re.findall(r'(?:case_fault|known_answer)\("([\w-]+)"', Path(__file__).read_text())))
    assert laid, f"no case folder in {SHARED_CASES}"
    assert laid == named, (f"case folders no test runs: {sorted(set(laid) - set(named))}; "
                           f"named but not laid: {sorted(set(named) - set(laid))}")
