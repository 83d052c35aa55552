"""The checker's cases (../shared/cases/<case>/, laid beside the clone read-only): each break is a
patch that a test applies to a copy of the source (tests/faultlib.py), never to the product; the
product's own check must fail on the copy and name the cause. A case that cannot be read or applied
is an error of its test, never a pass.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import faultlib
from conftest import BUILD, ROOT

PART = "checker's cases"  # where CI counts this file's time (conftest)

SHARED_CASES = ROOT.parent / "shared" / "cases"


def case_fault(name: str, cell: str, check: tuple[str, ...]) -> faultlib.Fault:
    patch = SHARED_CASES / name / "break.patch"
    assert patch.is_file(), f"the checker's case {name} is missing ({patch}): CI lays ../shared beside the clone"
    first = patch.read_text().splitlines()[0]
    assert faultlib.MARK in first, f"{patch}: its first line does not say it is a deliberate test bug"
    return faultlib.Fault(cell, name, patch, first, (check,))


def test_c_rcx_view_a_post_layout_figure_on_the_schematic_fails(kit):
    """c-rcx-view: the block flow hands the schematic to every case named rcx. The flow's record of the
    views (alevel.signoff.views) finds each such run's deck on the schematic and fails the run."""
    o = faultlib.run_fault(case_fault("c-rcx-view", "ssls", ("views",)), BUILD / "ci_cases" / "c-rcx-view", kit)
    print("\n".join(o.lines()))
    assert o.error is None and o.caught, "\n".join(o.lines())
    line = o.verdicts[0].line
    for words in ("views FAIL", "labelled rcx", "simulated ssls.sch.spice", "which is the schematic",
                  "its figures are not R+C figures"):
        assert words in line, (words, line)
