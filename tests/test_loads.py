"""The load on OUT, read back from each deck (alevel.sim.loads.read / audit) and measured from the
charge the load capacitor took (loads.from_charge, plan.load_checks): every side of the table's
20 fF just past the tolerance, a deck the reader cannot judge, one run of many wrong, and every
deck the benches really render.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import TABLE as SSLS_TABLE
from alevel.blocks.ssls.benches import common, delay, held, pattern, plan, static
from alevel.blocks.ssls.benches.common import Case
from alevel.sim import loads

PART = "block ssls"  # where CI counts this file's time (conftest)

SP = specmod.load_spec(SSLS_TABLE)
WANT = SP.row("delay").extra["load"]  # the table's 20 fF
PORTS = "in out vddh vss"


def dut(folder: Path, ports: str = PORTS, name: str = "ssls") -> Path:
    p = folder / "dut.spice"
    p.write_text(f".subckt {name} {ports}\nM1 out in vss vss nfet w=1 l=0.15\n.ends {name}\n")
    return p


def deck(folder: Path, body: str, ports: str = PORTS, name: str = "run.sp") -> Path:
    """A bench deck around a DUT file; `body` holds the lines under test."""
    d = dut(folder, ports)
    p = folder / name
    p.write_text(f"* bench\n.lib \"kit.lib\" tt\n.include \"{d}\"\nVvddh vddh 0 1.8\nVvss vss 0 0\n"
                 f"Vin in 0 PWL(0 0 1n 1.2)\n{body}\n.tran 1p 1n\n.control\nrun\nlet out = 1\n"
                 "write x.raw v(out)\n.endc\n.end\n")
    return p


def one(folder: Path, body: str, **kw) -> loads.Found:
    (f,) = loads.read(deck(folder, body, **kw), "ssls", "OUT")
    return f


# --------------------------------------------------------------------------- read back
@pytest.mark.parametrize("value, farads", [("2e-14", 20e-15), ("20f", 20e-15), ("20fF", 20e-15), ("0.02p", 20e-15),
                                           ("1e-14", 10e-15)])
def test_the_load_is_read_in_any_spice_unit(tmp_path, value, farads):
    f = one(tmp_path, f"Xdut in out vddh vss ssls\nCload out 0 {value}")
    assert not f.problems and f.farads == pytest.approx(farads) and f.net == "out"


def test_the_output_is_found_by_the_dut_files_port_order(tmp_path):
    """The R+C netlist orders its ports differently: the X line's third node is OUT here."""
    f = one(tmp_path, "Xdut vss in n7 vddh ssls\nCload n7 0 20f\nCwrong out 0 20f", ports="vss in out vddh")
    assert not f.problems and f.net == "n7" and f.farads == pytest.approx(WANT)


def test_a_net_held_by_a_source_to_upper_case_ground_counts_as_held(tmp_path):
    f = one(tmp_path, "Xdut in out vddh vss ssls\nVx vx GND 1\nCload out vx 20f")
    assert not f.problems and f.farads == pytest.approx(WANT)


def test_loads_add_up_through_probes_and_to_a_supply(tmp_path):
    """A 0 V source is a wire; a capacitor to a net that a source holds (VDDH) loads OUT too."""
    f = one(tmp_path, "Xdut in out vddh vss ssls\nVprobe out o2 0\nC1 o2 0 15f\nC2 out vddh 5f\nVp2 o2 o3 dc 0\nC3 o3 vss 1f")
    assert not f.problems and f.farads == pytest.approx(21e-15), f.parts


@pytest.mark.parametrize("body, words", [
    ("Xdut in out vddh vss ssls\nRload out x 1k\nCload x 0 20f", "not a capacitor"),
    ("Xdut in out vddh vss ssls\nCload out x 20f", "which no voltage source holds"),
    ("Xdut in out vddh vss ssls\nCload out 0 {cl}", "is not a number"),
    ("Xdut in out vddh vss ssls\nCload out 0 20f m=2", "words the reader does not judge"),
    ("Xdut in out vddh vss ssls\nCload out 0 10f\nXload out 0 capsub", "not a capacitor"),
    ("Xdut in out vddh vss ssls\nXdut2 in out vddh vss ssls\nCload out 0 20f", "another instance of ssls"),
    ("Xdut in out vddh vss ssls\nVshort out 0 0\nCload out 0 20f", "tied to a source or to ground"),
    ("Xdut in out vddh vss ssls\nIpull out 0 1u\nCload out 0 20f", "not a capacitor"),
    ("Xdut in out vddh ssls\nCload out 0 20f", "has 3 nodes for the 4 ports"),
    ("Xdut in out vddh out ssls\nCload out 0 20f", "is also its port vss"),
    ("Xdut in out vddh vss ssls\nVdrive out 0 PWL(0 0 1n 1.8)\nCload out 0 20f", "tied to a source or to ground"),
    ("Xdut in out vddh vss ssls\nCload out GND 20f\nVshort out 0 dc 0", "tied to a source or to ground"),
])
def test_anything_the_reader_cannot_judge_on_out_is_a_problem(tmp_path, body, words):
    found = loads.read(deck(tmp_path, body), "ssls", "OUT")
    assert all(f.problems for f in found) and any(words in p for f in found for p in f.problems), found


