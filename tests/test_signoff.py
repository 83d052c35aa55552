"""Sign-off drivers against the real tools: each trap of the kit notes ("SKY130 sign-off: verified
recipes and traps") must end in a failure.

Layouts are drawn here into pytest's tmp_path (GDS is never committed); the SPICE cases
are tests/cases/signoff_*.spice. No test skips: without $PDK_ROOT load_kit() raises.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
import pytest

from alevel import kit as K
from alevel.errors import ToolError
from alevel.primitives import mos
from alevel.signoff import (
    extract_lvs, extract_rc, klayout_command, klayout_drc, magic_drc, netgen_lvs, subckt_ports,
)
from alevel.signoff._run import run_magic

from conftest import CASES  # noqa: E402  (the session's `kit` fixture comes from conftest too)


def _box(cell: kdb.Cell, layer: K.Layer, x0: float, y0: float, x1: float, y1: float) -> None:
    cell.shapes(cell.layout().layer(layer.layer, layer.datatype)).insert(kdb.DBox(x0, y0, x1, y1))


@pytest.fixture(scope="module")
def met1_gds(tmp_path_factory) -> Path:
    """Cells: `gap` (two met1 bars 0.10 um apart, rule m1.2 is 0.14), `clean` (one bar), `empty`."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    gap = ly.create_cell("gap")
    _box(gap, K.MET1, 0, 0, 1.0, 0.5)
    _box(gap, K.MET1, 1.1, 0, 2.1, 0.5)
    _box(ly.create_cell("clean"), K.MET1, 0, 0, 1.0, 0.5)
    ly.create_cell("empty")
    path = tmp_path_factory.mktemp("met1") / "met1.gds"
    ly.write(str(path))
    return path


def _draw_device(path: Path, cell_name: str, spec: mos.MosSpec, pins: bool = True, short_sd: bool = False):
    ly = kdb.Layout()
    ly.dbu = mos.DBU
    cell = ly.create_cell(cell_name)
    dev = mos.draw_mos(cell, spec)
    if pins:
        mos.add_pins(cell, dev)
    else:  # the same names as text on the label purpose only
        label = ly.layer(K.LI_LABEL.layer, K.LI_LABEL.datatype)
        for t in "dgsb":
            c = dev.rail(t).center()
            cell.shapes(label).insert(kdb.Text(t.upper(), kdb.Trans(c.x, c.y)))
    if short_sd:  # an li1 bar from the S rail up to the D rail
        s, d = dev.rail("s"), dev.rail("d")
        bar = kdb.Box(s.left, s.bottom, s.left + round(K.rule("li.1") / mos.DBU), d.top)
        cell.shapes(ly.layer(K.LI.layer, K.LI.datatype)).insert(bar)
    ly.write(str(path))
    return path


def _twin(path: Path, spec: mos.MosSpec, name: str | None = None) -> Path:
    with open(path, "w") as f:
        h.netlist(mos.hdl21_module(spec, name), f, fmt="spice")
    return path


SPEC = mos.MosSpec("n", 1.0, 0.15, nf=2)


@pytest.fixture(scope="module", params=[SPEC, mos.MosSpec("p", 0.42, 0.15)], ids=lambda s: s.name)
def device(request, tmp_path_factory):
    """A device from the project's generator with its pins drawn, and its Hdl21 twin."""
    spec = request.param
    d = tmp_path_factory.mktemp("device")
    return spec, _draw_device(d / "dev.gds", spec.name, spec), _twin(d / "dev.sch.spice", spec)


# --------------------------------------------------------------------------- Magic DRC
def test_magic_drc_finds_met1_spacing(met1_gds, tmp_path, kit):
    res = magic_drc(met1_gds, "gap", tmp_path, kit)
    assert res.count > 0 and not res.clean
    assert any("met1.2" in rule and n > 0 for rule, n in res.errors), res.errors
    assert res.log.is_file()


def test_magic_drc_clean_shape(met1_gds, tmp_path, kit):
    res = magic_drc(met1_gds, "clean", tmp_path, kit)
    assert (res.count, res.errors) == (0, [])


def test_magic_drc_missing_cell_is_an_error(met1_gds, tmp_path, kit):
    # Magic would open a new empty cell named so, and find it clean.
    with pytest.raises(ToolError, match="cell 'no_such_cell' is not in"):
        magic_drc(met1_gds, "no_such_cell", tmp_path, kit)


