"""Each extracted capacitance once (alevel.signoff.parasitics): Magic's `.ext` records read, the R+C
netlist assembled from Magic's extresist and capacitance-only netlists, and the check that holds the
R+C netlist to the records.

The hand-written extraction in tests/cases/parasitics/ is one cell (ports A, B, T; an inner net
m_5_5# that extresist renames; the substrate VSUBS) in the four files Magic writes (the two record
files named .txt, apart from extraction output, which is never committed): `cell.ext.txt` (the
records, each capacitance once), `cell.cap.spice` (ext2spice without extresist), `cell.res.ext.txt`
(extresist's pieces, one of them in two records that add up) and `cell.magic_rcx.spice` (ext2spice
with extresist: every coupling of a net that keeps its name counted again to VSUBS, the renamed net's
own 0.7 fF to VSUBS lost). The sums by hand, fF, each once:

    A  0.25 (B) + 0.05 (m) + 0.4 (VSUBS)              = 0.70
    B  0.25 (A) + 1.1 (T) + 0.02 (m) + 0.3 (VSUBS)    = 1.67
    T  1.1 (B) + 2.125 (VSUBS)                         = 3.225
    m  0.05 (A) + 0.02 (B) + 0.7 (VSUBS)               = 0.77

The real extraction (Magic on the latch's default instance) is held in tests/test_cases.py, with the
checker's known answer.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from alevel.errors import ToolError
from alevel.signoff import parasitics, spice

HERE = Path(__file__).parent / "cases" / "parasitics"
CELL = "cell"
BY_HAND = {"A": 0.70e-15, "B": 1.67e-15, "T": 3.225e-15, "m_5_5#": 0.77e-15}
PAIRS = {("A", "B"): 0.25, ("B", "T"): 1.1, ("A", "m_5_5#"): 0.05, ("B", "m_5_5#"): 0.02,
         ("A", "VSUBS"): 0.4, ("B", "VSUBS"): 0.3, ("T", "VSUBS"): 2.125, ("VSUBS", "m_5_5#"): 0.7}  # fF


def copy(tmp_path: Path) -> Path:
    d = tmp_path / "x"
    shutil.copytree(HERE, d)
    return d


@pytest.fixture
def rcx(tmp_path) -> Path:
    d = copy(tmp_path)
    out = d / "cell.rcx.spice"
    parasitics.assemble(d / "cell.magic_rcx.spice", d / "cell.cap.spice", d / "cell.res.ext.txt", CELL, out)
    return out


def edit(path: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert old in text, (old, path)
    path.write_text(text.replace(old, new))
    return path


# --------------------------------------------------------------------------- Magic's records
def test_records_hold_each_capacitance_once():
    ext = parasitics.read_ext(HERE / "cell.ext.txt")
    assert ext.substrate == "VSUBS" and set(ext.nets) == {"A", "B", "T", "m_5_5#"}
    assert ext.alias == {"inner.B": "B"}  # the coupling written on B's other name is B's
    assert {k: v * 1e15 for k, v in ext.pairs.items()} == pytest.approx(PAIRS, rel=1e-12)
    for n, c in BY_HAND.items():
        assert ext.total(n) == pytest.approx(c, rel=1e-12), n


@pytest.mark.parametrize("old, new, cause", [
    ('node "T" 100 2125', 'node "T" 100 2x125', r"line 14: cannot read the node record"),
    ('cap "A" "B" 250', 'cap "A" "B"', r"line 17: cannot read the cap record"),
    ('cap "A" "B" 250', 'cap "A" "Q" 250', r"a capacitance on Q, which has no node record"),
    ('cap "A" "B" 250', 'use sub sub_0 1 0 0 0 1 0', r"a `use` record: the extraction is hierarchical"),
    ('cap "A" "B" 250', 'merge "A" "sub_0/A" 0', r"a `merge` record: the extraction is hierarchical"),
    ('cap "A" "B" 250', 'resist "A" "B" 5', r"a record of kind 'resist', which this reader does not know"),
    ('scale 1000 1 500000\n', '', r"has no scale record: not a Magic .ext file"),
    ('substrate "VSUBS"', 'port "VSUBS"', r"has no substrate record"),
    ('node "B" 100 300', 'node "A" 100 300', r"a second node record of A"),
    ('cap "A" "B" 250', 'cap "A "B" 250', r"line 17: cannot read"),
])
def test_records_that_cannot_be_read_are_an_error(tmp_path, old, new, cause):
    ext = edit(copy(tmp_path) / "cell.ext.txt", old, new)
    with pytest.raises(ToolError, match=cause):
        parasitics.read_ext(ext)


def test_missing_records_are_an_error(tmp_path):
    with pytest.raises(ToolError, match=r"extraction records .* do not exist"):
        parasitics.read_ext(tmp_path / "none.ext")
    with pytest.raises(ToolError, match=r"extresist's records .* do not exist"):
        parasitics.read_rnodes(tmp_path / "none.res.ext")


# --------------------------------------------------------------------------- the assembly
def test_the_assembly_counts_each_capacitance_once(rcx):
    """Magic's transistors and resistors kept word for word; the capacitors summed per pair of nets are
    the records'; a net's capacitance to VSUBS spread over its pieces as extresist spread it (A: 400,
    150, 100 - 50 and 50 of 650); the renamed net's couplings on its piece with the most (m_5_5.t0)."""
    sub = spice.subckt(rcx, CELL)
    magic = spice.subckt(rcx.parent / "cell.magic_rcx.spice", CELL)
    assert sub.ports == magic.ports
    assert [w for w in sub.elements if w[0][0] in "XR"] == [w for w in magic.elements if w[0][0] in "XR"]
    caps = {(w[1], w[2]): spice.number(w[3]) * 1e15 for w in sub.elements if w[0][0] == "C"}
    assert caps == pytest.approx({
        ("A", "B"): 0.25, ("A", "VSUBS"): 0.4 * 50 / 650, ("A.n1", "VSUBS"): 0.4 * 400 / 650,
        ("A.t0", "VSUBS"): 0.4 * 150 / 650, ("A.t1", "VSUBS"): 0.4 * 50 / 650, ("A", "m_5_5.t0"): 0.05,
        ("B", "T"): 1.1, ("B", "VSUBS"): 0.3, ("B", "m_5_5.t0"): 0.02, ("T", "VSUBS"): 2.125,
        ("m_5_5.t0", "VSUBS"): 0.7 * 30 / 40, ("m_5_5.t1", "VSUBS"): 0.7 * 10 / 40}, rel=1e-5)
    assert parasitics.cap_problems(rcx, HERE / "cell.ext.txt", CELL) == []
    got, probs = parasitics.netlist_pairs(rcx, CELL, parasitics.read_ext(HERE / "cell.ext.txt"))
    assert probs == [] and {k: v * 1e15 for k, v in got.items()} == pytest.approx(PAIRS, rel=1e-5)
    lines = rcx.read_text().splitlines()
    assert lines[0] == "* NGSPICE file created from cell.ext - technology: sky130A"  # Magic's header kept
    assert lines[1].startswith("* alevel.signoff.parasitics:")


