"""Pattern bench (pattern.sp): row "pattern", a PRBS7 at 100 Mb/s with VDDL stepped while it runs.

Every bit is sampled at the end of its bit time: a 1 needs OUT >= 90 % of VDDH, a 0 needs OUT <=
10 % (the table's logic_high and logic_low); the figure is the number of bits that fail. The
waveform also gives every edge's delay (50 % of IN to 50 % of OUT, thresholds at the VDDL of the
moment): at VDDL 1.2 V these are the independent check of the delay bench, a different deck with a
different history before each edge.
The "check" method runs the same pattern with Gear integration and a different time step: the
bit errors must agree, and the edge delays within the cross-check tolerance.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alevel.sim import ngspice
from alevel.kit import Kit
from alevel.blocks.ssls.benches.common import Case, bit_points, charge_loads, common_values, grid_pwl, seconds
from alevel.blocks.ssls.benches.delay import crossing

RATE = 100e6
TBIT = 1 / RATE
T0 = 20e-9  # the pattern starts here, after the preset edge at 5 ns
LEVELS = (1.2, 1.5, 1.8, 1.5, 1.2)  # VDDL of each segment: the pattern row's sweep (blocks/ssls/spec.toml)
BITS_PER_LEVEL = 64  # the pattern row's condition: at least 60 bits at each level
STEP_AT = 0.5  # VDDL moves in the middle of a bit ...
STEP_TIME = 2e-9  # ... over this long
HIGH, LOW = 0.9, 0.1  # a 1 needs OUT >= 90 % of VDDH, a 0 <= 10 %
# (time points through each edge, largest step between edges, method line) of each method. A 20 ps
# grid over 1.5 ns after each edge of IN and steps of at most 100 ps between them put every edge
# delay within 0.1 % of a uniform 10 ps step (tests/test_steps.py) at ~1/6 of the run time (a
# 40 ps grid: 0.5 %; 200 ps between edges: VC's recharge time 9 % off).
GRID_SPAN = 1.5e-9
STEPS = {"main": (20e-12, 100e-12, ""), "check": (10e-12, 100e-12, ".options method=gear")}


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1), the first n bits from a seed of all ones."""
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


def bits() -> list[int]:
    return prbs7(BITS_PER_LEVEL * len(LEVELS))