def test_the_control_block_and_subckt_bodies_are_not_elements(tmp_path):
    """`let out = 1` in .control, and a capacitor on a net named out inside a .subckt, load nothing."""
    f = one(tmp_path, "Xdut in out vddh vss ssls\nCload out 0 20f\n.subckt other out b\nCx out b 5f\n.ends other")
    assert not f.problems and f.farads == pytest.approx(WANT)


@pytest.mark.parametrize("body, include, words", [
    ("Cload out 0 20f", True, "has no instance of ssls"),
    ("Xdut in out vddh vss ssls\nCload out 0 20f", False, "through 0 files"),
])
def test_a_deck_without_the_cell_is_a_problem(tmp_path, body, include, words):
    p = deck(tmp_path, body)
    if not include:
        p.write_text(p.read_text().replace(".include", "* no include"))
    (f,) = loads.read(p, "ssls", "OUT")
    assert any(words in x for x in f.problems), f.problems


def test_a_missing_include_is_a_problem(tmp_path):
    p = deck(tmp_path, "Xdut in out vddh vss ssls\nCload out 0 20f")
    p.write_text(p.read_text().replace("dut.spice", "gone.spice"))
    (f,) = loads.read(p, "ssls", "OUT")
    assert f.problems and "does not exist" in f.problems[0]


def _runs(tmp_path: Path, values: list[str]) -> list[tuple[str, Path]]:
    runs = []
    for k, v in enumerate(values):
        d = tmp_path / f"run{k}"
        d.mkdir()
        deck(d, f"Xdut in out vddh vss ssls\nCload out 0 {v}", name=f"run{k}.sp")
        runs.append((f"run{k}", d))
    return runs


@pytest.mark.parametrize("factor", [1 - 1.01 * loads.LOAD_REL, 1 + 1.01 * loads.LOAD_REL, 0.5, 0.0])
def test_one_run_of_many_just_past_the_tolerance_is_named_alone(tmp_path, factor):
    values = [f"{WANT:g}"] * 4
    values[2] = f"{WANT * factor:.8g}"
    n, probs = loads.audit(_runs(tmp_path, values), "ssls", "OUT", WANT, "delay")
    assert n == 3 and len(probs) == 1, probs
    assert probs[0].startswith("load: run run2:") and "the table's delay row 20 fF" in probs[0]


@pytest.mark.parametrize("factor", [1 - 0.99 * loads.LOAD_REL, 1 + 0.99 * loads.LOAD_REL])
def test_a_load_within_the_tolerance_holds_on_either_side(tmp_path, factor):
    n, probs = loads.audit(_runs(tmp_path, [f"{WANT * factor:.8g}", f"{WANT:g}"]), "ssls", "OUT", WANT, "delay")
    assert (n, probs) == (2, [])


def test_a_run_without_a_deck_is_a_problem(tmp_path):
    (tmp_path / "empty").mkdir()
    n, probs = loads.audit([("empty", tmp_path / "empty")], "ssls", "OUT", WANT, "delay")
    assert n == 0 and probs and "left no deck" in probs[0]


def test_a_deck_without_its_load_is_a_problem(tmp_path):
    d = tmp_path / "r"
    d.mkdir()
    deck(d, "Xdut in out vddh vss ssls")
    n, probs = loads.audit([("r", d)], "ssls", "OUT", WANT, "delay")
    assert n == 0 and "with 0 fF (nothing)" in probs[0]


