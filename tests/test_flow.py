"""CI's main check: the short form of the whole ssls flow, run once (conftest.ci_report).

It signs off the cell, benches it on the schematic and the R+C netlist at the CI corners, plants
the brief's faults, and audits the open-figures list. Its summary is printed at the end of the run.
"""
from __future__ import annotations

import json

import pytest

from alevel import spec as specmod
from alevel.flow import AGREE, crosscheck

# the planted faults of issue 2 and the check each must fail
PLANTED = {
    "short_out_outb": "lvs",
    "open_mpc": "lvs",
    "spacing_cut": "drc",
    "mp3_strong": "delay",
    "mp3_strong_layout": "lvs",
}


@pytest.fixture(scope="module")
def rep(ci_report):
    return ci_report


@pytest.fixture(scope="module")
def sp():
    return specmod.load_spec()


def test_drc_zero_on_both_decks(rep):
    assert {k: v["count"] for k, v in rep.drc.items()} == {"magic": 0, "klayout": 0}


def test_lvs_matches_with_pins_and_sizes(rep):
    assert rep.lvs["match"] and rep.lvs["pins_ok"] and not rep.lvs["property_errors"], rep.lvs["summary"]


def test_delay_figures_at_every_ci_corner_on_both_netlists(rep, sp):
    got = {(f.corner, f.temp, f.netlist, f.what) for f in rep.figures if f.row == "delay" and "#" not in f.corner}
    want = {(c, t, nl, e) for c, t in sp.ci_corners for nl in ("sch", "rcx") for e in ("rise", "fall")}
    assert got == want


def test_short_monte_carlo_with_fixed_seeds(rep, sp):
    corners, samples = sp.ci_mc
    assert corners and samples >= 5
    got = sorted((f.corner, f.what) for f in rep.figures if f.row == "delay" and "#" in f.corner)
    want = sorted((f"{c}#{s}", e) for c, _ in corners for s in range(1, samples + 1) for e in ("rise", "fall"))
    assert got == want
    # the samples do differ: mismatch is on
    vals = {f.value for f in rep.figures if f.row == "delay" and "#" in f.corner and f.what == "fall"}
    assert len(vals) == samples


def test_delay_row_is_met(rep):
    bad = [f for f in rep.figures if f.row == "delay" and not f.pass_]
    assert not bad, bad


def test_rc_extraction_slows_the_cell_a_little(rep):
    """Parasitics add delay; more than 2x (or less than 0.9x) would mean a broken netlist or bench."""
    figs = {(f.corner, f.temp, f.what, f.netlist): f.value for f in rep.figures if f.row == "delay" and "#" not in f.corner}
    for (corner, temp, edge, nl), v in figs.items():
        if nl == "rcx":
            sch = figs[(corner, temp, edge, "sch")]
            assert 0.9 * sch <= v <= 2.0 * sch, (corner, temp, edge, sch, v)


def test_each_figure_agrees_with_its_independent_measurement(rep):
    assert rep.crosscheck and all(c["agree"] for c in rep.crosscheck), [c for c in rep.crosscheck if not c["agree"]]


@pytest.mark.parametrize("meas, wave, agree", [
    (1.0e-9, 1.0e-9, True), (1.09e-9, 1.0e-9, True), (1.11e-9, 1.0e-9, False),  # 10 %
    (2.0e-9, 1.0e-9, False),  # a factor of 2
    (None, 1.0e-9, False), (None, None, True),
])
def test_crosscheck_gate(meas, wave, agree):
    assert AGREE == 0.10
    assert crosscheck(meas, wave, "x")["agree"] is agree


def test_deck_levels_are_read_back(rep, sp):
    levels = [c for c in rep.crosscheck if "level" in c["what"]]
    assert levels and all(c["agree"] for c in levels)
    # a deck run at the wrong VDDL (1.0 V read back where 1.2 V was meant) would be caught;
    # the 1 % tolerance bites on both sides
    assert not crosscheck(1.0, 1.2, "x", tol=0.01)["agree"]
    assert crosscheck(1.2108, 1.2, "x", tol=0.01)["agree"] and crosscheck(1.1892, 1.2, "x", tol=0.01)["agree"]
    assert not crosscheck(1.2132, 1.2, "x", tol=0.01)["agree"] and not crosscheck(1.1868, 1.2, "x", tol=0.01)["agree"]


def test_swapped_edges_would_be_caught(rep):
    """At VDDL 1.2 V the rising and falling delays differ by far more than 10 %, so a swap in the
    reporting of either path shows; a swapped sense in a measurement finds the next, opposite edge
    of OUT, a whole bit later."""
    for c in rep.crosscheck:
        if c["what"].startswith("delay rise"):
            other = next(d for d in rep.crosscheck if d["what"] == c["what"].replace(" rise ", " fall "))
            assert not crosscheck(c["meas"], other["wave"], "swap")["agree"], c["what"]
    from alevel.benches.delay import T_FALL, T_RISE, crossing
    from alevel.ngspice import read_raw

    raw = next((rep.out / "runs").glob("delay_sch_tt_27C_1p2V/*.raw"))
    w = read_raw(raw)
    t_in = crossing(w["time"], w["v(in)"], 0.6, T_RISE, True)
    wrong = crossing(w["time"], w["v(out)"], 0.9, T_RISE, False) - t_in
    right = next(f.value for f in rep.figures if (f.row, f.corner, f.netlist, f.what, f.vddl) == ("delay", "tt", "sch", "rise", 1.2))
    assert wrong > T_FALL - T_RISE - 1e-9 and not crosscheck(right, wrong, "x")["agree"]


@pytest.mark.parametrize("fault, check", sorted(PLANTED.items()))
def test_planted_fault_is_caught(rep, fault, check):
    assert rep.faults[fault][check], rep.fault_notes[fault]


def test_open_list_is_honest_and_nothing_else_fails(rep):
    assert rep.problems == []


def test_results_json_has_every_field(rep):
    data = json.loads((rep.out / "results.json").read_text())
    keys = {"row", "value", "unit", "limit", "corner", "temp", "vddl", "netlist", "pass"}
    assert data["figures"] and all(keys <= set(f) for f in data["figures"])
    assert all(f["netlist"] in ("sch", "rcx") for f in data["figures"])
    assert (rep.out / "datasheet.md").is_file() and (rep.out / "ssls.rcx.spice").is_file()
