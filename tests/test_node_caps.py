"""The shared node-capacitance method (alevel.sim.node_caps) on a hand-written R+C netlist and the
extraction records of the same cell: the records' sums against sums worked by hand, ngspice AC on the
netlist giving the same values (and differing when the netlist counts a coupling twice), the match and
agreement figures at their tolerance in both orders of their inputs, and the refusals (a node that is
no port, a netlist without C lines or transistors, ngspice printing no value) as errors naming their
cause.

Tests that need ngspice or the kit fail (never skip) when it is missing.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from alevel.errors import AlevelError, ToolError
from alevel.sim import ngspice, node_caps

PART = "node caps"  # where CI counts this file's time (conftest)

CASE = Path(__file__).parent / "cases" / "node_caps_rc.spice"
EXT = Path(__file__).parent / "cases" / "node_caps_rc.ext.txt"  # the same capacitances, each once, as Magic records them
CELL = "cell"
NODES = ("A", "B", "T")
BY_HAND = {"A": 0.70e-15, "B": 1.67e-15, "T": 3.225e-15}  # F: the sums in the fixture's header


def variant(tmp_path: Path, drop: str = "", add: str = "") -> Path:
    """The fixture with the lines matching `drop` taken out and `add` put in before .ends."""
    lines = [l for l in CASE.read_text().splitlines() if not (drop and re.match(drop, l))]
    at = lines.index(".ends")
    out = tmp_path / "variant.spice"
    out.write_text("\n".join(lines[:at] + ([add] if add else []) + lines[at:]) + "\n")
    return out


# --------------------------------------------------------------------------- Magic's records
def test_the_records_give_the_sums_by_hand():
    """Each node's capacitance to the substrate and its couplings, each once; a coupling to the inner net
    M counts in the total and under INSIDE, one to a port or VSUBS under that net's name."""
    c = node_caps.records_caps(EXT, NODES, NODES)
    assert set(c) == set(NODES)
    for n in NODES:
        assert c[n] == pytest.approx(BY_HAND[n], rel=1e-12), (n, c)
    cc = node_caps.records_couplings(EXT, ["A"], NODES)["A"]
    assert cc == pytest.approx({"B": 0.25e-15, "VSUBS": 0.4e-15, node_caps.INSIDE: 0.05e-15}, rel=1e-12)


def test_wiring_takes_out_the_transistors_and_grounds_the_inner_nets(tmp_path):
    out = tmp_path / "w.spice"
    assert node_caps.wiring_netlist(CASE, CELL, out, ports=("T", "B", "A")) == ["A", "B", "T", "VSUBS"]
    text = out.read_text()
    assert ".subckt cell A B T VSUBS" in text and "sky130_fd_pr" not in text and "FLOATING" not in text
    assert "C5 A.t1 0 0.05f" in text and "C8 0 B.t0 2e-17" in text  # M's nodes held at ground
    assert not re.search(r"^R(9|10|11) ", text, re.M)  # the resistors inside M: ground to ground
    assert "tied to ground: M" in text
    with pytest.raises(ToolError, match=r"has ports A, B, T, not A, B"):
        node_caps.wiring_netlist(CASE, CELL, out, ports=("A", "B"))


# --------------------------------------------------------------------------- ngspice AC
def test_ac_gives_the_records_sums_in_one_run(kit, tmp_path, monkeypatch):
    runs = []
    real = ngspice.run

    def counted(*a, **kw):
        runs.append(a[2])
        return real(*a, **kw)

    monkeypatch.setattr(ngspice, "run", counted)
    caps = node_caps.measure(CASE, EXT, CELL, NODES, tmp_path / "ac", kit, ports=NODES)
    assert runs == ["node_caps"]  # one ngspice run for the three nodes
    deck = (tmp_path / "ac" / "node_caps.sp").read_text()
    assert all(re.search(rf"^X{k} ", deck, re.M) for k in range(3)) and not re.search(r"^X3 ", deck, re.M)
    assert len(re.findall(r"^Vd\d+ .* AC 1$", deck, re.M)) == 3  # one driven node per copy
    assert len(re.findall(r"^Vg\d+_\d+ .* AC 0$", deck, re.M)) == 3 * 3  # the other ports and VSUBS
    for n in NODES:
        assert caps.ac[n] == pytest.approx(BY_HAND[n], rel=1e-6), (n, caps.ac)
        assert caps.records[n] == pytest.approx(BY_HAND[n], rel=1e-12)
    ok, worst = caps.agree(1e-6)
    assert ok and worst < 1e-6
    assert caps.match("A", "B") == pytest.approx(0.97 / 1.185)
    assert (tmp_path / "ac" / node_caps.TABLE).is_file()


