"""Batch ngspice: one deck, one run folder, one thread; measures and waveforms back to Python.

ngspice exits 0 when a .meas fails and reads $HOME/.spiceinit when the run folder has none
(the kit notes), so every run gets its own .spiceinit, every deck ends its control block with a
marker line, and every expected measure is looked up by name: a measure that printed no value
comes back as None (the figure is missing, which fails its row), a run without the marker is
a ToolError.

ngspice also says at what temperature it ran: "Doing analysis at TEMP = t and TNOM = tn" for every
analysis (op, dc, ac, tran), whatever set it (a .temp line, .options temp, a control block's
`option temp`). `run` reads those lines back (`SimResult.temps`) and, given the temperature the
caller asked for, fails the run when one names another or none is printed; a block's benches
instead pass temp=None and have every run's log read back after the runs (alevel.sim.temps), so
that a wrong one is a problem of the run, not a crash.
"""
from __future__ import annotations

import re
import string
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alevel.errors import ToolError
from alevel.kit import Kit
from alevel.signoff._run import run_tool

DONE = "ALEVEL_SIM_DONE"

# hsa changes results for nf > 1 and the kit's combined models expect it (the kit notes);
# one thread per run so that parallel runs share the cores fairly.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# one line per analysis ngspice ran; TNOM is read but not judged: the kit's device models carry their
# own (tnom = 30 in every card), so the circuit's nominal temperature moves none of them
_TEMP = re.compile(r"^\s*Doing analysis at TEMP\s*=\s*(\S+)\s+and\s+TNOM\s*=\s*(\S+)", re.M)
TEMP_TOL = 1e-3  # C: ngspice prints the temperature to 6 decimals; a deck's is a whole number
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


@dataclass(frozen=True)
class SimResult:
    deck: Path
    log: Path
    raw: Path | None
    measures: dict[str, float | None]
    temps: tuple[float, ...] = ()  # the temperature (C) of each analysis ngspice ran, from its log


def render(template: Path, **values: object) -> str:
    """Fill a committed deck template ($name placeholders), the deck file beside its bench's driver;
    a missing value is an error."""
    path = Path(template)
    try:
        return string.Template(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise ToolError(f"bench {path.name} needs a value for ${e.args[0]}") from None


def parse_measures(text: str, names: list[str]) -> dict[str, float | None]:
    found: dict[str, float] = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in names:
            found.setdefault(m.group(1).lower(), float(m.group(2)))
    return {n: found.get(n) for n in names}


def reported_temps(text: str) -> tuple[list[float], list[str]]:
    """(the temperature of each analysis ngspice reports in a log, the lines it could not read)."""
    temps, bad = [], []
    for m in _TEMP.finditer(text):
        try:
            temps.append(float(m.group(1)))
        except ValueError:
            bad.append(m.group(0).strip())
    return temps, bad


def temp_problem(text: str, want: float) -> str | None:
    """Why a log's analyses did not all run at `want` (C), or None: each analysis line must name it
    within TEMP_TOL, and there must be one at least (none: nothing ran, or ngspice no longer says)."""
    temps, bad = reported_temps(text)
    if bad:
        return f"ngspice's temperature line cannot be read: {bad[0]!r}"
    if not temps:
        return "ngspice reported no analysis temperature (no 'Doing analysis at TEMP' line in its log)"
    off = [t for t in temps if abs(t - want) > TEMP_TOL]
    if off:
        return (f"ngspice ran {len(off)} of its {len(temps)} analyses at {off[0]:g} C, not at the {want:g} C "
                "the run names")
    return None


def run(deck_text: str, run_dir: Path, name: str, kit: Kit, measures: list[str],
        raw: bool = False, *, temp: float | None) -> SimResult:
    """Run one deck in run_dir. The deck's control block must `echo ALEVEL_SIM_DONE` last.

    `temp` (C), required: the temperature the run must simulate at; every analysis ngspice reports
    at another, or none reported, is a ToolError naming both. None: the caller reads the log back
    itself (a block's benches, alevel.sim.temps)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    raw_path = run_dir / f"{name}.raw"
    for stale in (log, raw_path):
        stale.unlink(missing_ok=True)
    code = run_tool(["ngspice", "-b", deck.name], run_dir, log, kit)
    text = log.read_text(errors="replace")
    if code != 0 or DONE not in text:
        errs = [l for l in text.splitlines() if re.search(r"error|could not|unknown", l, re.I)][:3]
        raise ToolError(
            f"ngspice did not finish {deck} (exit {code}): {' | '.join(errs) or 'no error printed'}; log {log}"
        )
    if raw and not raw_path.is_file():
        raise ToolError(f"ngspice wrote no waveform {raw_path}; log {log}")
    if temp is not None and (why := temp_problem(text, temp)):
        raise ToolError(f"temp: {deck}: {why}; log {log}")
    return SimResult(deck, log, raw_path if raw else None, parse_measures(text, [m.lower() for m in measures]),
                     tuple(reported_temps(text)[0]))


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice binary raw file (one real plot) into {vector name: array}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ToolError(f"{path} is not a binary ngspice raw file (no 'Binary:' section)")
    header = data[:at].decode("ascii", errors="replace").splitlines()
    nvars = npoints = None
    names: list[str] = []
    flags = ""
    in_vars = False
    for line in header:
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip()
        elif key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise ToolError(f"{path}: malformed raw header")
    if "complex" in flags:
        raise ToolError(f"{path}: complex raw files are not read here")
    body = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if body.size < nvars * npoints:
        raise ToolError(f"{path}: raw file is truncated ({body.size} of {nvars * npoints} values)")
    table = body[: nvars * npoints].reshape(npoints, nvars)
    return {n: table[:, i].copy() for i, n in enumerate(names)}
