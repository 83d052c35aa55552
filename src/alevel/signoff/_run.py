"""Running the sign-off programs: one command, one run folder, one log that ends in its output."""
from __future__ import annotations

import os
import shlex
import subprocess
from pathlib import Path

from ..errors import ToolError
from ..kit import Kit

SCRIPTS = Path(__file__).parent  # the committed Magic Tcl scripts
TIMEOUT = 1800  # s; a hung tool must end the run, not the CI job

RESULT_END = "ALEVEL_END"
RESULT_ERROR = "ALEVEL_ERROR "


def tool_env(kit: Kit) -> dict[str, str]:
    # The kit's magicrc finds the tech file through $PDK_ROOT; make it the kit we were given.
    return {**os.environ, "PDK_ROOT": str(kit.root.parent)}


def run_tool(cmd: list[str], run_dir: Path, log: Path, kit: Kit) -> int:
    """Run cmd in run_dir with stdin closed; its output goes to log. Return the exit code."""
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        # The first lines let a designer re-run the step by hand.
        f.write(f"# cd {shlex.quote(str(run_dir))}\n# PDK_ROOT={kit.root.parent} {shlex.join(cmd)}\n")
        f.flush()
        try:
            proc = subprocess.run(
                cmd, cwd=run_dir, env=tool_env(kit), stdin=subprocess.DEVNULL,
                stdout=f, stderr=subprocess.STDOUT, timeout=TIMEOUT,
            )
        except FileNotFoundError:
            raise ToolError(f"{cmd[0]} is not on PATH: install it (the kit notes, 'SKY130 sign-off: verified recipes and traps', give the versions)") from None
        except subprocess.TimeoutExpired:
            raise ToolError(f"{cmd[0]} ran longer than {TIMEOUT} s and was stopped; see {log}") from None
    return proc.returncode


def tcl_word(value: str | os.PathLike, what: str) -> str:
    text = str(value)
    if any(c in text for c in "{}\\\n"):
        raise ToolError(f"{what} {text!r} holds a brace, backslash or newline: Magic scripts cannot take it")
    return "{" + text + "}"


def need_file(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise ToolError(f"{what} {path} does not exist")
    return path


def run_magic(script: str, params: dict[str, object], run_dir: Path, kit: Kit, name: str) -> list[str]:
    """Run a Magic Tcl script with the kit's rcfile; return its output lines.

    The parameters go into a prologue <name>.tcl in run_dir that sets them and sources
    the script, so the run can be repeated by hand. Magic exits 0 after a Tcl error, so
    the script must reach its ALEVEL_END line or the run is a ToolError.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script_path = need_file(SCRIPTS / script, "Magic script")  # an absolute script stays as it is
    prologue = run_dir / f"{name}.tcl"
    lines = [f"# written by alevel.signoff: parameters of {script_path.name}"]
    lines += [f"set {k} {tcl_word(v, k)}" for k, v in {"tech": kit.name, **params}.items()]
    lines.append(f"source {tcl_word(script_path, 'script')}")
    prologue.write_text("\n".join(lines) + "\n")

    log = run_dir / f"{name}.log"
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), prologue.name]
    code = run_tool(cmd, run_dir, log, kit)
    out = log.read_text(errors="replace").splitlines()
    for line in out:
        if line.startswith(RESULT_ERROR):
            raise ToolError(f"Magic ({script_path.name}): {line[len(RESULT_ERROR):]}; log {log}")
    if code != 0:
        raise ToolError(f"Magic ({script_path.name}) exited with code {code}"
                        f"{' (crashed)' if code < 0 or code > 128 else ''}; log {log}")
    if RESULT_END not in out:
        errors = [l for l in out if "rror" in l][-3:]
        raise ToolError(
            f"Magic ({script_path.name}) stopped before its end line {RESULT_END}"
            f" (a Tcl error in the script or in {prologue.name}): {' | '.join(errors) or 'no error printed'}; log {log}"
        )
    return out


def read_gds(gds: str | Path, cell: str, who: str):
    """(layout, top cell) of `cell` in the GDS file, for a check of our own that reads the layout
    itself (klayout.db); a missing or unreadable file, or a cell it lacks, is a ToolError naming `who`."""
    import klayout.db as kdb  # the layout checks' reader only; the tool runners above need none

    path = Path(gds)
    if not path.is_file():
        raise ToolError(f"{who}: GDS file {path} does not exist")
    with path.open("rb") as f:
        head = f.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":  # a GDSII stream opens with its HEADER record
        raise ToolError(f"{who}: {path} is not a GDS file (no GDSII HEADER record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise ToolError(f"{who}: cannot read GDS {path}: {e}") from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(c.name for c in layout.each_cell())
        shown = ", ".join(names[:40]) + (f" ... ({len(names)} in all)" if len(names) > 40 else "")
        raise ToolError(f"{who}: cell {cell!r} is not in {path}; its cells: {shown or 'none'}")
    return layout, top
