"""Progress a designer can follow: done / total, the time left, the time of each part; the shared runner
refuses two cases that would share a run folder."""
from __future__ import annotations

from dataclasses import dataclass

import pytest

from alevel import progress
from alevel.progress import Progress, Timer, clock
from alevel.sim.runner import run_cases


def test_clock_reads_as_a_designer_reads_it():
    assert clock(42.4) == "42 s"
    assert clock(425) == "7 min 05 s"
    assert clock(3720) == "1 h 02 min"


def test_progress_counts_and_estimates_the_time_left(monkeypatch, capsys):
    now = [1000.0]
    monkeypatch.setattr(progress.time, "time", lambda: now[0])
    p = Progress("benches", 4)
    assert p.left() is None  # nothing done: no rate to go by
    now[0] += 10
    p.step("first")
    assert p.left() == pytest.approx(30.0)  # 10 s per task, 3 left
    now[0] += 30
    p.step("second")
    assert p.left() == pytest.approx(40.0)  # 20 s per task, 2 left
    out = capsys.readouterr().out
    assert "[benches 1/4, 10 s, ~30 s left] first" in out
    assert "[benches 2/4, 40 s, ~40 s left] second" in out
    now[0] += 1
    p.step("third")
    p.step("fourth")
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert "[benches 4/4, 41 s] fourth" in last and "left" not in last  # done: no estimate


def test_timer_lists_each_part_and_the_total(monkeypatch):
    now = [0.0]
    monkeypatch.setattr(progress.time, "time", lambda: now[0])
    t = Timer()
    t.part("sign-off", 12)
    t.part("benches (10 runs)", 300)
    now[0] = 320
    lines = t.lines()
    assert "sign-off" in lines[0] and "12 s" in lines[0]
    assert "benches (10 runs)" in lines[1] and "5 min 00 s" in lines[1]
    assert "total" in lines[2] and "5 min 20 s" in lines[2]


@dataclass(frozen=True)
class _Case:
    name: str


def test_runner_runs_every_case_in_its_own_folder_in_order(tmp_path):
    seen = []

    def one(case, run_dir, kit):
        seen.append(run_dir)
        return case.name.upper()

    out = run_cases([_Case("a"), _Case("b"), _Case("c")], tmp_path, None, 2, one, lambda r: r)
    assert out == ["A", "B", "C"]
    assert sorted(seen) == [tmp_path / "a", tmp_path / "b", tmp_path / "c"]


def test_runner_refuses_two_cases_that_share_a_run_folder(tmp_path):
    with pytest.raises(ValueError, match="share a run folder: a"):
        run_cases([_Case("a"), _Case("a")], tmp_path, None, 1, lambda c, d, k: None, str)


def test_a_failing_run_is_not_swallowed(tmp_path):
    def one(case, run_dir, kit):
        raise RuntimeError(f"{case.name} broke")

    with pytest.raises(RuntimeError, match="a broke"):
        run_cases([_Case("a")], tmp_path, None, 1, one, str)


def test_a_run_names_the_commit_it_was_made_from():
    import subprocess

    from alevel.blockflow import source_commit

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    got = source_commit()
    assert got.split(" ")[0] == head and got in (head, f"{head} + changes"), got


def test_time_by_kind_adds_up_each_kind_most_first():
    from alevel.sim.runner import time_by_kind

    @dataclass(frozen=True)
    class C:
        name: str
        bench: str
        method: str = "main"
        netlist: str = "sch"
        seed: int | None = None

    cases = [C("a", "delay"), C("b", "delay", netlist="rcx"), C("c", "delay", netlist="rcx"),
             C("d", "pattern", seed=1), C("e", "pattern", netlist="window:x")]
    secs = {"a": 1.0, "b": 2.0, "c": 3.0, "d": 10.0, "e": 0.5}
    want = [["pattern", "main", "sch", "mismatch", 1, 10.0], ["delay", "main", "rcx", "nominal", 2, 5.0],
            ["delay", "main", "sch", "nominal", 1, 1.0], ["pattern", "main", "window", "nominal", 1, 0.5]]
    assert time_by_kind(cases, secs) == want
    assert time_by_kind(cases[::-1], secs) == want  # the same whatever order the runs came in
    assert time_by_kind(cases, {"a": 1.0}) == [["delay", "main", "sch", "nominal", 1, 1.0]]  # an unrun case counts nothing


