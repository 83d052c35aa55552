"""The benches' own logic: bad input, stimulus, the pattern's sampling gate, the checks' gates.

Waveform analysis is tested on synthetic waveforms (every gate just past its limit on each side);
the decks themselves run in the CI flow (test_flow.py) and in the independent-check pairings.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from alevel import spec as specmod
from alevel.blocks.ssls.benches import common, delay, held, pattern, plan, static
from alevel.blocks.ssls.benches.common import Case
from alevel.errors import AlevelError
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from alevel.sim import checks  # agreement and mismatch tails, shared by every block

from conftest import ROOT

PART = "block ssls"  # where CI counts this file's time (conftest)

DUT = Path("ssls.sch.spice")


# --------------------------------------------------------------------------- bad input
@pytest.mark.parametrize("field, value, names", [
    ("drive", "3x", ["1x", "2x", "ideal"]),
    ("corner", "nokit_tt", ["tt", "ss", "ff", "sf", "fs"]),
    ("method", "euler", ["main", "check"]),
])
def test_unknown_choice_names_the_choices(field, value, names):
    kw = dict(bench="delay", corner="tt", temp=27, netlist="sch", dut=DUT)
    kw[field] = value
    with pytest.raises(AlevelError) as e:
        Case(**kw)
    assert value in str(e.value) and all(n in str(e.value) for n in names)


def test_seed_needs_a_mismatch_corner():
    with pytest.raises(AlevelError, match=r"\*_mm corner"):
        Case("delay", "tt", 27, "sch", DUT, seed=3)


def test_unknown_bench_names_the_benches():
    sp = specmod.load_spec(SSLS_TABLE)
    with pytest.raises(AlevelError, match="unknown bench 'eye'.*delay, static, pattern, powerup, hold"):
        plan.cases(sp, {"sch": DUT}, short=True, benches=("eye",))
    with pytest.raises(AlevelError, match="unknown bench 'eye'"):
        plan.runner(sp)(Case("eye", "tt", 27, "sch", DUT), Path("."), None)


# --------------------------------------------------------------------------- stimulus
def test_bit_points_have_corners_only_where_the_level_changes():
    pts = common.bit_points([(0, 1), (5e-9, 0), (10e-9, 0), (20e-9, 1)], 30e-9, edge=50e-12)
    assert pts == [(0.0, 1.0), (5e-9, 1.0), (5.05e-9, 0.0), (20e-9, 0.0), (20.05e-9, 1.0), (30e-9, 1.0)]


def test_scaled_stimulus_is_vddl_times_bit():
    bits = common.bit_points([(0, 1), (10e-9, 0)], 20e-9)
    vddl = [(0.0, 1.2), (5e-9, 1.2), (6e-9, 1.8), (20e-9, 1.8)]
    for invert in (False, True):
        pts = common.scaled(bits, vddl, invert)
        t, v = zip(*pts)
        for probe in np.linspace(0, 20e-9, 81):
            b = np.interp(probe, *zip(*bits))
            want = np.interp(probe, *zip(*vddl)) * ((1 - b) if invert else b)
            assert np.interp(probe, t, v) == pytest.approx(want, abs=1e-12)


def test_vddl_step_during_an_edge_is_refused():
    bits = common.bit_points([(0, 1), (10e-9, 0)], 20e-9)
    with pytest.raises(AlevelError, match="during an IN edge"):
        common.scaled(bits, [(0.0, 1.2), (10.01e-9, 1.2), (10.03e-9, 1.5), (20e-9, 1.5)])


def test_times_keep_their_resolution_deep_into_a_run():
    # a 50 ps edge 100 us into the hold must not round away (it did at 6 digits)
    assert float(common.seconds(100.03e-6 + 50e-12)) - float(common.seconds(100.03e-6)) == pytest.approx(50e-12, rel=1e-6)


@pytest.mark.parametrize("drive", ["1x", "2x", "ideal"])
def test_drive_lines(drive):
    bits = common.bit_points([(0, 1), (10e-9, 0)], 20e-9)
    text = common.drive_lines(drive, bits, [(0.0, 1.2), (20e-9, 1.2)])
    if drive == "ideal":
        assert text.splitlines()[-1].startswith("Vin pin 0 PWL(0 1.2 ")
    else:
        assert f"Xdrv a pin vl vss vddl_inv k={common.DRIVES[drive]:g}" in text
        assert "Va a 0 PWL(0 0 " in text  # the drive inverts: its input starts low when IN is high


def test_drive_subckt_is_the_specs_1x_inverter():
    """The drive's sizes in drive.sp are the spec's (conditions drive_1x: nfet 0.65, pfet 1.0, L 0.15)."""
    d = specmod.load_spec(SSLS_TABLE).conditions["drive_1x"]
    text = common.DRIVE_LIB.read_text()
    assert f"sky130_fd_pr__pfet_01v8 w={{{d['pfet_w']:.1f}*k}} l={d['l']:g}" in text
    assert f"sky130_fd_pr__nfet_01v8 w={{{d['nfet_w']:g}*k}} l={d['l']:g}" in text
    assert common.DRIVES == {"1x": 1.0, "2x": 2.0, "ideal": None}
    assert specmod.load_spec(SSLS_TABLE).conditions["drives"] == list(common.DRIVES)


# --------------------------------------------------------------------------- the pattern
def test_prbs7_has_period_127_and_64_ones():
    b = pattern.prbs7(254)
    assert b[:127] == b[127:] and sum(b[:127]) == 64
    assert len(pattern.bits()) >= 60 * len(pattern.LEVELS)


def test_pattern_matches_the_spec_row():
    row = specmod.load_spec(SSLS_TABLE).row("pattern")
    assert list(pattern.LEVELS) == row.extra["levels"] and pattern.BITS_PER_LEVEL == row.extra["bits_per_level"]
    assert pattern.RATE == row.extra["rate"]
    assert (min(pattern.LEVELS), max(pattern.LEVELS)) == tuple(row.extra["vddl"])
    c = specmod.load_spec(SSLS_TABLE).conditions
    assert (pattern.HIGH, pattern.LOW) == (c["logic_high"], c["logic_low"])


def _ideal_wave(b: list[int], vddh: float = 1.8, delay_s: float = 0.3e-9):
    """IN and OUT of a perfect shifter: 50 ps ramps, OUT follows IN after delay_s, full rails."""
    t = np.arange(0, pattern.T0 + len(b) * pattern.TBIT + 1e-9, 5e-12)
    lv = [(0.0, 0)] + [(pattern.T0 + k * pattern.TBIT, v) for k, v in enumerate(b)]
    pin = common.bit_points(lv, t[-1])
    pout = [(0.0, 0.0)] + [(tt + delay_s, v) for tt, v in pin[1:]]
    bit_in = np.interp(t, *zip(*pin))
    k = np.clip(((t - pattern.T0) // pattern.TBIT).astype(int), 0, len(b) - 1)
    vin = bit_in * np.array([pattern.vddl_at_bit(i) for i in k])
    vout = np.interp(t, *zip(*pout)) * vddh
    return t, vin, vout


def test_perfect_pattern_has_no_errors_and_its_delays():
    b = pattern.bits()
    t, vin, vout = _ideal_wave(b)
    errors, failed, margin, edges = pattern.analyse_wave(t, vin, vout, 1.8, b)
    assert (errors, failed) == (0, []) and margin == pytest.approx(0.18)
    assert len(edges) == sum(1 for i in range(len(b)) if b[i] != (b[i - 1] if i else 0))
    assert all(e.delay == pytest.approx(0.3e-9, abs=6e-12) for e in edges)


@pytest.mark.parametrize("level, bit, fails", [
    (0.9 * 1.8 + 1e-3, 1, False), (0.9 * 1.8 - 1e-3, 1, True),  # a sampled 1: OUT >= 90 % of VDDH
    (0.1 * 1.8 - 1e-3, 0, False), (0.1 * 1.8 + 1e-3, 0, True),  # a sampled 0: OUT <= 10 %
])
def test_sampling_gate_just_past_each_threshold(level, bit, fails):
    b = pattern.bits()
    k = next(i for i in range(5, len(b)) if b[i] == bit and b[i - 1] == bit)
    t, vin, vout = _ideal_wave(b)
    ts = pattern.T0 + (k + 1) * pattern.TBIT
    vout[(t > ts - 0.2e-9) & (t < ts + 0.2e-9)] = level  # the end of bit k only
    errors, failed, *_ = pattern.analyse_wave(t, vin, vout, 1.8, b)
    assert (failed == [k]) is fails and errors == int(fails)


def test_stuck_output_fails_every_other_bit():
    b = pattern.bits()
    t, vin, _ = _ideal_wave(b)
    errors, _, _, edges = pattern.analyse_wave(t, vin, np.zeros_like(t), 1.8, b)
    assert errors == sum(b) and all(e.delay is None for e in edges if e.rising)


# --------------------------------------------------------------------------- the checks' gates
@pytest.mark.parametrize("pairing", ["delay~pattern", "delay~gear", "static~op", "pattern~gear", "held~gear"])
def test_each_pairing_catches_a_factor_of_2(pairing):
    rel, floor = plan.AGREE[pairing]
    v = 1e-9 if pairing != "held~gear" else 0.05
    assert checks.agree(v, v, rel, floor)
    assert checks.agree(v * (1 + rel * 0.99), v, rel, floor) or floor > v * rel
    assert not checks.agree(2 * v, v, rel, floor) and not checks.agree(v / 2, v, rel, floor)
    assert rel < 0.5  # tighter than a factor of 2 from either side


@pytest.mark.parametrize("value, check, ok", [
    (1.0, 1.0, True), (1.029, 1.0, True), (1.031, 1.0, False), (0.971, 1.0, True), (0.969, 1.0, False),
    (None, 1.0, False), (1.0, None, False), (None, None, False),  # a missing value on both sides confirms nothing
])
def test_agree_gate_both_sides(value, check, ok):
    assert checks.agree(value, check, 0.03) is ok


def test_static_op_floor_just_past_both_sides():
    """IN's picoamps: .tran and .op may differ by the floor (5 pA) and no more, either way."""
    rel, floor = plan.AGREE["static~op"]
    assert floor == 5e-12
    assert checks.agree(-20e-12, -24.9e-12, rel, floor) and checks.agree(-24.9e-12, -20e-12, rel, floor)
    assert not checks.agree(-20e-12, -25.1e-12, rel, floor) and not checks.agree(-25.1e-12, -20e-12, rel, floor)


