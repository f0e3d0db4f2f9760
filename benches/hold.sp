* held-clock bench of the isq_srff flip-flop
* A template: isophase.studies.hold fills each field written between two @ signs. The cell is
* judged as a flip-flop on the falling edge of PHI.
* PHI and PHIB are held, not swept: PHI at vdd and PHIB at 0 V, or the reverse, a step each, edges
* of @EDGE_NS@ ns. The sequence runs once with steps of each length (@STEP_NS@ ns: half a period at
* f_op, then hold.long_step_ns). S/SB and R/RB step between the rule table's levels (highest 0,
* lowest 1), RST/RSTB between 0 and vdd, with the same edges, following the rule table's
* hold.sequence of [PHI, S, R, RST] rows, so they also move while PHI is held high. The model says
* Q takes !RST & (S | (!R & Q)) when PHI falls and holds otherwise. Q and QB are measured at
* latch.judge_at of every step and at its end, and the bench's judge (isophase.studies.hold.judge)
* holds them to the levels.
@HEADER@
@CELLS@
.param vpc=@VDD@ lo={@LO@} hi={@HI@} cl=@CL@

* Supplies, held clock and inputs
vvdd vdd 0 {vpc}
vvss vss 0 0
@SOURCES@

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
wrdata hold.txt v(q) v(qb) v(s) v(r) v(rst) v(phi)
.endc
.end
