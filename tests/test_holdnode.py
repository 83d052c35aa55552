"""The held node VC: MPC's C-V by two methods, VC's leakage paths, its capacitance in
the schematic and the power-up coupling estimate. Each bench runs once (ff/125 C, coarse steps:
~5 s a run); the checks on their logic run on synthetic curves.
"""
from __future__ import annotations

import numpy as np
import pytest

from alevel.blocks.ssls.benches import cv, leak
from alevel.sim import cv as simcv  # the C-V method every MOS capacitor shares
from alevel.blocks.ssls import schematic as ssls
from alevel.errors import AlevelError
from alevel.primitives.mos import MosSpec
from alevel.spec import load_spec
from alevel.blocks.ssls import TABLE as SSLS_TABLE

PART = "block ssls"  # where CI counts this file's time (conftest)

CORNER, TEMP = "ff", 125  # the hold row's leakiest corner
LOAD = load_spec(SSLS_TABLE).row("delay").extra["load"]  # OUT's load, the table's, as on every bench


@pytest.fixture(scope="module")
def cv_ff(kit, tmp_path_factory):
    return cv.run(tmp_path_factory.mktemp("cv"), kit, CORNER, TEMP, step=0.1)


@pytest.fixture(scope="module")
def leak_ff(kit, tmp_path_factory):
    return leak.run(tmp_path_factory.mktemp("leak"), kit, CORNER, TEMP)


@pytest.fixture(scope="module")
def node_ff(kit, tmp_path_factory):
    d = tmp_path_factory.mktemp("vcnode")
    return d, leak.node_c(d, kit, CORNER, TEMP, step=0.3, load=LOAD)


