"""CI's main check: the short form of the whole ssls flow, run once (conftest.ci_report).

It signs off the cell, runs every bench at the CI corners on the schematic and the R+C netlist
with the 1x drive (and the extra drives on the delay bench), the fixed-seed mismatch samples and
each figure's independent check, and audits the open-figures list. Its summary is printed at the end
of the run. (The planted faults run on copies of the source: test_faults.py.)
"""
from __future__ import annotations

import json

import pytest

from alevel import spec as specmod
from alevel.blocks.ssls.benches import plan
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from alevel.sim import checks  # agreement and mismatch tails, shared by every block

PART = "block ssls"  # where CI counts this file's time (conftest)


@pytest.fixture(scope="module")
def rep(ci_report):
    return ci_report


@pytest.fixture(scope="module")
def sp():
    return specmod.load_spec(SSLS_TABLE)


def test_drc_zero_on_both_decks(rep):
    assert {k: v["count"] for k, v in rep.drc.items()} == {"magic": 0, "klayout": 0}


def test_lvs_matches_with_pins_and_sizes(rep):
    assert rep.lvs["match"] and rep.lvs["pins_ok"] and not rep.lvs["property_errors"], rep.lvs["summary"]


def test_every_binding_row_is_measured_at_every_ci_corner_on_both_netlists(rep, sp):
    for row in (r for r in sp.rows.values() if r.binding):
        t_row = row.extra.get("temp")
        want = {(k, t_row if t_row is not None else t, nl) for k, t in sp.ci_corners for nl in ("sch", "rcx")}
        got = {(f.corner, f.temp, f.netlist) for f in rep.figures
               if f.row == row.id and f.drive == sp.conditions["drive"] and "#" not in f.corner}
        assert want <= got, (row.id, sorted(want - got))


def test_delay_with_every_drive(rep, sp):
    got = {(f.corner, f.temp, f.netlist, f.drive, f.what) for f in rep.figures if f.row == "delay" and "#" not in f.corner}
    want = {(k, t, nl, d, e) for k, t in sp.ci_corners for nl in ("sch", "rcx") for d in sp.conditions["drives"]
            for e in ("rise", "fall")}
    assert got == want


def test_short_monte_carlo_with_fixed_seeds(rep, sp):
    for m in sp.ci_mc:
        for nl in m.netlists:
            got = {f.corner for f in rep.figures if f.row == m.bench and f.netlist == nl and "#" in f.corner}
            assert got == {f"{k}#{s}" for k, _ in m.corners for s in range(1, m.samples + 1)}, (m.bench, nl)
    # the samples differ: mismatch is on
    n = next(m.samples for m in sp.ci_mc if m.bench == "delay")
    for nl in ("sch", "rcx"):
        falls = {f.value for f in rep.figures if f.row == "delay" and f.netlist == nl and f.corner.startswith("fs_mm#")
                 and f.what == "fall"}
        assert len(falls) == n, nl
    # with 8 seeds no tail gates (too few for a sigma)
    assert not [f for f in rep.figures if f.extra.get("tail")]


def test_every_binding_row_is_met(rep, sp):
    bad = [f for f in rep.figures if sp.row(f.row).binding and not f.pass_]
    assert not bad, bad


def test_rc_extraction_slows_the_cell(rep):
    """Parasitics add delay at every corner, drive and edge: the extraction hangs wiring capacitance on
    every switching node (the short form: 1.21x to 1.50x at 9aa2996). A ratio under 1.05 means the R+C
    figures did not come from an extraction with parasitics (an R+C figure equal to the schematic's is
    one); more than 2x a broken netlist or bench."""
    figs = {(f.corner, f.temp, f.what, f.drive, f.netlist): f.value for f in rep.figures
            if f.row == "delay" and "#" not in f.corner}
    ratios = []
    for (corner, temp, edge, drive, nl), v in figs.items():
        if nl == "rcx":
            sch = figs[(corner, temp, edge, drive, "sch")]
            ratios.append(v / sch)
            assert 1.05 * sch <= v <= 2.0 * sch, (corner, temp, edge, drive, sch, v)
    assert len(ratios) == len(figs) // 2 > 0


