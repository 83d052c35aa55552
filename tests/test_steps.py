"""The faster time steps of the ssls benches give the figures of the earlier, uniformly fine steps.

The delay, pattern, hold and power-up decks were made faster (a coarse largest step with fine time
points only through the edges, KLU, only the saved vectors). Every figure they touch is shown equal
here: each case runs twice, the product's deck as it is (new) and the same deck with the earlier
settings put back by text edits (old), and every measure of the two must agree within the stated
tolerance. A value missing on either side fails: a comparison that cannot be made is no pass.

The earlier settings, restored exactly:
  delay    `.tran 2e-12 40e-9` (Gear check: `.tran 1e-12 40e-9`): a uniform fine largest step, no
           grid source
  pattern  `.tran 1e-11 <tstop>`: a uniform 10 ps largest step, no grid source
  held     (hold, powerup) the same decks with their grid of time points at 5 ps (now 20 ps, and
           10 ps in the Gear check)
and none of them with `.options klu` or a `.save` line.
"""
from __future__ import annotations

import re
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import TABLE as SSLS_TABLE
from alevel.blocks.ssls.benches import delay, held, pattern
from alevel.blocks.ssls.benches.common import Case, grid_pwl
from alevel.sim import ngspice

from conftest import ci_jobs

# --------------------------------------------------------------------------- tolerances
# Delays (tplh, tphl; hold's tphl0; every edge of the pattern): 0.5 % is at most 5 ps against the
# 1 ns delay limit, a sixth of the 3 % a delay and its independent check may differ by; the change
# measured at most 0.22 %.
DELAY_REL = 0.005
# The charge the driver gives the pin on an edge: an integral over 2 ns, which the step moves less
# than a peak; 1 % (measured at most 0.2 %).
CHARGE_REL = 0.01
# The pin current's peak is narrow (~100 ps): its time points decide it, and the grid through the
# first 300 ps of each edge keeps it within 2 %; 3 % leaves room across corners and netlists
# (measured at most 1.6 %).
PEAK_REL = 0.03
# Node voltages the analysis' estimates are checked against (IN at the trip, VC around the falling edge),
# and the levels the delay deck reads back from its waveform: 0.5 % is ~6 mV at 1.2 V, a tenth of
# what the analysis' estimates are held to (measured at most 0.13 %).
LEVEL_REL = 0.005
# The highest OUT over a held period (hold, power-up) is mV against a 180 mV limit: 1 mV absolute.
OUT_MAX_ABS = 1e-3
# The pattern's worst sample margin (V from its threshold): 1 mV against margins of hundreds of mV.
MARGIN_ABS = 1e-3
# The pattern's bit errors are a count: equal.
ERRORS_ABS = 0
# The time VC takes to recharge after a step down of VDDL (pattern): a slow tail over nanoseconds
# whose end is where VC - IN crosses 50 mV, so a small shift of VC moves it much; it is checked
# against a whole bit (10 ns) and the figure sits far below: 5 % (measured 2.7 %).
SETTLE_REL = 0.05

# the earlier settings (the decks before the change), per method: main (trapezoidal) and check (Gear)
OLD_DELAY_STEP = {"main": 2e-12, "check": 1e-12}  # delay: uniform largest step
OLD_PATTERN_STEP = {"main": 1e-11, "check": 4e-12}  # pattern: uniform largest step
OLD_HELD_GRID = 5e-12  # hold, powerup (both methods): the grid of time points through the edges


@dataclass(frozen=True)
class Tol:
    """How close old and new must come: |new - old| <= limit, relative to |old| or absolute."""

    limit: float
    relative: bool = True
    unit: str = "%"  # how a difference prints: %, mV or a count

    def show(self, d: float) -> str:
        if self.unit == "%":
            return f"{d * 100:.3g} %"
        if self.unit == "mV":
            return f"{d * 1e3:.3g} mV"
        return f"{d:g}"


REL = lambda limit: Tol(limit)  # noqa: E731
VOLTS = lambda limit: Tol(limit, relative=False, unit="mV")  # noqa: E731
COUNT = lambda limit: Tol(limit, relative=False, unit="")  # noqa: E731