def test_static_figures_are_magnitudes():
    """A current out of the pin counts as much as one into it: -101 nA fails the 100 nA row."""
    sp = specmod.load_spec(SSLS_TABLE)
    r = static.StaticResult(Case("static", "ff", 125, "sch", DUT), {
        "ivddh_high": 99e-9, "ivddh_low": -101e-9, "iin_high": -99e-9, "iin_low": 101e-9,
        "out_high": 1.8, "out_low": 0.0})
    figs, _ = plan.figures([r], sp)
    got = {(f.row, f.what): f.pass_ for f in figs}
    assert got == {("static_current", "IN high"): True, ("static_current", "IN low"): False,
                   ("input_current", "IN high"): True, ("input_current", "IN low"): False}


@pytest.mark.parametrize("out_high, out_low, ok", [
    (0.9 * 1.8, 0.1 * 1.8, True), (0.9 * 1.8 - 1e-3, 0.0, False), (1.8, 0.1 * 1.8 + 1e-3, False),
    (None, 0.0, False),
])
def test_static_windows_must_hold_their_states(out_high, out_low, ok):
    """A static window that does not hold OUT at the state it is meant to measure is flagged."""
    r = static.StaticResult(Case("static", "tt", 27, "sch", DUT), {
        "ivddh_high": 1e-11, "ivddh_low": 1e-11, "iin_high": 1e-12, "iin_low": -1e-12,
        "out_high": out_high, "out_low": out_low})
    (state,) = [c for c in plan.figures([r], specmod.load_spec(SSLS_TABLE))[1] if c["pairing"] == "state"]
    assert state["agree"] is ok


