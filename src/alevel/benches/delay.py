"""Edge-delay bench (deck: delay.sp) and its independent check from the waveform.

ngspice's .meas gives the delays; `waveform_delays` finds the same crossings again in Python from
the raw file, by its own method (edges located from the stimulus times the bench chose, crossing
by linear interpolation between samples), so a factor of 2, a swapped edge or a min-for-max in
either path shows as a disagreement.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..errors import ToolError
from ..kit import Kit
from ..signoff import subckt_ports

EDGE = 50e-12  # IN edges of the ideal source (issue 2)
T_PRESET = 5e-9  # IN starts high (a defined DC state) and falls here to preset the latch
T_RISE = 21e-9  # measured rising edge of IN
T_FALL = 31e-9  # measured falling edge of IN
T_STOP = 40e-9
T_STEP = 2e-12
# bench net of each ssls port; the extracted netlist orders its ports differently (KIT_NOTES)
BENCH_NETS = {"in": "in", "out": "out", "vddh": "vddh", "vss": "vss"}


@dataclass(frozen=True)
class DelayCase:
    corner: str
    temp: float
    vddl: float
    vddh: float
    load: float
    netlist: str  # "sch" | "rcx"
    dut: Path
    cell: str = "ssls"
    seed: int | None = None  # mismatch sample of a *_mm corner: `.options seed` reproduces it exactly

    @property
    def label(self) -> str:
        """The corner as results name it: e.g. tt, or ss_mm#3 for mismatch sample 3."""
        return self.corner if self.seed is None else f"{self.corner}#{self.seed}"

    @property
    def name(self) -> str:
        t = f"{self.temp:g}".replace("-", "m")
        s = "" if self.seed is None else f"_s{self.seed}"
        return f"delay_{self.netlist}_{self.corner}{s}_{t}C_{self.vddl:g}V".replace(".", "p")


def dut_nets(dut: Path, cell: str) -> str:
    """Bench nets in the DUT's own port order, matched by name."""
    ports = subckt_ports(dut, cell)
    try:
        return " ".join(BENCH_NETS[p.lower()] for p in ports)
    except KeyError as e:
        raise ToolError(f"{dut}: subckt {cell} has port {e.args[0]!r}; the bench knows {sorted(BENCH_NETS)}") from None


def pwl(vddl: float) -> str:
    pts = [(0, vddl), (T_PRESET, vddl), (T_PRESET + EDGE, 0),
           (T_RISE, 0), (T_RISE + EDGE, vddl), (T_FALL, vddl), (T_FALL + EDGE, 0)]
    return " ".join(f"{t:.4g} {v:g}" for t, v in pts)


def deck(case: DelayCase, kit: Kit) -> str:
    return ngspice.render(
        "delay.sp", lib=kit.spice_lib, corner=case.corner, dut=Path(case.dut).resolve(),
        temp=case.temp, vddl=case.vddl, vddh=case.vddh, pwl=pwl(case.vddl), edge=f"{EDGE:g}",
        t_rise=f"{T_RISE:g}", t_fall=f"{T_FALL:g}", dut_nets=dut_nets(case.dut, case.cell),
        cell=case.cell, cload=f"{case.load:g}", tstep=f"{T_STEP:g}", tstop=f"{T_STOP:g}",
        raw=f"{case.name}.raw", done=ngspice.DONE,
        options="" if case.seed is None else f".options seed={case.seed}",
    )


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float | None:
    """First time after `after` that v crosses level in the given sense (linear interpolation)."""
    i0 = int(np.searchsorted(t, after))
    above = v[i0:] >= level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if idx.size == 0:
        return None
    k = i0 + int(idx[0])
    t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def waveform_delays(raw: Path, vddl: float, vddh: float) -> dict[str, float | None]:
    """Delays from the waveform, plus the levels the deck really applied (IN high, OUT swing), so a
    deck that ran at the wrong VDDL or VDDH is caught as well as a wrong measurement."""
    w = ngspice.read_raw(raw)
    t, vin, vout = w["time"], w["v(in)"], w["v(out)"]
    settled = T_FALL - 1e-9  # end of the measured high period: no edge nearby
    out: dict[str, float | None] = {"in_high": float(np.interp(settled, t, vin)),
                                    "out_high": float(np.interp(settled, t, vout))}
    for key, t_edge, rising in (("tplh", T_RISE, True), ("tphl", T_FALL, False)):
        t_in = crossing(t, vin, vddl / 2, t_edge, rising)
        t_out = crossing(t, vout, vddh / 2, t_edge, rising)
        out[key] = None if t_in is None or t_out is None else t_out - t_in
    return out


@dataclass(frozen=True)
class DelayResult:
    case: DelayCase
    meas: dict[str, float | None]  # ngspice .meas: tplh (rising OUT), tphl (falling OUT)
    wave: dict[str, float | None]  # the same from the waveform, by Python


def run_delay(case: DelayCase, run_dir: Path, kit: Kit) -> DelayResult:
    res = ngspice.run(deck(case, kit), run_dir, case.name, kit, ["tplh", "tphl"], raw=True)
    return DelayResult(case, res.measures, waveform_delays(res.raw, case.vddl, case.vddh))
