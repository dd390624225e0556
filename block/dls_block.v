// Test block for the routed check: the wake-up oscillator's gate network and three chains of DLS cells

module dls_block (ENABLE, CAP_A, CAP_B, OUT, INV_IN, INV_OUT, CLEAR, INV_CAPTURE, NAND_IN, NAND_OUT,
    NOR_IN, NOR_OUT);
  input ENABLE;
  inout CAP_A;
  inout CAP_B;
  output OUT;
  input INV_IN;
  output INV_OUT;
  input CLEAR;
  output INV_CAPTURE;
  input NAND_IN;
  output NAND_OUT;
  input NOR_IN;
  output NOR_OUT;

  wire sense_a, sense_b, q, q_n, out_n, inv_low, capture_set_b, capture_reset_b;
  wire inv_y00, inv_y01, inv_y02, inv_y03, inv_y04, inv_y05, inv_y06, inv_y07, inv_y08, inv_y09,
    inv_y10, inv_y11, inv_y12, inv_y13, inv_y14, inv_y15, inv_y16, inv_y17, inv_y18, inv_y19,
    inv_y20, inv_y21, inv_y22, inv_y23, inv_y24, inv_y25, inv_y26, inv_y27, inv_y28;
  wire nand_y00, nand_y01, nand_y02, nand_y03, nand_y04, nand_y05, nand_y06, nand_y07, nand_y08,
    nand_y09, nand_y10, nand_y11, nand_y12, nand_y13, nand_y14, nand_y15, nand_y16, nand_y17,
    nand_y18, nand_y19, nand_y20, nand_y21, nand_y22, nand_y23, nand_y24, nand_y25, nand_y26,
    nand_y27, nand_y28;
  wire nor_y00, nor_y01, nor_y02, nor_y03, nor_y04, nor_y05, nor_y06, nor_y07, nor_y08, nor_y09,
    nor_y10, nor_y11, nor_y12, nor_y13, nor_y14, nor_y15, nor_y16, nor_y17, nor_y18, nor_y19,
    nor_y20, nor_y21, nor_y22, nor_y23, nor_y24, nor_y25, nor_y26, nor_y27, nor_y28;

  // Oscillator of Fig. 2 in "A pW-Power Hz-Range Oscillator Operating With a 0.3-1.8-V
  // Unregulated Supply", Section II, with the flying capacitor outside the block between
  // CAP_A and CAP_B. Two of its cells are not drawn yet and stand in as follows: the output
  // buffer dls_buf_1 is two dls_inv_1, and each active load dls_aload_1 is a dls_nand2_1 with
  // A on ENABLE and B tied to its own output, which it shares with the latch.

  // comparators G1a-b
  dls_inv_1 g1a (.A(CAP_A), .Y(sense_a));
  dls_inv_1 g1b (.A(CAP_B), .Y(sense_b));

  // NOR latch G2a-b
  dls_nor2_1 g2a (.A(sense_a), .B(q_n), .Y(q));
  dls_nor2_1 g2b (.A(sense_b), .B(q), .Y(q_n));

  // NAND latch G3a-b
  // G3a drives A from G2a's output and G3b drives B from G2b's, so Q is CAP_A with SET_B on q.
  // While G2 flips, q and q_n are both low for one NOR delay. Both outputs are then driven
  // high, and the input that stays low decides the state, so the latch never races.
  dls_srlatch_1 g3 (.SET_B(q), .RESET_B(q_n), .Q(CAP_A), .Q_N(CAP_B));

  // active loads G4a-b
  dls_nand2_1 g4a (.A(ENABLE), .B(CAP_A), .Y(CAP_A));
  dls_nand2_1 g4b (.A(ENABLE), .B(CAP_B), .Y(CAP_B));

  // output buffer
  dls_inv_1 buf_a (.A(q), .Y(out_n));
  dls_inv_1 buf_b (.A(out_n), .Y(OUT));

  // inverter chain
  dls_inv_1 inv_00 (.A(INV_IN), .Y(inv_y00));
  dls_inv_1 inv_01 (.A(inv_y00), .Y(inv_y01));
  dls_inv_1 inv_02 (.A(inv_y01), .Y(inv_y02));
  dls_inv_1 inv_03 (.A(inv_y02), .Y(inv_y03));
  dls_inv_1 inv_04 (.A(inv_y03), .Y(inv_y04));
  dls_inv_1 inv_05 (.A(inv_y04), .Y(inv_y05));
  dls_inv_1 inv_06 (.A(inv_y05), .Y(inv_y06));
  dls_inv_1 inv_07 (.A(inv_y06), .Y(inv_y07));
  dls_inv_1 inv_08 (.A(inv_y07), .Y(inv_y08));
  dls_inv_1 inv_09 (.A(inv_y08), .Y(inv_y09));
  dls_inv_1 inv_10 (.A(inv_y09), .Y(inv_y10));
  dls_inv_1 inv_11 (.A(inv_y10), .Y(inv_y11));
  dls_inv_1 inv_12 (.A(inv_y11), .Y(inv_y12));
  dls_inv_1 inv_13 (.A(inv_y12), .Y(inv_y13));
  dls_inv_1 inv_14 (.A(inv_y13), .Y(inv_y14));
  dls_inv_1 inv_15 (.A(inv_y14), .Y(inv_y15));
  dls_inv_1 inv_16 (.A(inv_y15), .Y(inv_y16));
  dls_inv_1 inv_17 (.A(inv_y16), .Y(inv_y17));
  dls_inv_1 inv_18 (.A(inv_y17), .Y(inv_y18));
  dls_inv_1 inv_19 (.A(inv_y18), .Y(inv_y19));
  dls_inv_1 inv_20 (.A(inv_y19), .Y(inv_y20));
  dls_inv_1 inv_21 (.A(inv_y20), .Y(inv_y21));
  dls_inv_1 inv_22 (.A(inv_y21), .Y(inv_y22));
  dls_inv_1 inv_23 (.A(inv_y22), .Y(inv_y23));
  dls_inv_1 inv_24 (.A(inv_y23), .Y(inv_y24));
  dls_inv_1 inv_25 (.A(inv_y24), .Y(inv_y25));
  dls_inv_1 inv_26 (.A(inv_y25), .Y(inv_y26));
  dls_inv_1 inv_27 (.A(inv_y26), .Y(inv_y27));
  dls_inv_1 inv_28 (.A(inv_y27), .Y(inv_y28));
  dls_inv_1 inv_29 (.A(inv_y28), .Y(INV_OUT));

  // capture of the inverter chain
  // INV_CAPTURE goes high once INV_OUT is low, and CLEAR holds it low. Each NAND2 pulls its
  // latch input low only while the other one's is high, so SET_B and RESET_B are never low
  // together. Only CLEAR rising just as INV_OUT falls can start both at once, and CLEAR wins.
  dls_nor2_1 capture_gate (.A(INV_OUT), .B(CLEAR), .Y(inv_low));
  dls_nand2_1 capture_set (.A(inv_low), .B(capture_reset_b), .Y(capture_set_b));
  dls_nand2_1 capture_reset (.A(CLEAR), .B(capture_set_b), .Y(capture_reset_b));
  dls_srlatch_1 capture (.SET_B(capture_set_b), .RESET_B(capture_reset_b), .Q(INV_CAPTURE), .Q_N());

  // NAND2 and NOR2 chains, each stage fed by the two stages before it
  dls_nand2_1 nand_00 (.A(NAND_IN), .B(NAND_IN), .Y(nand_y00));
  dls_nand2_1 nand_01 (.A(nand_y00), .B(NAND_IN), .Y(nand_y01));
  dls_nand2_1 nand_02 (.A(nand_y01), .B(nand_y00), .Y(nand_y02));
  dls_nand2_1 nand_03 (.A(nand_y02), .B(nand_y01), .Y(nand_y03));
  dls_nand2_1 nand_04 (.A(nand_y03), .B(nand_y02), .Y(nand_y04));
  dls_nand2_1 nand_05 (.A(nand_y04), .B(nand_y03), .Y(nand_y05));
  dls_nand2_1 nand_06 (.A(nand_y05), .B(nand_y04), .Y(nand_y06));
  dls_nand2_1 nand_07 (.A(nand_y06), .B(nand_y05), .Y(nand_y07));
  dls_nand2_1 nand_08 (.A(nand_y07), .B(nand_y06), .Y(nand_y08));
  dls_nand2_1 nand_09 (.A(nand_y08), .B(nand_y07), .Y(nand_y09));
  dls_nand2_1 nand_10 (.A(nand_y09), .B(nand_y08), .Y(nand_y10));
  dls_nand2_1 nand_11 (.A(nand_y10), .B(nand_y09), .Y(nand_y11));
  dls_nand2_1 nand_12 (.A(nand_y11), .B(nand_y10), .Y(nand_y12));
  dls_nand2_1 nand_13 (.A(nand_y12), .B(nand_y11), .Y(nand_y13));
  dls_nand2_1 nand_14 (.A(nand_y13), .B(nand_y12), .Y(nand_y14));
  dls_nand2_1 nand_15 (.A(nand_y14), .B(nand_y13), .Y(nand_y15));
  dls_nand2_1 nand_16 (.A(nand_y15), .B(nand_y14), .Y(nand_y16));
  dls_nand2_1 nand_17 (.A(nand_y16), .B(nand_y15), .Y(nand_y17));
  dls_nand2_1 nand_18 (.A(nand_y17), .B(nand_y16), .Y(nand_y18));
  dls_nand2_1 nand_19 (.A(nand_y18), .B(nand_y17), .Y(nand_y19));
  dls_nand2_1 nand_20 (.A(nand_y19), .B(nand_y18), .Y(nand_y20));
  dls_nand2_1 nand_21 (.A(nand_y20), .B(nand_y19), .Y(nand_y21));
  dls_nand2_1 nand_22 (.A(nand_y21), .B(nand_y20), .Y(nand_y22));
  dls_nand2_1 nand_23 (.A(nand_y22), .B(nand_y21), .Y(nand_y23));
  dls_nand2_1 nand_24 (.A(nand_y23), .B(nand_y22), .Y(nand_y24));
  dls_nand2_1 nand_25 (.A(nand_y24), .B(nand_y23), .Y(nand_y25));
  dls_nand2_1 nand_26 (.A(nand_y25), .B(nand_y24), .Y(nand_y26));
  dls_nand2_1 nand_27 (.A(nand_y26), .B(nand_y25), .Y(nand_y27));
  dls_nand2_1 nand_28 (.A(nand_y27), .B(nand_y26), .Y(nand_y28));
  dls_nand2_1 nand_29 (.A(nand_y28), .B(nand_y27), .Y(NAND_OUT));

  // NOR2 chain
  dls_nor2_1 nor_00 (.A(NOR_IN), .B(NOR_IN), .Y(nor_y00));
  dls_nor2_1 nor_01 (.A(nor_y00), .B(NOR_IN), .Y(nor_y01));
  dls_nor2_1 nor_02 (.A(nor_y01), .B(nor_y00), .Y(nor_y02));
  dls_nor2_1 nor_03 (.A(nor_y02), .B(nor_y01), .Y(nor_y03));
  dls_nor2_1 nor_04 (.A(nor_y03), .B(nor_y02), .Y(nor_y04));
  dls_nor2_1 nor_05 (.A(nor_y04), .B(nor_y03), .Y(nor_y05));
  dls_nor2_1 nor_06 (.A(nor_y05), .B(nor_y04), .Y(nor_y06));
  dls_nor2_1 nor_07 (.A(nor_y06), .B(nor_y05), .Y(nor_y07));
  dls_nor2_1 nor_08 (.A(nor_y07), .B(nor_y06), .Y(nor_y08));
  dls_nor2_1 nor_09 (.A(nor_y08), .B(nor_y07), .Y(nor_y09));
  dls_nor2_1 nor_10 (.A(nor_y09), .B(nor_y08), .Y(nor_y10));
  dls_nor2_1 nor_11 (.A(nor_y10), .B(nor_y09), .Y(nor_y11));
  dls_nor2_1 nor_12 (.A(nor_y11), .B(nor_y10), .Y(nor_y12));
  dls_nor2_1 nor_13 (.A(nor_y12), .B(nor_y11), .Y(nor_y13));
  dls_nor2_1 nor_14 (.A(nor_y13), .B(nor_y12), .Y(nor_y14));
  dls_nor2_1 nor_15 (.A(nor_y14), .B(nor_y13), .Y(nor_y15));
  dls_nor2_1 nor_16 (.A(nor_y15), .B(nor_y14), .Y(nor_y16));
  dls_nor2_1 nor_17 (.A(nor_y16), .B(nor_y15), .Y(nor_y17));
  dls_nor2_1 nor_18 (.A(nor_y17), .B(nor_y16), .Y(nor_y18));
  dls_nor2_1 nor_19 (.A(nor_y18), .B(nor_y17), .Y(nor_y19));
  dls_nor2_1 nor_20 (.A(nor_y19), .B(nor_y18), .Y(nor_y20));
  dls_nor2_1 nor_21 (.A(nor_y20), .B(nor_y19), .Y(nor_y21));
  dls_nor2_1 nor_22 (.A(nor_y21), .B(nor_y20), .Y(nor_y22));
  dls_nor2_1 nor_23 (.A(nor_y22), .B(nor_y21), .Y(nor_y23));
  dls_nor2_1 nor_24 (.A(nor_y23), .B(nor_y22), .Y(nor_y24));
  dls_nor2_1 nor_25 (.A(nor_y24), .B(nor_y23), .Y(nor_y25));
  dls_nor2_1 nor_26 (.A(nor_y25), .B(nor_y24), .Y(nor_y26));
  dls_nor2_1 nor_27 (.A(nor_y26), .B(nor_y25), .Y(nor_y27));
  dls_nor2_1 nor_28 (.A(nor_y27), .B(nor_y26), .Y(nor_y28));
  dls_nor2_1 nor_29 (.A(nor_y28), .B(nor_y27), .Y(NOR_OUT));
endmodule
