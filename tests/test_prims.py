"""CI's sign-off of every primitive (conftest.ci_prims, alevel.prims): the default instance through the
whole flow and its characterization, every planted fault caught by the check it names, and a seeded
sweep of random instances, each refused before drawing or clean in both DRC decks, the ring check and
LVS. Its summary (the count of each verdict) is printed at the end of the run.
"""
from __future__ import annotations

import re
from dataclasses import fields
from pathlib import Path

import pytest

from alevel import library, prims

ROOT = Path(__file__).resolve().parents[1]
# what each refusal must name besides the parameter: a rule, the grid, a range or a model limit
CAUSE = re.compile(r"rule|licon|difftap|poly|grid|range|model bins|must be one of|whole number|smaller than|"
                   r"below|above|beyond|at least|at most", re.I)


@pytest.fixture(scope="module")
def res(ci_prims):
    return ci_prims


def test_counts_are_the_issues():
    """Issue 7: 20 random parameter sets per primitive in CI, 100 in make prims; a fixed seed."""
    assert (prims.COUNT_CI, prims.COUNT_FULL) == (20, 100)
    assert "-m alevel.prims --out $(BUILD)/prims --count 100" in (ROOT / "Makefile").read_text()
    assert isinstance(prims.SEED, int)


def test_primitive_figures_are_the_issues_and_the_briefs():
    """The numbers the primitives' checks use, against their sources: issue 7 (the latch's 5 %, the
    C-V at tt/27 and the two extreme corners) and the shifter's table (the hold bias and the
    temperature range, spec/ssls.toml, which test_spec.py holds against the brief)."""
    from alevel import spec as specmod
    from alevel.benches import latch_caps, moscap_cv

    c = specmod.load_spec().conditions
    assert latch_caps.CAP_MATCH_MAX == 0.05
    assert moscap_cv.POINTS == (("tt", 27.0), ("ss", float(c["temp_min"])), ("ff", float(c["temp_max"])))
    assert moscap_cv.VDDH == c["vddh"]
    assert moscap_cv.VGB_BIAS == pytest.approx(c["vddl"] - c["vddh"])  # VC held at VDDL, the well at VDDH


def test_every_primitive_ran(res):
    assert set(res) == set(library.PRIMITIVES) == {"ring", "moscap", "latch"}


@pytest.mark.parametrize("name", library.PRIMITIVES)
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


@pytest.mark.parametrize("name", library.PRIMITIVES)
def test_sweep_is_seeded(name):
    gen = library.generator(name)
    assert prims.samples(gen, 5, prims.SEED) == prims.samples(gen, 5, prims.SEED)
    assert prims.samples(gen, 5, prims.SEED) != prims.samples(gen, 5, prims.SEED + 1)


def test_every_planted_fault_is_caught_by_its_check(res):
    want = {("ring", "removed"): "ringcheck", ("ring", "gap"): "ringcheck", ("ring", "no_contacts_side"): "ringcheck",
            ("latch", "cross_cut"): "lvs", ("moscap", "gate_open"): "lvs"}
    got = {(n, f): v["check"] for n, r in res.items() for f, v in r.faults.items()}
    assert want.items() <= got.items(), got
    missed = {(n, f): v["note"] for n, r in res.items() for f, v in r.faults.items() if not v["caught"]}
    assert not missed, missed


def test_characterizations_have_no_problem(res):
    for name in ("moscap", "latch"):
        ch = res[name].default["characterization"]
        assert ch["lines"] and ch["figures"] and ch["problems"] == [], (name, ch)


def test_gallery_has_a_picture_and_a_line_of_each(res):
    out = Path(next(iter(res.values())).picture).parent
    gallery = (out / "gallery.md").read_text()
    for name, r in res.items():
        assert Path(r.picture).is_file() and Path(r.picture).stat().st_size > 1000
        assert f"![{r.default['cell']}]({Path(r.picture).name})" in gallery
        assert f"## {name}:" in gallery
    summary = (out / "summary.txt").read_text()
    assert "verdict: every default instance clean" in summary and "PROBLEM" not in summary


def test_a_failed_tool_run_is_named_and_fails_the_run(tmp_path, kit, monkeypatch):
    """A tool that fails on the default instance is that instance's problem, named with its cause: the
    run finishes the rest, writes its reports and exits non-zero."""
    from alevel import flow
    from alevel.errors import ToolError

    def broken(*a, **k):
        raise ToolError("Magic stopped before its end line (planted)")

    monkeypatch.setattr(flow, "run_cell", broken)
    out = tmp_path / "p"
    res = prims.run(out, count=0, jobs=1, kit=kit, names=("ring",))
    assert res["ring"].problems() == ["ring default: tool error: Magic stopped before its end line (planted)"]
    assert all(f["caught"] for f in res["ring"].faults.values())  # the faults still ran
    summary = (out / "summary.txt").read_text()
    assert "PROBLEM: ring default: tool error: Magic stopped before its end line (planted)" in summary
    assert "ring: default ring_p_2x2_t0p29_m1: FAILED" in summary
    assert prims.main(["--out", str(tmp_path / "bad"), "--only", "nosuch"]) == 2
    assert prims.main(["--out", str(tmp_path / "bad"), "--count", "-1"]) == 2


def test_an_instance_drawn_then_failing_signoff_fails_the_run(tmp_path, kit, monkeypatch):
    """The sweep's gate: an accepted instance whose sign-off finds a problem is 'failed', named with its
    problems, and the run exits non-zero (here the sign-off is made to report an LVS mismatch)."""
    from alevel import flow

    def mismatch(gen, params, out, kit, upto="pex", fault=None):
        return flow.Signoff(gen.cell_name(params), gen.name, {}, out, problems=["LVS: netlists do not match (planted)"])

    monkeypatch.setattr(flow, "signoff", mismatch)
    gen = library.generator("ring")
    o = prims.sweep_one(gen, 7, {}, tmp_path, kit)
    assert (o.verdict, o.reason) == ("failed", "LVS: netlists do not match (planted)")
    r = prims.PrimResult("ring", default={"problems": []}, sweep=[o])
    assert r.problems() == ["ring sweep #7 ring_p_2x2_t0p29_m1 {}: drawn, then failed sign-off: "
                            "LVS: netlists do not match (planted)"]
    refused = prims.sweep_one(gen, 8, {"tap_w": 0.1}, tmp_path, kit)
    assert refused.verdict == "refused" and "tap_w" in refused.reason
