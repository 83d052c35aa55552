# alevel

SKY130 1.8 V analog blocks that a designer can tape out, each generated in Python and proven by
sign-off. The first block is **ssls**, the single-supply level shifter (Khan, Wadhwa, Misri: IN from a
low domain to VDDH = 1.8 V with no VDDL pin; the low level is held on node VC by a MOS capacitor),
built from the library's own device primitive. The library's layout primitives (issue 7) are the
**guard ring** (with a ring check of our own), the **MOS-cap array** and the **cross-coupled pfet
latch**: each one typed generator that makes its Hdl21 module and its layout from the same
parameters, signed off by the same flow as the shifter. Every row of its table is benched with IN driven as
in use: by an inverter of the 1.2 V domain (the **1x drive**, the size of the smallest standard
inverter), on the schematic and on the R+C extraction of its layout.

## Two commands

On a machine of the `chip` kind (`$PDK_ROOT` with sky130A; magic, netgen, ngspice, klayout on PATH;
Python 3.10-3.12), from a fresh clone with `../shared` beside it:

```sh
make ssls   # venv with hdl21/sky130-hdl21, generate ssls, DRC, LVS, R+C extraction, every bench at
            # 15 PVT points on the schematic and R+C netlists, the hand analysis against simulation,
            # the design window of MP3 and MPC, mismatch (200 / 50 fixed seeds per bounding corner),
            # datasheet -> build/ssls/datasheet.md (about an hour on 8 cores)
make test   # the whole test suite, including CI's short form of the flow and the planted faults
```

Both create the project's own venv (`.venv`, pinned `hdl21==7.0.0`, `sky130-hdl21==7.0.0`) on first
use. `.ci/run` installs any missing Debian package it uses and runs `make test`; it passes with an
empty HOME. Single steps: `make drc`, `make lvs`, `make pex` (each runs what it needs before it).

Besides: `make prims` signs off each primitive's default instance, its planted faults and 100 random
parameter sets (seeded), each into `build/prims/<primitive>/<instance>/`, and writes `build/prims/gallery.md` with a
picture of each default layout and its sign-off line; `make cell CELL=latch PARAMS="nfa=2 nfb=4"`
takes any one instance through the same flow into `build/<cell>/` (`python -m alevel.flow --list`
lists every cell, its parameters with their units and limits, and its planted faults).

## What `make ssls` writes (build/ssls/, never committed)

`ssls.gds`, `ssls.sch.spice` (Hdl21), `ssls.lvs.spice` and `ssls.rcx.spice` (Magic), the DRC and LVS
reports under `drc/` and `lvs/`, one run folder per simulation under `runs/`, `results.json` (one entry
per figure: row, value in SI units, unit, limit, corner, temp, vddl, netlist sch|rcx, drive, pass;
`runs`: every bench run with all it measured; `crosscheck`: each figure against its independent
check), `summary.txt` and `datasheet.md` with its plots. `make ssls` prints its wall time and the
number of simulations it runs at a time (the cores it may use: `taskset` limits it), one ngspice
thread each. The datasheet of the last full run is committed in `datasheets/ssls/` (Markdown and
its plots).

## Where things are

