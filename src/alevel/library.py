"""The cells the flow knows: each name maps to the module that holds its generator (`GENERATOR`).

Imported on demand, so that a broken or slow generator does not stop the others from loading."""
from __future__ import annotations

import importlib
import re
from typing import Any

from .blocks import BLOCKS
from .errors import AlevelError
from .primitives.base import Generator

PRIMITIVE_CELLS = {
    "ring": ("alevel.primitives.ring", "guard ring around a content box (primitive)"),
    "moscap": ("alevel.primitives.moscap", "array of unit MOS capacitors (primitive)"),
    "latch": ("alevel.primitives.latch", "cross-coupled pfet latch (primitive)"),
    "pair": ("alevel.primitives.pair", "matched pair: interdigitated, common centroid or cross-quad, with dummies (primitive)"),
    "stack": ("alevel.primitives.stack", "stacked series devices in one diffusion (primitive)"),
}
PRIMITIVES = tuple(PRIMITIVE_CELLS)
# cells that prove something about the library: the five primitives placed as instances in one block
TEST_CELLS = {"tryout": ("alevel.tryout", "the five primitives placed as cell instances in one block (test block)")}
# a block's generator is its folder's layout module's GENERATOR (alevel.blocks)
CELLS = PRIMITIVE_CELLS | TEST_CELLS | {name: (f"{pkg}.layout", f"{what} (block)") for name, (pkg, what) in BLOCKS.items()}


def generator(name: str) -> Generator:
    if name not in CELLS:
        raise AlevelError(f"unknown cell {name!r}; the flow knows: "
                          + "; ".join(f"{n} ({what})" for n, (_, what) in CELLS.items()))
    return importlib.import_module(CELLS[name][0]).GENERATOR


# --------------------------------------------------------------------------- declared port order
# How each primitive names its instances (its cell_name), read back into raw parameter values.
# Each pattern gives the candidate readings of a name, most natural first; a reading counts only when
# the generator accepts it and names that instance exactly so again.
_NUM = r"[0-9]+(?:p[0-9]+)?"
_SCHEMES = {
    "ring": re.compile(rf"ring_(?P<kind>[a-z]+)_(?P<content_w>{_NUM})x(?P<content_h>{_NUM})"
                       rf"_t(?P<tap_w>{_NUM})(?P<rest>(?:_\w+)?)"),
    "moscap": re.compile(rf"moscap_(?P<kind>[a-z]+)_w(?P<w>{_NUM})_l(?P<l>{_NUM})_(?P<rows>[0-9]+)x(?P<cols>[0-9]+)"
                         r"(?P<dummies>_d)?(?P<ring>_r)?"),
    "latch": re.compile(rf"latch_w(?P<w>{_NUM})_l(?P<l>{_NUM})_a(?P<nfa>[0-9]+)_b(?P<nfb>[0-9]+)"),
    "pair": re.compile(rf"pair_(?P<kind>[np])_w(?P<w>{_NUM})_l(?P<l>{_NUM})_nf(?P<nf>[0-9]+)_(?P<pattern>[a-z]+)"
                       r"(?P<mirror>_m)?"),
    "stack": re.compile(rf"stack_(?P<kind>[np])_w(?P<w>{_NUM})_l(?P<l>{_NUM})_n(?P<n>[0-9]+)(?P<split>_g)?"),
}


def _readings(family: str, m: re.Match) -> list[dict[str, Any]]:
    raw = {k: v for k, v in m.groupdict().items() if k != "rest"}
    for k in ("dummies", "ring", "mirror", "split"):
        if k in raw:
            raw[k] = raw[k] is not None
    if family != "ring":
        return [raw]
    # The ring writes `_m1` for met1 and `_<pin>` for a pin other than B: "_m1_X" reads as met1 with
    # pin X first; met1 off with a pin named "m1_X" is the other reading of the same name.
    rest = m.group("rest")
    out = []
    if rest == "_m1" or rest.startswith("_m1_"):
        out.append(raw | {"met1": True, "pin": rest[4:] or "B"})
    out.append(raw | {"met1": False, "pin": rest[1:] or "B"})
    return out


def declared_ports(cell: str) -> tuple[str, ...]:
    """The declared port order of a cell the library makes, from its generator (`ports(params)`).

    A block is known by its name; a primitive instance by its cell-name scheme
    (ring_..., moscap_..., latch_...), read back into the parameters that make exactly that name."""
    for family in CELLS:
        if family not in _SCHEMES:  # a block: one cell, named as its family
            if cell == family:
                gen = generator(family)
                params = gen.make()
                if gen.cell_name(params) == cell:
                    return tuple(gen.ports(params))
            continue
        m = _SCHEMES[family].fullmatch(cell)
        if not m:
            continue
        gen = generator(family)  # imported only for a name of its scheme
        types = {n: p.dtype for n, p in gen.params.__params__.items()}
        refused = []
        for raw in _readings(family, m):
            try:
                values = {k: (types[k](v.replace("p", ".")) if types[k] in (int, float) else v)
                          for k, v in raw.items()}
                params = gen.make(**values)
            except (AlevelError, ValueError) as e:
                refused.append(str(e))
                continue
            if gen.cell_name(params) == cell:
                return tuple(gen.ports(params))
            refused.append(f"{values} names the cell {gen.cell_name(params)}")
        raise AlevelError(f"unknown cell {cell!r}: it reads as a {family} instance, but the {family} "
                          f"generator makes no cell of that name ({'; '.join(refused)})")
    raise AlevelError(f"unknown cell {cell!r}: not a cell the library makes (" + ", ".join(CELLS)
                      + "; a primitive instance is named <primitive>_<parameters>, as `python -m alevel.flow` "
                      "prints it); give its port order with --ports")
