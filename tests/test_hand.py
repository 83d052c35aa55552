"""The analysis' gate (an estimate within a factor of 2 of the simulation it predicts), its
little solvers, the leakage budget's bookkeeping, and the mismatch tails that gate a row."""
from __future__ import annotations

import statistics

import pytest

from alevel.blocks.ssls import hand
from alevel import spec as specmod
from alevel.blocks.ssls.benches import devices, plan
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401
from alevel.sim import checks  # agreement and mismatch tails, shared by every block

PART = "block ssls"  # where CI counts this file's time (conftest)


@pytest.mark.parametrize("est, sim, ok", [
    (1.99, 1.0, True), (2.01, 1.0, False),  # just inside and just past, above
    (0.501, 1.0, True), (0.499, 1.0, False),  # and below
    (-1.0, 1.0, False),  # the wrong sign (a swapped sense)
    (None, 1.0, False), (1.0, None, False),  # a missing number never agrees
])
def test_an_estimate_agrees_within_a_factor_of_two(est, sim, ok):
    assert hand.agrees(est, sim) is ok


@pytest.mark.parametrize("state", ["IN high", "IN low"])
@pytest.mark.parametrize("meas", ["ivddh", "iin"])  # the VDDH current, the current into IN
@pytest.mark.parametrize("factor, ok", [(1.99, True), (2.01, False), (0.501, True), (0.499, False), (-1.0, False)])
def test_settled_current_estimates_judge_picoamps_with_no_floor(state, meas, factor, ok):
    """The settled currents are picoamps against a 100 nA limit; their estimates are held to the factor
    of 2 all the same, each of the four alone, just past it on either side and in sign: a static run at
    27 C in place of the row's 125 C (about 30x smaller) disagrees."""
    sp = specmod.load_spec(SSLS_TABLE)
    tag = state.split()[1]
    # in either state MP2 draws 20 pA from VDDH through its source, MN3 20 pA from IN through its source
    st = {s_: _state({"MP2": {"s": 2e-11}, "MN3": {"s": 2e-11}}) for s_ in ("IN high", "IN low")}
    for s_ in st:
        for r in ("VDDH", "IN"):
            assert devices.rail_current(st[s_], s_, r)[0] == pytest.approx(2e-11)
    meas_all = {f"{m}_{t}": 2e-11 for m in ("ivddh", "iin") for t in ("high", "low")}
    meas_all[f"{meas}_{tag}"] = 2e-11 * factor
    rep = _rep(True, runs=[_run_record("static", "ff", 125, **meas_all)], states={"ff/125": st})
    es = {e.key: e for e in hand.static_estimates(rep, sp)}
    assert len(es) == 4 and not hasattr(es[f"{meas}_{tag}"], "floor")
    assert es[f"{meas}_{tag}"].agrees is ok, es[f"{meas}_{tag}"]
    assert all(e.agrees for k, e in es.items() if k != f"{meas}_{tag}")  # the others, equal, agree


def test_in_bump_solves_its_equation():
    i0, vc, vth, r = 90e-6, 1.13, 0.6, 4e3
    v = hand.in_bump(i0, vc, vth, r)
    i = i0 * ((vc - v - vth) / (vc - 0.1 - vth)) ** 2
    assert v == pytest.approx(i * r, abs=1e-6) and 0 < v < vc - vth


def _state(currents: dict[str, dict[str, float]]) -> dict:
    names = list(devices.ssls.CONNECTIONS)
    return {n: {"i": {t: currents.get(n, {}).get(t, 0.0) for t in devices.TERMINALS}, "c": {}} for n in names}


def test_rail_current_counts_the_nodes_held_to_the_rail():
    # IN high: MN4 leaks from OUT (held by MP4 to VDDH), MP2 from VDDH itself; MN2's drain current
    # (OUTB, held by MN2 to VSS) must not count towards VDDH
    st = _state({"MN4": {"d": 2e-10}, "MP2": {"s": 1e-10}, "MN2": {"d": 5e-10}})
    total, paths = devices.rail_current(st, "IN high", "VDDH")
    assert total == pytest.approx(3e-10)
    assert {k for k, v in paths.items() if v} == {"MN4 from OUT (held by MP4)", "MP2 from VDDH"}
    assert not any(k.startswith("MN2") for k in paths)


