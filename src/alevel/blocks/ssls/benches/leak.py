"""VC in the hold state, for the datasheet's analysis (its estimates): its leakage paths (leak.sp), its
capacitance in the whole schematic (vcnode.sp), the droop they make over the hold, and the
coupling that carries VC up with VDDH at power-up.

Hold state (IN low): OUTB = VDDH, OUTI = OUT = IN = 0, VC near VDDL. The devices with a terminal
on VC (from ssls.CONNECTIONS: MN3's gate, MP3's drain, MPC's gate) are each simulated alone at
that bias, VC on its own source; all currents are INTO VC (positive raises it).

MP3's channel and its drain junction both end on VC and one source measures their sum. They are
told apart twice: (1) the same device again with its source terminal also at VC (own source): with
Vds = 0 the channel carries nothing, while the drain's junction (and its gate-edge current) sees the
same Vbd and Vgd as in the hold bias, so that source reads the drain's junction alone; the channel
is the hold bias's current less it. (2) the model's own split (BSIM4's channel current [id]). In
the hold state MP3 is off by 0.6 V the wrong way (gate 1.8 V above a 1.2 V source), its channel
carries ~1e-20 A (the datasheet prints each run's value): (1) can only say it is far below the
junction, (2) gives its value and sign.

ngspice's gmin (1e-12 S across each junction) adds gmin x 0.6 V = 0.6 pA to MP3's junction: the
deck reads both the currents the transient benches see (default gmin) and the model's own (gmin
1e-15); the hold bench's drift is to be compared with the first.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import numpy as np

from alevel.sim import ngspice
from alevel.blocks.ssls import schematic as ssls
from alevel.errors import AlevelError, ToolError
from alevel.kit import Kit, load_kit
from alevel.primitives.mos import hdl21_device
from alevel.blocks.ssls.benches.cv import VC_HOLD, VDDH
from alevel.sim.cv import FREQ, DeviceCell, check_corner, read_table, write_devices

HOLD_POINTS = (("ff", 125), ("tt", 125), ("ss", 125), ("tt", 27))
POWERUP_POINTS = (("tt", 27), ("ss", -40), ("ff", 125), ("fs", -40), ("sf", -40))  # the power-up row's
HOLD_TIME = 100e-6  # the hold row's IN-low period
GMIN_MODEL = 1e-15
VCPORT_CELL = "ssls_vcport"


def hold_state(vddh: float = VDDH) -> dict[str, float]:
    """Voltage of every ssls net but VC with IN low (OUT = OUTI = IN)."""
    return {"IN": 0.0, "OUTB": vddh, "OUTI": 0.0, "OUT": 0.0, "VDDH": vddh, "VSS": 0.0}


def on_vc(sizes: ssls.Sizes) -> list[ssls.Device]:
    devs = [d for d in sizes.devices() if "VC" in (d.d, d.g, d.s, d.b)]
    for d in devs:
        if d.b == "VC" or (d.g == "VC" and "VC" in (d.d, d.s)):
            raise AlevelError(f"{d.name} touches VC at its body or at gate and channel at once: the leakage "
                              "bench splits gate paths and channel paths only")
    return devs


# --------------------------------------------------------------------------- leakage
@dataclass(frozen=True)
class Leak:
    corner: str
    temp: float
    vc: float
    device: dict[str, float]  # device -> its whole current into VC (A), model gmin
    device_bench: dict[str, float]  # the same at ngspice's default gmin (what the benches see)
    paths: dict[str, float]  # e.g. mp3_channel, mp3_junction, mpc_gate (A into VC), model gmin
    paths_bench: dict[str, float]
    channel_by_difference: dict[str, float]  # method (1) for each channel path (numerical floor)
    caps: dict[str, float]  # device -> its small-signal C on VC at the hold bias (F)

    def total(self, bench: bool = False) -> float:
        return sum((self.device_bench if bench else self.device).values())

    @property
    def c_parts(self) -> float:
        """C on VC as the sum of the devices' own capacitances (no wiring)."""
        return sum(self.caps.values())


def _node(net: str, dev: str) -> str:
    return f"vc_{dev}" if net == "VC" else net.lower()


