"""The design window (alevel/window.py): its grid holds the chosen sizes, its gates bite (a failing
neighbour), and its margins read the grid right."""
from __future__ import annotations

import copy

import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import window as w
from alevel.blocks.ssls import schematic as ssls
from alevel.errors import AlevelError
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401

PART = "block ssls"  # where CI counts this file's time (conftest)


@pytest.fixture(scope="module")
def sp():
    return specmod.load_spec(SSLS_TABLE)


def outcomes(sp, failing: dict[tuple[str, float, float], list[str]]) -> list[w.Outcome]:
    """Every grid point of both panels, passing except those named."""
    out = []
    for p in w.points(sp, short=False):
        out.append(w.Outcome(p, list(failing.get((p.panel, p.x, p.y), []))))
    return out


def test_the_chosen_sizes_sit_on_the_grid(sp):
    s = ssls.Sizes().specs
    for panel in w.PANELS:
        c = w.chosen_point(panel)
        xs, ys = w.grid(sp, panel)
        assert c.x in xs and c.y in ys
        assert w.sizes_at(c).specs == s  # the chosen point is the cell as it is
    # MP3 as strong as MN3 (the brief's mis-sized device: W 2 in two fingers, L 0.15) lies on the grid
    assert 0.15 in w.grid(sp, "mp3")[0] and 2.0 in w.grid(sp, "mp3")[1]
    assert w.sizes_at(w.Point("mp3", 0.15, 2.0)).specs["MP3"] == ssls.MosSpec("p", 1.0, 0.15, nf=2)
    assert w.mpc_spec(16.0) == s["MPC"]


def test_short_form_runs_the_chosen_point_and_its_neighbours(sp):
    pts = w.points(sp, short=True)
    for panel in w.PANELS:
        c = w.chosen_point(panel)
        assert c in pts and set(w.neighbours(sp, c)) <= set(pts)
    assert len(pts) == len(set(pts))


def test_an_off_grid_chosen_point_is_refused(sp):
    bad = copy.deepcopy(sp.window)
    bad["mp3_l"] = [v for v in bad["mp3_l"] if v != ssls.Sizes().specs["MP3"].l]
    sp2 = specmod.Spec(sp.conditions, sp.ci_corners, sp.full_corners, sp.rows, sp.ci_mc, sp.full_mc, bad)
    with pytest.raises(AlevelError, match=r"not on the window's grid.*\[window\]"):
        w.points(sp2, short=False)


def test_a_clean_window_has_no_problem(sp):
    assert w.problems(sp, outcomes(sp, {})) == []
    # points away from the chosen one and its neighbours may fail: the window is where they pass
    assert w.problems(sp, outcomes(sp, {("mp3", 0.15, 2.0): ["delay"]})) == []


@pytest.mark.parametrize("panel, step", [("mp3", "x-"), ("mp3", "x+"), ("mp3", "y+"), ("mpc", "y-"), ("mpc", "y+")])
def test_a_failing_neighbour_means_the_sizes_sit_on_an_edge(sp, panel, step):
    c = w.chosen_point(panel)
    xs, ys = w.grid(sp, panel)
    axis, way = step[0], 1 if step[1] == "+" else -1
    if axis == "x":
        q = w.Point(panel, xs[xs.index(c.x) + way], c.y)
    else:
        q = w.Point(panel, c.x, ys[ys.index(c.y) + way])
    outs = outcomes(sp, {(q.panel, q.x, q.y): ["powerup"]})
    probs = w.problems(sp, outs)
    assert any("sits on an edge" in p or "sit on an edge" in p for p in probs), probs


def test_margins_walk_the_grid_from_the_chosen_point(sp):
    xs, _ = w.grid(sp, "mp3")
    # MP3 L: fails at 0.15 (strong) and at the grid's last value (weak)
    outs = outcomes(sp, {("mp3", 0.15, 0.42): ["delay"], ("mp3", xs[-1], 0.42): ["powerup"], ("mp3", 0.15, 2.0): ["delay"]})
    m = {(r["panel"], r["axis"].split()[1], r["way"]): r for r in w.margins(sp, outs)}
    down, up = m[("mp3", "L", "down")], m[("mp3", "L", "up")]
    assert (down["last_pass"], down["first_fail"], down["rows"]) == (0.25, 0.15, ["delay"])
    assert (up["last_pass"], up["first_fail"], up["rows"]) == (xs[-2], xs[-1], ["powerup"])
    # no failure along MPC's axis: the margin runs to the grid's end
    mpc_up = next(r for r in w.margins(sp, outs) if r["panel"] == "mpc" and r["axis"].startswith("MPC") and r["way"] == "up")
    assert mpc_up["first_fail"] is None and mpc_up["last_pass"] == mpc_up["grid_end"]


def test_a_grid_point_beyond_the_models_is_refused_before_any_simulation(sp):
    w.validate(sp)  # the committed grid is good
    bad = copy.deepcopy(sp.window)
    bad["mp3_l"] = bad["mp3_l"] + [20.005]
    sp2 = specmod.Spec(sp.conditions, sp.ci_corners, sp.full_corners, sp.rows, sp.ci_mc, sp.full_mc, bad)
    with pytest.raises(AlevelError, match=r"mp3_x20p005.*model bins"):
        w.validate(sp2)
    bad = copy.deepcopy(sp.window)
    bad["checks"] = bad["checks"] + [["delay", "nokit", 27]]
    sp3 = specmod.Spec(sp.conditions, sp.ci_corners, sp.full_corners, sp.rows, sp.ci_mc, sp.full_mc, bad)
    with pytest.raises(AlevelError, match="unknown corner 'nokit'"):
        w.validate(sp3)
