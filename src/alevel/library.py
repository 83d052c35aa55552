"""The cells the flow knows: each name maps to the module that holds its generator (`GENERATOR`).

Imported on demand, so that a broken or slow generator does not stop the others from loading."""
from __future__ import annotations

import importlib

from .errors import AlevelError
from .primitives.base import Generator

CELLS = {
    "ring": ("alevel.primitives.ring", "guard ring around a content box (primitive)"),
    "moscap": ("alevel.primitives.moscap", "array of unit MOS capacitors (primitive)"),
    "latch": ("alevel.primitives.latch", "cross-coupled pfet latch (primitive)"),
    "ssls": ("alevel.cells.ssls", "the single-supply level shifter (block)"),
}
PRIMITIVES = ("ring", "moscap", "latch")


def generator(name: str) -> Generator:
    if name not in CELLS:
        raise AlevelError(f"unknown cell {name!r}; the flow knows: "
                          + "; ".join(f"{n} ({what})" for n, (_, what) in CELLS.items()))
    return importlib.import_module(CELLS[name][0]).GENERATOR
