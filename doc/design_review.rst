Design review: cases of the second review (issue 7)
====================================================

Four cases against the plan, "isophase-sync-cells: architecture" (cited as *architecture* with its
section). Source of the circuit: "Methods for Designing Digital Circuits with Low-Power,
High-Speed Structures", KMITL doctoral thesis, 2008 (cited as *thesis*).

How each case was judged: by reading the plan, the thesis and the schematic of isq_buf_p0 against
the case. **Nothing was simulated** for any of the four; no ngspice run, no gate-level run. None of
the parts that the cases concern (isq_rst, isq_tff, isq_sync2, isq_olat, the block generator, the
studies) exists yet in issue 2, so each rule below is written into the part's specification
(docs/spec.md) and stands on signoff/pending until that part is built and the case is shown by a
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
