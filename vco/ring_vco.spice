* ring_vco: replica-bias ring VCO, g5v0d10v5 devices and cap_mim_m3_1 only
* sizes are fields of vco/sizing.toml; NAME[N] is N parallel fingers of a kit device, written as m=N and
* mult=N, so that the kit's mismatch is drawn for the whole area as it is for N separate fingers

.subckt vco_inv a y vdd vss
XMN[{logic_n.fingers}] y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XMP[{logic_p.fingers}] y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
.ends vco_inv

.subckt vco_nand2 a b y vdd vss
XMN1[{logic_n.fingers}] y a m vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XMN2[{logic_n.fingers}] m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XMP1[{logic_p.fingers}] y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
XMP2[{logic_p.fingers}] y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
.ends vco_nand2

.subckt vco_nor2 a b y vdd vss
XMN1[{logic_n.fingers}] y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XMN2[{logic_n.fingers}] y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XMP1[{logic_p.fingers}] m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
XMP2[{logic_p.fingers}] y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
.ends vco_nor2

* five-transistor amplifier with pmos inputs; out rises with inp - inn
.subckt vco_ota inp inn out pb vdd vss
XMT[{ota_tail.fingers}] tail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ota_tail.w} l={ota_tail.l}
XMA[{ota_pair.fingers}] d inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={ota_pair.w} l={ota_pair.l}
XMB[{ota_pair.fingers}] out inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={ota_pair.w} l={ota_pair.l}
XMLA[{ota_load.fingers}] d d vss vss sky130_fd_pr__nfet_g5v0d10v5 w={ota_load.w} l={ota_load.l}
XMLB[{ota_load.fingers}] out d vss vss sky130_fd_pr__nfet_g5v0d10v5 w={ota_load.w} l={ota_load.l}
.ends vco_ota

* replica amplifier a1: two stages, so that its output reaches close to vdd; out falls with inp - inn
.subckt vco_a1 inp inn out pb vg vdd vss
XMT[{a1_tail.fingers}] tail pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={a1_tail.w} l={a1_tail.l}
XMA[{a1_pair.fingers}] d inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={a1_pair.w} l={a1_pair.l}
XMB[{a1_pair.fingers}] o1 inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={a1_pair.w} l={a1_pair.l}
XMLA[{a1_load.fingers}] d d vss vss sky130_fd_pr__nfet_g5v0d10v5 w={a1_load.w} l={a1_load.l}
XMLB[{a1_load.fingers}] o1 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w={a1_load.w} l={a1_load.l}
XMN2[{a1_gain.fingers}] out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={a1_gain.w} l={a1_gain.l}
XMP2[{a1_pullup.fingers}] out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={a1_pullup.w} l={a1_pullup.l}
* miller capacitor with a triode nulling resistor on the first stage's side
XCM[{a1_miller.units}] out cz sky130_fd_pr__cap_mim_m3_1 w={a1_miller.w} l={a1_miller.l}
XMRZ cz vg o1 vss sky130_fd_pr__nfet_g5v0d10v5 w={a1_zero.w} l={a1_zero.l}
.ends vco_a1

.subckt vco_bias en enb ibias nb pb pc vg vdd vss
XMSW ibias en nb vss sky130_fd_pr__nfet_g5v0d10v5 w={ibias_switch.w} l={ibias_switch.l}
* the pin is tied low while the reference is off, so that switching does not leave it below vss
XMIBOFF[{switch_n.fingers}] ibias enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
XMB0[{nb_diode.fingers}] nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={nb_diode.w} l={nb_diode.l}
XMNBOFF[{switch_n.fingers}] nb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
XMB1[{pb_sink.fingers}] pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pb_sink.w} l={pb_sink.l}
XMBP[{pb_diode.fingers}] pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pb_diode.w} l={pb_diode.l}
XMPBOFF[{switch_p.fingers}] pb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch_p.w} l={switch_p.l}
* cascode line, parked at vss with its diode's source open, so that it comes up at once
XMBC[{pc_sink.fingers}] pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pc_sink.w} l={pc_sink.l}
XMPCS[{pc_switch.fingers}] pcs enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pc_switch.w} l={pc_switch.l}
XMPC pc pc pcs vdd sky130_fd_pr__pfet_g5v0d10v5 w={pc_diode.w} l={pc_diode.l}
XMPCOFF[{switch_n.fingers}] pc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
* divider gate level: two diodes, which do not follow vdd
XMGP[{vg_source.fingers}] vg pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={vg_source.w} l={vg_source.l}
XMG1[{vg_diode.fingers}] vg vg g2 vss sky130_fd_pr__nfet_g5v0d10v5 w={vg_diode.w} l={vg_diode.l}
XMG2[{vg_diode.fingers}] g2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={vg_diode.w} l={vg_diode.l}
XMGOFF[{switch_n.fingers}] vg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
.ends vco_bias

