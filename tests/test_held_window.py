"""The held level read a second time (held.row_window, held.meas_window, plan.window_checks): OUT's
highest level over the row's window as the waveform shows it, against the figure; the deck's .meas
window against the row's; the ramp's and the hold's length against the table's. Every term just
past its limit on either side, one run of several off named alone, a waveform or deck that does not
tell, and the real decks' .meas lines as the benches render them.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import TABLE as SSLS_TABLE
from alevel.blocks.ssls.benches import held, plan
from alevel.blocks.ssls.benches.common import Case

PART = "block ssls"  # where CI counts this file's time (conftest)

SP = specmod.load_spec(SSLS_TABLE)
RAMP, AFTER = SP.row("powerup").extra["ramp"], SP.row("powerup").extra["after"]
DURATION = SP.row("hold").extra["duration"]
SETTLE = SP.row("delay").limit
LOW = SP.conditions["logic_low"]
REL, FLOOR = plan.AGREE["held~wave"]


def powerup_wave(ramp=RAMP, vddh=1.8, bump=(4.1e-6, 0.04)) -> dict[str, np.ndarray]:
    """VDDH ramped from 0 at t = 0, OUT with one bump (time, height) and flat elsewhere."""
    t = np.unique(np.concatenate([np.linspace(0, 13e-6, 2601), [bump[0]]]))
    v = np.clip(t / ramp, 0, 1) * vddh
    out = np.where(np.isclose(t, bump[0]), bump[1], 1e-4)
    return {"time": t, "v(vddh)": v, "v(out)": out, "v(in)": np.zeros_like(t)}


def hold_wave(duration=DURATION, vddl=1.2, t_fall=30e-9, bump=None) -> dict[str, np.ndarray]:
    """IN high, falling at t_fall (50 ps edge), low for `duration` between 50 % crossings, rising again."""
    t_rise = t_fall + duration
    knots = [0.0, t_fall, t_fall + 50e-12, t_rise, t_rise + 50e-12, t_rise + 10e-9]
    levels = [vddl, vddl, 0.0, 0.0, vddl, vddl]
    t = np.unique(np.concatenate([np.linspace(0, t_rise + 10e-9, 4001), knots, np.linspace(t_fall, t_fall + 2e-9, 401),
                                  np.linspace(t_rise - 1e-9, t_rise + 1e-9, 401)] + ([[bump[0]]] if bump else [])))
    v_in = np.interp(t, knots, levels)
    out = np.full_like(t, 1e-4)
    if bump:
        out[np.isclose(t, bump[0])] = bump[1]
    return {"time": t, "v(in)": v_in, "v(out)": out}


def result(tmp_path: Path, bench: str, wave: dict | None, out_max: float | None, meas_from=None, meas_to=None,
           name="run", method="main", monkeypatch=None, corner="tt"):
    """A held run whose waveform is `wave` and whose deck's .meas window is [meas_from, meas_to]."""
    raw = tmp_path / f"{name}.raw"
    waves = getattr(result, "waves", {})
    waves[str(raw)] = wave
    result.waves = waves
    if meas_from is not None:
        (tmp_path / f"{name}.sp").write_text(f"* deck\n.tran 1n 1u\n.meas tran out_max MAX v(out) FROM={meas_from:.14g} "
                                             f"TO={meas_to:.14g}\n.end\n")
    case = Case(bench, corner, 125 if bench == "hold" else -40, "sch", Path("x"), method=method)
    return held.HeldResult(case, {"out_max": out_max, "tplh": 1e-10, "tphl": 1e-10}, raw if wave is not None else None)


@pytest.fixture
def fake_raws(monkeypatch):
    result.waves = {}
    monkeypatch.setattr(plan.ngspice, "read_raw", lambda p: result.waves[str(p)])


def checks_of(r) -> dict[str, dict]:
    return {x["pairing"]: x for x in plan.window_checks(r, SP)}