@pytest.mark.parametrize("bench", ["powerup", "hold"])
def test_edges_after_the_held_period_are_held_against_the_delay_limit(bench):
    sp = specmod.load_spec(SSLS_TABLE)
    lim = sp.row("delay").limit
    for rise, fall, ok in ((lim * 0.999, lim, True), (lim * 1.001, lim * 0.5, False), (lim * 0.5, None, False)):
        r = held.HeldResult(Case(bench, "tt", 125, "sch", DUT), {"out_max": 0.01, "tplh": rise, "tphl": fall}, None)
        figs, _ = plan.figures([r], sp)
        edges = [f for f in figs if f.against == "delay"]
        assert len(edges) == 2 and all(f.limit == lim for f in edges)
        assert all(f.pass_ for f in edges) is ok


@pytest.mark.parametrize("bench", ["powerup", "hold"])
def test_held_level_gate_both_sides(bench):
    sp = specmod.load_spec(SSLS_TABLE)
    lim = sp.row(bench).limit
    for v, ok in ((lim * 0.999, True), (lim, True), (lim * 1.001, False), (None, False)):
        r = held.HeldResult(Case(bench, "tt", 27, "sch", DUT), {"out_max": v, "tplh": 1e-10, "tphl": 1e-10}, None)
        (f,) = [f for f in plan.figures([r], sp)[0] if f.what == "OUT held"]
        assert f.pass_ is ok