@pytest.mark.parametrize("edit, silent", [
    (lambda d: re.sub(r"foreach k \$\{indices\}", "foreach k 0", d), "B, T"),  # prints the first node only
    (lambda d: re.sub(r"^foreach.*?^end\n", "", d, flags=re.M | re.S), None),  # prints nothing
])
def test_ngspice_printing_no_value_is_an_error(kit, tmp_path, monkeypatch, edit, silent):
    deck = tmp_path / "node_caps.sp"
    deck.write_text(edit(node_caps.DECK.read_text()))
    assert deck.read_text() != node_caps.DECK.read_text()
    monkeypatch.setattr(node_caps, "DECK", deck)
    with pytest.raises(ToolError) as e:
        node_caps.ac_caps(CASE, CELL, NODES, tmp_path / "run", kit)
    if silent:
        assert re.search(rf"printed no capacitance of {silent} ", str(e.value)), e.value
    else:
        assert "wrote no result table" in str(e.value), e.value


# --------------------------------------------------------------------------- match and agree
def pair(m: float) -> tuple[float, float]:
    """Two capacitances (F) whose match figure is m: |a - b| / mean = m."""
    return 1e-15, 1e-15 * (2 + m) / (2 - m)


@pytest.mark.parametrize("m, tol, ok", [(0.0199, 0.02, True), (0.0201, 0.02, False),
                                        (0.0499, 0.05, True), (0.0501, 0.05, False)])
def test_match_at_its_tolerance_in_both_orders(m, tol, ok):
    a, b = pair(m)
    assert node_caps.match(a, b) == pytest.approx(m, rel=1e-9)
    assert node_caps.match(b, a) == node_caps.match(a, b)
    assert (node_caps.match(a, b) <= tol) is ok and (node_caps.match(b, a) <= tol) is ok
    caps = node_caps.NodeCaps({"A": a, "B": b}, {"A": a, "B": b})
    assert caps.match("A", "B") == caps.match("B", "A") == node_caps.match(a, b)


@pytest.mark.parametrize("a, b", [(0.0, 1e-15), (1e-15, 0.0), (-1e-15, 1e-15), (float("nan"), 1e-15),
                                  (1e-15, float("inf"))])
def test_match_refuses_non_positive(a, b):
    with pytest.raises(AlevelError, match="both must be positive"):
        node_caps.match(a, b)


@pytest.mark.parametrize("rel, tol, ok", [(0.0, 0.02, True), (0.0199, 0.02, True), (0.0201, 0.02, False),
                                          (0.9e-6, 1e-6, True), (1.1e-6, 1e-6, False)])
@pytest.mark.parametrize("worst_node", ["A", "B"])
def test_agree_at_its_tolerance_in_both_orders(rel, tol, ok, worst_node):
    """The worst node sets the figure, whichever node it is and whichever method is given first."""
    m1 = {"A": 1e-15, "B": 2e-15, "T": 3e-15}
    m2 = dict(m1)
    m2[worst_node] = m1[worst_node] * (1 - rel)  # rel below m1's, relative to the larger
    m2["T"] = m1["T"] * (1 + rel / 2)  # another node off, by less
    for x, y in ((m1, m2), (m2, m1)):
        got, worst = node_caps.agree(x, y, tol)
        assert worst == pytest.approx(rel, rel=1e-9, abs=1e-18) and got is ok
    assert node_caps.NodeCaps(m1, m2).agree(tol) == node_caps.agree(m1, m2, tol)
    assert node_caps.NodeCaps(m2, m1).agree(tol)[0] is ok


def test_agree_refuses_what_cannot_be_compared():
    with pytest.raises(AlevelError, match="measured different nodes"):
        node_caps.agree({"A": 1e-15}, {"B": 1e-15}, 0.02)
    with pytest.raises(AlevelError, match="measured different nodes"):
        node_caps.agree({}, {}, 0.02)
    with pytest.raises(AlevelError, match=r"not both positive.*A 0 and 1e-15 F"):
        node_caps.agree({"A": 0.0, "B": 1e-15}, {"A": 1e-15, "B": 1e-15}, 0.02)


# --------------------------------------------------------------------------- refusals
@pytest.mark.parametrize("nodes, missing", [(("A", "Q"), "Q"), (("VSUBS",), "VSUBS"), (("M",), "M"),
                                            (("A.n1",), "A.n1")])
def test_a_node_that_is_no_port_is_refused(kit, tmp_path, nodes, missing):
    """VSUBS and the inner net M are nets of the netlist but no ports; a piece of a net is no port."""
    want = rf"has no port {re.escape(missing)} \(ports: A, B, T\)"
    with pytest.raises(ToolError, match=rf"{re.escape(missing)} is no port of the cell \(ports: A, B, T\)"):
        node_caps.records_caps(EXT, nodes, NODES)
    with pytest.raises(ToolError, match=want):
        node_caps.ac_caps(CASE, CELL, nodes, tmp_path / "run", kit)
    assert not (tmp_path / "run").exists()  # refused before anything ran


