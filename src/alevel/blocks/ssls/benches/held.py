"""Benches of the held state: "powerup" (powerup.sp, VDDH ramped with IN low) and "hold"
(hold.sp, IN low for 100 us at 125 C). Each figure is the highest OUT over the held period, and
each bench then makes one rising and one falling edge, whose delays are held against the delay
row's limit: a cell that stays low but no longer switches fails the row.

The "check" method re-runs a deck with Gear integration, a 4x finer step over the quiet part and
time points twice as fine through the edges: its figures must agree with the main run's.

The held level is read a second time from each run's waveform, over the row's window as the run
applied it (`row_window`: the table's ramp and `after`, or its duration and the delay limit, placed
by VDDH's ramp or IN's edges in the waveform), and the deck's own .meas window is read back
(`meas_window`): plan.figures pairs them with the figure ("held~wave", "window", "span").
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alevel.errors import ToolError
from alevel.signoff import spice
from alevel.sim import ngspice
from alevel.kit import Kit
from alevel.blocks.ssls.benches.delay import crossings
from alevel.blocks.ssls.benches.common import Case, bit_points, charge_loads, common_values, grid_pwl, seconds

RAMP = 10e-6  # powerup: VDDH 0 -> 1.8 V (brief)
AFTER = 1e-6  # powerup: the held period goes on this long after the ramp (the powerup row's figure)
DURATION = 100e-6  # hold: IN low this long (brief)
T_HOLD = 30e-9  # hold: the falling edge that starts it
GAP = 10e-9  # the rising edge after the held period, then the falling edge one bit later
GRID_SPAN = 1.5e-9  # fine time points this long after the last measured edge
# (max step during the long quiet part, time points through the edges, integration method line) of
# each method. The main run's 20 ps through the edges puts its delays within 0.05 % of a 5 ps grid
# (tests/test_steps.py) at ~1/2 the run time.
METHODS = {"main": (20e-9, 20e-12, "* trapezoidal rule (ngspice's default)"),
           "check": (5e-9, 10e-12, ".options method=gear")}
MEASURES = {"powerup": ["out_max", "vc_end", "tplh", "tphl"],
            "hold": ["out_max", "vc_start", "vc_end", "tphl0", "tplh", "tphl"]}


def powerup_times() -> dict[str, float]:
    t_rise = RAMP + AFTER + 0.5e-6
    return {"held_to": RAMP + AFTER, "t_rise": t_rise, "t_fall": t_rise + GAP, "tstop": t_rise + GAP + 5e-9}


def hold_times(settle: float) -> dict[str, float]:
    t_rise = T_HOLD + DURATION
    return {"held_from": T_HOLD + settle, "held_to": t_rise, "t_rise": t_rise, "t_fall": t_rise + GAP,
            "tstop": t_rise + GAP + 5e-9}


def deck(case: Case, kit: Kit, settle: float) -> str:
    """settle: how long after the hold's falling edge OUT must be low (the delay row's limit)."""
    tmax, step, method = METHODS[case.method]
    f = seconds
    if case.bench == "powerup":
        tt = powerup_times()
        bits = bit_points([(0, 0), (tt["t_rise"], 1), (tt["t_fall"], 0)], tt["tstop"])
        return ngspice.render(Path(__file__).with_name("powerup.sp"), **common_values(case, kit, bits), ramp=f(RAMP), after=f(AFTER),
            held_to=f(tt["held_to"]), t_rise=f(tt["t_rise"]), t_fall=f(tt["t_fall"]),
            grid_step=f"{step * 1e12:g} ps", grid_pwl=grid_pwl([(tt["t_rise"], tt["t_fall"] + GRID_SPAN)], step),
            method=method, tstep=f(tmax), tstop=f(tt["tstop"]), raw=f"{case.name}.raw", done=ngspice.DONE,
        )
    tt = hold_times(settle)
    bits = bit_points([(0, 1), (5e-9, 0), (20e-9, 1), (T_HOLD, 0), (tt["t_rise"], 1), (tt["t_fall"], 0)], tt["tstop"])
    return ngspice.render(Path(__file__).with_name("hold.sp"), **common_values(case, kit, bits), t_hold=f(T_HOLD), duration=f"{DURATION * 1e6:g} us",
        settle=f"{settle * 1e9:g} ns", held_from=f(tt["held_from"]), held_to=f(tt["held_to"]),
        t_rise=f(tt["t_rise"]), t_fall=f(tt["t_fall"]), grid_step=f"{step * 1e12:g} ps",
        grid_pwl=grid_pwl([(T_HOLD, T_HOLD + GRID_SPAN), (tt["t_rise"], tt["t_fall"] + GRID_SPAN)], step),
        method=method, tstep=f(tmax),
        tstop=f(tt["tstop"]), raw=f"{case.name}.raw", done=ngspice.DONE,
    )


@dataclass(frozen=True)
class HeldResult:
    case: Case
    meas: dict[str, float | None]
    raw: Path
    c_load: dict[str, float | None] = field(default_factory=dict)  # the load OUT drove on the edges after the held period (F)


def load_windows(bench: str, settle: float) -> dict[str, tuple[float, float]]:
    """The edges of OUT after the held period, each from IN's edge to the next or the end."""
    tt = powerup_times() if bench == "powerup" else hold_times(settle)
    return {"rise": (tt["t_rise"], tt["t_fall"]), "fall": (tt["t_fall"], tt["tstop"])}


