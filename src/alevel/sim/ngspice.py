"""Batch ngspice: one deck, one run folder, one thread; measures and waveforms back to Python.

ngspice exits 0 when a .meas fails and reads $HOME/.spiceinit when the run folder has none
(the kit notes), so every run gets its own .spiceinit, every deck ends its control block with a
marker line, and every expected measure is looked up by name: a measure that printed no value
comes back as None (the figure is missing, which fails its row), a run without the marker is
a ToolError.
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

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


@dataclass(frozen=True)
class SimResult:
    deck: Path
    log: Path
    raw: Path | None
    measures: dict[str, float | None]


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


def run(deck_text: str, run_dir: Path, name: str, kit: Kit, measures: list[str],
        raw: bool = False) -> SimResult:
    """Run one deck in run_dir. The deck's control block must `echo ALEVEL_SIM_DONE` last."""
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
    return SimResult(deck, log, raw_path if raw else None, parse_measures(text, [m.lower() for m in measures]))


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
