"""The analysis of ssls as the datasheet prints it: why the topology and the sizes are what they
are (HAND_ANALYSIS, fixed prose whose numbers come from earlier runs and are compared with
nothing), and the estimates the flow computes in the same run, after the benches (`estimates`):
one-line formulas over single-device ngspice runs, each set beside one whole-cell bench figure.

Single-device numbers: each device alone at fixed terminal voltages chosen for its edge
(benches/devices.py: currents, thresholds), every device alone at the two settled states' node
voltages (operating-point capacitances and charges, the model's overlap cgdo x W added), MPC's C-V
(benches/cv.py; Cox from the kit model's own oxide thickness, 4.23 nm for the pfet) and VC's
leakage and in-circuit capacitance (benches/leak.py). Off-currents quoted in the text: the kit
notes, "SKY130 sign-off: verified recipes and traps".
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from alevel.blocks.ssls.benches import cv, devices, held, leak, pattern
from alevel.sim import cv as simcv  # the C-V method every MOS capacitor shares
from alevel.blocks.ssls import schematic as ssls

HAND_ANALYSIS = """\
### 1. Why the cell as first landed could not be driven by a gate of its own domain

With IN low, VC holds near VDDL, so MN3 is on and ties IN to OUTI. In the first landed cell MN1
(W 0.84, L 0.15, gate OUTB = 1.8 V) held OUTI at **VSS**: on the rising edge the driver's pfet had
to pull IN up against MN1 through MN3, a DC fight. The device table (rows *rise*) gives both sides:
the 1x driver's pfet delivers 16-40 uA at IN = 0.5 V, that MN1 sank 92-122 uA already at
IN = 0.1 V; a 2x driver only doubles the weaker side. (An earlier simulation of the landed cell,
outside this flow and not re-run, saw IN stall near 0.1 V and OUT never rise.)

### 2. The change: MN1's source at IN

MN1 keeps OUTI low; nothing requires that level to come from VSS: with IN low, IN *is* at VSS
through its driver. From IN, OUTI follows IN up through MN1 and MN3 on the rising edge (the driver
charges capacitance and fights no DC path), and OUTI at IN's level weakens MP2 (gate OUTI) just when
MN2 must overcome it. On the falling edge MN1 finishes pulling OUTI to IN once OUTB is up. The
article's roles stay: VC holds the IN-high level, MN3 (gate VC, source IN) detects IN falling, MP3
recharges VC, MPC holds VC and is the start-up device.

### 3. Rising edge (table: *rising delay*)

MN2 (gate IN) beats MP2 (gate OUTI = IN) only once IN is nearly up (the delay bench measures IN
when OUTB crosses its middle: three quarters of VDDL or more), so the 1x driver's pfet must lift
IN and OUTI (C_IN + C_OUTI) through VDDL/2; then MN2, less what MP2 still gives, swings OUTB (its
gates and drains, with the gate-drain capacitance of MN2, MP2, MP4 and MN4 counted twice: their
other sides swing the other way), and MP4 lifts OUT and its 20 fF to the middle. An internal node
must swing nearly all the way before the next stage has its full drive, so OUTB is taken over
VDDH, OUT over VDDH/2. The driver's own share is the largest at the slow cold corners: the pin
asks it for the charge of IN and OUTI, about 10 fF on the schematic.

### 4. Falling edge (table: *VC's drop*, *IN while OUTI discharges*, *falling delay*)