def deck(corner: str, temp: float, kit: Kit, devices_file: Path, cells: dict[str, DeviceCell],
         sizes: ssls.Sizes, vc: float = VC_HOLD, vddh: float = VDDH, table: str = "leak.txt") -> str:
    state = hold_state(vddh)
    devs = on_vc(sizes)
    what, inst, pb, pm, pa = [], [], [], [], []
    rails = set()
    for d in devs:
        n = d.name.lower()
        cell = cells[d.name]
        nets = (d.d, d.g, d.s, d.b)
        rails |= {x for x in nets if x != "VC"}
        inst.append(f"* {d.name}: d {d.d}, g {d.g}, s {d.s}, b {d.b}")
        inst.append(f"V{n} vc_{n} 0 DC {vc:g} AC 1")
        inst.append(f"X{n} {' '.join(_node(x, n) for x in nets)} {cell.subckt}")
        pb.append(f"let ib_{n} = i(v{n})")
        pm.append(f"let im_{n} = i(v{n})")
        pa.append(f"let c_{n} = -imag(i(v{n}))/(2*pi*{FREQ:g})")
        if d.g == "VC":
            what.append(f"*   {d.name} ({d.spec.model} W {d.spec.total_w:g} L {d.spec.l:g}): gate current")
        else:
            vc_term = "d" if d.d == "VC" else "s"
            what.append(f"*   {d.name} ({d.spec.model} W {d.spec.total_w:g} L {d.spec.l:g}): channel and "
                        f"{'drain' if vc_term == 'd' else 'source'} junction; X{n}j: the same with the other "
                        "channel terminal at VC too (no channel current: the junction alone)")
            jn = (f"vj_{n}", d.g.lower(), f"vo_{n}", d.b.lower()) if vc_term == "d" else \
                 (f"vo_{n}", d.g.lower(), f"vj_{n}", d.b.lower())
            inst.append(f"Vj{n} vj_{n} 0 {vc:g}")
            inst.append(f"Vo{n} vo_{n} 0 {vc:g}")
            inst.append(f"X{n}j {' '.join(jn)} {cell.subckt}")
            # BSIM4's [id] is the channel current into the drain terminal
            sign = "-" if vc_term == "d" else ""
            pb.append(f"let ibj_{n} = i(vj{n})")
            pm.append(f"let imj_{n} = i(vj{n})")
            pm.append(f"let ch_{n} = {sign}{cell.param(n, 'id')}")
            pm.append(f"let chd_{n} = i(v{n}) - i(vj{n})")
    rail_lines = [f"Vr_{r.lower()} {r.lower()} 0 {state[r]:g}" for r in sorted(rails)]
    prints = lambda lets: "\n".join(lets + [f"print {l.split()[1]} >> {table}" for l in lets])  # noqa: E731
    return ngspice.render(Path(__file__).with_name("leak.sp"), lib=kit.spice_lib, corner=check_corner(corner), temp=f"{temp:g}", vc=f"{vc:g}",
        devices=Path(devices_file).resolve(), what="\n".join(what), rails="\n".join(rail_lines),
        instances="\n".join(inst), prints_bench=prints(pb), prints_model=prints(pm), prints_ac=prints(pa),
        gmin=f"{GMIN_MODEL:g}", freq=f"{FREQ:g}", table=table, done=ngspice.DONE,
    )


