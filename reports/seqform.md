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

Every device is simulated with the finger count that the isq_srff recipe (cells/isq_srff.recipe.py) draws at the sizing, since a 0.95 um finger behaves unlike a 4.75 um device, and a sizing that the recipe cannot draw is listed and never run.

The SR flip-flop is also run on the held-clock bench (isophase.studies.hold, the bench of design review R1 that signoff runs on the drawn cell): PHI and PHIB held a step each at signoff's step lengths while S/SB and R/RB step exactly at the levels and RST/RSTB full swing, Q/QB judged against the flip-flop model. The form bench drives the flip-flop from buffers, whose outputs sit well outside the levels; this bench shows whether the master still decides from inputs at the levels, as signoff's checks drive them.

## Results in short

- Chosen sizing (rule table sizes.isq_srff and sizes.isq_tff, the search's best): plain form, data high stacks; master networks 1/0.13 um, pair 0.4/3 um, charging diodes 2/0.13 um, recovering diodes 9.5/0.39 um; 27 um2 on each of M/MB; output stage networks 1 um, pair 0.55/1.2 um (w/l). Estimated area 392 um2, against 105 um2 for the drawn isq_buf and 52.6 um2 for sg13g2_dfrbp_1 (the kit's LEF).
- Least margin of the chosen sizing in its own form at f_op = 1.1 MHz: SR 81 mV at tt 25 C, SR 48 mV at ss 125 C, T 65 mV at tt 25 C, T 40 mV at ss 125 C; at 1.65 MHz: SR miss -200 mV at tt 25 C, SR miss -241 mV at ss 125 C, T miss -202 mV at tt 25 C, T miss -225 mV at ss 125 C.
- On the map the chosen sizing passes the SR flip-flop at tt 25 C at 0.25-1.1 MHz and at Vpc 1.2-1.5 V; the SR flip-flop at ss 125 C at 0.5-1.1 MHz and at Vpc 1.08-1.5 V; the T flip-flop at tt 25 C at 0.25-1.1 MHz and at Vpc 1.2-1.5 V; the T flip-flop at ss 125 C at 0.5-1.1 MHz and at Vpc 1.08-1.5 V.
- The search listed 204 sizings; 44 pass every run at f_op, 112 were not run (over the area bound of 600 um2, or not drawable by the isq_srff recipe), and 1 could not be judged because an ngspice run of theirs stopped (first: build/studies/seqform/search/w23: Error: Transient op failed, timestep too small).
- 4 runs of the chosen sizing miss at a signed corner; each stands as a pending row.

## Forms

Least margin in mV of each form with the chosen sizes (the plain form drops the latch and the G/GB capacitors):

| form | cell | tt 25 C, 1.1 MHz | tt 25 C, 1.65 MHz | ss 125 C, 1.1 MHz | ss 125 C, 1.65 MHz |
|---|---|---|---|---|---|
| latch | SR | 45 | miss -276 | miss -12 | miss -326 |
| latch | T | 42 | miss -286 | miss -1 | miss -318 |
| plain | SR | 81 | miss -200 | 48 | miss -241 |
| plain | T | 65 | miss -202 | 40 | miss -225 |

The same at the search's starting point (rule table seqform.start: plain form, data low stacks; master networks 1/0.13 um, pair 0.3/3 um, charging diodes 2/0.13 um, recovering diodes 9.5/0.28 um; 27 um2 on each of M/MB; output stage networks 1 um, pair 0.3/1.2 um (w/l)):

| form | cell | tt 25 C, 1.1 MHz | tt 25 C, 1.65 MHz | ss 125 C, 1.1 MHz | ss 125 C, 1.65 MHz |
|---|---|---|---|---|---|
| latch | SR | miss -7 | miss -426 | miss -87 | miss -437 |
| latch | T | miss -14 | miss -364 | miss -82 | miss -422 |
| plain | SR | 61 | miss -376 | 29 | miss -364 |
| plain | T | 74 | miss -282 | 37 | miss -341 |

With the drivers' own inputs exactly at the levels instead of full swing, chosen sizing:

| form | cell | tt 25 C, 1.1 MHz | ss 125 C, 1.1 MHz |
|---|---|---|---|
| plain | SR | miss -642 | 51 |
| plain | T | 65 | 41 |

