* form bench of the sequential-cell study
* A template: isophase.studies.seqform fills each field written between two @ signs.
* The flip-flop under test (xff, a form of benches/seqform_cells.spice, _p0) runs one cycle of the
* sequence per power-clock period. Its data inputs come from isq_buf_p1 stages (the other phase),
* whose own inputs step between the rule table's levels in the middle of their hold windows.
* RST/RSTB is a full-swing pair that steps in the middle of the master's hold. Q/QB carry cl each
* and an isq_buf_p0 stage (the phase that samples a PHIB-stage output) with cl on each of its rails.
* Power clock PHI = Vpc/2 (1 - cos 2 pi f t) on net phi, PHIB = Vpc - PHI on net phib.
@HEADER@
@CELLS@
.param vpc=@VPC@ f=@F@ vddw=@VDD@ cl=@CL@

* Supplies and power clock
vvdd vdd 0 {vddw}
vvss vss 0 0
vphi phi 0 sin({vpc/2} {-vpc/2} {f} 0 0 90)
vphib phib 0 sin({vpc/2} {vpc/2} {f} 0 0 90)

* Reset pair and the drivers' inputs
@SOURCES@

* Drivers of the other phase
@DRIVERS@

* Flip-flop, loads and the sampling stage
@DUT@
clq q 0 {cl}
clqb qb 0 {cl}
xload q qb y yb phi phib vdd vss isq_buf_p0
cly y 0 {cl}
clyb yb 0 {cl}

* Transient and waveforms
.option klu method=gear reltol=1e-4
.control
save @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
wrdata seqform.txt @VECTORS@
quit
.endc
.end
