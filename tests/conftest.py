"""Shared fixtures. Tests that need the kit fail loudly without it: a missing $PDK_ROOT never passes."""
from __future__ import annotations

import json
import os
import time
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BRIEF = ROOT.parent / "shared" / "BRIEF.md"  # CI lays ../shared beside the clone
# Where the session's flows write; ALEVEL_BUILD gives each worker its own folder (one run folder per worker).
BUILD = Path(os.environ.get("ALEVEL_BUILD") or ROOT / "build").resolve()
CI_OUT = BUILD / "ci"
CI_PRIMS = BUILD / "ci_prims"
CI_FAULTS = BUILD / "ci_faults"  # the planted faults (tests/faults), each on a damaged copy
CI_LVS = BUILD / "ci_lvs"  # LVS on damaged copies of every cell's schematic


def ci_jobs() -> int:
    from alevel.flow import allowed_cores

    return int(os.environ.get("ALEVEL_JOBS", "0")) or allowed_cores()


@pytest.fixture(scope="session")
def kit():
    from alevel.kit import load_kit

    return load_kit()  # raises KitError naming the cause when the kit is missing


# --------------------------------------------------------------------------- the whole-flow runs
# CI's two whole-flow runs (the ssls short form, the primitives' sign-off and sweep) start as their
# own processes as soon as the tests are collected, and the tests that read them run last: the
# other tests, one at a time, fill the second core meanwhile. Each run writes its log beside its
# folder; a run that ends without its results is an error of every test that reads it.
def _flow_commands() -> dict[str, tuple[list[str], Path]]:
    import sys

    from alevel import prims

    jobs = str(ci_jobs())
    return {
        "ci_report": ([sys.executable, "-m", "alevel.flow", "ssls", "--short", "--out", str(CI_OUT), "--jobs", jobs],
                      CI_OUT),
        "ci_prims": ([sys.executable, "-m", "alevel.prims", "--out", str(CI_PRIMS), "--count",
                      str(prims.COUNT_CI), "--jobs", jobs], CI_PRIMS),
    }


_RUNS: dict = {}


def _start(name: str) -> None:
    import subprocess

    cmd, out = _flow_commands()[name]
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").unlink(missing_ok=True)  # an earlier session's results are never read as this one's
    log = out.parent / f"{out.name}.log"
    _RUNS[name] = (subprocess.Popen(cmd, stdout=log.open("w"), stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    cwd=ROOT), log, time.time())


def _finished(name: str) -> Path:
    """Wait for the run; its results must be there (its exit code says only whether it found problems)."""
    if name not in _RUNS:
        _start(name)
    proc, log, t0 = _RUNS[name]
    code = proc.wait()
    out = _flow_commands()[name][1]
    missing = not (out / "results.json").is_file()
    if code not in (0, 1) or missing:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:]) if log.is_file() else "(no log)"
        why = "without its results" if missing else "an error (0: pass, 1: problems found)"
        raise RuntimeError(f"{name}: the run {' '.join(proc.args)} ended with exit {code}, {why}; log {log}:\n{tail}")
    return out


@pytest.fixture(scope="session")
def ci_report(kit):
    """The short form of the whole flow, run once per session: CI's main check."""
    from alevel.blocks.ssls.flow import load_report

    return load_report(_finished("ci_report"), rewrite=False)


@pytest.fixture(scope="session")
def ci_prims(kit):
    """Every primitive's default instance and CI's seeded sweep, run once per session."""
    from alevel import prims

    return prims.load(_finished("ci_prims"))


def pytest_collection_modifyitems(session, config, items):
    """The tests that read a whole-flow run go last (stable order otherwise), and the runs start now."""
    flows = _flow_commands()
    needs = lambda item: [f for f in flows if f in getattr(item, "fixturenames", ())]  # noqa: E731
    items.sort(key=lambda item: bool(needs(item)))
    for name in dict.fromkeys(f for item in items for f in needs(item)):
        _start(name)


def pytest_sessionfinish(session, exitstatus):
    for proc, _, _ in _RUNS.values():  # a session cut short leaves no run behind
        if proc.poll() is None:
            proc.terminate()


