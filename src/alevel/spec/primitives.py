"""The layout primitives' specification table (primitives.toml): the limits their own checks use.

`primitive_limit(section, name)` gives one limit's value (a number, or a (low, high) pair for a
window), `load_primitive_limits()` every value by section and name, and `load_primitive_table()`
the whole entries with unit, sense and reason. A malformed table raises SpecError naming the file
and the entry.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import SpecError

TABLE = Path(__file__).with_name("primitives.toml")
SENSES = ("max", "min", "window")
FIELDS = ("limit", "unit", "sense", "why")


@dataclass(frozen=True)
class Limit:
    section: str
    name: str
    limit: float | tuple[float, float]
    unit: str
    sense: str
    why: str


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _entry(path: Path, section: str, name: str, e) -> Limit:
    where = f"{path}: [{section}.{name}]"
    if not isinstance(e, dict):
        raise SpecError(f"{where} is not a table of {', '.join(FIELDS)}")
    missing = [k for k in FIELDS if k not in e]
    extra = sorted(set(e) - set(FIELDS))
    if missing or extra:
        what = ([f"missing {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(extra)}"] if extra else [])
        raise SpecError(f"{where}: " + "; ".join(what))
    sense, value = e["sense"], e["limit"]
    if sense not in SENSES:
        raise SpecError(f"{where}: sense {sense!r} is not one of {', '.join(SENSES)}")
    for k in ("unit", "why"):
        if not isinstance(e[k], str) or not e[k].strip():
            raise SpecError(f"{where}: {k} must be a non-empty string")
    if sense == "window":
        if not (isinstance(value, list) and len(value) == 2 and all(map(_number, value)) and value[0] <= value[1]):
            raise SpecError(f"{where}: a window's limit is [low, high] with low <= high, not {value!r}")
        value = (value[0], value[1])
    elif not _number(value):
        raise SpecError(f"{where}: limit {value!r} is not a finite number")
    return Limit(section, name, value, e["unit"], sense, e["why"])


@lru_cache(maxsize=None)
def _load(path: Path) -> dict[str, dict[str, Limit]]:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: the primitives' specification table is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: not a readable TOML table ({e})") from None
    if not data:
        raise SpecError(f"{path}: holds no limits")
    out: dict[str, dict[str, Limit]] = {}
    for section, entries in data.items():
        if not isinstance(entries, dict) or not entries:
            raise SpecError(f"{path}: [{section}] must hold one or more [{section}.<name>] entries")
        out[section] = {name: _entry(path, section, name, e) for name, e in entries.items()}
    return out


def load_primitive_table(path: Path | str = TABLE) -> dict[str, dict[str, Limit]]:
    """Every entry of the table, by section and name (a copy: the cached table stays as read)."""
    return {s: dict(entries) for s, entries in _load(Path(path).resolve()).items()}


def load_primitive_limits(path: Path | str = TABLE) -> dict[str, dict[str, float | tuple[float, float]]]:
    """Every limit's value, by section and name."""
    return {s: {n: e.limit for n, e in entries.items()} for s, entries in load_primitive_table(path).items()}


def primitive_limit(section: str, name: str, path: Path | str = TABLE) -> float | tuple[float, float]:
    """One limit's value; an entry the table lacks is an error naming the file and the entry."""
    table = load_primitive_table(path)
    try:
        return table[section][name].limit
    except KeyError:
        raise SpecError(f"{Path(path).resolve()}: no entry [{section}.{name}]") from None
