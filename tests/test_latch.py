"""The cross-coupled pfet latch: refusals, plan and symmetry, sign-off with the kit's own decks, the
planted cross-coupling cut, and the drain-node capacitance match against the specification's limit (two methods).

Tests that need the kit or a tool fail (never skip) when it is missing.
"""
from __future__ import annotations

import io
import random
import re
import shutil
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
import pytest

import faultlib
from alevel import geom, kit as kitmod
from alevel.primitives import latch_caps
from alevel.primitives.latch_caps import CAP_MATCH_MAX, METHODS_AGREE
from alevel.errors import RuleError
from alevel.primitives import latch
from alevel.signoff import extract_lvs, extract_rc, klayout_drc, magic_drc, netgen_lvs
from alevel.sim import node_caps

PART = "primitive latch"  # where CI counts this file's time (conftest)

GEN = latch.GENERATOR


def make(**kw):
    return GEN.make(**({"w": 1.0, "l": 0.15, "nfa": 2, "nfb": 2} | kw))


# --------------------------------------------------------------------------- refusals
@pytest.mark.parametrize(
    "change, cause",
    [
        ({"w": 0.415}, r"w \(unit finger width\) = 0.415 um is below rule difftap.2"),
        ({"w": 0.422}, r"w \(unit finger width\) = 0.422 um is off the 5 nm manufacturing grid"),
        ({"w": 20.005}, r"w \(unit finger width, um\) = 20.005 is out of its range 0.42..20"),
        ({"l": 0.145}, r"l \(gate length\) = 0.145 um is below rule poly.1a"),
        ({"l": 0.152}, r"l \(gate length\) = 0.152 um is off the 5 nm manufacturing grid"),
        ({"l": 20.005}, r"l \(gate length\) = 20.005 um is beyond the kit's model bins"),
        ({"nfa": 0}, r"nfa \(fingers of side A\) = 0 is out of its range 1..16"),
        ({"nfb": 0}, r"nfb \(fingers of side B\) = 0 is out of its range 1..16"),
        ({"nfa": 17}, r"nfa \(fingers of side A\) = 17 is out of its range 1..16"),
        ({"nfb": 17}, r"nfb \(fingers of side B\) = 17 is out of its range 1..16"),
        ({"nfa": 2.5}, r"bad parameter value"),
        # 32 fingers of 6 um: 201.46 um of diffusion and implant, past the ring's 200 um content
        ({"l": 6.0, "nfa": 16, "nfb": 16}, r"nfa \+ nfb = 32 fingers of l = 6 um .* 200 um content limit"),
    ],
)
def test_refuses_naming_parameter_and_rule(change, cause):
    with pytest.raises(RuleError, match=cause):
        make(**change)


@pytest.mark.parametrize(
    "change",
    [{"w": 0.42}, {"w": 20.0}, {"l": 0.15}, {"l": 20.0, "nfa": 1, "nfb": 1}, {"nfa": 1}, {"nfb": 1},
     {"nfa": 16}, {"nfb": 16}, {"l": 6.0, "nfa": 16, "nfb": 15}],
)
def test_accepts_each_limit_and_draws_it(change):
    p = make(**change)
    layout = GEN.draw(p)  # the cell lives as long as its layout
    top = layout.cell(latch.cell_name(p))
    assert top is not None and not top.bbox().empty()


# --------------------------------------------------------------------------- plan and schematic
@pytest.mark.parametrize("nfa, nfb", [(1, 1), (2, 2), (3, 3), (1, 2), (2, 4), (3, 1), (5, 2), (16, 16)])
def test_plan_pairs_share_drains(nfa, nfb):
    gates, strips = latch.plan(nfa, nfb)
    assert gates.count("A") == nfa and gates.count("B") == nfb
    assert len(strips) == len(gates) + 1
    for i, side in enumerate(gates):
        # each gate sits between one S strip and a drain strip of its own side
        assert sorted((strips[i], strips[i + 1])) == sorted(("S", side))
    assert strips[0] == ("A" if nfa % 2 else "S") and strips[-1] == ("B" if nfb % 2 else "S")
    if nfa == nfb:  # point symmetry: the rotation maps A onto B
        swap = {"A": "B", "B": "A", "S": "S"}
        assert [swap[s] for s in reversed(strips)] == strips


