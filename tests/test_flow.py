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
    got = {(f.corner, f.temp, f.netlist, f.what) for f in rep.figures if f.row == "delay"}
    want = {(c, t, nl, e) for c, t in sp.ci_corners for nl in ("sch", "rcx") for e in ("rise", "fall")}
    assert got == want


def test_delay_row_is_met(rep):
    bad = [f for f in rep.figures if f.row == "delay" and not f.pass_]
    assert not bad, bad


def test_rc_extraction_slows_the_cell_a_little(rep):
    """Parasitics add delay; more than 2x (or less than 0.9x) would mean a broken netlist or bench."""
    figs = {(f.corner, f.temp, f.what, f.netlist): f.value for f in rep.figures if f.row == "delay"}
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


def test_swapped_edges_would_be_caught(rep):
    """Rising and falling delays differ by far more than 10 % here, so a swap in either path shows."""
    for c in rep.crosscheck:
        if " rise " in c["what"]:
            other = next(d for d in rep.crosscheck if d["what"] == c["what"].replace(" rise ", " fall "))
            if c["meas"] and other["wave"]:
                assert not crosscheck(c["meas"], other["wave"], "swap")["agree"], c["what"]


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
