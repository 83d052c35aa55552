"""What every ssls bench shares: the case it runs, how IN is driven, how the DUT is connected.

A bench is a committed ngspice deck (`<bench>.sp`, a `.control` block that runs and writes) and a
small Python driver beside it that fills the deck, runs it in its own folder and reads back its
measures. Every bench drives IN the same way, as in use: a logic waveform `bit` (0/1) and the VDDL
supply `vl`, turned into the pin voltage either by an inverter of the VDDL domain (drive.sp; the
1x drive is the condition of every row) or, as an extra case, by an ideal source with 50 ps edges.
A 0 V source `Vpin` between the drive and the DUT's IN measures the current into the pin. OUT is
loaded by one capacitor, Cload, whose current each deck saves: the load ngspice applied is measured
from the charge it took on OUT's edges (`charge_loads`), and what each deck hangs on OUT is read back
from the deck (alevel.sim.loads, after the runs).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from alevel.errors import AlevelError, ToolError
from alevel.kit import CORNERS, MC_CORNERS, Kit  # the kit's corner sections, named once in kit.py
from alevel.signoff import subckt_ports
from alevel.sim import loads, ngspice

HERE = Path(__file__).parent
DRIVE_LIB = HERE / "drive.sp"
EDGE = 50e-12  # edges of the ideal source, and of the drive inverter's input
# drive name -> size factor k of the VDDL inverter (drive.sp); None: the ideal source
DRIVES: dict[str, float | None] = {"1x": 1.0, "2x": 2.0, "ideal": None}
NETLISTS = ("sch", "rcx")
# bench net of each ssls port; the extracted netlist orders its ports differently (the kit notes)
BENCH_NETS = {"in": "in", "out": "out", "vddh": "vddh", "vss": "vss"}
PROBE = "i(@cload[i])"  # the raw's name of Cload's current (the decks save @cload[i]), positive into it


@dataclass(frozen=True)
class Case:
    """One run of one bench. `netlist` names the DUT view: sch, rcx, or fault:<name> for a planted fault."""

    bench: str
    corner: str
    temp: float
    netlist: str
    dut: Path
    vddl: float = 1.2
    vddh: float = 1.8
    drive: str = "1x"
    load: float = 20e-15
    seed: int | None = None  # mismatch sample of a *_mm corner: `.options seed` reproduces it exactly
    method: str = "main"  # "main", or "check": the independent second deck of the same figure
    cell: str = "ssls"
    params: tuple = field(default_factory=tuple)  # bench-specific (name, value) pairs

    def __post_init__(self) -> None:
        if self.drive not in DRIVES:
            raise AlevelError(f"unknown drive {self.drive!r}; the benches know {', '.join(DRIVES)}")
        if self.corner not in CORNERS + MC_CORNERS:
            raise AlevelError(f"unknown corner {self.corner!r}; the kit's sections are "
                              f"{', '.join(CORNERS + MC_CORNERS)}")
        if self.seed is not None and not self.corner.endswith("_mm"):
            raise AlevelError(f"a mismatch seed needs a *_mm corner, not {self.corner!r}")
        if self.method not in ("main", "check"):
            raise AlevelError(f"unknown method {self.method!r}: main or check")

    @property
    def label(self) -> str:
        """The corner as results name it: e.g. tt, or ss_mm#3 for mismatch sample 3."""
        return self.corner if self.seed is None else f"{self.corner}#{self.seed}"

    @property
    def name(self) -> str:
        t = f"{self.temp:g}".replace("-", "m")
        s = "" if self.seed is None else f"_s{self.seed}"
        nl = self.netlist.replace(":", "_")
        m = "" if self.method == "main" else "_check"
        return f"{self.bench}{m}_{nl}_{self.corner}{s}_{t}C_{self.vddl:g}V_{self.drive}".replace(".", "p")

    def param(self, key: str, default=None):
        return dict(self.params).get(key, default)

    def with_(self, **kw) -> "Case":
        return replace(self, **kw)


def dut_nets(dut: Path, cell: str) -> str:
    """Bench nets in the DUT's own port order, matched by name."""
    ports = subckt_ports(dut, cell)
    try:
        return " ".join(BENCH_NETS[p.lower()] for p in ports)
    except KeyError as e:
        raise ToolError(f"{dut}: subckt {cell} has port {e.args[0]!r}; the bench knows {sorted(BENCH_NETS)}") from None


Pwl = list[tuple[float, float]]


def bit_points(levels: list[tuple[float, int]], t_end: float, edge: float = EDGE) -> Pwl:
    """Corners of a 0/1 waveform: `levels` = [(time the level starts, level), ...], edges `edge` long."""
    pts: Pwl = [(0.0, float(levels[0][1]))]
    for t, v in levels[1:]:
        if v != pts[-1][1]:  # a corner only where the level changes
            pts += [(t, pts[-1][1]), (t + edge, float(v))]
    pts.append((t_end, pts[-1][1]))
    return pts


