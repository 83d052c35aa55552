"""Shared fixtures. Tests that need the kit fail loudly without it: a missing $PDK_ROOT never passes."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BRIEF = ROOT.parent / "shared" / "BRIEF.md"  # CI lays ../shared beside the clone
CI_OUT = ROOT / "build" / "ci"


@pytest.fixture(scope="session")
def kit():
    from alevel.kit import load_kit

    return load_kit()  # raises KitError naming the cause when the kit is missing


@pytest.fixture(scope="session")
def ci_report(kit):
    """The short form of the whole flow, run once per session: CI's main check."""
    from alevel.flow import run_ssls

    from alevel.flow import allowed_cores

    jobs = int(os.environ.get("ALEVEL_JOBS", "0")) or allowed_cores()
    return run_ssls(CI_OUT, short=True, jobs=jobs, kit=kit)


def pytest_terminal_summary(terminalreporter):
    """Print the flow's summary (figures, faults, open list) even under -q."""
    results = CI_OUT / "results.json"
    summary = CI_OUT / "summary.txt"
    if summary.is_file():
        terminalreporter.write_sep("=", "alevel ssls short form (build/ci)")
        terminalreporter.write_line(summary.read_text())
    elif not results.is_file():
        terminalreporter.write_line("alevel: the short-form flow did not run (no build/ci/results.json)")
