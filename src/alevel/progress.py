"""Progress lines of long runs: a time stamp and what is being done, flushed at once; a counter that
says done / total and the time left; and the time of each part of a run, said at its end."""
from __future__ import annotations

import threading
import time


def say(msg: str) -> None:
    print(f"[alevel {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def clock(seconds: float) -> str:
    """A duration as a designer reads it: 42 s, 7 min 05 s, 1 h 02 min."""
    s = int(round(seconds))
    if s < 60:
        return f"{s} s"
    if s < 3600:
        return f"{s // 60} min {s % 60:02d} s"
    return f"{s // 3600} h {s % 3600 // 60:02d} min"


class Progress:
    """done / total of a batch of tasks and the estimated time left, one line per finished task.

    Each task may carry a weight (its expected cost, e.g. a pattern run ~10 delay runs): the time left
    is the time so far times the weight still to run over the weight done. Without weights every task
    counts the same. Safe to call from the worker threads."""

    def __init__(self, what: str, total: int, weight: float | None = None):
        self.what, self.total, self.done = what, total, 0
        self.weight_total = float(total if weight is None else weight)
        self.weight_done = 0.0
        self.t0 = time.time()
        self._lock = threading.Lock()

    def left(self) -> float | None:
        if not self.done or self.weight_done <= 0:
            return None
        return (time.time() - self.t0) * max(0.0, self.weight_total - self.weight_done) / self.weight_done

    def step(self, line: str, weight: float = 1.0) -> None:
        with self._lock:
            self.done += 1
            self.weight_done += weight
            left = self.left()
            eta = "" if left is None or self.done == self.total else f", ~{clock(left)} left"
            say(f"  [{self.what} {self.done}/{self.total}, {clock(time.time() - self.t0)}{eta}] {line}")


class Timer:
    """The wall time of each named part of a run, in order (CI and the flows print them at the end)."""

    def __init__(self):
        self.parts: list[tuple[str, float]] = []
        self.t0 = time.time()

    def part(self, name: str, seconds: float) -> None:
        self.parts.append((name, seconds))

    def lines(self) -> list[str]:
        total = time.time() - self.t0
        return [f"  {name:<40s} {clock(s):>14s}" for name, s in self.parts] + [f"  {'total':<40s} {clock(total):>14s}"]
