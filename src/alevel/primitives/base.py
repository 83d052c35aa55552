"""What every cell generator of alevel offers, so that one flow signs off any of them.

A generator takes one typed parameter object (an Hdl21 `@paramclass`: units and limits are in
each field's description) and makes from it both views, named alike: the Hdl21 module (the
schematic, the LVS reference) and the klayout.db layout (top cell of the same name, pins on the pin
purpose). `check` refuses a parameter set before anything is drawn, naming the parameter and the
rule or limit. A generator draws only the cell as designed: the planted faults are patches that the
tests apply to a copy of the source (tests/faults/), never a switch here (which checks they cover:
alevel.prims, PLANTED).
"""
from __future__ import annotations

import random
from dataclasses import dataclass, field, fields
from typing import Any, Callable

import hdl21 as h
import klayout.db as kdb

from .. import geom, kit
from ..errors import AlevelError, RuleError


@dataclass
class Characterization:
    """What a generator measures on its signed-off default instance (the flow's last step).

    lines: the datasheet/gallery lines; figures: the numbers (JSON), each with its independent check;
    problems: what failed (two methods that disagree, a check that could not run): the flow fails on
    any; misses: a figure of the primitives' table beyond its limit."""

    lines: list[str] = field(default_factory=list)
    figures: dict[str, Any] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)
    # {limit name of the primitives' table: what missed it}: a figure beyond its limit. The flow fails
    # on it unless figure:<primitive>:<limit> stands in the open-figures list (alevel.spec.judge_primitive)
    misses: dict[str, str] = field(default_factory=dict)
    judged: tuple[str, ...] = ()  # the limits the figures were held to


def _never(_p: Any) -> bool:
    return False


@dataclass(frozen=True)
class Generator:
    name: str  # the cell family, as the flow's command line names it
    params: type  # its Hdl21 paramclass
    check: Callable[[Any], Any]  # a valid parameter object, or RuleError naming the parameter
    cell_name: Callable[[Any], str]  # the instance's cell name (layout top cell = subckt name)
    schematic: Callable[[Any], h.Module]
    draw: Callable[[Any], kdb.Layout]  # draw(params)
    ports: Callable[[Any], tuple[str, ...]]
    what: str  # one line for listings
    rings: Callable[[Any], bool] = _never  # rings(params): the layout carries guard rings (ring check runs)
    sample: Callable[[random.Random], dict] | None = None  # a random raw parameter set (sweeps)
    # characterize(params, views, run_dir, kit) -> Characterization; views: gds, sch, lvs, rcx (Paths)
    characterize: Callable[..., Characterization] | None = None

    def make(self, **values: Any) -> Any:
        """Parameters from plain values, checked: unknown names and bad values are refused."""
        known = [f.name for f in fields(self.params)]
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise AlevelError(f"{self.name} has no parameter {', '.join(unknown)}; its parameters: "
                              + (", ".join(known) or "none"))
        try:
            p = self.params(**values)
        except Exception as e:  # pydantic: wrong type
            first = str(e).splitlines()
            raise RuleError(f"{self.name}: bad parameter value: {' '.join(first[:3])}") from None
        return self.check(p)

    def describe(self) -> list[tuple[str, str, Any]]:
        """(name, description, default) of each parameter."""
        return [(n, p.desc, p.default) for n, p in self.params.__params__.items()]


def new_top(cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """A fresh layout and its top cell. Keep the layout referenced while its cell is used
    (klayout.db frees the cell with it)."""
    layout = geom.new_layout()
    return layout, layout.create_cell(cell)


def own_layout(cell: str, who: str, draw_into: Callable[[kdb.Cell], Any]) -> kdb.Layout:
    """A primitive in a layout of its own: a top cell named `cell`, drawn by `draw_into(top)`, with the
    prBoundary over all of it (the flow's and the gallery's view of one instance)."""
    layout, top = new_top(cell)
    draw_into(top)
    geom.Pen(top, who).boundary()
    return layout


def grid_uniform(rng: random.Random, lo: float, hi: float) -> float:
    """A sampler's length: uniform in lo..hi um, on the 5 nm grid (odd steps too)."""
    return round(round(rng.uniform(lo, hi) / kit.GRID) * kit.GRID, 3)


def um_name(v: float) -> str:
    """A length for a cell name: 0.42 -> 0p42."""
    return f"{v:g}".replace(".", "p").replace("-", "m")


def in_range(value: float, lo: float, hi: float, what: str) -> float:
    if not lo - 1e-9 <= value <= hi + 1e-9:
        raise RuleError(f"{what} = {value:g} is out of its range {lo:g}..{hi:g}")
    return value


def whole(value: int, lo: int, hi: int, what: str) -> int:
    if isinstance(value, bool) or int(value) != value:
        raise RuleError(f"{what} = {value!r}: a whole number is required")
    return int(in_range(int(value), lo, hi, what))


def device_size(w: float, l: float, w_max: float, what_w: str, what_l: str = "l (gate length)") -> None:
    """A device's W and L (um): each on the 5 nm grid, W from difftap.2 up to w_max, L from poly.1a up
    to the end of the kit's model bins; refused naming the parameter and the rule or limit."""
    kit.on_grid(w, what_w)
    kit.at_least(w, "difftap.2", what_w)
    in_range(w, kit.rule("difftap.2"), w_max, f"{what_w[:-1]}, um)" if what_w.endswith(")") else f"{what_w} (um)")
    kit.on_grid(l, what_l)
    kit.at_least(l, "poly.1a", what_l)
    kit.at_most_model_l(l, what_l)


def one_of(value: str, allowed: tuple[str, ...], what: str) -> str:
    if value not in allowed:
        raise RuleError(f"{what} = {value!r}: must be one of {', '.join(map(repr, allowed))}")
    return value
