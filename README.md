# alevel

SKY130 1.8 V analog blocks, each generated in Python and signed off (DRC, LVS, R+C extraction,
benches); what is not met yet stands in the open-figures list, printed by CI. The first block is
**ssls**, the single-supply level shifter of Khan, Wadhwa and Misri, "Reducing system complexity by
using a single-supply logic-level shifter", Figure 7 (IN from a low domain to VDDH = 1.8 V with no
VDDL pin; the low level is held on node VC by a MOS capacitor), built from the library's own device
primitive. The library's five layout primitives are the **guard ring** (with a ring check of our
own), the **MOS-cap array**, the **cross-coupled pfet latch**, the **matched pair** (interdigitated,
common centroid or cross-quad, with dummies and a centroid check of our own) and the **stacked
series devices**: each one typed generator that makes its Hdl21 module and its layout from the same
parameters, signed off by the same flow as the shifter, and each placeable in a block as a cell
instance (the test block `tryout` places all five). Every row of the shifter's table is benched with
IN driven as in use: by an inverter supplied from VDDL (the **1x drive**, the size of the smallest
standard inverter; VDDL is 1.2 V, 1.0 V in the stretch row, stepped from 1.2 to 1.8 V and back in
the pattern row), on the schematic and on the R+C extraction of its layout. A bench figure labelled
R+C is one whose run simulated that extraction: the block flow reads every bench run's decks back
after it ran and fails the run when the one file defining the cell is not, byte for byte, the view
its label names (see "Which netlist a figure was simulated on").

## Two commands

On a machine of the `chip` kind (`$PDK_ROOT` with sky130A; magic, netgen, ngspice, klayout on PATH;
Python 3.10-3.12), from a fresh clone with `../shared` beside it:

```sh
make ssls   # venv with hdl21/sky130-hdl21, generate ssls, DRC, LVS, R+C extraction, every bench at
            # 15 PVT points (hold: each process corner at 125 C) on the schematic and R+C netlists,
            # the analysis' estimates (formulas over single-device ngspice runs of the same flow)
            # against the benches, the design window of MP3 and MPC, mismatch (200 / 50 fixed seeds
            # per bounding corner; pattern and hold on the schematic only),
            # datasheet -> build/ssls/datasheet.md (2145 bench runs and 640 window runs: 565 s on
            # 6 cores at commit 362431d, a CI run on the other 2; 453 s on 8 cores at commit 69ef12b;
            # 1952 s on 2 cores at commit a7c7189, not measured since)
make test   # the whole test suite: CI's short form of the flow, every planted fault on a damaged
            # copy, LVS on damaged copies of every cell's schematic, the open-figures list
            # (969 s on 2 cores from a fresh clone with an empty HOME, venv included, commit 4ab5497;
            # 1392 tests, the checker's 5 cases 5 min of it and the 24 planted faults 5 min)
```

