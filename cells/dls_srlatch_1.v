// dls_srlatch_1: SR latch of two cross-coupled NAND2, active-low set and reset
`timescale 1ns / 1ps
`celldefine
module dls_srlatch_1 (Q, Q_N, SET_B, RESET_B, VPWR, VGND, VPB, VNB);
  output Q;
  output Q_N;
  input SET_B;
  input RESET_B;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;

  nand (Q, SET_B, Q_N);
  nand (Q_N, RESET_B, Q);
endmodule
`endcelldefine
