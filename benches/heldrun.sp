* held-run bench of isq_buf and isq_srff
* A template: isophase.studies.heldrun fills each field written between two @ signs. The bench
* shows whether a stage flips after a run of equal bits, at the load that the bench names.
* Power clock PHI = Vpc/2 (1 - cos 2 pi f t) on net @NET_A@ (rail A) and PHIB = Vpc - PHI on net
* @NET_B@ (rail B), each through @CLOCK_OHM@ ohm. Each cell's PHI and PHIB pins sit on the rails
* that its variant names. Data sources step full swing (0 and vdd) through @INPUT_OHM@ ohm, with
* edges of @EDGE_NS@ ns in the middle of the driven stage's hold; RST/RSTB steps full swing from
* ideal sources, at the flip-flop's PHI trough unless the bench names other times. Every output pair
* carries its follower's pins and a wire on each rail.
* The study's judge (isophase.studies.heldrun.judge) takes the sign of Q - QB of each judged
* stage shortly before the end of its valid window.
@ABOUT@
@HEADER@
@CELLS@
.param vpc=@VDD@ f=@F@ lo={@LO@} hi={@HI@} rclk=@CLOCK_OHM@ rin=@INPUT_OHM@

* Supplies, power clock and the levels of held inputs
vvdd vdd 0 {vpc}
vvss vss 0 0
vphi clk_a 0 @PHI@
rphi clk_a @NET_A@ {rclk}
vphib clk_b 0 @PHIB@
rphib clk_b @NET_B@ {rclk}
vlo lo 0 {lo}
vhi hi 0 {hi}

* Data and reset sources
@SOURCES@

* Stages, wires and followers
@STAGES@

* Transient and waveforms
.option klu method=gear reltol=1e-4
.control
save @VECTORS@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
* Print times to 12 digits, since the steps at a 0.1 ns RST edge lie closer than the default 9 resolve.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata heldrun.txt @VECTORS@
quit
.endc
.end
