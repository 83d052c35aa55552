"""C-V of ssls's hold capacitor MPC alone (cv.sp), for the datasheet's analysis of VC (its estimates).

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
from pathlib import Path

import numpy as np

from alevel.sim import ngspice
from alevel.blocks.ssls import schematic as ssls
from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit, load_kit
from alevel.primitives.mos import MosSpec
from alevel.blocks.ssls.benches.devices import VC_FALL
# the C-V method every MOS capacitor shares (the MOS-cap primitive's bench uses it too)
from alevel.sim.cv import (FREQ, MARGIN, RAMP_STEPS, RATE, DeviceCell, agree, check_corner, cox_area, model_facts,
                           read_table, write_devices)

VDDH = 1.8
VC_HOLD = 1.2  # VDDL: the level VC holds while IN is low
STEP = 0.05  # V between AC bias points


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
    return ngspice.render(Path(__file__).with_name("cv.sp"), lib=kit.spice_lib, corner=check_corner(corner), temp=f"{temp:g}", device=Path(device).resolve(),
        subckt=cell.subckt, spec=f"{spec.model} W {spec.total_w:g} L {spec.l:g} nf {spec.nf}",
        vddh=f"{vddh:g}", vmin=f"{points[0]:g}", vmax=f"{points[-1]:g}", freq=f"{FREQ:g}", rate=f"{RATE:g}",
        v0=f"{v0:g}", v1=f"{v1:g}", t0=f(t0), t1=f(t0 + ramp), tstop=f(2 * t0 + ramp),
        tstep=f(ramp / RAMP_STEPS), points=" ".join(f"{p:g}" for p in points), raw=raw, table=table,
        done=ngspice.DONE,
    )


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
                           table.name), run_dir, name, kit, [], raw=True, temp=temp)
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