# --------------------------------------------------------------------------- every deck the benches render
@pytest.fixture(scope="module")
def rendered(kit, tmp_path_factory) -> list[tuple[str, Path]]:
    """Every deck of CI's short form, rendered (not run) around a stand-in DUT file with the
    schematic's ports, each in its own folder as the flow writes them."""
    root = tmp_path_factory.mktemp("decks")
    d = dut(root)
    settle = SP.row("delay").limit
    runs = []
    for c in plan.cases(SP, {"sch": d}, short=True):
        if c.bench == "delay":
            text = delay.deck(c, kit)
        elif c.bench == "static":
            text = static.deck(c, kit)
        elif c.bench == "pattern":
            text = pattern.deck(c, kit)
        else:
            text = held.deck(c, kit, settle)
        f = root / c.name
        f.mkdir(exist_ok=True)
        (f / f"{c.name}.sp").write_text(text)
        runs.append((c.name, f))
    return runs


def test_every_rendered_deck_loads_out_with_the_tables_load(rendered):
    n, probs = loads.audit(rendered, "ssls", "OUT", WANT, "delay")
    assert probs == []
    static_checks = sum(name.startswith("static_check") for name, _ in rendered)
    assert n == len(rendered) + static_checks  # the .op check holds two copies of the cell
    assert {name.split("_")[0] for name, _ in rendered} == set(plan.BENCHES)


def test_one_rendered_deck_changed_is_named_alone(rendered, tmp_path):
    """A copy of CI's decks with one hold deck's load a hair past the tolerance: only it is named."""
    runs = []
    victim = next(name for name, _ in rendered if name.startswith("hold_sch"))
    for name, f in rendered:
        g = tmp_path / name
        g.mkdir()
        text = (f / f"{name}.sp").read_text()
        if name == victim:
            assert f"Cload out 0 {WANT:g}\n" in text
            text = text.replace(f"Cload out 0 {WANT:g}\n", f"Cload out 0 {WANT * (1 + 1.01 * loads.LOAD_REL):.8g}\n")
        (g / f"{name}.sp").write_text(text)
        runs.append((name, g))
    n, probs = loads.audit(runs, "ssls", "OUT", WANT, "delay")
    assert len(probs) == 1 and probs[0].startswith(f"load: run {victim}:") and "20.02 fF" in probs[0], probs


def test_every_waveform_deck_saves_the_loads_current(rendered):
    """The charge check reads Cload's current: every deck with a waveform saves and writes it."""
    for name, f in rendered:
        text = (f / f"{name}.sp").read_text()
        if name.startswith("static_check"):
            assert "@cload[i]" not in text  # .op: no waveform, no charge
            continue
        assert "write" in text and text.count("@cload[i]") >= 2, name


# --------------------------------------------------------------------------- from the charge
def wave(c: float, t_edge: float = 1e-9, rise: float = 0.3e-9, v: float = 1.8, n: int = 400):
    """OUT rising from 0 to v over `rise` into a capacitor c, its current on the same time points."""
    t = np.linspace(0, 4e-9, n)
    vv = np.clip((t - t_edge) / rise, 0, 1) * v
    return t, np.gradient(vv, t) * c, vv


@pytest.mark.parametrize("c", [20e-15, 10e-15, 2e-15])
def test_the_charge_gives_back_the_capacitance(c):
    t, i, v = wave(c)
    assert loads.from_charge(t, i, v, 0.5e-9, 3e-9) == pytest.approx(c, rel=1e-2)
    assert loads.from_charge(t, -i, 1.8 - v, 0.5e-9, 3e-9) == pytest.approx(c, rel=1e-2)  # a falling edge


def test_no_swing_or_a_window_outside_the_run_tells_nothing():
    t, i, v = wave(20e-15)
    assert loads.from_charge(t, i, v, 2e-9, 3e-9) is None  # OUT settled: no swing
    assert loads.from_charge(t, i, v, 0.5e-9, 5e-9) is None  # past the run's end
    assert loads.from_charge(t, i, v, 0.5e-9, t[-1] * (1 + 1e-12)) is not None  # tstop to rounding


class _R:
    """A run as load_checks reads it: its case, its loads, and its own figures (every edge came)."""

    def __init__(self, case: Case, c_load: dict, meas: dict | None = None):
        self.case, self.c_load = case, c_load
        self.meas = meas or {"tplh": 3e-10, "tphl": 3e-10, "out_high": 1.8, "out_low": 0.0}
        self.edges = [pattern.Edge(0, True, 1.2, 3e-10), pattern.Edge(7, False, 1.2, 3e-10)]


