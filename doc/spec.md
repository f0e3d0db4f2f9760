# isophase-sync-cells: specification notes

These notes give the conventions that every part of the library follows, built or not yet built.
You find every number in rules/isophase.toml, named here by its key only. The signed-off corners
are in the locked limits file, signoff/isophase.limits.toml. The sources are "isophase-sync-cells:
architecture", the thesis "Methods for Designing Digital Circuits with Low-Power, High-Speed
Structures" (KMITL doctoral thesis, 2008), "Design review of the architecture" and the cases of a
second review of the architecture.

## Electrical conventions

| topic | convention |
|---|---|
| power clock | two half-cosine rails in antiphase: PHI rises from 0 to Vpc and falls back once a period, PHIB = Vpc - PHI. Vpc is `[operating] vpc` at tt and the corner's vdd at the other corners; the working frequency is `[operating] f_op` (provisional while `[operating] provisional` is true). The cells are shown only with PHIB equal to Vpc - PHI. An amplitude mismatch between the two rails can make a lightly loaded chain decide wrong |
| static rails | VDD (the corner's vdd) on NWell ties and n+ rings, VSS (0 V) on substrate ties and p+ rings. In logic cells they bias wells, taps and rings only; only the cells of `[cells] interface` may draw current from them |
| phases | a stage evaluates while its own PHI pin rises and holds while it falls. Its data inputs must be stable over its whole evaluate window, so they come from stages of the other phase; its outputs are valid from the end of its evaluate window to the start of the next |
| dual rail | every signal is a pair X/XB. The diode devices reduce the swing; the guaranteed levels are `[levels] low_max` (highest 0) and `[levels] high_min` (lowest 1), expressions in vdd valid at every signed-off corner. Every bench drives inputs at them; signoff gets them as `levels` |
| parity | each logic cell exists as `_p0` and `_p1` with identical transistors; `[variants]` says which rail (A or B) each power-clock pin sits on. Rail A carries `[rails.clock] net_a` and rail B `net_b` in every row, so either variant fits any row |
| pin phases | `[phases.BASE]` gives each data pin the stage that drives or samples it, PHI or PHIB of that cell; with the variant this names a rail. An edge is legal when the driving rail differs from the sampling rail. The block generator checks pin phases, never suffixes |
| level pins | static CMOS pins exempt from the pin-phase rule, by name in `[cells] level_pins`. The table lists RST_N now; synchroniser D and output-latch Y join with their cells. RST has no exemption (case 1 below) and gets a pin phase with isq_rst |
| timing model | a stage is open while its PHI is high, so it is a latch (the latch bench shows it). One-stage cell: Liberty latch, enable PHI, arcs from PHI and from the data pins, setup and hold against PHI falling. Two-stage cell (master on PHI, output on PHIB): `ff` with clocked_on "!PHI", arcs related to PHI falling, no clocked_on_also. Signoff pairs the clocks by `legal = "PHI ^ PHIB"` and each dual-rail input likewise. Verilog: level-sensitive latch or falling-edge flop, specify delays generated from Liberty |
| reset | RST is a static full-swing CMOS level from isq_rst, a VDD-sourced interface cell: assertion follows RST_N asynchronously, release is synchronised. Consumers sample RST in their PHI stage like data, so a reset acts at the end of the first complete evaluate window after RST_N falls (with the clock parked: the first after it resumes). RST_N stays low for at least two cycles. RST/RSTB edges are taken safely only inside the RST window of the consumers' rail, `[heldrun] rst_window`, early in the master's evaluate window (isq_srff below) |
| power | Liberty internal power and leakage from the VDD/VSS pg_pins; PHI pin capacitance is charge over swing. The energy that the power clock delivers and recovers is measured by the energy study, not put into Liberty |
| corners | signed off: `[corners] signed`; next: `[corners] next`, once those pass. The locked limits file holds the signed-off set |

## Template keys (rules/isophase.toml)

The table is loaded by `isophase.rules`, which refuses a missing key, a garbled file or a value
out of range, naming the file and the key. No number of the table is repeated in code, deck, LEF
writer, flow or these notes.

| key | meaning |
|---|---|
| `[kit] name`, `mfg_grid` | the kit (ihp-sg13g2) and its grid; every drawn coordinate snaps to it |
| `[template] site`, `site_width`, `height` | the SITE isq_site: width on the Metal2 pitch, cell height H |
| `[template] height_pitch`, `height_min` | H is a multiple of the first, above the second |
| `[template] edge_margin` | Activ, GatPoly and Cont keep this far inside a cell's side edges |
| `[rails.supply] layer`, `width`, `vdd_net`, `vss_net` | Metal1 VDD (top) and VSS (bottom) rails centred on the cell edges, shared by abutting rows |
| `[rails.clock] layer`, `width`, `y_a`, `keepout` | Metal2 power-clock rails: rail A centred at `y_a`, rail B at `height - y_a`, so N and FS rows line up; no other Metal2 within `keepout` of a rail |
| `[rails.clock] net_a`, `net_b` | block nets on rails A and B in every row |
| `[ring] width`, `cont_step`, `m1_island_min` | guard ring: Activ width, drawn contact step, Metal1 island length on a crossed segment |
| `[ring] contacts_min`, `contact_gap_max` | least contacts a ring holds, and d_gc, the most distance between neighbouring ring contacts |
| `[harden] s_qq` | least distance between any Activ of X and any Activ of XB, for every pair |
| `[harden] d_tap` | isq_tap at row ends and at most this far apart |
| `[pins] layer`, `x_pitch`, `y_pitch`, `strip_width` | signal pins on Metal1 between the supply rails, each holding a strip on the Metal2/Metal1 track grid |
| `[pins.use]` | LEF DIRECTION and USE of each pin name |
| `[devices] nmos`, `pmos`, `l` | sg13_lv_nmos, sg13_lv_pmos and the gate length of every cell |
| `[cells] interface` | cells that may source from VDD/VSS (isq_sync2, isq_olat, isq_rst once drawn) |
| `[cells] level_pins` | pins exempt from the pin-phase rule by name (see case 1) |
| `[cells] logic`, `physical`, `fill_sites`, `tap_sites` | the drawn cells by kind; widths of fill and tap in sites |
| `[phases.BASE]` | pin phases of each logic cell (PHI or PHIB per data pin) |
| `[variants] p0`, `p1` | rail of PHI and PHIB for each variant |
| `[operating] vpc`, `f_op`, `provisional` | power-clock amplitude at tt, working frequency; f_op is written by `python -m isophase.studies.shmoo confirm`: the least level-closure f_max of the signed corners over `[shmoo] margin`, two digits down |
| `[levels] low_max`, `high_min` | guaranteed dual-rail levels, shares of vdd, written by the same run: the chain's held envelope at f_op and margin x f_op over both signed corners, rounded outward to `[shmoo] level_step`, written only when the level bench (stage 1 driven exactly at them) cascades at both corners and both frequencies |
| `[study_corners.NAME]` | process, temperature and vdd of each study corner; the signed ones equal the locked limits file (tests/test_shmoo.py) |
| `[shmoo]` | grid (vpc, f_mhz, corners), chain (stages, cycles, judged, load_ff, steps_per_period, edge_at, edge_width), judge (diff_min), f_op margin, level_step, the thesis's rch_rule, the f_max ladder and its bisection count, the search's area bound |
| `[shmoo.search]` | the sizing search's grid (widths, gate lengths and the capacitor area `q_area`), refinement factor and rounds, size floor and steps, and the corner and seeds of its mismatch samples. A sizing passes the latch bench and the held-run chains, nominal and in those samples, before it gets an f_max |
| `[sizes.BASE] wn`, `wp`, `wd_top`, `wd_bot` | NMOS network, cross-coupled pair, charging and recovering diode widths; the recipe (cells/BASE.recipe.py) splits each into the fewest equal fingers that fit its row, and the schematic states w and ng (tests/test_isq_buf.py) |
| `[sizes.isq_buf] q_area` | the dpantenna on each of Q and QB in um2, 0 for none. The recipe draws it between the charging diode and the pair, l as long as the n+ ring's height allows and w = q_area / l on the grid, and the schematic states w and l (tests/test_isq_buf.py). `[roles.isq_buf] capacitors` lists both where q_area is above 0 and is empty at 0 |
| `[sizes.isq_srff] out_top_w`, `out_top_l`, `out_bottom_w`, `out_bottom_l`, `out_q_area`, `out_net_l` | the flip-flop's output stage: its charging and recovering diodes, the dpantenna on each of Q/QB and the gate length of its networks. The form study does not size them; its flip-flops (benches/seqform_cells.spice) hold the same values (tests/test_seqform.py) |
| `[corners] signed`, `next` | corner names as the kit's Liberty files |
| `[pins] full_swing` | static CMOS pairs (RST/RSTB) that every bench and signoff drive rail to rail; the other data pins are driven at the levels |
| `[devices] capacitor` | the junction capacitor's device, the kit's dpantenna |
| `[roles.BASE] latch`, `capacitors` | device roles by schematic instance name: a latch device and the power-clock pin on its gate, a capacitor and the node it holds. The loader refuses a role that the schematic wires otherwise, and the own deck checks each role in the layout |
| `[hold] sequence` | the held-clock bench's [PHI, S, R, RST] steps (`isophase.studies.hold`) |
| `[heldrun]` | the held-run bench (`isophase.studies.heldrun`): stage 1's bit pattern, the chain's stage count, the short wire, the clock and input source resistances, the input edge and where it sits, the RST edge, the judged instant, the flip-flop's [RST, S, R] sequence, the RST-edge benches' edge times, RST window, edge and sequence, and the number of mismatch samples in which signoff runs the light chains and the flip-flop benches again |

Keys still to come with the parts that need them: `[phases.isq_rst]` and `[phases.isq_tff]` with an
entry for RST (case 1; `[phases.isq_srff]` has its RST entry); the critical-charge pulse's tau_rise and
tau_fall and the bench's charge ceiling (case 2); the hit rate for MTBF (case 3); the settling
bound of the standby bench (case 4).

## The shmoo study's judge

| term | meaning (isophase.studies.shmoo) |
|---|---|
| hold window | stage k, cycle c: from the end of its evaluate window, (c + 1/2) T + (k - 1) T / 2, for T/2; the sampling point is its end, the end of the next stage's evaluate window |
| cascades | at every judged sampling point Q - QB has the bit's sign and at least `diff_min` x Vpc |
| passes | cascades, and Q and QB stay inside `[levels]` (vdd := Vpc) over every judged hold window |
| held envelope | the greatest held 0 and the least held 1 over every judged hold window of every stage |
| level closure | the chain cascades, its held envelope separates, and the level bench (stage 1 driven exactly at the envelope) cascades |
| f_max | highest ladder rung with level closure, by bisection, at Vpc = the corner's vdd |

## Sequential cells and their form study

The SR flip-flop (isq_srff) and the T flip-flop (isq_tff) are two-stage cells. A master stage on
PHI computes the next state into M/MB, and an output stage on PHIB drives Q/QB. In the
latch-refreshed form the master's state devices read the gate pair G/GB. Transmission-gate latch
devices (sg13_lv_nmos gated by PHIB, sg13_lv_pmos gated by PHI) load G/GB from Q/QB around the PHI
trough, while the output stage drives Q/QB, and isolate them before the master evaluates. In the
plain form the state devices read Q/QB. RST/RSTB is a static full-swing pair that the master
samples like data. A node that must hold may carry a junction capacitor whose second terminal is
its well: the kit's dpantenna, p+ diffusion in the NWell, biased by VDD.

`isophase.studies.seqform` judges a form on the form bench (benches/seqform.sp, with the forms in
benches/seqform_cells.spice) and picks its sizes. The rule table holds the bench's sequences and
judged instants in `[seqform]`, the search's start and grid in `[seqform.start]` and
`[seqform.search]`, and the chosen form and sizes in `[sizes.isq_srff]` and `[sizes.isq_tff]`.

| term | meaning (isophase.studies.seqform) |
|---|---|
| cycle c | one power-clock period from the PHI trough at c T; the master evaluates the inputs of cycle c while PHI rises, the output stage drives the result while PHIB rises |
| Q_c | the next-state function of the inputs of cycle c and Q_(c-1); cycle 0 resets |
| hold window | Q/QB of cycle c from the PHI trough at (c + 1) T to (c + 3/2) T, the end of the sampling stage's evaluation |
| latch closing | `latch_close` of a period after the trough at (c + 1) T, when PHI is at Vpc/2 and both latch devices are at or below threshold |
| margin | the least distance inside `[levels]` (vdd := Vpc) of Q/QB over every judged hold window and of G/GB at every latch closing (Q/QB in the plain form); negative is a miss |
| drivers | S, R and T come from isq_buf_p1 stages whose own inputs step full swing late in their hold; a run with `drivers = levels` steps them exactly at the levels |
| rank | the greater least margin over both cells and both signed corners at f_op; among misses, fewer cycles outside the levels; then the smaller area estimate |

## The SR flip-flop isq_srff

isq_srff_p0 and isq_srff_p1 are the plain two-stage form that the form study chose, at the sizes of
`[sizes.isq_srff]`. The master stage on PHI evaluates M/MB from S, R, RST and the state Q/QB. The
output stage on PHIB (the buffer's circuit with its PHI pin on PHIB, at the `out_*` sizes of
`[sizes.isq_srff]`) drives Q/QB from M/MB, so Q changes once PHI has fallen. A dpantenna on each of
M/MB holds the master's result while the output stage evaluates from it, and one on each of Q/QB
(`out_q_area`) lets the output stage flip after a run of equal bits into a lightly loaded pin. Its
networks are `out_net_l` long, where the kit's sg13_lv_nmos has a lower threshold than at the least
length, so that the output stage flips ahead of its clock's peak in the mismatch samples.

| pin | direction | level | phase | meaning |
|---|---|---|---|---|
| S, SB | input | levels | PHI | set pair, sampled by the master |
| R, RB | input | levels | PHI | reset pair; S wins when both are 1 |
| RST, RSTB | input | full swing | PHI | synchronous reset pair, wins over S |
| Q, QB | output | levels | PHIB | state pair |
| PHI, PHIB | clock | 0 to Vpc | | power clock; `_p0` puts PHI on rail A, `_p1` on rail B |
| VDD, VSS | supply | | | wells, rings and the capacitors' NWell only |

The next state is Q+ = !RST & (S | (!R & Q)), taken when PHI falls: Liberty `ff` with clocked_on
"!PHI", arcs from PHI falling, setup and hold of S, R and RST against PHI falling. The Verilog
model is a flip-flop on the falling edge of PHI with a specify block from the Liberty file.

RST and RSTB may change only inside the RST window, `[heldrun] rst_window`. The edge that gives
cycle c its RST value must lie from (c + 0.05) T to (c + 0.25) T, where the master evaluates
cycle c from its PHI trough at c T; that cycle takes the new value, and a pulse of one
cycle resets. An RST or RSTB edge in the master's hold, from the PHI peak to just before the next
trough, joins M or MB to the inner nodes of its stack while the output stage decides from them,
and the output of that cycle may be wrong when it flips: a set right before an assertion, or a
one-cycle reset from a held 1. The cycles after it are right. The RST-edge benches below show both.
Liberty gives RST the window as its setup and hold against PHI falling, (1.75 - last) T and
(first - 0.75) T with the window's ends on the same measure, 454.5 ns and 272.7 ns at f_op, both
wider than the characteriser's bisection with the clock parked finds (isophase.charz). S and R keep
the bisection's setup and hold; they come from stages of the other phase, whose edges fall in the
master's hold by the pin-phase rule, as the held-run and RST-edge benches drive them.

The held-clock bench (`isophase.studies.hold`, signoff benches hold_p0 and hold_p1) holds PHI high
and PHIB low, or the reverse, a step each at signoff's step lengths, while S/SB and R/RB step at
the levels and RST/RSTB full swing. Q and QB must stay inside the levels as the flip-flop model
says at `[latch] judge_at` of each step and at its end. While PHI is held high the master follows
its inputs and the output stage holds; while PHI is held low the master holds and the output stage
follows it, so Q changes only when PHI falls.

While PHI is held high, Q/QB float on their own capacitance and drift, faster when hot. At
slow_1p08V_125C the extracted isq_srff_p0 keeps a held 0 inside the levels over 1 us steps but not
over 2 us steps, where it rises to 0.481 V against a highest 0 of 0.410 V (`python -m
isophase.studies.hold` with `[hold] long_step_ns` at 2000 ns at ss, on the layout of commit
96179a1). A clock parked with PHI high for longer than that loses the state pair's levels; the
standby and retention study measures it for every park state.

## The held-run bench

A stage that has held one bit for several cycles must still flip when the bit changes, whatever it
drives. The held-run bench (`isophase.studies.heldrun`, template benches/heldrun.sp, signoff benches
heldrun_light, heldrun_heavy, heldrun_srff_p0, heldrun_srff_p1, heldrun_rst_p0, heldrun_rst_p1, heldrun_rstwin_p0 and heldrun_rstwin_p1) shows it on extracted cells with
the half-cosine clock at f_op, each clock rail through `[heldrun] clock_ohm`. Every full-swing data
source drives its stage through `[heldrun] input_ohm`, with edges of `[heldrun] edge_ns` centred
`[heldrun] edge_at` of a period after the driven stage's PHI trough, in the middle of its hold.

| bench | circuit |
|---|---|
| heldrun_light | two chains of `[heldrun] stages` isq_buf stages, one from each variant, stage 1 stepping through `[heldrun] pattern`; the last stage of each drives the least input pin of the library (isq_srff R/RB of the variant that samples it, S/SB at the levels as a 0, RST/RSTB at 0 and vdd); `[heldrun] wire_ff` on every driven rail besides its follower's pins |
| heldrun_heavy | the same chains with every driven rail brought to the last `[charz] load_pf` entry (the Liberty max_capacitance): the wire is that load less the follower pin's capacitance in the committed typical Liberty |
| heldrun_srff_p0, heldrun_srff_p1 | the flip-flop through `[heldrun] sequence_srff`, S/SB and R/RB each from an isq_buf stage of the other rail, RST/RSTB straight from full-swing sources with edges at the flip-flop's PHI trough (`[heldrun] rst_at`); Q/QB into an isq_buf of the flip-flop's own variant, and that into the least input pin; `[heldrun] wire_ff` on every driven rail |
| heldrun_rst_p0, heldrun_rst_p1 | the flip-flop circuit of heldrun_srff once for each entry of `[heldrun] rst_sweep`, each on clock rails of its own, through `[heldrun] sequence_rst`; RST/RSTB step full swing with edges of `[heldrun] rst_edge_ns` centred that share of a period after the flip-flop's PHI trough, from the PHI peak that starts the master's hold to the trough that ends it, in cycles where the output flips (a set right before a reset, one-cycle resets) |
| heldrun_rstwin_p0, heldrun_rstwin_p1 | the same circuits with RST/RSTB edges at the first and the last share of `[heldrun] rst_window` and between them, inside the master's evaluate window; these edges must pass |

A decision is taken `[heldrun] judge_before` of a period before the end of a stage's valid window.
It is right when Q - QB has the bit's sign and at least `[shmoo] diff_min` x Vpc. The chains judge
stages 2 and on at every bit of the pattern. The flip-flop bench judges the flip-flop's Q/QB against
Q+ = !RST & (S | (!R & Q)) and its buffer's outputs with the same bit half a period later. Each
bench prints pass, wrong (the number of wrong decisions) and margin_mv (the least signed Q - QB
less the threshold; negative is a miss), and its post-script names the least margin and the first
wrong decision in its log.

Signoff runs every bench at both signed corners (spec rows `BENCH_pass`), and the light chains and
the flip-flop benches again in `[heldrun] samples` mismatch samples at the typical corner (spec rows
`BENCH_mismatch_pass`), where every sample must pass. The sizing search of isq_buf runs the light and
the heavy chains on each sizing, and the light chains again in the mismatch samples of
`[shmoo.search] mismatch_seeds`, which signoff's rows never take (reports/shmoo.md).

## Rules from the second review

Each case was judged by reading the plan, and nothing was simulated. The reasoning is in
doc/design_review.rst. Each rule binds a part that is not built yet, and it stands on
signoff/pending until that part is built and the rule is shown.

### Case 1: reset release and phase variants (pending: plan:case2:1)

Binds: rules/isophase.toml, isq_rst, isq_srff, isq_tff, the block generator, hitcount.

- RST gets a pin phase like data: isq_rst's RST output names its driving stage, each consumer's
  RST input its sampling stage (the PHI stage), in `[phases.BASE]`.
- The block generator checks every RST edge as a data edge and refuses an illegal one, naming both
  instances.
- An RST edge must also fall inside the RST window of its consumers' rail (isq_srff above). This
  part was simulated, by the RST-edge benches: an edge from a stage of the other rail comes at PHI's
  50 % fall, in the master's hold, and loses an output that flips, so isq_rst's release and the
  generator's check follow the window and not the other-rail rule alone.
- No exemption by name for RST: `[cells] level_pins` lists RST_N only. RST's pin phases come
  with isq_rst and the sequential cells (pending: plan:case2:1, plan:cell:isq_rst).
  RST_N, the asynchronous input of isq_rst, stays a level pin.
- Where a block resets cells of both variants, the second variant's release is derived from the
  first through one more stage on the other rail; each RST net then has consumers on one rail only.
- Shown by: a generator test that refuses a p0 release into a p1 consumer and accepts the legal
  edge; a transistor-level bench of the release into isq_tff_p1 with Q = 0 and T = 1, every level
  valid at the end of the window.

### Case 2: critical charge (pending: plan:case2:2)

Binds: the critical-charge study.

- For every node that floats during hold, the bench runs both held values, both previous states
  of the receiving stage (equal to and opposite the new value, set by the preceding cycle's data),
  and both pulse polarities (charge removed, charge added), each swept over the hold window.
- The node's figure is the least charge over all of these, reported with the combination that gave
  it; a combination with no flip up to the bench's ceiling is listed as such, never as a number.
- The check of injected against asked charge stays on every run.

### Case 3: synchroniser MTBF (pending: plan:case2:3)

Binds: the synchroniser study, isq_sync2.

- The sampling point is the start of the evaluate window of the stage that samples isq_sync2's
  output, found from the pin phases.
- W is the width of the input-time range, summed over the old/new boundaries of one period, whose
  output is still not a valid dual-rail level at the sampling point. MTBF = 1 / (f_hit x f_op x W).
- Where W is too small to sweep or bisect, it is carried on from a measurable earlier point by the
  small-signal growth of the resolving nodes' difference, simulated over the real half-cosine clock
  waveform; a constant tau over a half period is not used.
- tau and T_w stay as a fit, beside the hand estimate tau = C / g_m, compared only.
- The one-stage fault (pending: plan:fault:sync_one_stage) must move W and MTBF.

### Case 4: standby current (pending: plan:case2:4)

Binds: the standby and retention study, isq_olat.

- The stored bit's output drives isq_olat as its load, in every park state and corner of the study.
- Each source's current (VDD, VSS, PHI, PHIB) is logged from parking until every floating node has
  settled, and at least past the loss of the bit.
- Reported per source: the peak and the settled value, each with its time, the retention time
  beside them, beside sg13g2_dfrbp_1's leakage.