SUMMARIES = (
    (CI_PRIMS, "primitives: default instances, seeded sweep"),
    (CI_OUT, "ssls short form"),
    (CI_FAULTS, "planted faults, each with its file and the verdict of the check that caught it"),
    (CI_LVS, "LVS on damaged copies of every cell's schematic"),
)


def pytest_sessionstart(session):
    """A summary left by an earlier session must not print as this one's."""
    _TIMES["t0"] = time.time()
    for folder, _ in SUMMARIES:
        (folder / "summary.txt").unlink(missing_ok=True)


# --------------------------------------------------------------------------- where CI's time goes
# Each test file says which part of the project it checks (PART = "block ssls", "primitive ring", ...;
# files that say nothing count as "the rest"); the session fixtures that run whole flows are timed
# on their own and taken out of the test that first asked for them.
FIXTURE_PARTS = {"ci_report": "waiting for the ssls short form", "ci_prims": "waiting for the primitives' sweep"}
_TIMES: dict = {"parts": defaultdict(float), "fixtures": defaultdict(float), "pending": 0.0}


@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    t = time.time()
    yield
    if fixturedef.argname in FIXTURE_PARTS:
        dt = time.time() - t
        _TIMES["fixtures"][FIXTURE_PARTS[fixturedef.argname]] += dt
        _TIMES["pending"] += dt  # not the requesting test's own time


def pytest_runtest_logreport(report):
    part = getattr(report, "part", None) or "the rest"
    dt = report.duration
    if report.when == "setup":
        dt, _TIMES["pending"] = max(0.0, dt - _TIMES["pending"]), 0.0
    _TIMES["parts"][part] += dt


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    outcome.get_result().part = getattr(item.module, "PART", None)


def time_lines() -> list[str]:
    from alevel.progress import clock

    rows = sorted(_TIMES["fixtures"].items()) + sorted(_TIMES["parts"].items(), key=lambda kv: (kv[0] == "the rest", kv[0]))
    lines = [f"  {name:<44s} {clock(s):>14s}" for name, s in rows]
    for name, (proc, log, t0) in _RUNS.items():
        out = _flow_commands()[name][1] / "results.json"
        secs = json.loads(out.read_text()).get("seconds") if out.is_file() else None
        what = {"ci_report": "block ssls: short form", "ci_prims": "primitives: defaults and sweep"}[name]
        lines.append(f"  {what + ' (own process)':<44s} {clock(secs) if secs is not None else 'did not finish':>14s}")
    prims = CI_PRIMS / "results.json"
    if "ci_prims" in _RUNS and prims.is_file():
        work = {n: p.get("seconds") for n, p in json.loads(prims.read_text()).get("primitives", {}).items()}
        lines.append("    the sweep's work per primitive (summed over its workers): "
                     + ", ".join(f"{n} {clock(s)}" for n, s in work.items() if s is not None))
    total = time.time() - _TIMES.get("t0", time.time())
    lines.append(f"  {'total (this pytest session)':<44s} {clock(total):>14s}")
    return lines


def pytest_terminal_summary(terminalreporter):
    """Print the flows' summaries and the one open-figures list with its count, even under -q."""
    printed = ""
    for folder, what in SUMMARIES:
        summary = folder / "summary.txt"
        if summary.is_file():
            terminalreporter.write_sep("=", f"alevel {what} ({folder.name})")
            printed += summary.read_text()
            terminalreporter.write_line(summary.read_text())
        else:
            terminalreporter.write_line(f"alevel: {what}: did not run (no {folder.name}/summary.txt)")
    terminalreporter.write_sep("=", "alevel CI time by part (wall time, this session)")
    for line in time_lines():
        terminalreporter.write_line(line)
    if "open-figures list:" in printed:  # a block's summary above carries the one list already
        return
    terminalreporter.write_sep("=", "alevel open-figures list")
    try:
        from alevel import spec as specmod

        terminalreporter.write_line(specmod.open_report())
    except Exception as e:  # the list must print; a list that cannot be read is said, never skipped
        terminalreporter.write_line(f"alevel: the open-figures list could not be read: {type(e).__name__}: {e}")
