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
    """Outcome of one LVS comparison, term by term; `match` is the whole verdict.

    The cell passes only when netgen's final line says the circuits match uniquely and nothing in
    its report says otherwise, the pins match, no device is off its size tolerance, nothing but the
    kit's device models is a black box, and both `.subckt` lines give the cell's declared port order
    (netgen matches pins by name, so a swapped order passes netgen alone).
    """

    netlists_match: bool  # netgen's final line: "Circuits match uniquely.", and no mismatch reported
    pins_ok: bool
    property_errors: bool  # a device's W or L (or another compared property) off the setup's tolerance
    report_path: Path
    summary_lines: list[str]
    black_boxes: list[str] = field(default_factory=list)  # cells netgen compared unopened (not kit models)
    # True / False: both .subckt lines against the declared order; None: no declared order was
    # given (netgen's terms alone, as netgen_lvs without ports): then `match` is False as well.
    port_order_ok: bool | None = None
    final_line: str = ""  # netgen's "Final result: ..." line
    layout_netlist: Path | None = None  # the extracted netlist compared

    @property
    def failed_terms(self) -> list[str]:
        """Each term that failed, in the words the LVS command line prints."""
        terms = []
        if self.port_order_ok is None:
            terms.append("port order not checked (no declared order given)")
        elif not self.port_order_ok:
            terms.append("port order")
        if not self.pins_ok:
            terms.append("pins")
        if self.property_errors:
            terms.append("property errors (sizes)")
        if not self.netlists_match:
            terms.append("netlists do not match")
        if self.black_boxes:
            terms.append("black box")
        return terms

    @property
    def match(self) -> bool:
        return not self.failed_terms

    def __str__(self) -> str:
        verdict = "LVS clean" if self.match else "LVS FAILED: " + ", ".join(self.failed_terms)
        return f"{verdict} ({self.report_path}):\n  " + "\n  ".join(self.summary_lines)