def test_mismatch_tail_gates_only_with_enough_samples():
    sp = specmod.load_spec(SSLS_TABLE)
    n_gate, k = sp.conditions["mc_gate_samples"], sp.conditions["mc_sigmas"]

    def group(n, values=None):
        vals = values or [4e-10 + 1e-12 * i for i in range(n)]
        return [specmod.Figure("delay", v, "s", None, f"fs_mm#{i + 1}", -40, 1.2, "rcx", "fall") for i, v in enumerate(vals)]

    assert checks.tails(group(n_gate - 1), sp) == []
    g = group(n_gate)
    (t,) = checks.tails(g, sp)
    vals = [f.value for f in g]
    assert t.value == pytest.approx(statistics.fmean(vals) + k * statistics.stdev(vals))
    assert t.extra["tail"] and t.corner == "fs_mm#tail" and t.netlist == "rcx"
    # a tail just past the limit fails the row; just inside passes
    m = 8e-10  # the limit is 1 ns: a sample sigma of 44.44 ps puts the tail on it
    for sd_target, ok in ((44.40e-12, True), (44.50e-12, False)):
        a = sd_target * ((n_gate - 1) / n_gate) ** 0.5  # +-a alternating has sample sigma sd_target
        vals = [m + a * (1 if i % 2 else -1) for i in range(n_gate)]
        (t,) = specmod.check(checks.tails(group(n_gate, vals), sp), sp)
        assert t.pass_ is ok, (t.value, sd_target)
    # a sample without a value (an edge that never came) makes the tail missing: it fails
    vals = [5e-10] * (n_gate - 1) + [None]
    (t,) = specmod.check(checks.tails(group(n_gate, vals), sp), sp)
    assert t.value is None and not t.pass_


def test_vc_recharge_check_bites_just_past_one_bit():
    from alevel.blocks.ssls.benches import pattern

    tb = pattern.TBIT
    assert plan.recharged([0.5 * tb, tb])
    assert not plan.recharged([0.5 * tb, tb * 1.001])
    assert not plan.recharged([0.5 * tb, None])  # VC never came within the band
    assert not plan.recharged([])


