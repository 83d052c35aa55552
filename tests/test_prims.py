"""CI's sign-off of every primitive (conftest.ci_prims, alevel.prims): the default instance through the
whole flow and its characterization, and a seeded sweep of random instances, each refused before
drawing or clean in both DRC decks, the ring check (where the instance has a ring) and LVS; a sweep
instance is not extracted or characterized. Its summary (the count of each verdict) is printed at the
end of the run. (The planted faults run on copies of the source: test_faults.py.)
"""
from __future__ import annotations

import inspect
import re
from dataclasses import fields
from pathlib import Path

import klayout.db as kdb
import pytest

from alevel import geom, kit as kitmod, library, prims
from alevel.errors import AlevelError
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from conftest import CI_PRIMS

PART = "primitives (all)"  # where CI counts this file's time (conftest)

ROOT = Path(__file__).resolve().parents[1]
# what each refusal must name besides the parameter: a rule, the grid, a range or a model limit
CAUSE = re.compile(r"rule|licon|difftap|poly|grid|range|model bins|must be one of|whole number|smaller than|"
                   r"below|above|beyond|at least|at most", re.I)


@pytest.fixture(scope="module")
def res(ci_prims):
    return ci_prims


def test_counts_are_the_specifications():
    """The sweep counts in use are the specification's (spec/primitives.toml [sweep]: 20 random parameter
    sets per primitive in CI, 100 in make prims, which the Makefile passes); a fixed seed."""
    from alevel.spec.primitives import load_primitive_limits

    sweep = load_primitive_limits()["sweep"]
    assert (sweep["count_ci"], sweep["count_full"]) == (20, 100)  # the table itself is not eased either
    assert (prims.COUNT_CI, prims.COUNT_FULL) == (sweep["count_ci"], sweep["count_full"])
    assert f"-m alevel.prims --out $(BUILD)/prims --count {sweep['count_full']}" in (ROOT / "Makefile").read_text()
    assert isinstance(prims.SEED, int)


def test_primitive_figures_are_the_specifications():
    """The limits the primitives' checks use are the specification's (spec/primitives.toml: the latch's
    drain match and methods, the MOS-cap's rcx / sch window, hand factor and methods), and the C-V's
    conditions are the shifter's table's (the hold bias and the temperature range, blocks/ssls/spec.toml,
    which test_spec.py holds against the brief): tt/27 and the two extreme corners."""
    from alevel import spec as specmod
    from alevel.primitives import latch_caps, moscap_cv, pair_checks
    from alevel.signoff import centroid
    from alevel.spec.primitives import load_primitive_limits, load_primitive_table

    lim = load_primitive_limits()
    assert (latch_caps.CAP_MATCH_MAX, latch_caps.METHODS_AGREE) == (lim["latch"]["cap_match_max"],
                                                                    lim["latch"]["methods_agree"])
    assert (moscap_cv.RCX_WINDOW, moscap_cv.HAND_FACTOR, moscap_cv.AGREE) == (
        lim["moscap"]["rcx_window"], lim["moscap"]["hand_factor"], lim["moscap"]["methods_agree"])
    # the table's own values, so that an eased limit in the table fails here too
    assert lim["latch"] == {"cap_match_max": 0.05, "methods_agree": 0.02}
    assert lim["moscap"] == {"rcx_window": (1.0, 1.5), "hand_factor": 2.0, "methods_agree": 0.02}
    assert (pair_checks.CENTROID_MAX, pair_checks.CAP_MATCH_MAX, pair_checks.COUPLING_FLOOR,
            pair_checks.METHODS_AGREE) == tuple(lim["pair"][k] for k in ("centroid_offset_max", "cap_match_max",
                                                                         "coupling_floor", "methods_agree"))
    assert centroid.spec_limit_um() == pytest.approx(lim["pair"]["centroid_offset_max"] * 1e6, abs=1e-12)
    # the pair's: centroids within one 5 nm grid step, twins within 2 %, couplings judged from 2 % of the total
    assert lim["pair"] == {"centroid_offset_max": 0.005e-6, "cap_match_max": 0.02, "coupling_floor": 0.02,
                           "methods_agree": 0.02}
    assert {(s, n): e.sense for s, t in load_primitive_table().items() for n, e in t.items()} == {
        ("latch", "cap_match_max"): "max", ("latch", "methods_agree"): "max", ("moscap", "rcx_window"): "window",
        ("moscap", "hand_factor"): "max", ("moscap", "methods_agree"): "max",
        ("pair", "centroid_offset_max"): "max", ("pair", "cap_match_max"): "max", ("pair", "coupling_floor"): "min",
        ("pair", "methods_agree"): "max",
        ("sweep", "count_ci"): "min", ("sweep", "count_full"): "min"}
    c = specmod.load_spec(SSLS_TABLE).conditions
    assert moscap_cv.POINTS == (("tt", 27.0), ("ss", float(c["temp_min"])), ("ff", float(c["temp_max"])))
    assert moscap_cv.VDDH == c["vddh"]
    assert moscap_cv.VGB_BIAS == pytest.approx(c["vddl"] - c["vddh"])  # VC held at VDDL, the well at VDDH


