"""The primitives' specification table (spec/primitives.toml) and its loader: the table as shipped
loads, and a missing, garbled or incomplete table is refused with an error naming the file and the
entry (never read as a default)."""
from __future__ import annotations

import pytest

from alevel.errors import SpecError
from alevel.spec import primitives as pl

PART = "primitives (all)"  # where CI counts this file's time (conftest)

GOOD = '''[latch.cap_match_max]
limit = 0.05
unit = "1"
sense = "max"
why = "equal sides load both drains alike"

[moscap.rcx_window]
limit = [1.0, 1.5]
unit = "1"
sense = "window"
why = "extraction only adds wiring"
'''


def write(tmp_path, text, name="prim.toml"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_the_shipped_table_loads_with_unit_sense_and_reason():
    t = pl.load_primitive_table()
    assert set(t) == {"latch", "moscap", "pair", "sweep"}
    for entries in t.values():
        for e in entries.values():
            assert e.unit and e.why and e.sense in pl.SENSES
    assert pl.primitive_limit("moscap", "rcx_window") == (1.0, 1.5)


def test_a_good_table_gives_its_values(tmp_path):
    p = write(tmp_path, GOOD)
    assert pl.load_primitive_limits(p) == {"latch": {"cap_match_max": 0.05}, "moscap": {"rcx_window": (1.0, 1.5)}}
    assert pl.primitive_limit("latch", "cap_match_max", p) == 0.05


def test_the_loaded_table_cannot_be_changed_by_its_reader(tmp_path):
    p = write(tmp_path, GOOD)
    pl.load_primitive_limits(p)["latch"]["cap_match_max"] = 0.5
    pl.load_primitive_table(p)["latch"].pop("cap_match_max")
    assert pl.primitive_limit("latch", "cap_match_max", p) == 0.05


def test_a_missing_table_is_an_error_naming_it(tmp_path):
    with pytest.raises(SpecError, match=r"nothere\.toml: the primitives' specification table is missing"):
        pl.load_primitive_table(tmp_path / "nothere.toml")


def test_an_entry_the_table_lacks_is_an_error_naming_it(tmp_path):
    p = write(tmp_path, GOOD)
    with pytest.raises(SpecError, match=r"prim\.toml: no entry \[latch\.methods_agree\]"):
        pl.primitive_limit("latch", "methods_agree", p)
    with pytest.raises(SpecError, match=r"no entry \[ring\.cap_match_max\]"):
        pl.primitive_limit("ring", "cap_match_max", p)


@pytest.mark.parametrize("old, new, cause", [
    ("[latch.cap_match_max]", "[latch.cap_match_max", "not a readable TOML table"),  # garbled
    ('sense = "max"', 'sense = "most"', r"\[latch\.cap_match_max\]: sense 'most'"),
    ('sense = "max"', "", r"\[latch\.cap_match_max\]: missing sense"),
    ('why = "equal sides load both drains alike"', 'why = "  "', "why must be a non-empty string"),
    ('unit = "1"\nsense = "max"', 'units = "1"\nsense = "max"', "missing unit; unknown units"),
    ("limit = 0.05", 'limit = "5 %"', r"limit '5 %' is not a finite number"),
    ("limit = 0.05", "limit = nan", "limit nan is not a finite number"),
    ("limit = 0.05", "limit = true", "limit True is not a finite number"),
    ("limit = [1.0, 1.5]", "limit = [1.5, 1.0]", r"\[moscap\.rcx_window\]: a window's limit is \[low, high\]"),
    ("limit = [1.0, 1.5]", "limit = 1.5", "a window's limit is"),
])
def test_a_bad_entry_is_refused_naming_the_file_and_the_cause(tmp_path, old, new, cause):
    assert GOOD.count(old) == 1
    p = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(SpecError, match=r"prim\.toml.*" + cause):
        pl.load_primitive_limits(p)


@pytest.mark.parametrize("text, cause", [
    ("", "holds no limits"),
    ("[latch]\n", r"\[latch\] must hold one or more"),
    ("latch = 0.05\n", r"\[latch\] must hold one or more"),
    ("[latch]\ncap_match_max = 0.05\n", r"\[latch\.cap_match_max\] is not a table"),
])
def test_a_table_without_entries_is_refused(tmp_path, text, cause):
    with pytest.raises(SpecError, match=r"prim\.toml.*" + cause):
        pl.load_primitive_limits(write(tmp_path, text))
