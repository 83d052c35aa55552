"""Benches of the held state: "powerup" (powerup.sp, VDDH ramped with IN low) and "hold"
(hold.sp, IN low for 100 us at 125 C). Each figure is the highest OUT over the held period, and
each bench then makes one rising and one falling edge, whose delays are held against the delay
row's limit: a cell that stays low but no longer switches fails the row.

The "check" method re-runs a deck with Gear integration, a 4x finer step over the quiet part and
time points twice as fine through the edges: its figures must agree with the main run's.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from alevel.sim import ngspice
from alevel.kit import Kit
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
