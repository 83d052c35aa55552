"""The DRC gates' inputs removed or garbled: a check that cannot read its input fails, never counts 0.

Magic's count comes from drc.tcl's result lines in its log (`parse_drc_log`), KLayout's from the
deck's report database (`parse_lyrdb` / `parse_lyrdb_text`): both are fed text here, from what the
tools wrote on a small layout drawn here and from damaged copies of it. The drivers are then run
with their tool's output removed or garbled, and must raise ToolError naming the file.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from alevel import kit as K
from alevel.errors import ToolError
from alevel.signoff import _run, klayout_deck, magic
from alevel.signoff.klayout_deck import parse_lyrdb, parse_lyrdb_text
from alevel.signoff.magic import parse_drc_log

CELL = "drc_inputs"
LOG = Path("drc_inputs.magic_drc.log")


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    """One cell with two met1 bars 0.10 um apart (m1.2 / met1.2: 0.14) and a bar 1 nm off the grid."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(CELL)
    met1 = ly.layer(K.MET1.layer, K.MET1.datatype)
    for box in ((0, 0, 1.0, 0.5), (1.1, 0, 2.1, 0.5), (0, 2.0, 1.001, 2.5)):
        c.shapes(met1).insert(kdb.DBox(*box))
    path = tmp_path_factory.mktemp("drc_inputs") / f"{CELL}.gds"
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def report(gds, kit, tmp_path_factory) -> str:
    """The KLayout deck's report on the cell, as text."""
    run = tmp_path_factory.mktemp("klayout")
    res = klayout_deck.klayout_drc(gds, CELL, run, kit)
    assert res.count > 0, res
    return (run / f"{CELL}.lyrdb").read_text()


# --------------------------------------------------------------------------- Magic's result lines
GOOD = ["Loading DRC CIF style.", "ALEVEL_DRC_RULE 2 Metal1 spacing < 0.14um (met1.2)", "ALEVEL_DRC_TOTAL 1", "ALEVEL_END"]


def test_magic_log_read():
    r = parse_drc_log(GOOD, CELL, LOG)
    assert (r.count, r.errors) == (2, [("Metal1 spacing < 0.14um (met1.2)", 2)])
    assert parse_drc_log(["ALEVEL_DRC_TOTAL 0", "ALEVEL_END"], CELL, LOG).count == 0
    # counted but not listed: the count still fails; listed but counted 0: the listed boxes count
    assert parse_drc_log(["ALEVEL_DRC_TOTAL 3", "ALEVEL_END"], CELL, LOG).count == 3
    assert parse_drc_log([GOOD[1], "ALEVEL_DRC_TOTAL 0"], CELL, LOG).count == 2


@pytest.mark.parametrize("lines, message", [
    ([GOOD[0], GOOD[1], "ALEVEL_END"], "no ALEVEL_DRC_TOTAL line"),  # the count line missing
    ([], "no ALEVEL_DRC_TOTAL line"),  # an empty log
    ([GOOD[1], "ALEVEL_DRC_TOTAL 1x", "ALEVEL_END"], "cannot read"),  # a garbled number
    ([GOOD[1], "ALEVEL_DRC_TOTAL -1"], "cannot read"),
    ([GOOD[1], "ALEVEL_DRC_TOTAL"], "cannot read"),
    ([GOOD[1], "ALEVEL_DRC_TOTAL 0 0"], "cannot read"),
    (["ALEVEL_DRC_TOTAL O"], "cannot read"),  # letter O for zero
    (["ALEVEL_DRC_RULE x Metal1 spacing (met1.2)", "ALEVEL_DRC_TOTAL 1"], "cannot read"),
    (["ALEVEL_DRC_RULE 2", "ALEVEL_DRC_TOTAL 1"], "cannot read"),  # a rule without its text
    (["ALEVEL_DRC_RULE 2.5 Metal1 spacing (met1.2)", "ALEVEL_DRC_TOTAL 1"], "cannot read"),
    (["ALEVEL_DRC_RULE 0 Metal1 spacing (met1.2)", "ALEVEL_DRC_TOTAL 0"], "0 error boxes"),
    (["ALEVEL_DRC_TOTL 0", "ALEVEL_END"], "cannot read"),  # a result line of another name
    (["ALEVEL_DRC_COUNT 0", "ALEVEL_DRC_TOTAL 0"], "cannot read"),
    (["ALEVEL_RESULT clean", "ALEVEL_DRC_TOTAL 0"], "cannot read"),
    (["ALEVEL_DRC_TOTAL 0", "ALEVEL_DRC_TOTAL 0"], "second ALEVEL_DRC_TOTAL"),
])
def test_magic_log_missing_or_garbled_is_an_error(lines, message):
    with pytest.raises(ToolError, match=message) as e:
        parse_drc_log(lines, CELL, LOG)
    assert str(LOG) in str(e.value) and CELL in str(e.value)


