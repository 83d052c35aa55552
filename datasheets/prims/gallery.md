# alevel primitives: gallery

Written by `make prims` (`python -m alevel.prims`): each primitive's default instance with its sign-off line and, where it has one, its characterization, and a sweep of 100 random parameter sets, seed 20261217 + the primitive's place in the library (ring 0, moscap 1, latch 2, pair 3, stack 4), each refused before drawing or signed off up to LVS only (DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization); 558 s on 3 workers, at commit 851d79b. The planted faults of the primitives and their test cell (tests/faults/, 9 of them), each applied by the tests to a copy of the source and run on the default instance, cover LVS (latch, moscap, stack, tryout), the ring check (ring x 3), the centroid check (pair) and the capacitance match (pair) alone; none covers DRC or the R+C view checks (their planted faults are on a block, not on a primitive), the latch's capacitance match, the agreement of two methods (the latch's and the pair's capacitances, the moscap's C-V), the moscap's C-V window and hand factor, or the stack's LVS against one device.

## ring: guard ring: p+ tap in the substrate or n+ tap in its nwell, around a content box

![ring_p_2x2_t0p29_m1](ring.png)

Default instance `ring_p_2x2_t0p29_m1` (kind = p, content_w = 2.0, content_h = 2.0, tap_w = 0.29, met1 = True, pin = B).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted

