Design review table
===================

This is the project's one review table. It holds every finding of "Design review of the
architecture" (R1-R10, the minor findings, L1-L2 of the review at the first landing and S1-S7 of the
review of the revised sequential cells), H3 and H5 of the review of the level contract and the four cases of the second review. Each row gives the failing case, its severity, the fix in the
plan ("isophase-sync-cells: architecture", cited by section) and the test or run that shows it, or
the signoff/pending row that stands for it until that test is built. The table covers the parts
built so far: the template, the buffer, the shmoo study, the characteriser, the own rule deck, the
sequential-cell form study and the SR flip-flop. Figures named here come from reports/shmoo.md,
reports/delay.md, reports/charz_time.csv, reports/seqform.md and reports/area.md, which name their
runs, and from the signoff run named in the row.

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
     - signoff ``logic`` passes on isq_buf_p0/p1 at typ_1p20V_25C and slow_1p08V_125C with the latch model, and ``liberty`` and ``arcs`` with the Liberty ``latch`` (enable PHI, setup/hold of A against PHI falling) in every ``make``. The latch bench (benches/latch_p0.sp, latch_p1.sp, generated from benches/latch.sp; spec rows latch_p0_pass, latch_p1_pass; isophase.studies.latch; tests/test_latch.py) holds PHI at vdd and PHIB at 0 V while it steps A/AB between the levels, and Q and QB follow A; held steps keep Q. The shmoo study's first sizing (4/0.3/1/16 um, L 0.13 um) failed it: a freshly held node did not flip when PHI stepped up, and a held 0 rose out of the levels within two steps. The bench joined the sizing search and the level closure of ``shmoo confirm``; the resized cell (L 0.6 um cross-coupled pair, then 2 um networks, 0.22 um recovering diodes and a capacitor on each output; reports/shmoo.md) passes with margins of 94-150 mV at tt and 22-31 mV at ss 125 C. The flip-flop isq_srff_p0/p1 (``ff`` on PHI falling): signoff ``logic`` passes at typ_1p20V_25C and fails at slow_1p08V_125C, where a held 0 reaches 0.423-0.466 V against 0.41 V and a held 1 0.643 V against 0.67 V after its 586-591 ns steps with PHI held high (pending ``isophase:logic:isq_srff_*/slow_1p08V_125C/*``; CI run at 3584554). Its held-clock bench (benches/hold_p0.sp, hold_p1.sp, generated from benches/hold.sp; spec rows hold_p0_pass, hold_p1_pass; isophase.studies.hold; tests/test_hold.py) holds PHI high and PHIB low, and the reverse, while S/SB and R/RB step at the levels and RST/RSTB full swing, and judges Q/QB against the flip-flop model; signoff's runs pass, and on the extracted isq_srff_p0 at the bench's own long steps it passes at tt with 144 mV and misses at ss 125 C by 70 mV with 2 us steps (``python -m isophase.studies.hold``). The first three sizings of the sequential-cell study did not decide from inputs at the levels on this bench at all (Q never set); the study then took the bench into its search (reports/seqform.md).
     - built; isq_srff misses at ss 125 C (pending rows)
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
     - signoff ``rebuilt`` pairs lef/*.lef with build/lef/*.lef and lib/*.lib with build/lib/*.lib in every ``make``. [[fault]] lib_edit_2pct: tests/faults/lib_edit_2pct.patch (generated by tests/faults/lib_edit_2pct.py) raises one committed delay of lib/isophase_typ_1p20V_25C.lib by 2%; signoff ``faults`` shows ``rebuilt`` failing on it. tests/test_faults.py: the patch applies to the committed tree and is its generator's.
     - built
   * - R7
     - CI budget stated on the wrong core count.
     - serious
     - 60 min on 2 cores (taskset -c 0,1), stage shares (section 11).
     - .ci/run prints each stage's wall time; reports/ci-time.md (2-core run). Share test of the characteriser: R10.
     - built
   * - R8
     - Every study as a signoff bench at every corner is past the bench time limit.
     - serious
     - Full studies by ``make studies``, committed CSV, reduced form in CI (section 9).
     - Shmoo: ``make studies`` runs the full study; ``make`` runs ``shmoo-check`` (``python -m isophase.studies.shmoo check``: typical corner at f_op and margin x f_op against reports/shmoo.csv, rule table against reports/shmoo_confirm.csv); tests/test_shmoo.py::test_compare_finds_stale_rows, ::test_check_operating_finds_a_stale_rule_table. Only the shmoo's limit (chain passes at f_op and 1.5 f_op) is a signoff bench (shmoo_fop, shmoo_fop15), two runs a corner. Sequential-cell study: ``make studies`` runs it in full; ``make`` runs ``seqform-check`` (the chosen sizing of the SR and the T flip-flop at tt and f_op against reports/seqform_forms.csv, and the rule table's sizes against the search's best row in reports/seqform_search.csv); tests/test_seqform.py::test_a_rule_table_off_the_search_best_is_stale. Other studies: pending ``plan:review:R8``.
     - shmoo and sequential-cell study built; other studies not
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
     - ``make charz-time`` (``taskset -c 0,1``) writes reports/charz_time.csv, the characteriser's time a cell and corner on 2 cores, which ``python -m isophase.charz`` also prints on every run; tests/test_charz.py::test_projected_time_of_the_planned_library_fits_its_share holds the planned library (rule table ci.planned_bases x 2 variants x ci.planned_corners) to ci.share_charz_min; ::test_projection_just_past_the_share_fails. The run committed with d42a626 projected 18.3 min; the run at commit d46f1e7 of the same characteriser 26.5 min, over the 20 min share (reports/charz_time.csv, reports/ci-time.md), so the share test is a listed miss (pending ``check:test:charz_share``).
     - built; share not met in the run at d46f1e7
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
     - built
   * - minor: VDD above 1.2 Vpp
     - With VDD below Vpc the wells forward-bias in the shmoo above the nominal Vpc.
     - minor
     - VDD = max(vdd, Vpc), printed with each point (section 9.1).
     - isophase.studies.shmoo.Point.vdd; the VDD column of reports/shmoo.md; tests/test_shmoo.py::test_deck_fills_every_field_and_stage_parity (1.5 Vpp at ss gives VDD 1.5 V; 1.08 Vpp at tt gives 1.2 V).
     - built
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
     - [[fault]] sr_swap_cell: tests/faults/sr_swap_cell.patch (generated by tests/faults/sr_swap_cell.py; tests/test_faults.py keeps it current) swaps S with R and SB with RB on the master's network gates in cells/isq_srff_p0.spice and in the network table of cells/isq_srff.recipe.py; its build is ``make redraw-isq_srff_p0``, which draws and extracts isq_srff_p0 alone, and signoff ``logic`` must fail. Result in the row of S3.
     - built
   * - L1
     - Provisional levels (0.30/0.70 vdd) lie outside what a diode-bounded stage holds; levels written from the chain alone pass by construction.
     - serious
     - A level pair enters the rule table only with two runs: the chain inside it over the hold window at f_op at every signed corner, and a buffer driven exactly at the highest 0 and lowest 1 resolves (section 3).
     - ``python -m isophase.studies.shmoo confirm``: the chain's held envelope at f_op and 1.5 f_op at both signed corners gives the pair (first run); the level bench, stage 1 driven exactly at it (the worse polarity each way, flipping every cycle), must cascade at both corners and both frequencies before the pair is written (second run); reports/shmoo.md. The sizing search requires the same closure at every f_max it reports. signoff benches shmoo_fop and shmoo_fop15 judge the chain with the levels in every ``make``. A third run follows: the latch bench at the pair, whose held values, latch.margin_min_mv further out, widen it until it holds them (``shmoo confirm``'s level closure; the chain gave 0.27/0.61 vdd, the latch bench 0.38/0.61 vdd). signoff ``logic`` passes at both corners with them. The level bench's outputs do not stay inside the levels over the hold window except at tt f_op (pending ``plan:levels:closure``).
     - built, with one open row
   * - L2
     - Two review tables (docs/review.md, doc/design_review.rst) and two document folders.
     - minor
     - One table in doc/design_review.rst; doc/ holds the specification notes (section 12).
     - This table; docs/review.md and docs/ removed, the specification notes moved to doc/spec.md.
     - built
   * - S1
     - A latch that loads the state gates G/GB from the stage's own output around the PHI trough shares charge with a floating node: at ss a one-cycle set leaves G/GB 28 mV apart.
     - serious
     - The latch loads G/GB from the PHIB stage's Q/QB, which that stage drives around the PHI trough (section 5).
     - The sequential-cell form study (``python -m isophase.studies.seqform``; benches/seqform.sp, benches/seqform_cells.spice): the form bench judges G/GB inside the levels at the latch's closing after every judged cycle, among them a one-cycle set, a one-cycle reset and the two-cycle reset, for the SR and the T flip-flop at tt 25 C and ss 125 C, f_op and 1.5 f_op, with the plain form run beside it; results in reports/seqform.md (Forms). The search ranked the plain form first, so isq_srff is drawn without a latch and has no G/GB. Its schematic and its extracted netlist run on the same bench (``python -m isophase.studies.seqform drawn``; reports/seqform.md, The drawn cell): at f_op the extracted cell passes with 91 and 7 mV (isq_srff_p0, tt and ss), against 73 and 54 mV for its schematic, after the layout moved the master nodes off the outputs (the first drawing coupled MB to Q and M to QB by 2.9 and 2.3 fF and missed by 630 mV). The judge: tests/test_seqform.py::test_state_pair_counts_at_the_closing_instant_only.
     - built (study); misses at 1.5 f_op pending ``miss:seqform:*``
   * - S2
     - A latch open around the PHI peak races in the T flip-flop; SR benches alone pass it.
     - serious
     - No peak-window latch; the form is proven on the SR and the T flip-flop together (section 5).
     - The form bench's T flip-flop sequence holds T = 1 for six cycles and again after a reset, at both signed corners, f_op and 1.5 f_op, for both forms; every search sizing is ranked over both cells (reports/seqform.md). The judge's missed toggle: tests/test_seqform.py::test_missed_toggle_fails.
     - built (study)
   * - S3
     - A one-stage cell with latch transistors holds two state variables, which neither a PHI latch nor an ``ff`` describes.
     - serious
     - Q comes from a PHIB stage, so the ``ff`` model on PHI falling fits (section 3).
     - isq_srff takes Q from its PHIB stage and is a Liberty ``ff`` with clocked_on "!PHI" (src/isophase/charz.py, liberty.py; tests/test_liberty.py::test_ff_group_and_arcs_read_back, ::test_next_state_parses_as_opensta_reads_it). signoff ``liberty`` passes on both variants at both corners; ``arcs`` passes every delay, slew, setup and leakage item of isq_srff and fails the holds of S and RST, which signoff finds about 5% optimistic, RB's pin capacitance, and in the CI run at 6bb6a79 one near-zero supply energy (isq_srff_p1, Q, ss) that had passed at 8ba0bf4 (pending ``isophase:arcs:isq_srff_*``); ``logic`` passes at tt and fails at ss (row R1). The [[fault]] sr_swap_cell is caught by ``logic``.
     - built; holds and one capacitance pending
   * - S4
     - The critical-charge sweep over the hold window misses G/GB, which float from the latch's closing through the master's evaluation.
     - serious
     - Each node swept over its own undriven interval from the bench, with a strike on G/GB mid-evaluate (section 9.4).
     - Pending ``plan:review:S4`` with ``plan:study:qcrit``.
     - not built
   * - S5
     - A swap of the latch gates alone passes the SR function benches and the diode check.
     - minor
     - A second phi_swap patch on isq_srff swaps only the latch gates; the own deck must catch it.
     - The sequential-cell study chose the plain form (rule table sizes.isq_srff.form, reports/seqform.md), so isq_srff has no latch devices (roles.isq_srff.latch is empty) and no latch-gate swap can be planted on it; the phi_swap_latch fault of the plan is not built for that reason. The own deck's latch-role check that such a fault would have to pass is built: each device of roles.BASE.latch must have its gate on the rail of its pin in the variant, and PHI or PHIB on any gate that no role lists fails (tests/test_deck.py::test_latch_gate_on_the_other_rail, ::test_latch_gate_on_vdd, ::test_power_clock_on_a_gate_that_no_role_lists, with drawn cases that hold a latch device).
     - built (deck check); fault not applicable to the plain form
   * - S6
     - A junction capacitor's leakage bounds parked retention, whatever its size.
     - minor
     - Stated beside the capacitor rule; the retention study reports it.
     - Pending ``plan:review:S6`` with ``plan:study:standby``. isq_srff's capacitors are the kit's dpantenna (p+ diffusion in the NWell), and its schematic says beside them that their leakage bounds parked retention; the retention study states that junction's leakage.
     - not built
   * - S7
     - The capacitor rule banned a MOS capacitor on a rail while allowing a junction capacitor to the well.
     - minor
     - Only a capacitor whose second terminal is a well is used, because the rails connect to wells and taps only (section 5).
     - The own deck extracts the kit's dpantenna and checks roles.BASE.capacitors: each capacitor joins exactly its node and the NWell tied to VDD, and a diode device that no role lists fails (tests/test_deck.py::test_capacitor_joining_its_node_to_a_second_net, ::test_capacitor_in_a_well_not_tied_to_vdd, ::test_capacitor_that_no_role_lists; the clean capacitor case passes). The rule table's loader refuses a role that the schematic wires otherwise (tests/test_rules.py::test_roles_must_match_the_schematic). isq_srff_p0/p1 pass it in every ``make`` (``make deck``).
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
   * - H3
     - A lightly loaded stage does not flip after a run of equal bits.
     - serious
     - Output capacitors; 0.16-0.2 um networks, whose lower threshold flips stages before the clock's peak.
     - heldrun_* rows, nominal and in 8 mismatch samples; the sizing search gates on both.
     - built
   * - H5
     - An RST edge in the master's hold loses a flipping output.
     - serious
     - Not met: RST edges only inside the RST window after the PHI trough (doc/spec.md).
     - heldrun_rst_p0/p1 pending; heldrun_rstwin_p0/p1 pass.
     - built

Design review: cases of the second review
==========================================

Four cases against the plan, "isophase-sync-cells: architecture" (cited as *architecture* with its
section). Source of the circuit: "Methods for Designing Digital Circuits with Low-Power,
High-Speed Structures", KMITL doctoral thesis, 2008 (cited as *thesis*).

How each case was judged: by reading the plan, the thesis and the schematic of isq_buf_p0 against
the case. **Nothing was simulated** for any of the four; no ngspice run, no gate-level run. None of
the parts that the cases concern (isq_rst, isq_tff, isq_sync2, isq_olat, the block generator, the
studies) existed when the cases were judged, so each rule below is written into the part's specification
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
  ``[cells] level_pins`` listed it until the template's landing removed it. A generator that honours the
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

**Carried by.** The rule table (RST has left ``level_pins``; its pin phases come with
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
- Seen in signoff ``logic`` on the first extracted isq_buf_p0, drawn at the template's sizing
  before the shmoo study resized it (typ_1p20V_25C, PHI held at 0 V and PHIB at 1.2 V during
  hold): 450 ns into hold a held 1 reads 0.800 V and a held 0 0.418 V, from 1.011 V and
  0.107-0.141 V at the end of evaluation; a data change during hold moved a held 0 by about
  0.13 V. The held rails move within the first half period already; the study's longer
  drift is not measured yet.

**Rule.** In every park state and corner of the study, with isq_olat as the load of the stored
bit: the current of each source (VDD, VSS, PHI, PHIB) is logged from parking until every floating
node has settled, and at least past the loss of the bit; the figures are the peak and the settled
value of each source, with their times and the retention time beside them.

**Carried by.** The standby and retention study, which needs isq_olat. Pending:
``plan:case2:4``.


Tests and runs by part
----------------------

Template, rule table, buffer, tap and fill:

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

Shmoo and sizing study:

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

Characteriser, the buffer's Liberty and the Verilog specify blocks:

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - delay at the library's thresholds on a synthetic ramp and an RC edge against the hand values (10 ns; tau ln 2, tau ln 4); a rising edge never read as falling; a waveform that never crosses fails; crossings before the event not counted
     - tests/test_charz.py::test_delay_on_a_ramp_is_the_hand_value, ::test_delay_on_an_rc_edge_is_tau_ln2, ::test_a_rising_edge_is_never_read_as_a_falling_one, ::test_a_waveform_that_never_crosses_fails, ::test_delay_counts_only_crossings_after_the_event
   * - bisection (setup, hold, pulse width): a boundary just inside and just past its count; no boundary inside fails
     - tests/test_charz.py::test_bisection_*
   * - charge over swing less the standing current against a hand value
     - tests/test_charz.py::test_charge_less_standing_current
   * - input edge: the [models] waveform scaled to the slew, 50% at the event; slew index against the half-cosine's hand value; a missing or garbled waveform fails
     - tests/test_charz.py::test_input_edge_*, ::test_slew_index_*, ::test_waveform_missing_or_garbled_fails
   * - one PHI -> Q delay against a second simulation: the last stage of the shmoo chain at f_op, same slew and load (schematic netlist)
     - tests/test_charz.py::test_phi_to_q_delay_against_the_shmoo_chain
   * - every delay, slew, setup, hold, pin capacitance, leakage and energy of isq_buf_p0/p1 at tt and ss simulated again
     - ``make``: signoff ``arcs`` (113 items); ``liberty`` (OpenSTA, Yosys, pins, area, senses, specify ranges); ``logic``
   * - PHI min_pulse_width_high: not simulated by signoff (its note); stands on the characteriser's bisection alone
     - not compared; pending ``check:charz:min_pulse_width``
   * - Liberty writer: round trip; a garbled table, a missing arc, a non-number, a missing input capacitance refused by name; nothing written over a good file
     - tests/test_liberty.py
   * - specify block from the committed Liberty: middle grid point, $setuphold with a negative hold, behaviour text untouched, iverilog compiles it; committed Verilog current
     - tests/test_specify.py
   * - latch bench: model, judge just inside and past a level, greater held 0 in both orders, a flipped output and a short run fail, racing sequence refused; long steps cover signoff's step from the Liberty
     - tests/test_latch.py
   * - sizing search with the latch bench and gate lengths; resumed rows judged again against the margin
     - tests/test_shmoo.py::test_search_rank_*, ::test_search_resume_judges_latch_margin_again_and_skips_seen
   * - R6 and R10
     - rows R6 and R10 above

The project's own rule deck, rules/isophase.lydrc:

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - the deck clean on every drawn cell (isq_buf_p0/p1, isq_tap, isq_fill1/2/4)
     - ``make`` (``make deck``: ``python -m isophase.deck --all``, before ``signoff run``)
   * - each rule at its limit passes and 5 nm (the kit's grid) past it fails: Activ distance of a pair at harden.s_qq and under it; largest contact gap at ring.contact_gap_max and over it; ring.contacts_min contacts and one fewer; a ring cut 5 nm open (p+ and n+); a foreign Metal2 at rails.clock.keepout and under it; prBoundary 5 nm taller or wider; the VDD rail 5 nm narrower
     - tests/test_deck.py on drawn cases (tests/cases/deck_cases.py)
   * - the separation rule with one pair at two unequal distances, in both orders, reports the nearer with its place; the gap rule with two gaps over the limit, in both orders, reports the larger
     - tests/test_deck.py::test_separation_reports_the_nearer_of_two_distances, ::test_contact_gap_reports_the_larger_of_two
   * - pairs found through connectivity: an unlabelled X/XB pair found by matching the extracted netlist to the schematic
     - tests/test_deck.py::test_separation_finds_unlabelled_pairs_through_the_netlist
   * - PHI/PHIB per variant: rail labels of the other variant; each rail and each clock net on the diodes of its role; VDD/VSS on a transistor source fails a logic cell, not an interface cell
     - tests/test_deck.py::test_rail_labels_of_the_other_variant, ::test_supply_use_in_logic_cells_only
   * - a missing layout or schematic, a garbled rule table or schematic, a cell in no list, a crashing deck, a report without its closing line or with a line it can't read: each fails, never passes
     - tests/test_deck.py::test_missing_*, ::test_garbled_*, ::test_cell_in_no_list_fails, ::test_crashing_deck_fails, ::test_report_reader_refuses
   * - the three faults of section 7, each a patch of cells/isq_buf.recipe.py that redraws isq_buf_p0 only: guard_ring_contact (every contact of the p+ ring deleted), qq_separation (NQ Activ drawn on to harden.s_qq - 5 nm from NQB), phi_swap (isq_buf_p0 drawn as p1)
     - ``make``: signoff ``faults`` ([[fault]] entries with command = the deck, says = the rule's message); tests/test_faults.py (each patch applies and says it is a deliberate test bug)

The sequential-cell form study, isophase.studies.seqform:

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - judge: a clean synthetic run passes at its distance to the levels; a stuck output, a swapped pair, a missed set, a missed toggle and a G/GB pair outside the levels at the latch's closing each fail; a rail 1 mV inside and 1 mV past each level; the lesser of the Q/QB and G/GB margins in both orders; the window's ends and the closing instant alone count
     - tests/test_seqform.py::test_clean_run_*, ::test_stuck_output_fails, ::test_swapped_pair_fails, ::test_missed_set_fails, ::test_missed_toggle_fails, ::test_state_pair_counts_at_the_closing_instant_only, ::test_q_counts_over_the_hold_window_only, ::test_a_rail_just_past_its_level_*, ::test_run_margin_is_the_lesser_*
   * - a missing column, a truncated run, a time column that steps back, a missing or short ngspice output, a vector written twice, a template field left unfilled: each fails
     - tests/test_seqform.py::test_unusable_run_is_a_study_error, ::test_missing_or_short_wrdata_is_a_sim_error, ::test_a_template_field_left_unfilled_is_refused
   * - next-state functions against a written table (set wins, RST wins); a garbled sequence refused
     - tests/test_seqform.py::test_expected_follows_the_written_table, ::test_garbled_sequence_is_a_study_error
   * - search: the least of unequal corner margins in both orders; a sizing over the area bound listed and never run or ranked; no rankable sizing fails; a rule table off the search's best is stale
     - tests/test_seqform.py::test_search_folds_the_least_margin_*, ::test_a_rule_table_off_the_search_best_is_stale
   * - one Q/QB margin of the chosen SR sizing against ngspice's own measurement of the same hold window in the same run (within 2 mV), and the run's margin against a second simulation of the same bench with trapezoidal integration and a quarter of the step ceiling (within 5 mV of reports/seqform_forms.csv)
     - tests/test_seqform.py::test_q_margin_equals_the_measured_margin, ::test_margin_from_a_finer_trapezoidal_run_agrees_with_the_committed_one
   * - report written from the committed runs and equal to reports/seqform.md; a missing run file, a failed run and a file without its run line refused
     - tests/test_seqform_report.py
   * - CI comparison: a margin 0.1 mV inside and past shmoo.check_tol_v of the committed one, another verdict, a point not committed, a failed run
     - tests/test_seqform.py::test_compare_finds_stale_rows
   * - area estimate against a hand sum of the footprints; the output stage's diodes equal the buffer's sizes; the drivers' input levels counted from the latch's closing instant
     - tests/test_seqform.py::test_area_estimate_against_a_hand_sum, ::test_output_stage_diodes_are_the_buffers, ::test_input_levels_count_from_the_closing_instant_to_the_end_of_evaluation
   * - the chosen sizing at tt and f_op against reports/seqform_forms.csv
     - ``make`` (``make seqform-check``)
   * - devices simulated with the finger counts that the isq_srff recipe draws; a sizing it cannot draw listed and never run; the held-clock runs in the search's fold, and the start's held-clock claim
     - tests/test_seqform.py::test_finger_counts_are_the_templates, ::test_an_undrawable_width_is_listed_never_run, ::test_search_folds_the_least_margin_*, ::test_held_clock_run_of_the_start_passes_and_a_strong_pair_fails
   * - the drawn cell's schematic and extracted netlist in the form bench in place of the study's form
     - tests/test_seqform.py::test_drawn_cell_stands_in_for_the_form; reports/seqform.md (The drawn cell)

The SR flip-flop isq_srff:

.. list-table::
   :header-rows: 1

   * - what
     - shown by
   * - drc, lvs, pex, lef, original, abutment with every other cell; the own deck clean (rings, s_qq per pair, diodes of both stages on their rails, capacitor roles)
     - ``make``: signoff run, ``make deck``
   * - series-parallel network PCell: a series pair, a parallel pair and a three-device network read back from the GDS with the right devices and nets; a pin the cell lacks fails by name
     - tests/test_pcells.py
   * - the recipe at the current and earlier sizes matches a schematic of those sizes in the own deck; sizings it cannot draw clean refused by size; extracted coupling of M to QB and MB to Q under 0.3 fF, M and MB to each clock rail under 0.6 fF and within 0.1 fF of each other
     - tests/test_isq_srff.py
   * - every data pin has a phase (RST and RSTB included), roles match the schematic
     - tests/test_rules.py::test_a_pin_without_a_phase_fails_by_name, ::test_roles_must_match_the_schematic
   * - Verilog model against the next-state table, 16 state and input combinations a variant, held with PHI high and after PHI falls; a patched model where set wins over RST fails
     - tests/test_models.py; [[fault]] srff_model_set_wins
   * - held-clock bench: flip-flop model, judge at and just past each level, the worse of two misses in both orders, a short or garbled run fails, judged values against the deck's own ``meas`` in the same run; its long steps cover the flip-flop's signoff step from lib/
     - tests/test_hold.py; signoff spec rows hold_p0_pass, hold_p1_pass
   * - ``ff`` Liberty, specify block with edge-sensitive paths; one PHI -> Q delay and one setup of S against a plain ngspice deck; the step rounds settle where a longer step asks for a shorter one
     - tests/test_charz.py::test_ff_phi_to_q_delay_against_a_plain_deck, ::test_ff_setup_of_s_against_a_plain_deck, ::test_step_rounds_settle_where_a_longer_step_asks_for_a_shorter_one; tests/test_liberty.py; tests/test_specify.py
   * - logic, liberty and arcs at tt and ss
     - ``make``: signoff run (rows R1 and S3)
   * - S and R swapped in the schematic and the recipe together
     - [[fault]] sr_swap_cell, caught by ``logic``
   * - area per stored bit beside sg13g2_dfrbp_1
     - reports/area.md; tests/test_report.py::test_gds_size_and_area
