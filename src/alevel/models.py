"""The kit's ngspice model library cut down to the devices alevel draws, written once per kit.

Every corner section of the kit's combined library (`combined/sky130.lib.spice`) loads the models of
every device the kit has: the continuous FET models of 22 devices (2 MB), the BJTs, diodes,
resistors, capacitors and the legacy discrete sets (RF, SONOS, SRAM). ngspice spends about 9 s of a
bench run reading them, against well under a second for the analysis of a small deck. alevel draws
two devices, nfet_01v8 and pfet_01v8 (kit.CORE_DEVICES), so each section is written again with
what those two need and nothing else:

    kept      the section's .param lines (corner and mismatch switches), its parameters_*.spice
              (the corner's parameter values), models_global.spice (the global options, among them
              `.option scale=1.0u`, and the statistical parameters), and from models_fet.spice the
              subcircuits of the core devices, verbatim
    left out  models_bjt, models_diodes, models_resistors, models_capacitors, corners/*, rescap/*

Nothing is rewritten: the kept lines are the kit's own, the includes point into the kit, and the
device subcircuits are copied byte for byte, so a deck gives the same numbers (mismatch samples too:
the same `.options seed` draws the same offsets). tests/test_models.py holds a deck of both devices
to that, section by section, against the kit's full library. A section whose lines are not of
these kinds, a device not found once, or a deck that uses any other device of the kit fails loudly
(ngspice: unknown subcircuit).

The slice is written into a cache folder named by a hash of the kit's files and this module's
version (ALEVEL_MODEL_CACHE, default: a folder in the system's temporary directory), atomically,
so that parallel runs may ask for it at once.
"""
from __future__ import annotations

import hashlib
import os
import re
import tempfile
import threading
from pathlib import Path

from .errors import KitError

VERSION = "1"  # of the slicing rules below: a change writes a new slice
KEEP = re.compile(r"continuous/(parameters_[a-z_]+\.spice|models_global\.spice)$")
FETS = "continuous/models_fet.spice"
_LOCK = threading.Lock()
DROP = re.compile(r"continuous/models_(bjt|diodes|resistors|capacitors)\.spice$|^corners/|^rescap/")


def sections(lib_text: str) -> dict[str, list[str]]:
    """The `.lib NAME` ... `.endl NAME` sections of a library file, each as its lines."""
    out: dict[str, list[str]] = {}
    name = None
    for line in lib_text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 2:
            if name is not None:
                raise KitError(f"model library: section {words[1]!r} opens inside section {name!r}")
            name = words[1]
            out[name] = []
        elif words[:1] == [".endl"]:
            if name is None or words[1:] not in ([], [name]):
                raise KitError(f"model library: {line.strip()!r} closes no open section")
            name = None
        elif name is not None:
            out[name].append(line)
    if name is not None:
        raise KitError(f"model library: section {name!r} is never closed")
    return out


def device_subckts(fets_text: str, devices: tuple[str, ...]) -> str:
    """The `.subckt DEVICE` ... `.ends` blocks of `devices`, verbatim; each must be there once."""
    blocks: dict[str, list[str]] = {d: [] for d in devices}
    found: dict[str, int] = {d: 0 for d in devices}
    current = None
    for line in fets_text.splitlines(keepends=True):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            current = m.group(1) if m.group(1) in blocks else None
            if current:
                found[current] += 1
        if current:
            blocks[current].append(line)
        if re.match(r"\.ends\b", line, re.I):
            current = None
    bad = {d: n for d, n in found.items() if n != 1}
    if bad:
        raise KitError(f"{FETS}: each device's subcircuit must be there once, found {bad}")
    return "".join(line for d in devices for line in blocks[d])


def slice_library(lib: Path, devices: tuple[str, ...], fets_file: Path, wanted: tuple[str, ...]) -> str:
    """The text of the cut-down library: the sections `wanted` of `lib` (each must be there), with
    their includes resolved into the kit and models_fet.spice replaced by `fets_file` (the devices'
    subcircuits). A section not wanted is left out: a deck that asks for it fails in ngspice."""
    lib = Path(lib)
    out = [f"* The kit's {lib.name} cut down to {', '.join(devices)} by alevel.models (version {VERSION}):",
           "* each section's parameters and global models, the devices' subcircuits verbatim, nothing else."]
    secs = sections(lib.read_text())
    if missing := [s for s in wanted if s not in secs]:
        raise KitError(f"{lib}: no section {', '.join(missing)}")
    for name in wanted:
        lines = secs[name]
        out.append(f".lib {name}")
        fets = 0
        for line in lines:
            words = line.split()
            if not words or line.lstrip().startswith("*"):
                continue
            if words[0].lower() == ".param":
                out.append(line.strip())
            elif words[0].lower() == ".include" and len(words) == 2:
                target = words[1].strip("'\"")
                if target == FETS:
                    out.append(f'.include "{fets_file}"')
                    fets += 1
                elif KEEP.search(target):
                    out.append(f'.include "{(lib.parent / target).resolve()}"')
                elif not DROP.search(target):
                    raise KitError(f"{lib}: section {name} includes {target}, which the slicing rules do not know")
            else:
                raise KitError(f"{lib}: section {name} has a line the slicing rules do not know: {line.strip()!r}")
        if fets != 1:
            raise KitError(f"{lib}: section {name} includes {FETS} {fets} times, not once")
        out.append(f".endl {name}")
    return "\n".join(out) + "\n"


def cache_root() -> Path:
    return Path(os.environ.get("ALEVEL_MODEL_CACHE") or Path(tempfile.gettempdir()) / "alevel-models")


def _write(path: Path, text: str) -> None:
    """Atomically: a run that reads the file sees all of it or none; writers in other processes or
    threads each write a file of their own first."""
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def core_library(lib: Path, devices: tuple[str, ...], wanted: tuple[str, ...]) -> Path:
    """The cut-down library of `lib` for `devices` and the sections `wanted`, written once into the
    cache and reused."""
    lib = Path(lib).resolve()
    fets = lib.parent / FETS
    for f in (lib, fets):
        if not f.is_file():
            raise KitError(f"the kit's model file {f} is missing")
    h = hashlib.sha256(VERSION.encode())
    for f in (lib, fets):
        st = f.stat()
        h.update(f"{f}:{st.st_size}:{st.st_mtime_ns}".encode())
    h.update((",".join(devices) + ";" + ",".join(wanted)).encode())
    folder = cache_root() / h.hexdigest()[:16]
    target = folder / "core.lib.spice"
    with _LOCK:  # the benches' threads ask at once: one writes, the others wait and reuse it
        if target.is_file():
            return target
        folder.mkdir(parents=True, exist_ok=True)
        fets_out = folder / "models_fet_core.spice"
        _write(fets_out, f"* {', '.join(devices)} from the kit's {FETS}, verbatim (alevel.models)\n"
               + device_subckts(fets.read_text(), devices))
        _write(target, slice_library(lib, devices, fets_out, wanted))
    return target
