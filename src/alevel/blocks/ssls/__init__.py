"""ssls, the single-supply level shifter: everything that is its own lives in this folder.

  schematic.py  sizes, connections and the Hdl21 schematic
  layout.py     the layout and the flow's view of the cell (GENERATOR)
  spec.toml     its specification table; spec.pin.toml pins the fixed table's limits and conditions
  benches/      its ngspice decks and their drivers; plan.py says which bench runs where
  hand.py       the analysis: estimates from single-device runs, each beside the bench figure it predicts
  window.py     the design window of MP3 and MPC
  flow.py       its hooks into the one block flow (alevel.blockflow)
  datasheet.py  its datasheet
Its planted faults are patches in tests/faults/ssls/.
"""
from pathlib import Path

HERE = Path(__file__).parent
TABLE = HERE / "spec.toml"
PIN = HERE / "spec.pin.toml"
