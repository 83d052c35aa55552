"""The ssls layout against the kit's own decks: the nominal cell passes every gate. (Its planted faults,
each a patch applied to a copy of the source, are tests/faults/ssls/, run by test_faults.py.)

Real tool runs in pytest's tmp_path (no GDS is committed). No test skips: without $PDK_ROOT
load_kit() raises and the tests fail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from alevel import kit as K
from alevel.blocks.ssls import schematic as ssls, layout as ssls_layout
from alevel.errors import AlevelError
from alevel.signoff import extract_lvs, extract_rc, klayout_drc, magic_drc, netgen_lvs, subckt_ports

PART = "block ssls"  # where CI counts this file's time (conftest)

CELL = ssls.CELL


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    """The LVS reference: the nominal schematic, for every layout below."""
    path = tmp_path_factory.mktemp("sch") / "ssls.sch.spice"
    ssls.write_schematic(path)
    return path


@pytest.fixture(scope="module")
def nominal(tmp_path_factory) -> Path:
    return ssls_layout.write_gds(tmp_path_factory.mktemp("nominal") / "ssls.gds")


def _lvs(gds: Path, schematic: Path, run: Path, kit):
    lay = extract_lvs(gds, CELL, run, kit, ssls.PORTS)
    return netgen_lvs(lay, schematic, CELL, run, kit, ports=ssls.PORTS)


# --------------------------------------------------------------------------- the drawing itself
def _texts(layout: kdb.Layout, layer: K.Layer) -> set[str]:
    top = layout.cell(CELL)
    shapes = top.shapes(layout.layer(layer.layer, layer.datatype))
    return {s.text.string for s in shapes.each() if s.is_text()}


def test_drawing_has_pins_labels_boundary_and_no_met2():
    layout = ssls_layout.draw()
    assert layout.dbu == 0.001 and layout.cell(CELL) is not None
    assert _texts(layout, K.MET1_PIN) == set(ssls.PORTS)  # ports on the pin purpose
    assert _texts(layout, K.LI_LABEL) | _texts(layout, K.MET1_LABEL) == set(ssls.NETS)
    for banned in (K.MET2, K.VIA1):  # li1 and met1 only
        assert layout.cell(CELL).shapes(layout.layer(banned.layer, banned.datatype)).is_empty()
    w, h = ssls_layout.size_um(layout)
    assert 0 < w < 15 and 0 < h < 10 and w * h < 80, (w, h)


# --------------------------------------------------------------------------- nominal: every gate passes
def test_nominal_drc_clean(nominal, tmp_path, kit):
    magic = magic_drc(nominal, CELL, tmp_path, kit)
    assert (magic.count, magic.errors) == (0, []), str(magic)
    deck = klayout_drc(nominal, CELL, tmp_path, kit)
    assert (deck.count, deck.errors) == (0, []), str(deck)


def test_nominal_lvs_and_rc(nominal, schematic, tmp_path, kit):
    res = _lvs(nominal, schematic, tmp_path, kit)
    assert res.match and res.pins_ok and not res.property_errors, str(res)
    # internal nets keep the schematic's names through their labels
    extracted = (tmp_path / f"{CELL}.lvs.spice").read_text()
    assert all(f" {net} " in extracted for net in ssls.NETS), extracted

    rcx = extract_rc(nominal, CELL, tmp_path, kit)
    assert sorted(subckt_ports(rcx, CELL)) == sorted(ssls.PORTS)
    body = rcx.read_text().splitlines()
    assert any(l.startswith("R") for l in body) and any(l.startswith("C") for l in body)
    # The delays after extraction hinge on the latch nodes' and IN's capacitance (every C line of
    # the R+C netlist that touches the net, fF): 5.2 / 2.6 / 2.5 when this layout was drawn.
    touching = _c_touching(body)
    limits = {"OUTB": 6.0, "OUTI": 3.0, "IN": 3.0}
    assert all(touching[n] < lim for n, lim in limits.items()), touching


def _c_touching(lines: list[str]) -> dict[str, float]:
    """fF of the C lines touching each net; node names like OUTB.n3 count for OUTB."""
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}
    total: dict[str, float] = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        value = words[3]
        fF = float(value[:-1]) * scale[value[-1].lower()] if value[-1].isalpha() else float(value) * 1e15
        for net in {words[1].split(".")[0], words[2].split(".")[0]}:
            total[net] = total.get(net, 0.0) + fF
    return total


def test_c_touching_reads_magics_units():
    lines = ["C0 OUTB OUTI 0.5f", "C1 OUTB.n3 VSS 250a", "C2 IN VSS 1e-15", "R0 OUTB OUTB.n3 10", "X0 a b c d m"]
    got = _c_touching(lines)
    assert got["OUTB"] == pytest.approx(0.75) and got["OUTI"] == pytest.approx(0.5)
    assert got["IN"] == pytest.approx(1.0) and got["VSS"] == pytest.approx(1.25)
