"""The table is fixed at milestone 1: every limit, every condition and every row's milestone text
of ssls's table, and its full run's corners, as they were confirmed at that milestone, are written out
here once more. Any later change of them (blocks/ssls/spec.toml) fails this test: a changed figure must come with a new
milestone, not a quiet edit. The brief's own figures are held by tests/test_spec.py."""
from __future__ import annotations

import copy

import pytest

from alevel import spec as specmod
from alevel.blocks.ssls import PIN as SSLS_PIN, TABLE as SSLS_TABLE  # noqa: F401

PART = "block ssls"  # where CI counts this file's time (conftest)

PINNED_CONDITIONS = {'fixed': '2026-12-16, milestone 1',
 'vddh': 1.8,
 'vddl': 1.2,
 'temp_min': -40,
 'temp_max': 125,
 'revision_factor': 2,
 'logic_low': 0.1,
 'logic_high': 0.9,
 'drive': '1x',
 'drives': ['1x', '2x', 'ideal'],
 'drive_1x': {'nfet_w': 0.65, 'pfet_w': 1.0, 'l': 0.15},
 'ideal_edge': 5e-11,
 'mc_sigmas': 4.5,
 'mc_gate_samples': 30}

PINNED_CORNERS = [('tt', -40),
 ('tt', 27),
 ('tt', 125),
 ('ss', -40),
 ('ss', 27),
 ('ss', 125),
 ('ff', -40),
 ('ff', 27),
 ('ff', 125),
 ('sf', -40),
 ('sf', 27),
 ('sf', 125),
 ('fs', -40),
 ('fs', 27),
 ('fs', 125)]

