# alevel primitives: gallery

Written by `make prims` (`python -m alevel.prims`): each primitive's default instance with its sign-off line, its planted faults, and a sweep of 100 random parameter sets (seed 20261217). 465 s on 6 workers.

## ring: guard ring: p+ tap in the substrate or n+ tap in its nwell, around a content box

![ring_p_2x2_t0p29_m1](ring.png)

Default instance `ring_p_2x2_t0p29_m1` (kind = p, content_w = 2.0, content_h = 2.0, tap_w = 0.29, met1 = True, pin = B).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted

| planted fault | what it does | check | caught |
|---|---|---|---|
| removed | the ring is left out: its content has no guard ring | ringcheck | yes |
| gap | the ring is cut across its left side (tap, implant, contacts, li1, met1; an n ring's nwell stays): it is not closed | ringcheck | yes |
| no_contacts_side | the left side has no licons (nor mcons): it is not contacted along every side | ringcheck | yes |

Sweep: 81 clean, 19 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- content_h = 0.66 um: the content box is smaller than one device (the smallest nfet_01v8, W 0.42 L 0.15, takes 0.95 x 1.175 um)
- content_h = 0.95 um: the content box is smaller than one device (the smallest nfet_01v8, W 0.42 L 0.15, takes 0.95 x 1.175 um)
- content_h = 0.97 um: the content box is smaller than one device (the smallest nfet_01v8, W 0.42 L 0.15, takes 0.95 x 1.175 um)
- content_h = 1.13 um: the content box is smaller than one device (the smallest pfet_01v8, W 0.42 L 0.15, takes 1.04 x 1.22 um)
- content_w = 0.8 um: the content box is smaller than one device (the smallest nfet_01v8, W 0.42 L 0.15, takes 0.95 x 1.175 um)
- content_w = 0.94 um: the content box is smaller than one device (the smallest nfet_01v8, W 0.42 L 0.15, takes 0.95 x 1.175 um)
- content_w = 0.94 um: the content box is smaller than one device (the smallest pfet_01v8, W 0.42 L 0.15, takes 1.04 x 1.22 um)
- content_w = 0.95 um: the content box is smaller than one device (the smallest pfet_01v8, W 0.42 L 0.15, takes 1.04 x 1.22 um)
- tap_w = 0.383 um is off the 5 nm manufacturing grid
- tap_w = 0.559 um is off the 5 nm manufacturing grid
- tap_w = 0.577 um is off the 5 nm manufacturing grid
- tap_w = 0.588 um is off the 5 nm manufacturing grid
- tap_w = 0.621 um is off the 5 nm manufacturing grid
- tap_w = 0.676 um is off the 5 nm manufacturing grid
- tap_w = 0.708 um is off the 5 nm manufacturing grid
- tap_w = 0.727 um is off the 5 nm manufacturing grid
- tap_w = 1.053 um is off the 5 nm manufacturing grid

## moscap: array of unit MOS capacitors: gates on G; sources, drains and body on B; optional dummies and ring

![moscap_p_w2_l2_2x2_d_r](moscap.png)

Default instance `moscap_p_w2_l2_2x2_d_r` (kind = p, w = 2.0, l = 2.0, rows = 2, cols = 2, dummies = True, ring = True).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted
- C(Vgb = -0.6 V, the shifter's bias): tt/27 sch 35.0 fF, rcx 46.5 fF (x1.327); ss/-40 sch 31.4 fF, rcx 42.8 fF (x1.364); ff/125 sch 51.4 fF, rcx 62.8 fF (x1.223)
- C(Vgb = -1.8 V, strong inversion) / (Cox W L x 4 units = 130.6 fF): tt/27 sch 0.94, rcx 1.02; ss/-40 sch 0.94, rcx 1.03; ff/125 sch 0.93, rcx 1.02
- AC and charge methods agree within 0.10 % over 6 runs (Vgb -1.8..1.8 V, 37 points)

| planted fault | what it does | check | caught |
|---|---|---|---|
| gate_open | one active unit's gate rail is left off its row's gate line and met1: its gate floats | lvs | yes |

Sweep: 77 clean, 23 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- cols = 17 is out of its range 1..16
- l (unit gate length) = 0.145 um is below rule poly.1a (poly width = minimum gate length) = 0.15 um
- l (unit gate length) = 0.1501 um is off the 5 nm manufacturing grid
- l (unit gate length) = 20.005 um is beyond the kit's model bins of the 1.8 V devices (L <= 20 um)
- rows = 0 is out of its range 1..16
- w (unit width) = 0.415 um is below rule difftap.2 (transistor width (1.8 V devices)) = 0.42 um
- w (unit width) = 0.4201 um is off the 5 nm manufacturing grid
- w (unit width, um) = 14.005 is out of its range 0.42..14

## latch: cross-coupled pfet latch: two interdigitated sides on one source rail, in an n+ guard ring

![latch_w1_l0p15_a2_b2](latch.png)

Default instance `latch_w1_l0p15_a2_b2` (w = 1.0, l = 0.15, nfa = 2, nfb = 2).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted
- DA 1.459 fF, DB 1.459 fF (netlist sum) / 1.459, 1.459 fF (ngspice AC): match 0.00 % (limit 5 %)
- methods agree within 0.000 % (limit 2 %)

| planted fault | what it does | check | caught |
|---|---|---|---|
| cross_cut | side B's gate contacts are left out of the DA rail: the cross-coupling is cut, B's gates float | lvs | yes |

Sweep: 79 clean, 21 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- l (gate length) = 0.145 um is below rule poly.1a (poly width = minimum gate length) = 0.15 um
- nfa (fingers of side A) = 0 is out of its range 1..16
- w (unit finger width) = 0.415 um is below rule difftap.2 (transistor width (1.8 V devices)) = 0.42 um
- w (unit finger width) = 0.427 um is off the 5 nm manufacturing grid
- w (unit finger width) = 0.842 um is off the 5 nm manufacturing grid
- w (unit finger width) = 1.002 um is off the 5 nm manufacturing grid
- w (unit finger width) = 2.002 um is off the 5 nm manufacturing grid
- w (unit finger width) = 3.622 um is off the 5 nm manufacturing grid