def test_every_run_simulated_the_view_its_label_names(rep):
    """The flow read every run's decks back: each R+C run included the R+C extraction that the sign-off
    wrote from this GDS, each schematic run the schematic (alevel.signoff.views; test_views.py holds
    the audit to its failing cases, test_faults.py and test_cases.py the flow broken where it chooses,
    writes or includes a view)."""
    from collections import Counter

    from alevel.signoff import views

    data = json.loads((rep.out / "results.json").read_text())
    assert data["view_decks"] == dict(Counter(r["netlist"] for r in data["runs"])), data["view_decks"]
    assert set(data["view_decks"]) == {"sch", "rcx"}
    v = rep.views
    for label, key in (("gds", "gds"), ("sch", "schematic"), ("lvs", "lvs_netlist"), ("rcx", "rcx_netlist")):
        assert v[label]["file"] == rep.files[key] and v[label]["sha256"] == views.digest(rep.files[key]), label
    assert len({v[k]["sha256"] for k in ("sch", "lvs", "rcx")}) == 3
    f = v["rcx"]["facts"]
    assert f["transistors"] == 13 and f["nonzero_capacitors"] > 100 and f["resistors"] > 100, f
    summary = (rep.out / "summary.txt").read_text()
    assert "netlist rcx: ssls.rcx.spice sha256 " + v["rcx"]["sha256"][:12] in summary


def test_every_run_was_read_back_at_its_temperature(rep):
    """The flow read the temperature of every bench run (and of the design window's runs) back from
    ngspice's log and found each at its case's (alevel.sim.temps; test_temps.py holds the reading to
    its failing cases, test_cases.py and test_faults.py the decks broken)."""
    data = json.loads((rep.out / "results.json").read_text())
    assert rep.window_runs > 0 and data["temp_runs"] == len(data["runs"]) + rep.window_runs
    assert not [p for p in rep.problems if p.startswith(("temp:", "coverage:"))]
    # the settled currents' estimates, judged with no floor, sit within a few % of the bench at ff/125 C
    est = {e.key: e for e in rep.hand}
    for k in ("ivddh_high", "ivddh_low", "iin_high", "iin_low"):
        assert est[k].ratio is not None and 0.9 < est[k].ratio < 1.1, (k, est[k].estimate, est[k].simulated)


def test_each_figure_has_its_independent_check_and_they_agree(rep, sp):
    pairings = {c["pairing"] for c in rep.crosscheck}
    assert {"delay~pattern", "delay~gear", "static~op", "pattern~gear", "held~gear", "level", "state",
            "vc_recharge", "held~wave", "window", "span"} <= pairings
    # every power-up and hold run, main, check and mismatch sample, has its held level read again from
    # its waveform over the row's window, its .meas window read back and its ramp or hold length
    held_runs = [r for r in rep.runs if r["bench"] in ("powerup", "hold")]
    for pairing in ("held~wave", "window", "span"):
        assert len([c for c in rep.crosscheck if c["pairing"] == pairing]) == len(held_runs), pairing
    # every check agrees but where neither bench measured a value (the edge never came on either:
    # nothing was compared); there the figure has no value and fails its row, and only a stretch row
    # may be in that state without failing the run
    unmet = [c for c in rep.crosscheck if not c["agree"]]
    assert all(c.get("missing") == "both" and plan.check_problem(c) is None for c in unmet), unmet
    if unmet:
        assert [f for f in rep.figures if f.value is None and not f.pass_ and not sp.row(f.row).binding], unmet
    # every 1x delay at VDDL 1.2 V that has a pattern run beside it (nominal on both netlists,
    # mismatch samples on the schematic) is checked against the pattern bench
    delays = [f for f in rep.figures if f.row == "delay" and f.drive == "1x" and not f.extra.get("tail")
              and not ("#" in f.corner and f.netlist == "rcx")]
    assert len([c for c in rep.crosscheck if c["pairing"] == "delay~pattern"]) == len(delays)
    stretch = [f for f in rep.figures if f.row == "vddl_1v0"]
    gear = [c for c in rep.crosscheck if c["pairing"] == "delay~gear"]
    assert len([c for c in gear if "#" not in c["what"]]) == len(stretch) > 0
    # the slowest sample of each mismatch group runs again with the check method, both its edges
    groups = {(m.bench, k, nl) for m in sp.ci_mc if m.bench in plan.CHECKED_SAMPLES for k, _ in m.corners
              for nl in m.netlists}
    checked = {(c["pairing"], c["what"].split()[0]) for c in rep.crosscheck if "#" in c["what"] and c["pairing"] != "level"}
    n_delay = sum(b == "delay" for b, _, _ in groups)
    assert len([c for c in gear if "#" in c["what"]]) == 2 * n_delay
    held = [c for c in rep.crosscheck if c["pairing"] == "held~gear" and "#" in c["what"]]
    assert len(held) == 3 * (len(groups) - n_delay), checked  # OUT held, rise and fall after


