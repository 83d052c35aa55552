"""The C-V method of a MOS capacitor, shared by the MOS-cap primitive's bench and any block's hold
capacitor: the kit model's own oxide thickness and overlap capacitance (the hand estimate Cox x W x L),
each device netlisted by Hdl21 as a schematic netlists it, and the agreement of two C-V curves on the
same bias points (the AC method against the charge-ramp method)."""
from __future__ import annotations

import io
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import hdl21 as h
import numpy as np

from ..errors import AlevelError, ToolError
from ..kit import CORNERS, Kit
from ..primitives.mos import MosSpec, hdl21_module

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


def device_subckts(specs: dict[str, MosSpec], kit: Kit, prefix: str) -> tuple[str, dict[str, DeviceCell]]:
    """One subckt `<prefix>_<name>` per device (ports d g s b), netlisted by Hdl21 as the schematic
    is: the same instance parameters, the drain and source areas and perimeters (their junctions)
    included. Returns the netlist text and each device's cell."""
    f = io.StringIO()
    for name, spec in specs.items():
        h.netlist(hdl21_module(spec, f"{prefix}_{name.lower()}"), f, fmt="spice")
    text = f.getvalue()
    cells = {}
    for name, spec in specs.items():
        sub = f"{prefix}_{name.lower()}"
        m = re.search(rf"^\.SUBCKT\s+{sub}\b.*?^(x\S+)", text, re.M | re.S | re.I)
        if not m:
            raise ToolError(f"Hdl21's netlist of {sub} has no instance inside the subckt")
        cells[name] = DeviceCell(sub, f"{m.group(1)}.{model_facts(kit, spec.kind).instance}".lower())
    return text, cells


def write_devices(path: Path, specs: dict[str, MosSpec], kit: Kit, prefix: str = "hold") -> dict[str, DeviceCell]:
    """device_subckts written to `path`."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text, cells = device_subckts(specs, kit, prefix)
    path.write_text(text)
    return cells


def agree(c_a: np.ndarray, c_b: np.ndarray, tol: float = AGREE) -> tuple[bool, float]:
    """(within tol at every point, worst relative difference) of two C-V curves on the same points."""
    a, b = np.asarray(c_a, float), np.asarray(c_b, float)
    if a.shape != b.shape or a.size == 0:
        raise AlevelError(f"C-V curves of different lengths ({a.size}, {b.size}) cannot be compared")
    if np.any(~np.isfinite(a)) or np.any(~np.isfinite(b)):
        return False, float("inf")
    worst = float(np.max(np.abs(a - b) / np.maximum(np.abs(a), np.abs(b))))
    return worst <= tol, worst


def read_table(table: Path, log: Path) -> str:
    """What a deck wrote to its own result file (`echo ... >> file`)."""
    if not table.is_file():
        raise ToolError(f"ngspice wrote no result table {table}; log {log}")
    return table.read_text(errors="replace")
