* Flip-flop forms of the sequential-cell study
* SR flip-flop Q+ = !RST & (S | (!R & Q)) and T flip-flop Q+ = !RST & (T ^ Q), each in two forms:
*   latch   master stage on PHI whose state devices read G/GB, output stage on PHIB driving Q/QB,
*           transmission-gate latch loading G/GB from Q/QB around the PHI trough
*   plain   the same two stages, the state devices reading Q/QB, no latch
* Every form is the _p0 variant: the master's PHI pin is on the PHI net. The output stage is the
* buffer's circuit (cells/isq_buf_p0.spice) with its PHI pin on the PHIB net and sizes of its own.
* RST/RSTB is a static full-swing pair, sampled by the master like data.
*
* Sizes are subcircuit parameters (um, um2), and isophase.studies.seqform sets every one of them on
* the instance for each sizing. The defaults are the buffer's sizes.
*   net_w, net_l            every NMOS network device of the master
*   pair_w, pair_l          the master's cross-coupled pair
*   top_w, top_l            the master's charging diodes (sg13_lv_pmos from PHI)
*   bottom_w, bottom_l      the master's recovering diodes (sg13_lv_nmos to PHIB)
*   latch_w                 each device of the latch's transmission gates, at the least gate length
*   m_area, g_area          junction capacitor area on each of M/MB and on each of G/GB (um2)
*   out_net_w, out_pair_w, out_pair_l
*                           the output stage's networks and cross-coupled pair; its diodes are
*                           the rule table's out_top_w/l and out_bottom_w/l of sizes.isq_srff,
*                           its networks out_net_l long
*                           (1 um at 0.13 um, 4.75 um at 0.23 um), and its dpantenna on each of
*                           Q/QB follows out_q_area (3 um2), 1.39 um wide and 2.16 um long as the
*                           isq_srff recipe draws it; the study sizes none of them
*   *_ng                    finger count of each device, the fewest equal fingers that the
*                           template's rows draw (isophase.studies.seqform.finger_counts). A
*                           0.95 um finger behaves unlike a 4.75 um one, so the study simulates
*                           the devices as they are drawn.
* A junction capacitor is the kit's dpantenna (p+ diffusion in the NWell, cathode VDD), square where
* the study sizes it, about 0.7 fF/um2 at 0.5 V reverse bias at tt. Its area never goes under
* 0.1 x 0.1 um (0.02 fF), which stands for no capacitor. The kit's dantenna (n+ diffusion in the
* p-well) is not used: with it the form bench's transient stalled (2.44 us of 21 us in 100 s, against
* 2.8 s for 4 us with dpantenna).
*
* Stack order. The master's networks come in two orders, and the form names which one it uses:
*   data_low    the inputs that change during the master's hold (S, R, T from stages on PHIB)
*               nearest the recovering diode, the state and reset devices nearest M/MB, except R
*               in the SR flip-flop's M network, which sits beside GB above SB
*   data_high   the reverse, with the same exception (R beside GB below SB)
* The study selects the order by replacing the master's subcircuit name in the form.

* junction capacitor, node to the NWell
.subckt seq_cap N VDD a=0
XD N VDD dpantenna l={max(sqrt(a), 0.1)*1u} w={max(sqrt(a), 0.1)*1u}
.ends seq_cap

* output stage: the buffer's circuit, PHI pin on the PHIB net
.subckt seq_out A AB Q QB PHI PHIB VDD VSS out_net_w=4 out_pair_w=0.3 out_pair_l=0.6
+ out_net_ng=1 out_pair_ng=1 out_top_ng=1 out_bottom_ng=1
XMPDQ  PQ  PQ  PHI VDD sg13_lv_pmos w=1u l=0.13u ng={out_top_ng}
XMPDQB PQB PQB PHI VDD sg13_lv_pmos w=1u l=0.13u ng={out_top_ng}
XMPQ   Q   QB  PQ  VDD sg13_lv_pmos w={out_pair_w*1u} l={out_pair_l*1u} ng={out_pair_ng}
XMPQB  QB  Q   PQB VDD sg13_lv_pmos w={out_pair_w*1u} l={out_pair_l*1u} ng={out_pair_ng}
XMNQ   Q   AB  NQ  VSS sg13_lv_nmos w={out_net_w*1u} l=0.2u ng={out_net_ng}
XMNQB  QB  A   NQB VSS sg13_lv_nmos w={out_net_w*1u} l=0.2u ng={out_net_ng}
XMNDQ  NQ  NQ  PHIB VSS sg13_lv_nmos w=4.75u l=0.23u ng={out_bottom_ng}
XMNDQB NQB NQB PHIB VSS sg13_lv_nmos w=4.75u l=0.23u ng={out_bottom_ng}
XCQ    Q   VDD dpantenna w=1.39u l=2.16u
XCQB   QB  VDD dpantenna w=1.39u l=2.16u
.ends seq_out