PINNED_ROWS = {'delay': {'kind': 'binding',
           'text': 'each edge delay of 1 ns or less into 20 fF at VDDL 1.2 V',
           'figure': '50 % of IN to 50 % of OUT, rising and falling edge',
           'sense': 'max',
           'unit': 's',
           'limit': 1e-09,
           'brief': 1e-09,
           'brief_text': '',
           'revision': '',
           'bench': 'delay',
           'load': 2e-14,
           'vddl': [1.2],
           'conditions': 'IN driven by the 1x inverter of the VDDL domain (its supply = VDDL = 1.2 V; a 2x '
                         'inverter and an ideal source with 50 ps edges are extra cases), OUT into 20 fF, '
                         'VDDH 1.8 V; from 50 % of VDDL at the IN pin to 50 % of VDDH at OUT; the rising '
                         'edge after 10 ns low, the falling edge after 10 ns high (one 100 Mb/s bit); tt ss '
                         'ff sf fs at -40, 27 and 125 C on the schematic and the R+C extraction; under '
                         'mismatch, mean + 4.5 sigma of the samples',
           'milestone': "confirmed: the analysis' estimates put both edges under 1 ns at ss/-40 and fs/-40 on "
                        'the schematic (sections 3 and 4: MN3 against a weak MP1; MN2 against MP2 gated by '
                        'OUTI = IN); it makes no estimate after R+C extraction or under mismatch, where the '
                        "benches measure the row against the brief's 1 ns"},
 'static_current': {'kind': 'binding',
                    'text': 'static VDDH current of 100 nA or less in either state at 125 C',
                    'figure': 'VDDH supply current with IN settled high, and settled low',
                    'sense': 'max',
                    'unit': 'A',
                    'limit': 1e-07,
                    'brief': 1e-07,
                    'brief_text': '',
                    'revision': '',
                    'bench': 'static',
                    'temp': 125,
                    'vddl': [1.2],
                    'settle': 1e-06,
                    'window': 1e-06,
                    'conditions': 'VDDH 1.8 V, VDDL 1.2 V, 1x drive, OUT into 20 fF; IN settled high and '
                                  'settled low ("settled": averaged over 1 us from 1 us after the edge); the '
                                  'VDDH supply current; every process corner at 125 C (the bench also gates '
                                  '-40 and 27 C)',
                    'milestone': 'confirmed: the leakage budget (section 7) is the off current of MP2/MN4 '
                                 '(IN high) and MN2/MP4 (IN low), ~0.4 nA at ff/125 C, far below; the '
                                 "brief's figure stays"},
 'input_current': {'kind': 'binding',
                   'text': 'input pin current of 100 nA or less once IN has settled, in either state',
                   'figure': 'current into IN with IN settled high, and settled low',
                   'sense': 'max',
                   'unit': 'A',
                   'limit': 1e-07,
                   'brief': 1e-07,
                   'brief_text': '',
                   'revision': '',
                   'bench': 'static',
                   'vddl': [1.2],
                   'settle': 1e-06,
                   'window': 1e-06,
                   'conditions': 'as static_current; the magnitude of the current into the IN pin from its '
                                 'driver, IN settled high and settled low, at every corner set the static '
                                 'bench runs',
                   'milestone': 'confirmed: with IN settled only junctions and subthreshold channels reach '
                                "IN (the static bench measures tens of pA at ff/125 C; section 7's estimate, "
                                'which at the milestone left the junctions out and gave picoamps of the other '
                                'sign, now gives the same within a few %); the '
                                'transient leak of MN3 after VDDL steps down ends once MP3 has brought VC down '
                                '(section 5 estimates a few ns, within one bit of 10 ns)'},
 'pattern': {'kind': 'binding',
             'text': 'a correct 100 Mb/s pattern with VDDL swept from 1.2 to 1.8 V',
             'figure': 'bit errors of OUT against IN',
             'sense': 'max',
             'unit': 'bit errors',
             'limit': 0,
             'brief': 0,
             'brief_text': '',
             'revision': '',
             'bench': 'pattern',
             'rate': 100000000.0,
             'vddl': [1.2, 1.8],
             'levels': [1.2, 1.5, 1.8, 1.5, 1.2],
             'bits_per_level': 64,
             'conditions': 'PRBS7 at 100 Mb/s, 64 bits at each VDDL of 1.2, 1.5, 1.8, 1.5, 1.2 V, VDDL '
                           "stepped over 2 ns in the middle of a bit with the drive's supply; 1x drive, 20 "
                           'fF; each bit sampled at its end: a 1 needs OUT >= 90 % of VDDH, a 0 needs OUT <= '
                           '10 %',
             'milestone': 'confirmed: a pattern is correct or it is not; 0 bit errors'},
 'powerup': {'kind': 'binding',
             'text': 'OUT held low during a 10 us VDDH ramp with IN low',
             'figure': 'highest OUT from the start of the ramp to 1 us after it; then one rising and one '
                       'falling edge, each within the delay limit',
             'sense': 'max',
             'unit': 'V',
             'limit': 0.18,
             'brief': None,
             'brief_text': 'held low',
             'revision': '',
             'bench': 'powerup',
             'ramp': 1e-05,
             'after': 1e-06,
             'edges_against': 'delay',
             'conditions': 'VDDH ramped linearly from 0 to 1.8 V in 10 us with IN held low by the 1x drive '
                           '(VDDL 1.2 V from the start), OUT into 20 fF; "held low": OUT <= 10 % of VDDH '
                           '(0.18 V) from the start of the ramp to 1 us after it; then one rising and one '
                           'falling edge, each within the delay limit',
             'milestone': 'confirmed: with IN low MN2 is off, so the latch comes up right (section 6 argues '
                          "it; its estimate is VC's level only, OUT's level is the power-up bench's figure); "
                          '"held low" is a logic low of the VDDH domain, 10 % of VDDH'},
 'hold': {'kind': 'binding',
          'text': 'OUT held low through 100 us with IN low at 125 C, with the next rising edge still passing',
          'figure': 'highest OUT over 100 us with IN low (from the delay limit after the falling edge); then '
                    'the next rising and falling edge, each within the delay limit',
          'sense': 'max',
          'unit': 'V',
          'limit': 0.18,
          'brief': None,
          'brief_text': 'held low',
          'revision': '',
          'bench': 'hold',
          'duration': 0.0001,
          'temp': 125,
          'edges_against': 'delay',
          'conditions': 'IN low for 100 us at 125 C, 1x drive, VDDL 1.2 V, VDDH 1.8 V, OUT into 20 fF; "held '
                        'low": OUT <= 0.18 V from the delay limit after the falling edge to the end of the '
                        '100 us; then the next rising and falling edge, each within the delay limit',
          'milestone': 'confirmed: OUT is held by the latch, not by VC; VC drifts up by its junction leakage '
                       '(~16 mV in 100 us, section 5), which keeps MN3 on'},
 'vddl_1v0': {'kind': 'stretch',
              'text': 'VDDL down to 1.0 V',
              'figure': 'edge delays into 20 fF at VDDL 1.0 V, held against the delay limit',
              'sense': 'max',
              'unit': 's',
              'limit': 1e-09,
              'brief': 1e-09,
              'brief_text': '',
              'revision': '',
              'bench': 'delay',
              'load': 2e-14,
              'vddl': [1.0],
              'conditions': "as delay, with VDDL (and the drive's supply) at 1.0 V",
              'milestone': 'stretch, measured and printed; what it would take is argued in the analysis '
                           'from earlier studies outside the flow (section 10)'},
 'dcd': {'kind': 'stretch',
         'text': 'duty-cycle distortion',
         'figure': 'rising delay minus falling delay',
         'sense': 'none',
         'unit': 's',
         'limit': None,
         'brief': None,
         'brief_text': 'no figure given',
         'revision': '',
         'bench': 'delay',
         'conditions': "the delay row's runs with the 1x drive: rising minus falling delay",
         'milestone': 'stretch, reported'}}