DELAY_TOLS = {"tplh": REL(DELAY_REL), "tphl": REL(DELAY_REL), "q_rise": REL(CHARGE_REL), "q_fall": REL(CHARGE_REL),
              "ipk_rise": REL(PEAK_REL), "ipk_fall": REL(PEAK_REL),
              **{k: REL(LEVEL_REL) for k in ("in_trip", "vc_pre", "vc_in10", "vc_out50", "in_outi50",
                                             "vl_read", "in_high", "out_high")}}
PATTERN_TOLS = {"errors": COUNT(ERRORS_ABS), "edge": REL(DELAY_REL), "worst_margin": VOLTS(MARGIN_ABS),
                "vc_settle": REL(SETTLE_REL)}
HELD_TOLS = {"out_max": VOLTS(OUT_MAX_ABS), "vc_start": REL(LEVEL_REL), "vc_end": REL(LEVEL_REL),
             "tphl0": REL(DELAY_REL), "tplh": REL(DELAY_REL), "tphl": REL(DELAY_REL)}


# --------------------------------------------------------------------------- the comparison
def group(key: str) -> str:
    """Measures of one kind share a tolerance: edge@17 (the pattern's edge at bit 17) is an edge."""
    return key.split("@")[0]


def differences(old: dict, new: dict, tols: dict[str, Tol]) -> tuple[dict[str, float], list[str]]:
    """The worst difference of each tolerance group, and every problem: a value past its
    tolerance, a value missing (None, or absent) on either side, a measure without a tolerance, a
    tolerance that compared nothing."""
    worst: dict[str, float] = {}
    problems: list[str] = []
    for key in sorted(set(old) | set(new), key=lambda k: (group(k), k)):
        tol = tols.get(group(key))
        if tol is None:
            problems.append(f"{key}: no tolerance for it")
            continue
        a, b = old.get(key), new.get(key)
        if a is None or b is None:
            problems.append(f"{key}: missing ({'old' if a is None else ''}{' and ' if a is None and b is None else ''}"
                            f"{'new' if b is None else ''}): old {a}, new {b}")
            continue
        d = abs(b - a)
        if tol.relative:
            d = d / abs(a) if a != 0 else (0.0 if b == 0 else float("inf"))
        if not d <= tol.limit:  # NaN fails too
            problems.append(f"{key}: old {a:.6g}, new {b:.6g}: {tol.show(d)} > {tol.show(tol.limit)}")
        worst[group(key)] = max(worst.get(group(key), 0.0), d) if d == d else float("nan")
    problems += [f"{g}: nothing compared" for g in tols if g not in worst and not any(p.startswith(g) for p in problems)]
    return worst, problems


def assert_same(label: str, old: dict, new: dict, tols: dict[str, Tol], extra: str = "") -> None:
    """One line per case with the worst difference per measure, then fail on any problem."""
    worst, problems = differences(old, new, tols)
    line = ", ".join(f"{g} {tols[g].show(d)}" for g, d in worst.items())
    print(f"steps: {label}: {line}{extra}")
    assert not problems, f"{label}: the new step is not the old one's figure:\n  " + "\n  ".join(problems)


# --------------------------------------------------------------------------- old decks from new ones
def _lines_matching(deck: str, pattern: str) -> list[int]:
    return [i for i, line in enumerate(deck.splitlines()) if re.fullmatch(pattern, line)]


def _drop(deck: str, pattern: str) -> str:
    """The deck without its one line matching `pattern` and the comment lines right above it."""
    lines = deck.splitlines()
    hits = _lines_matching(deck, pattern)
    assert len(hits) == 1, f"the product's deck has {len(hits)} lines matching {pattern!r}, not one"
    i = j = hits[0]
    while j > 0 and lines[j - 1].startswith("*"):
        j -= 1
    return "\n".join(lines[:j] + lines[i + 1:]) + "\n"


TRAN_NEW = r"\.tran (\S+) (\S+) 0 (\S+)"  # print step, stop, start, largest step
VGRID = r"Vgrid grid 0 PWL\((.*)\)"


def _old_common(deck: str) -> str:
    """Without KLU and without the .save line: ngspice's default solver, every vector kept."""
    return _drop(_drop(deck, r"\.options klu"), r"\.save .*")