* transmission-gate latch, Q to G and QB to GB while PHI is low and PHIB high
.subckt seq_latch Q QB G GB PHI PHIB VDD VSS latch_w=0.3
XMNLG  Q  PHIB G  VSS sg13_lv_nmos w={latch_w*1u} l=0.13u ng=1
XMPLG  Q  PHI  G  VDD sg13_lv_pmos w={latch_w*1u} l=0.13u ng=1
XMNLGB QB PHIB GB VSS sg13_lv_nmos w={latch_w*1u} l=0.13u ng=1
XMPLGB QB PHI  GB VDD sg13_lv_pmos w={latch_w*1u} l=0.13u ng=1
.ends seq_latch

* SR master, data_low: MB falls on !RST & (S | (!R & G)), M falls on RST | (!S & (R | !G))
.subckt srff_master_data_low S SB R RB RST RSTB G GB M MB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1
* charging diodes and cross-coupled pair
XMPDM  PM  PM  PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPDMB PMB PMB PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPM   M   MB  PM  VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
XMPMB  MB  M   PMB VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
* MB network: RSTB and G on top, R and S below
XMNB1  MB  RSTB XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB2  XB1 G    XB2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB3  XB2 RB   NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB4  XB1 S    NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* M network: RST alone, GB and R on top of SB
XMNA1  M   RST  NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA2  M   GB   XA1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA3  M   R    XA1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA4  XA1 SB   NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* recovering diodes
XMNDM  NM  NM  PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
XMNDMB NMB NMB PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
.ends srff_master_data_low

* SR master, data_high: the same function, S and R nearest M/MB, G and RSTB below
.subckt srff_master_data_high S SB R RB RST RSTB G GB M MB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1
* charging diodes and cross-coupled pair
XMPDM  PM  PM  PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPDMB PMB PMB PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPM   M   MB  PM  VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
XMPMB  MB  M   PMB VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
* MB network: S and RB on top, G and RSTB below
XMNB4  MB  S    XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB3  MB  RB   XB2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB2  XB2 G    XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB1  XB1 RSTB NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* M network: RST alone, SB on top of R and GB
XMNA1  M   RST  NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA4  M   SB   XA1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA3  XA1 R    NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA2  XA1 GB   NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* recovering diodes
XMNDM  NM  NM  PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
XMNDMB NMB NMB PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
.ends srff_master_data_high

* T master, data_low: MB falls on !RST & (T ^ G), M falls on RST | !(T ^ G)
.subckt tff_master_data_low T TB RST RSTB G GB M MB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1
* charging diodes and cross-coupled pair
XMPDM  PM  PM  PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPDMB PMB PMB PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPM   M   MB  PM  VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
XMPMB  MB  M   PMB VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
* MB network: RSTB on top, then GB over T and G over TB
XMNB1  MB  RSTB XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB2  XB1 GB   XB2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB3  XB2 T    NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB4  XB1 G    XB3 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB5  XB3 TB   NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* M network: RST alone, G over T and GB over TB
XMNA1  M   RST  NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA2  M   G    XA1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA3  XA1 T    NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA4  M   GB   XA2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA5  XA2 TB   NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* recovering diodes
XMNDM  NM  NM  PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
XMNDMB NMB NMB PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
.ends tff_master_data_low

* T master, data_high: the same function, T and TB nearest M/MB, the state and RSTB below
.subckt tff_master_data_high T TB RST RSTB G GB M MB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1
* charging diodes and cross-coupled pair
XMPDM  PM  PM  PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPDMB PMB PMB PHI VDD sg13_lv_pmos w={top_w*1u} l={top_l*1u} ng={top_ng}
XMPM   M   MB  PM  VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
XMPMB  MB  M   PMB VDD sg13_lv_pmos w={pair_w*1u} l={pair_l*1u} ng={pair_ng}
* MB network: T over GB and TB over G, then RSTB
XMNB3  MB  T    XB2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB2  XB2 GB   XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB5  MB  TB   XB3 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB4  XB3 G    XB1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNB1  XB1 RSTB NMB VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* M network: RST alone, T over G and TB over GB
XMNA1  M   RST  NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA3  M   T    XA1 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA2  XA1 G    NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA5  M   TB   XA2 VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
XMNA4  XA2 GB   NM  VSS sg13_lv_nmos w={net_w*1u} l={net_l*1u} ng={net_ng}
* recovering diodes
XMNDM  NM  NM  PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
XMNDMB NMB NMB PHIB VSS sg13_lv_nmos w={bottom_w*1u} l={bottom_l*1u} ng={bottom_ng}
.ends tff_master_data_high