# --------------------------------------------------------------------------- the window in the waveform
def test_the_ramp_and_its_window_are_found_in_the_waveform():
    w = held.row_window("powerup", powerup_wave(), SP.row("powerup").extra, 1.2, 1.8, SETTLE, LOW)
    assert w["from"] == pytest.approx(0, abs=1e-12) and w["to"] == pytest.approx(RAMP + AFTER, rel=1e-6)
    assert w["span"] == pytest.approx(RAMP, rel=1e-6) and w["level"] == pytest.approx(1.8)
    assert w["out_max"] == pytest.approx(0.04)  # the bump 4.1 us into the ramp, as the bench found


def test_the_hold_window_runs_from_the_delay_limit_to_where_in_starts_to_rise():
    w = held.row_window("hold", hold_wave(), SP.row("hold").extra, 1.2, 1.8, SETTLE, LOW)
    fall50 = 30e-9 + 25e-12
    assert w["from"] == pytest.approx(fall50 + SETTLE, abs=1e-13)
    assert w["to"] == pytest.approx(30e-9 + DURATION, abs=1e-13)  # the rising edge's start
    assert w["span"] == pytest.approx(DURATION, rel=1e-9)


@pytest.mark.parametrize("short_first", [True, False])
def test_the_hold_is_ins_longest_low_stretch_in_either_order(short_first):
    """A 10 ns low bit before the 100 us hold, or after it: the held period is the longest stretch."""
    t = np.linspace(0, 101e-6, 20001)
    a, b = (30e-9, 40e-9), (50e-9, 50e-9 + DURATION)  # (fall, rise) of the short bit and of the hold
    if not short_first:
        a, b = (30e-9, 30e-9 + DURATION), (30e-9 + DURATION + 20e-9, 30e-9 + DURATION + 30e-9)
    knots, levels = [0.0], [1.2]
    for f, r in (a, b):
        knots += [f, f + 50e-12, r, r + 50e-12]
        levels += [1.2, 0.0, 0.0, 1.2]
    knots.append(t[-1])
    levels.append(1.2)
    t = np.unique(np.concatenate([t, knots]))
    w = {"time": t, "v(in)": np.interp(t, knots, levels), "v(out)": np.zeros_like(t)}
    got = held.row_window("hold", w, SP.row("hold").extra, 1.2, 1.8, SETTLE, LOW)
    assert got["span"] == pytest.approx(DURATION, rel=1e-6)


@pytest.mark.parametrize("bench, wave, gone", [
    ("powerup", {"time": np.linspace(0, 1e-5, 10), "v(out)": np.zeros(10)}, "v(vddh)"),  # no VDDH saved
    ("powerup", {"time": np.linspace(0, 1e-5, 10), "v(vddh)": np.zeros(10), "v(out)": np.zeros(10)}, "ramp"),
    ("hold", {"time": np.linspace(0, 1e-5, 10), "v(in)": np.zeros(10), "v(out)": np.zeros(10)}, "IN never falls"),
])
def test_a_waveform_that_does_not_show_the_window_tells_nothing(bench, wave, gone):
    w = held.row_window(bench, wave, SP.row(bench).extra, 1.2, 1.8, SETTLE, LOW)
    assert w["out_max"] is None and w["from"] is None, gone


def test_a_window_past_the_end_of_the_run_tells_nothing():
    wave = powerup_wave()
    cut = wave["time"] <= RAMP + 0.5 * AFTER  # the run stopped half-way through the row's `after`
    w = held.row_window("powerup", {k: v[cut] for k, v in wave.items()}, SP.row("powerup").extra, 1.2, 1.8, SETTLE, LOW)
    assert w["span"] == pytest.approx(RAMP, rel=1e-6) and w["out_max"] is None


