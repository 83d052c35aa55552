"""Settled-current bench (static.sp) and its independent check (static_op.sp): rows
"static_current" (VDDH supply current) and "input_current" (current into IN from its driver).

The figures are magnitudes: a current out of the pin is as bad as one into it. The transient deck
takes the state from the history of edges, as in use; the check deck takes two DC operating
points with IN held high and low, so the two methods share neither the analysis nor the waveform.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from alevel.sim import ngspice
from alevel.kit import Kit
from alevel.blocks.ssls.benches.common import Case, bit_points, charge_loads, common_values, drive_lines, grid_pwl, seconds

T_HIGH = 20e-9  # IN rises
SETTLE = 1e-6  # "settled": this long after the edge ...
WINDOW = 1e-6  # ... averaged over this long
T_LOW = T_HIGH + SETTLE + WINDOW + 50e-9  # IN falls
T_STOP = T_LOW + SETTLE + WINDOW
T_STEP = 1e-9
# Time points every EDGE_GRID through the first EDGE_SPAN after IN's rising and falling edge (the
# other decks have theirs): OUT's edges resolved, the charge Cload takes on them gives back its
# capacitance within 0.05 % (1 ns steps alone: up to 7 % off; a 1.5 ns span: 0.5 % at ss/-40 C on
# the R+C netlist); the settled currents move by < 0.01 %, the run takes ~25 % longer.
EDGE_GRID, EDGE_SPAN = 20e-12, 3e-9
# OUT's edges, each from IN's edge to the next or the end: the load from their charge
LOAD_WINDOWS = {"rise": (T_HIGH, T_LOW), "fall": (T_LOW, T_STOP)}
MEASURES = ["ivddh_high", "ivddh_low", "iin_high", "iin_low", "out_high", "out_low"]


def deck(case: Case, kit: Kit) -> str:
    if case.method == "check":
        held = {v: bit_points([(0, v)], T_STEP) for v in (1, 0)}
        values = common_values(case, kit, held[1])
        vddl = [(0.0, case.vddl), (T_STEP, case.vddl)]
        nets = values["dut_nets"].split()
        return ngspice.render(Path(__file__).with_name("static_op.sp"), **values, done=ngspice.DONE,
            drive_high=drive_lines(case.drive, held[1], vddl, "_h"),
            drive_low=drive_lines(case.drive, held[0], vddl, "_l"),
            dut_nets_high=" ".join(n if n == "vss" else f"{n}_h" for n in nets),
            dut_nets_low=" ".join(n if n == "vss" else f"{n}_l" for n in nets),
        )
    bits = bit_points([(0, 1), (5e-9, 0), (T_HIGH, 1), (T_LOW, 0)], T_STOP)
    f = seconds
    return ngspice.render(Path(__file__).with_name("static.sp"), **common_values(case, kit, bits), t_high=f(T_HIGH), t_low=f(T_LOW),
        settle=f(SETTLE), window=f(WINDOW), high_from=f(T_HIGH + SETTLE),
        high_to=f(T_HIGH + SETTLE + WINDOW), low_from=f(T_LOW + SETTLE), low_to=f(T_LOW + SETTLE + WINDOW),
        grid_step=f"{EDGE_GRID * 1e12:g} ps", grid_span=f"{EDGE_SPAN * 1e9:g} ns",
        grid_pwl=grid_pwl([(t, t + EDGE_SPAN) for t in (T_HIGH, T_LOW)], EDGE_GRID),
        tstep=f(T_STEP), tstop=f(T_STOP), raw=f"{case.name}.raw", done=ngspice.DONE,
    )


@dataclass(frozen=True)
class StaticResult:
    case: Case
    meas: dict[str, float | None]  # signed currents (A) and OUT in each window (V)
    c_load: dict[str, float | None] = field(default_factory=dict)  # the load OUT drove on its edges (F); none for .op (no waveform)

    def figure(self, key: str) -> float | None:
        v = self.meas.get(key)
        return None if v is None else abs(v)


def run(case: Case, run_dir: Path, kit: Kit) -> StaticResult:
    res = ngspice.run(deck(case, kit), run_dir, case.name, kit, MEASURES, raw=case.method == "main",
                       temp=None)  # read back after the runs (alevel.sim.temps)
    return StaticResult(case, res.measures, {} if res.raw is None else charge_loads(res.raw, LOAD_WINDOWS))
