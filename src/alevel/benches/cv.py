"""C-V of ssls's hold capacitor MPC alone (cv.sp), for the datasheet's hand analysis of VC.

MPC is a pfet with source, drain and body at VDDH and its gate on VC, so its capacitance is set by
Vgb = VC - VDDH alone: at the hold bias (VC = VDDL = 1.2 V, Vgb = -0.6 V) the channel is only
partly inverted and MPC gives a fraction of its gate-oxide capacitance. The datasheet shows the
hand estimate (Cox x W x L, with Cox from the kit model's own oxide thickness) beside the two
simulated values, which must agree with each other (`agree`) before either is quoted.

The device is netlisted by Hdl21 exactly as the schematic netlists it (`hdl21_module`), so its
diffusion areas and perimeters (hence its junctions) are the schematic's; leak.py reuses that.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import hdl21 as h
import numpy as np

from .. import ngspice
from ..cells import ssls
from ..errors import AlevelError, ToolError
from ..kit import Kit, load_kit
from ..primitives.mos import MosSpec, hdl21_module
from .common import CORNERS
from .devices import VC_FALL

VDDH = 1.8
VC_HOLD = 1.2  # VDDL: the level VC holds while IN is low
STEP = 0.05  # V between AC bias points
FREQ = 1e6  # Hz: low enough that nothing but the capacitance draws imaginary current
RATE = 1e6  # V/s of the charge method's ramp: ~0.1 uA for 100 fF, pA leakage is 1e-5 of it
MARGIN = 0.1  # V: the ramp starts and ends this far outside the sweep
RAMP_STEPS = 2000  # max time step = ramp time / this
AGREE = 0.02  # the two methods must agree this closely (relative) at every bias point
EPS0 = 8.854187817e-12  # F/m


def check_corner(corner: str) -> str:
    """The kit's plain corner sections only: a *_mm section would draw a random device offset."""
    if corner not in CORNERS:
        raise AlevelError(f"unknown corner {corner!r}: the hold-node benches take the kit's sections "
                          f"{', '.join(CORNERS)}")
    return corner


# --------------------------------------------------------------------------- kit model facts
@dataclass(frozen=True)
class ModelFacts:
    kind: str
    instance: str  # the M line's name inside the kit's device subckt (for @m...[param] in ngspice)
    model: str  # base name of the binned BSIM4 models
    toxe: float  # m, electrical oxide thickness (one value over every bin, or an error)
    cgdo: float  # F/m of width: the gate-drain (and, equal, gate-source) overlap capacitance

    @property
    def cox(self) -> float:
        """F/um^2; the models set epsrox = 3.9."""
        return 3.9 * EPS0 / self.toxe * 1e-12