def _old_uniform(deck: str, step: float) -> str:
    """delay, pattern: no grid source, and `.tran <step> <tstop>` with no largest step given, as the
    earlier decks had it."""
    deck = _drop(_drop(_old_common(deck), VGRID), r"Rgrid grid 0 1k")
    m = [re.fullmatch(TRAN_NEW, line) for line in deck.splitlines()]
    hits = [x for x in m if x]
    assert len(hits) == 1, "the product's deck has no `.tran tstep tstop 0 tmax` line (or more than one)"
    deck = _drop(deck, re.escape(hits[0].group(0)))  # with the comment that explains tmax
    return _insert_tran(deck, step, hits[0].group(2))


def _insert_tran(deck: str, step: float, tstop: str) -> str:
    """Put `.tran step tstop` where the earlier decks had it: right after `.options minbreak`."""
    lines = deck.splitlines()
    i = _lines_matching(deck, r"\.options minbreak=\S+")
    assert len(i) == 1, "the product's deck has no (or more than one) `.options minbreak` line"
    return "\n".join(lines[: i[0] + 1] + [f".tran {step:g} {tstop}"] + lines[i[0] + 1:]) + "\n"


def _held_spans(case: Case, settle: float) -> list[tuple[float, float]]:
    """The spans of held.py's grid of time points (through the measured edges)."""
    if case.bench == "powerup":
        tt = held.powerup_times()
        return [(tt["t_rise"], tt["t_fall"] + held.GRID_SPAN)]
    tt = held.hold_times(settle)
    return [(held.T_HOLD, held.T_HOLD + held.GRID_SPAN), (tt["t_rise"], tt["t_fall"] + held.GRID_SPAN)]


def _old_held(deck: str, case: Case, settle: float) -> str:
    """hold, powerup: the same grid spans at the earlier 5 ps."""
    deck = _old_common(deck)
    hits = _lines_matching(deck, VGRID)
    assert len(hits) == 1, "the product's held deck has no grid source (or more than one)"
    lines = deck.splitlines()
    lines[hits[0]] = f"Vgrid grid 0 PWL({grid_pwl(_held_spans(case, settle), OLD_HELD_GRID)})"
    return "\n".join(lines) + "\n"


def _grid_corners(deck: str) -> int:
    m = [re.fullmatch(VGRID, line) for line in deck.splitlines()]
    pwl = [x.group(1) for x in m if x]
    return len(pwl[0].split()) // 2 if len(pwl) == 1 else 0


def _tran(deck: str) -> list[str]:
    return [line for line in deck.splitlines() if line.startswith(".tran")]


def _assert_new_and_old_differ(kind: str, new: str, old: str, case: Case, settle: float) -> None:
    """The pair really compares the change: the new deck has it, the old one has none of it."""
    assert _lines_matching(new, r"\.options klu") and _lines_matching(new, r"\.save .*"), "new deck: no klu / .save"
    assert not re.search(r"(?im)^\s*\.options.*\bklu\b", old) and not re.search(r"(?im)^\s*\.save\b", old), \
        "old deck: klu or .save left in it"
    if kind in ("delay", "pattern"):
        tmax = delay.METHODS[case.method][0] if kind == "delay" else pattern.STEPS[case.method][1]
        t_new = [re.fullmatch(TRAN_NEW, line) for line in _tran(new)]
        assert len(t_new) == 1 and t_new[0] and float(t_new[0].group(3)) == pytest.approx(tmax), \
            f"new deck: no `.tran ... 0 {tmax:g}`: {_tran(new)}"
        step = (OLD_DELAY_STEP if kind == "delay" else OLD_PATTERN_STEP)[case.method]
        assert _tran(old) == [f".tran {step:g} {t_new[0].group(2)}"], f"old deck: {_tran(old)}"
        assert _grid_corners(new) > 0, "new deck: no grid source"
        assert not re.search(r"(?im)^\s*[vr]grid\b", old), "old deck: a grid source left in it"
    else:
        spans = _held_spans(case, settle)
        grid_new = [re.fullmatch(VGRID, line).group(1) for line in new.splitlines() if re.fullmatch(VGRID, line)]
        # the new grid is held.py's own at its main step: the spans rebuilt here are the product's
        assert grid_new == [grid_pwl(spans, held.METHODS[case.method][1])], "new held deck: not held.py's grid"
        assert held.METHODS[case.method][1] > OLD_HELD_GRID
        assert _grid_corners(old) == 1 + sum(round((b - a) / OLD_HELD_GRID) for a, b in spans), \
            "old held deck: not the 5 ps grid"
        assert _tran(old) == _tran(new), "held decks: the largest step did not change; it must be the same"
    assert new != old