def run(run_dir: Path, kit: Kit, corner: str = "ff", temp: float = 125, sizes: ssls.Sizes | None = None,
        vc: float = VC_HOLD, vddh: float = VDDH) -> Leak:
    check_corner(corner)
    sizes = sizes or ssls.Sizes()
    run_dir = Path(run_dir)
    devs = on_vc(sizes)
    cells = write_devices(run_dir / "devices.spice", {d.name: d.spec for d in devs}, kit)
    name = f"leak_{corner}_{temp:g}".replace("-", "m")
    table = run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)  # ngspice appends to it
    text = deck(corner, temp, kit, run_dir / "devices.spice", cells, sizes, vc, vddh, table.name)
    names = [l.split()[1] for l in text.splitlines() if l.startswith("let ")]
    res = ngspice.run(text, run_dir, name, kit, [], temp=temp)
    m = ngspice.parse_measures(read_table(table, res.log), names)
    missing = [k for k, v in m.items() if v is None]
    if missing:
        raise ToolError(f"leakage bench printed no value for {missing}; log {res.log}")
    device, device_b, paths, paths_b, diff, caps = {}, {}, {}, {}, {}, {}
    for d in devs:
        n = d.name.lower()
        device[d.name], device_b[d.name] = m[f"im_{n}"], m[f"ib_{n}"]
        caps[d.name] = m[f"c_{n}"]
        if d.g == "VC":
            paths[f"{n}_gate"], paths_b[f"{n}_gate"] = m[f"im_{n}"], m[f"ib_{n}"]
        else:
            paths[f"{n}_channel"] = paths_b[f"{n}_channel"] = m[f"ch_{n}"]
            paths[f"{n}_junction"], paths_b[f"{n}_junction"] = m[f"imj_{n}"], m[f"ibj_{n}"]
            diff[f"{n}_channel"] = m[f"chd_{n}"]
    return Leak(corner, temp, vc, device, device_b, paths, paths_b, diff, caps)


def droop(total_current: float, c_vc: float, t: float = HOLD_TIME) -> float:
    """V that VC moves in t (positive: up) with total_current into it and c_vc on it."""
    if c_vc <= 0:
        raise AlevelError(f"C on VC must be positive, not {c_vc}")
    return total_current * t / c_vc


# --------------------------------------------------------------------------- VC in the schematic
def vc_port_schematic(sizes: ssls.Sizes | None = None) -> h.Module:
    """ssls's devices as the schematic connects them, with VC brought out as a fifth port."""
    sizes = sizes or ssls.Sizes()
    m = h.Module(name=VCPORT_CELL)
    for p in ssls.PORTS + ("VC",):
        setattr(m, p, h.Inout())
    for n in ssls.NETS:
        if n != "VC":
            setattr(m, n, h.Signal())
    for dev in sizes.devices():
        conns = {t: getattr(m, getattr(dev, t)) for t in ("d", "g", "s", "b")}
        setattr(m, dev.name, hdl21_device(dev.spec)(**conns))
    return m