def _case(bench: str = "delay", method: str = "main") -> Case:
    return Case(bench, "tt", 27, "sch", Path("x"), method=method)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, agree", [(1 - 1.01 * plan.AGREE["load"][0], False), (1 + 1.01 * plan.AGREE["load"][0], False),
                                           (1 - 0.99 * plan.AGREE["load"][0], True), (1 + 0.99 * plan.AGREE["load"][0], True)])
def test_the_charge_check_one_edge_of_many_just_past_either_side(edge, factor, agree):
    good = {"rise": WANT, "fall": WANT}
    results = [_R(_case(b), dict(good)) for b in ("delay", "pattern", "powerup", "hold", "static")]
    results[3].c_load[edge] = WANT * factor
    cs = plan.load_checks(results, SP)
    assert len(cs) == 10
    bad = [c for c in cs if not c["agree"]]
    assert (bad == []) == agree
    if not agree:
        assert len(bad) == 1 and f"{edge} edge, hold" in bad[0]["what"]
        assert plan.check_problem(bad[0]).startswith("independent check disagrees (load)")


@pytest.mark.parametrize("bench", ["delay", "static", "pattern", "powerup", "hold"])
def test_a_run_that_measured_no_load_disagrees_and_the_op_check_measures_none(bench):
    cs = plan.load_checks([_R(_case(bench), {}), _R(_case("static", "check"), {})], SP)
    assert len(cs) == 2 and not any(c["agree"] for c in cs) and {c["missing"] for c in cs} == {"value"}
    assert all(plan.check_problem(c) for c in cs)


@pytest.mark.parametrize("bench", ["delay", "static", "pattern", "powerup", "hold"])
@pytest.mark.parametrize("gone", ["rise", "fall"])
def test_no_charge_where_out_never_moved_is_not_compared(bench, gone):
    """OUT never made the edge (the stretch row at fs/-40 C, VDDL 1.0 V; a design-window point whose
    latch never flips): no charge can tell the load; not compared. The other edge, with no charge
    and a full swing, still disagrees; so does a swing just past the threshold with no charge."""
    other = "fall" if gone == "rise" else "rise"
    r = _R(_case(bench), {gone: None, f"{gone}_swing": 0.99 * loads.SWING_MIN, other: None, f"{other}_swing": -1.8})
    cs = {c["what"].split(" edge,")[0].split()[-1]: c for c in plan.load_checks([r], SP)}
    assert cs[gone]["missing"] == "both" and plan.check_problem(cs[gone]) is None and "not compared" in cs[gone]["what"]
    assert cs[other]["missing"] == "value" and plan.check_problem(cs[other])
    r = _R(_case(bench), {gone: None, f"{gone}_swing": -1.01 * loads.SWING_MIN, other: WANT, f"{other}_swing": 1.8})
    cs = {c["what"].split(" edge,")[0].split()[-1]: c for c in plan.load_checks([r], SP)}
    assert cs[gone]["missing"] == "value" and plan.check_problem(cs[gone]) and cs[other]["agree"]


def test_a_run_with_no_swing_recorded_disagrees():
    """No swing recorded (the deck saved no load current): a disagreement, never a skip."""
    cs = plan.load_checks([_R(_case(), {"rise": None, "rise_swing": None, "fall": None})], SP)
    assert all(c["missing"] == "value" and plan.check_problem(c) for c in cs)


def test_the_charge_check_uses_the_tables_load():
    assert "20 fF against the table's 20 fF" in plan.load_checks([_R(_case(), {"rise": WANT, "fall": WANT})], SP)[0]["what"]
    assert WANT == 20e-15  # the brief's "into 20 fF" (test_spec holds the table to the brief)


def test_charge_loads_without_the_current_measures_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(common.ngspice, "read_raw", lambda raw: {"time": np.arange(3.0), "v(out)": np.zeros(3)})
    assert common.charge_loads(tmp_path / "x.raw", {"rise": (0.0, 1.0)}) == {"rise": None, "rise_swing": None}


def test_charge_loads_gives_the_swing_beside_the_load(tmp_path, monkeypatch):
    t, i, v = wave(20e-15)
    monkeypatch.setattr(common.ngspice, "read_raw", lambda raw: {"time": t, "v(out)": v, common.PROBE: i})
    got = common.charge_loads(tmp_path / "x.raw", {"rise": (0.5e-9, 3e-9), "flat": (2e-9, 3e-9)})
    assert got["rise"] == pytest.approx(20e-15, rel=1e-2) and got["rise_swing"] == pytest.approx(1.8)
    assert got["flat"] is None and got["flat_swing"] == pytest.approx(0.0)
