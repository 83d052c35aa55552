"""The hand analysis's gate (an estimate within a factor of 2 of the simulation it predicts), its
little solvers, the leakage budget's bookkeeping, and the mismatch tails that gate a row."""
from __future__ import annotations

import statistics

import pytest

from alevel import hand
from alevel import spec as specmod
from alevel.benches import devices, plan


@pytest.mark.parametrize("est, sim, ok", [
    (1.99, 1.0, True), (2.01, 1.0, False),  # just inside and just past, above
    (0.501, 1.0, True), (0.499, 1.0, False),  # and below
    (-1.0, 1.0, False),  # the wrong sign (a swapped sense)
    (None, 1.0, False), (1.0, None, False),  # a missing number never agrees
])
def test_an_estimate_agrees_within_a_factor_of_two(est, sim, ok):
    assert hand.agrees(est, sim) is ok


def test_below_the_floor_both_are_negligible_but_not_one():
    assert hand.agrees(1e-12, -3e-11, floor=1e-9)  # pA against a 100 nA row: both negligible
    assert not hand.agrees(1e-12, 2e-9, floor=1e-9)
    assert hand.Estimate("k", "1", "w", "A", 1e-12, -3e-11, "x", "y", floor=1e-9).agrees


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
    sp = specmod.load_spec()
    n_gate, k = sp.conditions["mc_gate_samples"], sp.conditions["mc_sigmas"]

    def group(n, values=None):
        vals = values or [4e-10 + 1e-12 * i for i in range(n)]
        return [specmod.Figure("delay", v, "s", None, f"fs_mm#{i + 1}", -40, 1.2, "rcx", "fall") for i, v in enumerate(vals)]

    assert plan.tails(group(n_gate - 1), sp) == []
    g = group(n_gate)
    (t,) = plan.tails(g, sp)
    vals = [f.value for f in g]
    assert t.value == pytest.approx(statistics.fmean(vals) + k * statistics.stdev(vals))
    assert t.extra["tail"] and t.corner == "fs_mm#tail" and t.netlist == "rcx"
    # a tail just past the limit fails the row; just inside passes
    m = 8e-10  # the limit is 1 ns: a sample sigma of 44.44 ps puts the tail on it
    for sd_target, ok in ((44.40e-12, True), (44.50e-12, False)):
        a = sd_target * ((n_gate - 1) / n_gate) ** 0.5  # +-a alternating has sample sigma sd_target
        vals = [m + a * (1 if i % 2 else -1) for i in range(n_gate)]
        (t,) = specmod.check(plan.tails(group(n_gate, vals), sp), sp)
        assert t.pass_ is ok, (t.value, sd_target)
    # a sample without a value (an edge that never came) makes the tail missing: it fails
    vals = [5e-10] * (n_gate - 1) + [None]
    (t,) = specmod.check(plan.tails(group(n_gate, vals), sp), sp)
    assert t.value is None and not t.pass_


def test_vc_recharge_check_bites_just_past_one_bit():
    from alevel.benches import pattern

    tb = pattern.TBIT
    assert plan.recharged([0.5 * tb, tb])
    assert not plan.recharged([0.5 * tb, tb * 1.001])
    assert not plan.recharged([0.5 * tb, None])  # VC never came within the band
    assert not plan.recharged([])


def test_vc_settle_reads_the_waveform():
    """A synthetic pattern: VC decays towards IN with a 2 ns time constant after each step down,
    only while IN is high; the time counted is IN-high time."""
    import numpy as np

    from alevel.benches import pattern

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

    from alevel.benches.common import Case
    from alevel.benches.delay import DelayResult

    def res(seed, rise, fall, corner="fs_mm", nl="rcx", bench="delay"):
        return DelayResult(Case(bench, corner, -40, nl, Path("x"), seed=seed), {"tplh": rise, "tphl": fall}, {}, Path("r"))

    rs = [res(1, 4e-10, 6e-10), res(2, 4e-10, 7e-10), res(3, 5e-10, 5e-10),  # seed 2 has the slowest edge
          res(1, 4e-10, 6e-10, nl="sch"), res(2, None, 5e-10, nl="sch"),  # a missing edge is the worst
          res(1, 4e-10, 6e-10, bench="pattern")]  # no check deck for pattern samples here
    got = {(c.netlist, c.seed, c.method) for c in plan.worst_sample_checks(rs)}
    assert got == {("rcx", 2, "check"), ("sch", 2, "check")}