def test_a_netlist_without_c_lines_is_refused(kit, tmp_path):
    rcx = variant(tmp_path, drop=r"C\d+ |\+ ")
    with pytest.raises(ToolError, match="has no C lines in .subckt cell: was it extracted with capacitance"):
        node_caps.read_extraction(rcx, CELL)
    with pytest.raises(ToolError, match="has no C lines"):
        node_caps.ac_caps(rcx, CELL, NODES, tmp_path / "run", kit)


def test_a_netlist_without_transistors_is_refused(kit, tmp_path):
    rcx = variant(tmp_path, drop=r"X\d+ ")
    with pytest.raises(ToolError, match="has no transistors in .subckt cell"):
        node_caps.read_extraction(rcx, CELL)
    with pytest.raises(ToolError, match="has no transistors"):
        node_caps.ac_caps(rcx, CELL, NODES, tmp_path / "run", kit)


def test_a_port_with_no_capacitance_is_an_error_not_a_zero(kit, tmp_path):
    rcx = variant(tmp_path, drop=r"C[0348] ")
    with pytest.raises(ToolError, match=r"ngspice AC found no capacitance on B -?0 F"):
        node_caps.ac_caps(rcx, CELL, NODES, tmp_path / "run", kit)
    ext = tmp_path / "b.ext"
    ext.write_text("\n".join(l for l in EXT.read_text().splitlines()
                             if not re.match(r'(cap .*"B"|node "B")', l)) + '\nnode "B" 100 0 0 20 li\n')
    with pytest.raises(ToolError, match=r"no capacitance of B in Magic's records"):
        node_caps.records_caps(ext, NODES, NODES)


def test_a_netlist_that_counts_a_coupling_twice_differs_from_the_records(kit, tmp_path):
    """The error the two methods are there to see: Magic's extresist writes a coupling and adds it again
    to the substrate. Here A-B's 0.25 fF is written again from A and from B to VSUBS."""
    rcx = variant(tmp_path, add="C20 A VSUBS 0.25f\nC21 B VSUBS 0.25f")
    caps = node_caps.measure(rcx, EXT, CELL, NODES, tmp_path / "ac", kit, ports=NODES)
    assert caps.ac["A"] == pytest.approx(BY_HAND["A"] + 0.25e-15, rel=1e-6)
    assert caps.records["A"] == pytest.approx(BY_HAND["A"], rel=1e-12)
    ok, worst = caps.agree(0.02)
    assert not ok and worst == pytest.approx(0.25 / 0.95, rel=1e-5)  # A: 0.95 fF against 0.70 fF


def test_records_of_another_cell_are_refused(tmp_path):
    ext = tmp_path / "other.ext"
    ext.write_text(EXT.read_text().replace('"T"', '"Q"'))
    with pytest.raises(ToolError, match=r"holds no node record of T: not the records of this cell"):
        node_caps.records_caps(ext, NODES, NODES)


@pytest.mark.parametrize("drop, add, cause", [
    ("", "R12 A.n1 B 5", r"R12 joins the nets A and B"),  # its nodes not named after their nets
    ("", "L0 A B 1n", r"unexpected line in .subckt cell \(R, C and transistors only\): L0 A B 1n"),
    ("", ".ends\n.subckt other A\nC0 A 0 1f", r"holds .subckt other besides cell: the method reads a flat"),
])
def test_a_netlist_the_method_cannot_read_is_refused(tmp_path, drop, add, cause):
    rcx = variant(tmp_path, drop=drop, add=add)
    with pytest.raises(ToolError, match=cause):
        node_caps.read_extraction(rcx, CELL)
    with pytest.raises(ToolError, match=cause.split(":")[0]):
        node_caps.wiring_netlist(rcx, CELL, tmp_path / "w.spice")


def test_a_cell_the_netlist_does_not_hold_and_nodes_named_twice(tmp_path):
    with pytest.raises(ToolError, match="has no .subckt absent"):
        node_caps.read_extraction(CASE, "absent")
    with pytest.raises(AlevelError, match="nodes named twice: A"):
        node_caps.read_extraction(CASE, CELL).check_nodes(("A", "B", "A"))
    with pytest.raises(AlevelError, match="no nodes to measure"):
        node_caps.read_extraction(CASE, CELL).check_nodes(())
    with pytest.raises(AlevelError, match="no nodes to measure"):
        node_caps.records_caps(EXT, (), NODES)

