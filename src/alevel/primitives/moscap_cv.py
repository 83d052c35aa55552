"""C-V of the MOS-cap array (moscap_cv.sp): its datasheet line, on the schematic and on the R+C extraction.

The array's capacitance between its plates depends on Vgb = V(G) - V(B) alone (sources, drains and
body are all plate B). The bench holds B where the shifter holds MPC's (VDDH for a pfet array, 0 V
for an nfet array) and sweeps G, measuring C two ways that must agree (`agree`) before either is
quoted. The datasheet line gives C at the bias the shifter uses (MPC: G at VC = VDDL = 1.2 V, B at
VDDH = 1.8 V, Vgb = -0.6 V) at tt/27 and the two extreme corners, and C in strong inversion against
the hand estimate Cox x W x L x units (Cox from the kit model's own oxide thickness, cv.model_facts).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alevel.sim import ngspice
from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit
from alevel.primitives.base import Characterization
from alevel.signoff import subckt_ports
from alevel.spec.primitives import primitive_limit
from alevel.primitives.moscap import cell_name
from alevel.sim.cv import FREQ, MARGIN, RATE, agree, check_corner, model_facts, read_table

VDDH = 1.8
VGB_BIAS = -0.6  # V: MPC's gate at VC = VDDL = 1.2 V, its well at VDDH = 1.8 V
VGB_MAX = 1.8  # V: the sweep is -VGB_MAX..+VGB_MAX, the 1.8 V devices' rating either way
STEP = 0.1  # V between bias points: 37 AC points, a run of a few seconds
RAMP_STEPS = 400  # max time step = ramp time / this: 10 mV of the ramp (cv.py's 2000 agree within 0.1 %)
# tt/27 and the two extreme corners the datasheet quotes (the kit's sections, combined lib)
POINTS: tuple[tuple[str, float], ...] = (("tt", 27.0), ("ss", -40.0), ("ff", 125.0))
VIEWS = ("sch", "rcx")
# The C-V's limits are the specification's (spec/primitives.toml, [moscap.*], each with its reason).
# rcx / sch at the bias: extraction adds wiring to the same devices (LVS proved their sizes), so the
# ratio is never below 1; above 1.5 the routing, not the gates, would be half the capacitor again
RCX_WINDOW = primitive_limit("moscap", "rcx_window")
HAND_FACTOR = primitive_limit("moscap", "hand_factor")  # strong-inversion C against Cox W L x units, either way
AGREE = primitive_limit("moscap", "methods_agree")  # AC against the charge ramp, relative, at every bias point
PLATE_NETS = {"G": None, "B": "b"}  # bench net of each port (G: the copy's own source)


def plate_bias(kind: str) -> float:
    """V on plate B: a pfet array's well at VDDH (MPC), an nfet array's body at 0 V."""
    if kind not in ("p", "n"):
        raise AlevelError(f"moscap kind {kind!r}: 'p' or 'n'")
    return VDDH if kind == "p" else 0.0


def strong_bias(kind: str) -> float:
    """Vgb of strong inversion: the far end of the sweep on the side that inverts the channel."""
    return -VGB_MAX if kind == "p" else VGB_MAX


def bias_points(step: float = STEP, vmax: float = VGB_MAX) -> np.ndarray:
    """-vmax..vmax in `step`, with VGB_BIAS exactly."""
    if step <= 0 or step > vmax:
        raise AlevelError(f"C-V step {step} V: must be > 0 and <= {vmax} V")
    n = int(round(vmax / step))
    pts = {round(k * vmax / n, 6) for k in range(-n, n + 1)} | {VGB_BIAS}
    return np.array(sorted(pts))


@dataclass(frozen=True)
class CV:
    view: str
    corner: str
    temp: float
    vgb: np.ndarray  # V, ascending
    c_ac: np.ndarray  # F
    c_tran: np.ndarray  # F

    @property
    def label(self) -> str:
        return f"{self.corner}/{self.temp:g}"

    def c_at(self, vgb: float, method: str = "ac") -> float:
        c = {"ac": self.c_ac, "tran": self.c_tran}.get(method)
        if c is None:
            raise AlevelError(f"unknown C-V method {method!r}: ac or tran")
        if not self.vgb[0] - 1e-9 <= vgb <= self.vgb[-1] + 1e-9:
            raise AlevelError(f"Vgb = {vgb} V is outside the C-V sweep {self.vgb[0]:g}..{self.vgb[-1]:g} V")
        return float(np.interp(vgb, self.vgb, c))


def nodes(netlist: Path, cell: str, g_node: str) -> str:
    """The instance's nodes in the order of the subckt's ports, by name."""
    order = subckt_ports(netlist, cell)
    if sorted(p.upper() for p in order) != sorted(PLATE_NETS):
        raise ToolError(f"{netlist}: subckt {cell} has ports {order}; a moscap has G and B")
    return " ".join(g_node if p.upper() == "G" else PLATE_NETS["B"] for p in order)


def run(netlist: Path, cell: str, run_dir: Path, kit: Kit, corner: str, temp: float, kind: str,
        view: str = "sch", step: float = STEP) -> CV:
    """C-V of `cell` in `netlist` (a schematic or an R+C extraction) at one corner and temperature."""
    check_corner(corner)
    netlist = Path(netlist).resolve()
    run_dir = Path(run_dir)
    vb = plate_bias(kind)
    pts = bias_points(step)
    v0, v1 = float(pts[0]) - MARGIN, float(pts[-1]) + MARGIN
    ramp = (v1 - v0) / RATE
    t0 = 0.05 * ramp
    name = f"moscap_cv_{view}_{corner}_{temp:g}".replace("-", "m")
    table = run_dir / f"{name}.ac.txt"
    run_dir.mkdir(parents=True, exist_ok=True)
    table.unlink(missing_ok=True)  # ngspice appends to it
    f = lambda t: f"{t:.12g}"  # noqa: E731
    deck = ngspice.render(Path(__file__).with_name("moscap_cv.sp"), cell=cell, view=view, vb=f"{vb:g}", vmin=f"{pts[0]:g}", vmax=f"{pts[-1]:g}",
        freq=f"{FREQ:g}", rate=f"{RATE:g}", v0=f"{v0:g}", v1=f"{v1:g}",
        order=" ".join(subckt_ports(netlist, cell)), table=table.name, lib=kit.spice_lib, corner=corner,
        netlist=netlist, temp=f"{temp:g}", gstart=f"{vb + pts[0]:g}", ac_nodes=nodes(netlist, cell, "gac"),
        tr_nodes=nodes(netlist, cell, "gtr"), g0=f"{vb + v0:g}", g1=f"{vb + v1:g}", t0=f(t0), t1=f(t0 + ramp),
        tstop=f(2 * t0 + ramp), tstep=f(ramp / RAMP_STEPS), gates=" ".join(f"{vb + p:g}" for p in pts),
        raw=f"{name}.raw", done=ngspice.DONE,
    )
    res = ngspice.run(deck, run_dir, name, kit, [], raw=True, temp=temp)
    found = {round(float(v) - vb, 6): float(c)
             for v, c in re.findall(r"^cv_ac\s+(\S+)\s+(\S+)\s*$", read_table(table, res.log), re.M)}
    missing = [float(p) for p in pts if round(float(p), 6) not in found]
    if missing:
        raise ToolError(f"moscap C-V: no AC result at Vgb = {missing} V; log {res.log}")
    c_ac = np.array([found[round(float(p), 6)] for p in pts])
    w = ngspice.read_raw(res.raw)
    t, v, i = w["time"], w["v(gtr)"] - vb, w["i(vtr)"]
    on = (t > t0) & (t < t0 + ramp)
    if on.sum() < 50:
        raise ToolError(f"moscap C-V: only {on.sum()} time points on the ramp; log {res.log}")
    c_tran = np.interp(pts, v[on], -i[on] / RATE)  # the source delivers -i(vtr) into G
    return CV(view, corner, temp, pts, c_ac, c_tran)


# --------------------------------------------------------------------------- the datasheet line
def cox_wl(params, kit: Kit) -> float:
    """Hand estimate (F): Cox x W x L x active units, the most the array gives (strong inversion)."""
    return model_facts(kit, params.kind).cox * params.w * params.l * params.rows * params.cols


def within(value: float, reference: float, factor: float) -> bool:
    """value within a factor of reference (both positive)."""
    return reference > 0 and value > 0 and 1 / factor <= value / reference <= factor


def characterize(params, views: dict[str, Path], run_dir: Path, kit: Kit, jobs: int = 1) -> Characterization:
    """C-V on views['sch'] and views['rcx'] at POINTS; one ngspice thread per run, `jobs` at a time."""

    cell = cell_name(params)
    missing = [v for v in VIEWS if v not in views]
    if missing:
        raise AlevelError(f"moscap characterization needs the {', '.join(missing)} netlist(s)")
    todo = [(view, corner, temp) for corner, temp in POINTS for view in VIEWS]

    def one(job: tuple[str, str, float]) -> CV:
        view, corner, temp = job
        return run(views[view], cell, Path(run_dir) / view, kit, corner, temp, params.kind, view)

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        cvs = {(c.view, c.corner, c.temp): c for c in ex.map(one, todo)}
    return summarize(params, cvs, kit)


def summarize(params, cvs: dict[tuple[str, str, float], CV], kit: Kit) -> Characterization:
    """Lines, figures and problems from the runs (keyed (view, corner, temp))."""
    out = Characterization()
    est = cox_wl(params, kit)
    strong = strong_bias(params.kind)
    worst = 0.0
    for cv in cvs.values():
        ok, diff = agree(cv.c_ac, cv.c_tran, AGREE)
        worst = max(worst, diff)
        if not ok:
            out.problems.append(f"C-V {cv.view} {cv.label}: AC and charge methods disagree by {diff * 100:.2f} % "
                                f"(> {AGREE * 100:g} %)")
    at_bias, at_strong = [], []
    fig: dict = {"vgb": [float(v) for v in next(iter(cvs.values())).vgb], "bias_vgb": VGB_BIAS,
                 "strong_vgb": strong, "cox_wl": est, "cox_per_um2": model_facts(kit, params.kind).cox,
                 "runs": {}}
    for corner, temp in POINTS:
        label = f"{corner}/{temp:g}"
        sch, rcx = cvs[("sch", corner, temp)], cvs[("rcx", corner, temp)]
        cs, cr = sch.c_at(VGB_BIAS), rcx.c_at(VGB_BIAS)
        ss, sr = sch.c_at(strong), rcx.c_at(strong)
        at_bias.append(f"{label} sch {cs * 1e15:.1f} fF, rcx {cr * 1e15:.1f} fF (x{cr / cs:.3f})")
        at_strong.append(f"{label} sch {ss / est:.2f}, rcx {sr / est:.2f}")
        fig["runs"][label] = {v: {"c_ac": [float(c) for c in cv.c_ac], "c_tran": [float(c) for c in cv.c_tran],
                                  "c_bias": cv.c_at(VGB_BIAS), "c_strong": cv.c_at(strong)}
                              for v, cv in (("sch", sch), ("rcx", rcx))}
        lo, hi = RCX_WINDOW
        if not lo <= cr / cs <= hi:
            out.problems.append(f"C(Vgb = {VGB_BIAS:g} V) {label}: rcx / sch = {cr / cs:.3f}, outside {lo:g}..{hi:g} "
                                "(the extraction adds the wiring to the same devices)")
        for view, c in (("sch", ss), ("rcx", sr)):
            if not within(c, est, HAND_FACTOR):
                out.problems.append(f"C(Vgb = {strong:g} V) {label} {view} = {c * 1e15:.1f} fF is more than "
                                    f"{HAND_FACTOR:g}x off the hand estimate Cox W L x units = {est * 1e15:.1f} fF")
    out.lines.append(f"C(Vgb = {VGB_BIAS:g} V, the shifter's bias): " + "; ".join(at_bias))
    out.lines.append(f"C(Vgb = {strong:g} V, strong inversion) / (Cox W L x {params.rows * params.cols} units = "
                     f"{est * 1e15:.1f} fF): " + "; ".join(at_strong))
    out.lines.append(f"AC and charge methods agree within {worst * 100:.2f} % over {len(cvs)} runs "
                     f"(Vgb {fig['vgb'][0]:g}..{fig['vgb'][-1]:g} V, {len(fig['vgb'])} points)")
    fig["methods_worst"] = worst
    out.figures = fig
    return out
