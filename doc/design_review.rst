Design review table
===================

The project's one review table: every finding of "Design review of the architecture" (R1-R10, the
minor findings, and L1-L2 of the review at the first landing) and the four cases of the second review,
with its failing case, severity, the fix in the plan ("isophase-sync-cells: architecture", cited by
section) and the test or run in this project that shows it, or the signoff/pending row that stands
for it until that test is built. State as of issue 3 (shmoo and sizing study). Figures named here
come from reports/shmoo.md, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 34 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - A QSECRL stage is a latch, not a rising-edge register: with PHI high and PHIB low it is a static DCVSL gate; an ff model is wrong and arcs find no hold time.
     - serious
     - Single-stage cells are Liberty latches (enable PHI, setup/hold against PHI falling); two-stage cells ff on PHI falling (architecture, sections 3, 5).
     - signoff ``logic`` on isq_buf_p0/p1 at typ_1p20V_25C and slow_1p08V_125C with the latch model (``make``); with the issue 3 levels it fails: with PHI held high and inputs at the levels (0.486/0.732 V at tt) both networks conduct and the stage does not follow A; reruns of signoff's deck with 300 ns PHI ramps or 10 fF loads fail the same (a diagnosis in issue 3, not kept in the repository; pending ``isophase:logic:isq_buf_*``). Transparency while PHI is high (R1's run used 0.35/0.85 V inputs) does not hold at these levels; issue 4's latch model and level pair must answer it. Pending ``plan:review:R1``: bench holding PHI high while stepping A, and ``logic`` on isq_srff.
     - in part
   * - R2
     - Parity by cell suffix is wrong for cells whose output stage is on PHIB.
     - serious
     - Per-pin phases in the rule table; the generator checks rails (section 3).
     - Pending ``plan:review:R2`` (generator test; isq_sync2 into isq_srff at both parities); RST by ``plan:case2:1``. The shmoo chain (benches/shmoo_chain.sp) alternates _p0 and _p1 and shows a PHI-stage output sampled by the other rail's stage, five stages deep.
     - not built
   * - R3
     - ``clocked_on_also`` leaves constraints unsimulated; OpenSTA 3.1.0 keeps one clock.
     - serious
     - One ``ff``, clocked_on "!PHI", arcs on PHI falling (sections 3, 5).
     - Pending ``plan:review:R3``.
     - not built
   * - R4
     - Reset cannot assert with the clock parked; an asynchronous RST violates the evaluate window.
     - serious
     - RST a static CMOS level from isq_rst, sampled like data (section 3).
     - Pending ``plan:review:R4``, ``plan:study:reset``.
     - not built
   * - R5
     - A fixed-step synchroniser sweep never lands in the metastable window.
     - serious
     - Coarse scan, bisection to 1 fs, log-spaced offsets, fit, hand estimate, one-stage fault (section 9.5).
     - Pending ``plan:review:R5``, ``plan:study:sync``, ``plan:fault:sync_one_stage``.
     - not built
   * - R6
     - Views written in place make ``rebuilt`` compare a file with itself.
     - serious
     - Builds write build/ only; ``make views`` copies; [[rebuilt]] pairs committed with built (section 6).
     - LEF: signoff ``rebuilt`` pairs lef/*.lef with build/lef/*.lef in every ``make``. Liberty: pending ``plan:review:R6``, ``plan:fault:lib_edit_2pct``.
     - LEF built; Liberty not built
   * - R7
     - CI budget stated on the wrong core count.
     - serious
     - 60 min on 2 cores (taskset -c 0,1), stage shares (section 11).
     - .ci/run prints each stage's wall time; reports/ci-time.md (2-core run). Share test of the characteriser: pending ``plan:review:R10``.
     - built
   * - R8
     - Every study as a signoff bench at every corner is past the bench time limit.
     - serious
     - Full studies by ``make studies``, committed CSV, reduced form in CI (section 9).
     - Shmoo: ``make studies`` runs the full study; ``make`` runs ``shmoo-check`` (``python -m isophase.studies.shmoo check``: typical corner at f_op and margin x f_op against reports/shmoo.csv, rule table against reports/shmoo_confirm.csv); tests/test_shmoo.py::test_compare_finds_stale_rows, ::test_check_operating_finds_a_stale_rule_table. Only the shmoo's limit (chain passes at f_op and 1.5 f_op) is a signoff bench (shmoo_fop, shmoo_fop15), two runs a corner. Other studies: pending ``plan:review:R8``.
     - shmoo built; other studies not
   * - R9
     - ``make test`` as the whole CI is past the foreground limit.
     - serious
     - ``make test`` is pytest, ``make`` the main job (sections 11, 14).
     - README's two commands, each timed in the stage log of .ci/run.
     - built
   * - R10
     - Phase variants double the characterised cells.
     - serious
     - Arcs at most 5 x 5, scalar constraints, time per cell and corner, share test (sections 6, 11).
     - Pending ``plan:review:R10``.
     - not built
   * - minor: Metal2 rails
     - Horizontal Metal2 rails block vertical Metal2 across rows.
     - minor
     - Vertical signals on Metal4; strap layer after a global-route trial (section 8).
     - Pending ``plan:block:hitflag``.
     - not built
   * - minor: levels in vdd
     - Levels must hold at every signed-off corner.
     - minor
     - Levels as expressions in vdd (section 3).
     - [levels] in rules/isophase.toml, written by ``python -m isophase.studies.shmoo confirm`` as shares of vdd from the chain at both signed corners; tests/test_shmoo.py::test_propose_levels_takes_the_worst_run_in_both_orders.
     - built (issue 3)
   * - minor: VDD above 1.2 Vpp
     - With VDD below Vpc the wells forward-bias in the shmoo above the nominal Vpc.
     - minor
     - VDD = max(vdd, Vpc), printed with each point (section 9.1).
     - isophase.studies.shmoo.Point.vdd; the VDD column of reports/shmoo.md; tests/test_shmoo.py::test_deck_fills_every_field_and_stage_parity (1.5 Vpp at ss gives VDD 1.5 V; 1.08 Vpp at tt gives 1.2 V).
     - built (issue 3)
   * - minor: RST before isq_rst
     - hitflag's SR flip-flop needs RST before the reset cell exists.
     - minor
     - RST from a block input pin (section 8).
     - Pending ``plan:block:hitflag``.
     - not built
   * - minor: S/R fault rebuild
     - The S/R swap in the cell must not rebuild every cell.
     - minor
     - The fault's build redraws and re-extracts only isq_srff (section 8).
     - Pending ``plan:fault:sr_swap_cell``.
     - not built
   * - L1
     - Provisional levels (0.30/0.70 vdd) lie outside what a diode-bounded stage holds; levels written from the chain alone pass by construction.
     - serious
     - A level pair enters the rule table only with two runs: the chain inside it over the hold window at f_op at every signed corner, and a buffer driven exactly at the highest 0 and lowest 1 resolves (section 3).
     - ``python -m isophase.studies.shmoo confirm``: the chain's held envelope at f_op and 1.5 f_op at both signed corners gives the pair (first run); the level bench, stage 1 driven exactly at it (the worse polarity each way, flipping every cycle), must cascade at both corners and both frequencies before the pair is written (second run); reports/shmoo.md. The sizing search requires the same closure at every f_max it reports. signoff benches shmoo_fop and shmoo_fop15 judge the chain with the levels in every ``make``. signoff ``logic`` with the new levels fails: with signoff's vectors (PHI held high, two-step holds) a stage driven at the levels does not follow its inputs (pending ``isophase:logic:isq_buf_*``); the level bench's outputs enter the levels late in the hold window (pending ``plan:levels:closure``).
     - built (issue 3), with two open rows
   * - L2
     - Two review tables (docs/review.md, doc/design_review.rst) and two document folders.
     - minor
     - One table in doc/design_review.rst; doc/ holds the specification notes (section 12).
     - This table; docs/review.md and docs/ removed, the specification notes moved to doc/spec.md (issue 3, done ahead of the SR flip-flop issue).
     - built
   * - case 1
     - One RST net cannot release both phase variants (second review).
     - serious
     - RST gets a pin phase; second-phase release one stage later.
     - Pending ``plan:case2:1``; below, case 1.
     - not built
   * - case 2
     - Critical charge depends on the receiving stage's old state.
     - serious
     - Both held values, both receiver states, both polarities, least charge.
     - Pending ``plan:case2:2``; below, case 2.
     - not built
   * - case 3
     - MTBF from a constant tau counts time with no gain.
     - serious
     - MTBF from the measured invalid input-time width.
     - Pending ``plan:case2:3``; below, case 3.
     - not built
   * - case 4
     - Standby current read before the floating nodes drift.
     - serious
     - Each source logged from parking until the nodes settle, isq_olat as load.
     - Pending ``plan:case2:4``; below, case 4.
     - not built

Design review: cases of the second review (issue 7)
====================================================

Four cases against the plan, "isophase-sync-cells: architecture" (cited as *architecture* with its
section). Source of the circuit: "Methods for Designing Digital Circuits with Low-Power,
High-Speed Structures", KMITL doctoral thesis, 2008 (cited as *thesis*).

How each case was judged: by reading the plan, the thesis and the schematic of isq_buf_p0 against
the case. **Nothing was simulated** for any of the four; no ngspice run, no gate-level run. None of
the parts that the cases concern (isq_rst, isq_tff, isq_sync2, isq_olat, the block generator, the
studies) exists yet in issue 2, so each rule below is written into the part's specification
(doc/spec.md) and stands on signoff/pending until that part is built and the case is shown by a
run.

.. list-table:: Summary
   :header-rows: 1

   * - case
     - holds against the plan
     - part that carries the rule
     - pending row
   * - 1, one RST net for both phase variants
     - yes, by reading
     - rule table ([cells] level_pins, [phases.*]), isq_rst, block generator
     - plan:case2:1
   * - 2, critical charge and the receiving stage's old state
     - yes, by reading
     - critical-charge study (architecture, section 9.4)
     - plan:case2:2
   * - 3, MTBF from a constant tau over a half cycle
     - yes, by reading and arithmetic
     - synchroniser study (architecture, section 9.5)
     - plan:case2:3
   * - 4, standby current read before floating nodes drift
     - yes for the measurement rule; the current's size is an estimate
     - standby and retention study (architecture, section 9.3), isq_olat
     - plan:case2:4


Case 1: one RST net cannot release both phase variants
------------------------------------------------------

**Case.** RST may change only while every consumer holds. A p0 consumer evaluates while rail A
rises, a p1 consumer while rail B rises; between them the two windows fill the whole period. So
no release instant is a hold instant for both, and a release timed for p0 falls inside the
evaluate window of p1. A p1 T flip-flop with Q = 0 and T = 1 then starts its ratioed flip late and
can end the window at an invalid level.

**Against the plan.** Holds.

- Architecture, section 3 exempts RST from the pin-phase rule by name, and rules/isophase.toml
  ``[cells] level_pins`` listed it until issue 2 removed it. A generator that honours the
  exemption would accept the edge.
- Architecture, section 8: hitcount uses every row cell, so both isq_tff_p0 and isq_tff_p1, and
  names one reset cell.
- Architecture, section 2: a flip of a quasi-static stage is a fight between the cross-coupled
  pair and the NMOS network while PHI and PHIB conduct; a shortened window can leave it unfinished.
- Nothing in the plan would show it: gate-level simulation (section 8) has no partial levels, the
  reduced CI studies run p0 cells only (section 9), and the reset study (section 9.6) checks the
  release time, not the consumer's level.

**Rule.** RST is a data pin for the pin-phase rule: isq_rst's RST output and each consumer's RST
input get a phase in the rule table, and the generator checks RST edges like data edges. No
exemption by name for RST; RST_N, the asynchronous input of isq_rst, stays a level pin. A block
that resets cells of both variants takes the second variant's RST from the first through one more
stage on the other rail, so each RST net has consumers on one rail only. Assertion stays
asynchronous.

**Carried by.** The rule table (RST left ``level_pins`` in issue 2; its pin phases come with
isq_rst and the sequential cells), isq_rst, the block generator; shown by a generator test that refuses a p0 release into
a p1 consumer, and a transistor-level bench of the release into isq_tff_p1 with Q = 0, T = 1.
Pending: ``plan:case2:1``.


Case 2: critical charge depends on the receiving stage's old state
------------------------------------------------------------------

**Case.** A held output Q = 1, QB = 0 is struck and Q falls: both rails are low. The receiving
stage then has both NMOS networks off and, being quasi-static, keeps its old state. If the data
was constant, that old state is already right and no flip is seen; if the data has just changed
from 0 to 1, the old state is 0 and the same small charge gives a wrong bit.

**Against the plan.** Holds.

- isq_buf_p0's schematic: Q falls through the network gated by AB, QB through the one gated by
  A. With A = AB = low both are off, and only the cross-coupled sg13_lv_pmos pair decides.
- Architecture, section 2: the stage keeps its old state and only a ratioed fight flips it.
- Architecture, section 9.4 sweeps the pulse over the hold window but sets no data history, no
  receiver state and no polarity. A constant-data bench meets it, including the 2% check on the
  injected charge (the charge does enter), and reports too high a figure, or none.
- Q and QB each carry an sg13_lv_nmos drain and an sg13_lv_pmos drain, so a strike may remove or
  add charge at either value; a 0 raised to a 1 turns both networks on, and then the old state
  again weighs in the fight.

**Rule.** For each floating node: both held values, both previous states of the receiving stage
(equal to and opposite the new value, set by the preceding cycle's data), and both pulse
polarities; the least charge over all of them is the node's figure, with the combination that
gave it. A combination with no flip up to the bench's ceiling is listed as such, never as a
number.

**Carried by.** The critical-charge study and its test. Pending: ``plan:case2:2``.


Case 3: MTBF from a constant tau counts time with no gain
---------------------------------------------------------

**Case.** The synchroniser study fits tau and T_w and derives MTBF at f_op, but does not define
the resolving time. The usual choice, the half period, assumes gain throughout. These stages get
their gain from the power clock, which gives it only near the peak of PHI - PHIB; in hold the
nodes float. A constant tau over the half period overstates MTBF by many decades.

**Against the plan.** Holds, by arithmetic; not simulated.

- PHI - PHIB = -Vpc cos(2 pi f t) for the waveforms of architecture, section 3.
- Architecture, section 2: regeneration needs about 2 Vd + Vt, about 1.08 V with the section's
  0.35-0.37 V thresholds. At 1.2 Vpp that is -cos > 0.9: 2 acos(0.9) / 2 pi = 0.144 T, about
  144 ns of the 500 ns half period at 1 MHz.
- With an example tau of 10 ns: exp(500/10) against exp(144/10), a factor of about 3e15.
- The hand check tau = C / g_m tests tau, not the time that gain is present, so it agrees either
  way. The hand condition is a rough bound, not a measurement (devices near threshold still give
  some gain outside it); the time with useful gain is for the simulation to show.
- Architecture, section 9.5 already counts an invalid output at the sampling point as a failure;
  only the MTBF figure rests on the fit.

**Rule.** MTBF = 1 / (f_hit x f_op x W), W being the width of the input-time range, summed over
both old/new boundaries of a period, whose output is still not a valid dual-rail level at the
sampling point (the start of the evaluate window of the stage that samples isq_sync2's output).
Where W is too small to bisect, it is carried on from a measurable earlier point by the
small-signal growth of the resolving nodes' difference, simulated over the real half-cosine
clock. tau and T_w stay as a fit beside it, compared only.

**Carried by.** The synchroniser study, with the one-stage fault required to move W and MTBF.
Pending: ``plan:case2:3``.


Case 4: standby current read before the floating nodes drift
------------------------------------------------------------

**Case.** With the clock parked, the holding stages' rails float. Right after parking they are at
good levels and every source shows leakage only. Over a long beam-off period they drift; near
mid-rail an isq_olat input, supplied from VDD, conducts VDD to VSS, and an open QSECRL stage fed by
drifted rails conducts from PHI to PHIB. An early reading misses both.

**Against the plan.** Holds for the measurement: architecture, section 9.3 names park states,
corners and sources, but no time for the reading and no load on the stored bit, so a reading
taken just after parking meets it and is printed beside sg13g2_dfrbp_1's leakage. The size of the
later current is an estimate only: at mid-rail (0.6 V at tt) both sg13_lv_nmos and sg13_lv_pmos of
a CMOS input are about 0.24 V past a 0.36 V threshold; the direction and end point of the drift
are not known without simulation.

- In a park state with one rail high, the cells of one variant are open (design review, R1) and
  those of the other float; with both rails low, every stage floats.
- The retention time of each bit is in the same study, so the bench already runs to loss of the
  bit; the current must be read over that whole run.
- Seen in issue 2 (signoff ``logic`` on the extracted isq_buf_p0 at typ_1p20V_25C, PHI held at 0 V
  and PHIB at 1.2 V during hold): 450 ns into hold a held 1 reads 0.800 V and a held 0 0.418 V,
  from 1.011 V and 0.107-0.141 V at the end of evaluation; a data change during hold moved a held
  0 by about 0.13 V. The held rails move within the first half period already; the study's longer
  drift is not measured yet.

**Rule.** In every park state and corner of the study, with isq_olat as the load of the stored
bit: the current of each source (VDD, VSS, PHI, PHIB) is logged from parking until every floating
node has settled, and at least past the loss of the bit; the figures are the peak and the settled
value of each source, with their times and the retention time beside them.

**Carried by.** The standby and retention study, which needs isq_olat. Pending:
``plan:case2:4``.


Tests and runs by issue
-----------------------

Issue 2 (template, rule table, buffer, tap, fill):

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - rule table refuses a value just past each limit, a missing key, a garbled or missing file, the wrong kit (``nokit``)
     - tests/test_rules.py
   * - guard ring closed, at least ring.contacts_min contacts, no gap over ring.contact_gap_max; a ring with none is reported; a p+ ring never merges with the VDD rail
     - tests/test_pcells.py
   * - Q side left, QB side right, Activ of the two halves at least harden.s_qq apart; PHI on rail A for _p0, rail B for _p1
     - tests/test_pcells.py, tests/test_isq_buf.py (over nine sizings)
   * - _p1 schematic and Verilog generated from _p0; committed files current
     - tests/test_variants.py
   * - LEF pins on labelled metal, OBS the rest, size and site from the rule table
     - tests/test_lef.py
   * - signoff/isophase.toml current with the rule table; half-cosine edge against hand values
     - tests/test_config.py
   * - area report: kit LEF SIZE parser, area = width x height
     - tests/test_report.py
   * - drc, lvs, pex, lef, original, abutment, rebuilt (LEF), spec (rails bench) on all six cells
     - ``make``: signoff run signoff/isophase.toml

Issue 3 (shmoo and sizing study):

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - cascade judge: a working chain passes; a stuck stage, a pair with swapped sense, a chain one stage short fail; levels and the least difference just inside and just past; short, unequal, time-less or reversed output refused
     - tests/test_shmoo.py (test_working_chain_passes ... test_judge_refuses_short_or_garbled_output)
   * - ngspice output reader and run: missing column, non-number, short row, NaN, no file, an ngspice error, no ngspice on PATH all fail
     - tests/test_shmoo.py::test_read_wrdata, ::test_run_fails_on_an_ngspice_error, ::test_run_fails_without_ngspice
   * - f_max bisection: each rung as the boundary, lowest rung failing, one step short of deciding fails
     - tests/test_shmoo.py::test_fmax_bisection_boundaries, ::test_fmax_undecided_fails
   * - f_op: unequal f_max at the two corners in both orders gives the least; rounding just at and under a two-digit value
     - tests/test_shmoo.py::test_choose_f_op_least_in_both_orders
   * - levels: worst run in both orders, a run that did not cascade and crossed levels refused
     - tests/test_shmoo.py::test_propose_levels_*
   * - sizing rank: least f_max, then greatest, then area, in both orders
     - tests/test_shmoo.py::test_search_rank_least_then_greatest_then_area_in_both_orders
   * - R_CH at one point against the thesis's formula (section 3.1.3, equation 3.4) with K and V_th from a DC run of the same device
     - tests/test_shmoo.py::test_rch_against_thesis_formula (schematic chain, 1.8 Vpp, 40 MHz, tt: the network device in triode)
   * - C_L: extracted node capacitance against a hand sum
     - tests/test_shmoo.py::test_node_caps_hand_sum
   * - stale report or rule table: reduced run against reports/shmoo.csv, rule table against reports/shmoo_confirm.csv
     - tests/test_shmoo.py::test_compare_finds_stale_rows, ::test_check_operating_finds_a_stale_rule_table; ``make`` (shmoo-check)
   * - schematic sizes against the rule table and the recipe's fingers; finger counts at a row's limit
     - tests/test_isq_buf.py
   * - the chain passes at f_op and 1.5 f_op, levels included, at typ_1p20V_25C and slow_1p08V_125C on the extracted cells
     - ``make``: signoff benches shmoo_fop and shmoo_fop15 (spec rows shmoo_fop_pass, shmoo_fop15_pass)
   * - the signoff benches' figures against the study: the post-script judges signoff's own run with the study's judge
     - tests/test_shmoo.py::test_post_judges_a_signoff_run; signoff prints held1_min_v and held0_max_v beside reports/shmoo.csv's rows at the same points
   * - square clock against the half-cosine: the level bench with a 4.6 ns trapezoid clock, signoff logic's edge (compared only; it cascades at both corners, so the edge alone does not fail signoff ``logic``)
     - tests/test_shmoo.py::test_trapezoid_clock_edges_where_the_half_cosine_crosses_half; rows levels_square_clock of reports/shmoo_confirm.csv
   * - committed signoff benches current with the rule table; step_ns half the period to the ps
     - tests/test_config.py::test_committed_shmoo_benches_are_current, ::test_shmoo_benches_at_f_op_and_margin, ::test_step_is_half_the_power_clock_period