def test_held_benches_match_the_spec_rows():
    sp = specmod.load_spec(SSLS_TABLE)
    assert held.RAMP == sp.row("powerup").extra["ramp"] and held.AFTER == sp.row("powerup").extra["after"]
    assert held.DURATION == sp.row("hold").extra["duration"]
    assert (static.SETTLE, static.WINDOW) == (sp.row("static_current").extra["settle"], sp.row("static_current").extra["window"])
    assert delay.T_FALL - delay.T_RISE == pytest.approx(1 / sp.row("pattern").extra["rate"])  # one bit high


def test_delay_and_pattern_edges_pair_up_and_a_swap_is_caught():
    """The delay~pattern check pairs rise with rise; rise and fall swapped in either is caught
    as soon as they differ by more than the tolerance."""
    sp = specmod.load_spec(SSLS_TABLE)
    case = Case("delay", "tt", 27, "sch", DUT)
    d = delay.DelayResult(case, {"tplh": 300e-12, "tphl": 400e-12}, {"vl_read": 1.2, "in_high": 1.2, "out_high": 1.8}, None)
    edges = [pattern.Edge(1, True, 1.2, 300e-12), pattern.Edge(2, False, 1.2, 400e-12)]
    p = pattern.PatternResult(case.with_(bench="pattern"), 0, [], 0.18, edges, None)
    _, cross = plan.figures([d, p], sp)
    pair = [c for c in cross if c["pairing"] == "delay~pattern"]
    assert len(pair) == 2 and all(c["agree"] for c in pair)
    swapped = pattern.PatternResult(p.case, 0, [], 0.18, [pattern.Edge(1, True, 1.2, 400e-12),
                                                          pattern.Edge(2, False, 1.2, 300e-12)], None)
    _, cross = plan.figures([d, swapped], sp)
    assert not any(c["agree"] for c in cross if c["pairing"] == "delay~pattern")


@pytest.mark.parametrize("vddl, levels, bad", [
    (1.2, {"vl_read": 1.2, "in_high": 1.2, "out_high": 1.8}, []),
    (1.2, {"vl_read": 1.0, "in_high": 1.0, "out_high": 1.8}, ["vl_read", "in_high"]),  # the deck ran at 1.0 V
    (1.2, {"vl_read": 1.2, "in_high": 1.18, "out_high": 1.8}, ["in_high"]),  # a DC path holds the pin low
    (1.2, {"vl_read": 1.2, "in_high": 1.2, "out_high": 1.7}, ["out_high"]),
    (1.0, {"vl_read": 1.0, "in_high": 0.85, "out_high": 1.8}, []),  # stretch row: a slow drive is a figure
    (1.0, {"vl_read": 1.2, "in_high": 1.0, "out_high": 1.8}, ["vl_read"]),
])
def test_level_read_back(vddl, levels, bad):
    sp = specmod.load_spec(SSLS_TABLE)
    d = delay.DelayResult(Case("delay", "tt", 27, "sch", DUT, vddl=vddl), {"tplh": 3e-10, "tphl": 3e-10}, levels, None)
    _, cross = plan.figures([d], sp)
    assert sorted(c["what"].split()[0] for c in cross if c["pairing"] == "level" and not c["agree"]) == sorted(bad)


def test_record_keeps_the_case_and_every_measure():
    """results.json's run records: the case's own fields are never overwritten by a measure."""
    case = Case("delay", "tt", 27, "sch", DUT, vddl=1.2)
    d = delay.DelayResult(case, {"tplh": 3e-10, "tphl": 4e-10}, {"vl_read": 1.2000000000000002, "in_high": 1.19,
                                                                "out_high": 1.8}, Path("x.raw"))
    r = plan.record(d)
    assert (r["vddl"], r["temp"], r["corner"], r["drive"], r["method"]) == (1.2, 27, "tt", "1x", "main")
    assert r["tplh"] == 3e-10 and r["vl_read"] == 1.2000000000000002 and r["raw"] == "x.raw"
    case_keys = {"name", "bench", "method", "corner", "temp", "vddl", "netlist", "drive", "seed", "raw"}
    assert not case_keys & (set(delay.MEASURES) | set(d.levels))


