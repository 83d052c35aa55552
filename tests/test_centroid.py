"""The matched-pair check (alevel.signoff.centroid): devices found by their drain pins, the gate-area
centroids exact, the offset limit held at its value and failed just past it, A and B in either order
alike, rotated fingers and an unequal drain split named, dummies counted and kept out of the
centroids, bad input refused (exit 2, ToolError). Every layout is drawn here with klayout.db: rows of
vertical poly fingers over one diffusion, a licon and an li1 strip on each S/D piece, li1 rails DA
(above) and DB (below), a met1 rail S on mcons (no Magic, no kit files needed).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from alevel import geom
from alevel import kit as K
from alevel.errors import AlevelError, ToolError
from alevel.primitives import latch
from alevel.signoff import centroid as C

PART = "centroid check"  # where CI counts this file's time (conftest)

W, L = 1000, 150  # dbu: finger width and gate length
EXT, SD = 265, 280  # dbu: diffusion past an end gate, between two gates (the latch's own figures)
LC, CT = 170, 170  # licon, mcon
GAP = 600  # dbu between two islands of one row
ABBA = "S d S a A a S b B b S b B b S a A a S d S"  # one-row centroid: pairs A B B A, a dummy at each end
ABAB = "S d S a A a S b B b S a A a S b B b S d S"  # interdigitated


def _expected(gates: list[tuple[str, kdb.Box]], who: str) -> tuple[float, float]:
    """The plain mean of the gate centres of `who` (its fingers are equal boxes), in um."""
    mine = [b for g, b in gates if g == who]
    return (sum(b.center().x for b in mine) / len(mine) * geom.DBU,
            sum(b.center().y for b in mine) / len(mine) * geom.DBU)


class Row:
    """Draws rows into one cell. A row is islands separated by '|'; an island alternates S/D pieces
    (upper case: S source, A drain DA, B drain DB, N no contact) and gates (lower case, the letter
    only for the test's bookkeeping: the check finds the device by the drain pins)."""

    def __init__(self, cell: kdb.Cell):
        self.cell = cell
        self.pen = geom.Pen(cell, "test")
        self.gates: list[tuple[str, kdb.Box]] = []

    def row(self, spec: str, y0: int = 0, x0: int = 0, shift: dict[int, int] | None = None,
            rails: bool = True) -> tuple[int, int]:
        """The row at (x0, y0); shift moves the n-th gate of this row (counted from 0) by dx dbu.
        Returns the row's x extent."""
        shift = shift or {}
        pen, x, k = self.pen, x0, 0
        s_mcons = []
        for island in spec.split("|"):
            left = x
            toks = island.split()
            for j, ch in enumerate(toks):
                if ch.islower():
                    gx = x + shift.get(k, 0)
                    pen.box(K.POLY, gx, y0 - 130, gx + L, y0 + W + 130)
                    self.gates.append((ch, kdb.Box(gx, y0, gx + L, y0 + W)))
                    k += 1
                    x += L
                else:
                    end = j == 0 or j == len(toks) - 1
                    width = EXT if end else SD
                    cx = x + width // 2
                    if ch != "N":
                        pen.box(K.LICON, cx - LC // 2, y0 + W // 2 - LC // 2, cx + LC // 2, y0 + W // 2 + LC // 2)
                        lo, hi = {"A": (y0 + 100, y0 + W + 370), "B": (y0 - 370, y0 + W - 100),
                                  "S": (y0 + 100, y0 + W - 100)}[ch]
                        pen.box(K.LI, cx - 85, lo, cx + 85, hi)
                        if ch == "S":
                            s_mcons.append(pen.box(K.MCON, cx - CT // 2, y0 + W // 2 - CT // 2,
                                                   cx + CT // 2, y0 + W // 2 + CT // 2))
                    x += width
            pen.box(K.DIFF, left, y0, x, y0 + W)
            x += GAP
        x1 = x - GAP
        if rails:
            self.rails(x0, x1, y0, s=bool(s_mcons))
        return x0, x1

    def rails(self, x0: int, x1: int, y0: int, s: bool = True) -> dict[str, kdb.Box]:
        self.da = self.pen.box(K.LI, x0, y0 + W + 200, x1, y0 + W + 370)
        self.db = self.pen.box(K.LI, x0, y0 - 370, x1, y0 - 200)
        self.s = self.pen.box(K.MET1, x0, y0 + W // 2 - 115, x1, y0 + W // 2 + 115) if s else None
        return {"DA": self.da, "DB": self.db, "S": self.s}

    def pins(self) -> None:
        self.pen.pin("DA", self.da, K.LI)
        self.pen.pin("DB", self.db, K.LI)
        if self.s is not None:
            self.pen.pin("S", self.s, K.MET1)


def _draw(tmp_path: Path, spec: str, name: str = "pair", shift: dict[int, int] | None = None,
          mirror: bool = False) -> tuple[Path, str, Row]:
    layout = geom.new_layout()
    top = layout.create_cell(name)
    r = Row(top)
    r.row(spec, shift=shift)
    r.pins()
    if mirror:  # the whole layout mirrored about the y axis: A and B change places in the row
        top.transform(kdb.Trans(kdb.Trans.M90))
        r.gates = [(g, b.transformed(kdb.Trans(kdb.Trans.M90))) for g, b in r.gates]
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path, name, r


def _cross_quad(tmp_path: Path, name: str = "quad") -> tuple[Path, str, Row]:
    """Two rows A B / B A: one row cell (fingers, licons, li1 strips, mcons), placed as is and, one row
    up, mirrored in x. The top cell holds each row's rails and the straps: DA rails joined by a met1
    strap on the left, DB rails by a met2 strap on the right (met1 pads, vias), S rails by a met2
    strap further right. Pins: DA on row 1's li1 rail, DB on the met2 strap, S on row 1's met1 rail;
    row 2's fingers reach their pins only through the straps."""
    layout = geom.new_layout()
    top = layout.create_cell(name)
    row = layout.create_cell(f"{name}_row")
    r = Row(row)
    _, width = r.row("S d S a A a S b B b S d S", rails=False)
    y2 = 2600
    mirror = kdb.Trans(kdb.Trans.M90, width, y2)  # x -> width - x: the row's A and B change places
    top.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(row.cell_index(), mirror))
    r.gates = r.gates + [(g, b.transformed(mirror)) for g, b in r.gates]
    tp = geom.Pen(top, "test")
    da, s = [], []
    for y0 in (0, y2):
        da.append(tp.box(K.LI, -1000, y0 + W + 200, width, y0 + W + 370))
        tp.box(K.LI, 0, y0 - 370, width + 1000, y0 - 200)  # DB rail
        s.append(tp.box(K.MET1, 0, y0 + W // 2 - 115, width + 1730, y0 + W // 2 + 115))
        tp.box(K.MCON, -1000, y0 + W + 200, -830, y0 + W + 370)  # DA rail to the met1 strap
        tp.box(K.MCON, width + 830, y0 - 370, width + 1000, y0 - 200)  # DB rail to its met1 pad
        tp.box(K.MET1, width + 800, y0 - 400, width + 1030, y0 - 170)
        tp.box(K.VIA1, width + 840, y0 - 360, width + 990, y0 - 210)
        tp.box(K.VIA1, width + 1540, y0 + W // 2 - 75, width + 1690, y0 + W // 2 + 75)  # S rail to met2
    tp.box(K.MET1, -1030, W + 170, -800, y2 + W + 400)  # DA strap
    db = tp.box(K.MET2, width + 800, -400, width + 1030, y2 - 170)  # DB strap
    tp.box(K.MET2, width + 1500, W // 2 - 115, width + 1730, y2 + W // 2 + 115)  # S strap
    tp.pin("DA", da[0], K.LI)
    tp.pin("DB", db, K.MET2)
    tp.pin("S", s[0], K.MET1)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path, name, r


# --------------------------------------------------------------------------- common centroid
def test_abba_one_row_is_common_centroid(tmp_path):
    gds, cell, r = _draw(tmp_path, ABBA)
    ok, rep = C.check(gds, cell)
    assert ok, rep
    assert rep.offset_um == 0 and rep.dx_um == 0 and rep.dy_um == 0
    assert rep.fingers == {"A": 4, "B": 4} and rep.dummies == 2
    assert rep.axis == "vertical"
    assert rep.orientation == {"A": {"left": 2, "right": 2}, "B": {"left": 2, "right": 2}}
    assert rep.area["A"] == pytest.approx(4 * 0.15 * 1.0) and rep.area["A"] == rep.area["B"]
    for d in ("A", "B"):
        assert rep.centroid[d] == pytest.approx(_expected(r.gates, d.lower()), abs=1e-9)
    assert rep.limit_um == pytest.approx(0.005)  # the specification's limit, converted to um
    assert "PASS" in rep.lines()[0]


def test_cross_quad_two_rows_joined_by_straps(tmp_path):
    gds, cell, r = _cross_quad(tmp_path)
    ok, rep = C.check(gds, cell)
    assert ok, rep
    assert rep.offset_um == 0
    assert rep.fingers == {"A": 4, "B": 4} and rep.dummies == 4
    for d in ("A", "B"):  # row 2's fingers are found through the straps (its rails carry no pin)
        assert rep.centroid[d] == pytest.approx(_expected(r.gates, d.lower()), abs=1e-9)
    assert rep.centroid["A"][1] == pytest.approx((W / 2 + 2600 + W / 2) / 2 * geom.DBU)


def test_interdigitated_offset_reported_not_judged(tmp_path):
    gds, cell, r = _draw(tmp_path, ABAB)
    ok, rep = C.check(gds, cell)
    pitch = 2 * (L + SD) * geom.DBU  # B's pairs sit one pair to the right of A's
    assert rep.offset_um == pytest.approx(pitch) and rep.dx_um == pytest.approx(pitch)
    assert not ok and not rep.problems  # judged: fails on the offset alone
    ok2, rep2 = C.check(gds, cell, judge_centroid=False)
    assert ok2 and rep2.offset_um == rep.offset_um and "not judged" in rep2.lines()[0]
    assert C.main([str(gds), cell]) == 1
    assert C.main([str(gds), cell, "--no-centroid"]) == 0


# --------------------------------------------------------------------------- the limit
@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_limit_at_and_just_past(tmp_path, mirror, swap):
    """A has 4 equal fingers: moving one by s moves A's centroid by s / 4. s = 20 nm puts it at the
    5 nm limit (pass); 21 nm (one dbu past) and 25 nm (one grid step past) fail. A and B given the
    other way round, or the layout mirrored, give the same offset and verdict."""
    drains = {"A": "DB", "B": "DA"} if swap else None
    got = {}
    for s in (20, 21, 25):
        gds, cell, r = _draw(tmp_path, ABBA, name=f"shift{s}", shift={1: s}, mirror=mirror)
        ok, rep = C.check(gds, cell, drains=drains)
        assert not rep.problems, rep
        assert rep.offset_um == pytest.approx(s / 4 * geom.DBU, abs=1e-12)
        assert abs(rep.dx_um) == pytest.approx(s / 4 * geom.DBU, abs=1e-12) and rep.dy_um == 0
        got[s] = ok
        assert C.main([str(gds), cell] + (["--drains", "A=DB,B=DA"] if swap else [])) == (0 if ok else 1)
    assert got == {20: True, 21: False, 25: False}


def test_offset_ok_both_included():
    assert C.offset_ok(0.005, 0.005) and C.offset_ok(0.0, 0.005)
    assert not C.offset_ok(0.00525, 0.005) and not C.offset_ok(0.006, 0.005)
    assert C.spec_limit_um() == pytest.approx(0.005)


def test_explicit_limit(tmp_path):
    gds, cell, _ = _draw(tmp_path, ABAB)
    assert C.check(gds, cell, limit_um=0.86)[0]
    assert not C.check(gds, cell, limit_um=0.855)[0]
    assert C.main([str(gds), cell, "--limit", "0.86"]) == 0


# --------------------------------------------------------------------------- devices and orientation
def test_dummies_counted_not_in_centroid(tmp_path):
    """One dummy at the left end only: were it in a centroid, the offset would not be 0."""
    gds, cell, r = _draw(tmp_path, "S d S d S a A a S b B b S b B b S a A a S")
    ok, rep = C.check(gds, cell)
    assert ok, rep
    assert rep.dummies == 2 and rep.offset_um == 0
    assert [g.device for g in rep.gates][:2] == ["dummy", "dummy"]
    assert rep.centroid["A"] == pytest.approx(_expected(r.gates, "a"), abs=1e-9)
    assert rep.area["A"] == pytest.approx(0.6)


def test_rotated_finger_is_a_problem(tmp_path):
    """An ABBA row plus one island with a horizontal A finger (drain above, to DA) and one with a
    horizontal B finger (drain below, to DB)."""
    layout = geom.new_layout()
    top = layout.create_cell("rot")
    r = Row(top)
    x0, x1 = r.row(ABBA, rails=False)
    pen = r.pen
    spots = []
    for k, (drain, x) in enumerate((("A", x1 + 800), ("B", x1 + 2400))):
        h = 2 * EXT + L
        pen.box(K.DIFF, x, 160, x + W, 160 + h)
        pen.box(K.POLY, x - 130, 160 + EXT, x + W + 130, 160 + EXT + L)
        spots.append((x, 160 + EXT, x + W, 160 + EXT + L))
        cx = x + W // 2
        yc = 160 + EXT + L + EXT // 2 if drain == "A" else 160 + EXT // 2  # the drain piece's middle
        pen.box(K.LICON, cx - 85, yc - 85, cx + 85, yc + 85)
        if drain == "A":
            pen.box(K.LI, cx - 85, yc - 85, cx + 85, W + 370)
        else:
            pen.box(K.LI, cx - 85, -370, cx + 85, yc + 85)
    r.rails(x0, x1 + 2400 + W + 200, 0)
    r.pins()
    gds = tmp_path / "rot.gds"
    layout.write(str(gds))
    ok, rep = C.check(gds, "rot")
    assert not ok
    rot = [p for p in rep.problems if p.startswith("rotated finger")]
    assert len(rot) == 2, rep
    for (a, b, c, d), dev, p in zip(spots, "AB", rot):
        where = f"({a / 1000:g}, {b / 1000:g})-({c / 1000:g}, {d / 1000:g}) um"
        assert where in p and f"({dev})" in p and "horizontal, while 10 of the 12 fingers are vertical" in p
    assert rep.axis == "vertical"
    assert rep.orientation["A"] == {"left": 2, "right": 2, "bottom": 0, "top": 1}
    assert rep.orientation["B"] == {"left": 2, "right": 2, "bottom": 1, "top": 0}
    assert C.main([str(gds), "rot"]) == 1


def test_unequal_drain_split_is_a_problem(tmp_path):
    gds, cell, _ = _draw(tmp_path, "S a A a S a A a S | B b S | B b S | B b S | S b B")
    ok, rep = C.check(gds, cell, judge_centroid=False)
    assert not ok
    assert rep.orientation == {"A": {"left": 2, "right": 2}, "B": {"left": 3, "right": 1}}
    assert ("the fingers' orientation differs between the devices: A has 2 fingers with the drain left and "
            "2 right, B 3 and 1") in rep.problems
    assert rep.area["A"] == rep.area["B"]  # four fingers each: the split alone fails it


def test_gate_touching_both_drains_is_a_problem(tmp_path):
    gds, cell, _ = _draw(tmp_path, ABBA + " | A x B")
    ok, rep = C.check(gds, cell)
    assert not ok
    both = [p for p in rep.problems if "touches both drains, DA and DB" in p]
    assert len(both) == 1 and "S/D nets DA | DB" in both[0]
    assert rep.fingers == {"A": 4, "B": 4} and rep.offset_um is not None


def test_one_sided_gate_is_a_problem(tmp_path):
    """A finger at the very end of its diffusion: poly over the diff's edge, S/D on one side only."""
    gds, cell, _ = _draw(tmp_path, ABBA + " | S a A a")
    ok, rep = C.check(gds, cell)
    assert not ok
    assert any("not one on each of two opposite sides (left: 1 piece(s))" in p for p in rep.problems), rep


def test_unequal_gate_area_is_a_problem(tmp_path):
    gds, cell, _ = _draw(tmp_path, "S a A a S b B b S a A a S")
    ok, rep = C.check(gds, cell, judge_centroid=False)
    assert not ok
    assert "gate areas differ: A 0.6 um^2, B 0.3 um^2" in rep.problems


def test_drains_shorted_is_a_problem(tmp_path):
    layout = geom.new_layout()
    top = layout.create_cell("short")
    r = Row(top)
    x0, x1 = r.row(ABBA)
    r.pins()
    r.pen.box(K.LI, x1 + 300, -370, x1 + 470, W + 370)  # an li1 strap from the DB rail to the DA rail
    r.pen.box(K.LI, x1, W + 200, x1 + 470, W + 370)
    r.pen.box(K.LI, x1, -370, x1 + 470, -200)
    gds = tmp_path / "short.gds"
    layout.write(str(gds))
    ok, rep = C.check(gds, "short")
    assert not ok
    assert any("both drain pins DA and DB" in p for p in rep.problems)


def test_same_report_twice(tmp_path):
    gds, cell, _ = _draw(tmp_path, ABAB)
    assert C.measure(gds, cell).lines() == C.measure(gds, cell).lines()


# --------------------------------------------------------------------------- cannot judge
def test_missing_gds_cell_pin(tmp_path, capsys):
    gds, cell, _ = _draw(tmp_path, ABBA)
    with pytest.raises(ToolError, match="does not exist"):
        C.check(tmp_path / "none.gds", cell)
    assert C.main([str(tmp_path / "none.gds"), cell]) == 2
    with pytest.raises(ToolError, match="cell 'nocell' is not in"):
        C.check(gds, "nocell")
    assert C.main([str(gds), "nocell"]) == 2
    with pytest.raises(ToolError, match="drain pin 'DX' of A"):
        C.check(gds, cell, drains={"A": "DX", "B": "DB"})
    assert C.main([str(gds), cell, "--drains", "A=DX,B=DB"]) == 2
    err = capsys.readouterr().err
    assert "does not exist" in err and "nocell" in err and "DX" in err
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    with pytest.raises(ToolError, match="not a GDS file"):
        C.check(bad, cell)
    assert C.main([str(gds), cell, "--drains", "DA,DB"]) == 2
    with pytest.raises(AlevelError, match="two different names"):
        C.check(gds, cell, drains={"A": "DA", "B": "DA"})


def test_label_is_not_a_pin(tmp_path):
    layout = geom.new_layout()
    top = layout.create_cell("lab")
    r = Row(top)
    r.row(ABBA)
    r.pen.pin("DB", r.db, K.LI)
    r.pen.text(K.LI_LABEL, "DA", r.da.center())
    gds = tmp_path / "lab.gds"
    layout.write(str(gds))
    with pytest.raises(ToolError, match="only a label .*labels are not ports"):
        C.check(gds, "lab")


def test_cell_without_gates(tmp_path):
    layout = geom.new_layout()
    top = layout.create_cell("nogate")
    pen = geom.Pen(top, "test")
    pen.box(K.DIFF, 0, 0, 1000, 1000)
    pen.pin("DA", pen.box(K.LI, 0, 0, 500, 170), K.LI)
    empty = layout.create_cell("empty")
    gds = tmp_path / "nogate.gds"
    layout.write(str(gds))
    for cell in ("nogate", empty.name):
        with pytest.raises(ToolError, match="has no gate"):
            C.check(gds, cell)
        assert C.main([str(gds), cell]) == 2


def test_device_without_gates(tmp_path):
    """B's fingers only; DA's rail carries its pin but no finger drains into it."""
    gds, cell, _ = _draw(tmp_path, "S b B b S")
    with pytest.raises(ToolError, match="device A has no gate"):
        C.check(gds, cell)
    assert C.main([str(gds), cell]) == 2


def test_command_line(tmp_path):
    gds, cell, _ = _draw(tmp_path, ABBA)
    run = subprocess.run([sys.executable, "-m", "alevel.signoff.centroid", str(gds), cell],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "PASS, offset 0 um within 0.005 um" in run.stdout
    run = subprocess.run([sys.executable, "-m", "alevel.signoff.centroid", str(tmp_path / "x.gds"), cell],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "does not exist" in run.stderr


# --------------------------------------------------------------------------- the latch
def test_latch_default(tmp_path):
    """The latch (A A B B in one row, not common-centroid): its devices and orientation are clean; its
    offset is two finger pitches, reported."""
    p = latch.GENERATOR.make()
    cell = latch.cell_name(p)
    gds = tmp_path / f"{cell}.gds"
    latch.GENERATOR.draw(p).write(str(gds))
    ok, rep = C.check(gds, cell, judge_centroid=False)
    assert ok, rep
    assert rep.fingers == {"A": 2, "B": 2} and rep.dummies == 0
    assert rep.orientation == {"A": {"left": 1, "right": 1}, "B": {"left": 1, "right": 1}}
    pitch = (latch.SD + geom.u(p.l)) * geom.DBU
    assert rep.offset_um == pytest.approx(2 * pitch) and rep.dy_um == 0
    assert not C.check(gds, cell)[0]  # judged as a common-centroid pair it fails, as it should
