* isq_srff_p0 schematic
* Ports: data pairs, then the power-clock pins in rail order (rail A first), then the static rails.
.subckt isq_srff_p0 S SB R RB RST RSTB Q QB PHI PHIB VDD VSS
* QSECRL SR flip-flop with reset, Q+ = !RST & (S | (!R & Q)), set wins over reset R, RST wins over both
* Equation 5.1 of "Methods for Designing Digital Circuits with Low-Power, High-Speed Structures"
* (KMITL doctoral thesis, 2008), with RST added. This netlist is the source of truth and is never
* derived from the layout.
* Form and sizes are the sequential-cell study's choice, rule table sizes.isq_srff (reports/seqform.md):
* the plain two-stage form, stacks in data_high order. The master stage evaluates on PHI from S, R and
* RST and from the state Q/QB. The output stage is the buffer's circuit on PHIB and drives Q/QB from
* M/MB, so Q changes when PHI falls. Its diodes and capacitors have sizes of their own, the keys
* out_top_w/l, out_bottom_w/l and out_q_area. RST/RSTB is a static full-swing pair, sampled like data.
*
* Master stage on PHI
* charging diodes (top_w 2 um at top_l 0.13 um), PHI to PM/PMB
XMPDM  PM  PM  PHI VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMPDMB PMB PMB PHI VDD sg13_lv_pmos w=2u l=0.13u ng=2
* cross-coupled pair (pair_w 0.4 um at pair_l 3 um), PM to M
XMPM   M   MB  PM  VDD sg13_lv_pmos w=0.4u l=3u ng=1
XMPMB  MB  M   PMB VDD sg13_lv_pmos w=0.4u l=3u ng=1
* MB network (net_w 1 um): MB falls on (S | (RB & Q)) & RSTB, S and RB nearest MB, the
* state and RSTB nearest the recovering diode
XMNB4  MB  S    XB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNB3  MB  RB   XB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNB2  XB2 Q    XB1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNB1  XB1 RSTB NMB VSS sg13_lv_nmos w=1u l=0.13u ng=1
* M network (net_w 1 um): M falls on RST | (SB & (R | QB))
XMNA1  M   RST  NM  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNA4  M   SB   XA1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNA3  XA1 R    NM  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNA2  XA1 QB   NM  VSS sg13_lv_nmos w=1u l=0.13u ng=1
* recovering diodes (bottom_w 9.5 um at bottom_l 0.39 um), NM/NMB to PHIB
XMNDM  NM  NM  PHIB VSS sg13_lv_nmos w=9.5u l=0.39u ng=5
XMNDMB NMB NMB PHIB VSS sg13_lv_nmos w=9.5u l=0.39u ng=5
* junction capacitors on M/MB (m_area 27 um2 each, about 20 fF at tt): p+ diffusion in the NWell,
* the kit's dpantenna, cathode on the well, drawn 2.16 um long to fill the n+ ring's height
* (cells/isq_srff.recipe.py). They hold M/MB while the output stage evaluates from them. Their
* leakage bounds parked retention (design review S6).
XCM    M   VDD dpantenna w=12.5u l=2.16u
XCMB   MB  VDD dpantenna w=12.5u l=2.16u
*
* Output stage on PHIB, the buffer's circuit with its PHI pin on PHIB
* charging diodes (out_top_w 1 um at out_top_l 0.13 um), PHIB to PQ/PQB
XMPDQ  PQ  PQ  PHIB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPDQB PQB PQB PHIB VDD sg13_lv_pmos w=1u l=0.13u ng=1
* cross-coupled pair (out_pair_w 0.55 um at out_pair_l 1.2 um), PQ to Q
XMPQ   Q   QB  PQ  VDD sg13_lv_pmos w=0.55u l=1.2u ng=1
XMPQB  QB  Q   PQB VDD sg13_lv_pmos w=0.55u l=1.2u ng=1
* networks (out_net_w 1 um at out_net_l 0.2 um): Q falls when MB is high, QB when M is high. At
* 0.2 um their threshold is lower than at the least length, and the stage flips further ahead of
* its clock's peak.
XMNQ   Q   MB  NQ  VSS sg13_lv_nmos w=1u l=0.2u ng=1
XMNQB  QB  M   NQB VSS sg13_lv_nmos w=1u l=0.2u ng=1
* recovering diodes (out_bottom_w 4.75 um at out_bottom_l 0.23 um), NQ/NQB to PHI
XMNDQ  NQ  NQ  PHI VSS sg13_lv_nmos w=4.75u l=0.23u ng=5
XMNDQB NQB NQB PHI VSS sg13_lv_nmos w=4.75u l=0.23u ng=5
* junction capacitors on Q/QB (out_q_area 3 um2 each): dpantenna as on M/MB and as long, drawn
* between the master's and the output stage's charging diodes (cells/isq_srff.recipe.py). They hold
* Q/QB while PHI is held high, so that with the 0.23 um recovering diodes a held 0 stays inside the
* levels at ss (held-clock bench).
XCQ    Q   VDD dpantenna w=1.39u l=2.16u
XCQB   QB  VDD dpantenna w=1.39u l=2.16u
.ends isq_srff_p0
