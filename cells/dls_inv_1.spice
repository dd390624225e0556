* dls_inv_1: DLS inverter, Y = !A
* ad, as, pd and ps follow the generator's diffusion: 0.285 um beyond the gate at
* an island's outer end, 0.265 um at an inner contact and both ends of the header.
.subckt dls_inv_1 A VGND VNB VPB VPWR Y
* header and pull-up
XMN VPWR Y n_hdr VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 ad=0.11395 as=0.11395 pd=1.39 ps=1.39
XMPU Y A n_hdr VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
* pull-down, two gates in series, and footer
XMPD1 Y A a_mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1113 as=0.0441 pd=1.37 ps=0.63
XMPD2 a_mid A p_ftr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.0441 as=0.1197 pd=0.63 ps=1.41
XMP VGND Y p_ftr VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15 ad=0.1881 as=0.1881 pd=1.89 ps=1.89
.ends
