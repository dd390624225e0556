* dls_srlatch_1: DLS SR latch, two DLS NAND2 cross-coupled, Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q)
* Each half is drawn as dls_nand2_1, and ad, as, pd and ps follow the same diffusion: 0.285 um
* beyond the gate at an island's outer end, 0.265 um at the pull-down's Y end and on both sides
* of the header and the footer gates, and the shared output between the pull-ups (0.28 um) and
* n_mid (0.21 um) split in half. The SET_B half's pull-downs are 0.44 um wide, which sets the
* power-up state.
.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
* SET_B half: header and parallel pull-ups
XMN1 VPWR Q set_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.11925 as=0.11925 pd=1.43 ps=1.43
XMPS Q SET_B set_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.28 ps=1.57
XMPQN Q Q_N set_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.28 ps=1.57
* SET_B half: series pull-downs and footer
XMNS Q SET_B set_mid VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.1166 as=0.0462 pd=1.41 ps=0.21
XMNQN set_mid Q_N set_ftr VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.0462 as=0.1254 pd=0.21 ps=1.45
XMP1 VGND Q set_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
* RESET_B half: header and parallel pull-ups
XMN2 VPWR Q_N reset_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.11925 as=0.11925 pd=1.43 ps=1.43
XMPR Q_N RESET_B reset_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.28 ps=1.57
XMPQ Q_N Q reset_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.07 as=0.1425 pd=0.28 ps=1.57
* RESET_B half: series pull-downs and footer
XMNR Q_N RESET_B reset_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1113 as=0.0441 pd=1.37 ps=0.21
XMNQ reset_mid Q reset_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.21 ps=1.41
XMP2 VGND Q_N reset_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
