"""Which netlist a figure was simulated on (alevel.signoff.views): the R+C netlist's own check, and the
audit of every run's decks against the sign-off's record of its views. Hand-written netlists in
tests/cases (views_*.spice) and run folders made here; the flow's own use of both is held by
test_flow.py (CI's run) and by the planted faults that break the flow where it chooses, writes or
includes a view (tests/faults/ssls/*view*, test_faults.py; the checker's case c-rcx-view, test_cases.py).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from alevel.errors import AlevelError, ToolError
from alevel.signoff import views

PART = "sign-off: views"  # where CI counts this file's time (conftest)

CASES = Path(__file__).parent / "cases"
CELL = "inv2"
PORTS = ("A", "Y", "VDD", "VSS")


@pytest.fixture
def files(tmp_path):
    """The three views as a sign-off would leave them, and its record of them."""
    out = {}
    for label, name in (("sch", "views_sch.spice"), ("lvs", "views_lvs.spice"), ("rcx", "views_rcx.spice")):
        out[label] = tmp_path / f"{CELL}.{label}.spice"
        shutil.copy(CASES / name, out[label])
    rec = views.record({"schematic": str(out["sch"]), "lvs_netlist": str(out["lvs"]), "rcx_netlist": str(out["rcx"])})
    return out, rec


def edited(tmp_path: Path, src: Path, old: str, new: str, name: str = "edited.spice") -> Path:
    text = src.read_text()
    assert old in text, old
    p = tmp_path / name
    p.write_text(text.replace(old, new, 1))
    return p


# --------------------------------------------------------------------------- the R+C netlist's own check
def test_the_rcx_netlist_is_the_extraction_of_the_lvs_layout(files):
    f, _ = files
    assert views.rcx_problems(f["rcx"], f["lvs"], CELL, PORTS) == []
    facts = views.rcx_facts(f["rcx"], CELL)
    assert facts == {"capacitors": 4, "nonzero_capacitors": 3, "cap_sum_fF": pytest.approx(1.86), "resistors": 3,
                     "transistors": 4, "subckts": 1}


def test_transistors_are_flattened_through_subcircuits(files):
    f, _ = files
    want = {("sky130_fd_pr__nfet_01v8", 0.42, 0.15): 2, ("sky130_fd_pr__pfet_01v8", 1.0, 0.15): 2}
    assert views.transistors(f["lvs"], CELL) == want
    assert views.transistors(f["rcx"], CELL) == want


@pytest.mark.parametrize("old, new", [
    ("w=0.42 l=0.15", "w=0.43 l=0.15"),  # one device's W one grid step up (the first of the two nfets)...
    ("w=0.42 l=0.15", "w=0.41 l=0.15"),  # ...and down
    ("w=1 l=0.15", "w=1 l=0.16"),  # one device's L
])
def test_a_transistor_other_than_lvs_fails_in_either_netlist(files, tmp_path, old, new):
    f, _ = files
    probs = views.rcx_problems(edited(tmp_path, f["rcx"], old, new), f["lvs"], CELL, PORTS)
    assert len(probs) == 1 and "not those of the layout that passed LVS" in probs[0], probs
    # the same change on the LVS side (in its subcircuit: both instances) fails the same way
    probs = views.rcx_problems(f["rcx"], edited(tmp_path, f["lvs"], old, new, "lvs_edited.spice"), CELL, PORTS)
    assert len(probs) == 1 and "in LVS" in probs[0], probs


def test_a_transistor_missing_or_extra_fails(files, tmp_path):
    f, _ = files
    gone = edited(tmp_path, f["rcx"], "X2 Y.t2 A.t2 VSS.t2 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 "
                  "w=0.42 l=0.15\n", "")
    probs = views.rcx_problems(gone, f["lvs"], CELL, PORTS)
    assert len(probs) == 1 and "nfet_01v8 W 0.42 L 0.15: 1 in the R+C netlist, 2 in LVS" in probs[0], probs
    one = edited(tmp_path, f["lvs"], "Xinv_1 A Y VDD VSS inv\n", "", "lvs_one.spice")
    probs = views.rcx_problems(f["rcx"], one, CELL, PORTS)
    assert len(probs) == 1 and "2 in the R+C netlist, 1 in LVS" in probs[0], probs


@pytest.mark.parametrize("what, old, new, words", [
    ("no C lines", "C0 A Y 0.21f\nC1 Y VSUBS 0.45f\nC2 A VDD 0\nC3 VDD VSUBS 1.2f $ **FLOATING\n", "",
     "no parasitic capacitance"),
    ("every C of 0", "C0 A Y 0.21f\nC1 Y VSUBS 0.45f\nC2 A VDD 0\nC3 VDD VSUBS 1.2f", "C0 A Y 0\nC1 Y VSUBS 0\nC2 A VDD 0\n"
     "C3 VDD VSUBS 0", "no parasitic capacitance"),
    ("no R lines", "R0 A A.t0 12.5\nR1 Y Y.t0 20\nR2 Y.t0 Y.t1 8\n", "", "no parasitic resistor"),
    ("not Magic's netlist of the cell", "* NGSPICE file created from inv2.ext", "* NGSPICE file created from inv3.ext",
     "does not open as Magic's netlist of inv2"),
    ("a second subckt", ".ends\n", ".ends\n.subckt other A\n.ends\n", "not one flat .subckt inv2"),
    ("another port", ".subckt inv2 A Y VDD VSS", ".subckt inv2 A Y VDD VSS EN", "the cell declares A Y VDD VSS"),
    ("an ideal source inside", "R0 A A.t0 12.5\n", "R0 A A.t0 12.5\nV9 A.t0 VSS 0\n", "other than R, C and transistors"),
])
def test_an_rcx_netlist_that_is_not_an_r_c_extraction_fails(files, tmp_path, what, old, new, words):
    f, _ = files
    probs = views.rcx_problems(edited(tmp_path, f["rcx"], old, new), f["lvs"], CELL, PORTS)
    assert probs and any(words in p for p in probs), (what, probs)


def test_one_capacitor_above_0_and_one_resistor_are_enough(files, tmp_path):
    """Just inside the two floors: every C but one of 1 aF at 0, and one R left."""
    f, _ = files
    one = edited(tmp_path, f["rcx"], "C0 A Y 0.21f\nC1 Y VSUBS 0.45f\nC2 A VDD 0\nC3 VDD VSUBS 1.2f",
                 "C0 A Y 0\nC1 Y VSUBS 1a\nC2 A VDD 0\nC3 VDD VSUBS 0")
    one = edited(tmp_path, one, "R1 Y Y.t0 20\nR2 Y.t0 Y.t1 8\n", "", "one_r.spice")
    assert views.rcx_problems(one, f["lvs"], CELL, PORTS) == []
    assert views.rcx_facts(one, CELL)["nonzero_capacitors"] == 1 and views.rcx_facts(one, CELL)["resistors"] == 1


def test_the_schematic_or_the_lvs_netlist_handed_on_as_rcx_fails(files):
    f, _ = files
    assert any("does not open as Magic's netlist" in p for p in views.rcx_problems(f["sch"], f["lvs"], CELL, PORTS))
    probs = views.rcx_problems(f["lvs"], f["lvs"], CELL, PORTS)
    assert any("not one flat .subckt" in p for p in probs), probs


def test_an_empty_or_garbled_rcx_netlist_fails_or_raises(files, tmp_path):
    f, _ = files
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert views.rcx_problems(empty, f["lvs"], CELL, PORTS)
    with pytest.raises(ToolError, match="not a SPICE number"):
        views.rcx_problems(edited(tmp_path, f["rcx"], "C1 Y VSUBS 0.45f", "C1 Y VSUBS 0.4.5f"), f["lvs"], CELL, PORTS)
    with pytest.raises(ToolError, match="has no w="):
        views.rcx_problems(edited(tmp_path, f["rcx"], "w=1 l=0.15\nX2", "l=0.15\nX2"), f["lvs"], CELL, PORTS)


# --------------------------------------------------------------------------- what each run simulated
def run_folder(root: Path, name: str, includes: list[str], inline: bool = False, lib: str | None = None) -> Path:
    d = root / "runs" / name
    d.mkdir(parents=True)
    body = [f"* {name}"] + ([f'.lib "{lib}" tt'] if lib else []) + [f'.include "{p}"' for p in includes]
    if inline:
        body += [f".subckt {CELL} A Y VDD VSS", ".ends"]
    body += [f"Xdut in out vdd 0 {CELL}", ".end"]
    (d / f"{name}.sp").write_text("\n".join(body) + "\n")
    return d


def audit(root, runs, rec):
    return views.audit([(n, lab, root / "runs" / n) for n, lab in runs], CELL, rec)


def test_each_run_on_the_view_its_label_names_passes(files, tmp_path):
    f, rec = files
    run_folder(tmp_path, "a_sch", [str(f["sch"])])
    run_folder(tmp_path, "a_rcx", [str(f["rcx"])])
    # a relative include, and one through a file of the bench's own (the drive) that includes the view
    drive = tmp_path / "drive.sp"
    drive.write_text(f'* the bench drive\n.include "{f["rcx"]}"\n')
    run_folder(tmp_path, "b_rcx", [str(drive)])
    d = run_folder(tmp_path, "c_sch", [])
    (d / "c_sch.sp").write_text(f'.include "../../{f["sch"].name}"\n')
    counts, probs = audit(tmp_path, [("a_sch", "sch"), ("a_rcx", "rcx"), ("b_rcx", "rcx"), ("c_sch", "sch")], rec)
    assert probs == [] and counts == {"sch": 2, "rcx": 2}


@pytest.mark.parametrize("label, on, words", [
    ("rcx", "sch", "which is the schematic"),  # the checker's case: an R+C figure made on the schematic
    ("rcx", "lvs", "which is Magic's LVS extraction of the layout (no parasitics)"),
    ("sch", "rcx", "which is the R+C extraction of the layout"),  # the other state
])
def test_a_run_on_another_view_than_its_label_fails_naming_both(files, tmp_path, label, on, words):
    f, rec = files
    run_folder(tmp_path, "good_sch", [str(f["sch"])])
    run_folder(tmp_path, "good_rcx", [str(f["rcx"])])
    run_folder(tmp_path, "bad", [str(f[on])])
    for order in ([("bad", label), ("good_sch", "sch"), ("good_rcx", "rcx")],
                  [("good_sch", "sch"), ("good_rcx", "rcx"), ("bad", label)]):
        counts, probs = audit(tmp_path, order, rec)
        assert len(probs) == 1 and "run bad is labelled " + label in probs[0] and words in probs[0], probs
        assert f"not {views.LABELS[label]} figures" in probs[0]
        assert counts == {"sch": 1, "rcx": 1}  # the one wrong run is not counted as tied


def test_a_changed_copy_of_the_rcx_netlist_is_not_the_rcx_view(files, tmp_path):
    f, rec = files
    copy = edited(tmp_path, f["rcx"], "C1 Y VSUBS 0.45f", "C1 Y VSUBS 0.46f", "copy.rcx.spice")
    run_folder(tmp_path, "r", [str(copy)])
    _, probs = audit(tmp_path, [("r", "rcx")], rec)
    assert len(probs) == 1 and "a file the sign-off did not write, or one changed since" in probs[0], probs
    # the recorded file itself changed after the sign-off: the same
    f["rcx"].write_text(copy.read_text())
    run_folder(tmp_path, "r2", [str(f["rcx"])])
    _, probs = audit(tmp_path, [("r2", "rcx")], rec)
    assert len(probs) == 1 and "changed since" in probs[0], probs


@pytest.mark.parametrize("how, words", [
    ("none", "through 0 files (none found), not one"),
    ("lib", "through 0 files (none found), not one"),  # a .lib is not followed: fails closed
    ("two", "through 2 files"),
    ("inline", "through 2 files"),
    ("missing", "which does not exist"),
    ("no deck", "left no deck"),
    ("label", "names no view the sign-off wrote"),
])
def test_a_run_whose_view_cannot_be_told_fails(files, tmp_path, how, words):
    f, rec = files
    label = "rcx"
    if how == "none":
        run_folder(tmp_path, "r", [])
    elif how == "lib":
        run_folder(tmp_path, "r", [], lib=str(f["rcx"]))
    elif how == "two":
        run_folder(tmp_path, "r", [str(f["rcx"]), str(f["sch"])])
    elif how == "inline":
        run_folder(tmp_path, "r", [str(f["rcx"])], inline=True)
    elif how == "missing":
        run_folder(tmp_path, "r", [str(tmp_path / "gone.spice")])
    elif how == "no deck":
        (tmp_path / "runs" / "r").mkdir(parents=True)
    elif how == "label":
        run_folder(tmp_path, "r", [str(f["rcx"])])
        label = "pex"
    counts, probs = audit(tmp_path, [("r", label)], rec)
    assert len(probs) == 1 and words in probs[0] and "run r" in probs[0], probs
    assert counts == {}


def test_the_characterization_gets_only_the_views_signed_off(files, tmp_path):
    """cellflow.views: each file handed to a primitive's characterization is, byte for byte, the view
    recorded under its name; a file swapped or changed after the sign-off is refused, naming it."""
    from alevel.cellflow import Signoff, views as handed

    f, _ = files
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"not really a GDS, hashed all the same")
    ext = tmp_path / f"{CELL}.rcx.ext"
    ext.write_text("scale 1000 1 500000\n")
    paths = {"gds": str(gds), "schematic": str(f["sch"]), "lvs_netlist": str(f["lvs"]), "rcx_netlist": str(f["rcx"]),
             "rcx_ext": str(ext)}
    so = Signoff(CELL, "test", {}, tmp_path, files=dict(paths), views=views.record(paths))
    assert handed(so)["rcx"] == f["rcx"] and handed(so)["ext"] == ext
    swapped = Signoff(CELL, "test", {}, tmp_path, files={**paths, "rcx_netlist": str(f["sch"])}, views=so.views)
    with pytest.raises(AlevelError, match="the rcx view handed to the characterization .* is not the R\\+C extraction"):
        handed(swapped)
    records = Signoff(CELL, "test", {}, tmp_path, files={**paths, "rcx_ext": str(f["lvs"])}, views=so.views)
    with pytest.raises(AlevelError, match="the ext view handed to the characterization .* is not Magic's extraction records"):
        handed(records)
    f["rcx"].write_text(f["rcx"].read_text() + "* changed\n")
    with pytest.raises(AlevelError, match="rcx view"):
        handed(so)