def test_ci_plan_covers_every_row_on_both_netlists():
    sp = specmod.load_spec(SSLS_TABLE)
    views = {"sch": Path("a"), "rcx": Path("b")}
    cs = plan.cases(sp, views, short=True)
    for bench in plan.BENCHES:
        assert {c.netlist for c in cs if c.bench == bench and c.seed is None} == {"sch", "rcx"}, bench
    # every bench's runs use the 1x drive, the delay bench also the extra drives
    assert {c.drive for c in cs if c.bench != "delay"} == {"1x"}
    assert {c.drive for c in cs if c.bench == "delay"} == {"1x", "2x", "ideal"}
    # the static and hold rows at their own temperature (125 C) at every CI process corner
    for bench, row in (("static", "static_current"), ("hold", "hold")):
        t = sp.row(row).extra["temp"]
        assert {(c.corner, c.temp) for c in cs if c.bench == bench and c.temp == t} >= {(k, t) for k, _ in sp.ci_corners}
    assert {c.temp for c in cs if c.bench == "hold"} == {125}
    # mismatch: the spec's benches, corners, netlists and seeds
    got = {(c.bench, c.corner, c.temp, c.netlist, c.seed) for c in cs if c.seed is not None}
    assert got == {(m.bench, k, t, nl, s) for m in sp.ci_mc for k, t in m.corners for nl in m.netlists
                   for s in range(1, m.samples + 1)}
    assert {c.netlist for c in cs if c.seed is not None and c.bench in ("pattern", "hold")} == {"sch"}
    assert {c.netlist for c in cs if c.seed is not None and c.bench in ("delay", "powerup")} == {"sch", "rcx"}
    # every main run of static, powerup, hold and the stretch delays has its check run
    stretch = {(c.corner, c.temp, c.netlist, c.method) for c in cs if c.bench == "delay" and c.vddl == 1.0}
    assert stretch == {(k, t, nl, m) for k, t in sp.ci_corners for nl in views for m in ("main", "check")}
    for bench in ("static", "powerup", "hold"):
        mains = {(c.corner, c.temp, c.netlist) for c in cs if c.bench == bench and c.method == "main" and c.seed is None}
        check_runs = {(c.corner, c.temp, c.netlist) for c in cs if c.bench == bench and c.method == "check"}
        assert mains == check_runs, bench


def test_deck_names_every_value(tmp_path, kit):
    """Each deck renders with a real DUT (no $placeholder left) and says what drives IN."""
    from alevel.blocks.ssls import schematic as ssls

    sch = tmp_path / "ssls.sch.spice"
    ssls.write_schematic(sch)
    sp = specmod.load_spec(SSLS_TABLE)
    decks = {
        "delay": delay.deck(Case("delay", "ss_mm", -40, "sch", sch, seed=3), kit),
        "static": static.deck(Case("static", "ff", 125, "sch", sch), kit),
        "static_op": static.deck(Case("static", "ff", 125, "sch", sch, method="check"), kit),
        "pattern": pattern.deck(Case("pattern", "tt", 27, "sch", sch), kit),
        "powerup": held.deck(Case("powerup", "tt", 27, "sch", sch), kit, sp.row("delay").limit),
        "hold": held.deck(Case("hold", "tt", 125, "sch", sch, method="check"), kit, sp.row("delay").limit),
    }
    for name, text in decks.items():
        assert "$" not in text.replace("$&", ""), name
        assert "vddl_inv" in text and "num_threads" not in text, name  # threads are set by .spiceinit
        assert ".end" in text and "ALEVEL_SIM_DONE" in text, name
    assert ".options seed=3" in decks["delay"] and f'{kit.spice_lib}" ss_mm' in decks["delay"]
    assert ".options method=gear" in decks["hold"] and "Vvddh vddh 0 PWL(0 0 1e-05 {vddh})" in decks["powerup"]
    assert "op" in decks["static_op"].split(".control")[1]
