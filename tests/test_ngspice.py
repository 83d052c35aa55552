"""ngspice traps (exit 0 on a failed .meas, $HOME/.spiceinit) and the raw-file reader."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from alevel.sim import ngspice
from alevel.blocks.ssls.benches import delay
from alevel.blocks.ssls.benches.delay import crossing
from alevel.errors import ToolError

from conftest import CASES


def run_case(name, tmp_path, kit, measures=(), raw=False):
    return ngspice.run((CASES / name).read_text(), tmp_path, name.removesuffix(".sp"), kit, list(measures), raw=raw,
                       temp=27.0)


def test_failed_meas_is_none_not_a_pass(tmp_path, kit):
    r = run_case("rc_step.sp", tmp_path, kit, ["t50", "never"], raw=True)
    assert r.measures["never"] is None  # ngspice printed "failed" and exited 0
    assert r.measures["t50"] == pytest.approx(1e-9 * math.log(2), rel=0.02)


def test_raw_reader_and_crossing_agree_with_the_analytic_rc(tmp_path, kit):
    r = run_case("rc_step.sp", tmp_path, kit, ["t50"], raw=True)
    w = ngspice.read_raw(r.raw)
    t_in = crossing(w["time"], w["v(in)"], 0.5, 0.0, True)
    t_out = crossing(w["time"], w["v(out)"], 0.5, 0.0, True)
    assert t_out - t_in == pytest.approx(1e-9 * math.log(2), rel=0.02)
    assert crossing(w["time"], w["v(out)"], 0.5, 0.0, False) is None  # no falling edge


def test_every_run_has_its_own_single_thread_spiceinit(tmp_path, kit, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=8\n")
    monkeypatch.setenv("HOME", str(home))
    run_case("rc_step.sp", tmp_path / "run", kit, ["t50"])
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_unknown_model_is_a_tool_error(tmp_path, kit):
    with pytest.raises(ToolError, match="ngspice"):
        run_case("bad_model.sp", tmp_path, kit)


def test_missing_end_marker_is_a_tool_error(tmp_path, kit):
    with pytest.raises(ToolError, match="did not finish"):
        run_case("no_marker.sp", tmp_path, kit)


def test_missing_raw_is_a_tool_error(tmp_path, kit):
    deck = (CASES / "rc_step.sp").read_text().replace("write rc_step.raw v(in) v(out)\n", "")
    with pytest.raises(ToolError, match="no waveform"):
        ngspice.run(deck, tmp_path, "rc_step", kit, [], raw=True, temp=27.0)


def test_truncated_raw_is_refused(tmp_path, kit):
    r = run_case("rc_step.sp", tmp_path, kit, raw=True)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(r.raw.read_bytes()[:-80])
    with pytest.raises(ToolError, match="truncated"):
        ngspice.read_raw(cut)


def test_deck_template_needs_every_value():
    with pytest.raises(ToolError, match=r"needs a value for \$"):
        ngspice.render(Path(delay.__file__).with_name("delay.sp"), lib="x")