@lru_cache(maxsize=None)
def _model_facts(models_fet: Path, kind: str) -> ModelFacts:
    text = models_fet.read_text(errors="replace")
    sub = f"sky130_fd_pr__{kind}fet_01v8"
    m = re.search(rf"^\.subckt\s+{sub}\s.*?^\s*(M\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{models_fet}: no device line in subckt {sub}")
    instance, model = m.group(1), m.group(2)
    blocks = [b.group(1) for b in re.finditer(
        rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+(.*?)(?=^\s*\.model|^\s*\.ends|\Z)", text, re.M | re.S | re.I)]

    def one(param: str) -> float:
        # a value may be an expression, e.g. {2.449068E-10/sw_func_tox_lv_ratio}: its number is the
        # nominal one (the ratio is 1 at the nominal oxide)
        values = {float(v) for b in blocks for v in re.findall(rf"\b{param}\s*=\s*[{{'\s]*([-+0-9.eE]+)", b, re.I)}
        if len(values) != 1:
            raise ToolError(f"{models_fet}: expected one {param} over the {model} bins, found {sorted(values)}")
        return values.pop()

    cgdo, cgso = one("cgdo"), one("cgso")
    if cgdo != cgso:
        raise ToolError(f"{models_fet}: {model} has cgdo {cgdo} and cgso {cgso}; the analysis takes them equal")
    return ModelFacts(kind, instance.lower(), model, one("toxe"), cgdo)


def model_facts(kit: Kit, kind: str = "p") -> ModelFacts:
    return _model_facts(kit.spice_lib_full.parent / "continuous" / "models_fet.spice", kind)


def cox_area(spec: MosSpec, kit: Kit) -> float:
    """Hand estimate: Cox x W x L (F), the most a MOS capacitor gives (strong inversion)."""
    return model_facts(kit, spec.kind).cox * spec.total_w * spec.l


# --------------------------------------------------------------------------- device netlists
@dataclass(frozen=True)
class DeviceCell:
    subckt: str  # ports d g s b
    path: str  # ngspice path of the BSIM4 instance below `X<inst>`: format with inst=...

    def param(self, inst: str, name: str) -> str:
        return f"@m.x{inst}.{self.path}[{name}]".lower()


def write_devices(path: Path, specs: dict[str, MosSpec], kit: Kit) -> dict[str, DeviceCell]:
    """One subckt per device (ports d g s b), netlisted by Hdl21 as the schematic is."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as f:
        for name, spec in specs.items():
            h.netlist(hdl21_module(spec, f"hold_{name.lower()}"), f, fmt="spice")
    text = path.read_text()
    cells = {}
    for name, spec in specs.items():
        sub = f"hold_{name.lower()}"
        m = re.search(rf"^\.SUBCKT\s+{sub}\b.*?^(x\S+)", text, re.M | re.S | re.I)
        if not m:
            raise ToolError(f"{path}: no instance inside subckt {sub}")
        cells[name] = DeviceCell(sub, f"{m.group(1)}.{model_facts(kit, spec.kind).instance}".lower())
    return cells


# --------------------------------------------------------------------------- the bench
@dataclass(frozen=True)
class CV:
    corner: str
    temp: float
    spec: MosSpec
    vddh: float
    vc: np.ndarray  # V, gate bias points (ascending)
    c_ac: np.ndarray  # F, small-signal method
    c_tran: np.ndarray  # F, charge (ramp) method

    def c_at(self, vc, method: str = "ac"):
        """C (F) at gate voltage(s) vc, linear between bias points; outside the sweep is refused."""
        c = {"ac": self.c_ac, "tran": self.c_tran}.get(method)
        if c is None:
            raise AlevelError(f"unknown C-V method {method!r}: ac or tran")
        v = np.asarray(vc, dtype=float)
        if np.any(v < self.vc[0] - 1e-9) or np.any(v > self.vc[-1] + 1e-9):
            raise AlevelError(f"VC = {vc} V is outside the C-V sweep {self.vc[0]:g}..{self.vc[-1]:g} V")
        out = np.interp(v, self.vc, c)
        return float(out) if out.ndim == 0 else out


def c_at(cv: CV, vc, method: str = "ac"):
    return cv.c_at(vc, method)


def agree(c_a: np.ndarray, c_b: np.ndarray, tol: float = AGREE) -> tuple[bool, float]:
    """(within tol at every point, worst relative difference) of two C-V curves on the same points."""
    a, b = np.asarray(c_a, float), np.asarray(c_b, float)
    if a.shape != b.shape or a.size == 0:
        raise AlevelError(f"C-V curves of different lengths ({a.size}, {b.size}) cannot be compared")
    if np.any(~np.isfinite(a)) or np.any(~np.isfinite(b)):
        return False, float("inf")
    worst = float(np.max(np.abs(a - b) / np.maximum(np.abs(a), np.abs(b))))
    return worst <= tol, worst


def bias_points(step: float = STEP, vmax: float = VDDH) -> np.ndarray:
    """0..vmax in `step`, plus the two biases the analysis quotes (exact, not interpolated)."""
    if step <= 0 or step > vmax:
        raise AlevelError(f"C-V step {step} V: must be > 0 and <= {vmax} V")
    n = int(round(vmax / step))
    pts = {round(k * vmax / n, 6) for k in range(n + 1)} | {VC_HOLD, VC_FALL}
    return np.array(sorted(p for p in pts if 0 <= p <= vmax))


def _ramp(points: np.ndarray) -> tuple[float, float, float, float]:
    """(start V, end V, start time, duration) of the charge method's ramp."""
    v0, v1 = float(points[0]) - MARGIN, float(points[-1]) + MARGIN
    ramp = (v1 - v0) / RATE
    return v0, v1, 0.05 * ramp, ramp


def deck(corner: str, temp: float, kit: Kit, device: Path, cell: DeviceCell, spec: MosSpec,
         points: np.ndarray, vddh: float, raw: str, table: str = "cv_ac.txt") -> str:
    v0, v1, t0, ramp = _ramp(points)
    f = lambda t: f"{t:.12g}"  # noqa: E731
    return ngspice.render(
        "cv.sp", lib=kit.spice_lib, corner=check_corner(corner), temp=f"{temp:g}", device=Path(device).resolve(),
        subckt=cell.subckt, spec=f"{spec.model} W {spec.total_w:g} L {spec.l:g} nf {spec.nf}",
        vddh=f"{vddh:g}", vmin=f"{points[0]:g}", vmax=f"{points[-1]:g}", freq=f"{FREQ:g}", rate=f"{RATE:g}",
        v0=f"{v0:g}", v1=f"{v1:g}", t0=f(t0), t1=f(t0 + ramp), tstop=f(2 * t0 + ramp),
        tstep=f(ramp / RAMP_STEPS), points=" ".join(f"{p:g}" for p in points), raw=raw, table=table,
        done=ngspice.DONE,
    )


def read_table(table: Path, log: Path) -> str:
    """What a deck wrote to its own result file (`echo ... >> file`)."""
    if not table.is_file():
        raise ToolError(f"ngspice wrote no result table {table}; log {log}")
    return table.read_text(errors="replace")


_CV_LINE = re.compile(r"^cv_ac\s+(\S+)\s+(\S+)\s*$", re.M)


def run(run_dir: Path, kit: Kit, corner: str = "tt", temp: float = 27, spec: MosSpec | None = None,
        step: float = STEP, vddh: float = VDDH) -> CV:
    """C-V of MPC (default: the ssls default size) at one corner and temperature."""
    check_corner(corner)
    spec = spec or ssls.Sizes().specs["MPC"]
    if spec.kind != "p":
        raise AlevelError("the hold capacitor is a pfet in the VDDH well; an nfet MPC is another topology")
    run_dir = Path(run_dir)
    name = f"cv_{corner}_{temp:g}".replace("-", "m")
    cell = write_devices(run_dir / "mpc.spice", {"MPC": spec}, kit)["MPC"]
    points = bias_points(step, vddh)
    table = run_dir / f"{name}.ac.txt"
    table.unlink(missing_ok=True)  # ngspice appends to it
    res = ngspice.run(deck(corner, temp, kit, run_dir / "mpc.spice", cell, spec, points, vddh, f"{name}.raw",
                           table.name), run_dir, name, kit, [], raw=True)
    found = {round(float(v), 6): float(c) for v, c in _CV_LINE.findall(read_table(table, res.log))}
    missing = [p for p in points if round(float(p), 6) not in found]
    if missing:
        raise ToolError(f"C-V: no AC result at VC = {missing} V; log {res.log}")
    c_ac = np.array([found[round(float(p), 6)] for p in points])

    w = ngspice.read_raw(res.raw)
    t, v, i = w["time"], w["v(vct)"], w["i(vtr)"]
    _, _, t0, dur = _ramp(points)
    ramp = (t > t0) & (t < t0 + dur)
    if ramp.sum() < 50:
        raise ToolError(f"C-V: only {ramp.sum()} time points on the ramp; log {res.log}")
    # the source delivers -i(vtr) into the gate; dV/dt is the ramp's (constant) rate
    c_t = -i[ramp] / RATE
    c_tran = np.interp(points, v[ramp], c_t)
    return CV(corner, temp, spec, vddh, points, c_ac, c_tran)


# --------------------------------------------------------------------------- report
def summary(cvs: list[CV], kit: Kit) -> str:
    lines = []
    for cv in cvs:
        est = cox_area(cv.spec, kit)
        ok, worst = agree(cv.c_ac, cv.c_tran)
        row = [f"{cv.corner}/{cv.temp:g} C:"]
        for vc in (VC_HOLD, VC_FALL, 0.0):
            a, t = cv.c_at(vc), cv.c_at(vc, "tran")
            row.append(f"C({vc:g} V) = {a * 1e15:.2f} / {t * 1e15:.2f} fF ({a / est:.2f} CoxWL)")
        row.append(f"methods {'agree' if ok else 'DISAGREE'} (worst {worst * 100:.2f} %)")
        lines.append("  ".join(row))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description="C-V of ssls's MPC alone, by AC and by a charge ramp")
    ap.add_argument("--out", type=Path, default=Path("build/holdnode/cv"))
    ap.add_argument("--step", type=float, default=STEP)
    ap.add_argument("--points", default="tt:27,ss:125,tt:125,ff:125",
                    help="corner:temp,... (the kit's sections tt ss ff sf fs)")
    a = ap.parse_args(argv)
    kit = load_kit()
    spec = ssls.Sizes().specs["MPC"]
    facts = model_facts(kit, "p")
    print(f"{spec.model} toxe {facts.toxe * 1e9:.3f} nm: Cox {facts.cox * 1e15:.2f} fF/um^2, "
          f"Cox x W x L = {cox_area(spec, kit) * 1e15:.1f} fF")
    cvs = []
    for p in a.points.split(","):
        corner, temp = p.split(":")
        cvs.append(run(a.out / f"{corner}_{temp}", kit, corner, float(temp), spec, a.step))
    print(summary(cvs, kit))


if __name__ == "__main__":
    main()