def test_magic_driver_takes_its_count_from_the_parser(monkeypatch, tmp_path, gds):
    """magic_drc reads Magic's output through parse_drc_log: a garbled line there is its error too."""
    out = {"lines": GOOD}
    monkeypatch.setattr(magic, "run_magic", lambda *a, **k: out["lines"])
    assert magic.magic_drc(gds, CELL, tmp_path, None).count == 2
    out["lines"] = [GOOD[1], "ALEVEL_DRC_TOTAL 1x", "ALEVEL_END"]
    with pytest.raises(ToolError, match=f"{CELL}.magic_drc.log"):
        magic.magic_drc(gds, CELL, tmp_path, None)


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace('puts "ALEVEL_DRC_TOTAL [drc list count total]"\n', ""), "no ALEVEL_DRC_TOTAL line"),
    (lambda s: s.replace("ALEVEL_DRC_TOTAL [drc list count total]", "ALEVEL_DRC_TOTAL [drc list count total]x"),
     "cannot read"),
    (lambda s: s.replace("ALEVEL_DRC_RULE [llength $boxes] $why", "ALEVEL_DRC_RULE boxes $why"), "cannot read"),
], ids=["count line removed", "count garbled", "rule count garbled"])
def test_magic_run_with_a_garbled_script_is_an_error(monkeypatch, tmp_path, gds, kit, edit, message):
    """Magic itself, with a copy of drc.tcl that prints its count line garbled or not at all, on a cell
    with errors: the driver raises; it never reports the cell clean."""
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    for name in ("drc.tcl", "load.tcl"):
        shutil.copy(_run.SCRIPTS / name, scripts / name)
    text = (scripts / "drc.tcl").read_text()
    assert edit(text) != text, "drc.tcl changed: the damage no longer applies"
    (scripts / "drc.tcl").write_text(edit(text))
    monkeypatch.setattr(_run, "SCRIPTS", scripts)
    with pytest.raises(ToolError, match=message):
        magic.magic_drc(gds, CELL, tmp_path / "run", kit)


# --------------------------------------------------------------------------- KLayout's report
def test_klayout_report_read(report):
    counts = dict(parse_lyrdb_text(report, CELL))
    # a quoted category ('m1.2') and an unquoted one (m1_OFFGRID) both resolve to their descriptions
    assert any(k.startswith("m1.2 ") for k in counts), counts
    assert any("OFFGRID" in k and "m1" in k for k in counts), counts
    assert all(n >= 1 for n in counts.values())


def test_klayout_report_missing_is_an_error(tmp_path):
    with pytest.raises(ToolError, match=f"{tmp_path / 'gone.lyrdb'} does not exist"):
        parse_lyrdb(tmp_path / "gone.lyrdb", CELL)


def _item(report: str, n: int = 0) -> tuple[int, int]:
    """The span of the n-th <item> of the report."""
    starts = [m.start() for m in re.finditer(r"<item>", report)]
    return starts[n], report.index("</item>", starts[n]) + len("</item>")


def _edit_item(report: str, tag: str, value: str) -> str:
    a, b = _item(report)
    item = re.sub(rf"<{tag}>[^<]*</{tag}>", f"<{tag}>{value}</{tag}>", report[a:b], count=1)
    assert item != report[a:b]
    return report[:a] + item + report[b:]