def vddl_at_bit(k: int) -> float:
    return LEVELS[k // BITS_PER_LEVEL]


def vddl_pwl() -> list[tuple[float, float]]:
    pts = [(0.0, LEVELS[0])]
    for i in range(1, len(LEVELS)):
        t = T0 + (i * BITS_PER_LEVEL - 1 + STEP_AT) * TBIT
        pts += [(t, LEVELS[i - 1]), (t + STEP_TIME, LEVELS[i])]
    return pts + [(t_stop(), LEVELS[-1])]


def t_stop() -> float:
    return T0 + len(bits()) * TBIT


def deck(case: Case, kit: Kit) -> str:
    b = bits()
    levels = [(0.0, 1), (5e-9, 0)] + [(T0 + k * TBIT, v) for k, v in enumerate(b)]
    step, tmax, method = STEPS[case.method]
    vl = vddl_pwl()
    edges = [t for t, _ in bit_points(levels, t_stop())[1:-1:2]]  # each edge of IN starts at a corner
    steps_text = " -> ".join(f"{v:g} V" for v in LEVELS) + f", {BITS_PER_LEVEL} bits each, {STEP_TIME * 1e9:g} ns steps"
    return ngspice.render(Path(__file__).with_name("pattern.sp"), **common_values(case, kit, bit_points(levels, t_stop()), vl), rate_text=f"{RATE / 1e6:g} Mb/s",
        steps_text=steps_text, t0=f"{T0:g}", tbit=f"{TBIT:g}", method=method or "* trapezoidal rule (ngspice's default)",
        tstep=f"{step:g}", tmax=f"{tmax:g}", grid_step=f"{step * 1e12:g} ps", grid_span=f"{GRID_SPAN * 1e9:g} ns",
        grid_pwl=grid_pwl([(t, t + GRID_SPAN) for t in edges], step),
        tstop=seconds(t_stop()), raw=f"{case.name}.raw", done=ngspice.DONE,
    )


@dataclass(frozen=True)
class Edge:
    bit: int  # the bit that starts with this edge
    rising: bool
    vddl: float
    delay: float | None  # None: OUT never crossed before the next edge of IN


@dataclass(frozen=True)
class PatternResult:
    case: Case
    errors: int
    failed_bits: list[int]
    worst_margin: float  # V: the smallest distance of a sample from its threshold (negative = error)
    edges: list[Edge]
    raw: Path
    # after each step down of VDDL: how long IN had to be high before VC came within VC_SETTLE of
    # it (s; None: never within the level)
    vc_settle: list[float | None] = ()
    c_load: dict[str, float | None] = field(default_factory=dict)  # the load OUT drove on its first rising and falling bit (F)

    def worst_delay(self, rising: bool, vddl: float) -> float | None:
        """The slowest edge of one sense at one VDDL (None when any such edge never came)."""
        ds = [e.delay for e in self.edges if e.rising == rising and abs(e.vddl - vddl) < 1e-9]
        return None if not ds or None in ds else max(ds)


def analyse(case: Case, raw: Path) -> PatternResult:
    w = ngspice.read_raw(raw)
    errors, failed, margin, edges = analyse_wave(w["time"], w["v(in)"], w["v(out)"], case.vddh, bits())
    settle = vc_settle(w["time"], w["v(in)"], w["v(xdut.vc)"], bits())
    return PatternResult(case, errors, failed, margin, edges, raw, settle, charge_loads(raw, load_windows(bits())))


def load_windows(b: list[int]) -> dict[str, tuple[float, float]]:
    """The first bit that starts with a rising and with a falling edge of IN (the preset left IN
    low), each over its bit time: OUT settles within it (a bit error otherwise)."""
    out, prev = {}, 0
    for k, v in enumerate(b):
        if v != prev:
            out.setdefault("rise" if v else "fall", (T0 + k * TBIT, T0 + (k + 1) * TBIT))
        prev = v
    return out


VC_SETTLE = 0.05  # V: VC within this of IN's high level counts as recharged (MN3 at Vgs 50 mV: ~3x its Vgs = 0 leak at 125 C)


def vc_settle(t: np.ndarray, vin: np.ndarray, vc: np.ndarray, b: list[int]) -> list[float | None]:
    """After each step down of VDDL, VC must come down to IN's new high level through MP3, which
    conducts only while IN is high (OUTB low): the time IN spent high, from the end of the step,
    until VC - IN < VC_SETTLE. The analysis estimates it from MP3's on-resistance and VC's
    capacitance; a bit is 10 ns."""
    out: list[float | None] = []
    for i in range(1, len(LEVELS)):
        if LEVELS[i] >= LEVELS[i - 1]:
            continue
        t_step = T0 + (i * BITS_PER_LEVEL - 1 + STEP_AT) * TBIT + STEP_TIME
        t_end = T0 + (i + 1) * BITS_PER_LEVEL * TBIT
        sel = (t >= t_step) & (t <= t_end)
        ts, hi = t[sel], np.array([b[min(int((x - T0) // TBIT), len(b) - 1)] for x in t[sel]]) == 1
        settled = hi & (vc[sel] - vin[sel] < VC_SETTLE)
        if not settled.any():
            out.append(None)
            continue
        k = int(np.argmax(settled))
        dt = np.diff(ts[: k + 1])
        out.append(float(np.sum(dt[hi[:k]])))  # only the time IN was high counts
    return out


def analyse_wave(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, vddh: float,
                 b: list[int]) -> tuple[int, list[int], float, list[Edge]]:
    """Bit errors, the failing bits, the worst sample margin and every edge's delay of a pattern
    run: bit k is sampled at the end of its bit time (T0 + (k+1) TBIT)."""
    failed, margins = [], []
    for k, v in enumerate(b):
        ts = T0 + (k + 1) * TBIT - 1e-12  # the end of bit k
        o = float(np.interp(ts, t, vout))
        m = o - HIGH * vddh if v else LOW * vddh - o
        margins.append(m)
        if m < 0:
            failed.append(k)
    edges = []
    prev = 0  # the preset edge left IN low before the pattern
    for k, v in enumerate(b):
        if v != prev:
            tk = T0 + k * TBIT
            vl = vddl_at_bit(k)
            t_in = crossing(t, vin, vl / 2, tk, bool(v))
            t_out = crossing(t, vout, vddh / 2, tk, bool(v))
            # an OUT crossing after the level has ended belongs to a later edge
            ok = t_in is not None and t_out is not None and t_out < tk + TBIT * _run_length(b, k)
            edges.append(Edge(k, bool(v), vl, (t_out - t_in) if ok else None))
        prev = v
    return len(failed), failed, min(margins), edges


def _run_length(b: list[int], k: int) -> int:
    """How many bits the level that starts at bit k lasts."""
    n = 1
    while k + n < len(b) and b[k + n] == b[k]:
        n += 1
    return n


def run(case: Case, run_dir: Path, kit: Kit) -> PatternResult:
    res = ngspice.run(deck(case, kit), run_dir, case.name, kit, [], raw=True, temp=None)
    return analyse(case, res.raw)
