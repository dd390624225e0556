* dls_srlatch_1: two cross-coupled DLS NAND2, Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q)
* Bench copy until the drawn cell's schematic lands. Each half is dls_nand2_1's devices and
* diffusion, with the external input in A's place and the other output in B's.
* The SET_B half's pull-downs are 0.44 um wide, so that the latch powers up in one defined
* state. Their ad and as scale with the width, and pd and ps follow the same edges.
.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
* Q half: header and parallel pull-ups
XMN_Q VPWR Q n_hdr_q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XMPS_Q Q SET_B n_hdr_q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.28
XMPF_Q Q Q_N n_hdr_q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.28
* Q half: series pull-downs and footer
XMNS_Q Q SET_B n_mid_q VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1166 as=0.0462 pd=1.41 ps=0.21
XMNF_Q n_mid_q Q_N p_ftr_q VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.0462 as=0.1254 pd=0.21 ps=1.45
XMP_Q VGND Q p_ftr_q VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85

* Q_N half: header and parallel pull-ups
XMN_QN VPWR Q_N n_hdr_qn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XMPR_QN Q_N RESET_B n_hdr_qn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.28
XMPF_QN Q_N Q n_hdr_qn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.28
* Q_N half: series pull-downs and footer
XMNR_QN Q_N RESET_B n_mid_qn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.0441 pd=1.37 ps=0.21
XMNF_QN n_mid_qn Q p_ftr_qn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1197 pd=0.21 ps=1.41
XMP_QN VGND Q_N p_ftr_qn VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
