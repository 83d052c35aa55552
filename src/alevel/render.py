"""A PNG of a layout (klayout.lay, no window): the gallery's pictures.

Each drawn layer gets a fixed colour and stipple, so that pictures of different cells read alike:
wells and implants faint, diffusion green, poly red, contacts dark, li1 blue, met1 violet."""
from __future__ import annotations

from pathlib import Path

from . import kit
from .errors import ToolError

# layer -> (colour, stipple: one of KLayout's built-in patterns: 0 solid, 1 hollow (frame only),
# 3 coarse dots, 5 and 9 light hatching, 7 and 11 sparse hatching)
STYLE: list[tuple[kit.Layer, int, int]] = [
    (kit.NWELL, 0x909090, 3),
    (kit.NSDM, 0xC0B040, 1),
    (kit.PSDM, 0xC07040, 1),
    (kit.NPC, 0xB090D0, 1),
    (kit.DIFF, 0x20A020, 5),
    (kit.TAP, 0x106010, 9),
    (kit.POLY, 0xD02020, 7),
    (kit.LICON, 0x202020, 0),
    (kit.LI, 0x3050E0, 11),
    (kit.MCON, 0x505050, 0),
    (kit.MET1, 0x9040C0, 5),
    (kit.VIA1, 0x602060, 0),
    (kit.MET2, 0xE0A000, 9),
    (kit.LI_PIN, 0x000000, 1),
    (kit.MET1_PIN, 0x000000, 1),
    (kit.BOUNDARY, 0x808080, 1),
]


def png(gds: Path, cell: str, path: Path, width: int = 900, height: int = 600) -> Path:
    """Write a picture of `cell` in `gds` to `path`, white background, texts shown."""
    try:
        import klayout.lay as lay
    except ImportError as e:
        raise ToolError(f"klayout.lay is not importable ({e}): install the klayout package") from None
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    idx = view.load_layout(str(gds), True)
    layout = view.cellview(idx).layout()
    if not layout.has_cell(cell):
        raise ToolError(f"{gds} has no cell {cell!r} to render")
    view.cellview(idx).cell = layout.cell(cell)
    for layer, colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer.layer}/{layer.datatype}@{idx + 1}"
        props.name = layer.name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
    if not path.is_file():
        raise ToolError(f"klayout.lay wrote no picture {path}")
    return path