# --------------------------------------------------------------------------- C-V
def test_two_methods_agree_and_a_wrong_one_does_not(cv_ff):
    ok, worst = simcv.agree(cv_ff.c_ac, cv_ff.c_tran)
    assert ok and worst <= simcv.AGREE, f"AC and charge methods differ by {worst:.2%}"
    assert not simcv.agree(cv_ff.c_ac, 2 * cv_ff.c_tran)[0]
    assert not simcv.agree(0.5 * cv_ff.c_ac, cv_ff.c_tran)[0]
    one_off = cv_ff.c_tran.copy()
    one_off[len(one_off) // 2] *= 1 + 2 * simcv.AGREE  # one bias point wrong is enough to fail
    assert not simcv.agree(cv_ff.c_ac, one_off)[0]


def test_agree_refuses_curves_of_other_points():
    with pytest.raises(AlevelError, match="different lengths"):
        simcv.agree(np.ones(3), np.ones(4))
    assert simcv.agree(np.ones(3), np.array([1, np.nan, 1]))[0] is False


def test_hold_bias_c_against_the_gate_area(cv_ff, kit):
    spec = ssls.Sizes().specs["MPC"]
    cox = simcv.model_facts(kit, "p").cox
    assert 7.5e-15 < cox < 9e-15, f"Cox {cox * 1e15:.2f} fF/um^2 from the kit's toxe"  # hand: ~8.4
    est = simcv.cox_area(spec, kit)
    assert est == pytest.approx(cox * 16.0)
    # strong inversion (VC = 0, Vgb = -1.8 V): close to the whole oxide, less the inversion layer's
    # own depth (BSIM4 capmod 2); above 1.0 the C would be counted twice or the area wrong
    assert 0.85 < cv_ff.c_at(0.0) / est < 1.0
    # the hold bias (Vgb = -0.6 V) is depletion: Cox in series with the depletion layer, never less
    # than the deep-depletion floor (~0.15 Cox here) nor more than the oxide
    for v in (cv.VC_HOLD, cv.VC_FALL):
        assert 0.15 < cv_ff.c_at(v) / est < 1.0, v
    assert cv_ff.c_at(cv.VC_HOLD) < 0.6 * cv_ff.c_at(0.0)


def test_c_at_interpolates_inside_the_sweep_only():
    c = cv.CV("tt", 27, ssls.Sizes().specs["MPC"], 1.8, np.array([0.0, 1.0, 1.8]),
              np.array([10.0, 20.0, 40.0]), np.array([11.0, 21.0, 41.0]))
    assert c.c_at(1.0) == 20.0 and c.c_at(0.5) == 15.0 and c.c_at(1.4, "tran") == pytest.approx(31.0)
    assert cv.c_at(c, 1.8) == 40.0
    assert list(c.c_at([0.0, 1.8])) == [10.0, 40.0]
    with pytest.raises(AlevelError, match="outside"):
        c.c_at(1.9)
    with pytest.raises(AlevelError, match="unknown C-V method"):
        c.c_at(1.0, "qv")


def test_bias_points_hold_the_quoted_biases():
    pts = cv.bias_points(0.1)
    assert pts[0] == 0 and pts[-1] == pytest.approx(1.8)
    assert cv.VC_HOLD in pts and cv.VC_FALL in pts and np.all(np.diff(pts) > 0)
    with pytest.raises(AlevelError, match="step"):
        cv.bias_points(0)


def test_a_resized_mpc_goes_into_the_deck(tmp_path, kit):
    spec = MosSpec("p", 2.0, 3.0)
    cell = simcv.write_devices(tmp_path / "mpc.spice", {"MPC": spec}, kit)["MPC"]
    text = cv.deck("tt", 27, kit, tmp_path / "mpc.spice", cell, spec, cv.bias_points(0.3), 1.8, "x.raw")
    assert "W 2 L 3" in text and "$" not in text.replace("$&", "").replace("$v", "")
    assert "w='2' l='3'" in (tmp_path / "mpc.spice").read_text()
    assert ".options minbreak=1e-13" in text and "PWL" in text  # the ramp is a PWL source
    assert cell.param("mpc", "id") == "@m.xmpc.xx.msky130_fd_pr__pfet_01v8[id]"


@pytest.mark.parametrize("corner", ["typ", "ff_mm", "TT"])
def test_unknown_corner_is_refused(tmp_path, kit, corner):
    for call in (lambda: cv.run(tmp_path, kit, corner, 27), lambda: leak.run(tmp_path, kit, corner, 27),
                 lambda: leak.node_c(tmp_path, kit, corner, 27, load=LOAD)):
        with pytest.raises(AlevelError, match=f"unknown corner '{corner}'.*tt, ss, ff, sf, fs"):
            call()
    assert not list(tmp_path.iterdir())  # refused before anything was written or run


# --------------------------------------------------------------------------- leakage
def test_leakage_signs_in_hold(leak_ff):
    p = leak_ff.paths
    assert set(p) == {"mp3_channel", "mp3_junction", "mpc_gate", "mn3_gate"}
    # MP3's drain junction in the VDDH well: reverse biased by 0.6 V, it charges VC up
    assert p["mp3_junction"] > 1e-12
    # MP3's channel bleeds VC towards IN (low); off by 0.6 V the wrong way it is far below the junction
    assert p["mp3_channel"] < 0 and abs(p["mp3_channel"]) < 1e-6 * p["mp3_junction"]
    # the two-bias split agrees: what the hold bias draws beyond the junction alone is below resolution
    assert abs(leak_ff.channel_by_difference["mp3_channel"]) < 1e-3 * p["mp3_junction"]
    # the kit's models carry no gate tunnelling (igcmod = igbmod = 0): the gate paths are nothing
    assert abs(p["mpc_gate"]) < 1e-3 * p["mp3_junction"] and abs(p["mn3_gate"]) < 1e-3 * p["mp3_junction"]
    # ngspice's gmin (1e-12 S) across the junction adds ~0.6 pA at 0.6 V
    extra = leak_ff.paths_bench["mp3_junction"] - p["mp3_junction"]
    assert extra == pytest.approx(1e-12 * (1.8 - leak_ff.vc), rel=0.05)
    assert leak_ff.total() > 0 and leak_ff.total(True) > leak_ff.total()


def test_mpc_c_is_the_same_in_both_benches(cv_ff, leak_ff):
    assert leak_ff.caps["MPC"] == pytest.approx(cv_ff.c_at(cv.VC_HOLD), rel=0.01)
    assert leak_ff.caps["MN3"] > leak_ff.caps["MP3"] > 0


def test_droop():
    assert leak.droop(7e-12, 50e-15) == pytest.approx(0.014)
    assert leak.droop(-7e-12, 50e-15, 1e-6) == pytest.approx(-1.4e-4)
    with pytest.raises(AlevelError, match="positive"):
        leak.droop(1e-12, 0.0)


# --------------------------------------------------------------------------- VC in the schematic
def test_vc_in_the_schematic(node_ff, leak_ff):
    run_dir, nc = node_ff
    assert "set num_threads=1" in (run_dir / ".spiceinit").read_text()  # one thread a run (ngspice.run)
    p = nc.at(1.8, cv.VC_HOLD)
    # every AC current from VC returns through a source: the parts add up to the whole
    assert p["c_vddh"] + p["c_in"] + p["c_vss"] == pytest.approx(p["c_vc"], rel=1e-3)
    # the schematic has no wiring: VC's C is its devices' own, as leak.py sums them one by one
    assert p["c_vc"] == pytest.approx(leak_ff.c_parts, rel=0.01)
    assert 0.8 * p["c_vc"] < p["c_x"] < p["c_vc"]  # MPC couples VC mostly to VDDH
    est = leak.powerup_estimates(nc)
    for k, v in est.items():
        assert 0.85 * 1.8 < v < 1.8, (k, v)


def test_ratio_interpolates_between_rows():
    vh = np.array([0.0, 1.0, 1.0])
    vc = np.array([0.0, 0.0, 1.0])
    nc = leak.NodeC("tt", 27, vh, vc, c_vc=np.array([10.0, 10.0, 10.0]), c_vddh=np.zeros(3), c_in=np.zeros(3),
                    c_vss=np.zeros(3), c_x=np.array([10.0, 8.0, 6.0]))
    assert nc.ratio(1.0, 0.5) == pytest.approx(0.7)
    assert nc.ratio(0.5, 0.0) == pytest.approx(0.9)
    with pytest.raises(AlevelError, match="no VC capacitance point"):
        nc.at(1.8, 1.2)
