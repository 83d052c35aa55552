"""Shared fixtures. Tests that need the kit fail loudly without it: a missing $PDK_ROOT never passes."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BRIEF = ROOT.parent / "shared" / "BRIEF.md"  # CI lays ../shared beside the clone
# Where the session's flows write; ALEVEL_BUILD gives each worker its own folder (one run folder per worker).
BUILD = Path(os.environ.get("ALEVEL_BUILD") or ROOT / "build").resolve()
CI_OUT = BUILD / "ci"
CI_PRIMS = BUILD / "ci_prims"
CI_FAULTS = BUILD / "ci_faults"  # the planted faults (tests/faults), each on a damaged copy
CI_LVS = BUILD / "ci_lvs"  # LVS on damaged copies of every cell's schematic


def ci_jobs() -> int:
    from alevel.flow import allowed_cores

    return int(os.environ.get("ALEVEL_JOBS", "0")) or allowed_cores()


@pytest.fixture(scope="session")
def kit():
    from alevel.kit import load_kit

    return load_kit()  # raises KitError naming the cause when the kit is missing


@pytest.fixture(scope="session")
def ci_report(kit):
    """The short form of the whole flow, run once per session: CI's main check."""
    from alevel.cells.ssls_flow import run_ssls

    return run_ssls(CI_OUT, short=True, jobs=ci_jobs(), kit=kit)


@pytest.fixture(scope="session")
def ci_prims(kit):
    """Every primitive's default instance, planted faults and CI's seeded sweep, run once per session."""
    from alevel import prims

    return prims.run(CI_PRIMS, count=prims.COUNT_CI, jobs=ci_jobs(), kit=kit)


SUMMARIES = (
    (CI_PRIMS, "primitives: default instances, seeded sweep"),
    (CI_OUT, "ssls short form"),
    (CI_FAULTS, "planted faults, each with its file and the verdict of the check that caught it"),
    (CI_LVS, "LVS on damaged copies of every cell's schematic"),
)


def pytest_sessionstart(session):
    """A summary left by an earlier session must not print as this one's."""
    for folder, _ in SUMMARIES:
        (folder / "summary.txt").unlink(missing_ok=True)


def pytest_terminal_summary(terminalreporter):
    """Print the flows' summaries and the one open-figures list with its count, even under -q."""
    for folder, what in SUMMARIES:
        summary = folder / "summary.txt"
        if summary.is_file():
            terminalreporter.write_sep("=", f"alevel {what} ({folder.name})")
            terminalreporter.write_line(summary.read_text())
        else:
            terminalreporter.write_line(f"alevel: {what}: did not run (no {folder.name}/summary.txt)")
    terminalreporter.write_sep("=", "alevel open-figures list")
    try:
        from alevel import spec as specmod

        terminalreporter.write_line(specmod.open_report())
    except Exception as e:  # the list must print; a list that cannot be read is said, never skipped
        terminalreporter.write_line(f"alevel: the open-figures list could not be read: {type(e).__name__}: {e}")