def test_the_assembly_spreads_evenly_when_extresist_gave_the_pieces_nothing(tmp_path):
    d = copy(tmp_path)
    edit(d / "cell.res.ext.txt", 'rnode "m_5_5.t0" 0 30', 'rnode "m_5_5.t0" 0 0')
    edit(d / "cell.res.ext.txt", 'rnode "m_5_5.t1" 0 10', 'rnode "m_5_5.t1" 0 0')
    parasitics.assemble(d / "cell.magic_rcx.spice", d / "cell.cap.spice", d / "cell.res.ext.txt", CELL, d / "o.spice")
    text = (d / "o.spice").read_text()
    assert re.search(r"^C\d+ m_5_5.t0 VSUBS 0.35f$", text, re.M) and re.search(r"^C\d+ m_5_5.t1 VSUBS 0.35f$", text, re.M)
    assert parasitics.cap_problems(d / "o.spice", d / "cell.ext.txt", CELL) == []


@pytest.mark.parametrize("f, old, new, cause", [
    ("cell.magic_rcx.spice", "X2 m_5_5.t1 B A.t1", "X2 m_5_5.t1 A.t1 B",
     r"X2 \(m_5_5# A B T\) is not cell.cap.spice X2 \(m_5_5# B A T\): not one extraction"),
    ("cell.magic_rcx.spice", "w=1 l=0.15\nC0", "w=1 l=0.16\nC0", r"X2 .* is not cell.cap.spice X2 .*: not one extraction"),
    ("cell.magic_rcx.spice", "X2 m_5_5.t1 B A.t1 T sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15\n",
     "", r"has 2 transistors, cell.cap.spice 3: not one extraction"),
    ("cell.magic_rcx.spice", "R3 m_5_5.t0 m_5_5.t1 100", "R3 m_5_5.t0 Q.n1 100",
     r"node Q.n1 of .subckt cell belongs to no net of cell.cap.spice"),
    ("cell.magic_rcx.spice", "C9 m_5_5.t1 VSUBS", "C9 m_5_5.t1 T", r"capacitors to T, VSUBS, not to one substrate node"),
    ("cell.magic_rcx.spice", ".subckt cell A B T", ".subckt cell A B", r"different ports: A B / A B T"),
    ("cell.cap.spice", "C7 m_5_5# VSUBS 0.7f", "L7 m_5_5# VSUBS 1n", r"holds L7: the capacitance-only netlist"),
    ("cell.cap.spice", ".subckt cell", ".subckt other", r"cell.cap.spice has no .subckt cell"),
])
def test_netlists_that_are_not_one_extraction_are_refused(tmp_path, f, old, new, cause):
    d = copy(tmp_path)
    edit(d / f, old, new)
    with pytest.raises(ToolError, match=cause):
        parasitics.assemble(d / "cell.magic_rcx.spice", d / "cell.cap.spice", d / "cell.res.ext.txt", CELL, d / "o.spice")
    assert not (d / "o.spice").exists()