VC is held by MPC alone, and the falling edge takes charge from it four ways: MN3's gate
overlaps (W 2 um x 0.245 fF/um each, the kit model's cgdo = cgso) couple VC down with IN (1.2 V)
and with OUTI (1.8 V), the largest part; MN3's channel forms under its gate as IN falls; MP3's
channel gives up its charge at VC's end; and MP3, still on while OUTB is low (OUTB even dips below
VSS through MN2's gate-drain capacitance), conducts VC into IN until OUTB rises. The channel
charges are read as the change of the device's terminal charge between the two settled states
(BSIM reports them without the overlaps; the flow adds the model's cgdo x W for those, in
`benches/devices.py`). Over C_VC, VC drops by tens of mV: a few percent of MN3's gate drive.
OUTI's charge then flows through MN3 **into IN**, and the driver's nfet must sink it: IN sits at
V = I_MN3(V) x R_on(driver nfet), solved with MN3 square-law from its current at IN = 0.1 V. That
takes MN3's gate drive down to VC - IN ~ 1 V, a small overdrive at -40 C. MN3 less MP1 (W 0.42,
L 2: long and narrow on purpose) swings OUTI (with MP2's gate-drain capacitance counted twice),
MP2 swings OUTB, MN4 takes OUT down.

**Mismatch.** This analysis makes no estimate under mismatch; an earlier one-off study outside this
flow (not re-run) found the falling edge's spread to come mostly from the **driver's** nfet (W 0.65,
L 0.15 is a small device). The reasoning: a sample whose driver nfet sits high lets IN sit higher
while OUTI discharges into it, which takes MN3's small overdrive down further. The driver belongs
to the condition of use (a 1x gate of the VDDL domain), so its mismatch stays in the figures.

### 5. MP3 and MPC

*MP3 strong enough* (table: *VC down to IN's level*). VC must follow IN's high level, also down
when VDDL steps 1.8 -> 1.5 -> 1.2 V while the pattern runs: else MN3 (gate VC, source IN) leaks
from OUTI into IN. MP3 conducts only while IN is high (OUTB low); near the end its on-resistance
with 50 mV across it, times C_VC, sets the time constant, and ln(0.3 V / 50 mV) of them bring VC
within 50 mV. The worst is the last step (1.5 -> 1.2 V): MP3's gate drive is smallest there and its
body (VDDH) lifts its threshold. Earlier single-device runs outside this flow (not re-run) put
MN3's leak within 50 mV at most ~3x its Vgs = 0 current at 125 C, and even at VC - IN = 0.4 V at
~12 nA at ff/125 C (source at IN, body at VSS: the body effect holds it off), under the
input-current limit. The design check asks VC within 50 mV in one bit (10 ns) of IN-high time at
every corner the pattern runs.

*MP3 weak enough.* During the falling edge MP3's gate is still low: its DC current (VC - IN ~ 1 V,
body at VDDH) is in the device table (row *MP3 bleeds VC into IN*), negligible beside MN3's current
in the same table; its channel charge is in VC's drop above. **An MP3 as strong as MN3** (W 2 in
two fingers, L 0.15: W/L 16 times MP3's, and at the minimum length) would empty VC while OUTI is
still high, MN3 would turn off and the falling edge would slow past the limit or never come: the
design window's MP3 panel fails at L 0.15, and the brief's planted fault, which the tests apply
to a copy of the source, must fail the delay row.

*MPC* (table *MPC in inversion* and the C-V below). MPC (W 4, L 4, source, drain and well at VDDH)
holds VC at VC - VDDH = -0.6 V: at the edge of inversion it gives only a fifth (cold) to a third
(hot) of Cox W L. VC's leakage at the hold bias has one path: MP3's drain junction in the VDDH
well, ~8 pA at 125 C, which lifts VC by I x 100 us / C_VC (table: *VC's drift*); MP3's channel is
off the wrong way and the kit's models carry no gate tunnelling. VC drifting **up** keeps MN3 on and
cannot flip OUT.

### 6. Power-up (table: *VC at the end of the VDDH ramp*)

With IN held low by its driver, MN2 is off, so OUTB has no pull-down at all while OUTI has two
(MN1, MN3): the latch comes up right by itself. MPC carries VC up with VDDH: VC ends near
VDDH x C(VC to VDDH) / C_VC, both read at the hold bias (MPC is more inverted early in the ramp,
so the one-line estimate lands a little low). With VC near VDDH, MN3 is hard on and ties OUTI to
IN. That is also why the first rising edge after power-up is the slowest edge of the cell: VC
must come down through MP3 while MN3 still holds OUTI to IN. The power-up row asks for that edge
and the falling edge after it within the delay limit; with MPC opened (the planted fault of an
opened hold capacitor, run by the tests on a copy of the source, not by this flow) the power-up
row fails on the falling edge after the ramp.

### 7. Static currents (table: *VDDH current*, *current into IN*)

In each settled state every internal node is held to a rail by the device that is on there, and
that device brings from its rail what the off devices draw from the node: the sum gives the
supply current with each path named. IN high: MN4 (off, OUT held high by MP4) and MP2 (off) leak;
IN low: MN2 (off, OUTB held by MP2) and MP4 (off). Every pfet that is off with VDDH across it is
>= 0.25 um long: at L 0.15 one micron alone would leak 149 nA at ff/125 C (a device run in
the kit's notes, "SKY130 sign-off: verified recipes and traps", not re-run here). The
current into IN is the leakage of the junctions on IN and VC (MN1's and MN3's sources into the
substrate, MP3's junctions from the VDDH well) and subthreshold current: tens of pA at ff/125 C,
with ngspice's gmin (1e-12 S across every junction) a picoamp of it. Each device of the estimate is
netlisted as the schematic netlists it, its drain and source areas included (an earlier form left
them out: the junctions were missing and the estimate of the current into IN had the other sign).
The four estimates are held to the factor of 2 however small the currents are, so a static run at
another temperature than its row's (at 27 C the currents are ~30x smaller) fails them as well as
the temperature ngspice reports.

### 8. After extraction

The R+C netlist is 15 % to 36 % slower than the schematic (the nominal delays at VDDL 1.2 V, every
corner, drive and edge of the full run). The layout keeps OUTB, OUTI and IN short; the rest is the
wiring's capacitance (IN carries 1.70 fF of it, OUTB 3.26 fF, VC 3.39 fF) and contact and li1
resistance in series with MP2's and MP4's sources. Each extracted capacitance is in the R+C netlist
once: Magic's own R+C netlist counts every coupling a second time to the substrate (Magic's bug
report RTimothyEdwards/magic#550), so the sign-off assembles the netlist from Magic's
capacitance-only extraction and holds it to Magic's records of the layout.

### 9. Hold (100 us, IN low, 125 C)

OUT is held by the latch (MP2 keeps OUTB high, MN1 keeps OUTI at IN), not by VC; VC only drifts
up (section 5), and the next edges come as fast as the delay bench's.

### 10. Stretch: VDDL 1.0 V (what it would take)

This run measures the row (table *vddl_1v0*) and estimates nothing for it. The numbers in this
section come from earlier one-off studies outside this flow (single devices, and the schematic with
other sizes and with drives stronger than the 1x and 2x this flow runs); they are not re-run here.

*Rising edge.* At VDDL 1.0 V the 1x driver's pfet has 1.0 V of gate drive, near its threshold at
-40 C (the study: 3.4 uA/um in saturation at sf/-40 against 18.8 at 1.2 V; alone into 10 fF,
2.3 ns to bring IN to its 50 % point and 1.7 ns more to 70 %). The cell trips (OUTB at its middle)
only late in IN's swing (the study: IN ~ 0.74 V at sf, 0.86 V at ss, 0.95 V at fs): MN2 must beat
MP2, whose gate follows IN. The study's idealised lower bound (the driver charges MN2's gate alone,
nothing fights) was 0.85 ns at sf/-40 with a minimum MN2, each further fF on IN adding ~0.22 ns;
the cell hangs OUTI on IN (~8.5 fF; that is what weakens MP2 on the 1.2 V rising edge). In the
study sizes alone did not bring it in (MP3 at L 0.5: a wider MN2 added input capacitance faster
than it lowered the trip; a weaker MP2 cost the falling edge; the best rise found was 2.6 ns at
sf/-40, beyond even a 2x revision of the limit). By that reasoning meeting it needs an input stage
that puts under ~1 fF on IN besides a minimum nfet gate and does not hang OUTI on IN (a topology
change), or a drive far stronger than 2x (the study's 8x still gave 1.4 ns).

*Falling edge.* At VDDL 1.0 V MN3's gate drive VC - IN is smaller (the study: ~0.85 V, with IN held
at 0.1-0.15 V by the driver's nfet sinking MP1's current); at fs/-40 (slow nfet, fast pfet) MN3 and
MP1 settled there at equal currents (~9 uA) with OUTI near 1.1 V, and the edge did not come. In the
study a longer MP1 (L 8 instead of 2) brought every 1.0 V fall under 1 ns but slowed the 1.2 V
rising edge by ~40 % (OUTI is lifted more slowly, MP2 stays on longer), more than the delay row's
margin after extraction under mismatch: MP1 stays at L 2, and the stretch row stays open
(measured and printed; it gates nothing).
"""


# --------------------------------------------------------------------------- estimates, computed
# Each estimate is a one-line formula over single-device numbers (benches/devices.py: every device
# alone at fixed terminal voltages, its current and its operating-point capacitances; benches/cv.py
# and leak.py for VC), computed after the benches and printed beside one whole-cell bench figure.
# An estimate that misses its figure by more than HAND_TOL, or has the other sign, is a problem of the
# run, however small both are: the settled currents' estimates sum each device's own junction and
# channel currents (devices.rail_current) and come within a few % of the bench at ff/125 C, so a
# figure simulated at another temperature (30x off at 27 C) or with another load is caught.

HAND_TOL = 2.0
EDGE_CORNERS = (("ss", -40), ("fs", -40))  # the corners that bound the edges (the window's)
LEAK_CORNER = ("ff", 125)  # where the static rows bind hardest


@dataclass
class Estimate:
    key: str
    section: str
    what: str
    unit: str
    estimate: float | None
    simulated: float | None
    where: str  # the simulation it is held against
    how: str  # the formula, in words

    @property
    def ratio(self) -> float | None:
        if self.estimate is None or not self.simulated:
            return None
        return self.estimate / self.simulated

    @property
    def agrees(self) -> bool:
        return agrees(self.estimate, self.simulated)

    def to_json(self) -> dict:
        return {**self.__dict__, "ratio": self.ratio, "agrees": self.agrees}


def agrees(estimate: float | None, simulated: float | None, tol: float = HAND_TOL) -> bool:
    """Within a factor tol of each other, and of the same sign."""
    if estimate is None or simulated is None:
        return False
    if estimate == 0 or simulated == 0 or (estimate > 0) != (simulated > 0):
        return False
    r = estimate / simulated
    return 1 / tol <= r <= tol


def _run(rep, **match) -> dict | None:
    for r in rep.runs:
        if r.get("seed") is None and r.get("netlist") == "sch" and all(r.get(k) == v for k, v in match.items()):
            return r
    return None


def _caps(states: dict) -> dict[str, float]:
    """Node capacitances (F) from the devices' operating-point capacitances, the mean of the two
    settled states (a swinging node sees both)."""
    nodes = ("IN", "OUTB", "OUTI", "VC", "OUT")
    return {n: sum(devices.node_cap(states[s], n) for s in states) / len(states) for n in nodes}


def _coupling(states: dict, device: str, kind: str) -> float:
    return sum(states[s][device]["c"][kind] or 0.0 for s in states) / len(states)


def _miller(st: dict, pairs: list[str]) -> float:
    """Gate-drain capacitances (intrinsic and overlap) that a node sees twice, because the other
    side swings the other way."""
    return sum(_coupling(st, d, "gd") + _coupling(st, d, "ov") for d in pairs)


def in_bump(i0: float, vc: float, vth: float, r_drv: float, v0: float = 0.1) -> float:
    """IN while OUTI's charge flows through MN3 into the driver's nfet (on-resistance r_drv): V =
    I_MN3(V) r_drv, MN3 square-law from its current i0 at IN = v0 (its gate at vc, threshold vth)."""
    lo, hi = 0.0, max(0.0, vc - vth)
    for _ in range(60):  # V - I(V) r rises with V: bisect
        v = (lo + hi) / 2
        i = i0 * (max(0.0, vc - v - vth) / max(vc - v0 - vth, 1e-3)) ** 2
        lo, hi = (v, hi) if v < i * r_drv else (lo, v)
    return (lo + hi) / 2


def _planned(rep, sp, bench: str, corner: str, temp: float) -> bool:
    """Does the run's plan (CI's short form or the full set) hold a nominal run of this bench at this
    corner on the schematic, with the rows' drive and VDDL? An estimate stands wherever the
    simulation it predicts is planned; a planned run that is missing then shows as an estimate
    without its simulation (it disagrees), never as a skip."""
    from alevel.blocks.ssls.benches import plan

    c = sp.conditions
    return any(k.corner == corner and k.temp == temp and k.method == "main" and k.seed is None
               and k.drive == c["drive"] and k.vddl == c["vddl"]
               for k in plan.cases(sp, {"sch": Path("sch")}, rep.short, benches=(bench,)))


# the device currents the edge estimates use (benches/devices.py)
EDGE_CURRENTS = ("drv_p", "drv_n", "mn2_full", "mp2_full", "mp2_fall", "mp4", "mn4", "mn3", "mp1", "mp3", "mp3_on")


def edge_estimates(rep, sp) -> list[Estimate]:
    """The edges' estimates at each corner that bounds them. Where the device-level numbers are
    missing an estimate is None; where the bench run is missing its simulation is None: either way
    the estimate stays in the list and disagrees, so the flow reports it."""
    out: list[Estimate] = []
    vddl, vddh = sp.conditions["vddl"], sp.conditions["vddh"]
    load = sp.row("delay").extra["load"]
    for corner, temp in EDGE_CORNERS:
        if not _planned(rep, sp, "delay", corner, temp):
            continue
        key = f"{corner}/{temp:g}"
        dv = rep.devices.get(key, {})
        i = {k: abs(v) for k, v in dv.items() if v is not None and not k.startswith("vth_")}
        st = rep.states.get(key)
        d = _run(rep, bench="delay", corner=corner, temp=temp, method="main", drive=sp.conditions["drive"], vddl=vddl)
        where = f"delay bench, {corner}/{temp:g} C, schematic, 1x drive" + ("" if d is not None else ": run missing")
        d = d or {}
        p = _run(rep, bench="pattern", corner=corner, temp=temp, method="main")
        p_where = f"pattern bench, {corner}/{temp:g} C, schematic (time IN was high)" + ("" if p else ": run missing")
        names = {  # key: (section, what, unit, simulated, simulated by)
            "rise": ("3", f"rising delay, {corner}/{temp:g} C", "s", d.get("tplh"), where),
            "vc_drop": ("4", f"VC's drop over the falling edge, {corner}/{temp:g} C", "V",
                        None if None in (d.get("vc_pre"), d.get("vc_out50")) else d["vc_pre"] - d["vc_out50"], where),
            "in_bump": ("4", f"IN while OUTI discharges into it, {corner}/{temp:g} C", "V", d.get("in_outi50"), where),
            "fall": ("4", f"falling delay, {corner}/{temp:g} C", "s", d.get("tphl"), where),
        }
        if _planned(rep, sp, "pattern", corner, temp):
            names["vc_settle"] = ("5", f"VC down to IN's level after VDDL {pattern.LEVELS[-2]:g} -> "
                                  f"{pattern.LEVELS[-1]:g} V, {corner}/{temp:g} C", "s",
                                  (p.get("vc_settle") or [None])[-1] if p else None, p_where)
        gone = [k for k in EDGE_CURRENTS if k not in i] + ([] if st else ["the devices' operating points"])
        if gone:
            for name, (sec, what, unit, sim, by) in names.items():
                out.append(Estimate(f"{name}_{corner}", sec, what, unit, None, sim, by,
                                    f"cannot be estimated: the device-level numbers at {key} lack {', '.join(gone)}"))
            continue
        est = lambda name, value, how: Estimate(f"{name}_{corner}", *names[name][:3], value, *names[name][3:], how)  # noqa: E731
        c = _caps(st)
        c_out = c["OUT"] + load
        # Rising edge. MN2 (gate IN) wins over MP2 (gate OUTI, which follows IN) only once IN is nearly
        # up, so the driver must lift IN and OUTI through VDDL/2. An internal node must swing nearly
        # all the way before the next stage has its full drive; OUT's 50 % ends the delay.
        c_outb = c["OUTB"] + _miller(st, ["MN2", "MP2", "MP4", "MN4"])
        t1 = (c["IN"] + c["OUTI"]) * (vddl / 2) / i["drv_p"]
        t2 = c_outb * vddh / max(i["mn2_full"] - i["mp2_full"], 1e-12)
        t3 = c_out * vddh / 2 / i["mp4"]
        out.append(est("rise", t1 + t2 + t3,
                       f"(C_IN + C_OUTI)(VDDL/2)/I_drv,p + C_OUTB VDDH/(I_MN2 - I_MP2) + C_OUT+load (VDDH/2)/I_MP4 "
                       f"= {t1 * 1e12:.0f} + {t2 * 1e12:.0f} + {t3 * 1e12:.0f} ps"))
        # Falling edge. VC loses the charge that MN3's gate takes as its channel forms (IN falls under
        # it, then OUTI) and what MP3's channel, still on while OUTB is low, gives up at VC's end:
        # both read as the change of the device's terminal charge between the two settled states.
        q = lambda dev, kind: (st["IN low"][dev]["c"][kind] or 0.0) - (st["IN high"][dev]["c"][kind] or 0.0)  # noqa: E731
        dq3, dqp3 = abs(q("MN3", "qg")), abs(q("MP3", "qd"))
        q_ov = _coupling(st, "MN3", "ov") * (vddl + vddh)  # MN3's gate overlaps as IN and OUTI fall
        i_mp3 = i["mp3"]
        f_edge = c["OUTI"] * vddh / max(i["mn3"] - i["mp1"], 1e-12) + c["OUTB"] * vddh / i["mp2_fall"]
        q_mp3 = i_mp3 * f_edge  # MP3 still on (OUTB low) conducts VC into IN until OUTB rises
        drop = (dq3 + dqp3 + q_ov + q_mp3) / c["VC"]
        out.append(est("vc_drop", drop,
                       f"(MN3's channel charge + MP3's drain charge + MN3's overlaps x (VDDL + VDDH) + I_MP3 x the "
                       f"edge) / C_VC = ({dq3 * 1e15:.2f} + {dqp3 * 1e15:.2f} + {q_ov * 1e15:.2f} + {q_mp3 * 1e15:.2f} fC) "
                       f"/ {c['VC'] * 1e15:.1f} fF"))
        r_drv = devices.IN_BUMP / i["drv_n"]
        bump = in_bump(i["mn3"], devices.VC_FALL, dv.get("vth_mn3") or 0.5, r_drv)
        out.append(est("in_bump", bump,
                       f"V = I_MN3(V) x R_on of the driver's nfet ({r_drv / 1e3:.1f} kOhm); MN3 square-law from "
                       f"{i['mn3'] * 1e6:.0f} uA at IN = 0.1 V, Vt {dv.get('vth_mn3') or 0:.2f} V"))
        c_outi = c["OUTI"] + _miller(st, ["MP2", "MN1", "MP1"])
        f1 = c_outi * vddh / max(i["mn3"] - i["mp1"], 1e-12)
        f2 = c_outb * vddh / i["mp2_fall"]
        f3 = c_out * vddh / 2 / i["mn4"]
        out.append(est("fall", f1 + f2 + f3,
                       f"C_OUTI VDDH/(I_MN3 - I_MP1) + C_OUTB VDDH/I_MP2 + C_OUT+load (VDDH/2)/I_MN4 = "
                       f"{f1 * 1e12:.0f} + {f2 * 1e12:.0f} + {f3 * 1e12:.0f} ps"))
        # MP3 strong enough: VC brought down to IN's level after VDDL steps 1.5 -> 1.2 V
        if "vc_settle" in names:
            r_on = devices.MP3_ON_VSD / i["mp3_on"]
            step = pattern.LEVELS[-2] - pattern.LEVELS[-1]
            t_est = c["VC"] * r_on * math.log(step / pattern.VC_SETTLE)
            out.append(est("vc_settle", t_est,
                           f"C_VC x R_on(MP3) x ln({step:g} V / {pattern.VC_SETTLE * 1e3:g} mV), R_on with "
                           f"{devices.MP3_ON_VSD * 1e3:g} mV across it = {r_on / 1e3:.0f} kOhm"))
    return out


def static_estimates(rep, sp) -> list[Estimate]:
    """The static currents at the corner where they bind hardest; a missing operating point gives
    None estimates, a missing bench run None simulations: they stay in the list and disagree."""
    corner, temp = LEAK_CORNER
    if not _planned(rep, sp, "static", corner, temp):
        return []
    key = f"{corner}/{temp:g}"
    st = rep.states.get(key)
    s = _run(rep, bench="static", corner=corner, temp=temp, method="main")
    where = f"static bench, {key} C, schematic" + ("" if s is not None else ": run missing")
    s = s or {}
    out = []
    for state, tag in (("IN high", "high"), ("IN low", "low")):
        for rail, meas in (("VDDH", "ivddh"), ("IN", "iin")):
            what = f"{'VDDH current' if rail == 'VDDH' else 'current into IN'}, {state}"
            if not st or state not in st:
                out.append(Estimate(f"{meas}_{tag}", "7", what, "A", None, s.get(f"{meas}_{tag}"), where,
                                    f"cannot be estimated: no operating point of the devices with {state} at {key}"))
                continue
            total, paths = devices.rail_current(st[state], state, rail)
            top = sorted(paths.items(), key=lambda kv: -abs(kv[1]))[:3]
            out.append(Estimate(f"{meas}_{tag}", "7", what, "A", total, s.get(f"{meas}_{tag}"), where,
                                "sum of what every device draws from the rail and from the nodes held to it; largest: "
                                + ", ".join(f"{k} {v * 1e12:.0f} pA" for k, v in top)))
    return out


def estimates(rep, sp) -> list[Estimate]:
    return edge_estimates(rep, sp) + static_estimates(rep, sp) + holdnode_estimates(rep, sp)


# --------------------------------------------------------------------------- the held node VC
HOLD_CV = (("ss", -40), ("tt", 27), ("ff", 125))  # MPC's C-V: both ends of the range
HOLD_LEAK = (("ff", 125), ("ss", 125))  # the hold row binds at 125 C
HOLD_NODE = (("ss", -40), ("sf", -40), ("ff", 125))  # VC's coupling to VDDH: the power-up corners


def holdnode(run_dir: Path, kit, load: float, sizes=None) -> dict:
    """MPC's C-V, VC's leakage paths and VC's in-circuit capacitance (benches/cv.py, leak.py; OUT
    loaded with `load`, the table's), as the datasheet and the estimates read them
    ({"corner/temp": {...}}, SI units)."""
    spec = (sizes or ssls.Sizes()).specs["MPC"]
    out: dict = {"cox_wl": simcv.cox_area(spec, kit), "cv": {}, "leak": {}, "node": {}}
    for corner, temp in HOLD_CV:
        c = cv.run(run_dir / f"cv_{corner}_{temp:g}", kit, corner, temp, spec)
        ok, worst = simcv.agree(c.c_ac, c.c_tran)
        out["cv"][f"{corner}/{temp:g}"] = {"vc": c.vc.tolist(), "c_ac": c.c_ac.tolist(), "c_tran": c.c_tran.tolist(),
                                           "agree": ok, "worst": worst, "c_hold": c.c_at(cv.VC_HOLD), "c_inv": c.c_at(0.0)}
    for corner, temp in HOLD_LEAK:
        lk = leak.run(run_dir / f"leak_{corner}_{temp:g}", kit, corner, temp, sizes)
        out["leak"][f"{corner}/{temp:g}"] = {"paths": lk.paths_bench, "total": lk.total(bench=True), "c_parts": lk.c_parts}
    for corner, temp in HOLD_NODE:
        nc = leak.node_c(run_dir / f"node_{corner}_{temp:g}", kit, corner, temp, sizes, load=load)
        out["node"][f"{corner}/{temp:g}"] = {**nc.at(cv.VDDH, cv.VC_HOLD), **leak.powerup_estimates(nc)}
    return out


def holdnode_estimates(rep, sp) -> list[Estimate]:
    """VC's estimates: MPC's inversion capacitance (its C-V bench runs in every flow), the drift over
    the hold at each hot corner and VC after the ramp at each power-up corner, wherever the plan runs
    that bench. A missing hand number gives a None estimate, a missing bench run a None simulation:
    the estimate stays in the list and disagrees."""
    hn = getattr(rep, "holdnode", None) or {}
    out: list[Estimate] = []
    key = "tt/27"  # MPC in inversion, at typical
    c = hn.get("cv", {}).get(key)
    out.append(Estimate("mpc_inversion", "5", "MPC in inversion (VC = 0)", "F", hn.get("cox_wl"),
                        c.get("c_inv") if c else None,
                        f"C-V bench of MPC alone, {key} C "
                        + (f"(AC; the charge ramp agrees within {c['worst']:.1%})" if c else ": run missing"),
                        "Cox x W x L, Cox from the kit model's oxide thickness"))
    for corner, temp in HOLD_LEAK:
        if not _planned(rep, sp, "hold", corner, temp):
            continue
        key = f"{corner}/{temp:g}"
        lk = hn.get("leak", {}).get(key)
        node = hn.get("node", {}).get(key)
        h = _run(rep, bench="hold", corner=corner, temp=temp, method="main")
        sim = None if h is None or None in (h.get("vc_end"), h.get("vc_start")) else h["vc_end"] - h["vc_start"]
        where = f"hold bench, {key} C, schematic" + ("" if h is not None else ": run missing")
        what = f"VC's drift over the 100 us hold, {key} C"
        if lk is None:
            out.append(Estimate(f"droop_{corner}", "5", what, "V", None, sim, where,
                                f"cannot be estimated: no leakage run of VC at {key}"))
            continue
        c_vc = node["c_vc"] if node else lk["c_parts"]
        parts = ", ".join(f"{k} {v * 1e12:+.2f} pA" for k, v in lk["paths"].items())
        out.append(Estimate(f"droop_{corner}", "5", what, "V", lk["total"] * held.DURATION / c_vc, sim, where,
                            f"sum of the leakage into VC x 100 us / C_VC ({c_vc * 1e15:.1f} fF): {parts}"))
    for corner, temp in HOLD_NODE:
        if not _planned(rep, sp, "powerup", corner, temp):
            continue
        key = f"{corner}/{temp:g}"
        nd = hn.get("node", {}).get(key)
        pu = _run(rep, bench="powerup", corner=corner, temp=temp, method="main")
        where = f"power-up bench, {key} C, schematic" + ("" if pu is not None else ": run missing")
        what = f"VC at the end of the VDDH ramp, {key} C"
        sim = pu.get("vc_end") if pu else None
        if nd is None:
            out.append(Estimate(f"vc_powerup_{corner}", "6", what, "V", None, sim, where,
                                f"cannot be estimated: no capacitance run of VC at {key}"))
            continue
        out.append(Estimate(f"vc_powerup_{corner}", "6", what, "V", nd["hold_ratio"], sim, where,
                            f"VDDH x C(VC to VDDH) / C_VC, both at the hold bias: 1.8 V x {nd['c_x'] * 1e15:.1f} / "
                            f"{nd['c_vc'] * 1e15:.1f} fF"))
    return out