def test_magic_drc_empty_cell_is_an_error(met1_gds, tmp_path, kit):
    with pytest.raises(ToolError, match="has no shapes"):
        magic_drc(met1_gds, "empty", tmp_path, kit)


def test_magic_drc_corrupt_or_missing_gds_is_an_error(tmp_path, kit):
    corrupt = tmp_path / "corrupt.gds"
    corrupt.write_bytes(b"this is not a GDS stream\n")
    with pytest.raises(ToolError, match="no cell read"):
        magic_drc(corrupt, "gap", tmp_path, kit)
    with pytest.raises(ToolError, match="does not exist"):
        magic_drc(tmp_path / "absent.gds", "gap", tmp_path, kit)


def test_magic_tcl_error_is_an_error(tmp_path, kit):
    # Magic exits 0 after a Tcl error and skips the rest: the missing end line must fail.
    script = tmp_path / "broken.tcl"
    script.write_text('puts "started"\nno_such_magic_command\nputs "ALEVEL_END"\nquit -noprompt\n')
    with pytest.raises(ToolError, match="stopped before its end line"):
        run_magic(str(script), {}, tmp_path, kit, "broken")


# --------------------------------------------------------------------------- KLayout DRC
def test_klayout_command_enables_the_rule_groups(tmp_path, kit):
    # Without feol/beol the deck runs no rules and reports 0.
    cmd = klayout_command(tmp_path / "x.gds", "x", tmp_path / "x.lyrdb", kit)
    pairs = {cmd[i + 1] for i, w in enumerate(cmd) if w == "-rd"}
    assert {"feol=1", "beol=1", "offgrid=1", "thr=1", "top_cell=x"} <= pairs
    assert all(Path(p.split("=", 1)[1]).is_absolute() for p in pairs if p.split("=")[0] in ("input", "report"))


def test_klayout_drc_finds_m1_2(met1_gds, tmp_path, kit):
    res = klayout_drc(met1_gds, "gap", tmp_path, kit)
    assert res.count > 0
    assert any(rule.startswith("m1.2") for rule, _ in res.errors), res.errors


def test_klayout_drc_clean_shape(met1_gds, tmp_path, kit):
    res = klayout_drc(met1_gds, "clean", tmp_path, kit)
    assert (res.count, res.errors) == (0, [])


def test_klayout_drc_wrong_top_cell_is_an_error(met1_gds, tmp_path, kit):
    with pytest.raises(ToolError, match="exited with code"):
        klayout_drc(met1_gds, "no_such_cell", tmp_path, kit)


def test_klayout_report_of_another_cell_is_an_error(met1_gds, tmp_path, kit):
    # the deck's real report on `gap` (errors) read as the report of `clean`: refused, not counted
    from alevel.signoff.klayout_deck import parse_lyrdb

    assert klayout_drc(met1_gds, "gap", tmp_path, kit).count > 0
    with pytest.raises(ToolError, match="is for cell 'gap', not 'clean'"):
        parse_lyrdb(tmp_path / "gap.lyrdb", "clean")


# --------------------------------------------------------------------------- netgen
INV_PORTS = ("A", "Y", "VPWR", "VGND")  # the inverter cases' declared port order


def _lvs(tmp_path, kit, schematic: str, layout: str = "lvs_inv_layout.spice", cell: str = "inv",
         ports=INV_PORTS):
    return netgen_lvs(CASES / layout, CASES / schematic, cell, tmp_path, kit, ports=ports)


def test_netgen_matching_pair_passes(tmp_path, kit):
    res = _lvs(tmp_path, kit, "signoff_inv.spice")
    assert res.match and res.pins_ok and not res.property_errors, str(res)
    assert res.port_order_ok is True and res.failed_terms == []
    assert res.report_path.is_file()


def test_netgen_without_declared_order_does_not_match(tmp_path, kit):
    # netgen alone matches pins by name: without the declared order nothing judges it.
    res = _lvs(tmp_path, kit, "signoff_inv.spice", ports=None)
    assert not res.match and res.port_order_ok is None
    assert res.failed_terms == ["port order not checked (no declared order given)"]


def test_netgen_layout_order_differs_fails_alone(tmp_path, kit):
    # Magic's own order (VGND VPWR Y A): netgen finds the circuits equal, the port order does not.
    res = _lvs(tmp_path, kit, "signoff_inv.spice", layout="signoff_inv_layout.spice")
    assert not res.match and res.failed_terms == ["port order"], str(res)
    assert any("layout .subckt line gives (VGND VPWR Y A)" in line for line in res.summary_lines), res.summary_lines


