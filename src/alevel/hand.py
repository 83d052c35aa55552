"""The hand analysis of ssls as the datasheet prints it: why the topology and the sizes are what
they are, each estimate with the device currents of `benches/devices.py` beside it (the datasheet
runs that deck and prints its table under this text) and with what the benches then measured.

Kit numbers used by hand: KIT_NOTES (on-currents, off-currents); Cox of the 4.1 nm 1.8 V oxide
~ 8.4 fF/um^2. "Measured" numbers are the schematic at the corner named, from the benches.
"""

HAND_ANALYSIS = """\
### 1. Why the landed cell could not be driven by a gate of its own domain

With IN low, VC holds near VDDL, so MN3 is on and ties IN to OUTI. In the landed cell MN1 (W 0.84,
L 0.15, gate OUTB = 1.8 V) held OUTI at **VSS**: on the rising edge the driver's pfet had to pull
IN up against MN1 through MN3, a DC fight. The device table below (rows *rise*) gives the two sides:
the 1x driver's pfet delivers 16-40 uA at IN = 0.5 V (sf/-40 to tt/27), the landed MN1 sinks
92-122 uA already at IN = 0.1 V. IN stalls near 0.1 V (0.14 V measured at tt/27 on the landed R+C
netlist), far below MN2's threshold, and OUT never rises. A 2x driver only doubles the weaker side.

### 2. The change: MN1's source at IN

MN1 is the latch's keeper of OUTI's low level; nothing requires that level to come from VSS: with
IN low, IN *is* at VSS through its driver. With MN1's source at IN:

- **rising edge**: OUTI simply follows IN up through MN1 and MN3; the driver charges capacitance
  (the pin takes ~12 fC, ~10 fF, on the rising edge: table *The IN pin*) and fights no DC path;
- OUTI at IN's level makes MP2 (gate OUTI) weak just when MN2 must overcome it: at the trip both
  gates sit at IN, so MN2 (Vgs = IN) and MP2 (Vsg = 1.8 V - IN) balance where
  I_MN2(IN) = I_MP2(1.8 - IN). With MN2 W 2 / L 0.15 against MP2 W 1.68 / L 0.25 this is IN ~ 0.73 V
  at ss/-40 (table: both ~2-3 uA there, the crossing point), 61 % of VDDL: OUTB starts to fall
  about 0.1 ns after IN's 50 % point at the 1x drive's slope (~1.2 V/ns at ss/-40);
- **falling edge**: MN1 turns on once OUTB rises and finishes pulling OUTI to IN (it no longer
  does so to VSS, which is the same node while IN's driver holds IN low);
- **static**: with IN low, MP1's leakage now flows into IN's driver instead of VSS: picoamps (row
  input_current); with IN high MN1 is off with Vgs = -1.2 V.

The article's roles stay: VC holds the IN-high level, MN3 (gate VC, source IN) detects IN falling,
MP3 recharges VC, MPC holds VC and is the start-up device.

### 3. Rising edge, with the 1x drive

IN's slope: ~10 fF at the pin charged by 16-40 uA -> 0.15-0.4 ns from the drive's input edge to IN
at 50 % (the delay is counted from there). OUTB: once IN passes the trip (~0.73 V at ss/-40) MN2 has
the overdrive and OUTB (~12 fF of gates and drains) falls in ~0.1-0.15 ns. OUT: MP4 (W 2, L 0.25:
140-190 uA at the cold corners, table) charges 20 fF + ~3 fF to 0.9 V in ~0.15 ns.
**Estimate at ss/-40: 0.1 + 0.12 + 0.2 ~ 0.45 ns** (measured 0.50 ns, schematic). fs/-40 (fast
pfet driver): IN rises twice as fast, **~0.3 ns** (measured 0.35 ns).

### 4. Falling edge: MN3 against MP1, and the driver's nfet

VC starts the edge at the IN-high level less the step that IN's 1.2 V fall couples through MN3's
gate-source capacitance (~2.5 fF for W 2, L 0.15 in inversion) onto VC's ~35 fF (MPC's 16 um^2
at |Vgs| ~ 0.65 V is only partly inverted, ~25 fF, plus MP3's junction and the wiring):
**dVC ~ 1.2 V x 2.5 / 35 ~ 0.08 V, VC ~ 1.12 V** (measured 1.13 V at ss/-40).
OUTI (~11 fF: the pin gives back ~20 fC on the falling edge) discharges through MN3 **into IN**, and
the driver's nfet (47-81 uA at IN = 0.2 V, table) must sink it: IN bumps up by ~0.1-0.2 V, which
takes MN3's gate drive down to VC - IN ~ 1.0 V, a small overdrive at -40 C. MN3 then gives
~90 uA (ss, fs at -40) against MP1's ~5 uA (W 0.42, L 2: long and narrow on purpose): OUTI falls
to mid-rail in **~11 fF x 0.9 V / 85 uA ~ 0.12 ns**. MP2 (W 1.68, L 0.25: 67-101 uA) then charges
OUTB (~16 fF with MP1's and MP3's long gates) to 0.9 V in **~0.18 ns**, and MN4 (W 1.2: > 0.5 mA)
takes OUT down in ~0.05 ns. **Estimate ~0.35-0.4 ns at ss/-40 and fs/-40** (measured 0.44-0.45 ns).
MP1 is the knob of this edge: at L 0.35 (the landed size, ~35 uA) against the bumped MN3 the edge
took 1.07 ns at fs/-40; at L 1 0.46 ns; at L 2 its sigma under mismatch fell from 72 to 52 ps.

**Mismatch.** Most of the falling edge's spread is the **driver's** nfet (W 0.65, L 0.15 is a
small device): a sample whose driver nfet sits 60-120 mV high lets IN bump further and slows the
edge by ~0.25 ns (fs_mm/-40). It belongs to the condition of use (a 1x gate of the VDDL domain),
so it stays in the figures.

### 5. MP3 and MPC

*MP3 strong enough*: VC must follow IN's high level within one bit, also down after VDDL steps
1.8 -> 1.5 -> 1.2 V (else MN3 leaks from OUTI into IN): MP3 (W 0.42, L 1, gate OUTB = 0) moves
~35 fF by 0.3 V with ~10-20 uA in **~1 ns**, a tenth of a 10 ns bit (pattern row: no error at any
level). *MP3 weak enough*: during the falling edge its gate is still low and it bleeds VC into IN,
but with VC - IN ~ 1 V and its body at VDDH it gives < 1 uA at the cold corners (table): < 0.01 V
off VC in 0.3 ns. **MP3 sized as MN3** (the planted fault, W 2, L 0.15) gives 14-52 uA and
empties VC while OUTI is still high: the falling edge never comes (delay row fails).
*MPC*: 16 um^2 (W 4, L 4, one finger: turned in the layout it stands beside the latch within the
height of the two rows), chosen for the VC step above and for power-up: when VDDH
ramps with IN low, MPC's channel (at VDDH) carries VC up with it against VC's other ~5 fF, so
**VC ~ 0.9-0.95 x VDDH** at the end of the ramp (measured 1.69-1.73 V on the schematic, 1.58-1.62 V
on the R+C netlist, whose VC carries more capacitance to VSS), MN3 is hard on and ties OUTI to IN.
Without MPC, VC stays near 0.2 V.

### 6. Power-up: what decides the state, and what MPC adds

With IN held low by its driver, MN2 is off, so OUTB has no pull-down at all while OUTI has two
(MN1, MN3): the latch comes up right by itself, OUT < 45 mV at every corner (measured, R+C). That is
why the power-up row also asks the cell to **work** after the ramp: one rising and one falling edge
within the delay limit. The first falling edge after power-up needs MPC: without it VC is ~0.2 V
(nothing charged it), MN3 is off, and after the first rising edge VC has only MP3's and MN3's ~5 fF,
which IN's fall couples down with it: the falling edge never comes (the MPC-open planted fault,
caught by this row at every CI corner). The first rising edge after power-up is the slowest rising
edge of the cell (0.59 ns at ss/-40 on the schematic, 0.75 ns after R+C extraction): VC sits near
VDDH, MN3 stays on through the whole edge, OUTI loads IN's driver until OUTB falls, and MP2's
Miller charge from OUTI's side slows MN2's win.

### 7. Static currents (rows 2 and 3)

IN high: MP2 (off, W 1.68, L 0.25: ~34 pA/um at ff/125 C) and MN4 (off, W 1.2: ~0.18 nA/um) leak:
**~0.3 nA**. IN low: MN2 (off, W 2: ~0.36 nA) and MP4 (off, W 2, L 0.25: ~0.07 nA): **~0.43 nA**,
against 100 nA (measured 0.38 and 0.40 nA at ff/125 C on the schematic, 0.40 and 0.46 nA R+C). Every pfet that is off with VDDH across it
is >= 0.25 um long: at L 0.15 one micron alone would leak 149 nA at ff/125 C (KIT_NOTES).
IN's current once settled: with IN high, MN3 (Vgs = 0, 0.6 V from OUTI to IN) and MP3's junction;
with IN low, MP1's leakage through MN1/MN3 and MP3's source junction in the VDDH well: **tens of
pA** (measured ~20 pA at 125 C).

### 8. After extraction

The R+C netlist is ~40 % slower than the schematic (ss/-40: 0.69 / 0.67 ns against 0.50 / 0.45 ns).
The layout keeps OUTB, OUTI and IN short (Magic's C-only extraction: OUTB 1.1 fF to ground and
2.3 fF of coupling, OUTI 0.3 + 1.2 fF, IN 0.8 + 0.9 fF): OUTB gains ~3.4 fF on its ~13 fF of gates
and junctions, and in the R+C netlist its 2.3 fF of couplings a second time (below); the rest is the
contact and li1 resistance in series with MP2's and MP4's sources. The R+C figures are upper
bounds: Magic's `extresist` moves each coupling capacitance onto the substrate *and* `ext2spice`
still writes the coupling capacitor (the R+C netlist's OUTB-to-VSS total is its C-only ground
capacitance plus all its couplings; Magic issue #550 describes the code), so every coupling is
counted about twice.

### 9. Hold (100 us, IN low, 125 C)

OUT is held by the latch (MP2 keeps OUTB high, MN1 keeps OUTI at IN), not by VC: VC only drifts
(up, by MP3's drain junction in the VDDH well: +15 mV over 100 us at ff/125 C), and the next edges
come as fast as ever (they are the delay bench's figures within a few ps).
"""
