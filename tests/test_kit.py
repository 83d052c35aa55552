"""Kit discovery and the rule gates: a missing or unknown kit fails loudly, naming the cause."""
from __future__ import annotations

import pytest

from alevel import kit as kitmod
from alevel.errors import KitError, RuleError


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        kitmod.load_kit("nokit")


def test_unset_pdk_root_fails_loudly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kitmod.load_kit()


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(KitError, match="sky130A not found"):
        kitmod.load_kit(pdk_root=tmp_path)


def test_incomplete_kit_names_the_missing_file(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(KitError, match="missing: spice_lib"):
        kitmod.load_kit(pdk_root=tmp_path)


def test_the_real_kit_loads(kit):
    assert kit.spice_lib.is_file() and kit.magicrc.is_file() and kit.netgen_setup.is_file()


def test_grid_and_rule_gates():
    assert kitmod.on_grid(0.42, "w") == pytest.approx(0.42)
    with pytest.raises(RuleError, match="off the 5 nm manufacturing grid"):
        kitmod.on_grid(0.4225, "w")
    assert kitmod.at_least(0.15, "poly.1a", "l") == 0.15
    with pytest.raises(RuleError, match=r"poly\.1a"):
        kitmod.at_least(0.145, "poly.1a", "l")
    with pytest.raises(KitError, match="no design rule named"):
        kitmod.rule("poly.99")


def test_flow_without_a_kit_says_why_and_writes_nothing(tmp_path, monkeypatch, capsys):
    from alevel.flow import main

    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["ssls", "--out", str(tmp_path / "out")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "out" / "results.json").exists()


def test_sizes_name_their_devices():
    from alevel.blocks.ssls import schematic as ssls
    from alevel.errors import AlevelError
    from alevel.primitives.mos import MosSpec

    with pytest.raises(AlevelError, match="no device 'MP9'"):
        ssls.Sizes().with_(MP9=MosSpec("p", 1.0, 0.25))
