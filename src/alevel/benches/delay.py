"""Edge-delay bench (deck: delay.sp): rows "delay" (VDDL 1.2 V) and "vddl_1v0" (stretch), and dcd.

ngspice's .meas gives the delays, the charge and peak current the pin draws on each edge; the
waveform gives the levels the deck really applied (its VDDL; at the binding row's VDDL also IN high
= VDDL and OUT high = VDDH by the end of the 10 ns high bit), so a deck run at the wrong supply, or
a pin that a DC path holds below VDDL, is caught. The delays' independent check is the pattern
bench at VDDL 1.2 V; at the stretch row's VDDL 1.0 V, where no pattern runs, it is this deck again
with Gear and half the step (method "check"). """
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import Kit
from .common import Case, bit_points, common_values

T_PRESET = 5e-9  # IN starts high (a defined DC state) and falls here to preset the latch
T_RISE = 21e-9  # measured rising edge of IN
T_FALL = 31e-9  # measured falling edge of IN, after a 10 ns (one 100 Mb/s bit) high period
T_STOP = 40e-9
T_STEP = 2e-12
# (max step, integration method line) of each method: the "check" run of a figure that has no
# other deck (the stretch row at VDDL 1.0 V) re-runs this deck with Gear and half the step
METHODS = {"main": (T_STEP, "* trapezoidal rule (ngspice's default)"), "check": (T_STEP / 2, ".options method=gear")}
MEASURES = ["tplh", "tphl", "q_rise", "q_fall", "ipk_rise", "ipk_fall", "in_trip", "vc_pre", "vc_in10", "vc_out50",
            "in_outi50"]


def deck(case: Case, kit: Kit) -> str:
    bits = bit_points([(0, 1), (T_PRESET, 0), (T_RISE, 1), (T_FALL, 0)], T_STOP)
    return ngspice.render(
        "delay.sp", **common_values(case, kit, bits), t_rise=f"{T_RISE:g}",
        t_fall=f"{T_FALL:g}", tstep=f"{METHODS[case.method][0]:g}", method=METHODS[case.method][1],
        tstop=f"{T_STOP:g}", raw=f"{case.name}.raw",
        done=ngspice.DONE,
    )


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float | None:
    """First time at or after `after` that v crosses level in the given sense (linear
    interpolation); a crossing inside the sample interval that holds `after` counts too."""
    i0 = max(0, int(np.searchsorted(t, after)) - 1)
    above = v[i0:] >= level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    for k in i0 + idx:
        t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
        tc = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if tc >= after:
            return tc
    return None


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


def run(case: Case, run_dir: Path, kit: Kit) -> DelayResult:
    res = ngspice.run(deck(case, kit), run_dir, case.name, kit, MEASURES, raw=True)
    return DelayResult(case, res.measures, levels(res.raw), res.raw)
