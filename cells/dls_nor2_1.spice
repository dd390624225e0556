* dls_nor2_1: DLS two-input NOR, Y = !(A | B)
* ad, as, pd and ps follow the generator's diffusion: 0.285 um beyond the gate at an
* island's outer end, 0.265 um at both ends of the header and the footer, and the shared
* regions, Y (0.28 um) between the pull-downs and n_mid (0.395 um) between the pull-ups,
* split evenly between their two devices.
.subckt dls_nor2_1 A B VGND VNB VPB VPWR Y
* header and series pull-ups
XMN VPWR Y n_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.11925 as=0.11925 pd=1.43 ps=1.43
XMPA Y A n_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.15675 as=0.108625 pd=1.67 ps=0.945
XMPB n_mid B n_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.108625 as=0.15675 pd=0.945 ps=1.67
* parallel pull-downs and footer
XMNA Y A p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0588 as=0.1197 pd=0.70 ps=1.41
XMNB Y B p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0588 as=0.1197 pd=0.70 ps=1.41
XMP VGND Y p_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