def scaled(bits: Pwl, vddl: Pwl, invert: bool = False) -> Pwl:
    """VDDL(t) x bit(t) (or x (1 - bit)) as one PWL, so that the stimulus is a plain PWL source.

    The product of two PWL waveforms is PWL on the union of their corners as long as they never
    ramp at the same time (the benches step VDDL in the middle of a bit); otherwise it is refused."""
    def ramps(pts: Pwl) -> list[tuple[float, float]]:
        return [(a[0], b[0]) for a, b in zip(pts, pts[1:]) if a[1] != b[1]]
    for r0, r1 in ramps(bits):
        for v0, v1 in ramps(vddl):
            if r0 < v1 and v0 < r1:
                raise AlevelError(f"bench stimulus: VDDL ramps ({v0:.4g}-{v1:.4g} s) during an IN edge "
                                  f"({r0:.4g}-{r1:.4g} s); move the VDDL step into the middle of a bit")
    tb, vb = zip(*bits)
    tv, vv = zip(*vddl)
    out: Pwl = []
    for t in sorted(set(tb) | set(tv)):
        b = float(np.interp(t, tb, vb))
        out.append((t, float(np.interp(t, tv, vv)) * ((1 - b) if invert else b)))
    return out


def seconds(t: float) -> str:
    """A time for a deck: to 0.01 ps even 100 us into a run (6 digits would round a 50 ps edge
    at 100 us away to nothing)."""
    return f"{t:.14g}"


def pwl_text(pts: Pwl) -> str:
    return " ".join(f"{seconds(t)} {v:.6g}" for t, v in pts)


# Fine time points where the cell switches, coarse ones elsewhere. ngspice has one max step for a
# whole run; a PWL source whose corners fall every `step` through a span makes it take time points
# at least that fine there (each corner is a breakpoint). A run then costs what its edges cost,
# not what its quiet time costs: the pattern deck (320 bits of 10 ns, edges ~1 ns) runs ~6x faster
# than with one 10 ps max step, its edge delays within 0.1 % (tests/test_steps.py holds each bench
# to its earlier, uniformly fine step).
GRID_LEAD = 20e-12  # the grid starts this long before the edge it follows


def grid_pwl(spans: list[tuple[float, float]], step: float) -> str:
    """PWL text (0 V throughout) with a corner every `step` through each (start, end) span."""
    pts: Pwl = [(0.0, 0.0)]
    for t0, t1 in spans:
        n = round((t1 - t0) / step)
        pts += [(t0 - GRID_LEAD + k * step, 0.0) for k in range(n)]
    return pwl_text(pts)


def drive_lines(drive: str, bits: Pwl, vddl: Pwl, suffix: str = "") -> str:
    """SPICE lines that drive node `pin<suffix>` with the logic waveform `bits` at the supply `vddl`
    (node `vl`, which the bench sets to the same `vddl`)."""
    k = DRIVES[drive]
    pin, a = f"pin{suffix}", f"a{suffix}"
    if k is None:
        return (f"* ideal source: IN = VDDL x bit, {EDGE * 1e12:g} ps edges\n"
                f"Vin{suffix} {pin} 0 PWL({pwl_text(scaled(bits, vddl))})")
    return (f"* {drive} drive: an inverter of the VDDL domain (drive.sp); its input is the inverse of\n"
            f"* bit at the level of VDDL, with {EDGE * 1e12:g} ps edges\n"
            f"Va{suffix} {a} 0 PWL({pwl_text(scaled(bits, vddl, invert=True))})\n"
            f"Xdrv{suffix} {a} {pin} vl vss vddl_inv k={k:g}")


def common_values(case: Case, kit: Kit, bits: Pwl, vddl: Pwl | None = None) -> dict[str, object]:
    """Template values every deck takes; `bits` is IN's logic waveform, `vddl` the VDDL waveform
    (default: constant at the case's VDDL)."""
    vddl = vddl or [(0.0, case.vddl), (bits[-1][0], case.vddl)]
    return dict(
        lib=kit.spice_lib, corner=case.corner, drive_lib=DRIVE_LIB, dut=Path(case.dut).resolve(),
        temp=f"{case.temp:g}", vddl=f"{case.vddl:g}", vddh=f"{case.vddh:g}", cell=case.cell,
        dut_nets=dut_nets(case.dut, case.cell), drive_name=case.drive, vddl_pwl=pwl_text(vddl),
        drive=drive_lines(case.drive, bits, vddl), cload=f"{case.load:g}",
        options="" if case.seed is None else f".options seed={case.seed}",
    )


def charge_loads(raw: Path, windows: dict[str, tuple[float, float]]) -> dict[str, float | None]:
    """The load OUT drove in each window (an edge of OUT, settled at both ends: {"rise": (t0, t1),
    ...}), from the charge Cload took over the change of OUT (alevel.sim.loads), and how far OUT
    moved in it ("rise_swing", V). A waveform without Cload's current (the deck saved no @cload[i],
    or has no Cload) measures nothing: each window's value and swing are None, which its check
    against the table counts as a disagreement."""
    w = ngspice.read_raw(raw)
    if PROBE not in w or "v(out)" not in w:
        return {k2: None for k in windows for k2 in (k, f"{k}_swing")}
    out: dict[str, float | None] = {}
    for k, (t0, t1) in windows.items():
        out[k] = loads.from_charge(w["time"], w[PROBE], w["v(out)"], t0, t1)
        out[f"{k}_swing"] = loads.swing(w["time"], w["v(out)"], t0, t1)
    return out