def run(case: Case, run_dir: Path, kit: Kit, settle: float) -> HeldResult:
    res = ngspice.run(deck(case, kit, settle), run_dir, case.name, kit, MEASURES[case.bench], raw=True, temp=None)
    return HeldResult(case, res.measures, res.raw, charge_loads(res.raw, load_windows(case.bench, settle)))


# --------------------------------------------------------------------------- the row's window, read back
# The figure is .meas's highest OUT over the deck's own window. Its second reading takes the window
# from the row (the table's ramp and `after`, or `duration` and the delay limit) placed on the
# waveform as the run applied it, and OUT's highest level over it from the waveform itself; the
# deck's .meas window is read back and must cover it.
SPAN_LEVELS = (0.1, 0.9)  # VDDH's ramp found where it crosses 10 % and 90 % of its end level


def highest(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float | None:
    """The highest value of v over [t0, t1] (the waveform's points inside, and the ends interpolated);
    None when the window is not inside the run."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        return None
    inside = v[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, v)
    return float(max(inside.max() if inside.size else -np.inf, ends.max()))


def row_window(bench: str, w: dict[str, np.ndarray], row_extra: dict, vddl: float, vddh: float,
               settle: float, low: float) -> dict[str, float | None]:
    """The row's window as the waveform shows it, and OUT's highest level over it:
    {"from", "to": s; "span": the ramp's length (powerup) or IN's longest stretch low (hold), s;
    "level": VDDH at the end of the ramp (powerup), V; "out_max": V}; None where the waveform does
    not tell (no ramp, no such stretch of IN, a window outside the run).

    powerup: the ramp's start and end extrapolated from where VDDH crosses 10 % and 90 % of its end
    level (a linear ramp); the window runs from its start to the row's `after` past its end.
    hold: IN's longest stretch from a falling to the next rising crossing of VDDL/2 (delays are
    timed from there) is the held period, its length the span; the window runs from the delay limit
    (`settle`) after the falling crossing to where IN starts to rise (its rising edge extrapolated
    back from the logic low, `low` x VDDL, and VDDL/2): the end of the period, before the next edge
    couples into OUT (on the R+C netlist OUT follows IN's first 0.1 V up by ~1 mV)."""
    t = w["time"]
    out: dict[str, float | None] = {"from": None, "to": None, "span": None, "level": None, "out_max": None}
    if bench == "powerup":
        v = w.get("v(vddh)")
        if v is None:
            return out
        end = float(v.max())
        lo, hi = (crossings(t, v, f * end, True) for f in SPAN_LEVELS)
        if not lo or not hi or end <= 0:
            return out
        # a linear ramp: its start and end extrapolated from its 10 % and 90 % points
        frac = SPAN_LEVELS[1] - SPAN_LEVELS[0]
        rate = (hi[0] - lo[0]) / frac
        t0, t1 = lo[0] - SPAN_LEVELS[0] * rate, hi[0] + (1 - SPAN_LEVELS[1]) * rate
        t0, t1 = round(max(t0, float(t[0])), 12), round(t1, 12)  # to the picosecond
        out.update({"from": t0, "to": t1 + row_extra["after"], "span": t1 - t0,
                    "level": float(np.interp(t1 + row_extra["after"], t, v))})
    else:
        v = w.get("v(in)")
        if v is None:
            return out
        falls, rises = crossings(t, v, vddl / 2, False), crossings(t, v, vddl / 2, True)
        stretches = [(f, next((r for r in rises if r > f), None)) for f in falls]
        stretches = [(f, r) for f, r in stretches if r is not None]
        if not stretches:
            return out
        f, r = max(stretches, key=lambda s: s[1] - s[0])
        leaves = [x for x in crossings(t, v, low * vddl, True) if f < x <= r]
        if not leaves:
            return out
        # where IN starts to rise: its edge extrapolated back from the logic low and the half-way point
        start = leaves[-1] - (r - leaves[-1]) * low / (0.5 - low)
        out.update({"from": f + settle, "to": start, "span": r - f})
    out["out_max"] = highest(t, w["v(out)"], out["from"], out["to"]) if "v(out)" in w else None
    return out


_MEAS_WINDOW = re.compile(r"^\s*\.meas\S*\s+tran\s+(\w+)\s+MAX\s+\S+.*?\bFROM\s*=\s*(\S+)\s+TO\s*=\s*(\S+)", re.I | re.M)


def meas_window(deck: Path, name: str = "out_max") -> tuple[float, float] | None:
    """The FROM and TO of the deck's `.meas tran <name> MAX ...` (s), or None when the deck has no
    such line or its numbers cannot be read."""
    try:
        text = Path(deck).read_text(errors="replace")
    except OSError:
        return None
    for m in _MEAS_WINDOW.finditer(text):
        if m.group(1).lower() == name:
            try:
                return spice.number(m.group(2)), spice.number(m.group(3))
            except ToolError:
                return None
    return None
