"""Sign-off gates: Magic DRC, KLayout DRC, Magic extraction, netgen LVS, Magic R+C extraction.

Each driver runs the kit's own tool in a given run folder, writes its log there and
either returns a result that says pass or fail (DrcResult.count, LvsResult.match) or
raises ToolError when the tool did not produce a trustworthy result.
"""
from .klayout_deck import klayout_command, klayout_drc
from .magic import extract_lvs, extract_rc, magic_drc, subckt_ports
from .netgen import netgen_lvs
from .results import DrcResult, LvsResult

__all__ = [
    "DrcResult", "LvsResult", "magic_drc", "klayout_drc", "klayout_command",
    "extract_lvs", "netgen_lvs", "extract_rc", "subckt_ports",
]