def test_every_primitive_ran(res):
    assert set(library.PRIMITIVES) == {"ring", "moscap", "latch", "pair", "stack"}
    assert set(res) == set(library.PRIMITIVES) | {"tryout"}  # the primitives placed in a block, signed off too


@pytest.mark.parametrize("name", library.PRIMITIVES + tuple(library.TEST_CELLS))
def test_default_instance_signs_off(res, name):
    d = res[name].default
    assert d["problems"] == [] and d["stopped_after"] is None, d["problems"]
    assert {k: v["count"] for k, v in d["drc"].items()} == {"magic": 0, "klayout": 0}
    assert d["lvs"]["match"] and d["lvs"]["pins_ok"] and not d["lvs"]["property_errors"]
    gen = library.generator(name)
    p = gen.make(**d["params"])
    if gen.rings(p):
        assert d["ringcheck"]["ok"], d["ringcheck"]
    assert Path(d["files"]["rcx_netlist"]).is_file()


@pytest.mark.parametrize("name", library.PRIMITIVES)
def test_sweep_has_no_instance_drawn_then_failed(res, name):
    r = res[name]
    c = r.counts()
    assert len(r.sweep) == prims.COUNT_CI and sum(c.values()) == prims.COUNT_CI
    assert c["failed"] == 0, [(o.index, o.values, o.reason) for o in r.sweep if o.verdict == "failed"]
    # both paths are exercised: some instances drawn and signed off, some refused
    assert c["clean"] >= prims.COUNT_CI // 2 and c["refused"] >= 1, c


@pytest.mark.parametrize("name", library.PRIMITIVES)
def test_each_refusal_names_the_parameter_and_the_rule(res, name):
    names = [f.name for f in fields(library.generator(name).params)]
    for o in res[name].sweep:
        if o.verdict == "refused":
            assert any(re.search(rf"\b{n}\b", o.reason) for n in names), o.reason
            assert CAUSE.search(o.reason), o.reason


