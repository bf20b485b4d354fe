// Decoder block: 3-to-8 decoder over the lr_sc cells

module decoder (EN, A, Y, VALID);
  input EN;
  input [2:0] A;
  output [7:0] Y;
  output VALID;

  wire en_n;
  wire [2:0] an;
  wire [2:0] ap;
  wire [1:0] p_hi;
  wire [1:0] q_hi;
  wire [3:0] p_lo;
  wire [3:0] q_lo;

  // Input buffers
  lr_sc__stinvhg_1 u_en_n (.A(EN), .Y(en_n));
  lr_sc__stinv_1 u_an_0 (.A(A[0]), .Y(an[0]));
  lr_sc__stinv_1 u_an_1 (.A(A[1]), .Y(an[1]));
  lr_sc__stinv_1 u_an_2 (.A(A[2]), .Y(an[2]));
  lr_sc__inv_1 u_ap_0 (.A(an[0]), .Y(ap[0]));
  lr_sc__inv_1 u_ap_1 (.A(an[1]), .Y(ap[1]));
  lr_sc__inv_1 u_ap_2 (.A(an[2]), .Y(ap[2]));

  // Upper predecode, AOI21 as NOR2
  lr_sc__staoi21_1 u_p_hi_0 (.A1(en_n), .A2(en_n), .B(ap[2]), .Y(p_hi[0]));
  lr_sc__staoi21_1 u_p_hi_1 (.A1(en_n), .A2(en_n), .B(an[2]), .Y(p_hi[1]));

  // Lower predecode, AOI21 as NOR2
  lr_sc__staoi21_1 u_p_lo_0 (.A1(ap[1]), .A2(ap[1]), .B(ap[0]), .Y(p_lo[0]));
  lr_sc__staoi21_1 u_p_lo_1 (.A1(ap[1]), .A2(ap[1]), .B(an[0]), .Y(p_lo[1]));
  lr_sc__staoi21_1 u_p_lo_2 (.A1(an[1]), .A2(an[1]), .B(ap[0]), .Y(p_lo[2]));
  lr_sc__staoi21_1 u_p_lo_3 (.A1(an[1]), .A2(an[1]), .B(an[0]), .Y(p_lo[3]));

  // Predecode inverters
  lr_sc__inv_1 u_q_hi_0 (.A(p_hi[0]), .Y(q_hi[0]));
  lr_sc__inv_1 u_q_hi_1 (.A(p_hi[1]), .Y(q_hi[1]));
  lr_sc__inv_1 u_q_lo_0 (.A(p_lo[0]), .Y(q_lo[0]));
  lr_sc__inv_1 u_q_lo_1 (.A(p_lo[1]), .Y(q_lo[1]));
  lr_sc__inv_1 u_q_lo_2 (.A(p_lo[2]), .Y(q_lo[2]));
  lr_sc__inv_1 u_q_lo_3 (.A(p_lo[3]), .Y(q_lo[3]));

  // Outputs, AOI21 as NOR2
  lr_sc__staoi21_1 u_y_0 (.A1(q_hi[0]), .A2(q_hi[0]), .B(q_lo[0]), .Y(Y[0]));
  lr_sc__staoi21_1 u_y_1 (.A1(q_hi[0]), .A2(q_hi[0]), .B(q_lo[1]), .Y(Y[1]));
  lr_sc__staoi21_1 u_y_2 (.A1(q_hi[0]), .A2(q_hi[0]), .B(q_lo[2]), .Y(Y[2]));
  lr_sc__staoi21_1 u_y_3 (.A1(q_hi[0]), .A2(q_hi[0]), .B(q_lo[3]), .Y(Y[3]));
  lr_sc__staoi21_1 u_y_4 (.A1(q_hi[1]), .A2(q_hi[1]), .B(q_lo[0]), .Y(Y[4]));
  lr_sc__staoi21_1 u_y_5 (.A1(q_hi[1]), .A2(q_hi[1]), .B(q_lo[1]), .Y(Y[5]));
  lr_sc__staoi21_1 u_y_6 (.A1(q_hi[1]), .A2(q_hi[1]), .B(q_lo[2]), .Y(Y[6]));
  lr_sc__staoi21_1 u_y_7 (.A1(q_hi[1]), .A2(q_hi[1]), .B(q_lo[3]), .Y(Y[7]));

  // Enabled with a used address
  lr_sc__staoi21_1 u_valid (.A1(ap[2]), .A2(ap[1]), .B(en_n), .Y(VALID));

endmodule