| what | where |
|---|---|
| kit facts: kit files, GDS layers, design rules (named once, with the manual's rule names) | `src/alevel/kit.py` |
| geometry helpers every generator uses: um/dbu, rules in dbu, grid snapping, layers, a pen that draws boxes and pins | `src/alevel/geom.py` |
| device primitive: nfet_01v8 / pfet_01v8 layout and its Hdl21 twin side by side | `src/alevel/primitives/mos.py` |
| what every generator offers (typed `@paramclass` parameters, check, schematic, layout, faults, sampler) | `src/alevel/primitives/base.py` |
| layout primitives, each one generator: guard ring, MOS-cap array (+ its C-V bench `benches/moscap_cv.*`), cross-coupled pfet latch (+ its drain capacitances `benches/latch_caps.*`) | `src/alevel/primitives/ring.py`, `moscap.py`, `latch.py` |
| the cells the flow knows (primitives and blocks) | `src/alevel/library.py` |
| our own guard-ring check (`python -m alevel.signoff.ringcheck GDS CELL`) | `src/alevel/signoff/ringcheck.py` |
| the level shifter: sizes and schematic / layout and planted layout faults | `src/alevel/cells/ssls.py` / `ssls_layout.py` |
| benches: ngspice decks (`.sp`, each with its `.control` block) and their Python drivers: `delay`, `static` (+ `static_op` check), `pattern`, `powerup` and `hold` (`held.py`), the input drive `drive.sp`, the hand analysis' device currents `devices` | `src/alevel/benches/` |
| which bench runs where, figures and independent checks | `src/alevel/benches/plan.py` |
| the hand analysis: its text, and each estimate computed from device-level numbers beside the simulation it predicts; MPC's C-V (`benches/cv.py`) and VC's leakage and capacitance (`benches/leak.py`) | `src/alevel/hand.py` |
| the design window of MP3 and MPC (grids and bounding corners in `spec/ssls.toml` `[window]`) | `src/alevel/window.py` |
| ngspice driver (run folder, `.spiceinit`, measures, raw reader) | `src/alevel/ngspice.py` |
| sign-off: Magic Tcl scripts, netgen, KLayout deck drivers | `src/alevel/signoff/` |
| the spec table as data, the checker, **the one open-figures list** | `src/alevel/spec/ssls.toml`, `spec/__init__.py`, `spec/open_figures.toml` |
| one flow for every cell: layout, DRC, ring check, LVS, R+C extraction (`python -m alevel.flow --list`) | `src/alevel/flow.py` |
| the shifter's own flow (benches, faults, open-list audit) and its datasheet | `src/alevel/cells/ssls_flow.py`, `ssls_datasheet.py` |
| the primitives' sign-off: default instances, planted faults, seeded random sweeps, gallery (`make prims`) | `src/alevel/prims.py` (pictures: `render.py`) |
| tests; inputs the project writes / files taken from elsewhere | `tests/`; `tests/cases/` / `tests/fixtures/` |

## The primitives (issue 7)

Each is one generator (`primitives/<name>.py`): an Hdl21 `@paramclass` whose field descriptions give
units and limits, `check` (refuses a parameter set before anything is drawn, naming the parameter and
the rule or limit), the Hdl21 module and the klayout.db layout from the same parameter object (ports
alike, pins on the pin purpose), planted layout faults and a seeded sampler for sweeps.

| primitive | what | its check of its own |
|---|---|---|
| `ring` | closed p+ tap ring in the substrate (around nfets) or n+ tap ring in its nwell (around pfets) around a content box; licons along every side at the rules' pitch, li1, optional met1, one pin. Its own cell rings one minimum device, so that LVS proves the ring is that device's body | planted: ring removed, cut, one side uncontacted -> the ring check |
| `moscap` | rows x cols unit MOS capacitors (nfet or pfet), gates on plate G, S/D/body on B; dummy units around the edge (in the schematic too, tied to B); optional guard ring on B | C-V of the schematic and the R+C extraction at tt/27, ss/-40, ff/125 (AC and a charge ramp, which must agree), C at the shifter's hold bias (Vgb = -0.6 V); planted: one unit's gate open -> LVS |
| `latch` | two pfet sides, sources on one rail, each gate on the other's drain; one unit finger, strength ratio by finger count; interdigitated in one diffusion, point-symmetric, in an n+ ring | drain capacitances of DA and DB from the R+C netlist, by summing its capacitors and by an ngspice AC run: equal sides agree within 5 %; planted: cross-coupling cut -> LVS |

The ring check (`python -m alevel.signoff.ringcheck GDS CELL`, klayout.db) finds, for every device
group (a diffusion that carries gates), a closed tap ring of the right kind around it, contacted along
every side (no stretch over 1 um without a licon, nor an mcon where the ring carries met1) and joined
to a pin; it exits 1 naming what is missing and where, 2 on bad input. The flow runs it on every cell
that has rings. The last `make prims` (100 random instances each, 465 s on 6 workers): its gallery,
pictures and counts are committed in `datasheets/prims/`.

## The specification and the open-figures list

`src/alevel/spec/ssls.toml` holds the brief's table: six binding rows and two stretch rows, each with
the brief's figure beside the limit in force (a limit may be revised once, by a factor of 2 at most,
with its reason). A test reads `../shared/BRIEF.md` and compares its numbers with the table. The
table was confirmed at milestone 1 (issue 6): each row has its conditions written out and its
verdict, and `tests/test_table_fixed.py` fails on any later change of a limit or a condition.
Under mismatch a binding row holds when the mean + 4.5 sigma of its samples meets the limit, judged
where a corner has at least 30 samples (the full run; CI's 8 seeds are reported).
Every binding figure not yet met or not yet benched stands in `src/alevel/spec/open_figures.toml`,
which CI prints; the flow audits it against what was measured (a met row still listed is an error).
An entry with `scope = "tail"` holds only the row's mismatch tails open: CI, whose 8 seeds gate no
tail, can neither meet nor miss it; the full run must.

## Packages

Every package the brief names is served: hdl21 and sky130-hdl21 7.0.0 from PyPI (they need
Python < 3.13; the Makefile picks the first suitable interpreter), klayout from PyPI for `klayout.db`
(0.30.12, the `klayout` program used for the kit's DRC deck is the machine's), numpy, matplotlib, pytest.