def write_vc_port_schematic(path: Path, sizes: ssls.Sizes | None = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as f:
        h.netlist(vc_port_schematic(sizes), f, fmt="spice")
    return path


@dataclass(frozen=True)
class NodeC:
    """Small-signal C of VC at (VDDH, VC) points, IN low (F)."""

    corner: str
    temp: float
    vddh: np.ndarray
    vc: np.ndarray
    c_vc: np.ndarray  # everything on VC
    c_vddh: np.ndarray  # the part returning through VDDH (1 V on VC)
    c_in: np.ndarray
    c_vss: np.ndarray
    c_x: np.ndarray  # -dQ(VC)/dVDDH (1 V on VDDH), internal nodes answering

    def at(self, vddh: float, vc: float) -> dict[str, float]:
        hit = np.flatnonzero((np.abs(self.vddh - vddh) < 1e-6) & (np.abs(self.vc - vc) < 1e-6))
        if hit.size == 0:
            raise AlevelError(f"no VC capacitance point at VDDH {vddh:g} V, VC {vc:g} V")
        k = int(hit[0])
        return {"c_vc": float(self.c_vc[k]), "c_vddh": float(self.c_vddh[k]), "c_in": float(self.c_in[k]),
                "c_vss": float(self.c_vss[k]), "c_x": float(self.c_x[k])}

    def ratio(self, vddh: float, vc: float) -> float:
        """dVC/dVDDH with VC floating, from the grid (linear in VC along a row, then between rows)."""
        hs = np.unique(self.vddh)
        vddh = float(np.clip(vddh, hs[0], hs[-1]))
        k = int(np.clip(np.searchsorted(hs, vddh) - 1, 0, len(hs) - 2)) if len(hs) > 1 else 0

        def row(hv: float) -> float:
            sel = np.abs(self.vddh - hv) < 1e-6
            v, r = self.vc[sel], self.c_x[sel] / self.c_vc[sel]
            o = np.argsort(v)
            return float(np.interp(vc, v[o], r[o]))
        if len(hs) == 1:
            return row(hs[0])
        a, b = hs[k], hs[k + 1]
        return row(a) + (row(b) - row(a)) * (vddh - a) / (b - a)


def node_points(vddh: float = VDDH, step: float = 0.1) -> list[tuple[float, float]]:
    """(VDDH, VC) with 0 <= VC <= VDDH on a `step` grid, and the hold point."""
    n = int(round(vddh / step))
    hs = [round(k * vddh / n, 6) for k in range(n + 1)]
    pts = [(hv, round(j * step, 6)) for hv in hs for j in range(int(round(hv / step)) + 1)]
    pts += [(hv, hv) for hv in hs]
    pts.append((vddh, VC_HOLD))
    return sorted(set(pts))


def node_deck(corner: str, temp: float, kit: Kit, dut: Path, points: list[tuple[float, float]],
              vddh: float = VDDH, table: str = "vcnode.txt", *, load: float) -> str:
    """`load`: OUT's load, the table's (the delay row's), as on every bench."""
    w = f"(2*pi*{FREQ:g})"
    blocks = []
    for hv, v in points:
        blocks.append("\n".join([
            f"alter vvddh dc = {hv:g}", f"alter vvc dc = {v:g}",
            "alter vvc acmag = 1", "alter vvddh acmag = 0", f"ac lin 1 {FREQ:g} {FREQ:g}",
            f"let cvc = -imag(i(vvc))/{w}", f"let cvh = imag(i(vvddh))/{w}",
            f"let cin = imag(i(vin))/{w}", f"let css = imag(i(vvss))/{w}",
            f"echo vcnode {hv:g} {v:g} $&cvc $&cvh $&cin $&css >> {table}",
            "alter vvc acmag = 0", "alter vvddh acmag = 1", f"ac lin 1 {FREQ:g} {FREQ:g}",
            f"let cx = imag(i(vvc))/{w}", f"echo vcx {hv:g} {v:g} $&cx >> {table}", "destroy all",
        ]))
    return ngspice.render(Path(__file__).with_name("vcnode.sp"), lib=kit.spice_lib, corner=check_corner(corner), temp=f"{temp:g}",
                          dut=Path(dut).resolve(), cell=VCPORT_CELL, vddh=f"{vddh:g}", vc=f"{VC_HOLD:g}",
                          cload=f"{load:g}", freq=f"{FREQ:g}", points="\n".join(blocks), table=table,
                          done=ngspice.DONE)


_NODE = re.compile(r"^vcnode\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_X = re.compile(r"^vcx\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def node_c(run_dir: Path, kit: Kit, corner: str = "tt", temp: float = 27, sizes: ssls.Sizes | None = None,
           step: float = 0.1, vddh: float = VDDH, *, load: float) -> NodeC:
    """VC's capacitance in the whole schematic at each (VDDH, VC) point; `load` on OUT (the table's)."""
    check_corner(corner)
    run_dir = Path(run_dir)
    dut = write_vc_port_schematic(run_dir / f"{VCPORT_CELL}.spice", sizes)
    points = node_points(vddh, step)
    name = f"vcnode_{corner}_{temp:g}".replace("-", "m")
    table = run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)  # ngspice appends to it
    res = ngspice.run(node_deck(corner, temp, kit, dut, points, vddh, table.name, load=load), run_dir, name, kit, [],
                      temp=temp)
    text = read_table(table, res.log)
    key = lambda a, b: (round(float(a), 6), round(float(b), 6))  # noqa: E731
    ac = {key(a, b): tuple(map(float, r)) for a, b, *r in _NODE.findall(text)}
    x = {key(a, b): float(c) for a, b, c in _X.findall(text)}
    missing = [p for p in points if p not in ac or p not in x]
    if missing:
        raise ToolError(f"VC capacitance: no result at (VDDH, VC) = {missing[:5]}; log {res.log}")
    arr = lambda i: np.array([ac[p][i] for p in points])  # noqa: E731
    return NodeC(corner, temp, np.array([p[0] for p in points]), np.array([p[1] for p in points]),
                 arr(0), arr(1), arr(2), arr(3), np.array([x[p] for p in points]))


def powerup_estimates(nc: NodeC, vddh: float = VDDH, vc_hold: float = VC_HOLD) -> dict[str, float]:
    """VC at the end of a slow VDDH ramp with IN low and VC floating from 0 (charge kept on VC):

    hold_ratio: VDDH x C_X / C_VC with both read at the hold bias (the one-line hand estimate);
    end_ratio:  the same ratio read at the end point itself (VC = VDDH x ratio(VC), solved);
    trajectory: dVC/dVDDH = C_X/C_VC integrated along the ramp over the (VDDH, VC) grid.
    """
    p = nc.at(vddh, vc_hold)
    out = {"hold_ratio": vddh * p["c_x"] / p["c_vc"]}
    v = out["hold_ratio"]
    for _ in range(50):
        v_new = vddh * nc.ratio(vddh, v)
        if abs(v_new - v) < 1e-6:
            break
        v = v_new
    out["end_ratio"] = v
    n = 400
    dv, vc = vddh / n, 0.0
    for k in range(n):  # midpoint rule
        hv = k * dv
        mid = vc + 0.5 * dv * nc.ratio(hv, vc)
        vc += dv * nc.ratio(hv + 0.5 * dv, mid)
    out["trajectory"] = vc
    return out


# --------------------------------------------------------------------------- report
def fa(i: float) -> str:
    return f"{i * 1e12:+.3g} pA" if abs(i) >= 1e-15 else f"{i:+.2g} A"


def main(argv: list[str] | None = None) -> None:
    ap = argparse.ArgumentParser(description="VC's leakage, capacitance, hold droop and power-up coupling")
    ap.add_argument("--out", type=Path, default=Path("build/holdnode"))
    ap.add_argument("--step", type=float, default=0.1, help="grid of the in-circuit C (V)")
    a = ap.parse_args(argv)
    kit = load_kit()
    from alevel import spec as specmod
    from alevel.blocks.ssls import TABLE

    load = specmod.load_spec(TABLE).row("delay").extra["load"]
    nodes = {}
    for corner, temp in dict.fromkeys(POWERUP_POINTS + HOLD_POINTS):
        nodes[(corner, temp)] = node_c(a.out / "vcnode" / f"{corner}_{temp}", kit, corner, temp, step=a.step, load=load)
    print("VC in the schematic (IN low, VDDH 1.8 V, VC 1.2 V) and the power-up coupling estimate of VC_end:")
    for (corner, temp), nc in nodes.items():
        p = nc.at(VDDH, VC_HOLD)
        est = powerup_estimates(nc)
        print(f"  {corner}/{temp} C: C_VC {p['c_vc'] * 1e15:.2f} fF (to VDDH {p['c_vddh'] * 1e15:.2f}, IN "
              f"{p['c_in'] * 1e15:.2f}, VSS {p['c_vss'] * 1e15:.2f}); C_X (dQ/dVDDH) {p['c_x'] * 1e15:.2f} fF; "
              f"VC_end {est['hold_ratio']:.3f} (hold-bias ratio) / {est['end_ratio']:.3f} (end-point ratio) / "
              f"{est['trajectory']:.3f} V (along the ramp)")
    print("Leakage into VC at VC = 1.2 V (model gmin 1e-15 | ngspice default gmin), and the 100 us droop:")
    for corner, temp in HOLD_POINTS:
        lk = run(a.out / "leak" / f"{corner}_{temp}", kit, corner, temp)
        cvc = nodes[(corner, temp)].at(VDDH, VC_HOLD)["c_vc"]
        paths = ", ".join(f"{k} {fa(v)} | {fa(lk.paths_bench[k])}" for k, v in lk.paths.items())
        diff = ", ".join(f"{k} by difference {fa(v)}" for k, v in lk.channel_by_difference.items())
        caps = ", ".join(f"{k} {v * 1e15:.2f}" for k, v in lk.caps.items())
        print(f"  {corner}/{temp} C: {paths}; ({diff})")
        print(f"     total {fa(lk.total())} | {fa(lk.total(True))}; C on VC: parts {caps} = "
              f"{lk.c_parts * 1e15:.2f} fF, in circuit {cvc * 1e15:.2f} fF; droop over 100 us "
              f"{droop(lk.total(), cvc) * 1e3:+.2f} | {droop(lk.total(True), cvc) * 1e3:+.2f} mV")


if __name__ == "__main__":
    main()
