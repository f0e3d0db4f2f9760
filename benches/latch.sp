* latch bench of the isq_buf stage
* A template: isophase.studies.latch fills each field written between two @ signs. The stage is
* judged as a latch enabled by PHI.
* PHI and PHIB are held, not swept: PHI at vdd and PHIB at 0 V while the stage is open, the reverse
* while it holds, a step each, edges of @EDGE_NS@ ns. The sequence runs once with steps of each length
* (@STEP_NS@ ns: half a period at f_op, then latch.long_step_ns). A/AB step between the
* rule table's levels (highest 0, lowest 1) with the same edges, following the rule table's
* latch.sequence of [PHI, A] pairs. The latch model says Q = A while PHI is high, Q held while PHI
* is low. Q and QB are measured at latch.judge_at of every step and at its end, and the study's
* judge (isophase.studies.latch.judge) holds them to the levels.
@HEADER@
@CELLS@
.param vpc=@VDD@ lo={@LO@} hi={@HI@} cl=@CL@

* Supplies, held clock and inputs
vvdd vdd 0 {vpc}
vvss vss 0 0
vphi phi 0 pwl(@PWL_PHI@)
vphib phib 0 pwl(@PWL_PHIB@)
va a 0 pwl(@PWL_A@)
vab ab 0 pwl(@PWL_AB@)

* Cell and loads
@INSTANCE@
clq q 0 {cl}
clqb qb 0 {cl}

* Transient and judged instants
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@
@MEAS@
wrdata latch.txt v(q) v(qb) v(a) v(phi)
.endc
.end
