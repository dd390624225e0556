* dls_nand2_1: DLS NAND2, Y = !(A & B)
* ad, as, pd and ps follow the generator's diffusion: 0.285 um beyond the gate at an
* island's outer end, 0.265 um at the pull-down's Y end and on both sides of the header
* and the footer gates.
* The pull-ups share Y in the middle of their island (0.28 um between the gates), and the
* pull-down gates, two in series for each input, share a_mid, n_mid and b_mid (0.21 um each).
* A shared region is split in half, and each half's perimeter is its two edges along the row
* and its edge along the gate, as the extraction counts it.
.subckt dls_nand2_1 A B VGND VNB VPB VPWR Y
* header and parallel pull-ups
XMN VPWR Y n_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.2385 as=0.2385 pd=2.33 ps=2.33
XMPA Y A n_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
XMPB Y B n_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.077 as=0.15675 pd=0.83 ps=1.67
* series pull-downs and footer
XMNA1 Y A a_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1113 as=0.0441 pd=1.37 ps=0.63
XMNA2 a_mid A n_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XMNB1 n_mid B b_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
XMNB2 b_mid B p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
XMP VGND Y p_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1749 as=0.1749 pd=1.85 ps=1.85
.ends