def test_reports_say_what_the_code_runs():
    """The summary's and the gallery's sentences, on results made here (no tool runs): each sweep line
    names its own seed and the checks a sweep instance gets (cellflow.signoff upto="lvs": no R+C
    extraction, no characterization); the verdict names a default instance's listed miss instead of
    calling every default instance clean; the seeds are the base seed plus the library place."""
    clean = prims.Outcome(0, {}, "clean", "c")
    refused = prims.Outcome(1, {}, "refused", reason="w = 0 is out of its range")
    miss = "capacitance match: C(DA,B) / C(DB,B) 0.2312 / 0.2263 fF differ by 2.12 % (listed: figure:pair:cap_match_max)"
    results = {"ring": prims.PrimResult("ring", default={"cell": "ring_x", "problems": []}, sweep=[clean, refused]),
               "pair": prims.PrimResult("pair", default={"cell": "pair_x", "problems": [], "listed_misses": [miss]},
                                        sweep=[clean])}
    assert prims.verdict_line(results) == (
        "verdict: nothing failed; every default instance clean except pair (1 listed miss: "
        "figure:pair:cap_match_max); every sweep instance clean in DRC, ring check and LVS, or refused")
    results["pair"].default["listed_misses"] = []
    assert prims.verdict_line(results) == ("verdict: nothing failed; every default instance clean; every sweep "
                                           "instance clean in DRC, ring check and LVS, or refused")
    lines = prims.summary_lines(results, 2)
    assert lines[0] == (f"ring: default ring_x: clean; sweep of 2 (seed {prims.SEED}; DRC both decks, ring check "
                        "where there is a ring, LVS; no R+C extraction, no characterization): 1 clean, 1 refused, "
                        "0 failed; 0 s of work")
    assert f"(seed {prims.SEED + library.PRIMITIVES.index('pair')};" in lines[1]
    assert prims.seeds_text() == (f"seed {prims.SEED} + the primitive's place in the library (ring 0, moscap 1, "
                                  "latch 2, pair 3, stack 4)")
    md = prims.gallery(results, 2, 1.0, 1, "abc1234")
    assert f"a sweep of 2 random parameter sets, {prims.seeds_text()}, each refused before drawing or signed off " \
           f"up to LVS only ({prims.SWEEP_CHECKS})" in md
    assert (f"Sweep (seed {prims.SEED}; DRC in both decks, the ring check where the instance has a ring, LVS; "
            "no R+C extraction, none of its checks and no characterization): 1 clean, 1 refused before drawing, "
            "0 failed.") in md
    assert prims.planted_text() in md


def test_the_gallery_names_just_the_planted_faults_there_are():
    """What the gallery says the planted faults cover (prims.PLANTED) is what the fault files of the
    primitives and their test cell hold, each with the checks its header names; the checks it says no
    fault of theirs covers have none among them (DRC's and the R+C views' faults are the ssls block's)."""
    import faultlib

    cells = set(library.PRIMITIVES) | set(library.TEST_CELLS)
    faults = faultlib.discover()
    found = {f.key: tuple(" ".join(c) for c in f.catches) for f in faults if f.cell in cells}
    assert found == prims.PLANTED, (found, prims.PLANTED)
    assert set(c for checks in prims.PLANTED.values() for c in checks) == set(prims.PLANTED_CHECKS)
    others = {" ".join(c[:1]) for f in faults if f.cell not in cells for c in f.catches}
    assert {"drc", "views"} <= others and not {"drc", "views"} & {c.split()[0] for v in found.values() for c in v}
    assert {f.cell for f in faults if any(c[0] == "capmatch" for c in f.catches)} == {"pair"}  # not the latch's
    text = prims.planted_text()
    assert "LVS (latch, moscap, stack, tryout), the ring check (ring x 3), the centroid check (pair) and the " \
           "capacitance match (pair) alone" in text, text
    assert f"tests/faults/, {len(prims.PLANTED)} of them)" in text and prims.NOT_PLANTED in text


@pytest.mark.parametrize("name", library.PRIMITIVES)
def test_sweep_is_seeded(name):
    gen = library.generator(name)
    assert prims.samples(gen, 5, prims.SEED) == prims.samples(gen, 5, prims.SEED)
    assert prims.samples(gen, 5, prims.SEED) != prims.samples(gen, 5, prims.SEED + 1)
    # the seed is the primitive's own (its place in the library), so --only draws the same instances
    assert prims.seed_of(name) == prims.SEED + library.PRIMITIVES.index(name)