@pytest.mark.parametrize("text, window", [
    (".meas tran out_max MAX v(out) FROM=0 TO=1.1e-05", (0.0, 1.1e-5)),
    (".MEASURE TRAN OUT_MAX max v(out) from = 3.1e-08 to = 0.00010003", (3.1e-8, 1.0003e-4)),
    (".meas tran out_max MAX v(out) FROM=10u TO=11u", (1e-5, 1.1e-5)),
    (".meas tran out_max MAX v(out) FROM={ramp} TO=11u", None),  # an expression is not read
    (".meas tran vc_end FIND v(xdut.vc) AT=1e-5", None),  # no out_max line
])
def test_the_decks_meas_window_is_read_back_or_none(tmp_path, text, window):
    p = tmp_path / "d.sp"
    p.write_text(f"* deck\n{text}\n.end\n")
    got = held.meas_window(p)
    assert got == (None if window is None else pytest.approx(window))


def test_the_rendered_decks_meas_window_is_the_rows(tmp_path, kit):
    """The decks as the benches render them: .meas reads OUT from the ramp's start to `after` past its
    end, and from the delay limit after the hold's falling edge to the next rising one."""
    from alevel.blocks.ssls import schematic as ssls

    dut = tmp_path / "ssls.sch.spice"
    ssls.write_schematic(dut)
    for bench, want in (("powerup", (0.0, RAMP + AFTER)), ("hold", (held.T_HOLD + SETTLE, held.T_HOLD + DURATION))):
        p = tmp_path / f"{bench}.sp"
        p.write_text(held.deck(Case(bench, "tt", 27, "sch", dut), kit, SETTLE))
        assert held.meas_window(p) == pytest.approx(want), bench


# --------------------------------------------------------------------------- the checks, each term
def test_the_row_window_and_the_figure_agree(tmp_path, fake_raws):
    c = checks_of(result(tmp_path, "powerup", powerup_wave(), 0.04, 0.0, RAMP + AFTER))
    assert all(x["agree"] for x in c.values()), c
    assert set(c) == {"held~wave", "window", "span", "level"}
    c = checks_of(result(tmp_path, "hold", hold_wave(), 1e-4, held.T_HOLD + SETTLE, held.T_HOLD + DURATION, name="h"))
    assert all(x["agree"] for x in c.values()) and set(c) == {"held~wave", "window", "span"}, c


@pytest.mark.parametrize("bench", ["powerup", "hold"])
@pytest.mark.parametrize("factor, ok", [(1 + 0.9 * REL, True), (1 + 1.1 * REL, False), (1 - 0.9 * REL, True),
                                        (1 - 1.1 * REL, False), (0.0, False), (None, False)])
def test_the_figure_against_the_waveform_just_past_either_side(tmp_path, fake_raws, bench, factor, ok):
    t_bump = 4.1e-6 if bench == "powerup" else 50e-6
    wave = powerup_wave(bump=(t_bump, 0.2)) if bench == "powerup" else hold_wave(bump=(t_bump, 0.2))
    win = (0.0, RAMP + AFTER) if bench == "powerup" else (held.T_HOLD + SETTLE, held.T_HOLD + DURATION)
    c = checks_of(result(tmp_path, bench, wave, None if factor is None else 0.2 * factor, *win))
    assert c["held~wave"]["agree"] is ok, c["held~wave"]


@pytest.mark.parametrize("gap, ok", [(0.9 * FLOOR, True), (1.1 * FLOOR, False)])
def test_the_floor_just_past_either_side(tmp_path, fake_raws, gap, ok):
    """OUT flat at 0.1 mV in the waveform: a figure within the 1 mV floor of it agrees, just past it not."""
    c = checks_of(result(tmp_path, "powerup", powerup_wave(bump=(4.1e-6, 0.0)), 1e-4 + gap, 0.0, RAMP + AFTER))
    assert c["held~wave"]["agree"] is ok


@pytest.mark.parametrize("bench", ["powerup", "hold"])
@pytest.mark.parametrize("end, shift, ok", [("from", 0.9, True), ("from", 1.1, False), ("to", -0.9, True),
                                            ("to", -1.1, False), ("from", -1e3, True), ("to", 1e3, True)])