While it runs, `make ssls` prints each finished run with done / total and the time left; at the end
its wall time, its workers, the number of runs, the time of each part (sign-off, benches, the
analysis' device runs and estimates, design window, datasheet) and where the benches' time went
(each kind of run: bench, method, netlist, nominal or mismatch, its runs and their seconds). CI
prints the time of each part of the project (each block, each primitive, the planted faults, the LVS
damages, the rest) and its total.

Both create the project's own venv (`.venv`, pinned `hdl21==7.0.0`, `sky130-hdl21==7.0.0`) on first
use. `.ci/run` installs the Debian packages it needs if missing (make, git, magic, netgen-lvs,
ngspice, klayout; not Python itself, which the machine must have) and runs `make test`; it passes
with an empty HOME. Single steps: `make drc`, `make lvs`, `make pex` (each runs what it needs before
it).

Besides: `make prims` signs off each primitive's default instance in full (DRC, ring check, LVS,
R+C extraction and the primitive's own checks) and draws 100 random parameter sets (seeded by each
primitive's place in the library, so `--only` draws the same ones), each either refused before it is
drawn or taken through DRC, the ring check where it has rings, and LVS only, each into
`build/prims/<primitive>/<instance>/`, and writes `build/prims/gallery.md` with a
picture of each default layout and its sign-off line; `make cell CELL=latch PARAMS="nfa=2 nfb=4"`
takes any one instance through the same flow into `build/<cell>/` (`python -m alevel.flow --list`
lists every cell and its parameters with their units and limits; a block, `make cell CELL=ssls`, goes
on through its benches, analyses and datasheet as `make ssls` does). Sign-off tools on any files:

```sh
python -m alevel.signoff.lvs GDS SCHEMATIC CELL [--ports P1,P2,...]  # exit 0 full match, 1 mismatch (the term named), 2 cannot run (--ports: a cell the library does not make)
python -m alevel.signoff.ringcheck GDS CELL         # exit 0 every device group ringed, 1 what is missing, 2 bad input
python -m alevel.spec check TABLE                   # exit 0 valid, 1 refused (the row and why: a limit eased, a pinned value changed, a malformed row), 2 unreadable
python -m alevel.spec open                          # the open-figures list with its count
```

## What `make ssls` writes (build/ssls/, never committed)

`ssls.gds`, `ssls.sch.spice` (Hdl21), `ssls.lvs.spice` (Magic), `ssls.rcx.spice` (the R+C netlist,
each capacitance once) with Magic's records `ssls.rcx.ext`, the DRC and LVS reports under `drc/` and
`lvs/`, one run folder per simulation under `runs/` (the design window's under `window/runs/`),
`results.json` (one entry per figure: row, value in SI units, unit, limit, corner, temp, vddl,
netlist sch|rcx, drive, pass; `runs`: every bench run with all it measured; `crosscheck`: the
independent checks that exist, each a figure against another deck, analysis or integration method
(the delay against the pattern's edges with the 1x drive at VDDL 1.2 V; Gear re-runs of the delay at
VDDL 1.0 V, of the pattern on the schematic, of power-up and hold, and of the slowest mismatch
sample of each group; `.tran` against `.op` for the static currents), the deck levels read back from
each waveform, every run's load on OUT, and the held level of every power-up and hold run read again
from its waveform over the row's window; the 2x and ideal drives, the duty-cycle row, the other
mismatch samples and the tails have no second run; `times` and `bench_times`: where the wall time
went; `commit`: the source it was made from), `summary.txt` and `datasheet.md` with its plots. `make
ssls` runs as many simulations at a time as the cores it may use (`taskset` limits it), one ngspice
thread each. The datasheet of the last full run (`make ssls` at commit 362431d: 15 PVT points, 200 /
50 mismatch seeds per bounding corner, 565 s on 6 cores; its text written again from that run's
results after one paragraph of section 7 was reworded) is committed in `datasheets/ssls/`
(Markdown and its plots).

How the benches spend their time: the delay, pattern, hold and power-up decks take fine time points
only where the cell switches (a grid of breakpoints through each edge, or a 20 ps largest step on
the 40 ns delay deck) and coarse ones elsewhere, solve with KLU and save only what they measure;
`tests/test_steps.py` runs 9 fixed cases (listed in it) once as they are and once with the earlier
settings put back (a uniform fine step for delay and pattern, a 5 ps grid through the edges for hold
and power-up, no KLU, every vector saved) and holds every measure to them (delays within 0.5 %). The
static deck keeps ngspice's default solver and saves every vector; it has a 20 ps grid through the
first 3 ns of each edge (for the load's charge, below), which `tests/test_steps.py` does not cover.

## Where things are

One folder per block (`src/alevel/blocks/<name>/`, registered by one line in
`alevel/blocks/__init__.py`); what every block shares is written once and names no block
(`tests/test_structure.py` holds the shared sources to that by name; the MOS-cap primitive's C-V
takes one bias point, -0.6 V, from the shifter's hold state without naming it).

| what | where |
|---|---|
| kit facts: kit files, GDS layers, design rules (named once, with the manual's rule names) | `src/alevel/kit.py` |
| the kit's model library cut down to nfet_01v8 / pfet_01v8 (the same models verbatim, ~0.1 s to load instead of ~9 s; `tests/test_models.py` holds every corner section to the full library's numbers) | `src/alevel/models.py` |
| geometry helpers every generator uses: um/dbu, rules in dbu, grid snapping, layers, a pen that draws boxes and pins | `src/alevel/geom.py` |
| device primitive: nfet_01v8 / pfet_01v8 layout and its Hdl21 twin side by side | `src/alevel/primitives/mos.py` |
| what every generator offers (typed `@paramclass` parameters, check, schematic, layout, declared port order, sampler) | `src/alevel/primitives/base.py` |
| layout primitives, each one generator with its own bench beside it: guard ring, MOS-cap array (+ its C-V bench `moscap_cv.*`), cross-coupled pfet latch (+ its drain capacitances `latch_caps.py`), matched pair (+ its checks `pair_checks.py`), stacked series devices | `src/alevel/primitives/ring.py`, `moscap.py`, `latch.py`, `pair.py`, `stack.py` |
| placing primitives in a block: a primitive's cell and pins in the block's layout, its Hdl21 module as an instance, met2 drops to met1 buses; the test block of all five | `src/alevel/primitives/place.py`; `src/alevel/tryout.py` |
| the cells the flow knows (primitives and blocks), each cell's declared port order; the block registry | `src/alevel/library.py`; `src/alevel/blocks/__init__.py` |
| our own guard-ring check (`python -m alevel.signoff.ringcheck GDS CELL`); our own matched-pair check: gate-area centroids and finger orientation from the GDS (`python -m alevel.signoff.centroid GDS CELL`) | `src/alevel/signoff/ringcheck.py`; `src/alevel/signoff/centroid.py` |
| sign-off: Magic Tcl scripts, netgen, KLayout deck drivers; the project's LVS (`lvs.py`: declared port order, pins, sizes to the kit setup's tolerance) | `src/alevel/signoff/` |
| which netlist a figure was simulated on: each view's SHA-256, the R+C netlist's own check, every run's decks read back | `src/alevel/signoff/views.py` |
| the load each run put on the cell's output: read back from its decks, and from the charge the load capacitor took | `src/alevel/sim/loads.py` |
| the temperature each run simulated at: read back from ngspice's log and from its decks | `src/alevel/sim/temps.py` (the log's reading: `ngspice.py`) |
| each extracted capacitance once: Magic's `.ext` records read, the R+C netlist assembled from Magic's two netlists, the check against the records; the one SPICE netlist reader every check shares | `src/alevel/signoff/parasitics.py`; `src/alevel/signoff/spice.py` |
| one flow for every cell: layout, DRC, ring check, LVS, R+C extraction (its steps; its command line `python -m alevel.flow`, `--list`) | `src/alevel/cellflow.py`; `src/alevel/flow.py` |
| one flow for every block: the cell flow, then its benches with done / total and the time left, their independent checks, the block's analyses, the open-list audit, the datasheet, the time of each part | `src/alevel/blockflow.py` |
| shared by every block's verification: the ngspice runner (run folder, `.spiceinit`, measures, raw reader), running cases in their run folders, the independent-check agreement and mismatch tails, a MOS capacitor's C-V method, named nodes' parasitic capacitances and couplings from an R+C extraction (Magic's records and ngspice AC on the R+C netlist), the datasheet's skeleton | `src/alevel/sim/` (`ngspice.py`, `runner.py`, `checks.py`, `cv.py`, `node_caps.*`, `datasheet.py`) |
| the specification checker, **the one open-figures list** and the brief's inventory it is audited against; the primitives' limits | `src/alevel/spec/__init__.py`, `spec/open_figures.toml`, `spec/brief_inventory.toml`; `spec/primitives.toml` |
| the primitives' sign-off: default instances, seeded random sweeps, gallery (`make prims`) | `src/alevel/prims.py` (pictures: `render.py`) |
| **ssls**, the level shifter: sizes and schematic / layout and the flow's view of the cell | `src/alevel/blocks/ssls/schematic.py` / `layout.py` |
| ssls's specification table and its pin | `src/alevel/blocks/ssls/spec.toml`, `spec.pin.toml` |
| ssls's benches: ngspice decks (`.sp`, each with its `.control` block) and their drivers: `delay`, `static` (+ `static_op` check), `pattern`, `powerup` and `hold` (`held.py`), the input drive `drive.sp`, the hand analysis' device currents `devices`, MPC's C-V `cv`, VC's leakage `leak`; which bench runs where, figures and independent checks `plan.py` | `src/alevel/blocks/ssls/benches/` |
| ssls's analysis (estimates from single-device runs against the benches), design window of MP3 and MPC, hooks into the block flow, datasheet | `src/alevel/blocks/ssls/hand.py`, `window.py`, `flow.py`, `datasheet.py` |
| the planted faults: one patch file each, applied to a copy of the source by the tests (`tests/faultlib.py`, `tests/test_faults.py`) | `tests/faults/<cell>/` |

## The primitives

Each is one generator (`primitives/<name>.py`): an Hdl21 `@paramclass` whose field descriptions give
units and limits, `check` (refuses a parameter set before the cell is drawn, naming the parameter
and the rule or limit; the pair lays its rows out in a scratch layout to measure them), the Hdl21
module and the klayout.db layout from the same parameter object (ports alike, pins on the pin
purpose, port order declared once) and a seeded sampler for sweeps. The limits their checks hold
(below) and the sweep counts are the specification's, in their own table
`src/alevel/spec/primitives.toml`, each with its unit, sense and reason (the ring check's 1 um
contact gap is the ring check's own constant, in `ringcheck.py`). The checks below run on each
default instance (`make prims`, CI) and on any instance through `make cell`; the random instances of
the sweep get DRC, the ring check and LVS only.

| primitive | what | its check of its own |
|---|---|---|
| `ring` | closed p+ tap ring in the substrate (around nfets) or n+ tap ring in its nwell (around pfets) around a content box; licons along every side at the rules' pitch, li1, optional met1, one pin. Its own cell rings one minimum device, so that LVS proves the ring is that device's body | planted: ring removed, cut, one side uncontacted -> the ring check |
| `moscap` | rows x cols unit MOS capacitors (nfet or pfet), gates on plate G, S/D/body on B; optional dummy units around the edge (in the schematic too, tied to B); optional guard ring on B | C-V of the schematic and the R+C extraction at tt/27, ss/-40, ff/125 (AC and a charge ramp, which must agree), C at the shifter's hold bias (Vgb = -0.6 V); planted: one unit's gate open -> LVS |
| `latch` | two pfet sides, sources on one rail, each gate on the other's drain; one unit finger, strength ratio by finger count; interdigitated in one diffusion, point-symmetric, in an n+ ring | the extracted wiring capacitance of DA and DB (device capacitances not counted), from Magic's extraction records (the `.ext` file, each capacitance once), with equal sides C(DA) and C(DB) within 5 % of each other (the default instance: 0.744 fF each, `make prims` at commit 851d79b); an ngspice AC run on the R+C netlist's wiring (transistor lines removed; its capacitors are Magic's own for the same extraction, so this checks the netlist the benches simulate, not the extraction) must give each total within 2 % of the records; planted: cross-coupling cut -> LVS |
| `pair` | two devices A and B of one kind (nfet or pfet), one unit finger, the same finger count, as a differential pair (GA, GB) or with the gates joined (G); fingers in units of two around a shared drain, every gate vertical, each device with as many drains left as right; patterns interdigitated (one row, A B A B), common centroid (one row, A B B A, a dummy in the middle) and cross-quad (two rows, A B over B A, joined in met2); a tied-off dummy at each row end (in the schematic too); B's routing A's mirrored (cross-quad: A's straps turned half a turn, the drain strips not); in a guard ring | centroids of A's and B's gate area from the GDS within 5 nm (the common-centroid patterns; `alevel.signoff.centroid`); from Magic's extraction records of the R+C extraction: C(DA) against C(DB), C(GA) against C(GB) (gates joined: the drains alone, their couplings to G included), and each coupling to another net against its twin (C(GA,S) against C(GB,S), C(DA,GB) against C(DB,GA), ...; the nets inside the cell lumped as one), each \|a - b\| / mean within 2 %. **A coupling is judged only when the mean of it and its twin is at least 2 % of the mean of the two nodes' totals**; a smaller one counts only in the totals, and C(DA,DB), C(GA,GB) are not judged. ngspice AC on the R+C netlist's wiring must match the records within 2 % (of the larger) on each total, and on each coupling to a port or the substrate that is at least 2 % of its node's own total; couplings to nets inside the cell are not compared. **Not met**, and listed (`figure:pair:cap_match_max`, which covers every pair instance while it stands, so a pair's capacitance miss does not fail the flow): the default instance by 2.12 % (C(DA,B) against C(DB,B); `make prims` at commit 851d79b), the cross-quad by 8.61 % (C(DA,GB) against C(DB,GA); `python -m alevel.flow pair --param pattern=crossquad`, not run in CI); see below; planted: one of A's units in B's place -> the centroid check; a dummy removed on one side -> the capacitance match |
| `stack` | 2..16 devices of one kind in series in one diffusion, the inner nodes without contacts, gates joined (one long weak device) or each its own pin (a switch stack), in a guard ring | LVS sees N devices: the kit's netgen setup merges parallel MOS devices but has no series rule for them (read from the setup file; its characterization shows N devices on both sides, and that netgen reports no match against a schematic of one device of N x L, which is all that test requires); planted: an inner node contacted and shorted to the rail -> LVS |

The ring check (`python -m alevel.signoff.ringcheck GDS CELL`, klayout.db) finds, for every device
group (a diffusion that carries gates), a closed tap ring of the right kind around it, contacted along
every side (no stretch over 1 um without a licon, nor an mcon where the ring carries met1) and joined
to a pin; it exits 1 naming what is missing and where, 2 on bad input. The flow runs it on every cell
that has rings (not on ssls, which has none yet: open list). Planted ring faults exist for the ring
primitive; the clean latch and MOS-cap pass it. The last `make prims` (each of the five primitives'
default instance and 100 random instances each, and the test block `tryout`: 506 instances, of which
404 signed off and 102 refused before drawing; 558 s on 3 workers at commit 851d79b, while a `make
ssls` ran on the other cores; 306 s on 6 workers at commit c924201): its gallery,
pictures and counts are committed in `datasheets/prims/`.

## Which netlist a figure was simulated on

A run's label (`sch` or `rcx`) is a word on its case; `alevel.signoff.views` ties it to files, in
every cell's sign-off and in every block's flow:

- the sign-off records each view it writes (GDS, schematic, LVS netlist, R+C netlist, Magic's
  extraction records of it) with the SHA-256 of its bytes; the GDS is hashed as drawn and again
  after the R+C extraction, and a change between the two is a problem of the sign-off;
- the R+C netlist handed on must open with Magic's header for the cell, be one flat `.subckt`
  with the cell's declared ports, R, C and transistor lines only, at least one capacitor above 0 and
  one resistor, the same transistors (model, W, L, count; the LVS netlist flattened through its
  subcircuits) as the LVS netlist that matched the schematic, and its capacitances Magic's records'
  (next section). Otherwise the sign-off stops there;
- after the benches, the block flow reads every deck in every run's folder and follows its
  `.include` lines: exactly one file must define the cell, and its SHA-256 must be the recorded
  view the run's label names. A run on another view, on a copy changed since, on two definitions or
  on none found (a `.lib` line is not followed) is a problem that names the run, the file and what
  the file is; the run then ends with exit 1. Only the bench runs' decks are tied to views this way
  (the design window simulates its own resized schematics, the analysis single devices). The
  summary and the datasheet print the schematic's, the R+C netlist's and the GDS's hashes, the R+C
  netlist's contents and how many decks were found on each view;
- a primitive's characterization gets its views from `cellflow.views`, which refuses a file whose
  bytes are not the view recorded under that name (its decks are not read back).

What this proves is which file a run simulated; that the file's capacitances are right is the next
section's check. The R+C figures' slowdown over the schematic is held in CI by `tests/test_flow.py`
(every nominal figure of the delay row at CI's four corners, each drive and edge: R+C at least 1.05x
and at most 2x the schematic's; the VDDL 1.0 V row and the full run are not held to it).

## The load each run put on OUT

Every row is measured into the table's load (the delay row: "into 20 fF"; every row's conditions:
OUT into 20 fF). The benches take it from the table (`plan.cases`), but a deck is a template filled in
per case, so the load is checked where it ends up, twice (`alevel.sim.loads`):

- **read back from the decks.** After the benches, the block flow reads every deck of every bench
  run (and the files it `.include`s; the kit's `.lib` is not followed): each instance of the cell,
  its OUT port's net by the port order of the one file that defines the cell, the net followed
  through 0 V sources, and every element on it. Each must be a capacitor with a plain value to a net
  a voltage source holds; their sum must be the delay row's 20 fF within 0.1 %. A resistor, a source
  or another subcircuit on OUT, a value given as an expression, extra words after a value, a second
  instance of the cell on the same net, OUT tied to another of the instance's ports, no instance or
  no definition: each is a problem (`load: ...`) naming the run, the deck and the line, and the run
  ends with exit 1. The decks of the design window and of the analysis' VC-capacitance runs (the
  cell with VC brought out) are read the same way. Commands in a deck's `.control` block are not
  read (an `alter` there is the charge's to catch).
- **measured from the charge.** The bench decks with a waveform (all but the `.op` check of the
  static currents) save the load capacitor's current (`@cload[i]`); over one rising and one falling
  edge of OUT (settled at both ends) its integral over the change of OUT is the capacitance ngspice
  applied, whatever the deck's text says. It must come within 1 % of the table's load: for the
  bench runs and their check runs the independent check "load", for the design window's runs a
  problem of the run. A run that measured nothing disagrees, unless its own figure says OUT never
  made that edge (the figure then has no value and fails its row; e.g. the stretch row at fs/-40 C,
  VDDL 1.0 V). The VC-capacitance runs are AC analyses: their load is only read back. The static
  deck gained time points every 20 ps through the first 3 ns of each edge for this (with its 1 ns
  steps the charge came out up to 7 % low, and with a 1.5 ns span 0.5 % at ss/-40 C on the R+C
  netlist: CI's short form, run while this check was made, before commit bb0aa6d; the settled
  currents moved by less than 0.01 % in the two decks compared then; no test holds the static deck
  to its earlier steps).

`make ssls` at commit 362431d read back 2818 instances of the cell (in 2788 decks: 2145 bench runs,
whose 30 `.op` decks hold two instances each, 640 design-window runs and 3 VC-capacitance runs), each
20 fF; the charge of 4224 of its 4230 bench edges came within 0.04 % of 20 fF, the other 6 had no
edge of OUT (not compared); of the design window's 1280 edges 1191 came within 1 %, and 89 had no
edge of OUT (points at the window's edges whose latch never flips; not compared).

The charge sees the one capacitor the decks name; that nothing else hangs on OUT is the read-back's
part. A 0 V source between OUT and its load, which would measure the whole pin current, was tried:
with it ngspice's KLU solver stopped with "timestep too small" on the delay deck with the ideal
drive at ss/-40 C on the schematic (CI's short form, while this check was made; not kept as a test);
the benches are not changed for a probe. The checker's case `c-load` (every deck with half the
load) is caught by both on the cut-down flow's two runs (`tests/test_cases.py`), and two planted
faults each by one alone (below).
Tests: `tests/test_loads.py` (the reader on hand-written decks: units, port order, probes, the
elements it refuses among R, C, V, I and X lines; one run of several just past 0.1 % on either side
named alone; every bench deck of CI's short form rendered around a stand-in cell and read back, not
run; the charge on synthetic edges; the check one edge of many just past 1 % on either side).

## The temperature each run simulated at

A row binds at a temperature (the corner sets' -40, 27 and 125 C; the static-current and hold rows at
125 C), and a figure is printed at its case's temperature; but the case reaches ngspice only through
its deck. So the temperature is read back after the runs (`alevel.sim.temps`):

- **what ngspice reports.** ngspice prints "Doing analysis at TEMP = ..." in its log for every
  analysis it runs (op, dc, ac, tran), whatever set the temperature (a `.temp` line, `.options temp`,
  a control block's `option temp`, a template value). Every such line of every bench run's log, of
  the design window's runs too, must name the case's temperature within 0.001 C; a log with none, or
  one that cannot be read, is a problem (`temp: ...`) naming the run, and the run ends with exit 1.
  The analysis' single-device, C-V, leakage and VC-capacitance runs, the primitives' C-V runs and
  the AC runs of the wiring are held the same way as they run: each passes the temperature it asked
  for, and a run at another fails (`alevel.sim.ngspice.run`, its `temp` argument, which every caller
  must give). TNOM is not judged: the kit's device models carry their own (tnom = 30 in every card).
- **what the decks set.** An element can carry its own temperature (`temp=` or `dtemp=` on its line),
  which the circuit temperature does not show: each bench run's deck and the files it includes are
  read for them, outside the control block, and any one is a problem.
- **every row where the table binds it.** After the figures, the flow checks that every binding row
  has a figure at every process corner of the run's corner set, at the row's own temperature where
  it names one (125 C for static_current and hold) and at the corner's otherwise, on both netlists,
  with the 1x drive (`alevel.spec.uncovered`; `coverage: ...` problems). A figure at another
  temperature does not stand in for it.
- **the analysis' estimates of the settled currents.** Section 7 of the analysis sums, for each
  settled state, what every device alone draws from the rail at the state's node voltages, at
  ff/125 C. Its devices are netlisted as the schematic netlists them, drain and source areas
  included (they were left out before: the junctions were missing, and the estimate of the current
  into IN had the other sign, -0.6 pA against +18.3 pA). The four estimates are now held to the
  factor of 2 like every other, with no floor: they had counted as agreeing whenever both numbers
  were under 1 nA (1 % of the limit), which every one was, so the factor had been tested on none.
  In `make ssls` at commit 362431d (and CI's short form, the same runs at ff/125 C) they come within
  2 % (VDDH current 376 / 406 pA estimated against 376 / 400 pA simulated, IN high / low; current
  into IN 18.3 / -18.9 pA against 18.3 / -19.2 pA); at 27 C the same currents are about 30x smaller,
  so a static run at 27 C labelled 125 C fails them (the patch of `c-static-temp` applied to a copy
  of the source as it was committed in 8cf800b, CI's short form run on it outside the tests, 6
  cores: all four estimates off, 24 bench and 6 design-window runs named by the temperature
  read-back, exit 1). With the junctions in, the analysis' edge estimates moved too, all still
  within the factor (CI's short form at 554bffa against 362431d): the falling delay's at ss/-40 C
  from 1.45x to 1.57x its figure, the rising delay's from 1.18x to 1.38x (the drains' junction
  capacitance now counts in the node capacitances).
- **2785 runs** were read back in `make ssls` at commit 362431d (2145 bench, 640 design-window), each
  at its case's temperature; every binding row covered at its temperature.

The checker's case `c-static-temp` (both static decks at 27 C whatever the case names) is caught on
the cut-down flow by what ngspice reports: the static runs away from 27 C on each view, main and
check, 4 of 19 runs (`tests/test_cases.py`); with the patch on the product itself CI's full short
form also fails the four estimates. The planted fault `temp_set_in_control` (the hold deck's
control block sets 27 C after its `.temp` line) is caught the same way. Tests:
`tests/test_temps.py` (the log just past 0.001 C on either side, one analysis or one run of several
off, a log with no or a garbled temperature line, a missing log, deck or include, an element's own
temperature in the deck and in an included file, real ngspice runs with and without `.temp` and with
`option temp` in the control block; coverage with one figure of many missing and a row measured at
its corners' temperatures instead of its own), `tests/test_hand.py` (each of the four settled-current
estimates just past the factor of 2 on either side and in sign, with picoamp figures).

## The held level over the row's window

The power-up row holds OUT low "from the start of the ramp to 1 us after it", the hold row "from
the delay limit after the falling edge to the end of the 100 us". The figure is ngspice's `.meas`
of OUT's highest level over the window the deck names, and the deck is a template: its window can
leave the row's without any figure looking wrong (OUT at power-up peaks during the ramp, ~40 mV
4 us into it at ss/-40 C; after the ramp it is below a microvolt). So each power-up and hold run,
main, check and mismatch sample alike, is read again after it ran (`held.row_window`,
`plan.window_checks`):

- **the row's window, from the waveform.** The table's ramp (10 us) and `after` (1 us), or its
  duration (100 us) and the delay limit, placed where the run applied them: VDDH's ramp found from
  v(vddh) (its start and end extrapolated from its 10 % and 90 % points), the hold from IN's edges
  (from the delay limit after IN's falling 50 % crossing to where IN starts to rise, its rising edge
  extrapolated back from 10 % and 50 % of VDDL; on the R+C netlist OUT follows IN's first 0.1 V up by
  ~1 mV, which is the next edge's, not the hold's).
- **held~wave**: OUT's highest level in the waveform over that window against the figure, within
  1 % or 1 mV. **window**: the deck's `.meas` window, read back from the deck, must cover the row's
  within 1 ns at either end. **span**: the ramp's length (IN's low stretch) in the waveform against
  the table's, within 1 %; and VDDH at the end of the power-up window against the condition's 1.8 V
  (`level`). A run without its waveform, or a deck whose window cannot be read, disagrees.

In `make ssls` at commit 362431d the power-up figures and their waveforms' readings agree to 4e-7
of the figure (864 runs); the hold's differ by at most 0.3 mV (122 runs; ff/125 C on the R+C
netlist, at the window's end: the row's window, to IN's rising edge extrapolated back to its start,
runs 39 ps past the deck's, when IN has begun to move); every deck's window covers the row's, and
every ramp and hold is the table's length to 0.01 %. CI's short form gives the same (86 runs). The
checker's case `c-powerup-window` (the power-up deck measures from the end of the ramp) is caught
on the cut-down flow's four power-up runs at tt/27 C (main and check, each view): the figure near
0 V against the waveform's 22 to 28 mV, and the deck's window 10 to 11 us against the row's 0 to
11 us. Two planted faults are each caught by one term alone: `hold_window_starts_late` (the hold's
`.meas` starts 50 us late; OUT stays near 0 V, so the figure is unchanged: only the window read
back sees it) and `powerup_ramp_short` (VDDH ramped in 1 us with the deck's window following it:
only the ramp's length does). Tests: `tests/test_held_window.py` (synthetic waveforms: each term
just past its limit on either side, the floor, a window past the run's end, a waveform or deck that
does not tell, one run of three off named alone, a check run read too; the rendered decks' `.meas`
windows against the row's).

## Each extracted capacitance once

Magic's R+C netlist, as Magic 8.3 writes it (`extresist` then `ext2spice extresist on`), counts each
coupling capacitance of a net twice: `extresist` adds every coupling to the ground capacitance of
both its nets, and `ext2spice` still writes the coupling itself (Magic's bug report
RTimothyEdwards/magic#550; no option of `extresist all` turns it off). A net that `extresist`
renames (`killnode`) loses its own capacitance to the substrate instead. The latch's default
instance came out at C(DA) = 1.459 fF where Magic's own records of the layout hold 0.744 fF (the
checker's case `c-double-count`). So the netlist Magic writes is not the one simulated
(`alevel.signoff.parasitics`, called by the R+C extraction, `extract_rc.tcl` then `magic.extract_rc`):

- Magic extracts the cell flat (it is flattened first, as Magic's author advises for `extresist`)
  and writes, from one extraction, its extresist netlist and its capacitance-only netlist
  (`ext2spice` without extresist: each capacitance once, between whole nets);
- the R+C netlist handed on keeps the extresist netlist's transistor and resistor lines word for
  word and takes its capacitors from the capacitance-only netlist: a net's capacitance to the
  substrate spread over the net's pieces in proportion to what `extresist` gave each piece (its
  `.res.ext` records: where the net's area lies; a negative weight counts as 0, and a net whose
  pieces got nothing is spread evenly), each coupling between the two nodes that carry the nets'
  names, where Magic's `ext2spice` puts it (a net that `extresist` renamed: on its piece with the
  most capacitance). That placement within a net is the approximate part; no value is changed. The
  transistors' S/D areas are the extresist netlist's, as before;
- the sign-off holds the result to Magic's extraction records (the flat `.ext` file, read by our own
  reader, which shares no netlist with what it checks): every capacitance of the R+C netlist summed
  per pair of nets, the substrate one of them, within 0.5 % of the larger or 1 aF (`ext2spice`
  writes a coupling below about 1 aF as 0). A pair off, a node of no net, a capacitor inside one
  net, an unreadable or hierarchical record file: each stops the sign-off;
- the primitives' capacitance figures (latch, pair) are the records'; ngspice AC on the R+C
  netlist's wiring (transistor lines removed) must give each node's total within 2 % (the pair: also
  each coupling to a port or the substrate of at least 2 % of its node's total; smaller ones and
  couplings to nets inside the cell are not compared): the netlist the benches simulate is measured,
  not trusted.

Measured on this project's cells (`python -m alevel.flow CELL --upto pex` at commit c924201, the
netlist's sum per net against the records; every CI run repeats it, since the sign-off stops on a
pair off): every pair within the tolerance for ssls (21 pairs), `tryout` (36) and every primitive's
default instance. Magic's own netlist of ssls would have carried IN 2.62 fF against 1.70 fF (x1.54),
OUTB 5.43 against 3.26 fF, VC 5.78 against 3.39 fF (the planted fault `rcx_caps_twice`'s verdict in
CI; not asserted by its test). Tests: `tests/test_parasitics.py` (a hand-written extraction in
Magic's four files: the records read and refused when garbled, hierarchical or missing; the
assembly; four of its eight pairs just past the tolerance, a coupling and the 1 aF floor on both
sides, a substrate term and a spread piece, each failing while the rest pass), `tests/test_cases.py`
(the checker's case `c-double-count`: the latch's C(DA) and C(DB) within 5 % of 0.744 fF by the
records, by ngspice AC and summed from the R+C netlist; Magic's own netlist beside it failing the
check), two planted faults (below).

With each capacitance once the shifter's R+C figures came down (`make ssls` at commit 69ef12b,
against the earlier full run at a7c7189 on the doubled netlist): nominal R+C delays are 1.15x to 1.36x
the schematic's; the power-up's first rising edge under mismatch at sf_mm/-40 C has a tail (mean +
4.5 sigma of 200) of 979 ps, which meets the 1 ns limit by 21 ps (it was 1044 ps), so its entry left
the open-figures list; the falling delay's tail at fs_mm/-40 C is 855 ps on the fixed seeds (969 ps
before). The review draw of other seeds (300-329, the project's delay bench) was run again on this
netlist, as a separate run outside the flow (no command of the project makes it; its figures are
recorded in the open-figures list's entry): 1.016 ns, so the delay's tail entry stays.

Counting each capacitance once brought two misses of the matched pair to light, which the doubled
netlist had hidden (its totals were ~2x, so a coupling's share fell under the judged floor, and every
coupling added to the substrate diluted that term): the default instance's C(DA,B) against C(DB,B)
differ by 2.12 % (limit 2 %), and the cross-quad pattern's C(DA,GB) against C(DB,GA) by 8.61 %
(`python -m alevel.flow pair --param pattern=crossquad`, not run in CI). Both drains have the same
wiring area and perimeter and the same couplings to 0.01 aF (read from the default instance's
records at commit c924201); Magic finds their fringe to the
substrate shielded differently because A's units sit at the row ends and B's in the middle. The
layout is not changed in this fix: the miss stands in the open-figures list as
`figure:pair:cap_match_max`, printed as a listed miss by the flow and by CI, and a test holds the
default instances' misses to exactly the list's figure entries.

## Planted faults and damaged copies

A planted fault is never a switch in the product: no generator, flow, bench or command line takes
one. Each is a patch file in `tests/faults/<cell>/` whose first line says it is a deliberate test bug
and whose header names the check that must catch it; `tests/test_faults.py` applies it with `git
apply` to a copy of `src/`, has the copy draw the damaged views, and runs the product's check on them
(LVS holds the damaged layout to the product's own, undamaged schematic: a fault that changes both
views alike, as `mp3_strong` does, would pass the copy's own LVS).
A catch is that check's own failing verdict (the DRC deck's count, an LVS term, the ring check's exit
1, a specification row's FAIL with its figure); a patch that no longer applies, a crash, a time-out or
a missing report fails the test. The fixed list, run on every landing:

| cell | fault | caught by |
|---|---|---|
| ssls | `mp3_strong`: MP3 as strong as MN3, schematic and layout | the delay row (the damaged schematic, CI corners); LVS of the damaged layout against the undamaged schematic (property errors) |
| ssls | `open_mpc`: the hold capacitor's gate left off VC | LVS; the power-up row on the R+C extraction |
| ssls | `short_out_outb`: OUT shorted to OUTB | LVS |
| ssls | `spacing_cut`: met1 0.10 um from the VDDH rail | Magic drc(full) and the KLayout deck, each |
| ssls | `rcx_view_lvs`: the block flow hands the LVS netlist (no parasitics) to the R+C runs | the views audit of the copy's own flow |
| ssls | `sch_view_rcx`: the block flow hands the R+C netlist to the schematic runs | the views audit of the copy's own flow |
| ssls | `rcx_written_from_lvs`: the sign-off writes the LVS netlist where the R+C netlist belongs | the R+C netlist's check in the copy's sign-off (no parasitic capacitance) |
| ssls | `bench_includes_schematic`: every ssls bench deck includes the schematic, whatever its case names | the views audit of the copy's own flow |
| ssls | `rcx_caps_twice`: the R+C extraction hands on Magic's extresist netlist as written (each coupling counted again to the substrate) | the R+C netlist's capacitance check in the copy's sign-off (6 of 21 pairs off Magic's records in CI's run) |
| ssls | `assembly_couplings_grounded`: the R+C netlist's assembly adds each coupling again from both nets to the substrate | the same check |
| ssls | `load_through_resistor`: the delay deck hangs its 20 fF on OUT through 1 kohm | the load read back from the copy's decks (the charge over a settled edge is unchanged) |
| ssls | `load_altered_before_run`: the delay deck writes 20 fF but its control block alters the capacitor to 10 fF before the run | the load from the charge in the copy's runs (the deck's lines read back right) |
| ssls | `hold_window_starts_late`: the hold bench measures OUT over the second half of the 100 us only | the deck's `.meas` window read back against the row's in the copy's runs |
| ssls | `powerup_ramp_short`: the power-up bench ramps VDDH in 1 us, its window following | the ramp's length in the copy's waveforms against the table's 10 us |
| ssls | `temp_set_in_control`: the hold deck's control block sets ngspice's temperature to 27 C after the deck's `.temp` line | the temperature ngspice reports in the copy's runs (the hold runs at 125 C, main and check, on each view) |
| ring | `removed`, `gap`, `no_contacts_side` | the ring check |
| latch | `cross_cut`: the cross-coupling cut | LVS |
| moscap | `gate_open`: one unit's gate floating | LVS |
| pair | `finger_moved`: in the one-row common centroid, A's first unit and B's swap places in one half | the centroid check |
| pair | `dummy_removed`: the left dummy of the row left out (layout and schematic alike; LVS is not run on it) | the capacitance match, on a term the undamaged layout holds (in CI's run C(GA,S) against C(GB,S): 14.6 %, the test asserts the term's name); the undamaged default's own listed miss is no catch |
| stack | `inner_short`: an inner node contacted and shorted to S | LVS |
| tryout | `load_crossed`: the latch load's drains routed to the other sides in the layout | LVS of the block |

The brief's fourth fault (a guard ring removed from ssls) cannot be planted yet: ssls carries no
ring. It stands in the open-figures list.

A fault caught by the views audit, the load checks, the temperature read-back or one of the
independent checks runs the damaged copy's own block flow (`views`, `load`, `temp` and `check
PAIRING` in `tests/faultlib.py`): its sign-off, then its benches cut down by the test to the first
nominal run on each view (`temp`: the first nominal run of each bench, method and view away from
ngspice's default 27 C, 19 runs; `check`: the first nominal run of each bench, method and view, 19
runs; no switch of the product: the test subclasses the block's hooks), no analyses, no datasheet;
the catch is the flow's own problem line. The checker's cases
under `../shared/cases/` with a `break.patch` are applied the same way by `tests/test_cases.py`
(`c-rcx-view`: the block flow hands the schematic to every R+C run; caught by the views audit,
naming the schematic; `c-load`: every ssls deck puts half the table's load on OUT; caught on the
cut-down flow's two runs, the delay deck at tt/27 C on each view, by the load read back from the
decks and by the charge, each naming 10 fF against the table's 20 fF; `c-static-temp`: both static
decks at 27 C; caught by the temperature ngspice reports, naming 27 C against the case's;
`c-powerup-window`: the power-up deck measures OUT from the end of the ramp; caught by the held
level read from the waveform over the row's window, and by the deck's window read back); a case
with a known answer
(`c-double-count`: the latch's drain capacitances) is held against CI's own run. `git apply` runs in
the copy made a repository of its own: inside the clone's work tree git would skip a `diff --git`
patch's files and exit 0; a patch that skips or applies no file is an error. A case folder laid under
`../shared/cases/` that no test of `tests/test_cases.py` names fails that file's last test, so a new
case is never skipped silently.

LVS (`alevel.signoff.lvs`) holds every cell to the port order its generator declares (the order its
benches and a parent use): the extraction takes that order, and a schematic or layout whose
`.subckt` line differs fails, as do pins, devices and sizes (the kit's netgen setup holds W and L to
its declared tolerance, read from the setup file). `tests/test_lvs.py` damages copies of every
cell's schematic (ssls, each primitive's default instance and the test block `tryout`): one device's
W, and in another copy its L, 1.5 times the tolerance past it on both sides must fail, half the
tolerance passes (where a device has a parallel twin, the group is scaled), and two ports swapped in
the `.subckt` line fail. CI prints each damage with its verdict. The matched pair's halves are twins
(A with DA and GA is B with DB and GB), a symmetry netgen resolves by property value: a device sized
past the tolerance is matched to its twin, so its size damages fail on pins as well as on sizes.

## Placing primitives in a block

`alevel.primitives.place`: `place(cell, generator, params, trans, name)` draws the primitive with its
own generator into a cell of the block's layout named as its Hdl21 module (once per parameter set),
places it and reads its pins back from the GDS pin purpose; `twin(modules, generator, params)` gives
the module (one object per cell name). Magic extracts such a block hierarchically and netgen compares
each primitive's cell with its module, then the block. `tryout` (`src/alevel/tryout.py`, `make cell
CELL=tryout`) is the proof: the input half of a latched comparator made of all five primitives (the
ring's own cell as the bias diode, an nfet MOS-cap on the bias, a four-device stack as the tail, an
nfet common-centroid pair, the pfet latch as the load), its nets run as met2 drops to met1 buses; it
signs off with DRC 0 on both decks, the ring check, LVS with sizes level by level and R+C extraction,
in CI (`tests/test_tryout.py`) and in `make prims`.

## The specification and the open-figures list

`src/alevel/blocks/ssls/spec.toml` holds the brief's table: six binding rows and two stretch rows,
each with the brief's figure beside the limit in force. No limit is ever eased against the brief's
figure (a max row above it, a min row below it); a limit could only have been tightened, once, at
the first milestone, by a factor of 2 at most, with its reason; none was. A test reads
`../shared/BRIEF.md` and compares its numbers with the table. The table was confirmed and fixed at
milestone 1: each row has its conditions written out and its verdict, and its pinned copy
`blocks/ssls/spec.pin.toml` holds the conditions, the full run's corners and every row's limit and
conditions (not CI's corners, the mismatch sample sets or the design window's grid;
`tests/test_table_fixed.py` holds the same values once more, and `tests/test_spec.py` the mismatch
sets' corners and counts and CI's temperatures): `python -m alevel.spec check TABLE` (and every load
of the table) refuses an eased limit, a change of a pinned value, and a row whose source gives words
("held low") without the limit the pin holds (0.18 V, 10 % of VDDH). Under mismatch each sample is
held to the limit, and where a corner has at least 30 samples (the full run) so is their mean + 4.5
sigma; from CI's 8 seeds the tail is only reported. The one open-figures list,
`src/alevel/spec/open_figures.toml`, holds the whole brief: every binding figure not yet met or not
yet benched, every limit of the primitives' table that a primitive's default instance misses
(`figure:<primitive>:<limit>`), and every primitive, block and planted fault of the brief
(`spec/brief_inventory.toml`) not yet built. CI prints it with its count at the end of every run. It
is audited: the flow against what it measured (a met row still listed is an error; a primitive's
miss not listed fails its flow, a listed figure its default instance meets is an error), the library
against the inventory (a built primitive or block still listed, or one neither built nor listed, is
an error), the tests' fault runner against the faults it caught. An entry with `scope = "tail"`
holds only the row's mismatch tails open: CI, whose 8 seeds gate no tail, can neither meet nor miss
it; the full run must. An entry may carry a recorded draw of other mismatch seeds (the delay row's
tail): a random draw is a score, not a gate, and the entry stands until the draw's figures meet the
limit.

## Packages

Every package the brief names is served: hdl21 and sky130-hdl21 7.0.0 from PyPI (they need Python <
3.13; the Makefile picks the first suitable interpreter), klayout from PyPI for `klayout.db`
(0.30.x, 0.30.12 in the venv here; the `klayout` program used for the kit's DRC deck is the
machine's), numpy, matplotlib, pytest.