# --------------------------------------------------------------------------- the cases
@dataclass(frozen=True)
class Pair:
    kind: str  # delay, pattern, held
    case: Case


# (kind, bench, corner, temp, netlist, VDDL, method), the longest runs first. The delay deck at
# VDDL 1.0 V runs at fs/27 C, the slowest falling edge of the 1.0 V row that comes at all: at fs/-40 C
# OUT never falls at 1.0 V (the stretch row's known failure), so the old and new falling delays
# would both be missing and nothing could be compared. The check method (Gear) changed too: one
# delay and one hold case of it (the pattern's Gear re-run at its earlier 4 ps takes minutes).
CASES = [
    ("pattern", "pattern", "ss", -40, "sch", 1.2, "main"),
    ("held", "hold", "ss", 125, "sch", 1.2, "main"),
    ("held", "powerup", "sf", -40, "rcx", 1.2, "main"),
    ("held", "hold", "ss", 125, "sch", 1.2, "check"),
    *[("delay", "delay", corner, temp, nl, vddl, "main")
      for nl in ("rcx", "sch") for corner, temp, vddl in (("ss", -40, 1.2), ("fs", 27, 1.0))],
    ("delay", "delay", "fs", 27, "rcx", 1.0, "check"),
]
PAIR_IDS = [f"{b}-{m}-{nl}-{k}-{t:g}C-{v:g}V".replace(".", "p").replace("--", "-m") for _, b, k, t, nl, v, m in CASES]


def _cases(views: dict[str, Path]) -> list[Pair]:
    return [Pair(kind, Case(bench, corner, temp, nl, views[nl], vddl=vddl, method=method))
            for kind, bench, corner, temp, nl, vddl, method in CASES]


def _decks(pair: Pair, kit, settle: float) -> tuple[str, str]:
    c = pair.case
    if pair.kind == "delay":
        new = delay.deck(c, kit)
        old = _old_uniform(new, OLD_DELAY_STEP[c.method])
    elif pair.kind == "pattern":
        new = pattern.deck(c, kit)
        old = _old_uniform(new, OLD_PATTERN_STEP[c.method])
    else:
        new = held.deck(c, kit, settle)
        old = _old_held(new, c, settle)
    return new, old


def _measures(pair: Pair) -> list[str]:
    if pair.kind == "delay":
        return delay.MEASURES
    return [] if pair.kind == "pattern" else held.MEASURES[pair.case.bench]


def _run(deck_text: str, run_dir: Path, pair: Pair, kit):
    t0 = time.perf_counter()
    res = ngspice.run(deck_text, run_dir, pair.case.name, kit, _measures(pair), raw=True, temp=pair.case.temp)
    return res, time.perf_counter() - t0


@pytest.fixture(scope="module")
def settle() -> float:
    return specmod.load_spec(SSLS_TABLE).row("delay").limit  # as the product's runner passes it


@pytest.fixture(scope="module")
def steps(ci_report, kit, settle):
    """Every case, old and new, all at once on ci_jobs() workers; each test takes its pair's futures."""
    views = {"sch": Path(ci_report.files["schematic"]), "rcx": Path(ci_report.files["rcx_netlist"])}
    root = Path(ci_report.out) / "steps"
    pairs = _cases(views)
    t0 = time.perf_counter()
    out: dict[str, tuple[Pair, str, str, Future, Future]] = {}
    with ThreadPoolExecutor(max_workers=ci_jobs()) as pool:
        for pid, pair in zip(PAIR_IDS, pairs):
            new, old = _decks(pair, kit, settle)
            # one run folder per run, as the product's runner does: ngspice.run rewrites the
            # folder's .spiceinit, which a run started beside it may be reading
            f_old = pool.submit(_run, old, root / pid / "old", pair, kit)  # the slow one first
            f_new = pool.submit(_run, new, root / pid / "new", pair, kit)
            out[pid] = (pair, new, old, f_old, f_new)
    print(f"\nsteps: {2 * len(pairs)} runs (old and new of {len(pairs)} cases) in "
          f"{time.perf_counter() - t0:.1f} s on {ci_jobs()} workers")
    return out


# --------------------------------------------------------------------------- the tests
def _label(pair: Pair) -> str:
    c = pair.case
    return f"{c.bench} {c.method} {c.netlist} {c.corner}/{c.temp:g} C VDDL {c.vddl:g} V"