.subckt vco_vtoi vc vref vg pm nb pb enb vdd vss
XMDU[{divider.fingers}] vref vg vd vss sky130_fd_pr__nfet_g5v0d10v5 w={divider.w} l={divider.l}
XMDL[{divider.fingers}] vd vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w={divider.w} l={divider.l}
XMVI[{mvi.fingers}] x vc vss vss sky130_fd_pr__nfet_g5v0d10v5 w={mvi.w} l={mvi.l}
XMCAS pm cg x vss sky130_fd_pr__nfet_g5v0d10v5 w={mcas.w} l={mcas.l}
XA2 vd x cg pb vdd vss vco_ota
XCC[{a2_comp.units}] cg vss sky130_fd_pr__cap_mim_m3_1 w={a2_comp.w} l={a2_comp.l}
XMCGOFF[{switch_n.fingers}] cg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
* offset current, which sets the lowest frequency
XMOFF[{offset_sink.fingers}] pm nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={offset_sink.w} l={offset_sink.l}
.ends vco_vtoi

.subckt vco_mirror pm pc t1 t2 t3 ri en vdd vss
XMP0[{mp0.fingers}] a0 pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mp0.w} l={mp0.l}
XMP0C[{mp0.fingers}] pm pc a0 vdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode.w} l={cascode.l}
XM12A[{m12.fingers}] a1 pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={m12.w} l={m12.l}
XM12AC[{m12.fingers}] t1 pc a1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode.w} l={cascode.l}
XM12B[{m12.fingers}] a2 pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={m12.w} l={m12.l}
XM12BC[{m12.fingers}] t2 pc a2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode.w} l={cascode.l}
XM12C[{m12.fingers}] a3 pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={m12.w} l={m12.l}
XM12CC[{m12.fingers}] t3 pc a3 vdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode.w} l={cascode.l}
XMI1[{mi1.fingers}] ai pm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mi1.w} l={mi1.l}
XMI1C[{mi1.fingers}] ri pc ai vdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode.w} l={cascode.l}
XMPMOFF[{switch_p.fingers}] pm en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch_p.w} l={switch_p.l}
.ends vco_mirror

.subckt vco_replica ri vref vbn nb pb vg boostb hold enb vdd vss
XM5[{load.fingers}] ri vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load.w} l={load.l}
* replica offset current: more swing where the loads run at a small overdrive
XMRS[{replica_sink.fingers}] ri nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={replica_sink.w} l={replica_sink.l}
XMRCLAMP[{switch_n.fingers}] ri enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
XCRI[{replica_cap.units}] ri vss sky130_fd_pr__cap_mim_m3_1 w={replica_cap.w} l={replica_cap.l}
XA1 vref ri ao pb vg vdd vss vco_a1
* ms1 sits in its own n-well on vbn
XMS1[{ms1.fingers}] vss ao vbn vbn sky130_fd_pr__pfet_g5v0d10v5 w={ms1.w} l={ms1.l}
XMPU[{pullup.fingers}] vbn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pullup.w} l={pullup.l}
XMBS[{boost_switch.fingers}] bst boostb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={boost_switch.w} l={boost_switch.l}
XMBP[{boost.fingers}] vbn pb bst vdd sky130_fd_pr__pfet_g5v0d10v5 w={boost.w} l={boost.l}
XMHOLD[{switch_n.fingers}] vbn hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
.ends vco_replica

