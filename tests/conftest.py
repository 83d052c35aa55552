"""Shared fixtures. Tests that need the kit fail loudly without it: a missing $PDK_ROOT never passes."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BRIEF = ROOT.parent / "shared" / "BRIEF.md"  # CI lays ../shared beside the clone
CI_OUT = ROOT / "build" / "ci"
CI_PRIMS = ROOT / "build" / "ci_prims"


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


def pytest_terminal_summary(terminalreporter):
    """Print the flows' summaries (figures, faults, open list; the primitives' sweep counts) even under -q."""
    prims = CI_PRIMS / "summary.txt"
    if prims.is_file():
        terminalreporter.write_sep("=", "alevel primitives (build/ci_prims)")
        terminalreporter.write_line(prims.read_text())
    else:
        terminalreporter.write_line("alevel: the primitives' sweep did not run (no build/ci_prims/summary.txt)")
    results = CI_OUT / "results.json"
    summary = CI_OUT / "summary.txt"
    if summary.is_file():
        terminalreporter.write_sep("=", "alevel ssls short form (build/ci)")
        terminalreporter.write_line(summary.read_text())
    elif not results.is_file():
        terminalreporter.write_line("alevel: the short-form flow did not run (no build/ci/results.json)")