# --------------------------------------------------------------------------- the check
def test_magic_s_own_r_c_netlist_fails_the_check():
    """Magic's extresist netlist as it is written: A, B and T carry their couplings again to VSUBS, the
    renamed net has lost its own 0.7 fF. The check names the pairs and the nets' totals."""
    probs = parasitics.cap_problems(HERE / "cell.magic_rcx.spice", HERE / "cell.ext.txt", CELL)
    assert len(probs) == 1, probs
    p = probs[0]
    assert "6 of 8 capacitances differ from Magic's records (cell.ext.txt, each once" in p
    assert "C(A,VSUBS) 1.2000 fF in the netlist, 0.4000 fF in the records" in p
    assert "C(VSUBS,m_5_5#) 0.0700 fF in the netlist, 0.7000 fF in the records" in p
    assert "A 1.4500 / 0.7000 fF" in p and "m_5_5# 0.0700 / 0.7700 fF" in p


def _scale(rcx: Path, line: str, factor: float) -> Path:
    """The netlist with the capacitor `line` (its name) scaled by factor."""
    def repl(m):
        return f"{m.group(1)}{spice.number(m.group(2)) * factor * 1e15:.9g}f"
    text = rcx.read_text()
    new = re.sub(rf"^({line} \S+ \S+ )(\S+)$", repl, text, flags=re.M)
    assert new != text
    rcx.write_text(new)
    return rcx


