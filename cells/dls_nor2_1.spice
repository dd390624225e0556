* dls_nor2_1: DLS two-input NOR, Y = !(A | B)
* ad, as, pd and ps follow the generator's diffusion: 0.285 um beyond the gate at an
* island's outer end, 0.265 um at both ends of the header and the footer, and the shared
* regions, Y (0.28 um) between the pull-downs, a_mid and b_mid (0.21 um) between the two
* gates in series of each pull-down, and n_mid (0.395 um) between the pull-ups, split evenly
* between their two devices.
.subckt dls_nor2_1 A B VGND VNB VPB VPWR Y
* header and series pull-ups
XMN VPWR Y n_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.17225 as=0.17225 pd=1.83 ps=1.83
XMPA Y A n_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.1425 as=0.09875 pd=1.57 ps=0.895
XMPB n_mid B n_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.09875 as=0.1425 pd=0.895 ps=1.57
* parallel pull-downs and footer
XMNA1 Y A a_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0588 as=0.0441 pd=0.70 ps=0.63
XMNA2 a_mid A p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
XMNB1 Y B b_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0588 as=0.0441 pd=0.70 ps=0.63
XMNB2 b_mid B p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
XMP VGND Y p_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
