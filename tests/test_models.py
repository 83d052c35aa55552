"""The cut-down model library (alevel.models) against the kit's full library: the same deck gives the
same numbers in every section the benches use, mismatch samples included; the slicer refuses what
its rules do not know; a deck that needs another device fails.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alevel import kit as K
from alevel import models
from alevel.sim import ngspice
from alevel.errors import KitError, ToolError

from conftest import ci_jobs

# Both devices, several fingers (hsa), a transient that charges their capacitances, and two identical
# nfets whose currents differ only by mismatch in a *_mm section.
DECK = """* alevel.models equivalence deck
.options seed=11
.lib "{lib}" {corner}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xa a bias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xb b bias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Vbias bias 0 0.7
Cl out 0 5f
Vdd vdd 0 1.8
Va a 0 0.9
Vb b 0 0.9
Vin in 0 pulse(0 1.8 100p 50p 50p 400p 1n)
.control
op
print v(out) i(vdd) i(va) i(vb)
tran 2p 1n
meas tran tfall when v(out)=0.9 fall=1
meas tran trise when v(out)=0.9 rise=1
print v(out)[150] v(out)[250]
echo ALEVEL_SIM_DONE
.endc
.end
"""
NUMBER = re.compile(r"^\s*(\S+(?:\[\d+\])?)\s*=\s*([-+0-9.eE]+)\s*$")


def numbers(text: str) -> dict[str, float]:
    out = {}
    for line in text.splitlines():
        if m := NUMBER.match(line):
            out.setdefault(m.group(1).lower(), float(m.group(2)))
    return out


def _run(lib: Path, corner: str, run_dir: Path, kit) -> dict[str, float]:
    r = ngspice.run(DECK.format(lib=lib, corner=corner), run_dir, "eq", kit, [], temp=27.0)
    return numbers(r.log.read_text())


@pytest.fixture(scope="module")
def both(kit, tmp_path_factory):
    """Every section the benches use, on the full library and on the cut-down one."""
    root = tmp_path_factory.mktemp("models")
    jobs = [(s, lib) for s in K.CORNERS + K.MC_CORNERS for lib in ("full", "core")]

    def one(job):
        s, which = job
        lib = kit.spice_lib_full if which == "full" else kit.spice_lib
        return job, _run(lib, s, root / f"{s}_{which}", kit)

    with ThreadPoolExecutor(max_workers=ci_jobs()) as ex:
        return dict(ex.map(one, jobs))


def test_the_benches_load_the_cut_down_library(kit):
    assert kit.spice_lib != kit.spice_lib_full and kit.spice_lib.is_file()
    text = kit.spice_lib.read_text()
    assert [m for m in re.findall(r"^\.lib (\S+)", text, re.M)] == list(K.CORNERS + K.MC_CORNERS)
    assert "models_bjt" not in text and "corners/" not in text


@pytest.mark.parametrize("section", K.CORNERS + K.MC_CORNERS)
def test_each_section_gives_the_same_numbers(both, section):
    full, core = both[(section, "full")], both[(section, "core")]
    want = {"v(out)", "i(vdd)", "i(va)", "i(vb)", "tfall", "trise", "v(out)[150]", "v(out)[250]"}
    assert want <= set(full), sorted(full)
    assert full == core  # the same models, byte for byte: the same numbers to the last digit printed
    # the deck measures something: in a mismatch section the two identical nfets differ, else not
    assert (full["i(va)"] != full["i(vb)"]) is section.endswith("_mm")


def test_a_deck_with_another_device_fails_on_the_cut_down_library(kit, tmp_path):
    deck = DECK.format(lib=kit.spice_lib, corner="tt").replace("sky130_fd_pr__nfet_01v8 w=1",
                                                                "sky130_fd_pr__nfet_01v8_lvt w=1")
    with pytest.raises(ToolError):
        ngspice.run(deck, tmp_path, "other", kit, [], temp=27.0)


# --------------------------------------------------------------------------- the slicer's own gates
LIB = """* a made-up kit's library (nokit)
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt
"""
FETS = """.subckt dev_a d g s b
m1 d g s b model_a
.ends dev_a
.subckt dev_b d g s b
m1 d g s b model_b
.ends dev_b
"""


def _kitlike(tmp_path, lib=LIB, fets=FETS) -> Path:
    d = tmp_path / "nokit" / "combined"
    (d / "continuous").mkdir(parents=True)
    (d / "continuous" / "models_fet.spice").write_text(fets)
    (d / "sky130.lib.spice").write_text(lib)
    return d / "sky130.lib.spice"


def test_slicer_keeps_parameters_and_the_devices_and_drops_the_rest(tmp_path, monkeypatch):
    monkeypatch.setenv("ALEVEL_MODEL_CACHE", str(tmp_path / "cache"))
    lib = models.core_library(_kitlike(tmp_path), ("dev_b",), ("tt",))
    text = lib.read_text()
    assert ".param MC_MM_SWITCH=0" in text and "parameters_fet_tt.spice" in text and "models_global" in text
    assert "models_bjt" not in text and "corners/" not in text
    fets = (lib.parent / "models_fet_core.spice").read_text()
    assert ".subckt dev_b" in fets and "dev_a" not in fets
    assert models.core_library(_kitlike(tmp_path / "again"), ("dev_b",), ("tt",)) != lib  # another kit, another slice


@pytest.mark.parametrize("lib, fets, devices, wanted, match", [
    (LIB.replace(".include corners/tt.spice", ".include somewhere/else.spice"), FETS, ("dev_a",), ("tt",),
     "slicing rules do not know"),
    (LIB.replace(".param MC_MM_SWITCH=0", "R1 a b 1"), FETS, ("dev_a",), ("tt",), "a line the slicing rules"),
    (LIB.replace(".include continuous/models_fet.spice\n", ""), FETS, ("dev_a",), ("tt",), "models_fet.spice 0 times"),
    (LIB, FETS, ("dev_c",), ("tt",), "found {'dev_c': 0}"),
    (LIB, FETS + FETS, ("dev_a",), ("tt",), "found {'dev_a': 2}"),
    (LIB, FETS, ("dev_a",), ("tt", "ss"), "no section ss"),
    (LIB.replace(".endl tt\n", ""), FETS, ("dev_a",), ("tt",), "never closed"),
])
def test_slicer_refuses_what_its_rules_do_not_know(tmp_path, monkeypatch, lib, fets, devices, wanted, match):
    monkeypatch.setenv("ALEVEL_MODEL_CACHE", str(tmp_path / "cache"))
    with pytest.raises(KitError, match=re.escape(match)):
        models.core_library(_kitlike(tmp_path, lib, fets), devices, wanted)
