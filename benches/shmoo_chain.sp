* shmoo chain of isq_buf stages
* A template of the shmoo and sizing study: isophase.studies.shmoo fills each field written
* between two @ signs. The stages alternate _p0 and _p1.
* Power clock PHI = Vpc/2 (1 - cos 2 pi f t) on net phi (rail A), PHIB = Vpc - PHI on net phib
* (rail B). VDD = max(corner vdd, Vpc) on the wells and rings, cl on every rail of every stage.
* Stage 1 is driven by a dual-rail PWL input (a0, a0b) whose edges lie in stage 1's hold window.
* The clock sources are sin() sources (the half-cosine). A comparison run may replace them by
* trapezoids with short edges (isophase.studies.shmoo.Point.edge_ns).
* In study runs stage 3 carries the probes of the R_CH figure (device currents of its networks
* and pairs).
@HEADER@
@CELLS@
.param vpc=@VPC@ f=@F@ vddw=@VDD@ cl=@CL@

* Supplies, power clock and input
vvdd vdd 0 {vddw}
vvss vss 0 0
vphi phi 0 @PHI@
vphib phib 0 @PHIB@
va a0 0 pwl(@PWL_A@)
vab a0b 0 pwl(@PWL_AB@)

* Stages and loads
@STAGES@

* Transient and waveforms
* Allow 500 operating-point iterations and source steps: with the default 100, KLU does not find
* the operating point of the extracted chain at ss -40 C.
.option klu method=gear reltol=1e-4 itl1=500 itl6=500
.control
save @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
@LETS@
set wr_singlescale
set wr_vecnames
wrdata chain.txt @VECTORS@
quit
.endc
.end
