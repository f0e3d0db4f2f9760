* isq_buf_p0: single self-bias QSECRL buffer/inverter, Q = A, QB = !A.
* Source: Methods for Designing Digital Circuits with Low-Power, High-Speed Structures (KMITL
* doctoral thesis, 2008), section 4.1, figure 4.1 (b): the diodes of the QSECRL stage replaced by
* diode-connected MOS. Written as the source of truth; never derived from the layout.
* Charging path:    PHI -> diode sg13_lv_pmos (gate = drain) -> cross-coupled sg13_lv_pmos -> Q/QB
* Discharging path: Q/QB -> NMOS network (AB/A) -> diode sg13_lv_nmos (gate = drain) -> PHIB
* Sizes: from the shmoo sizing search with the latch bench (issue 4), wn/wp/wd_top/wd_bot = 4/0.3/1/4.75 um,
* ln/lp/ld_top/ld_bot = 0.13/0.6/0.13/0.2 um (rule table sizes.isq_buf); issue 3's were 4/0.3/1/16 um
* at 0.13 um, the pre-study's 4/0.5/4/8 um. Fingers (ng x finger width, as the
* recipe's finger count for each row, cells/isq_buf.recipe.py): wd_top 1 x 1 um, wp 1 x 0.3 um,
* wn 2 x 2 um, wd_bot 5 x 0.95 um.
* Ports: data, then the power-clock pins in rail order (rail A first), then the static rails.
* Inner pairs (X/XB): PQ/PQB (charging nodes), NQ/NQB (discharging nodes).
.subckt isq_buf_p0 A AB Q QB PHI PHIB VDD VSS
* charging diodes (wd_top)
XMPDQ  PQ  PQ  PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPDQB PQB PQB PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1
* cross-coupled pair (wp)
XMPQ   Q   QB  PQ  VDD sg13_lv_pmos w=0.3u l=0.6u ng=1
XMPQB  QB  Q   PQB VDD sg13_lv_pmos w=0.3u l=0.6u ng=1
* NMOS networks (wn): Q falls when AB is high, QB when A is high
XMNQ   Q   AB  NQ  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNQB  QB  A   NQB VSS sg13_lv_nmos w=4u l=0.13u ng=2
* recovering diodes (wd_bot)
XMNDQ  NQ  NQ  PHIB VSS sg13_lv_nmos w=4.75u l=0.2u ng=5
XMNDQB NQB NQB PHIB VSS sg13_lv_nmos w=4.75u l=0.2u ng=5
.ends isq_buf_p0