def test_the_decks_window_must_cover_the_rows_just_past_either_end(tmp_path, fake_raws, bench, end, shift, ok):
    """The deck's FROM later than the row's start, or its TO earlier than the row's end, by just past
    plan.WINDOW_SLACK fails; a window wider than the row's is covered."""
    wave = powerup_wave() if bench == "powerup" else hold_wave()
    w = held.row_window(bench, wave, SP.row(bench).extra, 1.2, 1.8, SETTLE, LOW)
    lo, hi = w["from"], w["to"]
    d = shift * plan.WINDOW_SLACK
    lo, hi = (lo + d, hi) if end == "from" else (lo, hi + d)
    c = checks_of(result(tmp_path, bench, wave, w["out_max"], max(lo, 0.0), hi))
    assert c["window"]["agree"] is ok, c["window"]


@pytest.mark.parametrize("bench", ["powerup", "hold"])
@pytest.mark.parametrize("factor, ok", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_the_ramp_or_the_hold_just_past_the_tables_length(tmp_path, fake_raws, bench, factor, ok):
    if bench == "powerup":
        wave, win = powerup_wave(ramp=RAMP * factor), (0.0, RAMP * factor + AFTER)
    else:
        wave, win = hold_wave(duration=DURATION * factor), (held.T_HOLD + SETTLE, held.T_HOLD + DURATION * factor)
    c = checks_of(result(tmp_path, bench, wave, None, *win))
    assert c["span"]["agree"] is ok, c["span"]


@pytest.mark.parametrize("vddh, ok", [(1.8 * 1.009, True), (1.8 * 1.011, False), (1.8 * 0.989, False)])
def test_vddh_at_the_end_of_the_ramp_is_read_back(tmp_path, fake_raws, vddh, ok):
    c = checks_of(result(tmp_path, "powerup", powerup_wave(vddh=vddh), None, 0.0, RAMP + AFTER))
    assert c["level"]["agree"] is ok


def test_a_run_without_its_waveform_or_deck_window_disagrees(tmp_path, fake_raws):
    c = checks_of(result(tmp_path, "powerup", None, 0.04))  # no waveform
    assert not any(x["agree"] for x in c.values())
    assert c["window"]["missing"] == "both" and plan.check_problem(c["window"]) is not None
    c = checks_of(result(tmp_path, "powerup", powerup_wave(), 0.04, name="nodeck"))  # no deck to read back
    assert c["held~wave"]["agree"] and not c["window"]["agree"] and c["window"]["missing"] == "value"
    assert plan.check_problem(c["window"]) is not None


@pytest.mark.parametrize("off", [0, 1, 2])
def test_one_run_of_several_off_is_named_alone(tmp_path, fake_raws, off):
    """Three power-up runs (main on tt, ss, ff) through plan.figures: the one whose figure was measured
    after the ramp (0 V against the waveform's 40 mV) is the one named."""
    rs = []
    for k, corner in enumerate(("tt", "ss", "ff")):
        rs.append(result(tmp_path, "powerup", powerup_wave(), 0.0 if k == off else 0.04, 0.0, RAMP + AFTER,
                         name=f"r{k}", corner=corner))
    _, cross = plan.figures(rs, SP)
    bad = [x for x in cross if x["pairing"] == "held~wave" and not x["agree"]]
    assert len(bad) == 1 and bad[0]["what"].startswith(f"powerup OUT held {('tt', 'ss', 'ff')[off]}/")
    assert len([x for x in cross if x["pairing"] == "held~wave"]) == 3


def test_a_check_run_is_read_too(tmp_path, fake_raws):
    rs = [result(tmp_path, "powerup", powerup_wave(), 0.04, 0.0, RAMP + AFTER, name="m"),
          result(tmp_path, "powerup", powerup_wave(), 0.0, 0.0, RAMP + AFTER, name="k", method="check")]
    _, cross = plan.figures(rs, SP)
    bad = [x for x in cross if x["pairing"] == "held~wave" and not x["agree"]]
    assert len(bad) == 1 and "(check)" in bad[0]["what"]