A driver whose input sits at the levels gives the flip-flop a least 1 of 0.053 V and a greatest 0 of 0.627 V while the master decides (from PHI at Vpc/2 to the end of its evaluation); from full swing 0.739 V and 0.270 V. An isq_buf stage driven exactly at the levels does not flip after a held 0 of several cycles at tt and f_op; the buffer's level bench toggles every cycle and does not see this. It stands as a pending row of the levels.

## Sizing search

The search runs the form bench of both cells at both signed corners at f_op and the SR flip-flop's held-clock bench at both signed corners for each sizing, and ranks by the least margin of the six runs; among sizings that miss, fewer cycles (and held-clock judged values) outside the levels rank higher. It starts with a coarse grid over the rule table's seqform.search.grid around the starting point, then moves one size at a time by the search's factor from the best sizing until no neighbour is better. The area estimate scales the drawn isq_buf's area per device footprint; a sizing over the bound (600 um2) is listed in reports/seqform_search.csv and never run.

The grid comes from a first search with a narrower grid and 8 rounds, run on an uncommitted tree and not kept, which ended, still improving, at 69 mV and 413 um2 with the plain form, 1 um networks and 54 um2 on M/MB; the grid spans that point and the rounds were doubled. Later searches simulated one finger a device (the search committed at 699b4a8: 89 mV) and then the template's finger counts (runs at e90e23e and 0d508e6: 64 and 42 mV); each chose a sizing that does not decide from inputs at the levels on the held-clock bench, which signoff's logic and arcs checks and the characteriser need. The starting point is the first sizing that passed that bench at both corners in scans around them (rule table seqform.start). A search with the held-clock bench at 78b5e55 chose 1.4 um output networks, which the mended isq_srff recipe refuses, so it ran again at 7bd64b5. Its held-clock runs held the clock 1000 ns a step at most (the buffer's latch bench steps of the time); the flip-flop's own signoff step at ss 125 C is longer (rule table hold.long_step_ns). The search ran with the output stage and the isq_buf drivers of its time: 0.2 um recovering diodes in the output stage, no capacitor on Q/QB, and the buffer of 4 um networks without capacitors. The forms, the map and the drawn cell's runs below use the present ones (the out_* keys of the rule table's sizes.isq_srff and sizes.isq_buf).

The search converged: every neighbour of the best sizing was run, and none ranks above it.

Best rows (margins in mV; widths and lengths in um, capacitor areas in um2):

| form | order | net_w/l | pair_w/l | top_w/l | bottom_w/l | latch_w | m_area | g_area | out_net_w | out_pair_w/l | area um2 | srff typ 1p20V 25C | srff slow 1p08V 125C | tff typ 1p20V 25C | tff slow 1p08V 125C | hold typ 1p20V 25C | hold slow 1p08V 125C | least mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.13 | 9.5/0.39 |  | 27 |  | 1 | 0.55/1.2 | 386 | 73 | 55 | 58 | 40 | 199 | 38 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.18 | 9.5/0.39 |  | 27 |  | 1 | 0.55/1.2 | 387 | 73 | 56 | 58 | 40 | 199 | 38 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.13 | 13.4/0.28 |  | 27 |  | 1 | 0.55/1.2 | 416 | 69 | 53 | 55 | 38 | 203 | 38 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.13 | 9.5/0.55 |  | 27 |  | 1 | 0.55/1.2 | 404 | 74 | 54 | 61 | 38 | 198 | 38 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2.8/0.13 | 9.5/0.39 |  | 27 |  | 1 | 0.55/1.2 | 393 | 74 | 56 | 60 | 41 | 197 | 38 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.13 | 9.5/0.28 |  | 27 |  | 1 | 0.55/1.2 | 373 | 66 | 38 | 41 | 42 | 200 | 39 | 38 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.18 | 9.5/0.28 |  | 27 |  | 1 | 0.55/1.2 | 374 | 63 | 57 | 37 | 45 | 200 | 39 | 37 |
| plain | data_high | 1/0.13 | 0.3/3 | 2/0.13 | 9.5/0.39 |  | 27 |  | 1 | 0.55/1.2 | 381 | 72 | 48 | 50 | 38 | 198 | 37 | 37 |
| plain | data_high | 1/0.13 | 0.4/2.13 | 2/0.13 | 9.5/0.39 |  | 27 |  | 1 | 0.55/1.2 | 381 | 74 | 55 | 60 | 40 | 198 | 36 | 36 |
| plain | data_high | 1/0.13 | 0.4/3 | 2/0.13 | 9.5/0.39 |  | 27 |  | 0.7 | 0.55/1.2 | 383 | 70 | 52 | 40 | 41 | 194 | 34 | 34 |