def test_swapped_edges_are_caught_where_they_differ(rep):
    """Rise and fall swapped in the delay~pattern pairing disagree wherever the two edges differ by
    more than the check's tolerance; a factor of 2 disagrees everywhere."""
    rel, _ = plan.AGREE["delay~pattern"]
    pairs = [c for c in rep.crosscheck if c["pairing"] == "delay~pattern"]
    by_where = {}
    for c in pairs:
        edge = "rise" if c["what"].startswith("delay rise") else "fall"
        by_where.setdefault(c["what"].split(" ", 2)[2].split(" vs ")[0], {})[edge] = c
    tested = 0
    for where, e in by_where.items():
        r, f = e["rise"], e["fall"]
        assert not checks.agree(2 * r["value"], r["check"], rel) and not checks.agree(r["value"] / 2, r["check"], rel)
        if abs(r["check"] - f["check"]) > 2.5 * rel * max(r["check"], f["check"]):
            assert not checks.agree(r["value"], f["check"], rel), where
            tested += 1
    assert tested >= 5


def test_open_list_is_honest_and_nothing_else_fails(rep):
    assert rep.problems == [] and rep.audit == []
    # only what is really unmet: the guard ring, until the shifter carries one, and mismatch tails that
    # only the full run (make ssls) can judge
    # (and the brief's primitives and blocks not built yet, each audited against the library)
    items = specmod.load_open()
    assert "fault:ssls:no_guard_ring" in [o.key for o in items]
    assert all(o.kind != "row" or o.scope == "tail" for o in items), items


def test_results_json_has_every_field(rep):
    data = json.loads((rep.out / "results.json").read_text())
    keys = {"row", "value", "unit", "limit", "corner", "temp", "vddl", "netlist", "drive", "pass"}
    assert data["figures"] and all(keys <= set(f) for f in data["figures"])
    assert all(f["netlist"] in ("sch", "rcx") for f in data["figures"])
    assert {r["bench"] for r in data["runs"]} == set(plan.BENCHES)
    assert (rep.out / "ssls.rcx.spice").is_file()


def test_datasheet_has_every_section_and_plot(rep):
    text = (rep.out / "datasheet.md").read_text()
    for heading in ("## Figures against the specification", "## The table, fixed at milestone 1", "## Analysis",
                    "**Estimates from single-device runs against the whole-cell benches**", "**The held node VC**", "## Design window", "## The IN pin",
                    "## static_current and input_current", "## pattern:", "## powerup:", "## hold:",
                    "## Mismatch", "## Independent checks", "## Planted faults", "## Open figures"):
        assert heading in text, heading
    for png in ("delay_wave.png", "powerup.png", "hold.png", "pattern.png", "mismatch.png", "mpc_cv.png", "window.png"):
        assert f"]({png})" in text and (rep.out / png).stat().st_size > 5000, png
    assert "1x drive" in text and "nfet_01v8 W 0.65" in text


def test_hand_analysis_estimates_each_figure_within_a_factor_of_two(rep):
    keys = {e.key for e in rep.hand}
    for corner in ("ss", "fs"):
        assert {f"rise_{corner}", f"fall_{corner}", f"vc_drop_{corner}", f"in_bump_{corner}", f"vc_settle_{corner}"} <= keys
    assert {"ivddh_high", "ivddh_low", "iin_high", "iin_low", "mpc_inversion", "droop_ff", "droop_ss",
            "vc_powerup_ss", "vc_powerup_ff"} <= keys
    assert all(e.agrees for e in rep.hand), [(e.key, e.estimate, e.simulated) for e in rep.hand if not e.agrees]
    assert all(c["agree"] for c in rep.holdnode["cv"].values())


def test_short_design_window_holds_the_chosen_point_and_its_neighbours(rep, sp):
    from alevel.blocks.ssls import window

    pts = {(o["panel"], o["x"], o["y"]): o["failed"] for o in rep.window}
    for panel in window.PANELS:
        c = window.chosen_point(panel)
        for q in [c] + window.neighbours(sp, c):
            assert pts[(q.panel, q.x, q.y)] == [], q