def test_vc_settle_reads_the_waveform():
    """A synthetic pattern: VC decays towards IN with a 2 ns time constant after each step down,
    only while IN is high; the time counted is IN-high time."""
    import numpy as np

    from alevel.blocks.ssls.benches import pattern

    b = pattern.bits()
    t = np.arange(0, pattern.t_stop(), 20e-12)
    k = np.clip(((t - pattern.T0) // pattern.TBIT).astype(int), 0, len(b) - 1)
    hi = np.array([b[i] for i in k]) == 1
    vl = np.interp(t, *zip(*pattern.vddl_pwl()))
    vin = np.where(hi, vl, 0.0)
    vc = vl.copy()
    over = 0.0
    for i in range(1, len(t)):  # VC carries its excess over VDDL, which decays only while IN is high
        drop = max(0.0, vl[i - 1] - vl[i])
        over = over + drop
        if hi[i] and not drop:  # (the bench counts from the end of the step)
            over *= np.exp(-(t[i] - t[i - 1]) / 2e-9)
        vc[i] = vl[i] + over
    got = pattern.vc_settle(t, vin, vc, b)
    want = 2e-9 * np.log(0.3 / pattern.VC_SETTLE)
    assert len(got) == 2 and all(g == pytest.approx(want, rel=0.05) for g in got), (got, want)


def test_the_slowest_mismatch_sample_of_each_group_is_checked():
    from pathlib import Path

    from alevel.blocks.ssls.benches.common import Case
    from alevel.blocks.ssls.benches.delay import DelayResult

    def res(seed, rise, fall, corner="fs_mm", nl="rcx", bench="delay"):
        return DelayResult(Case(bench, corner, -40, nl, Path("x"), seed=seed), {"tplh": rise, "tphl": fall}, {}, Path("r"))

    rs = [res(1, 4e-10, 6e-10), res(2, 4e-10, 7e-10), res(3, 5e-10, 5e-10),  # seed 2 has the slowest edge
          res(1, 4e-10, 6e-10, nl="sch"), res(2, None, 5e-10, nl="sch"),  # a missing edge is the worst
          res(1, 4e-10, 6e-10, bench="pattern")]  # no check deck for pattern samples here
    got = {(c.netlist, c.seed, c.method) for c in plan.worst_sample_checks(rs)}
    assert got == {("rcx", 2, "check"), ("sch", 2, "check")}


# --------------------------------------------------------------------------- a missing run is never skipped
# every estimate of the analysis where the short form (CI) plans its simulation; the full set adds VC
# after the ramp at sf/-40 (CI runs no nominal power-up there)
SHORT_ESTIMATES = {f"{k}_{c}" for k in ("rise", "vc_drop", "in_bump", "fall", "vc_settle") for c in ("ss", "fs")} | {
    "ivddh_high", "ivddh_low", "iin_high", "iin_low", "mpc_inversion", "droop_ff", "droop_ss",
    "vc_powerup_ss", "vc_powerup_ff"}


def _rep(short: bool, **kw):
    from types import SimpleNamespace

    return SimpleNamespace(**{"runs": [], "devices": {}, "states": {}, "holdnode": {}, "short": short, **kw})


@pytest.mark.parametrize("short", [True, False])
def test_every_planned_estimate_stands_when_its_numbers_and_runs_are_missing(short):
    """Nothing measured at all: every estimate is still in the list, None where a number is missing,
    and none agrees (the flow turns each into a problem)."""
    sp = specmod.load_spec(SSLS_TABLE)
    es = hand.estimates(_rep(short), sp)
    assert {e.key for e in es} == SHORT_ESTIMATES | (set() if short else {"vc_powerup_sf"})
    assert len(es) == len({e.key for e in es})
    assert all(e.simulated is None and e.estimate is None and not e.agrees for e in es)


def _holdnode() -> dict:
    return {"cox_wl": 1.0e-14, "cv": {"tt/27": {"c_inv": 1.1e-14, "worst": 0.01}},
            "leak": {k: {"total": 1e-13, "paths": {"MPC": 1e-13}, "c_parts": 1e-14} for k in ("ff/125", "ss/125")},
            "node": {k: {"c_vc": 2e-14, "hold_ratio": 0.9, "c_x": 1.8e-14} for k in ("ss/-40", "sf/-40", "ff/125")}}


def _run_record(bench, corner, temp, **meas) -> dict:
    return {"bench": bench, "corner": corner, "temp": temp, "method": "main", "netlist": "sch", "seed": None,
            "drive": "1x", "vddl": 1.2, **meas}


def test_an_estimate_whose_run_is_missing_disagrees_and_says_so():
    from alevel.blocks.ssls.benches import held

    sp = specmod.load_spec(SSLS_TABLE)
    drift = 1e-13 * held.DURATION / 2e-14  # the leakage x 100 us / C_VC of _holdnode()
    keys = ("droop_ff", "droop_ss", "vc_powerup_ss", "vc_powerup_ff")
    # the hand numbers are there, the bench runs are not
    es = {e.key: e for e in hand.holdnode_estimates(_rep(True, holdnode=_holdnode()), sp)}
    assert es["mpc_inversion"].agrees  # its C-V bench ran (with the hand numbers)
    for k in keys:
        e = es[k]
        assert e.estimate is not None and e.simulated is None and not e.agrees and e.where.endswith("run missing"), k
    # with the runs, the same estimates agree
    runs = [_run_record("hold", c, 125, vc_start=0.1, vc_end=0.1 + drift) for c in ("ff", "ss")]
    runs += [_run_record("powerup", c, t, vc_end=0.9) for c, t in (("ss", -40), ("ff", 125))]
    es = {e.key: e for e in hand.holdnode_estimates(_rep(True, holdnode=_holdnode(), runs=runs), sp)}
    assert all(es[k].agrees for k in keys), [es[k] for k in keys]
    # a run there but its measure missing: no simulated value, no agreement
    runs[0] = _run_record("hold", "ff", 125, vc_start=0.1, vc_end=None)
    es = {e.key: e for e in hand.holdnode_estimates(_rep(True, holdnode=_holdnode(), runs=runs), sp)}
    assert es["droop_ff"].simulated is None and not es["droop_ff"].agrees and es["droop_ss"].agrees


def test_an_estimate_that_cannot_be_computed_stays_beside_its_run():
    sp = specmod.load_spec(SSLS_TABLE)
    runs = [_run_record("static", "ff", 125, ivddh_high=1e-10, ivddh_low=1e-10, iin_high=1e-11, iin_low=1e-11)]
    es = hand.static_estimates(_rep(True, runs=runs), sp)
    assert len(es) == 4 and all(e.estimate is None and e.simulated is not None and not e.agrees for e in es)
    assert all(e.how.startswith("cannot be estimated") for e in es)
