"""The datasheet: a plot whose waveform is missing is a problem of the run, not an empty picture."""
from __future__ import annotations

from alevel import spec as specmod
from alevel.blocks.ssls.datasheet import write_datasheet
from alevel.blocks.ssls.flow import SslsReport as Report
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401

PART = "block ssls"  # where CI counts this file's time (conftest)


def test_missing_waveform_is_a_problem(tmp_path):
    sp = specmod.load_spec(SSLS_TABLE)
    rep = Report("ssls", tmp_path, True, jobs=2)
    f = specmod.Figure("delay", 3e-10, "s", None, "tt", 27, 1.2, "sch", "rise")
    rep.figures = specmod.check([f], sp)
    rep.runs = [{"name": "delay_sch_tt_27C_1p2V_1x", "bench": "delay", "method": "main", "corner": "tt",
                 "temp": 27, "vddl": 1.2, "netlist": "sch", "drive": "1x", "seed": None,
                 "raw": str(tmp_path / "gone.raw")}]
    write_datasheet(rep, sp)
    assert any("no waveform for the edges plot" in p for p in rep.problems), rep.problems
    assert "## Problems" in (tmp_path / "datasheet.md").read_text()


def test_report_reads_back_from_results_json(tmp_path):
    import json

    import pytest

    from alevel.errors import AlevelError
    from alevel.blocks.ssls.flow import load_report
    from alevel.blocks.ssls.hand import Estimate

    sp = specmod.load_spec(SSLS_TABLE)
    rep = Report("ssls", tmp_path, False, jobs=3, bbox_um=(1.0, 2.0), area_um2=2.0)
    rep.figures = specmod.check([specmod.Figure("delay", 3e-10, "s", None, "tt", 27, 1.2, "rcx", "fall",
                                                extra={"tail": True})], sp)
    rep.hand = [Estimate("k", "4", "w", "s", 1e-10, 1.5e-10, "x", "y")]
    rep.problems = ["datasheet: no waveform for the edges plot", "a real one", "an audit one"]
    rep.audit = ["an audit one"]
    (tmp_path / "results.json").write_text(json.dumps(rep.to_json()))
    back = load_report(tmp_path)
    assert back.figures[0].to_json() == rep.figures[0].to_json()
    assert back.hand[0].to_json() == rep.hand[0].to_json()
    assert back.bbox_um == (1.0, 2.0) and back.jobs == 3
    # the datasheet's own finds are made again when it is written anew
    assert back.problems == ["a real one", "an audit one"] and back.audit == ["an audit one"]
    # a partial run, or none at all, is refused with the cause
    data = rep.to_json() | {"stopped_after": "lvs"}
    (tmp_path / "results.json").write_text(json.dumps(data))
    with pytest.raises(AlevelError, match="stopped after lvs"):
        load_report(tmp_path)
    with pytest.raises(AlevelError, match="missing"):
        load_report(tmp_path / "nothing")
