"""SKY130 kit facts, each named once: where the kit's files lie, GDS layers, design rules.

Rule names and values are those of the SkyWater SKY130 periphery rules as Magic's
`sky130A.tech` (drc section) quotes them; every generator takes its numbers from here.
All lengths are in micrometres; the manufacturing grid is 5 nm.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError, RuleError

KNOWN_KITS = ("sky130A",)
# The only devices the brief allows in the 1.8 V blocks; the benches load their models alone.
CORE_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# The kit's corner sections the benches use (combined/sky130.lib.spice), without and with per-device
# mismatch (*_mm: MC_MM_SWITCH=1, each instance draws its own offset).
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MC_CORNERS = tuple(f"{c}_mm" for c in CORNERS)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def spice_lib_full(self) -> Path:
        # The combined (continuous) model set: newer and about 4x faster to load (the kit notes).
        return self.tech / "combined" / "sky130.lib.spice"

    @property
    def spice_lib(self) -> Path:
        """What every bench loads: the combined set cut down to CORE_DEVICES (alevel.models), the
        same models and the same numbers in about a hundredth of the loading time."""
        from .models import core_library

        return core_library(self.spice_lib_full, CORE_DEVICES, CORNERS + MC_CORNERS)

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def magic_tech(self) -> Path:
        return self.tech / "magic" / f"{self.name}.tech"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.name}_setup.tcl"

    @property
    def klayout_drc(self) -> Path:
        return self.tech / "klayout" / "drc" / f"{self.name}_mr.drc"

    @property
    def stdcell_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    def files(self) -> dict[str, Path]:
        return {
            "spice_lib": self.spice_lib_full,
            "magicrc": self.magicrc,
            "magic_tech": self.magic_tech,
            "netgen_setup": self.netgen_setup,
            "klayout_drc": self.klayout_drc,
        }


def load_kit(name: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> Kit:
    """Find the kit or fail loudly: an unknown name, an unset $PDK_ROOT or a missing file is an error."""
    if name not in KNOWN_KITS:
        raise KitError(
            f"unknown process kit {name!r}: alevel is written for {', '.join(KNOWN_KITS)} only"
        )
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    kit = Kit(name, Path(root) / name)
    if not kit.root.is_dir():
        raise KitError(f"kit {name} not found: {kit.root} is not a folder (check $PDK_ROOT)")
    missing = [f"{k} ({p})" for k, p in kit.files().items() if not p.is_file()]
    if missing:
        raise KitError(f"kit {name} is incomplete, missing: " + "; ".join(missing))
    return kit


# --------------------------------------------------------------------------- layers
@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
NPC = Layer("npc", 95, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LI = Layer("li1", 67, 20)
LI_LABEL = Layer("li1.label", 67, 5)
LI_PIN = Layer("li1.pin", 67, 16)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
MET1_LABEL = Layer("met1.label", 68, 5)
MET1_PIN = Layer("met1.pin", 68, 16)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
MET2_LABEL = Layer("met2.label", 69, 5)
MET2_PIN = Layer("met2.pin", 69, 16)
BOUNDARY = Layer("prBoundary", 235, 4)

# pin purpose of each routing layer (labels that are ports; the kit notes: labels are not ports)
PIN_OF = {LI: LI_PIN, MET1: MET1_PIN, MET2: MET2_PIN}
LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL}

# --------------------------------------------------------------------------- rules
GRID = 0.005  # manufacturing grid, um


@dataclass(frozen=True)
class Rule:
    name: str  # rule name in the SKY130 periphery rules
    value: float  # um (or um^2 for areas)
    what: str


def _r(name: str, value: float, what: str) -> Rule:
    return Rule(name, value, what)


RULES: dict[str, Rule] = {
    r.name: r
    for r in (
        _r("nwell.1", 0.84, "nwell width"),
        _r("nwell.2a", 1.27, "nwell spacing"),
        _r("difftap.1", 0.15, "diff/tap width"),
        _r("difftap.2", 0.42, "transistor width (1.8 V devices)"),
        _r("difftap.3", 0.27, "diff/tap spacing"),
        _r("difftap.8", 0.18, "nwell enclosure of p-diff"),
        _r("difftap.9", 0.34, "n-diff spacing to nwell"),
        _r("difftap.10", 0.18, "nwell enclosure of n-tap"),
        _r("difftap.11", 0.13, "p-tap spacing to nwell"),
        _r("poly.1a", 0.15, "poly width = minimum gate length"),
        _r("poly.2", 0.21, "poly spacing"),
        _r("poly.4", 0.075, "poly spacing to diff"),
        _r("poly.7", 0.25, "diff extension past gate"),
        _r("poly.8", 0.13, "poly end-cap past diff"),
        _r("licon.1", 0.17, "licon size (square)"),
        _r("licon.2", 0.17, "licon spacing"),
        _r("licon.5a", 0.04, "diff enclosure of licon"),
        _r("licon.5c", 0.06, "diff enclosure of licon, one direction"),
        _r("licon.7", 0.12, "tap enclosure of licon, one direction"),
        _r("licon.8", 0.05, "poly enclosure of licon"),
        _r("licon.8a", 0.08, "poly enclosure of licon, one direction"),
        _r("licon.9", 0.11, "poly licon spacing to psdm"),
        _r("licon.11", 0.055, "diff licon spacing to gate"),
        _r("licon.14", 0.19, "poly licon spacing to diff"),
        _r("li.1", 0.17, "li1 width"),
        _r("li.3", 0.17, "li1 spacing"),
        _r("li.5", 0.08, "li1 enclosure of licon, one direction"),
        _r("li.6", 0.0561, "li1 minimum area (um^2)"),
        _r("ct.1", 0.17, "mcon size (square)"),
        _r("ct.2", 0.19, "mcon spacing"),
        _r("m1.1", 0.14, "met1 width"),
        _r("m1.2", 0.14, "met1 spacing"),
        _r("m1.4", 0.03, "met1 enclosure of mcon"),
        _r("m1.5", 0.06, "met1 enclosure of mcon, one direction"),
        _r("m1.6", 0.083, "met1 minimum area (um^2)"),
        _r("via.1a", 0.15, "via size (square)"),
        _r("via.2", 0.17, "via spacing"),
        _r("via.4a", 0.055, "met1 enclosure of via"),
        _r("via.5a", 0.085, "met1 enclosure of via, one direction"),
        _r("m2.1", 0.14, "met2 width"),
        _r("m2.2", 0.14, "met2 spacing"),
        _r("m2.4", 0.055, "met2 enclosure of via"),
        _r("m2.5", 0.085, "met2 enclosure of via, one direction"),
        _r("nsd.1", 0.38, "nsdm/psdm width"),
        _r("nsd.2", 0.38, "nsdm/psdm spacing"),
        _r("nsd.5a", 0.125, "implant enclosure of diff"),
        _r("npc.1", 0.27, "npc width"),
        _r("npc.2", 0.27, "npc spacing"),
        _r("npc.4", 0.09, "npc spacing to gate"),
        _r("npc.5", 0.1, "npc enclosure of poly licon"),
    )
}


def rule(name: str) -> float:
    try:
        return RULES[name].value
    except KeyError:
        raise KitError(f"no design rule named {name!r} in alevel.kit.RULES") from None


def on_grid(value: float, what: str) -> float:
    """Refuse a length that is not a whole number of 5 nm grid steps."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise RuleError(f"{what} = {value} um is off the {GRID * 1000:.0f} nm manufacturing grid")
    return steps * GRID


# The kit's binned models of nfet_01v8 / pfet_01v8 (combined set) end at L = 20 um: a longer device
# finds no model ("could not find a valid modelname"), so it is refused before any netlist is written.
MODEL_L_MAX = 20.0


def at_most_model_l(value: float, what: str) -> float:
    if value > MODEL_L_MAX + 1e-9:
        raise RuleError(f"{what} = {value} um is beyond the kit's model bins of the 1.8 V devices "
                        f"(L <= {MODEL_L_MAX:g} um)")
    return value


def at_least(value: float, rule_name: str, what: str) -> float:
    """Refuse a length below the named rule; the message names the rule."""
    r = RULES[rule_name]
    if value < r.value - 1e-9:
        raise RuleError(f"{what} = {value} um is below rule {r.name} ({r.what}) = {r.value} um")
    return value