def test_schematic_has_total_widths_and_cross_coupling():
    out = io.StringIO()
    h.netlist(latch.schematic(make(w=0.5, l=0.3, nfa=2, nfb=4)), out, fmt="spice")
    text = re.sub(r"\n\+\s*", " ", out.getvalue())
    devices = [l.split() for l in text.splitlines() if "sky130_fd_pr__pfet_01v8" in l]
    assert len(devices) == 2, text
    found = {tuple(d[1:5]): " ".join(d[5:]) for d in devices}  # (d, g, s, b) -> the rest
    assert "w='1' l='0.3' nf='2'" in found[("DA", "DB", "S", "S")]
    assert "w='2' l='0.3' nf='4'" in found[("DB", "DA", "S", "S")]


# --------------------------------------------------------------------------- symmetry
LAYERS = (kitmod.DIFF, kitmod.PSDM, kitmod.NSDM, kitmod.NWELL, kitmod.TAP, kitmod.POLY, kitmod.LICON,
          kitmod.NPC, kitmod.LI, kitmod.MCON, kitmod.MET1, kitmod.LI_PIN)


@pytest.mark.parametrize("w, l, nf", [(0.42, 0.15, 1), (1.0, 0.15, 2), (0.425, 0.155, 3), (2.0, 1.0, 4)])
def test_equal_sides_are_point_symmetric(w, l, nf):
    """A rotation by 180 deg about the diffusion's centre maps every layer onto itself and the DA
    pin onto the DB pin. Up to 5 nm: a contact column centred in an odd number of grid steps."""
    p = make(w=w, l=l, nfa=nf, nfb=nf)
    layout = GEN.draw(p)
    top = layout.cell(latch.cell_name(p))
    diff = geom.region(top, kitmod.DIFF).bbox()
    rot = kdb.Trans(kdb.Trans.R180, kdb.Vector(diff.left + diff.right, diff.bottom + diff.top))
    for lay in LAYERS:
        region = geom.region(top, lay)
        assert not region.is_empty(), lay.name
        off = (region ^ region.transformed(rot)).sized(-geom.STEP // 2 - 1)
        assert off.is_empty(), f"{lay.name} is not point-symmetric: {off}"
    pins = geom.region(top, kitmod.LI_PIN)
    box = {}
    for t in top.shapes(geom.layer(layout, kitmod.LI_PIN)).each():
        if t.is_text():
            at = kdb.Box(t.text.trans.disp.x - 1, t.text.trans.disp.y - 1, t.text.trans.disp.x + 1,
                         t.text.trans.disp.y + 1)
            box[t.text.string] = pins.interacting(kdb.Region(at)).bbox()
    assert set(box) == {"DA", "DB"}
    assert box["DA"].transformed(rot) == box["DB"]


# --------------------------------------------------------------------------- sign-off
class Signed:
    """One instance written and signed off once per module; R+C extracted on demand. With `gds` (a
    layout drawn elsewhere: a patched copy's) that layout is held against the product's schematic."""

    def __init__(self, p, root: Path, kit, gds: Path | None = None, tag: str = ""):
        self.p, self.kit = p, kit
        self.cell = latch.cell_name(p)
        self.dir = root / (self.cell + (f"_{tag}" if tag else ""))
        self.dir.mkdir(parents=True)
        self.gds, self.sch = self.dir / f"{self.cell}.gds", self.dir / f"{self.cell}.sch.spice"
        if gds is None:
            GEN.draw(p).write(str(self.gds))
        else:
            shutil.copyfile(gds, self.gds)
        with self.sch.open("w") as f:
            h.netlist(latch.schematic(p), f, fmt="spice")
        self._rcx = None

    def lvs(self):
        ports = GEN.ports(self.p)  # the declared order, never the schematic's
        lay = extract_lvs(self.gds, self.cell, self.dir, self.kit, ports)
        return netgen_lvs(lay, self.sch, self.cell, self.dir, self.kit, ports=ports)

    @property
    def rcx(self) -> Path:
        if self._rcx is None:
            self._rcx = extract_rc(self.gds, self.cell, self.dir / "rcx", self.kit)
        return self._rcx

    @property
    def ext(self) -> Path:
        """Magic's extraction records of the R+C extraction, beside its netlist."""
        return self.rcx.parent / f"{self.cell}.ext"


SIGNOFF = {
    "1+1 min": dict(w=0.42, l=0.15, nfa=1, nfb=1),
    "2+2": dict(w=1.0, l=0.15, nfa=2, nfb=2),
    "3+3 odd grid": dict(w=0.425, l=0.155, nfa=3, nfb=3),
    "1+2": dict(w=1.0, l=0.15, nfa=1, nfb=2),
    "2+4": dict(w=0.5, l=0.3, nfa=2, nfb=4),
    "1+1 long L": dict(w=0.42, l=20.0, nfa=1, nfb=1),
}


@pytest.fixture(scope="module")
def signed(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("latch")
    made: dict[str, Signed] = {}

    def get(name: str) -> Signed:
        if name not in made:
            made[name] = Signed(GEN.make(**SIGNOFF[name]), root, kit)
        return made[name]

    return get


@pytest.mark.parametrize("name", list(SIGNOFF))
def test_signoff_drc_ringcheck_lvs(name, signed, kit):
    from alevel.signoff.ringcheck import check as ringcheck

    s = signed(name)
    m = magic_drc(s.gds, s.cell, s.dir, kit)
    assert m.count == 0, m.errors
    k = klayout_drc(s.gds, s.cell, s.dir, kit)
    assert k.count == 0, k.errors
    rc = ringcheck(s.gds, s.cell)
    assert rc.ok, rc.problems
    lvs = s.lvs()
    assert lvs.match, lvs.summary_lines


@pytest.mark.parametrize("wrong", [dict(nfa=3), dict(w=1.05), dict(l=0.16)])
def test_lvs_compares_sizes(wrong, signed, kit):
    """The 2+2 layout against a schematic with one finger more, a wider or a longer unit: property errors."""
    s = signed("2+2")
    m = latch.schematic(GEN.make(**(SIGNOFF["2+2"] | wrong)))
    m.name = s.cell
    sch = s.dir / f"wrong_{'_'.join(wrong)}.sch.spice"
    with sch.open("w") as f:
        h.netlist(m, f, fmt="spice")
    run = s.dir / sch.stem
    ports = GEN.ports(s.p)
    lay = extract_lvs(s.gds, s.cell, run, kit, ports)
    lvs = netgen_lvs(lay, sch, s.cell, run, kit, ports=ports)
    assert not lvs.match and lvs.property_errors, lvs.summary_lines


def test_cross_cut_fails_lvs(kit, tmp_path):
    """The cross-coupling cut (tests/faults/latch/cross_cut.patch, applied to a copy of the source):
    the copy's 2+2 layout against the product's schematic fails LVS on its nets."""
    p = make(nfa=2, nfb=2)
    fault = faultlib.named("latch:cross_cut")
    assert fault.catches == (("lvs",),)
    _, gds = faultlib.damaged_views(fault, tmp_path / "copy", values=dict(w=p.w, l=p.l, nfa=2, nfb=2))
    assert gds.stem == latch.cell_name(p), gds  # the copy drew this instance
    s = Signed(p, tmp_path, kit, gds=gds, tag="cross_cut")
    lvs = s.lvs()
    assert not lvs.match
    assert "netlists do not match" in lvs.failed_terms, lvs
    assert any("do not match" in line for line in lvs.summary_lines), lvs.summary_lines


# --------------------------------------------------------------------------- capacitance match
@pytest.mark.parametrize("name", ["2+2", "3+3 odd grid"])
def test_equal_sides_drain_caps_match(name, signed, kit):
    s = signed(name)
    ch = latch.characterize(s.p, {"gds": s.gds, "sch": s.sch, "rcx": s.rcx, "ext": s.ext}, s.dir / "caps", kit)
    f = ch.figures
    assert not ch.problems and not ch.misses, (ch.problems, ch.misses)
    assert ch.judged == ("cap_match_max",)
    assert 0.3 < f["c_da_fF"] < 10 and 0.3 < f["c_db_fF"] < 10, f  # a latch's wiring: fF, not aF or pF
    assert f["match"] <= CAP_MATCH_MAX
    assert f["methods_worst"] <= METHODS_AGREE
    assert re.search(r"^extracted wiring C \(the transistors' own not counted\): DA [\d.]+ fF, DB [\d.]+ fF "
                     r"\(Magic's records\) / [\d.]+, [\d.]+ fF \(ngspice AC on the R\+C wiring, transistors taken "
                     r"out\): match of the records' figures [\d.]+ % \(limit 5 %\)$", ch.lines[0]), ch.lines
    assert re.search(r"^the two methods agree on DA's and DB's totals within [\d.]+ % \(limit 2 %\)$", ch.lines[1]), ch.lines
    # the gate bites: one node's C 6 % higher fails it
    assert not latch_caps.matched(f["c_da_fF"] * 1.06, f["c_db_fF"])


def test_unequal_sides_show_in_the_match(signed, kit):
    """1 A finger against 2 B fingers: the measure sees the real layout difference (over 5 %), and
    the limit, which holds for equal sides only, is not applied."""
    s = signed("1+2")
    caps = latch_caps.measure(s.rcx, s.ext, s.cell, s.dir / "caps", kit)
    assert caps.match("DA", "DB") > CAP_MATCH_MAX
    assert caps.agree(METHODS_AGREE)[0], caps
    ch = latch_caps.characterize(s.p, {"rcx": s.rcx, "ext": s.ext}, s.dir / "caps2", kit)
    assert not ch.problems and not ch.misses and ch.figures["match_limit"] is None and ch.judged == ()


def cap_pair(m: float) -> tuple[float, float]:
    """Two capacitances (F) whose match figure is m: |a - b| / mean = m."""
    return 1e-15, 1e-15 * (2 + m) / (2 - m)


@pytest.mark.parametrize("m, ok", [(0.0, True), (0.0499, True), (0.05, True), (0.0501, False), (0.06, False)])
def test_match_gate_at_its_limit(m, ok):
    a, b = cap_pair(m)
    assert node_caps.match(a, b) == pytest.approx(m, rel=1e-9)
    assert latch_caps.matched(a, b) is ok
    assert latch_caps.matched(b, a) is ok  # either node may be the larger


@pytest.mark.parametrize("rel, ok", [(0.0, True), (0.0199, True), (0.0201, False)])
def test_methods_gate_at_its_limit(rel, ok):
    a = {"DA": 1e-15, "DB": 1.2e-15}
    b = {"DA": 1e-15, "DB": 1.2e-15 / (1 - rel)}
    assert latch_caps.agree(a, b)[0] is ok


def test_wiring_groups_a_nets_nodes(tmp_path):
    """DA, DA.n1 and DA.t0 are one net of the wiring that ngspice AC drives; VSUBS comes out as a port."""
    rcx = tmp_path / "x.spice"
    rcx.write_text(".subckt x S DA DB\nX0 S DA.t0 DB S sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                   "C0 S DA 0.5f\nC1 DB DA 1e-16\nC2 DA.n1 VSUBS 0.2f $ **FLOATING\nC3 DA.n1 DA.t0 9f\n"
                   "C4 DB.n2 VSUBS 300a\nR0 DA DA.n1 10\nR1 DA.n1 DA.t0 20\n.ends\n")
    wiring = tmp_path / "w.spice"
    assert node_caps.wiring_netlist(rcx, "x", wiring, latch.PORTS) == ["S", "DA", "DB", "VSUBS"]
    text = wiring.read_text()
    assert "sky130_fd_pr" not in text and ".subckt x S DA DB VSUBS" in text and "FLOATING" not in text


# --------------------------------------------------------------------------- sweep sampler
def test_sample_gives_valid_and_refused_sets():
    rng = random.Random(7)
    clean = refused = 0
    for _ in range(60):
        try:
            p = GEN.make(**latch.sample(rng))
        except RuleError as e:
            assert re.search(r"grid|rule|range", str(e)), e
            refused += 1
        else:
            layout = GEN.draw(p)
            assert layout.cell(latch.cell_name(p)) is not None
            clean += 1
    assert clean > 40 and refused > 3, (clean, refused)
