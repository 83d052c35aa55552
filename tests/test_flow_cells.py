"""One flow for every cell (alevel.flow): the command line, its refusals, and a primitive end to end.

The ssls flow's own tests are test_flow.py (its short form, shared with CI); the primitives' sweep is
test_prims.py. Real tools in tmp_path; no test skips: without $PDK_ROOT the kit fixture fails.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys

import pytest

import faultlib
from alevel import flow, library
from alevel.errors import AlevelError, RuleError

PART = "primitives (all)"  # where CI counts this file's time (conftest)


def test_unknown_cell_lists_the_known_ones(capsys):
    assert flow.main(["nocell"]) == 2
    err = capsys.readouterr().err
    assert "unknown cell 'nocell'" in err
    for name in library.CELLS:
        assert name in err


def test_every_cell_has_a_generator_with_named_ports_and_faults():
    """Each cell: a generator, valid defaults, named ports, and at least one planted fault, a patch
    file under tests/faults/<cell>/ (the product carries none), each naming the check that catches it."""
    faults = faultlib.discover()  # a fault file without its header is refused here
    for name in library.CELLS:
        gen = library.generator(name)
        assert gen.name == name
        p = gen.make()  # the defaults are valid
        assert gen.cell_name(p) and gen.ports(p)
        assert len(set(gen.ports(p))) == len(gen.ports(p)), gen.ports(p)
        mine = [f for f in faults if f.cell == name]
        assert mine, f"{name} has no planted fault in tests/faults/{name}/"
        for f in mine:
            assert f.what and f.catches and all(c[0] in faultlib.CHECKS for c in f.catches), f
    assert set(library.PRIMITIVES) <= set(library.CELLS)
    assert {f.cell for f in faults} <= set(library.CELLS)  # no fault of a cell the library does not make


@pytest.mark.parametrize("pairs, match", [
    (["zz=1"], "ring has no parameter 'zz'; its parameters: kind, content_w"),
    (["content_w"], "write NAME=VALUE"),
    (["content_w=abc"], "content_w = 'abc' is not a float"),
    (["met1=maybe"], "met1 = 'maybe' is not a bool"),
])
def test_params_from_the_command_line_are_refused_with_the_cause(pairs, match):
    with pytest.raises(AlevelError, match=match):
        flow.parse_params(library.generator("ring"), pairs)


def test_params_from_the_command_line_are_typed():
    v = flow.parse_params(library.generator("ring"), ["kind=n", "content_w=3.5", "met1=off"])
    assert v == {"kind": "n", "content_w": 3.5, "met1": False}


@pytest.mark.parametrize("values, match", [
    ({"content_w": 0.5}, r"content_w = 0.5 um: the content box is smaller than one device"),
    ({"tap_w": 0.287}, r"tap_w = 0.287 um is off the 5 nm manufacturing grid"),
    ({"tap_w": 0.285}, r"tap_w = 0.285 um is below licon.1 \+ 2 x licon.5c = 0.29 um"),
    ({"kind": "x"}, r"kind = 'x': must be one of 'p', 'n'"),
])
def test_bad_parameters_are_refused_before_drawing(values, match, tmp_path, capsys):
    with pytest.raises(RuleError, match=match):
        library.generator("ring").make(**values)
    # the command line says so and writes nothing
    args = [f"--param={k}={v}" for k, v in values.items()]
    assert flow.main(["ring", "--out", str(tmp_path / "o")] + args) == 2
    assert "alevel: error:" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_ssls_takes_no_params(capsys):
    assert flow.main(["ssls", "--param", "x=1"]) == 2
    assert "ssls takes no --param" in capsys.readouterr().err


def test_missing_kit_fails_loudly_for_a_primitive(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert flow.main(["ring", "--out", str(tmp_path / "o")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "o" / "results.json").exists()


def test_fault_is_an_unknown_option(tmp_path, capsys):
    """The flow takes no fault: `--fault` is refused like any unknown option, before anything runs."""
    assert flow.main(["ring", "--out", str(tmp_path / "o"), "--fault", "gap"]) == 2
    assert "ring: unknown option(s) --fault gap" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_listing_names_every_parameter():
    text = flow.listing()
    for name in library.CELLS:
        gen = library.generator(name)
        assert f"{name}: {gen.what}" in text
        for pname, _, _ in gen.describe():
            assert f"    {pname} (default" in text


def test_a_primitive_through_the_whole_flow(tmp_path, kit, capsys):
    out = tmp_path / "ring"
    assert flow.main(["ring", "--out", str(out), "--param", "kind=n", "--param", "met1=false"]) == 0
    summary = capsys.readouterr().out
    assert "DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted" in summary
    res = json.loads((out / "results.json").read_text())
    assert res["problems"] == [] and res["stopped_after"] is None
    cell = res["cell"]
    for suffix in ("gds", "sch.spice", "lvs.spice", "rcx.spice"):
        assert (out / f"{cell}.{suffix}").is_file()


# The ring's faults the flow runs into, with the ring check's words and whether both DRC decks stay
# clean on them: the gap cuts contacts in two at its ends (Magic li.5, licon.7, ...; KLayout li.5,
# m1.4, ...), so its run stops at the DRC step for DRC and the ring check together; the side left
# without contacts is DRC clean, so there the ring check alone stops the run.
FLOW_FAULTS = {"gap": ("not closed", False), "no_contacts_side": ("is not contacted", True)}


@pytest.mark.parametrize("name", list(FLOW_FAULTS))
def test_the_flow_stops_at_the_gate_that_fails(tmp_path, kit, name):
    """The flow's own command line (alevel.flow.main), run from a copy of the source with a ring
    fault's patch applied (tests/faults/ring/): the ring check fails, so the run stops after its DRC
    step (the ring check runs there), runs no LVS, names the ring check's cause and exits 1. What
    this proves is the flow's stopping at a failing gate; that the ring check catches each ring
    fault, on each kind of ring, is test_ringcheck's."""
    words, drc_clean = FLOW_FAULTS[name]
    fault = faultlib.named(f"ring:{name}")
    copy = faultlib.copy_tree(tmp_path / "tree")
    faultlib.apply(fault, copy)
    out = tmp_path / name
    env = {**os.environ, "PYTHONPATH": str(copy / "src"), "PYTHONDONTWRITEBYTECODE": "1"}
    r = subprocess.run([sys.executable, "-c", "import alevel, sys; print('COPY', alevel.__file__); "
                        "from alevel.flow import main; sys.exit(main())", "ring", "--out", str(out), "--upto", "lvs"],
                       cwd=tmp_path, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    text = r.stdout + r.stderr
    # the run is the copy's, not the product's (which would pass)
    assert f"COPY {copy / 'src' / 'alevel'}" in r.stdout, text
    assert r.returncode == 1, text
    res = json.loads((out / "results.json").read_text())
    assert res["stopped_after"] == "drc" and not res["lvs"], res
    assert set(res["drc"]) == {"magic", "klayout"}, res["drc"]  # both decks ran
    assert all(v["count"] == 0 for v in res["drc"].values()) == drc_clean, res["drc"]
    assert any(p.startswith("ring check:") and words in p for p in res["problems"]), res["problems"]
    assert "PROBLEM: ring check:" in r.stdout and words in r.stdout, text
    if drc_clean:  # the ring check alone stopped it
        assert all(p.startswith("ring check:") for p in res["problems"]), res["problems"]


def test_upto_stops_after_the_step(tmp_path, kit):
    so = flow.run_cell("ring", {}, tmp_path / "r", upto="drc", kit=kit)
    assert so.stopped_after == "drc" and so.drc and not so.lvs and so.clean