Sweep (seed 20261217; DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization): 81 clean, 19 refused before drawing, 0 failed.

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
- C(Vgb = -0.6 V, the shifter's bias): tt/27 sch 35.0 fF, rcx 40.8 fF (x1.164); ss/-40 sch 31.4 fF, rcx 37.1 fF (x1.182); ff/125 sch 51.4 fF, rcx 57.1 fF (x1.112)
- C(Vgb = -1.8 V, strong inversion) / (Cox W L x 4 units = 130.6 fF): tt/27 sch 0.94, rcx 0.98; ss/-40 sch 0.94, rcx 0.98; ff/125 sch 0.93, rcx 0.98
- AC and charge methods agree within 0.10 % over 6 runs (Vgb -1.8..1.8 V, 37 points)

Sweep (seed 20261218; DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization): 77 clean, 23 refused before drawing, 0 failed.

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
- extracted wiring C (the transistors' own not counted): DA 0.744 fF, DB 0.744 fF (Magic's records) / 0.744, 0.744 fF (ngspice AC on the R+C wiring, transistors taken out): match of the records' figures 0.00 % (limit 5 %)
- the two methods agree on DA's and DB's totals within 0.000 % (limit 2 %)

Sweep (seed 20261219; DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization): 79 clean, 21 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- l (gate length) = 0.145 um is below rule poly.1a (poly width = minimum gate length) = 0.15 um
- nfa (fingers of side A) = 0 is out of its range 1..16
- w (unit finger width) = 0.415 um is below rule difftap.2 (transistor width (1.8 V devices)) = 0.42 um
- w (unit finger width) = 0.427 um is off the 5 nm manufacturing grid
- w (unit finger width) = 0.842 um is off the 5 nm manufacturing grid
- w (unit finger width) = 1.002 um is off the 5 nm manufacturing grid
- w (unit finger width) = 2.002 um is off the 5 nm manufacturing grid
- w (unit finger width) = 3.622 um is off the 5 nm manufacturing grid

## pair: matched pair: two devices in units of two fingers, interdigitated, common centroid or cross-quad, with tied-off dummies, in a guard ring

![pair_n_w1_l0p5_nf4_centroid](pair.png)

Default instance `pair_n_w1_l0p5_nf4_centroid` (kind = n, w = 1.0, l = 0.5, nf = 4, pattern = centroid, mirror = False).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted
- centroids (from the GDS): A (4.4150, 0.5000) um, B (4.4150, 0.5000) um, offset 0.0 nm (limit 5 nm)
- fingers vertical: A 4, B 4, dummies 3; drain sides A left 2, right 2; B left 2, right 2
- C (Magic's records of the R+C extraction): DA 1.984 fF, DB 1.980 fF, GA 3.660 fF, GB 3.640 fF; totals C(DA) / C(DB) 0.23 %, C(GA) / C(GB) 0.54 %
- worst judged term C(DA,B) / C(DB,B): 0.2312 / 0.2263 fF, 2.12 % (limit 2 %; the totals always judged, a coupling when the mean of it and its twin is at least 2 % of the two nodes' mean total; the couplings to nets inside the cell summed as one term, (inside); C(DA,DB) and C(GA,GB) not compared (each its own twin); 9 of 10 terms judged, 8 distinct: each drain-gate coupling listed twice, once against the drains' totals and once against the gates')
- Magic's records and ngspice AC on the R+C wiring (transistors taken out, the nets that are no port grounded) agree within 0.0055 % (limit 2 %; compared: each node's total, and each coupling to a port or the substrate at 2 % of that node's total in the records or more; the couplings to nets inside the cell are not compared)
- LISTED MISS: capacitance match: C(DA,B) / C(DB,B) 0.2312 / 0.2263 fF differ by 2.12 % (limit 2 %, the specification's) (listed: figure:pair:cap_match_max)

Sweep (seed 20261220; DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization): 82 clean, 18 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- l (gate length) = 0.145 um is below rule poly.1a (poly width = minimum gate length) = 0.15 um
- nf (fingers of each device) = 3 is out of its range: an even number from 2 to 16 (fingers come in pairs around a shared drain, so each device has as many drains left as right)
- nf (fingers of each device) = 6 with pattern 'centroid' is out of its range: a multiple of 4 from 4 to 16 (each device's units split evenly between the two halves of a common centroid)
- nf (fingers of each device) = 6 with pattern 'crossquad' is out of its range: a multiple of 4 from 4 to 16 (each device's units split evenly between the two halves of a common centroid)
- w (unit finger width) = 0.422 um is off the 5 nm manufacturing grid
- w (unit finger width) = 2.002 um is off the 5 nm manufacturing grid
- w (unit finger width) = 2.522 um is off the 5 nm manufacturing grid
- w (unit finger width) = 3.582 um is off the 5 nm manufacturing grid

## stack: stacked series devices in one diffusion, the inner nodes uncontacted, gates joined or split, in a guard ring

![stack_n_w0p42_l0p5_n4](stack.png)

Default instance `stack_n_w0p42_l0p5_n4` (kind = n, w = 0.42, l = 0.5, n = 4, split = False).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted
- LVS against the schematic: Circuits match uniquely. sky130_fd_pr__nfet_01v8 (4) | sky130_fd_pr__nfet_01v8 (4); Number of devices: 4 | Number of devices: 4
- against one device of L = 2 um: netgen reports no match (the check requires only that): netlists do not match; sky130_fd_pr__nfet_01v8 (4) | sky130_fd_pr__nfet_01v8 (1) **Mismatch**; Number of devices: 4 **Mismatch** | Number of devices: 1 **Mismatch**

Sweep (seed 20261221; DRC in both decks, the ring check where the instance has a ring, LVS; no R+C extraction, none of its checks and no characterization): 79 clean, 21 refused before drawing, 0 failed.

Refusals (each names the parameter and the rule or limit):

- l (gate length) = 0.145 um is below rule poly.1a (poly width = minimum gate length) = 0.15 um
- l (gate length) = 0.153 um is off the 5 nm manufacturing grid
- l (gate length) = 0.183 um is off the 5 nm manufacturing grid
- n (devices in series) = 0 is out of its range 2..16
- n (devices in series) = 17 is out of its range 2..16
- n = 16 devices of l = 12.255 um make a diffusion 200.01 um long (with its implant), beyond the guard ring's 200 um content limit (ring.W_MAX): use fewer devices or a shorter l
- w (device width) = 0.415 um is below rule difftap.2 (transistor width (1.8 V devices)) = 0.42 um
- w (device width) = 0.502 um is off the 5 nm manufacturing grid
- w (device width) = 0.842 um is off the 5 nm manufacturing grid
- w (device width) = 1.002 um is off the 5 nm manufacturing grid
- w (device width) = 2.002 um is off the 5 nm manufacturing grid

## tryout: the five primitives placed as cell instances: input half of a latched comparator

![tryout](tryout.png)

Default instance `tryout` (no parameters).

- sign-off: DRC magic 0, klayout 0; rings ok; LVS match (pins, sizes); R+C extracted

A test cell: signed off whole (each primitive's cell compared level by level in LVS); no sweep.