def test_only_draws_the_same_instances_as_the_whole_run(tmp_path, kit, monkeypatch):
    """`--only stack` signs off the very instances the whole run does (a sweep seeded by position in
    --only would draw others); the sign-off is stubbed, only the drawn parameter sets are compared."""
    from alevel import cellflow

    seen: dict[str, list] = {"whole": [], "only": []}
    which = ["whole"]

    def stub(gen, params, out, kit, upto="pex"):
        seen[which[0]].append((gen.name, cellflow.params_json(params)))
        return cellflow.Signoff(gen.cell_name(params), gen.name, {}, out)

    monkeypatch.setattr(cellflow, "signoff", stub)
    monkeypatch.setattr(cellflow, "run_cell", lambda n, v, out, kit=None: cellflow.Signoff(
        library.generator(n).cell_name(library.generator(n).make()), n, {}, out))
    monkeypatch.setattr(prims.render, "png", lambda gds, cell, out: out)
    prims.run(tmp_path / "whole", count=4, jobs=1, kit=kit)
    which[0] = "only"
    prims.run(tmp_path / "only", count=4, jobs=1, kit=kit, names=("stack",))
    assert seen["only"] and seen["only"] == [s for s in seen["whole"] if s[0] == "stack"]


def test_characterizations_have_no_problem(res):
    for name in ("moscap", "latch", "pair", "stack"):
        ch = res[name].default["characterization"]
        assert ch["lines"] and ch["figures"] and ch["problems"] == [], (name, ch)


def test_default_instances_miss_just_what_the_open_list_holds(res):
    """A limit of the primitives' table that a default instance misses must stand in the one open list
    (figure:<primitive>:<limit>), printed as a listed miss; an entry whose figure the default meets must
    go. Read from the run's own results, not from the flow's judgement of them."""
    from alevel import spec as specmod

    listed = {o.key for o in specmod.load_open() if o.kind == "figure"}
    missed = {f"figure:{n}:{k}" for n, r in res.items() for k in r.default.get("characterization", {}).get("misses", {})}
    assert missed == listed, (missed, listed)
    for key in listed:
        name = key.split(":")[1]
        shown = res[name].default["listed_misses"]
        assert any(f"(listed: {key})" in m for m in shown), shown
    summary = (CI_PRIMS / "summary.txt").read_text()
    for name in {k.split(":")[1] for k in listed}:
        assert re.search(rf"^{name}: default \S+: clean but for \d+ listed miss", summary, re.M), summary
    # the verdict names each listed miss: "every default instance clean" is never said of one that missed
    verdict = [line for line in summary.splitlines() if line.startswith("verdict: ")]
    assert len(verdict) == 1, summary
    assert verdict[0].startswith("verdict: nothing failed; every default instance clean"), verdict
    for key in listed:
        assert key in verdict[0] and f"{key.split(':')[1]} (" in verdict[0], (key, verdict)
    if not listed:
        assert " except " not in verdict[0], verdict


def test_gallery_has_a_picture_and_a_line_of_each(res):
    out = Path(next(iter(res.values())).picture).parent
    gallery = (out / "gallery.md").read_text()
    for name, r in res.items():
        assert Path(r.picture).is_file() and Path(r.picture).stat().st_size > 1000
        assert f"![{r.default['cell']}]({Path(r.picture).name})" in gallery
        assert f"## {name}:" in gallery
    summary = (out / "summary.txt").read_text()
    assert "verdict: nothing failed; every default instance clean" in summary and "PROBLEM" not in summary
    assert "every sweep instance clean in DRC, ring check and LVS, or refused" in summary
    # each sweep's line says what its instances went through, and its own seed
    for name in library.PRIMITIVES:
        assert (f"Sweep (seed {prims.seed_of(name)}; DRC in both decks, the ring check where the instance has a "
                "ring, LVS; no R+C extraction, none of its checks and no characterization): ") in gallery, name
        assert re.search(rf"^{name}: default \S+: .*sweep of {prims.COUNT_CI} \(seed {prims.seed_of(name)}; DRC both "
                         r"decks, ring check where there is a ring, LVS; no R\+C extraction, no characterization\)",
                         summary, re.M), summary
    assert prims.planted_text() in gallery


