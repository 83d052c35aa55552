"""Device currents for the analysis's estimates (devices.sp): each device that drives or fights an
edge, alone, at fixed terminal voltages chosen for that edge (the datasheet's device table prints
them, and the analysis quotes them).

The voltages are constants (IN_BUMP, VC_FALL, IN_TRIP, MP3_ON_VSD below: values chosen once, from
earlier estimates), not what each device sees in the cell's runs: the delay bench measures IN at
the rising edge's trip higher than IN_TRIP, for one. A change of sizes changes the devices in the
table, not these voltages.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from alevel.sim import ngspice
from alevel.blocks.ssls import schematic as ssls
from alevel.kit import Kit
from alevel.primitives.mos import MosSpec
from alevel.blocks.ssls.benches.common import DRIVES
# the overlap per width (the kit model's cgdo); each device netlisted by Hdl21 as the schematic is,
# its junctions' areas included
from alevel.sim.cv import device_subckts, model_facts

# the landed cell's MN1 (source at VSS): why a 1x drive could not lift IN
LANDED_MN1 = MosSpec("n", 0.84, 0.15)
VC_FALL = 1.13  # VC as the falling edge starts: 1.2 V less its coupling step (see the analysis)
IN_BUMP = 0.2  # IN as the falling edge's charge flows into the driver's nfet
IN_TRIP = 0.73  # IN where MN2 overcomes MP2 on the rising edge (an earlier estimate at ss/-40; fixed)
MP3_ON_VSD = 0.05  # V across MP3 when it is nearly done bringing VC to IN: its on-resistance there
CORNERS = (("ss", -40), ("fs", -40), ("sf", -40), ("tt", 27))


@dataclass(frozen=True)
class Bias:
    key: str
    edge: str
    what: str
    spec: MosSpec
    vg: float
    vd: float
    vs: float
    vb: float


def biases(sizes: ssls.Sizes | None = None) -> list[Bias]:
    s = (sizes or ssls.Sizes()).specs
    k = DRIVES["1x"]
    drv_p, drv_n = MosSpec("p", round(1.0 * k, 4), 0.15), MosSpec("n", round(0.65 * k, 4), 0.15)
    return [
        Bias("drv_p", "rise", "1x driver's pfet lifts IN (IN = 0.5 V, VDDL 1.2 V)", drv_p, 0, 0.5, 1.2, 1.2),
        Bias("landed_mn1", "rise", "landed MN1 (0.84/0.15, source VSS) holds IN through MN3 (IN = 0.1 V)", LANDED_MN1, 1.8, 0.1, 0, 0),
        Bias("mn2", "rise", f"MN2 pulls OUTB (IN = {IN_TRIP} V, OUTB = 0.9 V)", s["MN2"], IN_TRIP, 0.9, 0, 0),
        Bias("mp2_rise", "rise", f"MP2 holds OUTB (OUTI = IN = {IN_TRIP} V, OUTB = 0.9 V)", s["MP2"], IN_TRIP, 0.9, 1.8, 1.8),
        Bias("mp4", "rise", "MP4 charges OUT (OUTB = 0, OUT = 0.9 V)", s["MP4"], 0, 0.9, 1.8, 1.8),
        Bias("drv_n", "fall", f"1x driver's nfet holds IN down (IN = {IN_BUMP} V)", drv_n, 1.2, IN_BUMP, 0, 0),
        Bias("mn3", "fall", f"MN3 discharges OUTI into IN (VC = {VC_FALL}, IN = 0.1, OUTI = 0.9 V)", s["MN3"], VC_FALL, 0.9, 0.1, 0),
        Bias("mp1", "fall", "MP1 fights MN3 (OUTB = 0, OUTI = 0.9 V)", s["MP1"], 0, 0.9, 1.8, 1.8),
        Bias("mp2_fall", "fall", "MP2 charges OUTB (OUTI = 0.2, OUTB = 0.9 V)", s["MP2"], 0.2, 0.9, 1.8, 1.8),
        Bias("mn4", "fall", "MN4 discharges OUT (OUTB = 1.8, OUT = 0.9 V)", s["MN4"], 1.8, 0.9, 0, 0),
        Bias("mp3", "fall", f"MP3 bleeds VC into IN (OUTB = 0, VC = {VC_FALL}, IN = 0.1 V)", s["MP3"], 0, 0.1, VC_FALL, 1.8),
        Bias("mn2_full", "rise", "MN2 pulls OUTB once IN is up (IN = 1.2 V, OUTB = 0.9 V)", s["MN2"], 1.2, 0.9, 0, 0),
        Bias("mp2_full", "rise", "MP2 against it (OUTI = IN = 1.2 V, OUTB = 0.9 V)", s["MP2"], 1.2, 0.9, 1.8, 1.8),
        Bias("mp3_on", "VC", f"MP3 brings VC down to IN's level (OUTB = 0, VC = IN + {MP3_ON_VSD:g}, IN = 1.2 V)", s["MP3"], 0,
             1.2, 1.2 + MP3_ON_VSD, 1.8),
    ]


def deck(corner: str, temp: float, kit: Kit, sizes: ssls.Sizes | None = None) -> str:
    bs = biases(sizes)
    subckts, cells = device_subckts({b.key: b.spec for b in bs}, kit, "bias")
    lines, prints = [subckts], []
    for b in bs:
        n = b.key
        lines.append(f"* {b.what}")
        lines += [f"V{n}_d {n}_d 0 {b.vd:g}", f"V{n}_g {n}_g 0 {b.vg:g}", f"V{n}_s {n}_s 0 {b.vs:g}",
                  f"V{n}_b {n}_b 0 {b.vb:g}", f"X{n} {n}_d {n}_g {n}_s {n}_b {cells[n].subckt}"]
        prints.append(f"let i_{n} = -v{n}_d#branch")
        prints.append(f"print i_{n}")
        prints.append(f"let vth_{n} = {cells[n].param(n, 'vth')}")  # the threshold at that bias
        prints.append(f"print vth_{n}")
    return ngspice.render(Path(__file__).with_name("devices.sp"), lib=kit.spice_lib, corner=corner, temp=f"{temp:g}",
                          devices="\n".join(lines), prints="\n".join(prints), done=ngspice.DONE)


def run(run_dir: Path, kit: Kit, sizes: ssls.Sizes | None = None) -> dict[tuple[str, float], dict[str, float | None]]:
    """Current into the drain (A; negative for a pfet sourcing) of each bias, at each corner, and
    its threshold at that bias as vth_<bias> (V)."""
    out = {}
    keys = [f"{q}_{b.key}" for b in biases(sizes) for q in ("i", "vth")]
    for corner, temp in CORNERS:
        res = ngspice.run(deck(corner, temp, kit, sizes), Path(run_dir) / f"{corner}_{temp:g}", "devices", kit, keys, temp=temp)
        out[(corner, temp)] = {k[2:] if k.startswith("i_") else k: v for k, v in res.measures.items()}
    return out


# --------------------------------------------------------------------------- the cell's settled states
# Node voltages of the two settled states (VDDL 1.2 V, VDDH 1.8 V); VC sits at IN's high level.
def states(vddl: float = 1.2, vddh: float = 1.8) -> dict[str, dict[str, float]]:
    common = {"VDDH": vddh, "VSS": 0.0, "VC": vddl}
    return {"IN high": {**common, "IN": vddl, "OUTB": 0.0, "OUTI": vddh, "OUT": vddh},
            "IN low": {**common, "IN": 0.0, "OUTB": vddh, "OUTI": 0.0, "OUT": 0.0}}


STATE_CORNERS = (("ss", -40), ("fs", -40), ("tt", 27), ("tt", 125), ("ff", 125))
TERMINALS = ("d", "g", "s", "b")
# BSIM4 operating-point capacitances of a terminal: gate cgg; drain and source their intrinsic
# part plus the junction to the body
TERMINAL_CAPS = {"g": ("cgg",), "d": ("cdd", "capbd"), "s": ("css", "capbs"), "gs": ("cgs",), "gd": ("cgd",), "qg": ("qg",),
                 "qd": ("qd",)}
# gs, gd: the gate's capacitance to its source and its drain alone (a coupling, not a terminal);
# qg, qd: the charge on the gate and on the drain (C): their change between states is the charge a
# device takes from its node as the state changes


def state_deck(corner: str, temp: float, kit: Kit, sizes: ssls.Sizes | None = None) -> tuple[str, list[str]]:
    """Every device of the cell alone, at each settled state's node voltages: the current into
    each terminal and the capacitance at each terminal (the budget of rows 2 and 3, and the node
    capacitances of the analysis)."""
    devs = (sizes or ssls.Sizes()).devices()
    subckts, cells = device_subckts({d.name: d.spec for d in devs}, kit, "dev")
    lines, prints, keys = [subckts], [], []
    for si, (state, v) in enumerate(states().items()):
        for dev in devs:
            n = f"s{si}{dev.name.lower()}"
            nets = {t: getattr(dev, t) for t in TERMINALS}
            lines.append(f"* {state}: {dev.name} " + " ".join(f"{t}={nets[t]}" for t in TERMINALS))
            lines += [f"V{n}_{t} {n}_{t} 0 {v[nets[t]]:g}" for t in TERMINALS]
            lines.append(f"X{n} " + " ".join(f"{n}_{t}" for t in TERMINALS) + f" {cells[dev.name].subckt}")
            for t in TERMINALS:  # current INTO the terminal: ngspice's branch current is the other way
                prints.append(f"let i_{n}_{t} = -v{n}_{t}#branch")
                keys.append(f"i_{n}_{t}")
            for t, params in TERMINAL_CAPS.items():
                prints.append(f"let c_{n}_{t} = " + " + ".join(
                    cells[dev.name].param(n, p) if p.startswith("q") else f"abs({cells[dev.name].param(n, p)})"
                    for p in params))
                keys.append(f"c_{n}_{t}")
    prints += [f"print {k}" for k in keys]
    deck = ngspice.render(Path(__file__).with_name("devices.sp"), lib=kit.spice_lib, corner=corner, temp=f"{temp:g}",
                          devices="\n".join(lines), prints="\n".join(prints), done=ngspice.DONE)
    return deck, keys


def run_states(run_dir: Path, kit: Kit, sizes: ssls.Sizes | None = None) -> dict[str, dict]:
    """{"corner/temp": {state: {device: {"i": {terminal: A}, "c": {terminal: F}}}}}."""
    out: dict[str, dict] = {}
    devs = (sizes or ssls.Sizes()).devices()
    names = [d.name for d in devs]
    # BSIM4 reports the intrinsic capacitances and charges only: the gate's overlap with source and
    # drain (cgso = cgdo per width) is added here, per device (the model's cgdo x W)
    overlap = {d.name: model_facts(kit, d.spec.kind).cgdo * d.spec.total_w * 1e-6 for d in devs}
    for corner, temp in STATE_CORNERS:
        deck, keys = state_deck(corner, temp, kit, sizes)
        res = ngspice.run(deck, Path(run_dir) / f"states_{corner}_{temp:g}", "states", kit, keys, temp=temp)
        per: dict[str, dict] = {}
        for si, state in enumerate(states()):
            per[state] = {}
            for name in names:
                n = f"s{si}{name.lower()}"
                per[state][name] = {"i": {t: res.measures[f"i_{n}_{t}"] for t in TERMINALS},
                                    "c": {t: res.measures[f"c_{n}_{t}"] for t in TERMINAL_CAPS} | {"ov": overlap[name]}}
        out[f"{corner}/{temp:g}"] = per
    return out


# In each settled state every internal node is held to a rail (or to IN) by the device that is on
# there; what the off devices and junctions draw from the node, that device brings from its rail.
# VC has no holder with IN low (MP3 is off): what flows into it moves it (the hold bench's drift).
HOLDERS = {"IN high": {"OUTB": ("MN2", "VSS"), "OUTI": ("MP1", "VDDH"), "OUT": ("MP4", "VDDH"), "VC": ("MP3", "IN")},
           "IN low": {"OUTB": ("MP2", "VDDH"), "OUTI": ("MN1, MN3", "IN"), "OUT": ("MN4", "VSS"), "VC": (None, None)}}


def drawn(state_data: dict, node: str) -> dict[str, float]:
    """What each device draws from a node held at its state voltage (A, into its terminals there)."""
    parts: dict[str, float] = {}
    for name, dev in ssls.CONNECTIONS.items():
        for t, net in zip(TERMINALS, dev):
            i = state_data[name]["i"][t]
            if net == node and i is not None:
                parts[name] = parts.get(name, 0.0) + i
    return parts


def rail_current(state_data: dict, state: str, rail: str) -> tuple[float, dict[str, float]]:
    """The current a rail (VDDH, or the IN pin) delivers in a settled state, and its paths: what
    the devices draw from the rail itself, plus what they draw from every node held to it."""
    paths = {f"{k} from {rail}": v for k, v in drawn(state_data, rail).items()}
    for node, (holder, to) in HOLDERS[state].items():
        if to == rail:
            paths |= {f"{k} from {node} (held by {holder})": v for k, v in drawn(state_data, node).items()}
    return sum(paths.values()), paths


OVERLAPS = {"g": 2, "d": 1, "s": 1}  # how many gate overlaps a terminal has


def node_cap(state_data: dict, node: str) -> float:
    """The capacitance the devices put on a node (F): every gate, drain and source on it, with the
    gate overlaps."""
    total = 0.0
    for name, dev in ssls.CONNECTIONS.items():
        c = state_data[name]["c"]
        for t, net in zip(TERMINALS, dev):
            if net == node and t in OVERLAPS and c[t] is not None:
                total += c[t] + OVERLAPS[t] * c.get("ov", 0.0)
    return total