def test_the_summary_names_the_costliest_kinds_and_sums_the_rest():
    from alevel.sim.datasheet import bench_time_lines

    class Rep:
        bench_times = [["pattern", "main", "sch", "mismatch", 16, 96.0], ["delay", "main", "rcx", "nominal", 16, 19.0],
                       ["static", "check", "sch", "nominal", 7, 2.0], ["delay", "check", "sch", "nominal", 4, 3.0]]

    lines = bench_time_lines(Rep(), top=2)
    assert lines[0] == "  pattern main sch mismatch: 16 runs, 1 min 36 s"
    assert lines[1] == "  delay main rcx nominal: 16 runs, 19 s"
    assert lines[2] == "  2 other kinds: 11 runs, 5 s"
    assert len(bench_time_lines(Rep(), top=4)) == 4  # nothing left over: no summing line


def test_progress_weighs_the_time_left_by_cost(monkeypatch):
    now = [0.0]
    monkeypatch.setattr(progress.time, "time", lambda: now[0])
    p = Progress("benches", 3, weight=12.0)  # one run of cost 10, two of cost 1
    now[0] = 20.0
    p.step("the long one", 10.0)
    assert p.left() == pytest.approx(4.0)  # 20 s for 10 of 12: 2 left take 4 s (by count: 40 s)


def test_runner_starts_the_costliest_first_and_returns_in_the_cases_order(tmp_path):
    started = []

    def one(case, run_dir, kit):
        started.append(case.name)
        return case.name

    cases = [_Case("a"), _Case("b"), _Case("c"), _Case("d")]
    cost = {"a": 1.0, "b": 5.0, "c": 1.0, "d": 3.0}
    out = run_cases(cases, tmp_path, None, 1, one, str, cost=lambda c: cost[c.name])
    assert out == ["a", "b", "c", "d"]
    assert started == ["b", "d", "a", "c"]  # one worker: strictly by cost, equal costs in order
    started.clear()
    out = run_cases(cases[::-1], tmp_path, None, 1, one, str, cost=lambda c: cost[c.name])
    assert out == ["d", "c", "b", "a"]
    assert started == ["b", "d", "c", "a"]  # the same by cost; equal costs keep the given order


def test_a_whole_flow_run_without_its_results_is_an_error(tmp_path, monkeypatch):
    """CI's whole-flow runs (conftest): a run that exits without results.json, or with an exit code
    that is neither pass (0) nor problems found (1), fails every test that reads it, naming its log."""
    import sys

    import conftest

    out = tmp_path / "ci_fake"
    cmds = {"fine": [sys.executable, "-c", f"import pathlib; pathlib.Path({str(out / 'results.json')!r}).write_text('{{}}')"],
            "none": [sys.executable, "-c", "print('the flow stopped early')"],
            "crash": [sys.executable, "-c", f"import pathlib,sys; pathlib.Path({str(out / 'results.json')!r}).write_text('{{}}'); sys.exit(2)"]}
    for name, cmd in cmds.items():
        monkeypatch.setattr(conftest, "_flow_commands", lambda cmd=cmd, name=name: {name: (cmd, out)})
        monkeypatch.setattr(conftest, "_RUNS", {})
        if name == "fine":
            assert conftest._finished(name) == out
        else:
            why = "without its results" if name == "none" else "an error"
            with pytest.raises(RuntimeError, match=f"{name}: the run .*, {why}.*; log .*ci_fake.log"):
                conftest._finished(name)