@pytest.mark.parametrize("line, pair, factor, ok", [
    # a coupling (1.1 fF): 0.5 % of the larger value either way
    ("C6", "C(B,T)", 1.00499, True), ("C6", "C(B,T)", 1.00503, False),
    ("C6", "C(B,T)", 0.99501, True), ("C6", "C(B,T)", 0.99497, False),
    # a capacitance to the substrate (2.125 fF), both ways
    ("C9", "C(T,VSUBS)", 1.00504, False), ("C9", "C(T,VSUBS)", 0.99497, False), ("C9", "C(T,VSUBS)", 1.0049, True),
    # a small coupling (0.02 fF): 1 aF either way
    ("C8", "C(B,m_5_5#)", 1.049, True), ("C8", "C(B,m_5_5#)", 1.051, False),
    ("C8", "C(B,m_5_5#)", 0.951, True), ("C8", "C(B,m_5_5#)", 0.949, False),
    # a piece of a spread capacitance: only the pair's sum counts (0.4 fF, one piece of it 0.246 fF: 0.8 % on
    # the piece is 0.49 % on the pair)
    ("C2", "C(A,VSUBS)", 1.0083, False), ("C2", "C(A,VSUBS)", 1.0080, True),
])
def test_one_capacitance_just_past_its_tolerance_fails_the_rest_passing(rcx, line, pair, factor, ok):
    probs = parasitics.cap_problems(_scale(rcx, line, factor), HERE / "cell.ext.txt", CELL)
    assert (probs == []) is ok, probs
    if not ok:
        assert f"1 of 8 capacitances differ" in probs[0] and pair in probs[0], probs


def test_the_records_side_is_held_too(rcx, tmp_path):
    """The same margin on the records' side: a record just past it fails, in both directions."""
    for value, ok in (("1105.6", False), ("1105.4", True), ("1094.4", False), ("1094.6", True)):
        ext = tmp_path / f"r{value}.ext"
        ext.write_text((HERE / "cell.ext.txt").read_text().replace('cap "inner.B" "T" 1100', f'cap "inner.B" "T" {value}'))
        assert (parasitics.cap_problems(rcx, ext, CELL) == []) is ok, value


@pytest.mark.parametrize("what, old, new, cause", [
    ("a coupling moved to the substrate, the total kept", "C0 A B 0.25f\n", "C0 A VSUBS 0.25f\nC99 B VSUBS 0.25f\n",
     r"C\(A,B\) 0.0000 fF in the netlist, 0.2500 fF"),
    ("a coupling written twice", "C0 A B 0.25f\n", "C0 A B 0.25f\nC99 A B 0.25f\n", r"C\(A,B\) 0.5000 fF in the netlist"),
    ("a capacitor dropped", "C6 B T 1.1f\n", "", r"C\(B,T\) 0.0000 fF in the netlist, 1.1000 fF"),
    ("a node of no net", "C6 B T 1.1f", "C6 B Q 1.1f", r"C6 is on B Q, a node of no net of cell.ext.txt"),
    ("both ends on one net", "C6 B T 1.1f", "C6 A.n1 A.t0 1.1f", r"C6 has both ends on A"),
])
def test_what_the_check_finds(rcx, what, old, new, cause):
    probs = parasitics.cap_problems(edit(rcx, old, new), HERE / "cell.ext.txt", CELL)
    assert any(re.search(cause, p) for p in probs), (what, probs)


def test_the_check_without_its_records_cannot_pass(rcx, tmp_path):
    with pytest.raises(ToolError, match="do not exist"):
        parasitics.cap_problems(rcx, tmp_path / "gone.ext", CELL)
    empty = tmp_path / "empty.ext"
    empty.write_text("")
    with pytest.raises(ToolError, match="has no scale record"):
        parasitics.cap_problems(rcx, empty, CELL)


@pytest.mark.parametrize("node, net", [("A", "A"), ("A.n1", "A"), ("A.t12", "A"), ("m_5_5.t0", "m_5_5#"),
                                       ("m_5_5#", "m_5_5#"), ("Q", None), ("A.x1", None), ("A.n1.n2", None)])
def test_a_node_s_net(node, net):
    assert parasitics.net_of(node, {"A", "B", "m_5_5#"}) == net