* SR flip-flop, latch-refreshed form
.subckt srff_latch S SB R RB RST RSTB Q QB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2 latch_w=0.3 m_area=27 g_area=13
+ out_net_w=4 out_pair_w=0.3 out_pair_l=0.6
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1 out_net_ng=1 out_pair_ng=1 out_top_ng=1 out_bottom_ng=1
XM  S SB R RB RST RSTB G GB M MB PHI PHIB VDD VSS srff_master_data_low
+ net_w={net_w} net_l={net_l} pair_w={pair_w} pair_l={pair_l} top_w={top_w} top_l={top_l} bottom_w={bottom_w} bottom_l={bottom_l}
+ net_ng={net_ng} pair_ng={pair_ng} top_ng={top_ng} bottom_ng={bottom_ng}
XO  M MB Q QB PHIB PHI VDD VSS seq_out out_net_w={out_net_w} out_pair_w={out_pair_w} out_pair_l={out_pair_l}
+ out_net_ng={out_net_ng} out_pair_ng={out_pair_ng} out_top_ng={out_top_ng} out_bottom_ng={out_bottom_ng}
XL  Q QB G GB PHI PHIB VDD VSS seq_latch latch_w={latch_w}
XCM  M  VDD seq_cap a={m_area}
XCMB MB VDD seq_cap a={m_area}
XCG  G  VDD seq_cap a={g_area}
XCGB GB VDD seq_cap a={g_area}
.ends srff_latch

* SR flip-flop, plain two-stage form: the state devices read Q/QB
.subckt srff_plain S SB R RB RST RSTB Q QB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2 latch_w=0.3 m_area=27 g_area=13
+ out_net_w=4 out_pair_w=0.3 out_pair_l=0.6
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1 out_net_ng=1 out_pair_ng=1 out_top_ng=1 out_bottom_ng=1
XM  S SB R RB RST RSTB Q QB M MB PHI PHIB VDD VSS srff_master_data_low
+ net_w={net_w} net_l={net_l} pair_w={pair_w} pair_l={pair_l} top_w={top_w} top_l={top_l} bottom_w={bottom_w} bottom_l={bottom_l}
+ net_ng={net_ng} pair_ng={pair_ng} top_ng={top_ng} bottom_ng={bottom_ng}
XO  M MB Q QB PHIB PHI VDD VSS seq_out out_net_w={out_net_w} out_pair_w={out_pair_w} out_pair_l={out_pair_l}
+ out_net_ng={out_net_ng} out_pair_ng={out_pair_ng} out_top_ng={out_top_ng} out_bottom_ng={out_bottom_ng}
XCM  M  VDD seq_cap a={m_area}
XCMB MB VDD seq_cap a={m_area}
.ends srff_plain

* T flip-flop, latch-refreshed form
.subckt tff_latch T TB RST RSTB Q QB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2 latch_w=0.3 m_area=27 g_area=13
+ out_net_w=4 out_pair_w=0.3 out_pair_l=0.6
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1 out_net_ng=1 out_pair_ng=1 out_top_ng=1 out_bottom_ng=1
XM  T TB RST RSTB G GB M MB PHI PHIB VDD VSS tff_master_data_low
+ net_w={net_w} net_l={net_l} pair_w={pair_w} pair_l={pair_l} top_w={top_w} top_l={top_l} bottom_w={bottom_w} bottom_l={bottom_l}
+ net_ng={net_ng} pair_ng={pair_ng} top_ng={top_ng} bottom_ng={bottom_ng}
XO  M MB Q QB PHIB PHI VDD VSS seq_out out_net_w={out_net_w} out_pair_w={out_pair_w} out_pair_l={out_pair_l}
+ out_net_ng={out_net_ng} out_pair_ng={out_pair_ng} out_top_ng={out_top_ng} out_bottom_ng={out_bottom_ng}
XL  Q QB G GB PHI PHIB VDD VSS seq_latch latch_w={latch_w}
XCM  M  VDD seq_cap a={m_area}
XCMB MB VDD seq_cap a={m_area}
XCG  G  VDD seq_cap a={g_area}
XCGB GB VDD seq_cap a={g_area}
.ends tff_latch

* T flip-flop, plain two-stage form: the state devices read Q/QB
.subckt tff_plain T TB RST RSTB Q QB PHI PHIB VDD VSS
+ net_w=4 net_l=0.13 pair_w=0.3 pair_l=0.6 top_w=1 top_l=0.13 bottom_w=4.75 bottom_l=0.2 latch_w=0.3 m_area=27 g_area=13
+ out_net_w=4 out_pair_w=0.3 out_pair_l=0.6
+ net_ng=1 pair_ng=1 top_ng=1 bottom_ng=1 out_net_ng=1 out_pair_ng=1 out_top_ng=1 out_bottom_ng=1
XM  T TB RST RSTB Q QB M MB PHI PHIB VDD VSS tff_master_data_low
+ net_w={net_w} net_l={net_l} pair_w={pair_w} pair_l={pair_l} top_w={top_w} top_l={top_l} bottom_w={bottom_w} bottom_l={bottom_l}
+ net_ng={net_ng} pair_ng={pair_ng} top_ng={top_ng} bottom_ng={bottom_ng}
XO  M MB Q QB PHIB PHI VDD VSS seq_out out_net_w={out_net_w} out_pair_w={out_pair_w} out_pair_l={out_pair_l}
+ out_net_ng={out_net_ng} out_pair_ng={out_pair_ng} out_top_ng={out_top_ng} out_bottom_ng={out_bottom_ng}
XCM  M  VDD seq_cap a={m_area}
XCMB MB VDD seq_cap a={m_area}
.ends tff_plain
