* isq_buf_p0 schematic
* Ports: data, then the power-clock pins in rail order (rail A first), then the static rails.
.subckt isq_buf_p0 A AB Q QB PHI PHIB VDD VSS
* single self-bias QSECRL buffer, Q = A, QB = !A
* The stage is figure 4.1 (b) of "Methods for Designing Digital Circuits with Low-Power,
* High-Speed Structures" (KMITL doctoral thesis, 2008), section 4.1, with diode-connected MOS in
* place of the diodes. This netlist is the source of truth and is never derived from the layout.
* Sizes come from the shmoo sizing search with the latch bench and the held-run chains, nominal and
* in mismatch samples (reports/shmoo.md), rule table sizes.isq_buf:
* wn/wp/wd_top/wd_bot = 2/0.4/1/4.75 um, ln/lp/ld_top/ld_bot = 0.16/0.7/0.13/0.22 um, q_area 6 um2.
* Earlier sizings were 2/0.3/1/4.75 um at 0.13/0.6/0.13/0.22 um with 6 um2, 4/0.3/1/4.75 um at
* 0.13/0.6/0.13/0.2 um without capacitors, 4/0.3/1/16 um at 0.13 um, and 4/0.5/4/8 um in the
* pre-study.
* Fingers (ng x finger width) are the recipe's counts for each row (cells/isq_buf.recipe.py):
* wd_top 1 x 1 um, wp 1 x 0.4 um, wn 1 x 2 um, wd_bot 5 x 0.95 um.
* inner pairs PQ/PQB (charging), NQ/NQB (discharging)
* charging diodes (wd_top), PHI to PQ
XMPDQ  PQ  PQ  PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPDQB PQB PQB PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1
* cross-coupled pair (wp), PQ to Q
XMPQ   Q   QB  PQ  VDD sg13_lv_pmos w=0.4u l=0.7u ng=1
XMPQB  QB  Q   PQB VDD sg13_lv_pmos w=0.4u l=0.7u ng=1
* NMOS networks (wn at ln): Q falls when AB is high, QB when A is high. At 0.16 um their threshold
* is lower than at the least length, so that a stage flips ahead of its clock's peak in the
* mismatch samples of the held-run chains.
XMNQ   Q   AB  NQ  VSS sg13_lv_nmos w=2u l=0.16u ng=1
XMNQB  QB  A   NQB VSS sg13_lv_nmos w=2u l=0.16u ng=1
* recovering diodes (wd_bot), NQ to PHIB
XMNDQ  NQ  NQ  PHIB VSS sg13_lv_nmos w=4.75u l=0.22u ng=5
XMNDQB NQB NQB PHIB VSS sg13_lv_nmos w=4.75u l=0.22u ng=5
* junction capacitors on Q/QB (q_area 6 um2 each): p+ diffusion in the NWell, the kit's dpantenna,
* cathode on the well, drawn 2.18 um long to fill the n+ ring's height (cells/isq_buf.recipe.py).
* They hold each output's charge against the coupling of an input edge through the network's gate,
* so that a lightly loaded stage flips after a run of equal bits (held-run bench heldrun_light).
XCQ    Q   VDD dpantenna w=2.75u l=2.18u
XCQB   QB  VDD dpantenna w=2.75u l=2.18u
.ends isq_buf_p0
