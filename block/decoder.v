// Decoder block: 3-to-8 decoder over the lr_sc cells

module decoder (EN, A, Y, VALID);
  input EN;
  input [2:0] A;
  output [7:0] Y;
  output VALID;

  wire en_n;
  wire [2:0] an;
  wire [2:0] ap;
  wire [2:0] bn;
  wire [1:0] p_hi;
  wire [1:0] q_hi;
  wire [3:0] p_lo;
  wire [3:0] q_lo;

  // Schmitt-trigger inputs, each loaded by one inverter only, because their outputs rise slowly
  lr_sc__stinvhg_1 u_en_n (.A(EN), .Y(en_n));
  lr_sc__stinv_1 u_an_0 (.A(A[0]), .Y(an[0]));
  lr_sc__stinv_1 u_an_1 (.A(A[1]), .Y(an[1]));
  lr_sc__stinv_1 u_an_2 (.A(A[2]), .Y(an[2]));

  // Address phases
  lr_sc__inv_1 u_ap_0 (.A(an[0]), .Y(ap[0]));
  lr_sc__inv_1 u_ap_1 (.A(an[1]), .Y(ap[1]));
  lr_sc__inv_1 u_ap_2 (.A(an[2]), .Y(ap[2]));
  lr_sc__inv_1 u_bn_0 (.A(ap[0]), .Y(bn[0]));
  lr_sc__inv_1 u_bn_1 (.A(ap[1]), .Y(bn[1]));
  lr_sc__inv_1 u_bn_2 (.A(ap[2]), .Y(bn[2]));

  // Upper predecode, AOI21 as NOR2; en_n goes on B, whose load is a fifth of A1 and A2 tied
  lr_sc__staoi21_1 u_p_hi_0 (.A1(ap[2]), .A2(ap[2]), .B(en_n), .Y(p_hi[0]));
  lr_sc__staoi21_1 u_p_hi_1 (.A1(bn[2]), .A2(bn[2]), .B(en_n), .Y(p_hi[1]));

  // Lower predecode, AOI21 as NOR2, each phase once on A1 and A2 and once on B
  lr_sc__staoi21_1 u_p_lo_0 (.A1(ap[1]), .A2(ap[1]), .B(ap[0]), .Y(p_lo[0]));
  lr_sc__staoi21_1 u_p_lo_1 (.A1(bn[0]), .A2(bn[0]), .B(ap[1]), .Y(p_lo[1]));
  lr_sc__staoi21_1 u_p_lo_2 (.A1(ap[0]), .A2(ap[0]), .B(bn[1]), .Y(p_lo[2]));
  lr_sc__staoi21_1 u_p_lo_3 (.A1(bn[1]), .A2(bn[1]), .B(bn[0]), .Y(p_lo[3]));

  // Predecode inverters
  lr_sc__inv_1 u_q_hi_0 (.A(p_hi[0]), .Y(q_hi[0]));
  lr_sc__inv_1 u_q_hi_1 (.A(p_hi[1]), .Y(q_hi[1]));
  lr_sc__inv_1 u_q_lo_0 (.A(p_lo[0]), .Y(q_lo[0]));
  lr_sc__inv_1 u_q_lo_1 (.A(p_lo[1]), .Y(q_lo[1]));
  lr_sc__inv_1 u_q_lo_2 (.A(p_lo[2]), .Y(q_lo[2]));
  lr_sc__inv_1 u_q_lo_3 (.A(p_lo[3]), .Y(q_lo[3]));

  // Outputs, AOI21 as NOR2; q_hi fans out to four outputs, so it goes on B
  lr_sc__staoi21_1 u_y_0 (.A1(q_lo[0]), .A2(q_lo[0]), .B(q_hi[0]), .Y(Y[0]));
  lr_sc__staoi21_1 u_y_1 (.A1(q_lo[1]), .A2(q_lo[1]), .B(q_hi[0]), .Y(Y[1]));
  lr_sc__staoi21_1 u_y_2 (.A1(q_lo[2]), .A2(q_lo[2]), .B(q_hi[0]), .Y(Y[2]));
  lr_sc__staoi21_1 u_y_3 (.A1(q_lo[3]), .A2(q_lo[3]), .B(q_hi[0]), .Y(Y[3]));
  lr_sc__staoi21_1 u_y_4 (.A1(q_lo[0]), .A2(q_lo[0]), .B(q_hi[1]), .Y(Y[4]));
  lr_sc__staoi21_1 u_y_5 (.A1(q_lo[1]), .A2(q_lo[1]), .B(q_hi[1]), .Y(Y[5]));
  lr_sc__staoi21_1 u_y_6 (.A1(q_lo[2]), .A2(q_lo[2]), .B(q_hi[1]), .Y(Y[6]));
  lr_sc__staoi21_1 u_y_7 (.A1(q_lo[3]), .A2(q_lo[3]), .B(q_hi[1]), .Y(Y[7]));

  // Status
  lr_sc__staoi21_1 u_valid (.A1(ap[2]), .A2(ap[1]), .B(en_n), .Y(VALID));

endmodule
