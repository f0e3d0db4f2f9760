# Sequential-cell form and sizing study

This study picks the form and the sizes of the SR flip-flop (isq_srff, Q+ = !RST & (S | (!R & Q)), set wins) and the T flip-flop (isq_tff, Q+ = !RST & (T ^ Q)) on schematics, before either is drawn. You rerun it with `make studies`. CI reruns the chosen sizing of both cells at tt and f_op and compares it with reports/seqform_forms.csv (`make seqform-check`), so a stale report fails.

## Circuits

Both cells have a master stage on PHI and an output stage on PHIB that drives Q/QB (benches/seqform_cells.spice). They come in two forms.

| form | the master's state devices read | latch |
|---|---|---|
| latch | G/GB | transmission gates (sg13_lv_nmos gate PHIB, sg13_lv_pmos gate PHI) load G/GB from Q/QB around the PHI trough, while the output stage drives Q/QB, and isolate them before the master evaluates |
| plain | Q/QB | none |

A node that must hold may carry a junction capacitor to its well (the kit's dpantenna, p+ diffusion in the NWell). The networks come in two stack orders: data low puts S, R and T, which change during the master's hold, nearest the recovering diode; data high puts them nearest M/MB. R in the SR flip-flop's M network sits beside GB in both orders, since it is in parallel with it.

## Bench

Each run takes one cell through the rule table's sequence (20 cycles for the SR flip-flop: set, hold, reset, hold, S and R together, reset while set, two-cycle reset, release with S; 20 cycles for the T flip-flop: reset, six cycles of T = 1, holds, reset while set, release). S, R and T come from isq_buf_p1 stages whose own inputs step full swing late in their hold. RST/RSTB is a full-swing pair that steps in the middle of the master's hold. Q/QB carry 10 fF each and an isq_buf_p0 stage with 10 fF on each of its rails. The power clock is the half-cosine at Vpc = the corner's vdd.

Every cycle from the second is judged against the next-state function. Q/QB must stay inside the levels over the hold window (from the PHI trough after the output stage evaluates to the end of the sampling stage's evaluation), and the state pair (G/GB, or Q/QB in the plain form) must be inside them 0.25 of a period after the trough, when PHI is at Vpc/2 and the latch devices are at or below threshold. The margin of a run is the least distance inside the levels over all judged cycles and both pairs; a negative margin is a miss.

## Results in short

- Chosen sizing (rule table sizes.isq_srff and sizes.isq_tff, the search's best): plain form, data low stacks; master networks 0.7/0.13 um, pair 0.45/0.6 um, charging diodes 2/0.18 um, recovering diodes 4.75/0.28 um; 54 um2 on each of M/MB; output stage networks 0.7 um, pair 0.55/1.2 um (w/l). Estimated area 402 um2, against 98 um2 for the drawn isq_buf and 52.6 um2 for sg13g2_dfrbp_1 (the kit's LEF).
- Least margin of the chosen sizing in its own form at f_op = 1.1 MHz: SR 89 mV at tt 25 C, SR 89 mV at ss 125 C, T 93 mV at tt 25 C, T 95 mV at ss 125 C; at 1.65 MHz: SR miss -698 mV at tt 25 C, SR miss -152 mV at ss 125 C, T miss -668 mV at tt 25 C, T miss -366 mV at ss 125 C.
- On the map the chosen sizing passes the SR flip-flop at tt 25 C at 0.25-1.1 MHz and at Vpc 1.2-1.5 V; the SR flip-flop at ss 125 C at 0.25-1.41 MHz and at Vpc 1.08-1.5 V; the T flip-flop at tt 25 C at 0.25-1.1 MHz and at Vpc 1.2-1.5 V; the T flip-flop at ss 125 C at 0.25-1.41 MHz and at Vpc 1.08-1.5 V.
- The search ran 280 sizings; 162 pass both cells at both corners at f_op, 4 lie over the area bound of 600 um2 and were not run.
- 4 runs of the chosen sizing miss at a signed corner; each stands as a pending row.

## Forms

Least margin in mV of each form with the chosen sizes (the plain form drops the latch and the G/GB capacitors):

| form | cell | tt 25 C, 1.1 MHz | tt 25 C, 1.65 MHz | ss 125 C, 1.1 MHz | ss 125 C, 1.65 MHz |
|---|---|---|---|---|---|
| latch | SR | 80 | miss -670 | 78 | miss -291 |
| latch | T | 81 | miss -672 | 74 | miss -472 |
| plain | SR | 89 | miss -698 | 89 | miss -152 |
| plain | T | 93 | miss -668 | 95 | miss -366 |

The same at the search's starting point (rule table seqform.start: latch form, data high stacks; master networks 4/0.13 um, pair 0.6/0.6 um, charging diodes 2/0.13 um, recovering diodes 4.75/0.2 um, latch devices 0.3 um; 27 um2 on each of M/MB and 13 um2 on each of G/GB; output stage networks 2 um, pair 0.3/1.2 um (w/l)):

| form | cell | tt 25 C, 1.1 MHz | tt 25 C, 1.65 MHz | ss 125 C, 1.1 MHz | ss 125 C, 1.65 MHz |
|---|---|---|---|---|---|
| latch | SR | miss -351 | miss -627 | miss -260 | miss -454 |
| latch | T | miss -177 | miss -578 | miss -204 | miss -549 |
| plain | SR | miss -261 | miss -666 | miss -65 | miss -376 |
| plain | T | miss -7 | miss -581 | miss -38 | miss -560 |

With the drivers' own inputs exactly at the levels instead of full swing, chosen sizing:

| form | cell | tt 25 C, 1.1 MHz | ss 125 C, 1.1 MHz |
|---|---|---|---|
| plain | SR | miss -638 | miss -582 |
| plain | T | miss -648 | miss -582 |

A driver whose input sits at the levels gives the flip-flop a least 1 of 0.005 V and a greatest 0 of 0.643 V while the master decides (from PHI at Vpc/2 to the end of its evaluation); from full swing 0.725 V and 0.295 V. An isq_buf stage driven exactly at the levels does not flip after a held 0 of several cycles at tt and f_op; the buffer's level bench toggles every cycle and does not see this. It stands as a pending row of the levels.

## Sizing search

The search runs the form bench of both cells at both signed corners at f_op for each sizing and ranks by the least margin of the four runs; among sizings that miss, fewer cycles outside the levels rank higher. It starts with a coarse grid over the rule table's seqform.search.grid around the starting point, then moves one size at a time by the search's factor from the best sizing until no neighbour is better. The area estimate scales the drawn isq_buf's area per device footprint; a sizing over the bound (600 um2) is listed in reports/seqform_search.csv and never run.

The starting point and the grid come from scans at tt around the design review's steering sizes and from a first search with a narrower grid and 8 rounds, run on an uncommitted tree and not kept. That search ended, still improving, at 69 mV and 413 um2 with the plain form, 1 um networks and 54 um2 on M/MB, so the grid spans that point and the rounds were doubled.

The search converged: every neighbour of the best sizing was run, and none ranks above it.

Best rows (margins in mV; widths and lengths in um, capacitor areas in um2):

| form | order | net_w/l | pair_w/l | top_w/l | bottom_w/l | latch_w | m_area | g_area | out_net_w | out_pair_w/l | area um2 | srff typ 1p20V 25C | srff slow 1p08V 125C | tff typ 1p20V 25C | tff slow 1p08V 125C | least mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 402 | 89 | 89 | 93 | 95 | 89 |
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 2/0.25 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 404 | 89 | 89 | 93 | 95 | 89 |
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 2.8/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 410 | 89 | 89 | 91 | 96 | 89 |
| plain | data_low | 0.7/0.13 | 0.45/0.85 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 404 | 89 | 89 | 93 | 94 | 89 |
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 2/0.13 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 401 | 89 | 88 | 92 | 95 | 88 |
| plain | data_low | 0.7/0.13 | 0.45/0.43 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 401 | 88 | 89 | 91 | 95 | 88 |
| plain | data_low | 0.7/0.13 | 0.3/0.6 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 400 | 89 | 88 | 95 | 95 | 88 |
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 1.4/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 396 | 88 | 88 | 93 | 95 | 88 |
| plain | data_low | 0.7/0.13 | 0.45/0.6 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.5 | 0.55/1.2 | 400 | 88 | 91 | 90 | 96 | 88 |
| plain | data_low | 0.7/0.18 | 0.45/0.6 | 2/0.18 | 4.75/0.28 |  | 54 |  | 0.7 | 0.55/1.2 | 404 | 88 | 87 | 94 | 94 | 87 |

## Map

The chosen sizing of each cell over f at the corner's vdd and over Vpc at f_op (VDD = max(vdd, Vpc), levels at Vpc). Least margin in mV:

![map](seqform_map.png)

| f (MHz) at the corner's vdd | SR tt 25 C | SR ss 125 C | T tt 25 C | T ss 125 C |
|---|---|---|---|---|
| 0.25 | 130 | 87 | 135 | 108 |
| 0.354 | 122 | 106 | 127 | 120 |
| 0.5 | 113 | 109 | 119 | 120 |
| 0.707 | 103 | 104 | 109 | 113 |
| 1 | 93 | 93 | 98 | 100 |
| 1.1 | 89 | 89 | 93 | 95 |
| 1.41 | miss -590 | 57 | miss -182 | 39 |
| 1.65 | miss -698 | miss -152 | miss -668 | miss -366 |
| 2 | miss -737 | miss -613 | miss -645 | miss -569 |
| 2.83 | miss -637 | miss -573 | miss -687 | miss -596 |
| 4 | miss -626 | miss -567 | miss -667 | miss -604 |

| Vpc (V) at f_op = 1.1 MHz | SR tt 25 C | SR ss 125 C | T tt 25 C | T ss 125 C |
|---|---|---|---|---|
| 1.08 | miss -576 | 89 | miss -642 | 95 |
| 1.14 | miss -705 | 104 | miss -598 | 111 |
| 1.2 | 89 | 117 | 93 | 124 |
| 1.26 | 104 | 129 | 110 | 137 |
| 1.32 | 117 | 140 | 123 | 148 |
| 1.38 | 129 | 151 | 135 | 159 |
| 1.44 | 141 | 162 | 147 | 168 |
| 1.5 | 152 | 172 | 158 | 176 |

## Misses at the signed corners

| cell | corner | f (MHz) | margin (mV) | first miss | nearest working point on the map |
|---|---|---|---|---|---|
| SR | typ_1p20V_25C | 1.65 | -698 | cycle 9, Q = 1: Q/QB margin -698 mV, state pair margin -669 mV | 1.1 MHz at Vpc 1.2 V, margin 89 mV |
| SR | slow_1p08V_125C | 1.65 | -152 | cycle 3, Q = 1: Q/QB margin -152 mV, state pair margin 132 mV | 1.41 MHz at Vpc 1.08 V, margin 57 mV |
| T | typ_1p20V_25C | 1.65 | -668 | cycle 4, Q = 1: Q/QB margin -668 mV, state pair margin -646 mV | 1.1 MHz at Vpc 1.2 V, margin 93 mV |
| T | slow_1p08V_125C | 1.65 | -366 | cycle 4, Q = 1: Q/QB margin -366 mV, state pair margin 108 mV | 1.41 MHz at Vpc 1.08 V, margin 39 mV |

## Runs

| file | run |
|---|---|
| reports/seqform_search.csv | 2026-12-20 14:59 UTC, commit 699b4a8, 8 cores |
| reports/seqform_forms.csv | 2026-12-20 15:00 UTC, commit 699b4a8, 8 cores |
| reports/seqform_map.csv | 2026-12-20 15:01 UTC, commit 699b4a8, 8 cores |