def test_a_failed_tool_run_is_named_and_fails_the_run(tmp_path, kit, monkeypatch):
    """A tool that fails on the default instance is that instance's problem, named with its cause: the
    run finishes the rest, writes its reports and exits non-zero."""
    from alevel import cellflow  # the steps prims calls
    from alevel.errors import ToolError

    def broken(*a, **k):
        raise ToolError("Magic stopped before its end line (planted)")

    monkeypatch.setattr(cellflow, "run_cell", broken)
    out = tmp_path / "p"
    res = prims.run(out, count=0, jobs=1, kit=kit, names=("ring",))
    assert res["ring"].problems() == ["ring default: tool error: Magic stopped before its end line (planted)"]
    summary = (out / "summary.txt").read_text()
    assert "PROBLEM: ring default: tool error: Magic stopped before its end line (planted)" in summary
    assert "ring: default ring_p_2x2_t0p29_m1: FAILED" in summary
    assert prims.main(["--out", str(tmp_path / "bad"), "--only", "nosuch"]) == 2
    assert prims.main(["--out", str(tmp_path / "bad"), "--count", "-1"]) == 2


def test_an_instance_drawn_then_failing_signoff_fails_the_run(tmp_path, kit, monkeypatch):
    """The sweep's gate: an accepted instance whose sign-off finds a problem is 'failed', named with its
    problems, and the run exits non-zero (here the sign-off is made to report an LVS mismatch)."""
    from alevel import cellflow  # the steps prims calls

    def mismatch(gen, params, out, kit, upto="pex"):
        return cellflow.Signoff(gen.cell_name(params), gen.name, {}, out, problems=["LVS: netlists do not match (planted)"])

    monkeypatch.setattr(cellflow, "signoff", mismatch)
    gen = library.generator("ring")
    o = prims.sweep_one(gen, 7, {}, tmp_path, kit)
    assert (o.verdict, o.reason) == ("failed", "LVS: netlists do not match (planted)")
    r = prims.PrimResult("ring", default={"problems": []}, sweep=[o])
    assert r.problems() == ["ring sweep #7 ring_p_2x2_t0p29_m1 {}: drawn, then failed sign-off: "
                            "LVS: netlists do not match (planted)"]
    refused = prims.sweep_one(gen, 8, {"tap_w": 0.1}, tmp_path, kit)
    assert refused.verdict == "refused" and "tap_w" in refused.reason


# --------------------------------------------------------------------------- every generator alike
# the function that draws each primitive into a cell of the caller's (a block's): the cell must be empty,
# since the primitive's ring (where it has one) goes around all the cell holds
DRAW_INTO = {"latch": "draw_latch", "pair": "draw_pair", "stack": "draw_stack"}


@pytest.mark.parametrize("name", library.PRIMITIVES)
def test_each_primitive_draws_from_its_parameters_alone(name):
    """The product draws a primitive from its parameters alone: its planted faults are patches that the
    tests apply to a copy of the source (tests/faults/<name>/), never a switch here."""
    gen = library.generator(name)
    assert list(inspect.signature(gen.draw).parameters) == ["p"]
    assert not [n for n in gen.params.__params__ if "fault" in n.lower()]
    with pytest.raises(TypeError):
        gen.draw(gen.make(), fault="any")
    if name in DRAW_INTO:
        module = __import__(gen.draw.__module__, fromlist=["_"])
        assert list(inspect.signature(getattr(module, DRAW_INTO[name])).parameters) == ["cell", "p"]


@pytest.mark.parametrize("name", sorted(DRAW_INTO))
def test_a_primitive_draws_only_into_an_empty_cell(name):
    gen = library.generator(name)
    module = __import__(gen.draw.__module__, fromlist=["_"])
    layout = geom.new_layout()
    cell = layout.create_cell("c")
    cell.shapes(geom.layer(layout, kitmod.LI)).insert(kdb.Box(0, 0, 170, 170))
    with pytest.raises(AlevelError, match="not empty"):
        getattr(module, DRAW_INTO[name])(cell, gen.make())
