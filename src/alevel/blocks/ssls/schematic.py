"""ssls: the single-supply level shifter of "Reducing system complexity by using a single-supply
logic-level shifter" (Khan, Wadhwa, Misri), Figure 7, small form.

IN comes from a low domain (1.0-1.8 V) whose rail is NOT a pin: the low level is recovered from IN
itself on the held node VC. Nets keep the article's names (its OUT is our OUTI, see MP4/MN4):

    MN2  OUTB <- IN     pulls OUTB low when IN is high (rising edge)
    MP1  OUTI <- OUTB   latch pull-up of the internal output node; long and narrow, because on the
                        falling edge it fights MN3 and its current flows on into IN's driver
    MP2  OUTB <- OUTI   latch pull-up of OUTB
    MN1  OUTI -> IN     gate OUTB: the latch keeper of OUTI's low level. Its source is IN, not VSS
                        (a change to Figure 7, see the datasheet): with the source at VSS the IN
                        driver had to beat MN1 through MN3 on every rising edge, a DC fight that a
                        1x inverter of the 1.2 V domain loses. From IN, OUTI simply follows IN up,
                        which also weakens MP2 (gate OUTI) just when MN2 must overcome it.
    MP3  VC   <- IN     gate OUTB: charges VC to the IN-high level; kept weak so that VC holds
    MN3  OUTI -> IN     gate VC: on the falling edge IN is low, VC still high: it discharges OUTI
                        into IN against MP1 (the ratio fight that sets the falling delay)
    MPC  VC ~ VDDH      pfet MOS capacitor, gate VC, channel/well at VDDH: holds VC and, at
                        power-up with IN low, couples VC up with VDDH so that MN3 pins OUTI to IN
    MP4/MN4 OUT <- OUTB output inverter in the VDDH domain (design choice, see datasheet):
                        the 20 fF load stays off the latch nodes, so the ratio fight sees only
                        internal capacitance; OUT = not OUTB = OUTI.

Bodies: nfets at VSS; every pfet, MP3 included, in the one VDDH well (the article's choice when
VDDH comes up first, as the power-up row assumes).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import TextIO

import hdl21 as h

from alevel.errors import AlevelError
from alevel.primitives.mos import MosSpec, hdl21_device

CELL = "ssls"
PORTS = ("IN", "OUT", "VDDH", "VSS")
NETS = ("OUTB", "VC", "OUTI")  # internal nets, named as in the article


@dataclass(frozen=True)
class Device:
    name: str
    spec: MosSpec
    d: str
    g: str
    s: str
    b: str


# Connections are fixed by the topology; only the sizes vary.
CONNECTIONS = {
    #       d       g       s       b
    "MN1": ("OUTI", "OUTB", "IN", "VSS"),
    "MN2": ("OUTB", "IN", "VSS", "VSS"),
    "MN3": ("OUTI", "VC", "IN", "VSS"),
    "MP1": ("OUTI", "OUTB", "VDDH", "VDDH"),
    "MP2": ("OUTB", "OUTI", "VDDH", "VDDH"),
    "MP3": ("VC", "OUTB", "IN", "VDDH"),
    "MPC": ("VDDH", "VC", "VDDH", "VDDH"),
    "MP4": ("OUT", "OUTB", "VDDH", "VDDH"),
    "MN4": ("OUT", "OUTB", "VSS", "VSS"),
}


def _default_sizes() -> dict[str, MosSpec]:
    # Sized for the 1x drive of the 1.2 V domain (the condition of every row; the reasoning and the numbers are in the
    # datasheet's analysis, hand.HAND_ANALYSIS). Every pfet that sits off with VDDH
    # across it is >= 0.25 um long: at L = 0.15 one micron leaks 149 nA at ff/125 C (the kit notes),
    # more than the whole static-current budget.
    return {
        "MN1": MosSpec("n", 0.42, 0.15),  # a keeper only: small, so OUTB and OUTI carry little of it
        "MN2": MosSpec("n", 1.0, 0.15, nf=2),
        "MN3": MosSpec("n", 1.0, 0.15, nf=2),
        "MP1": MosSpec("p", 0.42, 2.0),  # weak: its current flows through MN3 into IN's driver
        "MP2": MosSpec("p", 0.84, 0.25, nf=2),  # alone charges OUTB on the falling edge
        # strong enough to bring VC down to IN's level within one bit after VDDL steps down (at L 1
        # it took two bits of IN high at sf/-40), weak enough that VC holds through the falling
        # edge: the middle of the design window (datasheet)
        "MP3": MosSpec("p", 0.42, 0.5),
        # 16 um^2 of gate: VC drops < 0.1 V as IN falls. One square finger: turned in the layout it
        # stands beside the latch within the two rows' height (W 2 x 2 fingers, L 4 is 9 um long).
        "MPC": MosSpec("p", 4.0, 4.0),
        "MP4": MosSpec("p", 1.0, 0.25, nf=2),
        "MN4": MosSpec("n", 1.2, 0.15),
    }


@dataclass(frozen=True)
class Sizes:
    """Device sizes of one ssls; `with_(MP3=...)` makes a variant (the design window's points)."""

    specs: dict[str, MosSpec] = field(default_factory=_default_sizes)

    def __post_init__(self) -> None:
        unknown = set(self.specs) ^ set(CONNECTIONS)
        if unknown:
            raise AlevelError(f"ssls sizes must name exactly {sorted(CONNECTIONS)}; off: {sorted(unknown)}")

    def with_(self, **changes: MosSpec) -> "Sizes":
        specs = dict(self.specs)
        for name, spec in changes.items():
            if name not in specs:
                raise AlevelError(f"ssls has no device {name!r} (devices: {sorted(specs)})")
            specs[name] = spec
        return replace(self, specs=specs)

    def devices(self) -> list[Device]:
        return [Device(n, self.specs[n], *CONNECTIONS[n]) for n in CONNECTIONS]


def schematic(sizes: Sizes | None = None) -> h.Module:
    """The Hdl21 module `ssls` with ports IN OUT VDDH VSS and nets OUTB VC OUTI."""
    sizes = sizes or Sizes()
    m = h.Module(name=CELL)
    for p in PORTS:
        setattr(m, p, h.Inout())
    for n in NETS:
        setattr(m, n, h.Signal())
    for dev in sizes.devices():
        conns = {t: getattr(m, getattr(dev, t)) for t in ("d", "g", "s", "b")}
        setattr(m, dev.name, hdl21_device(dev.spec)(**conns))
    return m


def write_schematic(dest: Path | TextIO, sizes: Sizes | None = None) -> None:
    """SPICE netlist of the schematic (Hdl21), for simulation and as the LVS reference."""
    mod = schematic(sizes)
    if isinstance(dest, Path):
        with dest.open("w") as f:
            h.netlist(mod, f, fmt="spice")
    else:
        h.netlist(mod, dest, fmt="spice")
