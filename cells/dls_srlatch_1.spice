* dls_srlatch_1: DLS SR latch, two DLS NAND2 cross-coupled, Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q)
* Each half is drawn as dls_nand2_1, and ad, as, pd and ps follow the same diffusion: 0.285 um
* beyond the gate at an island's outer end, 0.265 um at the pull-down's Y end and on both sides
* of the header and the footer gates, and the shared output between the pull-ups (0.28 um) and
* the nodes between the pull-down gates, two in series for each input (0.21 um each), split in
* half as the extraction counts them. The SET_B half's pull-downs are 0.44 um wide, which splits
* the latch with Q low after a 1 s supply ramp with nominal devices; its state after power-up is
* not defined.
.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
* SET_B half: header and parallel pull-ups
XMN1 VPWR Q set_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.2385 as=0.2385 pd=2.33 ps=2.33
XMPS Q SET_B set_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
XMPQN Q Q_N set_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
* SET_B half: series pull-downs and footer
XMNS1 Q SET_B set_s VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.1166 as=0.0462 pd=1.41 ps=0.65
XMNS2 set_s SET_B set_mid VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.0462 as=0.0462 pd=0.65 ps=0.65
XMNQN1 set_mid Q_N set_qn VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.0462 as=0.0462 pd=0.65 ps=0.65
XMNQN2 set_qn Q_N set_ftr VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.175 ad=0.0462 as=0.1254 pd=0.65 ps=1.45
XMP1 VGND Q set_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
* RESET_B half: header and parallel pull-ups
XMN2 VPWR Q_N reset_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.2385 as=0.2385 pd=2.33 ps=2.33
XMPR Q_N RESET_B reset_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
XMPQ Q_N Q reset_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
* RESET_B half: series pull-downs and footer
XMNR1 Q_N RESET_B reset_r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1113 as=0.0441 pd=1.37 ps=0.63
XMNR2 reset_r RESET_B reset_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XMNQ1 reset_mid Q reset_q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XMNQ2 reset_q Q reset_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
XMP2 VGND Q_N reset_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
