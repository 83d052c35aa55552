"""What the sign-off gates return."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class DrcResult:
    """Outcome of one DRC run; the cell passes only when count is 0."""

    count: int  # error boxes (Magic) or items (KLayout), all rules together
    errors: list[tuple[str, int]]  # (rule text, count) for each rule broken
    log: Path

    @property
    def clean(self) -> bool:
        return self.count == 0

    def __str__(self) -> str:
        if self.clean:
            return f"DRC clean ({self.log})"
        rules = "; ".join(f"{n} x {rule}" for rule, n in self.errors)
        return f"{self.count} DRC errors: {rules} ({self.log})"


@dataclass(frozen=True)
class LvsResult:
    """Outcome of one netgen comparison.

    match is the whole verdict: netlists match uniquely, pins match, no property
    errors and no black box other than the kit's device models.
    """

    match: bool
    pins_ok: bool
    property_errors: bool
    report_path: Path
    summary_lines: list[str]
    black_boxes: list[str] = field(default_factory=list)  # cells netgen compared unopened

    def __str__(self) -> str:
        verdict = "LVS clean" if self.match else "LVS FAILED"
        return f"{verdict} ({self.report_path}):\n  " + "\n  ".join(self.summary_lines)