## Map

The chosen sizing of each cell over f at the corner's vdd and over Vpc at f_op (VDD = max(vdd, Vpc), levels at Vpc). Least margin in mV:

![map](seqform_map.png)

| f (MHz) at the corner's vdd | SR tt 25 C | SR ss 125 C | T tt 25 C | T ss 125 C |
|---|---|---|---|---|
| 0.25 | 115 | miss -78 | 96 | miss -83 |
| 0.354 | 107 | miss -28 | 90 | miss -31 |
| 0.5 | 100 | 9 | 85 | 11 |
| 0.707 | 93 | 37 | 79 | 36 |
| 1 | 85 | 48 | 70 | 41 |
| 1.1 | 81 | 48 | 65 | 40 |
| 1.41 | miss -21 | miss -75 | miss -26 | miss -59 |
| 1.65 | miss -200 | miss -241 | miss -202 | miss -225 |
| 2 | miss -625 | miss -520 | miss -530 | miss -516 |
| 2.83 | miss -755 | miss -640 | miss -708 | miss -626 |
| 4 | miss -701 | miss -611 | miss -670 | miss -605 |

| Vpc (V) at f_op = 1.1 MHz | SR tt 25 C | SR ss 125 C | T tt 25 C | T ss 125 C |
|---|---|---|---|---|
| 1.08 | miss -681 | 48 | miss -641 | 40 |
| 1.14 | miss -279 | 62 | miss -248 | 55 |
| 1.2 | 81 | 72 | 65 | 68 |
| 1.26 | 95 | 82 | 79 | 80 |
| 1.32 | 103 | 91 | 88 | 90 |
| 1.38 | 111 | 99 | 94 | 101 |
| 1.44 | 119 | 107 | 100 | 111 |
| 1.5 | 126 | 114 | 106 | 119 |

## The drawn cell

The form bench again with the library cell isq_srff in place of the study's form: its schematic (cells/isq_srff_p0.spice and its _p1 copy, at the chosen sizes) and the netlist that `signoff extract` writes from its layout, each variant (`python -m isophase.studies.seqform drawn`). Least margin in mV:

| netlist | tt 25 C, 1.1 MHz | ss 125 C, 1.1 MHz | tt 25 C, 1.65 MHz | ss 125 C, 1.65 MHz |
|---|---:|---:|---:|---:|
| isq_srff_p0 schematic | 81 | 49 | miss -204 | miss -244 |
| isq_srff_p1 schematic | 81 | 49 | miss -204 | miss -244 |
| isq_srff_p0 extracted | 74 | 13 | miss -276 | miss -397 |
| isq_srff_p1 extracted | 67 | 24 | miss -332 | miss -402 |

## Misses at the signed corners

| cell | corner | f (MHz) | margin (mV) | first miss | nearest working point on the map |
|---|---|---|---|---|---|
| SR | typ_1p20V_25C | 1.65 | -200 | cycle 3, Q = 1: Q/QB margin -200 mV, state pair margin 112 mV | 1.1 MHz at Vpc 1.2 V, margin 81 mV |
| SR | slow_1p08V_125C | 1.65 | -241 | cycle 3, Q = 1: Q/QB margin -241 mV, state pair margin 91 mV | 1.1 MHz at Vpc 1.08 V, margin 48 mV |
| T | typ_1p20V_25C | 1.65 | -202 | cycle 4, Q = 1: Q/QB margin -202 mV, state pair margin 107 mV | 1.1 MHz at Vpc 1.2 V, margin 65 mV |
| T | slow_1p08V_125C | 1.65 | -225 | cycle 4, Q = 1: Q/QB margin -225 mV, state pair margin 88 mV | 1.1 MHz at Vpc 1.08 V, margin 40 mV |

## Runs

| file | run |
|---|---|
| reports/seqform_search.csv | 2026-12-20 17:29 UTC, commit 7bd64b5, 8 cores |
| reports/seqform_forms.csv | 2026-12-21 15:38 UTC, commit c9ee64d with uncommitted changes in src/cells/rules/benches, 8 cores |
| reports/seqform_map.csv | 2026-12-21 15:41 UTC, commit c9ee64d with uncommitted changes in src/cells/rules/benches, 8 cores |
| reports/seqform_drawn.csv | 2026-12-21 15:41 UTC, commit c9ee64d with uncommitted changes in src/cells/rules/benches, 8 cores |