def test_netgen_property_error_fails(tmp_path, kit):
    res = _lvs(tmp_path, kit, "signoff_inv_w117.spice")
    assert not res.match and res.property_errors
    assert any("delta=" in line for line in res.summary_lines), res.summary_lines


def test_netgen_wrong_connection_fails(tmp_path, kit):
    res = _lvs(tmp_path, kit, "signoff_inv_open.spice")
    assert not res.match


def test_netgen_extra_pin_fails(tmp_path, kit):
    res = _lvs(tmp_path, kit, "signoff_inv_pins.spice")
    assert not res.match and not res.pins_ok


def test_netgen_black_box_of_own_cell_fails(tmp_path, kit):
    # netgen refuses two cells from one file, so the layout side is a copy.
    layout = shutil.copy(CASES / "signoff_blackbox.spice", tmp_path / "layout.spice")
    res = netgen_lvs(layout, CASES / "signoff_blackbox.spice", "wrap", tmp_path, kit, ports=("A", "Y"))
    assert not res.match and res.black_boxes == ["undefined_buffer"]
    assert "black box" in res.failed_terms


def test_netgen_wrong_cell_is_an_error(tmp_path, kit):
    # netgen exits 0 and writes no report
    with pytest.raises(ToolError, match="Cannot find cell"):
        _lvs(tmp_path, kit, "signoff_inv.spice", cell="inverter", ports=None)
    # with a declared order the missing `.subckt inverter` is found before netgen runs
    with pytest.raises(ToolError, match="no .subckt inverter"):
        _lvs(tmp_path, kit, "signoff_inv.spice", cell="inverter")


def test_netgen_missing_netlist_is_an_error(tmp_path, kit):
    with pytest.raises(ToolError, match="does not exist"):
        _lvs(tmp_path, kit, "signoff_no_such_file.spice")


def test_subckt_ports_reads_continuation_lines(tmp_path):
    # Hdl21 writes one `+` line of ports after the .SUBCKT line.
    sch = _twin(tmp_path / "twin.spice", SPEC)
    assert subckt_ports(sch, SPEC.name) == ["d", "g", "s", "b"]
    with pytest.raises(ToolError, match="no .subckt"):
        subckt_ports(sch, "other")


# --------------------------------------------------------------------------- a drawn device, end to end
def test_device_drc_lvs_and_rc(device, tmp_path, kit):
    spec, gds, sch = device
    assert magic_drc(gds, spec.name, tmp_path, kit).count == 0

    lay = extract_lvs(gds, spec.name, tmp_path, kit, ("d", "g", "s", "b"))
    # Magic keeps the drawn names (D) in the declared order (d); netgen ignores case.
    assert [p.lower() for p in subckt_ports(lay, spec.name)] == ["d", "g", "s", "b"]
    res = netgen_lvs(lay, sch, spec.name, tmp_path, kit, ports=("d", "g", "s", "b"))
    assert res.match, str(res)

    rcx = extract_rc(gds, spec.name, tmp_path, kit)
    assert sorted(p.lower() for p in subckt_ports(rcx, spec.name)) == ["b", "d", "g", "s"]
    body = rcx.read_text().splitlines()
    assert any(l.startswith("R") for l in body) and any(l.startswith("C") for l in body)


def test_device_labels_are_not_ports(tmp_path, kit):
    gds = _draw_device(tmp_path / "labels.gds", "labels_only", mos.MosSpec("n", 1.0, 0.15), pins=False)
    with pytest.raises(ToolError, match="has no ports"):
        extract_lvs(gds, "labels_only", tmp_path, kit, ("D", "G", "S", "B"))


def test_device_shorted_ports_fail_lvs_and_rc(tmp_path, kit):
    spec = mos.MosSpec("n", 1.0, 0.15)
    gds = _draw_device(tmp_path / "short.gds", "short", spec, short_sd=True)
    sch = _twin(tmp_path / "short.sch.spice", spec, "short")
    lay = extract_lvs(gds, "short", tmp_path, kit, ("d", "g", "s", "b"))
    assert not netgen_lvs(lay, sch, "short", tmp_path, kit, ports=("d", "g", "s", "b")).match
    with pytest.raises(ToolError, match="shorted"):
        extract_rc(gds, "short", tmp_path, kit)
