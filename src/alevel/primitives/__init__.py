"""Device-level layout primitives, each with its Hdl21 twin."""
from .mos import MosLayout, MosSpec, add_pins, draw_mos, hdl21_device, hdl21_module, land_met1

__all__ = ["MosLayout", "MosSpec", "add_pins", "draw_mos", "hdl21_device", "hdl21_module", "land_met1"]