def _times(f_old: Future, f_new: Future) -> str:
    return f" (run old {f_old.result()[1]:.1f} s, new {f_new.result()[1]:.1f} s)"


def _pattern_figures(r: pattern.PatternResult) -> dict:
    d = {"errors": r.errors, "worst_margin": r.worst_margin}
    d.update({f"edge@{e.bit}": e.delay for e in r.edges})
    d.update({f"vc_settle@{i}": v for i, v in enumerate(r.vc_settle)})
    return d


@pytest.mark.parametrize("pid", PAIR_IDS)
def test_new_step_gives_the_old_figures(steps, settle, pid):
    pair, new, old, f_old, f_new = steps[pid]
    _assert_new_and_old_differ(pair.kind, new, old, pair.case, settle)
    (r_old, _), (r_new, _) = f_old.result(), f_new.result()
    if pair.kind == "delay":
        a = {**r_old.measures, **delay.levels(r_old.raw)}
        b = {**r_new.measures, **delay.levels(r_new.raw)}
        assert_same(_label(pair), a, b, DELAY_TOLS, _times(f_old, f_new))
    elif pair.kind == "pattern":
        a, b = pattern.analyse(pair.case, r_old.raw), pattern.analyse(pair.case, r_new.raw)
        assert [(e.bit, e.rising) for e in a.edges] == [(e.bit, e.rising) for e in b.edges]
        assert_same(_label(pair), _pattern_figures(a), _pattern_figures(b), PATTERN_TOLS,
                    f", {len(a.edges)} edges, errors {a.errors} / {b.errors}" + _times(f_old, f_new))
    else:
        tols = {k: HELD_TOLS[k] for k in held.MEASURES[pair.case.bench]}
        assert_same(_label(pair), r_old.measures, r_new.measures, tols, _times(f_old, f_new))


# --------------------------------------------------------------------------- the comparison's own gates
@pytest.mark.parametrize("tol", [REL(0.005), REL(0.03), VOLTS(1e-3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_just_past_a_tolerance(tol, sign):
    old = {"x": 0.7e-9 if tol.relative else 0.05}
    step = (old["x"] * tol.limit) if tol.relative else tol.limit
    inside = {"x": old["x"] + sign * 0.999 * step}
    outside = {"x": old["x"] + sign * 1.001 * step}
    tols = {"x": tol}
    assert differences(old, inside, tols)[1] == []
    assert_same("inside", old, inside, tols)
    assert differences(old, outside, tols)[1]
    with pytest.raises(AssertionError, match="x: old"):
        assert_same("outside", old, outside, tols)


def test_comparison_of_counts_is_exact():
    tols = {"errors": COUNT(ERRORS_ABS)}
    assert differences({"errors": 3}, {"errors": 3}, tols)[1] == []
    assert differences({"errors": 3}, {"errors": 4}, tols)[1]
    assert differences({"errors": 0}, {"errors": 1}, tols)[1]


@pytest.mark.parametrize("old, new", [({"x": None}, {"x": 1.0}), ({"x": 1.0}, {"x": None}),
                                      ({"x": None}, {"x": None}), ({}, {"x": 1.0}), ({"x": 1.0}, {}),
                                      ({}, {}), ({"x": 1.0}, {"x": float("nan")}),
                                      ({"x": 0.0}, {"x": 1e-15})])
def test_comparison_that_cannot_be_made_fails(old, new):
    tols = {"x": REL(0.005)}
    assert differences(old, new, tols)[1]
    with pytest.raises(AssertionError):
        assert_same("missing", old, new, tols)


def test_a_measure_without_a_tolerance_fails():
    assert differences({"x": 1.0, "y": 1.0}, {"x": 1.0, "y": 1.0}, {"x": REL(0.005)})[1] == ["y: no tolerance for it"]


def test_grouped_measures_compare_each_member():
    tols = {"edge": REL(0.005)}
    old = {f"edge@{k}": 1e-9 for k in range(5)}
    new = dict(old, **{"edge@3": 1.01e-9})
    worst, problems = differences(old, new, tols)
    assert worst["edge"] == pytest.approx(0.01) and problems and problems[0].startswith("edge@3")
    assert differences(old, dict(old, **{"edge@3": None}), tols)[1]