@pytest.mark.parametrize("damage, message", [
    (lambda r: r[: len(r) // 2], "not readable XML"),  # cut short
    (lambda r: r.replace("<items>", "<items", 1), "not readable XML"),
    (lambda r: "", "not readable XML"),
    (lambda r: "<html><body>report</body></html>", "not a KLayout report database"),
    (lambda r: re.sub(r"<top-cell>[^<]*</top-cell>", "<top-cell>other_cell</top-cell>", r), "for cell 'other_cell'"),
    (lambda r: re.sub(r"<top-cell>[^<]*</top-cell>", "", r), "for cell None"),
    (lambda r: _edit_item(r, "category", "'no.such.rule'"), "does not define"),
    (lambda r: _edit_item(r, "category", "nosuchrule"), "does not define"),
    (lambda r: _edit_item(r, "category", ""), "empty name"),
    (lambda r: _edit_item(r, "category", "'m1.2"), "unclosed quote"),
    (lambda r: _edit_item(r, "multiplicity", "x"), "multiplicity 'x'"),
    (lambda r: _edit_item(r, "multiplicity", "-1"), "multiplicity '-1'"),
    (lambda r: _edit_item(r, "multiplicity", "0"), "multiplicity '0'"),
    (lambda r: _edit_item(r, "multiplicity", "1.5"), "multiplicity '1.5'"),
    (lambda r: _edit_item(r, "multiplicity", "²"), "multiplicity"),
    (lambda r: re.sub(r"<items>.*</items>", "", r, flags=re.S), "no <categories> or no <items>"),
    # the deck run without its rule groups (no feol/beol): only the grid checks' categories are left
    (lambda r: re.sub(r"<category>\s*<name>(?:m1\.1|poly\.1a)</name>.*?</category>", "", r, flags=re.S),
     "holds no category of the deck's feol .poly.1a. or beol .m1.1. rules"),
], ids=["cut short", "broken tag", "empty", "another format", "another cell", "no top cell", "unknown category",
        "unknown bare category", "empty category", "unclosed quote", "multiplicity x", "multiplicity -1",
        "multiplicity 0", "multiplicity 1.5", "multiplicity superscript", "no items", "no rule groups"])
def test_klayout_report_garbled_is_an_error(report, tmp_path, damage, message):
    bad = damage(report)
    assert bad != report
    path = tmp_path / f"{CELL}.lyrdb"
    path.write_text(bad)
    with pytest.raises(ToolError, match=message) as e:
        parse_lyrdb(path, CELL)
    assert str(path) in str(e.value)


def test_klayout_report_of_another_cell_is_an_error(report):
    with pytest.raises(ToolError, match=f"for cell '{CELL}', not 'other'"):
        parse_lyrdb_text(report, "other")


def test_klayout_driver_without_a_report_is_an_error(monkeypatch, tmp_path, gds, kit):
    """The deck exits 0 and writes nothing: an error, even with a clean report left by an earlier run."""
    stale = tmp_path / f"{CELL}.lyrdb"
    stale.write_text(f"<report-database><top-cell>{CELL}</top-cell><categories/><items/></report-database>")
    monkeypatch.setattr(klayout_deck, "run_tool", lambda *a, **k: 0)
    with pytest.raises(ToolError, match="wrote no report"):
        klayout_deck.klayout_drc(gds, CELL, tmp_path, kit)
    assert not stale.exists()


def test_klayout_driver_reads_a_garbled_report_as_an_error(monkeypatch, tmp_path, gds, kit, report):
    """The deck exits 0 and leaves a report cut short: the driver raises, naming it."""
    def fake(cmd, run_dir, log, kit_):
        path = Path(next(w.split("=", 1)[1] for w in cmd if w.startswith("report=")))
        path.write_text(report[: len(report) // 3])
        return 0

    monkeypatch.setattr(klayout_deck, "run_tool", fake)
    with pytest.raises(ToolError, match=f"{CELL}.lyrdb is not readable XML"):
        klayout_deck.klayout_drc(gds, CELL, tmp_path, kit)
