"""The blocks: each one folder of its own (alevel/blocks/<name>/) holding its schematic and layout
(`layout.GENERATOR`), its specification table (`spec.toml`), its benches, analyses and datasheet,
and its hooks into the one block flow (`flow.BLOCK`, an alevel.blockflow.Block). A new block is a
new folder and one line here; nothing shared names a block."""
from __future__ import annotations

import importlib

from ..errors import AlevelError

# name -> (package, what it is)
BLOCKS = {
    "ssls": ("alevel.blocks.ssls", "the single-supply level shifter"),
}


def block(name: str):
    """The block's hooks (its flow module's BLOCK)."""
    if name not in BLOCKS:
        raise AlevelError(f"unknown block {name!r}; the blocks are {', '.join(BLOCKS)}")
    return importlib.import_module(f"{BLOCKS[name][0]}.flow").BLOCK
