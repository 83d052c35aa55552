"""Device currents for the hand analysis (devices.sp): each device that drives or fights an edge,
alone, at the terminal voltages it sees during that edge (the datasheet's analysis quotes them).

The bias points are the analysis's own estimates (IN's bump on the falling edge, VC after its
coupling step, the rising edge's trip point), so a change of sizes changes the table with them.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..cells import ssls
from ..kit import Kit
from ..primitives.mos import MosSpec
from .common import DRIVES

# the landed cell's MN1 (source at VSS): why a 1x drive could not lift IN
LANDED_MN1 = MosSpec("n", 0.84, 0.15)
VC_FALL = 1.13  # VC as the falling edge starts: 1.2 V less its coupling step (see the analysis)
IN_BUMP = 0.2  # IN as the falling edge's charge flows into the driver's nfet
IN_TRIP = 0.73  # IN where MN2 overcomes MP2 on the rising edge (hand estimate at ss/-40)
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
    mp3_fault = ssls.mp3_as_strong_as_mn3().specs["MP3"]
    return [
        Bias("drv_p", "rise", "1x driver's pfet lifts IN (IN = 0.5 V, VDDL 1.2 V)", drv_p, 0, 0.5, 1.2, 1.2),
        Bias("landed_mn1", "rise", "landed MN1 (0.84/0.15, source VSS) holds IN through MN3 (IN = 0.1 V)", LANDED_MN1, 1.8, 0.1, 0, 0),
        Bias("mn2", "rise", f"MN2 pulls OUTB at the trip (IN = {IN_TRIP} V, OUTB = 0.9 V)", s["MN2"], IN_TRIP, 0.9, 0, 0),
        Bias("mp2_rise", "rise", f"MP2 holds OUTB at the trip (OUTI = IN = {IN_TRIP} V)", s["MP2"], IN_TRIP, 0.9, 1.8, 1.8),
        Bias("mp4", "rise", "MP4 charges OUT (OUTB = 0, OUT = 0.9 V)", s["MP4"], 0, 0.9, 1.8, 1.8),
        Bias("drv_n", "fall", f"1x driver's nfet holds IN down (IN = {IN_BUMP} V)", drv_n, 1.2, IN_BUMP, 0, 0),
        Bias("mn3", "fall", f"MN3 discharges OUTI into IN (VC = {VC_FALL}, IN = 0.1, OUTI = 0.9 V)", s["MN3"], VC_FALL, 0.9, 0.1, 0),
        Bias("mp1", "fall", "MP1 fights MN3 (OUTB = 0, OUTI = 0.9 V)", s["MP1"], 0, 0.9, 1.8, 1.8),
        Bias("mp2_fall", "fall", "MP2 charges OUTB (OUTI = 0.2, OUTB = 0.9 V)", s["MP2"], 0.2, 0.9, 1.8, 1.8),
        Bias("mn4", "fall", "MN4 discharges OUT (OUTB = 1.8, OUT = 0.9 V)", s["MN4"], 1.8, 0.9, 0, 0),
        Bias("mp3", "fall", f"MP3 bleeds VC into IN (OUTB = 0, VC = {VC_FALL}, IN = 0.1 V)", s["MP3"], 0, 0.1, VC_FALL, 1.8),
        Bias("mp3_fault", "fall", "MP3 sized as MN3 (the planted fault) bleeds VC", mp3_fault, 0, 0.1, VC_FALL, 1.8),
    ]


def deck(corner: str, temp: float, kit: Kit, sizes: ssls.Sizes | None = None) -> str:
    lines, prints = [], []
    for b in biases(sizes):
        n = b.key
        lines.append(f"* {b.what}")
        lines += [f"V{n}_d {n}_d 0 {b.vd:g}", f"V{n}_g {n}_g 0 {b.vg:g}", f"V{n}_s {n}_s 0 {b.vs:g}",
                  f"V{n}_b {n}_b 0 {b.vb:g}",
                  f"X{n} {n}_d {n}_g {n}_s {n}_b {b.spec.model} w={b.spec.total_w:g} l={b.spec.l:g} nf={b.spec.nf}"]
        prints.append(f"let i_{n} = -v{n}_d#branch")
        prints.append(f"print i_{n}")
    return ngspice.render("devices.sp", lib=kit.spice_lib, corner=corner, temp=f"{temp:g}",
                          devices="\n".join(lines), prints="\n".join(prints), done=ngspice.DONE)


def run(run_dir: Path, kit: Kit, sizes: ssls.Sizes | None = None) -> dict[tuple[str, float], dict[str, float | None]]:
    """Current into the drain (A; negative for a pfet sourcing) of each bias, at each corner."""
    out = {}
    keys = [f"i_{b.key}" for b in biases(sizes)]
    for corner, temp in CORNERS:
        res = ngspice.run(deck(corner, temp, kit, sizes), Path(run_dir) / f"{corner}_{temp:g}", "devices", kit, keys)
        out[(corner, temp)] = {k[2:]: v for k, v in res.measures.items()}
    return out