.subckt vco_stage inp inn outp outn tail vbn park vref vdd vss
XM1[{pair.fingers}] outn inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={pair.w} l={pair.l}
XM2[{pair.fingers}] outp inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w={pair.w} l={pair.l}
XM3[{load.fingers}] outp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load.w} l={load.l}
XM4[{load.fingers}] outn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load.w} l={load.l}
XMPP[{park.fingers}] outp park vref vss sky130_fd_pr__nfet_g5v0d10v5 w={park.w} l={park.l}
XMPN[{park.fingers}] outn park vss vss sky130_fd_pr__nfet_g5v0d10v5 w={park.w} l={park.l}
.ends vco_stage

* crossing detector and start-up sequence
.subckt vco_seq ri vref pb en enb park hold boostb vdd vss
XC ri vref co pb vdd vss vco_ota
XMCS[{cmp_gain.fingers}] cs co vss vss sky130_fd_pr__nfet_g5v0d10v5 w={cmp_gain.w} l={cmp_gain.l}
XMCSL[{cmp_pullup.fingers}] cs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={cmp_pullup.w} l={cmp_pullup.l}
XMCSOFF[{switch_p.fingers}] cs en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch_p.w} l={switch_p.l}
XCI cs c vdd vss vco_inv
XCB c cb vdd vss vco_inv
* s1, the first crossing
XG1 c en set1 vdd vss vco_nand2
XG1I set1 s1set vdd vss vco_inv
XL1A enb s1b s1 vdd vss vco_nor2
XL1B s1set s1 s1b vdd vss vco_nor2
* s2, the replica drain back under vref after s1
XG2 cb s1 set2 vdd vss vco_nand2
XG2I set2 s2set vdd vss vco_inv
XL2A enb s2b s2 vdd vss vco_nor2
XL2B s2set s2 s2b vdd vss vco_nor2
* fixed delay after s1
XMTS[{switch_p.fingers}] tsrc s1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch_p.w} l={switch_p.l}
XMTP[{timer_source.fingers}] tn pb tsrc vdd sky130_fd_pr__pfet_g5v0d10v5 w={timer_source.w} l={timer_source.l}
XMTD[{switch_n.fingers}] tn s1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n.w} l={switch_n.l}
XCT[{timer_cap.units}] tn vss sky130_fd_pr__cap_mim_m3_1 w={timer_cap.w} l={timer_cap.l}
XTI tn tb vdd vss vco_inv
* park until s2 or the delay, boost from s1 until release, hold vbn low until s1
XR s2b tb parkb vdd vss vco_nand2
XRI parkb park vdd vss vco_inv
XH s1 hold vdd vss vco_inv
XB s1 park boostb vdd vss vco_nand2
.ends vco_seq

.subckt ring_vco VDD VSS EN VC VREF IBIAS OUTP OUTN
XE1 EN enb VDD VSS vco_inv
XE2 enb ena VDD VSS vco_inv
XBIAS ena enb IBIAS nb pb pc vg VDD VSS vco_bias
XVTOI VC VREF vg pm nb pb enb VDD VSS vco_vtoi
XMIRROR pm pc t1 t2 t3 ri ena VDD VSS vco_mirror
XREPLICA ri VREF vbn nb pb vg boostb hold enb VDD VSS vco_replica
XSEQ ri VREF pb ena enb park hold boostb VDD VSS vco_seq
* three stages, one crossover at stage 1
XS1 OUTN OUTP n1p n1n t1 vbn park VREF VDD VSS vco_stage
XS2 n1p n1n n2p n2n t2 vbn park VREF VDD VSS vco_stage
XS3 n2p n2n OUTP OUTN t3 vbn park VREF VDD VSS vco_stage
* cd on each node; stage 3 carries the 50 fF output load in place of one unit
XC1P[{cd.units}] n1p VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
XC1N[{cd.units}] n1n VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
XC2P[{cd.units}] n2p VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
XC2N[{cd.units}] n2n VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
XC3P[{cd.out_units}] OUTP VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
XC3N[{cd.out_units}] OUTN VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
.ends ring_vco
