"""The datasheet: a plot whose waveform is missing is a problem of the run, not an empty picture."""
from __future__ import annotations

from alevel import spec as specmod
from alevel.datasheet import write_datasheet
from alevel.flow import Report


def test_missing_waveform_is_a_problem(tmp_path):
    sp = specmod.load_spec()
    rep = Report("ssls", tmp_path, True, jobs=2)
    f = specmod.Figure("delay", 3e-10, "s", None, "tt", 27, 1.2, "sch", "rise")
    rep.figures = specmod.check([f], sp)
    rep.runs = [{"name": "delay_sch_tt_27C_1p2V_1x", "bench": "delay", "method": "main", "corner": "tt",
                 "temp": 27, "vddl": 1.2, "netlist": "sch", "drive": "1x", "seed": None,
                 "raw": str(tmp_path / "gone.raw")}]
    write_datasheet(rep, sp)
    assert any("no waveform for the edges plot" in p for p in rep.problems), rep.problems
    assert "## Problems" in (tmp_path / "datasheet.md").read_text()
