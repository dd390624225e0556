`timescale 1ns / 1ps
`celldefine
module dls_inv_1 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;

  not (Y, A);
endmodule
`endcelldefine
