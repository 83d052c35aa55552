"""The temperature a run simulated at, read back from ngspice's log (alevel.sim.ngspice.temp_problem,
alevel.sim.temps) and from its deck (an element's own temp= or dtemp=), and every binding row
measured at the temperature the table binds it (alevel.spec.uncovered): just past the tolerance on
either side, one analysis or run of many off, a log or deck missing or garbled, real ngspice runs.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import TABLE as SSLS_TABLE
from alevel.errors import ToolError
from alevel.sim import ngspice, temps

from conftest import CASES

PART = "block ssls"  # where CI counts this file's time (conftest)

SP = specmod.load_spec(SSLS_TABLE)
TOL = ngspice.TEMP_TOL


def log(*temps_: float | str) -> str:
    lines = ["Note: No compatibility mode selected!", "Circuit: * bench"]
    lines += [f"Doing analysis at TEMP = {t if isinstance(t, str) else f'{t:f}'} and TNOM = 27.000000" for t in temps_]
    return "\n".join(lines + ["ALEVEL_SIM_DONE"]) + "\n"


# --------------------------------------------------------------------------- the log
@pytest.mark.parametrize("got, ok", [(125.0, True), (125 + 0.9 * TOL, True), (125 - 0.9 * TOL, True),
                                     (125 + 1.1 * TOL, False), (125 - 1.1 * TOL, False), (27.0, False)])
def test_the_reported_temperature_just_past_either_side(got, ok):
    why = ngspice.temp_problem(log(got), 125.0)
    assert (why is None) is ok, why
    if not ok:
        assert f"at {got:g} C, not at the 125 C the run names" in why


@pytest.mark.parametrize("where", [0, 1, 2])
def test_one_analysis_of_several_at_another_temperature_is_named(where):
    ts = [125.0, 125.0, 125.0]
    ts[where] = 27.0
    why = ngspice.temp_problem(log(*ts), 125.0)
    assert why and "1 of its 3 analyses at 27 C" in why


@pytest.mark.parametrize("text, words", [
    (log(), "no analysis temperature"),  # nothing ran, or ngspice no longer says
    ("", "no analysis temperature"),
    (log("1.25e+02x"), "cannot be read"),  # a garbled line is no reading
])
def test_a_log_that_tells_no_temperature_is_a_problem(text, words):
    why = ngspice.temp_problem(text, 125.0)
    assert why and words in why


def test_a_run_at_its_temperature_reads_back_and_another_fails(tmp_path, kit):
    deck = (CASES / "rc_step.sp").read_text()
    r = ngspice.run(deck, tmp_path / "a", "rc_step", kit, ["t50"], temp=27.0)  # no .temp: ngspice's 27 C
    assert r.temps and set(r.temps) == {27.0}  # a .tran reports its operating point and itself
    with pytest.raises(ToolError, match=r"temp: .*at 27 C, not at the 125 C"):
        ngspice.run(deck, tmp_path / "b", "rc_step", kit, ["t50"], temp=125.0)
    hot = deck.replace(".tran", ".temp 125\n.tran", 1)
    assert set(ngspice.run(hot, tmp_path / "c", "rc_step", kit, ["t50"], temp=125.0).temps) == {125.0}
    # a control block's `option temp` after the deck's .temp is what ngspice runs at
    moved = hot.replace(".control\n", ".control\noption temp=27\n", 1)
    with pytest.raises(ToolError, match="at 27 C"):
        ngspice.run(moved, tmp_path / "d", "rc_step", kit, ["t50"], temp=125.0)


# --------------------------------------------------------------------------- a run's folder
def run_folder(folder: Path, name: str, body: str = "", logged: str | None = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(".subckt ssls in out vddh vss\nR1 in out 1k\n.ends ssls\n")
    (folder / f"{name}.sp").write_text(f"* bench\n.include \"dut.spice\"\n.temp 125\nXdut in out vddh vss ssls\n"
                                       f"Cload out 0 20f\n{body}\n.control\nrun\noption temp=125\n.endc\n.end\n")
    (folder / f"{name}.log").write_text(log(125.0) if logged is None else logged)
    return folder


def test_a_run_at_its_temperature_has_no_problem(tmp_path):
    assert temps.read("r", 125.0, run_folder(tmp_path, "r")) == []


@pytest.mark.parametrize("body", ["Rx out 0 1k dtemp=-98", "Rx out 0 1k temp=27", "Rx out 0 1k dtemp = 5",
                                  "Xdrv in out vddh vss ssls DTEMP=1"])
def test_an_element_with_its_own_temperature_is_named(tmp_path, body):
    (p,) = temps.read("r", 125.0, run_folder(tmp_path, "r", body))
    assert p.startswith("temp: run r: r.sp line") and "sets its own temperature" in p and "125 C" in p


def test_an_element_in_an_included_file_is_read_too(tmp_path):
    f = run_folder(tmp_path, "r")
    (f / "dut.spice").write_text(".subckt ssls in out vddh vss\nR1 in out 1k dtemp=10\n.ends ssls\n")
    (p,) = temps.read("r", 125.0, f)
    assert "dut.spice line 2: R1 sets its own temperature (dtemp=10)" in p


@pytest.mark.parametrize("gone, words", [(".log", "no ngspice log"), (".sp", "no deck")])
def test_a_run_without_its_log_or_deck_is_a_problem(tmp_path, gone, words):
    f = run_folder(tmp_path, "r")
    (f / f"r{gone}").unlink()
    probs = temps.read("r", 125.0, f)
    assert probs and words in probs[-1]


def test_a_missing_include_is_a_problem(tmp_path):
    f = run_folder(tmp_path, "r")
    (f / "dut.spice").unlink()
    (p,) = temps.read("r", 125.0, f)
    assert "does not exist" in p


@pytest.mark.parametrize("off", [125 + 1.1 * TOL, 125 - 1.1 * TOL, 27.0])
def test_one_run_of_many_off_is_named_alone(tmp_path, off):
    runs = [(f"r{k}", 125.0, run_folder(tmp_path / f"r{k}", f"r{k}", logged=log(off if k == 2 else 125.0)))
            for k in range(4)]
    n, probs = temps.audit(runs)
    assert n == 4 and len(probs) == 1 and probs[0].startswith("temp: run r2: ngspice ran 1 of its 1 analyses at")


# --------------------------------------------------------------------------- coverage
def figures(temp_of=lambda row, k, t: t, skip=()) -> list[specmod.Figure]:
    """Every binding row's figure at every CI corner on both netlists, at the row's own temperature."""
    out = []
    for row in (r for r in SP.rows.values() if r.binding):
        t_row = row.extra.get("temp")
        for k, t in SP.ci_corners:
            for nl in ("sch", "rcx"):
                t_fig = temp_of(row.id, k, t_row if t_row is not None else t)
                if (row.id, k, nl) not in skip:
                    out.append(specmod.Figure(row.id, 1.0, "", None, k, t_fig, 1.2, nl, "x"))
    return out


def uncovered(figs):
    return specmod.uncovered(SP, figs, SP.ci_corners, ["sch", "rcx"], SP.conditions["drive"])


def test_every_row_at_its_temperature_is_covered():
    assert uncovered(figures()) == []


@pytest.mark.parametrize("row", ["static_current", "hold"])
def test_a_row_measured_at_the_corners_temperature_not_its_own_is_named(row):
    """The row binds at 125 C: its ff figure is there at 125 C (ff's CI temperature), the other corners'
    at their own corner temperatures (27, -40) instead of 125 C."""
    ci = dict(SP.ci_corners)
    probs = uncovered(figures(temp_of=lambda r, k, t: ci[k] if r == row else t))
    assert len(probs) == 1 and probs[0].startswith(f"coverage: row {row!r} has no figure at ")
    assert "(the row binds at 125 C)" in probs[0] and "tt/125C/sch" in probs[0] and "ff/125C" not in probs[0]


@pytest.mark.parametrize("skip", [("static_current", "ff", "rcx"), ("delay", "tt", "sch"), ("input_current", "fs", "sch")])
def test_one_missing_figure_of_many_is_named_alone(skip):
    probs = uncovered(figures(skip=[skip]))
    assert len(probs) == 1 and f"row {skip[0]!r}" in probs[0] and f"{skip[1]}/" in probs[0] and skip[2] in probs[0]


def test_mismatch_samples_and_other_drives_do_not_stand_in():
    figs = figures(skip=[("delay", "ss", "sch")])
    figs.append(specmod.Figure("delay", 1.0, "", None, "ss_mm#1", -40, 1.2, "sch", "x"))
    figs.append(specmod.Figure("delay", 1.0, "", None, "ss", -40, 1.2, "sch", "x", drive="ideal"))
    assert len(uncovered(figs)) == 1
