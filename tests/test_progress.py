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
