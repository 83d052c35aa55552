"""Edge-delay bench (deck: delay.sp): rows "delay" (VDDL 1.2 V) and "vddl_1v0" (stretch), and dcd.

ngspice's .meas gives the delays, the charge and peak current the pin draws on each edge; the
waveform gives the levels the deck really applied (its VDDL; at the binding row's VDDL also IN high
= VDDL and OUT high = VDDH by the end of the 10 ns high bit), so a deck run at the wrong supply, or
a pin that a DC path holds below VDDL, is caught. The delays' independent check is the pattern
bench at VDDL 1.2 V; at the stretch row's VDDL 1.0 V, where no pattern runs, it is this deck again
with Gear and half the step (method "check"). """
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alevel.sim import ngspice
from alevel.kit import Kit
from alevel.blocks.ssls.benches.common import Case, bit_points, charge_loads, common_values, grid_pwl

T_PRESET = 5e-9  # IN starts high (a defined DC state) and falls here to preset the latch
T_RISE = 21e-9  # measured rising edge of IN
T_FALL = 31e-9  # measured falling edge of IN, after a 10 ns (one 100 Mb/s bit) high period
T_STOP = 40e-9
T_PRINT = 2e-12
# (largest time step, integration method line) of each method: the "check" run of a figure that
# has no other deck (the stretch row at VDDL 1.0 V) re-runs this deck with Gear and half the step.
# 20 ps puts every delay within 0.3 % of a uniform 2 ps step (tests/test_steps.py) at 1/7 of the
# run time: the truncation-error control takes steps far finer than 20 ps through each edge.
T_MAX = 20e-12
# The pin current's peak comes within ~100 ps of IN's edge and is narrow: 5 ps time points through
# the first 300 ps of each measured edge keep ipk within 2 % of the uniform 2 ps step (20 ps alone:
# up to 11 % off).
PEAK_GRID, PEAK_SPAN = 5e-12, 300e-12
METHODS = {"main": (T_MAX, "* trapezoidal rule (ngspice's default)"), "check": (T_MAX / 2, ".options method=gear")}
MEASURES = ["tplh", "tphl", "q_rise", "q_fall", "ipk_rise", "ipk_fall", "in_trip", "vc_pre", "vc_in10", "vc_out50",
            "in_outi50"]


def deck(case: Case, kit: Kit) -> str:
    bits = bit_points([(0, 1), (T_PRESET, 0), (T_RISE, 1), (T_FALL, 0)], T_STOP)
    return ngspice.render(Path(__file__).with_name("delay.sp"), **common_values(case, kit, bits), t_rise=f"{T_RISE:g}",
        t_fall=f"{T_FALL:g}", tstep=f"{T_PRINT:g}", tmax=f"{METHODS[case.method][0]:g}", method=METHODS[case.method][1],
        grid_step=f"{PEAK_GRID * 1e12:g} ps", grid_span=f"{PEAK_SPAN * 1e12:g} ps",
        grid_pwl=grid_pwl([(t, t + PEAK_SPAN) for t in (T_RISE, T_FALL)], PEAK_GRID),
        tstop=f"{T_STOP:g}", raw=f"{case.name}.raw",
        done=ngspice.DONE,
    )


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool, start: int = 0) -> list[float]:
    """Every time v crosses level in the given sense from sample `start` on (linear interpolation)."""
    above = v[start:] >= level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    return [float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])) for k in start + idx]


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float | None:
    """First time at or after `after` that v crosses level in the given sense (linear
    interpolation); a crossing inside the sample interval that holds `after` counts too."""
    i0 = max(0, int(np.searchsorted(t, after)) - 1)
    return next((tc for tc in crossings(t, v, level, rising, i0) if tc >= after), None)


def levels(raw: Path) -> dict[str, float]:
    """The deck's VDDL, and IN and OUT at the end of the measured high period (no edge near)."""
    w = ngspice.read_raw(raw)
    settled = T_FALL - 1e-9
    return {key: float(np.interp(settled, w["time"], w[f"v({node})"]))
            for key, node in (("vl_read", "vl"), ("in_high", "in"), ("out_high", "out"))}


@dataclass(frozen=True)
class DelayResult:
    case: Case
    meas: dict[str, float | None]  # tplh (rising OUT), tphl (falling OUT), pin charge and current
    levels: dict[str, float]
    raw: Path
    c_load: dict[str, float | None] = field(default_factory=dict)  # the load OUT drove on its rising and its falling edge (F)


# OUT's edges, each from IN's edge to the next (OUT settled at both ends): the load from their charge
LOAD_WINDOWS = {"rise": (T_RISE, T_FALL), "fall": (T_FALL, T_STOP)}


def run(case: Case, run_dir: Path, kit: Kit) -> DelayResult:
    res = ngspice.run(deck(case, kit), run_dir, case.name, kit, MEASURES, raw=True, temp=None)
    return DelayResult(case, res.measures, levels(res.raw), res.raw, charge_loads(res.raw, LOAD_WINDOWS))