def table(sp: specmod.Spec) -> dict:
    rows = {r.id: {"kind": r.kind, "text": r.text, "figure": r.figure, "sense": r.sense, "unit": r.unit,
                   "limit": r.limit, "brief": r.brief, "brief_text": r.brief_text, "revision": r.revision,
                   "bench": r.bench, **r.extra} for r in sp.rows.values()}
    return {"conditions": sp.conditions, "corners": sp.full_corners, "rows": rows}


PINNED = {"conditions": PINNED_CONDITIONS, "corners": PINNED_CORNERS, "rows": PINNED_ROWS}


def differences(got: dict, want: dict, where: str = "table") -> list[str]:
    """Every place where two tables differ, named (a key added or gone, a value changed)."""
    if isinstance(got, dict) and isinstance(want, dict):
        out = [f"{where}.{k}: added" for k in got if k not in want]
        out += [f"{where}.{k}: removed" for k in want if k not in got]
        for k in want:
            if k in got:
                out += differences(got[k], want[k], f"{where}.{k}")
        return out
    if isinstance(got, (list, tuple)) and isinstance(want, (list, tuple)):
        if len(got) != len(want):
            return [f"{where}: {len(got)} entries, pinned {len(want)}"]
        return [d for i, (g, w) in enumerate(zip(got, want)) for d in differences(g, w, f"{where}[{i}]")]
    if type(got) is not type(want) and not (isinstance(got, (int, float)) and isinstance(want, (int, float))):
        return [f"{where}: {got!r} (pinned {want!r})"]
    return [] if got == want else [f"{where}: {got!r} (pinned {want!r})"]


def test_the_table_is_the_one_fixed_at_milestone_1():
    assert differences(table(specmod.load_spec(SSLS_TABLE)), PINNED) == []


def test_the_checkers_pin_holds_the_values_written_here():
    """The checker refuses a fixed table that differs from its pin (blocks/ssls/spec.pin.toml, read by the
    product); this file holds the same values once more, so that the pin cannot move alone either."""
    pin = specmod.load_pin(SSLS_PIN)
    defaults = {"limit": None, "brief": None, "brief_text": "", "revision": "", "bench": ""}  # as Row fills them
    got = {"conditions": pin["conditions"], "corners": [tuple(c) for c in pin["full"]["corners"]],
           "rows": {rid: {**defaults, **r} for rid, r in pin["rows"].items()}}
    want = {"conditions": {k: v for k, v in PINNED_CONDITIONS.items() if k not in specmod.UNPINNED_CONDITIONS},
            "corners": PINNED_CORNERS,
            "rows": {rid: {k: v for k, v in r.items() if k not in specmod.UNPINNED_ROW_KEYS}
                     for rid, r in PINNED_ROWS.items()}}
    assert differences(got, want) == []
    # what the pin leaves out is prose only: the stamp of when the table was fixed, each row's verdict
    assert specmod.UNPINNED_CONDITIONS == ("fixed",) and specmod.UNPINNED_ROW_KEYS == ("milestone",)


def test_the_table_says_it_is_fixed_and_each_row_has_its_verdict():
    sp = specmod.load_spec(SSLS_TABLE)
    assert sp.conditions["fixed"].startswith("2026-12-16, milestone 1")
    for row in sp.rows.values():
        assert row.extra["conditions"] and row.extra["milestone"], row.id
        assert row.extra["milestone"].startswith(("confirmed", "revised", "stretch")), row.id


@pytest.mark.parametrize("path, value", [
    (("rows", "delay", "limit"), 1.001e-9),  # a limit just past, up
    (("rows", "delay", "limit"), 0.999e-9),  # and down
    (("rows", "static_current", "temp"), 124),  # a row's condition
    (("rows", "pattern", "levels"), [1.2, 1.5, 1.8, 1.5]),  # a sweep shortened
    (("conditions", "logic_low"), 0.11),  # a threshold of "held low"
    (("conditions", "drive"), "2x"),  # the drive of every row
    (("conditions", "mc_sigmas"), 4.4),
    (("corners",), [("tt", 27)]),
])
def test_any_change_of_a_limit_or_a_condition_is_caught(path, value):
    t = copy.deepcopy(table(specmod.load_spec(SSLS_TABLE)))
    node = t
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value
    assert differences(t, PINNED), path


def test_a_row_or_a_condition_added_or_removed_is_caught():
    t = copy.deepcopy(table(specmod.load_spec(SSLS_TABLE)))
    del t["rows"]["hold"]
    t["conditions"]["vddl_min"] = 1.0
    d = differences(t, PINNED)
    assert "table.rows.hold: removed" in d and "table.conditions.vddl_min: added" in d


def test_a_fixed_table_refuses_a_row_without_its_verdict(tmp_path):
    text = SSLS_TABLE.read_text()
    cut = text.replace('milestone = """confirmed: a pattern is correct or it is not; 0 bit errors"""\n', "", 1)
    assert cut != text
    bad = tmp_path / "t.toml"
    bad.write_text(cut)
    with pytest.raises(specmod.SpecError, match="pattern.*milestone"):
        specmod.load_spec(bad, SSLS_PIN)
